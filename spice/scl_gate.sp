*------------------------------------------------------------
* scl_gate.sp  SCL AND gate, OR by inverted wiring
*------------------------------------------------------------
* runit is the load for one tail unit: 16k on vbn_fast, 28k on vbn_slow.
.subckt scl_gate a_p a_n b_p b_n y_p y_n vbn vdd vss units=2 runit=16k

* loads
R1 vdd y_p {runit/units*rscale}                      $ 0.28 V swing at the tail current actually reached
R2 vdd y_n {runit/units*rscale}                      $ matches R1

* upper pair
N1 y_n a_p upper vss nmos_lvt l=20n nfin={3*units} asej={3*units*9.18e-16} adej={3*units*9.18e-16} psej={3*units*27e-9+68e-9} pdej={3*units*27e-9+68e-9}   $ low Vgs keeps the tail node up for headroom
N2 y_p a_n upper vss nmos_lvt l=20n nfin={3*units} asej={3*units*9.18e-16} adej={3*units*9.18e-16} psej={3*units*27e-9+68e-9} pdej={3*units*27e-9+68e-9}   $ matches N1

* lower pair
N3 upper b_p tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}  $ runs as a switch under the upper pair
N4 y_p b_n tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}    $ matches N3

* tail
N5 tail vbn vss vss nmos_lvt l=40n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}     $ one bias unit per units step

C1 upper vss {cwire}
C2 tail vss {cwire}
.ends
