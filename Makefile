PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := fossa_tg fossa_cmfb fossa_ota fossa_bias fossa_clkgen fossa_sc1 fossa_sc2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SIGNOFF := signoff
CONFIG := signoff/fossa.toml
comma := ,
# the whole filter's configuration runs last, so its verdict closes the log
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)

.PHONY: all netlist test pytest clean layout pex mismatch response thd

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

# Magic can stop on a script error and still exit 0, so the GDS is removed first
layout:
	@mkdir -p build/gds
	rm -f build/gds/fossa_ota.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/fossa_ota.tcl < /dev/null > build/gds/fossa_ota.log 2>&1
	@test -s build/gds/fossa_ota.gds || (tail -20 build/gds/fossa_ota.log; exit 1)
	$${PYTHON_EXE:-python3} layout/fix_gds.py build/gds/fossa_ota.gds

# the netlist that the filter benches simulate, with parallel fingers merged
pex: layout build/netlist/fossa_ota.spice
	@mkdir -p build/extracted
	rm -f build/extracted/fossa_ota.raw.spice build/extracted/fossa_ota.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/extract.tcl < /dev/null > build/extracted/fossa_ota.log 2>&1
	@test -s build/extracted/fossa_ota.raw.spice || (tail -20 build/extracted/fossa_ota.log; exit 1)
	python3 layout/pex_ports.py build/extracted/fossa_ota.raw.spice build/netlist/fossa_ota.spice fossa_ota \
	  build/extracted/fossa_ota.spice

pytest: netlist
	python3 -m pytest -q -p no:cacheprovider tests

test: netlist layout pex pytest
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the filter on five fixed seeds at tt, outside CI; its table is kept in build/mismatch/spec
mismatch: netlist pex
	$(SIGNOFF) sim $(CONFIG) filter_dc --corner tt --samples 5 -j 5 --out build/mismatch

# transistor points of the magnitude response beside filter_sine's 100 kHz, outside CI.
# The row gain_100k has no figure away from 100 kHz, so signoff's verdict is ignored
# here and every run's gain is read again from its record.
RESPONSE_FREQUENCIES := 150e3 200e3 500e3
response: netlist pex
	-$(SIGNOFF) sim $(CONFIG) filter_sine --corner tt --at freq=$(subst $(eval) ,$(comma),$(RESPONSE_FREQUENCIES)) \
	  -j 3 --out build/response
	@for frequency in $(RESPONSE_FREQUENCIES); do \
	  folder=build/response/spec/filter_sine/tt_freq_$$(python3 -c "print(float($$frequency))"); \
	  python3 benches/figures.py filter_sine --dir $$folder || exit 1; done

clean:
	rm -rf build

# the whole filter at 10 kHz and 400 mVpp, outside CI: 240 us of simulated time, about an hour of CPU
thd: netlist pex
	$(SIGNOFF) sim signoff/sweeps/fossa_sweeps.toml filter_thd --corner tt --out build/thd
