// KIT STANDARD CELLS
// The functional views, without timing checks or power pins. The flip-flop views do not parse
// unless UNIT_DELAY is defined, although silo_cal instantiates only the clock gate and the OR ahead of it.
+define+FUNCTIONAL
+define+UNIT_DELAY=#1
${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v
${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
