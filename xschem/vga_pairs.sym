v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -350 100 -350 {}
L 4 100 -350 100 350 {}
L 4 100 350 -100 350 {}
L 4 -100 350 -100 -350 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=p0 dir=in}
L 7 -120 -330 -100 -330 {}
T {p0} -95 -336 0 0 0.2 0.2 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=p1 dir=in}
L 7 -120 -310 -100 -310 {}
T {p1} -95 -316 0 0 0.2 0.2 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=p2 dir=in}
L 7 -120 -290 -100 -290 {}
T {p2} -95 -296 0 0 0.2 0.2 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=p3 dir=in}
L 7 -120 -270 -100 -270 {}
T {p3} -95 -276 0 0 0.2 0.2 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=p4 dir=in}
L 7 -120 -250 -100 -250 {}
T {p4} -95 -256 0 0 0.2 0.2 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=p5 dir=in}
L 7 -120 -230 -100 -230 {}
T {p5} -95 -236 0 0 0.2 0.2 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=p6 dir=in}
L 7 -120 -210 -100 -210 {}
T {p6} -95 -216 0 0 0.2 0.2 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=p7 dir=in}
L 7 -120 -190 -100 -190 {}
T {p7} -95 -196 0 0 0.2 0.2 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=p8 dir=in}
L 7 -120 -170 -100 -170 {}
T {p8} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=p9 dir=in}
L 7 -120 -150 -100 -150 {}
T {p9} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=p10 dir=in}
L 7 -120 -130 -100 -130 {}
T {p10} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=p11 dir=in}
L 7 -120 -110 -100 -110 {}
T {p11} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=p12 dir=in}
L 7 -120 -90 -100 -90 {}
T {p12} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=p13 dir=in}
L 7 -120 -70 -100 -70 {}
T {p13} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=p14 dir=in}
L 7 -120 -50 -100 -50 {}
T {p14} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=p15 dir=in}
L 7 -120 -30 -100 -30 {}
T {p15} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=n0 dir=in}
L 7 -120 -10 -100 -10 {}
T {n0} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=n1 dir=in}
L 7 -120 10 -100 10 {}
T {n1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=n2 dir=in}
L 7 -120 30 -100 30 {}
T {n2} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=n3 dir=in}
L 7 -120 50 -100 50 {}
T {n3} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=n4 dir=in}
L 7 -120 70 -100 70 {}
T {n4} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=n5 dir=in}
L 7 -120 90 -100 90 {}
T {n5} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=n6 dir=in}
L 7 -120 110 -100 110 {}
T {n6} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=n7 dir=in}
L 7 -120 130 -100 130 {}
T {n7} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=n8 dir=in}
L 7 -120 150 -100 150 {}
T {n8} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=n9 dir=in}
L 7 -120 170 -100 170 {}
T {n9} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=n10 dir=in}
L 7 -120 190 -100 190 {}
T {n10} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=n11 dir=in}
L 7 -120 210 -100 210 {}
T {n11} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=n12 dir=in}
L 7 -120 230 -100 230 {}
T {n12} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=n13 dir=in}
L 7 -120 250 -100 250 {}
T {n13} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=n14 dir=in}
L 7 -120 270 -100 270 {}
T {n14} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=n15 dir=in}
L 7 -120 290 -100 290 {}
T {n15} -95 284 0 0 0.2 0.2 {}
B 5 117.5 -332.5 122.5 -327.5 {name=ca dir=inout}
L 7 120 -330 100 -330 {}
T {ca} 95 -336 0 1 0.2 0.2 {}
B 5 117.5 -312.5 122.5 -307.5 {name=cb dir=inout}
L 7 120 -310 100 -310 {}
T {cb} 95 -316 0 1 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=vbt dir=in}
L 7 -120 310 -100 310 {}
T {vbt} -95 304 0 0 0.2 0.2 {}
B 5 117.5 -272.5 122.5 -267.5 {name=pdb dir=in}
L 7 120 -270 100 -270 {}
T {pdb} 95 -276 0 1 0.2 0.2 {}
B 5 117.5 -252.5 122.5 -247.5 {name=vcc dir=inout}
L 7 120 -250 100 -250 {}
T {vcc} 95 -256 0 1 0.2 0.2 {}
B 5 117.5 -292.5 122.5 -287.5 {name=gnd dir=inout}
L 7 120 -290 100 -290 {}
T {gnd} 95 -296 0 1 0.2 0.2 {}
B 5 117.5 -232.5 122.5 -227.5 {name=dmy dir=inout}
L 7 120 -230 100 -230 {}
T {dmy} 95 -236 0 1 0.2 0.2 {}
T {@symname} -60 -380 0 0 0.3 0.3 {}
T {@name} -60 355 0 0 0.25 0.25 {}
