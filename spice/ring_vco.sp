*------------------------------------------------------------
* ring_vco.sp  Four-stage CML ring with switched-load bands
*------------------------------------------------------------
.subckt ring_vco vctrl band4 band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 p4 n4 vbn_fast vdd vss

*------------------------------------------------------------
* Tuning current
*------------------------------------------------------------
* Iv is set by vctrl against vss, the rail the loop filter holds vctrl
* to. Iv is added to the input tails (av) and taken from the
* cross-coupled tails (bx), so the ring speeds up with vctrl while the
* stage current and swing stay nearly fixed.
Nv     pv     vctrl    sv     vss  nmos_slvt l=60n  nfin=96 asej={96*9.18e-16} adej={96*9.18e-16} psej={96*27e-9+68e-9} pdej={96*27e-9+68e-9}  $ 0.2 uA per fin at the hold level, gm/ID near 36 in a one-fin dc sweep
Rv     sv     vss      {8k*rscale}  $ sets the gain, 0.6 to 0.8 of f per volt
Npv    pv     pv       vdd    vdd  pmos_slvt l=100n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}  $ low Vsg keeps Nv saturated at the window top at ss
Rpv    pv     vdd      {1meg*rscale}  $ holds pv while Nv is off, for the operating point
Npa    av     pv       vdd    vdd  pmos_slvt l=100n nfin=80 asej={80*9.18e-16} adej={80*9.18e-16} psej={80*27e-9+68e-9} pdej={80*27e-9+68e-9}  $ copy of Iv
Nad    av     av       vss    vss  nmos_lvt  l=40n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ input tail diode
Nbs    bx     av       vss    vss  nmos_lvt  l=40n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ takes Iv out of bx

* fixed current into bx
* bx carries If - Iv, so a supply term on If comes back several times
* larger at the window top. Nfc holds the drain of Nfx against vdd, and
* the output conductance left on Npb offsets the stages' own positive
* pushing at the fast bands.
Nfx    fc     vbn_fast vss    vss  nmos_lvt  l=40n  nfin=5 asej={5*9.18e-16} adej={5*9.18e-16} psej={5*27e-9+68e-9} pdej={5*27e-9+68e-9}  $ If, 2.5 bias units
Nfc    pf     vbn_fast fc     vss  nmos_slvt l=20n  nfin=40 asej={40*9.18e-16} adej={40*9.18e-16} psej={40*27e-9+68e-9} pdej={40*27e-9+68e-9}  $ self-cascode, fc near 0.2 V whatever vdd
Npf    pf     pf       vdd    vdd  pmos_lvt  l=100n nfin=40 asej={40*9.18e-16} adej={40*9.18e-16} psej={40*27e-9+68e-9} pdej={40*27e-9+68e-9}
Npb    bx     pf       vdd    vdd  pmos_lvt  l=100n nfin=40 asej={40*9.18e-16} adej={40*9.18e-16} psej={40*27e-9+68e-9} pdej={40*27e-9+68e-9}
Nbd    bx     bx       vss    vss  nmos_lvt  l=40n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ carries If - Iv
Cwt1   sv     vss      {cwire}
Cwt2   pv     vss      {cwire}
Cwt3   av     vss      {cwire}
Cwt4   fc     vss      {cwire}
Cwt5   pf     vss      {cwire}
Cwt6   bx     vss      {cwire}

*------------------------------------------------------------
* Band bank bias
*------------------------------------------------------------
* Each band bit switches up to three caps per side: c always, d only while
* band4 is low and h only while band3 is low. The d and h plates are biased
* from the inverse of band4 or band3, so their PMOS switch cannot turn on
* otherwise. The extra weight in the slow bands keeps every step near 3%,
* where a binary bank would reach 4.4% at the fast end.
Nslowp slow   band4    vdd    vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ drives bias resistors only
Nslown slow   band4    vss    vss  nmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ drives bias resistors only
Nlow3p low3   band3    vdd    vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ drives bias resistors only
Nlow3n low3   band3    vss    vss  nmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ drives bias resistors only
Cwslow slow   vss      {cwire}
Cwlow3 low3   vss      {cwire}

