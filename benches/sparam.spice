remneut mixed-mode S-parameters from four 50 ohm ports
.include amplifier.spice

V1 rfinp 0 dc 0 ac 1 portnum 1 z0 50
V2 rfinn 0 dc 0 ac 1 portnum 2 z0 50
V3 rfoutp 0 dc 0 ac 1 portnum 3 z0 50
V4 rfoutn 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 473 1e9 60e9

* MIXED MODE
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let scd11 = (s_1_1 - s_1_2 + s_2_1 - s_2_2)/2
let scd21 = (s_3_1 - s_3_2 + s_4_1 - s_4_2)/2
let determinant = sdd11*sdd22 - sdd12*sdd21
let rollett = (1 - mag(sdd11)^2 - mag(sdd22)^2 + mag(determinant)^2)/(2*mag(sdd12*sdd21))

* FIGURES
* meas on a complex vector crashes ngspice 45, so the dB values are real vectors first.
let gain = db(sdd21)
let reverse = db(sdd12)
let match = db(sdd11)
let input_conversion = db(scd11)
let output_conversion = db(scd21)
meas sp sdd21_db find gain at=24.125e9
meas sp sdd12_db max reverse from=24e9 to=24.25e9
meas sp sdd11_db max match from=24e9 to=24.25e9
meas sp k_min min rollett
meas sp scd11_db max input_conversion from=24e9 to=24.25e9
meas sp scd21_db max output_conversion from=24e9 to=24.25e9
.endc
.end
