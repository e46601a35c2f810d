# gulrx build and checks

CELLS := bias core postamp agc_detector agc_comparator test_dac
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC := build/logic/sequencer.spice build/logic/test_gate.spice
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pydeps netlist stimuli tia tclk-stopped signoff test check corners core lvs model testmode sweeps clean

all: netlist

# Netlist every leaf cell from its xschem schematic, and the sequencer from its RTL
netlist: $(NETLISTS) $(LOGIC)

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no subcircuit for $*"; exit 1)
	@! grep -q 'IS MISSING' $@ || (echo "xschem found no symbol for a subcircuit of $*"; exit 1)

# The core's netlist holds its three drawn leaves
build/netlist/core.spice: cells/tia_core.sch cells/agc_branch.sch cells/postamp_pair.sch \
	cells/tia_core.sym cells/agc_branch.sym cells/postamp_pair.sym

# Regenerate the committed PRBS7 stimuli
stimuli:
	$(PYTHON) benches/stimuli.py tests/cases

# Install the Python packages that the benches import, where missing
pydeps:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib

# Whole front end at typical, 40 uA and 1.2 mA p-p PRBS7
tia: pydeps netlist lvs
	$(PYTHON) benches/run_tia.py

# Same with TCLK held low
tclk-stopped: pydeps netlist lvs
	$(PYTHON) benches/run_tia.py --tclk-stopped

# Sign-off on every configuration
signoff: netlist core
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Unit tests of the measurement package
test:
	$(PYTHON) -m pytest -q tests/python

# Everything CI runs: build, tests, sign-off, open items
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

corners:
	$(MAKE) netlist pydeps core
	$(PYTHON) benches/run_corners.py --jobs $(or $(JOBS),4) $(if $(SEEDS),--seeds $(SEEDS))

# Draw the core in Magic. Magic leaves EXTBlock (111/0) out of its rppd, so each resistor's pSD is copied to that layer.
core:
	@mkdir -p build/core
	@rm -f build/core/core.gds
	cd build/core && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/core.tcl </dev/null >core.log 2>&1
	@! grep -A3 "^Error" build/core/core.log && test -s build/core/core.gds || (echo "Magic wrote no build/core/core.gds; see build/core/core.log"; exit 1)
	$${PYTHON_EXE:-python3} -c "import sys, klayout.db as db; ly = db.Layout(); ly.read(sys.argv[1]); psd, res, ext = (ly.layer(n, 0) for n in (14, 128, 111)); [c.shapes(ext).insert(db.Region(c.shapes(psd))) for c in ly.each_cell() if not c.shapes(res).is_empty()]; ly.write(sys.argv[1])" build/core/core.gds

# Match the drawn core to its schematic and write its extracted netlist
lvs:
	$(MAKE) --no-print-directory core build/netlist/core.spice
	signoff extract signoff/core.toml core

# Map the test sequencer and its output gate to kit cells for the transistor runs
.PHONY: sequencer
sequencer: $(LOGIC)

$(LOGIC) &: rtl/gulrx_sequencer.sv rtl/gulrx_test_gate.sv flow/synth.tcl flow/spice_netlist.py
	@mkdir -p build/logic build/sequencer
	NETLIST_DIR=build/sequencer yosys -q -l build/sequencer/synth.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py build/sequencer/sequencer.json build/logic/sequencer.spice \
		--top gulrx_sequencer --pins "TCLK TEST_EN AGC_ACT TEST CODE0 CODE1 CODE2 TDO VDD VSS"
	$(PYTHON) flow/spice_netlist.py build/sequencer/test_gate.json build/logic/test_gate.spice \
		--top gulrx_test_gate --pins "TEST_EN TEST_Q CODE_Q0 CODE_Q1 CODE_Q2 TDO_Q TEST CODE0 CODE1 CODE2 TDO VDD VSS"

# Real-number model against the transistors at typical
model: pydeps netlist core
	signoff sim signoff/gulrx.toml model --corner typical

# Tester sequence on transistors with the gate-level sequencer, every locked corner
testmode: pydeps netlist lvs
	$(PYTHON) benches/run_testmode.py --jobs $(or $(JOBS),4)

# Datasheet curves at typical, written to doc/
.PHONY: plots
plots: pydeps netlist
	$(PYTHON) benches/run_plots.py

# Swing against level, dark-to-light steps and overload at typical, and the model's longer records
sweeps: pydeps netlist lvs
	$(PYTHON) benches/run_sweeps.py --jobs $(or $(JOBS),4)
	rm -rf build/sweeps/model_bench
	signoff sim signoff/gulrx.toml model --corner typical --out build/sweeps/model_bench
	$(PYTHON) benches/model_sweeps.py build/sweeps/model_bench/spec/model/typical
	$(PYTHON) benches/plot_sweeps.py

clean:
	rm -rf build
