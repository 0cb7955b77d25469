v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L 2 x 53 pH, k 0.6, Q 12
differential. It tunes the
extracted collector capacitance
and the damper caps to 24.1 GHz.} -490 30 0 0 0.3 0.3 {}
T {Cv 30 x 30 um, 1.35 pF,
decouples the centre tap.} -490 320 0 0 0.3 0.3 {}
T {Rl 2 x 0.63 um, about 117 ohm across
the collectors. It holds Sdd21 near
14.5 dB at 0.94 mA a unit rather than
the 25 dB of the bare network, for
isolation margin at the lot skews.} 20 30 0 0 0.3 0.3 {}
T {Cdp, Cdn 16 x 16 um, 387 fF each.
The collector common-mode damper
is tuned out differentially by the coil.} 670 70 0 0 0.3 0.3 {}
T {Rd 4 x 0.4 um, 43 ohm. The cmloop
figure moves by 0.3 dB only between
43 and 80 ohm.} 680 290 0 0 0.3 0.3 {}
T {Csp, Csn 20 x 20 um,
603 fF, output DC blocks.} 1040 60 0 0 0.3 0.3 {}
N -500 0 -250 0 {lab=cp}
N -250 0 0 0 {lab=cp}
N 0 0 650 0 {lab=cp}
N 650 0 970 0 {lab=cp}
N 1030 0 1200 0 {lab=rfp}
N -500 400 -250 400 {lab=cn}
N -250 400 0 400 {lab=cn}
N 0 400 650 400 {lab=cn}
N 650 400 970 400 {lab=cn}
N 1030 400 1200 400 {lab=rfn}
N -250 0 -250 160 {lab=cp}
N -250 240 -250 400 {lab=cn}
N -270 200 -360 200 {lab=vdd}
N -360 200 -360 230 {lab=vdd}
N 0 0 0 170 {lab=cp}
N 0 230 0 400 {lab=cn}
N 650 60 650 200 {lab=damp}
N 650 200 650 340 {lab=damp}
N 650 200 710 200 {lab=damp}
N 710 200 770 200 {lab=damp}
C {ipin.sym} -500 0 0 0 {name=p1 lab=cp}
C {ipin.sym} -500 400 0 0 {name=p2 lab=cn}
C {opin.sym} 1200 0 0 0 {name=p3 lab=rfp}
C {opin.sym} 1200 400 0 0 {name=p4 lab=rfn}
C {iopin.sym} -500 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 560 0 0 {name=p6 lab=vss}
C {cells/coil_ct.sym} -250 200 0 0 {name=L
lh=53p
k=0.6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 260 0 0 {name=Cv
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rl
w=2e-6
l=0.63e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 650 30 0 0 {name=Cdp
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 650 370 2 0 {name=Cdn
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 770 230 0 0 {name=Rd
w=4e-6
l=0.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 0 3 1 {name=Csp
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 400 3 1 {name=Csn
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -360 200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 290 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 710 200 0 0 {name=l3 sig_type=std_logic lab=damp}
C {lab_pin.sym} 770 260 0 0 {name=l4 sig_type=std_logic lab=vss}
