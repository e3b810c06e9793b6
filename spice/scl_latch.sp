*------------------------------------------------------------
* scl_latch.sp  SCL D-latch with clear and preset
*------------------------------------------------------------
* runit is the load for one tail unit: 17k on vbn_fast (20 uA units), 30k on vbn_slow (10 uA units).
* clr_n and pre_n stay unconnected. Each single-sided device on the tail node outweighs the
* clock pair by width, and the hold pair finishes the steer once the clock goes low.
.subckt scl_latch d_p d_n ck_p ck_n clr_p clr_n pre_p pre_n q_p q_n vbn vdd vss units=2 runit=17k

* loads
R1 vdd q_p {runit/units*rscale}                      $ 0.28 V swing at the tail current actually reached
R2 vdd q_n {runit/units*rscale}                      $ matches R1

* track pair
N1 q_n d_p track vss nmos_lvt l=20n nfin={3*units} asej={3*units*9.18e-16} adej={3*units*9.18e-16} psej={3*units*27e-9+68e-9} pdej={3*units*27e-9+68e-9}   $ low Vgs keeps the tail node up for headroom
N2 q_p d_n track vss nmos_lvt l=20n nfin={3*units} asej={3*units*9.18e-16} adej={3*units*9.18e-16} psej={3*units*27e-9+68e-9} pdej={3*units*27e-9+68e-9}   $ matches N1

* hold pair
N3 q_n q_p hold vss nmos_lvt l=20n nfin={4*units} asej={4*units*9.18e-16} adej={4*units*9.18e-16} psej={4*units*27e-9+68e-9} pdej={4*units*27e-9+68e-9}    $ wider than the track pair, its gates sit below vdd
N4 q_p q_n hold vss nmos_lvt l=20n nfin={4*units} asej={4*units*9.18e-16} adej={4*units*9.18e-16} psej={4*units*27e-9+68e-9} pdej={4*units*27e-9+68e-9}    $ matches N3

* clock pair
N5 track ck_p tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9} $ runs as a switch, drop under 80 mV
N6 hold ck_n tail vss nmos_lvt l=20n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}  $ matches N5

* clear and preset
N7 q_p clr_p tail vss nmos_lvt l=30n nfin={8*units} asej={8*units*9.18e-16} adej={8*units*9.18e-16} psej={8*units*27e-9+68e-9} pdej={8*units*27e-9+68e-9}  $ outweighs the clock device, l=30n cuts idle leakage at 105 C
N8 q_n pre_p tail vss nmos_lvt l=30n nfin={8*units} asej={8*units*9.18e-16} adej={8*units*9.18e-16} psej={8*units*27e-9+68e-9} pdej={8*units*27e-9+68e-9}  $ matches N7, so the idle leakage is common mode

* tail
N9 tail vbn vss vss nmos_lvt l=40n nfin={2*units} asej={2*units*9.18e-16} adej={2*units*9.18e-16} psej={2*units*27e-9+68e-9} pdej={2*units*27e-9+68e-9}     $ one bias unit per units step

C1 track vss {cwire}
C2 hold vss {cwire}
C3 tail vss {cwire}
.ends
