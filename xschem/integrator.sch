v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -2600 -1000 0 0 0.3 0.3 {}
T {MILLER OTA} -1900 -1000 0 0 0.3 0.3 {}
T {HOLD, DUMP, RESET, CF BRIDGE AND SAMPLE} -1000 -1000 0 0 0.3 0.3 {}
T {DUMP FOLLOWER AT VREF} 1600 -1000 0 0 0.3 0.3 {}
T {RESET, HOLD, SAMPLE AND DUMP CONTROL} -2600 400 0 0 0.3 0.3 {}
T {NON-OVERLAP FOR THE BRIDGE} -700 400 0 0 0.3 0.3 {}
T {1x into the
NMOS diode} -2540 -750 0 1 0.2 0.2 {}
T {10 uA diode} -2265 -700 0 0 0.2 0.2 {}
T {10 uA diode} -2540 150 0 1 0.2 0.2 {}
T {0.2 pF on vref} -2135 255 0 0 0.2 0.2 {}
T {60 uA mirror load} -1850 -760 0 1 0.2 0.2 {}
T {matches MO4} -1525 -760 0 0 0.2 0.2 {}
T {MO5 density, 160 uA,
gm2 for the load} -1265 -760 0 0 0.2 0.2 {}
T {CC: 1.6 pF Miller,
PM 60 with Cs on} -1530 -680 0 0 0.2 0.2 {}
T {RZ: 3 k, zero cancels
the second pole
at ff, 125 C} -1530 -640 0 0 0.2 0.2 {}
T {MO2, MO3: lvt pair,
tail headroom at
vdd/2 and 1.62 V} -1975 -260 0 0 0.2 0.2 {}
T {12x, 120 uA, slew
for the Cf flip} -1655 150 0 0 0.2 0.2 {}
T {16x, 160 uA} -1255 150 0 0 0.2 0.2 {}
T {MW11, MW12: integrate
switch, 2 um} -760 -720 0 0 0.2 0.2 {}
T {MW13, MW14: dump
switch, 2 um} 880 -710 0 0 0.2 0.2 {}
T {MW1 to MW8: 4 um lvt,
mid-rail signal at 1.62 V,
PMOS at the minimum lvt L} 880 -480 0 0 0.2 0.2 {}
T {CF1, CF2: 0.5 pF halves. With the memory
only the signal is integrated, so Cf is
halved for twice the gain. The halves are
anti-parallel, so the plate parasitics match.} 880 -330 0 0 0.2 0.2 {}
T {MW9, MW10: reset
across Cf, 4 um} -1060 -210 0 0 0.2 0.2 {}
T {MW15, MW16: 4 um, settles Cs
from any start in half a slot} 710 70 0 0 0.2 0.2 {}
T {1 pF sample, kickback and
injection stay small} 1290 190 0 0 0.2 0.2 {}
T {same as MF4} 1760 -760 0 1 0.2 0.2 {}
T {20 uA mirror load} 2075 -760 0 0 0.2 0.2 {}
T {0.2 pF} 1665 -410 0 0 0.2 0.2 {}
T {unity gain, output
on the diode side} 1790 -200 0 0 0.2 0.2 {}
T {MF2, MF3: lvt pair,
20 uA each} 2080 -260 0 0 0.2 0.2 {}
T {40 uA, dump sinks or
sources the squarer current} 1945 150 0 0 0.2 0.2 {}
T {MLP1 to MLN4: minimum logic,
PMOS twice the NMOS width} -1380 1020 0 0 0.2 0.2 {}
T {MLP13 to MLN15: dump off while the memory stores,
so the squarer output finds its own level} -2140 1020 0 0 0.2 0.2 {}
T {MLP5 to MLN12: bridge halves never both on, a short would reset Cf.
The four inverters are 2/1 because they drive the bridge switch gates.} -450 1020 0 0 0.2 0.2 {}
N -2700 -900 2300 -900 {}
N -2700 300 2300 300 {}
N -2520 -800 -2530 -800 {}
N -2530 -800 -2530 -840 {}
N -2530 -840 -2520 -840 {}
N -2520 -830 -2520 -840 {}
N -2520 -840 -2520 -900 {}
N -2520 -770 -2520 20 {}
N -2520 20 -2520 70 {}
N -2280 -800 -2270 -800 {}
N -2270 -800 -2270 -840 {}
N -2270 -840 -2280 -840 {}
N -2280 -830 -2280 -840 {}
N -2280 -840 -2280 -900 {}
N -2480 -800 -2340 -800 {}
N -2340 -800 -2320 -800 {}
N -2340 -800 -2340 -720 {}
N -2340 -720 -2280 -720 {}
N -2280 -770 -2280 -720 {}
N -2280 -720 -2280 -640 {}
N -2400 -640 -2280 -640 {}
N -2520 100 -2530 100 {}
N -2530 100 -2530 140 {}
N -2530 140 -2520 140 {}
N -2520 130 -2520 140 {}
N -2520 140 -2520 300 {}
N -2480 100 -2460 100 {}
N -2460 100 -2460 20 {}
N -2460 20 -2520 20 {}
N -2460 100 -2000 100 {}
N -2000 100 -1740 100 {}
N -2000 100 -2000 160 {}
N -1740 100 -1720 100 {}
N -2300 150 -2150 150 {}
N -2150 150 -2150 180 {}
N -2150 240 -2150 300 {}
N -1820 -800 -1830 -800 {}
N -1830 -800 -1830 -840 {}
N -1830 -840 -1820 -840 {}
N -1820 -830 -1820 -840 {}
N -1820 -840 -1820 -900 {}
N -1820 -770 -1820 -720 {}
N -1820 -720 -1820 -330 {}
N -1780 -800 -1760 -800 {}
N -1760 -800 -1760 -720 {}
N -1760 -720 -1820 -720 {}
N -1760 -800 -1580 -800 {}
N -1540 -800 -1530 -800 {}
N -1530 -800 -1530 -840 {}
N -1530 -840 -1540 -840 {}
N -1540 -830 -1540 -840 {}
N -1540 -840 -1540 -900 {}
N -1540 -770 -1540 -700 {}
N -1540 -700 -1540 -450 {}
N -1540 -450 -1540 -330 {}
N -1960 -300 -1860 -300 {}
N -1500 -300 -1460 -300 {}
N -1820 -300 -1680 -300 {}
N -1680 -300 -1540 -300 {}
N -1680 -300 -1680 -380 {}
N -1820 -270 -1820 -220 {}
N -1540 -270 -1540 -220 {}
N -1820 -220 -1680 -220 {}
N -1680 -220 -1540 -220 {}
N -1680 -220 -1680 70 {}
N -1680 100 -1670 100 {}
N -1670 100 -1670 140 {}
N -1670 140 -1680 140 {}
N -1680 130 -1680 140 {}
N -1680 140 -1680 300 {}
N -1740 100 -1740 220 {}
N -1740 220 -1340 220 {}
N -1340 220 -1340 100 {}
N -1340 100 -1320 100 {}
N -1280 -800 -1270 -800 {}
N -1270 -800 -1270 -840 {}
N -1270 -840 -1280 -840 {}
N -1280 -830 -1280 -840 {}
N -1280 -840 -1280 -900 {}
N -1540 -700 -1340 -700 {}
N -1340 -700 -1340 -800 {}
N -1340 -800 -1320 -800 {}
N -1280 -770 -1280 -450 {}
N -1280 -450 -1280 -50 {}
N -1280 -50 -1280 70 {}
N -1280 100 -1270 100 {}
N -1270 100 -1270 140 {}
N -1270 140 -1280 140 {}
N -1280 130 -1280 140 {}
N -1280 140 -1280 300 {}
N -1540 -450 -1510 -450 {}
N -1450 -450 -1400 -450 {}
N -1340 -450 -1280 -450 {}
N -1370 -430 -1370 -390 {}
N -1100 -780 -240 -780 {}
N -240 -780 600 -780 {}
N -400 -710 -400 -740 {}
N -400 -740 -240 -740 {}
N -240 -740 -80 -740 {}
N -80 -740 -80 -710 {}
N -240 -740 -240 -780 {}
N -400 -650 -400 -620 {}
N -400 -620 -240 -620 {}
N -240 -620 -80 -620 {}
N -80 -620 -80 -650 {}
N -240 -620 -240 -560 {}
N -400 -680 -295 -680 {}
N -80 -680 -180 -680 {}
N -490 -680 -440 -680 {}
N -40 -680 -10 -680 {}
N 440 -710 440 -740 {}
N 440 -740 600 -740 {}
N 600 -740 760 -740 {}
N 760 -740 760 -710 {}
N 600 -740 600 -780 {}
N 440 -650 440 -620 {}
N 440 -620 600 -620 {}
N 600 -620 760 -620 {}
N 760 -620 760 -650 {}
N 760 -620 1650 -620 {}
N 1650 -620 1780 -620 {}
N 440 -680 545 -680 {}
N 760 -680 660 -680 {}
N 350 -680 400 -680 {}
N 800 -680 830 -680 {}
N -1100 -560 -820 -560 {}
N -820 -560 -240 -560 {}
N -240 -560 600 -560 {}
N -980 -330 -980 -360 {}
N -980 -360 -820 -360 {}
N -820 -360 -660 -360 {}
N -660 -360 -660 -330 {}
N -820 -360 -820 -560 {}
N -980 -270 -980 -240 {}
N -980 -240 -820 -240 {}
N -820 -240 -660 -240 {}
N -660 -240 -660 -270 {}
N -820 -240 -820 -50 {}
N -980 -300 -875 -300 {}
N -660 -300 -760 -300 {}
N -1070 -300 -1020 -300 {}
N -620 -300 -590 -300 {}
N -400 -480 -400 -510 {}
N -400 -510 -240 -510 {}
N -240 -510 -80 -510 {}
N -80 -510 -80 -480 {}
N -240 -510 -240 -560 {}
N -400 -420 -400 -390 {}
N -400 -390 -240 -390 {}
N -240 -390 -80 -390 {}
N -80 -390 -80 -420 {}
N -240 -390 -240 -300 {}
N -400 -450 -295 -450 {}
N -80 -450 -180 -450 {}
N -490 -450 -440 -450 {}
N -40 -450 -10 -450 {}
N -400 -180 -400 -210 {}
N -400 -210 -240 -210 {}
N -240 -210 -80 -210 {}
N -80 -210 -80 -180 {}
N -240 -210 -240 -300 {}
N -400 -120 -400 -90 {}
N -400 -90 -240 -90 {}
N -240 -90 -80 -90 {}
N -80 -90 -80 -120 {}
N -240 -90 -240 -50 {}
N -400 -150 -295 -150 {}
N -80 -150 -180 -150 {}
N -490 -150 -440 -150 {}
N -40 -150 -10 -150 {}
N -240 -300 110 -300 {}
N 150 -380 110 -380 {}
N 110 -380 110 -300 {}
N 110 -300 110 -220 {}
N 110 -220 150 -220 {}
N 210 -380 250 -380 {}
N 250 -380 250 -300 {}
N 250 -300 250 -220 {}
N 250 -220 210 -220 {}
N 250 -300 600 -300 {}
N 440 -480 440 -510 {}
N 440 -510 600 -510 {}
N 600 -510 760 -510 {}
N 760 -510 760 -480 {}
N 600 -510 600 -560 {}
N 440 -420 440 -390 {}
N 440 -390 600 -390 {}
N 600 -390 760 -390 {}
N 760 -390 760 -420 {}
N 600 -390 600 -300 {}
N 440 -450 545 -450 {}
N 760 -450 660 -450 {}
N 350 -450 400 -450 {}
N 800 -450 830 -450 {}
N 440 -180 440 -210 {}
N 440 -210 600 -210 {}
N 600 -210 760 -210 {}
N 760 -210 760 -180 {}
N 600 -210 600 -300 {}
N 440 -120 440 -90 {}
N 440 -90 600 -90 {}
N 600 -90 760 -90 {}
N 760 -90 760 -120 {}
N 600 -90 600 -50 {}
N 440 -150 545 -150 {}
N 760 -150 660 -150 {}
N 350 -150 400 -150 {}
N 800 -150 830 -150 {}
N -1280 -50 -820 -50 {}
N -820 -50 -240 -50 {}
N -240 -50 600 -50 {}
N 600 -50 1180 -50 {}
N 1180 -50 1500 -50 {}
N 1020 20 1020 -10 {}
N 1020 -10 1180 -10 {}
N 1180 -10 1340 -10 {}
N 1340 -10 1340 20 {}
N 1180 -10 1180 -50 {}
N 1020 80 1020 110 {}
N 1020 110 1180 110 {}
N 1180 110 1340 110 {}
N 1340 110 1340 80 {}
N 1180 110 1180 150 {}
N 1180 150 1180 180 {}
N 1180 240 1180 300 {}
N 1180 150 1500 150 {}
N 1020 50 1125 50 {}
N 1340 50 1240 50 {}
N 930 50 980 50 {}
N 1380 50 1410 50 {}
N 1780 -800 1770 -800 {}
N 1770 -800 1770 -840 {}
N 1770 -840 1780 -840 {}
N 1780 -830 1780 -840 {}
N 1780 -840 1780 -900 {}
N 2060 -800 2070 -800 {}
N 2070 -800 2070 -840 {}
N 2070 -840 2060 -840 {}
N 2060 -830 2060 -840 {}
N 2060 -840 2060 -900 {}
N 1820 -800 2000 -800 {}
N 2000 -800 2020 -800 {}
N 2000 -800 2000 -720 {}
N 2000 -720 2060 -720 {}
N 2060 -770 2060 -720 {}
N 2060 -720 2060 -330 {}
N 1780 -770 1780 -620 {}
N 1780 -620 1780 -400 {}
N 1780 -400 1780 -330 {}
N 1740 -300 1720 -300 {}
N 1720 -300 1720 -400 {}
N 1720 -400 1780 -400 {}
N 1780 -300 1920 -300 {}
N 1920 -300 2060 -300 {}
N 1920 -300 1920 -380 {}
N 2100 -300 2140 -300 {}
N 1780 -270 1780 -220 {}
N 2060 -270 2060 -220 {}
N 1780 -220 1920 -220 {}
N 1920 -220 2060 -220 {}
N 1920 -220 1920 70 {}
N 1920 100 1930 100 {}
N 1930 100 1930 140 {}
N 1930 140 1920 140 {}
N 1920 130 1920 140 {}
N 1920 140 1920 300 {}
N 1830 100 1880 100 {}
N 1650 -620 1650 -480 {}
N 1650 -420 1650 300 {}
N -2700 500 1400 500 {}
N -2700 1000 1400 1000 {}
N -2380 620 -2370 620 {}
N -2370 620 -2370 580 {}
N -2370 580 -2380 580 {}
N -2380 590 -2380 580 {}
N -2380 580 -2380 500 {}
N -2380 880 -2370 880 {}
N -2370 880 -2370 920 {}
N -2370 920 -2380 920 {}
N -2380 910 -2380 920 {}
N -2380 920 -2380 1000 {}
N -2380 650 -2380 750 {}
N -2380 750 -2380 850 {}
N -2420 620 -2440 620 {}
N -2440 620 -2440 750 {}
N -2440 750 -2440 880 {}
N -2440 880 -2420 880 {}
N -2520 750 -2440 750 {}
N -2380 750 -2300 750 {}
N -2300 750 -2200 750 {}
N -2300 750 -2300 810 {}
N -2200 750 -2200 920 {}
N -2200 920 -2120 920 {}
N -2080 600 -2070 600 {}
N -2070 600 -2070 560 {}
N -2070 560 -2080 560 {}
N -2080 570 -2080 560 {}
N -2080 560 -2080 500 {}
N -1880 600 -1890 600 {}
N -1890 600 -1890 560 {}
N -1890 560 -1880 560 {}
N -1880 570 -1880 560 {}
N -1880 560 -1880 500 {}
N -2080 630 -2080 680 {}
N -2080 680 -2080 770 {}
N -1880 630 -1880 680 {}
N -2080 680 -1880 680 {}
N -1880 680 -1820 680 {}
N -1820 680 -1740 680 {}
N -1820 680 -1820 740 {}
N -2080 800 -1980 800 {}
N -2080 830 -2080 890 {}
N -2080 920 -2070 920 {}
N -2070 920 -2070 960 {}
N -2070 960 -2080 960 {}
N -2080 950 -2080 960 {}
N -2080 960 -2080 1000 {}
N -2120 600 -2140 600 {}
N -2140 600 -2140 700 {}
N -2140 700 -2140 800 {}
N -2140 800 -2120 800 {}
N -2250 700 -2140 700 {}
N -1840 600 -1810 600 {}
N -1680 620 -1670 620 {}
N -1670 620 -1670 580 {}
N -1670 580 -1680 580 {}
N -1680 590 -1680 580 {}
N -1680 580 -1680 500 {}
N -1680 880 -1670 880 {}
N -1670 880 -1670 920 {}
N -1670 920 -1680 920 {}
N -1680 910 -1680 920 {}
N -1680 920 -1680 1000 {}
N -1680 650 -1680 750 {}
N -1680 750 -1680 850 {}
N -1720 620 -1740 620 {}
N -1740 620 -1740 680 {}
N -1740 680 -1740 880 {}
N -1740 880 -1720 880 {}
N -1680 750 -1620 750 {}
N -1330 620 -1320 620 {}
N -1320 620 -1320 580 {}
N -1320 580 -1330 580 {}
N -1330 590 -1330 580 {}
N -1330 580 -1330 500 {}
N -1330 880 -1320 880 {}
N -1320 880 -1320 920 {}
N -1320 920 -1330 920 {}
N -1330 910 -1330 920 {}
N -1330 920 -1330 1000 {}
N -1330 650 -1330 750 {}
N -1330 750 -1330 850 {}
N -1370 620 -1390 620 {}
N -1390 620 -1390 750 {}
N -1390 750 -1390 880 {}
N -1390 880 -1370 880 {}
N -1440 750 -1390 750 {}
N -1330 750 -1270 750 {}
N -980 620 -970 620 {}
N -970 620 -970 580 {}
N -970 580 -980 580 {}
N -980 590 -980 580 {}
N -980 580 -980 500 {}
N -980 880 -970 880 {}
N -970 880 -970 920 {}
N -970 920 -980 920 {}
N -980 910 -980 920 {}
N -980 920 -980 1000 {}
N -980 650 -980 750 {}
N -980 750 -980 850 {}
N -1020 620 -1040 620 {}
N -1040 620 -1040 750 {}
N -1040 750 -1040 880 {}
N -1040 880 -1020 880 {}
N -1100 750 -1040 750 {}
N -980 750 -920 750 {}
N -630 620 -620 620 {}
N -620 620 -620 580 {}
N -620 580 -630 580 {}
N -630 590 -630 580 {}
N -630 580 -630 500 {}
N -630 880 -620 880 {}
N -620 880 -620 920 {}
N -620 920 -630 920 {}
N -630 910 -630 920 {}
N -630 920 -630 1000 {}
N -630 650 -630 750 {}
N -630 750 -630 850 {}
N -670 620 -690 620 {}
N -690 620 -690 750 {}
N -690 750 -690 880 {}
N -690 880 -670 880 {}
N -750 750 -690 750 {}
N -630 750 -560 750 {}
N -560 750 -560 670 {}
N -560 670 -440 670 {}
N -380 580 -370 580 {}
N -370 580 -370 540 {}
N -370 540 -380 540 {}
N -380 550 -380 540 {}
N -380 540 -380 500 {}
N -380 610 -380 670 {}
N -380 700 -280 700 {}
N -380 900 -370 900 {}
N -370 900 -370 940 {}
N -370 940 -380 940 {}
N -380 930 -380 940 {}
N -380 940 -380 1000 {}
N -180 900 -170 900 {}
N -170 900 -170 940 {}
N -170 940 -180 940 {}
N -180 930 -180 940 {}
N -180 940 -180 1000 {}
N -380 730 -380 800 {}
N -380 800 -380 870 {}
N -380 800 -180 800 {}
N -180 800 -180 870 {}
N -180 800 -90 800 {}
N -420 580 -440 580 {}
N -440 580 -440 670 {}
N -440 670 -440 900 {}
N -440 900 -420 900 {}
N -420 700 -480 700 {}
N -480 700 -480 830 {}
N -480 830 -480 960 {}
N -480 960 -240 960 {}
N -240 960 -240 900 {}
N -240 900 -220 900 {}
N -530 830 -480 830 {}
N -30 620 -20 620 {}
N -20 620 -20 580 {}
N -20 580 -30 580 {}
N -30 590 -30 580 {}
N -30 580 -30 500 {}
N -30 880 -20 880 {}
N -20 880 -20 920 {}
N -20 920 -30 920 {}
N -30 910 -30 920 {}
N -30 920 -30 1000 {}
N -30 650 -30 750 {}
N -30 750 -30 850 {}
N -70 620 -90 620 {}
N -90 620 -90 800 {}
N -90 800 -90 880 {}
N -90 880 -70 880 {}
N -30 750 60 750 {}
N 60 750 210 750 {}
N 60 750 60 810 {}
N 270 620 280 620 {}
N 280 620 280 580 {}
N 280 580 270 580 {}
N 270 590 270 580 {}
N 270 580 270 500 {}
N 270 880 280 880 {}
N 280 880 280 920 {}
N 280 920 270 920 {}
N 270 910 270 920 {}
N 270 920 270 1000 {}
N 270 650 270 750 {}
N 270 750 270 850 {}
N 230 620 210 620 {}
N 210 620 210 750 {}
N 210 750 210 880 {}
N 210 880 230 880 {}
N 270 750 340 750 {}
N 620 580 630 580 {}
N 630 580 630 540 {}
N 630 540 620 540 {}
N 620 550 620 540 {}
N 620 540 620 500 {}
N 620 610 620 670 {}
N 620 700 720 700 {}
N 620 900 630 900 {}
N 630 900 630 940 {}
N 630 940 620 940 {}
N 620 930 620 940 {}
N 620 940 620 1000 {}
N 820 900 830 900 {}
N 830 900 830 940 {}
N 830 940 820 940 {}
N 820 930 820 940 {}
N 820 940 820 1000 {}
N 620 730 620 800 {}
N 620 800 620 870 {}
N 620 800 820 800 {}
N 820 800 820 870 {}
N 820 800 910 800 {}
N 580 580 560 580 {}
N 560 580 560 640 {}
N 560 640 560 900 {}
N 560 900 580 900 {}
N 480 640 560 640 {}
N 580 700 520 700 {}
N 520 700 520 830 {}
N 520 830 520 960 {}
N 520 960 760 960 {}
N 760 960 760 900 {}
N 760 900 780 900 {}
N 470 830 520 830 {}
N 970 620 980 620 {}
N 980 620 980 580 {}
N 980 580 970 580 {}
N 970 590 970 580 {}
N 970 580 970 500 {}
N 970 880 980 880 {}
N 980 880 980 920 {}
N 980 920 970 920 {}
N 970 910 970 920 {}
N 970 920 970 1000 {}
N 970 650 970 750 {}
N 970 750 970 850 {}
N 930 620 910 620 {}
N 910 620 910 800 {}
N 910 800 910 880 {}
N 910 880 930 880 {}
N 970 750 1060 750 {}
N 1060 750 1160 750 {}
N 1060 750 1060 810 {}
N 1220 620 1230 620 {}
N 1230 620 1230 580 {}
N 1230 580 1220 580 {}
N 1220 590 1220 580 {}
N 1220 580 1220 500 {}
N 1220 880 1230 880 {}
N 1230 880 1230 920 {}
N 1230 920 1220 920 {}
N 1220 910 1220 920 {}
N 1220 920 1220 1000 {}
N 1220 650 1220 750 {}
N 1220 750 1220 850 {}
N 1180 620 1160 620 {}
N 1160 620 1160 750 {}
N 1160 750 1160 880 {}
N 1160 880 1180 880 {}
N 1220 750 1290 750 {}
N -980 -360 -1210 -360 {}
N -1210 -360 -1330 -360 {}
N -980 -240 -1210 -240 {}
N -1210 -240 -1330 -240 {}
N -1330 -330 -1330 -345 {}
N -1330 -345 -1330 -360 {}
N -1290 -300 -1290 -345 {}
N -1290 -345 -1330 -345 {}
N -1330 -270 -1330 -255 {}
N -1330 -255 -1330 -240 {}
N -1330 -300 -1345 -300 {}
N -1345 -300 -1345 -255 {}
N -1345 -255 -1330 -255 {}
N -1210 -330 -1210 -345 {}
N -1210 -345 -1210 -360 {}
N -1210 -300 -1195 -300 {}
N -1195 -300 -1195 -345 {}
N -1195 -345 -1210 -345 {}
N -1210 -270 -1210 -255 {}
N -1210 -255 -1210 -240 {}
N -1250 -300 -1250 -255 {}
N -1250 -255 -1210 -255 {}
C {iopin.sym} -2700 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2700 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -2400 -640 0 0 {name=p3 lab=ibi}
C {ipin.sym} -2300 150 0 0 {name=p4 lab=vref}
C {ipin.sym} -1100 -780 0 0 {name=p5 lab=in}
C {iopin.sym} -1100 -560 0 1 {name=p6 lab=vg}
C {ipin.sym} -1960 -300 0 0 {name=p7 lab=inm}
C {ipin.sym} -2520 750 0 0 {name=p8 lab=rst}
C {ipin.sym} -2250 700 0 0 {name=p9 lab=hold}
C {ipin.sym} -750 750 0 0 {name=p10 lab=cf}
C {ipin.sym} -1100 750 0 0 {name=p11 lab=smp}
C {opin.sym} 1500 -50 0 0 {name=p12 lab=out}
C {opin.sym} 1500 150 0 0 {name=p13 lab=sample}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2500 -800 0 1 {name=MB2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2300 -800 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2500 100 0 1 {name=MB3 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2150 210 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1800 -800 0 1 {name=MO4 L=0.5 W=12 nf=3 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1560 -800 0 0 {name=MO5 L=0.5 W=12 nf=3 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1840 -300 0 0 {name=MO2 L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1520 -300 0 1 {name=MO3 L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -2000 160 0 1 {name=l57 lab=nb}
C {lab_pin.sym} -2300 810 0 1 {name=l58 lab=rstb}
C {lab_pin.sym} -1460 -300 0 1 {name=l1 lab=vref}
C {lab_pin.sym} -1680 -380 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1700 100 0 0 {name=MO1 L=1 W=24 nf=12 mult=1 ad=6.96 as=6.96 pd=54.96 ps=54.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -800 0 0 {name=MO6 L=0.5 W=32 nf=8 mult=1 ad=9.28 as=9.28 pd=68.64 ps=68.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 100 0 0 {name=MO7 L=1 W=32 nf=16 mult=1 ad=9.28 as=9.28 pd=73.28 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1480 -450 3 0 {name=CC model=cap_mim_m3_1 W=28.2 L=28.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1370 -450 3 0 {name=RZ L=2.04 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1370 -390 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -680 0 0 {name=MW11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -295 -680 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -490 -680 0 0 {name=l5 lab=holdb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -680 2 0 {name=MW12 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -680 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -10 -680 0 1 {name=l7 lab=hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -680 0 0 {name=MW13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 545 -680 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 350 -680 0 0 {name=l9 lab=dmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -680 2 0 {name=MW14 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -680 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 830 -680 0 1 {name=l11 lab=dmpb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -300 0 0 {name=MW9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -875 -300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -1070 -300 0 0 {name=l13 lab=rst}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -640 -300 2 0 {name=MW10 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -760 -300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -590 -300 0 1 {name=l15 lab=rstb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -450 2 1 {name=MW1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -295 -450 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -490 -450 0 0 {name=l17 lab=p0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -450 0 1 {name=MW2 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -450 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -10 -450 0 1 {name=l19 lab=p0b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -150 0 0 {name=MW5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -295 -150 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -490 -150 0 0 {name=l21 lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -150 2 0 {name=MW6 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -150 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -10 -150 0 1 {name=l23 lab=p1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -380 3 0 {name=CF1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -220 1 0 {name=CF2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -450 2 1 {name=MW7 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 545 -450 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 350 -450 0 0 {name=l25 lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -450 0 1 {name=MW8 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -450 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 830 -450 0 1 {name=l27 lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -150 0 0 {name=MW3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 545 -150 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 350 -150 0 0 {name=l29 lab=p0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -150 2 0 {name=MW4 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -150 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 830 -150 0 1 {name=l31 lab=p0b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=MW15 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1125 50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 930 50 0 0 {name=l33 lab=smp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 50 2 0 {name=MW16 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 50 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1410 50 0 1 {name=l35 lab=smpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 210 0 0 {name=CS model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 1 {name=MF5 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -800 0 0 {name=MF4 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -300 0 0 {name=MF3 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -300 0 1 {name=MF2 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -380 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2140 -300 0 1 {name=l37 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MF1 L=1 W=8 nf=4 mult=1 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 100 0 0 {name=l38 lab=nb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -450 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -2700 500 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -2700 1000 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -2400 620 0 0 {name=MLP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2400 880 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2100 600 0 0 {name=MLP13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1860 600 0 1 {name=MLP14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1810 600 0 1 {name=l41 lab=rstb}
C {lab_pin.sym} -1820 740 0 1 {name=l42 lab=dmpb}
C {sky130_fd_pr/nfet_01v8.sym} -2100 800 0 0 {name=MLN13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1980 800 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2100 920 0 0 {name=MLN14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1700 620 0 0 {name=MLP15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1700 880 0 0 {name=MLN15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1620 750 0 1 {name=l44 lab=dmp}
C {sky130_fd_pr/pfet_01v8.sym} -1350 620 0 0 {name=MLP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1350 880 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1440 750 0 0 {name=l45 lab=hold}
C {lab_pin.sym} -1270 750 0 1 {name=l46 lab=holdb}
C {sky130_fd_pr/pfet_01v8.sym} -1000 620 0 0 {name=MLP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 880 0 0 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 750 0 1 {name=l47 lab=smpb}
C {sky130_fd_pr/pfet_01v8.sym} -650 620 0 0 {name=MLP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -650 880 0 0 {name=MLN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 580 0 0 {name=MLP9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=MLP10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 700 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 900 0 0 {name=MLN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 900 0 0 {name=MLN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 830 0 0 {name=l49 lab=p0}
C {sky130_fd_pr/pfet_01v8.sym} -50 620 0 0 {name=MLP11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -50 880 0 0 {name=MLN11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 810 0 1 {name=l50 lab=p1b}
C {sky130_fd_pr/pfet_01v8.sym} 250 620 0 0 {name=MLP12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 880 0 0 {name=MLN12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l51 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 600 580 0 0 {name=MLP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MLP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 700 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MLN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MLN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 640 0 0 {name=l53 lab=cf}
C {lab_pin.sym} 470 830 0 0 {name=l54 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 950 620 0 0 {name=MLP7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 880 0 0 {name=MLN7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l55 lab=p0b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 620 0 0 {name=MLP8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MLN8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1290 750 0 1 {name=l56 lab=p0}
C {sky130_fd_pr/pfet_01v8.sym} -1310 -300 2 0 {name=MK1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1230 -300 0 0 {name=MK2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MK1, MK2: diodes in
their own wells clamp Cf,
so a far slot never takes
the OTA to a rail. Not lvt,
which leaks at 125 C} -1350 -225 0 0 0.2 0.2 {}
