*------------------------------------------------------------
* pfd_tb.sp  PFD reset width, pulse widths and charge against offset
*------------------------------------------------------------
* kit_loads.sp is the kit's BUFx4, which the runner writes into the run
* folder.

.include kit_loads.sp

.option method=trap minbreak=1e-14
.param offset=0 period=4n cycle=2
.param skew_run=0
.param trim=8 vout={vdd/2}
.csparam period={period}
.csparam cycle={cycle}
.csparam skew_run={skew_run}
.csparam offset={offset}

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
* The detector has a supply of its own so that its power can be read.
vdd  vdd     0 {vdd}
vpfd vdd_pfd 0 {vdd}
ven  en      0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd 0 cgm_bias

*------------------------------------------------------------
* reference and feedback
*------------------------------------------------------------
* Both clocks come from 100 ohm drivers with 20 ps edges. fb_src is placed
* offset after ref_src, and the offset at the detector inputs is measured.
vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vfb  fb_src  0 pulse(0 {vdd} {1n+offset} 20p 20p {period/2-20p} {period})
Rref ref_src ref_clk {100*rscale}
Rfb  fb_src  fb_cmos {100*rscale}
Xrx  ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx

* fb is driven by a copy of the divider's output latch (Xsa of counters), held
* transparent and fed by an SCL stage with the load and current of the counter's
* master latch. That gives fb the latch's swing, edge and output resistance for
* two small cells, where the divider itself would need a 4 GHz clock through its
* prescaler in every run. Clock, clear and preset sit at the levels of a copy of
* the divider's idle shifter. Its low level is that of the clear shifter, which
* has four times the current into a quarter of the load.
Xfbin fb_cmos fbd_p fbd_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xidle 0 idle_p idle_n vbn_slow vdd 0 cmos2scl units=1 runit=30k
Xfbq  fbd_p fbd_n idle_n idle_p idle_p idle_n idle_p idle_n fb_p fb_n vbn_slow vdd 0 scl_latch units=2 runit=30k

*------------------------------------------------------------
* detector and the other loads on ref and fb
*------------------------------------------------------------
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
Xpfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd_pfd 0 pfd

* lock sampler on the detector, one logic input on lock_clean
Xlock ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd 0 lock_sampler
Clogic lock_clean 0 {1f*cscale}

* fb converter into the kit BUFx4 and 2 fF
Xfbc fb_p fb_n fb_clk vbn_fast vdd 0 cml2cmos nfin=6 tau=20n
Xfbl fb_clk vdd 0 fb_clk_load BUFx4_ASAP7_75t_R
Cfbl fb_clk_load 0 2f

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

*------------------------------------------------------------
* pump at its trim code, cp_out held at vout
*------------------------------------------------------------
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vhold  hold  0 0
vcp    cp_out 0 {vout}
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd 0 charge_pump
* The detector starts idle, as between pulses at lock, so that the operating
* point settles the pump's idle balance loop; from a start with up or dn
* asserted that loop leaves its rail only some 15 ns later.
.ic v(up_p)={vdd-0.28} v(up_n)={vdd} v(dn_p)={vdd-0.28} v(dn_n)={vdd}

* A skew run (skew_run=1) reads the first edge pair only, and cycle=0.075
* ends it near 1.3 ns. A run that ended on the next ref edge stopped there
* on a time step of zero at ss_cold, so every run ends 5 ps before it.
.tran 1p {1n+cycle*period-5p} 0 2p
.control
run
let up = v(up_p)-v(up_n)
let dn = v(dn_p)-v(dn_n)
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
let from = edge-0.5n
let near = edge+0.5n
let quiet = edge+period/2-0.5n
let stop = edge+period-0.5n
let before = edge+period-10p

* offset at the detector inputs, fb minus ref
meas tran ref_cross when refd=0 rise=1 from=$&early
meas tran fb_cross when fbd=0 rise=1 from=$&fb_early
let input_offset_ps = (fb_cross-ref_cross)*1e12
print input_offset_ps

if skew_run < 0.5
  * widths at zero offset are taken from the crossings of up and dn
  meas tran up_rise when up=0 rise=1 from=$&from
  meas tran up_fall when up=0 fall=1 from=$&from
  meas tran dn_rise when dn=0 rise=1 from=$&from
  meas tran dn_fall when dn=0 fall=1 from=$&from
  let up_ps = (up_fall-up_rise)*1e12
  let dn_ps = (dn_fall-dn_rise)*1e12
  let reset_ps = (min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12
  meas tran up_high max up from=$&from to=$&near
  meas tran dn_high max dn from=$&from to=$&near

  * net charge into cp_out over the cycle, less the leakage of a quiet cycle
  meas tran q_cycle integ i(vcp) from=$&from to=$&stop
  meas tran q_quiet integ i(vcp) from=$&quiet to=$&stop
  let charge_fc = (q_cycle-2*q_quiet)*1e15

  meas tran i_pfd avg i(vpfd) from=$&from to=$&stop
  let pfd_uw = -i_pfd*v(vdd_pfd)[0]*1e6
  print up_ps dn_ps reset_ps up_high dn_high charge_fc pfd_uw

  * lock_clean of the judged cycle, read before the next ref edge
  meas tran supply find v(vdd) at=$&stop
  meas tran sampled find v(lock_clean) at=$&before
  let clean = sampled gt supply/2
  let full = (sampled lt 0.1*supply) + (sampled gt 0.9*supply)
  print clean full
end
rusage all
echo "pfd run finished"
.endc
.end
