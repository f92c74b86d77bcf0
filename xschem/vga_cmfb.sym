v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=outp dir=in}
L 7 -120 -50 -100 -50 {}
T {outp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=outn dir=in}
L 7 -120 -30 -100 -30 {}
T {outn} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vcm dir=in}
L 7 -120 -10 -100 -10 {}
T {vcm} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbn dir=in}
L 7 -120 10 -100 10 {}
T {vbn} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
L 7 -120 30 -100 30 {}
T {pd} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vcmfb dir=out}
L 7 120 -50 100 -50 {}
T {vcmfb} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vcc dir=inout}
L 7 120 -30 100 -30 {}
T {vcc} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=gnd dir=inout}
L 7 120 -10 100 -10 {}
T {gnd} 95 -16 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.25 0.25 {}
