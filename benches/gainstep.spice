remneut gain step and low-gain noise figure at 24.125 GHz
.include amplifier.spice
* .noise is wrong under KLU
.option sparse

* SOURCE AND LOAD
Vemf emf 0 dc 0 ac 1
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
* the load is the next stage, so its noise is left out
Rloadp rfoutp 0 50 noisy=0
Rloadn rfoutn 0 50 noisy=0

* TEMPERATURE SENSE
Btemp tsense 0 V = temper
Rtemp tsense 0 1k

.control
op
let kelvin = 273.15 + v(tsense)
let supply = v(vdd)

* HIGH-GAIN STATE
alter Vlowgain dc = 0
ac lin 1 24.125e9 24.125e9
let gain_high = mag(v(rfoutp)-v(rfoutn))

* LOW-GAIN STATE
alter Vlowgain dc = op1.supply
noise v(rfoutp,rfoutn) Vemf lin 1 24.125e9 24.125e9
setplot noise1
let total = onoise_spectrum^2
ac lin 1 24.125e9 24.125e9
let gain_low = mag(v(rfoutp)-v(rfoutn))

* F referred to 290 K: the source resistors sit at the circuit temperature
let boltzmann = 1.380649e-23
let source = 4*boltzmann*op1.kelvin*100*gain_low^2
let factor = 1 + (noise1.total - source)/(4*boltzmann*290*100*gain_low^2)
let nf_low_db = 10*log10(factor)
let step_db = 20*log10(ac1.gain_high/gain_low)
let nf_excess_db = nf_low_db - step_db
print step_db nf_low_db nf_excess_db
.endc
.end
