v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draw_schematics.tcl; edit the script, not this file.} -300 -320 0 0 0.3 0.3 {}
T {Rfp, Rfn 0.5 x 10 um, 5.2 kohm: base
current drop of 8 mV, bias time
constant near 1 ns with the base
capacitance} -300 -240 0 0 0.3 0.3 {}
T {Cdec 36 x 36 um, 1.95 pF: holds
vbias at RF, so Rf loads both modes
alike} 160 -240 0 0 0.3 0.3 {}
T {Cdp, Cdn base common-mode damper:
4 x 4 um (24.6 fF) each, small
enough to keep the differential
input match low-Q} 540 60 0 0 0.3 0.3 {}
T {Rd 2 x 0.8 um, 138 ohm: near the reactance
of the two damper caps in parallel around
20 GHz} 100 290 0 0 0.3 0.3 {}
N -120 -100 0 -100 {lab=vbias}
N 0 -100 200 -100 {lab=vbias}
N 200 -100 400 -100 {lab=vbias}
N 0 -100 0 -70 {lab=vbias}
N 200 -100 200 -70 {lab=vbias}
N 400 -100 400 -70 {lab=vbias}
N 0 -10 0 30 {lab=bp}
N 0 30 0 60 {lab=bp}
N 0 30 -60 30 {lab=bp}
N 400 -10 400 30 {lab=bn}
N 400 30 400 60 {lab=bn}
N 400 30 460 30 {lab=bn}
N 0 120 0 160 {lab=damp}
N 0 160 200 160 {lab=damp}
N 200 160 400 160 {lab=damp}
N 400 160 400 120 {lab=damp}
N 200 160 200 190 {lab=damp}
C {ipin.sym} -120 -100 0 0 {name=p1 lab=vbias}
C {opin.sym} -60 30 2 0 {name=p2 lab=bp}
C {opin.sym} 460 30 0 0 {name=p3 lab=bn}
C {iopin.sym} -120 400 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -40 0 1 {name=Rfp
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=Rfn
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=Cdec
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=Cdp
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 90 0 0 {name=Cdn
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 220 0 0 {name=Rd
w=2e-6
l=0.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -10 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 160 0 0 {name=l2 sig_type=std_logic lab=damp}
C {lab_pin.sym} 200 250 0 0 {name=l3 sig_type=std_logic lab=vss}
