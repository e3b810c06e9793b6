* ring_vco and its four output converters under threshold mismatch
*------------------------------------------------------------
* quad_tb.sp  Ring and output converters for the quadrature bench
*------------------------------------------------------------
* The cells ending in _mc are copies that quad.py writes for each run, every
* device with its own delvtrand. band, vctrl and kick (A) have no default.
* kit_loads.sp is the kit's BUFx4, which the runner writes into the run
* folder.

.include kit_loads.sp

*------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------
Vring  vdd_ring 0 {vdd}
Vbuf   vdd_buf  0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vload  vdd_load 0 {vdd}
Ven    en       0 {vdd}
Xbias  en vbn_fast vbn_slow vbp icp_ref vdd_bias 0 cgm_bias

Vctrl  vctrl 0 {vctrl}
Vb4    band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3    band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2    band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1    band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0    band0 0 {vdd*(band-2*floor(band/2))}

*------------------------------------------------------------
* Ring and its loads
*------------------------------------------------------------
Xring  vctrl band4 band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 p4 n4 vbn_fast vdd_ring 0 ring_vco_mc

* A run from the operating point starts the ring with 20 ps of current into
* stage 2, which carries no converter. The runs that start from a snapshot
* set kick to zero.
Ikick  n2 p2 pulse(0 {kick} 10p 5p 5p 20p 1)

* I, Ib, Q and Qb converters, each driving the kit BUFx4 and 2 fF
Xi     p1 n1 clk_i  vbn_fast vdd_buf 0 cml2cmos_i_mc
Xib    n1 p1 clk_ib vbn_fast vdd_buf 0 cml2cmos_ib_mc
Xq     p3 n3 clk_q  vbn_fast vdd_buf 0 cml2cmos_q_mc
Xqb    n3 p3 clk_qb vbn_fast vdd_buf 0 cml2cmos_qb_mc
Xli    clk_i  vdd_load 0 clk_i_load  BUFx4_ASAP7_75t_R
Xlib   clk_ib vdd_load 0 clk_ib_load BUFx4_ASAP7_75t_R
Xlq    clk_q  vdd_load 0 clk_q_load  BUFx4_ASAP7_75t_R
Xlqb   clk_qb vdd_load 0 clk_qb_load BUFx4_ASAP7_75t_R
Cli    clk_i_load  0 2f
Clib   clk_ib_load 0 2f
Clq    clk_q_load  0 2f
Clqb   clk_qb_load 0 2f

* the divider's input buffer on stage 2 and the matched dummy on stage 4
Xdiv   p2 n2 ck_p ck_n vbn_fast vdd_ring 0 scl_buffer_s2_mc
Xdum   p4 n4 dum_p dum_n vbn_fast vdd_ring 0 scl_buffer_s4_mc

* wire load on the nets made here
Cw1  p1          0 {cwire}
Cw2  n1          0 {cwire}
Cw3  p2          0 {cwire}
Cw4  n2          0 {cwire}
Cw5  p3          0 {cwire}
Cw6  n3          0 {cwire}
Cw7  p4          0 {cwire}
Cw8  n4          0 {cwire}
Cw9  clk_i       0 {cwire}
Cw10 clk_ib      0 {cwire}
Cw11 clk_q       0 {cwire}
Cw12 clk_qb      0 {cwire}
Cw13 clk_i_load  0 {cwire}
Cw14 clk_ib_load 0 {cwire}
Cw15 clk_q_load  0 {cwire}
Cw16 clk_qb_load 0 {cwire}
Cw17 ck_p        0 {cwire}
Cw18 ck_n        0 {cwire}
Cw19 dum_p       0 {cwire}
Cw20 dum_n       0 {cwire}
Cw21 vbn_fast    0 {cwire}
Cw22 vbn_slow    0 {cwire}
Cw23 vbp         0 {cwire}
Cw24 icp_ref     0 {cwire}
Cw25 vctrl       0 {cwire}

.option method=trap noinit
