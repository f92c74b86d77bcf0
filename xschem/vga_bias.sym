v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=pd dir=in}
L 7 -120 -70 -100 -70 {}
T {pd} -95 -76 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vbt dir=out}
L 7 120 -70 100 -70 {}
T {vbt} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vbn dir=out}
L 7 120 -50 100 -50 {}
T {vbn} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbf dir=out}
L 7 -120 -50 -100 -50 {}
T {vbf} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
L 7 120 -30 100 -30 {}
T {vbp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vcb dir=out}
L 7 120 -10 100 -10 {}
T {vcb} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vcm dir=out}
L 7 120 10 100 10 {}
T {vcm} 95 4 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=pdb dir=out}
L 7 120 70 100 70 {}
T {pdb} 95 64 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vcc dir=inout}
L 7 120 30 100 30 {}
T {vcc} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=gnd dir=inout}
L 7 120 50 100 50 {}
T {gnd} 95 44 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.25 0.25 {}
