v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 -120 -80 -120 {}
L 4 80 0 100 0 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCTRL dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VMID dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=C2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=C3 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 5 -137 0 0 0.2 0.2 {}
T {VSS} 5 123 0 0 0.2 0.2 {}
T {IBIAS} -75 -127 0 0 0.2 0.2 {}
T {VCTRL} -75 -107 0 0 0.2 0.2 {}
T {VMID} -75 -67 0 0 0.2 0.2 {}
T {C0} -75 -27 0 0 0.2 0.2 {}
T {C1} -75 13 0 0 0.2 0.2 {}
T {C2} -75 53 0 0 0.2 0.2 {}
T {C3} -75 93 0 0 0.2 0.2 {}
T {OUT} 45 -7 0 0 0.2 0.2 {}
T {@symname} -75 -180 0 0 0.2 0.2 {}
T {@name} 15 145 0 0 0.2 0.2 {}
T {quiet-bias ring VCO} -20 40 0 0 0.15 0.15 {}
