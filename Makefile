# BAUXITE-SPAN build and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bauxite_span.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RESULTS := build/results

BLOCKS := bauxite_bias bauxite_input bauxite_summing bauxite_output bauxite_miller bauxite_mode bauxite_span
NETLISTS := $(BLOCKS:%=analog/%.spice)

.PHONY: all main test clean

# Sources
all: $(NETLISTS)
	@for netlist in $(NETLISTS); do \
	  block=$$(basename $$netlist .spice); \
	  grep -qiE "^\.subckt[[:space:]]+$$block([[:space:]]|$$)" $$netlist \
	    || { echo "$$netlist does not define subcircuit $$block"; exit 1; }; \
	done
	@echo "netlists present: $(BLOCKS)"

analog/%.spice:
	@echo "missing netlist $@"; exit 1

# Main figures at typical, both modes
# No --at here: the rows' own lists run both modes and judge each row in its own mode,
# where --at fast=0,1 would hold ugb_fast to 8 MHz on the low-mode run as well.
main: all
	@code=0; \
	for bench in follower loop; do \
	  echo "== signoff sim $(CONFIG) $$bench --corner tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || code=1; \
	done; \
	exit $$code

# Whole sign-off on every configuration
test: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@failed=""; verdicts=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -rf $(RESULTS)/$$name; mkdir -p $(RESULTS)/$$name; \
	  echo "== signoff run $$config"; \
	  code=0; $(SIGNOFF) run $$config 2>&1 | tee $(RESULTS)/$$name/run.log || code=$$?; \
	  cp build/signoff/$$name/report.json build/signoff/$$name/spec/table.md $(RESULTS)/$$name/ \
	    || failed="$$failed $$name"; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$name/report.json | tee $(RESULTS)/$$name/bench_times.txt \
	    || failed="$$failed $$name"; \
	  verdict=$$(tail -n 1 $(RESULTS)/$$name/run.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) test $$code -eq 0 || failed="$$failed $$name" ;; \
	    *) failed="$$failed $$name" ;; \
	  esac; \
	  verdicts="$$verdicts$$name: $$verdict"$$'\n'; \
	done; \
	echo "== signoff/pending"; \
	if test -f signoff/pending; then cat signoff/pending; else echo "(no pending list)"; fi; \
	echo "== verdicts"; \
	printf '%s' "$$verdicts" | tee $(RESULTS)/verdicts.txt; \
	if test -n "$$failed"; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf build
