# ------------------------------------------------------------------------------
# Makefile            samara-watch build, main job and tests
# ------------------------------------------------------------------------------

CONFIG  = signoff/samara_watch.toml
PYTHON ?= python3

.PHONY: all window deps netlists test signoff clean

all: window

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Main job: the whole monitor at typical, PGOOD against the rail
# ------------------------------------------------------------------------------

window: rtl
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
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) signoff

signoff: rtl
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
