* remneut with its supplies and the bench reference
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include supplies.spice

* GAIN STATE
.param lowgain=0
Vlowgain lowgain 0 dc {lowgain*vdd}
Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd 0 remneut
