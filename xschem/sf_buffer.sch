v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 pF, bottom plate at the gate} -470 -25 0 0 0.2 0.2 {}
T {50k: 6 MHz corner with Cc} -205 -180 0 0 0.2 0.2 {}
T {gm 6 mS at 0.6 mA} 180 -110 0 0 0.2 0.2 {}
T {60 bias units, 0.6 mA} 130 90 0 0 0.2 0.2 {}
T {0.5 pF, bottom plate at the gate} 530 -25 0 0 0.2 0.2 {}
T {50k: 6 MHz corner with Cc} 795 -180 0 0 0.2 0.2 {}
T {gm 6 mS at 0.6 mA} 1180 -110 0 0 0.2 0.2 {}
T {60 bias units, 0.6 mA} 1130 90 0 0 0.2 0.2 {}
N -560 -400 20 -400 {}
N 20 -400 1020 -400 {}
N -560 250 20 250 {}
N 20 250 1020 250 {}
N -500 -100 -410 -100 {}
N -350 -100 -220 -100 {}
N -220 -100 -20 -100 {}
N -220 -190 -220 -100 {}
N -500 -300 -220 -300 {}
N -220 -300 -220 -250 {}
N 20 -130 20 -400 {}
N 20 -100 130 -100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 300 0 {}
N -500 100 -20 100 {}
N 20 100 30 100 {}
N 30 100 30 140 {}
N 20 140 30 140 {}
N 20 130 20 140 {}
N 20 140 20 250 {}
N 500 -100 590 -100 {}
N 650 -100 780 -100 {}
N 780 -100 980 -100 {}
N 780 -190 780 -100 {}
N 500 -300 780 -300 {}
N 780 -300 780 -250 {}
N 1020 -130 1020 -400 {}
N 1020 -100 1130 -100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1300 0 {}
N 500 100 980 100 {}
N 1020 100 1030 100 {}
N 1030 100 1030 140 {}
N 1020 140 1030 140 {}
N 1020 130 1020 140 {}
N 1020 140 1020 250 {}
C {iopin.sym} -560 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 250 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 -300 0 0 {name=p3 lab=vbsf}
C {ipin.sym} -500 100 0 0 {name=p4 lab=vbn}
C {ipin.sym} -500 -100 0 0 {name=p5 lab=in_p}
C {ipin.sym} 500 -100 0 0 {name=p6 lab=in_n}
C {opin.sym} 300 0 0 0 {name=p7 lab=out_p}
C {opin.sym} 1300 0 0 0 {name=p8 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -100 3 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 -220 0 0 {name=R1 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 -220 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=24 nf=12 mult=1 ad=6.96 as=6.96 pd=54.96 ps=54.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -100 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.5 W=60 nf=60 mult=1 ad=17.4 as=17.4 pd=154.8 ps=154.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -100 3 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -220 0 0 {name=R2 L=49.21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -220 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 500 -300 0 0 {name=l4 lab=vbsf}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M3 L=0.15 W=24 nf=12 mult=1 ad=6.96 as=6.96 pd=54.96 ps=54.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M4 L=0.5 W=60 nf=60 mult=1 ad=17.4 as=17.4 pd=154.8 ps=154.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
