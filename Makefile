# Bilowa

PYTHON ?= python3
SIGNOFF ?= signoff
RUN ?= the last `signoff run signoff/bilowa.toml`
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: wake test pytest signoff sizing results plots clean

# Run the wake bench at typical and print its figures
wake:
	$(SIGNOFF) sim signoff/bilowa.toml wake --corner typ

# Run the unit tests, then sign-off on every configuration
test: pytest signoff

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
