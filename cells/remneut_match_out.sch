v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draw_schematics.tcl; edit the script, not this file.} -360 -230 0 0 0.3 0.3 {}
T {L 2 x 53 pH, k 0.6: tunes the
extracted collector capacitance and
the damper caps to 24.1 GHz, Q 12
differential} -300 -150 0 0 0.3 0.3 {}
T {Cv centre-tap
decoupling 30 x 30 um,
1.35 pF} -360 170 0 0 0.3 0.3 {}
T {Cdp, Cdn collector common-mode
damper: 16 x 16 um (387 fF) each,
tuned out differentially by the
coil} 100 -150 0 0 0.3 0.3 {}
T {Rl load 2 x 0.6 um, 113 ohm across
the collectors: holds Sdd21 near
15.4 dB at 0.94 mA a unit rather
than the 25 dB of the bare
network, for isolation margin at
the lot skews} 400 -150 0 0 0.3 0.3 {}
T {Rd 4 x 0.4 um, 43 ohm: the cmloop
figure moves by 0.3 dB only between
43 and 80 ohm} 180 340 0 0 0.3 0.3 {}
T {Csp, Csn output DC block
20 x 20 um, 603 fF} 740 -40 0 0 0.3 0.3 {}
N -360 0 0 0 {lab=cp}
N 0 0 160 0 {lab=cp}
N 160 0 440 0 {lab=cp}
N 440 0 720 0 {lab=cp}
N 0 0 0 110 {lab=cp}
N 160 0 160 30 {lab=cp}
N 440 0 440 120 {lab=cp}
N 720 -60 720 -90 {lab=rfp}
N 720 -90 860 -90 {lab=rfp}
N -360 300 0 300 {lab=cn}
N 0 300 160 300 {lab=cn}
N 160 300 440 300 {lab=cn}
N 440 300 720 300 {lab=cn}
N 0 300 0 190 {lab=cn}
N 160 300 160 270 {lab=cn}
N 440 300 440 180 {lab=cn}
N 720 360 720 390 {lab=rfn}
N 720 390 860 390 {lab=rfn}
N -20 150 -120 150 {lab=vdd}
N -120 150 -120 180 {lab=vdd}
N 160 90 160 150 {lab=damp}
N 160 150 160 210 {lab=damp}
N 160 150 280 150 {lab=damp}
C {ipin.sym} -360 0 0 0 {name=p1 lab=cp}
C {ipin.sym} -360 300 0 0 {name=p2 lab=cn}
C {opin.sym} 860 -90 0 0 {name=p3 lab=rfp}
C {opin.sym} 860 390 0 0 {name=p4 lab=rfn}
C {iopin.sym} -360 440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 480 0 0 {name=p6 lab=vss}
C {cells/coil_ct.sym} 0 150 0 0 {name=L
lh=53p
k=0.6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 210 0 0 {name=Cv
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 150 0 0 {name=Rl
w=2e-6
l=0.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 160 60 0 0 {name=Cdp
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 240 2 0 {name=Cdn
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 180 0 0 {name=Rd
w=4e-6
l=0.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 720 -30 2 0 {name=Csp
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 330 0 0 {name=Csn
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -120 150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 150 0 0 {name=l3 sig_type=std_logic lab=damp}
C {lab_pin.sym} 280 210 0 0 {name=l4 sig_type=std_logic lab=vss}
