v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -80 {}
B 5 117.5 -62.5 122.5 -57.5 {name=xp dir=inout}
L 7 120 -60 100 -60 {}
T {xp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=xn dir=inout}
L 7 120 -40 100 -40 {}
T {xn} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=lp dir=inout}
L 7 120 -20 100 -20 {}
T {lp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ln dir=inout}
L 7 120 0 100 0 {}
T {ln} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vcb dir=in}
L 7 -120 -60 -100 -60 {}
T {vcb} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbn dir=in}
L 7 -120 -40 -100 -40 {}
T {vbn} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbp dir=in}
L 7 -120 -20 -100 -20 {}
T {vbp} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcmfb dir=in}
L 7 -120 0 -100 0 {}
T {vcmfb} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcc dir=inout}
L 7 120 20 100 20 {}
T {vcc} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=gnd dir=inout}
L 7 120 40 100 40 {}
T {gnd} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inp dir=in}
L 7 -120 20 -100 20 {}
T {inp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
L 7 -120 40 -100 40 {}
T {inn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pdb dir=in}
L 7 -120 60 -100 60 {}
T {pdb} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in}
L 7 -120 80 -100 80 {}
T {pd} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.25 0.25 {}
