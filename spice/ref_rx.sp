*------------------------------------------------------------
* ref_rx.sp  Reference clock receiver, CMOS in, SCL out
*------------------------------------------------------------
* The threshold sits near 0.72 vdd to keep the tail saturated with ref_clk low. A 20 ps input edge
* crosses it about 4 ps after mid-rail, and that shift is common to every cycle.
.subckt ref_rx ref_clk ref_p ref_n vbn_slow vdd vss units=8 runit=30k

* threshold
R1 vdd ref {56k*rscale}                                   $ divider to 0.72 vdd, 3.5 uA
R2 ref vss {144k*rscale}                                  $ with R1
C1 ref vss {20f*cscale}                                   $ holds the threshold against gate kickback

* loads
R3 vdd ref_p {runit/units*rscale}                         $ 0.28 V swing, 3.75k for a sharp edge
R4 vdd ref_n {runit/units*rscale}                         $ matches R3

* pair
N1 ref_n ref_clk tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}   $ full gate drive from the CMOS input
N2 ref_p ref tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}       $ off by 0.2 V when ref_clk is high

* tail
N3 tail vbn_slow vss vss nmos_lvt l=40n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}    $ 80 uA at the default units=8

C2 ref vss {cwire}
C3 tail vss {cwire}
.ends
