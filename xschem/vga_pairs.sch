v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {=========================================================
vga_pairs.sch  Sixteen offset npn pairs with PTAT tails
=========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=p0}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=p1}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=p2}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=p3}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=p4}
C {ipin.sym} -560 -150 0 0 {name=p6 lab=p5}
C {ipin.sym} -560 -120 0 0 {name=p7 lab=p6}
C {ipin.sym} -560 -90 0 0 {name=p8 lab=p7}
C {ipin.sym} -560 -60 0 0 {name=p9 lab=p8}
C {ipin.sym} -560 -30 0 0 {name=p10 lab=p9}
C {ipin.sym} -560 0 0 0 {name=p11 lab=p10}
C {ipin.sym} -560 30 0 0 {name=p12 lab=p11}
C {ipin.sym} -560 60 0 0 {name=p13 lab=p12}
C {ipin.sym} -560 90 0 0 {name=p14 lab=p13}
C {ipin.sym} -560 120 0 0 {name=p15 lab=p14}
C {ipin.sym} -560 150 0 0 {name=p16 lab=p15}
C {ipin.sym} -560 180 0 0 {name=p17 lab=n0}
C {ipin.sym} -560 210 0 0 {name=p18 lab=n1}
C {ipin.sym} -560 240 0 0 {name=p19 lab=n2}
C {ipin.sym} -560 270 0 0 {name=p20 lab=n3}
C {ipin.sym} -560 300 0 0 {name=p21 lab=n4}
C {ipin.sym} -560 330 0 0 {name=p22 lab=n5}
C {ipin.sym} -560 360 0 0 {name=p23 lab=n6}
C {ipin.sym} -560 390 0 0 {name=p24 lab=n7}
C {ipin.sym} -560 420 0 0 {name=p25 lab=n8}
C {ipin.sym} -560 450 0 0 {name=p26 lab=n9}
C {ipin.sym} -560 480 0 0 {name=p27 lab=n10}
C {ipin.sym} -560 510 0 0 {name=p28 lab=n11}
C {ipin.sym} -560 540 0 0 {name=p29 lab=n12}
C {ipin.sym} -560 570 0 0 {name=p30 lab=n13}
C {ipin.sym} -560 600 0 0 {name=p31 lab=n14}
C {ipin.sym} -560 630 0 0 {name=p32 lab=n15}
C {iopin.sym} -560 660 0 0 {name=p33 lab=ca}
C {iopin.sym} -560 690 0 0 {name=p34 lab=cb}
C {ipin.sym} -560 720 0 0 {name=p35 lab=vbt}
C {iopin.sym} -560 750 0 0 {name=p36 lab=gnd}
C {ipin.sym} -560 780 0 0 {name=p37 lab=pdb}
C {iopin.sym} -560 810 0 0 {name=p38 lab=vcc}
T {------------------------
Pair 0
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QA0[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=ca}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=p0}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=e0}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=gnd}
T {16 inst: mismatch} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 170 0 0 {name=QB0[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=cb}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=n15}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=e0}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {16 inst: mismatch} 320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 340 0 0 {name=MT0 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 160 310 0 1 {name=l9 lab=e0}
C {lab_pin.sym} 120 340 0 0 {name=l10 lab=vbt}
C {lab_pin.sym} 160 370 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 160 340 0 1 {name=l12 lab=gnd}
T {8 units: 200 uA} 320 330 0 0 0.2 0.2 {}
T {------------------------
Pair 1
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QA1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ca}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=e1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=gnd}
T {16 inst: mismatch} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 170 0 0 {name=QB1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 140 0 1 {name=l17 lab=cb}
C {lab_pin.sym} 760 170 0 0 {name=l18 lab=n14}
C {lab_pin.sym} 800 200 0 1 {name=l19 lab=e1}
C {lab_pin.sym} 800 170 0 1 {name=l20 lab=gnd}
T {16 inst: mismatch} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 340 0 0 {name=MT1 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 800 310 0 1 {name=l21 lab=e1}
C {lab_pin.sym} 760 340 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 800 370 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 800 340 0 1 {name=l24 lab=gnd}
T {8 units: 200 uA} 960 330 0 0 0.2 0.2 {}
T {------------------------
Pair 2
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1420 0 0 0 {name=QA2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l25 lab=ca}
C {lab_pin.sym} 1400 0 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1440 30 0 1 {name=l27 lab=e2}
C {lab_pin.sym} 1440 0 0 1 {name=l28 lab=gnd}
T {16 inst: mismatch} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 170 0 0 {name=QB2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 140 0 1 {name=l29 lab=cb}
C {lab_pin.sym} 1400 170 0 0 {name=l30 lab=n13}
C {lab_pin.sym} 1440 200 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 1440 170 0 1 {name=l32 lab=gnd}
T {16 inst: mismatch} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 340 0 0 {name=MT2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 1440 310 0 1 {name=l33 lab=e2}
C {lab_pin.sym} 1400 340 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 1440 370 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1440 340 0 1 {name=l36 lab=gnd}
T {8 units: 200 uA} 1600 330 0 0 0.2 0.2 {}
T {------------------------
Pair 3
------------------------} 1920 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2060 0 0 0 {name=QA3[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l37 lab=ca}
C {lab_pin.sym} 2040 0 0 0 {name=l38 lab=p3}
C {lab_pin.sym} 2080 30 0 1 {name=l39 lab=e3}
C {lab_pin.sym} 2080 0 0 1 {name=l40 lab=gnd}
T {16 inst: mismatch} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2060 170 0 0 {name=QB3[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2080 140 0 1 {name=l41 lab=cb}
C {lab_pin.sym} 2040 170 0 0 {name=l42 lab=n12}
C {lab_pin.sym} 2080 200 0 1 {name=l43 lab=e3}
C {lab_pin.sym} 2080 170 0 1 {name=l44 lab=gnd}
T {16 inst: mismatch} 2240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 340 0 0 {name=MT3 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 2080 310 0 1 {name=l45 lab=e3}
C {lab_pin.sym} 2040 340 0 0 {name=l46 lab=vbt}
C {lab_pin.sym} 2080 370 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 2080 340 0 1 {name=l48 lab=gnd}
T {8 units: 200 uA} 2240 330 0 0 0.2 0.2 {}
T {------------------------
Pair 4
------------------------} 2560 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QA4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 lab=ca}
C {lab_pin.sym} 2680 0 0 0 {name=l50 lab=p4}
C {lab_pin.sym} 2720 30 0 1 {name=l51 lab=e4}
C {lab_pin.sym} 2720 0 0 1 {name=l52 lab=gnd}
T {16 inst: mismatch} 2880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 170 0 0 {name=QB4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 140 0 1 {name=l53 lab=cb}
C {lab_pin.sym} 2680 170 0 0 {name=l54 lab=n11}
C {lab_pin.sym} 2720 200 0 1 {name=l55 lab=e4}
C {lab_pin.sym} 2720 170 0 1 {name=l56 lab=gnd}
T {16 inst: mismatch} 2880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 340 0 0 {name=MT4 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 2720 310 0 1 {name=l57 lab=e4}
C {lab_pin.sym} 2680 340 0 0 {name=l58 lab=vbt}
C {lab_pin.sym} 2720 370 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 2720 340 0 1 {name=l60 lab=gnd}
T {8 units: 200 uA} 2880 330 0 0 0.2 0.2 {}
T {------------------------
Pair 5
------------------------} 3200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3340 0 0 0 {name=QA5[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 -30 0 1 {name=l61 lab=ca}
C {lab_pin.sym} 3320 0 0 0 {name=l62 lab=p5}
C {lab_pin.sym} 3360 30 0 1 {name=l63 lab=e5}
C {lab_pin.sym} 3360 0 0 1 {name=l64 lab=gnd}
T {16 inst: mismatch} 3520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3340 170 0 0 {name=QB5[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 140 0 1 {name=l65 lab=cb}
C {lab_pin.sym} 3320 170 0 0 {name=l66 lab=n10}
C {lab_pin.sym} 3360 200 0 1 {name=l67 lab=e5}
C {lab_pin.sym} 3360 170 0 1 {name=l68 lab=gnd}
T {16 inst: mismatch} 3520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 340 0 0 {name=MT5 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 3360 310 0 1 {name=l69 lab=e5}
C {lab_pin.sym} 3320 340 0 0 {name=l70 lab=vbt}
C {lab_pin.sym} 3360 370 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 3360 340 0 1 {name=l72 lab=gnd}
T {8 units: 200 uA} 3520 330 0 0 0.2 0.2 {}
T {------------------------
Pair 6
------------------------} 3840 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3980 0 0 0 {name=QA6[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l73 lab=ca}
C {lab_pin.sym} 3960 0 0 0 {name=l74 lab=p6}
C {lab_pin.sym} 4000 30 0 1 {name=l75 lab=e6}
C {lab_pin.sym} 4000 0 0 1 {name=l76 lab=gnd}
T {16 inst: mismatch} 4160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3980 170 0 0 {name=QB6[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4000 140 0 1 {name=l77 lab=cb}
C {lab_pin.sym} 3960 170 0 0 {name=l78 lab=n9}
C {lab_pin.sym} 4000 200 0 1 {name=l79 lab=e6}
C {lab_pin.sym} 4000 170 0 1 {name=l80 lab=gnd}
T {16 inst: mismatch} 4160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 340 0 0 {name=MT6 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 4000 310 0 1 {name=l81 lab=e6}
C {lab_pin.sym} 3960 340 0 0 {name=l82 lab=vbt}
C {lab_pin.sym} 4000 370 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 4000 340 0 1 {name=l84 lab=gnd}
T {8 units: 200 uA} 4160 330 0 0 0.2 0.2 {}
T {------------------------
Pair 7
------------------------} 4480 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 4620 0 0 0 {name=QA7[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4640 -30 0 1 {name=l85 lab=ca}
C {lab_pin.sym} 4600 0 0 0 {name=l86 lab=p7}
C {lab_pin.sym} 4640 30 0 1 {name=l87 lab=e7}
C {lab_pin.sym} 4640 0 0 1 {name=l88 lab=gnd}
T {16 inst: mismatch} 4800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4620 170 0 0 {name=QB7[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4640 140 0 1 {name=l89 lab=cb}
C {lab_pin.sym} 4600 170 0 0 {name=l90 lab=n8}
C {lab_pin.sym} 4640 200 0 1 {name=l91 lab=e7}
C {lab_pin.sym} 4640 170 0 1 {name=l92 lab=gnd}
T {16 inst: mismatch} 4800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 340 0 0 {name=MT7 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 4640 310 0 1 {name=l93 lab=e7}
C {lab_pin.sym} 4600 340 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 4640 370 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 4640 340 0 1 {name=l96 lab=gnd}
T {8 units: 200 uA} 4800 330 0 0 0.2 0.2 {}
T {------------------------
Pair 8
------------------------} 0 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 2100 0 0 {name=QA8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 2070 0 1 {name=l97 lab=ca}
C {lab_pin.sym} 120 2100 0 0 {name=l98 lab=p8}
C {lab_pin.sym} 160 2130 0 1 {name=l99 lab=e8}
C {lab_pin.sym} 160 2100 0 1 {name=l100 lab=gnd}
T {16 inst: mismatch} 320 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 2270 0 0 {name=QB8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 2240 0 1 {name=l101 lab=cb}
C {lab_pin.sym} 120 2270 0 0 {name=l102 lab=n7}
C {lab_pin.sym} 160 2300 0 1 {name=l103 lab=e8}
C {lab_pin.sym} 160 2270 0 1 {name=l104 lab=gnd}
T {16 inst: mismatch} 320 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2440 0 0 {name=MT8 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 160 2410 0 1 {name=l105 lab=e8}
C {lab_pin.sym} 120 2440 0 0 {name=l106 lab=vbt}
C {lab_pin.sym} 160 2470 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 160 2440 0 1 {name=l108 lab=gnd}
T {8 units: 200 uA} 320 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 9
------------------------} 640 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 780 2100 0 0 {name=QA9[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 2070 0 1 {name=l109 lab=ca}
C {lab_pin.sym} 760 2100 0 0 {name=l110 lab=p9}
C {lab_pin.sym} 800 2130 0 1 {name=l111 lab=e9}
C {lab_pin.sym} 800 2100 0 1 {name=l112 lab=gnd}
T {16 inst: mismatch} 960 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 2270 0 0 {name=QB9[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 2240 0 1 {name=l113 lab=cb}
C {lab_pin.sym} 760 2270 0 0 {name=l114 lab=n6}
C {lab_pin.sym} 800 2300 0 1 {name=l115 lab=e9}
C {lab_pin.sym} 800 2270 0 1 {name=l116 lab=gnd}
T {16 inst: mismatch} 960 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2440 0 0 {name=MT9 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 800 2410 0 1 {name=l117 lab=e9}
C {lab_pin.sym} 760 2440 0 0 {name=l118 lab=vbt}
C {lab_pin.sym} 800 2470 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 800 2440 0 1 {name=l120 lab=gnd}
T {8 units: 200 uA} 960 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 10
------------------------} 1280 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1420 2100 0 0 {name=QA10[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 2070 0 1 {name=l121 lab=ca}
C {lab_pin.sym} 1400 2100 0 0 {name=l122 lab=p10}
C {lab_pin.sym} 1440 2130 0 1 {name=l123 lab=e10}
C {lab_pin.sym} 1440 2100 0 1 {name=l124 lab=gnd}
T {16 inst: mismatch} 1600 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 2270 0 0 {name=QB10[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 2240 0 1 {name=l125 lab=cb}
C {lab_pin.sym} 1400 2270 0 0 {name=l126 lab=n5}
C {lab_pin.sym} 1440 2300 0 1 {name=l127 lab=e10}
C {lab_pin.sym} 1440 2270 0 1 {name=l128 lab=gnd}
T {16 inst: mismatch} 1600 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 2440 0 0 {name=MT10 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 1440 2410 0 1 {name=l129 lab=e10}
C {lab_pin.sym} 1400 2440 0 0 {name=l130 lab=vbt}
C {lab_pin.sym} 1440 2470 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 1440 2440 0 1 {name=l132 lab=gnd}
T {8 units: 200 uA} 1600 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 11
------------------------} 1920 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2060 2100 0 0 {name=QA11[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2080 2070 0 1 {name=l133 lab=ca}
C {lab_pin.sym} 2040 2100 0 0 {name=l134 lab=p11}
C {lab_pin.sym} 2080 2130 0 1 {name=l135 lab=e11}
C {lab_pin.sym} 2080 2100 0 1 {name=l136 lab=gnd}
T {16 inst: mismatch} 2240 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2060 2270 0 0 {name=QB11[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2080 2240 0 1 {name=l137 lab=cb}
C {lab_pin.sym} 2040 2270 0 0 {name=l138 lab=n4}
C {lab_pin.sym} 2080 2300 0 1 {name=l139 lab=e11}
C {lab_pin.sym} 2080 2270 0 1 {name=l140 lab=gnd}
T {16 inst: mismatch} 2240 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 2440 0 0 {name=MT11 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 2080 2410 0 1 {name=l141 lab=e11}
C {lab_pin.sym} 2040 2440 0 0 {name=l142 lab=vbt}
C {lab_pin.sym} 2080 2470 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 2080 2440 0 1 {name=l144 lab=gnd}
T {8 units: 200 uA} 2240 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 12
------------------------} 2560 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2700 2100 0 0 {name=QA12[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 2070 0 1 {name=l145 lab=ca}
C {lab_pin.sym} 2680 2100 0 0 {name=l146 lab=p12}
C {lab_pin.sym} 2720 2130 0 1 {name=l147 lab=e12}
C {lab_pin.sym} 2720 2100 0 1 {name=l148 lab=gnd}
T {16 inst: mismatch} 2880 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 2270 0 0 {name=QB12[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 2240 0 1 {name=l149 lab=cb}
C {lab_pin.sym} 2680 2270 0 0 {name=l150 lab=n3}
C {lab_pin.sym} 2720 2300 0 1 {name=l151 lab=e12}
C {lab_pin.sym} 2720 2270 0 1 {name=l152 lab=gnd}
T {16 inst: mismatch} 2880 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2440 0 0 {name=MT12 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 2720 2410 0 1 {name=l153 lab=e12}
C {lab_pin.sym} 2680 2440 0 0 {name=l154 lab=vbt}
C {lab_pin.sym} 2720 2470 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 2720 2440 0 1 {name=l156 lab=gnd}
T {8 units: 200 uA} 2880 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 13
------------------------} 3200 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3340 2100 0 0 {name=QA13[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 2070 0 1 {name=l157 lab=ca}
C {lab_pin.sym} 3320 2100 0 0 {name=l158 lab=p13}
C {lab_pin.sym} 3360 2130 0 1 {name=l159 lab=e13}
C {lab_pin.sym} 3360 2100 0 1 {name=l160 lab=gnd}
T {16 inst: mismatch} 3520 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3340 2270 0 0 {name=QB13[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 2240 0 1 {name=l161 lab=cb}
C {lab_pin.sym} 3320 2270 0 0 {name=l162 lab=n2}
C {lab_pin.sym} 3360 2300 0 1 {name=l163 lab=e13}
C {lab_pin.sym} 3360 2270 0 1 {name=l164 lab=gnd}
T {16 inst: mismatch} 3520 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 2440 0 0 {name=MT13 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 3360 2410 0 1 {name=l165 lab=e13}
C {lab_pin.sym} 3320 2440 0 0 {name=l166 lab=vbt}
C {lab_pin.sym} 3360 2470 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 3360 2440 0 1 {name=l168 lab=gnd}
T {8 units: 200 uA} 3520 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 14
------------------------} 3840 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3980 2100 0 0 {name=QA14[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4000 2070 0 1 {name=l169 lab=ca}
C {lab_pin.sym} 3960 2100 0 0 {name=l170 lab=p14}
C {lab_pin.sym} 4000 2130 0 1 {name=l171 lab=e14}
C {lab_pin.sym} 4000 2100 0 1 {name=l172 lab=gnd}
T {16 inst: mismatch} 4160 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3980 2270 0 0 {name=QB14[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4000 2240 0 1 {name=l173 lab=cb}
C {lab_pin.sym} 3960 2270 0 0 {name=l174 lab=n1}
C {lab_pin.sym} 4000 2300 0 1 {name=l175 lab=e14}
C {lab_pin.sym} 4000 2270 0 1 {name=l176 lab=gnd}
T {16 inst: mismatch} 4160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 2440 0 0 {name=MT14 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 4000 2410 0 1 {name=l177 lab=e14}
C {lab_pin.sym} 3960 2440 0 0 {name=l178 lab=vbt}
C {lab_pin.sym} 4000 2470 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 4000 2440 0 1 {name=l180 lab=gnd}
T {8 units: 200 uA} 4160 2430 0 0 0.2 0.2 {}
T {------------------------
Pair 15
------------------------} 4480 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 4620 2100 0 0 {name=QA15[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4640 2070 0 1 {name=l181 lab=ca}
C {lab_pin.sym} 4600 2100 0 0 {name=l182 lab=p15}
C {lab_pin.sym} 4640 2130 0 1 {name=l183 lab=e15}
C {lab_pin.sym} 4640 2100 0 1 {name=l184 lab=gnd}
T {16 inst: mismatch} 4800 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4620 2270 0 0 {name=QB15[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4640 2240 0 1 {name=l185 lab=cb}
C {lab_pin.sym} 4600 2270 0 0 {name=l186 lab=n0}
C {lab_pin.sym} 4640 2300 0 1 {name=l187 lab=e15}
C {lab_pin.sym} 4640 2270 0 1 {name=l188 lab=gnd}
T {16 inst: mismatch} 4800 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 2440 0 0 {name=MT15 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 4640 2410 0 1 {name=l189 lab=e15}
C {lab_pin.sym} 4600 2440 0 0 {name=l190 lab=vbt}
C {lab_pin.sym} 4640 2470 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 4640 2440 0 1 {name=l192 lab=gnd}
T {8 units: 200 uA} 4800 2430 0 0 0.2 0.2 {}
T {------------------------
Power-down ties
------------------------} 0 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 2950 0 0 {name=MSE[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 2920 0 1 {name=l193 lab=p15,p14,p13,p12,p11,p10,p9,p8,p7,p6,p5,p4,p3,p2,p1,p0}
C {lab_pin.sym} 120 2950 0 0 {name=l194 lab=pdb}
C {lab_pin.sym} 160 2980 0 1 {name=l195 lab=e15,e14,e13,e12,e11,e10,e9,e8,e7,e6,e5,e4,e3,e2,e1,e0}
C {lab_pin.sym} 160 2950 0 1 {name=l196 lab=vcc}
T {emitter to its base in power-down} 320 2940 0 0 0.2 0.2 {}
T {Each device is 16 separate instances because the
kit draws area mismatch per instance.
Wire loads of the array are left to the
extracted layout.} 4480 2590 0 0 0.2 0.2 {}
