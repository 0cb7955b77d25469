v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -60 -140 -60 {lab=antp}
N -300 -20 -140 -20 {lab=antn}
N -300 60 -140 60 {lab=ibias}
N -300 20 -140 20 {lab=gainsel}
N 140 -60 300 -60 {lab=mixp}
N 140 -20 300 -20 {lab=mixn}
N 0 -200 0 -120 {lab=avdd}
N 0 120 0 200 {lab=agnd}
C {cells/remneut.sym} 0 0 0 0 {name=amp}
C {cells/remneut.sym} 800 0 2 1 {name=spare}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=antp}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=antn}
C {ipin.sym} -300 60 0 0 {name=p3 lab=ibias}
C {opin.sym} 300 -60 0 0 {name=p4 lab=mixp}
C {opin.sym} 300 -20 0 0 {name=p5 lab=mixn}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=avdd}
C {iopin.sym} 0 200 0 0 {name=p7 lab=agnd}
C {ipin.sym} 660 60 0 0 {name=p8 lab=sinp}
C {ipin.sym} 660 20 0 0 {name=p9 lab=sinn}
C {ipin.sym} 660 -60 0 0 {name=p10 lab=siref}
C {opin.sym} 940 60 0 0 {name=p11 lab=soutp}
C {opin.sym} 940 20 0 0 {name=p12 lab=soutn}
C {iopin.sym} 800 120 0 0 {name=p13 lab=svdd}
C {iopin.sym} 800 -120 0 0 {name=p14 lab=svss}
C {ipin.sym} -300 20 0 0 {name=p15 lab=gainsel}
C {ipin.sym} 660 -20 0 0 {name=p16 lab=sgain}
