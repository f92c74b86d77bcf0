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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/vga.toml

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

sim: netlists
	signoff sim signoff/vga.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
