v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING} -700 -250 0 0 0.3 0.3 {}
T {4 x 1 pF: 40 ohm at 1 GHz} -700 80 0 0 0.2 0.2 {}
T {10k, 2 % load} -465 -40 0 0 0.2 0.2 {}
T {4 x 1 pF: 40 ohm at 1 GHz} -700 2380 0 0 0.2 0.2 {}
T {10k, 2 % load} -465 2262 0 0 0.2 0.2 {}
T {0.5 pF, the I capacitor's twin} -285 975 0 0 0.2 0.2 {}
T {0.5 pF, the I capacitor's twin} -220 1900 0 0 0.2 0.2 {}
T {I BANK, P SIDE} 20 -250 0 0 0.3 0.3 {}
T {Unit 7.5k (133 uS). Gate resistors 50k: the switch gate follows the a node.} 20 -210 0 0 0.2 0.2 {}
T {G0: 5 units in parallel
and 2 in series, 0.73 mS} 20 590 0 0 0.2 0.2 {}
T {bit 5: 16 units, 2.1 mS
switch Ron 4.6 % of the leg} 350 590 0 0 0.2 0.2 {}
T {bit 4: 8 units in parallel
switch Ron 4.6 % of the leg} 750 590 0 0 0.2 0.2 {}
T {bit 3: 4 units in parallel
switch Ron 4.6 % of the leg} 1150 590 0 0 0.2 0.2 {}
T {bit 2: 2 units in parallel
switch Ron 4.6 % of the leg} 1550 590 0 0 0.2 0.2 {}
T {bit 1: one unit, 133 uS
switch Ron 4.6 % of the leg} 1950 590 0 0 0.2 0.2 {}
T {bit 0: 2 units in series, 67 uS
switch Ron 4.6 % of the leg} 2350 590 0 0 0.2 0.2 {}
T {half LSB: 4 units in series, 33 uS
switch Ron 4.8 %, near minimum width} 2750 590 0 0 0.2 0.2 {}
T {0.5 pF: balance
mid-code at 1 GHz} 3315 665 0 0 0.2 0.2 {}
T {Q BRANCH} 20 820 0 0 0.3 0.3 {}
T {Each leg is two I-leg resistor groups with the switches between them, at the virtual ground.} 20 860 0 0 0.2 0.2 {}
T {G0 on each side,
midpoint at vcm: DC path
of q_p and q_n} 20 1990 0 0 0.2 0.2 {}
T {bit 5: 2 x 16 units
switches: two of the I twin
in series, 2 Ron for two sides} 350 1990 0 0 0.2 0.2 {}
T {bit 4: 2 x 8 units
switches: two of the I twin
in series, 2 Ron for two sides} 750 1990 0 0 0.2 0.2 {}
T {bit 3: 2 x 4 units
switches: two of the I twin
in series, 2 Ron for two sides} 1150 1990 0 0 0.2 0.2 {}
T {bit 2: 2 x 2 units
switches: two of the I twin
in series, 2 Ron for two sides} 1550 1990 0 0 0.2 0.2 {}
T {bit 1: 2 x 1 unit
switches: two of the I twin
in series, 2 Ron for two sides} 1950 1990 0 0 0.2 0.2 {}
T {bit 0: 2 x 2 units in series
switches: two of the I twin
in series, 2 Ron for two sides} 2350 1990 0 0 0.2 0.2 {}
T {half LSB: 2 x 4 units in series
switches: two of the I twin
in series, 2 Ron for two sides} 2750 1990 0 0 0.2 0.2 {}
T {I BANK, N SIDE} 20 2120 0 0 0.3 0.3 {}
T {Same units, switches and gate resistors as the P side.} 20 2160 0 0 0.2 0.2 {}
T {G0: 5 units in parallel
and 2 in series, 0.73 mS} 20 2890 0 0 0.2 0.2 {}
T {bit 5: 16 units, 2.1 mS
switch Ron 4.6 % of the leg} 350 2890 0 0 0.2 0.2 {}
T {bit 4: 8 units in parallel
switch Ron 4.6 % of the leg} 750 2890 0 0 0.2 0.2 {}
T {bit 3: 4 units in parallel
switch Ron 4.6 % of the leg} 1150 2890 0 0 0.2 0.2 {}
T {bit 2: 2 units in parallel
switch Ron 4.6 % of the leg} 1550 2890 0 0 0.2 0.2 {}
T {bit 1: one unit, 133 uS
switch Ron 4.6 % of the leg} 1950 2890 0 0 0.2 0.2 {}
T {bit 0: 2 units in series, 67 uS
switch Ron 4.6 % of the leg} 2350 2890 0 0 0.2 0.2 {}
T {half LSB: 4 units in series, 33 uS
switch Ron 4.8 %, near minimum width} 2750 2890 0 0 0.2 0.2 {}
T {0.5 pF: balance
mid-code at 1 GHz} 3315 2965 0 0 0.2 0.2 {}
N -700 0 -630 0 {}
N -570 0 -480 0 {}
N -480 0 -300 0 {}
N -300 0 20 0 {}
N 20 0 200 0 {}
N 200 0 520 0 {}
N 520 0 920 0 {}
N 920 0 1320 0 {}
N 1320 0 1720 0 {}
N 1720 0 2120 0 {}
N 2120 0 2520 0 {}
N 2520 0 2920 0 {}
N -480 -40 -480 0 {}
N -480 -100 -480 -140 {}
N -560 -140 -480 -140 {}
N -300 0 -300 910 {}
N -300 970 -300 1000 {}
N 20 560 200 560 {}
N 200 560 520 560 {}
N 520 560 920 560 {}
N 920 560 1320 560 {}
N 1320 560 1720 560 {}
N 1720 560 2120 560 {}
N 2120 560 2520 560 {}
N 2520 560 2920 560 {}
N 2920 560 3300 560 {}
N 3300 560 3450 560 {}
N 3300 560 3300 590 {}
N 3300 650 3300 680 {}
N 20 0 20 220 {}
N 20 280 20 560 {}
N 200 0 200 220 {}
N 200 280 200 300 {}
N 200 360 200 560 {}
N 520 0 520 130 {}
N 350 160 480 160 {}
N 270 100 350 100 {}
N 520 160 630 160 {}
N 520 190 520 220 {}
N 520 280 520 560 {}
N 920 0 920 130 {}
N 750 160 880 160 {}
N 670 100 750 100 {}
N 920 160 1030 160 {}
N 920 190 920 220 {}
N 920 280 920 560 {}
N 1320 0 1320 130 {}
N 1150 160 1280 160 {}
N 1070 100 1150 100 {}
N 1320 160 1430 160 {}
N 1320 190 1320 220 {}
N 1320 280 1320 560 {}
N 1720 0 1720 130 {}
N 1550 160 1680 160 {}
N 1470 100 1550 100 {}
N 1720 160 1830 160 {}
N 1720 190 1720 220 {}
N 1720 280 1720 560 {}
N 2120 0 2120 130 {}
N 1950 160 2080 160 {}
N 1870 100 1950 100 {}
N 2120 160 2230 160 {}
N 2120 190 2120 220 {}
N 2120 280 2120 560 {}
N 2520 0 2520 130 {}
N 2350 160 2480 160 {}
N 2270 100 2350 100 {}
N 2520 160 2630 160 {}
N 2520 190 2520 220 {}
N 2520 280 2520 300 {}
N 2520 360 2520 560 {}
N 2920 0 2920 130 {}
N 2750 160 2880 160 {}
N 2670 100 2750 100 {}
N 2920 160 3030 160 {}
N 2920 190 2920 220 {}
N 2920 280 2920 300 {}
N 2920 360 2920 380 {}
N 2920 440 2920 460 {}
N 2920 520 2920 560 {}
N -300 1000 20 1000 {}
N 20 1000 200 1000 {}
N 200 1000 520 1000 {}
N 520 1000 920 1000 {}
N 920 1000 1320 1000 {}
N 1320 1000 1720 1000 {}
N 1720 1000 2120 1000 {}
N 2120 1000 2520 1000 {}
N 2520 1000 2920 1000 {}
N 2920 1000 3450 1000 {}
N -220 1960 20 1960 {}
N 20 1960 200 1960 {}
N 200 1960 520 1960 {}
N 520 1960 920 1960 {}
N 920 1960 1320 1960 {}
N 1320 1960 1720 1960 {}
N 1720 1960 2120 1960 {}
N 2120 1960 2520 1960 {}
N 2520 1960 2920 1960 {}
N 2920 1960 3450 1960 {}
N 20 1000 20 1040 {}
N 20 1100 20 1480 {}
N 200 1000 200 1040 {}
N 200 1100 200 1120 {}
N 200 1180 200 1480 {}
N -40 1480 20 1480 {}
N 20 1480 200 1480 {}
N 20 1480 20 1600 {}
N 200 1480 200 1600 {}
N 20 1660 20 1960 {}
N 200 1660 200 1680 {}
N 200 1740 200 1960 {}
N 520 1000 520 1040 {}
N 520 1100 520 1400 {}
N 520 1430 630 1430 {}
N 520 1460 520 1500 {}
N 520 1530 630 1530 {}
N 520 1560 520 1600 {}
N 520 1660 520 1960 {}
N 350 1430 480 1430 {}
N 270 1370 350 1370 {}
N 350 1530 480 1530 {}
N 270 1470 350 1470 {}
N 920 1000 920 1040 {}
N 920 1100 920 1400 {}
N 920 1430 1030 1430 {}
N 920 1460 920 1500 {}
N 920 1530 1030 1530 {}
N 920 1560 920 1600 {}
N 920 1660 920 1960 {}
N 750 1430 880 1430 {}
N 670 1370 750 1370 {}
N 750 1530 880 1530 {}
N 670 1470 750 1470 {}
N 1320 1000 1320 1040 {}
N 1320 1100 1320 1400 {}
N 1320 1430 1430 1430 {}
N 1320 1460 1320 1500 {}
N 1320 1530 1430 1530 {}
N 1320 1560 1320 1600 {}
N 1320 1660 1320 1960 {}
N 1150 1430 1280 1430 {}
N 1070 1370 1150 1370 {}
N 1150 1530 1280 1530 {}
N 1070 1470 1150 1470 {}
N 1720 1000 1720 1040 {}
N 1720 1100 1720 1400 {}
N 1720 1430 1830 1430 {}
N 1720 1460 1720 1500 {}
N 1720 1530 1830 1530 {}
N 1720 1560 1720 1600 {}
N 1720 1660 1720 1960 {}
N 1550 1430 1680 1430 {}
N 1470 1370 1550 1370 {}
N 1550 1530 1680 1530 {}
N 1470 1470 1550 1470 {}
N 2120 1000 2120 1040 {}
N 2120 1100 2120 1400 {}
N 2120 1430 2230 1430 {}
N 2120 1460 2120 1500 {}
N 2120 1530 2230 1530 {}
N 2120 1560 2120 1600 {}
N 2120 1660 2120 1960 {}
N 1950 1430 2080 1430 {}
N 1870 1370 1950 1370 {}
N 1950 1530 2080 1530 {}
N 1870 1470 1950 1470 {}
N 2520 1000 2520 1040 {}
N 2520 1100 2520 1120 {}
N 2520 1180 2520 1400 {}
N 2520 1430 2630 1430 {}
N 2520 1460 2520 1500 {}
N 2520 1530 2630 1530 {}
N 2520 1560 2520 1600 {}
N 2520 1660 2520 1680 {}
N 2520 1740 2520 1960 {}
N 2350 1430 2480 1430 {}
N 2270 1370 2350 1370 {}
N 2350 1530 2480 1530 {}
N 2270 1470 2350 1470 {}
N 2920 1000 2920 1040 {}
N 2920 1100 2920 1120 {}
N 2920 1180 2920 1200 {}
N 2920 1260 2920 1280 {}
N 2920 1340 2920 1400 {}
N 2920 1430 3030 1430 {}
N 2920 1460 2920 1500 {}
N 2920 1530 3030 1530 {}
N 2920 1560 2920 1600 {}
N 2920 1660 2920 1680 {}
N 2920 1740 2920 1760 {}
N 2920 1820 2920 1840 {}
N 2920 1900 2920 1960 {}
N 2750 1430 2880 1430 {}
N 2670 1370 2750 1370 {}
N 2750 1530 2880 1530 {}
N 2670 1470 2750 1470 {}
N -700 2300 -630 2300 {}
N -570 2300 -480 2300 {}
N -480 2300 -300 2300 {}
N -300 2300 20 2300 {}
N 20 2300 200 2300 {}
N 200 2300 520 2300 {}
N 520 2300 920 2300 {}
N 920 2300 1320 2300 {}
N 1320 2300 1720 2300 {}
N 1720 2300 2120 2300 {}
N 2120 2300 2520 2300 {}
N 2520 2300 2920 2300 {}
N -480 2260 -480 2300 {}
N -480 2200 -480 2160 {}
N -540 2160 -480 2160 {}
N -300 2300 -300 1960 {}
N -300 1960 -280 1960 {}
N 20 2860 200 2860 {}
N 200 2860 520 2860 {}
N 520 2860 920 2860 {}
N 920 2860 1320 2860 {}
N 1320 2860 1720 2860 {}
N 1720 2860 2120 2860 {}
N 2120 2860 2520 2860 {}
N 2520 2860 2920 2860 {}
N 2920 2860 3300 2860 {}
N 3300 2860 3450 2860 {}
N 3300 2860 3300 2890 {}
N 3300 2950 3300 2980 {}
N 20 2300 20 2520 {}
N 20 2580 20 2860 {}
N 200 2300 200 2520 {}
N 200 2580 200 2600 {}
N 200 2660 200 2860 {}
N 520 2300 520 2430 {}
N 350 2460 480 2460 {}
N 270 2400 350 2400 {}
N 520 2460 630 2460 {}
N 520 2490 520 2520 {}
N 520 2580 520 2860 {}
N 920 2300 920 2430 {}
N 750 2460 880 2460 {}
N 670 2400 750 2400 {}
N 920 2460 1030 2460 {}
N 920 2490 920 2520 {}
N 920 2580 920 2860 {}
N 1320 2300 1320 2430 {}
N 1150 2460 1280 2460 {}
N 1070 2400 1150 2400 {}
N 1320 2460 1430 2460 {}
N 1320 2490 1320 2520 {}
N 1320 2580 1320 2860 {}
N 1720 2300 1720 2430 {}
N 1550 2460 1680 2460 {}
N 1470 2400 1550 2400 {}
N 1720 2460 1830 2460 {}
N 1720 2490 1720 2520 {}
N 1720 2580 1720 2860 {}
N 2120 2300 2120 2430 {}
N 1950 2460 2080 2460 {}
N 1870 2400 1950 2400 {}
N 2120 2460 2230 2460 {}
N 2120 2490 2120 2520 {}
N 2120 2580 2120 2860 {}
N 2520 2300 2520 2430 {}
N 2350 2460 2480 2460 {}
N 2270 2400 2350 2400 {}
N 2520 2460 2630 2460 {}
N 2520 2490 2520 2520 {}
N 2520 2580 2520 2600 {}
N 2520 2660 2520 2860 {}
N 2920 2300 2920 2430 {}
N 2750 2460 2880 2460 {}
N 2670 2400 2750 2400 {}
N 2920 2460 3030 2460 {}
N 2920 2490 2920 2520 {}
N 2920 2580 2920 2600 {}
N 2920 2660 2920 2680 {}
N 2920 2740 2920 2760 {}
N 2920 2820 2920 2860 {}
C {iopin.sym} -700 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -130 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -140 0 0 {name=p3 lab=vcm}
C {ipin.sym} -700 0 0 0 {name=p4 lab=lo_p}
C {ipin.sym} -700 2300 0 0 {name=p5 lab=lo_n}
C {opin.sym} 3450 560 0 0 {name=p6 lab=i_p}
C {opin.sym} 3450 2860 0 0 {name=p7 lab=i_n}
C {opin.sym} 3450 1000 0 0 {name=p8 lab=q_p}
C {opin.sym} 3450 1960 0 0 {name=p9 lab=q_n}
C {ipin.sym} 2270 100 0 0 {name=p10 lab=t0}
C {ipin.sym} 1870 100 0 0 {name=p11 lab=t1}
C {ipin.sym} 1470 100 0 0 {name=p12 lab=t2}
C {ipin.sym} 1070 100 0 0 {name=p13 lab=t3}
C {ipin.sym} 670 100 0 0 {name=p14 lab=t4}
C {ipin.sym} 270 100 0 0 {name=p15 lab=t5}
C {ipin.sym} 2670 100 0 0 {name=p16 lab=half}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 3 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -480 -70 0 0 {name=R1 L=9.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 -70 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 940 2 1 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 620 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 680 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 250 0 0 {name=RBP[4:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 250 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 250 0 0 {name=RBP5 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 250 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 330 0 0 {name=RBP6 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 330 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MIP5 L=0.15 W=41.6 nf=12 mult=1 ad=12.064 as=12.064 pd=90.16 ps=90.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 160 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 130 0 0 {name=RGIP5 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 330 130 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 250 0 0 {name=RIP5[15:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MIP4 L=0.15 W=20.8 nf=6 mult=1 ad=6.032 as=6.032 pd=45.08 ps=45.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 160 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 130 0 0 {name=RGIP4 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 730 130 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 250 0 0 {name=RIP4[7:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 250 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MIP3 L=0.15 W=10.4 nf=3 mult=1 ad=3.016 as=3.016 pd=22.54 ps=22.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 130 0 0 {name=RGIP3 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1130 130 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 250 0 0 {name=RIP3[3:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MIP2 L=0.15 W=5.2 nf=2 mult=1 ad=1.508 as=1.508 pd=11.56 ps=11.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 160 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 130 0 0 {name=RGIP2 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1530 130 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 250 0 0 {name=RIP2[1:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 250 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MIP1 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 160 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 130 0 0 {name=RGIP1 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1930 130 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 250 0 0 {name=RIP1 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 250 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=MIP0 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 160 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 130 0 0 {name=RGIP0 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2330 130 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 250 0 0 {name=RIP0A L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 250 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 330 0 0 {name=RIP0B L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 330 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 160 0 0 {name=MIPH L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 160 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 130 0 0 {name=RGIPH L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2730 130 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 250 0 0 {name=RIPHA L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 250 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 330 0 0 {name=RIPHB L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 330 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 410 0 0 {name=RIPHC L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 410 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 490 0 0 {name=RIPHD L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 490 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 1070 0 0 {name=RQBP[4:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1070 0 0 {name=RQBP5 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1070 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1150 0 0 {name=RQBP6 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1150 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -40 1480 0 0 {name=l34 lab=vcm}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 1630 0 0 {name=RQBN[4:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1630 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1630 0 0 {name=RQBN5 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1630 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1710 0 0 {name=RQBN6 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1710 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1070 0 0 {name=RQP5[15:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1070 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1430 0 0 {name=MQP5 L=0.15 W=41.6 nf=12 mult=1 ad=12.064 as=12.064 pd=90.16 ps=90.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 1430 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1530 0 0 {name=MQN5 L=0.15 W=41.6 nf=12 mult=1 ad=12.064 as=12.064 pd=90.16 ps=90.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 1530 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 1400 0 0 {name=RGQP5 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 330 1400 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 270 1370 0 0 {name=l42 lab=t5}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 1500 0 0 {name=RGQN5 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 330 1500 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 270 1470 0 0 {name=l44 lab=t5}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1630 0 0 {name=RQN5[15:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1630 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1070 0 0 {name=RQP4[7:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1070 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1430 0 0 {name=MQP4 L=0.15 W=20.8 nf=6 mult=1 ad=6.032 as=6.032 pd=45.08 ps=45.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 1430 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1530 0 0 {name=MQN4 L=0.15 W=20.8 nf=6 mult=1 ad=6.032 as=6.032 pd=45.08 ps=45.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 1530 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1400 0 0 {name=RGQP4 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 730 1400 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 670 1370 0 0 {name=l50 lab=t4}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1500 0 0 {name=RGQN4 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 730 1500 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 670 1470 0 0 {name=l52 lab=t4}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1630 0 0 {name=RQN4[7:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1630 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1070 0 0 {name=RQP3[3:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1430 0 0 {name=MQP3 L=0.15 W=10.4 nf=3 mult=1 ad=3.016 as=3.016 pd=22.54 ps=22.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 1430 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1530 0 0 {name=MQN3 L=0.15 W=10.4 nf=3 mult=1 ad=3.016 as=3.016 pd=22.54 ps=22.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 1530 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 1400 0 0 {name=RGQP3 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1130 1400 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1070 1370 0 0 {name=l58 lab=t3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 1500 0 0 {name=RGQN3 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1130 1500 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1070 1470 0 0 {name=l60 lab=t3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1630 0 0 {name=RQN3[3:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1630 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 1070 0 0 {name=RQP2[1:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1070 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1430 0 0 {name=MQP2 L=0.15 W=5.2 nf=2 mult=1 ad=1.508 as=1.508 pd=11.56 ps=11.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 1430 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1530 0 0 {name=MQN2 L=0.15 W=5.2 nf=2 mult=1 ad=1.508 as=1.508 pd=11.56 ps=11.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 1530 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 1400 0 0 {name=RGQP2 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1530 1400 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1470 1370 0 0 {name=l66 lab=t2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 1500 0 0 {name=RGQN2 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1530 1500 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1470 1470 0 0 {name=l68 lab=t2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 1630 0 0 {name=RQN2[1:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1630 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 1070 0 0 {name=RQP1 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1070 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1430 0 0 {name=MQP1 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 1430 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1530 0 0 {name=MQN1 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 1530 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 1400 0 0 {name=RGQP1 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1930 1400 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1870 1370 0 0 {name=l74 lab=t1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 1500 0 0 {name=RGQN1 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1930 1500 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1870 1470 0 0 {name=l76 lab=t1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 1630 0 0 {name=RQN1 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1630 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1070 0 0 {name=RQP0A L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1070 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1150 0 0 {name=RQP0B L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1150 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1430 0 0 {name=MQP0 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 1430 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1530 0 0 {name=MQN0 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 1530 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1400 0 0 {name=RGQP0 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2330 1400 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2270 1370 0 0 {name=l83 lab=t0}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1500 0 0 {name=RGQN0 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2330 1500 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2270 1470 0 0 {name=l85 lab=t0}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1630 0 0 {name=RQN0A L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1630 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1710 0 0 {name=RQN0B L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1710 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1070 0 0 {name=RQPHA L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1070 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1150 0 0 {name=RQPHB L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1150 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1230 0 0 {name=RQPHC L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1230 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1310 0 0 {name=RQPHD L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1310 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1430 0 0 {name=MQPH L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1430 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1530 0 0 {name=MQNH L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 1530 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 1400 0 0 {name=RGQPH L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2730 1400 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2670 1370 0 0 {name=l95 lab=half}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 1500 0 0 {name=RGQNH L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2730 1500 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2670 1470 0 0 {name=l97 lab=half}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1630 0 0 {name=RQNHA L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1630 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1710 0 0 {name=RQNHB L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1710 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1790 0 0 {name=RQNHC L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1790 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 1870 0 0 {name=RQNHD L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1870 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 1960 1 1 {name=C6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 2300 3 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=4 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -480 2230 0 0 {name=R2 L=9.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -500 2230 0 0 {name=l102 lab=vss}
C {lab_pin.sym} -540 2160 0 0 {name=l103 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 2920 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 2980 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 2550 0 0 {name=RBN[4:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2550 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2550 0 0 {name=RBN5 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 2550 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2630 0 0 {name=RBN6 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 2630 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2460 0 0 {name=MIN5 L=0.15 W=41.6 nf=12 mult=1 ad=12.064 as=12.064 pd=90.16 ps=90.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 2460 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 2430 0 0 {name=RGIN5 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 330 2430 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 270 2400 0 0 {name=l110 lab=t5}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2550 0 0 {name=RIN5[15:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 2550 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2460 0 0 {name=MIN4 L=0.15 W=20.8 nf=6 mult=1 ad=6.032 as=6.032 pd=45.08 ps=45.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 2460 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 2430 0 0 {name=RGIN4 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 730 2430 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 670 2400 0 0 {name=l114 lab=t4}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 2550 0 0 {name=RIN4[7:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2550 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2460 0 0 {name=MIN3 L=0.15 W=10.4 nf=3 mult=1 ad=3.016 as=3.016 pd=22.54 ps=22.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 2460 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 2430 0 0 {name=RGIN3 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1130 2430 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1070 2400 0 0 {name=l118 lab=t3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 2550 0 0 {name=RIN3[3:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2550 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2460 0 0 {name=MIN2 L=0.15 W=5.2 nf=2 mult=1 ad=1.508 as=1.508 pd=11.56 ps=11.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 2460 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 2430 0 0 {name=RGIN2 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1530 2430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1470 2400 0 0 {name=l122 lab=t2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1720 2550 0 0 {name=RIN2[1:0] L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 2550 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2460 0 0 {name=MIN1 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 2460 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 2430 0 0 {name=RGIN1 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1930 2430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1870 2400 0 0 {name=l126 lab=t1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 2550 0 0 {name=RIN1 L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2550 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2460 0 0 {name=MIN0 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 2460 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 2430 0 0 {name=RGIN0 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2330 2430 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2270 2400 0 0 {name=l130 lab=t0}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 2550 0 0 {name=RIN0A L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2550 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 2630 0 0 {name=RIN0B L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2630 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2460 0 0 {name=MINH L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3030 2460 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2750 2430 0 0 {name=RGINH L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2730 2430 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2670 2400 0 0 {name=l135 lab=half}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 2550 0 0 {name=RINHA L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 2550 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 2630 0 0 {name=RINHB L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 2630 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 2710 0 0 {name=RINHC L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 2710 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 2790 0 0 {name=RINHD L=6.56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 2790 0 0 {name=l139 lab=vss}
