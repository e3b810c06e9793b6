* cml2cmos duty cycle, delay, mismatch spread and power from 3.0 to 4.4 GHz
*------------------------------------------------------------
* cml2cmos_tb.sp  Converter duty, delay, mismatch and power
*------------------------------------------------------------
* kit_loads.sp is the kit's BUFx4, which the runner writes into the run
* folder. Run with deck.py benches/cml2cmos_tb.sp --corner ss.

.include kit_loads.sp

*------------------------------------------------------------
* Supplies, bias and drive
*------------------------------------------------------------
.param fclk=4e9 swing=0.28
Vconv  vdd_conv 0 {vdd}
Vfbc   vdd_fb   0 {vdd}
Vload  vdd_load 0 {vdd}
Vbias  vdd_bias 0 {vdd}
Ven    en       0 {vdd}
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

* ring-like drive through the 210 ohm ring load, high level at vdd
Vinp   src_p 0 sin({vdd-swing/2-0.01} {swing/2} {fclk})
Vinn   src_n 0 sin({vdd-swing/2-0.01} {-swing/2} {fclk})
Rsp    src_p in_p {210*rscale}
Rsn    src_n in_n {210*rscale}

* fb-like drive, 250 MHz at a third duty, SCL levels with 20 ps edges
Vfbp   fsrc_p 0 pulse({vdd-0.28} {vdd} 1n 20p 20p 1.313n 4n)
Vfbn   fsrc_n 0 pulse({vdd} {vdd-0.28} 1n 20p 20p 1.313n 4n)
Rfp    fsrc_p fb_p {4.2k*rscale}
Rfn    fsrc_n fb_n {4.2k*rscale}

*------------------------------------------------------------
* Converters and their loads
*------------------------------------------------------------
Xconv  in_p in_n out vbn_fast vdd_conv 0 cml2cmos
Xpart  in_n in_p outb vbn_fast vdd_conv 0 cml2cmos
Xfb    fb_p fb_n fb_clk vbn_fast vdd_fb 0 cml2cmos nfin=6 tau=20n
Xlo    out    vdd_load 0 out_load    BUFx4_ASAP7_75t_R
Xlob   outb   vdd_load 0 outb_load   BUFx4_ASAP7_75t_R
Xlfb   fb_clk vdd_load 0 fb_clk_load BUFx4_ASAP7_75t_R
Clo    out_load    0 2f
Clob   outb_load   0 2f
Clfb   fb_clk_load 0 2f
Cw1    in_p        0 {cwire}
Cw2    in_n        0 {cwire}
Cw3    out         0 {cwire}
Cw4    outb        0 {cwire}
Cw5    out_load    0 {cwire}
Cw6    outb_load   0 {cwire}
Cw7    fb_p        0 {cwire}
Cw8    fb_n        0 {cwire}
Cw9    fb_clk      0 {cwire}
Cw10   fb_clk_load 0 {cwire}
Cw11   vbn_fast    0 {cwire}
Cw12   vbn_slow    0 {cwire}
Cw13   vbp         0 {cwire}
Cw14   icp_ref     0 {cwire}

.option method=trap noinit

*------------------------------------------------------------
* Runs and measures
*------------------------------------------------------------
* The coupling bias settles in about 1 ns, but to the large-signal mean,
* not to the operating point, so each run settles 8 ns before the periods
* it measures. A shorter run hides most of the offset.
.control
set noaskquit
let failed = 0

* fb_clk variant at 250 MHz, whose slower bias needs 40 ns. The clock
* drive is held still, so that 5 ps steps are enough.
alterparam swing = 0
reset
tran 5p 53n 0 5p
let half = v(vdd_fb)[0] / 2
let f_rise = -1
let f_fall = -1
let f_next = -1
meas tran f_rise when v(fb_clk)=$&half rise=1 from=41n
meas tran f_fall when v(fb_clk)=$&half fall=1 from=$&f_rise
meas tran f_next when v(fb_clk)=$&half rise=2 from=41n
meas tran i_fb avg i(Vfbc) from=41n to=53n
if f_rise < 0 or f_fall < f_rise or f_next < f_fall
  echo "Error: no clean fb_clk edges at 250 MHz"
  let failed = 1
else
  let fb_duty_pct = 100 * (f_fall - f_rise) / (f_next - f_rise)
  let fb_power_mw = -i_fb * v(vdd_fb)[0] * 1e3
  echo "fb_duty_pct = $&fb_duty_pct"
  echo "fb_power_mw = $&fb_power_mw"
end
destroy all

