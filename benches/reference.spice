* bench current reference: kit PMOS mirror from vdd
* The reference leaves through a real PMOS output, so the mirror input sees its true headroom and source resistance.
* ramp_from and ramp_time let the power-up bench start the reference from zero.
* scale multiplies the whole of Iset, ramp included, so a bench can raise the pair current.
.subckt bench_reference iref vdd vss ramp_from=0.9375m ramp_time=1n scale=1
Iset gate vss dc {scale*0.9375m} pwl(0 {scale*ramp_from} {ramp_time} {scale*0.9375m})
XMin gate gate vdd vdd sg13_lv_pmos w=480u l=1u ng=48
XMout iref gate vdd vdd sg13_lv_pmos w=480u l=1u ng=48
.ends bench_reference
