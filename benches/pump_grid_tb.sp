pump_grid_tb  Charge pump currents of every trim code over vctrl, hold level and loads
*------------------------------------------------------------
* pump_grid_tb.sp  Pump currents per code and vctrl, hold level
*------------------------------------------------------------
* Nine cp_out points run from 0.05 V to vdd-0.05 V, and points 3 to 7 span
* the window 0.2 V to vdd-0.2 V, the inner three rounded to 5 mV. Each
* current is read with up or dn held asserted, as in pump_tb, after an idle
* operating point has settled the balance loop and charge_pump_held (the
* bench copy that benches/held.py writes) holds dump there. The hold level
* is read from a second pump in hold with both inputs idle, loaded by the
* loop filter as in criquad.

.param scl_low={vdd-0.28}

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
vhsup vdd_hold 0 {vdd}
ven   en       0 {vdd}
Xbias en vbn_fast vbn_slow vbp icp_bias vdd_bias 0 cgm_bias
vicp  icp_bias icp_ref 0

*------------------------------------------------------------
* Pump under test, cp_out held by vcp
*------------------------------------------------------------
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold  hold  0 0
vup_p  up_p  0 {scl_low}
vup_n  up_n  0 {vdd}
vdn_p  dn_p  0 {scl_low}
vdn_n  dn_n  0 {vdd}
vcp    cp    0 dc {vdd/2} ac 1
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp icp_ref vbp vdd_pump 0 charge_pump_held

*------------------------------------------------------------
* Pump in hold into the loop filter
*------------------------------------------------------------
Xbias_h en hvbn_fast hvbn_slow hvbp hicp_ref vdd_hold 0 cgm_bias
Xpump_h idle_p idle_n idle_p idle_n 0 0 0 0 vdd_hold cp_h hicp_ref hvbp vdd_hold 0 charge_pump
Xfilter_h cp_h vctrl_h 0 loop_filter
vidle_p idle_p 0 {scl_low}
vidle_n idle_n 0 {vdd}

* wire load on the nets made here
Cw1  vbn_fast  0 {cwire}
Cw2  vbn_slow  0 {cwire}
Cw3  vbp       0 {cwire}
Cw4  icp_ref   0 {cwire}
Cw5  hvbn_fast 0 {cwire}
Cw6  hvbn_slow 0 {cwire}
Cw7  hvbp      0 {cwire}
Cw8  hicp_ref  0 {cwire}
Cw9  cp_h      0 {cwire}
Cw10 vctrl_h   0 {cwire}

.control
op
let a = v(vctrl_h)
echo "hold_v = $&a"
let a = i(vicp)
echo "icp_ref_a = $&a"
let a = v(vdd_bias)
set vdd_v = "$&a"
let a = v(vdd_bias)-0.28
set low = "$&a"

* output capacitance of the idle pump at vdd/2
ac lin 1 100meg 100meg
let a = abs(imag(i(vcp)))/(2*pi*100e6)
echo "pump_out_f = $&a"
op

* cp_out points on the 5 mV steps of the sweeps
* Each code and direction is one dc sweep. Every separate op here starts
* from scratch with gmin stepping, and 288 of them took 3.5 CPU minutes.
let step = 0.005
let span = v(vdd_bias)-0.4
let a = v(vdd_bias)-0.05+step/2
set top = "$&a"
let a = floor((0.1-0.05)/step+0.5)
set k2 = "$&a"
let a = floor((0.2-0.05)/step+0.5)
set k3 = "$&a"
let a = floor((0.15+span/4)/step+0.5)
set k4 = "$&a"
let a = floor((0.15+span/2)/step+0.5)
set k5 = "$&a"
let a = floor((0.15+3*span/4)/step+0.5)
set k6 = "$&a"
let a = floor((v(vdd_bias)-0.25)/step+0.5)
set k7 = "$&a"
let a = floor((v(vdd_bias)-0.15)/step+0.5)
set k8 = "$&a"
let a = floor((v(vdd_bias)-0.1)/step+0.5)
set k9 = "$&a"
set points = ( 0 $k2 $k3 $k4 $k5 $k6 $k7 $k8 $k9 )

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x = floor($code/8)*$vdd_v
  alter vtrim3 dc = $&x
  let x = (floor($code/4)-2*floor($code/8))*$vdd_v
  alter vtrim2 dc = $&x
  let x = (floor($code/2)-2*floor($code/4))*$vdd_v
  alter vtrim1 dc = $&x
  let x = ($code - 2*floor($code/2))*$vdd_v
  alter vtrim0 dc = $&x

  set k = 0
  foreach index $points
    let kk = $k + 1
    set k = "$&kk"
    let a = 0.05 + 0.005*$index
    alter vcp dc = $&a
    * settle the balance loop idle, then hold dump there
    alter r.xpump.rdh = 1e12
    op
    let held_a = v(xpump.dump)
    set held_v = "$&held_a"
    alter v.xpump.vdh dc = $held_v
    alter r.xpump.rdh = 1e-3
    if $code = 0
      let a = v(cp)
      set v$k = "$&a"
    end

    * up asserted
    alter vup_p dc = $vdd_v
    alter vup_n dc = $low
    op
    let a = i(vcp)
    set current = "$&a"
    echo "pump_up $code $k $current"
    alter vup_p dc = $low
    alter vup_n dc = $vdd_v

    * dn asserted
    alter vdn_p dc = $vdd_v
    alter vdn_n dc = $low
    op
    let a = -i(vcp)
    set current = "$&a"
    echo "pump_dn $code $k $current"
    alter vdn_p dc = $low
    alter vdn_n dc = $vdd_v
  end
  if $code = 0
    echo "pump_v = $v1 $v2 $v3 $v4 $v5 $v6 $v7 $v8 $v9"
  end
end
echo "pump grid finished"
rusage time
.endc
.end
