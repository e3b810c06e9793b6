*------------------------------------------------------------
* cgm_bias.sp  Constant-gm bias with start-up and pump reference
*------------------------------------------------------------
.subckt cgm_bias en vbn_fast vbn_slow vbp icp_ref vdd vss

*------------------------------------------------------------
* Core
*------------------------------------------------------------
* Beta multiplier in weak inversion, 10 uA per branch at tt. vbp is the
* PMOS gate of the core and is brought out as a port.
Np1  ng  vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}             $ 10 uA, 1:1 mirror of Np2
Np2  vbp vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}             $ 10 uA at about 0.27 V source-gate
Nm1  ng  ng  vss vss nmos_lvt l=40n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}             $ unit side of the K = 4 pair
Nm2  vbp ng  sr  vss nmos_lvt l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}             $ K = 4
Rs   sr  vss {7.7k*rscale}                            $ sets the core to 10 uA at tt

* Enable and start-up
* en low lifts vbp to vdd, which stops the core and every mirror. When en
* rises, st follows it through Rst and Nst pulls vbp down until the core
* current turns Nsd on and st falls. Rst goes to en, not vdd, so that
* nothing is drawn while disabled.
Npoff vbp en  vdd vdd pmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ only has to beat leakage, Nst is off
Nst   vbp st  vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}            $ strong kick, cut off once running
Rst   en  st  {1meg*rscale}                            $ below 1 uA from en
Nsd   st  ng  vss vss nmos_lvt l=40n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}            $ holds st near 6 mV when running

*------------------------------------------------------------
* Tail bias outputs
*------------------------------------------------------------
* The ring turns vbn_fast into frequency at 6 to 9 GHz/V, and the core and
* diode put 47 nV/rtHz on it, flat to 20 MHz. Rflt and Cflt filter it with
* a pole near 10 kHz. vbn_fast carries no DC current but gate leakage,
* which leaves it 0.1 to 0.4 mV below vbn_d.
Npf  vbn_d    vbp      vdd vdd pmos_lvt l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}   $ 20 uA
Nnf  vbn_d    vbn_d    vss vss nmos_lvt l=40n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}   $ unit diode
Rflt vbn_d    vbn_fast {1.5meg*rscale}                $ its own noise above the pole falls as 1/sqrt(R) at fixed C
Cflt vbn_fast vss      {10p*cscale}                   $ 19 nV/rtHz left at 100 kHz, mostly Rflt
Nps  vbn_slow vbp      vdd vdd pmos_lvt l=41n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}   $ 10 uA, long by 1 nm for the diode's lower drain voltage
Nns  vbn_slow vbn_slow vss vss nmos_lvt l=40n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}   $ unit diode
Cs   vbn_slow vss      {0.5p*cscale}                  $ start-up within 35 ns at ss

*------------------------------------------------------------
* Filter start-up
*------------------------------------------------------------
* Cflt would take tens of microseconds to charge through Rflt. When en
* rises, a copy of the output branch 16 times as wide is tied to vbn_d and
* vbn_d is tied to vbn_fast, which settles vbn_fast within 40 ns at every
* corner and crossing. The copy runs at the density of Npf and Nnf, so the
* shared level is that of vbn_d. The switches open 65 to 170 ns after en
* rises, and the copy is turned off about twice as late. With en low every
* switch is open and Cflt drains through Rflt into Nnf.
*
* Gmin stepping loads every node with up to 1 mS before it finds the
* operating point. The nodes that sit high there (run and copy_n) are
* therefore driven by PMOS of 32 fins, and the timing nodes rest at vss, so
* the stepping never closes the switches. With weaker drivers the stepping
* took up to four times as many iterations.
*
* en reaches this block through Ck and Ckc alone. A resistor in series with
* them, or a discharge switch on vbn_fast driven from en, stopped the
* start-up transient with a time step too small at some crossings.

* switch timing
Ck   en        kick      {0.1p*cscale}
Rk   kick      vss       {2meg*rscale}                $ switches open 114 ns after en at tt
Npk  kick      kick      vss vdd pmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ a PMOS, so no junction conducts when en falls and kick dips to -0.5 V
Ni2p run       kick      vdd vdd pmos_lvt l=20n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Ni2n run       kick      vss vss nmos_lvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}
Ni3p boost     run       vdd vdd pmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ni3n boost     run       vss vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}

