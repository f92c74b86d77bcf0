v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {=========================================================
vga_pairs.sch  Sixteen offset npn pairs with PTAT tails
=========================================================} -240 -460 0 0 0.5 0.5 {}
T {Self-heating stays at the kit default (selft=1), as in the extracted array,
whose netlist carries Nx alone. The rise is at most 0.12 K (11 uW an instance at 27 C).} -240 -300 0 0 0.25 0.25 {}
N 20 -30 20 -160 {}
N 260 -30 260 -120 {}
N -80 0 -20 0 {}
N 300 0 360 0 {}
N 20 0 140 0 {}
N 140 0 260 0 {}
N 140 0 140 30 {}
N 20 30 20 60 {}
N 20 60 80 60 {}
N 80 60 140 60 {}
N 140 60 260 60 {}
N 260 60 260 30 {}
N 140 60 140 120 {}
N 100 150 60 150 {}
N 60 150 60 240 {}
N 140 180 140 210 {}
N 140 210 140 280 {}
N 140 150 180 150 {}
N 180 150 180 210 {}
N 180 210 140 210 {}
N 620 -30 620 -160 {}
N 860 -30 860 -120 {}
N 520 0 580 0 {}
N 900 0 960 0 {}
N 620 0 740 0 {}
N 740 0 860 0 {}
N 740 0 740 30 {}
N 620 30 620 60 {}
N 620 60 680 60 {}
N 680 60 740 60 {}
N 740 60 860 60 {}
N 860 60 860 30 {}
N 740 60 740 120 {}
N 700 150 660 150 {}
N 660 150 660 240 {}
N 740 180 740 210 {}
N 740 210 740 280 {}
N 740 150 780 150 {}
N 780 150 780 210 {}
N 780 210 740 210 {}
N 1220 -30 1220 -160 {}
N 1460 -30 1460 -120 {}
N 1120 0 1180 0 {}
N 1500 0 1560 0 {}
N 1220 0 1340 0 {}
N 1340 0 1460 0 {}
N 1340 0 1340 30 {}
N 1220 30 1220 60 {}
N 1220 60 1280 60 {}
N 1280 60 1340 60 {}
N 1340 60 1460 60 {}
N 1460 60 1460 30 {}
N 1340 60 1340 120 {}
N 1300 150 1260 150 {}
N 1260 150 1260 240 {}
N 1340 180 1340 210 {}
N 1340 210 1340 280 {}
N 1340 150 1380 150 {}
N 1380 150 1380 210 {}
N 1380 210 1340 210 {}
N 1820 -30 1820 -160 {}
N 2060 -30 2060 -120 {}
N 1720 0 1780 0 {}
N 2100 0 2160 0 {}
N 1820 0 1940 0 {}
N 1940 0 2060 0 {}
N 1940 0 1940 30 {}
N 1820 30 1820 60 {}
N 1820 60 1880 60 {}
N 1880 60 1940 60 {}
N 1940 60 2060 60 {}
N 2060 60 2060 30 {}
N 1940 60 1940 120 {}
N 1900 150 1860 150 {}
N 1860 150 1860 240 {}
N 1940 180 1940 210 {}
N 1940 210 1940 280 {}
N 1940 150 1980 150 {}
N 1980 150 1980 210 {}
N 1980 210 1940 210 {}
N 2420 -30 2420 -160 {}
N 2660 -30 2660 -120 {}
N 2320 0 2380 0 {}
N 2700 0 2760 0 {}
N 2420 0 2540 0 {}
N 2540 0 2660 0 {}
N 2540 0 2540 30 {}
N 2420 30 2420 60 {}
N 2420 60 2480 60 {}
N 2480 60 2540 60 {}
N 2540 60 2660 60 {}
N 2660 60 2660 30 {}
N 2540 60 2540 120 {}
N 2500 150 2460 150 {}
N 2460 150 2460 240 {}
N 2540 180 2540 210 {}
N 2540 210 2540 280 {}
N 2540 150 2580 150 {}
N 2580 150 2580 210 {}
N 2580 210 2540 210 {}
N 3020 -30 3020 -160 {}
N 3260 -30 3260 -120 {}
N 2920 0 2980 0 {}
N 3300 0 3360 0 {}
N 3020 0 3140 0 {}
N 3140 0 3260 0 {}
N 3140 0 3140 30 {}
N 3020 30 3020 60 {}
N 3020 60 3080 60 {}
N 3080 60 3140 60 {}
N 3140 60 3260 60 {}
N 3260 60 3260 30 {}
N 3140 60 3140 120 {}
N 3100 150 3060 150 {}
N 3060 150 3060 240 {}
N 3140 180 3140 210 {}
N 3140 210 3140 280 {}
N 3140 150 3180 150 {}
N 3180 150 3180 210 {}
N 3180 210 3140 210 {}
N 3620 -30 3620 -160 {}
N 3860 -30 3860 -120 {}
N 3520 0 3580 0 {}
N 3900 0 3960 0 {}
N 3620 0 3740 0 {}
N 3740 0 3860 0 {}
N 3740 0 3740 30 {}
N 3620 30 3620 60 {}
N 3620 60 3680 60 {}
N 3680 60 3740 60 {}
N 3740 60 3860 60 {}
N 3860 60 3860 30 {}
N 3740 60 3740 120 {}
N 3700 150 3660 150 {}
N 3660 150 3660 240 {}
N 3740 180 3740 210 {}
N 3740 210 3740 280 {}
N 3740 150 3780 150 {}
N 3780 150 3780 210 {}
N 3780 210 3740 210 {}
N 4220 -30 4220 -160 {}
N 4460 -30 4460 -120 {}
N 4120 0 4180 0 {}
N 4500 0 4560 0 {}
N 4220 0 4340 0 {}
N 4340 0 4460 0 {}
N 4340 0 4340 30 {}
N 4220 30 4220 60 {}
N 4220 60 4280 60 {}
N 4280 60 4340 60 {}
N 4340 60 4460 60 {}
N 4460 60 4460 30 {}
N 4340 60 4340 120 {}
N 4300 150 4260 150 {}
N 4260 150 4260 240 {}
N 4340 180 4340 210 {}
N 4340 210 4340 280 {}
N 4340 150 4380 150 {}
N 4380 150 4380 210 {}
N 4380 210 4340 210 {}
N -240 -160 20 -160 {}
N 20 -160 620 -160 {}
N 620 -160 1220 -160 {}
N 1220 -160 1820 -160 {}
N 1820 -160 2420 -160 {}
N 2420 -160 3020 -160 {}
N 3020 -160 3620 -160 {}
N 3620 -160 4220 -160 {}
N -240 -120 260 -120 {}
N 260 -120 860 -120 {}
N 860 -120 1460 -120 {}
N 1460 -120 2060 -120 {}
N 2060 -120 2660 -120 {}
N 2660 -120 3260 -120 {}
N 3260 -120 3860 -120 {}
N 3860 -120 4460 -120 {}
N -240 240 60 240 {}
N 60 240 660 240 {}
N 660 240 1260 240 {}
N 1260 240 1860 240 {}
N 1860 240 2460 240 {}
N 2460 240 3060 240 {}
N 3060 240 3660 240 {}
N 3660 240 4260 240 {}
N -240 280 140 280 {}
N 140 280 740 280 {}
N 740 280 1340 280 {}
N 1340 280 1940 280 {}
N 1940 280 2540 280 {}
N 2540 280 3140 280 {}
N 3140 280 3740 280 {}
N 3740 280 4340 280 {}
N 20 870 20 740 {}
N 260 870 260 780 {}
N -80 900 -20 900 {}
N 300 900 360 900 {}
N 20 900 140 900 {}
N 140 900 260 900 {}
N 140 900 140 930 {}
N 20 930 20 960 {}
N 20 960 80 960 {}
N 80 960 140 960 {}
N 140 960 260 960 {}
N 260 960 260 930 {}
N 140 960 140 1020 {}
N 100 1050 60 1050 {}
N 60 1050 60 1140 {}
N 140 1080 140 1110 {}
N 140 1110 140 1180 {}
N 140 1050 180 1050 {}
N 180 1050 180 1110 {}
N 180 1110 140 1110 {}
N 620 870 620 740 {}
N 860 870 860 780 {}
N 520 900 580 900 {}
N 900 900 960 900 {}
N 620 900 740 900 {}
N 740 900 860 900 {}
N 740 900 740 930 {}
N 620 930 620 960 {}
N 620 960 680 960 {}
N 680 960 740 960 {}
N 740 960 860 960 {}
N 860 960 860 930 {}
N 740 960 740 1020 {}
N 700 1050 660 1050 {}
N 660 1050 660 1140 {}
N 740 1080 740 1110 {}
N 740 1110 740 1180 {}
N 740 1050 780 1050 {}
N 780 1050 780 1110 {}
N 780 1110 740 1110 {}
N 1220 870 1220 740 {}
N 1460 870 1460 780 {}
N 1120 900 1180 900 {}
N 1500 900 1560 900 {}
N 1220 900 1340 900 {}
N 1340 900 1460 900 {}
N 1340 900 1340 930 {}
N 1220 930 1220 960 {}
N 1220 960 1280 960 {}
N 1280 960 1340 960 {}
N 1340 960 1460 960 {}
N 1460 960 1460 930 {}
N 1340 960 1340 1020 {}
N 1300 1050 1260 1050 {}
N 1260 1050 1260 1140 {}
N 1340 1080 1340 1110 {}
N 1340 1110 1340 1180 {}
N 1340 1050 1380 1050 {}
N 1380 1050 1380 1110 {}
N 1380 1110 1340 1110 {}
N 1820 870 1820 740 {}
N 2060 870 2060 780 {}
N 1720 900 1780 900 {}
N 2100 900 2160 900 {}
N 1820 900 1940 900 {}
N 1940 900 2060 900 {}
N 1940 900 1940 930 {}
N 1820 930 1820 960 {}
N 1820 960 1880 960 {}
N 1880 960 1940 960 {}
N 1940 960 2060 960 {}
N 2060 960 2060 930 {}
N 1940 960 1940 1020 {}
N 1900 1050 1860 1050 {}
N 1860 1050 1860 1140 {}
N 1940 1080 1940 1110 {}
N 1940 1110 1940 1180 {}
N 1940 1050 1980 1050 {}
N 1980 1050 1980 1110 {}
N 1980 1110 1940 1110 {}
N 2420 870 2420 740 {}
N 2660 870 2660 780 {}
N 2320 900 2380 900 {}
N 2700 900 2760 900 {}
N 2420 900 2540 900 {}
N 2540 900 2660 900 {}
N 2540 900 2540 930 {}
N 2420 930 2420 960 {}
N 2420 960 2480 960 {}
N 2480 960 2540 960 {}
N 2540 960 2660 960 {}
N 2660 960 2660 930 {}
N 2540 960 2540 1020 {}
N 2500 1050 2460 1050 {}
N 2460 1050 2460 1140 {}
N 2540 1080 2540 1110 {}
N 2540 1110 2540 1180 {}
N 2540 1050 2580 1050 {}
N 2580 1050 2580 1110 {}
N 2580 1110 2540 1110 {}
N 3020 870 3020 740 {}
N 3260 870 3260 780 {}
N 2920 900 2980 900 {}
N 3300 900 3360 900 {}
N 3020 900 3140 900 {}
N 3140 900 3260 900 {}
N 3140 900 3140 930 {}
N 3020 930 3020 960 {}
N 3020 960 3080 960 {}
N 3080 960 3140 960 {}
N 3140 960 3260 960 {}
N 3260 960 3260 930 {}
N 3140 960 3140 1020 {}
N 3100 1050 3060 1050 {}
N 3060 1050 3060 1140 {}
N 3140 1080 3140 1110 {}
N 3140 1110 3140 1180 {}
N 3140 1050 3180 1050 {}
N 3180 1050 3180 1110 {}
N 3180 1110 3140 1110 {}
N 3620 870 3620 740 {}
N 3860 870 3860 780 {}
N 3520 900 3580 900 {}
N 3900 900 3960 900 {}
N 3620 900 3740 900 {}
N 3740 900 3860 900 {}
N 3740 900 3740 930 {}
N 3620 930 3620 960 {}
N 3620 960 3680 960 {}
N 3680 960 3740 960 {}
N 3740 960 3860 960 {}
N 3860 960 3860 930 {}
N 3740 960 3740 1020 {}
N 3700 1050 3660 1050 {}
N 3660 1050 3660 1140 {}
N 3740 1080 3740 1110 {}
N 3740 1110 3740 1180 {}
N 3740 1050 3780 1050 {}
N 3780 1050 3780 1110 {}
N 3780 1110 3740 1110 {}
N 4220 870 4220 740 {}
N 4460 870 4460 780 {}
N 4120 900 4180 900 {}
N 4500 900 4560 900 {}
N 4220 900 4340 900 {}
N 4340 900 4460 900 {}
N 4340 900 4340 930 {}
N 4220 930 4220 960 {}
N 4220 960 4280 960 {}
N 4280 960 4340 960 {}
N 4340 960 4460 960 {}
N 4460 960 4460 930 {}
N 4340 960 4340 1020 {}
N 4300 1050 4260 1050 {}
N 4260 1050 4260 1140 {}
N 4340 1080 4340 1110 {}
N 4340 1110 4340 1180 {}
N 4340 1050 4380 1050 {}
N 4380 1050 4380 1110 {}
N 4380 1110 4340 1110 {}
N -240 740 20 740 {}
N 20 740 620 740 {}
N 620 740 1220 740 {}
N 1220 740 1820 740 {}
N 1820 740 2420 740 {}
N 2420 740 3020 740 {}
N 3020 740 3620 740 {}
N 3620 740 4220 740 {}
N -240 780 260 780 {}
N 260 780 860 780 {}
N 860 780 1460 780 {}
N 1460 780 2060 780 {}
N 2060 780 2660 780 {}
N 2660 780 3260 780 {}
N 3260 780 3860 780 {}
N 3860 780 4460 780 {}
N -240 1140 60 1140 {}
N 60 1140 660 1140 {}
N 660 1140 1260 1140 {}
N 1260 1140 1860 1140 {}
N 1860 1140 2460 1140 {}
N 2460 1140 3060 1140 {}
N 3060 1140 3660 1140 {}
N 3660 1140 4260 1140 {}
N -240 1180 140 1180 {}
N 140 1180 740 1180 {}
N 740 1180 1340 1180 {}
N 1340 1180 1940 1180 {}
N 1940 1180 2540 1180 {}
N 2540 1180 3140 1180 {}
N 3140 1180 3740 1180 {}
N 3740 1180 4340 1180 {}
N 300 1600 380 1600 {}
N 420 1570 420 1540 {bus=true}
N 420 1540 340 1540 {bus=true}
N 420 1630 420 1660 {bus=true}
N 420 1660 340 1660 {bus=true}
N 420 1600 520 1600 {}
N 2580 1600 2540 1600 {}
N 2540 1600 2540 1540 {}
N 2540 1540 2620 1540 {}
N 2620 1540 2620 1570 {}
N 2480 1540 2540 1540 {}
N 2620 1600 2680 1600 {}
N 2680 1600 2680 1690 {}
N 2620 1630 2620 1660 {}
N 2620 1660 2680 1660 {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=p0}
C {ipin.sym} 520 0 0 0 {name=p2 lab=p1}
C {ipin.sym} 1120 0 0 0 {name=p3 lab=p2}
C {ipin.sym} 1720 0 0 0 {name=p4 lab=p3}
C {ipin.sym} 2320 0 0 0 {name=p5 lab=p4}
C {ipin.sym} 2920 0 0 0 {name=p6 lab=p5}
C {ipin.sym} 3520 0 0 0 {name=p7 lab=p6}
C {ipin.sym} 4120 0 0 0 {name=p8 lab=p7}
C {ipin.sym} -80 900 0 0 {name=p9 lab=p8}
C {ipin.sym} 520 900 0 0 {name=p10 lab=p9}
C {ipin.sym} 1120 900 0 0 {name=p11 lab=p10}
C {ipin.sym} 1720 900 0 0 {name=p12 lab=p11}
C {ipin.sym} 2320 900 0 0 {name=p13 lab=p12}
C {ipin.sym} 2920 900 0 0 {name=p14 lab=p13}
C {ipin.sym} 3520 900 0 0 {name=p15 lab=p14}
C {ipin.sym} 4120 900 0 0 {name=p16 lab=p15}
C {ipin.sym} 4560 900 0 1 {name=p17 lab=n0}
C {ipin.sym} 3960 900 0 1 {name=p18 lab=n1}
C {ipin.sym} 3360 900 0 1 {name=p19 lab=n2}
C {ipin.sym} 2760 900 0 1 {name=p20 lab=n3}
C {ipin.sym} 2160 900 0 1 {name=p21 lab=n4}
C {ipin.sym} 1560 900 0 1 {name=p22 lab=n5}
C {ipin.sym} 960 900 0 1 {name=p23 lab=n6}
C {ipin.sym} 360 900 0 1 {name=p24 lab=n7}
C {ipin.sym} 4560 0 0 1 {name=p25 lab=n8}
C {ipin.sym} 3960 0 0 1 {name=p26 lab=n9}
C {ipin.sym} 3360 0 0 1 {name=p27 lab=n10}
C {ipin.sym} 2760 0 0 1 {name=p28 lab=n11}
C {ipin.sym} 2160 0 0 1 {name=p29 lab=n12}
C {ipin.sym} 1560 0 0 1 {name=p30 lab=n13}
C {ipin.sym} 960 0 0 1 {name=p31 lab=n14}
C {ipin.sym} 360 0 0 1 {name=p32 lab=n15}
C {iopin.sym} -240 -160 0 1 {name=p33 lab=ca}
C {iopin.sym} -240 -120 0 1 {name=p34 lab=cb}
C {ipin.sym} -240 240 0 0 {name=p35 lab=vbt}
C {iopin.sym} -240 280 0 1 {name=p36 lab=gnd}
C {ipin.sym} 300 1600 0 0 {name=p37 lab=pdb}
C {iopin.sym} 520 1600 0 0 {name=p38 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA0[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 280 0 0 1 {name=QB0[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 150 0 0 {name=MT0 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 880 0 0 1 {name=QB1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=MT1 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 0 0 1 {name=QB2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 150 0 0 {name=MT2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QA3[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 1 {name=QB3[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 150 0 0 {name=MT3 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QA4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2680 0 0 1 {name=QB4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 150 0 0 {name=MT4 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QA5[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3280 0 0 1 {name=QB5[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 150 0 0 {name=MT5 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=QA6[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3880 0 0 1 {name=QB6[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 150 0 0 {name=MT6 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=QA7[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4480 0 0 1 {name=QB7[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 150 0 0 {name=MT7 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QA8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 280 900 0 1 {name=QB8[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1050 0 0 {name=MT8 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=QA9[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 880 900 0 1 {name=QB9[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1050 0 0 {name=MT9 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QA10[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 900 0 1 {name=QB10[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1050 0 0 {name=MT10 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=QA11[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2080 900 0 1 {name=QB11[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1050 0 0 {name=MT11 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=QA12[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2680 900 0 1 {name=QB12[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1050 0 0 {name=MT12 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 3000 900 0 0 {name=QA13[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3280 900 0 1 {name=QB13[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1050 0 0 {name=MT13 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 3600 900 0 0 {name=QA14[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3880 900 0 1 {name=QB14[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 1050 0 0 {name=MT14 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/npn13G2.sym} 4200 900 0 0 {name=QA15[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4480 900 0 1 {name=QB15[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 1050 0 0 {name=MT15 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MSE[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 140 30 0 1 {name=l1 lab=gnd}
C {lab_wire.sym} 80 60 0 0 {name=l2 lab=e0}
T {16 inst: mismatch} -140 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 420 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} -120 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 30 0 1 {name=l3 lab=gnd}
C {lab_wire.sym} 680 60 0 0 {name=l4 lab=e1}
T {16 inst: mismatch} 460 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 1020 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 480 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 30 0 1 {name=l5 lab=gnd}
C {lab_wire.sym} 1280 60 0 0 {name=l6 lab=e2}
T {16 inst: mismatch} 1060 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 1620 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 1080 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 30 0 1 {name=l7 lab=gnd}
C {lab_wire.sym} 1880 60 0 0 {name=l8 lab=e3}
T {16 inst: mismatch} 1660 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 2220 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 1680 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 30 0 1 {name=l9 lab=gnd}
C {lab_wire.sym} 2480 60 0 0 {name=l10 lab=e4}
T {16 inst: mismatch} 2260 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 2820 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 2280 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 30 0 1 {name=l11 lab=gnd}
C {lab_wire.sym} 3080 60 0 0 {name=l12 lab=e5}
T {16 inst: mismatch} 2860 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 3420 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 2880 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3740 30 0 1 {name=l13 lab=gnd}
C {lab_wire.sym} 3680 60 0 0 {name=l14 lab=e6}
T {16 inst: mismatch} 3460 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 4020 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 3480 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 30 0 1 {name=l15 lab=gnd}
C {lab_wire.sym} 4280 60 0 0 {name=l16 lab=e7}
T {16 inst: mismatch} 4060 30 0 0 0.2 0.2 {}
T {16 inst: mismatch} 4620 30 0 1 0.2 0.2 {}
T {8 units: 200 uA} 4080 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 930 0 1 {name=l17 lab=gnd}
C {lab_wire.sym} 80 960 0 0 {name=l18 lab=e8}
T {16 inst: mismatch} -140 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 420 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} -120 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 1 {name=l19 lab=gnd}
C {lab_wire.sym} 680 960 0 0 {name=l20 lab=e9}
T {16 inst: mismatch} 460 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 1020 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 480 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 930 0 1 {name=l21 lab=gnd}
C {lab_wire.sym} 1280 960 0 0 {name=l22 lab=e10}
T {16 inst: mismatch} 1060 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 1620 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 1080 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 930 0 1 {name=l23 lab=gnd}
C {lab_wire.sym} 1880 960 0 0 {name=l24 lab=e11}
T {16 inst: mismatch} 1660 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 2220 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 1680 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 930 0 1 {name=l25 lab=gnd}
C {lab_wire.sym} 2480 960 0 0 {name=l26 lab=e12}
T {16 inst: mismatch} 2260 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 2820 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 2280 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 3140 930 0 1 {name=l27 lab=gnd}
C {lab_wire.sym} 3080 960 0 0 {name=l28 lab=e13}
T {16 inst: mismatch} 2860 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 3420 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 2880 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 3740 930 0 1 {name=l29 lab=gnd}
C {lab_wire.sym} 3680 960 0 0 {name=l30 lab=e14}
T {16 inst: mismatch} 3460 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 4020 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 3480 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 930 0 1 {name=l31 lab=gnd}
C {lab_wire.sym} 4280 960 0 0 {name=l32 lab=e15}
T {16 inst: mismatch} 4060 930 0 0 0.2 0.2 {}
T {16 inst: mismatch} 4620 930 0 1 0.2 0.2 {}
T {8 units: 200 uA} 4080 1060 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 740 0 0 {name=l33 lab=ca}
C {lab_pin.sym} -240 780 0 0 {name=l34 lab=cb}
C {lab_pin.sym} -240 1140 0 0 {name=l35 lab=vbt}
C {lab_pin.sym} -240 1180 0 0 {name=l36 lab=gnd}
C {lab_pin.sym} 340 1540 0 0 {name=l37 lab=p15,p14,p13,p12,p11,p10,p9,p8,p7,p6,p5,p4,p3,p2,p1,p0}
C {lab_pin.sym} 340 1660 0 0 {name=l38 lab=e15,e14,e13,e12,e11,e10,e9,e8,e7,e6,e5,e4,e3,e2,e1,e0}
T {emitter to its base in power-down} 480 1640 0 0 0.2 0.2 {}
T {------------------------
Power-down ties
------------------------} -240 1380 0 0 0.3 0.3 {}
T {Each device is 16 separate instances because the
kit draws area mismatch per instance.
Wire loads of the array are left to the
extracted layout.} 900 1500 0 0 0.2 0.2 {}
C {iopin.sym} 2480 1540 0 1 {name=p39 lab=dmy}
C {sg13g2_pr/npn13G2.sym} 2600 1600 0 0 {name=QDUM[31:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2680 1690 0 1 {name=l39 lab=gnd}
T {32 inst: row ends} 2700 1650 0 0 0.2 0.2 {}
T {------------------------
Row dummies
------------------------} 2400 1380 0 0 0.3 0.3 {}
T {The edge dummies of the rows are diodes fed from pdb,
because an npn13G2 left at 0 V stops ngspice's plain
Newton. Each carries about 0.3 uA awake and none in
power-down.} 2400 1740 0 0 0.2 0.2 {}
