# Bilowa

PYTHON ?= python3
SIGNOFF ?= signoff
RUN ?= the last `signoff run signoff/bilowa.toml`
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: wake test pytest signoff layout sizing results plots clean

# Run the wake bench at typical and print its figures
wake:
	$(SIGNOFF) sim signoff/bilowa.toml wake --corner typ

# Run the unit tests, then sign-off on every configuration
test: pytest layout signoff

# Draw every cell of layout/ into build/layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "make: magic layout/$*.tcl"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "make: layout/$*.tcl wrote no $@"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(RUNS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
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

clean:
	rm -rf build
