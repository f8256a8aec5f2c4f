# ------------------------------------------------------------------------------
# Makefile   Hoyda build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
CONFIG := signoff/hoyda.toml
export TMPDIR := /tmp

# a bench that fails inside a pipe fails the target
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all venv test unit signoff run-table step-study demo plots crossings release-sweep behavioural spacing-sources clean

all: test

# environment
venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# measurement tests and sign-off
unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

test: unit signoff

# core-minutes of each bench in the last sign-off run
run-table: venv
	$(PYTHON) -m hoyda.runtable build/signoff/hoyda

# every printed figure of the block and loop benches at their time step and at half of it, tt
STUDY := build/step
step-study: venv
	for scale in 1 0.5; do \
	  SIGNOFF_DIR=$(STUDY)/line_$$scale $(PYTHON) benches/line.py --step-scale $$scale | sed "s/^/line x$$scale: /"; \
	  SIGNOFF_DIR=$(STUDY)/pump_$$scale $(PYTHON) benches/pump.py --step-scale $$scale | sed "s/^/pump x$$scale: /"; \
	  $(PYTHON) benches/interp.py --folder $(STUDY)/interp_$$scale --step-scale $$scale | sed "s/^/interp x$$scale: /"; \
	  for fref in 2.4 4.0; do \
	    SIGNOFF_FREF_GHZ=$$fref $(PYTHON) benches/divider.py --folder $(STUDY)/divider_$${fref}_$$scale \
	      --step-scale $$scale | sed "s/^/divider $$fref x$$scale: /"; \
	    SIGNOFF_DIR=$(STUDY)/loop_$${fref}_$$scale $(PYTHON) benches/loop.py --fref-ghz $$fref \
	      --step-scale $$scale | sed "s/^/loop $$fref x$$scale: /"; \
	  done; \
	done

# closed loop at tt, 4.0 GHz, with its lock transient
demo: venv
	$(PYTHON) benches/loop.py --full --fref-ghz 4.0 --plot doc/lock_transient.png

# tuning curves from the line bench at tt
plots: venv
	$(PYTHON) benches/plot_tuning.py doc/tuning_curves.png

# loop enable released at three instants over one period, tt 4.0 GHz
release-sweep: venv
	for phase in 0.1 0.45 0.8; do \
	  SIGNOFF_DIR=build/loop/release_$$phase $(PYTHON) benches/loop.py --full --fref-ghz 4.0 --release $$phase | sed "s/^/release $$phase: /"; \
	done

# closed loop on behavioural blocks, for development only
behavioural: venv
	HOYDA_BEHAVIOURAL=all $(PYTHON) benches/loop.py --full --fref-ghz 4.0 --band 0

# block benches at the crossings of the ranges, outside CI
# (SS cold and FF hot at 0.665 V, each with the other corner's passives); the corrector without
# mismatch
crossings: venv
	mkdir -p build/crossings
	for point in "ss -40 0.665 0.8" "ff 125 0.665 1.2"; do \
	  set -- $$point; \
	  head=$(CURDIR)/build/crossings/$$1.head; \
	  printf '.include %s/asap7/models/ngspice/7nm_%s.pm\n.temp %s\n.param vdd=%s\n.param rscale=%s cscale=%s wscale=1.0\n' \
	    "$${PDK_ROOT:-/opt/pdk}" "$$(echo $$1 | tr a-z A-Z)" $$2 $$3 $$4 $$4 > $$head; \
	  HOYDA_CORNER=$$1 HOYDA_TEMP=$$2 HOYDA_VDD=$$3 $(PYTHON) benches/line.py | sed "s/^/$$1 $$2 C $$3 V: /"; \
	  SIGNOFF_HEADER=$$head SIGNOFF_DIR=$(CURDIR)/build/crossings/dcc_$$1 HOYDA_CORNER=$$1 HOYDA_VDD=$$3 \
	    $(PYTHON) benches/dcc.py --seeds 0 | sed "s/^/$$1 $$2 C $$3 V dcc: /"; \
	done

# sources of the phase spacing error at tt, outside CI: mismatch in the line only, in the
# phase buffers only, the detector held with tap 8 - tap 0 = T + 4 ps, and no mismatch
spacing-sources: venv
	for run in "line --mismatch line" "buffers --mismatch buffers" "held --held-error-ps 4" "nominal --seeds 0"; do \
	  set -- $$run; name=$$1; shift; \
	  HOYDA_CORNER=tt SIGNOFF_DIR=build/spacing/sources_$$name $(PYTHON) benches/spacing.py "$$@" | sed "s/^/$$name: /"; \
	done

clean:
	rm -rf build
