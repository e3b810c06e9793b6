*------------------------------------------------------------
* scl_gate_tb.sp  SCL AND gate truth table, delay and swing
*------------------------------------------------------------

.option method=trap
.param swing=0.28

vdd vdd 0 {vdd}
ifast vdd vbn_fast 20u
Nfast vbn_fast vbn_fast 0 0 nmos_lvt l=40n nfin=2
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2

*------------------------------------------------------------
* inputs step through 00 01 10 11, 1 ns each
*------------------------------------------------------------
va a 0 pwl(0 0 1.99n 0 2.01n 1)
vb b 0 pwl(0 0 0.99n 0 1.01n 1 1.99n 1 2.01n 0 2.99n 0 3.01n 1)
Bap a_p 0 v={vdd-swing+swing*v(a)}
Ban a_n 0 v={vdd-swing*v(a)}
Bbp b_p 0 v={vdd-swing+swing*v(b)}
Bbn b_n 0 v={vdd-swing*v(b)}

Xfast a_p a_n b_p b_n y_p y_n vbn_fast vdd 0 scl_gate units=2 runit=16k
Xload y_p y_n y_p y_n dump_p dump_n vbn_fast vdd 0 scl_gate units=2 runit=16k
Xslow a_p a_n b_p b_n z_p z_n vbn_slow vdd 0 scl_gate units=1 runit=28k
Xloads z_p z_n z_p z_n dumps_p dumps_n vbn_slow vdd 0 scl_gate units=1 runit=28k

.tran 1p 4n
.control
run
let y = v(y_p)-v(y_n)
let z = v(z_p)-v(z_n)
meas tran y00 find y at=0.9n
meas tran y01 find y at=1.9n
meas tran y10 find y at=2.9n
meas tran y11 find y at=3.9n
meas tran z00 find z at=0.9n
meas tran z01 find z at=1.9n
meas tran z10 find z at=2.9n
meas tran z11 find z at=3.9n
let failures = (y00 gt -0.2) + (y01 gt -0.2) + (y10 gt -0.2) + (y11 lt 0.2) + (z00 gt -0.2) + (z01 gt -0.2) + (z10 gt -0.2) + (z11 lt 0.2)
print failures
meas tran t_in when v(b_p)=v(b_n) rise=2
meas tran t_fast when y=0 rise=1
meas tran t_slow when z=0 rise=1
let delay_fast_ps = (t_fast-t_in)*1e12
let delay_slow_ps = (t_slow-t_in)*1e12
print delay_fast_ps delay_slow_ps
.endc
.end
