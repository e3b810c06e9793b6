*------------------------------------------------------------
* cmos2scl_tb.sp  CMOS to SCL shifter levels and delay
*------------------------------------------------------------
* The shifter under test is the divider's Xclr, which drives every clear and
* preset of the prescaler and counters, so the deck runs the whole divider
* and reads xdiv.clr_p and xdiv.clr_n. The divider is clocked as on ring
* stage 2 and div_clr is asserted at the start, which gives the operating
* point a defined latch state.

.option method=trap noopiter
.param swing=0.25 fin=4e9
.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/divider.sp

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
Rin    in_s  in_p {255*rscale}
Rinn   in_sn in_n {255*rscale}

* CMOS logic outputs, 100 ohm and 20 ps edges, N = 16
Vmsel  msel_s 0 {vdd}
Vs1    s1_s   0 0
Vs0    s0_s   0 0
Vclr   clr_s  0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})
Rmsel  msel_s m_sel   100
Rs1    s1_s   s1      100
Rs0    s0_s   s0      100
Rclr   clr_s  div_clr 100

Xdiv   in_p in_n m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd 0 divider

* wire load on the nets made here
Cw1    in_p     0 {cwire}
Cw2    in_n     0 {cwire}
Cw3    m_sel    0 {cwire}
Cw4    s1       0 {cwire}
Cw5    s0       0 {cwire}
Cw6    div_clr  0 {cwire}
Cw7    fb_p     0 {cwire}
Cw8    fb_n     0 {cwire}
Cw9    vbn_fast 0 {cwire}
Cw10   vbn_slow 0 {cwire}
Cw11   vbp      0 {cwire}
Cw12   icp_ref  0 {cwire}
Cw13   en       0 {cwire}

*------------------------------------------------------------
* Run and measures
*------------------------------------------------------------
.tran 1p 3n
.control
run
let out = v(xdiv.clr_p)-v(xdiv.clr_n)
meas tran out_high find out at=0.95n
meas tran out_low  find out at=1.95n
meas tran high_level find v(xdiv.clr_p) at=0.95n
meas tran low_level  find v(xdiv.clr_p) at=1.95n
let failures = (out_low gt -0.2) + (out_high lt 0.2)
print failures
meas tran t_fall_in  when v(div_clr)={vdd/2} fall=1
meas tran t_fall_out when out=0 fall=1
meas tran t_rise_in  when v(div_clr)={vdd/2} rise=1
meas tran t_rise_out when out=0 rise=1 td=1.5n
let rise_delay_ps = (t_rise_out-t_rise_in)*1e12
let fall_delay_ps = (t_fall_out-t_fall_in)*1e12
print rise_delay_ps fall_delay_ps
rusage all
.endc
.end
