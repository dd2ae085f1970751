# rf16x16 register file

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all setup netlist generated groups pytest pattern bench signoff freeze test

all: netlist

setup:
	@mkdir -p $(HOME)/.xschem
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

netlist: $(NETLISTS)

# xschem runs that start together can exit with no netlist, so undo stays in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@

# regenerate the typed-out array and the seeded stimulus
generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_stimulus.py

groups:
	$(PYTHON) scripts/groups.py check

pytest: setup
	$(PYTHON) -m pytest -q tests

# main job: the whole macro writes and reads its pattern at typical
pattern: setup netlist
	signoff sim signoff/regfile.toml pattern --corner tt

# one bench at one corner while working: make bench BENCH=access CORNER=ss_cold
bench: netlist
	signoff sim signoff/regfile.toml $(BENCH) --corner $(CORNER)

# freeze the schematic read access time at typical as the sizing reference
freeze: netlist
	$(PYTHON) scripts/freeze_reference.py

signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup groups pytest netlist signoff
