CELLS := nonoverlap plate_buffer transfer_chain gate_control gate_control_iso \
         shifter_hung shifter_hung_gate shifter_standing
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

.PHONY: all setup netlists logic logic-bench flow layout switches rules layout-png test signoff check fast-tt start-cases datasheet clean

all: netlists logic layout switches

# SCHEMATICS
# xschem wants a writable ~/.xschem, and several netlisters started together
# need the undo buffer in memory.
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*' $@

# LOGIC
# The SPICE subcircuit is generated from the RTL in the build and never committed.
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic: build/logic/kohva_ctrl.spice

build/logic/kohva_ctrl.json: rtl/kohva_ctrl.sv rtl/synth.ys
	@mkdir -p build/logic
	cp $(LIBERTY) build/logic/cells.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s rtl/synth.ys

build/logic/kohva_ctrl.spice: build/logic/kohva_ctrl.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(STDCELL_SPICE) $@

# The Icarus benches on the RTL and on the gate-level netlist with the kit's cell models
logic-bench: logic
	$(PYTHON) scripts/logic_bench.py build/logic-bench

# FLOW
# The logic through the kit's stock OpenROAD flow, from the RTL. Its ODB and GDS stay in build/flow.
flow:
	scripts/flow.sh build/flow

# LAYOUT
# pump_core is drawn by a Magic script from the schematic netlists. The GDS is built, never committed.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := plate_buffer transfer_chain gate_control gate_control_iso \
              shifter_hung shifter_hung_gate shifter_standing

layout: build/layout/pump_core.gds build/lvs/pump_core.spice

build/layout/pump_core.gds: layout/pump_core.tcl spice/pump_core.spice $(NETLISTS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl > build/layout/magic.log 2>&1 </dev/null
	@grep -q '^BOUNDS' build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)

# The LVS schematic holds devices only. The estimated wire loads go, and so do the isolation
# boxes, because Magic extracts no isolbox: the isolated p-well and its NWell ring are drawn,
# and the NMOS body is still compared through the p-well tie.
build/lvs/pump_core.spice: $(CORE_CELLS:%=build/netlist/%.spice) spice/pump_core.spice
	@mkdir -p build/lvs
	cat $^ | grep -v -i -e ' cparasitic ' -e ' isolbox ' > $@

# The extraction that signoff simulates names each finger of a transfer switch, and the fast bench
# includes their names.
build/extracted/pump_core.spice: build/layout/pump_core.gds build/lvs/pump_core.spice signoff/pump_core.toml
	signoff extract signoff/pump_core.toml

switches: build/switches.inc

build/switches.inc: build/extracted/pump_core.spice measure/switches.py
	$(PYTHON) -m measure.switches $< -o $@

# Our own latch-up and wide-line rules on the built GDS. The core draws nothing on TopMetal2.
rules: setup build/layout/pump_core.gds
	$(PYTHON) scripts/layout_rules.py build/layout/pump_core.gds --undrawn TopMetal2

# The committed picture doc/pump_core.png is made by this rule from the built GDS.
layout-png: build/layout/pump_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/pump_core.gds doc/pump_core.png

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q

signoff: setup all
	signoff run signoff/pump_core.toml
	signoff run signoff/kohva.toml

# The README's test command
check: test rules signoff

# One fast-range run at the typical corner
fast-tt: setup all
	signoff sim signoff/kohva.toml fast --corner tt --samples 0 --at vdd=1.2

# Every start and restart at every corner, outside CI (about 70 minutes on 3 cores)
STARTS := restart_2v9:charged=1,stop_at=1.0125e-6,restart_v=2.9,stop_time=10.5e-6 \
	latch_on:latch_on=1,vdd=1.08 hung_flip:hung_flip=1,vdd=1.08 \
	restart_0v:charged=1,stop_at=1.0125e-6,restart_v=0.05,stop_time=19e-6
# A missed row or a crash in one case fails the target only after every case has run.
start-cases: setup all
	mkdir -p build/start-cases
	status=0; for case in $(STARTS); do \
		name=$${case%%:*}; settings=$$(echo $${case#*:} | tr ',' ' '); \
		signoff sim signoff/kohva.toml startup -j 3 --samples 0 --corner tt,ss_cold,ff_hot \
			$$(for item in $$settings; do echo --at $$item; done) \
			--out build/start-cases/$$name > build/start-cases/$$name.log 2>&1 || status=1; \
	done; \
	grep -h '^startup \|^row ' build/start-cases/*.log; exit $$status

# DATASHEET
# Tables and plots for doc/datasheet.rst from the last sign-off run of kohva.toml
datasheet: setup
	$(PYTHON) scripts/datasheet.py build/signoff/kohva doc

clean:
	rm -rf build
