v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=PRECHARGE}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VMID}
T {input pair, 6 units on INP against 2 on INN (100 um2 on the INN side), for a PTAT offset of n UT ln 3} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MP L=10 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=FP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MN L=10 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=FN}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=VSS}
T {bias units 1/20 at 0.5 nA: four diode units take IBIAS, the tail is six (3 nA), VBP two and VCP one} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 220 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBP L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 420 230 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MBC L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=VCP}
C {devices/lab_pin.sym} 620 230 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
T {folding sources of two 20/20 units each, laid out in common centroid, at 2.5 nA: 800 um2 each holds their offset to about 0.2 mV each at the input, and MSU carries the load that this puts on VBP} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MSP L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 lab=FP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MSN L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 220 530 0 1 {name=l30 lab=FN}
C {devices/lab_pin.sym} 180 500 0 0 {name=l31 lab=VBP}
C {devices/lab_pin.sym} 220 500 0 1 {name=l32 lab=VDD}
T {VBP diode 16/20 at 1 nA} 400 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MDP L=20 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 420 530 0 1 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 380 500 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 420 500 0 1 {name=l36 lab=VDD}
T {start-up: pulls VBP down while the pair holds FP low, and sits 0.7 V beyond cut-off once the folding sources carry the pair} 600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MSU L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 620 530 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 lab=FP}
C {devices/lab_pin.sym} 620 500 0 1 {name=l40 lab=VDD}
T {cascode gate diodes at 0.5 nA, about 0.15 V weaker than the cascodes for source and mirror headroom} 1000 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MDC L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l42 lab=VCP}
C {devices/lab_pin.sym} 980 500 0 0 {name=l43 lab=VCP}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MSC L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l47 lab=VCP}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MDN L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l49 lab=VCN}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l51 lab=VCN}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l52 lab=VSS}
T {lvt PMOS and NMOS cascodes; mirror 4/20, diode on the INP side so OUT rises with INP. Its 80 um2 a side keeps the XL pole above 4 kHz at 1 nA, at the cost of about 0.2 mV of offset a side} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MCP1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l53 lab=FP}
C {devices/lab_pin.sym} 20 930 0 1 {name=l54 lab=XL}
C {devices/lab_pin.sym} -20 900 0 0 {name=l55 lab=VCP}
C {devices/lab_pin.sym} 20 900 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=MCP2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l57 lab=FN}
C {devices/lab_pin.sym} 220 930 0 1 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 180 900 0 0 {name=l59 lab=VCP}
C {devices/lab_pin.sym} 220 900 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MCN1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l61 lab=XL}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l62 lab=ML}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l63 lab=VCN}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MCN2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l65 lab=OUT}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l66 lab=MR}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l67 lab=VCN}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MML L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l69 lab=ML}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l71 lab=XL}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MMR L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l73 lab=MR}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l75 lab=XL}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l76 lab=VSS}
T {C_FILT 36 pF, the loop's dominant pole: crossover near 280 Hz with K = 6 /V} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1700 0 0 {name=CFILT model=cap_mim_m3_1 W=133.95 L=133.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l78 lab=VSS}
T {precharge switch to VMID} 800 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MPRE L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l80 lab=VMID}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l81 lab=PRECHARGE}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l82 lab=VSS}
