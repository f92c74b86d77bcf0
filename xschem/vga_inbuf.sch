v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {===============================================================
vga_inbuf.sch  Input emitter followers with cascoded collectors
===============================================================} -600 -700 0 0 0.5 0.5 {}
T {Self-heating off (selft=0) on all 24 devices: about 70 uW an instance
at 27 C, and the follower current and Vce barely move with the signal,
so the 0.8 K rise moves no figure.} -600 -580 0 0 0.25 0.25 {}
T {6 inst: VBE equal to follower} -380 -212 0 0 0.2 0.2 {}
T {6 inst: noise, 86 uA each} -380 -92 0 0 0.2 0.2 {}
T {ladder P top to inp
in power-down} -680 110 0 1 0.2 0.2 {}
T {------------------------
inp follower
------------------------} -760 -470 0 0 0.3 0.3 {}
T {6 inst: VBE equal to follower} 380 -212 0 1 0.2 0.2 {}
T {6 inst: noise, 86 uA each} 380 -92 0 1 0.2 0.2 {}
T {ladder N top to inn
in power-down} 680 110 0 0 0.2 0.2 {}
T {------------------------
inn follower
------------------------} 520 -470 0 0 0.3 0.3 {}
T {Cascode base at vcc holds the follower Vce near vcc - vin,
so a large input swing cannot push it past 1.6 V.} -190 -300 0 0 0.2 0.2 {}
N -760 -320 -540 -320 {}
N -760 -80 -620 -80 {}
N -760 320 -700 320 {}
N -700 20 -700 320 {}
N -700 20 -660 20 {}
N -700 320 700 320 {}
N -620 -80 -620 -10 {}
N -620 -80 -520 -80 {}
N -620 20 -540 20 {}
N -620 50 -620 100 {}
N -620 100 -480 100 {}
N -540 -320 -540 -200 {}
N -540 -320 -480 -320 {}
N -540 -200 -540 20 {}
N -480 -320 -480 -230 {}
N -480 -320 480 -320 {}
N -480 -200 -400 -200 {}
N -480 -170 -480 -110 {}
N -480 -80 -400 -80 {}
N -480 -50 -480 100 {}
N -480 100 -480 160 {}
N -400 -200 -400 -80 {}
N -400 -80 -400 220 {}
N -400 220 0 220 {}
N 0 220 0 260 {}
N 0 220 400 220 {}
N 400 -200 400 -80 {}
N 400 -200 480 -200 {}
N 400 -80 400 220 {}
N 400 -80 480 -80 {}
N 480 -320 480 -230 {}
N 480 -320 540 -320 {}
N 480 -170 480 -110 {}
N 480 -50 480 100 {}
N 480 100 480 160 {}
N 480 100 620 100 {}
N 520 -80 620 -80 {}
N 540 -320 540 -200 {}
N 540 -200 540 20 {}
N 540 20 620 20 {}
N 620 -80 620 -10 {}
N 620 -80 760 -80 {}
N 620 50 620 100 {}
N 660 20 700 20 {}
N 700 20 700 320 {}
T {Cascode base at vcc through MKP awake, and at the input through MJP
in power-down, with the follower collector held at the input by MHP,
so no node floats asleep. MJP 0.5u/20u: slow on purpose, so the base
falls over about 100 ns, after the follower current has stopped, and
the follower collector never drops below the input.} -1160 -440 0 0 0.2 0.2 {}
T {pd_local: pdb inverted here for MKP and MKN} -120 -640 0 0 0.2 0.2 {}
C {ipin.sym} -760 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} 760 -80 0 1 {name=p2 lab=inn}
C {iopin.sym} -480 160 0 0 {name=p3 lab=ep}
C {iopin.sym} 480 160 0 1 {name=p4 lab=en}
C {ipin.sym} -760 320 0 0 {name=p7 lab=pdb}
C {iopin.sym} -760 -320 0 1 {name=p5 lab=vcc}
C {iopin.sym} 0 260 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -500 -200 0 0 {name=QCp[5:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} -500 -80 0 0 {name=QFp[5:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 20 0 0 {name=MTP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -480 -140 0 0 {name=l1 sig_type=std_logic lab=collector_p}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 1 {name=QCn[5:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 500 -80 0 1 {name=QFn[5:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 20 0 1 {name=MTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 480 -140 0 1 {name=l2 sig_type=std_logic lab=collector_n}
N -980 -330 -980 -350 {}
N -980 -270 -980 -250 {}
N -1020 -300 -1040 -300 {}
N -980 -300 -960 -300 {}
N -980 -190 -980 -210 {}
N -980 -130 -980 -110 {}
N -1020 -160 -1040 -160 {}
N -980 -160 -960 -160 {}
N -980 -50 -980 -70 {}
N -980 10 -980 30 {}
N -1020 -20 -1040 -20 {}
N -980 -20 -960 -20 {}
N 1020 -330 1020 -350 {}
N 1020 -270 1020 -250 {}
N 980 -300 960 -300 {}
N 1020 -300 1040 -300 {}
N 1020 -190 1020 -210 {}
N 1020 -130 1020 -110 {}
N 980 -160 960 -160 {}
N 1020 -160 1040 -160 {}
N 1020 -50 1020 -70 {}
N 1020 10 1020 30 {}
N 980 -20 960 -20 {}
N 1020 -20 1040 -20 {}
N 20 -590 20 -610 {}
N 20 -530 20 -510 {}
N -20 -560 -40 -560 {}
N 20 -560 40 -560 {}
N 20 -470 20 -490 {}
N 20 -410 20 -390 {}
N -20 -440 -40 -440 {}
N 20 -440 40 -440 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -300 0 0 {name=MKP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -980 -350 0 0 {name=lmkp0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -980 -250 0 0 {name=lmkp1 sig_type=std_logic lab=cascode_base_p}
C {lab_pin.sym} -1040 -300 0 1 {name=lmkp2 sig_type=std_logic lab=pd_local}
C {lab_pin.sym} -960 -300 0 0 {name=lmkp3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -160 0 0 {name=MJP l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -980 -210 0 0 {name=lmjp0 sig_type=std_logic lab=inp}
C {lab_pin.sym} -980 -110 0 0 {name=lmjp1 sig_type=std_logic lab=cascode_base_p}
C {lab_pin.sym} -1040 -160 0 1 {name=lmjp2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -960 -160 0 0 {name=lmjp3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -20 0 0 {name=MHP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -980 -70 0 0 {name=lmhp0 sig_type=std_logic lab=inp}
C {lab_pin.sym} -980 30 0 0 {name=lmhp1 sig_type=std_logic lab=collector_p}
C {lab_pin.sym} -1040 -20 0 1 {name=lmhp2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -960 -20 0 0 {name=lmhp3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MKN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 -350 0 0 {name=lmkn0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1020 -250 0 0 {name=lmkn1 sig_type=std_logic lab=cascode_base_n}
C {lab_pin.sym} 960 -300 0 1 {name=lmkn2 sig_type=std_logic lab=pd_local}
C {lab_pin.sym} 1040 -300 0 0 {name=lmkn3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=MJN l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -210 0 0 {name=lmjn0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -110 0 0 {name=lmjn1 sig_type=std_logic lab=cascode_base_n}
C {lab_pin.sym} 960 -160 0 1 {name=lmjn2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1040 -160 0 0 {name=lmjn3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -20 0 0 {name=MHN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -70 0 0 {name=lmhn0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=lmhn1 sig_type=std_logic lab=collector_n}
C {lab_pin.sym} 960 -20 0 1 {name=lmhn2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1040 -20 0 0 {name=lmhn3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -610 0 0 {name=lmip0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 -510 0 0 {name=lmip1 sig_type=std_logic lab=pd_local}
C {lab_pin.sym} -40 -560 0 1 {name=lmip2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 40 -560 0 0 {name=lmip3 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -490 0 0 {name=lmin0 sig_type=std_logic lab=pd_local}
C {lab_pin.sym} 20 -390 0 0 {name=lmin1 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -40 -440 0 1 {name=lmin2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 40 -440 0 0 {name=lmin3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -520 -200 0 1 {name=lcbp sig_type=std_logic lab=cascode_base_p}
C {lab_pin.sym} 520 -200 0 0 {name=lcbn sig_type=std_logic lab=cascode_base_n}
