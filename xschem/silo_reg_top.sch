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
C {sky130_fd_pr/nfet_01v8.sym} 170 20 0 0 {name=MT1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190 -10 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 150 20 0 1 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 190 50 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 190 20 0 0 {name=l8 lab=VSS}
T {tail, 4 units of 3 nA} 150 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=MT2 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 320 20 0 1 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 360 50 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 360 20 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 510 20 0 0 {name=MT3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 -10 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 490 20 0 1 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 530 50 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 530 20 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 20 0 0 {name=MT4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 660 20 0 1 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 700 50 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 700 20 0 0 {name=l20 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=MA1a L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=AD}
C {devices/lab_pin.sym} -20 660 0 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 lab=ATAIL}
C {devices/lab_pin.sym} 20 660 0 0 {name=l44 lab=VSS}
T {8 units against MA2 put Y a PTAT n UT ln 8 below OUT, which cancels the reference arm TC} -20 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 660 0 0 {name=MA1b L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 630 0 0 {name=l45 lab=AD}
C {devices/lab_pin.sym} 150 660 0 1 {name=l46 lab=Y}
C {devices/lab_pin.sym} 190 690 0 0 {name=l47 lab=ATAIL}
C {devices/lab_pin.sym} 190 660 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 660 0 0 {name=MA1c L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 0 {name=l49 lab=AD}
C {devices/lab_pin.sym} 320 660 0 1 {name=l50 lab=Y}
C {devices/lab_pin.sym} 360 690 0 0 {name=l51 lab=ATAIL}
C {devices/lab_pin.sym} 360 660 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 510 660 0 0 {name=MA1d L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 530 630 0 0 {name=l53 lab=AD}
C {devices/lab_pin.sym} 490 660 0 1 {name=l54 lab=Y}
C {devices/lab_pin.sym} 530 690 0 0 {name=l55 lab=ATAIL}
C {devices/lab_pin.sym} 530 660 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 660 0 0 {name=MA1e L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 0 {name=l57 lab=AD}
C {devices/lab_pin.sym} 660 660 0 1 {name=l58 lab=Y}
C {devices/lab_pin.sym} 700 690 0 0 {name=l59 lab=ATAIL}
C {devices/lab_pin.sym} 700 660 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 660 0 0 {name=MA1f L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 630 0 0 {name=l61 lab=AD}
C {devices/lab_pin.sym} 830 660 0 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 870 690 0 0 {name=l63 lab=ATAIL}
C {devices/lab_pin.sym} 870 660 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 660 0 0 {name=MA1g L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l65 lab=AD}
C {devices/lab_pin.sym} 1000 660 0 1 {name=l66 lab=Y}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l67 lab=ATAIL}
C {devices/lab_pin.sym} 1040 660 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 660 0 0 {name=MA1h L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1210 630 0 0 {name=l69 lab=AD}
C {devices/lab_pin.sym} 1170 660 0 1 {name=l70 lab=Y}
C {devices/lab_pin.sym} 1210 690 0 0 {name=l71 lab=ATAIL}
C {devices/lab_pin.sym} 1210 660 0 0 {name=l72 lab=VSS}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 660 0 0 {name=RZ1 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l87 lab=GFF}
C {devices/lab_pin.sym} 2040 690 0 0 {name=l88 lab=Z1}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l89 lab=VSS}
T {70 MOhm puts the Miller zero in the left half plane, below the replica loop crossover} 2020 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2160 660 0 0 {name=RZ2 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l90 lab=Z1}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l91 lab=Z2}
C {devices/lab_pin.sym} 2140 660 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 660 0 0 {name=RZ3 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 630 0 0 {name=l93 lab=Z2}
C {devices/lab_pin.sym} 2280 690 0 0 {name=l94 lab=Z3}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 660 0 0 {name=RZ4 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l96 lab=Z3}
C {devices/lab_pin.sym} 2400 690 0 0 {name=l97 lab=Z4}
C {devices/lab_pin.sym} 2380 660 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2520 660 0 0 {name=RZ5 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l99 lab=Z4}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l100 lab=Z5}
C {devices/lab_pin.sym} 2500 660 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2640 660 0 0 {name=RZ6 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 630 0 0 {name=l102 lab=Z5}
C {devices/lab_pin.sym} 2640 690 0 0 {name=l103 lab=Z6}
C {devices/lab_pin.sym} 2620 660 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2760 660 0 0 {name=RZ7 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l105 lab=Z6}
C {devices/lab_pin.sym} 2760 690 0 0 {name=l106 lab=Z7}
C {devices/lab_pin.sym} 2740 660 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2880 660 0 0 {name=RZ8 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l108 lab=Z7}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l109 lab=Z8}
C {devices/lab_pin.sym} 2860 660 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 660 0 0 {name=RZ9 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l111 lab=Z8}
C {devices/lab_pin.sym} 3000 690 0 0 {name=l112 lab=Z9}
C {devices/lab_pin.sym} 2980 660 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3120 660 0 0 {name=RZ10 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 630 0 0 {name=l114 lab=Z9}
C {devices/lab_pin.sym} 3120 690 0 0 {name=l115 lab=Z10}
C {devices/lab_pin.sym} 3100 660 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3240 660 0 0 {name=RZ11 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 630 0 0 {name=l117 lab=Z10}
C {devices/lab_pin.sym} 3240 690 0 0 {name=l118 lab=Z11}
C {devices/lab_pin.sym} 3220 660 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 660 0 0 {name=RZ12 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3360 630 0 0 {name=l120 lab=Z11}
C {devices/lab_pin.sym} 3360 690 0 0 {name=l121 lab=Z12}
C {devices/lab_pin.sym} 3340 660 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3480 660 0 0 {name=RZ13 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3480 630 0 0 {name=l123 lab=Z12}
C {devices/lab_pin.sym} 3480 690 0 0 {name=l124 lab=Z13}
C {devices/lab_pin.sym} 3460 660 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 660 0 0 {name=RZ14 L=678 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l126 lab=Z13}
C {devices/lab_pin.sym} 3600 690 0 0 {name=l127 lab=CZ}
C {devices/lab_pin.sym} 3580 660 0 1 {name=l128 lab=VSS}
T {FEED-FORWARD SOURCE} -40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=MR L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l129 lab=Y}
C {devices/lab_pin.sym} -20 980 0 1 {name=l130 lab=GFF}
C {devices/lab_pin.sym} 20 950 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 20 980 0 0 {name=l132 lab=VDD}
T {replica source, same unit and drain voltage as MF} -20 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 170 980 0 0 {name=MF1 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 1010 0 0 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 150 980 0 1 {name=l134 lab=GFF}
C {devices/lab_pin.sym} 190 950 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 190 980 0 0 {name=l136 lab=VDD}
T {16 units of 2.75 nA carry the bridge current} 150 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 980 0 0 {name=MF2 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 0 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 320 980 0 1 {name=l138 lab=GFF}
C {devices/lab_pin.sym} 360 950 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 360 980 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 510 980 0 0 {name=MF3 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 530 1010 0 0 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 490 980 0 1 {name=l142 lab=GFF}
C {devices/lab_pin.sym} 530 950 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 530 980 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 980 0 0 {name=MF4 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1010 0 0 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 660 980 0 1 {name=l146 lab=GFF}
C {devices/lab_pin.sym} 700 950 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 700 980 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 980 0 0 {name=MF5 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 1010 0 0 {name=l149 lab=OUT}
C {devices/lab_pin.sym} 830 980 0 1 {name=l150 lab=GFF}
C {devices/lab_pin.sym} 870 950 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 870 980 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 980 0 0 {name=MF6 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l153 lab=OUT}
C {devices/lab_pin.sym} 1000 980 0 1 {name=l154 lab=GFF}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1190 980 0 0 {name=MF7 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1210 1010 0 0 {name=l157 lab=OUT}
C {devices/lab_pin.sym} 1170 980 0 1 {name=l158 lab=GFF}
C {devices/lab_pin.sym} 1210 950 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1210 980 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 980 0 0 {name=MF8 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l161 lab=OUT}
C {devices/lab_pin.sym} 1340 980 0 1 {name=l162 lab=GFF}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1530 980 0 0 {name=MF9 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1550 1010 0 0 {name=l165 lab=OUT}
C {devices/lab_pin.sym} 1510 980 0 1 {name=l166 lab=GFF}
C {devices/lab_pin.sym} 1550 950 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1550 980 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 980 0 0 {name=MF10 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l169 lab=OUT}
C {devices/lab_pin.sym} 1680 980 0 1 {name=l170 lab=GFF}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1870 980 0 0 {name=MF11 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1890 1010 0 0 {name=l173 lab=OUT}
C {devices/lab_pin.sym} 1850 980 0 1 {name=l174 lab=GFF}
C {devices/lab_pin.sym} 1890 950 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1890 980 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 980 0 0 {name=MF12 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 1010 0 0 {name=l177 lab=OUT}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l178 lab=GFF}
C {devices/lab_pin.sym} 2060 950 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2210 980 0 0 {name=MF13 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 1010 0 0 {name=l181 lab=OUT}
C {devices/lab_pin.sym} 2190 980 0 1 {name=l182 lab=GFF}
C {devices/lab_pin.sym} 2230 950 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 2230 980 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 980 0 0 {name=MF14 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 1010 0 0 {name=l185 lab=OUT}
C {devices/lab_pin.sym} 2360 980 0 1 {name=l186 lab=GFF}
C {devices/lab_pin.sym} 2400 950 0 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2400 980 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 980 0 0 {name=MF15 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2570 1010 0 0 {name=l189 lab=OUT}
C {devices/lab_pin.sym} 2530 980 0 1 {name=l190 lab=GFF}
C {devices/lab_pin.sym} 2570 950 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2570 980 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 980 0 0 {name=MF16 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 1010 0 0 {name=l193 lab=OUT}
C {devices/lab_pin.sym} 2700 980 0 1 {name=l194 lab=GFF}
C {devices/lab_pin.sym} 2740 950 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2740 980 0 0 {name=l196 lab=VDD}
T {BRIDGE REPLICA} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1300 0 0 {name=RR1 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l197 lab=Y}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l198 lab=R1}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l199 lab=VSS}
T {16 x 23.6 MOhm of the divider resistor, 1/16 of the bridge current} -20 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 120 1300 0 0 {name=RR2 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l200 lab=R1}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l201 lab=R2}
C {devices/lab_pin.sym} 100 1300 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1300 0 0 {name=RR3 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l203 lab=R2}
C {devices/lab_pin.sym} 240 1330 0 0 {name=l204 lab=R3}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 1300 0 0 {name=RR4 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l206 lab=R3}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l207 lab=R4}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1300 0 0 {name=RR5 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l209 lab=R4}
C {devices/lab_pin.sym} 480 1330 0 0 {name=l210 lab=R5}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1300 0 0 {name=RR6 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l212 lab=R5}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l213 lab=R6}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1300 0 0 {name=RR7 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l215 lab=R6}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l216 lab=R7}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 840 1300 0 0 {name=RR8 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l218 lab=R7}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l219 lab=R8}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1300 0 0 {name=RR9 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l221 lab=R8}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l222 lab=R9}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1300 0 0 {name=RR10 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l224 lab=R9}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l225 lab=R10}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1300 0 0 {name=RR11 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l227 lab=R10}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l228 lab=R11}
C {devices/lab_pin.sym} 1180 1300 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1320 1300 0 0 {name=RR12 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l230 lab=R11}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l231 lab=R12}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1300 0 0 {name=RR13 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1270 0 0 {name=l233 lab=R12}
C {devices/lab_pin.sym} 1440 1330 0 0 {name=l234 lab=R13}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 1300 0 0 {name=RR14 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l236 lab=R13}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l237 lab=R14}
C {devices/lab_pin.sym} 1540 1300 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1300 0 0 {name=RR15 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l239 lab=R14}
C {devices/lab_pin.sym} 1680 1330 0 0 {name=l240 lab=R15}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1300 0 0 {name=RR16 L=3200 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l242 lab=R15}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1780 1300 0 1 {name=l244 lab=VSS}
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
