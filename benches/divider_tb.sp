*------------------------------------------------------------
* divider_tb.sp  Feedback divider count, release delay and power
*------------------------------------------------------------
* The input stands in for ring stage 2, a sine through the stage's load
* resistance at the least swing that the ring rows allow.

* The direct operating point never converges on this deck, and noopiter goes
* straight to gmin stepping. Where gmin stepping fails ngspice goes on to
* source stepping. Source stepping alone failed at ss_cold, and the rough
* start that ngspice then falls back to stopped the run on its first step.
.option method=trap noopiter
.param swing=0.25 fin=4e9
.param msel=1 sel1=0 sel0=0 trel=0.65n tstop=12n
.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/divider.sp
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
.include kit_loads.sp

*------------------------------------------------------------
* Supplies, bias and expected ratio
*------------------------------------------------------------
Vdd    vdd      0 {vdd}
Vdiv   vdd_div  0 {vdd}
Vbias  vdd_bias 0 {vdd}
* en is a logic output as well. Tied straight to its source, the start-up
* capacitors on en stopped some runs on a time step too small at their end.
Ven    en_s     0 {vdd}
Ren    en_s     en 100
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

Vnexp  nexp 0 {4*(3+msel)+2*sel1+sel0}
Vtin   tin  0 {1/fin}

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
Vclr   clr_s  0 pwl(0 0 0.2n 0 0.22n {vdd} {trel-10p} {vdd} {trel+10p} 0)
Rmsel  msel_s m_sel   100
Rs1    s1_s   s1      100
Rs0    s0_s   s0      100
Rclr   clr_s  div_clr 100

Xdiv   in_p in_n m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd_div 0 divider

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
Cw3    m_sel      0 {cwire}
Cw4    s1         0 {cwire}
Cw5    s0         0 {cwire}
Cw6    div_clr    0 {cwire}
Cw7    fb_p       0 {cwire}
Cw8    fb_n       0 {cwire}
Cw9    fb_clk     0 {cwire}
Cw10   ref_clk    0 {cwire}
Cw11   ref_p      0 {cwire}
Cw12   ref_n      0 {cwire}
Cw13   up_p       0 {cwire}
Cw14   up_n       0 {cwire}
Cw15   dn_p       0 {cwire}
Cw16   dn_n       0 {cwire}
Cw17   lock_clean 0 {cwire}
Cw18   vbn_fast   0 {cwire}
Cw19   vbn_slow   0 {cwire}
Cw20   vbp        0 {cwire}
Cw21   icp_ref    0 {cwire}
Cw22   en         0 {cwire}

*------------------------------------------------------------
* Run and measures
*------------------------------------------------------------
.tran {0.02/fin} {tstop}
.control
run
meas tran n_expected find v(nexp) at=1n
meas tran t_in find v(tin) at=1n
meas tran t_release when v(div_clr)=0.35 fall=1
let fb = v(fb_p)-v(fb_n)
meas tran fb_during_clear max fb from=0.5n to=$&t_release
meas tran t_fb1 when fb=0 rise=1 td=$&t_release
meas tran t_fb2 when fb=0 rise=2 td=$&t_release
meas tran t_fb3 when fb=0 rise=3 td=$&t_release
let count_first = (t_fb2-t_fb1)/t_in
let count = (t_fb3-t_fb2)/t_in
let delay_clr_fb_ps = (t_fb1-t_release)*1e12
let delay_clr_fb_cycles = (t_fb1-t_release)/t_in
print count_first count delay_clr_fb_ps delay_clr_fb_cycles
meas tran t_in0 when v(in_p)=v(in_n) rise=1
let t_edge = t_in0 + floor((t_fb1-t_in0)/t_in)*t_in
let delay_edge_fb_ps = (t_fb1-t_edge)*1e12
let release_lead_ps = (t_edge-t_release)*1e12
print delay_edge_fb_ps release_lead_ps
meas tran i_div avg i(vdiv) from=t_fb1 to=t_fb3
meas tran v_div avg v(vdd_div) from=t_fb1 to=t_fb3
let power_mw = -i_div*v_div*1e3
print power_mw
rusage all
.endc
.end
