v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cshp, Cshn 10.9 x 10.9 um, 180 fF.
With Lin they transform the 50 ohm
port down to the base resistance.
The port step branch adds its off
capacitance to them.} -420 220 0 0 0.3 0.3 {}
T {Cbp, Cbn 24 x 24 um, 868 fF.
The DC block is -7.6 ohm at
24 GHz, which Lin absorbs. The
larger block won 0.1 dB of gain
at slow_hot after the drawing.} -100 220 0 0 0.3 0.3 {}
T {Lp, Ln 490 pH (Lin), Q 12. Lin
series-resonates the extracted base
capacitance with the drawn base
branch. 490 pH gives the most gain
at slow_hot that keeps Sdd11 below
-9 dB at every corner in both
states.} 160 220 0 0 0.3 0.3 {}
N -400 0 -200 0 {lab=rfp}
N -200 0 -30 0 {lab=rfp}
N 30 0 120 0 {lab=xp}
N 120 0 210 0 {lab=xp}
N 270 0 500 0 {lab=bp}
N -400 400 -200 400 {lab=rfn}
N -200 400 -30 400 {lab=rfn}
N 30 400 120 400 {lab=xn}
N 120 400 210 400 {lab=xn}
N 270 400 500 400 {lab=bn}
N -200 460 -200 560 {lab=vss}
N -400 560 -200 560 {lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {ipin.sym} -400 400 0 0 {name=p2 lab=rfn}
C {opin.sym} 500 0 0 0 {name=p3 lab=bp}
C {opin.sym} 500 400 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 560 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 30 0 0 {name=Cshp
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 430 0 0 {name=Cshn
model=cap_cmim
w=10.9e-6
l=10.9e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 0 3 1 {name=Cbp
model=cap_cmim
w=24e-6
l=24e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 400 3 1 {name=Cbn
model=cap_cmim
w=24e-6
l=24e-6
m=1
spiceprefix=X}
C {cells/coil.sym} 240 0 3 1 {name=Lp
l=490p
spiceprefix=X}
C {cells/coil.sym} 240 400 3 1 {name=Ln
l=490p
spiceprefix=X}
C {lab_pin.sym} -200 60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_wire.sym} 120 400 0 0 {name=l3 sig_type=std_logic lab=xn}
