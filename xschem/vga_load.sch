v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_load.sch  Cascodes, loads, PMOS sources and clamp
========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=xp}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=xn}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=lp}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=ln}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=vcb}
C {ipin.sym} -560 -150 0 0 {name=p6 lab=vbn}
C {ipin.sym} -560 -120 0 0 {name=p7 lab=vbp}
C {ipin.sym} -560 -90 0 0 {name=p8 lab=vcmfb}
C {ipin.sym} -560 0 0 0 {name=p11 lab=inp}
C {ipin.sym} -560 30 0 0 {name=p12 lab=inn}
C {ipin.sym} -560 60 0 0 {name=p13 lab=pdb}
C {ipin.sym} -560 90 0 0 {name=p14 lab=pd}
C {iopin.sym} -560 -60 0 0 {name=p9 lab=vcc}
C {iopin.sym} -560 -30 0 0 {name=p10 lab=gnd}
T {------------------------
Cascodes
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QCP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=lp}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vcb}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=gnd}
T {4 inst: 0.4 mA each, 0.8 mA on overload} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 170 0 0 {name=QCN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=ln}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=vcb}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {4 inst: 0.4 mA each, 0.8 mA on overload} 320 160 0 0 0.2 0.2 {}
T {------------------------
Cascode keep-alive sinks
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MKP l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.09p ad=1.09p ps=7.08u pd=7.08u}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=gnd}
T {3.2u/2u: 10 uA} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 170 0 0 {name=MKN l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.09p ad=1.09p ps=7.08u pd=7.08u}
C {lab_pin.sym} 800 140 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 760 170 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 800 200 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 800 170 0 1 {name=l16 lab=gnd}
T {3.2u/2u: 10 uA} 960 160 0 0 0.2 0.2 {}
T {vbn rises before the tails are released, so the
sinks pull the pair collectors a full VBE below
vcb first.
Without them X sits near vcb - 0.3 V and the
centre pairs pass 1.6 V Vce at wake.} 640 320 0 0 0.2 0.2 {}
T {------------------------
Loads
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RLP w=4u l=8.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1420 30 0 1 {name=l18 lab=lp}
T {560 ohm: transimpedance} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 170 0 0 {name=RLN w=4u l=8.35u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 140 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=ln}
T {560 ohm: transimpedance} 1600 160 0 0 0.2 0.2 {}
T {------------------------
Fixed current reference
------------------------} 1920 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 0 0 0 {name=MREF l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {lab_pin.sym} 2080 -30 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 2040 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 2080 30 0 1 {name=l23 lab=nref}
C {lab_pin.sym} 2080 0 0 1 {name=l24 lab=vcc}
T {4 units: 100 uA PTAT reference} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 170 0 0 {name=MNREF l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 2080 140 0 1 {name=l25 lab=nref}
C {lab_pin.sym} 2040 170 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 2080 200 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 2080 170 0 1 {name=l28 lab=gnd}
T {4 units: matches MREF} 2240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 340 0 0 {name=MNMIR l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {lab_pin.sym} 2080 310 0 1 {name=l29 lab=pref}
C {lab_pin.sym} 2040 340 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 2080 370 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 2080 340 0 1 {name=l32 lab=gnd}
T {8 units: 2x for a fast wake} 2240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 510 0 0 {name=MPREF l=1u w=768u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=261.12p ad=261.12p ps=1536.68u pd=1536.68u}
C {lab_pin.sym} 2080 480 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 2040 510 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 2080 540 0 1 {name=l35 lab=pref}
C {lab_pin.sym} 2080 510 0 1 {name=l36 lab=vcc}
T {8 wide units: Vov near 0.14 V} 2240 500 0 0 0.2 0.2 {}
T {The fixed part is mirrored from vbp through a
wide diode.
A vbp unit leaves saturation near 0.32 V, while
the load node comes within 0.30 V of vcc at 1
Vpp output.
Wide unit: w=96u l=1u ng=4 per 25 uA.} 1920 660 0 0 0.2 0.2 {}
T {------------------------
PMOS sources
------------------------} 2560 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MFP l=1u w=960u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=326.4p ad=326.4p ps=1920.68u pd=1920.68u}
C {lab_pin.sym} 2720 -30 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 2720 30 0 1 {name=l39 lab=lp}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=vcc}
T {10 wide units: below the cold need} 2880 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 170 0 0 {name=MFN l=1u w=960u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=326.4p ad=326.4p ps=1920.68u pd=1920.68u}
C {lab_pin.sym} 2720 140 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 2680 170 0 0 {name=l42 lab=pref}
C {lab_pin.sym} 2720 200 0 1 {name=l43 lab=ln}
C {lab_pin.sym} 2720 170 0 1 {name=l44 lab=vcc}
T {10 wide units: below the cold need} 2880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 340 0 0 {name=MTP l=1u w=1440u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=489.6p ad=489.6p ps=2880.68u pd=2880.68u}
C {lab_pin.sym} 2720 310 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 2680 340 0 0 {name=l46 lab=vcmfb}
C {lab_pin.sym} 2720 370 0 1 {name=l47 lab=lp}
C {lab_pin.sym} 2720 340 0 1 {name=l48 lab=vcc}
T {15 wide units: trim range to 85 C} 2880 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 510 0 0 {name=MTN l=1u w=1440u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=489.6p ad=489.6p ps=2880.68u pd=2880.68u}
C {lab_pin.sym} 2720 480 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 2680 510 0 0 {name=l50 lab=vcmfb}
C {lab_pin.sym} 2720 540 0 1 {name=l51 lab=ln}
C {lab_pin.sym} 2720 510 0 1 {name=l52 lab=vcc}
T {15 wide units: trim range to 85 C} 2880 500 0 0 0.2 0.2 {}
T {------------------------
Clamp
------------------------} 3200 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3340 0 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 -30 0 1 {name=l53 lab=lp}
C {lab_pin.sym} 3320 0 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 3360 30 0 1 {name=l55 lab=ln}
C {lab_pin.sym} 3360 0 0 1 {name=l56 lab=gnd}
T {Nx=1: least current at 0.5 V} 3520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3340 170 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3360 140 0 1 {name=l57 lab=ln}
C {lab_pin.sym} 3320 170 0 0 {name=l58 lab=ln}
C {lab_pin.sym} 3360 200 0 1 {name=l59 lab=lp}
C {lab_pin.sym} 3360 170 0 1 {name=l60 lab=gnd}
T {Nx=1: least current at 0.5 V} 3520 160 0 0 0.2 0.2 {}
T {Knee of 10 uA at 0.65 V (85 C) to 0.79 V (-20
C).
Keep Nx=1, since a larger diode passes more at
0.5 V.} 3200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1800 0 0 {name=MTXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 1770 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 120 1800 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 160 1830 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 160 1800 0 1 {name=l64 lab=vcc}
T {bus xn (ca) to inp in power-down} 320 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1970 0 0 {name=MTXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 1940 0 1 {name=l65 lab=inn}
C {lab_pin.sym} 120 1970 0 0 {name=l66 lab=pdb}
C {lab_pin.sym} 160 2000 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 160 1970 0 1 {name=l68 lab=vcc}
T {bus xp (cb) to inn in power-down} 320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 2140 0 0 {name=MTCB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 2110 0 1 {name=l69 lab=inp}
C {lab_pin.sym} 120 2140 0 0 {name=l70 lab=pdb}
C {lab_pin.sym} 160 2170 0 1 {name=l71 lab=vcb}
C {lab_pin.sym} 160 2140 0 1 {name=l72 lab=vcc}
T {vcb to inp, as its bus xn, in power-down} 320 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 2310 0 0 {name=MTPR l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 2280 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 120 2310 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 160 2340 0 1 {name=l75 lab=pref}
C {lab_pin.sym} 160 2310 0 1 {name=l76 lab=vcc}
T {pref to vcc in power-down: its diode alone leaves it loose} 320 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2480 0 0 {name=MTNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 160 2450 0 1 {name=lnra lab=nref}
C {lab_pin.sym} 120 2480 0 0 {name=lnrb lab=pd}
C {lab_pin.sym} 160 2510 0 1 {name=lnrc lab=gnd}
C {lab_pin.sym} 160 2480 0 1 {name=lnrd lab=gnd}
T {nref to ground in power-down} 320 2470 0 0 0.2 0.2 {}
