v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=IBIAS}
T {BIAS AND TAILS} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 20 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=l4 lab=VSS}
T {bias diode, 3 nA from the bench} -20 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 170 20 0 0 {name=MN L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190 -10 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 150 20 0 1 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 190 50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 190 20 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 20 0 0 {name=MPB L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 50 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 320 20 0 1 {name=l10 lab=PB}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 360 20 0 0 {name=l12 lab=VDD}
T {tail mirror diode} 320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 510 20 0 0 {name=MT1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 530 50 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 490 20 0 1 {name=l14 lab=PB}
C {devices/lab_pin.sym} 530 -10 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 530 20 0 0 {name=l16 lab=VDD}
T {tail, 6 units of 3.5 nA} 490 -85 0 0 0.2 0.2 {}
T {REGULATOR OTA} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=M1 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 lab=MD}
C {devices/lab_pin.sym} -20 340 0 1 {name=l38 lab=VREF}
C {devices/lab_pin.sym} 20 310 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 20 340 0 0 {name=l40 lab=TAIL}
T {lvt pair, W/L=8 in weak inversion, body on source for headroom} -20 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 170 340 0 0 {name=M2 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 370 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 150 340 0 1 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 190 310 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 190 340 0 0 {name=l44 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 340 0 0 {name=M3 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 310 0 0 {name=l45 lab=MD}
C {devices/lab_pin.sym} 320 340 0 1 {name=l46 lab=MD}
C {devices/lab_pin.sym} 360 370 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 360 340 0 0 {name=l48 lab=VSS}
T {lvt mirror, its diode sits near 0.3 V like M4 at OUT} 320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 510 340 0 0 {name=M4 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 530 310 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 490 340 0 1 {name=l50 lab=MD}
C {devices/lab_pin.sym} 530 370 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 530 340 0 0 {name=l52 lab=VSS}
T {FEED-FORWARD SINK} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 660 0 0 {name=RX1 L=4068 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 0 690 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -20 660 0 1 {name=l55 lab=VSS}
T {30 MOhm of the divider resistor at 0.3 V} -20 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 660 0 0 {name=RH1 L=25000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 630 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 720 690 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 700 660 0 1 {name=l73 lab=VSS}
T {25 MOhm of the reference arm resistor} 700 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 660 0 0 {name=MS1 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l87 lab=MD}
C {devices/lab_pin.sym} 1340 690 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l89 lab=VSS}
T {two copies of M3, about half the bridge current at balance; the sink follows the VREF side of the pair,
which doubles the loop's transconductance and lets go of OUT while it is below VREF at power-up} 1300 555 0 0 0.2 0.2 {}
T {OUTPUT CAPACITOR} -40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 980 0 0 {name=CL1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 950 0 0 {name=l114 lab=OUT}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l115 lab=VSS}
T {100 pF, the 0.74 pC C_SW kick is 7 mV} -20 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 170 980 0 0 {name=CL2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 950 0 0 {name=l116 lab=OUT}
C {devices/lab_pin.sym} 170 1010 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 980 0 0 {name=CL3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 950 0 0 {name=l118 lab=OUT}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 980 0 0 {name=CL4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 510 950 0 0 {name=l120 lab=OUT}
C {devices/lab_pin.sym} 510 1010 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 980 0 0 {name=CL5 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 950 0 0 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l123 lab=VSS}
T {estimated wire loads} 830 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 850 980 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 950 0 0 {name=l124 lab=OUT}
C {devices/lab_pin.sym} 850 1010 0 0 {name=l125 lab=VSS}
C {devices/capa.sym} 1020 980 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l126 lab=TAIL}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l127 lab=VSS}
