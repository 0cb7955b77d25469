v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draw_schematics.tcl; edit the script, not this file.} 40 -240 0 0 0.3 0.3 {}
T {Qp1..Qp8, Qn1..Qn8: eight separate Nx=1 units a side; each instance gets its own mismatch
draw, so 8 units give about 2.5 % sigma per side} 100 120 0 0 0.3 0.3 {}
T {Cn1, Cn2 2.93 x 2.93 um, 13.4 fF: centred on
the extracted core between the two MIM
against HBT lot skews, since the drawn cross
wires add to Cn} 1120 220 0 0 0.3 0.3 {}
N 140 -30 140 -70 {lab=outp}
N 100 0 100 70 {lab=inp}
N 140 0 140 30 {lab=vss}
N 260 -30 260 -70 {lab=outp}
N 220 0 220 70 {lab=inp}
N 260 0 260 30 {lab=vss}
N 380 -30 380 -70 {lab=outp}
N 340 0 340 70 {lab=inp}
N 380 0 380 30 {lab=vss}
N 500 -30 500 -70 {lab=outp}
N 460 0 460 70 {lab=inp}
N 500 0 500 30 {lab=vss}
N 620 -30 620 -70 {lab=outp}
N 580 0 580 70 {lab=inp}
N 620 0 620 30 {lab=vss}
N 740 -30 740 -70 {lab=outp}
N 700 0 700 70 {lab=inp}
N 740 0 740 30 {lab=vss}
N 860 -30 860 -70 {lab=outp}
N 820 0 820 70 {lab=inp}
N 860 0 860 30 {lab=vss}
N 980 -30 980 -70 {lab=outp}
N 940 0 940 70 {lab=inp}
N 980 0 980 30 {lab=vss}
N 140 -70 260 -70 {lab=outp}
N 260 -70 380 -70 {lab=outp}
N 380 -70 500 -70 {lab=outp}
N 500 -70 620 -70 {lab=outp}
N 620 -70 740 -70 {lab=outp}
N 740 -70 860 -70 {lab=outp}
N 860 -70 980 -70 {lab=outp}
N 980 -70 1040 -70 {lab=outp}
N 40 70 100 70 {lab=inp}
N 100 70 220 70 {lab=inp}
N 220 70 340 70 {lab=inp}
N 340 70 460 70 {lab=inp}
N 460 70 580 70 {lab=inp}
N 580 70 700 70 {lab=inp}
N 700 70 820 70 {lab=inp}
N 820 70 940 70 {lab=inp}
N 140 270 140 230 {lab=outn}
N 100 300 100 370 {lab=inn}
N 140 300 140 330 {lab=vss}
N 260 270 260 230 {lab=outn}
N 220 300 220 370 {lab=inn}
N 260 300 260 330 {lab=vss}
N 380 270 380 230 {lab=outn}
N 340 300 340 370 {lab=inn}
N 380 300 380 330 {lab=vss}
N 500 270 500 230 {lab=outn}
N 460 300 460 370 {lab=inn}
N 500 300 500 330 {lab=vss}
N 620 270 620 230 {lab=outn}
N 580 300 580 370 {lab=inn}
N 620 300 620 330 {lab=vss}
N 740 270 740 230 {lab=outn}
N 700 300 700 370 {lab=inn}
N 740 300 740 330 {lab=vss}
N 860 270 860 230 {lab=outn}
N 820 300 820 370 {lab=inn}
N 860 300 860 330 {lab=vss}
N 980 270 980 230 {lab=outn}
N 940 300 940 370 {lab=inn}
N 980 300 980 330 {lab=vss}
N 140 230 260 230 {lab=outn}
N 260 230 380 230 {lab=outn}
N 380 230 500 230 {lab=outn}
N 500 230 620 230 {lab=outn}
N 620 230 740 230 {lab=outn}
N 740 230 860 230 {lab=outn}
N 860 230 980 230 {lab=outn}
N 980 230 1040 230 {lab=outn}
N 40 370 100 370 {lab=inn}
N 100 370 220 370 {lab=inn}
N 220 370 340 370 {lab=inn}
N 340 370 460 370 {lab=inn}
N 460 370 580 370 {lab=inn}
N 580 370 700 370 {lab=inn}
N 700 370 820 370 {lab=inn}
N 820 370 940 370 {lab=inn}
C {ipin.sym} 40 70 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 370 0 0 {name=p2 lab=inn}
C {opin.sym} 1040 -70 0 0 {name=p3 lab=outp}
C {opin.sym} 1040 230 0 0 {name=p4 lab=outn}
C {iopin.sym} 40 -160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Qp1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Qp2
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Qp3
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qp4
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qp5
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Qp6
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Qp7
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Qp8
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 120 300 0 0 {name=Qn1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 300 0 0 {name=Qn2
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 300 0 0 {name=Qn3
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=Qn4
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Qn5
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 300 0 0 {name=Qn6
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 300 0 0 {name=Qn7
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 960 300 0 0 {name=Qn8
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/cap_cmim.sym} 1180 150 0 0 {name=Cn1
model=cap_cmim
w=2.93e-6
l=2.93e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 150 0 0 {name=Cn2
model=cap_cmim
w=2.93e-6
l=2.93e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 330 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 330 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 330 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 120 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 180 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1380 120 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 180 0 0 {name=l20 sig_type=std_logic lab=inp}
