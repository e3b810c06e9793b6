* charge_pump biased from cgm_bias, up and dn both asserted, output noise current
*------------------------------------------------------------
* pump_noise_tb.sp  Charge pump noise during the reset pulse
*------------------------------------------------------------
* Both steering pairs are on, the state of every reset pulse at lock.
* cp_out is held at vout, and the current through the holding source is the
* pump's short-circuit noise current. trim and vout have defaults; the
* control block comes from the script. The inputs start idle: an idle
* operating point settles the balance loop, charge_pump_held (the bench
* copy that benches/held.py writes) holds dump there, and the script then
* asserts both pairs, as a reset pulse finds the pump.

.param vout=0.35 trim=8
.param scl_low={vdd-0.28}
.option sparse

* supplies and bias
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
ven   en       0 dc {vdd} ac 1
Xbias en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

* trim code and idle steering levels, asserted by the script
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vhold  hold  0 0
vup_p  up_p  0 {scl_low}
vup_n  up_n  0 {vdd}
vdn_p  dn_p  0 {scl_low}
vdn_n  dn_n  0 {vdd}

* pump with its output held
vcp    cp    0 {vout}
Xpump  up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp icp_ref vbp vdd_pump 0 charge_pump_held
Hcp    hcp   0 vcp 1

* wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
Cw5 cp       0 {cwire}
