PYTHON ?= python3
CONFIG := signoff/channel.toml
CORNER ?= tt
BENCH ?= channel

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel rtl bench tables sizing plots unit signoff pending test clean crossings layout rules extract layout-plot doubled-wait ramp-record flow model-curves curves curves-channel curves-detector curves-charge curves-loop

all: channel

channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow_cold_high,fast_hot_low,ss_bcs,ff_wcs
# the channel bench alone at the other crossings of supply and temperature; signoff sim exits
# non-zero on the pending rows that miss there too
SUPPLY_CROSSINGS := fast_cold_low,slow_hot_low,slow_hot_high,typical_cold_low,typical_cold_high,typical_hot_low,typical_hot_high
crossings: rtl layout
	-signoff sim bench/crossings.toml channel loop shaper_loop startup comparator baseline_shift replica followers --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings
	-signoff sim bench/crossings.toml channel --corner $(SUPPLY_CROSSINGS) --samples 0 -j 4 --out build/crossings_supply

tables:
	$(PYTHON) model/gmid_table.py --device nmos
	$(PYTHON) model/gmid_table.py --device pmos
	$(PYTHON) model/delay_table.py

sizing:
	$(PYTHON) model/input_sizing.py

# outside CI: the runs behind the datasheet's curves, each point its own calibrated run. signoff
# sim exits non-zero on any missed row, and the pending rows miss here too, so the runs go on;
# doc/plots.py fails on a run that left no data
CURVE_DETECTORS := 0,1e-12,2e-12,3e-12,4e-12,5e-12
CURVE_CHARGES := 1e-15,2e-15,5e-15,6e-15,7e-15,8e-15,10e-15,15e-15,20e-15,30e-15,40e-15,50e-15
curves: curves-channel curves-detector curves-charge curves-loop

curves-channel: rtl layout
	-signoff sim $(CONFIG) channel --corner tt,slow,fast --samples 0 -j 3 --out build/curves/channel

curves-detector: rtl layout
	-signoff sim bench/curves.toml detector_sweep --corner tt,slow,fast --samples 0 --at cdet=$(CURVE_DETECTORS) -j 3 --out build/curves/detector

curves-charge: rtl layout
	-signoff sim bench/curves.toml charge_sweep --corner tt --samples 0 --at charge=$(CURVE_CHARGES) -j 3 --out build/curves/charge

# the loop at the code that the typical channel run of curves-channel calibrated to
curves-loop: rtl layout
	code=$$(sed -n 's/^calibration_code,tt,\([0-9]*\).*/\1/p' build/curves/channel/spec/values.csv); \
	test -n "$$code" || { echo "curves-loop: no code at tt in build/curves/channel, run make curves-channel" >&2; exit 1; }; \
	signoff sim bench/curves.toml loop_calibrated --corner tt --samples 0 --at cdet=0,1e-12,2e-12,5e-12 \
	  -D code=$$code -j 3 --out build/curves/loop || true

# needs doc/requirements.txt and the runs of make curves and make model-curves
plots: layout-plot
	$(PYTHON) doc/plots.py build/curves build/model_curves

unit: rtl
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and a failing one fails the target after the others
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

flow:
	flow/run.sh build/flow

# outside CI: the noise model's ENC against detector capacitance and code against comparator offset
model-curves: rtl layout
	signoff sim bench/model_curves.toml model_curves --corner tt,slow,fast --samples 0 -j 3 --out build/model_curves

layout: build/layout/preamp_core.gds

build/layout/preamp_core.gds: layout/preamp_core.py
	$(PYTHON) layout/preamp_core.py $@

rules: layout
	$(PYTHON) layout/rules.py build/layout/preamp_core.gds preamp_core

extract: layout
	signoff extract signoff/preamp_core.toml preamp_core

# needs doc/requirements.txt
layout-plot: layout
	$(PYTHON) doc/layout_plot.py build/layout/preamp_core.gds doc/preamp_core.png

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

# outside CI: calibration with the controller's waits as built, doubled apart and doubled together
doubled-wait:
	signoff sim bench/doubled_wait.toml doubled_wait --corner tt,slow,fast --samples 0 -j 2 --out build/doubled_wait

# outside CI: the supply-ramp benches with 100 us ramps
ramp-record: rtl layout
	signoff sim bench/ramp_record.toml slow_ramp_calibration slow_ramp_early_reset --corner tt,slow,fast --samples 0 -j 2 --out build/ramp_record

clean:
	rm -rf build
