PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/silo_*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
COSIM := build/cosim/silo_cal_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

.PHONY: all netlist cosim tran mc drift line step model model-sweep pytest signoff test clean

all: netlist cosim

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -qi "^\.subckt $* " $@ || (cat build/xschem/$*.log; rm -f $@; false)

# START-UP LOGIC FOR D_COSIM
cosim: $(COSIM)

$(COSIM): benches/cosim/silo_cal_cosim.sv rtl/silo_cal.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ $^

# BENCHES
tran: all
	signoff sim signoff/silo.toml tran --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) \
		| grep -E "freq_khz|code|lock_cycles|locked|idd_na|row "

mc: all
	signoff sim signoff/silo.toml null --corner ss --samples 20 --at vdd=$(VDD)

# HELD-CODE BENCHES
drift: all
	signoff sim signoff/silo.toml drift --corner $(CORNER)

line: all
	signoff sim signoff/silo.toml line --corner tt

step: all
	signoff sim signoff/silo.toml step --corner $(CORNER)

# REAL-NUMBER MODEL
# The model bench at each corner, whose block parameters then feed the logic bench. They are written
# before the held run, so they are copied even when that run fails.
MODEL_CELLS := "silo_bridge", "silo_ota", "silo_reg_top", "silo_reg_bot", "silo_vco", "silo_phase", "silo_comp", "sky130_fd_sc_hd__buf_1"

model: all
	@status=0; for corner in tt ss ff; do \
		signoff sim signoff/silo.toml model --corner $$corner --out build/signoff/model_$$corner || status=1; \
		cp build/signoff/model_$$corner/spec/model/$$corner/model_parameters.txt benches/logic/model_$$corner.txt \
			|| status=1; \
	done; exit $$status

# The sweep is a development bench, so its configuration is written here and not committed.
model-sweep: all
	@mkdir -p build/dev
	printf 'include = "signoff/silo.toml"\n\n[[bench]]\nname = "model_sweep"\ncommand = "python3 -m silo.model_sweep"\ncell = [%s]\nminutes = 60\n' \
		'$(MODEL_CELLS)' > build/dev/model_sweep.toml
	signoff sim build/dev/model_sweep.toml model_sweep --corner tt --out build/signoff/model_sweep

# TESTS
pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
