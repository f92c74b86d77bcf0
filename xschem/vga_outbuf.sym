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
B 5 -122.5 -42.5 -117.5 -37.5 {name=lp dir=in}
L 7 -120 -40 -100 -40 {}
T {lp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ln dir=in}
L 7 -120 -20 -100 -20 {}
T {ln} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
L 7 120 -40 100 -40 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
L 7 120 -20 100 -20 {}
T {outn} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in}
L 7 -120 0 -100 0 {}
T {vbn} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=pdb dir=in}
L 7 -120 20 -100 20 {}
T {pdb} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcc dir=inout}
L 7 120 0 100 0 {}
T {vcc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=gnd dir=inout}
L 7 120 20 100 20 {}
T {gnd} 95 14 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.25 0.25 {}
