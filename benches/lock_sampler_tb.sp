*------------------------------------------------------------
* lock_sampler_tb.sp  Lock sampler verdict for one phase offset
*------------------------------------------------------------

.option method=trap minbreak=1e-14
.param offset=0 period=4n

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
vdd vdd 0 {vdd}
ven en  0 {vdd}
vlock vdd_lock 0 {vdd}
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2

*------------------------------------------------------------
* reference and feedback through the reference receiver
*------------------------------------------------------------
* The fb edge is placed offset after the ref edge, so a negative offset is a lead.
vref ref_clk 0 pulse(0 {vdd} 2n 20p 20p {period/2-20p} {period})
vfb  fb_clk  0 pulse(0 {vdd} {2n+offset} 20p 20p {period/2-20p} {period})
Xrxr ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx
Xrxf fb_clk fb_p fb_n vbn_slow vdd 0 ref_rx

*------------------------------------------------------------
* detector and sampler
*------------------------------------------------------------
.include ../spice/pfd.sp
.include ../spice/lock_sampler.sp
Xpfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd 0 pfd
* The sampler has a supply of its own so that its power can be read.
Xlock ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd_lock 0 lock_sampler

* wiring on up and dn, one logic input on lock_clean
Cw1 up_p 0 {cwire}
Cw2 up_n 0 {cwire}
Cw3 dn_p 0 {cwire}
Cw4 dn_n 0 {cwire}
Clogic lock_clean 0 {1f*cscale}

* pump at mid code into vdd/2, which sets the reset width
Xbias en bias_fast bias_slow vbp icp_ref vdd 0 cgm_bias
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold  hold  0 0
vcp    cp_out 0 {vdd/2}
Xpump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd 0 charge_pump

.tran 1p 16n 0 2p
.control
run
* ref edges at 2, 6, 10 and 14 ns; the cycle of the 10 ns edge is judged
meas tran supply find v(vdd) at=12n
meas tran settled find v(lock_clean) at=12n
meas tran sampled find v(lock_clean) at=13.99n
meas tran after_ref find v(lock_clean) at=14.05n
let clean = sampled gt supply/2
let stable = (abs(settled-sampled) lt 0.1*supply) * (abs(after_ref-sampled) lt 0.1*supply)
let full = (sampled lt 0.1*supply) + (sampled gt 0.9*supply)
meas tran i_lock avg i(vlock) from=10n to=14n
let lock_uw = -i_lock*supply*1e6
print clean stable full lock_uw
.endc
.end
