# Poiram build and test

MAIN_CONFIG := signoff/poiram.toml
BLOCK_CONFIGS := $(filter-out %.limits.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml))
LONG := signoff/long/poiram_long.toml
CROSSINGS := hot_low,cold_high,ss_bcs,ff_wcs
LAYOUTS := $(filter-out layout/common.py,$(wildcard layout/*.py))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 2
TRANSFER_JOBS ?= 1

.PHONY: all rtl layout layout-plot plots test pytest signoff convert ramp-inl pending clean
.PHONY: crossings comp-offset-200 out-of-span clock-gap reset-drift transfer

all: rtl layout

rtl:
	scripts/build_rtl.sh

# The kit's PCell library writes and then deletes a fixed file name in the temporary folder as it loads,
# so each script gets a folder of its own: two builds at once (two faults) otherwise race on that file.
layout:
	@for script in $(LAYOUTS); do \
	    echo "make: $(PYTHON_EXE) $$script"; \
	    tmp=$$(mktemp -d) || exit 1; \
	    TMPDIR=$$tmp $(PYTHON_EXE) $$script; status=$$?; \
	    rm -rf "$$tmp"; \
	    [ $$status = 0 ] || exit 1; \
	done

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/poiram_ramp.gds --out doc/plots/ramp_core_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/poiram_preamp.gds --out doc/plots/preamp_layout.png --width 600
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/poiram_latch.gds --out doc/plots/latch_layout.png --width 600
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/poiram_ls_clk.gds --out doc/plots/ls_clk_layout.png --width 600
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/layout/poiram_sh.gds --out doc/plots/sh_layout.png --width 600

# Redraw the datasheet's curves from the last signoff run
plots:
	$(PYTHON) scripts/plot_datasheet.py --build build/signoff/poiram --out doc/plots

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, the drawn blocks' beside the converter's, whose last runs leave
# cores idle; print each one's output whole once it ends, then list what stays open
signoff: rtl layout
	@status=0; mkdir -p build/signoff; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; \
	echo "make: signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "make: signoff run $$config"; \
	    cat build/signoff/$$name.log; \
	    [ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test: layout pytest signoff

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

convert: rtl layout
	signoff sim signoff/poiram.toml convert_full --corner tt

ramp-inl: layout
	signoff sim signoff/poiram.toml ramp_inl --corner tt

# Runs outside CI, each recorded in doc/notes
crossings: rtl layout
	signoff sim $(LONG) bias_startup opamp_loop servo_step preamp_headroom comp_polarity comp_offset \
	    ls_up_crossing hold_coupling ramp_inl --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings
	signoff sim $(LONG) comp_recovery --corner $(CROSSINGS) --at held=0.25,0.30,1.75 --at slope=1,4 \
	    -j $(JOBS) --out build/signoff/crossings_recovery

comp-offset-200:
	signoff sim signoff/poiram.toml comp_offset --corner tt --samples 200 -j $(JOBS) --out build/signoff/comp_offset_200
	signoff sim signoff/poiram.toml comp_offset --corner tt --at held=1.6 -j $(JOBS) --out build/signoff/comp_offset_160

out-of-span: rtl layout
	signoff sim $(LONG) convert_above --corner tt --out build/signoff/out_of_span

clock-gap: rtl layout
	signoff sim $(LONG) servo_clock_gap --corner tt --out build/signoff/clock_gap

reset-drift:
	signoff sim $(LONG) servo_drift --corner fast,tt --out build/signoff/reset_drift

# Each corner runs TRANSFER_JOBS conversions at once, so up to JOBS times that in all.
# The model bench at the same corners gives the model's transfer beside it.
transfer: rtl layout
	TRANSFER_JOBS=$(TRANSFER_JOBS) signoff sim $(LONG) transfer --corner tt,slow,fast -j $(JOBS) --out build/signoff/transfer
	signoff sim signoff/poiram.toml model --corner tt,slow,fast -j $(JOBS) --out build/signoff/transfer_model
	python3 scripts/transfer_compare.py --transfer build/signoff/transfer --model build/signoff/transfer_model

clean:
	rm -rf build
