CONFIG := signoff/vga.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := function gain bw hd3 ripple trim noise power cmfb startup model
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
