* ring_vco biased and loaded as in criquad, frequency and power at one band
*------------------------------------------------------------
* ring_tb.sp  Ring frequency and power at one band
*------------------------------------------------------------
* band (0 to 31) and vctrl (V) have no default here, so that --set can
* reach them: deck.py benches/ring_tb.sp --set band=21 --set vctrl=0.35
* kit_loads.sp is the kit's BUFx4, which the runner writes into the run
* folder.

.include ../spice/prescaler.sp
.include ../spice/counters.sp
.include ../spice/divider.sp
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
.include kit_loads.sp

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
Vring  vdd_ring 0 {vdd}
Vbuf   vdd_buf  0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vdiv   vdd_div  0 {vdd}
Vload  vdd_load 0 {vdd}
Vdet   vdd_det  0 {vdd}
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
Xfb    fb_p fb_n fb_clk vbn_fast vdd_buf 0 cml2cmos nfin=6 tau=20n
Xlfb   fb_clk vdd_load 0 fb_clk_load BUFx4_ASAP7_75t_R
Clfb   fb_clk_load 0 2f
Xdum   p4 n4 dum_p dum_n vbn_fast vdd_buf 0 scl_buffer

* detector and lock sampler on fb, their reference held low
* With ref_clk held, dn sets at the first fb edge and no reset follows. fb
* still drives the clock pairs of both feedback latches and the sampler's
* strobe gate, whose load follows the clock swing and not the latch state.
Vref   ref_src  0 0
Rref   ref_src  ref_clk 100
Xrx    ref_clk ref_p ref_n vbn_slow vdd_det 0 ref_rx
Xpfd   ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd_det 0 pfd
Xlock  ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd_det 0 lock_sampler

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
Cw23 ref_p    0 {cwire}
Cw24 ref_n    0 {cwire}
Cw25 up_p     0 {cwire}
Cw26 up_n     0 {cwire}
Cw27 dn_p     0 {cwire}
Cw28 dn_n     0 {cwire}

* Start at the running mean with a small push. A full-swing start kicks the
* band bank plates away from their bias, and they drift back for several ns.
.ic v(p1)={vdd-0.15} v(n1)={vdd-0.23} v(p2)={vdd-0.19} v(n2)={vdd-0.19} v(p3)={vdd-0.23} v(n3)={vdd-0.15} v(p4)={vdd-0.19} v(n4)={vdd-0.19}

*------------------------------------------------------------
* Run and measures
*------------------------------------------------------------
.option method=trap noinit
.tran 2p 5n 0 3.5p

.control
run
let freq_ghz = -1
let t_first = -1
let t_last = -1
meas tran t_first when v(p1)=v(n1) rise=1 from=1.5n
meas tran t_last  when v(p1)=v(n1) rise=5 from=1.5n
if t_first > 0 and t_last > t_first
  let freq_ghz = 4 / (t_last - t_first) / 1e9
end
meas tran i_ring avg i(Vring) from=1.5n to=5n
meas tran i_buf  avg i(Vbuf)  from=1.5n to=5n
meas tran v_sup avg v(vdd_ring) from=1.5n to=5n
meas tran p1_max max v(p1) from=1.5n to=5n
meas tran p1_min min v(p1) from=1.5n to=5n
let power_ring_mw = -i_ring * v_sup * 1e3
let power_buffers_mw = -i_buf * v_sup * 1e3
let swing_v = p1_max - p1_min
if freq_ghz < 0
  echo "Error: the ring did not run four periods after 1.5 ns"
end
echo "freq_ghz = $&freq_ghz"
echo "power_ring_mw = $&power_ring_mw"
echo "power_buffers_mw = $&power_buffers_mw"
echo "swing_v = $&swing_v"
rusage time
.endc
.end
