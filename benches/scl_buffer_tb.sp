* scl_buffer output levels, delay and power at 3.0 and 4.4 GHz
*------------------------------------------------------------
* scl_buffer_tb.sp  Buffer levels, delay and power
*------------------------------------------------------------

*------------------------------------------------------------
* Sources
*------------------------------------------------------------
.param fclk=4.4e9
Vbufs  vdd_buf  0 {vdd}
Vbias  vdd_bias 0 {vdd}
Ifast  vdd_bias vbn_fast 20u
Nbias  vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2

* ring-like drive: 0.25 V swing below vdd on each side
Vinp   in_p 0 sin({vdd-0.145} 0.125 {fclk})
Vinn   in_n 0 sin({vdd-0.145} -0.125 {fclk})

*------------------------------------------------------------
* Buffer and its load, a prescaler clock input
*------------------------------------------------------------
Xbuf   in_p in_n out_p out_n vbn_fast vdd_buf 0 scl_buffer
Cp     out_p 0 2f
Cn     out_n 0 2f
Cw1    out_p 0 {cwire}
Cw2    out_n 0 {cwire}

.option method=trap noinit

.control
compose freqs values 3e9 4.4e9
let k = 0
while k < length(freqs)
  let fk = freqs[k]
  alterparam fclk = $&fk
  reset
  let period = 1 / fk
  let tstop = 10 * period
  tran 1p $&tstop 0 2p
  let t_from = tstop - 4 * period
  let t_out = -1
  let t_in = -1
  meas tran t_out when v(out_p)=v(out_n) rise=1 from=$&t_from
  meas tran t_in when v(in_p)=v(in_n) rise=1 from=$&t_from
  meas tran high_v max v(out_p) from=$&t_from to=$&tstop
  meas tran low_v min v(out_p) from=$&t_from to=$&tstop
  meas tran i_buf avg i(Vbufs) from=$&t_from to=$&tstop
  let ghz = fk / 1e9
  if t_out > 0 and t_in > 0
    let lag = (t_out - t_in) - period * floor((t_out - t_in) / period + 0.5)
    let delay_ps = lag * 1e12
    let swing_v = high_v - low_v
    let power_uw = -i_buf * v(vdd_buf)[0] * 1e6
    echo "high_v_at_$&ghz = $&high_v"
    echo "swing_v_at_$&ghz = $&swing_v"
    echo "delay_ps_at_$&ghz = $&delay_ps"
    echo "power_uw_at_$&ghz = $&power_uw"
  else
    echo "Error: no output crossing at $&ghz GHz"
  end
  let k = k + 1
end
.endc
.end
