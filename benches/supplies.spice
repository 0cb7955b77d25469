* supplies and the bench reference at the corner's vdd
.include reference.spice

* The reference has its own supply source, so i(vdd) is the amplifier's current alone.
Vdd vdd 0 dc {vdd}
Vddref vddref 0 dc {vdd}
Xreference irefsrc vddref 0 bench_reference
Vref irefsrc iref dc 0
