# ----------------------------------------------------------------------------
# Makefile : set-up, layouts, PRBS run, tests and review runs
# ----------------------------------------------------------------------------

CONFIG   := signoff/margin_receiver.toml
SIM      := signoff sim $(CONFIG)
PYTHON   := python3
RUNS     := build/signoff/margin_receiver.sim
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all deps sources prbs plots model bathtub sensitivity test signoff pending review crossed kickback layouts snapshots pwell clean

all: test

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

sources:
	$(PYTHON) measure/prbs_source.py

# ----------------------------------------------------------------------------
# Main run: PRBS7 at 8 Gb/s, typical corner
# ----------------------------------------------------------------------------

prbs: deps layouts
	$(SIM) prbs --corner tt
	$(PYTHON) measure/eye_plot.py $(RUNS).prbs/spec/prbs/tt/prbs.txt doc/eye_tt.png

plots: deps layouts
	-$(SIM) ac
	$(PYTHON) measure/ac_plot.py doc/ac_corners.png \
	  $(foreach corner,tt ss_hot ss_cold ff_cold,$(corner)=$(RUNS).ac/spec/ac/$(corner)/ac.txt)

# ----------------------------------------------------------------------------
# Real-number lane model
# ----------------------------------------------------------------------------

MODEL_SOURCES := model/rx_lane_model.sv model/rx_lane_tb.sv model/main.cpp

model:
	@command -v verilator >/dev/null || { echo "verilator is not installed" >&2; exit 1; }
	@mkdir -p build/model
	verilator --cc --exe --build -O2 -j 3 --no-timing --top-module rx_lane_tb \
	  -CFLAGS -O2 -Mdir build/model $(MODEL_SOURCES)

# PRBS15 curves of the model at every corner, recorded in doc/ with their plots
bathtub: deps layouts model
	$(PYTHON) model/curves.py bathtub

sensitivity: deps layouts model
	$(PYTHON) model/curves.py sensitivity

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff: layouts model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "  none"

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts:
	@command -v klayout >/dev/null || { echo "klayout is not installed" >&2; exit 1; }
	$(KLAYOUT) layout/pwell_test.py
	$(KLAYOUT) layout/rx_pairs.py

snapshots: layouts
	@set -e; for cell in rx_tia_pair rx_ctle_pair; do \
	  echo "snapshot of $$cell"; \
	  $(KLAYOUT) layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png \
	    -rd width=700 -rd height=700; \
	done

pwell: layouts
	signoff run signoff/pwell_test.toml

# ----------------------------------------------------------------------------
# Design-review runs, recorded in doc/review_runs.txt
# ----------------------------------------------------------------------------

REVIEW_RUNS := stage_gbw:tt stage_gbw:ss_hot stage_gbw:ff_cold \
	tia_loop:tt tia_loop:ss_hot tia_loop:ss_cold tia_loop:ff_cold \
	ac:ss_hot ac:ss_cold ac:ff_cold \
	ctle_ac:tt ctle_ac:ss_hot ctle_ac:ss_cold ctle_ac:ff_cold \
	psrr:tt psrr:ss_hot psrr:ss_cold psrr:ff_cold \
	dcoc_sweep:ss_cold dc_loop:ss_cold offset:ss_cold startup:ss_cold \
	slicer_resolve:ss_cold

# A missed row exits 1 and is recorded like any other figure. A run that
# printed no figure, or a measure that found nothing, stops the target.
review: deps layouts
	@{ echo "# Written by 'make review' from signoff sim runs, drawn pairs extracted. Do not edit."; \
	  for run in $(REVIEW_RUNS); do \
	    bench=$${run%%:*}; corner=$${run##*:}; \
	    out=$$($(SIM) $$bench --corner $$corner 2>&1); status=$$?; \
	    if [ $$status -gt 1 ] || ! echo "$$out" | grep -Eq "^$$bench $$corner( mismatch)?: .*=" \
	       || echo "$$out" | grep -q "found nothing"; then echo "$$out" >&2; exit 1; fi; \
	    echo "$$out" | grep -v '^Not a sign-off'; \
	  done; \
	  out=$$($(MAKE) --no-print-directory kickback 2>&1) || { echo "$$out" >&2; exit 1; }; \
	  echo "$$out" | grep '^kick_mv'; \
	} > doc/review_runs.txt.new
	mv doc/review_runs.txt.new doc/review_runs.txt

# Crossed corners, outside CI, recorded in doc/crossed_runs.txt
CROSSED  := ff_hot_low ss_cold_bcs ff_cold_wcs ss_hot_high sf_cold fs_cold
CROSSING := ac well_bias dcoc_sweep slicer_resolve

crossed: deps layouts
	@{ echo "# Written by 'make crossed' from signoff sim runs, drawn pairs extracted. Do not edit."; \
	  for corner in $(CROSSED); do for bench in $(CROSSING); do \
	    signoff sim review/crossed.toml $$bench --corner $$corner 2>&1 \
	      | grep -E "^($$bench $$corner|row )" | grep -v "^row .*schematic of"; \
	  done; done; \
	} > doc/crossed_runs.txt.new
	mv doc/crossed_runs.txt.new doc/crossed_runs.txt

kickback: deps layouts
	-$(SIM) prbs --corner tt
	-$(SIM) prbs_held --corner tt
	$(PYTHON) measure/kickback.py $(RUNS).prbs/spec/prbs/tt/prbs.txt $(RUNS).prbs_held/spec/prbs_held/tt/prbs.txt

clean:
	rm -rf build spec
