# ----------------------------------------------------------------------------
# Makefile    Kaitrim netlists, tests and runs
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG   := signoff/kaitrim.toml

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

# xschem wants a writable home with a .xschem folder
XHOME    := $(CURDIR)/build/xschem/home

.PHONY: all netlists test lock signoff review clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

$(XHOME)/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests

LOCK_RUN := build/signoff/kaitrim.sim.lock/spec/lock/tt_025C_1v80

lock: netlists
	signoff sim $(CONFIG) lock --corner tt_025C_1v80
	mkdir -p build/plots
	$(PYTHON) -m kaitrim.plot_lock $(LOCK_RUN) build/plots/lock_transient.png
	@echo "lock transient: build/plots/lock_transient.png"

signoff: netlists
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Design review runs and block benches, judged by no row
# ----------------------------------------------------------------------------
# Each prints its figures into build/review/BENCH.CORNER.txt.

REVIEW_RUNS := r2_ring@tt_025C_1v80 r3_start@tt_025C_1v80 \
               r5_comparators@tt_025C_1v80 r5_comparators@sf_n40C_1v71 \
               r5_comparators@ss_125C_1v71 r11_divmux@tt_025C_1v80 \
               counter@tt_025C_1v80 counter@ss_125C_1v71 pump@tt_025C_1v80 \
               pfd@tt_025C_1v80 bias@tt_025C_1v80 outbuf@tt_025C_1v80

review: netlists
	mkdir -p build/review
	@status=0; for run in $(REVIEW_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; \
	  echo "== $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 \
	    > build/review/$$bench.$$corner.txt 2>&1 || status=1; \
	  cat build/review/$$bench.$$corner.txt; \
	done; exit $$status

clean:
	rm -rf build
