*------------------------------------------------------------
* loop_filter.sp  Third-order passive loop filter
*------------------------------------------------------------
* C2 and C3 are the 160 fF and 40 fF targets less what the nets already
* carry: about 2 fF of pump output and wire on cp_out, and 5 fF of ring
* input on vctrl.
.subckt loop_filter cp_out vctrl vss
R1  cp_out vc1   {9.2k*rscale}
C1  vc1    vss   {7.9p*cscale}
C2  cp_out vss   {158f*cscale}
R3  cp_out vctrl {25k*rscale}
C3  vctrl  vss   {35f*cscale}
Cw1 vc1    vss   {cwire}
.ends
