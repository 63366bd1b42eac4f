# ----------------------------------------------------------------------------------------------
# logic.mk              trim decoder synthesis to SPICE
# ----------------------------------------------------------------------------------------------
# The trim decoder: rtl/trim_decoder.sv -> Yosys (sg13g2 cells, typ liberty) -> build/logic/trimdec.spice,
# a self-contained .subckt trimdec with the kit's cells copied in (synth/yosys2spice.py).
# Included by the top Makefile; needs no HOME (Yosys runs a script, with no history file).
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
TRIMDEC_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
TRIMDEC_KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: build/logic/trimdec.spice

build/logic/trimdec.json: rtl/trim_decoder.sv synth/trimdec.tcl $(TRIMDEC_LIB)
	@mkdir -p build/logic
	TRIMDEC_LIB=$(TRIMDEC_LIB) yosys -q -l build/logic/yosys.log -c synth/trimdec.tcl >/dev/null || { tail -20 build/logic/yosys.log; exit 1; }

build/logic/trimdec.spice: build/logic/trimdec.json synth/yosys2spice.py $(TRIMDEC_KIT_SPICE)
	$(PYTHON) synth/yosys2spice.py $< $(TRIMDEC_KIT_SPICE) $@.tmp && mv $@.tmp $@
