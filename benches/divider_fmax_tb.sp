* divider biased from cgm_bias, count at one input frequency after div_clr
*------------------------------------------------------------
* divider_fmax_tb.sp  Divider count at one input frequency
*------------------------------------------------------------
* The input stands in for ring stage 2 at the top of its range, where the
* stage is close to a sine. It is driven through the stage's load
* resistance at the least swing that the ring rows allow.

* gmin stepping fails at some ratios once the fb loads are in, and ngspice
* then falls back to source stepping. Source stepping alone left an operating
* point at ss_cold from which the first time step failed, so both are kept.
.option method=trap
.param swing=0.25 fin=20e9 msel=1 sel1=0 sel0=0 trel=0.2n tstop=2n
.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/divider.sp
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
.include kit_loads.sp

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

* CMOS logic outputs, 100 ohm and 20 ps edges
Vmsel  msel_s 0 {msel*vdd}
Vs1    s1_s   0 {sel1*vdd}
Vs0    s0_s   0 {sel0*vdd}
Vclr   clr_s  0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rmsel  msel_s m_sel   100
Rs1    s1_s   s1      100
Rs0    s0_s   s0      100
Rclr   clr_s  div_clr 100

Xdiv   in_p in_n m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd 0 divider

*------------------------------------------------------------
* fb loads as in criquad
*------------------------------------------------------------
* ref is held low, so the detector never resets after fb's first edge. That
* leaves fb's load unchanged, because fb drives only the clock pairs of the
* fb flip-flop and the lock sampler's fb strobe, whatever ref does.
Vref   ref_s   0 0
Rref   ref_s   ref_clk 100
Xrx    ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx
Xpfd   ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd 0 pfd
Xlock  ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd 0 lock_sampler

* fb converter driving the kit BUFx4 and 2 fF
Xfb    fb_p fb_n fb_clk vbn_fast vdd 0 cml2cmos nfin=6 tau=20n
Xlfb   fb_clk vdd 0 fb_clk_load BUFx4_ASAP7_75t_R
Clfb   fb_clk_load 0 2f

* wire load on the nets made here
Cw1    in_p       0 {cwire}
Cw2    in_n       0 {cwire}
Cw3    fb_p       0 {cwire}
Cw4    fb_n       0 {cwire}
Cw5    vbn_fast   0 {cwire}
Cw6    vbn_slow   0 {cwire}
Cw7    vbp        0 {cwire}
Cw8    icp_ref    0 {cwire}
Cw9    fb_clk     0 {cwire}
Cw10   ref_clk    0 {cwire}
Cw11   ref_p      0 {cwire}
Cw12   ref_n      0 {cwire}
Cw13   up_p       0 {cwire}
Cw14   up_n       0 {cwire}
Cw15   dn_p       0 {cwire}
Cw16   dn_n       0 {cwire}
Cw17   lock_clean 0 {cwire}
Cw18   m_sel      0 {cwire}
Cw19   s1         0 {cwire}
Cw20   s0         0 {cwire}
Cw21   div_clr    0 {cwire}
Cw22   en         0 {cwire}

*------------------------------------------------------------
* Run
*------------------------------------------------------------
.tran {0.02/fin} {tstop} 0 {0.02/fin}
.control
run
set wr_singlescale
set wr_vecnames
let clock = v(in_s) - v(in_sn)
let fb = v(fb_p) - v(fb_n)
let clear = v(div_clr)
wrdata divider_fmax.txt clock fb clear
rusage all
echo divider fmax run finished
.endc
.end
