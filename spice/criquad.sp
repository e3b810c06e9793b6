*------------------------------------------------------------------------------
* criquad.sp  Quadrature clock PLL, analog top level
*------------------------------------------------------------------------------
.subckt criquad ref_clk en band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ hold m_sel s1 s0 div_clr clk_i clk_q clk_ib clk_qb fb_clk lock_clean vdd vss

* bias
xbias    en vbn_fast vbn_slow vbp icp_ref vdd vss                       cgm_bias

* reference, detector and lock sampler
xrx      ref_clk ref_p ref_n vbn_slow vdd vss                           ref_rx
xpfd     ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n vbn_slow vdd vss     pfd
xlock    ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n lock_clean vbn_slow vdd vss lock_sampler

* pump and filter
xcp      up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd vss charge_pump
xlf      cp_out vctrl vss                                               loop_filter

* oscillator
xvco     vctrl band4 band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 p4 n4 vbn_fast vdd vss ring_vco

* feedback divider on stage 2, matched dummy on stage 4
xdiv     p2 n2 m_sel s1 s0 div_clr fb_p fb_n vbn_fast vbn_slow vdd vss  divider
xdummy   p4 n4 dummy_p dummy_n vbn_fast vdd vss                         scl_buffer

* outputs
xbuf_i   p1 n1 clk_i vbn_fast vdd vss                                   cml2cmos
xbuf_ib  n1 p1 clk_ib vbn_fast vdd vss                                  cml2cmos
xbuf_q   p3 n3 clk_q vbn_fast vdd vss                                   cml2cmos
xbuf_qb  n3 p3 clk_qb vbn_fast vdd vss                                  cml2cmos
xbuf_fb  fb_p fb_n fb_clk vbn_fast vdd vss                              cml2cmos nfin=6 tau=20n

* wire load on the nets made here
cw01 vbn_fast vss {cwire}
cw02 vbn_slow vss {cwire}
cw03 vbp      vss {cwire}
cw04 icp_ref  vss {cwire}
cw05 ref_p    vss {cwire}
cw06 ref_n    vss {cwire}
cw07 fb_p     vss {cwire}
cw08 fb_n     vss {cwire}
cw09 up_p     vss {cwire}
cw10 up_n     vss {cwire}
cw11 dn_p     vss {cwire}
cw12 dn_n     vss {cwire}
cw13 cp_out   vss {cwire}
cw14 vctrl    vss {cwire}
cw15 p1       vss {cwire}
cw16 n1       vss {cwire}
cw17 p2       vss {cwire}
cw18 n2       vss {cwire}
cw19 p3       vss {cwire}
cw20 n3       vss {cwire}
cw21 p4       vss {cwire}
cw22 n4       vss {cwire}
cw23 dummy_p  vss {cwire}
cw24 dummy_n  vss {cwire}
.ends criquad
