v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vga_dac.sch  Ladder current DAC with top and bottom steering
============================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=code0}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=code1}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=code2}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=code3}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=code4}
C {ipin.sym} -560 -150 0 0 {name=p6 lab=code5}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=topp}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=topn}
C {iopin.sym} -560 -60 0 0 {name=p9 lab=botp}
C {iopin.sym} -560 -30 0 0 {name=p10 lab=botn}
C {ipin.sym} -560 0 0 0 {name=p11 lab=vbn}
C {iopin.sym} -560 30 0 0 {name=p12 lab=vcc}
C {iopin.sym} -560 60 0 0 {name=p13 lab=gnd}
T {------------------------
Bit 0
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 0 0 {name=MPI0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=to_top0}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 170 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=to_top0}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 340 0 0 {name=MPB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 310 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 120 340 0 0 {name=l10 lab=to_top0}
C {lab_pin.sym} 160 370 0 1 {name=l11 lab=to_bottom0}
C {lab_pin.sym} 160 340 0 1 {name=l12 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 510 0 0 {name=MNB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 480 0 1 {name=l13 lab=to_bottom0}
C {lab_pin.sym} 120 510 0 0 {name=l14 lab=to_top0}
C {lab_pin.sym} 160 540 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 160 510 0 1 {name=l16 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 680 0 0 {name=MTp0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 650 0 1 {name=l17 lab=topp}
C {lab_pin.sym} 120 680 0 0 {name=l18 lab=to_top0}
C {lab_pin.sym} 160 710 0 1 {name=l19 lab=sink_p0}
C {lab_pin.sym} 160 680 0 1 {name=l20 lab=gnd}
T {switch w: drop under 0.2 V} 320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 850 0 0 {name=MBp0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 820 0 1 {name=l21 lab=botp}
C {lab_pin.sym} 120 850 0 0 {name=l22 lab=to_bottom0}
C {lab_pin.sym} 160 880 0 1 {name=l23 lab=sink_p0}
C {lab_pin.sym} 160 850 0 1 {name=l24 lab=gnd}
T {switch w: drop under 0.2 V} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1020 0 0 {name=MSp0 l=2u w=2.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7072p ad=0.7072p ps=4.84u pd=4.84u}
C {lab_pin.sym} 160 990 0 1 {name=l25 lab=sink_p0}
C {lab_pin.sym} 120 1020 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 160 1050 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 160 1020 0 1 {name=l28 lab=gnd}
T {6.5 uA: weight 1} 320 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1190 0 0 {name=MTn0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 1160 0 1 {name=l29 lab=topn}
C {lab_pin.sym} 120 1190 0 0 {name=l30 lab=to_top0}
C {lab_pin.sym} 160 1220 0 1 {name=l31 lab=sink_n0}
C {lab_pin.sym} 160 1190 0 1 {name=l32 lab=gnd}
T {switch w: drop under 0.2 V} 320 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1360 0 0 {name=MBn0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 1330 0 1 {name=l33 lab=botn}
C {lab_pin.sym} 120 1360 0 0 {name=l34 lab=to_bottom0}
C {lab_pin.sym} 160 1390 0 1 {name=l35 lab=sink_n0}
C {lab_pin.sym} 160 1360 0 1 {name=l36 lab=gnd}
T {switch w: drop under 0.2 V} 320 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1530 0 0 {name=MSn0 l=2u w=2.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7072p ad=0.7072p ps=4.84u pd=4.84u}
C {lab_pin.sym} 160 1500 0 1 {name=l37 lab=sink_n0}
C {lab_pin.sym} 120 1530 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 160 1560 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 160 1530 0 1 {name=l40 lab=gnd}
T {6.5 uA: weight 1} 320 1520 0 0 0.2 0.2 {}
T {------------------------
Bit 1
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 760 0 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 800 30 0 1 {name=l43 lab=to_top1}
C {lab_pin.sym} 800 0 0 1 {name=l44 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 170 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 140 0 1 {name=l45 lab=to_top1}
C {lab_pin.sym} 760 170 0 0 {name=l46 lab=code1}
C {lab_pin.sym} 800 200 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 800 170 0 1 {name=l48 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 340 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 310 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 760 340 0 0 {name=l50 lab=to_top1}
C {lab_pin.sym} 800 370 0 1 {name=l51 lab=to_bottom1}
C {lab_pin.sym} 800 340 0 1 {name=l52 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 510 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 480 0 1 {name=l53 lab=to_bottom1}
C {lab_pin.sym} 760 510 0 0 {name=l54 lab=to_top1}
C {lab_pin.sym} 800 540 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 800 510 0 1 {name=l56 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 680 0 0 {name=MTp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 650 0 1 {name=l57 lab=topp}
C {lab_pin.sym} 760 680 0 0 {name=l58 lab=to_top1}
C {lab_pin.sym} 800 710 0 1 {name=l59 lab=sink_p1}
C {lab_pin.sym} 800 680 0 1 {name=l60 lab=gnd}
T {switch w: drop under 0.2 V} 960 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 850 0 0 {name=MBp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 820 0 1 {name=l61 lab=botp}
C {lab_pin.sym} 760 850 0 0 {name=l62 lab=to_bottom1}
C {lab_pin.sym} 800 880 0 1 {name=l63 lab=sink_p1}
C {lab_pin.sym} 800 850 0 1 {name=l64 lab=gnd}
T {switch w: drop under 0.2 V} 960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1020 0 0 {name=MSp1 l=2u w=4.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.414p ad=1.414p ps=9u pd=9u}
C {lab_pin.sym} 800 990 0 1 {name=l65 lab=sink_p1}
C {lab_pin.sym} 760 1020 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 800 1050 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 800 1020 0 1 {name=l68 lab=gnd}
T {13 uA: weight 2} 960 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1190 0 0 {name=MTn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 1160 0 1 {name=l69 lab=topn}
C {lab_pin.sym} 760 1190 0 0 {name=l70 lab=to_top1}
C {lab_pin.sym} 800 1220 0 1 {name=l71 lab=sink_n1}
C {lab_pin.sym} 800 1190 0 1 {name=l72 lab=gnd}
T {switch w: drop under 0.2 V} 960 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1360 0 0 {name=MBn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 1330 0 1 {name=l73 lab=botn}
C {lab_pin.sym} 760 1360 0 0 {name=l74 lab=to_bottom1}
C {lab_pin.sym} 800 1390 0 1 {name=l75 lab=sink_n1}
C {lab_pin.sym} 800 1360 0 1 {name=l76 lab=gnd}
T {switch w: drop under 0.2 V} 960 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1530 0 0 {name=MSn1 l=2u w=4.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.414p ad=1.414p ps=9u pd=9u}
C {lab_pin.sym} 800 1500 0 1 {name=l77 lab=sink_n1}
C {lab_pin.sym} 760 1530 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 800 1560 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 800 1530 0 1 {name=l80 lab=gnd}
T {13 uA: weight 2} 960 1520 0 0 0.2 0.2 {}
T {------------------------
Bit 2
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=MPI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 -30 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 1400 0 0 0 {name=l82 lab=code2}
C {lab_pin.sym} 1440 30 0 1 {name=l83 lab=to_top2}
C {lab_pin.sym} 1440 0 0 1 {name=l84 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 170 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 140 0 1 {name=l85 lab=to_top2}
C {lab_pin.sym} 1400 170 0 0 {name=l86 lab=code2}
C {lab_pin.sym} 1440 200 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1440 170 0 1 {name=l88 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 340 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 310 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 1400 340 0 0 {name=l90 lab=to_top2}
C {lab_pin.sym} 1440 370 0 1 {name=l91 lab=to_bottom2}
C {lab_pin.sym} 1440 340 0 1 {name=l92 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 510 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 480 0 1 {name=l93 lab=to_bottom2}
C {lab_pin.sym} 1400 510 0 0 {name=l94 lab=to_top2}
C {lab_pin.sym} 1440 540 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 1440 510 0 1 {name=l96 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 1600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 680 0 0 {name=MTp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 650 0 1 {name=l97 lab=topp}
C {lab_pin.sym} 1400 680 0 0 {name=l98 lab=to_top2}
C {lab_pin.sym} 1440 710 0 1 {name=l99 lab=sink_p2}
C {lab_pin.sym} 1440 680 0 1 {name=l100 lab=gnd}
T {switch w: drop under 0.2 V} 1600 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 850 0 0 {name=MBp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 820 0 1 {name=l101 lab=botp}
C {lab_pin.sym} 1400 850 0 0 {name=l102 lab=to_bottom2}
C {lab_pin.sym} 1440 880 0 1 {name=l103 lab=sink_p2}
C {lab_pin.sym} 1440 850 0 1 {name=l104 lab=gnd}
T {switch w: drop under 0.2 V} 1600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1020 0 0 {name=MSp2 l=2u w=8.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.829p ad=2.829p ps=17.32u pd=17.32u}
C {lab_pin.sym} 1440 990 0 1 {name=l105 lab=sink_p2}
C {lab_pin.sym} 1400 1020 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1440 1050 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1440 1020 0 1 {name=l108 lab=gnd}
T {26 uA: weight 4} 1600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1190 0 0 {name=MTn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 1160 0 1 {name=l109 lab=topn}
C {lab_pin.sym} 1400 1190 0 0 {name=l110 lab=to_top2}
C {lab_pin.sym} 1440 1220 0 1 {name=l111 lab=sink_n2}
C {lab_pin.sym} 1440 1190 0 1 {name=l112 lab=gnd}
T {switch w: drop under 0.2 V} 1600 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1360 0 0 {name=MBn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 1330 0 1 {name=l113 lab=botn}
C {lab_pin.sym} 1400 1360 0 0 {name=l114 lab=to_bottom2}
C {lab_pin.sym} 1440 1390 0 1 {name=l115 lab=sink_n2}
C {lab_pin.sym} 1440 1360 0 1 {name=l116 lab=gnd}
T {switch w: drop under 0.2 V} 1600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1530 0 0 {name=MSn2 l=2u w=8.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.829p ad=2.829p ps=17.32u pd=17.32u}
C {lab_pin.sym} 1440 1500 0 1 {name=l117 lab=sink_n2}
C {lab_pin.sym} 1400 1530 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1440 1560 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1440 1530 0 1 {name=l120 lab=gnd}
T {26 uA: weight 4} 1600 1520 0 0 0.2 0.2 {}
T {------------------------
Bit 3
------------------------} 1920 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=MPI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2080 -30 0 1 {name=l121 lab=vcc}
C {lab_pin.sym} 2040 0 0 0 {name=l122 lab=code3}
C {lab_pin.sym} 2080 30 0 1 {name=l123 lab=to_top3}
C {lab_pin.sym} 2080 0 0 1 {name=l124 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 170 0 0 {name=MNI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2080 140 0 1 {name=l125 lab=to_top3}
C {lab_pin.sym} 2040 170 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 2080 200 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 2080 170 0 1 {name=l128 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 2240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 340 0 0 {name=MPB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2080 310 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 2040 340 0 0 {name=l130 lab=to_top3}
C {lab_pin.sym} 2080 370 0 1 {name=l131 lab=to_bottom3}
C {lab_pin.sym} 2080 340 0 1 {name=l132 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 2240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 510 0 0 {name=MNB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2080 480 0 1 {name=l133 lab=to_bottom3}
C {lab_pin.sym} 2040 510 0 0 {name=l134 lab=to_top3}
C {lab_pin.sym} 2080 540 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 2080 510 0 1 {name=l136 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 2240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 680 0 0 {name=MTp3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 650 0 1 {name=l137 lab=topp}
C {lab_pin.sym} 2040 680 0 0 {name=l138 lab=to_top3}
C {lab_pin.sym} 2080 710 0 1 {name=l139 lab=sink_p3}
C {lab_pin.sym} 2080 680 0 1 {name=l140 lab=gnd}
T {switch w: drop under 0.2 V} 2240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 850 0 0 {name=MBp3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 820 0 1 {name=l141 lab=botp}
C {lab_pin.sym} 2040 850 0 0 {name=l142 lab=to_bottom3}
C {lab_pin.sym} 2080 880 0 1 {name=l143 lab=sink_p3}
C {lab_pin.sym} 2080 850 0 1 {name=l144 lab=gnd}
T {switch w: drop under 0.2 V} 2240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 1020 0 0 {name=MSp3 l=2u w=16.64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.658p ad=5.658p ps=33.96u pd=33.96u}
C {lab_pin.sym} 2080 990 0 1 {name=l145 lab=sink_p3}
C {lab_pin.sym} 2040 1020 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 2080 1050 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 2080 1020 0 1 {name=l148 lab=gnd}
T {52 uA: weight 8} 2240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 1190 0 0 {name=MTn3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 1160 0 1 {name=l149 lab=topn}
C {lab_pin.sym} 2040 1190 0 0 {name=l150 lab=to_top3}
C {lab_pin.sym} 2080 1220 0 1 {name=l151 lab=sink_n3}
C {lab_pin.sym} 2080 1190 0 1 {name=l152 lab=gnd}
T {switch w: drop under 0.2 V} 2240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 1360 0 0 {name=MBn3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 1330 0 1 {name=l153 lab=botn}
C {lab_pin.sym} 2040 1360 0 0 {name=l154 lab=to_bottom3}
C {lab_pin.sym} 2080 1390 0 1 {name=l155 lab=sink_n3}
C {lab_pin.sym} 2080 1360 0 1 {name=l156 lab=gnd}
T {switch w: drop under 0.2 V} 2240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 1530 0 0 {name=MSn3 l=2u w=16.64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.658p ad=5.658p ps=33.96u pd=33.96u}
C {lab_pin.sym} 2080 1500 0 1 {name=l157 lab=sink_n3}
C {lab_pin.sym} 2040 1530 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 2080 1560 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 2080 1530 0 1 {name=l160 lab=gnd}
T {52 uA: weight 8} 2240 1520 0 0 0.2 0.2 {}
T {------------------------
Bit 4
------------------------} 2560 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MPI4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 -30 0 1 {name=l161 lab=vcc}
C {lab_pin.sym} 2680 0 0 0 {name=l162 lab=code4}
C {lab_pin.sym} 2720 30 0 1 {name=l163 lab=to_top4}
C {lab_pin.sym} 2720 0 0 1 {name=l164 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 2880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 170 0 0 {name=MNI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 140 0 1 {name=l165 lab=to_top4}
C {lab_pin.sym} 2680 170 0 0 {name=l166 lab=code4}
C {lab_pin.sym} 2720 200 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 2720 170 0 1 {name=l168 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 2880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 340 0 0 {name=MPB4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 310 0 1 {name=l169 lab=vcc}
C {lab_pin.sym} 2680 340 0 0 {name=l170 lab=to_top4}
C {lab_pin.sym} 2720 370 0 1 {name=l171 lab=to_bottom4}
C {lab_pin.sym} 2720 340 0 1 {name=l172 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 2880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 510 0 0 {name=MNB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 480 0 1 {name=l173 lab=to_bottom4}
C {lab_pin.sym} 2680 510 0 0 {name=l174 lab=to_top4}
C {lab_pin.sym} 2720 540 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 2720 510 0 1 {name=l176 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 2880 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 680 0 0 {name=MTp4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2720 650 0 1 {name=l177 lab=topp}
C {lab_pin.sym} 2680 680 0 0 {name=l178 lab=to_top4}
C {lab_pin.sym} 2720 710 0 1 {name=l179 lab=sink_p4}
C {lab_pin.sym} 2720 680 0 1 {name=l180 lab=gnd}
T {switch w: drop under 0.2 V} 2880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 850 0 0 {name=MBp4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2720 820 0 1 {name=l181 lab=botp}
C {lab_pin.sym} 2680 850 0 0 {name=l182 lab=to_bottom4}
C {lab_pin.sym} 2720 880 0 1 {name=l183 lab=sink_p4}
C {lab_pin.sym} 2720 850 0 1 {name=l184 lab=gnd}
T {switch w: drop under 0.2 V} 2880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1020 0 0 {name=MSp4 l=2u w=33.28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.32p ad=11.32p ps=67.24u pd=67.24u}
C {lab_pin.sym} 2720 990 0 1 {name=l185 lab=sink_p4}
C {lab_pin.sym} 2680 1020 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 2720 1050 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} 2720 1020 0 1 {name=l188 lab=gnd}
T {104 uA: weight 16} 2880 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1190 0 0 {name=MTn4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2720 1160 0 1 {name=l189 lab=topn}
C {lab_pin.sym} 2680 1190 0 0 {name=l190 lab=to_top4}
C {lab_pin.sym} 2720 1220 0 1 {name=l191 lab=sink_n4}
C {lab_pin.sym} 2720 1190 0 1 {name=l192 lab=gnd}
T {switch w: drop under 0.2 V} 2880 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1360 0 0 {name=MBn4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2720 1330 0 1 {name=l193 lab=botn}
C {lab_pin.sym} 2680 1360 0 0 {name=l194 lab=to_bottom4}
C {lab_pin.sym} 2720 1390 0 1 {name=l195 lab=sink_n4}
C {lab_pin.sym} 2720 1360 0 1 {name=l196 lab=gnd}
T {switch w: drop under 0.2 V} 2880 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1530 0 0 {name=MSn4 l=2u w=33.28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.32p ad=11.32p ps=67.24u pd=67.24u}
C {lab_pin.sym} 2720 1500 0 1 {name=l197 lab=sink_n4}
C {lab_pin.sym} 2680 1530 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 2720 1560 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 2720 1530 0 1 {name=l200 lab=gnd}
T {104 uA: weight 16} 2880 1520 0 0 0.2 0.2 {}
T {------------------------
Bit 5
------------------------} 3200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 0 0 0 {name=MPI5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3360 -30 0 1 {name=l201 lab=vcc}
C {lab_pin.sym} 3320 0 0 0 {name=l202 lab=code5}
C {lab_pin.sym} 3360 30 0 1 {name=l203 lab=to_top5}
C {lab_pin.sym} 3360 0 0 1 {name=l204 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 3520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 170 0 0 {name=MNI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3360 140 0 1 {name=l205 lab=to_top5}
C {lab_pin.sym} 3320 170 0 0 {name=l206 lab=code5}
C {lab_pin.sym} 3360 200 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 3360 170 0 1 {name=l208 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 3520 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 340 0 0 {name=MPB5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3360 310 0 1 {name=l209 lab=vcc}
C {lab_pin.sym} 3320 340 0 0 {name=l210 lab=to_top5}
C {lab_pin.sym} 3360 370 0 1 {name=l211 lab=to_bottom5}
C {lab_pin.sym} 3360 340 0 1 {name=l212 lab=vcc}
T {minimum HV inverter: static gate, no speed need} 3520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 510 0 0 {name=MNB5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3360 480 0 1 {name=l213 lab=to_bottom5}
C {lab_pin.sym} 3320 510 0 0 {name=l214 lab=to_top5}
C {lab_pin.sym} 3360 540 0 1 {name=l215 lab=gnd}
C {lab_pin.sym} 3360 510 0 1 {name=l216 lab=gnd}
T {minimum HV inverter: static gate, no speed need} 3520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 680 0 0 {name=MTp5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 650 0 1 {name=l217 lab=topp}
C {lab_pin.sym} 3320 680 0 0 {name=l218 lab=to_top5}
C {lab_pin.sym} 3360 710 0 1 {name=l219 lab=sink_p5}
C {lab_pin.sym} 3360 680 0 1 {name=l220 lab=gnd}
T {switch w: drop under 0.2 V} 3520 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 850 0 0 {name=MBp5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 820 0 1 {name=l221 lab=botp}
C {lab_pin.sym} 3320 850 0 0 {name=l222 lab=to_bottom5}
C {lab_pin.sym} 3360 880 0 1 {name=l223 lab=sink_p5}
C {lab_pin.sym} 3360 850 0 1 {name=l224 lab=gnd}
T {switch w: drop under 0.2 V} 3520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1020 0 0 {name=MSp5 l=2u w=66.56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.63p ad=22.63p ps=133.8u pd=133.8u}
C {lab_pin.sym} 3360 990 0 1 {name=l225 lab=sink_p5}
C {lab_pin.sym} 3320 1020 0 0 {name=l226 lab=vbn}
C {lab_pin.sym} 3360 1050 0 1 {name=l227 lab=gnd}
C {lab_pin.sym} 3360 1020 0 1 {name=l228 lab=gnd}
T {208 uA: weight 32} 3520 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1190 0 0 {name=MTn5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 1160 0 1 {name=l229 lab=topn}
C {lab_pin.sym} 3320 1190 0 0 {name=l230 lab=to_top5}
C {lab_pin.sym} 3360 1220 0 1 {name=l231 lab=sink_n5}
C {lab_pin.sym} 3360 1190 0 1 {name=l232 lab=gnd}
T {switch w: drop under 0.2 V} 3520 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1360 0 0 {name=MBn5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3360 1330 0 1 {name=l233 lab=botn}
C {lab_pin.sym} 3320 1360 0 0 {name=l234 lab=to_bottom5}
C {lab_pin.sym} 3360 1390 0 1 {name=l235 lab=sink_n5}
C {lab_pin.sym} 3360 1360 0 1 {name=l236 lab=gnd}
T {switch w: drop under 0.2 V} 3520 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1530 0 0 {name=MSn5 l=2u w=66.56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.63p ad=22.63p ps=133.8u pd=133.8u}
C {lab_pin.sym} 3360 1500 0 1 {name=l237 lab=sink_n5}
C {lab_pin.sym} 3320 1530 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 3360 1560 0 1 {name=l239 lab=gnd}
C {lab_pin.sym} 3360 1530 0 1 {name=l240 lab=gnd}
T {208 uA: weight 32} 3520 1520 0 0 0.2 0.2 {}
T {------------------------
Fixed sinks
------------------------} 3840 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 0 0 0 {name=MFIXp l=2u w=33.67u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.45p ad=11.45p ps=68.02u pd=68.02u}
C {lab_pin.sym} 4000 -30 0 1 {name=l241 lab=botp}
C {lab_pin.sym} 3960 0 0 0 {name=l242 lab=vbn}
C {lab_pin.sym} 4000 30 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 4000 0 0 1 {name=l244 lab=gnd}
T {IL0: spacing 0.50 kT/q at code 0
w=33.67u set from tap voltages} 4160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 170 0 0 {name=MFIXn l=2u w=33.67u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.45p ad=11.45p ps=68.02u pd=68.02u}
C {lab_pin.sym} 4000 140 0 1 {name=l245 lab=botn}
C {lab_pin.sym} 3960 170 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 4000 200 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 4000 170 0 1 {name=l248 lab=gnd}
T {IL0: spacing 0.50 kT/q at code 0
w=33.67u set from tap voltages} 4160 160 0 0 0.2 0.2 {}
T {Sinks keep the bias unit length (l=2u, 2.08u of
width per LSB) to make the bit ratios pure width
ratios.} 3840 320 0 0 0.2 0.2 {}
