v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist coil_ct lh=@lh k=@k"
template="name=L1
lh=100p
k=0.6
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 -10 0 10 {}
L 4 0 30 0 40 {}
L 4 -20 0 0 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout sim_pinnumber=1}
B 5 -22.5 -2.5 -17.5 2.5 {name=ct dir=inout sim_pinnumber=2}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=inout sim_pinnumber=3}
A 4 0 -25 5 270 180 {}
A 4 0 -15 5 270 180 {}
A 4 0 15 5 270 180 {}
A 4 0 25 5 270 180 {}
T {a} -5 -37.5 0 1 0.15 0.15 {layer=7}
T {ct} -10 -12.5 0 1 0.15 0.15 {layer=7}
T {b} -5 28.75 0 1 0.15 0.15 {layer=7}
T {@name} 15 -38.75 0 0 0.2 0.2 {}
T {coil_ct} 15 -26.25 0 0 0.2 0.2 {}
T {lh=@lh} 15 -3.75 0 0 0.2 0.2 {layer=13}
T {k=@k} 15 8.75 0 0 0.2 0.2 {layer=13}
