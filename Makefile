PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := vco_core bias tail_filter follower
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# cells that a configuration does not list, as whole subcircuits for its decks
SUBCIRCUITS := build/netlist/subckt/follower.spice
XHOME := build/xhome
CONFIG := signoff/tamedtank.toml
SWEEPS := sweeps/tamedtank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
TEMP ?= 27
corner_tt_27 := tt
corner_ss_85 := ss_hot
corner_ss_-40 := ss_cold
corner_ff_85 := ff_hot
corner_ff_-40 := ff_cold
WAKE_CORNER := $(corner_$(CORNER)_$(TEMP))

.PHONY: all setup netlist layout extract picture pex pex-rc tailmod typ wake tune wakefull pushing pulses dip crossings ratios logic flow test pytest signoff model datasheet clean

all: netlist

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlist: $(NETLISTS) $(SUBCIRCUITS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist \
	  --tcl 'set undo_type memory' $<
	@test -s $@

build/netlist/subckt/%.spice: xschem/%.sch
	@mkdir -p build/netlist/subckt $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist/subckt \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@

# the drawn blocks, each from its own Magic script, checked piece by piece in Magic's full rules
DRAWN := vco_core tail_filter
layout: $(DRAWN:%=build/%.mag)

build/%.mag: layout/%.tcl layout/common.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout_$*.log 2>&1 \
	  || { grep -v '^Diagnostic' build/layout_$*.log | tail -20; exit 1; }
	@grep -E '^(DRC [a-z_]+ [0-9]+|RAIL .*)$$' build/layout_$*.log

# Magic's extraction through signoff, then its parallel fingers merged for the benches
extract: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/vco_core_merged.spice: layout/extract.toml build/vco_core.mag build/netlist/vco_core.spice scripts/merge_fingers.py
	signoff extract layout/extract.toml vco_core > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/vco_core.spice $@

build/extracted/tail_filter_merged.spice: signoff/tail_filter.toml build/tail_filter.mag build/netlist/tail_filter.spice scripts/merge_fingers.py
	signoff extract signoff/tail_filter.toml tail_filter > build/extract_tail_filter.log 2>&1 \
	  || { cat build/extract_tail_filter.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/tail_filter.spice $@

# the committed picture; KLayout's Python module is in $(PYTHON_EXE)
picture: layout
	$(foreach cell,$(DRAWN),$${PYTHON_EXE:-python3} layout/picture.py build/$(cell).gds doc/$(cell)_layout.png;)

typ: setup netlist extract
	signoff sim $(CONFIG) osc --corner tt > build/typ.log || { cat build/typ.log; exit 1; }
	cat build/signoff/tamedtank.sim.osc/spec/osc/tt/post.log

wake: setup netlist extract
	@test -n "$(WAKE_CORNER)" || { echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP); use tt 27, ss or ff at 85 or -40"; exit 2; }
	signoff sim $(CONFIG) wake --corner $(WAKE_CORNER) | grep -E '^wake '

tune: setup netlist extract
	signoff sim $(SWEEPS) tune_sweep --corner tt | grep -E '^tune_sweep '
	$(PYTHON) scripts/tune_record.py build/signoff/tamedtank.sim.tune_sweep/spec/tune_sweep/tt runs/tune

wakefull: setup netlist extract
	signoff sim $(SWEEPS) wakefull --corner tt,ss_cold,ff_hot -j 2 | grep -E '^wakefull '
	$(PYTHON) scripts/wakefull_record.py build/signoff/tamedtank.sim.wakefull/spec/wakefull runs/wakefull tt ss_cold ff_hot

pushing: setup netlist extract
	signoff sim $(SWEEPS) pushing --corner tt | grep -E '^pushing '
	$(PYTHON) scripts/pushing_record.py build/signoff/tamedtank.sim.pushing/spec/pushing/tt runs/pushing.md

# the whole circuit through a supply dip below the range, outside CI
dip: setup netlist extract
	signoff sim $(SWEEPS) dip --corner tt > build/dip.log || { cat build/dip.log; exit 1; }
	$(PYTHON) scripts/dip_record.py build/signoff/tamedtank.sim.dip/spec/dip/tt runs/dip.md

pulses: setup netlist extract
	$(PYTHON) scripts/pulses_record.py runs/pulses.md

crossings: setup netlist extract
	$(PYTHON) scripts/crossings_record.py

# the band search's reach ratios from the tune bench's transistor points at the five corners
ratios: setup netlist extract
	$(PYTHON) scripts/tune_points.py
	$(PYTHON) scripts/reach_ratios.py

# band search: Icarus testbench on every committed VCO table and drift pair, then the reset test
DRIFT := temp_m40:temp_85 temp_85:temp_m40 supply_1v62:supply_1v98 supply_1v98:supply_1v62
logic: setup
	$(PYTHON) scripts/band_bench.py --reset $(wildcard tests/cases/vco_table_*.txt) \
	  $(foreach pair,$(DRIFT),--drift $(foreach end,$(subst :, ,$(pair)),tests/cases/drift_table_$(end).txt))

# band search through the stock OpenROAD flow on sky130hd, into build/flow
flow:
	$(PYTHON) scripts/band_flow.py

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist extract
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Pending:"; cat signoff/pending
	@echo "Listed misses of the band-search bench:"; \
	  grep -h '^listed miss' build/signoff/tamedtank/spec/band_search/*/command.log || echo "none"

# the drawn blocks alone, then every bench of the main configuration on their extractions
pex: setup netlist extract
	$(foreach cell,$(DRAWN),signoff run signoff/$(cell).toml &&) signoff run $(CONFIG)

# one resistance extraction of the core against the capacitance one, outside CI
pex-rc: setup netlist extract
	$(PYTHON) scripts/pex_rc_record.py runs/pex-rc.md

# df/dItail on transistors at the model's phase-noise points, against the model, outside CI
tailmod: setup netlist extract
	$(PYTHON) scripts/tailmod_record.py runs/tailmod.md

# the model at every corner and at the error budget's points, two simulations at a time
model: setup netlist extract
	$(PYTHON) scripts/model_record.py

# The datasheet quotes the newest sign-off run of each configuration, made here if there is none
datasheet: build/signoff/tamedtank/report.json build/signoff/vco_core/report.json build/signoff/tail_filter/report.json
	$(PYTHON) scripts/datasheet.py

build/signoff/%/report.json: | setup netlist extract
	signoff run signoff/$*.toml

clean:
	rm -rf build
