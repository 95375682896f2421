.subckt silo_vco VDD VSS VCTRL VMID C0 C1 C2 C3 IBIAS OUT
*.PININFO VDD:B VSS:B VCTRL:I VMID:I C0:I C1:I C2:I C3:I IBIAS:I OUT:O
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
+ m=1
XMA SH VCTRL IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMNP PB SH VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XCD2 PB VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMCPB VSS PB VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XMCD CTL CTL VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMPS1 PS1 PB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPC1 PS1 CTL VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPI1 R1 R2 PS1 VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
+ m=1
XMNI1 R1 R2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMPS2 PS2 PB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPC2 PS2 CTL VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMPI2 R2 R1 PS2 VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XMNI2 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XML1 EP1 PB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XME1P OUT R1 EP1 VDD sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
XME1N OUT R1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
Cw1 OUT VSS 2f m=1
Cw3 R1 VSS 1f m=1
.ends

.subckt silo_bridge VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS
XRD1 TAP VTOP VSS sky130_fd_pr__res_high_po_0p35 L=5018 mult=1 m=1
XRFP1 INP REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=2712 mult=1 m=1
XRFN1 INN TAP VSS sky130_fd_pr__res_xhigh_po_0p35 L=2712 mult=1 m=1
.ends
