*------------------------------------------------------------
* lock_sampler_tb.sp  Lock sampler verdict for one phase offset
*------------------------------------------------------------
* kit_loads.sp is the kit's BUFx4, which the runner writes into the run
* folder.

.include kit_loads.sp

.option method=trap minbreak=1e-14
.param offset=0 period=4n cycle=2
.param skew_run=0
.csparam period={period}
.csparam cycle={cycle}
.csparam skew_run={skew_run}
.csparam offset={offset}

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
* The sampler has a supply of its own so that its power can be read.
vdd   vdd      0 {vdd}
ven   en       0 {vdd}
vlock vdd_lock 0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd 0 cgm_bias

*------------------------------------------------------------
* reference and feedback
*------------------------------------------------------------
* Both clocks come from 100 ohm drivers with 20 ps edges. fb_src is placed
* offset after ref_src, so a negative offset is a lead, and the offset at the
* detector inputs is measured.
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vfb  fb_src  0 pulse(0 {vdd} {1n+offset} 20p 20p {period/2-20p} {period})
Rref ref_src ref_clk {100*rscale}
Rfb  fb_src  fb_cmos {100*rscale}
Xrx  ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx

* fb from a copy of the divider's output latch, as in pfd_tb
Xfbin fb_cmos fbd_p fbd_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xidle 0 idle_p idle_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xfbq  fbd_p fbd_n idle_n idle_p idle_p idle_n idle_p idle_n fb_p fb_n vbn_slow vdd 0 scl_latch units=2 runit=30k

*------------------------------------------------------------
* detector, sampler and the fb converter
*------------------------------------------------------------
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
Xpfd  ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd 0 pfd
Xlock ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd_lock 0 lock_sampler
Clogic lock_clean 0 {1f*cscale}

Xfbc fb_p fb_n fb_clk vbn_fast vdd 0 cml2cmos nfin=6 tau=20n
Xfbl fb_clk vdd 0 fb_clk_load BUFx4_ASAP7_75t_R
Cfbl fb_clk_load 0 2f

*------------------------------------------------------------
* pump at mid code into vdd/2, which sets the reset width
*------------------------------------------------------------
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold  hold  0 0
vcp    cp_out 0 {vdd/2}
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd 0 charge_pump
* The detector starts idle, as between pulses at lock, so that the operating
* point settles the pump's idle balance loop; from a start with up or dn
* asserted that loop leaves its rail only some 15 ns later.
.ic v(up_p)={vdd-0.28} v(up_n)={vdd} v(dn_p)={vdd-0.28} v(dn_n)={vdd}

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
Cw14 ref_clk  0 {cwire}
Cw15 fb_cmos  0 {cwire}
Cw16 fbd_p    0 {cwire}
Cw17 fbd_n    0 {cwire}
Cw18 idle_p   0 {cwire}
Cw19 idle_n   0 {cwire}
Cw20 fb_clk   0 {cwire}

* The run ends just after the ref edge that follows the judged cycle. A skew
* run (skew_run=1) reads the first edge pair only, and cycle=0.05 ends it at
* 1.3 ns.
.tran 1p {1.1n+cycle*period} 0 2p
.control
run
let refd = v(ref_p)-v(ref_n)
let fbd = v(fb_p)-v(fb_n)

* The first ref edge leaves lock_clean at its start level, so the judged
* cycle is the second or a later one.
let edge = 1n+(cycle-1)*period
if skew_run > 0.5
  let edge = 1n
end
let early = edge-period/2
let fb_early = edge+offset-period/2
let settle = edge+2n
let before = edge+period-10p
let after = edge+period+50p
let next = edge+period

* offset at the detector inputs, fb minus ref
meas tran ref_cross when refd=0 rise=1 from=$&early
meas tran fb_cross when fbd=0 rise=1 from=$&fb_early
let input_offset_ps = (fb_cross-ref_cross)*1e12
print input_offset_ps

if skew_run < 0.5
  meas tran supply find v(vdd) at=$&settle
  meas tran settled find v(lock_clean) at=$&settle
  meas tran sampled find v(lock_clean) at=$&before
  meas tran after_ref find v(lock_clean) at=$&after
  let clean = sampled gt supply/2
  let stable = (abs(settled-sampled) lt 0.1*supply) * (abs(after_ref-sampled) lt 0.1*supply)
  let full = (sampled lt 0.1*supply) + (sampled gt 0.9*supply)
  meas tran i_lock avg i(vlock) from=$&edge to=$&next
  let lock_uw = -i_lock*supply*1e6
  print clean stable full lock_uw
end
rusage all
echo "lock sampler run finished"
.endc
.end
