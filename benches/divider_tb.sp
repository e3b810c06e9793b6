*------------------------------------------------------------
* divider_tb.sp  Feedback divider count, release delay and power
*------------------------------------------------------------

* The direct operating point never converges on this deck. noopiter goes straight to gmin stepping.
.option method=trap noopiter
.param swing=0.28 fin=4e9 trise={0.2/fin}
.param msel=1 sel1=0 sel0=0 trel=0.65n tstop=12n
.include ../spice/divider.sp

*------------------------------------------------------------
* supplies, bias and expected ratio
*------------------------------------------------------------
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
ifast vdd vbn_fast 20u
Nfast vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2
vnexp nexp 0 {4*(3+msel)+2*sel1+sel0}
vtin tin 0 {1/fin}

*------------------------------------------------------------
* input clock through 500 ohm, codes, clear released at trel
*------------------------------------------------------------
vin in_s 0 pulse({vdd-swing} {vdd} 0 {trise} {trise} {0.5/fin-trise} {1/fin})
vinn in_sn 0 pulse({vdd} {vdd-swing} 0 {trise} {trise} {0.5/fin-trise} {1/fin})
Rin in_s in_p 500
Rinn in_sn in_n 500
vmsel m_sel 0 {msel*vdd}
vs1 s1 0 {sel1*vdd}
vs0 s0 0 {sel0*vdd}
vclr div_clr 0 pwl(0 0 0.2n 0 0.22n {vdd} {trel-10p} {vdd} {trel+10p} 0)

Xdiv in_p in_n m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd_div 0 divider
* PFD, lock sampler and fb buffer inputs
Cfb_p fb_p 0 {4f*cscale}
Cfb_n fb_n 0 {4f*cscale}

.tran {0.02/fin} {tstop}
.control
run
meas tran n_expected find v(nexp) at=1n
meas tran t_in find v(tin) at=1n
meas tran t_release when v(div_clr)=0.35 fall=1
let fb = v(fb_p)-v(fb_n)
meas tran fb_during_clear max fb from=0.5n to=$&t_release
meas tran t_fb1 when fb=0 rise=1 td=$&t_release
meas tran t_fb2 when fb=0 rise=2 td=$&t_release
meas tran t_fb3 when fb=0 rise=3 td=$&t_release
let count_first = (t_fb2-t_fb1)/t_in
let count = (t_fb3-t_fb2)/t_in
let delay_clr_fb_ps = (t_fb1-t_release)*1e12
let delay_clr_fb_cycles = (t_fb1-t_release)/t_in
print count_first count delay_clr_fb_ps delay_clr_fb_cycles
meas tran t_in0 when v(in_p)=v(in_n) rise=1
let t_edge = t_in0 + floor((t_fb1-t_in0)/t_in)*t_in
let delay_edge_fb_ps = (t_fb1-t_edge)*1e12
let release_lead_ps = (t_edge-t_release)*1e12
print delay_edge_fb_ps release_lead_ps
meas tran i_div avg i(vdiv) from=t_fb1 to=t_fb3
meas tran v_div avg v(vdd_div) from=t_fb1 to=t_fb3
let power_mw = -i_div*v_div*1e3
print power_mw
rusage all
.endc
.end
