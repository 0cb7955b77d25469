remneut common-mode return ratio, nine port terminations
.include amplifier.spice

* The Cn and Cbc feedback sits inside the pair, so no probe splits the loop at a node. The return
* ratio is taken at the core's ports instead, from its common-mode y-parameters and the
* common-mode admittance of each network: RR = -y12 y21 / ((y11 + ys)(y22 + yl)).
* 1 + RR then carries the natural frequencies of the common-mode circuit.

* OPERATING POINT
Rinp rfinp 0 50
Rinn rfinn 0 50
Routp rfoutp 0 50
Routn rfoutn 0 50

* CORE, BOTH SIDES DRIVEN TOGETHER
Xreference2 iref2 vddref 0 bench_reference scale={iref_scale}
Xcore base base coll coll iref2 lowgain 0 remneut_core
Vbase base 0 dc 0.85 ac 0
Vcoll coll 0 dc 1.2 ac 0

* PORT WIRE ESTIMATES
* Both sides of the top level's port wires, on the shared common-mode nodes.
Cwire_base base 0 4f
Cwire_coll coll 0 4f

* PORT STEP BRANCHES
* The base branch is in the core. Both ends of each branch sit on one common-mode node, so only
* the channel's hold resistors and junctions load it. The shorted input port needs no port branch.
Xstep_port25 port25 port25 lowgain 0 remneut_step_port
Xstep_portopen portopen portopen lowgain 0 remneut_step_port

* INPUT NETWORK: 25 OHM, OPEN, SHORT
Xin25 port25 port25 drive25 drive25 0 remneut_match_in
Rin25 port25 0 25
Vin25 drive25 0 dc 0 ac 1
Xinopen portopen portopen driveopen driveopen 0 remneut_match_in
Rinopen portopen 0 1e9
Vinopen driveopen 0 dc 0 ac 1
Xinshort 0 0 driveshort driveshort 0 remneut_match_in
Vinshort driveshort 0 dc 0 ac 1

* OUTPUT NETWORK: 25 OHM, OPEN, SHORT
Xout25 load25 load25 term25 term25 vdd 0 remneut_match_out
Rout25 term25 0 25
Vout25 load25 0 dc 0 ac 1
Xoutopen loadopen loadopen termopen termopen vdd 0 remneut_match_out
Routopen termopen 0 1e9
Voutopen loadopen 0 dc 0 ac 1
Xoutshort loadshort loadshort 0 0 vdd 0 remneut_match_out
Voutshort loadshort 0 dc 0 ac 1

.control
op
let base_dc = v(xdut.bp)
let coll_dc = v(xdut.cp)
alter Vbase dc = base_dc
alter Vcoll dc = coll_dc
alter Voutopen dc = coll_dc
alter Vout25 dc = coll_dc
alter Voutshort dc = coll_dc

* RUN 1: BASES DRIVEN
alter Vbase ac = 1
ac lin 473 1e9 60e9
let y11 = -i(Vbase)
let y21 = -i(Vcoll)
let ys_in25 = -i(Vin25)
let ys_inopen = -i(Vinopen)
let ys_inshort = -i(Vinshort)
let yl_out25 = -i(Vout25)
let yl_outopen = -i(Voutopen)
let yl_outshort = -i(Voutshort)

* RUN 2: COLLECTORS DRIVEN
alter Vbase ac = 0
alter Vcoll ac = 1
ac lin 473 1e9 60e9
let y12 = -i(Vbase)
let y22 = -i(Vcoll)
let feedback = ac1.y21*y12

set wr_singlescale
set wr_vecnames
foreach input in25 inopen inshort
  foreach output out25 outopen outshort
    let rr = -feedback/((ac1.y11 + ac1.ys_$input)*(y22 + ac1.yl_$output))
    let rr_re = real(rr)
    let rr_im = imag(rr)
    wrdata cmloop_{$input}_{$output}.dat rr_re rr_im
  end
end
.endc
.end
