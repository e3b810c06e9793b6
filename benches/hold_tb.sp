hold_tb  Loop filter voltage with the pump in hold
*------------------------------------------------------------
* hold_tb.sp  Hold level of vctrl at one supply and temperature
*------------------------------------------------------------

.param scl_low={vdd-0.28}

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
Vbias  vdd_bias 0 {vdd}
Vpump  vdd_pump 0 {vdd}
Ven    en       0 {vdd}
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

*------------------------------------------------------------
* Pump in hold into the loop filter
*------------------------------------------------------------
Vidlep idle_p 0 {scl_low}
Vidlen idle_n 0 {vdd}
Vhold  hold   0 {vdd}
Xpump  idle_p idle_n idle_p idle_n 0 0 0 0 hold cp_out icp_ref vbp vdd_pump 0 charge_pump
Xfilt  cp_out vctrl 0 loop_filter

* wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
Cw5 cp_out   0 {cwire}
Cw6 vctrl    0 {cwire}

*------------------------------------------------------------
* Operating point
*------------------------------------------------------------
.control
op
let a = v(vctrl)
echo "hold_v = $&a"
echo "hold run finished"
.endc
.end
