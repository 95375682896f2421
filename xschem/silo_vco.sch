v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 1000 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 2020 620 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} 2380 620 0 1 {name=p4 lab=VMID}
C {devices/ipin.sym} 1460 380 0 0 {name=p5 lab=C0}
C {devices/ipin.sym} 1220 380 0 0 {name=p6 lab=C1}
C {devices/ipin.sym} 980 380 0 0 {name=p7 lab=C2}
C {devices/ipin.sym} 740 380 0 0 {name=p8 lab=C3}
C {devices/ipin.sym} -120 700 0 0 {name=p9 lab=IBIAS}
C {devices/opin.sym} 5500 380 0 0 {name=p10 lab=OUT}
N -200 20 5600 20 {}
N -200 1000 5600 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 890 0 1 {name=MB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6 model=nfet_01v8 spiceprefix=X}
N 80 890 80 920 {}
N 80 920 80 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 890 0 0 {name=MF L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 320 890 320 920 {}
N 320 920 320 1000 {}
N 120 890 120 950 {}
N 120 950 280 950 {}
N 280 950 280 890 {}
N 80 860 80 780 {}
N 80 780 160 780 {}
N 160 780 160 950 {}
N -120 700 80 700 {}
N 80 700 80 780 {}
T {MB: IBIAS diode, 6 units of 0.5 nA} -150 1040 0 0 0.2 0.2 {}
T {MF: 1 unit, 0.5 nA into SHIN} -150 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 130 0 0 {name=MSI L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=12 m=12 model=pfet_01v8 spiceprefix=X}
N 320 130 320 100 {}
N 320 100 320 20 {}
N 280 130 280 70 {}
N 240 70 1500 70 {}
N 320 160 320 200 {}
N 320 200 240 200 {}
N 240 200 240 70 {}
N 320 860 320 200 {}
T {MSI: SHIN diode, 12 units} 140 -120 0 0 0.2 0.2 {}
T {of 42 pA: code 1000 gives} 140 -95 0 0 0.2 0.2 {}
T {SH 0.67 nA} 140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 130 0 0 {name=MUB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8 model=pfet_01v8 spiceprefix=X}
N 580 130 580 100 {}
N 580 100 580 20 {}
N 540 130 540 70 {}
N 580 160 580 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 130 0 0 {name=MU3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 m=8 model=pfet_01v8 spiceprefix=X}
N 820 130 820 100 {}
N 820 100 820 20 {}
N 780 130 780 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MW3 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 820 160 820 290 {}
N 820 350 820 420 {}
N 820 320 890 320 {}
C {devices/lab_pin.sym} 890 320 0 1 {name=l1 lab=VSS}
N 740 380 740 320 {}
N 740 320 780 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 470 0 0 {name=CSB3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 820 230 940 230 {}
N 940 230 940 440 {}
C {devices/lab_pin.sym} 940 500 1 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 130 0 0 {name=MU2 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4 model=pfet_01v8 spiceprefix=X}
N 1060 130 1060 100 {}
N 1060 100 1060 20 {}
N 1020 130 1020 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MW2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1060 160 1060 290 {}
N 1060 350 1060 420 {}
N 1060 320 1130 320 {}
C {devices/lab_pin.sym} 1130 320 0 1 {name=l3 lab=VSS}
N 980 380 980 320 {}
N 980 320 1020 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 470 0 0 {name=CSB2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1060 230 1180 230 {}
N 1180 230 1180 440 {}
C {devices/lab_pin.sym} 1180 500 1 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 130 0 0 {name=MU1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2 model=pfet_01v8 spiceprefix=X}
N 1300 130 1300 100 {}
N 1300 100 1300 20 {}
N 1260 130 1260 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=MW1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1300 160 1300 290 {}
N 1300 350 1300 420 {}
N 1300 320 1370 320 {}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l5 lab=VSS}
N 1220 380 1220 320 {}
N 1220 320 1260 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 470 0 0 {name=CSB1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1300 230 1420 230 {}
N 1420 230 1420 440 {}
C {devices/lab_pin.sym} 1420 500 1 0 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 130 0 0 {name=MU0 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 1540 130 1540 100 {}
N 1540 100 1540 20 {}
N 1500 130 1500 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 320 0 0 {name=MW0 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1540 160 1540 290 {}
N 1540 350 1540 420 {}
N 1540 320 1610 320 {}
C {devices/lab_pin.sym} 1610 320 0 1 {name=l7 lab=VSS}
N 1460 380 1460 320 {}
N 1460 320 1500 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 470 0 0 {name=CSB0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1540 230 1660 230 {}
N 1660 230 1660 440 {}
C {devices/lab_pin.sym} 1660 500 1 0 {name=l8 lab=VDD}
N 580 420 1860 420 {}
T {shifter: 8 + 8 b3 + 4 b2 + 2 b1 + b0 units of MSI's (8 to 23), W/L = 1/8 as MSI} 420 -45 0 0 0.2 0.2 {}
T {CSB0 to CSB3: 8 fF on each switch node for the code steps at ff} 900 540 0 0 0.2 0.2 {}
T {MW0 to MW3: code switches, 0.42/1} 900 570 0 0 0.2 0.2 {}
N 1860 200 1860 860 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 130 0 0 {name=MCSH L=15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 1860 130 1860 100 {}
N 1860 100 1860 20 {}
N 1860 160 1860 100 {}
N 1820 130 1820 200 {}
N 1820 200 1860 200 {}
T {MCSH: 240 um2 MOS capacitor, SH} 1640 -75 0 0 0.2 0.2 {}
T {pole near 1 kHz filters the shifter} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 890 0 0 {name=MND L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 1860 890 1860 920 {}
N 1860 920 1860 1000 {}
N 1860 800 1780 800 {}
N 1780 800 1780 950 {}
N 1780 950 2540 950 {}
N 1820 890 1820 950 {}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l9 lab=SH}
C {devices/capa.sym} 1760 560 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 1760 530 1760 500 {}
N 1760 500 1860 500 {}
C {devices/lab_pin.sym} 1760 590 1 0 {name=l10 lab=VSS}
T {estimated wire load} 1560 640 0 0 0.2 0.2 {}
T {MND: SH diode, 1 unit (W/L = 2/8)} 1700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 890 0 0 {name=MT L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 m=7 model=nfet_01v8 spiceprefix=X}
N 2120 890 2120 920 {}
N 2120 920 2120 1000 {}
N 2080 890 2080 950 {}
T {MT: tail, 7 units of MND: 4.7 nA at code 1000, so the} 1980 1070 0 0 0.2 0.2 {}
T {ring's control share tracks the code; its gate is on SH} 1980 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 620 0 0 {name=MA L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 620 0 1 {name=MR L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 2120 650 2120 700 {}
N 2120 700 2280 700 {}
N 2280 700 2280 650 {}
N 2120 860 2120 700 {}
N 2120 620 2280 620 {}
N 2200 620 2200 670 {}
C {devices/lab_pin.sym} 2200 670 1 0 {name=l11 lab=VSS}
N 2020 620 2080 620 {}
N 2380 620 2320 620 {}
N 2280 590 2280 20 {}
T {MA, MR: steering pair,} 2340 660 0 0 0.2 0.2 {}
T {W/L = 4/4 in weak inversion} 2340 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 130 0 0 {name=MCD L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2 model=pfet_01v8 spiceprefix=X}
N 2120 130 2120 100 {}
N 2120 100 2120 20 {}
N 2120 160 2120 590 {}
N 2120 200 2060 200 {}
N 2060 200 2060 130 {}
N 2060 130 2080 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 1 {name=MCCTL L=14 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 2020 440 2120 440 {}
N 1980 410 1980 470 {}
C {devices/lab_pin.sym} 1980 470 1 0 {name=l12 lab=VSS}
N 2120 260 2160 260 {}
C {devices/lab_pin.sym} 2160 260 0 1 {name=l13 lab=CTL}
T {MCD: CTL diode, 2 units: the ring} 2220 190 0 0 0.2 0.2 {}
T {takes 1 unit a stage, r = 1/2} 2220 215 0 0 0.2 0.2 {}
T {MCCTL: 140 um2, CTL pole near} 1880 345 0 0 0.2 0.2 {}
T {5.5 kHz at tt, as the old chain} 1880 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 890 0 0 {name=MQF L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 2580 890 2580 920 {}
N 2580 920 2580 1000 {}
N 2540 890 2540 950 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 130 0 0 {name=MQD L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 2580 130 2580 100 {}
N 2580 100 2580 20 {}
N 2580 160 2580 860 {}
N 2580 200 2520 200 {}
N 2520 200 2520 130 {}
N 2520 130 2540 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 890 0 0 {name=MCQB L=15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 2780 890 2780 920 {}
N 2780 920 2780 1000 {}
N 2780 860 2780 890 {}
N 2580 600 2720 600 {}
N 2720 600 2720 890 {}
N 2720 890 2740 890 {}
N 2580 300 2620 300 {}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l14 lab=QB}
T {MQF, MQD: 1 unit each, QB} 2600 380 0 0 0.2 0.2 {}
T {carries 0.67 nA at code 1000} 2600 405 0 0 0.2 0.2 {}
T {MCQB: 240 um2 MOS} 2800 760 0 0 0.2 0.2 {}
T {capacitor, QB pole} 2800 785 0 0 0.2 0.2 {}
T {near 1.5 kHz} 2800 810 0 0 0.2 0.2 {}
N 3000 80 4560 80 {}
C {devices/lab_pin.sym} 3000 80 0 1 {name=l15 lab=QB}
N 3000 50 4100 50 {}
C {devices/lab_pin.sym} 3000 50 0 1 {name=l16 lab=CTL}
C {sky130_fd_pr/pfet_01v8.sym} 3100 130 0 0 {name=MPS1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3120 130 3120 100 {}
N 3120 100 3120 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 130 0 1 {name=MPC1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3260 130 3260 100 {}
N 3260 100 3260 20 {}
N 3080 130 3080 80 {}
N 3300 130 3300 50 {}
N 3120 160 3120 210 {}
N 3120 210 3260 210 {}
N 3260 210 3260 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 290 0 0 {name=MPI1 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3140 210 3140 260 {}
N 3140 290 3210 290 {}
C {devices/lab_pin.sym} 3210 290 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3120 450 0 0 {name=MNI1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 3140 320 3140 420 {}
N 3140 450 3140 480 {}
N 3140 480 3140 1000 {}
N 3100 290 3100 450 {}
N 3140 380 3500 380 {}
C {devices/lab_pin.sym} 3300 380 3 0 {name=l18 lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 3240 620 0 0 {name=MC1 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3395 620 0 0 {name=CM1 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
N 3395 380 3395 590 {}
N 3395 650 3395 1000 {}
N 3220 380 3220 620 {}
N 3260 590 3260 1000 {}
C {devices/capa.sym} 3495 620 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 3495 380 3495 590 {}
N 3495 650 3495 1000 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 130 0 0 {name=MPS2 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3520 130 3520 100 {}
N 3520 100 3520 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 130 0 1 {name=MPC2 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3660 130 3660 100 {}
N 3660 100 3660 20 {}
N 3480 130 3480 80 {}
N 3700 130 3700 50 {}
N 3520 160 3520 210 {}
N 3520 210 3660 210 {}
N 3660 210 3660 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 290 0 0 {name=MPI2 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3540 210 3540 260 {}
N 3540 290 3610 290 {}
C {devices/lab_pin.sym} 3610 290 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3520 450 0 0 {name=MNI2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 3540 320 3540 420 {}
N 3540 450 3540 480 {}
N 3540 480 3540 1000 {}
N 3500 290 3500 450 {}
N 3540 380 3900 380 {}
C {devices/lab_pin.sym} 3700 380 3 0 {name=l20 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 3640 620 0 0 {name=MC2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3795 620 0 0 {name=CM2 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
N 3795 380 3795 590 {}
N 3795 650 3795 1000 {}
N 3620 380 3620 620 {}
N 3660 590 3660 1000 {}
C {devices/capa.sym} 3895 620 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 3895 380 3895 590 {}
N 3895 650 3895 1000 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 130 0 0 {name=MPS3 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3920 130 3920 100 {}
N 3920 100 3920 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4080 130 0 1 {name=MPC3 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 4060 130 4060 100 {}
N 4060 100 4060 20 {}
N 3880 130 3880 80 {}
N 4100 130 4100 50 {}
N 3920 160 3920 210 {}
N 3920 210 4060 210 {}
N 4060 210 4060 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 290 0 0 {name=MPI3 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 3940 210 3940 260 {}
N 3940 290 4010 290 {}
C {devices/lab_pin.sym} 4010 290 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3920 450 0 0 {name=MNI3 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 3940 320 3940 420 {}
N 3940 450 3940 480 {}
N 3940 480 3940 1000 {}
N 3900 290 3900 450 {}
N 3940 380 4380 380 {}
C {devices/lab_pin.sym} 4100 380 3 0 {name=l22 lab=R3}
C {sky130_fd_pr/nfet_01v8.sym} 4040 620 0 0 {name=MC3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4195 620 0 0 {name=CM3 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
N 4195 380 4195 590 {}
N 4195 650 4195 1000 {}
N 4020 380 4020 620 {}
N 4060 590 4060 1000 {}
C {devices/capa.sym} 4295 620 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 4295 380 4295 590 {}
N 4295 650 4295 1000 {}
C {devices/lab_pin.sym} 3080 370 0 1 {name=l23 lab=R3}
N 3080 370 3100 370 {}
T {MPS1 to MPS3: quiet source, 1 unit of MQD, 0.67 nA a stage} 3000 -130 0 0 0.2 0.2 {}
T {MPC1 to MPC3: control source, 1 unit against MCD's 2, 1.2 nA at VMID} 3000 -105 0 0 0.2 0.2 {}
T {their sum, 2 nA a stage, sets the ring's own shot noise} 3000 -80 0 0 0.2 0.2 {}
T {CM1 to CM3: 3.1 x 3.1 MIM, MC1 to MC3: W/L = 2/2 MOS beside it;} 3000 1070 0 0 0.2 0.2 {}
T {31.6 kHz at code 1000 with 2 nA a stage, starved on the pull-up only.} 3000 1095 0 0 0.2 0.2 {}
T {The MIM follows the bridge's capacitors, and the MOS share evens} 3000 1120 0 0 0.2 0.2 {}
T {ss against ff: code 1000 is 2.5 to 3.7 % below the bridge at tt, ss, ff} 3000 1145 0 0 0.2 0.2 {}
T {MPI, MNI: L = 1 um so the ring starts at ss} 3000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 130 0 0 {name=ML1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4 model=pfet_01v8 spiceprefix=X}
N 4420 130 4420 100 {}
N 4420 100 4420 20 {}
N 4380 130 4380 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 290 0 0 {name=ME1P L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 450 0 0 {name=ME1N L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 4420 160 4420 260 {}
N 4420 290 4490 290 {}
C {devices/lab_pin.sym} 4490 290 0 1 {name=l24 lab=VDD}
N 4420 320 4420 420 {}
N 4420 450 4420 480 {}
N 4420 480 4420 1000 {}
N 4380 290 4380 450 {}
N 4420 380 4680 380 {}
T {ML1: 4 units of MQD, 2.7 nA, so E1 rises} 4435 560 0 0 0.2 0.2 {}
T {fast; ME1N trips below the ring} 4435 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 130 0 0 {name=ML2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 4720 130 4720 100 {}
N 4720 100 4720 20 {}
N 4680 130 4680 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 290 0 0 {name=ME2P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 450 0 0 {name=ME2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 4720 160 4720 260 {}
N 4720 290 4790 290 {}
C {devices/lab_pin.sym} 4790 290 0 1 {name=l25 lab=VDD}
N 4720 320 4720 420 {}
N 4720 450 4720 480 {}
N 4720 480 4720 1000 {}
N 4680 290 4680 450 {}
N 4720 380 4980 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 130 0 0 {name=ML3 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4 model=pfet_01v8 spiceprefix=X}
N 5020 130 5020 100 {}
N 5020 100 5020 20 {}
N 4980 130 4980 80 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 290 0 0 {name=ME3P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 450 0 0 {name=ME3N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 5020 160 5020 260 {}
N 5020 290 5090 290 {}
C {devices/lab_pin.sym} 5090 290 0 1 {name=l26 lab=VDD}
N 5020 320 5020 420 {}
N 5020 450 5020 480 {}
N 5020 480 5020 1000 {}
N 4980 290 4980 450 {}
N 5020 380 5280 380 {}
T {ML2, ML3: about 10 and 150 nA limits,} 4620 -130 0 0 0.2 0.2 {}
T {ME2 to ME4: short logic devices, L of} 4815 650 0 0 0.2 0.2 {}
T {0.35 um on the PMOS against leakage} 4815 675 0 0 0.2 0.2 {}
T {each stage loaded only by the next} 4620 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 290 0 0 {name=ME4P L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 5320 290 5320 260 {}
N 5320 260 5320 20 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 450 0 0 {name=ME4N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 5320 320 5320 420 {}
N 5320 450 5390 450 {}
C {devices/lab_pin.sym} 5390 450 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 890 0 0 {name=ML4 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 m=6 model=nfet_01v8 spiceprefix=X}
N 5320 890 5320 920 {}
N 5320 920 5320 1000 {}
N 5320 480 5320 860 {}
N 5280 290 5280 450 {}
N 5320 380 5500 380 {}
C {devices/capa.sym} 5420 560 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 5420 380 5420 530 {}
N 5420 590 5420 1000 {}
T {estimated wire load} 5340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5140 130 0 0 {name=MPRN L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
N 5160 130 5160 100 {}
N 5160 100 5160 20 {}
N 5120 130 5120 80 {}
C {sky130_fd_pr/nfet_01v8.sym} 5180 890 0 1 {name=MNRB L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
N 5160 890 5160 920 {}
N 5160 920 5160 1000 {}
N 5160 160 5160 860 {}
N 5160 800 5220 800 {}
N 5220 800 5220 890 {}
N 5220 890 5200 890 {}
N 5200 890 5280 890 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5080 720 0 0 {name=CD3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 5160 660 5080 660 {}
N 5080 660 5080 690 {}
N 5080 750 5080 1000 {}
T {MPRN, MNRB: NRB for ML4 (6 x 8/0.15), L = 15: L = 20 is dropped at ss} 4900 1040 0 0 0.2 0.2 {}
N 4560 80 5120 80 {}
