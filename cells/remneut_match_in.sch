v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draw_schematics.tcl; edit the script, not this file.} -360 -190 0 0 0.3 0.3 {}
T {Cshp, Cshn shunt 11.5 x 11.5 um,
200 fF: with Lin, transforms the
50 ohm port down to the base
resistance} -340 60 0 0 0.3 0.3 {}
T {Cbp, Cbn DC block 20 x 20 um,
603 fF: -11 ohm at 24 GHz,
absorbed into Lin} 140 -110 0 0 0.3 0.3 {}
T {Lp, Ln: Lin 590 pH, Q 12,
series-resonates the extracted
base capacitance a little above
24 GHz, so the slow corners stay
matched} 480 90 0 0 0.3 0.3 {}
N -360 0 0 0 {lab=rfp}
N 0 0 200 0 {lab=rfp}
N 200 60 200 90 {lab=xp}
N 200 90 400 90 {lab=xp}
N 400 150 400 180 {lab=bp}
N 400 180 760 180 {lab=bp}
N -360 340 0 340 {lab=rfn}
N 0 340 200 340 {lab=rfn}
N 200 400 200 430 {lab=xn}
N 200 430 400 430 {lab=xn}
N 400 490 400 520 {lab=bn}
N 400 520 760 520 {lab=bn}
C {ipin.sym} -360 0 0 0 {name=p1 lab=rfp}
C {ipin.sym} -360 340 0 0 {name=p2 lab=rfn}
C {opin.sym} 760 180 0 0 {name=p3 lab=bp}
C {opin.sym} 760 520 0 0 {name=p4 lab=bn}
C {iopin.sym} -360 640 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 30 0 0 {name=Cshp
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 370 0 0 {name=Cshn
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 30 0 0 {name=Cbp
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 370 0 0 {name=Cbn
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {cells/coil.sym} 400 120 0 0 {name=Lp
l=590p
spiceprefix=X}
C {cells/coil.sym} 400 460 0 0 {name=Ln
l=590p
spiceprefix=X}
C {lab_pin.sym} 0 60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 90 0 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 400 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 430 0 0 {name=l4 sig_type=std_logic lab=xn}
