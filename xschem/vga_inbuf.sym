v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
L 7 -120 -40 -100 -40 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
L 7 -120 -20 -100 -20 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ep dir=inout}
L 7 120 -40 100 -40 {}
T {ep} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=en dir=inout}
L 7 120 -20 100 -20 {}
T {en} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcc dir=inout}
L 7 120 0 100 0 {}
T {vcc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=gnd dir=inout}
L 7 120 20 100 20 {}
T {gnd} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pdb dir=in}
L 7 -120 0 -100 0 {}
T {pdb} -95 -6 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.25 0.25 {}
