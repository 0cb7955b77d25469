v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ca, Cb 12.5 x 12.5 um, 236 fF.
With the switch on they detune
the base resonance, so the port
branch takes the power and the
input stays matched.} 320 -440 0 0 0.3 0.3 {}
T {Ra, Rb 20 x 0.5 um, 10 ohm.
The step hardly moves with the
branch resistance up to about
40 ohm a side, switch included.} 320 -270 0 0 0.3 0.3 {}
T {Msw 10 / 0.13 um, 5 fingers, about
67 ohm on at typical. Off, it leaves
about 12 fF a side through Ca and
Cb, which Lin tunes out. A wider
switch puts more channel charge
on the bases at each gate edge.} 320 -120 0 0 0.3 0.3 {}
T {Rhd1, Rhd2 and Rhs1, Rhs2 two
0.5 x 19 um segments a side, 19.7
kohm. They hold the channel at
vss, so the gate gets the whole
supply as overdrive.} 320 80 0 0 0.3 0.3 {}
T {Rg1 to Rg10 ten 0.5 x 31 um
segments, 159 kohm. With
its own 30 fF and the gate's 10 to
17 fF it slows the gate edge to
about 10 ns, so the channel charge
moves the bases by about 2 mV.
It also keeps RF off the logic.} -760 -240 0 0 0.3 0.3 {}
N 20 -400 20 -330 {lab=a}
N 20 -270 20 -240 {lab=xa}
N 20 -240 20 -210 {lab=xa}
N 20 -150 20 -90 {lab=d}
N 20 -90 20 -30 {lab=d}
N 20 -90 110 -90 {lab=d}
N 110 -90 200 -90 {lab=d}
N 20 30 20 90 {lab=s}
N 20 90 20 150 {lab=s}
N 20 90 110 90 {lab=s}
N 110 90 200 90 {lab=s}
N 20 210 20 240 {lab=xb}
N 20 240 20 270 {lab=xb}
N 20 330 20 400 {lab=b}
N -300 -600 -120 -600 {lab=lowgain}
N -120 0 -70 0 {lab=gate}
N -70 0 -20 0 {lab=gate}
N -300 400 -200 400 {lab=vss}
C {iopin.sym} 20 -400 0 0 {name=p1 lab=a}
C {iopin.sym} 20 400 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=lowgain}
C {iopin.sym} -300 400 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 -300 0 0 {name=Ca
model=cap_cmim
w=12.5e-6
l=12.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 300 2 0 {name=Cb
model=cap_cmim
w=12.5e-6
l=12.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -180 0 0 {name=Ra
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 20 180 2 0 {name=Rb
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=Rhd1
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rhd2
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=Rhs1
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=Rhs2
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -570 0 0 {name=Rg1
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -510 0 0 {name=Rg2
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -450 0 0 {name=Rg3
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -390 0 0 {name=Rg4
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -330 0 0 {name=Rg5
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -270 0 0 {name=Rg6
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -210 0 0 {name=Rg7
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -150 0 0 {name=Rg8
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -90 0 0 {name=Rg9
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -120 -30 0 0 {name=Rg10
w=0.5e-6
l=31e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw
l=0.13u
w=10u
ng=5
m=1
as=2.2p
ad=2.2p
ps=14.2u
pd=14.2u
rfmode=0
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=@rfmode"
}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 210 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -70 0 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_wire.sym} 20 -240 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_wire.sym} 110 -90 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_wire.sym} 110 90 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_wire.sym} 20 240 0 0 {name=l8 sig_type=std_logic lab=xb}
