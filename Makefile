# ----------------------------------------------------------------------------------------------
# Makefile              netlists, logic, layout, checks and records
# ----------------------------------------------------------------------------------------------
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)

.DELETE_ON_ERROR:
.PHONY: all netlists logic sim check unit signoff clean
all: netlists logic layout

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

unit: netlists
	$(PYTHON) -m pytest -q tests

# The two sign-offs run side by side: signoff/ea.toml's offset runs come in waves of 15 (the
# row, then the planted fault) and kept the cores half idle for 18 min when it ran first; on
# three cores beside signoff/ldo.toml it ends within the other's time (README, CI time). Each
# run's log is printed when both have ended; either one failing fails the target.
SIGNOFF_CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: netlists logic layout
	@test "$(SIGNOFF_CONFIGS)" = "signoff/ea.toml signoff/ldo.toml" || \
	  { echo "signoff: configurations are $(SIGNOFF_CONFIGS), not ea and ldo"; exit 1; }
	@signoff run signoff/ea.toml -j 3 >build/signoff-ea.log 2>&1 & ea_pid=$$!; \
	  signoff run signoff/ldo.toml >build/signoff-ldo.log 2>&1; ldo=$$?; \
	  wait $$ea_pid; ea=$$?; \
	  for c in ea ldo; do echo "== signoff run signoff/$$c.toml"; cat build/signoff-$$c.log; done; \
	  test $$ea -eq 0 && test $$ldo -eq 0

check: unit signoff

clean:
	rm -rf build

# Records outside CI (results go to doc/design_review.rst with the run that made them)
.PHONY: record-d1 record-d2 record-d10 record-trim-vref record-stress record-crossings record-e7 \
  record-settle record-trim-vref-mismatch
record-d1: netlists logic layout
	for c in tt slow_cold fast_hot; do for v in 1.6 3.6; do \
	  signoff sim records/records.toml d1 --corner $$c --at vdd=$$v || exit 1; done; done

record-d2: netlists logic layout
	for c in slow_cold tt; do signoff sim records/records.toml ea --corner $$c || exit 1; done

record-d10: netlists logic layout
	for c in tt slow_cold fast_hot; do for v in 3.6 1.8; do \
	  signoff sim records/records.toml d10 --corner $$c --at vdd=$$v || exit 1; done; done

# The trim bench's settling margins (benches/settle.sp) at the slowest and fastest trim points
record-settle: netlists logic layout
	signoff sim records/records.toml settle --corner tt --out build/signoff/records.settle.tt
	signoff sim records/records.toml settle --corner slow_cold --at vdd=1.6 \
	  --out build/signoff/records.settle.slow_cold
	signoff sim records/records.toml settle --corner fast_hot --out build/signoff/records.settle.fast_hot

record-trim-vref: netlists logic layout
	signoff sim records/records.toml trim --corner tt --at vref=0.97,1.03 --at temp=27 -j 1

# The same with five fixed-seed mismatch samples, every run on its own core
record-trim-vref-mismatch: netlists logic layout
	signoff sim records/records.toml trim --corner tt --at vref=0.97,1.03 --at temp=27 \
	  --samples 5 --out build/signoff/records.trim_vref_mismatch

# One folder a corner, so that two corners can run side by side (STRESS_CORNERS=fast_hot).
# STRESS_AT=vdd=3.6 moves VIN (at tt, the higher stress).
STRESS_CORNERS ?= tt slow_cold fast_hot
STRESS_AT ?=

record-stress: netlists logic layout
	for c in $(STRESS_CORNERS); do signoff sim records/records.toml stress --corner $$c \
	  $(if $(STRESS_AT),--at $(STRESS_AT)) --out build/signoff/records.stress.$$c || exit 1; done

# Every block bench at the four crossings, one run at a time and one corner a run: signoff
# refuses blk_fbdiv (which never uses {vdd}) on several corners of different VIN in one run.
CROSSINGS := slow_cold_3v6 fast_hot_1v5 slow_cold_rc_bcs fast_hot_rc_wcs
BLOCK_BENCHES := blk_bias blk_lvlshift blk_fbdiv blk_gatectl

record-crossings: netlists logic layout
	status=0; for b in $(BLOCK_BENCHES); do for c in $(CROSSINGS); do \
	  signoff sim records/records.toml $$b --corner $$c -j 1 \
	    --out build/signoff/records.crossings.$$b.$$c || { echo "FAILED: $$b $$c"; status=1; }; \
	done; done; exit $$status

record-e7: netlists logic layout
	for c in tt slow_cold fast_hot; do signoff sim records/records.toml e7 --corner $$c || exit 1; done
