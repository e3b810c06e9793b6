*------------------------------------------------------------
* prescaler.sp  Dual-modulus 4/5 prescaler, fast SCL
*------------------------------------------------------------
* State q1 q2 q3 runs 000 100 110 010 with mc low and 000 100 110 011 001 with mc
* high. mc is sampled on the ck edge that leaves 110, two ck cycles after out rises.
* Masters clear to 000 like the slaves. A release while ck is high then changes
* nothing, so the first step always lands on a ck rising edge.
.subckt prescaler ck_p ck_n mc_p mc_n clr_p clr_n idle_p idle_n out_p out_n vbn_fast vdd vss

* One tail unit a cell, the smallest size. The divider still counts at 28 GHz on it.

* flip-flop 1, d1 = not (q2 or q3)
Xm1 d1_p d1_n ck_n ck_p clr_p clr_n idle_p idle_n m1_p m1_n vbn_fast vdd vss scl_latch units=1 runit=17k
Xs1 m1_p m1_n ck_p ck_n clr_p clr_n idle_p idle_n out_p out_n vbn_fast vdd vss scl_latch units=1 runit=17k

* flip-flop 2, d2 = q1
Xm2 out_p out_n ck_n ck_p clr_p clr_n idle_p idle_n m2_p m2_n vbn_fast vdd vss scl_latch units=1 runit=17k
Xs2 m2_p m2_n ck_p ck_n clr_p clr_n idle_p idle_n q2_p q2_n vbn_fast vdd vss scl_latch units=1 runit=17k

* flip-flop 3, d3 = q2 and mc
Xm3 d3_p d3_n ck_n ck_p clr_p clr_n idle_p idle_n m3_p m3_n vbn_fast vdd vss scl_latch units=1 runit=17k
Xs3 m3_p m3_n ck_p ck_n clr_p clr_n idle_p idle_n q3_p q3_n vbn_fast vdd vss scl_latch units=1 runit=17k

* next-state gates
Xnor q2_n q2_p q3_n q3_p d1_p d1_n vbn_fast vdd vss scl_gate units=1 runit=16k
Xand q2_p q2_n mc_p mc_n d3_p d3_n vbn_fast vdd vss scl_gate units=1 runit=16k

C1  m1_p vss {cwire}
C2  m1_n vss {cwire}
C3  m2_p vss {cwire}
C4  m2_n vss {cwire}
C5  m3_p vss {cwire}
C6  m3_n vss {cwire}
C7  q2_p vss {cwire}
C8  q2_n vss {cwire}
C9  q3_p vss {cwire}
C10 q3_n vss {cwire}
C11 d1_p vss {cwire}
C12 d1_n vss {cwire}
C13 d3_p vss {cwire}
C14 d3_n vss {cwire}
.ends
