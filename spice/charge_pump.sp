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
* Npref works into a copy of the up steering pair (gates gunr and gupr, the
* steering gates through 100 kohm), so its drain r1 sits at the up source
* drain su; the down copy Npcopy works the same way into ndia, and the down
* diode into a copy of the down pair.
* Every mirror runs in weak inversion at 80 nm with twice the fins of a
* 40 nm design: the same W/L and current, and about half the DIBL.
*
* With 25 mV/sqrt(nfin) of threshold offset no mirror of this size can hold
* 2.5% on its own (an 80-fin weak-inversion device moves its current 8%),
* so the idle balance loop below trims the down current against the up
* current of the output devices themselves. What it cannot see is what
* changes between the idle state and a pulse: the other switch of each
* pair, and the other replica of each reference, set su, sd and r1 in a
* pulse. Near the window top Npup has only about 0.1 V of drain at ss, where
* its current moves about 0.27% per mV of drain, so the switches (120 fins)
* and the replicas (96 fins at 160 nm) are sized for their threshold
* offsets: 1.0, 1.4 and 1.1% one sigma at tt, ss and ff (pump bench, 20
* seeds, trim 15). The mirror gates move by some 7 to 11 mV within a 200 ps
* pulse; 200 fF on each held them, but slowed the mirrors' start after hold
* so much that the loop's first corrections missed the model by 40 to 50%.
Npref   r1   pdia vdd  vdd pmos_lvt  l=80n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={16*27e-9+68e-9} pdej={16*27e-9+68e-9}    $ 1/10 of Npup
Nprepa  pdia gunr  r1   vdd pmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ 1/10 of the up steering pair by W/L
Nprepb  pdia gupr  r1   vdd pmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ 1/10 of the up steering pair by W/L
Npcopy1 r2   pdia pc1  vdd pmos_lvt  l=80n nfin=26 asej={26*9.18e-16} adej={26*9.18e-16} psej={26*27e-9+68e-9} pdej={26*27e-9+68e-9}    $ copy of Idac for the down side, 0.4 of it
Npcopy2 pc1  pdia pc2  vdd pmos_lvt  l=80n nfin=26 asej={26*9.18e-16} adej={26*9.18e-16} psej={26*27e-9+68e-9} pdej={26*27e-9+68e-9}
Npcopy3 pc2  pdia pc3  vdd pmos_lvt  l=80n nfin=26 asej={26*9.18e-16} adej={26*9.18e-16} psej={26*27e-9+68e-9} pdej={26*27e-9+68e-9}
Npcopy4 pc3  pdia vdd  vdd pmos_lvt  l=80n nfin=26 asej={26*9.18e-16} adej={26*9.18e-16} psej={26*27e-9+68e-9} pdej={26*27e-9+68e-9}
Npcrepa ndia gunr  r2   vdd pmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ same drain voltage as Npref
Npcrepb ndia gupr  r2   vdd pmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ same drain voltage as Npref
Nndia1  nmid ndia nd1  vss nmos_lvt  l=80n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}    $ down reference diode, W/L of 16 fins at 80 nm
Nndia2  nd1  ndia nd2  vss nmos_lvt  l=80n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}
Nndia3  nd2  ndia nd3  vss nmos_lvt  l=80n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}
Nndia4  nd3  ndia vss  vss nmos_lvt  l=80n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}
Nnrepa  ndia gdpr  nmid vss nmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ 1/10 of the down steering pair by W/L
Nnrepb  ndia gdnr  nmid vss nmos_slvt l=160n nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}    $ 1/10 of the down steering pair by W/L
Npup    su   pdia vdd  vdd pmos_lvt  l=80n nfin=160 asej={160*9.18e-16} adej={160*9.18e-16} psej={160*27e-9+68e-9} pdej={160*27e-9+68e-9}    $ 10x Npref, weak inversion
Nndn    sd   ndia vss  vss nmos_lvt  l=80n nfin=152 asej={152*9.18e-16} adej={152*9.18e-16} psej={152*27e-9+68e-9} pdej={152*27e-9+68e-9}    $ 10x less 5%; the balance pair sits near its middle at tt, ss and ff

