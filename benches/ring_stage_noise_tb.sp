* One ring_vco stage frozen at points of its cycle, output noise currents
*------------------------------------------------------------
* ring_stage_noise_tb.sp  Frozen ring stage, short-circuit noise
*------------------------------------------------------------
* The stage (ring_stage), a source on each of its bias lines, its instance
* and the control block with one .noise per phase point come from the
* script, which cuts the stage out of ring_vco, finds its bias lines from
* the tails, and takes every forced voltage from a running ring. The
* outputs are held by sources, so the current through each is the stage's
* short-circuit noise current.
* The held levels are ideal: a source adds no noise of its own and reads
* the Norton current exactly.

.option sparse

*------------------------------------------------------------
* Supplies and band
*------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vslow  slow  0 {vslow}
Vlow3  low3  0 {vlow3}
Vb4    band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3    band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2    band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1    band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0    band0 0 {vdd*(band-2*floor(band/2))}

*------------------------------------------------------------
* Stage with forced inputs and held outputs
*------------------------------------------------------------
Vinp   p4 0 dc {vp4} ac 1
Vinn   n4 0 dc {vn4}
Voutp  p1 0 dc {vp1}
Voutn  n1 0 dc {vn1}

* noiseless readings of the held currents: v(hp, hn) is ip - in, hc is
* their mean
Hp     hp 0 Voutp 1
Hn     hn 0 Voutn 1
Ec     hc 0 poly(2) hp 0 hn 0 0 0.5 0.5
