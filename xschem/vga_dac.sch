v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vga_dac.sch  Ladder current DAC with top and bottom steering
============================================================} -200 -480 0 0 0.5 0.5 {}
T {------------------------
Bit 0
------------------------} 20 -160 0 0 0.3 0.3 {}
T {min size:
static gate} 20 52 0 0 0.2 0.2 {}
T {min size:
static gate} 250 52 0 0 0.2 0.2 {}
T {6.5 uA: weight 1} 810 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 688 688 0 0 0.2 0.2 {}
T {6.5 uA: weight 1} 1270 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 1148 688 0 0 0.2 0.2 {}
T {------------------------
Bit 1
------------------------} 1520 -160 0 0 0.3 0.3 {}
T {min size:
static gate} 1520 52 0 0 0.2 0.2 {}
T {min size:
static gate} 1750 52 0 0 0.2 0.2 {}
T {13 uA: weight 2} 2310 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 2188 688 0 0 0.2 0.2 {}
T {13 uA: weight 2} 2770 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 2648 688 0 0 0.2 0.2 {}
T {------------------------
Bit 2
------------------------} 3020 -160 0 0 0.3 0.3 {}
T {min size:
static gate} 3020 52 0 0 0.2 0.2 {}
T {min size:
static gate} 3250 52 0 0 0.2 0.2 {}
T {26 uA: weight 4} 3810 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 3688 688 0 0 0.2 0.2 {}
T {26 uA: weight 4} 4270 808 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 4148 688 0 0 0.2 0.2 {}
T {------------------------
Bit 3
------------------------} 20 1140 0 0 0.3 0.3 {}
T {min size:
static gate} 20 1352 0 0 0.2 0.2 {}
T {min size:
static gate} 250 1352 0 0 0.2 0.2 {}
T {52 uA: weight 8} 810 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 688 1988 0 0 0.2 0.2 {}
T {52 uA: weight 8} 1270 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 1148 1988 0 0 0.2 0.2 {}
T {------------------------
Bit 4
------------------------} 1520 1140 0 0 0.3 0.3 {}
T {min size:
static gate} 1520 1352 0 0 0.2 0.2 {}
T {min size:
static gate} 1750 1352 0 0 0.2 0.2 {}
T {104 uA: weight 16} 2310 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 2188 1988 0 0 0.2 0.2 {}
T {104 uA: weight 16} 2770 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 2648 1988 0 0 0.2 0.2 {}
T {------------------------
Bit 5
------------------------} 3020 1140 0 0 0.3 0.3 {}
T {min size:
static gate} 3020 1352 0 0 0.2 0.2 {}
T {min size:
static gate} 3250 1352 0 0 0.2 0.2 {}
T {208 uA: weight 32} 3810 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 3688 1988 0 0 0.2 0.2 {}
T {208 uA: weight 32} 4270 2108 0 0 0.2 0.2 {}
T {switch w:
drop under 0.2 V} 4148 1988 0 0 0.2 0.2 {}
T {------------------------
Fixed sinks
------------------------} 4500 140 0 0 0.3 0.3 {}
T {IL0: 4x the vbf diode,
spacing 0.50 kT/q at code 0} 4660 740 0 0 0.2 0.2 {}
T {IL0: 4x the vbf diode,
spacing 0.50 kT/q at code 0} 5010 740 0 0 0.2 0.2 {}
T {3.3 k: 0.35 V drop, so the sink's
noise is near 4kT/R, not 4kT gm} 4630 870 0 0 0.2 0.2 {}
T {3.3 k: 0.35 V drop} 4980 870 0 0 0.2 0.2 {}
T {Sinks keep the bias unit length (l=2u, 2.08u of width per LSB)
so that the bit ratios are pure width ratios.} 4500 300 0 0 0.2 0.2 {}
N -210 0 160 0 {}
N -210 950 -150 950 {}
N -210 1300 160 1300 {}
N -210 2250 -150 2250 {}
N -150 330 -150 950 {}
N -150 330 160 330 {}
N -150 950 550 950 {}
N -150 1630 -150 2250 {}
N -150 1630 160 1630 {}
N -150 2250 550 2250 {}
N -20 900 680 900 {}
N -20 2200 680 2200 {}
N 40 180 100 180 {}
N 40 1480 100 1480 {}
N 100 100 100 180 {}
N 100 100 120 100 {}
N 100 180 100 260 {}
N 100 260 120 260 {}
N 100 1400 100 1480 {}
N 100 1400 120 1400 {}
N 100 1480 100 1560 {}
N 100 1560 120 1560 {}
N 160 0 160 70 {}
N 160 0 400 0 {}
N 160 70 160 100 {}
N 160 130 160 180 {}
N 160 180 160 230 {}
N 160 180 340 180 {}
N 160 260 160 290 {}
N 160 290 160 330 {}
N 160 330 400 330 {}
N 160 1300 160 1370 {}
N 160 1300 400 1300 {}
N 160 1370 160 1400 {}
N 160 1430 160 1480 {}
N 160 1480 160 1530 {}
N 160 1480 340 1480 {}
N 160 1560 160 1590 {}
N 160 1590 160 1630 {}
N 160 1630 400 1630 {}
N 340 100 340 180 {}
N 340 100 360 100 {}
N 340 180 340 260 {}
N 340 260 340 410 {}
N 340 260 360 260 {}
N 340 410 680 410 {}
N 340 1400 340 1480 {}
N 340 1400 360 1400 {}
N 340 1480 340 1560 {}
N 340 1560 340 1710 {}
N 340 1560 360 1560 {}
N 340 1710 680 1710 {}
N 400 0 400 70 {}
N 400 0 1660 0 {}
N 400 70 400 100 {}
N 400 130 400 180 {}
N 400 180 400 230 {}
N 400 180 480 180 {}
N 400 260 400 290 {}
N 400 290 400 330 {}
N 400 330 1660 330 {}
N 400 1300 400 1370 {}
N 400 1300 1660 1300 {}
N 400 1370 400 1400 {}
N 400 1430 400 1480 {}
N 400 1480 400 1530 {}
N 400 1480 480 1480 {}
N 400 1560 400 1590 {}
N 400 1590 400 1630 {}
N 400 1630 1660 1630 {}
N 480 180 480 370 {}
N 480 370 800 370 {}
N 480 1480 480 1670 {}
N 480 1670 800 1670 {}
N 550 680 550 950 {}
N 550 680 620 680 {}
N 550 950 740 950 {}
N 550 1980 550 2250 {}
N 550 1980 620 1980 {}
N 550 2250 740 2250 {}
N 620 460 620 650 {}
N 620 460 2120 460 {}
N 620 710 620 740 {}
N 620 740 740 740 {}
N 620 1760 620 1950 {}
N 620 1760 2120 1760 {}
N 620 2010 620 2040 {}
N 620 2040 740 2040 {}
N 660 680 680 680 {}
N 660 1980 680 1980 {}
N 680 410 680 680 {}
N 680 410 1140 410 {}
N 680 820 680 900 {}
N 680 820 700 820 {}
N 680 900 1140 900 {}
N 680 1710 680 1980 {}
N 680 1710 1140 1710 {}
N 680 2120 680 2200 {}
N 680 2120 700 2120 {}
N 680 2200 1140 2200 {}
N 740 740 740 790 {}
N 740 740 860 740 {}
N 740 820 740 850 {}
N 740 850 740 950 {}
N 740 950 930 950 {}
N 740 2040 740 2090 {}
N 740 2040 860 2040 {}
N 740 2120 740 2150 {}
N 740 2150 740 2250 {}
N 740 2250 930 2250 {}
N 800 370 800 680 {}
N 800 370 1260 370 {}
N 800 680 820 680 {}
N 800 1670 800 1980 {}
N 800 1670 1260 1670 {}
N 800 1980 820 1980 {}
N 860 500 860 650 {}
N 860 500 2360 500 {}
N 860 680 930 680 {}
N 860 710 860 740 {}
N 860 1800 860 1950 {}
N 860 1800 2360 1800 {}
N 860 1980 930 1980 {}
N 860 2010 860 2040 {}
N 930 680 930 950 {}
N 930 950 1010 950 {}
N 930 1980 930 2250 {}
N 930 2250 1010 2250 {}
N 1010 680 1010 950 {}
N 1010 680 1080 680 {}
N 1010 950 1200 950 {}
N 1010 1980 1010 2250 {}
N 1010 1980 1080 1980 {}
N 1010 2250 1200 2250 {}
N 1080 540 1080 650 {}
N 1080 540 2580 540 {}
N 1080 710 1080 740 {}
N 1080 740 1200 740 {}
N 1080 1840 1080 1950 {}
N 1080 1840 2580 1840 {}
N 1080 2010 1080 2040 {}
N 1080 2040 1200 2040 {}
N 1120 680 1140 680 {}
N 1120 1980 1140 1980 {}
N 1140 410 1140 680 {}
N 1140 820 1140 900 {}
N 1140 820 1160 820 {}
N 1140 900 2180 900 {}
N 1140 1710 1140 1980 {}
N 1140 2120 1140 2200 {}
N 1140 2120 1160 2120 {}
N 1140 2200 2180 2200 {}
N 1200 740 1200 790 {}
N 1200 740 1320 740 {}
N 1200 820 1200 850 {}
N 1200 850 1200 950 {}
N 1200 950 1390 950 {}
N 1200 2040 1200 2090 {}
N 1200 2040 1320 2040 {}
N 1200 2120 1200 2150 {}
N 1200 2150 1200 2250 {}
N 1200 2250 1390 2250 {}
N 1260 370 1260 680 {}
N 1260 680 1280 680 {}
N 1260 1670 1260 1980 {}
N 1260 1980 1280 1980 {}
N 1320 580 1320 650 {}
N 1320 580 2820 580 {}
N 1320 680 1390 680 {}
N 1320 710 1320 740 {}
N 1320 1880 1320 1950 {}
N 1320 1880 2820 1880 {}
N 1320 1980 1390 1980 {}
N 1320 2010 1320 2040 {}
N 1390 680 1390 950 {}
N 1390 950 2050 950 {}
N 1390 1980 1390 2250 {}
N 1390 2250 2050 2250 {}
N 1540 180 1600 180 {}
N 1540 1480 1600 1480 {}
N 1600 100 1600 180 {}
N 1600 100 1620 100 {}
N 1600 180 1600 260 {}
N 1600 260 1620 260 {}
N 1600 1400 1600 1480 {}
N 1600 1400 1620 1400 {}
N 1600 1480 1600 1560 {}
N 1600 1560 1620 1560 {}
N 1660 0 1660 70 {}
N 1660 0 1900 0 {}
N 1660 70 1660 100 {}
N 1660 130 1660 180 {}
N 1660 180 1660 230 {}
N 1660 180 1840 180 {}
N 1660 260 1660 290 {}
N 1660 290 1660 330 {}
N 1660 330 1900 330 {}
N 1660 1300 1660 1370 {}
N 1660 1300 1900 1300 {}
N 1660 1370 1660 1400 {}
N 1660 1430 1660 1480 {}
N 1660 1480 1660 1530 {}
N 1660 1480 1840 1480 {}
N 1660 1560 1660 1590 {}
N 1660 1590 1660 1630 {}
N 1660 1630 1900 1630 {}
N 1840 100 1840 180 {}
N 1840 100 1860 100 {}
N 1840 180 1840 260 {}
N 1840 260 1840 410 {}
N 1840 260 1860 260 {}
N 1840 410 2180 410 {}
N 1840 1400 1840 1480 {}
N 1840 1400 1860 1400 {}
N 1840 1480 1840 1560 {}
N 1840 1560 1840 1710 {}
N 1840 1560 1860 1560 {}
N 1840 1710 2180 1710 {}
N 1900 0 1900 70 {}
N 1900 0 3160 0 {}
N 1900 70 1900 100 {}
N 1900 130 1900 180 {}
N 1900 180 1900 230 {}
N 1900 180 1980 180 {}
N 1900 260 1900 290 {}
N 1900 290 1900 330 {}
N 1900 330 3160 330 {}
N 1900 1300 1900 1370 {}
N 1900 1300 3160 1300 {}
N 1900 1370 1900 1400 {}
N 1900 1430 1900 1480 {}
N 1900 1480 1900 1530 {}
N 1900 1480 1980 1480 {}
N 1900 1560 1900 1590 {}
N 1900 1590 1900 1630 {}
N 1900 1630 3160 1630 {}
N 1980 180 1980 370 {}
N 1980 370 2300 370 {}
N 1980 1480 1980 1670 {}
N 1980 1670 2300 1670 {}
N 2050 680 2050 950 {}
N 2050 680 2120 680 {}
N 2050 950 2240 950 {}
N 2050 1980 2050 2250 {}
N 2050 1980 2120 1980 {}
N 2050 2250 2240 2250 {}
N 2120 460 2120 650 {}
N 2120 460 3620 460 {}
N 2120 710 2120 740 {}
N 2120 740 2240 740 {}
N 2120 1760 2120 1950 {}
N 2120 1760 3620 1760 {}
N 2120 2010 2120 2040 {}
N 2120 2040 2240 2040 {}
N 2160 680 2180 680 {}
N 2160 1980 2180 1980 {}
N 2180 410 2180 680 {}
N 2180 410 2640 410 {}
N 2180 820 2180 900 {}
N 2180 820 2200 820 {}
N 2180 900 2640 900 {}
N 2180 1710 2180 1980 {}
N 2180 1710 2640 1710 {}
N 2180 2120 2180 2200 {}
N 2180 2120 2200 2120 {}
N 2180 2200 2640 2200 {}
N 2240 740 2240 790 {}
N 2240 740 2360 740 {}
N 2240 820 2240 850 {}
N 2240 850 2240 950 {}
N 2240 950 2430 950 {}
N 2240 2040 2240 2090 {}
N 2240 2040 2360 2040 {}
N 2240 2120 2240 2150 {}
N 2240 2150 2240 2250 {}
N 2240 2250 2430 2250 {}
N 2300 370 2300 680 {}
N 2300 370 2760 370 {}
N 2300 680 2320 680 {}
N 2300 1670 2300 1980 {}
N 2300 1670 2760 1670 {}
N 2300 1980 2320 1980 {}
N 2360 500 2360 650 {}
N 2360 500 3860 500 {}
N 2360 680 2430 680 {}
N 2360 710 2360 740 {}
N 2360 1800 2360 1950 {}
N 2360 1800 3860 1800 {}
N 2360 1980 2430 1980 {}
N 2360 2010 2360 2040 {}
N 2430 680 2430 950 {}
N 2430 950 2510 950 {}
N 2430 1980 2430 2250 {}
N 2430 2250 2510 2250 {}
N 2510 680 2510 950 {}
N 2510 680 2580 680 {}
N 2510 950 2700 950 {}
N 2510 1980 2510 2250 {}
N 2510 1980 2580 1980 {}
N 2510 2250 2700 2250 {}
N 2580 540 2580 650 {}
N 2580 540 4080 540 {}
N 2580 710 2580 740 {}
N 2580 740 2700 740 {}
N 2580 1840 2580 1950 {}
N 2580 1840 4080 1840 {}
N 2580 2010 2580 2040 {}
N 2580 2040 2700 2040 {}
N 2620 680 2640 680 {}
N 2620 1980 2640 1980 {}
N 2640 410 2640 680 {}
N 2640 820 2640 900 {}
N 2640 820 2660 820 {}
N 2640 900 3680 900 {}
N 2640 1710 2640 1980 {}
N 2640 2120 2640 2200 {}
N 2640 2120 2660 2120 {}
N 2640 2200 3680 2200 {}
N 2700 740 2700 790 {}
N 2700 740 2820 740 {}
N 2700 820 2700 850 {}
N 2700 850 2700 950 {}
N 2700 950 2890 950 {}
N 2700 2040 2700 2090 {}
N 2700 2040 2820 2040 {}
N 2700 2120 2700 2150 {}
N 2700 2150 2700 2250 {}
N 2700 2250 2890 2250 {}
N 2760 370 2760 680 {}
N 2760 680 2780 680 {}
N 2760 1670 2760 1980 {}
N 2760 1980 2780 1980 {}
N 2820 580 2820 650 {}
N 2820 580 4320 580 {}
N 2820 680 2890 680 {}
N 2820 710 2820 740 {}
N 2820 1880 2820 1950 {}
N 2820 1880 4320 1880 {}
N 2820 1980 2890 1980 {}
N 2820 2010 2820 2040 {}
N 2890 680 2890 950 {}
N 2890 950 3550 950 {}
N 2890 1980 2890 2250 {}
N 2890 2250 3550 2250 {}
N 3040 180 3100 180 {}
N 3040 1480 3100 1480 {}
N 3100 100 3100 180 {}
N 3100 100 3120 100 {}
N 3100 180 3100 260 {}
N 3100 260 3120 260 {}
N 3100 1400 3100 1480 {}
N 3100 1400 3120 1400 {}
N 3100 1480 3100 1560 {}
N 3100 1560 3120 1560 {}
N 3160 0 3160 70 {}
N 3160 0 3400 0 {}
N 3160 70 3160 100 {}
N 3160 130 3160 180 {}
N 3160 180 3160 230 {}
N 3160 180 3340 180 {}
N 3160 260 3160 290 {}
N 3160 290 3160 330 {}
N 3160 330 3400 330 {}
N 3160 1300 3160 1370 {}
N 3160 1300 3400 1300 {}
N 3160 1370 3160 1400 {}
N 3160 1430 3160 1480 {}
N 3160 1480 3160 1530 {}
N 3160 1480 3340 1480 {}
N 3160 1560 3160 1590 {}
N 3160 1590 3160 1630 {}
N 3160 1630 3400 1630 {}
N 3340 100 3340 180 {}
N 3340 100 3360 100 {}
N 3340 180 3340 260 {}
N 3340 260 3340 410 {}
N 3340 260 3360 260 {}
N 3340 410 3680 410 {}
N 3340 1400 3340 1480 {}
N 3340 1400 3360 1400 {}
N 3340 1480 3340 1560 {}
N 3340 1560 3340 1710 {}
N 3340 1560 3360 1560 {}
N 3340 1710 3680 1710 {}
N 3400 0 3400 70 {}
N 3400 70 3400 100 {}
N 3400 130 3400 180 {}
N 3400 180 3400 230 {}
N 3400 180 3480 180 {}
N 3400 260 3400 290 {}
N 3400 290 3400 330 {}
N 3400 1300 3400 1370 {}
N 3400 1370 3400 1400 {}
N 3400 1430 3400 1480 {}
N 3400 1480 3400 1530 {}
N 3400 1480 3480 1480 {}
N 3400 1560 3400 1590 {}
N 3400 1590 3400 1630 {}
N 3480 180 3480 370 {}
N 3480 370 3800 370 {}
N 3480 1480 3480 1670 {}
N 3480 1670 3800 1670 {}
N 3550 680 3550 950 {}
N 3550 680 3620 680 {}
N 3550 950 3740 950 {}
N 3550 1980 3550 2250 {}
N 3550 1980 3620 1980 {}
N 3550 2250 3740 2250 {}
N 3620 460 3620 650 {}
N 3620 460 5400 460 {}
N 3620 710 3620 740 {}
N 3620 740 3740 740 {}
N 3620 1760 3620 1950 {}
N 3620 1760 4520 1760 {}
N 3620 2010 3620 2040 {}
N 3620 2040 3740 2040 {}
N 3660 680 3680 680 {}
N 3660 1980 3680 1980 {}
N 3680 410 3680 680 {}
N 3680 410 4140 410 {}
N 3680 820 3680 900 {}
N 3680 820 3700 820 {}
N 3680 900 4140 900 {}
N 3680 1710 3680 1980 {}
N 3680 1710 4140 1710 {}
N 3680 2120 3680 2200 {}
N 3680 2120 3700 2120 {}
N 3680 2200 4140 2200 {}
N 3740 740 3740 790 {}
N 3740 740 3860 740 {}
N 3740 820 3740 850 {}
N 3740 850 3740 950 {}
N 3740 950 3930 950 {}
N 3740 2040 3740 2090 {}
N 3740 2040 3860 2040 {}
N 3740 2120 3740 2150 {}
N 3740 2150 3740 2250 {}
N 3740 2250 3930 2250 {}
N 3800 370 3800 680 {}
N 3800 370 4260 370 {}
N 3800 680 3820 680 {}
N 3800 1670 3800 1980 {}
N 3800 1670 4260 1670 {}
N 3800 1980 3820 1980 {}
N 3860 500 3860 650 {}
N 3860 500 4580 500 {}
N 3860 680 3930 680 {}
N 3860 710 3860 740 {}
N 3860 1800 3860 1950 {}
N 3860 1800 4520 1800 {}
N 3860 1980 3930 1980 {}
N 3860 2010 3860 2040 {}
N 3930 680 3930 950 {}
N 3930 950 4010 950 {}
N 3930 1980 3930 2250 {}
N 3930 2250 4010 2250 {}
N 4010 680 4010 950 {}
N 4010 680 4080 680 {}
N 4010 950 4200 950 {}
N 4010 1980 4010 2250 {}
N 4010 1980 4080 1980 {}
N 4010 2250 4200 2250 {}
N 4080 540 4080 650 {}
N 4080 540 5400 540 {}
N 4080 710 4080 740 {}
N 4080 740 4200 740 {}
N 4080 1840 4080 1950 {}
N 4080 1840 4520 1840 {}
N 4080 2010 4080 2040 {}
N 4080 2040 4200 2040 {}
N 4120 680 4140 680 {}
N 4120 1980 4140 1980 {}
N 4140 410 4140 680 {}
N 4140 820 4140 900 {}
N 4140 820 4160 820 {}
N 4140 1710 4140 1980 {}
N 4140 2120 4140 2200 {}
N 4140 2120 4160 2120 {}
N 4200 740 4200 790 {}
N 4200 740 4320 740 {}
N 4200 820 4200 850 {}
N 4200 850 4200 950 {}
N 4200 950 4390 950 {}
N 4200 2040 4200 2090 {}
N 4200 2040 4320 2040 {}
N 4200 2120 4200 2150 {}
N 4200 2150 4200 2250 {}
N 4200 2250 4390 2250 {}
N 4260 370 4260 680 {}
N 4260 680 4280 680 {}
N 4260 1670 4260 1980 {}
N 4260 1980 4280 1980 {}
N 4320 580 4320 650 {}
N 4320 580 4930 580 {}
N 4320 680 4390 680 {}
N 4320 710 4320 740 {}
N 4320 1880 4320 1950 {}
N 4320 1880 4520 1880 {}
N 4320 1980 4390 1980 {}
N 4320 2010 4320 2040 {}
N 4390 680 4390 950 {}
N 4390 950 4580 950 {}
N 4390 1980 4390 2250 {}
N 4520 820 4540 820 {}
N 4580 500 4580 790 {}
N 4580 500 5400 500 {}
N 4870 820 4890 820 {}
N 4930 580 4930 790 {}
N 4930 580 5400 580 {}
C {ipin.sym} 40 180 0 0 {name=p1 lab=code0}
C {ipin.sym} 1540 180 0 0 {name=p2 lab=code1}
C {ipin.sym} 3040 180 0 0 {name=p3 lab=code2}
C {ipin.sym} 40 1480 0 0 {name=p4 lab=code3}
C {ipin.sym} 1540 1480 0 0 {name=p5 lab=code4}
C {ipin.sym} 3040 1480 0 0 {name=p6 lab=code5}
C {iopin.sym} 5400 460 0 0 {name=p7 lab=topp}
C {iopin.sym} 5400 540 0 0 {name=p8 lab=topn}
C {iopin.sym} 5400 500 0 0 {name=p9 lab=botp}
C {iopin.sym} 5400 580 0 0 {name=p10 lab=botn}
C {ipin.sym} -20 900 0 0 {name=p11 lab=vbn}
C {iopin.sym} -210 0 0 1 {name=p12 lab=vcc}
C {iopin.sym} -210 950 0 1 {name=p13 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 100 0 0 {name=MPI0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 260 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 100 0 0 {name=MPB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 260 0 0 {name=MNB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 250 180 0 0 {name=l1 sig_type=std_logic lab=to_top0}
C {lab_wire.sym} 480 260 1 0 {name=l2 sig_type=std_logic lab=to_bottom0}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 680 0 1 {name=MTp0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=MBp0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 820 0 0 {name=MSp0 l=2u w=2.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7072p ad=0.7072p ps=4.84u pd=4.84u}
C {lab_wire.sym} 740 740 0 0 {name=l3 sig_type=std_logic lab=sink_p0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 680 0 1 {name=MTn0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 680 0 0 {name=MBn0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 820 0 0 {name=MSn0 l=2u w=2.08u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7072p ad=0.7072p ps=4.84u pd=4.84u}
C {lab_wire.sym} 1200 740 0 0 {name=l4 sig_type=std_logic lab=sink_n0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 100 0 0 {name=MPI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 260 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 1750 180 0 0 {name=l5 sig_type=std_logic lab=to_top1}
C {lab_wire.sym} 1980 260 1 0 {name=l6 sig_type=std_logic lab=to_bottom1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 680 0 1 {name=MTp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 680 0 0 {name=MBp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 820 0 0 {name=MSp1 l=2u w=4.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.414p ad=1.414p ps=9u pd=9u}
C {lab_wire.sym} 2240 740 0 0 {name=l7 sig_type=std_logic lab=sink_p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 680 0 1 {name=MTn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 680 0 0 {name=MBn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 820 0 0 {name=MSn1 l=2u w=4.16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.414p ad=1.414p ps=9u pd=9u}
C {lab_wire.sym} 2700 740 0 0 {name=l8 sig_type=std_logic lab=sink_n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 100 0 0 {name=MPI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 260 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 100 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 260 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 3250 180 0 0 {name=l9 sig_type=std_logic lab=to_top2}
C {lab_wire.sym} 3480 260 1 0 {name=l10 sig_type=std_logic lab=to_bottom2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 680 0 1 {name=MTp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 680 0 0 {name=MBp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 820 0 0 {name=MSp2 l=2u w=8.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.829p ad=2.829p ps=17.32u pd=17.32u}
C {lab_wire.sym} 3740 740 0 0 {name=l11 sig_type=std_logic lab=sink_p2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 680 0 1 {name=MTn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 680 0 0 {name=MBn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 820 0 0 {name=MSn2 l=2u w=8.32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.829p ad=2.829p ps=17.32u pd=17.32u}
C {lab_wire.sym} 4200 740 0 0 {name=l12 sig_type=std_logic lab=sink_n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1400 0 0 {name=MPI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1560 0 0 {name=MNI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1400 0 0 {name=MPB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1560 0 0 {name=MNB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 250 1480 0 0 {name=l13 sig_type=std_logic lab=to_top3}
C {lab_wire.sym} 480 1560 1 0 {name=l14 sig_type=std_logic lab=to_bottom3}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1980 0 1 {name=MTp3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1980 0 0 {name=MBp3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2120 0 0 {name=MSp3 l=2u w=16.64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.658p ad=5.658p ps=33.96u pd=33.96u}
C {lab_wire.sym} 740 2040 0 0 {name=l15 sig_type=std_logic lab=sink_p3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1980 0 1 {name=MTn3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1980 0 0 {name=MBn3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2120 0 0 {name=MSn3 l=2u w=16.64u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.658p ad=5.658p ps=33.96u pd=33.96u}
C {lab_wire.sym} 1200 2040 0 0 {name=l16 sig_type=std_logic lab=sink_n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1400 0 0 {name=MPI4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1560 0 0 {name=MNI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1400 0 0 {name=MPB4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1560 0 0 {name=MNB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 1750 1480 0 0 {name=l17 sig_type=std_logic lab=to_top4}
C {lab_wire.sym} 1980 1560 1 0 {name=l18 sig_type=std_logic lab=to_bottom4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1980 0 1 {name=MTp4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1980 0 0 {name=MBp4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 2120 0 0 {name=MSp4 l=2u w=33.28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.32p ad=11.32p ps=67.24u pd=67.24u}
C {lab_wire.sym} 2240 2040 0 0 {name=l19 sig_type=std_logic lab=sink_p4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1980 0 1 {name=MTn4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1980 0 0 {name=MBn4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 2120 0 0 {name=MSn4 l=2u w=33.28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.32p ad=11.32p ps=67.24u pd=67.24u}
C {lab_wire.sym} 2700 2040 0 0 {name=l20 sig_type=std_logic lab=sink_n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1400 0 0 {name=MPI5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1560 0 0 {name=MNI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 1400 0 0 {name=MPB5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 1560 0 0 {name=MNB5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 3250 1480 0 0 {name=l21 sig_type=std_logic lab=to_top5}
C {lab_wire.sym} 3480 1560 1 0 {name=l22 sig_type=std_logic lab=to_bottom5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1980 0 1 {name=MTp5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1980 0 0 {name=MBp5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 2120 0 0 {name=MSp5 l=2u w=66.56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.63p ad=22.63p ps=133.8u pd=133.8u}
C {lab_wire.sym} 3740 2040 0 0 {name=l23 sig_type=std_logic lab=sink_p5}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 1980 0 1 {name=MTn5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1980 0 0 {name=MBn5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 2120 0 0 {name=MSn5 l=2u w=66.56u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22.63p ad=22.63p ps=133.8u pd=133.8u}
C {lab_wire.sym} 4200 2040 0 0 {name=l24 sig_type=std_logic lab=sink_n5}
C {lab_pin.sym} -210 1300 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -210 2250 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 2200 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4520 1760 0 1 {name=l28 sig_type=std_logic lab=topp}
C {lab_pin.sym} 4520 1800 0 1 {name=l29 sig_type=std_logic lab=botp}
C {lab_pin.sym} 4520 1840 0 1 {name=l30 sig_type=std_logic lab=topn}
C {lab_pin.sym} 4520 1880 0 1 {name=l31 sig_type=std_logic lab=botn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 820 0 0 {name=MFIXp l=2u w=33.67u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.45p ad=11.45p ps=68.02u pd=68.02u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4910 820 0 0 {name=MFIXn l=2u w=33.67u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.45p ad=11.45p ps=68.02u pd=68.02u}
N 4580 850 4580 870 {}
N 4580 930 4580 950 {}
N 4580 950 4620 950 {}
N 4620 950 4930 950 {}
N 4580 820 4620 820 {}
N 4620 820 4620 950 {}
N 4930 850 4930 870 {}
N 4930 930 4930 950 {}
N 4930 950 4970 950 {}
N 4930 820 4970 820 {}
N 4970 820 4970 950 {}
C {sg13g2_pr/rppd.sym} 4580 900 0 0 {name=RFp w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4930 900 0 0 {name=RFn w=2e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4520 820 0 0 {name=l33 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 4870 820 0 0 {name=l34 sig_type=std_logic lab=vbf}
C {ipin.sym} -20 1040 0 0 {name=p14 lab=vbf}
C {lab_wire.sym} 4580 860 0 0 {name=l35 sig_type=std_logic lab=fix_p}
C {lab_wire.sym} 4930 860 0 0 {name=l36 sig_type=std_logic lab=fix_n}