*------------------------------------------------------------
* Stage 1
*------------------------------------------------------------
Rl1p   vdd    p1       {255*rscale}  $ 0.26 to 0.31 V swing at every corner
Rl1n   vdd    n1       {255*rscale}  $ matched to Rl1p
N1a    n1     n4       t1     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ low current density for a gain near 2
N1b    p1     p4       t1     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ matched to N1a
N1t    t1     vbn_fast vss    vss  nmos_slvt l=40n  nfin=69 asej={69*9.18e-16} adej={69*9.18e-16} psej={69*27e-9+68e-9} pdej={69*27e-9+68e-9}  $ slvt off an lvt diode, so its current rises less with temperature
N1u    t1     av       vss    vss  nmos_lvt  l=40n  nfin=55 asej={55*9.18e-16} adej={55*9.18e-16} psej={55*27e-9+68e-9} pdej={55*27e-9+68e-9}  $ 55/4 of Iv
N1xa   n1     p1       x1     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ wide for weak inversion, which cuts the drift over temperature
N1xb   p1     n1       x1     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ matched to N1xa
N1xt   x1     bx       vss    vss  nmos_lvt  l=40n  nfin=21 asej={21*9.18e-16} adej={21*9.18e-16} psej={21*27e-9+68e-9} pdej={21*27e-9+68e-9}  $ 21/4 of If - Iv
C1p    p1     vss      {91.16f*cscale}  $ band 0 near 2.0 GHz at tt, so ff still holds 3.0 GHz at the hold level
C1n    n1     vss      {91.16f*cscale}  $ matched to C1p
Cw1t   t1     vss      {cwire}
Cw1x   x1     vss      {cwire}
C1c0p  p1     c10p     {5.798f*cscale}  $ graded weight, fitted for 3% steps
C1c0n  n1     c10n     {5.798f*cscale}  $ matched to C1c0p
N1c0   c10p   band0    c10n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1c0p  c10p   vdd      {500k*rscale}  $ plate bias, time constant 5 ns or less
R1c0n  c10n   vdd      {500k*rscale}  $ matched to R1c0p
Cw1c0p c10p   vss      {cwire}
Cw1c0n c10n   vss      {cwire}
C1c1p  p1     c11p     {11.34f*cscale}  $ graded weight, fitted for 3% steps
C1c1n  n1     c11n     {11.34f*cscale}  $ matched to C1c1p
N1c1   c11p   band1    c11n   vdd  pmos_lvt  l=20n  nfin=9 asej={9*9.18e-16} adej={9*9.18e-16} psej={9*27e-9+68e-9} pdej={9*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1c1p  c11p   vdd      {465.6k*rscale}  $ plate bias, time constant 5 ns or less
R1c1n  c11n   vdd      {465.6k*rscale}  $ matched to R1c1p
Cw1c1p c11p   vss      {cwire}
Cw1c1n c11n   vss      {cwire}
C1c2p  p1     c12p     {22.39f*cscale}  $ graded weight, fitted for 3% steps
C1c2n  n1     c12n     {22.39f*cscale}  $ matched to C1c2p
N1c2   c12p   band2    c12n   vdd  pmos_lvt  l=20n  nfin=17 asej={17*9.18e-16} adej={17*9.18e-16} psej={17*27e-9+68e-9} pdej={17*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1c2p  c12p   vdd      {237.9k*rscale}  $ plate bias, time constant 5 ns or less
R1c2n  c12n   vdd      {237.9k*rscale}  $ matched to R1c2p
Cw1c2p c12p   vss      {cwire}
Cw1c2n c12n   vss      {cwire}
C1c3p  p1     c13p     {45.26f*cscale}  $ graded weight, fitted for 3% steps
C1c3n  n1     c13n     {45.26f*cscale}  $ matched to C1c3p
N1c3   c13p   band3    c13n   vdd  pmos_lvt  l=20n  nfin=34 asej={34*9.18e-16} adej={34*9.18e-16} psej={34*27e-9+68e-9} pdej={34*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1c3p  c13p   vdd      {114.7k*rscale}  $ plate bias, time constant 5 ns or less
R1c3n  c13n   vdd      {114.7k*rscale}  $ matched to R1c3p
Cw1c3p c13p   vss      {cwire}
Cw1c3n c13n   vss      {cwire}
C1c4p  p1     c14p     {98.28f*cscale}  $ graded weight, fitted for 3% steps
C1c4n  n1     c14n     {98.28f*cscale}  $ matched to C1c4p
N1c4   c14p   band4    c14n   vdd  pmos_lvt  l=20n  nfin=74 asej={74*9.18e-16} adej={74*9.18e-16} psej={74*27e-9+68e-9} pdej={74*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1c4p  c14p   vdd      {51.16k*rscale}  $ plate bias, time constant 5 ns or less
R1c4n  c14n   vdd      {51.16k*rscale}  $ matched to R1c4p
Cw1c4p c14p   vss      {cwire}
Cw1c4n c14n   vss      {cwire}
C1d0p  p1     d10p     {2.449f*cscale}  $ graded weight, fitted for 3% steps
C1d0n  n1     d10n     {2.449f*cscale}  $ matched to C1d0p
N1d0   d10p   band0    d10n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1d0p  d10p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R1d0n  d10n   slow     {500k*rscale}  $ matched to R1d0p
Cw1d0p d10p   vss      {cwire}
Cw1d0n d10n   vss      {cwire}
C1d1p  p1     d11p     {5.268f*cscale}  $ graded weight, fitted for 3% steps
C1d1n  n1     d11n     {5.268f*cscale}  $ matched to C1d1p
N1d1   d11p   band1    d11n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1d1p  d11p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R1d1n  d11n   slow     {500k*rscale}  $ matched to R1d1p
Cw1d1p d11p   vss      {cwire}
Cw1d1n d11n   vss      {cwire}
C1d2p  p1     d12p     {11.14f*cscale}  $ graded weight, fitted for 3% steps
C1d2n  n1     d12n     {11.14f*cscale}  $ matched to C1d2p
N1d2   d12p   band2    d12n   vdd  pmos_lvt  l=20n  nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1d2p  d12p   slow     {476.3k*rscale}  $ plate bias, time constant 5 ns or less
R1d2n  d12n   slow     {476.3k*rscale}  $ matched to R1d2p
Cw1d2p d12p   vss      {cwire}
Cw1d2n d12n   vss      {cwire}
C1d3p  p1     d13p     {23.49f*cscale}  $ graded weight, fitted for 3% steps
C1d3n  n1     d13n     {23.49f*cscale}  $ matched to C1d3p
N1d3   d13p   band3    d13n   vdd  pmos_lvt  l=20n  nfin=18 asej={18*9.18e-16} adej={18*9.18e-16} psej={18*27e-9+68e-9} pdej={18*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1d3p  d13p   slow     {229.7k*rscale}  $ plate bias, time constant 5 ns or less
R1d3n  d13n   slow     {229.7k*rscale}  $ matched to R1d3p
Cw1d3p d13p   vss      {cwire}
Cw1d3n d13n   vss      {cwire}
C1h0p  p1     h10p     {0.8586f*cscale}  $ graded weight, fitted for 3% steps
C1h0n  n1     h10n     {0.8586f*cscale}  $ matched to C1h0p
N1h0   h10p   band0    h10n   vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1h0p  h10p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R1h0n  h10n   low3     {500k*rscale}  $ matched to R1h0p
Cw1h0p h10p   vss      {cwire}
Cw1h0n h10n   vss      {cwire}
C1h1p  p1     h11p     {2.078f*cscale}  $ graded weight, fitted for 3% steps
C1h1n  n1     h11n     {2.078f*cscale}  $ matched to C1h1p
N1h1   h11p   band1    h11n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1h1p  h11p   low3     {461.7k*rscale}  $ plate bias, time constant 5 ns or less
R1h1n  h11n   low3     {461.7k*rscale}  $ matched to R1h1p
Cw1h1p h11p   vss      {cwire}
Cw1h1n h11n   vss      {cwire}
C1h2p  p1     h12p     {4.6f*cscale}  $ graded weight, fitted for 3% steps
C1h2n  n1     h12n     {4.6f*cscale}  $ matched to C1h2p
N1h2   h12p   band2    h12n   vdd  pmos_lvt  l=20n  nfin=3 asej={3*9.18e-16} adej={3*9.18e-16} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R1h2p  h12p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R1h2n  h12n   low3     {500k*rscale}  $ matched to R1h2p
Cw1h2p h12p   vss      {cwire}
Cw1h2n h12n   vss      {cwire}

*------------------------------------------------------------
* Stage 2
*------------------------------------------------------------
Rl2p   vdd    p2       {255*rscale}  $ 0.26 to 0.31 V swing at every corner
Rl2n   vdd    n2       {255*rscale}  $ matched to Rl2p
N2a    n2     p1       t2     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ low current density for a gain near 2
N2b    p2     n1       t2     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ matched to N2a
N2t    t2     vbn_fast vss    vss  nmos_slvt l=40n  nfin=69 asej={69*9.18e-16} adej={69*9.18e-16} psej={69*27e-9+68e-9} pdej={69*27e-9+68e-9}  $ as N1t
N2u    t2     av       vss    vss  nmos_lvt  l=40n  nfin=55 asej={55*9.18e-16} adej={55*9.18e-16} psej={55*27e-9+68e-9} pdej={55*27e-9+68e-9}  $ as N1u
N2xa   n2     p2       x2     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ as N1xa
N2xb   p2     n2       x2     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ matched to N2xa
N2xt   x2     bx       vss    vss  nmos_lvt  l=40n  nfin=21 asej={21*9.18e-16} adej={21*9.18e-16} psej={21*27e-9+68e-9} pdej={21*27e-9+68e-9}  $ as N1xt
C2p    p2     vss      {91.16f*cscale}  $ band 0 near 2.0 GHz at tt, so ff still holds 3.0 GHz at the hold level
C2n    n2     vss      {91.16f*cscale}  $ matched to C2p
Cw2t   t2     vss      {cwire}
Cw2x   x2     vss      {cwire}
C2c0p  p2     c20p     {5.798f*cscale}  $ graded weight, fitted for 3% steps
C2c0n  n2     c20n     {5.798f*cscale}  $ matched to C2c0p
N2c0   c20p   band0    c20n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2c0p  c20p   vdd      {500k*rscale}  $ plate bias, time constant 5 ns or less
R2c0n  c20n   vdd      {500k*rscale}  $ matched to R2c0p
Cw2c0p c20p   vss      {cwire}
Cw2c0n c20n   vss      {cwire}
C2c1p  p2     c21p     {11.34f*cscale}  $ graded weight, fitted for 3% steps
C2c1n  n2     c21n     {11.34f*cscale}  $ matched to C2c1p
N2c1   c21p   band1    c21n   vdd  pmos_lvt  l=20n  nfin=9 asej={9*9.18e-16} adej={9*9.18e-16} psej={9*27e-9+68e-9} pdej={9*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2c1p  c21p   vdd      {465.6k*rscale}  $ plate bias, time constant 5 ns or less
R2c1n  c21n   vdd      {465.6k*rscale}  $ matched to R2c1p
Cw2c1p c21p   vss      {cwire}
Cw2c1n c21n   vss      {cwire}
C2c2p  p2     c22p     {22.39f*cscale}  $ graded weight, fitted for 3% steps
C2c2n  n2     c22n     {22.39f*cscale}  $ matched to C2c2p
N2c2   c22p   band2    c22n   vdd  pmos_lvt  l=20n  nfin=17 asej={17*9.18e-16} adej={17*9.18e-16} psej={17*27e-9+68e-9} pdej={17*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2c2p  c22p   vdd      {237.9k*rscale}  $ plate bias, time constant 5 ns or less
R2c2n  c22n   vdd      {237.9k*rscale}  $ matched to R2c2p
Cw2c2p c22p   vss      {cwire}
Cw2c2n c22n   vss      {cwire}
C2c3p  p2     c23p     {45.26f*cscale}  $ graded weight, fitted for 3% steps
C2c3n  n2     c23n     {45.26f*cscale}  $ matched to C2c3p
N2c3   c23p   band3    c23n   vdd  pmos_lvt  l=20n  nfin=34 asej={34*9.18e-16} adej={34*9.18e-16} psej={34*27e-9+68e-9} pdej={34*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2c3p  c23p   vdd      {114.7k*rscale}  $ plate bias, time constant 5 ns or less
R2c3n  c23n   vdd      {114.7k*rscale}  $ matched to R2c3p
Cw2c3p c23p   vss      {cwire}
Cw2c3n c23n   vss      {cwire}
C2c4p  p2     c24p     {98.28f*cscale}  $ graded weight, fitted for 3% steps
C2c4n  n2     c24n     {98.28f*cscale}  $ matched to C2c4p
N2c4   c24p   band4    c24n   vdd  pmos_lvt  l=20n  nfin=74 asej={74*9.18e-16} adej={74*9.18e-16} psej={74*27e-9+68e-9} pdej={74*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2c4p  c24p   vdd      {51.16k*rscale}  $ plate bias, time constant 5 ns or less
R2c4n  c24n   vdd      {51.16k*rscale}  $ matched to R2c4p
Cw2c4p c24p   vss      {cwire}
Cw2c4n c24n   vss      {cwire}
C2d0p  p2     d20p     {2.449f*cscale}  $ graded weight, fitted for 3% steps
C2d0n  n2     d20n     {2.449f*cscale}  $ matched to C2d0p
N2d0   d20p   band0    d20n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2d0p  d20p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R2d0n  d20n   slow     {500k*rscale}  $ matched to R2d0p
Cw2d0p d20p   vss      {cwire}
Cw2d0n d20n   vss      {cwire}
C2d1p  p2     d21p     {5.268f*cscale}  $ graded weight, fitted for 3% steps
C2d1n  n2     d21n     {5.268f*cscale}  $ matched to C2d1p
N2d1   d21p   band1    d21n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2d1p  d21p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R2d1n  d21n   slow     {500k*rscale}  $ matched to R2d1p
Cw2d1p d21p   vss      {cwire}
Cw2d1n d21n   vss      {cwire}
C2d2p  p2     d22p     {11.14f*cscale}  $ graded weight, fitted for 3% steps
C2d2n  n2     d22n     {11.14f*cscale}  $ matched to C2d2p
N2d2   d22p   band2    d22n   vdd  pmos_lvt  l=20n  nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2d2p  d22p   slow     {476.3k*rscale}  $ plate bias, time constant 5 ns or less
R2d2n  d22n   slow     {476.3k*rscale}  $ matched to R2d2p
Cw2d2p d22p   vss      {cwire}
Cw2d2n d22n   vss      {cwire}
C2d3p  p2     d23p     {23.49f*cscale}  $ graded weight, fitted for 3% steps
C2d3n  n2     d23n     {23.49f*cscale}  $ matched to C2d3p
N2d3   d23p   band3    d23n   vdd  pmos_lvt  l=20n  nfin=18 asej={18*9.18e-16} adej={18*9.18e-16} psej={18*27e-9+68e-9} pdej={18*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2d3p  d23p   slow     {229.7k*rscale}  $ plate bias, time constant 5 ns or less
R2d3n  d23n   slow     {229.7k*rscale}  $ matched to R2d3p
Cw2d3p d23p   vss      {cwire}
Cw2d3n d23n   vss      {cwire}
C2h0p  p2     h20p     {0.8586f*cscale}  $ graded weight, fitted for 3% steps
C2h0n  n2     h20n     {0.8586f*cscale}  $ matched to C2h0p
N2h0   h20p   band0    h20n   vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2h0p  h20p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R2h0n  h20n   low3     {500k*rscale}  $ matched to R2h0p
Cw2h0p h20p   vss      {cwire}
Cw2h0n h20n   vss      {cwire}
C2h1p  p2     h21p     {2.078f*cscale}  $ graded weight, fitted for 3% steps
C2h1n  n2     h21n     {2.078f*cscale}  $ matched to C2h1p
N2h1   h21p   band1    h21n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2h1p  h21p   low3     {461.7k*rscale}  $ plate bias, time constant 5 ns or less
R2h1n  h21n   low3     {461.7k*rscale}  $ matched to R2h1p
Cw2h1p h21p   vss      {cwire}
Cw2h1n h21n   vss      {cwire}
C2h2p  p2     h22p     {4.6f*cscale}  $ graded weight, fitted for 3% steps
C2h2n  n2     h22n     {4.6f*cscale}  $ matched to C2h2p
N2h2   h22p   band2    h22n   vdd  pmos_lvt  l=20n  nfin=3 asej={3*9.18e-16} adej={3*9.18e-16} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R2h2p  h22p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R2h2n  h22n   low3     {500k*rscale}  $ matched to R2h2p
Cw2h2p h22p   vss      {cwire}
Cw2h2n h22n   vss      {cwire}

*------------------------------------------------------------
* Stage 3
*------------------------------------------------------------
Rl3p   vdd    p3       {255*rscale}  $ 0.26 to 0.31 V swing at every corner
Rl3n   vdd    n3       {255*rscale}  $ matched to Rl3p
N3a    n3     p2       t3     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ low current density for a gain near 2
N3b    p3     n2       t3     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ matched to N3a
N3t    t3     vbn_fast vss    vss  nmos_slvt l=40n  nfin=69 asej={69*9.18e-16} adej={69*9.18e-16} psej={69*27e-9+68e-9} pdej={69*27e-9+68e-9}  $ as N1t
N3u    t3     av       vss    vss  nmos_lvt  l=40n  nfin=55 asej={55*9.18e-16} adej={55*9.18e-16} psej={55*27e-9+68e-9} pdej={55*27e-9+68e-9}  $ as N1u
N3xa   n3     p3       x3     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ as N1xa
N3xb   p3     n3       x3     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ matched to N3xa
N3xt   x3     bx       vss    vss  nmos_lvt  l=40n  nfin=21 asej={21*9.18e-16} adej={21*9.18e-16} psej={21*27e-9+68e-9} pdej={21*27e-9+68e-9}  $ as N1xt
C3p    p3     vss      {91.16f*cscale}  $ band 0 near 2.0 GHz at tt, so ff still holds 3.0 GHz at the hold level
C3n    n3     vss      {91.16f*cscale}  $ matched to C3p
Cw3t   t3     vss      {cwire}
Cw3x   x3     vss      {cwire}
C3c0p  p3     c30p     {5.798f*cscale}  $ graded weight, fitted for 3% steps
C3c0n  n3     c30n     {5.798f*cscale}  $ matched to C3c0p
N3c0   c30p   band0    c30n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3c0p  c30p   vdd      {500k*rscale}  $ plate bias, time constant 5 ns or less
R3c0n  c30n   vdd      {500k*rscale}  $ matched to R3c0p
Cw3c0p c30p   vss      {cwire}
Cw3c0n c30n   vss      {cwire}
C3c1p  p3     c31p     {11.34f*cscale}  $ graded weight, fitted for 3% steps
C3c1n  n3     c31n     {11.34f*cscale}  $ matched to C3c1p
N3c1   c31p   band1    c31n   vdd  pmos_lvt  l=20n  nfin=9 asej={9*9.18e-16} adej={9*9.18e-16} psej={9*27e-9+68e-9} pdej={9*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3c1p  c31p   vdd      {465.6k*rscale}  $ plate bias, time constant 5 ns or less
R3c1n  c31n   vdd      {465.6k*rscale}  $ matched to R3c1p
Cw3c1p c31p   vss      {cwire}
Cw3c1n c31n   vss      {cwire}
C3c2p  p3     c32p     {22.39f*cscale}  $ graded weight, fitted for 3% steps
C3c2n  n3     c32n     {22.39f*cscale}  $ matched to C3c2p
N3c2   c32p   band2    c32n   vdd  pmos_lvt  l=20n  nfin=17 asej={17*9.18e-16} adej={17*9.18e-16} psej={17*27e-9+68e-9} pdej={17*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3c2p  c32p   vdd      {237.9k*rscale}  $ plate bias, time constant 5 ns or less
R3c2n  c32n   vdd      {237.9k*rscale}  $ matched to R3c2p
Cw3c2p c32p   vss      {cwire}
Cw3c2n c32n   vss      {cwire}
C3c3p  p3     c33p     {45.26f*cscale}  $ graded weight, fitted for 3% steps
C3c3n  n3     c33n     {45.26f*cscale}  $ matched to C3c3p
N3c3   c33p   band3    c33n   vdd  pmos_lvt  l=20n  nfin=34 asej={34*9.18e-16} adej={34*9.18e-16} psej={34*27e-9+68e-9} pdej={34*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3c3p  c33p   vdd      {114.7k*rscale}  $ plate bias, time constant 5 ns or less
R3c3n  c33n   vdd      {114.7k*rscale}  $ matched to R3c3p
Cw3c3p c33p   vss      {cwire}
Cw3c3n c33n   vss      {cwire}
C3c4p  p3     c34p     {98.28f*cscale}  $ graded weight, fitted for 3% steps
C3c4n  n3     c34n     {98.28f*cscale}  $ matched to C3c4p
N3c4   c34p   band4    c34n   vdd  pmos_lvt  l=20n  nfin=74 asej={74*9.18e-16} adej={74*9.18e-16} psej={74*27e-9+68e-9} pdej={74*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3c4p  c34p   vdd      {51.16k*rscale}  $ plate bias, time constant 5 ns or less
R3c4n  c34n   vdd      {51.16k*rscale}  $ matched to R3c4p
Cw3c4p c34p   vss      {cwire}
Cw3c4n c34n   vss      {cwire}
C3d0p  p3     d30p     {2.449f*cscale}  $ graded weight, fitted for 3% steps
C3d0n  n3     d30n     {2.449f*cscale}  $ matched to C3d0p
N3d0   d30p   band0    d30n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3d0p  d30p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R3d0n  d30n   slow     {500k*rscale}  $ matched to R3d0p
Cw3d0p d30p   vss      {cwire}
Cw3d0n d30n   vss      {cwire}
C3d1p  p3     d31p     {5.268f*cscale}  $ graded weight, fitted for 3% steps
C3d1n  n3     d31n     {5.268f*cscale}  $ matched to C3d1p
N3d1   d31p   band1    d31n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3d1p  d31p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R3d1n  d31n   slow     {500k*rscale}  $ matched to R3d1p
Cw3d1p d31p   vss      {cwire}
Cw3d1n d31n   vss      {cwire}
C3d2p  p3     d32p     {11.14f*cscale}  $ graded weight, fitted for 3% steps
C3d2n  n3     d32n     {11.14f*cscale}  $ matched to C3d2p
N3d2   d32p   band2    d32n   vdd  pmos_lvt  l=20n  nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3d2p  d32p   slow     {476.3k*rscale}  $ plate bias, time constant 5 ns or less
R3d2n  d32n   slow     {476.3k*rscale}  $ matched to R3d2p
Cw3d2p d32p   vss      {cwire}
Cw3d2n d32n   vss      {cwire}
C3d3p  p3     d33p     {23.49f*cscale}  $ graded weight, fitted for 3% steps
C3d3n  n3     d33n     {23.49f*cscale}  $ matched to C3d3p
N3d3   d33p   band3    d33n   vdd  pmos_lvt  l=20n  nfin=18 asej={18*9.18e-16} adej={18*9.18e-16} psej={18*27e-9+68e-9} pdej={18*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3d3p  d33p   slow     {229.7k*rscale}  $ plate bias, time constant 5 ns or less
R3d3n  d33n   slow     {229.7k*rscale}  $ matched to R3d3p
Cw3d3p d33p   vss      {cwire}
Cw3d3n d33n   vss      {cwire}
C3h0p  p3     h30p     {0.8586f*cscale}  $ graded weight, fitted for 3% steps
C3h0n  n3     h30n     {0.8586f*cscale}  $ matched to C3h0p
N3h0   h30p   band0    h30n   vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3h0p  h30p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R3h0n  h30n   low3     {500k*rscale}  $ matched to R3h0p
Cw3h0p h30p   vss      {cwire}
Cw3h0n h30n   vss      {cwire}
C3h1p  p3     h31p     {2.078f*cscale}  $ graded weight, fitted for 3% steps
C3h1n  n3     h31n     {2.078f*cscale}  $ matched to C3h1p
N3h1   h31p   band1    h31n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3h1p  h31p   low3     {461.7k*rscale}  $ plate bias, time constant 5 ns or less
R3h1n  h31n   low3     {461.7k*rscale}  $ matched to R3h1p
Cw3h1p h31p   vss      {cwire}
Cw3h1n h31n   vss      {cwire}
C3h2p  p3     h32p     {4.6f*cscale}  $ graded weight, fitted for 3% steps
C3h2n  n3     h32n     {4.6f*cscale}  $ matched to C3h2p
N3h2   h32p   band2    h32n   vdd  pmos_lvt  l=20n  nfin=3 asej={3*9.18e-16} adej={3*9.18e-16} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R3h2p  h32p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R3h2n  h32n   low3     {500k*rscale}  $ matched to R3h2p
Cw3h2p h32p   vss      {cwire}
Cw3h2n h32n   vss      {cwire}

*------------------------------------------------------------
* Stage 4
*------------------------------------------------------------
Rl4p   vdd    p4       {255*rscale}  $ 0.26 to 0.31 V swing at every corner
Rl4n   vdd    n4       {255*rscale}  $ matched to Rl4p
N4a    n4     p3       t4     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ low current density for a gain near 2
N4b    p4     n3       t4     vss  nmos_slvt l=20n  nfin=320 asej={320*9.18e-16} adej={320*9.18e-16} psej={320*27e-9+68e-9} pdej={320*27e-9+68e-9}  $ matched to N4a
N4t    t4     vbn_fast vss    vss  nmos_slvt l=40n  nfin=69 asej={69*9.18e-16} adej={69*9.18e-16} psej={69*27e-9+68e-9} pdej={69*27e-9+68e-9}  $ as N1t
N4u    t4     av       vss    vss  nmos_lvt  l=40n  nfin=55 asej={55*9.18e-16} adej={55*9.18e-16} psej={55*27e-9+68e-9} pdej={55*27e-9+68e-9}  $ as N1u
N4xa   n4     p4       x4     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ as N1xa
N4xb   p4     n4       x4     vss  nmos_slvt l=20n  nfin=48 asej={48*9.18e-16} adej={48*9.18e-16} psej={48*27e-9+68e-9} pdej={48*27e-9+68e-9}  $ matched to N4xa
N4xt   x4     bx       vss    vss  nmos_lvt  l=40n  nfin=21 asej={21*9.18e-16} adej={21*9.18e-16} psej={21*27e-9+68e-9} pdej={21*27e-9+68e-9}  $ as N1xt
C4p    p4     vss      {91.16f*cscale}  $ band 0 near 2.0 GHz at tt, so ff still holds 3.0 GHz at the hold level
C4n    n4     vss      {91.16f*cscale}  $ matched to C4p
Cw4t   t4     vss      {cwire}
Cw4x   x4     vss      {cwire}
C4c0p  p4     c40p     {5.798f*cscale}  $ graded weight, fitted for 3% steps
C4c0n  n4     c40n     {5.798f*cscale}  $ matched to C4c0p
N4c0   c40p   band0    c40n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4c0p  c40p   vdd      {500k*rscale}  $ plate bias, time constant 5 ns or less
R4c0n  c40n   vdd      {500k*rscale}  $ matched to R4c0p
Cw4c0p c40p   vss      {cwire}
Cw4c0n c40n   vss      {cwire}
C4c1p  p4     c41p     {11.34f*cscale}  $ graded weight, fitted for 3% steps
C4c1n  n4     c41n     {11.34f*cscale}  $ matched to C4c1p
N4c1   c41p   band1    c41n   vdd  pmos_lvt  l=20n  nfin=9 asej={9*9.18e-16} adej={9*9.18e-16} psej={9*27e-9+68e-9} pdej={9*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4c1p  c41p   vdd      {465.6k*rscale}  $ plate bias, time constant 5 ns or less
R4c1n  c41n   vdd      {465.6k*rscale}  $ matched to R4c1p
Cw4c1p c41p   vss      {cwire}
Cw4c1n c41n   vss      {cwire}
C4c2p  p4     c42p     {22.39f*cscale}  $ graded weight, fitted for 3% steps
C4c2n  n4     c42n     {22.39f*cscale}  $ matched to C4c2p
N4c2   c42p   band2    c42n   vdd  pmos_lvt  l=20n  nfin=17 asej={17*9.18e-16} adej={17*9.18e-16} psej={17*27e-9+68e-9} pdej={17*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4c2p  c42p   vdd      {237.9k*rscale}  $ plate bias, time constant 5 ns or less
R4c2n  c42n   vdd      {237.9k*rscale}  $ matched to R4c2p
Cw4c2p c42p   vss      {cwire}
Cw4c2n c42n   vss      {cwire}
C4c3p  p4     c43p     {45.26f*cscale}  $ graded weight, fitted for 3% steps
C4c3n  n4     c43n     {45.26f*cscale}  $ matched to C4c3p
N4c3   c43p   band3    c43n   vdd  pmos_lvt  l=20n  nfin=34 asej={34*9.18e-16} adej={34*9.18e-16} psej={34*27e-9+68e-9} pdej={34*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4c3p  c43p   vdd      {114.7k*rscale}  $ plate bias, time constant 5 ns or less
R4c3n  c43n   vdd      {114.7k*rscale}  $ matched to R4c3p
Cw4c3p c43p   vss      {cwire}
Cw4c3n c43n   vss      {cwire}
C4c4p  p4     c44p     {98.28f*cscale}  $ graded weight, fitted for 3% steps
C4c4n  n4     c44n     {98.28f*cscale}  $ matched to C4c4p
N4c4   c44p   band4    c44n   vdd  pmos_lvt  l=20n  nfin=74 asej={74*9.18e-16} adej={74*9.18e-16} psej={74*27e-9+68e-9} pdej={74*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4c4p  c44p   vdd      {51.16k*rscale}  $ plate bias, time constant 5 ns or less
R4c4n  c44n   vdd      {51.16k*rscale}  $ matched to R4c4p
Cw4c4p c44p   vss      {cwire}
Cw4c4n c44n   vss      {cwire}
C4d0p  p4     d40p     {2.449f*cscale}  $ graded weight, fitted for 3% steps
C4d0n  n4     d40n     {2.449f*cscale}  $ matched to C4d0p
N4d0   d40p   band0    d40n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4d0p  d40p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R4d0n  d40n   slow     {500k*rscale}  $ matched to R4d0p
Cw4d0p d40p   vss      {cwire}
Cw4d0n d40n   vss      {cwire}
C4d1p  p4     d41p     {5.268f*cscale}  $ graded weight, fitted for 3% steps
C4d1n  n4     d41n     {5.268f*cscale}  $ matched to C4d1p
N4d1   d41p   band1    d41n   vdd  pmos_lvt  l=20n  nfin=4 asej={4*9.18e-16} adej={4*9.18e-16} psej={4*27e-9+68e-9} pdej={4*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4d1p  d41p   slow     {500k*rscale}  $ plate bias, time constant 5 ns or less
R4d1n  d41n   slow     {500k*rscale}  $ matched to R4d1p
Cw4d1p d41p   vss      {cwire}
Cw4d1n d41n   vss      {cwire}
C4d2p  p4     d42p     {11.14f*cscale}  $ graded weight, fitted for 3% steps
C4d2n  n4     d42n     {11.14f*cscale}  $ matched to C4d2p
N4d2   d42p   band2    d42n   vdd  pmos_lvt  l=20n  nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4d2p  d42p   slow     {476.3k*rscale}  $ plate bias, time constant 5 ns or less
R4d2n  d42n   slow     {476.3k*rscale}  $ matched to R4d2p
Cw4d2p d42p   vss      {cwire}
Cw4d2n d42n   vss      {cwire}
C4d3p  p4     d43p     {23.49f*cscale}  $ graded weight, fitted for 3% steps
C4d3n  n4     d43n     {23.49f*cscale}  $ matched to C4d3p
N4d3   d43p   band3    d43n   vdd  pmos_lvt  l=20n  nfin=18 asej={18*9.18e-16} adej={18*9.18e-16} psej={18*27e-9+68e-9} pdej={18*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4d3p  d43p   slow     {229.7k*rscale}  $ plate bias, time constant 5 ns or less
R4d3n  d43n   slow     {229.7k*rscale}  $ matched to R4d3p
Cw4d3p d43p   vss      {cwire}
Cw4d3n d43n   vss      {cwire}
C4h0p  p4     h40p     {0.8586f*cscale}  $ graded weight, fitted for 3% steps
C4h0n  n4     h40n     {0.8586f*cscale}  $ matched to C4h0p
N4h0   h40p   band0    h40n   vdd  pmos_lvt  l=20n  nfin=1 asej={1*9.18e-16} adej={1*9.18e-16} psej={1*27e-9+68e-9} pdej={1*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4h0p  h40p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R4h0n  h40n   low3     {500k*rscale}  $ matched to R4h0p
Cw4h0p h40p   vss      {cwire}
Cw4h0n h40n   vss      {cwire}
C4h1p  p4     h41p     {2.078f*cscale}  $ graded weight, fitted for 3% steps
C4h1n  n4     h41n     {2.078f*cscale}  $ matched to C4h1p
N4h1   h41p   band1    h41n   vdd  pmos_lvt  l=20n  nfin=2 asej={2*9.18e-16} adej={2*9.18e-16} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4h1p  h41p   low3     {461.7k*rscale}  $ plate bias, time constant 5 ns or less
R4h1n  h41n   low3     {461.7k*rscale}  $ matched to R4h1p
Cw4h1p h41p   vss      {cwire}
Cw4h1n h41n   vss      {cwire}
C4h2p  p4     h42p     {4.6f*cscale}  $ graded weight, fitted for 3% steps
C4h2n  n4     h42n     {4.6f*cscale}  $ matched to C4h2p
N4h2   h42p   band2    h42n   vdd  pmos_lvt  l=20n  nfin=3 asej={3*9.18e-16} adej={3*9.18e-16} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}  $ 0.8 fin per fF keeps the on-resistance's supply pushing small
R4h2p  h42p   low3     {500k*rscale}  $ plate bias, time constant 5 ns or less
R4h2n  h42n   low3     {500k*rscale}  $ matched to R4h2p
Cw4h2p h42p   vss      {cwire}
Cw4h2n h42n   vss      {cwire}

.ends ring_vco
