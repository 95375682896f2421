v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -200 340 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -200 380 0 0 {name=p8 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MEP L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 180 200 0 1 {name=l3 lab=EN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
T {enable inverter on the always-on rail} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 500 230 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 460 200 0 1 {name=l7 lab=EN}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=MH L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 230 0 0 {name=l10 lab=VDDC}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l12 lab=VDD}
T {header, off with EN low, L=0.5 for low leakage} 700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MBD L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 220 530 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 500 0 1 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l16 lab=VSS}
T {IBIAS diode, 3 nA} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MT1 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l17 lab=TM}
C {devices/lab_pin.sym} 500 530 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 460 500 0 1 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 500 500 0 0 {name=l20 lab=VSS}
T {preamp tail, ten units of the IBIAS diode for 30 nA} 420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MTE L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l213 lab=TAIL}
C {devices/lab_pin.sym} 500 830 0 0 {name=l214 lab=TM}
C {devices/lab_pin.sym} 460 800 0 1 {name=l215 lab=EN}
C {devices/lab_pin.sym} 500 800 0 0 {name=l216 lab=VSS}
T {tail and drain switches. When EN is low the pair, its tail and its drains float as one island and keep their bias, so the gate charge on VCTRL stays put} 420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=MDP L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l217 lab=DA}
C {devices/lab_pin.sym} 780 830 0 0 {name=l218 lab=D1}
C {devices/lab_pin.sym} 740 800 0 1 {name=l219 lab=EN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MDN L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l221 lab=PO}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l222 lab=D2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l223 lab=EN}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MIP L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l57 lab=D1}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l59 lab=INP}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l60 lab=VSS}
T {300 um2 a side, so the pair's own mismatch is 0.27 mV at 1 sigma. Short L keeps its channel charge on VCTRL small} 140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=MIN L=3 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l61 lab=D2}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l62 lab=TAIL}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l63 lab=INN}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1100 0 0 {name=MKD L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l67 lab=DA}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l68 lab=VSS}
T {equal MOS loads on both preamp outputs take up the latch kickback} 700 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MKO L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l71 lab=PO}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MST L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l113 lab=ST}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 180 1700 0 1 {name=l115 lab=CLK}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l116 lab=VSS}
T {StrongARM, evaluates on CLK high} 140 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1700 0 0 {name=MS1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l117 lab=SP}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l118 lab=ST}
C {devices/lab_pin.sym} 460 1700 0 1 {name=l119 lab=PO}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 1700 0 0 {name=MS2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1670 0 0 {name=l121 lab=SQ}
C {devices/lab_pin.sym} 780 1730 0 0 {name=l122 lab=ST}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l123 lab=DA}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MS3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 0 0 {name=l125 lab=OM}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l126 lab=SP}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l127 lab=OP}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1700 0 0 {name=MS4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1670 0 0 {name=l129 lab=OP}
C {devices/lab_pin.sym} 1340 1730 0 0 {name=l130 lab=SQ}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l131 lab=OM}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MS5 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l133 lab=VDDC}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l134 lab=OM}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l135 lab=OP}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l136 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1700 0 0 {name=MS6 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 0 {name=l137 lab=VDDC}
C {devices/lab_pin.sym} 1900 1730 0 0 {name=l138 lab=OP}
C {devices/lab_pin.sym} 1860 1700 0 1 {name=l139 lab=OM}
C {devices/lab_pin.sym} 1900 1700 0 0 {name=l140 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MR1 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l141 lab=VDDC}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l142 lab=OM}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l143 lab=CLK}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l144 lab=VDDC}
T {reset switches} 140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=MR2 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l145 lab=VDDC}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l146 lab=OP}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l147 lab=CLK}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l148 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 760 2000 0 0 {name=MR3 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l149 lab=VDDC}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l150 lab=SP}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l151 lab=CLK}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l152 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=MR4 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l153 lab=VDDC}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l154 lab=SQ}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l155 lab=CLK}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l156 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=MQ1 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l157 lab=VDDC}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l158 lab=Q}
C {devices/lab_pin.sym} 180 2300 0 1 {name=l159 lab=OM}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l160 lab=VDDC}
T {NAND SR latch, OM low sets Q} 140 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2300 0 0 {name=MQ2 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l161 lab=VDDC}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l162 lab=Q}
C {devices/lab_pin.sym} 460 2300 0 1 {name=l163 lab=QB}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l164 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 760 2300 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2270 0 0 {name=l165 lab=Q}
C {devices/lab_pin.sym} 780 2330 0 0 {name=l166 lab=QN}
C {devices/lab_pin.sym} 740 2300 0 1 {name=l167 lab=OM}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2300 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2270 0 0 {name=l169 lab=QN}
C {devices/lab_pin.sym} 1060 2330 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1020 2300 0 1 {name=l171 lab=QB}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2300 0 0 {name=MQ5 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2270 0 0 {name=l173 lab=VDDC}
C {devices/lab_pin.sym} 1340 2330 0 0 {name=l174 lab=QB}
C {devices/lab_pin.sym} 1300 2300 0 1 {name=l175 lab=OP}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=l176 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MQ6 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l177 lab=VDDC}
C {devices/lab_pin.sym} 1620 2330 0 0 {name=l178 lab=QB}
C {devices/lab_pin.sym} 1580 2300 0 1 {name=l179 lab=Q}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l180 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2300 0 0 {name=MQ7 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2270 0 0 {name=l181 lab=QB}
C {devices/lab_pin.sym} 1900 2330 0 0 {name=l182 lab=QBN}
C {devices/lab_pin.sym} 1860 2300 0 1 {name=l183 lab=OP}
C {devices/lab_pin.sym} 1900 2300 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2300 0 0 {name=MQ8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2270 0 0 {name=l185 lab=QBN}
C {devices/lab_pin.sym} 2180 2330 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2140 2300 0 1 {name=l187 lab=Q}
C {devices/lab_pin.sym} 2180 2300 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=MO1 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l190 lab=OX}
C {devices/lab_pin.sym} 180 2600 0 1 {name=l191 lab=ENB}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l192 lab=VDD}
T {OUT = EN and Q, low whenever EN is low} 140 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2600 0 0 {name=MO2 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l193 lab=OX}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l194 lab=OUT}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l195 lab=QB}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 2600 0 0 {name=MO3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2570 0 0 {name=l197 lab=OUT}
C {devices/lab_pin.sym} 780 2630 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 740 2600 0 1 {name=l199 lab=ENB}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=MO4 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2570 0 0 {name=l201 lab=OUT}
C {devices/lab_pin.sym} 1060 2630 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1020 2600 0 1 {name=l203 lab=QB}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3200 0 0 {name=MLD1 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l301 lab=LD1}
C {devices/lab_pin.sym} 180 3200 0 1 {name=l302 lab=DA}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l303 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3200 0 0 {name=MLD2 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l304 lab=LD1}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l305 lab=LD2}
C {devices/lab_pin.sym} 460 3200 0 1 {name=l306 lab=DA}
C {devices/lab_pin.sym} 500 3200 0 0 {name=l307 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 3200 0 0 {name=MLD3 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 3170 0 0 {name=l308 lab=LD2}
C {devices/lab_pin.sym} 780 3230 0 0 {name=l309 lab=LD3}
C {devices/lab_pin.sym} 740 3200 0 1 {name=l310 lab=DA}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l311 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3200 0 0 {name=MLD4 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3170 0 0 {name=l312 lab=LD3}
C {devices/lab_pin.sym} 1060 3230 0 0 {name=l313 lab=LD4}
C {devices/lab_pin.sym} 1020 3200 0 1 {name=l314 lab=DA}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l315 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3200 0 0 {name=MLD5 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3170 0 0 {name=l316 lab=LD4}
C {devices/lab_pin.sym} 1340 3230 0 0 {name=l317 lab=LD5}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l318 lab=DA}
C {devices/lab_pin.sym} 1340 3200 0 0 {name=l319 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3200 0 0 {name=MLD6 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 0 {name=l320 lab=LD5}
C {devices/lab_pin.sym} 1620 3230 0 0 {name=l321 lab=LD6}
C {devices/lab_pin.sym} 1580 3200 0 1 {name=l322 lab=DA}
C {devices/lab_pin.sym} 1620 3200 0 0 {name=l323 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3200 0 0 {name=MLD7 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 3170 0 0 {name=l324 lab=LD6}
C {devices/lab_pin.sym} 1900 3230 0 0 {name=l325 lab=LD7}
C {devices/lab_pin.sym} 1860 3200 0 1 {name=l326 lab=DA}
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l327 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 3200 0 0 {name=MLD8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 3170 0 0 {name=l328 lab=LD7}
C {devices/lab_pin.sym} 2180 3230 0 0 {name=l329 lab=LD8}
C {devices/lab_pin.sym} 2140 3200 0 1 {name=l330 lab=DA}
C {devices/lab_pin.sym} 2180 3200 0 0 {name=l331 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 3200 0 0 {name=MLD9 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 3170 0 0 {name=l332 lab=LD8}
C {devices/lab_pin.sym} 2460 3230 0 0 {name=l333 lab=LD9}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l334 lab=DA}
C {devices/lab_pin.sym} 2460 3200 0 0 {name=l335 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 3200 0 0 {name=MLD10 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 3170 0 0 {name=l336 lab=LD9}
C {devices/lab_pin.sym} 2740 3230 0 0 {name=l337 lab=LD10}
C {devices/lab_pin.sym} 2700 3200 0 1 {name=l338 lab=DA}
C {devices/lab_pin.sym} 2740 3200 0 0 {name=l339 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3500 0 0 {name=MLD11 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3470 0 0 {name=l340 lab=LD10}
C {devices/lab_pin.sym} 220 3530 0 0 {name=l341 lab=LD11}
C {devices/lab_pin.sym} 180 3500 0 1 {name=l342 lab=DA}
C {devices/lab_pin.sym} 220 3500 0 0 {name=l343 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3500 0 0 {name=MLD12 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l344 lab=LD11}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l345 lab=LD12}
C {devices/lab_pin.sym} 460 3500 0 1 {name=l346 lab=DA}
C {devices/lab_pin.sym} 500 3500 0 0 {name=l347 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 3500 0 0 {name=MLD13 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 3470 0 0 {name=l348 lab=LD12}
C {devices/lab_pin.sym} 780 3530 0 0 {name=l349 lab=LD13}
C {devices/lab_pin.sym} 740 3500 0 1 {name=l350 lab=DA}
C {devices/lab_pin.sym} 780 3500 0 0 {name=l351 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3500 0 0 {name=MLD14 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3470 0 0 {name=l352 lab=LD13}
C {devices/lab_pin.sym} 1060 3530 0 0 {name=l353 lab=LD14}
C {devices/lab_pin.sym} 1020 3500 0 1 {name=l354 lab=DA}
C {devices/lab_pin.sym} 1060 3500 0 0 {name=l355 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3500 0 0 {name=MLD15 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3470 0 0 {name=l356 lab=LD14}
C {devices/lab_pin.sym} 1340 3530 0 0 {name=l357 lab=LD15}
C {devices/lab_pin.sym} 1300 3500 0 1 {name=l358 lab=DA}
C {devices/lab_pin.sym} 1340 3500 0 0 {name=l359 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3500 0 0 {name=MLD16 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3470 0 0 {name=l360 lab=LD15}
C {devices/lab_pin.sym} 1620 3530 0 0 {name=l361 lab=LD16}
C {devices/lab_pin.sym} 1580 3500 0 1 {name=l362 lab=DA}
C {devices/lab_pin.sym} 1620 3500 0 0 {name=l363 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3500 0 0 {name=MLD17 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 3470 0 0 {name=l364 lab=LD16}
C {devices/lab_pin.sym} 1900 3530 0 0 {name=l365 lab=LD17}
C {devices/lab_pin.sym} 1860 3500 0 1 {name=l366 lab=DA}
C {devices/lab_pin.sym} 1900 3500 0 0 {name=l367 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 3500 0 0 {name=MLD18 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 3470 0 0 {name=l368 lab=LD17}
C {devices/lab_pin.sym} 2180 3530 0 0 {name=l369 lab=LD18}
C {devices/lab_pin.sym} 2140 3500 0 1 {name=l370 lab=DA}
C {devices/lab_pin.sym} 2180 3500 0 0 {name=l371 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 3500 0 0 {name=MLD19 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 3470 0 0 {name=l372 lab=LD18}
C {devices/lab_pin.sym} 2460 3530 0 0 {name=l373 lab=LD19}
C {devices/lab_pin.sym} 2420 3500 0 1 {name=l374 lab=DA}
C {devices/lab_pin.sym} 2460 3500 0 0 {name=l375 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 3500 0 0 {name=MLD20 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 3470 0 0 {name=l376 lab=LD19}
C {devices/lab_pin.sym} 2740 3530 0 0 {name=l377 lab=DA}
C {devices/lab_pin.sym} 2700 3500 0 1 {name=l378 lab=DA}
C {devices/lab_pin.sym} 2740 3500 0 0 {name=l379 lab=VDD}
T {mirror load, a stack of twenty L=20 on each side. The long stacks pull the loads toward strong inversion, so their mismatch refers to the input at about a fifth. Low-Vt keeps DA at 0.56 V at 1.5 V and 0 C, above the latch's threshold} 140 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3900 0 0 {name=MLO1 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3870 0 0 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 220 3930 0 0 {name=l381 lab=LO1}
C {devices/lab_pin.sym} 180 3900 0 1 {name=l382 lab=DA}
C {devices/lab_pin.sym} 220 3900 0 0 {name=l383 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3900 0 0 {name=MLO2 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 3870 0 0 {name=l384 lab=LO1}
C {devices/lab_pin.sym} 500 3930 0 0 {name=l385 lab=LO2}
C {devices/lab_pin.sym} 460 3900 0 1 {name=l386 lab=DA}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l387 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 3900 0 0 {name=MLO3 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 3870 0 0 {name=l388 lab=LO2}
C {devices/lab_pin.sym} 780 3930 0 0 {name=l389 lab=LO3}
C {devices/lab_pin.sym} 740 3900 0 1 {name=l390 lab=DA}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l391 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3900 0 0 {name=MLO4 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3870 0 0 {name=l392 lab=LO3}
C {devices/lab_pin.sym} 1060 3930 0 0 {name=l393 lab=LO4}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l394 lab=DA}
C {devices/lab_pin.sym} 1060 3900 0 0 {name=l395 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 3900 0 0 {name=MLO5 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 3870 0 0 {name=l396 lab=LO4}
C {devices/lab_pin.sym} 1340 3930 0 0 {name=l397 lab=LO5}
C {devices/lab_pin.sym} 1300 3900 0 1 {name=l398 lab=DA}
C {devices/lab_pin.sym} 1340 3900 0 0 {name=l399 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=MLO6 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3870 0 0 {name=l400 lab=LO5}
C {devices/lab_pin.sym} 1620 3930 0 0 {name=l401 lab=LO6}
C {devices/lab_pin.sym} 1580 3900 0 1 {name=l402 lab=DA}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=l403 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3900 0 0 {name=MLO7 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 3870 0 0 {name=l404 lab=LO6}
C {devices/lab_pin.sym} 1900 3930 0 0 {name=l405 lab=LO7}
C {devices/lab_pin.sym} 1860 3900 0 1 {name=l406 lab=DA}
C {devices/lab_pin.sym} 1900 3900 0 0 {name=l407 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 3900 0 0 {name=MLO8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 3870 0 0 {name=l408 lab=LO7}
C {devices/lab_pin.sym} 2180 3930 0 0 {name=l409 lab=LO8}
C {devices/lab_pin.sym} 2140 3900 0 1 {name=l410 lab=DA}
C {devices/lab_pin.sym} 2180 3900 0 0 {name=l411 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 3900 0 0 {name=MLO9 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 3870 0 0 {name=l412 lab=LO8}
C {devices/lab_pin.sym} 2460 3930 0 0 {name=l413 lab=LO9}
C {devices/lab_pin.sym} 2420 3900 0 1 {name=l414 lab=DA}
C {devices/lab_pin.sym} 2460 3900 0 0 {name=l415 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 3900 0 0 {name=MLO10 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 3870 0 0 {name=l416 lab=LO9}
C {devices/lab_pin.sym} 2740 3930 0 0 {name=l417 lab=LO10}
C {devices/lab_pin.sym} 2700 3900 0 1 {name=l418 lab=DA}
C {devices/lab_pin.sym} 2740 3900 0 0 {name=l419 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4200 0 0 {name=MLO11 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 4170 0 0 {name=l420 lab=LO10}
C {devices/lab_pin.sym} 220 4230 0 0 {name=l421 lab=LO11}
C {devices/lab_pin.sym} 180 4200 0 1 {name=l422 lab=DA}
C {devices/lab_pin.sym} 220 4200 0 0 {name=l423 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 4200 0 0 {name=MLO12 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 4170 0 0 {name=l424 lab=LO11}
C {devices/lab_pin.sym} 500 4230 0 0 {name=l425 lab=LO12}
C {devices/lab_pin.sym} 460 4200 0 1 {name=l426 lab=DA}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l427 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 4200 0 0 {name=MLO13 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 4170 0 0 {name=l428 lab=LO12}
C {devices/lab_pin.sym} 780 4230 0 0 {name=l429 lab=LO13}
C {devices/lab_pin.sym} 740 4200 0 1 {name=l430 lab=DA}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l431 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4200 0 0 {name=MLO14 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 4170 0 0 {name=l432 lab=LO13}
C {devices/lab_pin.sym} 1060 4230 0 0 {name=l433 lab=LO14}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l434 lab=DA}
C {devices/lab_pin.sym} 1060 4200 0 0 {name=l435 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 4200 0 0 {name=MLO15 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 4170 0 0 {name=l436 lab=LO14}
C {devices/lab_pin.sym} 1340 4230 0 0 {name=l437 lab=LO15}
C {devices/lab_pin.sym} 1300 4200 0 1 {name=l438 lab=DA}
C {devices/lab_pin.sym} 1340 4200 0 0 {name=l439 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 4200 0 0 {name=MLO16 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 4170 0 0 {name=l440 lab=LO15}
C {devices/lab_pin.sym} 1620 4230 0 0 {name=l441 lab=LO16}
C {devices/lab_pin.sym} 1580 4200 0 1 {name=l442 lab=DA}
C {devices/lab_pin.sym} 1620 4200 0 0 {name=l443 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 4200 0 0 {name=MLO17 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 4170 0 0 {name=l444 lab=LO16}
C {devices/lab_pin.sym} 1900 4230 0 0 {name=l445 lab=LO17}
C {devices/lab_pin.sym} 1860 4200 0 1 {name=l446 lab=DA}
C {devices/lab_pin.sym} 1900 4200 0 0 {name=l447 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 4200 0 0 {name=MLO18 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 4170 0 0 {name=l448 lab=LO17}
C {devices/lab_pin.sym} 2180 4230 0 0 {name=l449 lab=LO18}
C {devices/lab_pin.sym} 2140 4200 0 1 {name=l450 lab=DA}
C {devices/lab_pin.sym} 2180 4200 0 0 {name=l451 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 4200 0 0 {name=MLO19 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 4170 0 0 {name=l452 lab=LO18}
C {devices/lab_pin.sym} 2460 4230 0 0 {name=l453 lab=LO19}
C {devices/lab_pin.sym} 2420 4200 0 1 {name=l454 lab=DA}
C {devices/lab_pin.sym} 2460 4200 0 0 {name=l455 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 4200 0 0 {name=MLO20 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 4170 0 0 {name=l456 lab=LO19}
C {devices/lab_pin.sym} 2740 4230 0 0 {name=l457 lab=PO}
C {devices/lab_pin.sym} 2700 4200 0 1 {name=l458 lab=DA}
C {devices/lab_pin.sym} 2740 4200 0 0 {name=l459 lab=VDD}
C {devices/capa.sym} 200 2900 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l205 lab=OUT}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 480 2900 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2870 0 0 {name=l207 lab=VDDC}
C {devices/lab_pin.sym} 480 2930 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 760 2900 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 2870 0 0 {name=l209 lab=PO}
C {devices/lab_pin.sym} 760 2930 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 1040 2900 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2870 0 0 {name=l211 lab=DA}
C {devices/lab_pin.sym} 1040 2930 0 0 {name=l212 lab=VSS}
T {Cw1 to Cw4 are estimated wire loads} 200 2960 0 0 0.2 0.2 {}
