* POWER-ON RESET
.param por_at=150u
vpor por_src 0 pwl(0 0 {por_at} 0 {por_at + 100n} {vdd})
rpor por_src por 10k

* START-UP LOGIC
* The deck gives the calibration model, because the logic's path is the project's. START changes once
* at 10 ns, so that the Verilator build shows the logic's reset state from then on.
vstart start 0 pwl(0 0 10n 0 11n {vdd})
ain [por comp_logic start] [d_por d_comp d_start] to_logic
acal [d_clk d_por d_comp d_start] [d_c3 d_c2 d_c1 d_c0 d_comp_en d_comp_clk d_precharge d_done] calibration
aout [d_c3 d_c2 d_c1 d_c0 d_comp_en d_comp_clk d_precharge d_done]
+ [l_c3 l_c2 l_c1 l_c0 l_comp_en l_comp_clk l_precharge l_done] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xout_c3 l_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xout_c2 l_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xout_c1 l_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xout_c0 l_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xout_en l_comp_en 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_1
xout_clk l_comp_clk 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1
xout_pre l_precharge 0 0 vdd vdd precharge sky130_fd_sc_hd__buf_1
xout_done l_done 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1
