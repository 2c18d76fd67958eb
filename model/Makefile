# ----------------------------------------------------------------------------
# Makefile             Loop model around the Verilated control logic
# ----------------------------------------------------------------------------
ROOT      := $(abspath ..)
BUILD     ?= $(ROOT)/build/model
RTL       ?= $(ROOT)/rtl/pll_ctrl.sv
VERILATOR ?= verilator
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra
CORE      := params.cpp measure.cpp linear.cpp loop.cpp scenario.cpp
HEADERS   := $(wildcard *.hpp)

.PHONY: all test clean

all: $(BUILD)/pll_model

# Verilator builds the whole binary, model sources included. Each build has
# its own object folder and the binary is moved into place, so two benches
# that build at once do not collide.
$(BUILD)/pll_model: $(CORE) main.cpp control.cpp $(HEADERS) $(RTL)
	objects=$(BUILD)/obj.$$$$ && rm -rf $$objects && mkdir -p $$objects && \
	$(VERILATOR) --cc --exe --build -j 1 --top-module pll_ctrl -Mdir $$objects -o pll_model \
	    -CFLAGS "-std=c++17 -O2" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    $(addprefix $(CURDIR)/,$(CORE) main.cpp control.cpp) $(RTL) && \
	mv $$objects/pll_model $@.$$$$ && mv $@.$$$$ $@ && rm -rf $$objects

# Known-answer tests of the measurements and the parameter reader
$(BUILD)/test_model: test_model.cpp $(CORE) $(HEADERS)
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ test_model.cpp $(CORE)

test: $(BUILD)/test_model
	cd $(ROOT) && $(BUILD)/test_model

clean:
	rm -rf $(BUILD)
