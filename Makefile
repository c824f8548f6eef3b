PYTHON ?= python3
GMID_DEVICES := nfet_01v8 pfet_01v8
GMID_PROCESSES := tt ss ff
GMID_TABLES := $(foreach d,$(GMID_DEVICES),$(foreach p,$(GMID_PROCESSES),build/gmid/$(d)_$(p).csv))

.PHONY: all gmid cosim test clean

all: gmid cosim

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

test: gmid cosim
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
