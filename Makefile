PYTHON ?= python3
CORNER ?= typical
CORNERS = typical slow_cold slow_hot fast_cold
export TMPDIR ?= /tmp
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export XDG_CACHE_HOME := $(CURDIR)/build/cache

VVP = build/rtl/cal_cosim.vvp
KLAYOUT = klayout
PACKAGES = build/python.stamp

.PHONY: all rtl whole calibrated whole5 calibrated5 plots test unit signoff blocks characterise compare crossed layout layout-plot model model-sweep phasor logic logic-slips flow flow-plot clean

all: $(PACKAGES)
	@$(MAKE) --no-print-directory plots

# python packages that the benches and plots import, installed once
$(PACKAGES): requirements.txt
	@echo "== packages: the python packages of requirements.txt (a minute the first time)"
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

rtl: $(VVP)

$(VVP): rtl/cal_ctrl.sv rtl/cal_cosim.sv
	@echo "== rtl: cal_ctrl for co-simulation into $@ (seconds)"
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_cosim rtl/cal_ctrl.sv rtl/cal_cosim.sv

# whole circuit and calibrated response at one corner, then their plots
whole: $(VVP) $(PACKAGES) layout
	@echo "== whole: the whole circuit at $(CORNER), supply ramp, reset, calibration and two tones (about 7 CPU minutes"
	@echo "   on one core); run folder build/signoff/complexfilter.sim.whole"
	signoff sim signoff/complexfilter.toml whole --corner $(CORNER)

calibrated: $(VVP) $(PACKAGES) layout
	@echo "== calibrated: calibration, then the ac response at $(CORNER) over ten mismatch samples (about 12 CPU minutes,"
	@echo "   shared over the cores); run folder build/signoff/complexfilter.sim.calibrated"
	signoff sim signoff/complexfilter.toml calibrated --corner $(CORNER)

# the fifth-order version with its if gain stage, whole circuit and calibrated response at one corner
whole5: $(VVP) $(PACKAGES) layout
	signoff sim signoff/complexfilter.toml whole5 --corner $(CORNER)

calibrated5: $(VVP) $(PACKAGES) layout
	signoff sim signoff/complexfilter.toml calibrated5 --corner $(CORNER)

plots: whole calibrated
	@echo "== plots: doc/calibration.png from the whole run and doc/passband.png from sample 1 of the calibrated run (seconds)"
	$(PYTHON) doc/plots.py $(CORNER)

test: unit signoff

unit: $(VVP) $(PACKAGES)
	@echo "== unit: the measurement and bench tests (seconds)"
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(VVP) $(PACKAGES) layout
	@echo "== signoff: every bench at every corner and sample, faults included (about 220 CPU minutes, 35 minutes on"
	@echo "   8 cores); run folders build/signoff/complexfilter and build/signoff/stage2"
	signoff run signoff/complexfilter.toml
	signoff run signoff/stage2.toml

# block benches at every corner, results kept in doc/results
blocks: $(VVP) $(PACKAGES) layout
	$(PYTHON) benches/blocks/run.py $(CORNERS)

# figures for the datasheet beyond the specification's rows, kept in doc/results/characterisation.txt
characterise: $(VVP) $(PACKAGES) layout
	$(PYTHON) benches/characterise.py

# the filter with every path compensated, cross paths only and none, on the parameterised schematic
COMPARE_CORNERS = typical slow_hot

compare: $(COMPARE_CORNERS:%=compare-%)
	$(PYTHON) benches/compare_plot.py $(COMPARE_CORNERS)

compare-%: $(VVP) $(PACKAGES) layout
	signoff sim signoff/complexfilter.toml compare --schematic --corner $* -j 1 --out build/compare/$*

# each block's shortest bench once at the crossed corners, outside sign-off
crossed: $(VVP) $(PACKAGES) layout
	signoff validate benches/blocks/crossed.toml
	$(PYTHON) benches/blocks/crossed.py

# the real-number model against the transistors at one corner, then its code sweeps and calibration spread
# over a thousand seeds at every corner, kept in doc/results/model_sweep.txt and doc/model_sweep.png
model: $(PACKAGES) layout
	signoff sim signoff/complexfilter.toml model --corner $(CORNER)

model-sweep: $(PACKAGES) layout
	$(PYTHON) benches/model_sweep.py $(CORNERS)

# phasor model of both ladders over the ota's gbw, kept in doc/results/phasor.txt
phasor: $(PACKAGES)
	$(PYTHON) model/phasor.py doc/results/phasor.txt

# the search bench and the reset test of cal_ctrl in icarus
logic:
	signoff sim signoff/complexfilter.toml logic

# each slip of tests/faults/logic_*.patch on a copy of cal_ctrl under the logic bench, kept in doc/results/logic_slips.txt
logic-slips:
	$(PYTHON) benches/logic_slips.py

# cal_ctrl through the stock openroad flow into build/flow, and its picture in doc/
flow:
	bash flow/run.sh

flow-plot: flow
	@command -v $(KLAYOUT) >/dev/null || { echo "error: $(KLAYOUT) not found; make flow-plot needs KLayout" >&2; exit 1; }
	$(KLAYOUT) -b -r flow/render.py

# the kit's pcell library writes and deletes fixed file names in TMPDIR as it loads, so two copies of the
# project drawing at once (sign-off builds its faults side by side) each get a folder of their own
PCELL_TMP = mkdir -p build/layout && tmp=$$(mktemp -d -p build/layout) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$PWD/$$tmp

# the drawn stage2, build/layout/stage2.gds, and its picture in doc/
layout:
	@command -v $(KLAYOUT) >/dev/null || { echo "error: $(KLAYOUT) not found; make layout needs KLayout" >&2; exit 1; }
	@echo "== layout: stage2 from the kit's pcells into build/layout/stage2.gds (under a CPU minute)"
	rm -f build/layout/stage2.gds
	$(PCELL_TMP) $(KLAYOUT) -b -r layout/stage2.py

layout-plot:
	@command -v $(KLAYOUT) >/dev/null || { echo "error: $(KLAYOUT) not found; make layout-plot needs KLayout" >&2; exit 1; }
	$(PCELL_TMP) $(KLAYOUT) -b -rd png=doc/stage2_layout.png -r layout/stage2.py

clean:
	rm -rf build spec
