CONFIG := signoff/vga.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := function gain bw hd3 ripple trim noise power cmfb startup model rejection chain chain_offset chain_overload
BLOCKS := vga_bias vga_spacing vga_router vga_ladder vga_outbuf vga_cmfb
PDK_ROOT ?= /opt/pdk

.PHONY: setup test signoff pending $(BENCHES) blocks clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/vga_core.toml

pending:
	@cat signoff/pending

# One bench at one corner while designing: make gain CORNER=ss_cold
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block testbenches at tt, each in its own folder under build/blocks
blocks:
	@for block in $(BLOCKS); do \
	  mkdir -p build/blocks/$$block && \
	  printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n' > build/blocks/$$block/corner.spice && \
	  (cd build/blocks/$$block && ngspice -b ../../../bench/blocks/$$block.sp > run.log 2>&1) && \
	  echo "$$block: build/blocks/$$block/run.log" || { echo "$$block failed"; exit 1; }; \
	done

# Block testbenches at the process and passive crossings, under build/crossings
.PHONY: crossings
crossings:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) bench/blocks/crossings.py

# HD3 map from the model fitted at tt, written to doc/
.PHONY: hd3-map
hd3-map: setup
	signoff sim $(CONFIG) model --corner tt
	mkdir -p build/hd3map
	cp build/signoff/vga.sim.model/spec/model/tt/command.log build/hd3map/model_tt.log
	$(PYTHON) -m vga.hd3map build/hd3map/model_tt.log

clean:
	rm -rf build spec

.PHONY: layout layout-png

# Core layout into build/layout, then the gradient check on the drawn placement
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vga_core.tcl > build/layout.log 2>&1
	@if grep -iE "error|must be" build/layout.log || ! test -s build/layout/vga_core.gds; then echo "layout failed, see build/layout.log"; exit 1; fi
	$(PYTHON) -m vga.placement build/layout/vga_core.mag

# Plot of the drawn core for the documents, from the GDS that make layout writes
layout-png:
	@test -s build/layout/vga_core.gds || { echo "no build/layout/vga_core.gds: run make layout first"; exit 1; }
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/vga_core.gds doc/vga_core_layout.png

# DATASHEET
# Every run keeps its own --out folder, because signoff sim empties its folder
# first. The gain runs take the corner's own temperature and supply and the
# deck's 0.45 V input, one run each, where the bench's rows would sweep eight.
.PHONY: datasheet-plots trim-report
SIM_JOBS ?= 3
SHEET_GAIN_CORNERS := tt ss_cold ff_hot
TRIM_CORNERS := tt,ss_cold,ff_hot,fs_hot,sf_cold
TRIM_ENDS := --at temp=-40,85 --at vdd=1.62,1.98
SHEET_RUNS := build/signoff/vga.sim

# Trim runs at every process corner and both ends, then doc/trim_report.md and its plot
trim-report: setup layout
	signoff sim $(CONFIG) trim -j $(SIM_JOBS) --corner $(TRIM_CORNERS) $(TRIM_ENDS) --out $(SHEET_RUNS).trim
	$(PYTHON) -m vga.sheet trim $(SHEET_RUNS).trim

# Datasheet plots in doc/, one signoff sim at a time
datasheet-plots: trim-report
	for corner in $(SHEET_GAIN_CORNERS); do \
	  own=$$($(PYTHON) -m vga.sheet at $$corner) && \
	  signoff sim $(CONFIG) gain -j 1 --corner $$corner $$own --at vicm=0.45 --out $(SHEET_RUNS).gain.$$corner || exit 1; \
	done
	own=$$($(PYTHON) -m vga.sheet at tt) && signoff sim $(CONFIG) bw -j 1 --corner tt $$own --out $(SHEET_RUNS).bw
	signoff sim $(CONFIG) noise -j 1 --corner tt --out $(SHEET_RUNS).noise
	$(PYTHON) -m vga.sheet gain $(addprefix $(SHEET_RUNS).gain.,$(SHEET_GAIN_CORNERS))
	$(PYTHON) -m vga.sheet bw $(SHEET_RUNS).bw
	$(PYTHON) -m vga.sheet noise $(SHEET_RUNS).noise
