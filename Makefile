# ------------------------------------------------------------------------------
# Makefile   Hoyda build, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
CONFIG := signoff/hoyda.toml
export TMPDIR := /tmp

# a bench that fails inside a pipe fails the target
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all venv test unit signoff deck run-table step-study demo plots crossings release-sweep behavioural wire-margins spacing-sources band-step line-sensitivity stage-edges spacing-seeds clean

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

# one bench deck by hand at the typical header of HOYDA_CORNER (tt by default): the deck in
# build/deck/NAME/ includes that header and every cell of analog/ after its title line, and
# finds there the stimulus files benches/NAME_*.inc that it includes, so it can be edited and
# run again there with ngspice
NAME ?= divider
DECK := build/deck/$(NAME)
deck: venv
	test -f benches/$(NAME).sp
	rm -rf $(DECK)
	mkdir -p $(DECK)
	$(PYTHON) -c 'from hoyda import spice; print(spice.header(), end="")' > $(DECK)/header.sp
	$(PYTHON) -c 'from hoyda import spice; print(spice.cells())' > $(DECK)/cells.sp
	sed '1a .include header.sp\n.include cells.sp' benches/$(NAME).sp > $(DECK)/$(NAME).sp
	$(if $(wildcard benches/$(NAME)_*.inc),cp benches/$(NAME)_*.inc $(DECK)/)
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' \
	  "$${PDK_ROOT:-/opt/pdk}" > $(DECK)/.spiceinit
	cd $(DECK) && ngspice -b $(NAME).sp > $(NAME).log 2>&1
	grep -E '^ *[A-Za-z_][A-Za-z0-9_]* *= ' $(DECK)/$(NAME).log
	! grep -E '^ *(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted' $(DECK)/$(NAME).log
	grep -q run_complete $(DECK)/$(NAME).log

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
	mkdir -p build/plots
	HOYDA_CORNER=tt SIGNOFF_DIR=build/plots/line $(PYTHON) benches/line.py > build/plots/line.txt
	$(PYTHON) benches/plot_tuning.py build/plots/line.txt --output doc/tuning_curves.png

# one-device offsets of the line stage and bias at the tt lock points, outside CI
line-sensitivity: venv
	HOYDA_CORNER=tt $(PYTHON) benches/line_sensitivity.py --folder build/line_sensitivity

