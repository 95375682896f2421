v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -120 460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 240 200 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} 1220 40 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -20 160 0 0 {name=p5 lab=IBIAS}
N -120 -260 940 -260 {lab=VDD}
N -120 460 1160 460 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 1 {name=MB L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 320 -20 350 {lab=VSS}
N -20 160 -20 240 {lab=IBIAS}
N -20 240 -20 290 {lab=IBIAS}
N -20 240 40 240 {lab=IBIAS}
N 40 240 40 320 {lab=IBIAS}
N 20 320 40 320 {lab=IBIAS}
N 40 320 460 320 {lab=IBIAS}
N -20 350 -20 460 {lab=VSS}
T {bias diode, 3 nA from the bench} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MT L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
N 500 320 500 350 {lab=VSS}
N 500 350 500 460 {lab=VSS}
T {tail, 2 units of MB: 6 nA, the regulator's
only current beside the bridge's own} 620 360 0 0 0.2 0.2 {}
N 500 250 500 290 {lab=TAIL}
N 420 250 500 250 {lab=TAIL}
N 500 250 660 250 {lab=TAIL}
N 420 230 420 250 {lab=TAIL}
N 660 230 660 250 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M1 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 200 0 1 {name=M2 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 420 200 540 200 {lab=VSS}
N 540 200 660 200 {lab=VSS}
N 540 120 540 200 {lab=VSS}
C {devices/lab_pin.sym} 540 120 3 1 {name=l3 lab=VSS}
N 240 200 380 200 {lab=VREF}
T {equal lvt pair, W/L = 2 in weak inversion: no built-in
offset, so V_TOP follows VREF; a 4 : 5 pair's PTAT shift
moved the lock 0.31 % over 0 to 70 C at ff. With the 1:14
mirror the loop's gm is (I_bridge + tail) / (2 n UT)} 40 60 0 0 0.2 0.2 {}
N 700 200 740 200 {lab=OUT}
N 740 40 740 200 {lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -120 0 1 {name=M3 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -120 0 0 {name=M4 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=14 model=pfet_01v8_lvt spiceprefix=X}
N 420 -150 420 -120 {lab=VDD}
N 660 -150 660 -120 {lab=VDD}
N 420 -260 420 -150 {lab=VDD}
N 660 -260 660 -150 {lab=VDD}
N 460 -120 500 -120 {lab=MD}
N 500 -120 620 -120 {lab=MD}
N 500 -120 500 -60 {lab=MD}
N 420 -60 500 -60 {lab=MD}
N 420 -90 420 -60 {lab=MD}
N 420 -60 420 170 {lab=MD}
N 660 -90 660 40 {lab=OUT}
N 660 40 660 170 {lab=OUT}
N 660 40 740 40 {lab=OUT}
N 740 40 940 40 {lab=OUT}
N 940 40 1220 40 {lab=OUT}
T {lvt mirror 1 : 14, L = 16: the pair balances when
the bridge draws (14 - 1) x 3 nA, near its 43 nA, and a
change of the bridge current moves the pair by 1/15 of it;
15 gates on the 3 nA diode leave its pole far above crossover} 700 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -20 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 300 -60 420 -60 {lab=MD}
N 300 -60 300 -50 {lab=MD}
C {devices/lab_pin.sym} 300 10 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 250 0 0 {name=CL model=cap_mim_m3_1 W=141.42 L=141.42 MF=1 spiceprefix=X}
N 940 40 940 220 {lab=OUT}
N 940 280 940 460 {lab=VSS}
T {40 pF sets the dominant pole, with its
mirror pole far above crossover} 960 330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 250 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1160 40 1160 220 {lab=OUT}
N 1160 280 1160 460 {lab=VSS}
T {estimated wire load} 1080 120 0 0 0.2 0.2 {}
