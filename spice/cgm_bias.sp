*------------------------------------------------------------
* cgm_bias.sp  Constant-gm bias with start-up and pump reference
*------------------------------------------------------------
.subckt cgm_bias en vbn_fast vbn_slow vbp icp_ref vdd vss

*------------------------------------------------------------
* Core
*------------------------------------------------------------
* Beta multiplier in weak inversion, 10 uA per branch at tt. vbp is the
* PMOS gate of the core and is brought out as a port.
Np1  ng  vbp vdd vdd pmos_lvt l=40n nfin=4             $ 10 uA, 1:1 mirror of Np2
Np2  vbp vbp vdd vdd pmos_lvt l=40n nfin=4             $ 10 uA at about 0.27 V source-gate
Nm1  ng  ng  vss vss nmos_lvt l=40n nfin=2             $ unit side of the K = 4 pair
Nm2  vbp ng  sr  vss nmos_lvt l=40n nfin=8             $ K = 4
Rs   sr  vss {7.7k*rscale}                            $ sets the core to 10 uA at tt

* Enable and start-up
* en low lifts vbp to vdd, which stops the core and every mirror. When en
* rises, st follows it through Rst and Nst pulls vbp down until the core
* current turns Nsd on and st falls. Rst goes to en, not vdd, so that
* nothing is drawn while disabled.
Npoff vbp en  vdd vdd pmos_lvt l=20n nfin=1            $ only has to beat leakage, Nst is off
Nst   vbp st  vss vss nmos_lvt l=20n nfin=1            $ strong kick, cut off once running
Rst   en  st  {1meg*rscale}                            $ below 1 uA from en
Nsd   st  ng  vss vss nmos_lvt l=40n nfin=2            $ holds st near 6 mV when running

*------------------------------------------------------------
* Tail bias outputs
*------------------------------------------------------------
* The ring turns vbn_fast into frequency at 6 to 9 GHz/V, and the core and
* diode put 47 nV/rtHz on it, flat to 20 MHz. Rflt and Cflt filter it with
* a pole near 10 kHz. vbn_fast carries no DC current but gate leakage,
* which leaves it 0.1 to 0.4 mV below vbn_d.
Npf  vbn_d    vbp      vdd vdd pmos_lvt l=40n nfin=8   $ 20 uA
Nnf  vbn_d    vbn_d    vss vss nmos_lvt l=40n nfin=2   $ unit diode
Rflt vbn_d    vbn_fast {1.5meg*rscale}                $ its own noise above the pole falls as 1/sqrt(R) at fixed C
Cflt vbn_fast vss      {10p*cscale}                   $ 19 nV/rtHz left at 100 kHz, mostly Rflt
Nps  vbn_slow vbp      vdd vdd pmos_lvt l=41n nfin=4   $ 10 uA, long by 1 nm for the diode's lower drain voltage
Nns  vbn_slow vbn_slow vss vss nmos_lvt l=40n nfin=2   $ unit diode
Cs   vbn_slow vss      {0.5p*cscale}                  $ start-up within 35 ns at ss

*------------------------------------------------------------
* Filter start-up
*------------------------------------------------------------
* Cflt would take tens of microseconds to charge through Rflt. For 36 to
* 83 ns after en rises (boost high), a copy of the output branch 48 times
* as wide drives vbn_fast through Ns1 and Ns2. The copy runs at the
* density of Npf and Nnf, so it leaves vbn_fast within 0.3 mV of vbn_d.
* Boost is also high while en is low, which empties Cflt into Nnb.

* boost = not (en and en delayed)
Rd   en     ed     {50k*rscale}                       $ low, so that gmin stepping keeps ed near en
Cd   ed     vss    {1.7p*cscale}                      $ boost lasts 56 ns at tt, 83 ns at ss
Ndr  ed     en_n   vss vss nmos_lvt l=20n nfin=1       $ clears the delay at once when en falls
Ni1p edn    ed     vdd vdd pmos_lvt l=20n nfin=1
Ni1n edn    ed     vss vss nmos_lvt l=20n nfin=1
Ni2p edb    edn    vdd vdd pmos_lvt l=20n nfin=1
Ni2n edb    edn    vss vss nmos_lvt l=20n nfin=1
Ng1p boost  en     vdd vdd pmos_lvt l=20n nfin=1
Ng2p boost  edb    vdd vdd pmos_lvt l=20n nfin=1
Ng1n boost  en     gs  vss nmos_lvt l=20n nfin=1
Ng2n gs     edb    vss vss nmos_lvt l=20n nfin=1
Ni3p run    boost  vdd vdd pmos_lvt l=20n nfin=1
Ni3n run    boost  vss vss nmos_lvt l=20n nfin=1
Ni4p en_n   en     vdd vdd pmos_lvt l=20n nfin=1
Ni4n en_n   en     vss vss nmos_lvt l=20n nfin=1

