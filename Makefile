# ----------------------------------------------------------------------------
# Makefile    build, benches and tests of the gamsram macro
# ----------------------------------------------------------------------------

CONFIG  := signoff/gamsram.toml
CORNER  ?= tt
SIGNOFF ?= signoff
PYTHON  ?= python3

# Simulations share memory bandwidth, so each costs more CPU the more run at
# once. Four at once on eight cores cost 1.25 times the CPU of one alone, and
# eight at once 1.83 times (doc/simulation-cost.rst), so sign-off takes at
# most four cores.
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))

# klayout.db is not in every Python, so the layout uses PYTHON_EXE
PYTHON_EXE ?= python3

NETLISTS := netlist/array.spice netlist/gamsram.spice netlist/gamsram_probe.spice
STIMULUS := $(addprefix benches/stimulus/,pattern.spice pattern.expect checkerboard.spice \
              checkerboard.expect energy.spice energy.expect trim_mode.spice trim_mode.expect standby_ic.spice \
              standby_save.spice array_zero_ic.spice)

.PHONY: all netlists stimulus cosim layout layout-png datasheet-plots test unit signoff pending clean \
        bitcell trim pattern checkerboard standby energy trim_direction inverter trim_mode logic

all: netlists stimulus cosim layout

# ============================================================================
# Build
# ============================================================================

netlists: $(NETLISTS)

$(NETLISTS) &: scripts/gen_netlist.py
	$(PYTHON) scripts/gen_netlist.py --out netlist

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/gen_stimulus.py
	$(PYTHON) scripts/gen_stimulus.py --out benches/stimulus

cosim: build/trim_controller.so

# vlnggen takes only a .v source, so the SystemVerilog file is copied first
build/trim_controller.so: rtl/trim_controller.sv
	mkdir -p build
	cp rtl/trim_controller.sv build/trim_controller.v
	cd build && ngspice vlnggen trim_controller.v

layout: build/gds/sense_bank.gds

build/gds/sense_bank.gds: scripts/draw_sense_bank.py
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { \
	  echo "layout: '$(PYTHON_EXE)' cannot import klayout.db; set PYTHON_EXE to a Python that has it" >&2; \
	  exit 1; }
	$(PYTHON_EXE) scripts/draw_sense_bank.py --out $@

# Datasheet plots from three run folders (signoff sim --out), with a Python
# that has matplotlib; not part of the tests
PLOT_PYTHON ?= python3
datasheet-plots:
	$(PLOT_PYTHON) scripts/plot_datasheet.py --bitcell $(BITCELL_RUN) --trim $(TRIM_RUN) --model $(MODEL_RUN) --out doc

layout-png: build/gds/sense_bank.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/sense_bank_layout.png

# ============================================================================
# Benches, one corner while designing
# ============================================================================

bitcell trim pattern checkerboard standby energy trim_direction inverter trim_mode: all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/sim/$@

# The trim logic bench runs in Icarus and needs nothing built.
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/sim/logic

# ============================================================================
# Tests
# ============================================================================

test: all unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
