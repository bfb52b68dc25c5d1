SHELL := /bin/bash
CONFIG ?= signoff/hogback.toml
JOBS ?=
CORES := $(if $(JOBS),-j $(JOBS))

.PHONY: sim unit test layout extract mim-case layout-png crossings startup-plot temperature-sweep tuning-linearity trim-table records
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TECH_MAGICRC := build/tech/sky130A.magicrc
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

# C-only extraction with the MIM plane between metal3 and metal4, simulated by signoff, and one
# with the kit's technology for the wiring table
extract: layout
	layout/mim_tech.sh build/tech
	@mkdir -p build/extracted_own
	rm -f build/extracted_own/hogback_core.spice
	EXTRACT_GDS=build/layout/hogback_core.gds EXTRACT_CELL=hogback_core \
	EXTRACT_SCHEMATIC=spice/hogback_core.spice EXTRACT_OUT=build/extracted_own/hogback_core.spice \
	magic -dnull -noconsole -rcfile $(TECH_MAGICRC) layout/extract.tcl </dev/null 2>&1 | tee build/extracted_own/magic.log
	@test -s build/extracted_own/hogback_core.spice || { echo "extract: no build/extracted_own/hogback_core.spice"; exit 1; }
	@mkdir -p build/extracted_kit
	rm -f build/extracted_kit/hogback_core.spice
	EXTRACT_GDS=build/layout/hogback_core.gds EXTRACT_CELL=hogback_core \
	EXTRACT_SCHEMATIC=spice/hogback_core.spice EXTRACT_OUT=build/extracted_kit/hogback_core.spice \
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null > build/extracted_kit/magic.log 2>&1
	python3 layout/wiring.py build/extracted_kit/hogback_core.spice build/extracted_own/hogback_core.spice

# one 17 um MIM extracted with the kit's technology and with the corrected one
mim-case:
	layout/mim_tech.sh build/tech
	@mkdir -p build/mim_case
	rm -f build/mim_case/kit.txt build/mim_case/corrected.txt
	MIM_CASE_OUT=build/mim_case magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_case.tcl </dev/null > build/mim_case/kit.log 2>&1
	MIM_CASE_OUT=build/mim_case magic -dnull -noconsole -rcfile $(TECH_MAGICRC) layout/mim_case.tcl </dev/null > build/mim_case/corrected.log 2>&1
	@test -s build/mim_case/kit.txt || { echo "mim-case: no result with the kit's technology, see build/mim_case/kit.log"; exit 1; }
	@test -s build/mim_case/corrected.txt || { echo "mim-case: no result with the corrected technology, see build/mim_case/corrected.log"; exit 1; }
	@cat build/mim_case/kit.txt build/mim_case/corrected.txt

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/hogback_core.gds doc/hogback_core_layout.png

# Both configurations run, the models one and the drawn core's. Each verdict is read from the last
# line of its log, so that SIGNOFF FAIL, SIGNOFF ERROR and a crash with no verdict all fail here.
SIGNOFF_CONFIGS := signoff/hogback.toml signoff/hogback_core.toml

test: unit extract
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
crossings: extract
	python3 crossings/run.py --out build/crossings --jobs 2
	python3 crossings/report.py build/crossings doc/crossings.md

# start-up bench at typical on the extracted core, then its plot
startup-plot: extract
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out build/startup $(CORES)
	python3 doc/plots/startup_plot.py build/startup/spec/startup/tt/startup.txt doc/startup.png

# Records made with the model, outside CI. Each runs the model bench at tt, slow and fast for the
# parameters (and the drift or trim bench for the transistor points), three runs at a time, and
# writes a CSV, a PNG and a summary under doc/records.
temperature-sweep: extract
	python3 model/records.py temperature

tuning-linearity: extract
	python3 model/records.py tuning

trim-table: extract
	python3 model/records.py trim

records: extract
	python3 model/records.py temperature tuning trim
