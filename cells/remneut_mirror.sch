v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draw_schematics.tcl; edit the script, not this file.} -620 -240 0 0 0.3 0.3 {}
T {QR: one unit of the pair, same Vbe
at 1/8 of a side's current} -420 380 0 0 0.3 0.3 {}
T {Rm1..Rm8: Rm = 8 Rf as eight Rf
segments in series, same
base-current drop as Rf carries
for eight units} -340 60 0 0 0.3 0.3 {}
T {Cff 5 x 5 um, 41 fF across Rm:
bypasses the pole of Rm with the
base of QR, which left the
mirror loop 94 % overshoot at
fast_cold on the extracted core} -620 -60 0 0 0.3 0.3 {}
N -120 -160 0 -160 {lab=vbias}
N 0 -160 0 -90 {lab=vbias}
N 0 -30 0 10 {lab=m1}
N 0 70 0 110 {lab=m2}
N 0 170 0 210 {lab=m3}
N 0 270 0 310 {lab=m4}
N 0 370 0 410 {lab=m5}
N 0 470 0 510 {lab=m6}
N 0 570 0 610 {lab=m7}
N -280 270 -280 250 {lab=vbias}
N -280 300 -280 330 {lab=vss}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=vbias}
C {iopin.sym} -120 560 0 0 {name=p2 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 300 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/cap_cmim.sym} -440 60 0 0 {name=Cff
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=Rm1
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=Rm2
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=Rm3
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=Rm4
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=Rm5
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=Rm6
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=Rm7
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=Rm8
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=m3}
C {lab_pin.sym} 0 270 0 0 {name=l4 sig_type=std_logic lab=m4}
C {lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=m5}
C {lab_pin.sym} 0 470 0 0 {name=l6 sig_type=std_logic lab=m6}
C {lab_pin.sym} 0 570 0 0 {name=l7 sig_type=std_logic lab=m7}
C {lab_pin.sym} 0 670 0 0 {name=l8 sig_type=std_logic lab=base}
C {lab_pin.sym} -440 30 0 0 {name=l9 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -440 90 0 0 {name=l10 sig_type=std_logic lab=base}
C {lab_pin.sym} -320 300 0 0 {name=l11 sig_type=std_logic lab=base}
C {lab_pin.sym} -280 250 0 1 {name=l12 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -280 330 0 1 {name=l13 sig_type=std_logic lab=vss}
