v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_cmfb.sch  Output common-mode feedback amplifier
========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=outn}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=vcm}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=vbn}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=pd}
C {opin.sym} -560 -150 0 0 {name=p6 lab=vcmfb}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=vcc}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=gnd}
T {------------------------
Common-mode sense
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=RSP w=0.5u l=194u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 140 30 0 1 {name=l2 lab=sense}
T {100 kohm: light load on outputs} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 140 170 0 0 {name=RSN w=0.5u l=194u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 140 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=sense}
T {100 kohm: light load on outputs} 320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 340 0 0 {name=CSP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 140 310 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 140 370 0 1 {name=l6 lab=sense}
T {12 x 12 um: cancels sense pole} 320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 510 0 0 {name=CSN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 140 480 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 140 540 0 1 {name=l8 lab=sense}
T {12 x 12 um: cancels sense pole} 320 500 0 0 0.2 0.2 {}
T {------------------------
Error amplifier
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MIP l=1u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=gnd}
T {48/1: gm and offset} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 170 0 0 {name=MIN l=1u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {lab_pin.sym} 800 140 0 1 {name=l13 lab=vcmfb}
C {lab_pin.sym} 760 170 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 800 200 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 800 170 0 1 {name=l16 lab=gnd}
T {48/1: gm and offset} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 340 0 0 {name=MTAIL l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 800 310 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 760 340 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 800 370 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 800 340 0 1 {name=l20 lab=gnd}
T {4 units: 100 uA, trim slew at wake} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 510 0 0 {name=MLD l=1u w=192u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=65.28p ad=65.28p ps=384.68u pd=384.68u}
C {lab_pin.sym} 800 480 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 760 510 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 800 540 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 800 510 0 1 {name=l24 lab=vcc}
T {2 wide units: trim is a 7.5x mirror} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 680 0 0 {name=MLO l=1u w=192u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=65.28p ad=65.28p ps=384.68u pd=384.68u}
C {lab_pin.sym} 800 650 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 760 680 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 800 710 0 1 {name=l27 lab=vcmfb}
C {lab_pin.sym} 800 680 0 1 {name=l28 lab=vcc}
T {2 wide units: matches MLD} 960 670 0 0 0.2 0.2 {}
T {Wide unit: w=96u l=1u ng=4 per 25 uA, as in
vga_load.} 640 830 0 0 0.2 0.2 {}
T {------------------------
Power-down
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1440 -30 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 1400 0 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 1440 30 0 1 {name=l31 lab=vcmfb}
C {lab_pin.sym} 1440 0 0 1 {name=l32 lab=vcc}
T {4/0.45: trim off in power-down} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 170 0 0 {name=MINVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 140 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1400 170 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1440 200 0 1 {name=l35 lab=pdb}
C {lab_pin.sym} 1440 170 0 1 {name=l36 lab=vcc}
T {minimum size} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 340 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 310 0 1 {name=l37 lab=pdb}
C {lab_pin.sym} 1400 340 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1440 370 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1440 340 0 1 {name=l40 lab=gnd}
T {minimum size} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 510 0 0 {name=MTT l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 480 0 1 {name=ltta lab=vcc}
C {lab_pin.sym} 1400 510 0 0 {name=lttb lab=pdb}
C {lab_pin.sym} 1440 540 0 1 {name=lttc lab=tail}
C {lab_pin.sym} 1440 510 0 1 {name=lttd lab=vcc}
T {tail to vcc in power-down, so MIP and MIN see no gate drive} 1600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 680 0 0 {name=MTM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1440 650 0 1 {name=ltma lab=vcc}
C {lab_pin.sym} 1400 680 0 0 {name=ltmb lab=pdb}
C {lab_pin.sym} 1440 710 0 1 {name=ltmc lab=mirror}
C {lab_pin.sym} 1440 680 0 1 {name=ltmd lab=vcc}
T {mirror to vcc in power-down} 1600 670 0 0 0.2 0.2 {}
