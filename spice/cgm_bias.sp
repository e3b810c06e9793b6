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
* The decoupling sets the start-up time (about 26 ns at tt) and keeps
* ring kicks off the tail gates.
Npf  vbn_fast vbp      vdd vdd pmos_lvt l=40n nfin=8   $ 20 uA
Nnf  vbn_fast vbn_fast vss vss nmos_lvt l=40n nfin=2   $ unit diode
Cf   vbn_fast vss {0.8p*cscale}                       $ start-up within 35 ns at ss
Nps  vbn_slow vbp      vdd vdd pmos_lvt l=41n nfin=4   $ 10 uA, long by 1 nm for the diode's lower drain voltage
Nns  vbn_slow vbn_slow vss vss nmos_lvt l=40n nfin=2   $ unit diode
Cs   vbn_slow vss {0.5p*cscale}                       $ same time constant at half the current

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
.ends
