v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_load.sch  Cascodes, loads, PMOS sources and clamp
========================================================} -2080 -800 0 0 0.5 0.5 {}
N -980 -430 -980 -580 {}
N -980 -400 -940 -400 {}
N -940 -400 -940 -580 {}
N -980 -370 -980 -280 {}
N -680 -430 -680 -580 {}
N -680 -400 -640 -400 {}
N -640 -400 -640 -580 {}
N -680 -370 -680 -280 {}
N -520 -370 -520 -580 {}
N -520 -310 -520 -280 {}
N -800 -400 -720 -400 {}
N -980 -280 -680 -280 {}
N -680 -280 -520 -280 {}
N -520 -280 -440 -280 {}
N -440 -280 -120 -280 {}
N -120 -280 -40 -280 {}
N -440 -280 -440 -170 {}
N -580 -140 -480 -140 {}
N -440 -140 -380 -140 {}
N -380 -140 -380 80 {}
N -380 80 -380 220 {}
N -440 -110 -440 -20 {}
N -440 -20 -440 50 {}
N -440 110 -440 220 {}
N -440 80 -380 80 {}
N -580 80 -480 80 {}
N -440 -20 -700 -20 {}
N -980 -280 -1100 -280 {}
N 980 -430 980 -580 {}
N 980 -400 940 -400 {}
N 940 -400 940 -580 {}
N 980 -370 980 -280 {}
N 680 -430 680 -580 {}
N 680 -400 640 -400 {}
N 640 -400 640 -580 {}
N 680 -370 680 -280 {}
N 520 -370 520 -580 {}
N 520 -310 520 -280 {}
N 800 -400 720 -400 {}
N 1100 -400 1020 -400 {}
N 980 -280 680 -280 {}
N 680 -280 520 -280 {}
N 520 -280 440 -280 {}
N 440 -280 120 -280 {}
N 440 -280 440 -170 {}
N 580 -140 480 -140 {}
N 440 -140 380 -140 {}
N 380 -140 380 80 {}
N 380 80 380 220 {}
N 440 -110 440 -20 {}
N 440 -20 440 50 {}
N 440 110 440 220 {}
N 440 80 380 80 {}
N 580 80 480 80 {}
N 440 -20 700 -20 {}
N 980 -280 1100 -280 {}
N 0 -230 0 -280 {}
N 0 -280 -40 -280 {}
N 0 -130 0 -90 {}
N 120 -280 120 -130 {}
N 120 -130 40 -130 {}
N 40 -130 0 -130 {}
N -1660 -430 -1660 -580 {}
N -1660 -400 -1620 -400 {}
N -1620 -400 -1620 -580 {}
N -1460 -430 -1460 -580 {}
N -1460 -400 -1500 -400 {}
N -1500 -400 -1500 -580 {}
N -1660 -10 -1660 220 {}
N -1660 -40 -1700 -40 {}
N -1700 -40 -1700 220 {}
N -1460 -10 -1460 220 {}
N -1460 -40 -1420 -40 {}
N -1420 -40 -1420 220 {}
N -1780 -400 -1700 -400 {}
N -1660 -370 -1660 -240 {}
N -1660 -240 -1660 -160 {}
N -1660 -160 -1660 -120 {}
N -1660 -120 -1660 -70 {}
N -1620 -40 -1600 -40 {}
N -1600 -40 -1500 -40 {}
N -1600 -40 -1600 -120 {}
N -1600 -120 -1660 -120 {}
N -1460 -70 -1460 -130 {}
N -1460 -130 -1460 -240 {}
N -1460 -240 -1460 -320 {}
N -1460 -320 -1460 -370 {}
N -1420 -400 -1400 -400 {}
N -1400 -400 -1020 -400 {}
N -1400 -400 -1400 -320 {}
N -1400 -320 -1460 -320 {}
N -1880 -70 -1880 -160 {}
N -1880 -160 -1660 -160 {}
N -1880 -10 -1880 220 {}
N -1880 -40 -1840 -40 {}
N -1840 -40 -1840 220 {}
N -2000 -40 -1920 -40 {}
N -1280 -230 -1280 -580 {}
N -1280 -200 -1240 -200 {}
N -1240 -200 -1240 -580 {}
N -1280 -170 -1280 -130 {}
N -1280 -130 -1460 -130 {}
N -1360 -200 -1320 -200 {}
N 1360 -400 1320 -400 {}
N 1320 -400 1320 -580 {}
N 1640 -400 1680 -400 {}
N 1680 -400 1680 -580 {}
N 1960 -400 2000 -400 {}
N 2000 -400 2000 -580 {}
N 1360 -430 1360 -500 {}
N 1360 -500 1500 -500 {}
N 1500 -500 1640 -500 {}
N 1640 -500 1640 -430 {}
N 1500 -500 1500 -460 {}
N 1500 -460 1460 -460 {}
N 1400 -400 1500 -400 {}
N 1500 -400 1600 -400 {}
N 1500 -400 1500 -330 {}
N 1500 -330 1460 -330 {}
N 1960 -430 1960 -500 {}
N 1960 -500 1840 -500 {}
N 1840 -400 1920 -400 {}
N 1360 -370 1360 -300 {}
N 1360 -300 1300 -300 {}
N 1640 -370 1640 -300 {}
N 1640 -300 1700 -300 {}
N 1960 -370 1960 -300 {}
N 1960 -300 2020 -300 {}
N -2080 -580 -1660 -580 {}
N -1660 -580 -1620 -580 {}
N -1620 -580 -1500 -580 {}
N -1500 -580 -1460 -580 {}
N -1460 -580 -1280 -580 {}
N -1280 -580 -1240 -580 {}
N -1240 -580 -980 -580 {}
N -980 -580 -940 -580 {}
N -940 -580 -680 -580 {}
N -680 -580 -640 -580 {}
N -640 -580 -520 -580 {}
N -520 -580 520 -580 {}
N 520 -580 640 -580 {}
N 640 -580 680 -580 {}
N 680 -580 940 -580 {}
N 940 -580 980 -580 {}
N 980 -580 1320 -580 {}
N 1320 -580 1680 -580 {}
N 1680 -580 2000 -580 {}
N -2080 220 -1880 220 {}
N -1880 220 -1840 220 {}
N -1840 220 -1700 220 {}
N -1700 220 -1660 220 {}
N -1660 220 -1460 220 {}
N -1460 220 -1420 220 {}
N -1420 220 -440 220 {}
N -440 220 -380 220 {}
N -380 220 380 220 {}
N 380 220 440 220 {}
C {iopin.sym} -700 -20 0 1 {name=p1 lab=xp}
C {iopin.sym} 700 -20 0 0 {name=p2 lab=xn}
C {iopin.sym} -1100 -280 0 1 {name=p3 lab=lp}
C {iopin.sym} 1100 -280 0 0 {name=p4 lab=ln}
C {ipin.sym} -580 -140 0 0 {name=p5 lab=vcb}
C {ipin.sym} -580 80 0 0 {name=p6 lab=vbn}
C {ipin.sym} -1780 -400 0 0 {name=p7 lab=vbp}
C {ipin.sym} -800 -400 0 0 {name=p8 lab=vcmfb}
C {ipin.sym} 1460 -460 0 0 {name=p11 lab=inp}
C {ipin.sym} 1840 -500 0 0 {name=p12 lab=inn}
C {ipin.sym} 1460 -330 0 0 {name=p13 lab=pdb}
C {ipin.sym} -2000 -40 0 0 {name=p14 lab=pd}
C {iopin.sym} -2080 -580 0 1 {name=p9 lab=vcc}
C {iopin.sym} -2080 220 0 1 {name=p10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -460 -140 0 0 {name=QCP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 -140 0 1 {name=QCN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 80 0 0 {name=MKP l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.09p ad=1.09p ps=7.08u pd=7.08u}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 80 0 1 {name=MKN l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.09p ad=1.09p ps=7.08u pd=7.08u}
C {sg13g2_pr/rppd.sym} -520 -340 0 0 {name=RLP w=4u l=8.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 -340 0 0 {name=RLN w=4u l=8.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1680 -400 0 0 {name=MREF l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 -40 0 1 {name=MNREF l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1480 -40 0 0 {name=MNMIR l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1440 -400 0 1 {name=MPREF l=1u w=768u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=261.12p ad=261.12p ps=1536.68u pd=1536.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -400 0 0 {name=MFP l=1u w=960u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=326.4p ad=326.4p ps=1920.68u pd=1920.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 1 {name=MFN l=1u w=960u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=326.4p ad=326.4p ps=1920.68u pd=1920.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=MTP l=1u w=1440u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=489.6p ad=489.6p ps=2880.68u pd=2880.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 1 {name=MTN l=1u w=1440u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=489.6p ad=489.6p ps=2880.68u pd=2880.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=MTXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -400 0 0 {name=MTXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -400 0 1 {name=MTCB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -200 0 0 {name=MTPR l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 -40 0 0 {name=MTNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {10 wide units:
below the cold need} -1060 -480 0 0 0.2 0.2 {}
T {15 wide units:
trim range to 85 C} -760 -480 0 0 0.2 0.2 {}
T {560 ohm:
transimpedance} -500 -420 0 0 0.2 0.2 {}
T {4 inst: 0.4 mA each,
0.8 mA on overload} -420 -100 0 0 0.2 0.2 {}
T {3.2u/2u: 10 uA} -420 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -400 0 1 {name=l1 lab=vcmfb}
C {lab_pin.sym} 1100 -400 0 1 {name=l2 lab=pref}
T {10 wide units:
below the cold need} 1060 -480 0 1 0.2 0.2 {}
T {15 wide units:
trim range to 85 C} 760 -480 0 1 0.2 0.2 {}
T {560 ohm:
transimpedance} 500 -420 0 1 0.2 0.2 {}
C {lab_pin.sym} 580 -140 0 1 {name=l3 lab=vcb}
T {4 inst: 0.4 mA each,
0.8 mA on overload} 420 -100 0 1 0.2 0.2 {}
C {lab_pin.sym} 580 80 0 1 {name=l4 lab=vbn}
T {3.2u/2u: 10 uA} 420 120 0 1 0.2 0.2 {}
T {8 x 2u x 2u: 0.18 uA
at 0.5 V (85 C)} 140 -250 0 0 0.2 0.2 {}
T {8 x 2u x 2u: 0.18 uA
at 0.5 V (85 C)} -160 -40 0 1 0.2 0.2 {}
T {Clamp on the emitter-base junctions of substrate
pnp: 10 uA at 0.63 V (85 C) to 0.80 V (-20 C),
1 mA at 0.78 V to 0.92 V. About half the clamp
current leaves through the substrate collector.
Not npn13G2 diodes, which rest at 0 V and stop
ngspice's plain Newton; this card converges there.} -200 40 0 0 0.2 0.2 {}
T {vbn rises before the tails are released, so the
sinks pull the pair collectors a full VBE below
vcb first.
Without them X sits near vcb - 0.3 V and the
centre pairs pass 1.6 V Vce at wake.} -1000 280 0 0 0.2 0.2 {}
C {lab_wire.sym} -1660 -240 1 0 {name=l7 lab=nref}
C {lab_wire.sym} -1460 -240 1 0 {name=l8 lab=pref}
T {4 units: 100 uA
PTAT reference} -1760 -480 0 0 0.2 0.2 {}
T {4 units:
matches MREF} -1680 40 0 1 0.2 0.2 {}
T {8 units: 2x for
a fast wake} -1420 40 0 0 0.2 0.2 {}
T {8 wide units:
Vov near 0.14 V} -1380 -480 0 0 0.2 0.2 {}
T {The fixed part is mirrored from vbp through a
wide diode.
A vbp unit leaves saturation near 0.32 V, while
the load node comes within 0.30 V of vcc at 1
Vpp output.
Wide unit: w=96u l=1u ng=4 per 25 uA.} -1800 320 0 0 0.2 0.2 {}
T {nref to ground
in power-down} -2000 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -1360 -200 0 0 {name=l9 lab=pdb}
C {sg13g2_pr/schottky_nbl1.sym} -860 -180 0 0 {name=DCL model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
N -860 -210 -860 -230 {}
N -860 -230 -900 -230 {}
N -860 -150 -860 -130 {}
N -860 -130 -900 -130 {}
N -850 -170 -820 -170 {}
C {lab_pin.sym} -900 -230 0 0 {name=l20 sig_type=std_logic lab=pref}
C {lab_pin.sym} -900 -130 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -820 -170 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {Holds the trim gate at most a Schottky
drop (about 0.25 V) above pref, so the
trim never starts from off at wake.
At rest it sits within 0.12 V: idle.} -800 -110 0 0 0.2 0.2 {}
T {pref to vcc in power-down:
its diode alone leaves it loose} -1320 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -400 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1300 -300 0 0 {name=l11 lab=vcb}
C {lab_pin.sym} 1700 -300 0 1 {name=l12 lab=xn}
C {lab_pin.sym} 2020 -300 0 1 {name=l13 lab=xp}
T {vcb to inp, as its
bus xn, in power-down} 1200 -260 0 0 0.2 0.2 {}
T {bus xn (ca) to inp
in power-down} 1560 -260 0 0 0.2 0.2 {}
T {bus xp (cb) to inn
in power-down} 1880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -20 -200 0 0 {name=QDP[7:0] model=pnpMPA spiceprefix=X a=4p p=8u
format="@spiceprefix@name @pinlist @model a=@a p=@p"}
C {sg13g2_pr/pnpMPA.sym} 20 -60 0 1 {name=QDN[7:0] model=pnpMPA spiceprefix=X a=4p p=8u
format="@spiceprefix@name @pinlist @model a=@a p=@p"}
N -40 -200 -80 -200 {}
N 0 -170 0 -150 {}
N 40 -60 80 -60 {}
N 0 -30 0 -10 {}
C {lab_pin.sym} -80 -200 0 0 {name=l5 lab=ln}
C {lab_pin.sym} 0 -150 3 0 {name=l6 lab=gnd}
C {lab_pin.sym} 80 -60 0 1 {name=l14 lab=lp}
C {lab_pin.sym} 0 -10 3 0 {name=l15 lab=gnd}
