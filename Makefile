SHELL := /bin/bash
PYTHON ?= python3
GMID_DEVICES := nfet_01v8 pfet_01v8
GMID_PROCESSES := tt ss ff
GMID_TABLES := $(foreach d,$(GMID_DEVICES),$(foreach p,$(GMID_PROCESSES),build/gmid/$(d)_$(p).csv))

SIGNOFF ?= signoff
CONFIG := signoff/kelsense.toml

.PHONY: all setup gmid cosim layout main test check blocks crossings plots clean

all: gmid cosim layout

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

gmid: $(GMID_TABLES)

build/gmid/%.csv: gmid/sweep.py gmid/lookup.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m gmid.sweep $(word 1,$(subst _, ,$*))_$(word 2,$(subst _, ,$*)) $(word 3,$(subst _, ,$*)) $@

cosim: build/cosim/cal_fsm.so

# vlnggen names its library after the first .v argument, so the .sv build leaves .so behind
build/cosim/cal_fsm.so: rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module cal_fsm_cosim ../../rtl/cal_fsm.sv ../../rtl/cal_fsm_cosim.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

layout: build/gds/lna.gds

# the kit's device generators draw the devices, so the run needs Magic and the sky130A kit
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/gds/lna.gds: layout/lna.tcl
	@mkdir -p build/gds
	cd build/gds && $(MAGIC) ../../layout/lna.tcl > lna.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/lna.log; exit 1; }

# the whole channel at the typical corner: calibration, then the 1 kHz tone
main: setup gmid cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner tt_1v80_27c

test: gmid cosim
	$(PYTHON) -m pytest -q tests

# everything that CI runs: the build, the unit tests and the whole sign-off
check: setup gmid cosim
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; exit $$status

# block benches outside CI at the three corners; the record is committed
# loop margins and start-up are the channel benches' own, so crossings runs those through signoff sim
CORNERS := tt_1v80_27c ss_1v70_0c ff_1v90_70c
BLOCK_BENCHES := stage2_step trim_reach vcm_gain comparator_decision
SUPPLY_CROSSINGS := ff_1v90_70c:1.7 ss_1v70_0c:1.9

CROSSINGS := ff_1v70_70c ss_1v90_0c ss_1v70_0c_rlow ff_1v90_70c_rhigh
RECORD := blocks

crossings: gmid cosim
	$(MAKE) blocks CORNERS="$(CROSSINGS)" RECORD=crossings
	@for crossing in $(SUPPLY_CROSSINGS); do \
	  for bench in stability startup; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $${crossing%:*} --at vdd=$${crossing#*:} | grep '^row' || exit 1; \
	  done; \
	done | tee -a doc/records/crossings.txt; test $${PIPESTATUS[0]} -eq 0

blocks:
	@mkdir -p build doc/records && ln -sfn ../ip build/ip
	@{ echo "# block benches at $(CORNERS), written by make $(RECORD)"; \
	for corner in $(CORNERS); do \
	  folder=build/blocks/$$corner; mkdir -p $$folder; \
	  $(PYTHON) benches/blocks/corner.py $$corner > $$folder/corner.spice || exit 1; \
	  for bench in $(BLOCK_BENCHES); do \
	    cp benches/blocks/$$bench.sp $$folder/; \
	    (cd $$folder && ngspice -b $$bench.sp > $$bench.log 2>&1); \
	    if grep -Eq '^Error|rror:|failed' $$folder/$$bench.log; then echo "$$bench $$corner: ERROR, see $$folder/$$bench.log"; exit 1; fi; \
	    echo "$$bench $$corner: $$(grep -E '^[a-z_0-9]+ += ' $$folder/$$bench.log | awk '{printf "%s=%.4g ", $$1, $$3}')"; \
	  done; \
	done; } | tee doc/records/$(RECORD).txt; test $${PIPESTATUS[0]} -eq 0

# datasheet curves from the typical corner
plots: gmid cosim
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(SIGNOFF) sim $(CONFIG) ac --corner tt_1v80_27c
	$(SIGNOFF) sim $(CONFIG) noise --corner tt_1v80_27c
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt_1v80_27c --samples 0
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
