# Rouvane: benches, tests and sign-off
CONFIG := signoff/rouvane.toml
PYTHON := python3
BUILD := build/signoff/rouvane
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := outstage predriver inbuf

.PHONY: eye check test layout pictures signoff pending stimulus times crossings clean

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
	$(PYTHON) bench/times.py $(BUILD) $(LAYOUTS:%=build/signoff/%)

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Crossed corners, outside the sign-off (make -j8 crossings)
CROSSING_CONFIG := signoff/crossings/rouvane.toml
PROCESS_CROSSINGS := cold fast_hot_low slow_devices_fast_passives fast_devices_slow_passives
RAIL_CROSSINGS := rails_high rails_low
BLOCK_BENCHES := outstage_ac predriver_ac inbuf_s11 ac s11 stb trim ends eye25
CROSSING_RUNS := $(foreach corner,$(PROCESS_CROSSINGS) $(RAIL_CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),build/crossings/$(bench)@$(corner).log)) \
  $(foreach corner,$(PROCESS_CROSSINGS),build/crossings/startup@$(corner).log)

crossings: $(CROSSING_RUNS)
	@grep -h "^row " $^ | sort

build/crossings/%.log: | layout
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1 || (tail -n 5 $@; exit 1)

# Generated bench inputs, committed with their generators
stimulus:
	$(PYTHON) bench/prbs.py --rate 25 bench/prbs25.inc
	$(PYTHON) bench/prbs.py --rate 32 bench/prbs32.inc
	$(PYTHON) bench/stress.py --probes bench/vce.inc

clean:
	rm -rf build
