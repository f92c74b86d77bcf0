v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {===============================================================
vga_inbuf.sch  Input emitter followers with cascoded collectors
===============================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=ep}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=en}
C {ipin.sym} -560 -120 0 0 {name=p7 lab=pdb}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=vcc}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=gnd}
T {------------------------
inp follower
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QCp[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vcc}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=collector_p}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=gnd}
T {6 inst: VBE equal to follower} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 170 0 0 {name=QFp[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=collector_p}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=ep}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {6 inst: noise, 86 uA each} 320 160 0 0 0.2 0.2 {}
T {------------------------
inn follower
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QCn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=collector_n}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=gnd}
T {6 inst: VBE equal to follower} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 170 0 0 {name=QFn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 140 0 1 {name=l13 lab=collector_n}
C {lab_pin.sym} 760 170 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 200 0 1 {name=l15 lab=en}
C {lab_pin.sym} 800 170 0 1 {name=l16 lab=gnd}
T {6 inst: noise, 86 uA each} 960 160 0 0 0.2 0.2 {}
T {Cascode base at vcc holds the follower Vce near
vcc - vin
so a large input swing cannot push it past 1.6
V.} 640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 420 0 0 {name=MTP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 160 390 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 120 420 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 160 450 0 1 {name=l19 lab=ep}
C {lab_pin.sym} 160 420 0 1 {name=l20 lab=vcc}
T {ladder P top to inp in power-down} 320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 420 0 0 {name=MTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 390 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 760 420 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 800 450 0 1 {name=l23 lab=en}
C {lab_pin.sym} 800 420 0 1 {name=l24 lab=vcc}
T {ladder N top to inn in power-down} 960 410 0 0 0.2 0.2 {}
