# column-tally

PYTHON ?= python3
CONFIG := signoff/column_tally.toml
CORNER ?= tt_27C_1v20

.PHONY: all rtl generated test conversion sizing crossings signoff clean

all: rtl

# logic image that d_cosim loads
rtl: build/rtl/tally_ctrl.vvp

build/rtl/tally_ctrl.vvp: rtl/tally_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# typed-out netlists and stimulus
generated:
	$(PYTHON) netlists/make_netlists.py
	$(PYTHON) benches/make_stimulus.py

test: rtl
	$(PYTHON) -m pytest -v tests

# one conversion at one corner, printing its counts
conversion: rtl
	signoff sim $(CONFIG) conversion --corner $(CORNER)

sizing:
	$(PYTHON) tools/sizing/gmid_tables.py

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: rtl
	$(PYTHON) tools/crossings/run.py

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
