*------------------------------------------------------------
* counters.sp  Program and swallow counters, slow SCL
*------------------------------------------------------------
* The program counter state a b runs 00 10 11 01 for M = 4 and 00 10 01 for M = 3.
* fb is a, so it rises once a period on the step from 00.
* The swallow count is decoded from the same state as mc = s0 b + s1 (not b), which is
* high in exactly S of the three M = 3 states. M = 4 is only used with S = 0.
* Clear sets the slaves to 00 and the masters to 10. The prescaler holds ck low during
* clear, so the first ck edge after release steps to 10 and raises fb.
.subckt counters ck_p ck_n msel_p msel_n s1_p s1_n s0_p s0_n clr_p clr_n idle_p idle_n
+ mc_p mc_n fb_p fb_n vbn_slow vdd vss

* flip-flop a, output fb
Xma da_p da_n ck_n ck_p idle_p idle_n clr_p clr_n ma_p ma_n vbn_slow vdd vss scl_latch units=1 runit=30k
Xsa ma_p ma_n ck_p ck_n clr_p clr_n idle_p idle_n fb_p fb_n vbn_slow vdd vss scl_latch units=2 runit=30k $ drives fb off the block

* flip-flop b, db = a
Xmb fb_p fb_n ck_n ck_p clr_p clr_n idle_p idle_n mb_p mb_n vbn_slow vdd vss scl_latch units=1 runit=30k
Xsb mb_p mb_n ck_p ck_n clr_p clr_n idle_p idle_n b_p b_n vbn_slow vdd vss scl_latch units=1 runit=30k

* next state, da = not b and not (a and not m_sel)
Xskip fb_p fb_n msel_n msel_p t_p t_n vbn_slow vdd vss scl_gate units=1 runit=28k
Xda b_n b_p t_n t_p da_p da_n vbn_slow vdd vss scl_gate units=1 runit=28k

* swallow decode, mc = (s0 and b) or (s1 and not b)
Xu b_p b_n s0_p s0_n u_p u_n vbn_slow vdd vss scl_gate units=1 runit=28k
Xv b_n b_p s1_p s1_n v_p v_n vbn_slow vdd vss scl_gate units=1 runit=28k
Xmc u_n u_p v_n v_p mc_n mc_p vbn_slow vdd vss scl_gate units=1 runit=28k

C1  ma_p vss {cwire}
C2  ma_n vss {cwire}
C3  mb_p vss {cwire}
C4  mb_n vss {cwire}
C5  b_p  vss {cwire}
C6  b_n  vss {cwire}
C7  t_p  vss {cwire}
C8  t_n  vss {cwire}
C9  da_p vss {cwire}
C10 da_n vss {cwire}
C11 u_p  vss {cwire}
C12 u_n  vss {cwire}
C13 v_p  vss {cwire}
C14 v_n  vss {cwire}
.ends
