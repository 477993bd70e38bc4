# tsense build and test entry points
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := tsense_fe tsense_mirror tsense_integ tsense_cmp tsense_core tsense_lvlup
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png rtl test reading mastercurve crossings mismatch-pooled clean

all: netlists layout rtl

# xschem needs a home folder of its own, and runs one at a time
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

build/xschem/tsense_core.spice: xschem/tsense_integ.sch xschem/tsense_cmp.sch

# the drawn core, from one Magic script with the kit's generators
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tsense_core.gds

build/layout/tsense_core.gds: layout/tsense_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@

# doc/plots/tsense_core.png, drawn by KLayout from the built GDS
layout-png: build/layout/tsense_core.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/plots/tsense_core.png

# the controller as d_cosim loads it in the whole-circuit decks
rtl: build/rtl/tsense_cosim.vvp

build/rtl/tsense_cosim.vvp: rtl/tsense_cosim.sv rtl/tsense_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tsense_cosim -o $@ $^

# master curve from typical-corner readings, written into the committed include
mastercurve: netlists layout rtl
	TSENSE_MASTERCURVE_OUT=$(CURDIR)/benches/mastercurve.inc signoff sim benches/mastercurve.toml mastercurve --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_typ ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := startup loop mirror_dc cmp_ramp margins lvlup
crossings: netlists layout rtl
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E '^row |^$$bench ' build/crossings/$$bench.$$corner.log; \
	done; done

# mismatch row over five seed sets of 30 samples, outside CI
SEEDS := 1 2 3 4 5
mismatch-pooled: netlists layout rtl
	@mkdir -p build/pooled
	@for seed in $(SEEDS); do \
	  echo "== seed set $$seed"; \
	  signoff sim signoff/tsense.toml mismatch --corner ss_cold --samples 30 --seed $$seed \
	    --out build/pooled/seed_$$seed > build/pooled/seed_$$seed.log 2>&1 || exit 1; \
	  grep '^row ' build/pooled/seed_$$seed.log; \
	done
	$(PYTHON) tools/pooled_sigma.py $(SEEDS:%=build/pooled/seed_%/spec/values.csv)

# one fast-mode reading of the whole circuit at typical, 37 C: D, temperature, rail current
reading: netlists layout rtl
	signoff sim signoff/tsense.toml current --corner tt

# what CI runs: the measurement tests, every sign-off configuration, the open items
test: netlists layout rtl
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
