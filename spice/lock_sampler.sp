*------------------------------------------------------------
* lock_sampler.sp  Marks reference cycles free of pump pulses
*------------------------------------------------------------
.subckt lock_sampler ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd vss

* idle level for unused clear and preset
R1 vdd low {280k*rscale}                             $ 0.28 V below vdd, 1 uA
R2 low vss {420k*rscale}                             $ with R1

* idle while neither up nor dn is high
Xidle up_n up_p dn_n dn_p idle_p idle_n vbn_slow vdd vss scl_gate units=1 runit=28k $ one unit, drives two latch inputs

* strobes
* The series resistors into the gate and wire capacitance delay ref and fb, and
* scale with rscale like the detector's own reset loop. The delayed edge is too slow
* to clock a latch, so it is ANDed with the clock itself. Each strobe then rises
* sharply about 150 ps after its edge and falls with the clock.
R3 ref_p rs_p {1100k*rscale}                         $ clean window of about 50 ps each way at tt
R4 ref_n rs_n {1100k*rscale}                         $ matches R3
R5 fb_p fs_p {980k*rscale}                          $ below R3, the master also waits on the fb latch
R6 fb_n fs_n {980k*rscale}                          $ matches R5
Xrstrobe ref_p ref_n rs_p rs_n rst_p rst_n vbn_slow vdd vss scl_gate units=1 runit=28k $ one unit, drives two clock pairs
Xfstrobe fb_p fb_n fs_p fs_n fst_p fst_n vbn_slow vdd vss scl_gate units=1 runit=28k $ matches Xrstrobe

* idle at the fb strobe, held until fb falls
Xfb idle_p idle_n fst_n fst_p low vdd low vdd fbi_p fbi_n vbn_slow vdd vss scl_latch units=1 runit=30k $ drives one clear gate

* idle at the ref strobe, cleared when the fb strobe found a pulse
Xmaster idle_p idle_n rst_n rst_p fbi_n fbi_p low vdd mi_p mi_n vbn_slow vdd vss scl_latch units=1 runit=30k $ drives one latch input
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
C4 rs_p vss {cwire}
C5 rs_n vss {cwire}
C6 fs_p vss {cwire}
C7 fs_n vss {cwire}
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
