# rf16x16 register file

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_LAYOUTS := rf_bitcell rf_wdrv rf_rdsense rf_olatch rf_repcell rf_wldrv rf_predec rf_ctrl rf_dlat rf_vwl

.PHONY: all setup netlist layout generated groups pytest pattern bench signoff freeze plots mc mc-cells mc-weak mc-timing sizing model logic coverage flow test

all: netlist

# tools from apt where they are missing, Python packages from requirements.txt
setup:
	@missing=""; for tool in ngspice xschem magic iverilog; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	@for tool in yosys openroad; do command -v $$tool >/dev/null || { echo "$$tool is not installed, and the flow of rf_bist needs it" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold the stock OpenROAD flow" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed, and nothing here can be signed off without it" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	@mkdir -p $(HOME)/.xschem
	@$(PYTHON) -m pip install --quiet --requirement requirements.txt

netlist: $(NETLISTS)

# xschem runs that start together can exit with no netlist, so undo stays in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@

# layout: each leaf block alone, then the column and the replica bitline that place them
layout: $(patsubst %,build/layout/%.gds,$(LEAF_LAYOUTS)) build/layout/rf_column.gds build/layout/rf_replica.gds

build/layout/groups.tcl: sizing/groups.toml scripts/groups.py
	$(PYTHON) scripts/groups.py tcl

build/layout/%.gds: layout/%.tcl layout/draw.tcl build/layout/groups.tcl
	@mkdir -p build/layout $(HOME)
	BLOCK=$* $(MAGIC) layout/draw.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

build/layout/rf_column.gds: layout/rf_wdrv.tcl layout/rf_bitcell.tcl layout/rf_rdsense.tcl layout/rf_olatch.tcl
build/layout/rf_replica.gds: layout/rf_repcell.tcl layout/rf_rdsense.tcl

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

# long mismatch runs (not in CI): the cell margins at the corners where each is worst, the
# weak-write margin and the read timing of the replica at the corners where CI finds them lowest
MC_SAMPLES ?= 1000
MC_CORNERS ?= sf_cold,fs_hot,ss_cold
MC_TIMING_CORNER ?= sf_cold
MC_WEAK_CORNER ?= fs_hot
MC_CORES ?= 8
mc: mc-cells mc-weak mc-timing

mc-cells: setup netlist layout
	signoff sim signoff/regfile.toml hold write --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j $(MC_CORES) --out build/signoff/mc
	$(PYTHON) scripts/mc_summary.py build/signoff/mc --samples $(MC_SAMPLES) --out build/mc_summary.md

# the weak-write pass's margin at 1.6 V, 27 C, at the process where CI finds it lowest
mc-weak: setup netlist
	signoff sim signoff/regfile.toml write_weak --corner $(MC_WEAK_CORNER) --samples $(MC_SAMPLES) -j $(MC_CORES) --out build/signoff/mc_weak
	$(PYTHON) scripts/mc_summary.py build/signoff/mc_weak --samples $(MC_SAMPLES) --bench write_weak --out build/mc_weak_summary.md

mc-timing: setup netlist layout
	signoff sim signoff/regfile.toml timing --corner $(MC_TIMING_CORNER) --samples $(MC_SAMPLES) -j $(MC_CORES) --out build/signoff/mc_timing
	$(PYTHON) scripts/mc_summary.py build/signoff/mc_timing --samples $(MC_SAMPLES) --bench timing --out build/mc_timing_summary.md

# layout-aware sizing of the matched groups, twelve steps on the extracted column (not in CI)
sizing: setup netlist layout
	$(PYTHON) scripts/size_loop.py

# datasheet curves: read cycles and access against supply at typical, the butterfly at 1.6 V,
# the write-margin spreads of make mc (run it first), the power breakdown, the column and the replica
plots: setup netlist layout
	signoff sim signoff/regfile.toml access --corner tt
	$(PYTHON) scripts/plot_read_cycle.py
	signoff sim signoff/regfile.toml access --corner tt --at vdd=1.6,1.7,1.8,1.95 --at temp=-40,27,125 -j 3 --out build/signoff/curves_access
	$(PYTHON) scripts/plot_datasheet.py access build/signoff/curves_access/spec/access doc/access_vs_supply.png
	signoff sim signoff/regfile.toml hold --corner tt,sf_cold,fs_hot --samples 0 --at vdd=1.6 --out build/signoff/curves_hold
	$(PYTHON) scripts/plot_datasheet.py butterfly build/signoff/curves_hold/spec/hold doc/butterfly.png
	$(PYTHON) scripts/plot_datasheet.py write-margin build/signoff/mc --samples $(MC_SAMPLES) doc/write_margin.png
	$(PYTHON) scripts/plot_datasheet.py write-margin build/signoff/mc_weak --bench write_weak --samples $(MC_SAMPLES) doc/weak_write_margin.png
	signoff sim signoff/regfile.toml power --corner tt --out build/signoff/curves_power
	$(PYTHON) scripts/plot_datasheet.py power build/signoff/curves_power/spec/power/tt doc/power.png
	$(PYTHON) scripts/plot_layout.py build/layout/rf_column.gds doc/column_layout.png --turn --width 10 \
		--title "rf_column: write driver at the left, cells 0 to 15, then sense and latch"
	$(PYTHON) scripts/plot_layout.py build/layout/rf_replica.gds doc/replica_layout.png --turn --width 10 \
		--title "rf_replica: read stacks 0 to 15 (stack 0 on rwl), then the column's sense"

# real-number model against the transistors at one corner: make model CORNER=ss_cold
model: netlist layout
	signoff sim signoff/regfile.toml model --corner $(CORNER)

# March C- engine: self-checking bench with its reset test, and the fault-coverage run
logic: setup
	$(PYTHON) scripts/logic_bench.py

coverage: setup
	$(PYTHON) scripts/march_coverage.py

# March C- engine through the stock OpenROAD flow on sky130hd
flow: setup
	bash flow/run.sh
	$(PYTHON) scripts/flow_report.py build/flow

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: setup groups pytest netlist layout signoff
