# ----------------------------------------------------------------------------
# Makefile             Builds, tests and signs off iritankpll
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
CORNER   ?= tt_27C_1v80

.PHONY: all kit layout bank-shift model model-test flow test signoff sim loop-whole crossings noise-bands plots \
        datasheet clean

all: kit layout model

# Kit cells with junction estimates
kit: build/kit/sky130_fd_sc_hd.sp

build/kit/sky130_fd_sc_hd.sp: tools/kitcells.py $(KIT_SPICE)
	mkdir -p $(dir $@)
	$(PYTHON) tools/kitcells.py $(KIT_SPICE) $@

# Drawn bank: Magic script on the kit's device generators, GDS into build/bank
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/bank/bank.gds

build/bank/bank.gds: layout/bank.tcl
	rm -rf build/bank && mkdir -p build/bank
	cd build/bank && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bank.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s $@ || { tail -20 build/bank/magic.log; exit 1; }

# Change that the drawn bank makes to each band at tt: the vco bench on the
# bank's schematic and on its extraction (about 12 CPU-minutes on 8 cores)
bank-shift: kit layout
	rm -rf build/bank_shift
	signoff sim signoff/pll.toml vco --corner tt_27C_1v80 --schematic --out build/bank_shift/schematic > /dev/null
	signoff sim signoff/pll.toml vco --corner tt_27C_1v80 --out build/bank_shift/extracted > /dev/null
	$(PYTHON) tools/bank_shift.py build/bank_shift/schematic build/bank_shift/extracted > doc/bank_shift.rst

# Loop model around the Verilated control logic
model:
	$(MAKE) -C model

model-test:
	$(MAKE) -C model test

# Control logic through the stock OpenROAD flow, into build/flow
flow:
	flow/pll_ctrl.sh

# Unit tests of the project's own measurements
test: kit model-test
	$(PYTHON) tests/run.py

# Whole sign-off, every configuration, as CI runs it
signoff: kit layout model
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# One bench at one corner, while designing (make sim BENCH=vco CORNER=ss_105C_1v71)
sim: kit
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# Whole transistor loop from a 1 ns step, both modes at tt (about 75 CPU-minutes
# a run on an 8-core host); LOOP_WHOLE_CYCLES=N shortens each run for a trial.
# Its configuration holds the loop bench alone with a time-out of its own.
loop-whole: kit model
	for corner in tt_27C_1v80 ss_105C_1v71 ff_n40C_1v89; do \
	    LOOP_WHOLE=1 signoff sim benches/loop_whole.toml loop --corner $$corner --out build/loop_whole/$$corner || exit 1; \
	done

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS = ss_n40C_1v71 ff_105C_1v71 ss_lowrc_105C_1v71 ff_highrc_n40C_1v89
# (two mismatch samples of the divider, whose row is sampled)
crossings: kit
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in vco divider blocks; do \
	        samples=; [ $$bench = divider ] && samples="--samples 2"; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner $$samples \
	            --out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.txt 2>&1 || status=1; \
	    done; \
	done; \
	exit $$status

# Phase noise by source at both ends of the bank, both modes, outside CI
# (NOISE_BANDS="3 9" picks other bands)
noise-bands: kit layout
	for corner in tt_27C_1v80 ss_105C_1v71 ff_n40C_1v89; do \
	    signoff sim benches/noise_bands.toml vco_noise --corner $$corner --out build/noise_bands/$$corner || exit 1; \
	done

# Committed plots, from the last signoff run's folders
plots: layout
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py build/signoff/pll doc/plots
	$${PYTHON_EXE:-/opt/eda/bin/python} tools/layout_png.py build/bank/bank.gds bank doc/plots/bank_layout.png

# Performance and area tables of the datasheet, from the last signoff run's
# folders (make datasheet RUN="fresh-clone CI run of commit abc1234")
datasheet:
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN=..."; exit 1; }
	$(PYTHON) tools/datasheet.py build/signoff/pll doc/performance.rst "$(RUN)"

clean:
	rm -rf build
