PYTHON ?= python3
GMID_DEVICES := nfet_01v8 pfet_01v8
GMID_PROCESSES := tt ss ff
GMID_TABLES := $(foreach d,$(GMID_DEVICES),$(foreach p,$(GMID_PROCESSES),build/gmid/$(d)_$(p).csv))

.PHONY: all gmid test clean

all: gmid

gmid: $(GMID_TABLES)

build/gmid/%.csv: gmid/sweep.py gmid/lookup.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m gmid.sweep $(word 1,$(subst _, ,$*))_$(word 2,$(subst _, ,$*)) $(word 3,$(subst _, ,$*)) $@

test: gmid
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
