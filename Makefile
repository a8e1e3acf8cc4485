CELLS    := nanrtd_rsense nanrtd_ref nanrtd_mirror nanrtd_buf
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

RUN_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all netlist channel unit signoff test records nodesets clean

all: netlist

netlist: $(NETLISTS)

# An empty HOME has no .xschem, and xschem then exits 1 with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# the drawn cells' layouts from their Magic scripts, each with its own log; Magic exits 0 after a
# script error, so the old GDS goes first and a missing one fails
.PHONY: layout layout-plot
layout:
	@mkdir -p build/layout
	@rm -f build/layout/nanrtd_mirror.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/nanrtd_mirror.tcl </dev/null >build/layout/nanrtd_mirror.log 2>&1
	@test -s build/layout/nanrtd_mirror.gds || { tail -20 build/layout/nanrtd_mirror.log; exit 1; }
	@rm -f build/layout/nanrtd_buf.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/nanrtd_buf.tcl </dev/null >build/layout/nanrtd_buf.log 2>&1
	@test -s build/layout/nanrtd_buf.gds || { tail -20 build/layout/nanrtd_buf.log; exit 1; }

# their pictures for the datasheet: the whole block and a detail box (um); the buffer's detail,
# its output stage and error amplifiers, is drawn without the MIM plates that lie over it
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/nanrtd_mirror.gds doc/plots/mirror_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/nanrtd_buf.gds doc/plots/buf_layout.png \
	  84 44 146 104 1495 720 71/20,89/44,70/44,70/20

# the main function: the whole channel at typical, from power-up
channel: netlist layout
	signoff sim signoff/nanrtd.toml channel --corner tt

# design-review records, outside CI: each result is entered in doc/design_review.rst
records: netlist layout
	signoff sim signoff/nanrtd.toml stab_inp --corner tt,ss_cold --out build/records/stab_inp
# R2: stab and kick at the lowest and highest quiescent current found by the ratio bench over
# 60 samples (seed families 1 to 30, two samples each, at tt): sample 240002 (53.4 uA) and 250001
# (81.6 uA); each --seed family runs its two samples and the nominal point
	signoff sim signoff/nanrtd.toml stab kick --corner tt --seed 24 --samples 2 --out build/records/r2_low
	signoff sim signoff/nanrtd.toml stab kick --corner tt --seed 25 --samples 2 --out build/records/r2_high
# the transistors' ratio error at codes 0 and 15, strip 0 and 110 C, against make sweep's model
	signoff sim signoff/nanrtd.toml model_codes --corner tt,ss_cold,ff_hot -j 3 --out build/records/model_codes

# operating-point starting points, taken at ss_cold (every corner converges from there);
# run again after a change of a cell's nets
nodesets: netlist layout
	signoff sim signoff/nanrtd.toml nodesets --corner ss_cold --out build/nodesets
	python3 benches/lib/nodesets.py build/nodesets/spec/nodesets/ss_cold/nodes.txt benches/lib

# block benches at the specification's crossings, outside CI (doc/crossings.md), and the channel's
# device-margin bench, which judges the same devices in place; tt and ff_hot run beside them
.PHONY: crossings
crossings: netlist layout
	@mkdir -p build/crossings; status=0; \
	corners=tt,ff_hot,ss_cold,ff_hot_1v62,ss_rclow_cold_1v62,ss_rclow_cold_1v98,ss_rclow_hot_1v62,ss_rclow_hot_1v98; \
	corners=$$corners,ff_rchigh_cold_1v62,ff_rchigh_cold_1v98,ff_rchigh_hot_1v62,ff_rchigh_hot_1v98; \
	for bench in blk_ref blk_mirror blk_buf margins; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corners -j 3 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; \
	done; exit $$status

unit:
	python3 -m pytest -q tests

# THE REAL-NUMBER MODEL
# its parameters at each corner from the model bench's block decks; the copies in model/params/ are
# generated and committed, for the chip's simulations and make sweep
MODEL_SOURCES := model/nanrtd_section.sv model/nanrtd_rsense.sv model/nanrtd_ref.sv model/nanrtd_mirror.sv model/nanrtd_buf.sv model/nanrtd.sv
.PHONY: model-params model-test sweep
model-params: netlist layout
	signoff sim signoff/nanrtd.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model-params
	for corner in tt ss_cold ff_hot; do \
	  cp build/model-params/spec/model/$$corner/nanrtd_params.sv model/params/nanrtd_params_$$corner.sv; \
	done

# the self-checking bench at typical (the unit tests run it too)
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb.vvp model/params/nanrtd_params_tt.sv $(MODEL_SOURCES) model/nanrtd_tile.sv model/nanrtd_tb.sv
	vvp -n build/model/tb.vvp

# ratio error over strip temperature at every code and corner, from the model, outside CI
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet --disable-pip-version-check matplotlib

sweep: build/venv/bin/python
	@mkdir -p doc/records
	build/venv/bin/python model/sweep.py doc/records/ratio_sweep.csv doc/plots/ratio_sweep.png

# the datasheet's main curves (doc/plots/) and the numbers read off them (doc/records/datasheet_figures.txt),
# outside CI: ratio's 30 samples at each locked corner, the nominal ratio, curves, kick and noise at each, stab at tt.
# signoff sim exits 1 while a row is missed, as reading_noise is (signoff/pending), so the noise bench runs on
# its own and goes on past that exit: datasheet.py fails unless signoff kept each corner's reading
# (spec/values.csv) and the run's files give the figures that its post printed.
.PHONY: datasheet schematics
datasheet: netlist layout layout-plot schematics build/venv/bin/python
	rm -rf build/datasheet
	signoff sim signoff/nanrtd.toml ratio --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/datasheet/samples
	signoff sim signoff/nanrtd.toml ratio curves kick --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/datasheet/nominal
	signoff sim signoff/nanrtd.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/datasheet/noise \
	  || echo "make datasheet: signoff sim noise exited $$?; datasheet.py reads what it kept"
	signoff sim signoff/nanrtd.toml stab --corner tt --out build/datasheet/stab
	@mkdir -p doc/records
	build/venv/bin/python benches/records/datasheet.py build/datasheet doc/plots doc/records/datasheet_figures.txt

# each cell's sheet as a picture: xschem's SVG, drawn by rsvg-convert (Debian's librsvg2-bin),
# cropped to the drawing, at most 3600 px wide and cut to 256 colours
export CROP := import sys; from PIL import Image, ImageOps; im = Image.open(sys.argv[1]).convert("RGB"); \
  b = ImageOps.invert(im).getbbox(); im = im.crop((max(b[0] - 20, 0), max(b[1] - 20, 0), b[2] + 20, b[3] + 20)); \
  im.thumbnail((3600, 2400)); im.quantize(256).save(sys.argv[2], optimize=True)
schematics: build/venv/bin/python
	@mkdir -p build/schematics $${HOME:-/tmp}/.xschem
	for cell in $(CELLS); do \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile build/schematics/$$cell.svg xschem/$$cell.sch && \
	  rsvg-convert -b white -w 5000 build/schematics/$$cell.svg -o build/schematics/$$cell.png && \
	  build/venv/bin/python -c "$$CROP" build/schematics/$$cell.png doc/plots/sch_$$cell.png || exit 1; \
	done

# every configuration, whole, side by side (the mirror's is short); only SIGNOFF PASS is signed off
signoff: netlist layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(RUN_CONFIGS); do \
	  signoff run $$config -j $(JOBS) > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUN_CONFIGS); do echo; echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: netlist unit signoff

clean:
	rm -rf build
