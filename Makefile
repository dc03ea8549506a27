# Rouvane: benches, tests and sign-off
CONFIG := signoff/rouvane.toml
PYTHON := python3
BUILD := build/signoff/rouvane
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := outstage predriver inbuf

.PHONY: eye check test layout pictures signoff pending stimulus times clean

# The main job: the 25 Gb/s eye at the typical corner, with its plot
eye:
	signoff sim $(CONFIG) eye25 --corner tt --out build/eye
	$(PYTHON) bench/plot_eye.py --rate 25 build/eye/spec/eye25 doc/eye25_tt.png

# The tests: the measurement code, then the whole sign-off of every configuration
check: test layout signoff times pending

test:
	$(PYTHON) -m pytest -q tests

# Drawn core, from the klayout.db scripts
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

# Pictures of the drawn blocks for the documents
pictures: layout
	for block in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$block.gds doc/layout_$$block.png; done

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

times:
	$(PYTHON) bench/times.py $(BUILD)

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Generated bench inputs, committed with their generators
stimulus:
	$(PYTHON) bench/prbs.py --rate 25 bench/prbs25.inc
	$(PYTHON) bench/prbs.py --rate 32 bench/prbs32.inc
	$(PYTHON) bench/stress.py --probes bench/vce.inc

clean:
	rm -rf build
