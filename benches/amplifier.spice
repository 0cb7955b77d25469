* remneut with its supplies and the bench reference
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include reference.spice

* The reference has its own supply source, so i(vdd) is the amplifier's current alone.
Vdd vdd 0 dc {vdd}
Vddref vddref 0 dc {vdd}
Xreference irefsrc vddref 0 bench_reference
Vref irefsrc iref dc 0
Xdut rfinp rfinn rfoutp rfoutn iref vdd 0 remneut
