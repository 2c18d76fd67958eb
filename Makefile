# ----------------------------------------------------------------------------
# Makefile             Builds, tests and signs off iritankpll
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
CORNER   ?= tt_27C_1v80

.PHONY: all kit test signoff sim plots clean

all: kit

# Kit cells with junction estimates
kit: build/kit/sky130_fd_sc_hd.sp

build/kit/sky130_fd_sc_hd.sp: tools/kitcells.py $(KIT_SPICE)
	mkdir -p $(dir $@)
	$(PYTHON) tools/kitcells.py $(KIT_SPICE) $@

# Unit tests of the project's own measurements
test: kit
	$(PYTHON) tests/run.py

# Whole sign-off, as CI runs it
signoff: kit
	signoff run signoff/pll.toml

# One bench at one corner, while designing (make sim BENCH=vco CORNER=ss_105C_1v71)
sim: kit
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# Committed plots, from the last signoff run's folders
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py build/signoff/pll doc/plots

clean:
	rm -rf build
