v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DETECTOR CURRENTS} -1000 -580 0 0 0.3 0.3 {}
T {REFERENCE} 200 -580 0 0 0.3 0.3 {}
T {NETWORK COMMON MODE} 1000 -580 0 0 0.3 0.3 {}
T {MUX PARK LEVEL} 1500 -580 0 0 0.3 0.3 {}
T {FOLLOWER REPLICA} 2000 -580 0 0 0.3 0.3 {}
T {INTEGRATOR REFERENCE} 2580 -580 0 0 0.3 0.3 {}
T {minimum inverter} -765 -95 0 0 0.2 0.2 {}
T {M10 opens ibc in power-down, when M17
takes the current to vdd, so M12 never
leaves saturation and no channel charge
kicks the filtered line at power-up. ibi
runs through power-down: the integrator
then needs no settling before a decision} -300 -90 0 0 0.2 0.2 {}
T {RF: 220k, with CF a 0.4 MHz corner
on the mirrors' gate line} -500 -140 0 0 0.2 0.2 {}
T {CF: 1.8 pF. The reference runs
through power-down, so CF
keeps its charge} -505 215 0 0 0.2 0.2 {}
T {8 bias units, 80 uA: the combiner
mirrors it 1.25 times, not 10} -315 215 0 0 0.2 0.2 {}
T {bias unit, 10 uA, runs
in power-down: it holds the
squarer's filtered lines} -115 215 0 0 0.2 0.2 {}
T {bias unit, 10 uA, on
in power-down} 85 215 0 0 0.2 0.2 {}
T {20k, keeps sink
kickback off ibias} 310 -175 0 0 0.2 0.2 {}
T {bias unit, 10 uA} 320 215 0 0 0.2 0.2 {}
T {bias unit} 690 215 0 0 0.2 0.2 {}
T {M15, M16: the detector mirrors'
own 8/4 diode, so that the 1/0.5
reference keeps setting vbn. Wide
for area and a low VGS, which keeps
M15 near M3's VDS} 760 240 0 0 0.2 0.2 {}
T {PMOS unit, 10 uA at low Vdsat} 480 -355 0 0 0.2 0.2 {}
T {PMOS unit} 1110 -410 0 0 0.2 0.2 {}
T {20k at 10 uA: 0.20 V} 1035 140 0 0 0.2 0.2 {}
T {1 pF decoupling} 1235 140 0 0 0.2 0.2 {}
T {PMOS unit} 1610 -410 0 0 0.2 0.2 {}
T {35k at 10 uA: 0.35 V} 1535 140 0 0 0.2 0.2 {}
T {7 pF, holds the park level. vbmux
noise reaches the pairs as gain noise,
so the corner sits at 0.6 MHz} 1735 140 0 0 0.2 0.2 {}
T {5 PMOS units, 50 uA
0.23 V headroom at ss} 2150 -420 0 0 0.2 0.2 {}
T {one follower finger
at 1/12 of its current} 1740 -60 0 0 0.2 0.2 {}
T {10k at 50 uA: source at 0.50 V} 2035 140 0 0 0.2 0.2 {}
T {1 pF decoupling} 2265 140 0 0 0.2 0.2 {}
T {2 x 90k: 10 uA} 2615 140 0 0 0.2 0.2 {}
T {0.5 pF to each rail} 2815 140 0 0 0.2 0.2 {}
N -1050 -500 -780 -500 {}
N -780 -500 670 -500 {}
N 1020 -500 1520 -500 {}
N 1520 -500 2020 -500 {}
N 2020 -500 2600 -500 {}
N 2600 -500 2800 -500 {}
N -1050 450 -780 450 {}
N -780 450 -530 450 {}
N -530 450 -330 450 {}
N -330 450 -130 450 {}
N -130 450 70 450 {}
N 70 450 430 450 {}
N 430 450 670 450 {}
N 1020 450 1220 450 {}
N 1220 450 1520 450 {}
N 1520 450 1720 450 {}
N 1720 450 2020 450 {}
N 2020 450 2250 450 {}
N 2250 450 2600 450 {}
N 2600 450 2800 450 {}
N -1000 0 -840 0 {}
N -840 -150 -840 0 {}
N -840 0 -840 150 {}
N -530 0 -530 100 {}
N -530 100 -530 120 {}
N -530 100 -390 100 {}
N -390 100 -190 100 {}
N -190 100 10 100 {}
N -390 100 -390 150 {}
N -190 100 -190 150 {}
N 10 100 10 150 {}
N -780 0 -600 0 {}
N -600 0 -600 -10 {}
N -600 -10 -370 -10 {}
N -370 -10 30 -10 {}
N -370 -10 -370 40 {}
N 30 -10 30 40 {}
N -330 10 -330 -40 {}
N -330 40 -310 40 {}
N 70 10 70 -40 {}
N -840 -150 -820 -150 {}
N -840 150 -820 150 {}
N -780 -150 -770 -150 {}
N -770 -150 -770 -190 {}
N -780 -190 -770 -190 {}
N -780 -180 -780 -190 {}
N -780 -190 -780 -500 {}
N -780 150 -770 150 {}
N -770 150 -770 190 {}
N -780 190 -770 190 {}
N -780 180 -780 190 {}
N -780 190 -780 450 {}
N -780 -120 -780 0 {}
N -780 0 -780 120 {}
N 200 -250 430 -250 {}
N -530 -70 -530 0 {}
N -530 180 -530 190 {}
N -530 190 -530 450 {}
N -390 150 -370 150 {}
N -330 120 -330 70 {}
N -330 150 -320 150 {}
N -320 150 -320 190 {}
N -330 190 -320 190 {}
N -330 180 -330 190 {}
N -330 190 -330 450 {}
N -190 150 -170 150 {}
N -130 120 -130 70 {}
N -130 150 -120 150 {}
N -120 150 -120 190 {}
N -130 190 -120 190 {}
N -130 180 -130 190 {}
N -130 190 -130 450 {}
N 10 150 30 150 {}
N 70 120 70 70 {}
N 70 150 80 150 {}
N 80 150 80 190 {}
N 70 190 80 190 {}
N 70 180 70 190 {}
N 70 190 70 450 {}
N 200 -250 200 -180 {}
N 200 -120 200 -80 {}
N 200 -80 240 -80 {}
N 430 120 430 80 {}
N 430 80 430 -250 {}
N 430 150 420 150 {}
N 420 150 420 190 {}
N 430 190 420 190 {}
N 430 180 430 190 {}
N 430 190 430 450 {}
N 470 150 510 150 {}
N 510 150 630 150 {}
N 510 150 510 80 {}
N 510 80 430 80 {}
N 670 120 670 -340 {}
N 670 -340 670 -370 {}
N 670 150 680 150 {}
N 680 150 680 190 {}
N 670 190 680 190 {}
N 670 180 670 190 {}
N 670 190 670 450 {}
N 670 -400 660 -400 {}
N 660 -400 660 -440 {}
N 670 -440 660 -440 {}
N 670 -430 670 -440 {}
N 670 -440 670 -500 {}
N 710 -400 750 -400 {}
N 750 -400 750 -340 {}
N 750 -340 670 -340 {}
N 940 -400 980 -400 {}
N 940 -400 940 -320 {}
N 940 -320 1440 -320 {}
N 1440 -320 1940 -320 {}
N 1440 -320 1440 -400 {}
N 1440 -400 1480 -400 {}
N 1940 -320 1940 -400 {}
N 1940 -400 1980 -400 {}
N 1020 -400 1030 -400 {}
N 1030 -400 1030 -440 {}
N 1020 -440 1030 -440 {}
N 1020 -430 1020 -440 {}
N 1020 -440 1020 -500 {}
N 1020 -370 1020 -200 {}
N 1020 -200 1220 -200 {}
N 1220 -200 1300 -200 {}
N 1020 -200 1020 70 {}
N 1020 130 1020 450 {}
N 1220 -200 1220 70 {}
N 1220 130 1220 450 {}
N 1520 -400 1530 -400 {}
N 1530 -400 1530 -440 {}
N 1520 -440 1530 -440 {}
N 1520 -430 1520 -440 {}
N 1520 -440 1520 -500 {}
N 1520 -370 1520 -200 {}
N 1520 -200 1720 -200 {}
N 1720 -200 1800 -200 {}
N 1520 -200 1520 70 {}
N 1520 130 1520 450 {}
N 1720 -200 1720 70 {}
N 1720 130 1720 450 {}
N 2020 -400 2030 -400 {}
N 2030 -400 2030 -440 {}
N 2020 -440 2030 -440 {}
N 2020 -430 2020 -440 {}
N 2020 -440 2020 -500 {}
N 2020 -370 2020 -200 {}
N 2020 -200 2020 -120 {}
N 2020 -120 2020 -80 {}
N 2020 -200 2250 -200 {}
N 2250 -200 2350 -200 {}
N 1980 -50 1960 -50 {}
N 1960 -50 1960 -120 {}
N 1960 -120 2020 -120 {}
N 2020 -50 2130 -50 {}
N 2020 -20 2020 70 {}
N 2020 130 2020 450 {}
N 2250 -200 2250 70 {}
N 2250 130 2250 450 {}
N 2600 -330 2600 -500 {}
N 2600 -270 2600 -200 {}
N 2600 -200 2600 70 {}
N 2600 130 2600 450 {}
N 2600 -200 2800 -200 {}
N 2800 -200 2900 -200 {}
N 2800 -330 2800 -500 {}
N 2800 -270 2800 -200 {}
N 2800 -200 2800 70 {}
N 2800 130 2800 450 {}
N -700 -250 200 -250 {}
N -530 -130 -530 -300 {}
N -530 -300 870 -300 {}
N 750 -400 830 -400 {}
N 750 -340 940 -340 {}
N 670 -500 870 -500 {}
N 870 -500 1020 -500 {}
N 670 450 870 450 {}
N 870 450 1020 450 {}
N 870 -430 870 -440 {}
N 870 -440 870 -500 {}
N 870 -400 880 -400 {}
N 880 -400 880 -440 {}
N 870 -440 880 -440 {}
N 870 -370 870 -300 {}
N 870 -300 870 100 {}
N 870 100 870 120 {}
N 830 150 830 100 {}
N 830 100 870 100 {}
N 870 150 880 150 {}
N 880 150 880 190 {}
N 870 190 880 190 {}
N 870 180 870 190 {}
N 870 190 870 450 {}
N -290 120 -330 120 {}
N -290 60 -290 40 {}
N -290 90 -300 90 {}
N 70 10 70 70 {}
C {iopin.sym} -1050 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1050 450 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -250 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1000 0 0 0 {name=p4 lab=pd}
C {opin.sym} 1300 -200 0 0 {name=p5 lab=vcm}
C {opin.sym} 2350 -200 0 0 {name=p6 lab=vbsf}
C {opin.sym} 240 -80 0 0 {name=p7 lab=vbn}
C {opin.sym} 1800 -200 0 0 {name=p8 lab=vbmux}
C {opin.sym} 2900 -200 0 0 {name=p9 lab=vref}
C {iopin.sym} -330 -40 0 0 {name=p10 lab=ibc}
C {iopin.sym} -130 70 0 0 {name=p11 lab=ibs}
C {iopin.sym} 70 -40 0 0 {name=p12 lab=ibi}
C {sky130_fd_pr/nfet_01v8.sym} -350 40 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -310 40 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 150 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -530 -100 0 0 {name=RF L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -550 -100 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -530 150 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -350 150 0 0 {name=M12 L=4 W=64 nf=8 mult=1 ad=18.56 as=18.56 pd=132.64 ps=132.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 150 0 0 {name=M13 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 50 150 0 0 {name=M14 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -150 0 0 {name=R1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -150 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 1 {name=M1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 650 150 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 690 -400 0 1 {name=M3 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 850 -400 0 0 {name=M15 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=M16 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 100 0 0 {name=R2 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 100 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M5 L=0.5 W=8 nf=2 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 100 0 0 {name=R3 L=34.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M6 L=0.5 W=40 nf=10 mult=1 ad=11.6 as=11.6 pd=85.8 ps=85.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2130 -50 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 100 0 0 {name=R4 L=9.07 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 100 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -300 0 0 {name=R5 L=89.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2580 -300 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=R6 L=89.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2580 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -300 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -270 90 0 1 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -290 40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -300 90 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -250 90 0 1 {name=l13 lab=pd}
