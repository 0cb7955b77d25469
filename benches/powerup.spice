remneut power-up: vdd and the reference ramped from zero
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include reference.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

Vdd vdd 0 dc 0 pwl(0 0 20n {vdd})
Vddref vddref 0 dc 0 pwl(0 0 20n {vdd})
Xreference irefsrc vddref 0 bench_reference ramp_from=0 ramp_time=20n
Vref irefsrc iref dc 0
Vlowgain lowgain 0 dc 0
Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd 0 remneut
Rsourcep rfinp 0 50
Rsourcen rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

.save v(vdd) i(vdd) i(vref) v(iref)

* The bias loop is slowest at slow_cold, where the pair is still 2 percent short 30 ns after the
* ramp, so the window sits 130 ns after it.
.control
tran 1p 160n
meas tran idd_amp avg i(vdd) from=150n to=160n
meas tran iref_a avg i(vref) from=150n to=160n
meas tran vbias avg v(iref) from=150n to=160n
let pair_ratio = -idd_amp/2/iref_a
print pair_ratio
.endc
.end
