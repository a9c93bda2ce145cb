# ------------------------------------------------------------------
# Makefile  build, benches and checks of the transmitter slice
# ------------------------------------------------------------------
export PDK_ROOT   ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/model
PYTHON ?= python3
CORNER ?= tt
RETIME_JOBS ?= 2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout extract layout-png check test signoff lane lane-cost flow bench bathtub training corners retime-corners retime-cost rout-drift mismatch bias-off clean

all: build

# generated sources and the drawn driver
build: extract
	tclsh channel/ladder.tcl
	git diff --exit-code -- channel/

layout:
	$(KLAYOUT) -rd gds=build/layout/driver_core.gds -r layout/driver_core.py

# extracted driver for the benches, parallel fingers merged
extract: layout
	signoff extract signoff/driver.toml driver_core -D driver_netlist= --out build/signoff/extract
	$(PYTHON) layout/reduce_netlist.py build/extracted/driver_core.spice build/extracted/driver_core_reduced.spice

layout-png: layout
	$(KLAYOUT) -rd gds=build/layout/driver_core.gds -rd png=doc/layout.png -r layout/driver_core.py

# README test command
check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# lane at one corner, with the extracted driver as in sign-off
lane: extract
	signoff sim signoff/rovex.toml lane --corner $(CORNER)
	cp build/signoff/rovex.sim.lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png

# lane at tt with the reference and the standard settings side by side
lane-cost: extract
	tclsh scripts/lane_cost.tcl --corner tt

# logic through the stock flow, figures on standard output
flow:
	tclsh flow/flow.tcl

# one deck at one corner: make bench DECK=bench/blocks/cml_latch.sp CORNER=ss
bench:
	tclsh scripts/bench.tcl $(DECK) $(CORNER)

# model bathtub at ss, with the extracted driver as in sign-off
# signoff sim exits 1 while the model's eye row is open, so its status is
# left to the plot, which fails by itself when the run left no figures
bathtub: extract
	-signoff sim signoff/rovex.toml model --corner ss
	$(PYTHON) model/rovex/bathtub.py --folder build/signoff/rovex.sim.model/spec/model/ss --out doc/bathtub.png --corner ss

# calibration trace of the RTL on the replica model at ss
training:
	tclsh bench/training.tcl --corner ss --out doc/training.png

# crossed corners, outside CI, the drawn driver and the lane on the extracted core
corners: extract
	tclsh scripts/corners.tcl

# serializer crossings at the crossed corners, outside CI, one run at a time each
retime-corners:
	mkdir -p build/retime
	status=0; pids=""; \
	for corner in ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold; do \
	  tclsh bench/retime.tcl --corner $$corner --jobs 2 > build/retime/$$corner.txt 2> build/retime/$$corner.log & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold; do echo "$$corner:"; cat build/retime/$$corner.txt; done; \
	exit $$status

# retime bench beside the bench of commit 49eb7b4, margins and cost, outside CI
retime-cost:
	tclsh bench/retime_cost.tcl --corner $(CORNER) --jobs $(RETIME_JOBS)

# calibration at one end of the temperature range, rout at the other, extracted core
rout-drift: extract
	tclsh bench/rout_drift.tcl ss ff

# slice with the bias off at 2.625 V, -20 and 105 C, lv stress, outside CI
bias-off:
	tclsh bench/op/bias_off.tcl --corner $(CORNER)

# rout over 100 fixed-seed mismatch samples at tt, ss and ff, outside CI
mismatch: extract
	status=0; \
	signoff sim signoff/rovex.toml rout --corner tt,ss,ff --samples 100 -j 2 --out build/mismatch || status=1; \
	tclsh scripts/mismatch_summary.tcl build/mismatch || status=1; \
	exit $$status

clean:
	rm -rf build
