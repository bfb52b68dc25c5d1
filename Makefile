SHELL := /bin/bash
CONFIG ?= signoff/hogback.toml
JOBS ?=
CORES := $(if $(JOBS),-j $(JOBS))

.PHONY: sim unit test layout layout-png crossings startup-plot temperature-sweep tuning-linearity trim-table records
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# whole oscillator at typical, no mismatch
sim:
	signoff sim $(CONFIG) vco --corner tt --samples 0 $(CORES)

unit:
	python3 -m pytest tests

# Magic stays at its prompt after a script error and still exits 0, so the check is that the GDS
# was written again.
layout:
	@mkdir -p build/layout
	rm -f build/layout/hogback_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hogback_core.tcl </dev/null 2>&1 | tee build/layout/magic.log
	@test -s build/layout/hogback_core.gds || { echo "layout: no build/layout/hogback_core.gds"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/hogback_core.gds doc/hogback_core_layout.png

# Both configurations run, the models one and the drawn core's. Each verdict is read from the last
# line of its log, so that SIGNOFF FAIL, SIGNOFF ERROR and a crash with no verdict all fail here.
SIGNOFF_CONFIGS := signoff/hogback.toml signoff/hogback_core.toml

test: unit layout
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config $(CORES) 2>&1 | tee build/signoff_run_$$(basename $$config .toml).log; \
	done
	@echo "Pending (signoff/pending):"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "no signoff/pending"; fi
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		log=build/signoff_run_$$(basename $$config .toml).log; \
		verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1); \
		if [[ "$$verdict" =~ ^SIGNOFF\ (PASS|OPEN)(\ |$$) ]]; then echo "$$config verdict: $$verdict"; \
		else echo "$$config verdict: $${verdict:-none}, so the check fails"; status=1; fi; \
	done; \
	exit $$status

# Short benches at the corner crossings and the trim table, run once outside CI. The report is
# written even when runs fail, and then make fails too.
crossings: layout
	python3 crossings/run.py --out build/crossings --jobs 2
	python3 crossings/report.py build/crossings doc/crossings.md

# start-up bench at typical on the extracted core, then its plot
startup-plot: layout
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out build/startup $(CORES)
	python3 doc/plots/startup_plot.py build/startup/spec/startup/tt/startup.txt doc/startup.png

# Records made with the model, outside CI. Each runs the model bench at tt, slow and fast for the
# parameters (and the drift or trim bench for the transistor points), three runs at a time, and
# writes a CSV, a PNG and a summary under doc/records.
temperature-sweep: layout
	python3 model/records.py temperature

tuning-linearity: layout
	python3 model/records.py tuning

trim-table: layout
	python3 model/records.py trim

records: layout
	python3 model/records.py temperature tuning trim