* copy enable, later than the switches
* The copy turns off only after Ns2 has opened, and Ngbo pulls gb up only
* after the gate switch has opened, so neither step reaches vbn_fast or vbp.
* The capacitors also slow these edges. A 50 ps edge on copy stopped the
* ff transient with a time step too small.
Ni5p copy_n boost  vdd vdd pmos_lvt l=20n nfin=1
Ni5n copy_n boost  vss vss nmos_lvt l=20n nfin=1
Ni6p copy   copy_n vdd vdd pmos_lvt l=20n nfin=1
Ni6n copy   copy_n vss vss nmos_lvt l=20n nfin=1
Ccp  copy_n vss    {5f*cscale}
Ccq  copy   vss    {5f*cscale}
Ni7p late_n copy   vdd vdd pmos_lvt l=20n nfin=1
Ni7n late_n copy   vss vss nmos_lvt l=20n nfin=1
Ni8p late   late_n vdd vdd pmos_lvt l=20n nfin=1
Ni8n late   late_n vss vss nmos_lvt l=20n nfin=1
Clt  late_n vss    {5f*cscale}
Clu  late   vss    {5f*cscale}

* output copy
* The copy is switched at its gate. A switch in its source or drain would
* carry 1 mA and shift its level by millivolts.
Ngbn gb     copy   vbp vss nmos_lvt l=20n nfin=2
Ngbp gb     copy_n vbp vdd pmos_lvt l=20n nfin=2
Ngbo gb     late   vdd vdd pmos_lvt l=20n nfin=1
Npb  vbn_c  gb     vdd vdd pmos_lvt l=40n nfin=384     $ 48 Npf, charges Cflt within 25 ns at ss
Nnb  vbn_c  vbn_c  vss vss nmos_lvt l=40n nfin=96      $ 48 Nnf

* T switch to vbn_fast
* While running, Ngd holds vm at vbn_d, so the open Ns2 sees no drain
* voltage and leaks nothing into Rflt. A single switch leaked 3 nA at ss.
Ns1n vbn_c  boost  vm       vss nmos_lvt l=20n nfin=48   $ NMOS for the low start, PMOS near 0.45 V
Ns1p vbn_c  run    vm       vdd pmos_lvt l=20n nfin=128
Ns2n vm     boost  vbn_fast vss nmos_lvt l=20n nfin=48
Ns2p vm     run    vbn_fast vdd pmos_lvt l=20n nfin=128
Ngd  vm     boost  vbn_d    vdd pmos_lvt l=20n nfin=1

*------------------------------------------------------------
* Pump reference
*------------------------------------------------------------
* icp_ref = 1.5 Ic - (Ic - Vcx/R2) = 0.5 Ic + Vcx/R2, sourced into the pump.
* The core current is PTAT over Rs, Vcx is a weak-inversion gate voltage
* and falls with temperature, so icp_ref times R stays within 2% of its
* mean from 0 to 105 C at every corner. About 9.1 uA into the pump at tt.
Np3  cx      vbp vdd vdd pmos_lvt l=40n nfin=4         $ Ic into the CTAT node
Nm3  cx      cx  vss vss nmos_lvt l=40n nfin=16        $ deep weak inversion for a falling gate voltage
R2   cx      vss {40k*rscale}                         $ CTAT share that cancels the PTAT slope
Np4  icp_ref vbp vdd vdd pmos_lvt l=40n nfin=6         $ 1.5 Ic
Nm4  icp_ref cx  vss vss nmos_lvt l=40n nfin=16        $ takes back the Nm3 current

* Wire load
Cw1  ng vss {cwire}
Cw2  sr vss {cwire}
Cw3  st vss {cwire}
Cw4  cx vss {cwire}
Cw5  vbn_d  vss {cwire}
Cw6  ed     vss {cwire}
Cw7  edn    vss {cwire}
Cw8  edb    vss {cwire}
Cw9  boost  vss {cwire}
Cw10 run    vss {cwire}
Cw11 gs     vss {cwire}
Cw12 en_n   vss {cwire}
Cw13 copy_n vss {cwire}
Cw14 copy   vss {cwire}
Cw15 late_n vss {cwire}
Cw16 late   vss {cwire}
Cw17 gb     vss {cwire}
Cw18 vbn_c  vss {cwire}
Cw19 vm     vss {cwire}
.ends
