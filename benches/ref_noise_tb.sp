* ref_rx biased from cgm_bias, output noise at its threshold and edge slope
*------------------------------------------------------------
* ref_noise_tb.sp  Reference receiver noise and edge slope
*------------------------------------------------------------
* ref_clk is first swept to find the input where the outputs cross, then
* held there for .noise. A transient with a 20 ps input edge gives the
* output slope over 40 mV about the same crossing. The loads are the detector and lock
* sampler clock inputs, 3 fF a side as on the receiver bench.

.option sparse method=trap

* supplies and bias
vbias vdd_bias 0 {vdd}
vrx   vdd_rx   0 {vdd}
ven   en       0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

* source through 50 ohm, receiver and its loads
vsrc   src 0 dc 0 ac 1 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rsrc   src ref_clk 50
Xrx    ref_clk ref_p ref_n vbn_slow vdd_rx 0 ref_rx
Cload_p ref_p 0 {3f*cscale}
Cload_n ref_n 0 {3f*cscale}

* wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
Cw5 ref_clk  0 {cwire}
Cw6 ref_p    0 {cwire}
Cw7 ref_n    0 {cwire}

.control
let threshold = -1
dc vsrc 0 0.8 1m
let out = v(ref_p) - v(ref_n)
meas dc threshold when out=0 rise=1
if threshold < 0
  echo "Error: the receiver outputs never cross"
end
alter vsrc dc = $&threshold
noise v(ref_p, ref_n) vsrc dec 10 1e3 1e12
setplot noise2
let total = onoise_total ^ 2
echo "ref_noise_v2 = $&total"
tran 0.5p 3n
let out = v(ref_p) - v(ref_n)
let below = -1
let above = -1
meas tran below when out=-0.02 rise=1
meas tran above when out=0.02 rise=1
let slope = 0.04 / (above - below)
if below < 0 or above <= below
  echo "Error: the receiver output made no rising edge"
end
echo "ref_threshold_v = $&threshold"
echo "ref_slope_v_per_s = $&slope"
echo "ref noise done"
.endc
