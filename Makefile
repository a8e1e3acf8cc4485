CELLS    := nanrtd_rsense nanrtd_ref nanrtd_mirror nanrtd_buf
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

.PHONY: all netlist channel unit signoff test clean

all: netlist

netlist: $(NETLISTS)

# An empty HOME has no .xschem, and xschem then exits 1 with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# the main function: the whole channel at typical, from power-up
channel: netlist
	signoff sim signoff/nanrtd.toml channel --corner tt

unit:
	python3 -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: netlist
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: netlist unit signoff

clean:
	rm -rf build
