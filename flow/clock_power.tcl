# LOGIC POWER AFTER CALIBRATION
# The routed netlist at tt, clocked at 32.768 kHz with every data input static, as it runs once
# CAL_DONE is set.
set results $::env(FLOW_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design silo_cal
read_spef $results/6_final.spef
create_clock -name clk -period 30517.6 [get_ports clk]
set_power_activity -input -activity 0
set_power_activity -input_port clk -activity 2
report_power
