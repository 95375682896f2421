v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 220 0 0 {name=p4 lab=PH1}
C {devices/opin.sym} -200 260 0 0 {name=p5 lab=PH1B}
C {devices/opin.sym} -200 300 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -200 340 0 0 {name=p7 lab=PH2B}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MI0P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} 180 200 0 1 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
T {minimum gates: the clock edge is sharp} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MI0N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 500 230 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 460 200 0 1 {name=l7 lab=CLK}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MN1PA L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 530 0 0 {name=l10 lab=NP1}
C {devices/lab_pin.sym} 180 500 0 1 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 220 500 0 0 {name=l12 lab=VDD}
T {NOR 1} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=MN1PB L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l13 lab=NP1}
C {devices/lab_pin.sym} 500 530 0 0 {name=l14 lab=X1}
C {devices/lab_pin.sym} 460 500 0 1 {name=l15 lab=PH2}
C {devices/lab_pin.sym} 500 500 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 500 0 0 {name=MN1NA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 780 530 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 740 500 0 1 {name=l19 lab=CLK}
C {devices/lab_pin.sym} 780 500 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MN1NB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l23 lab=PH2}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 500 0 0 {name=RD1 L=1150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l25 lab=X1}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 1300 500 0 1 {name=l27 lab=VSS}
T {1.15 MOhm res_high_po, sets the gap with its own 50 fF} 1260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=RS1P L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 200 830 0 0 {name=l29 lab=SP1}
C {devices/lab_pin.sym} 180 800 0 1 {name=l30 lab=VSS}
T {crowbar limit on the slow edge} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MS1P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l31 lab=SP1}
C {devices/lab_pin.sym} 500 830 0 0 {name=l32 lab=Z1}
C {devices/lab_pin.sym} 460 800 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} 500 800 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=MS1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l35 lab=Z1}
C {devices/lab_pin.sym} 780 830 0 0 {name=l36 lab=SN1}
C {devices/lab_pin.sym} 740 800 0 1 {name=l37 lab=D1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 800 0 0 {name=RS1N L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l39 lab=SN1}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 800 0 0 {name=RP1P L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l43 lab=PP1}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l44 lab=VSS}
T {crowbar limit} 1260 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MP1P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l45 lab=PP1}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l46 lab=PH1}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l47 lab=Z1}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MP1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l49 lab=PH1}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l50 lab=PN1}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l51 lab=Z1}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 800 0 0 {name=RP1N L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 770 0 0 {name=l53 lab=PN1}
C {devices/lab_pin.sym} 2160 830 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1100 0 0 {name=RB1P L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l57 lab=BP1}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=MB1P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l59 lab=BP1}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l60 lab=PH1B}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l61 lab=PH1}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 1100 0 0 {name=MB1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l63 lab=PH1B}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l64 lab=BN1}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l65 lab=PH1}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1100 0 0 {name=RB1N L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l67 lab=BN1}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MN2PA L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l71 lab=NP2}
C {devices/lab_pin.sym} 180 1400 0 1 {name=l72 lab=CLKB}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l73 lab=VDD}
T {NOR 2} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=MN2PB L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l74 lab=NP2}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l75 lab=X2}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l76 lab=PH1}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=MN2NA L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l78 lab=X2}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l80 lab=CLKB}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MN2NB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l82 lab=X2}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l84 lab=PH1}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1400 0 0 {name=RD2 L=1150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1370 0 0 {name=l86 lab=X2}
C {devices/lab_pin.sym} 1320 1430 0 0 {name=l87 lab=D2}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l88 lab=VSS}
T {1.15 MOhm res_high_po, sets the gap with its own 50 fF} 1260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1700 0 0 {name=RS2P L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l90 lab=SP2}
C {devices/lab_pin.sym} 180 1700 0 1 {name=l91 lab=VSS}
T {crowbar limit on the slow edge} 140 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1700 0 0 {name=MS2P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l92 lab=SP2}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l93 lab=Z2}
C {devices/lab_pin.sym} 460 1700 0 1 {name=l94 lab=D2}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 1700 0 0 {name=MS2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1670 0 0 {name=l96 lab=Z2}
C {devices/lab_pin.sym} 780 1730 0 0 {name=l97 lab=SN2}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l98 lab=D2}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1700 0 0 {name=RS2N L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l100 lab=SN2}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1700 0 0 {name=RP2P L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l104 lab=PP2}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l105 lab=VSS}
T {crowbar limit} 1260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MP2P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l106 lab=PP2}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l107 lab=PH2}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l108 lab=Z2}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=MP2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 0 {name=l110 lab=PH2}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l111 lab=PN2}
C {devices/lab_pin.sym} 1860 1700 0 1 {name=l112 lab=Z2}
C {devices/lab_pin.sym} 1900 1700 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 1700 0 0 {name=RP2N L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1670 0 0 {name=l114 lab=PN2}
C {devices/lab_pin.sym} 2160 1730 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2140 1700 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2000 0 0 {name=RB2P L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l118 lab=BP2}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=MB2P L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l120 lab=BP2}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l121 lab=PH2B}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l122 lab=PH2}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 2000 0 0 {name=MB2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l124 lab=PH2B}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l125 lab=BN2}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l126 lab=PH2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2000 0 0 {name=RB2N L=199 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l128 lab=BN2}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 200 2300 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l131 lab=PH1}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 480 2300 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2270 0 0 {name=l133 lab=PH2}
C {devices/lab_pin.sym} 480 2330 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 760 2300 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 2270 0 0 {name=l135 lab=PH1B}
C {devices/lab_pin.sym} 760 2330 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 1040 2300 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2270 0 0 {name=l137 lab=PH2B}
C {devices/lab_pin.sym} 1040 2330 0 0 {name=l138 lab=VSS}
T {Cw1 to Cw4 are estimated wire loads} 200 2360 0 0 0.2 0.2 {}
