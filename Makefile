# ------------------------------------------------------------------------------
# Makefile   Hoyda build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
CONFIG := signoff/hoyda.toml
export TMPDIR := /tmp

.PHONY: all venv test unit signoff demo plots crossings release-sweep behavioural clean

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

# closed loop at tt, 4.0 GHz, with its lock transient
demo: venv
	$(PYTHON) benches/loop.py --fref-ghz 4.0 --plot doc/lock_transient.png

# tuning curves from the line bench at tt
plots: venv
	$(PYTHON) benches/plot_tuning.py doc/tuning_curves.png

# loop enable released at three instants over one period, tt 4.0 GHz
release-sweep: venv
	for phase in 0.1 0.45 0.8; do \
	  SIGNOFF_DIR=build/loop/release_$$phase $(PYTHON) benches/loop.py --fref-ghz 4.0 --step-ps 2 --release $$phase | sed "s/^/release $$phase: /"; \
	done

# closed loop on behavioural blocks, for development only
behavioural: venv
	HOYDA_BEHAVIOURAL=all $(PYTHON) benches/loop.py --fref-ghz 4.0 --band 0

# block benches at the crossings of the ranges, outside CI
crossings: venv
	for point in "ss -40 0.665" "ff 125 0.665"; do \
	  set -- $$point; \
	  HOYDA_CORNER=$$1 HOYDA_TEMP=$$2 HOYDA_VDD=$$3 $(PYTHON) benches/line.py | sed "s/^/$$1 $$2 C $$3 V: /"; \
	done

clean:
	rm -rf build
