SILO model parameters: bridge balance between the regulated rails, with silo_phase clocked at a known frequency and duty

* The bench supplies fclk and duty.

* SUPPLY, BIAS AND REFERENCES
VDD vdd 0 {vdd}
IBT vdd ibias_top 3n
IBB vdd ibias_bot 3n
VRT ref_top 0 1.1
RRT ref_top vref_top 100k
VRB ref_bot 0 0.3
RRB ref_bot vref_bot 100k

* RAILS
* The regulators carry C_SW's charge kicks, whose sampling by C_SW moves the lock by about 0.3 %, so
* the effective C_SW is taken between them rather than between ideal rails. They start at their
* targets, as in the held bench.
XTOP vdd 0 vref_top vtop ibias_top silo_reg_top
XBOT vdd 0 vref_bot vbot ibias_bot silo_reg_bot
.ic v(vtop)=1.1 v(vbot)=0.3

* CLOCK
* The clock reaches silo_phase through a kit buffer, so that its edges are those of a real gate.
VCK clk_src 0 pulse(0 {vdd} 0 1n 1n {duty / fclk} {1 / fclk})
xbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
xphase vdd 0 clk ph1 ph1b ph2 ph2b silo_phase
xbridge vtop vbot inp inn ph1 ph1b ph2 ph2b 0 silo_bridge

* OTA input gates
CIP inp 0 50f
CIN inn 0 50f

.option method=gear

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(vtop) v(vbot)

* MEANS
* Over cycles 100 to 120, and INP over cycles 80 to 100 too, to show that REF and the rails have
* settled.
let clock = @vck[pulse]
let period = clock[6]
let tstop = 120 * period
let tfrom = 100 * period
let tearly = 80 * period
tran 10n $&tstop 0 1u
meas tran inp_mean avg v(inp) from=$&tfrom to=$&tstop
meas tran inn_mean avg v(inn) from=$&tfrom to=$&tstop
meas tran vtop_mean avg v(vtop) from=$&tfrom to=$&tstop
meas tran vbot_mean avg v(vbot) from=$&tfrom to=$&tstop
meas tran inp_before avg v(inp) from=$&tearly to=$&tfrom
let inp_v = inp_mean
let inn_v = inn_mean
let vtop_v = vtop_mean
let vbot_v = vbot_mean
let inp_early_v = inp_before
print inp_v inn_v vtop_v vbot_v inp_early_v
.endc
.end
