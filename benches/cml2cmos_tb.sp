* cml2cmos duty cycle, delay and power from 0.25 to 4.4 GHz
*------------------------------------------------------------
* cml2cmos_tb.sp  Converter duty cycle, delay and power
*------------------------------------------------------------
* The kit netlist of BUFx4_ASAP7_75t_R (asap7sc7p5t_28_R.sp) uses M
* instances, which ngspice cannot bind to the OSDI models, so its ten
* transistors are restated here as N instances without the parasitics.
.subckt bufx4_load vss vdd a y
N0 n4 a vss vss nmos_rvt l=20n nfin=2
N5 n4 a vdd vdd pmos_rvt l=20n nfin=2
N1 y n4 vss vss nmos_rvt l=20n nfin=3
N2 y n4 vss vss nmos_rvt l=20n nfin=3
N3 y n4 vss vss nmos_rvt l=20n nfin=3
N4 y n4 vss vss nmos_rvt l=20n nfin=3
N6 y n4 vdd vdd pmos_rvt l=20n nfin=3
N7 y n4 vdd vdd pmos_rvt l=20n nfin=3
N8 y n4 vdd vdd pmos_rvt l=20n nfin=3
N9 y n4 vdd vdd pmos_rvt l=20n nfin=3
.ends bufx4_load

*------------------------------------------------------------
* Sources
*------------------------------------------------------------
.param fclk=4e9
Vconv  vdd_conv 0 {vdd}
Vload  vdd_load 0 {vdd}
Ifast  vdd_load vbn_fast 20u
Nbias  vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2

* ring-like drive: 0.25 V swing below vdd on each side
Vinp   in_p 0 sin({vdd-0.145} 0.125 {fclk})
Vinn   in_n 0 sin({vdd-0.145} -0.125 {fclk})

*------------------------------------------------------------
* Converter and its load
*------------------------------------------------------------
Xconv  in_p in_n out vbn_fast vdd_conv 0 cml2cmos
Xbuf   0 vdd_load out clk bufx4_load
Cout   out 0 2f
Cclk   clk 0 2f
Cw1    out 0 {cwire}
Cw2    clk 0 {cwire}

* ASAP7 needs steps near 2 ps here, even at 250 MHz, or the run stops
* on a timestep too small.
.option method=trap noinit

.control
compose freqs values 3e9 4e9 4.4e9 0.25e9
let k = 0
while k < length(freqs)
  let fk = freqs[k]
  alterparam fclk = $&fk
  reset
  let period = 1 / fk
  let tstop = 12 * period + 2e-9
  let tstep = 2e-12
  tran $&tstep $&tstop 0 $&tstep
  let t_from = tstop - 4 * period
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  let t_in = -1
  meas tran t_rise when v(out)=0.35 rise=1 from=$&t_from
  meas tran t_fall when v(out)=0.35 fall=1 from=$&t_rise
  meas tran t_next when v(out)=0.35 rise=2 from=$&t_from
  meas tran t_in when v(in_p)=v(in_n) rise=1 from=$&t_from
  meas tran i_conv avg i(Vconv) from=$&t_from to=$&tstop
  let ghz = fk / 1e9
  if t_rise > 0 and t_fall > t_rise and t_next > t_fall
    let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
    let lag = (t_rise - t_in) - period * floor((t_rise - t_in) / period + 0.5)
    let delay_ps = lag * 1e12
    let power_uw = -i_conv * v(vdd_conv)[0] * 1e6
    echo "duty_pct_at_$&ghz = $&duty_pct"
    echo "delay_ps_at_$&ghz = $&delay_ps"
    echo "power_uw_at_$&ghz = $&power_uw"
  else
    echo "Error: no clean output edges at $&ghz GHz"
  end
  let k = k + 1
end
.endc
.end
