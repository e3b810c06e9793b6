*------------------------------------------------------------
* lock_sampler.sp  Marks reference cycles free of pump pulses
*------------------------------------------------------------
.subckt lock_sampler ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd vss

* idle level for unused clear and preset
R1 vdd low {280k*rscale}                             $ 0.28 V below vdd, 1 uA
R2 low vss {420k*rscale}                             $ with R1

* idle while neither up nor dn is high
Xidle up_n up_p dn_n dn_p idle_p idle_n vbn_slow vdd vss scl_gate units=1 runit=28k $ one unit, drives one gate input

* idle delayed
* The detector raises up or dn one latch delay after the earlier edge, so idle falls
* before the later edge only when the two are apart by more than that delay plus Xdly.
* Sampling idle at the edges themselves makes the window independent of the reset
* width, which follows other devices than any delay here: about 50 to 75 ps each way.
Xdly idle_p idle_n vdd low idled_p idled_n vbn_slow vdd vss scl_gate units=1 runit=28k $ one unit, drives two latch inputs
C19 idled_p vss {0.3f*cscale}                        $ centres the window between 20 and 100 ps, as C1 of the detector
C20 idled_n vss {0.3f*cscale}                        $ matches C19

* strobes
* Buffered ref and fb, so that each receiver sees one gate input as the detector's
* other input does.
Xrstrobe ref_p ref_n vdd low rst_p rst_n vbn_slow vdd vss scl_gate units=1 runit=28k $ one unit, drives two clock pairs
Xfstrobe fb_p fb_n vdd low fst_p fst_n vbn_slow vdd vss scl_gate units=1 runit=28k $ matches Xrstrobe

* delayed idle at the fb edge, held until fb falls
Xfb idled_p idled_n fst_n fst_p low vdd low vdd fbi_p fbi_n vbn_slow vdd vss scl_latch units=1 runit=30k $ drives one clear gate

* delayed idle at the ref edge, cleared when the fb edge found a pulse
Xmaster idled_p idled_n rst_n rst_p fbi_n fbi_p low vdd mi_p mi_n vbn_slow vdd vss scl_latch units=1 runit=30k $ drives one latch input
Xslave mi_p mi_n rst_p rst_n low vdd low vdd clean_p clean_n vbn_slow vdd vss scl_latch units=1 runit=30k $ drives one PMOS gate

* CMOS output
* The pull-up sees only the 0.28 V swing of clean_p, so it is a wide slvt device
* against a small sink, and the inverter restores full levels.
N1 busy clean_p vdd vdd pmos_slvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}       $ outruns the sink with 0.28 V of gate drive
N2 busy vbn_slow vss vss nmos_lvt l=40n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}       $ half a bias unit, 5 uA
N3 lock_clean busy vdd vdd pmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}     $ drives one logic input
N4 lock_clean busy vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}     $ with N3

C1 low vss {cwire}
C2 idle_p vss {cwire}
C3 idle_n vss {cwire}
C4 idled_p vss {cwire}
C5 idled_n vss {cwire}
C8 rst_p vss {cwire}
C9 rst_n vss {cwire}
C10 fst_p vss {cwire}
C11 fst_n vss {cwire}
C12 fbi_p vss {cwire}
C13 fbi_n vss {cwire}
C14 mi_p vss {cwire}
C15 mi_n vss {cwire}
C16 clean_p vss {cwire}
C17 clean_n vss {cwire}
C18 busy vss {cwire}
.ends
