* SCL latch delay against tail current per unit
*------------------------------------------------------------
* scl_delay_tb.sp  SCL latch delay against unit tail current
*------------------------------------------------------------

.option method=trap
.param iunit=20u swing=0.3

* Load resistor per unit for 0.34 V of nominal swing, as 17k at 20 uA in the fast class
.param rload={0.34/iunit}

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
* The latch under test has a supply of its own, so its tail current can be read.
vdd   vdd     0 {vdd}
vdut  vdd_dut 0 {vdd}
ibias vdd vbn {iunit}
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2

* clock held high, clear and preset held low
vckp  ck_p 0 {vdd}
vckn  ck_n 0 {vdd-swing}
voff  off  0 {vdd-swing}
von   on   0 {vdd}

*------------------------------------------------------------
* Data through 1 kohm with 20 ps edges
*------------------------------------------------------------
vsrcp src_p 0 pulse({vdd-swing} {vdd} 1n 20p 20p 3n 8n)
vsrcn src_n 0 pulse({vdd} {vdd-swing} 1n 20p 20p 3n 8n)
Rsrcp src_p in_p 1k
Rsrcn src_n in_n 1k

*------------------------------------------------------------
* Driver, latch under test and its copy as load
*------------------------------------------------------------
Xdrv  in_p in_n ck_p ck_n off on off on a_p a_n vbn vdd     0 scl_latch units=1 runit={rload}
Xdut  a_p  a_n  ck_p ck_n off on off on b_p b_n vbn vdd_dut 0 scl_latch units=1 runit={rload}
Xload b_p  b_n  ck_p ck_n off on off on c_p c_n vbn vdd     0 scl_latch units=1 runit={rload}
Cw1 in_p 0 {cwire}
Cw2 in_n 0 {cwire}
Cw3 a_p  0 {cwire}
Cw4 a_n  0 {cwire}
Cw5 b_p  0 {cwire}
Cw6 b_n  0 {cwire}
Cw7 c_p  0 {cwire}
Cw8 c_n  0 {cwire}

.tran 1p 7n

.control
run
meas tran in_rise   when v(a_p)=v(a_n) rise=1
meas tran out_rise  when v(b_p)=v(b_n) rise=1
meas tran in_fall   when v(a_p)=v(a_n) fall=1
meas tran out_fall  when v(b_p)=v(b_n) fall=1
meas tran high_v    find v(b_p) at=3.9n
meas tran low_v     find v(b_n) at=3.9n
meas tran i_dut     find i(vdut) at=3.9n
let rise_ps = (out_rise - in_rise) * 1e12
let fall_ps = (out_fall - in_fall) * 1e12
let swing_v = high_v - low_v
let tail_ua = -i_dut * 1e6
print rise_ps fall_ps swing_v tail_ua
echo "scl delay finished"
.endc
.end
