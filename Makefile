# ==============================================================================
# Makefile    numeral-sar build, simulation and tests
# ==============================================================================
PYTHON3 ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
MAGIC   ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := $(wildcard benches/blocks/*.toml)
RTL     := rtl/sar_controller.sv rtl/sar_correction.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.DEFAULT_GOAL := all

.PHONY: all venv layout figures rtl sim blocks crossings balance yield test pytest signoff clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# What the benches need
# ------------------------------------------------------------------------------
all: venv cells/dac_array.sp tests/cases/dac_array_skewed.sp rtl layout

cells/dac_array.sp: scripts/gen_dac_array.py $(VENV)/installed
	$(PYTHON) scripts/gen_dac_array.py > $@

tests/cases/dac_array_skewed.sp: scripts/gen_dac_array.py $(VENV)/installed
	$(PYTHON) scripts/gen_dac_array.py --skewed > $@

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

# one script a drawn leaf, each writing its own GDS and log
build/layout/%.gds: layout/%.tcl cells/%.sp
	mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# Datasheet plots: the layout with KLayout's Python module, the curves with
# matplotlib from the last sign-off run of signoff/numeral_sar.toml
figures: doc/figures/dac_array.png doc/figures/preamp.png doc/figures/sampler.png $(VENV)/figures-installed
	$(PYTHON) scripts/plot_datasheet.py --run build/signoff/numeral_sar --label "$(FIGURES_RUN)"

FIGURES_RUN ?= the last signoff run of signoff/numeral_sar.toml

$(VENV)/figures-installed: requirements-figures.txt $(VENV)/installed
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-figures.txt
	touch $@

doc/figures/%.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $*

rtl: build/rtl/sar_controller.vvp build/rtl/sar_controller_netlist.v

build/rtl/sar_controller.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

build/rtl/sar_controller_netlist.v: $(RTL) scripts/synth_controller.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/rtl/synth.log -c scripts/synth_controller.tcl

# ------------------------------------------------------------------------------
# Whole converter at typical
# ------------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/numeral_sar.toml converter --corner tt --samples 0
	@grep -h "^note:" build/signoff/numeral_sar.sim.converter/spec/converter/tt/command.log

# ------------------------------------------------------------------------------
# Block benches at typical
# ------------------------------------------------------------------------------
blocks: all
	@status=0; for config in $(BLOCKS); do \
	  bench=$$(basename $$config .toml); \
	  $(SIGNOFF) sim $$config $$bench --corner tt || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS := ff_hot_low,ff_cold_high,ss_hot_high,ss_passives_low,ff_passives_high,ss_cold

crossings: all
	@status=0; for pair in sampler:sampler preamp:preamp,comparator_noise latch:latch bias:startup; do \
	  config=$${pair%%:*}; benches=$$(echo $${pair##*:} | tr , ' '); \
	  $(SIGNOFF) sim benches/blocks/$$config.toml $$benches --corner $(CROSSINGS) --samples 0 -j 2 \
	    --out build/crossings/$$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# C6's search balance with reltol 1e-5, outside CI (make balance BALANCE_CORNER=tt)
# ------------------------------------------------------------------------------
BALANCE_CORNER ?= ff_hot

balance: all
	@CONVERTER_RELTOL=1e-5 $(SIGNOFF) sim signoff/numeral_sar.toml converter --corner $(BALANCE_CORNER) --samples 0 \
	  --out build/balance-$(BALANCE_CORNER); status=$$?; \
	grep -h "^note:" build/balance-$(BALANCE_CORNER)/spec/converter/$(BALANCE_CORNER)/command.log; exit $$status

# ------------------------------------------------------------------------------
# DNL over mismatch draws of the model, outside CI
# ------------------------------------------------------------------------------
YIELD_DRAWS ?= 300
YIELD_JOBS  ?= 2
YIELD_DIR   ?= build/yield

# The logic bench's own run provides the tt header and the extracted array,
# and the draws then run outside signoff, whose 30 minutes they exceed.
yield: all
	$(SIGNOFF) sim signoff/numeral_sar.toml logic --out $(YIELD_DIR)
	@run=$(YIELD_DIR)/spec/logic/tt; \
	SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $$run/header.spice) \
	SIGNOFF_DIR=$(YIELD_DIR)/draws SPICE_USERINIT_DIR=$(abspath $(YIELD_DIR))/spice OPENBLAS_NUM_THREADS=1 \
	  $(PYTHON) benches/logic.py --draws $(YIELD_DRAWS) --jobs $(YIELD_JOBS) > $(YIELD_DIR).txt; status=$$?; \
	cat $(YIELD_DIR).txt; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off, side by side
# ------------------------------------------------------------------------------
test: all
	@mkdir -p build; \
	$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait $$tests; tests_status=$$?; \
	cat build/pytest.log; \
	test $$signoff_status -eq 0 && test $$tests_status -eq 0

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
