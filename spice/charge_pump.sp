*------------------------------------------------------------
* charge_pump.sp  Current-steering charge pump with 4-bit trim
*------------------------------------------------------------
.subckt charge_pump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd vss

*------------------------------------------------------------
* Trim DAC
*------------------------------------------------------------
* Idac is icp_ref times Rref over the trim network, 5 to 15 uA, and the
* pump current is ten times Idac. The base and bit resistors are set from
* the measured codes because the DAC transistor compresses the top ones.
* vbp is not used, every pump bias comes from icp_ref.
Nref   icp_ref icp_ref sref vss nmos_lvt l=40n nfin=8    $ weak inversion, matches Ndac density at code 8
Rref   sref    vss     {25k*rscale}                      $ 0.23 V of degeneration at 9 uA
Ndac   pdia    icp_ref sdac vss nmos_lvt l=40n nfin=8    $ same density as Nref at mid code
R0     sdac    vss     {50.4k*rscale}                    $ code 0, 50 uA
Rbit0  sdac    b0      {264.5k*rscale}                   $ one step, about 6.7 uA
Rbit1  sdac    b1      {132.3k*rscale}                   $ two steps
Rbit2  sdac    b2      {66.2k*rscale}                    $ four steps
Rbit3  sdac    b3      {33.1k*rscale}                    $ eight steps
Nbit0  b0 trim0 vss vss nmos_lvt l=20n nfin=1            $ on-resistance far below 264.5k
Nbit1  b1 trim1 vss vss nmos_lvt l=20n nfin=1            $ on-resistance far below 132.3k
Nbit2  b2 trim2 vss vss nmos_lvt l=20n nfin=2            $ on-resistance far below 66.2k
Nbit3  b3 trim3 vss vss nmos_lvt l=20n nfin=4            $ on-resistance about 2% of 33.1k

*------------------------------------------------------------
* Mirrors
*------------------------------------------------------------
* The two reference PMOS work into a copy of the up steering pair (gates
* gun and gup), so their drains sit at the same voltage as the up source.
* That keeps the 10:1 ratio at every corner although the up source has
* only about 0.1 V of headroom. The down diode works the same way into a
* copy of the down pair, which also makes the down current independent of
* the SCL high level.
Npref   r1   pdia vdd vdd pmos_lvt  l=40n nfin=8         $ 1/10 of Npup
Nprepa  pdia gun  r1  vdd pmos_slvt l=20n nfin=8         $ 1/10 of the up steering pair
Nprepb  pdia gup  r1  vdd pmos_slvt l=20n nfin=8         $ 1/10 of the up steering pair
Npcopy  r2   pdia vdd vdd pmos_lvt  l=40n nfin=8         $ copy of Idac for the down side
Npcrepa ndia gun  r2  vdd pmos_slvt l=20n nfin=8         $ same drain voltage as Npref
Npcrepb ndia gup  r2  vdd pmos_slvt l=20n nfin=8         $ same drain voltage as Npref
Nndia   nmid ndia vss vss nmos_lvt  l=40n nfin=8         $ down reference diode
Nnrepa  ndia gdp  nmid vss nmos_slvt l=20n nfin=8        $ 1/10 of the down steering pair
Nnrepb  ndia gdn  nmid vss nmos_slvt l=20n nfin=8        $ 1/10 of the down steering pair
Npup    su   pdia vdd vdd pmos_lvt  l=40n nfin=80        $ 10x, weak inversion for a 0.1 V knee
Nndn    sd   ndia vss vss nmos_lvt  l=40n nfin=79        $ 10x less 1%, centres the mismatch

*------------------------------------------------------------
* Up steering
*------------------------------------------------------------
* The SCL low level (vdd-0.28) is too high for a PMOS pair under a current
* source, so each gate is shifted down about 0.15 V by a follower. The 100 fF
* bypass carries the edges, the follower holds the DC level.
Nupcp  cp_out gun su vdd pmos_slvt l=20n nfin=80         $ weak inversion, off side below 0.1% leak
Nupdp  vss    gup su vdd pmos_slvt l=20n nfin=80         $ dumps the up current to vss
Nfupn  vdd up_n gun vss nmos_slvt l=20n nfin=4           $ 0.15 V shift at 0.5 uA
Nfupp  vdd up_p gup vss nmos_slvt l=20n nfin=4           $ 0.15 V shift at 0.5 uA
Rfupn  gun vss  {1meg*rscale}                            $ follower current, 0.5 uA
Rfupp  gup vss  {1meg*rscale}                            $ follower current, 0.5 uA
Cfupn  up_n gun {100f*cscale}                            $ 20 times the steering gate load
Cfupp  up_p gup {100f*cscale}                            $ 20 times the steering gate load

*------------------------------------------------------------
* Down steering
*------------------------------------------------------------
* Gates shifted down about 0.3 V so that sd sits near 0.18 V and the pair
* stays saturated down to cp_out = 0.2 V.
Ndncp  cp_out gdp sd vss nmos_slvt l=20n nfin=80         $ weak inversion, off side below 0.1% leak
Ndndp  vdd    gdn sd vss nmos_slvt l=20n nfin=80         $ draws the down current from vdd
Nfdnp  vdd dn_p gdp vss nmos_lvt l=20n nfin=1            $ 0.3 V shift at 2 uA
Nfdnn  vdd dn_n gdn vss nmos_lvt l=20n nfin=1            $ 0.3 V shift at 2 uA
Rfdnp  gdp vss  {200k*rscale}                            $ follower current, 2 uA
Rfdnn  gdn vss  {200k*rscale}                            $ follower current, 2 uA
Cfdnp  dn_p gdp {100f*cscale}                            $ 20 times the steering gate load
Cfdnn  dn_n gdn {100f*cscale}                            $ 20 times the steering gate load

*------------------------------------------------------------
* Hold
*------------------------------------------------------------
* hold shorts the DAC input, which stops every mirror, and ties cp_out to
* the divider. The currents are back within 1 ns of release.
Nhold  icp_ref hold vss  vss nmos_lvt l=20n nfin=1       $ sinks the whole icp_ref
Rmidt  vdd  vmid {10k*rscale}                            $ 5k source, settles C1 in about 120 ns
Rmidb  vmid vss  {10k*rscale}                            $ equal halves for vdd/2
Nmid   cp_out hold vmid vss nmos_lvt l=20n nfin=8        $ about 1k on, small beside R1

* Wire load
Cw1  sref vss {cwire}
Cw2  sdac vss {cwire}
Cw3  b0   vss {cwire}
Cw4  b1   vss {cwire}
Cw5  b2   vss {cwire}
Cw6  b3   vss {cwire}
Cw7  pdia vss {cwire}
Cw8  r1   vss {cwire}
Cw9  r2   vss {cwire}
Cw10 ndia vss {cwire}
Cw11 su   vss {cwire}
Cw12 sd   vss {cwire}
Cw13 gun  vss {cwire}
Cw14 gup  vss {cwire}
Cw15 gdp  vss {cwire}
Cw16 gdn  vss {cwire}
Cw17 vmid vss {cwire}
Cw18 nmid vss {cwire}
.ends
