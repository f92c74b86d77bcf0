v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_cmfb.sch  Output common-mode feedback amplifier
========================================================} -1480 -640 0 0 0.5 0.5 {}
N -1120 -90 -1120 -130 {}
N -1120 -130 -960 -130 {}
N -960 -130 -960 -90 {}
N -1120 90 -1120 130 {}
N -1120 130 -960 130 {}
N -960 130 -960 90 {}
N -1120 -30 -1120 0 {}
N -1120 0 -1120 30 {}
N -960 -30 -960 0 {}
N -960 0 -960 30 {}
N -1120 0 -960 0 {}
N -1480 -130 -1120 -130 {}
N -1480 130 -1120 130 {}
N -960 0 -320 0 {}
N -320 0 -240 0 {}
N 340 0 240 0 {}
N -200 0 -120 0 {}
N 200 0 120 0 {}
N -200 30 -200 90 {}
N -200 90 -100 90 {}
N -100 90 0 90 {}
N 0 90 60 90 {}
N 60 90 200 90 {}
N 200 90 200 30 {}
N 0 90 0 150 {}
N -120 180 -40 180 {}
N 0 210 0 320 {}
N 0 180 40 180 {}
N 40 180 40 320 {}
N -200 -250 -200 -400 {}
N 200 -250 200 -400 {}
N -200 -220 -240 -220 {}
N -240 -220 -240 -400 {}
N 200 -220 240 -220 {}
N 240 -220 240 -400 {}
N -160 -220 160 -220 {}
N -160 -220 -160 -150 {}
N -160 -150 -200 -150 {}
N -200 -190 -200 -150 {}
N -200 -150 -200 -120 {}
N -200 -120 -200 -100 {}
N -200 -100 -200 -30 {}
N 200 -190 200 -100 {}
N 200 -100 200 -30 {}
N 200 -100 460 -100 {}
N 460 -100 560 -100 {}
N 460 -250 460 -400 {}
N 460 -220 500 -220 {}
N 500 -220 500 -400 {}
N 460 -190 460 -100 {}
N 380 -220 420 -220 {}
N -440 -250 -440 -400 {}
N -440 -220 -480 -220 {}
N -480 -220 -480 -400 {}
N -440 -190 -440 -120 {}
N -440 -120 -200 -120 {}
N -400 -220 -340 -220 {}
N 740 -250 740 -400 {}
N 740 -220 780 -220 {}
N 780 -220 780 -400 {}
N 740 -190 740 120 {}
N 740 120 60 120 {}
N 60 120 60 90 {}
N 660 -220 700 -220 {}
N 1020 -110 1020 -400 {}
N 1020 -80 1060 -80 {}
N 1060 -80 1060 -400 {}
N 1020 150 1020 320 {}
N 1020 120 1060 120 {}
N 1060 120 1060 320 {}
N 1020 -50 1020 20 {}
N 1020 20 1020 90 {}
N 980 -80 940 -80 {}
N 940 -80 940 20 {}
N 940 20 940 120 {}
N 940 120 980 120 {}
N 880 20 940 20 {}
N 1020 20 1120 20 {}
N -1480 -400 -480 -400 {}
N -480 -400 -440 -400 {}
N -440 -400 -240 -400 {}
N -240 -400 -200 -400 {}
N -200 -400 200 -400 {}
N 200 -400 240 -400 {}
N 240 -400 460 -400 {}
N 460 -400 500 -400 {}
N 500 -400 740 -400 {}
N 740 -400 780 -400 {}
N 780 -400 1020 -400 {}
N 1020 -400 1060 -400 {}
N -1480 320 0 320 {}
N 0 320 40 320 {}
N 40 320 1020 320 {}
N 1020 320 1060 320 {}
C {ipin.sym} -1480 -130 0 0 {name=p1 lab=outp}
C {ipin.sym} -1480 130 0 0 {name=p2 lab=outn}
C {ipin.sym} 340 0 0 1 {name=p3 lab=vcm}
C {ipin.sym} -120 180 0 0 {name=p4 lab=vbn}
C {ipin.sym} 880 20 0 0 {name=p5 lab=pd}
C {opin.sym} 560 -100 0 0 {name=p6 lab=vcmfb}
C {iopin.sym} -1480 -400 0 1 {name=p7 lab=vcc}
C {iopin.sym} -1480 320 0 1 {name=p8 lab=gnd}
C {sg13g2_pr/rppd.sym} -960 -60 0 0 {name=RSP w=0.5u l=194u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -960 60 2 1 {name=RSN w=0.5u l=194u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1120 -60 0 0 {name=CSP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1120 60 2 1 {name=CSN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 0 0 0 {name=MIP l=1u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 1 {name=MIN l=1u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 180 0 0 {name=MTAIL l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -220 0 1 {name=MLD l=1u w=192u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=65.28p ad=65.28p ps=384.68u pd=384.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -220 0 0 {name=MLO l=1u w=192u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=65.28p ad=65.28p ps=384.68u pd=384.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -220 0 0 {name=MPD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -80 0 0 {name=MINVP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -220 0 0 {name=MTT l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -220 0 1 {name=MTM l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {100 kohm: light load on outputs} -780 -85 0 0 0.2 0.2 {}
T {100 kohm: light load on outputs} -780 70 0 0 0.2 0.2 {}
T {12 x 12 um: cancels sense pole} -1460 -110 0 0 0.2 0.2 {}
T {12 x 12 um: cancels sense pole} -1460 90 0 0 0.2 0.2 {}
C {lab_wire.sym} -320 0 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -120 0 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=gnd}
T {48/1: gm and offset} -380 40 0 0 0.2 0.2 {}
T {48/1: gm and offset} 260 40 0 0 0.2 0.2 {}
C {lab_wire.sym} -100 90 0 0 {name=l4 lab=tail}
T {4 units: 100 uA,
trim slew at wake} -240 220 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 -100 1 0 {name=l5 lab=mirror}
T {2 wide units:
trim is a 7.5x mirror} -140 -320 0 0 0.2 0.2 {}
T {2 wide units:
matches MLD} 60 -320 0 0 0.2 0.2 {}
T {Wide unit: w=96u l=1u ng=4 per 25 uA, as in
vga_load.} -240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -220 0 0 {name=l6 lab=pdb}
T {4/0.45: trim off
in power-down} 480 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 -220 0 1 {name=l7 lab=pdb}
T {mirror to vcc
in power-down} -640 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -220 0 0 {name=l8 lab=pdb}
T {tail to vcc in power-down,
so MIP and MIN see no gate drive} 480 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 20 0 1 {name=l9 lab=pdb}
T {minimum size} 1120 -90 0 0 0.2 0.2 {}
T {minimum size} 1120 110 0 0 0.2 0.2 {}
