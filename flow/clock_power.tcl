# LOGIC POWER AT TT
# The routed netlist with its parasitics, clocked at 32.768 kHz with every data input static. The clock's
# activity follows from its period, since OpenSTA takes no activity on a clock port.
set results $::env(FLOW_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design silo_cal
read_spef $results/6_final.spef
create_clock -name clk -period 30517.6 [get_ports clk]
set_power_activity -input -activity 0

# CAL_DONE REGISTER
# The state is imposed on this register's output, which is static in both cases. OpenSTA carries its value
# through the clock gate's enable latch to the gated clock and every register behind it. Case analysis
# cannot do this here: the power analysis ignores it on data pins and crashes once it stops a clock.
set done [get_cells {cal_done$*}]
set registers {}
foreach register [all_registers -cells] {
  lappend registers [get_full_name $register]
}
if {[llength $done] != 1 || [lsearch -exact $registers [get_full_name $done]] < 0} {
  error "expected one CAL_DONE register in $results/6_final.v"
}
set done_output [get_pins -of_objects $done -filter "direction == output"]
if {[llength $done_output] != 1} {
  error "expected one output on [get_full_name $done]"
}

# UNGATED
# CAL_DONE low holds the gate open, so every register is clocked as before the gate was added.
puts "Power: ungated"
set_power_activity -pins $done_output -activity 0 -duty 0
report_power -digits 4

# CALIBRATED
# CAL_DONE high closes the gate, as it stays once the search has ended.
puts "Power: calibrated"
set_power_activity -pins $done_output -activity 0 -duty 1
report_power -digits 4
