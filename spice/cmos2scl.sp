*------------------------------------------------------------
* cmos2scl.sp  CMOS to SCL level shifter
*------------------------------------------------------------
* The reference sits near 0.72 vdd rather than mid-rail. At vdd/2 the reference device would
* need the tail node near ground with in low, and the tail would fall out of saturation.
.subckt cmos2scl in out_p out_n vbn vdd vss units=2 runit=30k

* threshold
R1 vdd ref {56k*rscale}                              $ divider to 0.72 vdd, 3.5 uA
R2 ref vss {144k*rscale}                             $ with R1

* loads
R3 vdd out_p {runit/units*rscale}                    $ 0.28 V swing
R4 vdd out_n {runit/units*rscale}                    $ matches R3

* pair
N1 out_n in tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}   $ full gate drive from the CMOS input
N2 out_p ref tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}  $ off by 0.2 V when in is high

* tail
N3 tail vbn vss vss nmos_lvt l=40n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}    $ one bias unit per units step

C1 ref vss {cwire}
C2 tail vss {cwire}
.ends
