PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := fossa_tg fossa_cmfb fossa_ota fossa_bias fossa_clkgen fossa_sc1 fossa_sc2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SIGNOFF := signoff
CONFIG := signoff/fossa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test pytest clean

all: netlist
	$(SIGNOFF) sim $(CONFIG) filter_dc --corner tt
	$(SIGNOFF) sim $(CONFIG) filter_sine --corner tt

netlist: $(NETLISTS)

# the kit's rc appends XSCHEM_USER_LIBRARY_PATH, which holds our symbols
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlist
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $< \
	  > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

pytest: netlist
	python3 -m pytest -q -p no:cacheprovider tests

test: netlist pytest
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
