v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VTOP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VBOT}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PH1B}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=PH2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=PH2B}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {divider R1 and R2: four 5 MOhm res_high_po segments each, 0.35 x 5018 um. res_xhigh_po segments reached a false solution of kilovolts in held runs} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RD1 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=VTOP}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=RD2 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l4 lab=d1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l5 lab=d2}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=RD3 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l7 lab=d2}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l8 lab=d3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -200 0 0 {name=RD4 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l10 lab=d3}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l11 lab=TAP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -200 0 0 {name=RD5 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=TAP}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l14 lab=d5}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -200 0 0 {name=RD6 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l16 lab=d5}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l17 lab=d6}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -200 0 0 {name=RD7 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l19 lab=d6}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l20 lab=d7}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -200 0 0 {name=RD8 L=5018 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l22 lab=d7}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l23 lab=VBOT}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l24 lab=VSS}
T {R_REF 18.2 MOhm: eighteen res_high_po 0.35 x 1000 um and one res_generic_po 0.33 x 1620 um (1.6 %), its TC matched to the pair's PTAT offset} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RH1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l25 lab=VTOP}
C {devices/lab_pin.sym} 0 130 0 1 {name=l26 lab=h1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=RH2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 1 {name=l28 lab=h1}
C {devices/lab_pin.sym} 100 130 0 1 {name=l29 lab=h2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=RH3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l31 lab=h2}
C {devices/lab_pin.sym} 200 130 0 1 {name=l32 lab=h3}
C {devices/lab_pin.sym} 180 100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=RH4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l34 lab=h3}
C {devices/lab_pin.sym} 300 130 0 1 {name=l35 lab=h4}
C {devices/lab_pin.sym} 280 100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 100 0 0 {name=RH5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 1 {name=l37 lab=h4}
C {devices/lab_pin.sym} 400 130 0 1 {name=l38 lab=h5}
C {devices/lab_pin.sym} 380 100 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 100 0 0 {name=RH6 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l40 lab=h5}
C {devices/lab_pin.sym} 500 130 0 1 {name=l41 lab=h6}
C {devices/lab_pin.sym} 480 100 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 100 0 0 {name=RH7 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 1 {name=l43 lab=h6}
C {devices/lab_pin.sym} 600 130 0 1 {name=l44 lab=h7}
C {devices/lab_pin.sym} 580 100 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 100 0 0 {name=RH8 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l46 lab=h7}
C {devices/lab_pin.sym} 700 130 0 1 {name=l47 lab=h8}
C {devices/lab_pin.sym} 680 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 100 0 0 {name=RH9 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 70 0 1 {name=l49 lab=h8}
C {devices/lab_pin.sym} 800 130 0 1 {name=l50 lab=h9}
C {devices/lab_pin.sym} 780 100 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=RH10 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l52 lab=h9}
C {devices/lab_pin.sym} 900 130 0 1 {name=l53 lab=h10}
C {devices/lab_pin.sym} 880 100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 100 0 0 {name=RH11 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l55 lab=h10}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l56 lab=h11}
C {devices/lab_pin.sym} 980 100 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 100 0 0 {name=RH12 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l58 lab=h11}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l59 lab=h12}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=RH13 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l61 lab=h12}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l62 lab=h13}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 100 0 0 {name=RH14 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l64 lab=h13}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l65 lab=h14}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 100 0 0 {name=RH15 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l67 lab=h14}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l68 lab=h15}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 100 0 0 {name=RH16 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l70 lab=h15}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l71 lab=h16}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 100 0 0 {name=RH17 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l73 lab=h16}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l74 lab=h17}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 100 0 0 {name=RH18 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l76 lab=h17}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l77 lab=h18}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=RG1 W=0.33 L=1620 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l79 lab=h18}
C {devices/lab_pin.sym} 0 330 0 1 {name=l80 lab=REF}
T {C_SW 2 pF: PH1 empties it into VBOT and PH2 connects it to REF, with half-size dummies on PH1B and PH2B} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CSW model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l81 lab=SW}
C {devices/lab_pin.sym} 0 630 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MS1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l83 lab=VBOT}
C {devices/lab_pin.sym} 220 630 0 1 {name=l84 lab=SW}
C {devices/lab_pin.sym} 180 600 0 0 {name=l85 lab=PH1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MD1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l87 lab=SW}
C {devices/lab_pin.sym} 320 630 0 1 {name=l88 lab=SW}
C {devices/lab_pin.sym} 280 600 0 0 {name=l89 lab=PH1B}
C {devices/lab_pin.sym} 320 600 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MS2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l91 lab=REF}
C {devices/lab_pin.sym} 420 630 0 1 {name=l92 lab=SW}
C {devices/lab_pin.sym} 380 600 0 0 {name=l93 lab=PH2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MD2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l95 lab=REF}
C {devices/lab_pin.sym} 520 630 0 1 {name=l96 lab=REF}
C {devices/lab_pin.sym} 480 600 0 0 {name=l97 lab=PH2B}
C {devices/lab_pin.sym} 520 600 0 1 {name=l98 lab=VSS}
T {C_IN 10 pF on REF sets the ripple that C_SW samples. Matched filters of one 20 MOhm res_xhigh_po (0.35 x 2712 um, no DC current, so no segments) and 2 pF keep their pole above 4 kHz, since 30 MOhm and 3 pF left 57.5 deg of loop margin at ss} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CIN model=cap_mim_m3_1 W=70.41 L=70.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l99 lab=REF}
C {devices/lab_pin.sym} 0 930 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 900 0 0 {name=RFP1 L=2712 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 1 {name=l101 lab=REF}
C {devices/lab_pin.sym} 200 930 0 1 {name=l102 lab=INP}
C {devices/lab_pin.sym} 180 900 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1100 0 0 {name=RFN1 L=2712 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l104 lab=TAP}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l105 lab=INN}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CFP model=cap_mim_m3_1 W=31.62 L=31.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 1 {name=l137 lab=INP}
C {devices/lab_pin.sym} 900 930 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=CFN model=cap_mim_m3_1 W=31.62 L=31.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l139 lab=INN}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l140 lab=VSS}
