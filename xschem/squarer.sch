v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND CASCODE GATES} -1750 -800 0 0 0.3 0.3 {}
T {GATE-LINE FILTERS} -2300 -800 0 0 0.3 0.3 {}
T {RF1, CF1 and RF2, CF2: 0.3 MHz
corners strip the bias noise
from the mirrors that set the
core and its sinks. ibs runs
through power-down, so the
filters keep their charge} -2320 -740 0 0 0.2 0.2 {}
T {7 pF, filters
the stack's noise} 440 -290 0 0 0.2 0.2 {}
T {7 pF, filters
the cascode gate} -860 -260 0 0 0.2 0.2 {}
T {opens the output mirror
in power-down, and its noise
is common to MP4 and MP5} 2140 -660 0 0 0.2 0.2 {}
T {SQUARE-LAW CORE} -250 -800 0 0 0.3 0.3 {}
T {OUTPUT MIRROR AND MEMORY} 1250 -800 0 0 0.3 0.3 {}
T {STORE SWITCH} 1980 -800 0 0 0.3 0.3 {}
T {weak diode, sets the
PMOS cascode gate} -1625 -555 0 0 0.2 0.2 {}
T {1x, feeds the
PMOS cascode diode} -1585 215 0 0 0.2 0.2 {}
T {1x into the
NMOS diode} -1390 -555 0 1 0.2 0.2 {}
T {10 uA diode, L = 2
for low noise} -1335 245 0 0 0.2 0.2 {}
T {10 uA diode,
long L for matching} -1145 -505 0 0 0.2 0.2 {}
T {1x, feeds the
NMOS cascode diode} -965 -555 0 0 0.2 0.2 {}
T {weak diode,
puts sn near 0.3 V} -955 245 0 0 0.2 0.2 {}
T {5x, takes the 50 uA
pair DC out of the core,
L = 2 for low noise} -405 245 0 0 0.2 0.2 {}
T {VGS of MC1 and
MC3 add to V(x)} -240 40 0 1 0.2 0.2 {}
T {lvt unit 2/0.5,
diode on inp} -150 215 0 0 0.2 0.2 {}
T {copy of MC1
to the output} 95 245 0 0 0.2 0.2 {}
T {1x, IB = 10 uA
for the core} 340 -555 0 0 0.2 0.2 {}
T {bias stack,
two VGS at IB} 340 40 0 0 0.2 0.2 {}
T {lower half
of the stack} 345 245 0 0 0.2 0.2 {}
T {copy of MC4
to the output} 505 250 0 1 0.2 0.2 {}
T {VGS of MC4 and
MC6 add to V(x)} 840 40 0 0 0.2 0.2 {}
T {unit, diode on inn} 845 245 0 0 0.2 0.2 {}
T {5x, same for inn} 1080 225 0 0 0.2 0.2 {}
T {0.5 pF, 100 MHz pole
strips the 2 fLO term} 1285 -395 0 1 0.2 0.2 {}
T {wide lvt, keeps V(o)
high for MC3 and MC6} 1460 -555 0 1 0.2 0.2 {}
T {1:1 core copy, short L: a
longer one pulls net1 down into
the core's headroom at ss, -40 C} 1560 -585 0 0 0.2 0.2 {}
T {cascode, MOhm output
resistance at out} 1840 -410 0 0 0.2 0.2 {}
T {wide cascode,
low VGS} 1840 40 0 0 0.2 0.2 {}
T {memory, stores the core
copy in the reset slot. Short: at
1.62 V and 125 C its gate must store
the core's whole current below vdd} 1870 215 0 0 0.2 0.2 {}
T {MS1, MS2: store switch, 1 um, its injection
is constant over the four slots and
cancels in the correlation} 2220 -120 0 0 0.2 0.2 {}
T {0.5 pF holds the memory gate,
its kT/C error is constant too} 2310 255 0 0 0.2 0.2 {}
T {store inverter,
minimum logic} 2660 -120 0 0 0.2 0.2 {}
N -1800 -700 2700 -700 {}
N -1800 330 2700 330 {}
N -1640 -600 -1630 -600 {}
N -1630 -600 -1630 -640 {}
N -1630 -640 -1640 -640 {}
N -1640 -630 -1640 -640 {}
N -1640 -640 -1640 -700 {}
N -1680 -600 -1700 -600 {}
N -1700 -600 -1700 -520 {}
N -1700 -520 -1640 -520 {}
N -1640 -570 -1640 -520 {}
N -1640 -520 -1640 -300 {}
N -1640 -300 -1640 170 {}
N -1640 -300 -1540 -300 {}
N -1640 200 -1650 200 {}
N -1650 200 -1650 240 {}
N -1650 240 -1640 240 {}
N -1640 230 -1640 240 {}
N -1640 240 -1640 330 {}
N -1600 200 -1420 200 {}
N -1360 -600 -1370 -600 {}
N -1370 -600 -1370 -640 {}
N -1370 -640 -1360 -640 {}
N -1360 -630 -1360 -640 {}
N -1360 -640 -1360 -700 {}
N -1360 -570 -1360 -300 {}
N -1360 -300 -1360 140 {}
N -1360 -300 -1260 -300 {}
N -1360 140 -1360 170 {}
N -1360 200 -1350 200 {}
N -1350 200 -1350 240 {}
N -1350 240 -1360 240 {}
N -1360 230 -1360 240 {}
N -1360 240 -1360 330 {}
N -1400 200 -1420 200 {}
N -1420 200 -1420 140 {}
N -1420 140 -1360 140 {}
N -1160 -600 -1150 -600 {}
N -1150 -600 -1150 -640 {}
N -1150 -640 -1160 -640 {}
N -1160 -630 -1160 -640 {}
N -1160 -640 -1160 -700 {}
N -1220 -600 -1200 -600 {}
N -1220 -600 -1220 -520 {}
N -1220 -520 -1160 -520 {}
N -1160 -570 -1160 -520 {}
N -1160 -520 -1160 -440 {}
N -1280 -440 -1160 -440 {}
N -1040 -600 -1020 -600 {}
N -980 -600 -970 -600 {}
N -970 -600 -970 -640 {}
N -970 -640 -980 -640 {}
N -980 -630 -980 -640 {}
N -980 -640 -980 -700 {}
N -980 -570 -980 -300 {}
N -980 -300 -980 140 {}
N -980 140 -980 170 {}
N -980 -300 -880 -300 {}
N -980 200 -970 200 {}
N -970 200 -970 240 {}
N -970 240 -980 240 {}
N -980 230 -980 240 {}
N -980 240 -980 330 {}
N -1020 200 -1040 200 {}
N -1040 200 -1040 140 {}
N -1040 140 -980 140 {}
N -700 100 -430 100 {}
N -430 100 -220 100 {}
N -430 200 -420 200 {}
N -420 200 -420 240 {}
N -420 240 -430 240 {}
N -430 230 -430 240 {}
N -430 240 -430 330 {}
N -430 170 -430 100 {}
N -520 200 -470 200 {}
N -220 0 -320 0 {}
N -220 -30 -220 -200 {}
N -220 30 -220 100 {}
N -220 100 -220 140 {}
N -220 140 -220 170 {}
N -180 0 -160 0 {}
N -160 0 -160 -60 {}
N -220 200 -230 200 {}
N -230 200 -230 240 {}
N -230 240 -220 240 {}
N -220 230 -220 240 {}
N -220 240 -220 330 {}
N -180 200 -160 200 {}
N -160 200 -160 140 {}
N -160 140 -220 140 {}
N -160 200 30 200 {}
N 70 200 80 200 {}
N 80 200 80 240 {}
N 80 240 70 240 {}
N 70 230 70 240 {}
N 70 240 70 330 {}
N 70 170 70 -200 {}
N 320 0 420 0 {}
N 280 0 260 0 {}
N 260 0 260 -60 {}
N 320 -30 320 -60 {}
N -160 -60 260 -60 {}
N 260 -60 320 -60 {}
N 320 -60 760 -60 {}
N 320 -570 320 -60 {}
N 320 30 320 140 {}
N 320 140 320 170 {}
N 320 200 330 200 {}
N 330 200 330 240 {}
N 330 240 320 240 {}
N 320 230 320 240 {}
N 320 240 320 330 {}
N 280 200 260 200 {}
N 260 200 260 140 {}
N 260 140 320 140 {}
N 530 200 520 200 {}
N 520 200 520 240 {}
N 520 240 530 240 {}
N 530 230 530 240 {}
N 530 240 530 330 {}
N 530 170 530 -200 {}
N 570 200 760 200 {}
N 820 0 920 0 {}
N 760 -60 760 0 {}
N 760 0 780 0 {}
N 820 -30 820 -200 {}
N 820 30 820 100 {}
N 820 100 820 140 {}
N 820 140 820 170 {}
N 820 200 830 200 {}
N 830 200 830 240 {}
N 830 240 820 240 {}
N 820 230 820 240 {}
N 820 240 820 330 {}
N 760 200 780 200 {}
N 760 200 760 140 {}
N 760 140 820 140 {}
N 820 100 1030 100 {}
N 1030 100 1160 100 {}
N 1030 200 1020 200 {}
N 1020 200 1020 240 {}
N 1020 240 1030 240 {}
N 1030 230 1030 240 {}
N 1030 240 1030 330 {}
N 1030 170 1030 100 {}
N 1070 200 1120 200 {}
N 320 -600 330 -600 {}
N 330 -600 330 -640 {}
N 330 -640 320 -640 {}
N 320 -630 320 -640 {}
N 320 -640 320 -700 {}
N 230 -600 280 -600 {}
N -220 -200 1480 -200 {}
N 1300 -480 1300 -700 {}
N 1300 -420 1300 -200 {}
N 1480 -600 1470 -600 {}
N 1470 -600 1470 -640 {}
N 1470 -640 1480 -640 {}
N 1480 -630 1480 -640 {}
N 1480 -570 1480 -520 {}
N 1480 -520 1480 -200 {}
N 1520 -600 1540 -600 {}
N 1540 -600 1540 -520 {}
N 1540 -520 1480 -520 {}
N 1540 -600 1780 -600 {}
N 1820 -600 1830 -600 {}
N 1830 -600 1830 -640 {}
N 1830 -640 1820 -640 {}
N 1820 -630 1820 -640 {}
N 1820 -570 1820 -480 {}
N 1820 -450 1920 -450 {}
N 1730 -450 1780 -450 {}
N 1820 -420 1820 -300 {}
N 1820 -300 1820 -30 {}
N 1820 0 1920 0 {}
N 1730 0 1780 0 {}
N 1820 30 1820 170 {}
N 1820 200 1810 200 {}
N 1810 200 1810 240 {}
N 1810 240 1820 240 {}
N 1820 230 1820 240 {}
N 1820 240 1820 330 {}
N 1860 200 2200 200 {}
N 1820 -300 2020 -300 {}
N 2020 -300 2380 -300 {}
N 2380 -300 2480 -300 {}
N 2020 -300 2020 -230 {}
N 2020 -200 2130 -200 {}
N 1950 -200 1980 -200 {}
N 2020 -170 2020 -140 {}
N 2020 -140 2200 -140 {}
N 2200 -140 2380 -140 {}
N 2380 -300 2380 -230 {}
N 2380 -170 2380 -140 {}
N 2380 -200 2270 -200 {}
N 2420 -200 2580 -200 {}
N 2200 -140 2200 200 {}
N 2200 200 2200 240 {}
N 2200 300 2200 330 {}
N 2580 -350 2570 -350 {}
N 2570 -350 2570 -390 {}
N 2570 -390 2580 -390 {}
N 2580 -380 2580 -390 {}
N 2580 -390 2580 -700 {}
N 2580 -320 2580 -200 {}
N 2580 -50 2570 -50 {}
N 2570 -50 2570 -10 {}
N 2570 -10 2580 -10 {}
N 2580 -20 2580 -10 {}
N 2580 -10 2580 330 {}
N 2580 -200 2580 -80 {}
N 2620 -350 2640 -350 {}
N 2640 -350 2640 -200 {}
N 2640 -200 2640 -50 {}
N 2640 -50 2620 -50 {}
N 2640 -200 2760 -200 {}
N -1320 -600 -1290 -600 {}
N 1480 -640 1480 -670 {}
N 1820 -640 1820 -670 {}
N 2120 -630 2120 -700 {}
N 2120 -600 2130 -600 {}
N 2130 -600 2130 -640 {}
N 2130 -640 2120 -640 {}
N 2120 -570 2120 -520 {}
N 2040 -600 2080 -600 {}
N -2150 -500 -2150 -480 {}
N -2150 -420 -2150 -400 {}
N -2150 -400 -2080 -400 {}
N -2080 -400 -2000 -400 {}
N -2000 -420 -2000 -400 {}
N -2000 -500 -2000 -480 {}
N -2150 100 -2150 120 {}
N -2150 180 -2150 200 {}
N -2150 200 -2080 200 {}
N -2080 200 -2000 200 {}
N -2000 260 -2000 280 {}
N 320 -300 420 -300 {}
N 420 -240 420 -220 {}
N -880 -300 -880 -270 {}
N -880 -210 -880 -190 {}
C {iopin.sym} -1800 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1800 330 0 1 {name=p2 lab=vss}
C {ipin.sym} -1280 -440 0 0 {name=p3 lab=ibs}
C {ipin.sym} 2760 -200 0 1 {name=p4 lab=store}
C {ipin.sym} -700 100 0 0 {name=p5 lab=inp}
C {ipin.sym} 1160 100 0 1 {name=p6 lab=inn}
C {opin.sym} 2480 -300 0 0 {name=p7 lab=out}
C {ipin.sym} 2040 -600 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1660 -600 0 0 {name=MP10 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1540 -300 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} -1260 -300 0 1 {name=l16 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -1620 200 0 1 {name=MN8 L=1 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1340 -600 0 1 {name=MP2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1380 200 0 0 {name=MN1 L=2 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1180 -600 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -600 0 0 {name=MP11 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1290 -600 0 1 {name=l17 lab=ibsf}
C {lab_pin.sym} -1040 -600 0 0 {name=l18 lab=ibsf}
C {lab_pin.sym} 1480 -670 0 0 {name=l19 lab=vsp}
C {lab_pin.sym} 1820 -670 0 1 {name=l20 lab=vsp}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MPD L=0.15 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -520 0 1 {name=l21 lab=vsp}
C {sky130_fd_pr/res_high_po_0p35.sym} -2150 -450 0 0 {name=RF1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2170 -450 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -2150 -500 0 0 {name=l23 lab=ibs}
C {lab_pin.sym} -2080 -400 0 1 {name=l24 lab=ibsf}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -450 2 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -2000 -500 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} -2150 150 0 0 {name=RF2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2170 150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -2150 100 0 0 {name=l27 lab=nb}
C {lab_pin.sym} -2080 200 0 1 {name=l28 lab=nbf}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 230 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} -2000 280 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -270 0 0 {name=CS model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -240 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} -880 -190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2200 200 0 1 {name=l32 lab=mem}
C {lab_pin.sym} -880 -300 0 1 {name=l2 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=MN9 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -450 200 0 0 {name=MN2 L=2 W=20 nf=10 mult=1 ad=5.8 as=5.8 pd=45.8 ps=45.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 200 0 0 {name=l3 lab=nbf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 1 {name=MC3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 1 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 200 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MC7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MC8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 200 0 1 {name=MC5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MC6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 200 0 1 {name=MN3 L=2 W=20 nf=10 mult=1 ad=5.8 as=5.8 pd=45.8 ps=45.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 1 {name=l7 lab=nbf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 -600 0 0 {name=l8 lab=ibsf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 1 {name=MP4 L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=MP5 L=0.5 W=16 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -450 0 0 {name=MP6 L=0.5 W=32 nf=8 mult=1 ad=9.28 as=9.28 pd=68.64 ps=68.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1730 -450 0 0 {name=l10 lab=vcp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN7 L=0.5 W=20 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1730 0 0 0 {name=l12 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 1840 200 0 1 {name=MN6 L=1 W=10 nf=5 mult=1 ad=2.9 as=2.9 pd=22.9 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2130 -200 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1950 -200 0 0 {name=l14 lab=store}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 2 0 {name=MS2 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -200 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 270 0 0 {name=CM model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -350 0 1 {name=MS3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 1 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
