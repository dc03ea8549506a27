# Rouvane: benches, tests and sign-off
CONFIG := signoff/rouvane.toml
PYTHON := python3
BUILD := build/signoff/rouvane
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := outstage predriver inbuf decoupling casbias trimdac bias biasamp

.PHONY: eye check test layout pictures curves model signoff pending stimulus times crossings interconnect package settled clean

# The main job: the 25 Gb/s eye at the typical corner, with its plot
eye:
	signoff sim $(CONFIG) eye25 --corner tt --out build/eye
	$(PYTHON) bench/plot_eye.py --rate 25 build/eye/spec/eye25 doc/eye25_tt.png

# The tests: the layouts, the measurement code and the lane's budgets, then the
# whole sign-off of every configuration
check: layout test signoff times pending

test:
	$(PYTHON) -m pytest -q tests

# Drawn core, from the klayout.db scripts
layout: $(LAYOUTS:%=build/gds/%.gds)

# The kit's PCell library writes and deletes fixed names in the temporary
# folder as it loads, so two builds at once (planted faults) need a folder each.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@echo "$(KLAYOUT_PYTHON) layout/$*.py $@"
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT_PYTHON) layout/$*.py $@; status=$$?; rm -rf $$folder; exit $$status

# Pictures of the drawn blocks for the documents
pictures: layout
	for block in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$block.gds doc/layout_$$block.png; done

# Long records and sweeps through the model (make -j8 model), outside the sign-off
MODEL_CORNERS := tt slow fast cold
MODEL_RUNS := $(MODEL_CORNERS:%=build/model/%/done) build/model/vcc/done

model: $(MODEL_RUNS)
	$(PYTHON) -m model.record build/model doc

build/model/%/done: | layout
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner $* --out build/model/$* > build/model/$*.log 2>&1 || (tail -n 5 build/model/$*.log; exit 1)
	touch $@

# vcc from 2.30 to 2.45 V at 0 C, where the level servo has the least room
build/model/vcc/done: | layout
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner cold --at vdd=2.30,2.35,2.40,2.45 --out build/model/vcc > build/model/vcc.log 2>&1 || (tail -n 5 build/model/vcc.log; exit 1)
	touch $@

# Typical curves of the datasheet from the sign-off run
curves:
	$(PYTHON) bench/plot_eye.py --rate 25 --title "Rouvane, 25 Gb/s PRBS7, tt, extracted core" $(BUILD)/spec/eye25/tt doc/eye25_tt.png
	$(PYTHON) bench/plot_eye.py --rate 25 --title "Rouvane, 25 Gb/s PRBS7, slow, extracted core" $(BUILD)/spec/eye25/slow doc/eye25_slow.png

# Every configuration at once, each run's log printed at the end. signoff gives
# each planted fault an equal share of its runs, so with three faults and 8 runs
# the eye25 rerun would take two rounds; 12 runs give each fault four.
# rouvane comes first, as it takes by far the longest.
SIGNOFF_CONFIGS := rouvane $(filter-out rouvane,$(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))
SIGNOFF_RUNS := 12

signoff: layout
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory -k -j4 $(SIGNOFF_CONFIGS:%=build/logs/signoff-%.log); status=$$?; \
	  for config in $(SIGNOFF_CONFIGS); do echo "== signoff run signoff/$$config.toml"; cat build/logs/signoff-$$config.log; done; \
	  exit $$status

build/logs/signoff-%.log: FORCE
	signoff run -j $(SIGNOFF_RUNS) signoff/$*.toml > $@ 2>&1

FORCE:

times:
	$(PYTHON) bench/times.py $(BUILD) $(LAYOUTS:%=build/signoff/%)

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Crossed corners, outside the sign-off (make -j8 crossings)
CROSSING_CONFIG := signoff/crossings/rouvane.toml
PROCESS_CROSSINGS := cold fast_hot_low slow_devices_fast_passives fast_devices_slow_passives fast_hot_high slow_cold_high
RAIL_CROSSINGS := rails_high rails_low
BLOCK_BENCHES := outstage_ac predriver_ac inbuf_s11 casbias_dc trimdac_fullscale bias_master biasamp_gain decoupling_ac ac s11 stb trim ends eye25
CROSSING_RUNS := $(foreach corner,$(PROCESS_CROSSINGS) $(RAIL_CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),build/crossings/$(bench)@$(corner).log)) \
  $(foreach corner,$(PROCESS_CROSSINGS),build/crossings/startup@$(corner).log)

crossings: $(CROSSING_RUNS)
	@grep -h "^row " $^ | sort

build/crossings/%.log: | layout
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1 || (tail -n 5 $@; exit 1)

# Interconnect between each output pad and the modulator, outside the sign-off
# (make -j8 interconnect). A point is CORNER_INTERCONNECT_SERIES in pH: the
# series coil is kept at 225 pH or retuned so that the two add up to 225 pH,
# down to 25 pH. A run that fails is recorded in the table, not stopped.
INTERCONNECT_POINTS := 0_225 100_225 100_125 200_225 200_25 300_225 300_25
INTERCONNECT_RUNS := $(foreach corner,slow fast,$(INTERCONNECT_POINTS:%=build/interconnect/$(corner)_%.log))

interconnect: $(INTERCONNECT_RUNS)
	$(PYTHON) bench/interconnect.py build/interconnect doc/interconnect.rst

build/interconnect/%.log: | layout
	@mkdir -p build/interconnect
	-signoff sim $(CONFIG) eye25 ac --corner $(word 1,$(subst _, ,$*)) --at interconnect=$(word 2,$(subst _, ,$*))p --at series=$(word 3,$(subst _, ,$*))p --out build/interconnect/$* > $@ 2>&1

# A capacitor across the load rail pins, eye25 at fast, outside the sign-off
# (make -j4 package). A point is the capacitance in pF. Its run ends non-zero
# when a row such as the ripple is missed, which the table records; a run
# that gave no values fails the table's script.
PACKAGE_CAPS := 50 100 150 300
PACKAGE_RUNS := $(PACKAGE_CAPS:%=build/package/%.log)

package: $(PACKAGE_RUNS)
	$(PYTHON) bench/package.py build/package doc/package.rst

build/package/%.log: | layout
	@mkdir -p build/package
	-signoff sim $(CONFIG) eye25 --corner fast --at package_cap=$*p --out build/package/$* > $@ 2>&1

# Eight PRBS7 periods at tt and fast, for the settled levels (make -j2 settled)
RECORDS_CONFIG := signoff/records/rouvane.toml

settled: build/settled/tt/done build/settled/fast/done
	$(PYTHON) bench/settled.py build/settled doc/settled.rst

build/settled/%/done: | layout
	@mkdir -p build/settled
	signoff sim $(RECORDS_CONFIG) settle25 --corner $* --out build/settled/$* > build/settled/$*.log 2>&1 || (tail -n 5 build/settled/$*.log; exit 1)
	touch $@

# Generated bench inputs, committed with their generators
stimulus:
	$(PYTHON) bench/prbs.py --rate 25 bench/prbs25.inc
	$(PYTHON) bench/prbs.py --rate 25 --periods 8 bench/prbs25_long.inc
	$(PYTHON) bench/prbs.py --rate 32 bench/prbs32.inc
	$(PYTHON) bench/stress.py --probes bench/vce.inc

clean:
	rm -rf build
