*------------------------------------------------------------
* scl_latch_tb.sp  SCL latch function, clear, preset, toggle rate and swing
*------------------------------------------------------------

.option method=trap
.param swing=0.28 fclk=4.4e9 fslow=1.1e9

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
vdd vdd 0 {vdd}
ifast vdd vbn_fast 20u
Nfast vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2

*------------------------------------------------------------
* single latch, fast class: logic sequence on 0/1 controls
*------------------------------------------------------------
vd  d  0 pwl(0 1 2.98n 1 3n 0 4.98n 0 5n 1 6.18n 1 6.2n 0 7.98n 0 8n 1 9.18n 1 9.2n 0)
vck ck 0 pwl(0 0 1.98n 0 2n 1 2.48n 1 2.5n 0 3.98n 0 4n 1 4.48n 1 4.5n 0 7.98n 0 8n 1 8.98n 1 9n 0 9.08n 0 9.1n 1 10.48n 1 10.5n 0)
vcl cl 0 pwl(0 1 0.98n 1 1n 0 6.98n 0 7n 1 7.48n 1 7.5n 0 8.48n 0 8.5n 1 8.88n 1 8.9n 0)
vpr pr 0 pwl(0 0 5.48n 0 5.5n 1 5.98n 1 6n 0 9.58n 0 9.6n 1 9.98n 1 10n 0)
Bdp d_p 0 v={vdd-swing+swing*v(d)}
Bdn d_n 0 v={vdd-swing*v(d)}
Bcp ck_p 0 v={vdd-swing+swing*v(ck)}
Bcn ck_n 0 v={vdd-swing*v(ck)}
Blp clr_p 0 v={vdd-swing+swing*v(cl)}
Bln clr_n 0 v={vdd-swing*v(cl)}
Bpp pre_p 0 v={vdd-swing+swing*v(pr)}
Bpn pre_n 0 v={vdd-swing*v(pr)}
X1 d_p d_n ck_p ck_n clr_p clr_n pre_p pre_n q_p q_n vbn_fast vdd 0 scl_latch units=2 runit=17k
X1load q_p q_n q_p q_n one_p one_n zero_p zero_n dump_p dump_n vbn_fast vdd 0 scl_latch units=2 runit=17k

* static levels for unused clear and preset
vone_p one_p 0 {vdd}
vone_n one_n 0 {vdd-swing}
vzero_p zero_p 0 {vdd-swing}
vzero_n zero_n 0 {vdd}

*------------------------------------------------------------
* divide-by-2 at fclk, fast class, clock through 1k with 20 ps edges
*------------------------------------------------------------
vcf ckf_s 0 pulse({vdd-swing} {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
vcfn ckf_sn 0 pulse({vdd} {vdd-swing} 0 20p 20p {0.5/fclk-20p} {1/fclk})
Rcf ckf_s ckf_p 1k
Rcfn ckf_sn ckf_n 1k
Xm0 s_n s_p ckf_n ckf_p zero_p zero_n zero_p zero_n m_p m_n vbn_fast vdd 0 scl_latch units=2 runit=17k
Xs0 m_p m_n ckf_p ckf_n zero_p zero_n zero_p zero_n s_p s_n vbn_fast vdd 0 scl_latch units=2 runit=17k
Cf1 m_p 0 {cwire}
Cf2 m_n 0 {cwire}
Cf3 s_p 0 {cwire}
Cf4 s_n 0 {cwire}

*------------------------------------------------------------
* divide-by-2 at fslow, slow class
*------------------------------------------------------------
vcs cks_s 0 pulse({vdd-swing} {vdd} 0 20p 20p {0.5/fslow-20p} {1/fslow})
vcsn cks_sn 0 pulse({vdd} {vdd-swing} 0 20p 20p {0.5/fslow-20p} {1/fslow})
Rcs cks_s cks_p 1k
Rcsn cks_sn cks_n 1k
Xm1 t_n t_p cks_n cks_p zero_p zero_n zero_p zero_n u_p u_n vbn_slow vdd 0 scl_latch units=1 runit=30k
Xs1 u_p u_n cks_p cks_n zero_p zero_n zero_p zero_n t_p t_n vbn_slow vdd 0 scl_latch units=1 runit=30k
Cs1 u_p 0 {cwire}
Cs2 u_n 0 {cwire}
Cs3 t_p 0 {cwire}
Cs4 t_n 0 {cwire}

.tran 2p 11n
.control
set wr_singlescale
run
let q = v(q_p)-v(q_n)
meas tran q_clear      find q at=0.9n
meas tran q_track_1    find q at=2.4n
meas tran q_hold_1     find q at=3.8n
meas tran q_track_0    find q at=4.4n
meas tran q_preset_hold find q at=5.9n
meas tran q_hold_pre   find q at=6.9n
meas tran q_clear_hold find q at=7.4n
meas tran q_track_1b   find q at=8.4n
meas tran q_clear_track find q at=8.85n
meas tran q_track_0b   find q at=9.5n
meas tran q_preset_track find q at=9.95n
let failures = 0
foreach name q_clear q_track_0 q_clear_hold q_clear_track q_track_0b
  let failures = failures + ($name gt -0.15)
end
foreach name q_track_1 q_hold_1 q_preset_hold q_hold_pre q_track_1b q_preset_track
  let failures = failures + ($name lt 0.15)
end
print failures
meas tran swing_high find v(q_p) at=3.8n
meas tran swing_low  find v(q_n) at=3.8n
let swing_v = swing_high - swing_low
print swing_v
meas tran tog_fast_t1 when v(s_p)=v(s_n) rise=4
meas tran tog_fast_t2 when v(s_p)=v(s_n) rise=8
let f_div2_fast_ghz = 4/(tog_fast_t2-tog_fast_t1)/1e9
print f_div2_fast_ghz
meas tran fast_max max v(s_p) from=5n to=11n
meas tran fast_min min v(s_p) from=5n to=11n
let swing_fast = fast_max - fast_min
print swing_fast
meas tran tog_slow_t1 when v(t_p)=v(t_n) rise=2
meas tran tog_slow_t2 when v(t_p)=v(t_n) rise=4
let f_div2_slow_ghz = 2/(tog_slow_t2-tog_slow_t1)/1e9
print f_div2_slow_ghz
meas tran slow_max max v(t_p) from=5n to=11n
meas tran slow_min min v(t_p) from=5n to=11n
let swing_slow = slow_max - slow_min
print swing_slow
meas tran idd avg i(vdd) from=5n to=11n
.endc
.end
