v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist remneut"
template="name=amp
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rfinp dir=in sim_pinnumber=1}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rfinn dir=in sim_pinnumber=2}
B 5 137.5 -62.5 142.5 -57.5 {name=rfoutp dir=out sim_pinnumber=3}
B 5 137.5 -22.5 142.5 -17.5 {name=rfoutn dir=out sim_pinnumber=4}
B 5 -142.5 57.5 -137.5 62.5 {name=iref dir=in sim_pinnumber=5}
B 5 -142.5 17.5 -137.5 22.5 {name=lowgain dir=in sim_pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=8}
T {rfinp} -115 -67.5 0 0 0.2 0.2 {}
T {rfinn} -115 -27.5 0 0 0.2 0.2 {}
T {iref} -115 52.5 0 0 0.2 0.2 {}
T {lowgain} -115 12.5 0 0 0.2 0.2 {}
T {rfoutp} 115 -67.5 0 1 0.2 0.2 {}
T {rfoutn} 115 -27.5 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {remneut} -35 10 0 0 0.3 0.3 {}
