* remneut coil models
* The kit has no inductor model, so the coils are lumped series L and R, with the loss set at 24.125 GHz.

* SINGLE COIL
.subckt coil a b l=100p
.param rs={2*3.14159265358979*24.125e9*l/12}
Lseries a mid {l}
Rseries mid b {rs}
.ends coil

* CENTRE-TAPPED COIL
* Each half carries R = w0 L (1 + k) / 12, so the differential Q is 12 and the common-mode Q is lower.
.subckt coil_ct a ct b lh=100p k=0.6
.param rs={2*3.14159265358979*24.125e9*lh*(1+k)/12}
La a mida {lh}
Ra mida ct {rs}
Rb ct midb {rs}
Lb midb b {lh}
Kab La Lb {k}
.ends coil_ct
