v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM WITH PRECHARGE AND TAIL RESET} -950 -800 0 0 0.3 0.3 {}
T {TRACK AND HOLD ON INN} 950 -800 0 0 0.3 0.3 {}
T {CLOCK DELAY} -1900 400 0 0 0.3 0.3 {}
T {SR LATCH AND OUTPUT} -450 400 0 0 0.3 0.3 {}
T {M6, M7:
latch pull-up} -90 -670 0 0 0.2 0.2 {}
T {M8 to M11: precharge} -485 -505 0 0 0.2 0.2 {}
T {M4, M5: latch,
L 0.3 to cut its offset} -590 -240 0 0 0.2 0.2 {}
T {M12: tail reset while clk is low.
The input devices are off, so the
floating tail no longer drifts
onto the sample.} -880 -55 0 0 0.2 0.2 {}
T {M2, M3: 16/1,
pair sigma 1.2 mV} -560 80 0 0 0.2 0.2 {}
T {tail switch} 45 200 0 0 0.2 0.2 {}
T {MT1, MT2: same switch as
the sample switch, so
injection matches} 1460 20 0 0 0.2 0.2 {}
T {1 pF, equal to the sample cap,
so kickback is common mode} 1290 195 0 0 0.2 0.2 {}
T {MK1 to ML3: minimum inverters,
hold opens before the tail fires} -1850 1020 0 0 0.2 0.2 {}
T {MK4, ML4: 2/1, drives the tail
and the five precharge gates} -1000 1020 0 0 0.2 0.2 {}
T {MK5 to ML8: SR latch,
holds cmp between strobes} -420 1020 0 0 0.2 0.2 {}
T {MK9 to ML10: output buffer,
the 2/1 stage drives the logic input} 700 1020 0 0 0.2 0.2 {}
N -1100 -700 1600 -700 {}
N -1100 300 1600 300 {}
N -180 -550 -190 -550 {}
N -190 -550 -190 -590 {}
N -190 -590 -180 -590 {}
N -180 -580 -180 -590 {}
N -180 -590 -180 -700 {}
N 180 -550 190 -550 {}
N 190 -550 190 -590 {}
N 190 -590 180 -590 {}
N 180 -580 180 -590 {}
N 180 -590 180 -700 {}
N -180 -250 -280 -250 {}
N 180 -250 280 -250 {}
N -180 -520 -180 -420 {}
N -180 -420 -180 -400 {}
N -180 -400 -180 -280 {}
N 180 -520 180 -350 {}
N 180 -350 180 -280 {}
N -140 -550 -120 -550 {}
N -120 -550 -120 -350 {}
N -120 -350 -120 -250 {}
N -120 -250 -140 -250 {}
N 140 -550 120 -550 {}
N 120 -550 120 -400 {}
N 120 -400 120 -250 {}
N 120 -250 140 -250 {}
N -180 -400 120 -400 {}
N 180 -350 -120 -350 {}
N -180 -220 -180 -180 {}
N -180 -180 -180 -30 {}
N 180 -220 180 -180 {}
N 180 -180 180 -30 {}
N -180 0 0 0 {}
N 0 0 180 0 {}
N 0 0 0 -80 {}
N -180 30 -180 60 {}
N 180 30 180 60 {}
N -180 60 20 60 {}
N 20 60 180 60 {}
N 20 120 20 60 {}
N 20 150 30 150 {}
N 30 150 30 190 {}
N 30 190 20 190 {}
N 20 180 20 190 {}
N 20 190 20 300 {}
N -70 150 -20 150 {}
N -560 0 -220 0 {}
N -500 -550 -490 -550 {}
N -490 -550 -490 -590 {}
N -490 -590 -500 -590 {}
N -500 -580 -500 -590 {}
N -500 -590 -500 -700 {}
N -500 -520 -500 -420 {}
N -500 -420 -340 -420 {}
N -340 -420 -180 -420 {}
N -340 -420 -340 -460 {}
N -590 -550 -540 -550 {}
N -700 -250 -690 -250 {}
N -690 -250 -690 -290 {}
N -690 -290 -700 -290 {}
N -700 -280 -700 -290 {}
N -700 -290 -700 -700 {}
N -700 -220 -700 -180 {}
N -700 -180 -180 -180 {}
N -790 -250 -740 -250 {}
N -900 -100 -890 -100 {}
N -890 -100 -890 -140 {}
N -890 -140 -900 -140 {}
N -900 -130 -900 -140 {}
N -900 -140 -900 -700 {}
N -900 -70 -900 60 {}
N -900 60 -180 60 {}
N -990 -100 -940 -100 {}
N 500 -550 490 -550 {}
N 490 -550 490 -590 {}
N 490 -590 500 -590 {}
N 500 -580 500 -590 {}
N 500 -590 500 -700 {}
N 500 -520 500 -450 {}
N 500 -450 340 -450 {}
N 340 -450 180 -450 {}
N 340 -450 340 -490 {}
N 540 -550 590 -550 {}
N 700 -250 690 -250 {}
N 690 -250 690 -290 {}
N 690 -290 700 -290 {}
N 700 -280 700 -290 {}
N 700 -290 700 -700 {}
N 700 -220 700 -180 {}
N 700 -180 180 -180 {}
N 740 -250 790 -250 {}
N 1020 -30 1020 -60 {}
N 1020 -60 1180 -60 {}
N 1180 -60 1340 -60 {}
N 1340 -60 1340 -30 {}
N 1180 -60 1180 -120 {}
N 1180 -120 1500 -120 {}
N 1020 30 1020 60 {}
N 1020 60 1180 60 {}
N 1180 60 1340 60 {}
N 1340 60 1340 30 {}
N 1180 60 1180 120 {}
N 1180 120 1180 150 {}
N 1180 210 1180 300 {}
N 260 120 1180 120 {}
N 260 120 260 0 {}
N 260 0 220 0 {}
N 1020 0 1125 0 {}
N 1340 0 1240 0 {}
N 930 0 980 0 {}
N 1380 0 1410 0 {}
N -2000 500 1250 500 {}
N -2000 1000 1250 1000 {}
N -1780 620 -1770 620 {}
N -1770 620 -1770 580 {}
N -1770 580 -1780 580 {}
N -1780 590 -1780 580 {}
N -1780 580 -1780 500 {}
N -1780 880 -1770 880 {}
N -1770 880 -1770 920 {}
N -1770 920 -1780 920 {}
N -1780 910 -1780 920 {}
N -1780 920 -1780 1000 {}
N -1780 650 -1780 750 {}
N -1780 750 -1780 850 {}
N -1820 620 -1840 620 {}
N -1840 620 -1840 750 {}
N -1840 750 -1840 880 {}
N -1840 880 -1820 880 {}
N -1920 750 -1840 750 {}
N -1780 750 -1700 750 {}
N -1700 750 -1540 750 {}
N -1700 750 -1700 810 {}
N -1480 620 -1470 620 {}
N -1470 620 -1470 580 {}
N -1470 580 -1480 580 {}
N -1480 590 -1480 580 {}
N -1480 580 -1480 500 {}
N -1480 880 -1470 880 {}
N -1470 880 -1470 920 {}
N -1470 920 -1480 920 {}
N -1480 910 -1480 920 {}
N -1480 920 -1480 1000 {}
N -1480 650 -1480 750 {}
N -1480 750 -1480 850 {}
N -1520 620 -1540 620 {}
N -1540 620 -1540 750 {}
N -1540 750 -1540 880 {}
N -1540 880 -1520 880 {}
N -1480 750 -1240 750 {}
N -1180 620 -1170 620 {}
N -1170 620 -1170 580 {}
N -1170 580 -1180 580 {}
N -1180 590 -1180 580 {}
N -1180 580 -1180 500 {}
N -1180 880 -1170 880 {}
N -1170 880 -1170 920 {}
N -1170 920 -1180 920 {}
N -1180 910 -1180 920 {}
N -1180 920 -1180 1000 {}
N -1180 650 -1180 750 {}
N -1180 750 -1180 850 {}
N -1220 620 -1240 620 {}
N -1240 620 -1240 750 {}
N -1240 750 -1240 880 {}
N -1240 880 -1220 880 {}
N -1180 750 -940 750 {}
N -880 620 -870 620 {}
N -870 620 -870 580 {}
N -870 580 -880 580 {}
N -880 590 -880 580 {}
N -880 580 -880 500 {}
N -880 880 -870 880 {}
N -870 880 -870 920 {}
N -870 920 -880 920 {}
N -880 910 -880 920 {}
N -880 920 -880 1000 {}
N -880 650 -880 750 {}
N -880 750 -880 850 {}
N -920 620 -940 620 {}
N -940 620 -940 750 {}
N -940 750 -940 880 {}
N -940 880 -920 880 {}
N -880 750 -800 750 {}
N -380 600 -370 600 {}
N -370 600 -370 560 {}
N -370 560 -380 560 {}
N -380 570 -380 560 {}
N -380 560 -380 500 {}
N -180 600 -190 600 {}
N -190 600 -190 560 {}
N -190 560 -180 560 {}
N -180 570 -180 560 {}
N -180 560 -180 500 {}
N -380 630 -380 680 {}
N -380 680 -380 770 {}
N -180 630 -180 680 {}
N -380 680 -180 680 {}
N -180 680 -60 680 {}
N -60 680 0 680 {}
N -60 680 -60 740 {}
N 0 680 0 920 {}
N 0 920 180 920 {}
N -380 800 -280 800 {}
N -380 830 -380 890 {}
N -380 920 -370 920 {}
N -370 920 -370 960 {}
N -370 960 -380 960 {}
N -380 950 -380 960 {}
N -380 960 -380 1000 {}
N -420 600 -440 600 {}
N -440 600 -440 700 {}
N -440 700 -440 800 {}
N -440 800 -420 800 {}
N -500 700 -440 700 {}
N -470 920 -420 920 {}
N -140 600 -110 600 {}
N 220 600 230 600 {}
N 230 600 230 560 {}
N 230 560 220 560 {}
N 220 570 220 560 {}
N 220 560 220 500 {}
N 420 600 410 600 {}
N 410 600 410 560 {}
N 410 560 420 560 {}
N 420 570 420 560 {}
N 420 560 420 500 {}
N 460 600 490 600 {}
N 220 630 220 680 {}
N 220 680 220 770 {}
N 420 630 420 680 {}
N 220 680 420 680 {}
N 420 680 520 680 {}
N 220 800 320 800 {}
N 220 830 220 890 {}
N 220 920 230 920 {}
N 230 920 230 960 {}
N 230 960 220 960 {}
N 220 950 220 960 {}
N 220 960 220 1000 {}
N 180 600 160 600 {}
N 160 600 160 700 {}
N 160 700 160 800 {}
N 160 800 180 800 {}
N 100 700 160 700 {}
N 770 620 780 620 {}
N 780 620 780 580 {}
N 780 580 770 580 {}
N 770 590 770 580 {}
N 770 580 770 500 {}
N 770 880 780 880 {}
N 780 880 780 920 {}
N 780 920 770 920 {}
N 770 910 770 920 {}
N 770 920 770 1000 {}
N 770 650 770 750 {}
N 770 750 770 850 {}
N 730 620 710 620 {}
N 710 620 710 750 {}
N 710 750 710 880 {}
N 710 880 730 880 {}
N 650 750 710 750 {}
N 770 750 1010 750 {}
N 1070 620 1080 620 {}
N 1080 620 1080 580 {}
N 1080 580 1070 580 {}
N 1070 590 1070 580 {}
N 1070 580 1070 500 {}
N 1070 880 1080 880 {}
N 1080 880 1080 920 {}
N 1080 920 1070 920 {}
N 1070 910 1070 920 {}
N 1070 920 1070 1000 {}
N 1070 650 1070 750 {}
N 1070 750 1070 850 {}
N 1030 620 1010 620 {}
N 1010 620 1010 750 {}
N 1010 750 1010 880 {}
N 1010 880 1030 880 {}
N 1070 750 1150 750 {}
C {iopin.sym} -1100 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -1920 750 0 0 {name=p3 lab=strobe}
C {ipin.sym} -560 0 0 0 {name=p4 lab=inp}
C {ipin.sym} 1500 -120 0 1 {name=p5 lab=inn}
C {opin.sym} 1150 750 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} -160 -550 0 1 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -550 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 -250 0 1 {name=M4 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -250 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -250 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -250 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M2 L=1 W=16 nf=8 mult=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M3 L=1 W=16 nf=8 mult=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -70 150 0 0 {name=l4 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -520 -550 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -590 -550 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -340 -460 0 0 {name=l6 lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} -720 -250 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -790 -250 0 0 {name=l7 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -920 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -990 -100 0 0 {name=l8 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 520 -550 0 1 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 590 -550 0 1 {name=l9 lab=clk}
C {lab_pin.sym} 340 -490 0 1 {name=l10 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 720 -250 0 1 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 790 -250 0 1 {name=l11 lab=clk}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MT1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1125 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 930 0 0 0 {name=l13 lab=strobeb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 2 0 {name=MT2 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1410 0 0 1 {name=l15 lab=strobe}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 180 0 0 {name=CH model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} -2000 500 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -2000 1000 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1800 620 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1800 880 0 0 {name=ML1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1700 810 0 1 {name=l18 lab=strobeb}
C {sky130_fd_pr/pfet_01v8.sym} -1500 620 0 0 {name=MK2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 880 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 620 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 880 0 0 {name=ML3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -900 620 0 0 {name=MK4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 880 0 0 {name=ML4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 750 0 1 {name=l19 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=MK5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 600 0 1 {name=MK6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 600 0 1 {name=l20 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} -400 800 0 0 {name=ML5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 800 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 920 0 0 {name=ML6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 700 0 0 {name=l22 lab=o1}
C {lab_pin.sym} -470 920 0 0 {name=l23 lab=qb}
C {lab_pin.sym} -60 740 0 1 {name=l24 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MK7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 600 0 1 {name=MK8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 600 0 1 {name=l25 lab=q}
C {lab_pin.sym} 520 680 0 1 {name=l26 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=ML7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 800 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=ML8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 700 0 0 {name=l28 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 750 620 0 0 {name=MK9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 880 0 0 {name=ML9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 750 0 0 {name=l29 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1050 620 0 0 {name=MK10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 880 0 0 {name=ML10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
