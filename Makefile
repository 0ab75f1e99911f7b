# padim: layouts, tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
HOST_PYTHON ?= python3

# Run numpy's x86-64-v3 code and OpenBLAS's Haswell kernels on every machine, because their
# AVX-512 code can change the last bits of a result and the rebuilt sizing files keep every digit
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
export OPENBLAS_CORETYPE := Haswell
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORE_PARTS := input_pair input_chopper opamp_p opamp_n compensation output_chopper rrl
CELLS := input_pair input_chopper feedback_array opamp_p opamp_n compensation output_chopper rrl core

.PHONY: all setup layout checks run test tables tables-ci passives pelgrom pelgrom-check sizing sizing-check verify-check \
	netlist netlist-check rtl-check sizing-classab sizing-classab-check verify-classab floors plots clean

all: layout

# Layouts from their Magic generators
layout: $(CELLS:%=build/gds/%.gds)

LAYOUT_SOURCES := layout/paint.tcl layout/sizes.tcl layout/rows.tcl layout/passives.tcl \
	sizing/provisional.toml sizing/core_cells.toml sizing/rrl.toml

# The core places its parts from their saved cells in build/mag
build/gds/core.gds: $(CORE_PARTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LAYOUT_SOURCES)
	mkdir -p build/gds build/mag
	$(MAGIC) $< </dev/null >build/mag/$*.log 2>&1 || (tail -n 30 build/mag/$*.log; exit 1)
	test -s $@

# Python packages in a folder of the build
setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

# Lookup tables: the whole set, and the corners and finger widths that the tests read
TABLES := build/tables
PADIM := $(VENV)/bin/padim

tables: setup
	$(PADIM) tables --out $(TABLES)
	$(PADIM) passives --out $(TABLES)/passives.toml --work build/runs/passives

# The CI drops the tables' run folders, because every planted fault copies the build folder
tables-ci: setup
	$(PADIM) tables --out $(TABLES) --corners tt27 ss-40 ss125 ff-40 ff125 sf-40 fs-40 --widths 1 5
	rm -rf build/runs/tables
	$(PADIM) passives --out $(TABLES)/passives.toml --work build/runs/passives
	rm -rf build/runs/passives

# The MiM capacitor and res_high_po at every locked corner, beside the tables
passives: setup
	$(PADIM) passives --out $(TABLES)/passives.toml --work build/runs/passives

# Pelgrom coefficients: the committed file, and a rebuild that must equal it
pelgrom: setup
	$(PADIM) pelgrom --out sizing/pelgrom.toml --plot build/plots/pelgrom.png

pelgrom-check: setup
	$(PADIM) pelgrom --out build/pelgrom/pelgrom.toml --plot build/plots/pelgrom.png
	diff -u sizing/pelgrom.toml build/pelgrom/pelgrom.toml && echo "pelgrom: the rebuild equals sizing/pelgrom.toml"

# Core sizing: the committed file, and a rebuild that must equal it
sizing: setup
	$(PADIM) size specs/core.toml --tables $(TABLES) --out sizing/core.toml

sizing-check: setup
	$(PADIM) size specs/core.toml --tables $(TABLES) --out build/sizing/core.toml
	diff -u sizing/core.toml build/sizing/core.toml && echo "sizing: the rebuild equals sizing/core.toml"

# RRL sizing from the committed core sizing: the committed file, and a rebuild that must equal it
.PHONY: rrl rrl-check

rrl: setup
	$(PADIM) rrl specs/rrl.toml --tables $(TABLES) --out sizing/rrl.toml

rrl-check: setup
	$(PYTHON) -m padim.cli rrl specs/rrl.toml --tables $(TABLES) --out build/rrl/rrl.toml
	diff -u sizing/rrl.toml build/rrl/rrl.toml && echo "rrl: the rebuild equals sizing/rrl.toml"

# Core netlist and cell sizes from the committed sizing: the committed files, and a rebuild that
# must equal them
netlist: setup
	$(PADIM) netlist sizing/core.toml --netlist netlist/core_opamp.spice --sizes sizing/core_cells.toml

