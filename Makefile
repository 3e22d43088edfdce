PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAF_CELLS := culvert_transconductor culvert_switches culvert_loads culvert_bias culvert_test_mux
NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists conversion test signoff clean

all: netlists

netlists: $(NETLISTS)

# set undo_type memory: xschem runs started together otherwise collide on ~/.xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || (cat build/xschem/$*.log; exit 1)

clean:
	rm -rf build spec
