* supplies and the bench reference at the corner's vdd
.include reference.spice
* iref_scale raises the reference, and the pair current with it, to run a bench at the peak
* current of a mode change.
.param iref_scale=1

* The reference has its own supply source, so i(vdd) is the amplifier's current alone.
Vdd vdd 0 dc {vdd}
Vddref vddref 0 dc {vdd}
Xreference irefsrc vddref 0 bench_reference scale={iref_scale}
Vref irefsrc iref dc 0