*------------------------------------------------------------
* Up steering
*------------------------------------------------------------
* The followers shift the SCL levels down by only 0 to 0.07 V. A larger
* shift lifts the source drain su, and the switch then leaves saturation
* near the window top. The 100 fF bypass carries the edges and the
* 0.1 uA follower holds the DC level. A follower offset moves su and r1
* alike, as gun and gup drive both the pair and its replicas.
Nupcp   cp_out gun  su   vdd pmos_slvt l=20n nfin=120 asej={120*9.18e-16} adej={120*9.18e-16} psej={120*27e-9+68e-9} pdej={120*27e-9+68e-9}    $ weak inversion, 2.3 mV of offset
Nupdp   dump gup  su   vdd pmos_slvt l=20n nfin=120 asej={120*9.18e-16} adej={120*9.18e-16} psej={120*27e-9+68e-9} pdej={120*27e-9+68e-9}    $ dumps the up current into the idle balance node
Nfupn   vdd  up_n gun  vss nmos_slvt l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}    $ deep weak inversion, W/L of 16 fins at 20 nm
Nfupp   vdd  up_p gup  vss nmos_slvt l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}    $ matches Nfupn
Rrun   gun gunr {100k*rscale}                            $ keeps the replica gates (100 fF) off the edges, 10 ns
Rrup   gup gupr {100k*rscale}                            $ as Rrun
Rfupn  gun vss  {4meg*rscale}                            $ follower current, 0.1 uA
Rfupp  gup vss  {4meg*rscale}                            $ follower current, 0.1 uA
Cfupn  up_n gun {100f*cscale}                            $ carries the edges onto the steering gates
Cfupp  up_p gup {100f*cscale}                            $ carries the edges onto the steering gates

*------------------------------------------------------------
* Down steering
*------------------------------------------------------------
* Gates shifted down about 0.35 V so that sd sits near 0.18 V and the pair
* stays saturated down to cp_out = 0.2 V.
Ndncp   cp_out gdp  sd   vss nmos_slvt l=20n nfin=120 asej={120*9.18e-16} adej={120*9.18e-16} psej={120*27e-9+68e-9} pdej={120*27e-9+68e-9}    $ weak inversion
Ndndp   dump gdn  sd   vss nmos_slvt l=20n nfin=120 asej={120*9.18e-16} adej={120*9.18e-16} psej={120*27e-9+68e-9} pdej={120*27e-9+68e-9}    $ draws the down current from the idle balance node
Nfdnp   vdd  dn_p gdp  vss nmos_lvt  l=160n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}    $ 0.35 V shift at 6 uA, W/L of one fin at 20 nm
Nfdnn   vdd  dn_n gdn  vss nmos_lvt  l=160n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}    $ 0.35 V shift at 6 uA
Rrdp   gdp gdpr {100k*rscale}                            $ keeps the replica gates off the edges
Rrdn   gdn gdnr {100k*rscale}                            $ as Rrdp
Rfdnp  gdp vss  {50k*rscale}                             $ follower current, 6 uA
Rfdnn  gdn vss  {50k*rscale}                             $ follower current, 6 uA
Cfdnp  dn_p gdp {100f*cscale}                            $ carries the edges onto the steering gates
Cfdnn  dn_n gdn {100f*cscale}                            $ carries the edges onto the steering gates

*------------------------------------------------------------
* Idle balance loop
*------------------------------------------------------------
* While the pump is idle both dump switches conduct, so only Iup - Idn
* flows into dump. The pair compares dump with cp_out and moves the down
* diode's current until no current flows, which nulls the offsets of Npup,
* Nndn, Npcopy and Nndia against each other. Cdump is the loop's only
* integrator: a 50 ps pulse at trim 15 moves it by about 2 mV. The tail is
* 1.25 Idac, so the loop can move the down current by about -60 to +55%.
Cdump  dump vss {2p*cscale}
Ntail   ts   pdia vdd  vdd pmos_lvt  l=80n nfin=20 asej={20*9.18e-16} adej={20*9.18e-16} psej={20*27e-9+68e-9} pdej={20*27e-9+68e-9}    $ 1.25 Idac
Nbala   ndia cp_out ts   vdd pmos_slvt l=40n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}    $ 3.1 mV of offset, 0.1% of the balance
Nbalb   vss  dump ts   vdd pmos_slvt l=40n nfin=64 asej={64*9.18e-16} adej={64*9.18e-16} psej={64*27e-9+68e-9} pdej={64*27e-9+68e-9}    $ matches Nbala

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
Cw30 dump   vss {cwire}
Cw31 ts     vss {cwire}
Cw32 gunr   vss {cwire}
Cw33 gupr   vss {cwire}
Cw34 gdpr   vss {cwire}
Cw35 gdnr   vss {cwire}
.ends
