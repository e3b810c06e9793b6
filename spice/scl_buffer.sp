*------------------------------------------------------------
* scl_buffer.sp  Fast CML buffer with SCL output levels
*------------------------------------------------------------
.subckt scl_buffer in_p in_n out_p out_n vbn_fast vdd vss
Rp     vdd    out_p  {4.2k*rscale}                              $ 0.29 V swing at 4 units
Rn     vdd    out_n  {4.2k*rscale}                              $ matched to Rp
Na     out_n  in_p   tail  vss  nmos_slvt l=20n nfin=6 asej={6*9.18e-16} adej={6*9.18e-16} psej={6*27e-9+68e-9} pdej={6*27e-9+68e-9}          $ steers nearly all the tail on the ring swing
Nb     out_p  in_n   tail  vss  nmos_slvt l=20n nfin=6 asej={6*9.18e-16} adej={6*9.18e-16} psej={6*27e-9+68e-9} pdej={6*27e-9+68e-9}          $ matched to Na
Nt     tail   vbn_fast vss vss  nmos_lvt l=40n nfin=8 asej={8*9.18e-16} adej={8*9.18e-16} psej={8*27e-9+68e-9} pdej={8*27e-9+68e-9}           $ 4 units, and 4.2 kohm into 3 fF settles well inside 114 ps
Cw1    tail   vss    {cwire}
.ends scl_buffer
