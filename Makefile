PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAF_CELLS := culvert_transconductor culvert_switches culvert_switches_iq culvert_loads culvert_loads_iq culvert_bias culvert_test_mux
NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)
CORE_LEAVES := culvert_transconductor culvert_switches culvert_loads
CORE_IQ_LEAVES := culvert_transconductor culvert_switches_iq culvert_loads_iq

.PHONY: all setup netlists flow conversion pytest signoff test crossings two-tone tester-limits plots clean crossings-iq square-lo

all: netlists layout flow

setup:
	@for tool in ngspice xschem magic signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS) build/core/culvert_core.spice build/core/culvert_core_iq.spice

# set undo_type memory: xschem runs started together otherwise collide on ~/.xschem
# the symbol beside a schematic sets the port order of its .subckt line
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || (cat build/xschem/$*.log; exit 1)

# culvert_core with its three leaves in one file, the schematic that LVS compares with
build/core/culvert_core.spice: spice/culvert_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ >$@

build/core/culvert_core_iq.spice: spice/culvert_core_iq.spice $(CORE_IQ_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ >$@

# culvert_core drawn from the kit's device generators; the GDS holds the whole hierarchy
.PHONY: layout
layout: build/layout/culvert_core.gds

build/layout/culvert_core.gds: layout/culvert_core.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/culvert_core.tcl \
	  >build/layout/culvert_core.log 2>&1 </dev/null
	@test -s $@ || (cat build/layout/culvert_core.log; exit 1)

# culvert_bias drawn the same way
layout: build/layout/culvert_bias.gds

build/layout/culvert_bias.gds: layout/culvert_bias.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/culvert_bias.tcl \
	  >build/layout/culvert_bias.log 2>&1 </dev/null
	@test -s $@ || (cat build/layout/culvert_bias.log; exit 1)

# culvert_test_mux drawn the same way
layout: build/layout/culvert_test_mux.gds

build/layout/culvert_test_mux.gds: layout/culvert_test_mux.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/culvert_test_mux.tcl \
	  >build/layout/culvert_test_mux.log 2>&1 </dev/null
	@test -s $@ || (cat build/layout/culvert_test_mux.log; exit 1)

# the quadrature core drawn the same way
layout: build/layout/culvert_core_iq.gds

build/layout/culvert_core_iq.gds: layout/culvert_core_iq.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/culvert_core_iq.tcl \
	  >build/layout/culvert_core_iq.log 2>&1 </dev/null
	@test -s $@ || (cat build/layout/culvert_core_iq.log; exit 1)

# the views an integrator places: GDS, LEF abstract from Magic and extracted netlist of each drawn block
DRAWN := culvert_core culvert_bias culvert_test_mux culvert_core_iq
.PHONY: views
views: $(DRAWN:%=build/views/%.lef)

build/views/%.lef: build/layout/%.gds layout/views.tcl
	@mkdir -p build/views
	VIEW_CELL=$* magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/views.tcl \
	  >build/views/$*.log 2>&1 </dev/null
	@test -s $@ && test -s build/views/$*.spice || (cat build/views/$*.log; exit 1)

# the datasheet's pin tables from the LEF abstracts
.PHONY: pin-tables
pin-tables: views
	$(PYTHON) -m culvert.pin_table build/views --datasheet doc/datasheet.md

# the test sequencer through the kit's stock OpenROAD flow, and its routed gate netlist as SPICE for culvert_top
FLOW_SOURCES := rtl/culvert_sequencer.sv $(wildcard flow/*)
flow: build/flow/culvert_sequencer.spice build/flow_iq/culvert_sequencer_iq.spice

build/flow/culvert_sequencer.spice: $(FLOW_SOURCES)
	bash flow/run.sh build/flow

# the six-channel instance of culvert_top_iq
build/flow_iq/culvert_sequencer_iq.spice: $(FLOW_SOURCES)
	bash flow/run.sh build/flow_iq flow/config_iq.mk

# main job: the whole mixer's conversion gain and power at tt
conversion: setup netlists layout
	signoff sim signoff/culvert.toml conversion --corner tt

pytest: setup netlists layout views
	$(PYTHON) -m pytest -q tests

# every configuration whole: the mixer's rows, each drawn block alone, then the quadrature mode
CONFIGS := signoff/culvert.toml signoff/core.toml signoff/bias.toml signoff/test_mux.toml signoff/core_iq.toml \
  signoff/culvert_iq.toml

signoff: setup netlists layout views flow
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs; the tester's limits at the sign-off corners are checked against the design's windows, and the
# pending list is printed whatever the verdict
test: pytest layout views flow
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  $(PYTHON) -m culvert.tester_limits build/signoff/culvert/spec/values.csv || status=1; \
	  echo "pending (signoff/pending):"; cat signoff/pending; exit $$status

# tester pass limits: the dc_nodes bench with 30 mismatch samples at the sign-off corners and at every process
# and passive corner of the test supply, written into the datasheet's tester procedure (outside CI)
tester-limits: setup netlists layout
	signoff sim benches/tester.toml dc_nodes --samples 30 --out build/tester
	$(PYTHON) -m culvert.tester_limits build/tester/spec/values.csv --config benches/tester.toml \
	  --datasheet doc/datasheet.md

# the layout picture, from the built GDS (needs the klayout module)
plots: layout
	$${PYTHON_EXE:-$(PYTHON)} doc/plots/plot_layout.py

# crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot_low_res ff_hot_low_vdd ss_low_passives ff_high_passives
crossings: setup netlists layout
	for corner in $(CROSSINGS) tt_cold tt_hot; do \
	  signoff sim benches/crossings.toml conversion --corner $$corner; done
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml startup --corner $$corner; \
	  signoff sim benches/crossings.toml test_mux --corner $$corner; done
	signoff sim benches/crossings.toml offset --corner ss_cold

# the quadrature mode's shortest bench at the same crossings, outside CI
crossings-iq: setup netlists layout
	for corner in $(CROSSINGS) tt_cold tt_hot; do \
	  signoff sim benches/crossings_iq.toml conversion_iq --corner $$corner; done

# the quadrature mode driven by 50 % duty trapezoids, as a bare divide-by-2 gives them, at tt (outside CI)
square-lo: setup netlists layout
	signoff sim benches/quadrature_square.toml irr_iq_square --corner tt

# input impedance, s11, 1 dB compression and supply current of both modes at the sign-off corners (outside CI)
.PHONY: rf-ports
rf-ports: setup netlists layout
	status=0; for corner in tt ss_cold ff_hot; do for bench in rf_input compression; do \
	  signoff sim benches/rf_ports.toml $$bench --corner $$corner \
	    --out build/rf_ports/$$bench-$$corner || status=1; \
	  signoff sim benches/rf_ports_iq.toml $${bench}_iq --corner $$corner \
	    --out build/rf_ports/$${bench}_iq-$$corner || status=1; done; done; exit $$status

# LO port, IF port and LO feedthrough of both modes at the sign-off corners (outside CI)
.PHONY: lo-if-ports
lo-if-ports: setup netlists layout
	status=0; for corner in tt ss_cold ff_hot; do for bench in lo_port if_port lo_feedthrough; do \
	  signoff sim benches/lo_if_ports.toml $$bench --corner $$corner \
	    --out build/lo_if_ports/$$bench-$$corner || status=1; \
	  signoff sim benches/lo_if_ports_iq.toml $${bench}_iq --corner $$corner \
	    --out build/lo_if_ports/$${bench}_iq-$$corner || status=1; done; done; exit $$status

# two-tone intermodulation of the whole mixer at the IIP3 corners, outside CI (about 20 minutes a corner)
two-tone: setup netlists layout
	signoff sim benches/two_tone.toml two_tone --corner ss_cold
	signoff sim benches/two_tone.toml two_tone --corner ff_hot

clean:
	rm -rf build spec
