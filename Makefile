PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/silo_*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
COSIM := build/cosim/silo_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

.PHONY: all netlist cosim layout core layout-png tran mc drift line step model model-sweep xhigh-scaled crossings crossings-tran flow logic-power noise pytest signoff test datasheet clean

all: netlist cosim layout

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -qi "^\.subckt $* " $@ || (cat build/xschem/$*.log; rm -f $@; false)

# START-UP LOGIC FOR D_COSIM
# A Verilator build, as ngspice's vlnggen script makes it, with one change to ngspice's shim: the stock
# Cosim_setup frees the VerilatedContext on return while the model keeps using it, so the copy keeps it.
NGSPICE_SRC := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
COSIM_OBJ := build/cosim/obj
KIT_CELLS := rtl/kit_cells.f
COSIM_SOURCES := benches/cosim/silo_cal_cosim.sv rtl/silo_cal.sv
VERILATOR_FLAGS := --Mdir $(COSIM_OBJ) --prefix Vlng --top-module silo_cal_cosim --x-initial-edge -Wno-fatal --CFLAGS -fpic \
	-f $(KIT_CELLS)

cosim: $(COSIM)

$(COSIM): $(COSIM_SOURCES) $(KIT_CELLS)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	verilator $(VERILATOR_FLAGS) --cc $(COSIM_SOURCES) > build/cosim/verilator.log 2>&1 \
		|| (cat build/cosim/verilator.log; false)

# port tables for the shim
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	grep -qx 'VL_DATA(8,digital_in,3,0)' $(COSIM_OBJ)/inputs.h
	grep -qx 'VL_DATA(8,digital_out,7,0)' $(COSIM_OBJ)/outputs.h

# shim with the context kept
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_OBJ)/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp{new VerilatedContext};' $(COSIM_OBJ)/verilator_shim.cpp
	grep -q 'new Vlng{contextp}' $(COSIM_OBJ)/verilator_shim.cpp

	verilator $(VERILATOR_FLAGS) --CFLAGS -I$(NGSPICE_SRC) --cc --build --exe \
		$(NGSPICE_SRC)/verilator_main.cpp $(abspath $(COSIM_OBJ))/verilator_shim.cpp $(COSIM_SOURCES) \
		>> build/cosim/verilator.log 2>&1 || (cat build/cosim/verilator.log; false)
	g++ -shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o \
		$(COSIM_OBJ)/Vlng__ALL.a -pthread -o $@

# DRAWN CORE
# The drawing script writes .mag files; each GDS comes from a fresh Magic (see the script's end).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := silo_bridge silo_ota silo_core
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/silo_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/silo_core.tcl > draw.log 2>&1
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.mag || { cat build/layout/draw.log; echo "no $$cell.mag"; exit 1; }; \
		printf 'load %s\ngds write %s\nquit -noprompt\n' $$cell $$cell > build/layout/gds_$$cell.tcl; \
		(cd build/layout && $(MAGIC) gds_$$cell.tcl > gds_$$cell.log 2>&1); \
		test -s build/layout/$$cell.gds || { cat build/layout/gds_$$cell.log; exit 1; }; \
	done

# Checks the drawn core (Magic and KLayout DRC, LVS, capacitance extraction), then reruns the
# locked power-up bench on the extracted bridge and OTA.
core: all layout
	signoff run signoff/silo_core.toml --only drc,lvs,pex
	signoff extract signoff/silo.toml silo_bridge silo_ota
	signoff sim signoff/silo.toml tran --corner tt --out build/signoff/core_tran \
		| grep -E "freq_khz|code|lock_cycles|locked|idd_na|row "

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/silo_core.gds silo_core doc/silo_core.png --size 1400 1000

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

# The logic's power at tt with its clock gate open and closed, from the routed netlist of make flow.
logic-power:
	@test -f build/flow/results/sky130hd/silo_cal/base/6_final.v || $(MAKE) flow
	FLOW_RESULTS=build/flow/results/sky130hd/silo_cal/base sta -no_init -exit flow/clock_power.tcl

# NOISE ESTIMATE FROM .NOISE
noise: all
	signoff sim signoff/silo.toml noise --corner $(CORNER) --schematic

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

# The tt drift with the kit card's res_xhigh_po coefficient in the remaining xhigh bodies' lengths,
# from the netlist of the last `make drift CORNER=tt`.
XHIGH_SOURCE ?= build/signoff/silo.sim.drift/spec/drift/tt_vdd_1.8

xhigh-scaled:
	@test -f $(XHIGH_SOURCE)/cells.spice || $(MAKE) drift CORNER=tt
	python3 -m silo.xhigh_scaled $(XHIGH_SOURCE) build/xhigh_scaled

# CROSSINGS
# Each block's short bench at the crossing corners, one run at a time (make crossings), and the power-up
# at the same corners (make crossings-tran). The configuration is a development one, written here.
CROSSING_CORNERS := '[[corner]]\nname = "ss_rclow"\nprocess = "ss"\nvdd = 1.5\ntemp = 0\nres = "low"\ncap = "low"\n\n[[corner]]\nname = "ff_rchigh"\nprocess = "ff"\nvdd = 1.95\ntemp = 70\nres = "high"\ncap = "high"\n\n[[corner]]\nname = "ff_1v5"\nprocess = "ff"\nvdd = 1.5\ntemp = 70\nres = "low"\ncap = "low"\n'

build/dev/crossings.toml: Makefile
	@mkdir -p build/dev
	printf 'include = "signoff/silo.toml"\n\n'$(CROSSING_CORNERS) > $@

crossings: all build/dev/crossings.toml
	python3 -m silo.crossings

crossings-tran: all build/dev/crossings.toml
	python3 -m silo.crossings tran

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
