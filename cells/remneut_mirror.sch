v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {QR is one unit of the pair, so it has
the same Vbe at 1/8 of a side's current.} 300 600 0 0 0.3 0.3 {}
T {Rm1..Rm8 are eight Rf segments in series
(Rm = 8 Rf). The base current of QR drops as
much across Rm as that of eight units across Rf.} 240 -40 0 0 0.3 0.3 {}
T {Cff 5 x 5 um, 41 fF across Rm. It bypasses
the pole of Rm with the base of QR, which
left the mirror loop 94 % overshoot at
fast_cold on the extracted core.} 240 300 0 0 0.3 0.3 {}
N -500 -100 0 -100 {lab=vbias}
N 0 -100 150 -100 {lab=vbias}
N 150 -100 720 -100 {lab=vbias}
N 720 -100 720 690 {lab=vbias}
N 0 -100 0 -70 {lab=vbias}
N 0 -10 0 30 {lab=m1}
N 0 90 0 130 {lab=m2}
N 0 190 0 230 {lab=m3}
N 0 290 0 330 {lab=m4}
N 0 390 0 430 {lab=m5}
N 0 490 0 530 {lab=m6}
N 0 590 0 630 {lab=m7}
N 0 690 0 720 {lab=base}
N 150 -100 150 300 {lab=vbias}
N 150 360 150 720 {lab=base}
N 0 720 150 720 {lab=base}
N 150 720 400 720 {lab=base}
N 400 720 680 720 {lab=base}
N 720 720 720 750 {lab=vss}
N 720 750 720 840 {lab=vss}
N -500 840 720 840 {lab=vss}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=vbias}
C {iopin.sym} -500 840 0 0 {name=p2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 720 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/cap_cmim.sym} 150 330 0 0 {name=Cff
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -40 0 1 {name=Rm1
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 60 0 1 {name=Rm2
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 160 0 1 {name=Rm3
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 260 0 1 {name=Rm4
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 360 0 1 {name=Rm5
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 460 0 1 {name=Rm6
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 560 0 1 {name=Rm7
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 660 0 1 {name=Rm8
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -10 0 1 {name=l1 sig_type=std_logic lab=m1}
C {lab_pin.sym} 0 90 0 1 {name=l2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 0 190 0 1 {name=l3 sig_type=std_logic lab=m3}
C {lab_pin.sym} 0 290 0 1 {name=l4 sig_type=std_logic lab=m4}
C {lab_pin.sym} 0 390 0 1 {name=l5 sig_type=std_logic lab=m5}
C {lab_pin.sym} 0 490 0 1 {name=l6 sig_type=std_logic lab=m6}
C {lab_pin.sym} 0 590 0 1 {name=l7 sig_type=std_logic lab=m7}
C {lab_wire.sym} 400 720 0 0 {name=l8 sig_type=std_logic lab=base}
