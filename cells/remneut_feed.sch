v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rfp, Rfn 0.5 x 10 um, 5.2 kohm.
The base current drops 8 mV across
each, and with the base capacitance
the bias time constant is near 1 ns.} -260 20 0 0 0.3 0.3 {}
T {Cdec 36 x 36 um, 1.95 pF.
It holds vbias at RF, so Rf
loads both modes alike.} -260 290 0 0 0.3 0.3 {}
T {Cdp, Cdn 4 x 4 um, 24.6 fF each.
The base common-mode damper is kept
small so that the differential input
match stays low-Q.} 900 80 0 0 0.3 0.3 {}
T {Rd 2 x 0.8 um, 138 ohm, near the
reactance of the two damper caps in
parallel around 20 GHz.} 960 290 0 0 0.3 0.3 {}
N -200 200 0 200 {lab=vbias}
N 0 200 200 200 {lab=vbias}
N 200 130 200 200 {lab=vbias}
N 200 200 200 270 {lab=vbias}
N 200 0 200 70 {lab=bp}
N 200 0 880 0 {lab=bp}
N 880 0 1300 0 {lab=bp}
N 200 330 200 400 {lab=bn}
N 200 400 880 400 {lab=bn}
N 880 400 1300 400 {lab=bn}
N 880 60 880 200 {lab=damp}
N 880 200 880 340 {lab=damp}
N 880 200 940 200 {lab=damp}
N 940 200 1000 200 {lab=damp}
N 0 260 0 560 {lab=vss}
N -200 560 0 560 {lab=vss}
C {ipin.sym} -200 200 0 0 {name=p1 lab=vbias}
C {opin.sym} 1300 0 0 0 {name=p2 lab=bp}
C {opin.sym} 1300 400 0 0 {name=p3 lab=bn}
C {iopin.sym} -200 560 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 100 2 1 {name=Rfp
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rfn
w=0.5e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 0 230 0 0 {name=Cdec
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 30 0 0 {name=Cdp
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 370 2 0 {name=Cdn
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 230 0 0 {name=Rd
w=2e-6
l=0.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} 940 200 0 0 {name=l1 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1000 260 0 0 {name=l2 sig_type=std_logic lab=vss}
