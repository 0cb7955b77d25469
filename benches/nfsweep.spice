remneut differential noise figure from 20 to 28 GHz
.include amplifier.spice
* .noise is wrong under KLU
.option sparse

* SOURCE AND LOAD
Vemf emf 0 dc 0 ac 1
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50 noisy=0
Rloadn rfoutn 0 50 noisy=0

* TEMPERATURE SENSE
Btemp tsense 0 V = temper
Rtemp tsense 0 1k

* The noise deck's formula on 65 points, 125 MHz apart, so 24.125 GHz is one of them.
.control
op
let kelvin = 273.15 + v(tsense)
noise v(rfoutp,rfoutn) Vemf lin 65 20e9 28e9
setplot noise1
let total = onoise_spectrum^2
setplot op1
ac lin 65 20e9 28e9
let gain = mag(v(rfoutp)-v(rfoutn))

let boltzmann = 1.380649e-23
let source = 4*boltzmann*op1.kelvin*100*gain^2
let factor = 1 + (noise1.total - source)/(4*boltzmann*290*100*gain^2)
let nf_db = 10*log10(factor)
let gain_db = 20*log10(gain)
set wr_singlescale
set wr_vecnames
wrdata nfsweep.dat nf_db gain_db
.endc
.end
