# column-tally

PYTHON ?= python3
CONFIG := signoff/column_tally.toml
CORNER ?= tt_27C_1v20

.PHONY: all rtl layout extracted layout-png plots flow generated test conversion sizing crossings decode signoff clean

all: rtl extracted

# logic image that d_cosim loads
rtl: build/rtl/tally_ctrl.vvp

build/rtl/tally_ctrl.vvp: rtl/tally_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the drawn core, from its script; the cap_cmim PCells come from KLayout
layout: build/gds/mirror_core.gds

build/gds/mirror_core.gds: layout/mirror_core.py
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) layout/mirror_core.py

# the core as Magic extracts it, with its parallel fingers merged, which the column's benches simulate
extracted: build/extracted/mirror_core_merged.spice

build/extracted/mirror_core_merged.spice: build/gds/mirror_core.gds tools/layout/merge_fingers.py
	signoff extract signoff/mirror_core.toml mirror_core
	$(PYTHON) tools/layout/merge_fingers.py build/extracted/mirror_core.spice $@

# the picture of the core in the datasheet
layout-png: layout
	$(PYTHON) tools/layout/draw_png.py build/gds/mirror_core.gds doc/mirror_core_layout.png

# the datasheet's curves, from the run folders of the last make signoff
plots: layout-png
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py

# typed-out netlists and stimulus
generated:
	$(PYTHON) netlists/make_netlists.py
	$(PYTHON) benches/make_stimulus.py

test: rtl
	$(PYTHON) -m pytest -v tests

# one conversion at one corner, printing each frame's MAC, COUNT, VALID and OVF
conversion: rtl extracted
	@echo "conversion bench at $(CORNER): the power-up wait and four frames (MAC 16, 0, 8, 0) of the whole"
	@echo "column on transistors, with the logic in Icarus; about 4.5 minutes of one core"
	signoff sim $(CONFIG) conversion --corner $(CORNER) --out build/conversion
	@grep -h "^frame " build/conversion/spec/conversion/$(CORNER)/post.log

# the logic's stock OpenROAD flow, with its slack and violations
flow:
	$(PYTHON) flow/run_flow.py

sizing:
	$(PYTHON) tools/sizing/gmid_tables.py

# each block's shortest bench, and the whole column's power-up and first frame, at the crossings of
# the ranges, outside CI, two runs at a time; writes doc/crossings.rst
crossings: rtl extracted
	$(PYTHON) tools/crossings/run.py

# each of the trim bench's mismatch samples trimmed, converted at 0 to 16 cells and decoded, outside CI,
# one sample a core; writes doc/decode.rst
decode: rtl extracted
	$(PYTHON) tools/decode/run.py

signoff: rtl extracted
	signoff run signoff/mirror_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
