* ring_vco biased and loaded as in criquad, charge kicks on p1 for the impulse sensitivity
*------------------------------------------------------------
* ring_isf_tb.sp  Ring transient with charge kicks on p1
*------------------------------------------------------------
* band and vctrl have no default. The kick source, the .tran line and the
* saved nodes come from the script, which places every kick on the ring
* phase of an unkicked run. The kicked and line test runs restart from the
* end of that run: the script replaces the .ic below with its node voltages
* and adds a .nodeset for the bias nodes. kit_loads.sp is the kit's BUFx4,
* which the runner writes into the run folder. reltol is tightened because a
* kick moves the crossings by well under a picosecond.

.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/divider.sp
.include kit_loads.sp

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
Vring  vdd_ring 0 {vdd}
Vbuf   vdd_buf  0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vdiv   vdd_div  0 {vdd}
Vload  vdd_load 0 {vdd}
Ven    en       0 {vdd}
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

Vctrl  vctrl 0 {vctrl}
Vb4    band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3    band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2    band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1    band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0    band0 0 {vdd*(band-2*floor(band/2))}

* divider counting at N = 16
Vmsel  m_sel   0 {vdd}
Vs1    s1      0 0
Vs0    s0      0 0
Vclr   div_clr 0 0

*------------------------------------------------------------
* Ring and its loads
*------------------------------------------------------------
Xring  vctrl band4 band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 p4 n4 vbn_fast vdd_ring 0 ring_vco

* I, Ib, Q and Qb converters, each driving the kit BUFx4 and 2 fF
Xi     p1 n1 clk_i  vbn_fast vdd_buf 0 cml2cmos
Xib    n1 p1 clk_ib vbn_fast vdd_buf 0 cml2cmos
Xq     p3 n3 clk_q  vbn_fast vdd_buf 0 cml2cmos
Xqb    n3 p3 clk_qb vbn_fast vdd_buf 0 cml2cmos
Xli    clk_i  vdd_load 0 clk_i_load  BUFx4_ASAP7_75t_R
Xlib   clk_ib vdd_load 0 clk_ib_load BUFx4_ASAP7_75t_R
Xlq    clk_q  vdd_load 0 clk_q_load  BUFx4_ASAP7_75t_R
Xlqb   clk_qb vdd_load 0 clk_qb_load BUFx4_ASAP7_75t_R
Cli    clk_i_load  0 2f
Clib   clk_ib_load 0 2f
Clq    clk_q_load  0 2f
Clqb   clk_qb_load 0 2f

* divider on stage 2 with its fb converter, matched dummy on stage 4
Xdiv   p2 n2 m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd_div 0 divider
Xfb    fb_p fb_n fb_clk vbn_fast vdd_buf 0 cml2cmos
Xlfb   fb_clk vdd_load 0 fb_clk_load BUFx4_ASAP7_75t_R
Clfb   fb_clk_load 0 2f
Xdum   p4 n4 dum_p dum_n vbn_fast vdd_buf 0 scl_buffer

* wire load on the nets made here
Cw1  p1       0 {cwire}
Cw2  n1       0 {cwire}
Cw3  p2       0 {cwire}
Cw4  n2       0 {cwire}
Cw5  p3       0 {cwire}
Cw6  n3       0 {cwire}
Cw7  p4       0 {cwire}
Cw8  n4       0 {cwire}
Cw9  clk_i    0 {cwire}
Cw10 clk_ib   0 {cwire}
Cw11 clk_q    0 {cwire}
Cw12 clk_qb   0 {cwire}
Cw13 fb_p     0 {cwire}
Cw14 fb_n     0 {cwire}
Cw15 fb_clk   0 {cwire}
Cw16 dum_p    0 {cwire}
Cw17 dum_n    0 {cwire}
Cw18 vbn_fast 0 {cwire}
Cw19 vbn_slow 0 {cwire}
Cw20 vbp      0 {cwire}
Cw21 icp_ref  0 {cwire}
Cw22 vctrl    0 {cwire}

* start near the running waveform, which saves about 2 ns of growth
.ic v(p1)=0.655 v(n1)=0.405 v(p2)=0.618 v(n2)=0.442 v(p3)=0.53 v(n3)=0.53 v(p4)=0.442 v(n4)=0.618

*------------------------------------------------------------
* Run
*------------------------------------------------------------
* At ss_cold the direct operating point attempt left gmin stepping, source
* stepping and the transient start all failing, and at ff_rc_high every method
* failed on the default solver at this reltol. noopiter goes straight to gmin
* stepping, and KLU lets source stepping converge where gmin stepping fails.
.option method=trap noinit reltol=1e-4 noopiter klu

.control
set filetype=binary
run
write isf.raw
rusage time
echo "isf run done"
.endc
.end
