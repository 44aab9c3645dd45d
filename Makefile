PYTHON ?= python3
CORNER ?= typical
CORNERS = typical slow_cold slow_hot fast_cold
export TMPDIR ?= /tmp
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export XDG_CACHE_HOME := $(CURDIR)/build/cache

VVP = build/rtl/cal_cosim.vvp

.PHONY: all rtl whole calibrated plots test unit signoff blocks compare crossed clean

all: plots

rtl: $(VVP)

$(VVP): rtl/cal_ctrl.sv rtl/cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_cosim rtl/cal_ctrl.sv rtl/cal_cosim.sv

# whole circuit and calibrated response at one corner, then their plots
whole: $(VVP)
	signoff sim signoff/complexfilter.toml whole --corner $(CORNER)

calibrated: $(VVP)
	signoff sim signoff/complexfilter.toml calibrated --corner $(CORNER)

plots: whole calibrated
	$(PYTHON) doc/plots.py $(CORNER)

test: unit signoff

unit: $(VVP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(VVP)
	signoff run signoff/complexfilter.toml

# block benches at every corner, results kept in doc/results
blocks: $(VVP)
	$(PYTHON) benches/blocks/run.py $(CORNERS)

# the filter with every path compensated, cross paths only and none, on the parameterised schematic
COMPARE_CORNERS = typical slow_hot

compare: $(COMPARE_CORNERS:%=compare-%)
	$(PYTHON) benches/compare_plot.py $(COMPARE_CORNERS)

compare-%: $(VVP)
	signoff sim signoff/complexfilter.toml compare --schematic --corner $* -j 1 --out build/compare/$*

# each block's shortest bench once at the crossed corners, outside sign-off
crossed: $(VVP)
	signoff validate benches/blocks/crossed.toml
	$(PYTHON) benches/blocks/crossed.py

clean:
	rm -rf build spec
