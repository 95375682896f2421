v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -120 460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 280 -100 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} 1300 40 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -20 160 0 0 {name=p5 lab=IBIAS}
N -120 -440 780 -440 {lab=VDD}
N -120 460 1240 460 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 1 {name=MB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 320 -20 350 {lab=VSS}
N -20 160 -20 240 {lab=IBIAS}
N -20 240 -20 290 {lab=IBIAS}
N -20 240 40 240 {lab=IBIAS}
N 40 240 40 320 {lab=IBIAS}
N 20 320 40 320 {lab=IBIAS}
N 40 320 180 320 {lab=IBIAS}
N -20 350 -20 460 {lab=VSS}
T {bias diode, 3 nA from the bench} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 320 220 350 {lab=VSS}
N 220 350 220 460 {lab=VSS}
N 220 -240 220 290 {lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -320 0 1 {name=MPB L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 220 -440 220 -350 {lab=VDD}
N 220 -350 220 -320 {lab=VDD}
N 220 -290 220 -240 {lab=PB}
N 260 -320 300 -320 {lab=PB}
N 300 -320 480 -320 {lab=PB}
N 300 -320 300 -240 {lab=PB}
N 220 -240 300 -240 {lab=PB}
T {MN turns the bias into MPB,
which feeds the PMOS tail} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -320 0 0 {name=MT L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
N 520 -440 520 -350 {lab=VDD}
N 520 -350 520 -320 {lab=VDD}
T {tail, 2 units of MPB: about 7 nA, the
regulator's only current beside the bridge's own} 640 -400 0 0 0.2 0.2 {}
N 520 -290 520 -180 {lab=TAIL}
N 420 -180 520 -180 {lab=TAIL}
N 520 -180 700 -180 {lab=TAIL}
N 420 -180 420 -130 {lab=TAIL}
N 700 -180 700 -130 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -100 0 1 {name=M2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=5 model=pfet_01v8_lvt spiceprefix=X}
N 420 -100 520 -100 {lab=VDD}
N 520 -100 700 -100 {lab=VDD}
C {devices/lab_pin.sym} 520 -100 3 1 {name=l1 lab=VDD}
N 280 -100 380 -100 {lab=VREF}
T {lvt pair in weak inversion, 4 : 5 units of 8/4, wells on
VDD, which keeps the tail 0.1 V above the drains at ff 70 C:
the larger OUT side puts V_BOT n UT ln(5/4), 7 mV, above
VREF, a PTAT shift that halves Delta V's rise as the
bridge current falls with temperature} 780 -230 0 0 0.2 0.2 {}
N 740 -100 780 -100 {lab=OUT}
N 780 -100 780 40 {lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 200 0 1 {name=M3 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 200 0 0 {name=M4 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=13 model=nfet_01v8_lvt spiceprefix=X}
N 420 200 420 230 {lab=VSS}
N 700 200 700 230 {lab=VSS}
N 420 230 420 460 {lab=VSS}
N 700 230 700 460 {lab=VSS}
N 460 200 520 200 {lab=MD}
N 520 200 660 200 {lab=MD}
N 520 140 520 200 {lab=MD}
N 420 140 520 140 {lab=MD}
N 420 -70 420 140 {lab=MD}
N 420 140 420 170 {lab=MD}
N 700 -70 700 40 {lab=OUT}
N 700 40 700 170 {lab=OUT}
N 700 40 780 40 {lab=OUT}
N 780 40 980 40 {lab=OUT}
N 980 40 1300 40 {lab=OUT}
T {lvt mirror 1 : 13, L = 8: the pair balances when
the bridge returns (13 - 1) x 3.5 nA, near its 43 nA,
and a change of the bridge current moves the pair by
1/14 of it; 14 gates on the 3.5 nA diode leave its pole
far above crossover} 760 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 330 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 520 200 520 300 {lab=MD}
N 520 360 520 460 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 130 0 0 {name=CL model=cap_mim_m3_1 W=223.61 L=223.61 MF=1 spiceprefix=X}
N 1080 40 1080 100 {lab=OUT}
N 1080 160 1080 460 {lab=VSS}
T {100 pF in five units: the 0.74 pC that
C_SW takes at each phase 1 is 7 mV} 1100 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 130 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1240 40 1240 100 {lab=OUT}
N 1240 160 1240 460 {lab=VSS}
T {estimated
wire load} 1260 170 0 0 0.2 0.2 {}
