v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
vga_outbuf.sch  Output emitter followers into 2 pF
==========================================================} -1000 -560 0 0 0.5 0.5 {}
N -240 -210 -240 -320 {}
N -460 -230 -460 -320 {}
N -240 -150 -240 -90 {}
N -240 -90 -240 -30 {}
N -460 -170 -460 -90 {}
N -460 -90 -320 -90 {}
N -320 -90 -240 -90 {}
N -380 0 -280 0 {}
N -240 30 -240 70 {}
N -240 70 -240 130 {}
N -240 190 -240 300 {}
N -380 160 -280 160 {}
N -240 0 -140 0 {}
N -140 0 -140 160 {}
N -140 160 -140 300 {}
N -240 160 -140 160 {}
N -700 -90 -700 -320 {}
N -700 -60 -660 -60 {}
N -660 -60 -660 -320 {}
N -240 70 -700 70 {}
N -700 70 -700 -30 {}
N -700 70 -840 70 {}
N -840 -60 -740 -60 {}
N 240 -210 240 -320 {}
N 460 -230 460 -320 {}
N 240 -150 240 -90 {}
N 240 -90 240 -30 {}
N 460 -170 460 -90 {}
N 460 -90 320 -90 {}
N 320 -90 240 -90 {}
N 380 0 280 0 {}
N 240 30 240 70 {}
N 240 70 240 130 {}
N 240 190 240 300 {}
N 380 160 280 160 {}
N 240 0 140 0 {}
N 140 0 140 160 {}
N 140 160 140 300 {}
N 240 160 140 160 {}
N 700 -90 700 -320 {}
N 700 -60 660 -60 {}
N 660 -60 660 -320 {}
N 240 70 700 70 {}
N 700 70 700 -30 {}
N 700 70 840 70 {}
N 840 -60 740 -60 {}
N -1000 -320 -700 -320 {}
N -700 -320 -660 -320 {}
N -660 -320 -460 -320 {}
N -460 -320 -240 -320 {}
N -240 -320 240 -320 {}
N 240 -320 460 -320 {}
N 460 -320 660 -320 {}
N 660 -320 700 -320 {}
N -1000 300 -240 300 {}
N -240 300 -140 300 {}
N -140 300 140 300 {}
N 140 300 240 300 {}
C {ipin.sym} -380 0 0 0 {name=p1 lab=lp}
C {ipin.sym} 380 0 0 1 {name=p2 lab=ln}
C {opin.sym} -840 70 0 1 {name=p3 lab=outp}
C {opin.sym} 840 70 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -840 -60 0 0 {name=p8 lab=pdb}
C {iopin.sym} -1000 -320 0 1 {name=p6 lab=vcc}
C {iopin.sym} -1000 300 0 1 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -260 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 0 0 1 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -240 -180 0 1 {name=RCP w=2u l=13.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -180 0 0 {name=RCN w=2u l=13.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 160 0 0 {name=MSP l=2u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 160 0 1 {name=MSN l=2u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {sg13g2_pr/cap_cmim.sym} -460 -200 0 0 {name=CCP model=cap_cmim w=116e-6 l=116e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -200 0 0 {name=CCN model=cap_cmim w=116e-6 l=116e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -60 0 0 {name=MUP l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -60 0 1 {name=MUN l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -320 -90 0 0 {name=l1 lab=cp}
T {Nx=1: 0.3 mA} -380 12 0 0 0.2 0.2 {}
T {1.8 kohm: Vce limit
on overload} -220 -125 0 0 0.2 0.2 {}
T {20 pF: holds the collector through
the pnp clamp's common-mode dip} -600 -250 0 1 0.2 0.2 {}
T {12 units: 0.3 mA PTAT} -220 200 0 0 0.2 0.2 {}
T {1u/5u: weak, outp to vcc
in power-down} -840 -20 0 0 0.2 0.2 {}
C {lab_wire.sym} 320 -90 0 0 {name=l2 lab=cn}
C {lab_pin.sym} 380 160 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 840 -60 0 1 {name=l4 lab=pdb}
T {Nx=1: 0.3 mA} 380 12 0 1 0.2 0.2 {}
T {1.8 kohm: Vce limit
on overload} 220 -125 0 1 0.2 0.2 {}
T {20 pF: holds the collector through
the pnp clamp's common-mode dip} 560 -250 0 0 0.2 0.2 {}
T {12 units: 0.3 mA PTAT} 220 200 0 1 0.2 0.2 {}
T {1u/5u: weak, outn to vcc
in power-down} 840 -20 0 1 0.2 0.2 {}
