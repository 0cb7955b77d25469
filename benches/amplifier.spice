* remneut with its supplies and the bench reference
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include supplies.spice

Xdut rfinp rfinn rfoutp rfoutn iref vdd 0 remneut
