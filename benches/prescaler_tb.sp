*------------------------------------------------------------
* prescaler_tb.sp  4/5 prescaler count from a bench clock
*------------------------------------------------------------

.option method=trap
.param swing=0.28 fin=4.4e9 trise={0.2/fin}
.include ../spice/prescaler.sp

vdd vdd 0 {vdd}
ifast vdd vbn_fast 20u
Nfast vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2

*------------------------------------------------------------
* clock through 1k, static levels, clear released at 1 ns
*------------------------------------------------------------
vck ck_s 0 pulse({vdd-swing} {vdd} 0 {trise} {trise} {0.5/fin-trise} {1/fin})
vckn ck_sn 0 pulse({vdd} {vdd-swing} 0 {trise} {trise} {0.5/fin-trise} {1/fin})
Rck ck_s ck_p 1k
Rckn ck_sn ck_n 1k
vhi hi 0 {vdd}
vlo lo 0 {vdd-swing}
vcl cl 0 pwl(0 1 1n 1 1.02n 0)
Bclp clr_p 0 v={vdd-swing+swing*v(cl)}
Bcln clr_n 0 v={vdd-swing*v(cl)}

X4 ck_p ck_n lo hi clr_p clr_n lo hi o4_p o4_n vbn_fast vdd 0 prescaler
X5 ck_p ck_n hi lo clr_p clr_n lo hi o5_p o5_n vbn_fast vdd 0 prescaler
Cl1 o4_p 0 {2f*cscale}
Cl2 o4_n 0 {2f*cscale}
Cl3 o5_p 0 {2f*cscale}
Cl4 o5_n 0 {2f*cscale}

.tran {0.02/fin} {1n+25/fin*8}
.control
run
meas tran t4a when v(o4_p)=v(o4_n) rise=2
meas tran t4b when v(o4_p)=v(o4_n) rise=7
meas tran t5a when v(o5_p)=v(o5_n) rise=2
meas tran t5b when v(o5_p)=v(o5_n) rise=7
meas tran tc1 when v(ck_p)=v(ck_n) rise=10
meas tran tc2 when v(ck_p)=v(ck_n) rise=30
let tin = (tc2-tc1)/20
let count_mc0 = (t4b-t4a)/tin/5
let count_mc1 = (t5b-t5a)/tin/5
print count_mc0 count_mc1
meas tran o_max max v(o4_p) from=3n
meas tran o_min min v(o4_p) from=3n
let out_swing = o_max - o_min
print out_swing
.endc
.end
