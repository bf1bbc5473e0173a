# =============================================================================
# Makefile    Build, tests, sign-off and recorded runs
# =============================================================================

PYTHON  ?= python3
CORNER  ?= tt
RUNS    := build/run

export LABSWEET_CORNER := $(CORNER)

.PHONY: all cosim layout layout-png demo test pytest signoff pending records records-cal records-model clean

all: cosim

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

cosim:
	$(MAKE) -C rtl cosim

# Drawn blocks, written to build/layout. The first of PYTHON_EXE, the EDA
# python and python3 that imports klayout draws them.
ifeq ($(origin KLAYOUT_PYTHON),undefined)
KLAYOUT_PYTHON := $(shell for candidate in "$$PYTHON_EXE" /opt/eda/bin/python python3; do \
  [ -n "$$candidate" ] && "$$candidate" -c "import klayout.db" >/dev/null 2>&1 && { echo "$$candidate"; break; }; \
  done)
endif

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: no python with the klayout module (set PYTHON_EXE)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/ds_core.py
	$(KLAYOUT_PYTHON) layout/g3_sensor.py

layout-png:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-png: no python with the klayout module (set PYTHON_EXE)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/ds_core.py --png doc/img/ds_core_layout.png
	$(KLAYOUT_PYTHON) layout/g3_sensor.py --png doc/img/g3_sensor_layout.png

# -----------------------------------------------------------------------------
# Main job: calibrate the whole stage at one corner, then measure IM3
# -----------------------------------------------------------------------------

demo: cosim
	LABSWEET_RUN=$(RUNS)/demo_$(CORNER) $(PYTHON) benches/im3.py

# -----------------------------------------------------------------------------
# Tests: measurement code, then sign-off on every configuration
# -----------------------------------------------------------------------------

test: cosim layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, printed in turn when
# all have ended: the drawn blocks' checks take about a minute, which the
# stage's run no longer waits for. A run with no exit status fails.
SIGNOFF_LOGS := build/signoff-logs

signoff:
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  rc=$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "signoff run $$config: exit status $$rc"; status=1; }; \
	done; exit $$status

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Recorded runs, too long for CI (results in doc/records)
# -----------------------------------------------------------------------------

records: cosim layout
	mkdir -p doc/records
	{ echo "# cal.py --with-enable at $(CORNER), schematic: cal_start rises with enable, then pulses again"; \
	  LABSWEET_RUN=$(RUNS)/cal_enable_$(CORNER) $(PYTHON) benches/cal.py --with-enable; } \
	  > doc/records/cal_enable_$(CORNER).txt
	signoff extract signoff/ds_core.toml ds_core
	LABSWEET_EXTRACTED=1 LABSWEET_RUN=$(RUNS)/im3_paths_$(CORNER) $(PYTHON) benches/im3_paths.py --out doc/records

# The calibration's code against time at one corner, drawn blocks extracted
records-cal: cosim layout
	mkdir -p doc/records
	signoff extract signoff/ds_core.toml ds_core
	signoff extract signoff/g3_sensor.toml g3_sensor
	LABSWEET_EXTRACTED=1 LABSWEET_RUN=$(RUNS)/cal_trace_$(CORNER) $(PYTHON) benches/cal.py \
	  --trace doc/records/cal_trace_$(CORNER).txt

# The model's long records at one corner, the drawn core extracted
records-model: layout
	mkdir -p doc/records
	signoff extract signoff/ds_core.toml ds_core
	LABSWEET_EXTRACTED=1 LABSWEET_RUN=$(RUNS)/model_$(CORNER) $(PYTHON) benches/model.py --records doc/records

clean:
	rm -rf build
