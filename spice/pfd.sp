*------------------------------------------------------------
* pfd.sp  Phase-frequency detector with delayed reset
*------------------------------------------------------------
* Both latches of each flip-flop are cleared. The master is holding while its clock
* is high and the slave while it is low, so one of the two always clears to full swing.
.subckt pfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd vss

* constant one and the idle level for preset
R1 vdd low {280k*rscale}                             $ 0.28 V below vdd, 1 uA
R2 low vss {420k*rscale}                             $ with R1

* reference flip-flop
Xrm vdd low ref_n ref_p rst_p rst_n low vdd um_p um_n vbn_slow vdd vss scl_latch units=2 runit=30k $ two units, so the reset clears it at ss with its junction load
Xrs um_p um_n ref_p ref_n rst_p rst_n low vdd up_p up_n vbn_slow vdd vss scl_latch units=4 runit=30k $ full swing into the pump inputs within the reset

* feedback flip-flop
Xfm vdd low fb_n fb_p rst_p rst_n low vdd dm_p dm_n vbn_slow vdd vss scl_latch units=2 runit=30k $ matches Xrm
Xfs dm_p dm_n fb_p fb_n rst_p rst_n low vdd dn_p dn_n vbn_slow vdd vss scl_latch units=4 runit=30k $ matches Xrs

* reset
* The capacitors on both_p and both_n hold the reset back until up and dn have
* reached their high level, which sets the 40 to 100 ps overlap and removes the dead zone.
Xand up_p up_n dn_p dn_n both_p both_n vbn_slow vdd vss scl_gate units=1 runit=28k $ light load on up and dn
Xbuf both_p both_n vdd low rst_p rst_n vbn_slow vdd vss scl_gate units=4 runit=28k $ drives 80 fins of clear gates
C1 both_p vss {0.3f*cscale}                          $ 70 ps reset overlap at tt with the pump load
C2 both_n vss {0.3f*cscale}                          $ matches C1

C3 low vss {cwire}
C4 um_p vss {cwire}
C5 um_n vss {cwire}
C6 dm_p vss {cwire}
C7 dm_n vss {cwire}
C8 both_p vss {cwire}
C9 both_n vss {cwire}
C10 rst_p vss {cwire}
C11 rst_n vss {cwire}
.ends
