* silo_top: every analog block of SILO, the start-up logic excepted

.subckt silo_top VDD VSS VREF_TOP VREF_BOT VMID IB_OTA IB_TOP IB_BOT IB_VCO IB_COMP
+ C0 C1 C2 C3 PRECHARGE COMP_EN COMP_CLK COMP_OUT CLK_OUT

* RAILS
xreg_top VDD VSS VREF_TOP VTOP IB_TOP silo_reg_top
xreg_bot VDD VSS VREF_BOT VBOT IB_BOT silo_reg_bot

* BRIDGE AND OTA
xcore VDD VSS VTOP VBOT PH1 PH1B PH2 PH2B IB_OTA PRECHARGE VMID VCTRL silo_core

* OSCILLATOR
xvco VDD VSS VCTRL VMID C0 C1 C2 C3 IB_VCO CLK_OUT silo_vco
xphase VDD VSS CLK_OUT PH1 PH1B PH2 PH2B silo_phase

* CALIBRATION COMPARATOR
xcomp VDD VSS COMP_EN COMP_CLK VCTRL VMID COMP_OUT IB_COMP silo_comp
.ends silo_top
