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
C {sky130_fd_pr/nfet_01v8.sym} 170 20 0 0 {name=MT1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190 -10 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 150 20 0 1 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 190 50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 190 20 0 0 {name=l8 lab=VSS}
T {tail, 4 units of 3 nA} 150 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 20 0 0 {name=MAT L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -10 0 0 {name=l21 lab=ATAIL}
C {devices/lab_pin.sym} 830 20 0 1 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 870 50 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 870 20 0 0 {name=l24 lab=VSS}
T {L=20 for a 1.3 nA amplifier tail} 830 -85 0 0 0.2 0.2 {}
T {REGULATOR OTA} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=M1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l25 lab=MD}
C {devices/lab_pin.sym} -20 340 0 1 {name=l26 lab=VREF}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 340 0 0 {name=l28 lab=VSS}
T {lvt pair, W/L=2 in weak inversion, tail node stays up at 1.1 V} -20 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 340 0 0 {name=M2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 310 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 150 340 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 190 370 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 190 340 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 340 0 0 {name=M3 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 0 {name=l33 lab=MD}
C {devices/lab_pin.sym} 320 340 0 1 {name=l34 lab=MD}
C {devices/lab_pin.sym} 360 310 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 360 340 0 0 {name=l36 lab=VDD}
T {lvt mirror, VSG 0.53 V at ss 0 C, long L for output resistance} 320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 510 340 0 0 {name=M4 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 530 370 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 490 340 0 1 {name=l38 lab=MD}
C {devices/lab_pin.sym} 530 310 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 530 340 0 0 {name=l40 lab=VDD}
T {REPLICA AMPLIFIER} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=MA1a L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=AD}
C {devices/lab_pin.sym} -20 660 0 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 lab=ATAIL}
C {devices/lab_pin.sym} 20 660 0 0 {name=l44 lab=VSS}
T {8 units against MA2 put Y a PTAT n UT ln 8 below OUT, which cancels the reference arm TC} -20 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 660 0 0 {name=MA2 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l73 lab=GFF}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l75 lab=ATAIL}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1530 660 0 0 {name=MA3 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1550 690 0 0 {name=l77 lab=AD}
C {devices/lab_pin.sym} 1510 660 0 1 {name=l78 lab=AD}
C {devices/lab_pin.sym} 1550 630 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1550 660 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 660 0 0 {name=MA4 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l81 lab=GFF}
C {devices/lab_pin.sym} 1680 660 0 1 {name=l82 lab=AD}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1720 660 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1870 660 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1870 630 0 0 {name=l85 lab=CZ}
C {devices/lab_pin.sym} 1870 690 0 0 {name=l86 lab=Y}
T {1 pF Miller capacitor, replica loop crossover near 2.5 kHz} 1850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 660 0 0 {name=RZ1 L=4746 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l87 lab=GFF}
C {devices/lab_pin.sym} 2040 690 0 0 {name=l88 lab=Z1}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 660 0 0 {name=RZ2 L=4746 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2140 630 0 0 {name=lRZ2_1 lab=Z1}
C {devices/lab_pin.sym} 2140 690 0 0 {name=lRZ2_2 lab=CZ}
C {devices/lab_pin.sym} 2120 660 0 1 {name=lRZ2_3 lab=VSS}
T {70 MOhm in two segments puts the Miller zero in the left half plane, below the replica loop crossover} 2020 555 0 0 0.2 0.2 {}
T {FEED-FORWARD SOURCE} -40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=MR L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l129 lab=Y}
C {devices/lab_pin.sym} -20 980 0 1 {name=l130 lab=GFF}
C {devices/lab_pin.sym} 20 950 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 20 980 0 0 {name=l132 lab=VDD}
T {replica source, same unit and drain voltage as MF} -20 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 170 980 0 0 {name=MF1 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 1010 0 0 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 150 980 0 1 {name=l134 lab=GFF}
C {devices/lab_pin.sym} 190 950 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 190 980 0 0 {name=l136 lab=VDD}
T {16 units of 2.75 nA carry the bridge current} 150 900 0 0 0.2 0.2 {}
T {BRIDGE REPLICA} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1300 0 0 {name=RR1 L=12800 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l197 lab=Y}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l198 lab=R1}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1300 0 0 {name=RR4 L=12800 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 0 {name=lRR4_1 lab=R3}
C {devices/lab_pin.sym} 300 1330 0 0 {name=lRR4_2 lab=VSS}
C {devices/lab_pin.sym} 280 1300 0 1 {name=lRR4_3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1300 0 0 {name=RR3 L=12800 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=lRR3_1 lab=R2}
C {devices/lab_pin.sym} 200 1330 0 0 {name=lRR3_2 lab=R3}
C {devices/lab_pin.sym} 180 1300 0 1 {name=lRR3_3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1300 0 0 {name=RR2 L=12800 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1270 0 0 {name=lRR2_1 lab=R1}
C {devices/lab_pin.sym} 100 1330 0 0 {name=lRR2_2 lab=R2}
C {devices/lab_pin.sym} 80 1300 0 1 {name=lRR2_3 lab=VSS}
T {378 MOhm of the divider resistor in four segments, which spread its poly capacitance as the replica loop needs (one lumped instance cost 22 deg there), 1/16 of the bridge current} -20 1195 0 0 0.2 0.2 {}
T {OUTPUT CAPACITOR} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1620 0 0 {name=CL1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l245 lab=OUT}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l246 lab=VSS}
T {40 pF sets the dominant pole, crossover near 1 kHz} -20 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 170 1620 0 0 {name=CL2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 1590 0 0 {name=l247 lab=OUT}
C {devices/lab_pin.sym} 170 1650 0 0 {name=l248 lab=VSS}
T {estimated wire loads} 320 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 1620 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l249 lab=OUT}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l250 lab=VSS}
C {devices/capa.sym} 510 1620 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 510 1590 0 0 {name=l251 lab=GFF}
C {devices/lab_pin.sym} 510 1650 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 680 1620 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 1590 0 0 {name=l253 lab=Y}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l254 lab=VSS}
T {START-UP BOOST} -40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1940 0 0 {name=MK L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} -20 1940 0 1 {name=l256 lab=VREF}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l257 lab=OUT}
C {devices/lab_pin.sym} 20 1940 0 0 {name=l258 lab=OUT}
T {follower from VREF, body on its source in an isolated p-well, so it keeps its strength as OUT rises;
8 units carry 7 nA 0.2 V below VREF, and 10 pA (tt) to 0.2 nA (ff, 70 C) once settled} -20 1835 0 0 0.2 0.2 {}
