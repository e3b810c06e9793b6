bias_tb  Bias start-up, tail references and pump reference over temperature
*------------------------------------------------------------
* bias_tb.sp  Bias start-up, unit currents and icp_ref times R
*------------------------------------------------------------
* The unit currents are read from a test unit whose drain follows its gate,
* so it carries what the diode inside the bias carries. icp_ref feeds a
* pump at trim 8, as in the loop. icpr_v is icp_ref times the R1 of the
* loop_filter instance, read at each temperature.
* startup (1 runs the start-up transient, 0 skips it) has no default here,
* so that --set can reach it: deck.py benches/bias_tb.sp --set startup=1

* Filter, for its R1
Xlf   lf_in lf_out 0 loop_filter
vlf   lf_in 0 0
Vstartup startup 0 {startup}

vsup  vdd 0 {vdd}
ven   en  0 dc {vdd} pulse(0 {vdd} 5n 20p 20p 200n 1)
Xbias en vbn_fast vbn_slow vbp icp_bias vdd 0 cgm_bias
vicp  icp_bias icp_ref 0

* Pump load on icp_ref
vpump vdd_pump 0 {vdd}
Xpump vdd_pump vdd_pump vdd_pump vdd_pump vdd_pump 0 0 0 0 cp icp_ref vbp vdd_pump 0 charge_pump
vcp   cp 0 {vdd/2}

* Test units
Nunit_f drain_f vbn_fast 0 0 nmos_lvt l=40n nfin=2
Efast   drain_f 0 vbn_fast 0 1
Nunit_s drain_s vbn_slow 0 0 nmos_lvt l=40n nfin=2
Eslow   drain_s 0 vbn_slow 0 1

* Ring tail gates, whose leakage crosses the vbn_fast filter resistor
Ntails  drain_t vbn_fast 0 0 nmos_lvt l=40n nfin=680
Vtails  drain_t 0 0.15

* Wire load on the nets made here
Cw1 vbn_fast 0 {cwire}
Cw2 vbn_slow 0 {cwire}
Cw3 vbp      0 {cwire}
Cw4 icp_ref  0 {cwire}
Cw5 cp       0 {cwire}
Cw6 drain_t  0 {cwire}

.option method=trap
.control
* Settled levels with en high
op
let a = v(vbn_fast)
set final_f = "$&a"
let a = v(vbn_slow)
set final_s = "$&a"
let a = v(en)
set en_high = "$&a"
let a = -i(efast)*1e6
echo "ifast_ua = $&a"
let a = -i(eslow)*1e6
echo "islow_ua = $&a"
let a = v(vbn_fast)
echo "vbn_fast_v = $&a"
let a = v(vbn_slow)
echo "vbn_slow_v = $&a"
let a = v(vbp)
echo "vbp_v = $&a"
let a = i(vicp)*1e6
echo "icp_ref_ua = $&a"
let a = i(vicp)*@r.xlf.r1[resistance]
echo "icpr_v = $&a"
let a = -i(vsup)*v(vdd)*1e3
echo "bias_power_mw = $&a"
let run_startup = v(startup)

* Start-up from the powered-down operating point
* en rises at 5 ns. Start-up ends when a tail reference last enters the band
* of 1% about its settled level, and the error left at 150 ns is read too.
* en falls at 205 ns, and the supply current and vbn_fast are read 80 to
* 100 ns later. The supply current is averaged because trap integration
* rings it by a few microamps from point to point.
if run_startup > 0.5
  alter ven dc = 0
  tran 20p 305n
  let low_f = 0.99*$final_f
  let high_f = 1.01*$final_f
  let low_s = 0.99*$final_s
  let high_s = 1.01*$final_s
  meas tran v_start find v(vbn_fast) at=4n
  meas tran fast_top max v(vbn_fast) from=5n to=200n
  meas tran slow_top max v(vbn_slow) from=5n to=200n
  meas tran fast_last find v(vbn_fast) at=200n
  meas tran slow_last find v(vbn_slow) at=200n
  if fast_last < low_f or fast_last > high_f or slow_last < low_s or slow_last > high_s
    echo "Error: a tail reference is outside 1% of its settled level at 200 ns"
  end
  meas tran t_fast when v(vbn_fast)=low_f rise=last from=5n to=200n
  meas tran t_slow when v(vbn_slow)=low_s rise=last from=5n to=200n
  if fast_top > high_f
    meas tran t_fast_over when v(vbn_fast)=high_f fall=last from=5n to=200n
    if t_fast_over > t_fast
      let t_fast = t_fast_over
    end
  end
  if slow_top > high_s
    meas tran t_slow_over when v(vbn_slow)=high_s fall=last from=5n to=200n
    if t_slow_over > t_slow
      let t_slow = t_slow_over
    end
  end
  meas tran vf_end find v(vbn_fast) at=150n
  meas tran vf_off find v(vbn_fast) at=305n
  meas tran i_off avg i(vsup) from=285n to=305n
  let a = v_start*1e3
  echo "powered_down_fast_mv = $&a"
  let a = (t_fast-5n)*1e9
  echo "startup_fast_ns = $&a"
  let a = (t_slow-5n)*1e9
  echo "startup_slow_ns = $&a"
  let a = 100*(fast_top/$final_f - 1)
  echo "overshoot_fast_pct = $&a"
  let a = (vf_end-$final_f)*1e3
  echo "settle_fast_mv = $&a"
  let a = -i_off*1e6
  echo "off_supply_ua = $&a"
  let a = vf_off*1e3
  echo "off_fast_mv = $&a"
  alter ven dc = $en_high
end

* icp_ref times R1 from 0 to 105 C
foreach celsius 0 15 30 45 60 75 90 105
  set temp = $celsius
  op
  let a = i(vicp)*1e6
  echo "icp_ref_ua_t$celsius = $&a"
  let a = i(vicp)*@r.xlf.r1[resistance]
  echo "icpr_v_t$celsius = $&a"
end
echo "bias run finished"
.endc
.end
