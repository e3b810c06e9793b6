* cgm_bias and the ring_vco tuning branch, noise of the tail bias lines
*------------------------------------------------------------
* ring_bias_noise_tb.sp  Noise of the ring's bias lines
*------------------------------------------------------------
* vbn_fast and the tuning lines are shared by every ring stage, so their
* noise moves all four stages together. The tuning block (ring_tuning), its
* instance and the control block come from the script, which cuts the block
* out of ring_vco. vctrl is ideal here because the filter's noise is a
* source of its own.

.option sparse
.param vctrl=0.35

* supplies and bias
vbias vdd_bias 0 {vdd}
vring vdd_ring 0 {vdd}
ven   en       0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

* tuning voltage
vctrl vctrl 0 dc {vctrl} ac 1

* wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
