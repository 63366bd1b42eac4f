# ----------------------------------------------------------------------------------------------
# Makefile: netlists, logic, layout, checks and records
# ----------------------------------------------------------------------------------------------
# ldo: capless 1.2 V, 10 mA chopper-stabilised LDO, IHP SG13G2.
# make netlists  xschem leaf schematics -> build/cells/*.spice
# make logic     trim decoder RTL -> Yosys -> build/logic/trimdec.spice
# make sim       the whole regulator at tt, printing VOUT
# make check     unit tests, then signoff run on each configuration
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.DELETE_ON_ERROR:
.PHONY: all netlists logic sim check unit signoff clean
all: netlists logic

netlists: $(NETLISTS)

# xschem in batch: the kit's xschemrc; HOME may be empty (CI), so ~/.xschem is made first.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -q -x -n -s -r --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "symbols missing in $@"; exit 1; }

include $(wildcard mk/*.mk)

sim: netlists logic
	signoff sim signoff/ldo.toml reg --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists logic
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: unit signoff

clean:
	rm -rf build

# Records outside CI (results go to doc/design_review.rst with the run that made them)
.PHONY: record-d1 record-d2 record-d10 record-trim-vref record-stress
record-d1: netlists logic layout
	for c in tt slow_cold fast_hot; do for v in 1.6 3.6; do \
	  signoff sim records/records.toml d1 --corner $$c --at vdd=$$v || exit 1; done; done

record-d2: netlists logic layout
	for c in slow_cold tt; do signoff sim records/records.toml ea --corner $$c || exit 1; done

record-d10: netlists logic layout
	for c in tt slow_cold fast_hot; do for v in 3.6 1.8; do \
	  signoff sim records/records.toml d10 --corner $$c --at vdd=$$v || exit 1; done; done

record-trim-vref: netlists logic
	signoff sim records/records.toml trim --corner tt --at vref=0.97,1.03 --at temp=27

record-stress: netlists logic layout
	for c in tt slow_cold fast_hot; do signoff sim records/records.toml stress --corner $$c || exit 1; done
