*------------------------------------------------------------
* cml2cmos.sp  CML to CMOS clock converter
*------------------------------------------------------------
* in_p is AC-coupled into an inverter biased at its own threshold by Rf,
* so the duty cycle does not depend on the ring common mode or on the
* inverter offset. The partner converter on the same stage takes in_n as
* its in_p, which keeps both ring outputs equally loaded. in_n and
* vbn_fast are not used here.
.subckt cml2cmos in_p in_n out vbn_fast vdd vss
Cc     in_p   gate   {20f*cscale}                               $ with Rf, a high-pass corner near 50 MHz
Rf     mid    gate   {1meg*rscale}                              $ larger values upset the operating point solver
N1n    mid    gate   vss   vss  nmos_lvt l=20n nfin=3           $ gain near 6 at 4.4 GHz
N1p    mid    gate   vdd   vdd  pmos_lvt l=20n nfin=3           $ equal to N1n for a mid-rail threshold
N2n    out    mid    vss   vss  nmos_lvt l=20n nfin=6           $ drives BUFx4 and 2 fF with sharp edges
N2p    out    mid    vdd   vdd  pmos_lvt l=20n nfin=6           $ equal to N2n so the duty cycle stays at 50%
Cw1    gate   vss    {cwire}
Cw2    mid    vss    {cwire}
.ends cml2cmos
