CELLS    := nanrtd_rsense nanrtd_ref nanrtd_mirror nanrtd_buf
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

.PHONY: all netlist channel unit signoff test records clean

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

# design-review records, outside CI: each result is entered in doc/design_review.rst
records: netlist
	signoff sim signoff/nanrtd.toml stab_inp --corner tt,ss_cold --out build/records/stab_inp
# R2: stab and kick at the lowest and highest quiescent current found by the ratio bench over
# 60 samples (seed families 1 to 30, two samples each, at tt): sample 240002 (53.4 uA) and 250001
# (81.6 uA); each --seed family runs its two samples and the nominal point
	signoff sim signoff/nanrtd.toml stab kick --corner tt --seed 24 --samples 2 --out build/records/r2_low
	signoff sim signoff/nanrtd.toml stab kick --corner tt --seed 25 --samples 2 --out build/records/r2_high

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
