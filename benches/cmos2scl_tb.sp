*------------------------------------------------------------
* cmos2scl_tb.sp  CMOS to SCL shifter levels and delay
*------------------------------------------------------------

.option method=trap
vdd vdd 0 {vdd}
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2

vin in 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
Xshift in out_p out_n vbn_slow vdd 0 cmos2scl units=2 runit=30k
* ten fast-class clear inputs as load
Cload_p out_p 0 {6f*cscale}
Cload_n out_n 0 {0.3f*cscale}

.tran 1p 3n
.control
run
let out = v(out_p)-v(out_n)
meas tran out_low  find out at=0.95n
meas tran out_high find out at=1.95n
meas tran high_level find v(out_p) at=1.95n
meas tran low_level find v(out_p) at=0.95n
let failures = (out_low gt -0.2) + (out_high lt 0.2)
print failures
meas tran t_rise_in when v(in)={vdd/2} rise=1
meas tran t_rise_out when out=0 rise=1
meas tran t_fall_in when v(in)={vdd/2} fall=1
meas tran t_fall_out when out=0 fall=1
let rise_delay_ps = (t_rise_out-t_rise_in)*1e12
let fall_delay_ps = (t_fall_out-t_fall_in)*1e12
print rise_delay_ps fall_delay_ps
.endc
.end
