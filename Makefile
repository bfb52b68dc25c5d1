SHELL := /bin/bash
CONFIG ?= signoff/hogback.toml
JOBS ?=
CORES := $(if $(JOBS),-j $(JOBS))

.PHONY: sim unit test

# whole oscillator at typical, no mismatch
sim:
	signoff sim $(CONFIG) vco --corner tt --samples 0 $(CORES)

unit:
	python3 -m pytest tests

# The verdict is read from the last line, so that SIGNOFF FAIL, SIGNOFF ERROR and a crash with no
# verdict all fail here.
test: unit
	@mkdir -p build
	signoff run $(CONFIG) $(CORES) 2>&1 | tee build/signoff_run.log
	@echo "Pending (signoff/pending):"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "no signoff/pending"; fi
	@verdict=$$(grep -v '^[[:space:]]*$$' build/signoff_run.log | tail -n 1); \
	if [[ "$$verdict" =~ ^SIGNOFF\ (PASS|OPEN)(\ |$$) ]]; then echo "verdict: $$verdict"; \
	else echo "verdict: $${verdict:-none}, so the check fails"; exit 1; fi
