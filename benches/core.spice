remneut core alone: differential reverse transfer between 50 ohm ports at bases and collectors
.include ../spice/remneut_core.spice
.include supplies.spice

Xcore bp bn cp cn iref lowgain 0 remneut_core
Vlowgain lowgain 0 dc 0

* BIAS TEES
* Ideal bench parts, far from 24 GHz: the collectors sit at vdd as behind the output coil,
* and the bases keep the bias that the feed gives them.
Lfeedp vdd cp 100n
Lfeedn vdd cn 100n
Cblockbp bp portbp 10p
Cblockbn bn portbn 10p
Cblockcp cp portcp 10p
Cblockcn cn portcn 10p

V1 portbp 0 dc 0 ac 1 portnum 1 z0 50
V2 portbn 0 dc 0 ac 1 portnum 2 z0 50
V3 portcp 0 dc 0 ac 1 portnum 3 z0 50
V4 portcn 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 3 24e9 24.25e9

* MIXED MODE
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let forward = db(sdd21)
let reverse = db(sdd12)
meas sp core_sdd21_db find forward at=24.125e9
meas sp reverse_db max reverse from=24e9 to=24.25e9
.endc
.end
