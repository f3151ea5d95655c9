PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := fossa_tg fossa_cmfb fossa_ota fossa_bias fossa_clkgen fossa_sc1 fossa_sc2 fossa_trim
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

# OPERATING RANGE, outside CI. Every point is one run of signoff sim in a folder
# of its own under build/range (corner@period, stage@corner@period, corner@hold
# or input common mode), and make -j2 runs two at once. signoff's verdict is
# ignored, since these benches have no rows, and each summary reads the records
# again.
SWEEPS := signoff/sweeps/fossa_sweeps.toml
RANGE := build/range
CLOCK_POINTS := tt@25u tt@4u tt@500n tt@333.333n ss_hot@100u ss_hot@25u ss_hot@4u ss_hot@500n ss_hot@357.143n
SETTLE_POINTS := 1@ss_hot@25u 2@ss_hot@25u 1@tt@4u 2@tt@4u 1@tt@500n 2@tt@500n 1@tt@333.333n 2@tt@333.333n 1@tt@250n \
  1@ss_hot@4u 2@ss_hot@4u 1@ss_hot@500n 2@ss_hot@500n 1@ss_hot@357.143n 2@ss_hot@357.143n \
  1@ss_hot@333.333n 2@ss_hot@333.333n
STOP_POINTS := tt@1 tt@0 ss_hot@1 ss_hot@0
LONG_STOP_POINTS := ss_hot@2m
INPUT_CM_POINTS := 1.2 1.8
word_at = $(word $(1),$(subst @, ,$(2)))
# the operating point at tt needs the CI decks' rshunt
SHUNT_tt := --at shunt=1e11

.PHONY: clock_range clock_stop psrr input_cm

clock_range: $(CLOCK_POINTS:%=$(RANGE)/clock_range/%/done) $(SETTLE_POINTS:%=$(RANGE)/clock_settle/%/done)
	python3 benches/range_figures.py summary --kind clock_range $(RANGE)/clock_range $(RANGE)/clock_settle

clock_stop: $(STOP_POINTS:%=$(RANGE)/clock_stop/%/done) $(LONG_STOP_POINTS:%=$(RANGE)/long_stop/%/done) \
  $(RANGE)/switch_leakage/done
	python3 benches/range_figures.py summary --kind clock_stop $(RANGE)/clock_stop $(RANGE)/long_stop

# leakage of one CMFB switch half into a held node, printed by signoff
$(RANGE)/switch_leakage/done: | netlist
	-$(SIGNOFF) sim $(SWEEPS) switch_leakage -j 1 --corner ss_hot,tt --at vnode=0.8,1.5,2.1 --out $(@D)
	touch $@

psrr: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) psrr --corner tt --at ripple_freq=10k,1.99meg -j 2 --out $(RANGE)/psrr
	python3 benches/range_figures.py summary --kind psrr $(RANGE)/psrr

# the run at 1.5 V is clock_range's at tt and 2 MHz
input_cm: $(INPUT_CM_POINTS:%=$(RANGE)/input_cm/%/done) $(RANGE)/clock_range/tt@500n/done
	python3 benches/range_figures.py summary --kind input_cm $(RANGE)/input_cm $(RANGE)/clock_range/tt@500n

$(RANGE)/clock_range/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) clock_range --corner $(call word_at,1,$*) --at period=$(call word_at,2,$*) \
	  $(SHUNT_$(call word_at,1,$*)) --out $(@D)
	touch $@

$(RANGE)/clock_settle/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) clock_settle$(call word_at,1,$*) --corner $(call word_at,2,$*) \
	  --at period=$(call word_at,3,$*) --out $(@D)
	touch $@

$(RANGE)/clock_stop/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) clock_stop --corner $(call word_at,1,$*) --at hold=$(call word_at,2,$*) \
	  $(SHUNT_$(call word_at,1,$*)) --out $(@D)
	touch $@

# clk held high for longer (corner@stop_length)
$(RANGE)/long_stop/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) clock_stop --corner $(call word_at,1,$*) --at stop_length=$(call word_at,2,$*) \
	  $(SHUNT_$(call word_at,1,$*)) --out $(@D)
	touch $@

$(RANGE)/input_cm/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) clock_range --corner tt --at incm=$* $(SHUNT_tt) --out $(@D)
	touch $@

# OFFSET TRIM, outside CI. Every die or point is one run of signoff sim in a folder
# of its own under build/trim (seed, seed@point, bench@corner@code or segment), so
# make -jN runs N at once. A procedure or codes run starts up to three ngspice at
# once, and TRIM_WORKERS=1 keeps it to one. signoff's verdict is ignored, since
# these benches have no rows, and each summary reads the records again.
TRIM := build/trim
TRIM_SEEDS := $(shell seq 1 30)
TRIM_WORKERS ?= 3
export TRIM_WORKERS
TRIM_CORNERS := tt ss_hot ss_cold ff_cold
DRIFT_POINTS := cold hot low high
DRIFT_AT_cold := temp=-40
DRIFT_AT_hot := temp=125
DRIFT_AT_low := vdd=3.0
DRIFT_AT_high := vdd=3.6
FULLSCALE_POINTS := $(foreach corner,$(TRIM_CORNERS),filter_dc@$(corner)@63 filter_dc@$(corner)@-63) \
  filter_sine@tt@63 filter_sine@tt@-63
CODE_SEGMENTS := 1 2 3 4 5 6 7 8

.PHONY: trim trim_drift trim_fullscale trim_codes

trim: $(TRIM_SEEDS:%=$(TRIM)/seeds/%/done)
	python3 benches/trim.py summary seeds $(TRIM)/seeds

# the code that make trim kept for each seed, at each point
trim_drift: $(foreach seed,$(TRIM_SEEDS),$(DRIFT_POINTS:%=$(TRIM)/drift/$(seed)@%/done))
	python3 benches/trim.py summary drift $(TRIM)/drift --seeds $(TRIM)/seeds

trim_fullscale: $(FULLSCALE_POINTS:%=$(TRIM)/fullscale/%/done)
	python3 benches/trim.py summary fullscale $(TRIM)/fullscale

trim_codes: $(CODE_SEGMENTS:%=$(TRIM)/codes/%/done)
	python3 benches/trim.py summary codes $(TRIM)/codes

$(TRIM)/seeds/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) trim_search --corner tt --at die=$* --out $(@D)
	touch $@

# a seed without a record from make trim is left without a run, and its summary says so
$(TRIM)/drift/%/done: | netlist pex
	@mkdir -p $(@D)
	-code=$$(python3 benches/trim.py code $(TRIM)/seeds/$(call word_at,1,$*)) && \
	  $(SIGNOFF) sim $(SWEEPS) trim_hold --corner tt --at die=$(call word_at,1,$*) --at code=$$code \
	  --at $(DRIFT_AT_$(call word_at,2,$*)) --out $(@D)
	touch $@

$(TRIM)/fullscale/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) trim_$(call word_at,1,$*) --corner $(call word_at,2,$*) \
	  --at code=$(call word_at,3,$*) --out $(@D)
	touch $@

$(TRIM)/codes/%/done: | netlist pex
	-$(SIGNOFF) sim $(SWEEPS) trim_codes --corner tt --at segment=$* --out $(@D)
	touch $@
