# ============================================================================
# Makefile  Nagvara netlists, tests and sign-off
# ============================================================================

CELLS    := vga_bias vga_inbuf vga_ladder vga_dac vga_pairs vga_load vga_cmfb vga_outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/spice/%.spice)
BENCH    ?= ac
CORNER   ?= tt_3v30_27c

.PHONY: all netlists test signoff check sim clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# xschem exits 0 without a netlist when HOME has no .xschem folder, so the
# folder is made first and the .subckt line is checked afterwards.

netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The pair array and its tails are drawn by a Magic script into GDS.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png signoff-pairs

# Magic exits 0 after a Tcl error, so the log and the GDS are checked.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/vga_pairs.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga_pairs.tcl \
	  < /dev/null > build/layout/vga_pairs.log 2>&1
	@if grep -q '^Error' build/layout/vga_pairs.log || ! grep -qa vga_pairs build/layout/vga_pairs.gds; then \
	  tail -5 build/layout/vga_pairs.log; echo "layout: magic did not write build/layout/vga_pairs.gds"; exit 1; fi

# doc/pair_array_layout.png is committed; this target rewrites it
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/vga_pairs.gds -rd png=doc/pair_array_layout.png

signoff-pairs: netlists layout
	signoff run signoff/pairs.toml

# ----------------------------------------------------------------------------
# Corner crossings
# ----------------------------------------------------------------------------
# Each block's shortest bench once at each crossing, run outside CI.

CROSS_CORNERS  := ss_3v15_85c ff_3v45_m20c ff_3v15_85c ff_3v45_85c_rwcs ss_3v15_m20c_rbcs
# longest bench first, so that four runs stay busy to the end
CROSS_BENCHES  := spacing:spacing wake:wake hd3:hd3_top power:power sleep:sleep
CROSS_RUNS     := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(firstword $(subst :, ,$(bench))).$(corner).rc))
CROSS_AT_wake  := --at code=0
CROSS_AT_hd3   := --at code=0
CROSS_AT_power := --at code=0

.PHONY: crossings crossing-runs

# The runs are started afresh each time, so no .rc of an earlier run is kept.
crossings: netlists layout
	rm -rf build/crossings
	$(MAKE) -j4 crossing-runs
	python3 -m nagvara.crossings --dir build/crossings --out build/crossings/summary.md \
	  --benches $(CROSS_BENCHES) --corners $(CROSS_CORNERS)

crossing-runs: $(CROSS_RUNS)

# A run records its exit status and time and never stops make, so every
# crossing is run and the summary judges them all.
build/crossings/%.rc:
	@mkdir -p $(@D)
	@bench=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); start=$$(date +%s); \
	echo "crossing $$bench at $$corner"; \
	signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	  $(CROSS_AT_$(firstword $(subst ., ,$*))) --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	status=$$?; echo $$(( $$(date +%s) - start )) > build/crossings/$*.seconds; echo $$status > $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run signoff/pairs.toml
	signoff run signoff/vga.toml

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

sim: netlists layout
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
