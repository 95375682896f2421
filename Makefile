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

.PHONY: all netlist cosim tran mc drift line step flow noise pytest signoff test datasheet clean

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

# START-UP LOGIC THROUGH THE STOCK FLOW
flow:
	flow/run_flow.sh build/flow
	python3 -m silo.flow build/flow

# NOISE ESTIMATE FROM .NOISE
noise: all
	signoff sim signoff/silo.toml noise --corner $(CORNER)

# TESTS
pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# DATASHEET
# From the tables of the last sign-off run; a fresh clone runs sign-off first.
datasheet:
	@test -f build/signoff/silo/spec/values.csv || $(MAKE) signoff
	python3 -m silo.datasheet

clean:
	rm -rf build
