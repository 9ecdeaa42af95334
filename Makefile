# =============================================================================
# Makefile  PUDL regulator build and check
# =============================================================================

CONFIG  := signoff/pudl.toml
PYTHON  ?= python3
CORNER  ?= tt
# the kit and the Python with the klayout module, as installed on this machine
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

.PHONY: all function check test signoff sim crossings residues layout picture clean

# whole regulator from power-up at one corner
all: function

function:
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=stability CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# drawn core, written to build/gds/pudl_core.gds
layout:
	rm -f build/gds/pudl_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pudl_core.tcl < /dev/null
	test -s build/gds/pudl_core.gds

# doc/pudl_core_layout.png from the drawn core, with KLayout's Python module
picture: layout
	$(PYTHON_EXE) layout/plot_core.py

# what CI runs
check:
	bash scripts/check.sh

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# shortest bench of each block at the corner crossings, once, outside CI
CROSSINGS        := ss_hot,ff_cold_low,ss_passive_bcs,ff_passive_wcs
CROSSING_BENCHES := bias_startup divider buffer_step headroom function

crossings:
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 \
		--out build/signoff/crossings

# trim residues per corner and seed from the last sign-off run
residues:
	$(PYTHON) scripts/residues.py build/signoff/pudl/spec/values.csv --out build/residues.md

clean:
	rm -rf build .pytest_cache
