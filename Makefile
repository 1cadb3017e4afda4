# Pregap build and checks

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/pregap.toml
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all ctrl wires layout layout-plots schematic-run results-table main test logic signoff ci kit-check blocks resistor-tc crossings flow datasheet clean

all: ctrl wires layout

# Synthesise the test controller and write its transistor netlist
ctrl: build/ctrl/pregap_ctrl.spice

build/ctrl/pregap_ctrl.spice: rtl/pregap_ctrl.sv flow/synth_ctrl.tcl scripts/ctrl_netlist.py spice/pregap_ctrl.spice
	mkdir -p build/ctrl
	yosys -q -c flow/synth_ctrl.tcl -l build/ctrl/synth.log
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/pregap_ctrl_gates.v spice/pregap_ctrl.spice $@

# Write the generated bench files and check the committed copies
wires:
	$(PYTHON) scripts/tester_words.py
	$(PYTHON) scripts/resistor_noise.py
	git diff --exit-code -- benches/testmode_wires.spice benches/teststep_wires.spice benches/resistor_noise.spice

# Draw the analog blocks and write their GDS
BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/pregap_*.tcl))
layout: $(patsubst %,build/layout/%.gds,$(BLOCKS))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc < $< > build/layout/$*.log
	test -s $@

# Run the main bench at one corner and print V_REF
main: ctrl
	signoff sim $(CONFIG) main --corner $(CORNER)

# Measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# Run the controller testbench and reset test in Icarus
logic:
	$(PYTHON) tests/logic/run_logic.py

# Whole sign-off of every configuration
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

ci: all test signoff

# Run every block bench at the typical corner, outside CI (the controller bench takes about 15 minutes)
blocks: ctrl
	cd benches/blocks && for deck in *.sp; do echo "== $$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ *= ' ; done

# Run startup, psrr and stability at both temperature ends with the res_xhigh_po body coefficient, outside CI
resistor-tc: ctrl
	$(PYTHON) scripts/resistor_tc_runs.py

# Run main, startup and stability where the corners do not cross, outside CI
crossings: ctrl
	$(PYTHON) scripts/crossing_runs.py

# Run the controller through the stock OpenROAD flow and print its slack and route violations
flow:
	$(PYTHON) flow/ctrl_flow.py

# Write the datasheet curves and results table from the whole run, with more run folders in RUNS
datasheet:
	$(PYTHON) -m pip install -q -r scripts/datasheet-requirements.txt
	$(PYTHON) scripts/datasheet.py build/signoff/pregap $(RUNS) --name "$(or $(RUN_NAME),the whole run of commit $(shell git rev-parse --short HEAD))"

# Show that res_xhigh_po loses its temperature coefficient and its thermal noise in ngspice
kit-check:
	cd benches/kit && ngspice -b xhigh_po_check.sp | grep -E '_(ua|nv) ='

clean:
	rm -rf build

# Draw the layout pictures in doc/
layout-plots: layout
	$(PYTHON) layout/plot_layout.py $(BLOCKS)

# Run every macro row on the blocks' schematics, outside CI, for the results table's comparison
schematic-run: ctrl
	mkdir -p build/schematic
	sed -e '/^layout = /d' -e '/^parasitics = /d' signoff/pregap.toml > build/schematic/pregap_schematic.toml
	signoff run build/schematic/pregap_schematic.toml --only spec

# Write the README's results table from the whole run, beside the schematic runs where there are some
SCHEMATIC_RUNS := $(wildcard build/signoff/pregap_schematic/spec/values.csv build/signoff/pregap_schematic.sim.*/spec/values.csv)
results-table:
	$(PYTHON) scripts/results_table.py build/signoff/pregap $(if $(SCHEMATIC_RUNS),--schematic $(patsubst %/spec/values.csv,%,$(SCHEMATIC_RUNS)))
