# Atilev: what the project builds from source (the sign-off itself is `signoff run`).
#   make          everything below
#   make cosim    build/rtl/atilev_cosim.so, the logic for ngspice's d_cosim (Verilator, vlnggen)
#   make logic    the logic's Icarus tests (print reset_unknowns = N, rule_failures = N,
#                 failures = N of the bench around the model)
#   make sndr PARAMS=FILE  the model's SNDR on a 20 kHz sine, all terms and each alone
#   make layout   build/layout/atilev_core.gds, the drawn core
#   make demo     the whole ADC from reset on a short step at tt (~5 minutes of one core): prints
#                 each code as it comes, then the model's beside it, and writes build/demo/demo.png
#   make demo_params  model/params_tt.txt, the demo's model input, from the model bench at tt
#   make ramp     the main job: the whole ADC on the typical ramp; prints its codes and figures and
#                 writes build/ramp/ramp_codes.png (code against input)
#   make test     what CI runs: builds, the own tests, `signoff run` on each configuration in
#                 signoff/, and the pending list
#   make crossings  each block's shortest bench at the crossings (outside CI, two runs at a time)
#   make offset_sens  the offset's variance device by device on the extracted core at tt (two
#                 runs at a time, ~90 offset runs); the 30-sample sigma beside it with MC=1
#   make clean    removes what these targets built
# No -march=native anywhere: gcc 12.2 miscompiles under it on some hosts.

NGSPICE ?= ngspice
BUILD   := build
RTL_OUT := $(BUILD)/rtl
RTL_SRC := rtl/atilev_cosim.v rtl/atilev_logic.sv

.PHONY: all cosim logic sndr layout demo demo_params ramp test pytest signoff clean crossings offset_sens

all: cosim logic layout

cosim: $(RTL_OUT)/atilev_cosim.so

# vlnggen works in the current folder (its Verilator objects in atilev_cosim_obj_dir/) and names
# the library after the first .v source; -sv makes Verilator read SystemVerilog.
$(RTL_OUT)/atilev_cosim.so: $(RTL_SRC)
	mkdir -p $(RTL_OUT)
	rm -rf $(RTL_OUT)/atilev_cosim_obj_dir $@
	cd $(RTL_OUT) && $(NGSPICE) vlnggen -- -sv --top-module atilev_cosim \
		$(abspath rtl/atilev_cosim.v) $(abspath rtl/atilev_logic.sv)
	test -f $@

logic:
	tests/logic/run.sh

sndr:
	@test -n "$(PARAMS)" || { echo "make sndr PARAMS=FILE" >&2; exit 2; }
	model/run_sndr.sh $(PARAMS)

# the drawn core: build/layout/atilev_core.gds (klayout.db, a second or so), and its cells without
# the schematic's estimated wire loads (`* WIRE` capacitors), which LVS compares with the drawing
PYTHON_EXE ?= python3
CORE_CELLS := atilev_core atilev_comp atilev_capbank
layout: $(BUILD)/layout/atilev_core.gds $(CORE_CELLS:%=$(BUILD)/layout/lvs/%.spice)

$(BUILD)/layout/atilev_core.gds: layout/atilev_core.py
	mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/atilev_core.py $@

$(BUILD)/layout/lvs/%.spice: cells/%.spice
	mkdir -p $(BUILD)/layout/lvs
	grep -v '^C[^ ]* .*\$$ \* WIRE' $< > $@

RAMP_DIR := $(BUILD)/signoff/atilev.sim.ramp/spec/ramp/tt_1v80_27C

demo: cosim layout
	python3 tools/atilev_demo.py

demo_params: cosim layout
	signoff sim signoff/atilev.toml model --corner tt_1v80_27C --out $(BUILD)/demo_params
	python3 tools/atilev_demo.py --write-params $(BUILD)/demo_params/spec/model/tt_1v80_27C

ramp: cosim layout
	signoff sim signoff/atilev.toml ramp --corner tt_1v80_27C
	mkdir -p $(BUILD)/ramp
	cp $(RAMP_DIR)/codes.csv $(BUILD)/ramp/ramp_codes.csv
	column -s, -t $(BUILD)/ramp/ramp_codes.csv
	python3 tools/plot_ramp.py $(BUILD)/ramp/ramp_codes.csv $(BUILD)/ramp/ramp_codes.png \
		"Atilev ramp, extracted core, tt 1.8 V 27 C"

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/ but the included part files and the locked limits; the whole
# ADC's last, so that its verdict closes the log
CONFIGS := $(filter-out %.limits.toml signoff/atilev.toml,$(shell grep -l -E '^(include|kind) ' signoff/*.toml)) \
           signoff/atilev.toml

signoff: all
	tools/signoff_all.sh $(CONFIGS)

test: all pytest signoff

# each block's shortest bench at the crossings, outside CI (crossings/atilev_crossings.toml)
crossings:
	crossings/run.sh

# the offset deck as signoff builds it, then one run a device shifted by the kit's +1 sigma
SENS_MC := $(if $(MC),--mc-dir $(BUILD)/offset_mc)
offset_sens: layout
	signoff sim signoff/atilev.toml offset --corner tt_1v80_27C --samples 0
	$(if $(MC),signoff sim -j 2 --out $(BUILD)/offset_mc signoff/atilev.toml offset \
		--corner tt_1v80_27C --samples 30)
	python3 tools/offset_sensitivity.py --jobs 2 $(SENS_MC)

clean:
	rm -rf $(RTL_OUT) $(BUILD)/tests/logic $(BUILD)/layout $(BUILD)/model $(BUILD)/demo $(BUILD)/demo_params
