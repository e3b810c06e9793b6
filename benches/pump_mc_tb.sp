pump_mc_tb  Charge pump up and down currents over vctrl under threshold offsets
*------------------------------------------------------------
* pump_mc_tb.sp  Pump currents over vctrl under threshold offsets
*------------------------------------------------------------
* charge_pump_mc is the offset copy of charge_pump with the source that
* holds its balance node (benches/held.py), and the reads, each after an
* idle operating point that settles the balance loop, are added by
* benches/pump.py.

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
ven   en       0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

*------------------------------------------------------------
* Pump under test, cp_out held by vcp
*------------------------------------------------------------
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold  hold  0 0
vup_p  up_p  0 {vdd-0.28}
vup_n  up_n  0 {vdd}
vdn_p  dn_p  0 {vdd-0.28}
vdn_n  dn_n  0 {vdd}
vcp    cp    0 {vdd/2}
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp icp_ref vbp vdd_pump 0 charge_pump_mc

* wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
Cw5 cp       0 {cwire}
