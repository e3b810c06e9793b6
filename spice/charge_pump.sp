*------------------------------------------------------------
* charge_pump.sp  Current-steering charge pump with 4-bit trim
*------------------------------------------------------------
.subckt charge_pump up_p up_n dn_p dn_n trim3 trim2 trim1 trim0 hold cp_out icp_ref vbp vdd vss

*------------------------------------------------------------
* Trim DAC
*------------------------------------------------------------
* The ring gain that the band reach sets is about 1.6 GHz/V at ss and
* 1.8 times that at ff, so Kvco/N runs from about 100 MHz/V (ss, N = 16)
* to 240 MHz/V (ff, N = 12) before the +-20% spread over a band's window.
* Holding every band between 8 and 16 MHz needs 10 to 13.3 MHz at the mean
* gain, or Icp*R1 = 2*pi*N*fc/Kvco from 0.30 to 0.72 V. The codes span
* 0.27 to 0.81 V at tt (29.6 to 88.5 uA into 9.2k) in steps of 4.6 to
* 3.5 uA, so the coarsest step, at code 0, still lands within 8% of the
* target. icp_ref*R is held by cgm_bias, so the span holds at every corner
* (0.27 to 0.76 V at ss, 0.28 to 0.84 V at ff).
*
* Idac is icp_ref times Rref over the trim network, and the pump current is
* ten times Idac. vbp is not used, every pump bias comes from icp_ref.
Nref   icp_ref icp_ref sref vss nmos_lvt l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}    $ weak inversion, 1.1 uA per fin at tt
Rref   sref    vss     {25k*rscale}                      $ 0.23 V of degeneration at 9 uA
Nen    pdia    hold_n  dacd vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}    $ stops the DAC while hold is high
Ndac   dacd    icp_ref sdac vss nmos_lvt l=40n nfin=6 asej={6*9.18e-16} adej={6*9.18e-16} psej={6*27e-9+68e-9} pdej={6*27e-9+68e-9}    $ same density as Nref near code 10
R0     sdac    vss     {87k*rscale}                      $ code 0, 29.6 uA
Rbit0  sdac    b0      {485k*rscale}                     $ one step, about 4.2 uA
Rbit1  sdac    b1      {242.5k*rscale}                   $ two steps
Rbit2  sdac    b2      {121.25k*rscale}                  $ four steps
Rbit3  sdac    b3      {60.6k*rscale}                    $ eight steps
Nbit0  b0 trim0 vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ on-resistance far below 485k
Nbit1  b1 trim1 vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ on-resistance far below 242.5k
Nbit2  b2 trim2 vss vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}            $ on-resistance far below 121.25k
Nbit3  b3 trim3 vss vss nmos_lvt l=20n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}            $ on-resistance about 1% of 60.6k

*------------------------------------------------------------
* Mirrors
*------------------------------------------------------------
* The two reference PMOS work into a copy of the up steering pair (gates
* gun and gup), so their drains sit at the same voltage as the up source.
* The down diode works the same way into a copy of the down pair.
*
* The up/down ratio is (Npup/Npcopy)*(Nndia/Nndn), so Npref drops out of
* it. At 8 fins Npcopy and Nndia set most of the random mismatch, and each
* is now a stack of four 32-fin devices. A stack keeps the 8-fin W/L and
* current but averages four threshold offsets over 16 times the fins.
* Wider sources and switches (160 fins) cut the mismatch at ss from 4.0 to
* 2.9%, but their drain and source capacitance on su and sd, which swing
* while the pair crosses over in short pulses, raised the detector's charge
* slope at ss from 1.18 to 1.25 times the DC current. Larger stacks on
* pdia and ndia raise it as well (10 x 80 fins gave 1.25, 7 x 560 fin
* sources 1.87), as does a bypass or a series resistor at those gates.
Npref   r1   pdia vdd vdd pmos_lvt  l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ 1/10 of Npup
Nprepa  pdia gun  r1  vdd pmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ 1/10 of the up steering pair
Nprepb  pdia gup  r1  vdd pmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ 1/10 of the up steering pair
Npcopy1 r2   pdia pc1 vdd pmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}       $ copy of Idac for the down side, W/L of Npref
Npcopy2 pc1  pdia pc2 vdd pmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Npcopy3 pc2  pdia pc3 vdd pmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Npcopy4 pc3  pdia vdd vdd pmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Npcrepa ndia gun  r2  vdd pmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ same drain voltage as Npref
Npcrepb ndia gup  r2  vdd pmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ same drain voltage as Npref
Nndia1  nmid ndia nd1 vss nmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}       $ down reference diode, W/L of 8 fins
Nndia2  nd1  ndia nd2 vss nmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Nndia3  nd2  ndia nd3 vss nmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Nndia4  nd3  ndia vss vss nmos_lvt  l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Nnrepa  ndia gdp  nmid vss nmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}       $ 1/10 of the down steering pair
Nnrepb  ndia gdn  nmid vss nmos_slvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}       $ 1/10 of the down steering pair
Npup    su   pdia vdd vdd pmos_lvt  l=40n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}       $ 10x, weak inversion
Nndn    sd   ndia vss vss nmos_lvt  l=40n nfin=76 asej={76*9.18e-16} adej={76*9.18e-16} psej={76*27e-9+68e-9} pdej={76*27e-9+68e-9}       $ 10x less 5%, offsets the stacks and centres the mismatch

