v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
vga_outbuf.sch  Output emitter followers into 2 pF
==========================================================} -600 -700 0 0 0.5 0.5 {}
T {------------------------
Ports
------------------------} -600 -450 0 0 0.3 0.3 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=lp}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=ln}
C {opin.sym} -560 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -560 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=vbn}
C {ipin.sym} -560 -90 0 0 {name=p8 lab=pdb}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=gnd}
T {------------------------
Followers
------------------------} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -30 0 1 {name=l1 lab=cp}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=lp}
C {lab_pin.sym} 160 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=gnd}
T {Nx=1: 0.3 mA} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 140 170 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 140 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=ln}
C {lab_pin.sym} 160 200 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 160 170 0 1 {name=l8 lab=gnd}
T {Nx=1: 0.3 mA} 320 160 0 0 0.2 0.2 {}
T {------------------------
Collector resistors
------------------------} 640 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RCP w=2u l=13.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 780 30 0 1 {name=l10 lab=cp}
T {1.8 kohm: Vce limit on overload} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 170 0 0 {name=RCN w=2u l=13.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 140 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 780 200 0 1 {name=l12 lab=cn}
T {1.8 kohm: Vce limit on overload} 960 160 0 0 0.2 0.2 {}
T {------------------------
Sinks
------------------------} 1280 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=MSP l=2u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {lab_pin.sym} 1440 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1400 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1440 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1440 0 0 1 {name=l16 lab=gnd}
T {12 units: 0.3 mA PTAT} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 170 0 0 {name=MSN l=2u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {lab_pin.sym} 1440 140 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 1400 170 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1440 200 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1440 170 0 1 {name=l20 lab=gnd}
T {12 units: 0.3 mA PTAT} 1600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 340 0 0 {name=CCP model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 310 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 780 370 0 1 {name=l22 lab=cp}
T {10 pF: holds the collector through a clamped edge} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 510 0 0 {name=CCN model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 480 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 780 540 0 1 {name=l24 lab=cn}
T {10 pF: holds the collector through a clamped edge} 960 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 340 0 0 {name=MUP l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 310 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1400 340 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 1440 370 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1440 340 0 1 {name=l28 lab=vcc}
T {1u/5u: weak, outp to vcc in power-down} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 510 0 0 {name=MUN l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 480 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 1400 510 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 1440 540 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1440 510 0 1 {name=l32 lab=vcc}
T {1u/5u: weak, outn to vcc in power-down} 1600 500 0 0 0.2 0.2 {}
