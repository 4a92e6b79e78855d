# Bilowa

# Python tools run from the virtual environment that .ci/install makes, and so do the
# python3 commands that signoff starts for the benches.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= $(VENV)/bin/python3
SIGNOFF ?= signoff
RUN ?= the last `signoff run signoff/bilowa.toml`
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
MODELS := $(basename $(notdir $(wildcard model/*.va)))

.PHONY: wake test pytest signoff layout model model-samples ber false-wake low-rate cosim missed-wake packet-10k correlator correlator-flow correlator-plot crossings sizing results plots clean

# Run the wake bench at typical on the drawn core and print its figures
wake: layout
	$(SIGNOFF) sim signoff/bilowa.toml wake --corner typ

# Run the unit tests, then sign-off on every configuration
test: pytest layout model signoff

# Draw every cell of layout/ into build/layout
layout: $(DRAWN:%=build/layout/%.gds)

# The core places the drawn leaf cells.
build/layout/core.gds: build/layout/detector.gds build/layout/gain_stage.gds build/layout/servo.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@echo "make: magic layout/$*.tcl"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "make: layout/$*.tcl wrote no $@"; exit 1; }

# Compile the Verilog-A chain model into build/model
model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Run the model bench over the mismatch samples at typ and slow, outside CI
model-samples: layout model
	$(SIGNOFF) sim sweeps/sweeps.toml model --corner typ,slow --samples 30 -j 6 --out build/sweeps/model

# Sweep the chain model with seeded noise, outside CI
# Each reuses the runs of make model-samples, so run that first after a circuit change.
ber false-wake low-rate: model
	OMP_NUM_THREADS=1 $(PYTHON) -m bilowa_model.sweeps $@

# Run the correlator's testbench in Icarus, as its bench in signoff/bilowa.toml does
correlator:
	SIGNOFF_DIR=build/correlator sh benches/correlator.sh

# Run the correlator's flow from RTL to GDS and print its figures
correlator-flow:
	bash flow/run.sh

# Redraw the correlator's layout for the datasheet from the last flow run
correlator-plot:
	$(PYTHON) flow/layout_png.py

# Run the chain model with the wake correlator from the antenna to wake_irq, outside CI
# The model bench's nominal runs at typ and slow go to build/cosim/model.
cosim: layout model
	$(SIGNOFF) sim sweeps/sweeps.toml model --corner typ,slow --samples 0 -j 2 --out build/cosim/model
	OMP_NUM_THREADS=1 $(PYTHON) -m bilowa_model.cosim

# Count missed wakes of the correlator's RTL against input power on the chain model, outside CI
# It reuses the nominal model runs of make cosim and makes them when they are missing.
missed-wake: layout model
	@test -f build/cosim/model/spec/model/typ/stages.log -a -f build/cosim/model/spec/model/slow/stages.log || \
	  $(SIGNOFF) sim sweeps/sweeps.toml model --corner typ,slow --samples 0 -j 2 --out build/cosim/model
	OMP_NUM_THREADS=1 $(PYTHON) -m bilowa_model.missed_wake

# Run one 10 kbps packet through the receiver on transistors at the three corners, outside CI
# Its raw bit's delays are typed into the correlator's testbench.
packet-10k: layout
	$(SIGNOFF) sim sweeps/sweeps.toml packet_10k --corner typ,slow,fast -j 3 --out build/sweeps/packet_10k

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(RUNS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# Run the short benches once at the range crossings, outside CI
# A missed row is recorded and the runs go on, but a run without figures stops the target.
CROSS_CORNERS := slow_hot fast_low slow_fastpass fast_slowpass
CROSS_BENCHES := ac s11 offset loop power

crossings: layout
	@mkdir -p build/crossings
	sed 's/6\.325m/63.25m/g; s/6\.32 mV/63.2 mV/g; s/-40 dBm/-20 dBm/g' benches/wake.sp >build/crossings/wake_strong.sp
	@if grep -q '6\.325m' build/crossings/wake_strong.sp || ! grep -q '^Venv .*63\.25m' build/crossings/wake_strong.sp; then \
	  echo "make: build/crossings/wake_strong.sp does not carry the -20 dBm amplitude throughout"; \
	  rm -f build/crossings/wake_strong.sp; exit 1; fi
	@runs="$(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(bench):$(corner))) startup:slow_hot wake_strong:typ wake_strong:slow wake_strong:fast"; \
	for run in $$runs; do bench=$${run%%:*}; corner=$${run##*:}; log=build/crossings/$$bench.$$corner.txt; \
	  echo "make: crossings $$bench at $$corner"; \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 >$$log 2>&1; \
	  if ! grep "^$$bench $$corner: \|^row" $$log || grep -q "not measured\|runs failed" $$log; then \
	    echo "make: $$bench gave no value at $$corner, see $$log"; exit 1; fi; \
	done

# Print the sizes that the netlists carry
sizing:
	$(PYTHON) sizing/devices.py
	$(PYTHON) sizing/match.py
	$(PYTHON) sizing/slicer.py

# Rewrite the README results table from the last sign-off run
results:
	$(PYTHON) doc/results_table.py build/signoff/bilowa/spec/values.csv "$(RUN)"

# Redraw the README plot from fresh ac runs
plots:
	$(PYTHON) doc/plot_gain.py
	$(PYTHON) doc/plot_psr.py

clean:
	rm -rf build
