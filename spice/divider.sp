*------------------------------------------------------------
* divider.sp  Pulse-swallow feedback divider, N = 4M + S
*------------------------------------------------------------
.subckt divider in_p in_n m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd vss

* input buffer, matched by the dummy on stage 4
Xbuf in_p in_n ck_p ck_n vbn_fast vdd vss scl_buffer

* control shifters
Xclr  div_clr clr_p clr_n vbn_slow vdd vss cmos2scl units=4 runit=30k   $ drives every clear and preset
Xmsel m_sel msel_p msel_n vbn_slow vdd vss cmos2scl units=1 runit=30k
Xs1   s1 s1_p s1_n vbn_slow vdd vss cmos2scl units=1 runit=30k
Xs0   s0 s0_p s0_n vbn_slow vdd vss cmos2scl units=1 runit=30k

* Held at logic 0 for the unused clear and preset inputs, so the idle leakage of
* both devices stays balanced.
Xidle vss idle_p idle_n vbn_slow vdd vss cmos2scl units=1 runit=30k

* divider core
Xpre ck_p ck_n mc_p mc_n clr_p clr_n idle_p idle_n pclk_p pclk_n vbn_fast vdd vss prescaler
Xcnt pclk_p pclk_n msel_p msel_n s1_p s1_n s0_p s0_n clr_p clr_n idle_p idle_n
+ mc_p mc_n fb_p fb_n vbn_slow vdd vss counters

C1  ck_p   vss {cwire}
C2  ck_n   vss {cwire}
C3  clr_p  vss {cwire}
C4  clr_n  vss {cwire}
C5  msel_p vss {cwire}
C6  msel_n vss {cwire}
C7  s1_p   vss {cwire}
C8  s1_n   vss {cwire}
C9  s0_p   vss {cwire}
C10 s0_n   vss {cwire}
C11 idle_p vss {cwire}
C12 idle_n vss {cwire}
C13 pclk_p vss {cwire}
C14 pclk_n vss {cwire}
C15 mc_p   vss {cwire}
C16 mc_n   vss {cwire}
.ends
