# ----------------------------------------------------------------------------------------------
# layout.mk             layout of ea: Magic, EXTBlock, plot, coupling
# ----------------------------------------------------------------------------------------------
# The drawn amplifier: layout/ea.tcl -> Magic in batch -> build/layout/ea.gds, with EXTBlock
# added on the VREF resistor (layout/extblock.py, KLayout's Python module). HOME may be empty.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/layout/ea.gds

build/layout/ea_magic.gds: layout/ea.tcl $(MAGICRC)
	@mkdir -p build/layout
	EA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/ea.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^ea: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "magic did not finish ea"; exit 1; }
	@test -s $@

build/layout/ea.gds: build/layout/ea_magic.gds layout/extblock.py
	$(KLAYOUT_PYTHON) layout/extblock.py $< $@

# The layout plot in doc/ (committed; made from the GDS by layout/plot.py)
.PHONY: layout-plot
layout-plot: doc/ea_layout.png

doc/ea_layout.png: build/layout/ea.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# Coupling record of the matched pairs, from the netlist that signoff extracts
.PHONY: record-coupling
record-coupling: netlists layout
	signoff extract signoff/ea.toml ea
	$(PYTHON) layout/coupling.py build/extracted/ea.spice ea
