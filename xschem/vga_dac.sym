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
B 5 -122.5 -72.5 -117.5 -67.5 {name=code0 dir=in}
L 7 -120 -70 -100 -70 {}
T {code0} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=code1 dir=in}
L 7 -120 -50 -100 -50 {}
T {code1} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=code2 dir=in}
L 7 -120 -30 -100 -30 {}
T {code2} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=code3 dir=in}
L 7 -120 -10 -100 -10 {}
T {code3} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=code4 dir=in}
L 7 -120 10 -100 10 {}
T {code4} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=code5 dir=in}
L 7 -120 30 -100 30 {}
T {code5} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=topp dir=inout}
L 7 120 -70 100 -70 {}
T {topp} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=topn dir=inout}
L 7 120 -50 100 -50 {}
T {topn} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=botp dir=inout}
L 7 120 -30 100 -30 {}
T {botp} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=botn dir=inout}
L 7 120 -10 100 -10 {}
T {botn} 95 -16 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vbn dir=in}
L 7 -120 50 -100 50 {}
T {vbn} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vbf dir=in}
L 7 -120 70 -100 70 {}
T {vbf} -95 64 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vcc dir=inout}
L 7 120 10 100 10 {}
T {vcc} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=gnd dir=inout}
L 7 120 30 100 30 {}
T {gnd} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.25 0.25 {}
