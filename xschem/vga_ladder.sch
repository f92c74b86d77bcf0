v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
vga_ladder.sch  Two 15-segment rppd tap ladders
==========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ladder p
------------------------} -500 -450 0 0 0.3 0.3 {}
T {------------------------
Ladder n
------------------------} 500 -450 0 0 0.3 0.3 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 -262 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 -162 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 -62 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 38 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 138 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 238 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 338 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 438 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 538 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 638 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 738 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 838 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 938 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 1038 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} -130 1138 0 0 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 -262 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 -162 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 -62 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 38 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 138 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 238 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 338 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 438 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 538 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 638 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 738 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 838 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 938 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 1038 0 1 0.2 0.2 {}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 390 1138 0 1 0.2 0.2 {}
T {gnd carries the rppd bodies (body=gnd)} -340 1340 0 0 0.2 0.2 {}
N -380 -300 -300 -300 {}
N -380 -200 -300 -200 {}
N -380 -100 -300 -100 {}
N -380 0 -300 0 {}
N -380 100 -300 100 {}
N -380 200 -300 200 {}
N -380 300 -300 300 {}
N -380 400 -300 400 {}
N -380 500 -300 500 {}
N -380 600 -300 600 {}
N -380 700 -300 700 {}
N -380 800 -300 800 {}
N -380 900 -300 900 {}
N -380 1000 -300 1000 {}
N -380 1100 -300 1100 {}
N -380 1200 -300 1200 {}
N -300 -300 -300 -280 {}
N -300 -220 -300 -200 {}
N -300 -200 -300 -180 {}
N -300 -120 -300 -100 {}
N -300 -100 -300 -80 {}
N -300 -20 -300 0 {}
N -300 0 -300 20 {}
N -300 80 -300 100 {}
N -300 100 -300 120 {}
N -300 180 -300 200 {}
N -300 200 -300 220 {}
N -300 280 -300 300 {}
N -300 300 -300 320 {}
N -300 380 -300 400 {}
N -300 400 -300 420 {}
N -300 480 -300 500 {}
N -300 500 -300 520 {}
N -300 580 -300 600 {}
N -300 600 -300 620 {}
N -300 680 -300 700 {}
N -300 700 -300 720 {}
N -300 780 -300 800 {}
N -300 800 -300 820 {}
N -300 880 -300 900 {}
N -300 900 -300 920 {}
N -300 980 -300 1000 {}
N -300 1000 -300 1020 {}
N -300 1080 -300 1100 {}
N -300 1100 -300 1120 {}
N -300 1180 -300 1200 {}
N 560 -300 560 -280 {}
N 560 -300 640 -300 {}
N 560 -220 560 -200 {}
N 560 -200 560 -180 {}
N 560 -200 640 -200 {}
N 560 -120 560 -100 {}
N 560 -100 560 -80 {}
N 560 -100 640 -100 {}
N 560 -20 560 0 {}
N 560 0 560 20 {}
N 560 0 640 0 {}
N 560 80 560 100 {}
N 560 100 560 120 {}
N 560 100 640 100 {}
N 560 180 560 200 {}
N 560 200 560 220 {}
N 560 200 640 200 {}
N 560 280 560 300 {}
N 560 300 560 320 {}
N 560 300 640 300 {}
N 560 380 560 400 {}
N 560 400 560 420 {}
N 560 400 640 400 {}
N 560 480 560 500 {}
N 560 500 560 520 {}
N 560 500 640 500 {}
N 560 580 560 600 {}
N 560 600 560 620 {}
N 560 600 640 600 {}
N 560 680 560 700 {}
N 560 700 560 720 {}
N 560 700 640 700 {}
N 560 780 560 800 {}
N 560 800 560 820 {}
N 560 800 640 800 {}
N 560 880 560 900 {}
N 560 900 560 920 {}
N 560 900 640 900 {}
N 560 980 560 1000 {}
N 560 1000 560 1020 {}
N 560 1000 640 1000 {}
N 560 1080 560 1100 {}
N 560 1100 560 1120 {}
N 560 1100 640 1100 {}
N 560 1180 560 1200 {}
N 560 1200 640 1200 {}
C {iopin.sym} -380 -300 0 1 {name=p1 lab=p0}
C {iopin.sym} -380 -200 0 1 {name=p2 lab=p1}
C {iopin.sym} -380 -100 0 1 {name=p3 lab=p2}
C {iopin.sym} -380 0 0 1 {name=p4 lab=p3}
C {iopin.sym} -380 100 0 1 {name=p5 lab=p4}
C {iopin.sym} -380 200 0 1 {name=p6 lab=p5}
C {iopin.sym} -380 300 0 1 {name=p7 lab=p6}
C {iopin.sym} -380 400 0 1 {name=p8 lab=p7}
C {iopin.sym} -380 500 0 1 {name=p9 lab=p8}
C {iopin.sym} -380 600 0 1 {name=p10 lab=p9}
C {iopin.sym} -380 700 0 1 {name=p11 lab=p10}
C {iopin.sym} -380 800 0 1 {name=p12 lab=p11}
C {iopin.sym} -380 900 0 1 {name=p13 lab=p12}
C {iopin.sym} -380 1000 0 1 {name=p14 lab=p13}
C {iopin.sym} -380 1100 0 1 {name=p15 lab=p14}
C {iopin.sym} -380 1200 0 1 {name=p16 lab=p15}
C {iopin.sym} 640 -300 0 0 {name=p17 lab=n0}
C {iopin.sym} 640 -200 0 0 {name=p18 lab=n1}
C {iopin.sym} 640 -100 0 0 {name=p19 lab=n2}
C {iopin.sym} 640 0 0 0 {name=p20 lab=n3}
C {iopin.sym} 640 100 0 0 {name=p21 lab=n4}
C {iopin.sym} 640 200 0 0 {name=p22 lab=n5}
C {iopin.sym} 640 300 0 0 {name=p23 lab=n6}
C {iopin.sym} 640 400 0 0 {name=p24 lab=n7}
C {iopin.sym} 640 500 0 0 {name=p25 lab=n8}
C {iopin.sym} 640 600 0 0 {name=p26 lab=n9}
C {iopin.sym} 640 700 0 0 {name=p27 lab=n10}
C {iopin.sym} 640 800 0 0 {name=p28 lab=n11}
C {iopin.sym} 640 900 0 0 {name=p29 lab=n12}
C {iopin.sym} 640 1000 0 0 {name=p30 lab=n13}
C {iopin.sym} 640 1100 0 0 {name=p31 lab=n14}
C {iopin.sym} 640 1200 0 0 {name=p32 lab=n15}
C {iopin.sym} -380 1350 0 1 {name=p33 lab=gnd}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=Rp0 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -150 0 0 {name=Rp1 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -50 0 0 {name=Rp2 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=Rp3 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=Rp4 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 250 0 0 {name=Rp5 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 350 0 0 {name=Rp6 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 450 0 0 {name=Rp7 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 550 0 0 {name=Rp8 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 650 0 0 {name=Rp9 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 750 0 0 {name=Rp10 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 850 0 0 {name=Rp11 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 950 0 0 {name=Rp12 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 1050 0 0 {name=Rp13 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 1150 0 0 {name=Rp14 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -250 0 1 {name=Rn0 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -150 0 1 {name=Rn1 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -50 0 1 {name=Rn2 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 50 0 1 {name=Rn3 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 150 0 1 {name=Rn4 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 250 0 1 {name=Rn5 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 350 0 1 {name=Rn6 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 450 0 1 {name=Rn7 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 550 0 1 {name=Rn8 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 650 0 1 {name=Rn9 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 750 0 1 {name=Rn10 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 850 0 1 {name=Rn11 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 950 0 1 {name=Rn12 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 1050 0 1 {name=Rn13 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 1150 0 1 {name=Rn14 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
