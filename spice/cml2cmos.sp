*------------------------------------------------------------
* cml2cmos.sp  CML to CMOS clock converter
*------------------------------------------------------------
* in_p is AC-coupled into an inverter held at its own threshold by Rf, so
* the output crosses at the mean of in_p whatever the ring common mode. The
* partner converter on the same stage takes in_n as its in_p, which keeps
* both ring outputs equally loaded. in_n and vbn_fast are not used here.
*
* The defaults serve the four clock outputs from 3.0 to 4.4 GHz. fb_clk runs
* near 250 MHz and takes nfin=6 tau=20n, a slower coupling for its longer
* period and small inverters for its 0.1 mW budget.
*
* The first inverter runs with its output clipped at the rails, where Rf only
* holds the mean of the gate at the mean of mid. Its threshold offset is then
* cut about three times, not by its small-signal gain, which is why it is
* wide. A larger Cc or a wider second inverter would cut the spread by up to
* 40% (0.29 degree per converter at 4 GHz with N2 at 48n/24p), but ring
* transients with 5 ps steps then stopped on a time step too small.
.subckt cml2cmos in_p in_n out vbn_fast vdd vss nfin=72 tau=3n
Cc     in_p   gate   {30f*cscale}                             $ three times the gate load
Rf     mid    gate   {tau/30f*rscale}                         $ the gate bias settles in about 1 ns
N1n    mid    gate   vss   vss  nmos_slvt l=20n nfin={2*nfin} asej={2*nfin*9.18e-16} adej={2*nfin*9.18e-16} psej={2*nfin*27e-9+68e-9} pdej={2*nfin*27e-9+68e-9}  $ twice N1p, which cuts the rising-edge spread by a tenth
N1p    mid    gate   vdd   vdd  pmos_slvt l=20n nfin={nfin} asej={nfin*9.18e-16} adej={nfin*9.18e-16} psej={nfin*27e-9+68e-9} pdej={nfin*27e-9+68e-9}    $ slvt for overdrive at mid-rail
N2n    out    mid    vss   vss  nmos_slvt l=20n nfin=12 asej={12*9.18e-16} adej={12*9.18e-16} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}        $ twice N2p, which brings the duty cycle back near 50%
N2p    out    mid    vdd   vdd  pmos_slvt l=20n nfin=6 asej={6*9.18e-16} adej={6*9.18e-16} psej={6*27e-9+68e-9} pdej={6*27e-9+68e-9}         $ 4 to 5 ps edges into BUFx4
Cw1    gate   vss    {cwire}
Cw2    mid    vss    {cwire}
.ends cml2cmos
