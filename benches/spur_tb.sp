spur_tb  Vctrl ripple of the detector, pump and filter at one vctrl
*------------------------------------------------------------
* spur_tb.sp  Vctrl ripple of the detector, pump and filter
*------------------------------------------------------------

* itl1=500 because with the default 100 steps the operating point failed
* on a leaking pump, through gmin and source stepping alike.
.include kit_loads.sp

.option method=trap minbreak=1e-14 itl1=500
.param offset=0 period=4n cycles=10 code=15 vstart={vdd/2} step=3p
.param edge=9n skew_run=0
.csparam period={period}
.csparam offset={offset}
.csparam edge={edge}
.csparam skew_run={skew_run}

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd 0 cgm_bias

*------------------------------------------------------------
* Reference and feedback
*------------------------------------------------------------
* Both clocks come from 100 ohm drivers with 20 ps edges. fb_src is placed
* offset after ref_src, so a positive offset is a lag, and the offset at the
* detector inputs is measured.
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vfb  fb_src  0 pulse(0 {vdd} {1n+offset} 20p 20p {period/2-20p} {period})
Rref ref_src ref_clk {100*rscale}
Rfb  fb_src  fb_cmos {100*rscale}
Xrxr ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx

* fb from a copy of the divider's output latch, as in pfd_tb
Xfbin fb_cmos fbd_p fbd_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xidle 0 idle_p idle_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xfbq  fbd_p fbd_n idle_n idle_p idle_p idle_n idle_p idle_n fb_p fb_n vbn_slow vdd 0 scl_latch units=2 runit=30k

*------------------------------------------------------------
* Detector and the other loads on ref and fb
*------------------------------------------------------------
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
Xpfd  ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd 0 pfd
Xlock ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd 0 lock_sampler
Clogic lock_clean 0 {1f*cscale}

Xfbc fb_p fb_n fb_clk vbn_fast vdd 0 cml2cmos nfin=6 tau=20n
Xfbl fb_clk vdd 0 fb_clk_load BUFx4_ASAP7_75t_R
Cfbl fb_clk_load 0 2f

*------------------------------------------------------------
* Pump and loop filter
*------------------------------------------------------------
* The filter starts at vstart and the ring's tuning gates load vctrl with
* the 5 fF that loop_filter counts in C3.
vtrim3 trim3 0 {vdd*floor(code/8)}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vhold  hold  0 0
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd 0 charge_pump
* The detector starts idle, as between pulses at lock, so that the operating
* point settles the pump's idle balance loop; from a start with up or dn
* asserted that loop leaves its rail only some 15 ns later.
.ic v(up_p)={vdd-0.28} v(up_n)={vdd} v(dn_p)={vdd-0.28} v(dn_n)={vdd}
Xlf   cp_out vctrl 0 loop_filter
Cring vctrl 0 {5f*cscale}
.ic v(xlf.vc1)={vstart} v(cp_out)={vstart} v(vctrl)={vstart}
.probe i(Xlf,1)

* wire load on the nets made here
Cw1  up_p     0 {cwire}
Cw2  up_n     0 {cwire}
Cw3  dn_p     0 {cwire}
Cw4  dn_n     0 {cwire}
Cw5  ref_p    0 {cwire}
Cw6  ref_n    0 {cwire}
Cw7  fb_p     0 {cwire}
Cw8  fb_n     0 {cwire}
Cw9  vbn_fast 0 {cwire}
Cw10 vbn_slow 0 {cwire}
Cw11 vbp      0 {cwire}
Cw12 icp_ref  0 {cwire}
Cw13 cp_out   0 {cwire}
Cw14 vctrl    0 {cwire}
Cw15 ref_clk  0 {cwire}
Cw16 fb_cmos  0 {cwire}
Cw17 fbd_p    0 {cwire}
Cw18 fbd_n    0 {cwire}
Cw19 idle_p   0 {cwire}
Cw20 idle_n   0 {cwire}
Cw21 fb_clk   0 {cwire}

* A skew run (skew_run=1) reads the first edge pair only, and cycles=0.2
* ends it at 1.3 ns.
.tran 1p {1n+cycles*period-period/8} 0 {step}
.control
run

* offset at the detector inputs at the ref edge near edge, fb minus ref
let mark = edge
if skew_run > 0.5
  let mark = 1n
end
let early = mark-period/2
let fb_early = mark+offset-period/2
let refd = v(ref_p)-v(ref_n)
let fbd = v(fb_p)-v(fb_n)
meas tran ref_cross when refd=0 rise=1 from=$&early
meas tran fb_cross when fbd=0 rise=1 from=$&fb_early
let input_offset_ps = (fb_cross-ref_cross)*1e12
print input_offset_ps

if skew_run < 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata spur_wave v(vctrl) i(xlf:cp_out)
end
rusage all
echo "spur run finished"
.endc
.end
