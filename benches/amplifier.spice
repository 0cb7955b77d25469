* remneut with its supplies and the bench reference
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include supplies.spice

* A few mismatch draws leave gmin and source stepping without an operating point. The loop
* node's guess at one Vbe lets every one of them converge, to the same point where the others
* already did.
.nodeset v(iref)=0.93

* GAIN STATE
.param lowgain=0
Vlowgain lowgain 0 dc {lowgain*vdd}
Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd 0 remneut
