v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist coil l=@l"
template="name=L1
l=100p
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout sim_pinnumber=2}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
T {a} -5 -27.5 0 1 0.15 0.15 {layer=7}
T {b} -5 18.75 0 1 0.15 0.15 {layer=7}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {coil} 15 -16.25 0 0 0.2 0.2 {}
T {l=@l} 15 -3.75 0 0 0.2 0.2 {layer=13}