* copy timing
Ckc  en        kick_copy {0.1p*cscale}
Rkc  kick_copy vss       {4meg*rscale}                $ twice the switch time constant
Npkc kick_copy kick_copy vss vdd pmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ni4p copy_n    kick_copy vdd vdd pmos_lvt l=20n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}
Ni4n copy_n    kick_copy vss vss nmos_lvt l=20n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}
Ni5p copy      copy_n    vdd vdd pmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ni5n copy      copy_n    vss vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ccn  copy_n    vss       {5f*cscale}
Ccp  copy      vss       {5f*cscale}

* output copy
* The copy gate is passed by an NMOS alone. A PMOS half turns on again
* when Ngu lifts gb at the end, and the pair then drives vbp.
Ngu  gb        copy      vdd vdd pmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ngn  gb        copy      vbp vss nmos_lvt l=20n nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Npb  vbn_c     gb        vdd vdd pmos_lvt l=40n nfin=128 asej={128*9.18e-16} adej={128*9.18e-16} psej={128*27e-9+68e-9} pdej={128*27e-9+68e-9}  $ 16 Npf, charges Cflt in about 15 ns
Nnb  vbn_c     vbn_c     vss vss nmos_lvt l=40n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}   $ 16 Nnf
Ncl  vbn_c     run       vss vss nmos_lvt l=20n nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}    $ left to leakage, vbn_c stalled the last gmin steps at ff 0 C

* tie and bypass
* Nbyp and Nbyn bypass Rflt. Once running they see no more than the
* 0.4 mV across Rflt, so they add no leakage to vbn_fast.
Ntp  vbn_c     run       vbn_d    vdd pmos_slvt l=20n nfin=128 asej={128*9.18e-16} adej={128*9.18e-16} psej={128*27e-9+68e-9} pdej={128*27e-9+68e-9}  $ PMOS near 0.45 V
Ntn  vbn_c     boost     vbn_d    vss nmos_rvt l=20n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}    $ NMOS for the low start, rvt to keep leakage off vbn_d
Nbyp vbn_d     run       vbn_fast vdd pmos_slvt l=20n nfin=128 asej={128*9.18e-16} adej={128*9.18e-16} psej={128*27e-9+68e-9} pdej={128*27e-9+68e-9}
Nbyn vbn_d     boost     vbn_fast vss nmos_slvt l=20n nfin=32 asej={32*9.18e-16} adej={32*9.18e-16} psej={32*27e-9+68e-9} pdej={32*27e-9+68e-9}

*------------------------------------------------------------
* Pump reference
*------------------------------------------------------------
* icp_ref = 1.5 Ic - (Ic - Vcx/R2) = 0.5 Ic + Vcx/R2, sourced into the pump.
* The core current is PTAT over Rs, Vcx is a weak-inversion gate voltage
* and falls with temperature, so icp_ref times R stays within 2% of its
* mean from 0 to 105 C at every corner. About 9.1 uA into the pump at tt.
Np3  cx      vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}         $ Ic into the CTAT node
Nm3  cx      cx  vss vss nmos_lvt l=40n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={16*27e-9+68e-9} pdej={16*27e-9+68e-9}        $ deep weak inversion for a falling gate voltage
R2   cx      vss {40k*rscale}                         $ CTAT share that cancels the PTAT slope
Np4  icp_ref vbp vdd vdd pmos_lvt l=40n nfin=6 asej={6*9.18e-16} adej={6*9.18e-16} psej={6*27e-9+68e-9} pdej={6*27e-9+68e-9}         $ 1.5 Ic
Nm4  icp_ref cx  vss vss nmos_lvt l=40n nfin=16 asej={16*9.18e-16} adej={16*9.18e-16} psej={16*27e-9+68e-9} pdej={16*27e-9+68e-9}        $ takes back the Nm3 current

* Wire load
Cw1  ng        vss {cwire}
Cw2  sr        vss {cwire}
Cw3  st        vss {cwire}
Cw4  cx        vss {cwire}
Cw5  vbn_d     vss {cwire}
Cw6  kick      vss {cwire}
Cw7  run       vss {cwire}
Cw8  boost     vss {cwire}
Cw9  kick_copy vss {cwire}
Cw10 copy_n    vss {cwire}
Cw11 copy      vss {cwire}
Cw12 gb        vss {cwire}
Cw13 vbn_c     vss {cwire}
.ends
