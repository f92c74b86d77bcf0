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
N -540 -200 -520 -200 {}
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
N 520 -200 540 -200 {}
N 520 -80 620 -80 {}
N 540 -320 540 -200 {}
N 540 -200 540 20 {}
N 540 20 620 20 {}
N 620 -80 620 -10 {}
N 620 -80 760 -80 {}
N 620 50 620 100 {}
N 660 20 700 20 {}
N 700 20 700 320 {}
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
