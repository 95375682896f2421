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
# POR_N stays released, as it is once the product runs.
set_power_activity -input_ports [get_ports por_n] -activity 0 -duty 1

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

# CLOCK STOP
# OpenSTA carries the clock through the OR ahead of the clock gate whatever the OR's other input holds.
# The OR's output is therefore found by constant propagation from the CAL_DONE register and POR_N, with
# the case set and removed again before any power report; where it is constant, that value is imposed
# on it with no activity, and otherwise it keeps the clock's.
set stop [get_cells clock_stop]
if {[llength $stop] != 1 || [get_property $stop ref_name] ne "sky130_fd_sc_hd__or2_0"} {
  error "expected the clock stop sky130_fd_sc_hd__or2_0 in $results/6_final.v"
}
set stop_output [get_pins clock_stop/X]

proc impose_stop {done por_n} {
  global done_output stop_output
  set_case_analysis $done $done_output
  set_case_analysis $por_n [get_ports por_n]
  set value [sta::pin_sim_logic_value $stop_output]
  unset_case_analysis $done_output
  unset_case_analysis [get_ports por_n]
  puts "Clock stop output with CAL_DONE $done and POR_N $por_n: $value"
  if {$value eq "0" || $value eq "1"} {
    set_power_activity -pins $stop_output -activity 0 -duty $value
  }
}

# UNGATED
# CAL_DONE low holds the gate open, so every register is clocked as before the gate was added.
puts "Power: ungated"
set_power_activity -pins $done_output -activity 0 -duty 0
impose_stop 0 1
report_power -digits 4

# CALIBRATED
# CAL_DONE high, as it stays once the search has ended: the OR holds the gate's clock pin high.
puts "Power: calibrated"
set_power_activity -pins $done_output -activity 0 -duty 1
impose_stop 1 1
report_power -digits 4
