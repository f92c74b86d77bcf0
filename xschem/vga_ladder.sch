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
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=p0}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=p1}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=p2}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=p3}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=p4}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=p5}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=p6}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=p7}
C {iopin.sym} -560 -60 0 0 {name=p9 lab=p8}
C {iopin.sym} -560 -30 0 0 {name=p10 lab=p9}
C {iopin.sym} -560 0 0 0 {name=p11 lab=p10}
C {iopin.sym} -560 30 0 0 {name=p12 lab=p11}
C {iopin.sym} -560 60 0 0 {name=p13 lab=p12}
C {iopin.sym} -560 90 0 0 {name=p14 lab=p13}
C {iopin.sym} -560 120 0 0 {name=p15 lab=p14}
C {iopin.sym} -560 150 0 0 {name=p16 lab=p15}
C {iopin.sym} -560 180 0 0 {name=p17 lab=n0}
C {iopin.sym} -560 210 0 0 {name=p18 lab=n1}
C {iopin.sym} -560 240 0 0 {name=p19 lab=n2}
C {iopin.sym} -560 270 0 0 {name=p20 lab=n3}
C {iopin.sym} -560 300 0 0 {name=p21 lab=n4}
C {iopin.sym} -560 330 0 0 {name=p22 lab=n5}
C {iopin.sym} -560 360 0 0 {name=p23 lab=n6}
C {iopin.sym} -560 390 0 0 {name=p24 lab=n7}
C {iopin.sym} -560 420 0 0 {name=p25 lab=n8}
C {iopin.sym} -560 450 0 0 {name=p26 lab=n9}
C {iopin.sym} -560 480 0 0 {name=p27 lab=n10}
C {iopin.sym} -560 510 0 0 {name=p28 lab=n11}
C {iopin.sym} -560 540 0 0 {name=p29 lab=n12}
C {iopin.sym} -560 570 0 0 {name=p30 lab=n13}
C {iopin.sym} -560 600 0 0 {name=p31 lab=n14}
C {iopin.sym} -560 630 0 0 {name=p32 lab=n15}
C {iopin.sym} -560 660 0 0 {name=p33 lab=gnd}
T {------------------------
Ladder p
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=Rp0 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 1 {name=l1 lab=p0}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=p1}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 170 0 0 {name=Rp1 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 140 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=p2}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 340 0 0 {name=Rp2 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 310 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 140 370 0 1 {name=l6 lab=p3}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 510 0 0 {name=Rp3 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 480 0 1 {name=l7 lab=p3}
C {lab_pin.sym} 140 540 0 1 {name=l8 lab=p4}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 680 0 0 {name=Rp4 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 650 0 1 {name=l9 lab=p4}
C {lab_pin.sym} 140 710 0 1 {name=l10 lab=p5}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 850 0 0 {name=Rp5 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 820 0 1 {name=l11 lab=p5}
C {lab_pin.sym} 140 880 0 1 {name=l12 lab=p6}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 1020 0 0 {name=Rp6 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 990 0 1 {name=l13 lab=p6}
C {lab_pin.sym} 140 1050 0 1 {name=l14 lab=p7}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 1190 0 0 {name=Rp7 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1160 0 1 {name=l15 lab=p7}
C {lab_pin.sym} 140 1220 0 1 {name=l16 lab=p8}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 1360 0 0 {name=Rp8 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1330 0 1 {name=l17 lab=p8}
C {lab_pin.sym} 140 1390 0 1 {name=l18 lab=p9}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 1530 0 0 {name=Rp9 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1500 0 1 {name=l19 lab=p9}
C {lab_pin.sym} 140 1560 0 1 {name=l20 lab=p10}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 320 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Rp10 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l21 lab=p10}
C {lab_pin.sym} 780 30 0 1 {name=l22 lab=p11}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 170 0 0 {name=Rp11 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 140 0 1 {name=l23 lab=p11}
C {lab_pin.sym} 780 200 0 1 {name=l24 lab=p12}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 340 0 0 {name=Rp12 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 310 0 1 {name=l25 lab=p12}
C {lab_pin.sym} 780 370 0 1 {name=l26 lab=p13}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 510 0 0 {name=Rp13 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 480 0 1 {name=l27 lab=p13}
C {lab_pin.sym} 780 540 0 1 {name=l28 lab=p14}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 680 0 0 {name=Rp14 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 650 0 1 {name=l29 lab=p14}
C {lab_pin.sym} 780 710 0 1 {name=l30 lab=p15}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 960 670 0 0 0.2 0.2 {}
T {------------------------
Ladder n
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=Rn0 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=n0}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=n1}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 170 0 0 {name=Rn1 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 140 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 1420 200 0 1 {name=l34 lab=n2}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 340 0 0 {name=Rn2 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 310 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 1420 370 0 1 {name=l36 lab=n3}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 510 0 0 {name=Rn3 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 480 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 1420 540 0 1 {name=l38 lab=n4}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 680 0 0 {name=Rn4 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 650 0 1 {name=l39 lab=n4}
C {lab_pin.sym} 1420 710 0 1 {name=l40 lab=n5}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 850 0 0 {name=Rn5 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 820 0 1 {name=l41 lab=n5}
C {lab_pin.sym} 1420 880 0 1 {name=l42 lab=n6}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1020 0 0 {name=Rn6 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 990 0 1 {name=l43 lab=n6}
C {lab_pin.sym} 1420 1050 0 1 {name=l44 lab=n7}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1190 0 0 {name=Rn7 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1160 0 1 {name=l45 lab=n7}
C {lab_pin.sym} 1420 1220 0 1 {name=l46 lab=n8}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1360 0 0 {name=Rn8 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1330 0 1 {name=l47 lab=n8}
C {lab_pin.sym} 1420 1390 0 1 {name=l48 lab=n9}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1530 0 0 {name=Rn9 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1500 0 1 {name=l49 lab=n9}
C {lab_pin.sym} 1420 1560 0 1 {name=l50 lab=n10}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 1600 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 0 0 0 {name=Rn10 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 -30 0 1 {name=l51 lab=n10}
C {lab_pin.sym} 2060 30 0 1 {name=l52 lab=n11}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 170 0 0 {name=Rn11 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 140 0 1 {name=l53 lab=n11}
C {lab_pin.sym} 2060 200 0 1 {name=l54 lab=n12}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 2240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 340 0 0 {name=Rn12 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 310 0 1 {name=l55 lab=n12}
C {lab_pin.sym} 2060 370 0 1 {name=l56 lab=n13}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 2240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 510 0 0 {name=Rn13 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 480 0 1 {name=l57 lab=n13}
C {lab_pin.sym} 2060 540 0 1 {name=l58 lab=n14}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 2240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 680 0 0 {name=Rn14 w=10e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 650 0 1 {name=l59 lab=n14}
C {lab_pin.sym} 2060 710 0 1 {name=l60 lab=n15}
T {60 ohm: noise budget
w=10u l=2.04u: 0.5 % matching} 2240 670 0 0 0.2 0.2 {}
