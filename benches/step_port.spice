remneut port step branch alone: differential impedance at 24.125 GHz in both states
Vdd vdd 0 dc {vdd}
Vlowgain lowgain 0 dc 0
Xbranch a b lowgain 0 remneut_step_port

* DRIVE
* A differential test current, and a DC path for each AC-coupled port far above the branch's
* impedance (1 Mohm against about 100 ohm on and 1 kohm off).
Idiff a b dc 0 ac 1
Rdca a 0 1meg
Rdcb b 0 1meg

.control
op
let supply = v(vdd)

* ON STATE
alter Vlowgain dc = op1.supply
ac lin 1 24.125e9 24.125e9
let zon = v(b) - v(a)
let ron_diff_ohm = real(zon)
print ron_diff_ohm

* OFF STATE
alter Vlowgain dc = 0
ac lin 1 24.125e9 24.125e9
let zoff = v(b) - v(a)
let coff_diff_ff = -1e15/(2*pi*24.125e9*imag(zoff))
print coff_diff_ff
.endc
.end