*------------------------------------------------------------
* Up steering
*------------------------------------------------------------
* The followers shift the SCL levels down by only 0 to 0.07 V. A larger
* shift lifts the source drain su, and the switch then leaves saturation
* near the window top. The 100 fF bypass carries the edges and the
* 0.1 uA follower holds the DC level.
Nupcp  cp_out gun su vdd pmos_slvt l=20n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}        $ weak inversion
Nupdp  vss    gup su vdd pmos_slvt l=20n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}        $ dumps the up current to vss
Nfupn  vdd up_n gun vss nmos_slvt l=20n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={16*27e-9+68e-9} pdej={16*27e-9+68e-9}          $ deep weak inversion, near zero shift at ss
Nfupp  vdd up_p gup vss nmos_slvt l=20n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={16*27e-9+68e-9} pdej={16*27e-9+68e-9}          $ matches Nfupn
Rfupn  gun vss  {4meg*rscale}                            $ follower current, 0.1 uA
Rfupp  gup vss  {4meg*rscale}                            $ follower current, 0.1 uA
Cfupn  up_n gun {100f*cscale}                            $ 20 times the steering gate load
Cfupp  up_p gup {100f*cscale}                            $ 20 times the steering gate load

*------------------------------------------------------------
* Down steering
*------------------------------------------------------------
* Gates shifted down about 0.35 V so that sd sits near 0.18 V and the pair
* stays saturated down to cp_out = 0.2 V.
Ndncp  cp_out gdp sd vss nmos_slvt l=20n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}        $ weak inversion
Ndndp  vdd    gdn sd vss nmos_slvt l=20n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}        $ draws the down current from vdd
Nfdnp  vdd dn_p gdp vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ 0.35 V shift at 6 uA
Nfdnn  vdd dn_n gdn vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ 0.35 V shift at 6 uA
Rfdnp  gdp vss  {50k*rscale}                             $ follower current, 6 uA
Rfdnn  gdn vss  {50k*rscale}                             $ follower current, 6 uA
Cfdnp  dn_p gdp {100f*cscale}                            $ 20 times the steering gate load
Cfdnn  dn_n gdn {100f*cscale}                            $ 20 times the steering gate load

*------------------------------------------------------------
* Hold
*------------------------------------------------------------
* While hold is high the DAC stops, which stops every mirror, and cp_out is
* tied to vh. vh is a copy of icp_ref, eight times larger, in a resistor
* of the filter's type, so it is referenced to vss and follows icp_ref*R
* over corner and temperature. It sits near 0.333 V at 0.7 V. Note that it
* also follows icp_ref over the supply, about 0.318 V at 0.665 V and
* 0.347 V at 0.735 V, and the mean of the two ends is centred in the
* window at 0.665 V. The copy runs only in hold.
Nhip   hold_n hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}
Nhin   hold_n hold vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}
Nhn    hn   icp_ref shn vss nmos_lvt l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}        $ copy of Nref
Rhn    shn  vss  {25k*rscale}                            $ matches Rref
Nhsw   hp   hold hn vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}            $ on only in hold
Nhp    hp   hp   vdd vdd pmos_lvt l=40n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}
Nhq    vh   hp   vdd vdd pmos_lvt l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}          $ 8x, about 70 uA in hold
Rh     vh   vss  {4.68k*rscale}                          $ C1 settles through Rh and R1 with a 120 ns time constant at tt
Nmid   cp_out hold vh vss nmos_lvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}          $ about 1k on, small beside R1

* Wire load
Cw1  sref   vss {cwire}
Cw2  sdac   vss {cwire}
Cw3  b0     vss {cwire}
Cw4  b1     vss {cwire}
Cw5  b2     vss {cwire}
Cw6  b3     vss {cwire}
Cw7  pdia   vss {cwire}
Cw8  r1     vss {cwire}
Cw9  r2     vss {cwire}
Cw10 ndia   vss {cwire}
Cw11 su     vss {cwire}
Cw12 sd     vss {cwire}
Cw13 gun    vss {cwire}
Cw14 gup    vss {cwire}
Cw15 gdp    vss {cwire}
Cw16 gdn    vss {cwire}
Cw17 vh     vss {cwire}
Cw18 nmid   vss {cwire}
Cw19 dacd   vss {cwire}
Cw20 hold_n vss {cwire}
Cw21 hn     vss {cwire}
Cw22 shn    vss {cwire}
Cw23 hp     vss {cwire}
Cw24 pc1    vss {cwire}
Cw25 pc2    vss {cwire}
Cw26 pc3    vss {cwire}
Cw27 nd1    vss {cwire}
Cw28 nd2    vss {cwire}
Cw29 nd3    vss {cwire}
.ends
