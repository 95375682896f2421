v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=VMID}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=C0}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=C1}
C {devices/ipin.sym} -200 340 0 0 {name=p7 lab=C2}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=C3}
C {devices/ipin.sym} -200 420 0 0 {name=p9 lab=IBIAS}
C {devices/opin.sym} -200 460 0 0 {name=p10 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 1 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {IBIAS diode, 6 units of 0.5 nA for 3 nA} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MB2 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 500 230 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 460 200 0 1 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MB3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 m=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 780 230 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MT1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 m=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l16 lab=VSS}
T {pair tail, 4 units: the ring runs from a third to five thirds of its VMID current} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MF1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l17 lab=SHIN}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l20 lab=VSS}
T {fixed share, 1 unit: K = 1/(2nUT) x 1/1.5, about 6 /V} 1260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MA L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l21 lab=SHIN}
C {devices/lab_pin.sym} 220 530 0 0 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 180 500 0 1 {name=l23 lab=VCTRL}
C {devices/lab_pin.sym} 220 500 0 0 {name=l24 lab=VSS}
T {steering pair} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MR L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 500 530 0 0 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 460 500 0 1 {name=l27 lab=VMID}
C {devices/lab_pin.sym} 500 500 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MSI1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 220 830 0 0 {name=l30 lab=SHIN}
C {devices/lab_pin.sym} 180 800 0 1 {name=l31 lab=SHIN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l32 lab=VDD}
T {shifter input, 22 units: code 1000 gives 1.1 nA} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MSI2 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 500 830 0 0 {name=l34 lab=SHIN}
C {devices/lab_pin.sym} 460 800 0 1 {name=l35 lab=SHIN}
C {devices/lab_pin.sym} 500 800 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 800 0 0 {name=MSI3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 780 830 0 0 {name=l38 lab=SHIN}
C {devices/lab_pin.sym} 740 800 0 1 {name=l39 lab=SHIN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MSI4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l42 lab=SHIN}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l43 lab=SHIN}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=MSI5 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1340 830 0 0 {name=l46 lab=SHIN}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l47 lab=SHIN}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MSI6 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l50 lab=SHIN}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l51 lab=SHIN}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 800 0 0 {name=MSI7 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l54 lab=SHIN}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l55 lab=SHIN}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 800 0 0 {name=MSI8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 770 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l58 lab=SHIN}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l59 lab=SHIN}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 800 0 0 {name=MSI9 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 770 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2460 830 0 0 {name=l62 lab=SHIN}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l63 lab=SHIN}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 800 0 0 {name=MSI10 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 770 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2740 830 0 0 {name=l66 lab=SHIN}
C {devices/lab_pin.sym} 2700 800 0 1 {name=l67 lab=SHIN}
C {devices/lab_pin.sym} 2740 800 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MSI11 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l70 lab=SHIN}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l71 lab=SHIN}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=MSI12 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l74 lab=SHIN}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l75 lab=SHIN}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 1100 0 0 {name=MSI13 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l78 lab=SHIN}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l79 lab=SHIN}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MSI14 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l82 lab=SHIN}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l83 lab=SHIN}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1100 0 0 {name=MSI15 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1070 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1340 1130 0 0 {name=l86 lab=SHIN}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l87 lab=SHIN}
C {devices/lab_pin.sym} 1340 1100 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MSI16 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l90 lab=SHIN}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l91 lab=SHIN}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1100 0 0 {name=MSI17 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l94 lab=SHIN}
C {devices/lab_pin.sym} 1860 1100 0 1 {name=l95 lab=SHIN}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1100 0 0 {name=MSI18 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1070 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2180 1130 0 0 {name=l98 lab=SHIN}
C {devices/lab_pin.sym} 2140 1100 0 1 {name=l99 lab=SHIN}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1100 0 0 {name=MSI19 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1070 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2460 1130 0 0 {name=l102 lab=SHIN}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l103 lab=SHIN}
C {devices/lab_pin.sym} 2460 1100 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1100 0 0 {name=MSI20 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 1070 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2740 1130 0 0 {name=l106 lab=SHIN}
C {devices/lab_pin.sym} 2700 1100 0 1 {name=l107 lab=SHIN}
C {devices/lab_pin.sym} 2740 1100 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MSI21 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l110 lab=SHIN}
C {devices/lab_pin.sym} 180 1400 0 1 {name=l111 lab=SHIN}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=MSI22 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l114 lab=SHIN}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l115 lab=SHIN}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MUB1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l118 lab=SH}
C {devices/lab_pin.sym} 180 1700 0 1 {name=l119 lab=SHIN}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l120 lab=VDD}
T {base units, always on} 140 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1700 0 0 {name=MUB2 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l122 lab=SH}
C {devices/lab_pin.sym} 460 1700 0 1 {name=l123 lab=SHIN}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 1700 0 0 {name=MUB3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1670 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 780 1730 0 0 {name=l126 lab=SH}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l127 lab=SHIN}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1700 0 0 {name=MUB4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l130 lab=SH}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l131 lab=SHIN}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1700 0 0 {name=MUB5 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1670 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1340 1730 0 0 {name=l134 lab=SH}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l135 lab=SHIN}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MUB6 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l138 lab=SH}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l139 lab=SHIN}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1700 0 0 {name=MUB7 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l142 lab=SH}
C {devices/lab_pin.sym} 1860 1700 0 1 {name=l143 lab=SHIN}
C {devices/lab_pin.sym} 1900 1700 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1700 0 0 {name=MUB8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1670 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 2180 1730 0 0 {name=l146 lab=SH}
C {devices/lab_pin.sym} 2140 1700 0 1 {name=l147 lab=SHIN}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MU31 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l150 lab=SB3}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l151 lab=SHIN}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l152 lab=VDD}
T {C3 units} 140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=MU32 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l154 lab=SB3}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l155 lab=SHIN}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 2000 0 0 {name=MU33 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l158 lab=SB3}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l159 lab=SHIN}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=MU34 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l162 lab=SB3}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l163 lab=SHIN}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2000 0 0 {name=MU35 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1970 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1340 2030 0 0 {name=l166 lab=SB3}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l167 lab=SHIN}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MU36 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l170 lab=SB3}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l171 lab=SHIN}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2000 0 0 {name=MU37 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1970 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1900 2030 0 0 {name=l174 lab=SB3}
C {devices/lab_pin.sym} 1860 2000 0 1 {name=l175 lab=SHIN}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2000 0 0 {name=MU38 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1970 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2180 2030 0 0 {name=l178 lab=SB3}
C {devices/lab_pin.sym} 2140 2000 0 1 {name=l179 lab=SHIN}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=MU21 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l182 lab=SB2}
C {devices/lab_pin.sym} 180 2300 0 1 {name=l183 lab=SHIN}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l184 lab=VDD}
T {C2 units} 140 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2300 0 0 {name=MU22 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l186 lab=SB2}
C {devices/lab_pin.sym} 460 2300 0 1 {name=l187 lab=SHIN}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 2300 0 0 {name=MU23 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2270 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 780 2330 0 0 {name=l190 lab=SB2}
C {devices/lab_pin.sym} 740 2300 0 1 {name=l191 lab=SHIN}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2300 0 0 {name=MU24 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2270 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1060 2330 0 0 {name=l194 lab=SB2}
C {devices/lab_pin.sym} 1020 2300 0 1 {name=l195 lab=SHIN}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2300 0 0 {name=MU11 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2270 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1340 2330 0 0 {name=l198 lab=SB1}
C {devices/lab_pin.sym} 1300 2300 0 1 {name=l199 lab=SHIN}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l200 lab=VDD}
T {C1 units} 1260 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MU12 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1620 2330 0 0 {name=l202 lab=SB1}
C {devices/lab_pin.sym} 1580 2300 0 1 {name=l203 lab=SHIN}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2300 0 0 {name=MU01 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2270 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1900 2330 0 0 {name=l206 lab=SB0}
C {devices/lab_pin.sym} 1860 2300 0 1 {name=l207 lab=SHIN}
C {devices/lab_pin.sym} 1900 2300 0 0 {name=l208 lab=VDD}
T {C0 unit} 1820 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MW0 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l209 lab=SB0}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l210 lab=SH}
C {devices/lab_pin.sym} 180 2600 0 1 {name=l211 lab=C0}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l212 lab=VSS}
T {code switch, L=1 against off leakage} 140 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2600 0 0 {name=MW1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l213 lab=SB1}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l214 lab=SH}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l215 lab=C1}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 2600 0 0 {name=MW2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2570 0 0 {name=l217 lab=SB2}
C {devices/lab_pin.sym} 780 2630 0 0 {name=l218 lab=SH}
C {devices/lab_pin.sym} 740 2600 0 1 {name=l219 lab=C2}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=MW3 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2570 0 0 {name=l221 lab=SB3}
C {devices/lab_pin.sym} 1060 2630 0 0 {name=l222 lab=SH}
C {devices/lab_pin.sym} 1020 2600 0 1 {name=l223 lab=C3}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2900 0 0 {name=MND1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l225 lab=SH}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 180 2900 0 1 {name=l227 lab=SH}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l228 lab=VSS}
T {shifter load, 2 units, so the ring runs on half} 140 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2900 0 0 {name=MND2 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l229 lab=SH}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 460 2900 0 1 {name=l231 lab=SH}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 2900 0 0 {name=MNP L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2870 0 0 {name=l233 lab=PB}
C {devices/lab_pin.sym} 780 2930 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 740 2900 0 1 {name=l235 lab=SH}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2900 0 0 {name=MPD L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2870 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1060 2930 0 0 {name=l238 lab=PB}
C {devices/lab_pin.sym} 1020 2900 0 1 {name=l239 lab=PB}
C {devices/lab_pin.sym} 1060 2900 0 0 {name=l240 lab=VDD}
T {ring reference, 0.55 nA at code 1000} 980 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2900 0 0 {name=MPRN L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2870 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1340 2930 0 0 {name=l242 lab=NRB}
C {devices/lab_pin.sym} 1300 2900 0 1 {name=l243 lab=PB}
C {devices/lab_pin.sym} 1340 2900 0 0 {name=l244 lab=VDD}
T {restorer bias} 1260 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2900 0 0 {name=MNRB L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2870 0 0 {name=l245 lab=NRB}
C {devices/lab_pin.sym} 1620 2930 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 1580 2900 0 1 {name=l247 lab=NRB}
C {devices/lab_pin.sym} 1620 2900 0 0 {name=l248 lab=VSS}
T {weak diode lifts the gate of ML4 for 3 uA} 1540 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2900 0 0 {name=CD1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2870 0 0 {name=l249 lab=SH}
C {devices/lab_pin.sym} 1880 2930 0 0 {name=l250 lab=VSS}
T {decoupling against restorer kicks, 50 fF so that the bias settles within about 0.5 ms of the ramp} 1820 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 2900 0 0 {name=CD2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 2870 0 0 {name=l251 lab=PB}
C {devices/lab_pin.sym} 2160 2930 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2900 0 0 {name=CD3 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2870 0 0 {name=l253 lab=NRB}
C {devices/lab_pin.sym} 2440 2930 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=MPS1 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l256 lab=PS1}
C {devices/lab_pin.sym} 180 3200 0 1 {name=l257 lab=PB}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l258 lab=VDD}
T {starve, 1:1 with the reference} 140 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3200 0 0 {name=MPI1 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l259 lab=PS1}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l260 lab=R1}
C {devices/lab_pin.sym} 460 3200 0 1 {name=l261 lab=R3}
C {devices/lab_pin.sym} 500 3200 0 0 {name=l262 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 3200 0 0 {name=MNI1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3170 0 0 {name=l263 lab=R1}
C {devices/lab_pin.sym} 780 3230 0 0 {name=l264 lab=VSS}
C {devices/lab_pin.sym} 740 3200 0 1 {name=l265 lab=R3}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l266 lab=VSS}
T {L=1 for stage gain} 700 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3200 0 0 {name=MC1 L=2 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3170 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1060 3230 0 0 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 1020 3200 0 1 {name=l269 lab=R1}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l270 lab=VSS}
T {MOS load sets the period, and tracks the NMOS trip point better than MIM} 980 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3200 0 0 {name=MPS2 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3170 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1340 3230 0 0 {name=l272 lab=PS2}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l273 lab=PB}
C {devices/lab_pin.sym} 1340 3200 0 0 {name=l274 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=MPI2 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 0 {name=l275 lab=PS2}
C {devices/lab_pin.sym} 1620 3230 0 0 {name=l276 lab=R2}
C {devices/lab_pin.sym} 1580 3200 0 1 {name=l277 lab=R1}
C {devices/lab_pin.sym} 1620 3200 0 0 {name=l278 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3200 0 0 {name=MNI2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 3170 0 0 {name=l279 lab=R2}
C {devices/lab_pin.sym} 1900 3230 0 0 {name=l280 lab=VSS}
C {devices/lab_pin.sym} 1860 3200 0 1 {name=l281 lab=R1}
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3200 0 0 {name=MC2 L=2 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 3170 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 2180 3230 0 0 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 2140 3200 0 1 {name=l285 lab=R2}
C {devices/lab_pin.sym} 2180 3200 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 3200 0 0 {name=MPS3 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 3170 0 0 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 2460 3230 0 0 {name=l288 lab=PS3}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l289 lab=PB}
C {devices/lab_pin.sym} 2460 3200 0 0 {name=l290 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2720 3200 0 0 {name=MPI3 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 3170 0 0 {name=l291 lab=PS3}
C {devices/lab_pin.sym} 2740 3230 0 0 {name=l292 lab=R3}
C {devices/lab_pin.sym} 2700 3200 0 1 {name=l293 lab=R2}
C {devices/lab_pin.sym} 2740 3200 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3500 0 0 {name=MNI3 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3470 0 0 {name=l295 lab=R3}
C {devices/lab_pin.sym} 220 3530 0 0 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 180 3500 0 1 {name=l297 lab=R2}
C {devices/lab_pin.sym} 220 3500 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3500 0 0 {name=MC3 L=2 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 460 3500 0 1 {name=l301 lab=R3}
C {devices/lab_pin.sym} 500 3500 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3800 0 0 {name=ML1A L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3770 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 220 3830 0 0 {name=l304 lab=EP1}
C {devices/lab_pin.sym} 180 3800 0 1 {name=l305 lab=PB}
C {devices/lab_pin.sym} 220 3800 0 0 {name=l306 lab=VDD}
T {ring stage replica at twice the current} 140 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3800 0 0 {name=ML1B L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3770 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 500 3830 0 0 {name=l308 lab=EP1}
C {devices/lab_pin.sym} 460 3800 0 1 {name=l309 lab=PB}
C {devices/lab_pin.sym} 500 3800 0 0 {name=l310 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 3800 0 0 {name=ME1P L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3770 0 0 {name=l311 lab=EP1}
C {devices/lab_pin.sym} 780 3830 0 0 {name=l312 lab=E1}
C {devices/lab_pin.sym} 740 3800 0 1 {name=l313 lab=R3}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l314 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3800 0 0 {name=ME1N L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 3770 0 0 {name=l315 lab=E1}
C {devices/lab_pin.sym} 1060 3830 0 0 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 1020 3800 0 1 {name=l317 lab=R3}
C {devices/lab_pin.sym} 1060 3800 0 0 {name=l318 lab=VSS}
T {half the ring current density, so it trips before the ring does} 980 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3800 0 0 {name=ML2A L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3770 0 0 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 1340 3830 0 0 {name=l320 lab=EP2}
C {devices/lab_pin.sym} 1300 3800 0 1 {name=l321 lab=PB}
C {devices/lab_pin.sym} 1340 3800 0 0 {name=l322 lab=VDD}
T {limit about 30 nA} 1260 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3800 0 0 {name=ML2B L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3770 0 0 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 1620 3830 0 0 {name=l324 lab=EP2}
C {devices/lab_pin.sym} 1580 3800 0 1 {name=l325 lab=PB}
C {devices/lab_pin.sym} 1620 3800 0 0 {name=l326 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3800 0 0 {name=ME2P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 3770 0 0 {name=l327 lab=EP2}
C {devices/lab_pin.sym} 1900 3830 0 0 {name=l328 lab=E2}
C {devices/lab_pin.sym} 1860 3800 0 1 {name=l329 lab=E1}
C {devices/lab_pin.sym} 1900 3800 0 0 {name=l330 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3800 0 0 {name=ME2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 3770 0 0 {name=l331 lab=E2}
C {devices/lab_pin.sym} 2180 3830 0 0 {name=l332 lab=VSS}
C {devices/lab_pin.sym} 2140 3800 0 1 {name=l333 lab=E1}
C {devices/lab_pin.sym} 2180 3800 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 4100 0 0 {name=ML3A L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4070 0 0 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 220 4130 0 0 {name=l336 lab=EP3}
C {devices/lab_pin.sym} 180 4100 0 1 {name=l337 lab=PB}
C {devices/lab_pin.sym} 220 4100 0 0 {name=l338 lab=VDD}
T {limit about 150 nA} 140 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 4100 0 0 {name=ML3B L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 4070 0 0 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 500 4130 0 0 {name=l340 lab=EP3}
C {devices/lab_pin.sym} 460 4100 0 1 {name=l341 lab=PB}
C {devices/lab_pin.sym} 500 4100 0 0 {name=l342 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 4100 0 0 {name=ML3C L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4070 0 0 {name=l343 lab=VDD}
C {devices/lab_pin.sym} 780 4130 0 0 {name=l344 lab=EP3}
C {devices/lab_pin.sym} 740 4100 0 1 {name=l345 lab=PB}
C {devices/lab_pin.sym} 780 4100 0 0 {name=l346 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4100 0 0 {name=ML3D L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 4070 0 0 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 1060 4130 0 0 {name=l348 lab=EP3}
C {devices/lab_pin.sym} 1020 4100 0 1 {name=l349 lab=PB}
C {devices/lab_pin.sym} 1060 4100 0 0 {name=l350 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 4100 0 0 {name=ME3P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4070 0 0 {name=l351 lab=EP3}
C {devices/lab_pin.sym} 1340 4130 0 0 {name=l352 lab=E3}
C {devices/lab_pin.sym} 1300 4100 0 1 {name=l353 lab=E2}
C {devices/lab_pin.sym} 1340 4100 0 0 {name=l354 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4100 0 0 {name=ME3N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4070 0 0 {name=l355 lab=E3}
C {devices/lab_pin.sym} 1620 4130 0 0 {name=l356 lab=VSS}
C {devices/lab_pin.sym} 1580 4100 0 1 {name=l357 lab=E2}
C {devices/lab_pin.sym} 1620 4100 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4100 0 0 {name=ML4A L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 4070 0 0 {name=l359 lab=EN4}
C {devices/lab_pin.sym} 1900 4130 0 0 {name=l360 lab=VSS}
C {devices/lab_pin.sym} 1860 4100 0 1 {name=l361 lab=NRB}
C {devices/lab_pin.sym} 1900 4100 0 0 {name=l362 lab=VSS}
T {limit about 3 uA} 1820 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 4100 0 0 {name=ML4B L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 4070 0 0 {name=l363 lab=EN4}
C {devices/lab_pin.sym} 2180 4130 0 0 {name=l364 lab=VSS}
C {devices/lab_pin.sym} 2140 4100 0 1 {name=l365 lab=NRB}
C {devices/lab_pin.sym} 2180 4100 0 0 {name=l366 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 4100 0 0 {name=ML4C L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 4070 0 0 {name=l367 lab=EN4}
C {devices/lab_pin.sym} 2460 4130 0 0 {name=l368 lab=VSS}
C {devices/lab_pin.sym} 2420 4100 0 1 {name=l369 lab=NRB}
C {devices/lab_pin.sym} 2460 4100 0 0 {name=l370 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 4100 0 0 {name=ML4D L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 4070 0 0 {name=l371 lab=EN4}
C {devices/lab_pin.sym} 2740 4130 0 0 {name=l372 lab=VSS}
C {devices/lab_pin.sym} 2700 4100 0 1 {name=l373 lab=NRB}
C {devices/lab_pin.sym} 2740 4100 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 4400 0 0 {name=ML4E L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4370 0 0 {name=l375 lab=EN4}
C {devices/lab_pin.sym} 220 4430 0 0 {name=l376 lab=VSS}
C {devices/lab_pin.sym} 180 4400 0 1 {name=l377 lab=NRB}
C {devices/lab_pin.sym} 220 4400 0 0 {name=l378 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 4400 0 0 {name=ML4F L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 4370 0 0 {name=l379 lab=EN4}
C {devices/lab_pin.sym} 500 4430 0 0 {name=l380 lab=VSS}
C {devices/lab_pin.sym} 460 4400 0 1 {name=l381 lab=NRB}
C {devices/lab_pin.sym} 500 4400 0 0 {name=l382 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 4400 0 0 {name=ME4N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4370 0 0 {name=l383 lab=OUT}
C {devices/lab_pin.sym} 780 4430 0 0 {name=l384 lab=EN4}
C {devices/lab_pin.sym} 740 4400 0 1 {name=l385 lab=E3}
C {devices/lab_pin.sym} 780 4400 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4400 0 0 {name=ME4P L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 4370 0 0 {name=l387 lab=VDD}
C {devices/lab_pin.sym} 1060 4430 0 0 {name=l388 lab=OUT}
C {devices/lab_pin.sym} 1020 4400 0 1 {name=l389 lab=E3}
C {devices/lab_pin.sym} 1060 4400 0 0 {name=l390 lab=VDD}
C {devices/capa.sym} 200 4700 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 4670 0 0 {name=l391 lab=OUT}
C {devices/lab_pin.sym} 200 4730 0 0 {name=l392 lab=VSS}
C {devices/capa.sym} 480 4700 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4670 0 0 {name=l393 lab=SH}
C {devices/lab_pin.sym} 480 4730 0 0 {name=l394 lab=VSS}
C {devices/capa.sym} 760 4700 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 4670 0 0 {name=l395 lab=R1}
C {devices/lab_pin.sym} 760 4730 0 0 {name=l396 lab=VSS}
C {devices/capa.sym} 1040 4700 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 4670 0 0 {name=l397 lab=R2}
C {devices/lab_pin.sym} 1040 4730 0 0 {name=l398 lab=VSS}
C {devices/capa.sym} 1320 4700 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 4670 0 0 {name=l399 lab=R3}
C {devices/lab_pin.sym} 1320 4730 0 0 {name=l400 lab=VSS}
T {Cw1 to Cw5 are estimated wire loads} 200 4760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 3200 0 0 {name=CSB0 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 3170 0 0 {name=lsb0a lab=SB0}
C {devices/lab_pin.sym} 1880 3230 0 0 {name=lsb0b lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 3200 0 0 {name=CSB1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 3170 0 0 {name=lsb1a lab=SB1}
C {devices/lab_pin.sym} 2160 3230 0 0 {name=lsb1b lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 3200 0 0 {name=CSB2 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 3170 0 0 {name=lsb2a lab=SB2}
C {devices/lab_pin.sym} 2440 3230 0 0 {name=lsb2b lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 3200 0 0 {name=CSB3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3170 0 0 {name=lsb3a lab=SB3}
C {devices/lab_pin.sym} 2720 3230 0 0 {name=lsb3b lab=VDD}
T {8 fF on each shifter node, so that a code step does not stop the solver on a node of almost no capacitance} 1820 3250 0 0 0.2 0.2 {}
