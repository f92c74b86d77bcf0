v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vga_bias.sch  PTAT bias, cascode base and power-down
========================================================} -100 -480 0 0 0.5 0.5 {}
T {Self-heating off (selft=0) on every npn of the core, QD and QM:
at most 33 uW an instance at 27 C (QM), a rise under 0.4 K.} 1300 -300 0 0 0.25 0.25 {}
T {------------------------
Power-down control
------------------------} 0 -160 0 0 0.3 0.3 {}
T {min size:
pd inverter} 20 40 0 0 0.2 0.2 {}
T {min size:
NAND of pd and hold} 510 440 0 0 0.2 0.2 {}
T {sets hold in
power-down} 990 88 0 0 0.2 0.2 {}
T {6 uA sink:
releases hold} 990 248 0 0 0.2 0.2 {}
T {min size:
hold inverter} 1080 30 0 0 0.2 0.2 {}
T {------------------------
Cross-quad core
------------------------} 1300 -160 0 0 0.3 0.3 {}
T {32u/2u: low Vov for headroom} 1490 88 0 1 0.2 0.2 {}
T {32u/2u: low Vov
for headroom} 1930 25 0 0 0.2 0.2 {}
T {Level shift keeps Q4 below
1.6 V Vce at 3.45 V.} 2080 205 0 0 0.2 0.2 {}
T {mirror off} 2240 88 0 0 0.2 0.2 {}
T {Closes only once the mirror gate has left vcc,
so Q4 never sees the supply on wake.} 2080 325 0 0 0.2 0.2 {}
T {8 inst: area mismatch averaging} 2080 448 0 0 0.2 0.2 {}
T {16 inst Nx=8: density 1/16} 2080 568 0 0 0.2 0.2 {}
T {5.87 k: 2 VT ln16 at 25 uA} 2080 688 0 0 0.2 0.2 {}
T {shift held at vcc in power-down} 2500 238 0 0 0.2 0.2 {}
T {Q4 collector clamp} 2500 418 0 0 0.2 0.2 {}
T {16 inst Nx=8: density 1/16} 1490 208 0 1 0.2 0.2 {}
T {8 inst: area mismatch averaging} 1490 568 0 1 0.2 0.2 {}
T {core off} 1410 345 0 0 0.2 0.2 {}
T {1u/2u: senses the
mirror turning on} 1752 262 0 0 0.2 0.2 {}
T {shield off in
power-down} 1590 720 0 0 0.2 0.2 {}
T {------------------------
Start-up
------------------------} 2700 -160 0 0 0.3 0.3 {}
T {0.5u/20u: weak pull-up,
under 1 uA while awake} 2900 88 0 0 0.2 0.2 {}
T {kick off in
power-down} 2830 300 0 0 0.2 0.2 {}
T {25 uA: clears kick
once vbn is up} 3030 300 0 0 0.2 0.2 {}
T {2u/1u: pulls the mirror gate into the quad base
while vbn is low. There is no latch, so the off
state is no solution.} 3420 88 0 0 0.2 0.2 {}
T {off in power-down} 3410 288 0 0 0.2 0.2 {}
T {kickpath held low in power-down} 3800 288 0 0 0.2 0.2 {}
T {------------------------
PTAT mirrors
------------------------} 0 1140 0 0 0.3 0.3 {}
T {2 units: 50 uA} 300 1388 0 0 0.2 0.2 {}
T {8u per 25 uA} 230 1600 0 0 0.2 0.2 {}
T {vbn off} 530 1548 0 0 0.2 0.2 {}
T {2 units: 50 uA} 800 1388 0 0 0.2 0.2 {}
T {8u per 25 uA} 730 1600 0 0 0.2 0.2 {}
T {vbt off} 1030 1548 0 0 0.2 0.2 {}
T {16u ng=2 per 25 uA} 1150 1330 0 1 0.2 0.2 {}
T {2 units: 50 uA} 1230 1600 0 0 0.2 0.2 {}
T {5.4 pF: the tails ramp over about
0.3 us at wake, slow enough for
the CMFB trim to follow} 1020 1690 0 0 0.2 0.2 {}
T {on vbt: turns on
with the tails} 1230 1630 0 0 0.2 0.2 {}
T {vbp off} 1520 1388 0 0 0.2 0.2 {}
T {------------------------
Cascode base vcb
------------------------} 1700 1140 0 0 0.3 0.3 {}
T {23 k: vcb = vcc - 0.57 V,
so X tracks vcc} 1980 1388 0 0 0.2 0.2 {}
T {25 uA:
follower replica} 1720 1478 0 1 0.2 0.2 {}
T {25 uA replica sink} 1810 1680 0 0 0.2 0.2 {}
T {1u/2u: slow on purpose, so the follower holds
vcb until the mirror is off.} 1990 1600 0 0 0.2 0.2 {}
T {2 units: follower bias} 2460 1488 0 0 0.2 0.2 {}
T {2x replica: vcb follower} 2370 1690 0 0 0.2 0.2 {}
T {2 pF: base current filter} 2680 1628 0 0 0.2 0.2 {}
T {------------------------
Common-mode reference vcm
------------------------} 2900 1140 0 0 0.3 0.3 {}
T {16 k: 0.55 V plus
density offset} 3150 1388 0 0 0.2 0.2 {}
T {9 uA: PTAT share of the
drop, on vbt to follow
the tails at wake} 3010 1635 0 0 0.2 0.2 {}
T {vcm follower} 3330 1405 0 0 0.2 0.2 {}
T {28 k: CTAT share
of the drop} 3115 1493 0 0 0.2 0.2 {}
T {50 uA follower sink} 3330 1720 0 0 0.2 0.2 {}
T {vcm held at vcc in power-down} 3680 1488 0 0 0.2 0.2 {}
T {------------------------
Fixed-sink reference vbf
------------------------} 4100 1140 0 0 0.3 0.3 {}
T {34.3u: IL0 / 4, about 27 uA} 4300 1388 0 0 0.2 0.2 {}
T {8.42u: a quarter of MFIX} 3900 1660 0 0 0.2 0.2 {}
T {2 pF: holds vbf through
the start-up surge on pgate} 3860 1500 0 0 0.2 0.2 {}
T {4 x 3.3 k: the sinks'
degeneration, times 4} 4380 1760 0 0 0.2 0.2 {}
T {vbf off} 4530 1548 0 0 0.2 0.2 {}
N -60 0 160 0 {}
N -60 820 160 820 {}
N -60 1300 220 1300 {}
N -60 1780 220 1780 {}
N 40 180 100 180 {}
N 100 100 100 180 {}
N 100 100 120 100 {}
N 100 180 100 260 {}
N 100 260 120 260 {}
N 140 1400 180 1400 {}
N 160 0 160 70 {}
N 160 0 440 0 {}
N 160 70 160 100 {}
N 160 130 160 180 {}
N 160 180 160 230 {}
N 160 180 220 180 {}
N 160 260 160 290 {}
N 160 290 160 820 {}
N 160 820 480 820 {}
N 160 1500 160 1560 {}
N 160 1500 220 1500 {}
N 160 1560 180 1560 {}
N 220 1300 220 1370 {}
N 220 1300 720 1300 {}
N 220 1370 220 1400 {}
N 220 1430 220 1470 {}
N 220 1470 220 1500 {}
N 220 1470 460 1470 {}
N 220 1500 220 1530 {}
N 220 1560 220 1590 {}
N 220 1590 220 1780 {}
N 220 1780 460 1780 {}
N 340 180 380 180 {}
N 380 100 380 180 {}
N 380 100 400 100 {}
N 380 180 380 260 {}
N 380 260 440 260 {}
N 380 1560 420 1560 {}
N 440 0 440 70 {}
N 440 0 640 0 {}
N 440 70 440 100 {}
N 440 130 440 170 {}
N 440 170 480 170 {}
N 460 1470 460 1530 {}
N 460 1470 540 1470 {}
N 460 1560 460 1590 {}
N 460 1590 460 1780 {}
N 460 1780 720 1780 {}
N 480 170 480 230 {}
N 480 170 640 170 {}
N 480 260 760 260 {}
N 480 290 480 350 {}
N 480 380 480 410 {}
N 480 410 480 820 {}
N 480 820 760 820 {}
N 520 380 700 380 {}
N 640 0 640 70 {}
N 640 0 920 0 {}
N 640 70 640 100 {}
N 640 130 640 170 {}
N 640 1400 680 1400 {}
N 660 1500 660 1560 {}
N 660 1500 720 1500 {}
N 660 1560 680 1560 {}
N 680 100 700 100 {}
N 700 100 700 180 {}
N 700 180 700 380 {}
N 700 180 920 180 {}
N 720 1300 720 1370 {}
N 720 1300 1220 1300 {}
N 720 1370 720 1400 {}
N 720 1430 720 1470 {}
N 720 1470 720 1500 {}
N 720 1470 960 1470 {}
N 720 1500 720 1530 {}
N 720 1560 720 1590 {}
N 720 1590 720 1780 {}
N 720 1780 960 1780 {}
N 760 260 760 820 {}
N 760 820 920 820 {}
N 840 100 880 100 {}
N 840 260 880 260 {}
N 880 1560 920 1560 {}
N 920 0 920 70 {}
N 920 0 1220 0 {}
N 920 70 920 100 {}
N 920 130 920 180 {}
N 920 180 920 230 {}
N 920 180 1160 180 {}
N 920 260 920 290 {}
N 920 290 920 820 {}
N 920 820 1220 820 {}
N 960 1470 960 1530 {}
N 960 1470 1000 1470 {}
N 1000 1470 1040 1470 {}
N 1000 1470 1000 1610 {}
N 1000 1670 1000 1780 {}
N 960 1560 960 1590 {}
N 960 1590 960 1780 {}
N 960 1780 1000 1780 {}
N 1000 1780 1220 1780 {}
N 1140 1560 1180 1560 {}
N 1160 100 1160 180 {}
N 1160 100 1180 100 {}
N 1160 180 1160 260 {}
N 1160 260 1180 260 {}
N 1160 1400 1160 1460 {}
N 1160 1400 1180 1400 {}
N 1160 1460 1220 1460 {}
N 1220 0 1220 70 {}
N 1220 0 1580 0 {}
N 1220 70 1220 100 {}
N 1220 130 1220 180 {}
N 1220 180 1220 230 {}
N 1220 180 1280 180 {}
N 1220 260 1220 290 {}
N 1220 290 1220 820 {}
N 1220 820 1400 820 {}
N 1220 1300 1220 1370 {}
N 1220 1300 1440 1300 {}
N 1220 1370 1220 1400 {}
N 1220 1430 1220 1460 {}
N 1220 1460 1220 1480 {}
N 1220 1480 1220 1530 {}
N 1220 1480 1440 1480 {}
N 1220 1560 1220 1590 {}
N 1220 1590 1220 1780 {}
N 1220 1780 1800 1780 {}
N 1320 300 1360 300 {}
N 1360 1400 1400 1400 {}
N 1400 180 1400 270 {}
N 1400 180 1580 180 {}
N 1400 300 1400 330 {}
N 1400 330 1400 820 {}
N 1400 820 1500 820 {}
N 1440 1300 1440 1370 {}
N 1440 1300 1800 1300 {}
N 1440 1370 1440 1400 {}
N 1440 1430 1440 1480 {}
N 1440 1480 1500 1480 {}
N 1500 220 1500 820 {}
N 1500 220 1580 220 {}
N 1500 820 1580 820 {}
N 1580 0 1580 70 {}
N 1580 0 1740 0 {}
N 1580 70 1580 100 {}
N 1580 130 1580 160 {}
N 1580 160 1580 180 {}
N 1580 160 1640 160 {}
N 1580 180 1580 190 {}
N 1580 250 1580 530 {}
N 1580 530 1580 550 {}
N 1580 530 1840 530 {}
N 1580 580 1580 610 {}
N 1580 610 1580 820 {}
N 1580 820 1740 820 {}
N 1620 100 1680 100 {}
N 1620 220 1640 220 {}
N 1620 580 1660 580 {}
N 1640 160 1640 220 {}
N 1640 220 1640 460 {}
N 1640 460 1880 460 {}
N 1660 510 1660 580 {}
N 1660 510 1920 510 {}
N 1660 680 1700 680 {}
N 1680 100 1680 220 {}
N 1680 100 1860 100 {}
N 1680 220 1700 220 {}
N 1720 1640 1760 1640 {}
N 1740 0 1740 190 {}
N 1740 0 1920 0 {}
N 1740 190 1740 220 {}
N 1740 250 1740 340 {}
N 1740 340 1740 650 {}
N 1740 340 1880 340 {}
N 1740 680 1740 710 {}
N 1740 710 1740 820 {}
N 1740 820 1920 820 {}
N 1740 1490 1740 1550 {}
N 1740 1490 1760 1490 {}
N 1740 1550 1800 1550 {}
N 1800 1300 1800 1370 {}
N 1800 1300 1960 1300 {}
N 1800 1430 1800 1460 {}
N 1800 1490 1960 1490 {}
N 1800 1520 1800 1550 {}
N 1800 1550 1800 1580 {}
N 1800 1580 1800 1610 {}
N 1800 1580 2120 1580 {}
N 1800 1640 1800 1670 {}
N 1800 1670 1800 1780 {}
N 1800 1780 2360 1780 {}
N 1840 530 1840 580 {}
N 1840 580 1880 580 {}
N 1860 100 1860 150 {}
N 1860 100 1880 100 {}
N 1860 150 1860 220 {}
N 1860 150 1920 150 {}
N 1860 220 1880 220 {}
N 1920 0 1920 70 {}
N 1920 0 2160 0 {}
N 1920 70 1920 100 {}
N 1920 130 1920 150 {}
N 1920 150 1920 170 {}
N 1920 170 1920 190 {}
N 1920 170 2160 170 {}
N 1920 220 2000 220 {}
N 1920 250 1920 280 {}
N 1920 280 1920 310 {}
N 1920 280 2420 280 {}
N 1920 340 2000 340 {}
N 1920 370 1920 400 {}
N 1920 400 1920 430 {}
N 1920 400 2420 400 {}
N 1920 460 2000 460 {}
N 1920 490 1920 510 {}
N 1920 510 1920 550 {}
N 1920 580 2000 580 {}
N 1920 610 1920 670 {}
N 1920 730 1920 820 {}
N 1920 820 2000 820 {}
N 1960 1300 1960 1490 {}
N 1960 1300 2120 1300 {}
N 2000 220 2000 340 {}
N 2000 340 2000 460 {}
N 2000 460 2000 580 {}
N 2000 580 2000 820 {}
N 2000 820 2420 820 {}
N 2040 1490 2080 1490 {}
N 2080 100 2120 100 {}
N 2120 1300 2120 1460 {}
N 2120 1300 2360 1300 {}
N 2120 1460 2120 1490 {}
N 2120 1520 2120 1580 {}
N 2120 1580 2300 1580 {}
N 2160 0 2160 70 {}
N 2160 0 2420 0 {}
N 2160 70 2160 100 {}
N 2160 130 2160 170 {}
N 2280 1500 2320 1500 {}
N 2300 1580 2300 1640 {}
N 2300 1640 2320 1640 {}
N 2340 250 2380 250 {}
N 2340 430 2380 430 {}
N 2360 1300 2360 1470 {}
N 2360 1300 2440 1300 {}
N 2360 1470 2360 1500 {}
N 2360 1530 2360 1570 {}
N 2360 1570 2360 1610 {}
N 2360 1570 2560 1570 {}
N 2360 1640 2440 1640 {}
N 2360 1670 2360 1780 {}
N 2360 1780 2560 1780 {}
N 2420 0 2420 220 {}
N 2420 0 2820 0 {}
N 2420 220 2420 250 {}
N 2420 430 2420 460 {}
N 2420 460 2420 820 {}
N 2420 820 2820 820 {}
N 2440 1300 2440 1640 {}
N 2440 1300 3000 1300 {}
N 2560 1570 2560 1610 {}
N 2560 1570 2660 1570 {}
N 2560 1670 2560 1780 {}
N 2560 1780 3000 1780 {}
N 2720 180 2760 180 {}
N 2760 100 2760 180 {}
N 2760 100 2780 100 {}
N 2760 180 2760 260 {}
N 2760 260 2780 260 {}
N 2820 0 2820 70 {}
N 2820 70 2820 100 {}
N 2820 130 2820 180 {}
N 2820 180 2820 230 {}
N 2820 180 3020 180 {}
N 2820 260 2820 290 {}
N 2820 290 2820 820 {}
N 2820 820 3020 820 {}
N 2920 1560 2960 1560 {}
N 2940 260 2980 260 {}
N 3000 1300 3000 1370 {}
N 3000 1300 3320 1300 {}
N 3000 1430 3000 1480 {}
N 3000 1480 3000 1530 {}
N 3000 1480 3100 1480 {}
N 3000 1560 3000 1590 {}
N 3000 1590 3000 1780 {}
N 3000 1780 3320 1780 {}
N 3020 180 3020 230 {}
N 3020 180 3280 180 {}
N 3020 260 3020 290 {}
N 3020 290 3020 820 {}
N 3020 820 3400 820 {}
N 3100 1480 3100 1530 {}
N 3100 1480 3280 1480 {}
N 3100 1590 3100 1620 {}
N 3100 1620 3320 1620 {}
N 3240 300 3280 300 {}
N 3240 1680 3280 1680 {}
N 3280 120 3320 120 {}
N 3280 360 3320 360 {}
N 3320 120 3320 150 {}
N 3320 180 3400 180 {}
N 3320 210 3320 240 {}
N 3320 240 3320 270 {}
N 3320 240 3720 240 {}
N 3320 300 3400 300 {}
N 3320 330 3320 360 {}
N 3320 1300 3320 1450 {}
N 3320 1300 3580 1300 {}
N 3320 1480 3400 1480 {}
N 3320 1510 3320 1620 {}
N 3320 1620 3320 1650 {}
N 3320 1620 3580 1620 {}
N 3320 1680 3320 1710 {}
N 3320 1710 3320 1780 {}
N 3320 1780 3400 1780 {}
N 3400 180 3400 300 {}
N 3400 300 3400 820 {}
N 3400 820 3720 820 {}
N 3400 1480 3400 1780 {}
N 3500 1500 3540 1500 {}
N 3580 1300 3580 1470 {}
N 3580 1470 3580 1500 {}
N 3580 1530 3580 1620 {}
N 3580 1620 3680 1620 {}
N 3640 300 3680 300 {}
N 3720 240 3720 270 {}
N 3720 300 3720 330 {}
N 3720 330 3720 820 {}
N 4220 1300 4220 1370 {}
N 4220 1370 4220 1400 {}
N 4140 1400 4180 1400 {}
N 4220 1430 4220 1470 {}
N 4160 1500 4160 1560 {}
N 4160 1500 4220 1500 {}
N 4160 1560 4180 1560 {}
N 4220 1470 4220 1500 {}
N 4220 1500 4220 1530 {}
N 4220 1560 4250 1560 {}
N 4220 1590 4220 1610 {}
N 4220 1670 4220 1700 {}
N 4220 1760 4220 1790 {}
N 4220 1850 4220 1880 {}
N 4220 1940 4220 1960 {}
N 4220 1470 4460 1470 {}
N 4460 1470 4460 1530 {}
N 4460 1470 4540 1470 {}
N 4460 1560 4460 1590 {}
N 4460 1590 4460 1660 {}
N 4380 1560 4420 1560 {}
N 4080 1470 4220 1470 {}
N 4080 1470 4080 1500 {}
N 4080 1560 4080 1600 {}
C {ipin.sym} 40 180 0 0 {name=p1 lab=pd}
C {opin.sym} 1040 1470 0 0 {name=p2 lab=vbt}
C {opin.sym} 540 1470 0 0 {name=p3 lab=vbn}
C {opin.sym} 1500 1480 0 0 {name=p4 lab=vbp}
C {opin.sym} 2660 1570 0 0 {name=p5 lab=vcb}
C {opin.sym} 3680 1620 0 0 {name=p6 lab=vcm}
C {opin.sym} 220 180 0 0 {name=p9 lab=pdb}
C {iopin.sym} -60 0 0 1 {name=p7 lab=vcc}
C {iopin.sym} -60 820 0 1 {name=p8 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 100 0 0 {name=MIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 260 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 100 0 0 {name=MAP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 100 0 1 {name=MBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 260 0 0 {name=MAN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 380 0 1 {name=MBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 560 170 0 0 {name=l1 sig_type=std_logic lab=sleepb}
C {lab_wire.sym} 480 320 0 1 {name=l2 sig_type=std_logic lab=sleepstack}
C {lab_pin.sym} 340 180 0 0 {name=l3 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=S8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=MHS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 840 100 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 840 260 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MIHP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MIHN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 1100 180 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 180 0 1 {name=l7 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 1 {name=MPL l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MPR l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_wire.sym} 1800 100 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {sg13g2_pr/npn13G2.sym} 1900 220 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 100 0 0 {name=S5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2080 100 0 0 {name=l9 sig_type=std_logic lab=sleepb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 340 0 0 {name=MSH l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/npn13G2.sym} 1900 460 0 0 {name=Q4[7:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1900 580 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_wire.sym} 1920 530 0 1 {name=l10 sig_type=std_logic lab=right}
C {sg13g2_pr/rppd.sym} 1920 700 0 0 {name=R1 w=2e-6 l=45.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1920 640 0 1 {name=l11 sig_type=std_logic lab=degen}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MSHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 2200 280 0 0 {name=l12 sig_type=std_logic lab=shift}
C {lab_pin.sym} 2340 250 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 430 0 0 {name=MSG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 2200 400 0 0 {name=l14 sig_type=std_logic lab=shielded}
C {lab_pin.sym} 2340 430 0 0 {name=l15 sig_type=std_logic lab=pd}
C {sg13g2_pr/npn13G2.sym} 1600 220 0 1 {name=Q3[15:0] model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 1600 580 0 1 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_wire.sym} 1640 300 1 0 {name=l16 sig_type=std_logic lab=quadbase}
C {lab_wire.sym} 1580 400 0 0 {name=l17 sig_type=std_logic lab=left}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 0 {name=S6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 300 0 0 {name=l18 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 220 0 0 {name=MSP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 680 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 1810 340 0 0 {name=l19 sig_type=std_logic lab=shieldgate}
C {lab_pin.sym} 1660 680 0 0 {name=l20 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=MKU l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 260 0 0 {name=MKD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 180 0 0 {name=l21 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 260 0 0 {name=MR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2940 260 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2920 180 0 0 {name=l23 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 180 0 0 {name=MSU l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3280 120 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 3500 240 0 0 {name=l25 sig_type=std_logic lab=kickpath}
C {lab_pin.sym} 3240 300 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3280 360 0 0 {name=l27 sig_type=std_logic lab=quadbase}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 300 0 0 {name=MKG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3640 300 0 0 {name=l28 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MPN l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=MNN l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1560 0 0 {name=S1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 140 1400 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 1560 0 0 {name=l30 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1400 0 0 {name=MPT l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MNT l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1560 0 0 {name=S2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 640 1400 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 1560 0 0 {name=l32 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MPP l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MNP l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1400 0 0 {name=S3 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 1140 1560 0 0 {name=l33 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1360 1400 0 0 {name=l34 sig_type=std_logic lab=holdb}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=RV w=1e-6 l=90e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1490 0 0 {name=MREP l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_wire.sym} 1800 1445 0 0 {name=l35 sig_type=std_logic lab=vcbref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1640 0 0 {name=MNG l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1720 1640 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1490 0 0 {name=S7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2040 1490 0 0 {name=l37 sig_type=std_logic lab=sleepb}
C {lab_wire.sym} 2200 1580 0 0 {name=l38 sig_type=std_logic lab=vcbgate}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1500 0 0 {name=MPF l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=128.68u pd=128.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1640 0 0 {name=MF l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {lab_pin.sym} 2280 1500 0 0 {name=l39 sig_type=std_logic lab=pgate}
C {sg13g2_pr/cap_cmim.sym} 2560 1640 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 1640 0 0 {name=CT model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3000 1400 0 0 {name=RM w=1e-6 l=64e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 1560 0 0 {name=MNM l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2920 1560 0 0 {name=l40 sig_type=std_logic lab=vbt}
C {sg13g2_pr/npn13G2.sym} 3300 1480 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 3100 1560 0 0 {name=RQ w=0.5e-6 l=53.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3050 1480 0 0 {name=l41 sig_type=std_logic lab=vcmbase}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1680 0 0 {name=MNM2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 3240 1680 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 1500 0 0 {name=MVMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3500 1500 0 0 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -60 1300 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -60 1780 0 0 {name=l45 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1400 0 0 {name=MPD l=2u w=34.3u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.662p ad=11.662p ps=69.28u pd=69.28u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1560 0 0 {name=MND l=2u w=8.42u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.8628p ad=2.8628p ps=17.52u pd=17.52u}
C {sg13g2_pr/rppd.sym} 4220 1640 0 0 {name=RD3 w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 1730 0 0 {name=RD2 w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 1820 0 0 {name=RD1 w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4220 1910 0 0 {name=RD0 w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 1560 0 0 {name=S9 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {opin.sym} 4540 1470 0 0 {name=p10 lab=vbf}
C {lab_pin.sym} 4220 1300 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4140 1400 0 0 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4250 1560 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4220 1960 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4460 1660 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 1560 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_wire.sym} 4220 1600 0 0 {name=l66 sig_type=std_logic lab=fixdeg}
C {sg13g2_pr/cap_cmim.sym} 4080 1530 0 0 {name=CF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 1600 0 0 {name=l67 sig_type=std_logic lab=gnd}