# rise and fall delay of one line stage at the tt, ss and ff lock points, outside CI; each
# corner's lock points come from a line bench run of that corner, made again once a cell or
# the line bench changes (about 5, 7 and 14 core-minutes), then 1 to 2 for the stages
EDGES := build/stage_edges
EDGE_CORNERS = tt ss ff
$(EDGES)/line_%.txt: analog/*.sp benches/line.py
	mkdir -p $(EDGES)
	HOYDA_CORNER=$* SIGNOFF_DIR=$(EDGES)/line_$* $(PYTHON) benches/line.py > $@.part
	mv $@.part $@

stage-edges: venv $(foreach corner,$(EDGE_CORNERS),$(EDGES)/line_$(corner).txt)
	for corner in $(EDGE_CORNERS); do \
	  HOYDA_CORNER=$$corner $(PYTHON) benches/stage_edges.py --line $(EDGES)/line_$$corner.txt \
	    --folder $(EDGES)/edges_$$corner; \
	done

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
# mismatch. Every bench reads the point's header through SIGNOFF_HEADER, and every deck that it
# wrote must hold each line of that header, so temperature, supply and passives are the
# crossing's. A bench that fails does not stop the others, and the target fails at the end.
CROSSINGS := $(CURDIR)/build/crossings
crossings: venv
	failed=""; \
	for point in "ss -40 0.665 0.8" "ff 125 0.665 1.2"; do \
	  set -- $$point; \
	  place=$(CROSSINGS)/$$1; \
	  rm -rf $$place; mkdir -p $$place; \
	  head=$$place/header.sp; \
	  printf '.include %s/asap7/models/ngspice/7nm_%s.pm\n.temp %s\n.param vdd=%s\n.param rscale=%s cscale=%s wscale=1.0\n' \
	    "$${PDK_ROOT:-/opt/pdk}" "$$(echo $$1 | tr a-z A-Z)" $$2 $$3 $$4 $$4 > $$head; \
	  label="$$1 $$2 C $$3 V"; \
	  export SIGNOFF_HEADER=$$head HOYDA_CORNER=$$1 HOYDA_VDD=$$3; \
	  SIGNOFF_DIR=$$place/line $(PYTHON) benches/line.py \
	    | sed "s/^/$$label line: /" || failed="$$failed, $$label line"; \
	  SIGNOFF_DIR=$$place/dcc $(PYTHON) benches/dcc.py --seeds 0 --workers 1 \
	    | sed "s/^/$$label dcc: /" || failed="$$failed, $$label dcc"; \
	  SIGNOFF_DIR=$$place/pump $(PYTHON) benches/pump.py \
	    | sed "s/^/$$label pump: /" || failed="$$failed, $$label pump"; \
	  for fref in 2.4 4.0; do \
	    SIGNOFF_DIR=$$place/divider_$$fref SIGNOFF_FREF_GHZ=$$fref $(PYTHON) benches/divider.py \
	      | sed "s/^/$$label divider $$fref: /" || failed="$$failed, $$label divider $$fref"; \
	  done; \
	  SIGNOFF_DIR=$$place/interp $(PYTHON) benches/interp.py \
	    | sed "s/^/$$label interp: /" || failed="$$failed, $$label interp"; \
	  for bench in line dcc pump divider_2.4 divider_4.0 interp; do \
	    decks=$$(find $$place/$$bench -name '*.sp' 2>/dev/null || true); \
	    [ -n "$$decks" ] || failed="$$failed, $$label $$bench wrote no deck"; \
	    for deck in $$decks; do \
	      while read -r line; do \
	        grep -Fxq -- "$$line" $$deck || failed="$$failed, $$label $$deck lacks '$$line'"; \
	      done < $$head; \
	    done; \
	    echo "$$label $$bench: $$(echo $$decks | wc -w) decks checked against $$head"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed: $${failed#, }" >&2; exit 1; fi

# margin of every binding row at wscale 1 and 2, every corner, recorded in doc/wire_margins.rst
# (about 410 to 450 core-minutes); BENCHES and CORNERS narrow it, JOBS is signoff's cores
BENCHES = $(shell $(PYTHON) -m hoyda.margins --config $(CONFIG) benches)
CORNERS = tt ss ff
JOBS = 4
WIRES := build/wire_margins
WIRE_RECORD = doc/wire_margins.rst
WIRE_SECTION = 8
wire-margins: venv
	mkdir -p $(WIRES)
	for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do \
	    for load in 1 2; do \
	      run=$(WIRES)/$${bench}_$${corner}_w$$load; \
	      rm -f $$run.log $$run.time $$run.rc; \
	      status=0; \
	      /usr/bin/time -f "%U %S" -o $$run.time signoff sim -j $(JOBS) --out $$run $(CONFIG) $$bench \
	        --corner $$corner --at wscale=$$load > $$run.log 2>&1 || status=$$?; \
	      echo $$status > $$run.rc; \
	      echo "$$bench $$corner wscale $$load: exit $$status, user and system $$(tail -n 1 $$run.time) s"; \
	    done; \
	  done; \
	done
	$(PYTHON) -m hoyda.margins --config $(CONFIG) record --runs $(WIRES) --benches "$(BENCHES)" \
	  --corners "$(CORNERS)" --section $(WIRE_SECTION) --out $(WIRE_RECORD)

# sources of the phase spacing error at tt, outside CI: mismatch in the line only, in the
# phase buffers only, the detector held with tap 8 - tap 0 = T + 4 ps, and no mismatch
spacing-sources: venv
	for run in "line --mismatch line" "buffers --mismatch buffers" "held --held-error-ps 4" "nominal --seeds 0"; do \
	  set -- $$run; name=$$1; shift; \
	  HOYDA_CORNER=tt SIGNOFF_DIR=build/spacing/sources_$$name $(PYTHON) benches/spacing.py "$$@" | sed "s/^/$$name: /"; \
	done

# the spacing bench over seeds 1 to 32 at tt, ss and ff, both duties, outside CI; the record
# doc/spacing_seeds.rst is generated from the three logs
SWEEP_SEEDS   ?= $(shell seq 1 32)
SWEEP_WORKERS ?= 8
spacing-seeds: venv
	mkdir -p build/spacing
	for corner in tt ss ff; do \
	  HOYDA_CORNER=$$corner SIGNOFF_DIR=build/spacing/seeds_$$corner $(PYTHON) benches/spacing.py \
	    --seeds $(SWEEP_SEEDS) --workers $(SWEEP_WORKERS) > build/spacing/seeds_$$corner.log 2>&1 \
	    || echo "spacing bench at $$corner exited with an error; the record lists its failures"; \
	done
	$(PYTHON) benches/spacing_record.py --tree "the tree of commit $$(git rev-parse --short HEAD), $$(date +%F)" \
	  tt=build/spacing/seeds_tt.log ss=build/spacing/seeds_ss.log ff=build/spacing/seeds_ff.log > doc/spacing_seeds.rst

# band 3 to 4 and back in lock at tt, 2.4 GHz, one half unit each four clk_div periods in the
# logic's order, outside CI (whole core on transistors)
band-step: venv
	mkdir -p build/bandstep
	HOYDA_CORNER=tt SIGNOFF_DIR=build/bandstep/tt_2.4 $(PYTHON) benches/bandstep.py --fref-ghz 2.4 \
	  --plot build/bandstep/band_step.png

clean:
	rm -rf build
