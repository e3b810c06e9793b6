pump_tb  Charge pump currents per trim code, mismatch and hold level
*------------------------------------------------------------
* pump_tb.sp  Charge pump currents, mismatch and hold level
*------------------------------------------------------------
* cp_out is held at vout. Each current is an operating point with up or dn
* held asserted; the steering holds the source drains where they sit during
* a short pulse, so the figures apply to locked operation. Before each pair
* of reads an idle operating point settles the pump's balance loop, and
* charge_pump_held, the bench copy that benches/held.py writes, then holds
* its node dump there, as the loop's capacitor does through a pulse. Lines ending in
* _v1 to _v5 are at 0.1, 0.2, vdd/2, vdd-0.2 and vdd-0.1 V, lines ending in
* _t0 to _t15 give every trim code at vout. leak is the current into
* cp_out with neither asserted.

.param vout=0.35 trim=8
.param scl_low={vdd-0.28}

* Supplies (separate sources so that each block's power can be read)
vbias vdd_bias 0 {vdd}
vpump vdd_pump 0 {vdd}
vhsup vdd_hold 0 {vdd}
ven   en       0 {vdd}

* Bias and pump under test
Xbias en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias
vtrim3 trim3 0 {vdd*floor(trim/8)}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vhold  hold  0 0
vup_p  up_p  0 {scl_low}
vup_n  up_n  0 {vdd}
vdn_p  dn_p  0 {scl_low}
vdn_n  dn_n  0 {vdd}
vcp    cp    0 {vout}
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp icp_ref vbp vdd_pump 0 charge_pump_held

* Second pump in hold with up asserted, driving the loop filter
Xbias_h en hvbn_fast hvbn_slow hvbp hicp_ref vdd_hold 0 cgm_bias
Xpump_h vdd scl_low_n scl_low_n vdd trim3 trim2 trim1 trim0 vdd_hold cp_h hicp_ref hvbp vdd_hold 0 charge_pump
vscl scl_low_n 0 {scl_low}
vvdd vdd 0 {vdd}
Xfilter_h cp_h vctrl_h 0 loop_filter

* Wire load on the nets made here
Cw1 vbn_fast  0 {cwire}
Cw2 vbn_slow  0 {cwire}
Cw3 vbp       0 {cwire}
Cw4 icp_ref   0 {cwire}
Cw5 hvbn_fast 0 {cwire}
Cw6 hvbn_slow 0 {cwire}
Cw7 hvbp      0 {cwire}
Cw8 hicp_ref  0 {cwire}
Cw9 cp_h      0 {cwire}

.control
op
let a = v(vdd)
set vdd_v = "$&a"
let a = v(vdd)-0.28
set low = "$&a"
let a = v(cp)
set vout_v = "$&a"
let a = v(vdd)/2
set v3 = "$&a"
let a = v(vdd)-0.2
set v4 = "$&a"
let a = v(vdd)-0.1
set v5 = "$&a"
let a = v(cp_h)
echo "vmid_v = $&a"
let a = -i(vpump)*v(vdd)*1e3
echo "pump_power_mw = $&a"
let a = -i(vbias)*v(vdd)*1e3
echo "bias_power_mw = $&a"
let a = i(vcp)*1e6
echo "leak_ua = $&a"

* Up and down currents at the window points, then at vout
set n = 0
foreach vnow 0.1 0.2 $v3 $v4 $v5 $vout_v
  alter vcp dc = $vnow
  * settle the balance loop idle, then hold dump there (benches/held.py)
  alter r.xpump.rdh = 1e12
  op
  let held_a = v(xpump.dump)
  set held_v = "$&held_a"
  alter v.xpump.vdh dc = $held_v
  alter r.xpump.rdh = 1e-3
  alter vup_p dc = $vdd_v
  alter vup_n dc = $low
  op
  let a = i(vcp)*1e6
  set iup = "$&a"
  alter vup_p dc = $low
  alter vup_n dc = $vdd_v
  alter vdn_p dc = $vdd_v
  alter vdn_n dc = $low
  op
  let a = -i(vcp)*1e6
  set idn = "$&a"
  alter vdn_p dc = $low
  alter vdn_n dc = $vdd_v
  op
  let leak = i(vcp)*1e6
  let mis = 200*($iup - $idn)/($iup + $idn)
  let nn = $n + 1
  set n = "$&nn"
  if $n < 6
    echo "icp_up_ua_v$n = $iup"
    echo "icp_dn_ua_v$n = $idn"
    echo "mismatch_pct_v$n = $&mis"
    echo "leak_ua_v$n = $&leak"
  else
    echo "icp_up_ua = $iup"
    echo "icp_dn_ua = $idn"
    echo "mismatch_pct = $&mis"
  end
end

* Every trim code at vout
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x = floor($code/8)*$vdd_v
  alter vtrim3 dc = $&x
  let x = (floor($code/4)-2*floor($code/8))*$vdd_v
  alter vtrim2 dc = $&x
  let x = (floor($code/2)-2*floor($code/4))*$vdd_v
  alter vtrim1 dc = $&x
  let x = ($code - 2*floor($code/2))*$vdd_v
  alter vtrim0 dc = $&x
  * settle the balance loop idle, then hold dump there (benches/held.py)
  alter r.xpump.rdh = 1e12
  op
  let held_a = v(xpump.dump)
  set held_v = "$&held_a"
  alter v.xpump.vdh dc = $held_v
  alter r.xpump.rdh = 1e-3
  alter vup_p dc = $vdd_v
  alter vup_n dc = $low
  op
  let a = i(vcp)*1e6
  set iup = "$&a"
  alter vup_p dc = $low
  alter vup_n dc = $vdd_v
  alter vdn_p dc = $vdd_v
  alter vdn_n dc = $low
  op
  let idn = -i(vcp)*1e6
  alter vdn_p dc = $low
  alter vdn_n dc = $vdd_v
  echo "icp_up_ua_t$code = $iup"
  echo "icp_dn_ua_t$code = $&idn"
end
.endc
.end
