* silo_core: the bridge, its switches and the OTA

.subckt silo_core VDD VSS VTOP VBOT PH1 PH1B PH2 PH2B IBIAS PRECHARGE VMID VCTRL
xbridge VTOP VBOT INP INN PH1 PH1B PH2 PH2B VSS silo_bridge
xota VDD VSS INP INN VCTRL IBIAS PRECHARGE VMID silo_ota
.ends silo_core
