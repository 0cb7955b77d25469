remneut coil models alone: Q at 24.125 GHz
.include ../spice/coil.spice

* SINGLE COIL, INPUT MATCH SIZE
Isingle 0 single dc 0 ac 1
Xsingle single 0 coil l=675p

* CENTRE-TAPPED COIL, OUTPUT TANK SIZE
Idiff 0 diffa dc 0 ac 1
Xdiff diffa tapd 0 coil_ct lh=55p k=0.6
Rtapd tapd 0 1e12
Icommon 0 ends dc 0 ac 1
Xcommon ends 0 ends coil_ct lh=55p k=0.6

.control
ac lin 1 24.125e9 24.125e9
let q_single = imag(v(single))/real(v(single))
let q_diff = imag(v(diffa))/real(v(diffa))
let q_common = imag(v(ends))/real(v(ends))
print q_single q_diff q_common
.endc
.end
