# ------------------------------------------------------------------------------
# Makefile            samara-watch build, main job and tests
# ------------------------------------------------------------------------------

CONFIG  = signoff/samara_watch.toml
PYTHON ?= python3

.PHONY: all window deps netlists flow model plots test signoff edge-sweep mismatch-200 channel2-record clean

all: window

include rtl/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc

# ------------------------------------------------------------------------------
# Main job: the whole monitor at typical, PGOOD against the rail
# ------------------------------------------------------------------------------

window: rtl layout
	signoff sim $(CONFIG) window --corner tt --out build/window
	@grep "^walk:" build/window/spec/window/tt/run.log

# ------------------------------------------------------------------------------
# Set-up and generated netlists
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists:
	$(PYTHON) analog/divider.py

# ------------------------------------------------------------------------------
# Filter through the stock OpenROAD flow, trip model at typical
# ------------------------------------------------------------------------------

flow:
	$(PYTHON) flow/run.py

model: layout
	signoff sim $(CONFIG) model --corner tt --out build/model

# ------------------------------------------------------------------------------
# Datasheet curves from the last sign-off run, and the layout picture
# ------------------------------------------------------------------------------

plots: layout-plot
	$(PYTHON) doc/plots.py build/signoff/samara_watch/spec doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps rtl layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) signoff

# Every configuration in signoff/, the whole monitor first
signoff: rtl layout
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/comparator.toml || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Worst supply-edge positions (writes trip/edge_positions.toml; make -j3)
# ------------------------------------------------------------------------------

EDGE_FRACTIONS = 0.1 0.3 0.5 0.7 0.9
EDGE_SAMPLES   = 3
EDGE_CORNERS   = tt slow fast

edge-sweep: $(EDGE_CORNERS:%=build/edges/%.done)
	$(PYTHON) -m trip.edges $(foreach corner,$(EDGE_CORNERS),$(corner)=build/edges/$(corner)/spec/trip)

build/edges/%.done: build/layout/comparator.gds
	rm -rf build/edges/$*
	TRIP_EDGE_FRACTIONS="$(EDGE_FRACTIONS)" signoff sim $(CONFIG) trip --corner $* \
	    --samples $(EDGE_SAMPLES) --out build/edges/$* \
	    || echo "edge-sweep: signoff sim at $* ended nonzero (a row unmet on few samples, or a failure); trip.edges fails on any missing figure"
	touch $@

# ------------------------------------------------------------------------------
# Trip bench on 200 mismatch samples (background, about 4 CPU hours)
# ------------------------------------------------------------------------------

JOBS            ?= 4
MISMATCH_CORNER ?= fast

mismatch-200: rtl layout
	signoff sim $(CONFIG) trip --corner $(MISMATCH_CORNER) --samples 200 -j $(JOBS) \
	    --out build/mismatch-200-$(MISMATCH_CORNER)

# ------------------------------------------------------------------------------
# Channel 2 beyond CI: 20 samples at fast, the corners, latencies at slow
# (background, about 2 CPU hours; writes doc/channel2_record.rst)
# ------------------------------------------------------------------------------

RECORD        = record/channel2.toml
RECORD_FOLDER = build/channel2-record

# A missed row ends signoff sim nonzero; the record is written either way and
# fails only on a missing figure.
channel2-record: rtl layout
	rm -rf $(RECORD_FOLDER)
	-signoff sim $(RECORD) trip2 --corner fast --samples 20 -j $(JOBS) --out $(RECORD_FOLDER)/samples
	-signoff sim $(RECORD) trip2 returns2 --corner slow,fast -j $(JOBS) --out $(RECORD_FOLDER)/corners
	-signoff sim $(RECORD) step2 --corner slow --out $(RECORD_FOLDER)/latency
	$(PYTHON) doc/channel2_record.py $(RECORD_FOLDER) doc/channel2_record.rst

clean:
	rm -rf build
