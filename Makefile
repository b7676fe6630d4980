# ----------------------------------------------------------------------------
# Makefile    clover-mix runs and checks
# ----------------------------------------------------------------------------

CONFIG  := signoff/clover_mix.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: typical test gmid startup-check layout layout-png two-tone crossings

# whole mixer at typical
typical: layout
	signoff sim $(CONFIG) gain active wake --corner tt -j 3 --out build/typical

# CI: unit tests, the drawn core, then each configuration signed off whole
test:
	python3 -m pytest -q tests
	$(MAKE) layout
	signoff run signoff/clover_core.toml
	signoff run signoff/clover_mix.toml
	signoff run signoff/crossings.toml

# sizing tables
gmid:
	python3 tools/gmid.py build --out build/gmid

# start-up and wake without the start-up device, all corners
startup-check:
	sh tools/startup_check.sh $(CONFIG) "$(CORNERS)" doc/notes/startup-check.md

# drawn core: kit units from Magic, placed and wired by gdstk
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/units.tcl
	python3 layout/clover_core.py

# picture of the drawn core for the docs
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/clover_core.gds doc/img/clover_core_layout.png

# transistor two-tone IIP3 at two levels 6 dB apart, recorded
two-tone: layout
	sh tools/record_runs.sh doc/notes/two-tone-runs.md "Two-tone runs" \
	  signoff/clover_mix.toml two_tone --corner tt,ss_hot --at tone_mv=10,20 -j 4 --out build/two-tone

# each block's shortest testbench at the crossing corners, recorded
crossings: layout
	sh tools/record_runs.sh doc/notes/crossings-runs.md "Crossing runs" \
	  signoff/crossings.toml gain active latch cmfb tank startup wake -j 8 --out build/crossings