netlist-check: setup
	$(PYTHON) -m padim.cli netlist sizing/core.toml --netlist build/netlist/core_opamp.spice \
		--sizes build/netlist/core_cells.toml
	diff -u netlist/core_opamp.spice build/netlist/core_opamp.spice
	diff -u sizing/core_cells.toml build/netlist/core_cells.toml
	@echo "netlist: the rebuild equals netlist/core_opamp.spice and sizing/core_cells.toml"

# Core predictions against ngspice; every miss must stand in signoff/pending. Run as a module
# from the project's root, so that a planted fault in this copy's padim is the one that runs.
verify-check: setup
	$(PYTHON) -m padim.cli verify sizing/core.toml --tables $(TABLES) --work build/runs/verify --reuse \
		--report build/verify/core_verify.md --expect signoff/pending

# Class-AB sizing: the committed file and a rebuild that must equal it (not a CI step, 7.5 minutes
# on four cores); its predictions against ngspice, a CI step like the core's
sizing-classab: setup
	$(PADIM) size specs/classab.toml --tables $(TABLES) --out sizing/classab.toml

sizing-classab-check: setup
	$(PADIM) size specs/classab.toml --tables $(TABLES) --out build/sizing/classab.toml
	diff -u sizing/classab.toml build/sizing/classab.toml && echo "sizing: the rebuild equals sizing/classab.toml"

verify-classab: setup
	$(PYTHON) -m padim.cli verify sizing/classab.toml --tables $(TABLES) --work build/runs/verify_classab --reuse \
		--report build/verify/classab_verify.md --expect signoff/pending

# Supply floors of the class-AB output stage: the committed page, with a run of the stage alone
# at each corner that a variant leaves without a density (not a CI step)
floors: setup
	$(PADIM) floors specs/classab.toml --tables $(TABLES) --report doc/classab_floors.md

plots: setup
	$(PADIM) plot --tables $(TABLES) --device nfet_01v8_lvt --width 5 --corners tt27 ss-40 ff125 --out build/plots
	$(PADIM) plot --tables $(TABLES) --device pfet_01v8_lvt --width 5 --corners tt27 ss-40 ff125 --out build/plots

# Chop clock: the RTL against its own testbench (the tests also run it)
rtl-check:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/chop_clock_tb.vvp rtl/chop_clock_tb.v rtl/chop_clock.v
	vvp -n build/rtl/chop_clock_tb.vvp

# Own layout checks
checks: setup layout
	$(PYTHON) checks/guard_ring.py build/gds/input_pair.gds --cell input_pair --net VSS
	$(PYTHON) checks/matching.py dummies build/gds/input_pair.gds --cell input_pair --pair G1 G2
	$(PYTHON) checks/matching.py centroid build/gds/input_pair.gds --cell input_pair --pair G1 G2
	$(PYTHON) checks/matching.py interdigitation build/gds/feedback_array.gds --cell feedback_array \
		--series R2A OUT1 FB1 --series R2B OUT2 FB2 --parallel Rg FB1 FB2
	$(PYTHON) checks/matching.py dummies build/gds/opamp_p.gds --cell opamp_p --pair FA FB --by drain --gate PB
	$(PYTHON) checks/matching.py centroid build/gds/opamp_p.gds --cell opamp_p --pair FA FB --by drain --gate PB
	$(PYTHON) checks/matching.py dummies build/gds/opamp_n.gds --cell opamp_n --pair XA XB --by drain --gate MG
	$(PYTHON) checks/matching.py centroid build/gds/opamp_n.gds --cell opamp_n --pair XA XB --by drain --gate MG

# Main job: build the cells, run the own checks and sign off
run: checks
	signoff run signoff/chopper_ia.toml

# Tests, on two workers that take a test file each; -rA prints every test's report at the end,
# because the workers' output does not stream
TEST_WORKERS ?= 2

test: setup tables-ci
	PADIM_TABLES=$(TABLES) $(PYTHON) -m pytest -v -rA -n $(TEST_WORKERS) --dist loadfile tests

clean:
	rm -rf build
