v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ca, Cb 31.6 x 31.6 um, 1.50 pF,
nearly a short at 24 GHz, so the
branch is a resistive load across
the port when the switch is on.} 360 -440 0 0 0.3 0.3 {}
T {Ra, Rb 5.5 x 0.5 um, 36 ohm. With
the switch they make about 53 ohm
a side, which with the base
branch sets the step near 13 dB
at a matched port.} 360 -270 0 0 0.3 0.3 {}
T {Msw 20 / 0.13 um, 5 fingers, about
33 ohm on at typical. Off, it leaves
about 17 fF a side at the port,
which is taken out of Cshp.} 360 -120 0 0 0.3 0.3 {}
T {Rhd1, Rhd2 and Rhs1, Rhs2 0.5 x
19 um, 19.7 kohm a side. They hold
the channel at vss, so the gate
gets the whole supply as overdrive.} 360 80 0 0 0.3 0.3 {}
T {Rg1 to Rg8 0.5 x 31.25 um, 128 kohm
in series. With
its own 24 fF and the gate's 20 to
33 fF it gives about the edge of
the base branch, and it keeps RF
off the logic.} -760 -240 0 0 0.3 0.3 {}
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
N -400 0 -340 0 {lab=lowgain}
N -340 -60 -300 -60 {lab=#net1}
N -300 0 -260 0 {lab=#net2}
N -260 -60 -220 -60 {lab=#net3}
N -220 0 -180 0 {lab=#net4}
N -180 -60 -140 -60 {lab=#net5}
N -140 0 -100 0 {lab=#net6}
N -100 -60 -60 -60 {lab=#net7}
N -60 0 -40 0 {lab=gate}
N -40 0 -20 0 {lab=gate}
N 200 -30 260 -30 {lab=hd}
N 200 150 260 150 {lab=hs}
N -300 400 -200 400 {lab=vss}
C {iopin.sym} 20 -400 0 0 {name=p1 lab=a}
C {iopin.sym} 20 400 0 0 {name=p2 lab=b}
C {ipin.sym} -400 0 0 0 {name=p3 lab=lowgain}
C {iopin.sym} -300 400 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 -300 0 0 {name=Ca
model=cap_cmim
w=31.6e-6
l=31.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 300 2 0 {name=Cb
model=cap_cmim
w=31.6e-6
l=31.6e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -180 0 0 {name=Ra
w=5.5e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 20 180 2 0 {name=Rb
w=5.5e-6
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
C {sg13g2_pr/rppd.sym} 260 -60 2 0 {name=Rhd2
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
C {sg13g2_pr/rppd.sym} 260 120 2 0 {name=Rhs2
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -340 -30 2 0 {name=Rg1
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -300 -30 0 0 {name=Rg2
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -260 -30 2 0 {name=Rg3
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -220 -30 0 0 {name=Rg4
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -180 -30 2 0 {name=Rg5
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -140 -30 0 0 {name=Rg6
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -100 -30 2 0 {name=Rg7
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -60 -30 0 0 {name=Rg8
w=0.5e-6
l=31.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw
l=0.13u
w=20u
ng=5
m=1
as=4.4p
ad=4.4p
ps=26.2u
pd=26.2u
rfmode=0
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=@rfmode"
}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -90 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_wire.sym} 20 -240 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_wire.sym} 110 -90 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_wire.sym} 110 90 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_wire.sym} 20 240 0 0 {name=l8 sig_type=std_logic lab=xb}
C {lab_wire.sym} 230 -30 0 0 {name=l9 sig_type=std_logic lab=hd}
C {lab_wire.sym} 230 150 0 0 {name=l10 sig_type=std_logic lab=hs}
