v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_bias.sch  PTAT bias, cascode base and power-down
========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=pd}
C {opin.sym} -560 -270 0 0 {name=p2 lab=vbt}
C {opin.sym} -560 -240 0 0 {name=p3 lab=vbn}
C {opin.sym} -560 -210 0 0 {name=p4 lab=vbp}
C {opin.sym} -560 -180 0 0 {name=p5 lab=vcb}
C {opin.sym} -560 -150 0 0 {name=p6 lab=vcm}
C {opin.sym} -560 -60 0 0 {name=p9 lab=pdb}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=vcc}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=gnd}
T {------------------------
Power-down control
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 0 0 {name=MIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=vcc}
T {min size: pd inverter} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 170 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {min size: pd inverter} 320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 340 0 0 {name=MAP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 310 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 120 340 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 160 370 0 1 {name=l11 lab=sleepb}
C {lab_pin.sym} 160 340 0 1 {name=l12 lab=vcc}
T {min size: NAND of pd and hold} 320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 510 0 0 {name=MBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 480 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 120 510 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 160 540 0 1 {name=l15 lab=sleepb}
C {lab_pin.sym} 160 510 0 1 {name=l16 lab=vcc}
T {min size: NAND of pd and hold} 320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 680 0 0 {name=MAN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 650 0 1 {name=l17 lab=sleepb}
C {lab_pin.sym} 120 680 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 160 710 0 1 {name=l19 lab=sleepstack}
C {lab_pin.sym} 160 680 0 1 {name=l20 lab=gnd}
T {min size: NAND of pd and hold} 320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 850 0 0 {name=MBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 820 0 1 {name=l21 lab=sleepstack}
C {lab_pin.sym} 120 850 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 160 880 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 160 850 0 1 {name=l24 lab=gnd}
T {min size: NAND of pd and hold} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1020 0 0 {name=S8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 990 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 120 1020 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 160 1050 0 1 {name=l27 lab=hold}
C {lab_pin.sym} 160 1020 0 1 {name=l28 lab=vcc}
T {sets hold in power-down} 320 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1360 0 0 {name=MHS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 1330 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 120 1360 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 160 1390 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 160 1360 0 1 {name=l36 lab=gnd}
T {6 uA sink: releases hold} 320 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1530 0 0 {name=MIHP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 160 1500 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 120 1530 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 160 1560 0 1 {name=l39 lab=holdb}
C {lab_pin.sym} 160 1530 0 1 {name=l40 lab=vcc}
T {min size: hold inverter} 320 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MIHN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l41 lab=holdb}
C {lab_pin.sym} 760 0 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 800 30 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 800 0 0 1 {name=l44 lab=gnd}
T {min size: hold inverter} 960 -10 0 0 0.2 0.2 {}
T {------------------------
Cross-quad core
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1420 0 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l45 lab=left}
C {lab_pin.sym} 1400 0 0 0 {name=l46 lab=right}
C {lab_pin.sym} 1440 30 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1440 0 0 1 {name=l48 lab=gnd}
T {8 inst: area mismatch averaging} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 170 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1440 140 0 1 {name=l49 lab=right}
C {lab_pin.sym} 1400 170 0 0 {name=l50 lab=left}
C {lab_pin.sym} 1440 200 0 1 {name=l51 lab=degen}
C {lab_pin.sym} 1440 170 0 1 {name=l52 lab=gnd}
T {16 inst Nx=8: density 1/16} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 340 0 0 {name=Q3[15:0] model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1440 310 0 1 {name=l53 lab=quadbase}
C {lab_pin.sym} 1400 340 0 0 {name=l54 lab=quadbase}
C {lab_pin.sym} 1440 370 0 1 {name=l55 lab=left}
C {lab_pin.sym} 1440 340 0 1 {name=l56 lab=gnd}
T {16 inst Nx=8: density 1/16} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 510 0 0 {name=Q4[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 480 0 1 {name=l57 lab=shielded}
C {lab_pin.sym} 1400 510 0 0 {name=l58 lab=quadbase}
C {lab_pin.sym} 1440 540 0 1 {name=l59 lab=right}
C {lab_pin.sym} 1440 510 0 1 {name=l60 lab=gnd}
T {8 inst: area mismatch averaging} 1600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 680 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 650 0 1 {name=l61 lab=pgate}
C {lab_pin.sym} 1400 680 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 1440 710 0 1 {name=l63 lab=shift}
C {lab_pin.sym} 1440 680 0 1 {name=l64 lab=gnd}
T {Level shift keeps Q4 below 1.6 V Vce at 3.45 V.} 1600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 850 0 0 {name=MSH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1440 820 0 1 {name=l65 lab=shift}
C {lab_pin.sym} 1400 850 0 0 {name=l66 lab=shieldgate}
C {lab_pin.sym} 1440 880 0 1 {name=l67 lab=shielded}
C {lab_pin.sym} 1440 850 0 1 {name=l68 lab=gnd}
T {Closes only once the mirror gate has left vcc,
so Q4 never sees the supply on wake.} 1600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1020 0 0 {name=MSP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 990 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 1400 1020 0 0 {name=l70 lab=pgate}
C {lab_pin.sym} 1440 1050 0 1 {name=l71 lab=shieldgate}
C {lab_pin.sym} 1440 1020 0 1 {name=l72 lab=vcc}
T {1u/2u: senses the mirror turning on} 1600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1190 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 1160 0 1 {name=l73 lab=shieldgate}
C {lab_pin.sym} 1400 1190 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 1440 1220 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1440 1190 0 1 {name=l76 lab=gnd}
T {shield off in power-down} 1600 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1360 0 0 {name=MSG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 1330 0 1 {name=l77 lab=shielded}
C {lab_pin.sym} 1400 1360 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 1440 1390 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1440 1360 0 1 {name=l80 lab=gnd}
T {Q4 collector clamp} 1600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 1530 0 0 {name=R1 w=2e-6 l=45.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1500 0 1 {name=l81 lab=degen}
C {lab_pin.sym} 1420 1560 0 1 {name=l82 lab=gnd}
T {5.87 k: 2 VT ln16 at 25 uA} 1600 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=MPL l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 2080 -30 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} 2040 0 0 0 {name=l84 lab=pgate}
C {lab_pin.sym} 2080 30 0 1 {name=l85 lab=quadbase}
C {lab_pin.sym} 2080 0 0 1 {name=l86 lab=vcc}
T {32u/2u: low Vov for headroom} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 170 0 0 {name=MPR l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 2080 140 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} 2040 170 0 0 {name=l88 lab=pgate}
C {lab_pin.sym} 2080 200 0 1 {name=l89 lab=pgate}
C {lab_pin.sym} 2080 170 0 1 {name=l90 lab=vcc}
T {32u/2u: low Vov for headroom} 2240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 340 0 0 {name=S5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 310 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 2040 340 0 0 {name=l92 lab=sleepb}
C {lab_pin.sym} 2080 370 0 1 {name=l93 lab=pgate}
C {lab_pin.sym} 2080 340 0 1 {name=l94 lab=vcc}
T {mirror off} 2240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 510 0 0 {name=S6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2080 480 0 1 {name=l95 lab=quadbase}
C {lab_pin.sym} 2040 510 0 0 {name=l96 lab=pd}
C {lab_pin.sym} 2080 540 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 2080 510 0 1 {name=l98 lab=gnd}
T {core off} 2240 500 0 0 0.2 0.2 {}
T {------------------------
Start-up
------------------------} 2560 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MKU l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 -30 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} 2680 0 0 0 {name=l100 lab=pd}
C {lab_pin.sym} 2720 30 0 1 {name=l101 lab=kick}
C {lab_pin.sym} 2720 0 0 1 {name=l102 lab=vcc}
T {0.5u/20u: weak pull-up, under 1 uA while awake} 2880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 170 0 0 {name=MKD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 140 0 1 {name=l103 lab=kick}
C {lab_pin.sym} 2680 170 0 0 {name=l104 lab=pd}
C {lab_pin.sym} 2720 200 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 2720 170 0 1 {name=l106 lab=gnd}
T {kick off in power-down} 2880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 340 0 0 {name=MR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2720 310 0 1 {name=l107 lab=kick}
C {lab_pin.sym} 2680 340 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2720 370 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 2720 340 0 1 {name=l110 lab=gnd}
T {25 uA: clears kick once vbn is up} 2880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 510 0 0 {name=MSU l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 480 0 1 {name=l111 lab=pgate}
C {lab_pin.sym} 2680 510 0 0 {name=l112 lab=kick}
C {lab_pin.sym} 2720 540 0 1 {name=l113 lab=kickpath}
C {lab_pin.sym} 2720 510 0 1 {name=l114 lab=gnd}
T {2u/1u: pulls the mirror gate into the quad base
while vbn is low. There is no latch, so the off
state is no solution.} 2880 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 680 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 650 0 1 {name=l115 lab=kickpath}
C {lab_pin.sym} 2680 680 0 0 {name=l116 lab=pdb}
C {lab_pin.sym} 2720 710 0 1 {name=l117 lab=quadbase}
C {lab_pin.sym} 2720 680 0 1 {name=l118 lab=gnd}
T {off in power-down} 2880 670 0 0 0.2 0.2 {}
T {------------------------
PTAT mirrors
------------------------} 3200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 0 0 0 {name=MPN l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {lab_pin.sym} 3360 -30 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 3320 0 0 0 {name=l120 lab=pgate}
C {lab_pin.sym} 3360 30 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 3360 0 0 1 {name=l122 lab=vcc}
T {2 units: 50 uA} 3520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 170 0 0 {name=MNN l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 140 0 1 {name=l123 lab=vbn}
C {lab_pin.sym} 3320 170 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 3360 200 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 3360 170 0 1 {name=l126 lab=gnd}
T {8u per 25 uA} 3520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 340 0 0 {name=S1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3360 310 0 1 {name=l127 lab=vbn}
C {lab_pin.sym} 3320 340 0 0 {name=l128 lab=pd}
C {lab_pin.sym} 3360 370 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 3360 340 0 1 {name=l130 lab=gnd}
T {vbn off} 3520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 510 0 0 {name=MPT l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {lab_pin.sym} 3360 480 0 1 {name=l131 lab=vcc}
C {lab_pin.sym} 3320 510 0 0 {name=l132 lab=pgate}
C {lab_pin.sym} 3360 540 0 1 {name=l133 lab=vbt}
C {lab_pin.sym} 3360 510 0 1 {name=l134 lab=vcc}
T {2 units: 50 uA} 3520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 680 0 0 {name=MNT l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 650 0 1 {name=l135 lab=vbt}
C {lab_pin.sym} 3320 680 0 0 {name=l136 lab=vbt}
C {lab_pin.sym} 3360 710 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 3360 680 0 1 {name=l138 lab=gnd}
T {8u per 25 uA} 3520 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 850 0 0 {name=S2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3360 820 0 1 {name=l139 lab=vbt}
C {lab_pin.sym} 3320 850 0 0 {name=l140 lab=hold}
C {lab_pin.sym} 3360 880 0 1 {name=l141 lab=gnd}
C {lab_pin.sym} 3360 850 0 1 {name=l142 lab=gnd}
T {vbt off} 3520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1020 0 0 {name=MNP l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 990 0 1 {name=l143 lab=vbp}
C {lab_pin.sym} 3320 1020 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 3360 1050 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 3360 1020 0 1 {name=l146 lab=gnd}
T {2 units: 50 uA} 3520 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 1190 0 0 {name=MPP l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 3360 1160 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 3320 1190 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 3360 1220 0 1 {name=l149 lab=vbp}
C {lab_pin.sym} 3360 1190 0 1 {name=l150 lab=vcc}
T {16u ng=2 per 25 uA} 3520 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 1360 0 0 {name=S3 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3360 1330 0 1 {name=l151 lab=vcc}
C {lab_pin.sym} 3320 1360 0 0 {name=l152 lab=holdb}
C {lab_pin.sym} 3360 1390 0 1 {name=l153 lab=vbp}
C {lab_pin.sym} 3360 1360 0 1 {name=l154 lab=vcc}
T {vbp off} 3520 1350 0 0 0.2 0.2 {}
T {------------------------
Cascode base vcb
------------------------} 3840 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 1020 0 0 {name=MREP l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 4000 990 0 1 {name=l173 lab=vcbref}
C {lab_pin.sym} 3960 1020 0 0 {name=l174 lab=vcbgate}
C {lab_pin.sym} 4000 1050 0 1 {name=l175 lab=vcbgate}
C {lab_pin.sym} 4000 1020 0 1 {name=l176 lab=vcc}
T {25 uA: follower replica} 4160 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 1190 0 0 {name=MNG l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 4000 1160 0 1 {name=l177 lab=vcbgate}
C {lab_pin.sym} 3960 1190 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 4000 1220 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 4000 1190 0 1 {name=l180 lab=gnd}
T {25 uA replica sink} 4160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 1360 0 0 {name=S7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4000 1330 0 1 {name=l181 lab=vcc}
C {lab_pin.sym} 3960 1360 0 0 {name=l182 lab=sleepb}
C {lab_pin.sym} 4000 1390 0 1 {name=l183 lab=vcbgate}
C {lab_pin.sym} 4000 1360 0 1 {name=l184 lab=vcc}
T {1u/2u: slow on purpose, so the follower holds
vcb until the mirror is off.} 4160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 1530 0 0 {name=MPF l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {lab_pin.sym} 4000 1500 0 1 {name=l185 lab=vcc}
C {lab_pin.sym} 3960 1530 0 0 {name=l186 lab=pgate}
C {lab_pin.sym} 4000 1560 0 1 {name=l187 lab=vcb}
C {lab_pin.sym} 4000 1530 0 1 {name=l188 lab=vcc}
T {2 units: follower bias} 4160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 0 0 0 {name=MF l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 4640 -30 0 1 {name=l189 lab=vcb}
C {lab_pin.sym} 4600 0 0 0 {name=l190 lab=vcbgate}
C {lab_pin.sym} 4640 30 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 4640 0 0 1 {name=l192 lab=vcc}
T {2x replica: vcb follower} 4800 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4620 340 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4620 310 0 1 {name=l197 lab=vcb}
C {lab_pin.sym} 4620 370 0 1 {name=l198 lab=gnd}
T {2 pF: base current filter} 4800 330 0 0 0.2 0.2 {}
T {-------------------------
Common-mode reference vcm
-------------------------} 0 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 2100 0 0 {name=RM w=1e-6 l=64e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 2070 0 1 {name=l199 lab=vcc}
C {lab_pin.sym} 140 2130 0 1 {name=l200 lab=vcmbase}
T {16 k: 0.55 V plus density offset} 320 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2270 0 0 {name=MNM l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 160 2240 0 1 {name=l201 lab=vcmbase}
C {lab_pin.sym} 120 2270 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 160 2300 0 1 {name=l203 lab=gnd}
C {lab_pin.sym} 160 2270 0 1 {name=l204 lab=gnd}
T {9 uA: PTAT share of the drop} 320 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 2440 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 2410 0 1 {name=l205 lab=vcc}
C {lab_pin.sym} 120 2440 0 0 {name=l206 lab=vcmbase}
C {lab_pin.sym} 160 2470 0 1 {name=l207 lab=vcm}
C {lab_pin.sym} 160 2440 0 1 {name=l208 lab=gnd}
T {vcm follower} 320 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 2610 0 0 {name=RQ w=0.5e-6 l=53.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 2580 0 1 {name=l209 lab=vcmbase}
C {lab_pin.sym} 140 2640 0 1 {name=l210 lab=vcm}
T {28 k: CTAT share of the drop} 320 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2780 0 0 {name=MNM2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 160 2750 0 1 {name=l211 lab=vcm}
C {lab_pin.sym} 120 2780 0 0 {name=l212 lab=vbn}
C {lab_pin.sym} 160 2810 0 1 {name=l213 lab=gnd}
C {lab_pin.sym} 160 2780 0 1 {name=l214 lab=gnd}
T {50 uA follower sink} 320 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 850 0 0 {name=MKG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 820 0 1 {name=l215 lab=kickpath}
C {lab_pin.sym} 2680 850 0 0 {name=l216 lab=pd}
C {lab_pin.sym} 2720 880 0 1 {name=l217 lab=gnd}
C {lab_pin.sym} 2720 850 0 1 {name=l218 lab=gnd}
T {kickpath held low in power-down} 2880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1700 0 0 {name=MSHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 1670 0 1 {name=l219 lab=vcc}
C {lab_pin.sym} 1400 1700 0 0 {name=l220 lab=pdb}
C {lab_pin.sym} 1440 1730 0 1 {name=l221 lab=shift}
C {lab_pin.sym} 1440 1700 0 1 {name=l222 lab=vcc}
T {shift held at vcc in power-down} 1600 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 2950 0 0 {name=MVMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 2920 0 1 {name=l223 lab=vcc}
C {lab_pin.sym} 120 2950 0 0 {name=l224 lab=pdb}
C {lab_pin.sym} 160 2980 0 1 {name=l225 lab=vcm}
C {lab_pin.sym} 160 2950 0 1 {name=l226 lab=vcc}
T {vcm held at vcc in power-down} 320 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3980 170 0 0 {name=RV w=1e-6 l=90e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3980 140 0 1 {name=l227 lab=vcc}
C {lab_pin.sym} 3980 200 0 1 {name=l228 lab=vcbref}
T {23 k: vcb = vcc - 0.57 V, so X tracks vcc} 4160 160 0 0 0.2 0.2 {}
