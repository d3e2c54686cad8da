v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAILS AND STEERING} -600 -860 0 0 0.3 0.3 {}
T {lvt diode of 8 units at 80 uA, keeps
the tail out of triode at 1.62 V. At 1.25
to the tails it passes a quarter of the
noise that a 10 uA diode at 10 would} -600 -530 0 0 0.2 0.2 {}
T {10x, 100 uA, tail A} 50 -650 0 0 0.2 0.2 {}
T {10x, 100 uA, tail B} 1640 -650 0 0 0.2 0.2 {}
T {MS1 to MS4: 20 mV drop at 100 uA} 350 -480 0 0 0.2 0.2 {}
T {twice a pair device, sits
at the pair source voltage} 820 -340 0 0 0.2 0.2 {}
T {PAIRS A AND B} -750 -260 0 0 0.3 0.3 {}
T {MA1, MA2, MB1, MB2: short L for 868 MHz,
body to source for headroom} 100 -300 0 0 0.2 0.2 {}
T {MUX, I, Q OR PARK FOR EACH PAIR} -1000 -30 0 0 0.3 0.3 {}
T {M1 to M12: 1 um, Ron x gate C far below the LO period} -1000 10 0 0 0.2 0.2 {}
T {TAPS AND TAP BIAS} -1650 150 0 0 0.3 0.3 {}
T {C1 to C4: 23 fF tap, 0.15 V at the pair} -1650 190 0 0 0.2 0.2 {}
T {R1 to R4: 40k, corner 90 MHz, well below the LO} -1650 215 0 0 0.2 0.2 {}
T {0.5 pF, holds vbmux against mux kicks} -1535 1200 0 0 0.2 0.2 {}
T {DECODE} -1900 1290 0 0 0.3 0.3 {}
T {minimum logic, PMOS twice the NMOS width} -1650 1780 0 0 0.2 0.2 {}
N -2000 -900 -1950 -900 {}
N -1950 -900 -420 -900 {}
N -420 -900 -70 -900 {}
N -70 -900 1515 -900 {}
N -1950 -900 -1950 1250 {}
N -420 -670 -420 -680 {}
N -420 -680 -420 -900 {}
N -420 -640 -430 -640 {}
N -430 -640 -430 -680 {}
N -420 -680 -430 -680 {}
N -420 -610 -420 -580 {}
N -420 -580 -420 -560 {}
N -600 -560 -420 -560 {}
N -380 -640 -340 -640 {}
N -340 -640 -340 -580 {}
N -340 -580 -420 -580 {}
N -340 -640 -150 -640 {}
N -150 -640 -110 -640 {}
N -150 -640 -150 -580 {}
N -150 -580 1430 -580 {}
N 1430 -580 1430 -640 {}
N 1430 -640 1475 -640 {}
N -70 -670 -70 -680 {}
N -70 -680 -70 -900 {}
N -70 -640 -60 -640 {}
N -60 -640 -60 -680 {}
N -70 -680 -60 -680 {}
N -70 -610 -70 -540 {}
N -250 -540 -70 -540 {}
N -70 -540 110 -540 {}
N -250 -500 -250 -540 {}
N 110 -500 110 -540 {}
N -290 -470 -310 -470 {}
N -250 -470 -140 -470 {}
N 150 -470 170 -470 {}
N 110 -470 -10 -470 {}
N -250 -440 -250 -330 {}
N 110 -440 110 -400 {}
N 110 -400 700 -400 {}
N 700 -400 1320 -400 {}
N 1320 -400 1320 -440 {}
N 1515 -670 1515 -680 {}
N 1515 -680 1515 -900 {}
N 1515 -640 1525 -640 {}
N 1525 -640 1525 -680 {}
N 1515 -680 1525 -680 {}
N 1515 -610 1515 -540 {}
N 1320 -540 1515 -540 {}
N 1515 -540 1710 -540 {}
N 1320 -500 1320 -540 {}
N 1710 -500 1710 -540 {}
N 1280 -470 1260 -470 {}
N 1320 -470 1440 -470 {}
N 1750 -470 1770 -470 {}
N 1710 -470 1590 -470 {}
N 1710 -440 1710 -330 {}
N 700 -350 700 -360 {}
N 700 -360 700 -400 {}
N 700 -320 710 -320 {}
N 710 -320 710 -360 {}
N 700 -360 710 -360 {}
N 700 -290 700 -250 {}
N 660 -320 620 -320 {}
N -380 -280 -380 -290 {}
N -380 -290 -380 -330 {}
N -380 -250 -370 -250 {}
N -370 -250 -370 -290 {}
N -380 -290 -370 -290 {}
N -120 -280 -120 -290 {}
N -120 -290 -120 -330 {}
N -120 -250 -130 -250 {}
N -130 -250 -130 -290 {}
N -120 -290 -130 -290 {}
N -380 -330 -250 -330 {}
N -250 -330 -120 -330 {}
N 1580 -280 1580 -290 {}
N 1580 -290 1580 -330 {}
N 1580 -250 1590 -250 {}
N 1590 -250 1590 -290 {}
N 1580 -290 1590 -290 {}
N 1840 -280 1840 -290 {}
N 1840 -290 1840 -330 {}
N 1840 -250 1830 -250 {}
N 1830 -250 1830 -290 {}
N 1840 -290 1830 -290 {}
N 1580 -330 1710 -330 {}
N 1710 -330 1840 -330 {}
N -380 -220 -380 -100 {}
N 1840 -220 1840 -100 {}
N -380 -100 1840 -100 {}
N 1840 -100 2000 -100 {}
N -120 -220 -120 -150 {}
N 1580 -220 1580 -150 {}
N -120 -150 500 -150 {}
N 500 -150 1580 -150 {}
N 500 -150 500 -200 {}
N -440 80 -440 -250 {}
N -440 -250 -420 -250 {}
N -80 80 -80 -250 {}
N 1470 80 1470 -250 {}
N 1470 -250 1540 -250 {}
N 1880 80 1880 -250 {}
N -980 80 -680 80 {}
N -680 80 -440 80 {}
N -440 80 -380 80 {}
N -80 80 220 80 {}
N 220 80 520 80 {}
N 870 80 1170 80 {}
N 1170 80 1470 80 {}
N 1770 80 1880 80 {}
N 1880 80 2070 80 {}
N 2070 80 2370 80 {}
N -980 150 -980 80 {}
N -680 150 -680 80 {}
N -380 150 -380 80 {}
N -80 150 -80 80 {}
N 220 150 220 80 {}
N 520 150 520 80 {}
N 870 150 870 80 {}
N 1170 150 1170 80 {}
N 1470 150 1470 80 {}
N 1770 150 1770 80 {}
N 2070 150 2070 80 {}
N 2370 150 2370 80 {}
N -1040 180 -1020 180 {}
N -740 180 -720 180 {}
N -440 180 -420 180 {}
N -140 180 -120 180 {}
N 160 180 180 180 {}
N 460 180 480 180 {}
N 810 180 830 180 {}
N 1110 180 1130 180 {}
N 1410 180 1430 180 {}
N 1710 180 1730 180 {}
N 2010 180 2030 180 {}
N 2310 180 2330 180 {}
N -980 180 -870 180 {}
N -680 180 -570 180 {}
N -380 180 -270 180 {}
N -80 180 30 180 {}
N 220 180 330 180 {}
N 520 180 630 180 {}
N 870 180 980 180 {}
N 1170 180 1280 180 {}
N 1470 180 1580 180 {}
N 1770 180 1880 180 {}
N 2070 180 2180 180 {}
N 2370 180 2480 180 {}
N -980 210 -980 300 {}
N -680 210 -680 700 {}
N -380 210 -380 1100 {}
N -80 210 -80 500 {}
N 220 210 220 900 {}
N 520 210 520 1100 {}
N 870 210 870 500 {}
N 1170 210 1170 900 {}
N 1470 210 1470 1100 {}
N 1770 210 1770 300 {}
N 2070 210 2070 700 {}
N 2370 210 2370 1100 {}
N -1600 300 -1530 300 {}
N -1470 300 -1350 300 {}
N -1350 300 -980 300 {}
N -980 300 1770 300 {}
N -1350 300 -1350 320 {}
N -1350 380 -1700 380 {}
N -1600 500 -1530 500 {}
N -1470 500 -1350 500 {}
N -1350 500 -80 500 {}
N -80 500 870 500 {}
N -1350 500 -1350 520 {}
N -1350 580 -1700 580 {}
N -1600 700 -1530 700 {}
N -1470 700 -1350 700 {}
N -1350 700 -680 700 {}
N -680 700 2070 700 {}
N -1350 700 -1350 720 {}
N -1350 780 -1700 780 {}
N -1600 900 -1530 900 {}
N -1470 900 -1350 900 {}
N -1350 900 220 900 {}
N 220 900 1170 900 {}
N -1350 900 -1350 920 {}
N -1350 980 -1700 980 {}
N -1700 380 -1700 580 {}
N -1700 580 -1700 780 {}
N -1700 780 -1700 980 {}
N -1700 980 -1700 1100 {}
N -1800 1100 -1700 1100 {}
N -1700 1100 -1550 1100 {}
N -1550 1100 -380 1100 {}
N -380 1100 520 1100 {}
N 520 1100 1470 1100 {}
N 1470 1100 2370 1100 {}
N -1550 1100 -1550 1130 {}
N -1550 1190 -1550 1210 {}
N -1950 1250 -1480 1250 {}
N -1480 1250 -1030 1250 {}
N -1030 1250 -580 1250 {}
N -580 1250 -80 1250 {}
N -80 1250 420 1250 {}
N 420 1250 920 1250 {}
N -2000 1750 -1480 1750 {}
N -1480 1750 -1030 1750 {}
N -1030 1750 -580 1750 {}
N -580 1750 -380 1750 {}
N -380 1750 -80 1750 {}
N -80 1750 120 1750 {}
N 120 1750 420 1750 {}
N 420 1750 620 1750 {}
N 620 1750 920 1750 {}
N 920 1750 1120 1750 {}
N -1480 1370 -1480 1360 {}
N -1480 1360 -1480 1250 {}
N -1480 1400 -1470 1400 {}
N -1470 1400 -1470 1360 {}
N -1480 1360 -1470 1360 {}
N -1480 1650 -1480 1660 {}
N -1480 1660 -1480 1750 {}
N -1480 1620 -1470 1620 {}
N -1470 1620 -1470 1660 {}
N -1480 1660 -1470 1660 {}
N -1550 1400 -1520 1400 {}
N -1550 1620 -1520 1620 {}
N -1550 1400 -1550 1500 {}
N -1550 1500 -1550 1620 {}
N -1650 1500 -1550 1500 {}
N -1480 1430 -1480 1500 {}
N -1480 1500 -1480 1590 {}
N -1480 1500 -1380 1500 {}
N -1030 1370 -1030 1360 {}
N -1030 1360 -1030 1250 {}
N -1030 1400 -1020 1400 {}
N -1020 1400 -1020 1360 {}
N -1030 1360 -1020 1360 {}
N -1030 1650 -1030 1660 {}
N -1030 1660 -1030 1750 {}
N -1030 1620 -1020 1620 {}
N -1020 1620 -1020 1660 {}
N -1030 1660 -1020 1660 {}
N -1100 1400 -1070 1400 {}
N -1100 1620 -1070 1620 {}
N -1100 1400 -1100 1500 {}
N -1100 1500 -1100 1620 {}
N -1200 1500 -1100 1500 {}
N -1030 1430 -1030 1500 {}
N -1030 1500 -1030 1590 {}
N -1030 1500 -930 1500 {}
N -580 1320 -580 1310 {}
N -580 1310 -580 1250 {}
N -580 1350 -570 1350 {}
N -570 1350 -570 1310 {}
N -580 1310 -570 1310 {}
N -580 1380 -580 1430 {}
N -580 1460 -470 1460 {}
N -580 1490 -580 1540 {}
N -580 1540 -580 1590 {}
N -580 1540 -380 1540 {}
N -380 1540 -380 1590 {}
N -380 1540 -300 1540 {}
N -580 1650 -580 1660 {}
N -580 1660 -580 1750 {}
N -580 1620 -570 1620 {}
N -570 1620 -570 1660 {}
N -580 1660 -570 1660 {}
N -380 1650 -380 1660 {}
N -380 1660 -380 1750 {}
N -380 1620 -370 1620 {}
N -370 1620 -370 1660 {}
N -380 1660 -370 1660 {}
N -690 1350 -650 1350 {}
N -650 1350 -620 1350 {}
N -650 1350 -650 1620 {}
N -650 1620 -620 1620 {}
N -620 1460 -635 1460 {}
N -635 1460 -635 1570 {}
N -635 1570 -440 1570 {}
N -440 1570 -440 1620 {}
N -440 1620 -420 1620 {}
N -440 1620 -440 1680 {}
N -80 1320 -80 1310 {}
N -80 1310 -80 1250 {}
N -80 1350 -70 1350 {}
N -70 1350 -70 1310 {}
N -80 1310 -70 1310 {}
N -80 1380 -80 1430 {}
N -80 1460 30 1460 {}
N -80 1490 -80 1540 {}
N -80 1540 -80 1590 {}
N -80 1540 120 1540 {}
N 120 1540 120 1590 {}
N 120 1540 200 1540 {}
N -80 1650 -80 1660 {}
N -80 1660 -80 1750 {}
N -80 1620 -70 1620 {}
N -70 1620 -70 1660 {}
N -80 1660 -70 1660 {}
N 120 1650 120 1660 {}
N 120 1660 120 1750 {}
N 120 1620 130 1620 {}
N 130 1620 130 1660 {}
N 120 1660 130 1660 {}
N -190 1350 -150 1350 {}
N -150 1350 -120 1350 {}
N -150 1350 -150 1620 {}
N -150 1620 -120 1620 {}
N -120 1460 -135 1460 {}
N -135 1460 -135 1570 {}
N -135 1570 60 1570 {}
N 60 1570 60 1620 {}
N 60 1620 80 1620 {}
N 60 1620 60 1680 {}
N 420 1320 420 1310 {}
N 420 1310 420 1250 {}
N 420 1350 430 1350 {}
N 430 1350 430 1310 {}
N 420 1310 430 1310 {}
N 420 1380 420 1430 {}
N 420 1460 530 1460 {}
N 420 1490 420 1540 {}
N 420 1540 420 1590 {}
N 420 1540 620 1540 {}
N 620 1540 620 1590 {}
N 620 1540 700 1540 {}
N 420 1650 420 1660 {}
N 420 1660 420 1750 {}
N 420 1620 430 1620 {}
N 430 1620 430 1660 {}
N 420 1660 430 1660 {}
N 620 1650 620 1660 {}
N 620 1660 620 1750 {}
N 620 1620 630 1620 {}
N 630 1620 630 1660 {}
N 620 1660 630 1660 {}
N 310 1350 350 1350 {}
N 350 1350 380 1350 {}
N 350 1350 350 1620 {}
N 350 1620 380 1620 {}
N 380 1460 365 1460 {}
N 365 1460 365 1570 {}
N 365 1570 560 1570 {}
N 560 1570 560 1620 {}
N 560 1620 580 1620 {}
N 560 1620 560 1680 {}
N 920 1320 920 1310 {}
N 920 1310 920 1250 {}
N 920 1350 930 1350 {}
N 930 1350 930 1310 {}
N 920 1310 930 1310 {}
N 920 1380 920 1430 {}
N 920 1460 1030 1460 {}
N 920 1490 920 1540 {}
N 920 1540 920 1590 {}
N 920 1540 1120 1540 {}
N 1120 1540 1120 1590 {}
N 1120 1540 1200 1540 {}
N 920 1650 920 1660 {}
N 920 1660 920 1750 {}
N 920 1620 930 1620 {}
N 930 1620 930 1660 {}
N 920 1660 930 1660 {}
N 1120 1650 1120 1660 {}
N 1120 1660 1120 1750 {}
N 1120 1620 1130 1620 {}
N 1130 1620 1130 1660 {}
N 1120 1660 1130 1660 {}
N 810 1350 850 1350 {}
N 850 1350 880 1350 {}
N 850 1350 850 1620 {}
N 850 1620 880 1620 {}
N 880 1460 865 1460 {}
N 865 1460 865 1570 {}
N 865 1570 1060 1570 {}
N 1060 1570 1060 1620 {}
N 1060 1620 1080 1620 {}
N 1060 1620 1060 1680 {}
N -10 -395 -10 -400 {}
N -10 -400 5 -400 {}
N 5 -400 110 -400 {}
N -10 -335 -10 -330 {}
N -10 -330 -120 -330 {}
N -50 -365 -70 -365 {}
N -10 -365 5 -365 {}
N 5 -365 5 -400 {}
N 1430 -395 1430 -400 {}
N 1430 -400 1415 -400 {}
N 1415 -400 1320 -400 {}
N 1430 -335 1430 -330 {}
N 1430 -330 1580 -330 {}
N 1470 -365 1490 -365 {}
N 1430 -365 1415 -365 {}
N 1415 -365 1415 -400 {}
C {iopin.sym} -2000 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2000 1750 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=ibc}
C {ipin.sym} -1800 1100 0 0 {name=p4 lab=vbmux}
C {ipin.sym} -1650 1500 0 0 {name=p5 lab=sel}
C {ipin.sym} -1200 1500 0 0 {name=p6 lab=pair}
C {ipin.sym} -1600 300 0 0 {name=p7 lab=ip}
C {ipin.sym} -1600 500 0 0 {name=p8 lab=in}
C {ipin.sym} -1600 700 0 0 {name=p9 lab=qp}
C {ipin.sym} -1600 900 0 0 {name=p10 lab=qn}
C {opin.sym} 2000 -100 0 0 {name=p11 lab=dp}
C {opin.sym} 500 -200 0 0 {name=p12 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 300 3 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1350 350 0 0 {name=R1 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1370 350 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 500 3 0 {name=C2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1350 550 0 0 {name=R2 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1370 550 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 700 3 0 {name=C3 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1350 750 0 0 {name=R3 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1370 750 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 900 3 0 {name=C4 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -1350 950 0 0 {name=R4 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1370 950 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1550 1160 0 0 {name=C5 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -1550 1210 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 180 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1040 180 0 0 {name=l6 lab=a_i}
C {lab_pin.sym} -870 180 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -700 180 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 180 0 0 {name=l8 lab=a_q}
C {lab_pin.sym} -570 180 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 180 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 180 0 0 {name=l10 lab=pair}
C {lab_pin.sym} -270 180 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 180 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 180 0 0 {name=l12 lab=a_i}
C {lab_pin.sym} 30 180 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 180 0 0 {name=l14 lab=a_q}
C {lab_pin.sym} 330 180 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 180 0 0 {name=l16 lab=pair}
C {lab_pin.sym} 630 180 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 180 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 180 0 0 {name=l18 lab=b_i}
C {lab_pin.sym} 980 180 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 180 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1110 180 0 0 {name=l20 lab=b_q}
C {lab_pin.sym} 1280 180 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 180 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 180 0 0 {name=l22 lab=pairb}
C {lab_pin.sym} 1580 180 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 180 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 180 0 0 {name=l24 lab=b_i}
C {lab_pin.sym} 1880 180 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 180 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2010 180 0 0 {name=l26 lab=b_q}
C {lab_pin.sym} 2180 180 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 180 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 180 0 0 {name=l28 lab=pairb}
C {lab_pin.sym} 2480 180 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1500 1400 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 1620 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 1500 0 1 {name=l30 lab=selb}
C {sky130_fd_pr/pfet_01v8.sym} -1050 1400 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1050 1620 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -930 1500 0 1 {name=l31 lab=pairb}
C {sky130_fd_pr/pfet_01v8.sym} -600 1350 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 1460 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -470 1460 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 1620 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 1620 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -690 1350 0 0 {name=l33 lab=pair}
C {lab_pin.sym} -440 1680 0 0 {name=l34 lab=sel}
C {lab_pin.sym} -300 1540 0 1 {name=l35 lab=a_i}
C {sky130_fd_pr/pfet_01v8.sym} -100 1350 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 1460 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 30 1460 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 1620 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1620 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 1350 0 0 {name=l37 lab=pair}
C {lab_pin.sym} 60 1680 0 0 {name=l38 lab=selb}
C {lab_pin.sym} 200 1540 0 1 {name=l39 lab=a_q}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1460 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 1460 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1620 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1620 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 1350 0 0 {name=l41 lab=pairb}
C {lab_pin.sym} 560 1680 0 0 {name=l42 lab=selb}
C {lab_pin.sym} 700 1540 0 1 {name=l43 lab=b_i}
C {sky130_fd_pr/pfet_01v8.sym} 900 1350 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1460 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 1460 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1620 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1620 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 1350 0 0 {name=l45 lab=pairb}
C {lab_pin.sym} 1060 1680 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1200 1540 0 1 {name=l47 lab=b_q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -640 0 1 {name=MT1 L=0.5 W=32 nf=8 mult=1 ad=9.28 as=9.28 pd=68.64 ps=68.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -90 -640 0 0 {name=MT2 L=0.5 W=40 nf=10 mult=1 ad=11.6 as=11.6 pd=85.8 ps=85.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1495 -640 0 0 {name=MT3 L=0.5 W=40 nf=10 mult=1 ad=11.6 as=11.6 pd=85.8 ps=85.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -270 -470 0 0 {name=MS1 L=0.15 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -310 -470 0 0 {name=l48 lab=pair}
C {lab_pin.sym} -140 -470 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 130 -470 0 1 {name=MS2 L=0.15 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -470 0 1 {name=l50 lab=pairb}
C {lab_pin.sym} -10 -470 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -470 0 0 {name=MS4 L=0.15 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 0 {name=l52 lab=pair}
C {lab_pin.sym} 1440 -470 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1730 -470 0 1 {name=MS3 L=0.15 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -470 0 1 {name=l54 lab=pairb}
C {lab_pin.sym} 1590 -470 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 -320 0 0 {name=MD1 L=0.15 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -250 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 620 -320 0 0 {name=l57 lab=vbmux}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=MA1 L=0.15 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -250 0 1 {name=MA2 L=0.15 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -250 0 0 {name=MB2 L=0.15 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -250 0 1 {name=MB1 L=0.15 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -30 -365 0 0 {name=MX1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -70 -365 0 0 {name=l901 lab=pairb}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -365 0 1 {name=MX2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 -365 0 1 {name=l903 lab=pair}
T {MX1, MX2: idle pair's source
tied to the dump, so each
pair starts its slot settled} 200 -392 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 300 0 1 {name=l60 lab=tap_ip}
C {lab_pin.sym} -1420 500 0 1 {name=l61 lab=tap_in}
C {lab_pin.sym} -1420 700 0 1 {name=l62 lab=tap_qp}
C {lab_pin.sym} -1420 900 0 1 {name=l63 lab=tap_qn}
