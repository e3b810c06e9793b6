*------------------------------------------------------------
* ref_rx_tb.sp  Reference receiver levels, edge and delay
*------------------------------------------------------------

.option method=trap
vdd vdd 0 {vdd}
islow vdd vbn_slow 10u
Nslow vbn_slow vbn_slow 0 0 nmos_lvt l=40n nfin=2

vsrc src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rsrc src ref_clk 50
Xrx ref_clk ref_p ref_n vbn_slow vdd 0 ref_rx
* PFD and lock sampler clock inputs as load
Cload_p ref_p 0 {3f*cscale}
Cload_n ref_n 0 {3f*cscale}

.tran 0.5p 9n
.control
run
let out = v(ref_p)-v(ref_n)
meas tran out_high find out at=2.9n
meas tran out_low  find out at=4.9n
meas tran t_in when v(ref_clk)={vdd/2} rise=2
meas tran t_out when out=0 rise=2
meas tran t20 when out={-0.6*out_high} rise=2
meas tran t80 when out={0.6*out_high} rise=2
let delay_ps = (t_out-t_in)*1e12
let edge_20_80_ps = (t80-t20)*1e12
let failures = (out_high lt 0.2) + (out_low gt -0.2)
print delay_ps edge_20_80_ps failures
.endc
.end
