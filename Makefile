# ----------------------------------------------------------------------------
# Makefile    clover-mix runs and checks
# ----------------------------------------------------------------------------

CONFIG  := signoff/clover_mix.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DRAWN   := clover_core clover_load clover_buffer clover_bias

.PHONY: typical test extract layout-compare gmid startup-check tank-sensitivity layout layout-png two-tone iip3-stages crossings curves model injection

# whole mixer at typical
typical: extract
	signoff sim $(CONFIG) gain active wake --corner tt -j 3 --out build/typical

# CI: the drawn blocks, unit tests (the well areas read build/gds), then each
# configuration signed off whole
test:
	$(MAKE) extract
	python3 -m pytest -q tests
	signoff run signoff/clover_core.toml
	signoff run signoff/clover_load.toml
	signoff run signoff/clover_buffer.toml
	signoff run signoff/clover_bias.toml
	signoff run signoff/clover_mix.toml
	signoff run signoff/crossings.toml

# sizing tables
gmid:
	python3 tools/gmid.py build --out build/gmid

# start-up and wake without the start-up device, all corners
startup-check:
	sh tools/startup_check.sh $(CONFIG) "$(CORNERS)" doc/notes/startup-check.md

# tank peak and tail impedance with the M13 junctions at half and one and a half times, all corners
tank-sensitivity:
	sh tools/tank_sensitivity.sh $(CONFIG) "$(CORNERS)" doc/notes/tank-sensitivity-runs.md

# drawn blocks: kit units from Magic, placed and wired by gdstk
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/units.tcl
	python3 layout/clover_core.py
	python3 layout/clover_load.py
	python3 layout/clover_buffer.py
	python3 layout/clover_bias.py

# Magic's netlist of each drawn block, then its parallel fingers merged
extract: layout
	mkdir -p build/merged
	for cell in $(DRAWN); do \
	  signoff extract layout/extract.toml $$cell || exit 1; \
	  python3 tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice \
	    --schematic cells/$$cell.spice || exit 1; \
	done

# the rows' testbenches on the schematics, and on Magic's netlists finger by
# finger against the merged ones that sign-off simulates, recorded
layout-compare: extract
	sh tools/record_runs.sh doc/notes/schematic-runs.md "Schematic runs" \
	  $(CONFIG) gain wake tank offset active cmfb stress --schematic -j 8 --out build/schematic
	sh tools/record_runs.sh doc/notes/finger-runs.md "Finger-by-finger runs" \
	  $(CONFIG) gain active tank cmfb latch wake iip3 --corner tt,ss_hot,ff_cold -D netlist=extracted -j 8 --out build/fingers
	sh tools/record_runs.sh doc/notes/merged-runs.md "Merged runs" \
	  $(CONFIG) gain active tank cmfb latch wake iip3 --corner tt,ss_hot,ff_cold -j 8 --out build/merged-runs

# pictures of the drawn blocks for the docs
layout-png: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) tools/layout_png.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done

# transistor two-tone IIP3 at two levels 6 dB apart, tones 1 MHz apart over 1 us
# (two_tone) against CI's 5 MHz apart over 200 ns (iip3), at tt, the worst
# corner and the worst crossing, recorded
two-tone: extract
	sh tools/record_runs.sh doc/notes/two-tone-runs.md "Two-tone runs, tt and the worst corner" \
	  $(CONFIG) two_tone iip3 --corner tt,ff_cold --at tone_mv=10,20 -j 8 --out build/two-tone
	sh tools/record_runs.sh doc/notes/two-tone-crossing-runs.md "Two-tone runs, the worst crossing" \
	  signoff/crossings.toml two_tone iip3 --corner ss_rlow_hot --at tone_mv=10,20 -j 4 --out build/two-tone-crossing

# where the third-order products are made, each stage's tone over product, schematic core, recorded
iip3-stages:
	sh tools/record_runs.sh doc/notes/iip3-stages-runs.md "Two-tone stage by stage, schematic" \
	  $(CONFIG) iip3_stages --schematic -j 5 --out build/iip3-stages

# each block's shortest testbench at the crossing corners, recorded
crossings: extract
	sh tools/record_runs.sh doc/notes/crossings-runs.md "Crossing runs" \
	  signoff/crossings.toml gain active latch cmfb tank startup wake -j 8 --out build/crossings

# model and its agreement with the transistors at every corner, recorded
model: extract
	sh tools/record_runs.sh doc/notes/model-runs.md "Model runs, nf_dsb_db an estimate from .noise" \
	  $(CONFIG) model agree gain -j 8 --out build/model

# gain and noise estimate with the injection on and off, recorded
injection:
	sh tools/injection_compare.sh $(CONFIG) doc/notes/injection-runs.md

# datasheet curves from recorded runs, the noise plot from the model run in MODEL_JSON
CURVES      := build/curves
MODEL_JSON  ?= build/model/spec/model/tt/model.json
MODEL_RUN   ?= make model, signoff sim $(CONFIG) model agree gain -j 8 --out build/model
CURVES_RF   := $(CONFIG) gain_rf --corner tt --at rf_mhz=2400,2420,2440,2460,2480,2485 -j 3 --out $(CURVES)/gain_rf
CURVES_LO   := $(CONFIG) gain_lo --corner tt --at lo_mv=200,300,400,600,800,1000 -j 3 --out $(CURVES)/gain_lo
CURVES_WAKE := $(CONFIG) wake --corner tt,ss_cold -j 3 --out $(CURVES)/wake
CURVES_TONE := $(CONFIG) two_tone --corner tt --at tone_mv=20 -j 3 --out $(CURVES)/two_tone

curves: model
	rm -rf $(CURVES)/notes
	mkdir -p $(CURVES)/notes
	sh tools/record_runs.sh $(CURVES)/notes/gain_rf.md "Conversion gain against RF frequency" $(CURVES_RF)
	sh tools/record_runs.sh $(CURVES)/notes/gain_lo.md "Conversion gain against LO amplitude" $(CURVES_LO)
	sh tools/record_runs.sh $(CURVES)/notes/wake.md "Wake-up transient" $(CURVES_WAKE)
	sh tools/record_runs.sh $(CURVES)/notes/two_tone.md "Two-tone spectrum" $(CURVES_TONE)
	for run in gain_rf gain_lo wake two_tone; do cat $(CURVES)/notes/$$run.md; echo; done > doc/notes/curves-runs.md
	python3 tools/curves.py --img doc/img \
	  --gain-rf $(CURVES)/gain_rf "signoff sim $(CURVES_RF)" \
	  --gain-lo $(CURVES)/gain_lo "signoff sim $(CURVES_LO)" \
	  --wake $(CURVES)/wake "signoff sim $(CURVES_WAKE)" \
	  --two-tone $(CURVES)/two_tone "signoff sim $(CURVES_TONE)" \
	  --noise $(MODEL_JSON) "$(MODEL_RUN)"
