*------------------------------------------------------------
* prescaler_tb.sp  4/5 prescaler count in its divider
*------------------------------------------------------------
* Each prescaler sits in its divider as in spice/divider.sp, behind its own
* input buffer and with the counters as its load, and only mc is broken out:
* a shifter holds it at 0 for X4 and at 1 for X5. The input stands in for
* ring stage 2, a sine through the stage's load resistance at the least
* swing that the ring rows allow.

.option method=trap noopiter
.param swing=0.25 fin=4.4e9
.include ../spice/prescaler.sp
.include ../spice/counters.sp

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
Vdd    vdd      0 {vdd}
Vbias  vdd_bias 0 {vdd}
Ven    en_s     0 {vdd}
Ren    en_s     en 100
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

*------------------------------------------------------------
* Input, codes and clear
*------------------------------------------------------------
Vin    in_s  0 sin({vdd-swing/2} {swing/2} {fin})
Vinn   in_sn 0 sin({vdd-swing/2} {-swing/2} {fin})
Rin4   in_s  in4_p {255*rscale}
Rinn4  in_sn in4_n {255*rscale}
Rin5   in_s  in5_p {255*rscale}
Rinn5  in_sn in5_n {255*rscale}

* CMOS logic outputs, 100 ohm and 20 ps edges; clear released at 1 ns
Vlow   low_s  0 0
Vhigh  high_s 0 {vdd}
Vclr   clr_s  0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rlow   low_s  low     100
Rhigh  high_s high    100
Rclr   clr_s  div_clr 100

*------------------------------------------------------------
* Prescaler at mc = 0
*------------------------------------------------------------
Xbuf4  in4_p in4_n ck4_p ck4_n vbn_fast vdd 0 scl_buffer
Xclr4  div_clr clr4_p clr4_n vbn_slow vdd 0 cmos2scl units=4 runit=30k
Xidle4 0 idle4_p idle4_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xmc4   low mc4_p mc4_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xmsel4 high msel4_p msel4_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xs14   low s14_p s14_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xs04   low s04_p s04_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
X4     ck4_p ck4_n mc4_p mc4_n clr4_p clr4_n idle4_p idle4_n o4_p o4_n vbn_fast vdd 0 prescaler
Xcnt4  o4_p o4_n msel4_p msel4_n s14_p s14_n s04_p s04_n clr4_p clr4_n idle4_p idle4_n
+      cmc4_p cmc4_n fb4_p fb4_n vbn_slow vdd 0 counters

*------------------------------------------------------------
* Prescaler at mc = 1
*------------------------------------------------------------
Xbuf5  in5_p in5_n ck5_p ck5_n vbn_fast vdd 0 scl_buffer
Xclr5  div_clr clr5_p clr5_n vbn_slow vdd 0 cmos2scl units=4 runit=30k
Xidle5 0 idle5_p idle5_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xmc5   high mc5_p mc5_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xmsel5 high msel5_p msel5_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xs15   low s15_p s15_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xs05   low s05_p s05_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
X5     ck5_p ck5_n mc5_p mc5_n clr5_p clr5_n idle5_p idle5_n o5_p o5_n vbn_fast vdd 0 prescaler
Xcnt5  o5_p o5_n msel5_p msel5_n s15_p s15_n s05_p s05_n clr5_p clr5_n idle5_p idle5_n
+      cmc5_p cmc5_n fb5_p fb5_n vbn_slow vdd 0 counters

* wire load on the nets made here
Cw1    in4_p    0 {cwire}
Cw2    in4_n    0 {cwire}
Cw3    in5_p    0 {cwire}
Cw4    in5_n    0 {cwire}
Cw5    low      0 {cwire}
Cw6    high     0 {cwire}
Cw7    div_clr  0 {cwire}
Cw8    vbn_fast 0 {cwire}
Cw9    vbn_slow 0 {cwire}
Cw10   vbp      0 {cwire}
Cw11   icp_ref  0 {cwire}
Cw12   ck4_p    0 {cwire}
Cw13   ck4_n    0 {cwire}
Cw14   clr4_p   0 {cwire}
Cw15   clr4_n   0 {cwire}
Cw16   idle4_p  0 {cwire}
Cw17   idle4_n  0 {cwire}
Cw18   mc4_p    0 {cwire}
Cw19   mc4_n    0 {cwire}
Cw20   msel4_p  0 {cwire}
Cw21   msel4_n  0 {cwire}
Cw22   s14_p    0 {cwire}
Cw23   s14_n    0 {cwire}
Cw24   s04_p    0 {cwire}
Cw25   s04_n    0 {cwire}
Cw26   o4_p     0 {cwire}
Cw27   o4_n     0 {cwire}
Cw28   cmc4_p   0 {cwire}
Cw29   cmc4_n   0 {cwire}
Cw30   fb4_p    0 {cwire}
Cw31   fb4_n    0 {cwire}
Cw32   ck5_p    0 {cwire}
Cw33   ck5_n    0 {cwire}
Cw34   clr5_p   0 {cwire}
Cw35   clr5_n   0 {cwire}
Cw36   idle5_p  0 {cwire}
Cw37   idle5_n  0 {cwire}
Cw38   mc5_p    0 {cwire}
Cw39   mc5_n    0 {cwire}
Cw40   msel5_p  0 {cwire}
Cw41   msel5_n  0 {cwire}
Cw42   s15_p    0 {cwire}
Cw43   s15_n    0 {cwire}
Cw44   s05_p    0 {cwire}
Cw45   s05_n    0 {cwire}
Cw46   o5_p     0 {cwire}
Cw47   o5_n     0 {cwire}
Cw48   cmc5_p   0 {cwire}
Cw49   cmc5_n   0 {cwire}
Cw50   fb5_p    0 {cwire}
Cw51   fb5_n    0 {cwire}
Cw52   en       0 {cwire}

*------------------------------------------------------------
* Run and measures
*------------------------------------------------------------
.tran {0.02/fin} {1n+25/fin*8}
.control
run
meas tran t4a when v(o4_p)=v(o4_n) rise=2
meas tran t4b when v(o4_p)=v(o4_n) rise=7
meas tran t5a when v(o5_p)=v(o5_n) rise=2
meas tran t5b when v(o5_p)=v(o5_n) rise=7
meas tran tc1 when v(in_s)=v(in_sn) rise=10
meas tran tc2 when v(in_s)=v(in_sn) rise=30
let tin = (tc2-tc1)/20
let count_mc0 = (t4b-t4a)/tin/5
let count_mc1 = (t5b-t5a)/tin/5
print count_mc0 count_mc1
meas tran o_max max v(o4_p) from=3n
meas tran o_min min v(o4_p) from=3n
let out_swing = o_max - o_min
print out_swing
rusage all
.endc
.end
