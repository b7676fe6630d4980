# ----------------------------------------------------------------------------
# Makefile    clover-mix runs and checks
# ----------------------------------------------------------------------------

CONFIG  := signoff/clover_mix.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: typical test gmid startup-check layout

# whole mixer at typical
typical:
	signoff sim $(CONFIG) gain active wake --corner tt -j 3 --out build/typical

# CI: unit tests, then the sign-off, whole
test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)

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
