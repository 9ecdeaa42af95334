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

# Every target that simulates the drawn core draws it first. check draws it
# once inside scripts/check.sh, so it takes no layout prerequisite.
function: layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=stability CORNER=slow_cold
sim: layout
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

signoff: layout
	signoff run $(CONFIG)

# shortest bench of each block at the corner crossings, once, outside CI
CROSSINGS        := ss_hot,ff_cold_low,ss_passive_bcs,ff_passive_wcs
CROSSING_BENCHES := bias_startup divider buffer_step headroom function

crossings: layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 \
		--out build/signoff/crossings

# trim residues per corner and seed from the last sign-off run
residues:
	$(PYTHON) scripts/residues.py build/signoff/pudl/spec/values.csv --out build/residues.md

# real-number model: testbench and the bursty millisecond, from the parameter
# file of the last sign-off run's model bench at tt
.PHONY: model-test model-burst

PARAMS       ?= build/signoff/pudl/spec/model/tt/pudl_params.txt
SEED         ?= 1
MODEL_VFLAGS := --binary --timing --build-jobs 1

model-test:
	@test -s $(PARAMS) || { echo "model-test: no parameter file $(PARAMS); the model bench of a sign-off run writes it, or give PARAMS=FILE"; exit 1; }
	mkdir -p build/model
	verilator $(MODEL_VFLAGS) -Mdir build/model/tb_pudl --top-module tb_pudl -o tb_pudl model/pudl.sv model/tb_pudl.sv
	@build/model/tb_pudl/tb_pudl +params=$(PARAMS) > build/model/tb_pudl.log; status=$$?; cat build/model/tb_pudl.log; \
	  test $$status -eq 0 || { echo "model-test: the testbench stopped with status $$status"; exit 1; }; \
	  grep -qx 'testbench_failures = 0' build/model/tb_pudl.log || { echo "model-test: the testbench reports failures"; exit 1; }

model-burst:
	@test -s $(PARAMS) || { echo "model-burst: no parameter file $(PARAMS); the model bench of a sign-off run writes it, or give PARAMS=FILE"; exit 1; }
	mkdir -p build/model
	verilator $(MODEL_VFLAGS) -Mdir build/model/run_pudl --top-module run_pudl -o run_pudl model/pudl.sv model/run_pudl.sv
	build/model/run_pudl/run_pudl +params=$(PARAMS) +case=burst +seed=$(SEED) +out=build/model/burst.txt

# datasheet: output capacitor range once, outside CI, and the tables and
# curves from a sign-off run, e.g. make datasheet RUN_DIR=build/signoff/pudl RUN=E3
.PHONY: application datasheet

RUN_DIR ?= build/signoff/pudl

application: layout
	signoff sim benches/application.toml cload --corner tt,slow_cold,fast_hot -j 2 \
		--out build/signoff/application

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give the run's name, e.g. RUN=E3"; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py $(RUN_DIR) $(RUN) --out build/datasheet_tables.rst
	$(PYTHON) scripts/datasheet_plots.py $(RUN_DIR) $(RUN)

clean:
	rm -rf build .pytest_cache