* clock converter, each case a base run and one per device of Xconv
compose freqs  values 3e9  4e9  4.4e9 4.4e9
compose swings values 0.28 0.28 0.25  0.32
let k = 0
while k < length(freqs)
  let fk = freqs[k]
  let sk = swings[k]
  alterparam fclk = $&fk
  alterparam swing = $&sk
  reset
  let period = 1 / fk
  let t_from = 8e-9
  let tstop = t_from + 7 * period
  let ghz = fk / 1e9
  let mv = sk * 1e3
  echo "converter at $&ghz GHz with a $&mv mV swing"
  let d = 0
  let delay_base = 0
  let spread = 0
  while d <= 4
    if d = 1
      let sigma = 0.025 / sqrt(@n.xconv.n1n[nfin])
      alter @n.xconv.n1n[delvtrand] = $&sigma
    end
    if d = 2
      alter @n.xconv.n1n[delvtrand] = 0
      let sigma = 0.025 / sqrt(@n.xconv.n1p[nfin])
      alter @n.xconv.n1p[delvtrand] = $&sigma
    end
    if d = 3
      alter @n.xconv.n1p[delvtrand] = 0
      let sigma = 0.025 / sqrt(@n.xconv.n2n[nfin])
      alter @n.xconv.n2n[delvtrand] = $&sigma
    end
    if d = 4
      alter @n.xconv.n2n[delvtrand] = 0
      let sigma = 0.025 / sqrt(@n.xconv.n2p[nfin])
      alter @n.xconv.n2p[delvtrand] = $&sigma
    end
    tran 1p $&tstop 0 1p
    let vdd_now = v(vdd_conv)[0]
    let half = vdd_now / 2
    let t_in = -1
    let t_in2 = -1
    let t_rise = -1
    let t_rise2 = -1
    let t_fall = -1
    meas tran t_in when v(in_p)=v(in_n) rise=1 from=$&t_from
    meas tran t_in2 when v(in_p)=v(in_n) rise=6 from=$&t_from
    meas tran t_rise when v(out)=$&half rise=1 from=$&t_from
    meas tran t_rise2 when v(out)=$&half rise=6 from=$&t_from
    meas tran t_fall when v(out)=$&half fall=1 from=$&t_rise
    if t_in < 0 or t_in2 < t_in or t_rise < 0 or t_rise2 < t_rise or t_fall < t_rise
      echo "Error: no clean edges at $&ghz GHz and $&mv mV, run $&d"
      let failed = 1
    else
      let lag1 = t_rise - t_in
      let lag1 = lag1 - period * floor(lag1 / period + 0.5)
      let lag2 = t_rise2 - t_in2
      let lag2 = lag2 - period * floor(lag2 / period + 0.5)
      let lag = (lag1 + lag2) / 2
      if d = 0
        let delay_base = lag
        let duty_pct = 100 * (t_fall - t_rise) / period
        let t_at = t_rise - 0.5 * period
        let t_partner = -1
        meas tran t_partner when v(outb)=$&half rise=1 from=$&t_at
        let t_lo = vdd_now * 0.2
        let t_hi = vdd_now * 0.8
        let r_lo = -1
        let r_hi = -1
        let t_early = t_rise - period / 4
        meas tran r_lo when v(out)=$&t_lo rise=1 from=$&t_early
        meas tran r_hi when v(out)=$&t_hi rise=1 from=$&r_lo
        meas tran out_max max v(out) from=$&t_from to=$&tstop
        meas tran out_min min v(out) from=$&t_from to=$&tstop
        meas tran load_max max v(out_load) from=$&t_from to=$&tstop
        meas tran load_min min v(out_load) from=$&t_from to=$&tstop
        meas tran i_conv avg i(Vconv) from=$&t_from to=$&tstop
        let delay_ps = 1e12 * lag
        let partner_deg = 360 * (t_partner - t_rise) / period
        let partner_deg = partner_deg - 360 * floor(partner_deg / 360)
        let rise_ps = 1e12 * (r_hi - r_lo)
        let power_four_mw = -2 * i_conv * vdd_now * 1e3
        echo "  duty_pct = $&duty_pct"
        echo "  delay_ps = $&delay_ps"
        echo "  partner_deg = $&partner_deg"
        echo "  rise_ps = $&rise_ps"
        echo "  out_high_v = $&out_max"
        echo "  out_low_v = $&out_min"
        echo "  load_high_v = $&load_max"
        echo "  load_low_v = $&load_min"
        echo "  power_four_mw = $&power_four_mw"
      else
        let shift = lag - delay_base
        let shift = shift - period * floor(shift / period + 0.5)
        let shift_deg = 360 * shift / period
        let spread = spread + shift_deg * shift_deg
        echo "  shift_deg of device $&d = $&shift_deg"
      end
    end
    destroy all
    let d = d + 1
  end
  alter @n.xconv.n2p[delvtrand] = 0
  let spread_deg = sqrt(spread)
  echo "  spread_deg = $&spread_deg"
  let k = k + 1
end

if failed = 0
  echo "cml2cmos run finished"
end
.endc
.end
