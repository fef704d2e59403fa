# Self-tuned filter build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sar gmid sizing test check signoff tune plots merit crossing montecarlo layout extracted clean

comma := ,
space := $(subst ,, )

all: sar

# Python packages
deps: build/.deps
build/.deps: requirements.txt
	@echo "installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# SAR for co-simulation
sar: build/sar/tune_sar
build/sar/tune_sar: rtl/tune_sar.sv rtl/tune_sar_cosim.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ rtl/tune_sar_cosim.sv rtl/tune_sar.sv

# gm/ID tables and op-amp sizing
gmid: build/gmid/.done
build/gmid/.done: sizing/gmid_tables.py
	$(PYTHON) sizing/gmid_tables.py
	@touch $@

sizing: gmid build/gds/opamp.gds
	$(PYTHON) sizing/size_opamp.py
	$(PYTHON) sizing/ladder_banks.py
	$(PYTHON) sizing/area.py
	$(PYTHON) sizing/mim_array.py

# Own tests
test: deps sar
	@echo "running measurement tests"
	$(PYTHON) -m pytest -q tests
	@echo "running SAR tests"
	bash tests/sar/run.sh

# Block layouts from the kit's PCells, and their pictures in doc/plots
# Each block's script reads its sizes from its cell, so a resize there is a rerun of make layout.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := opamp bank_c13 bank_l2 bank_c2 replica comparator
DRAWING := layout/drawing.py layout/pcell.py
ARRAY := layout/capacitor_array.py
DRAW = PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON)
layout: deps
	$(DRAW) layout/opamp.py
	$(DRAW) layout/bank.py bank_c13
	$(DRAW) layout/bank.py bank_l2
	$(DRAW) layout/bank.py bank_c2
	$(DRAW) layout/replica.py
	$(DRAW) layout/comparator.py
	@mkdir -p doc/plots
	@for block in $(DRAWN); do \
		$(KLAYOUT_PYTHON) layout/picture.py build/gds/$$block.gds doc/plots/$${block}_layout.png 640 || exit 1; \
	done
build/gds/opamp.gds: layout/opamp.py cells/opamp.spice cells/unit_res.spice $(DRAWING) | deps
	$(DRAW) layout/opamp.py
build/gds/bank_%.gds: layout/bank.py cells/bank_%.spice $(ARRAY) $(DRAWING) | deps
	$(DRAW) layout/bank.py bank_$*
build/gds/replica.gds: layout/replica.py cells/replica.spice cells/unit_res.spice $(ARRAY) $(DRAWING) | deps
	$(DRAW) layout/replica.py
build/gds/comparator.gds: layout/comparator.py cells/comparator.spice $(DRAWING) | deps
	$(DRAW) layout/comparator.py

# Extracted blocks with their parallel fingers merged, for the filter benches
# Magic's netlist has every finger as a device of its own; each block's own configuration
# runs the match and writes it.
EXTRACTED := $(DRAWN:%=build/extracted/%_merged.spice)
.SECONDARY: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/extracted/%.spice)
extracted: $(EXTRACTED)
build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Sign-off of every configuration
# The filter configurations run one after another: two at once oversubscribe the cores, and
# a clean-clone run took 34.6 min that way against 31.2 min one after another (commits
# 327b4f7 and 6402d96). The drawn blocks' configurations, which make few runs, go one after
# another beside them, and their logs follow once they end.
DRAWN_CONFIGS := $(foreach config,$(CONFIGS),$(if $(shell grep -qs '^kind = "analog"' $(config) \
	$$(sed -n 's/^include = "\(.*\)"/\1/p' $(config)) && echo analog),$(config)))
FILTER_CONFIGS := $(filter-out $(DRAWN_CONFIGS),$(CONFIGS))
signoff: sar $(EXTRACTED)
	@echo "signing off $(DRAWN_CONFIGS) in the background"
	@for config in $(DRAWN_CONFIGS); do \
		$(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
	done & drawn=$$!; \
	status=0; \
	for config in $(FILTER_CONFIGS); do \
		echo "signing off $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done; \
	echo "waiting for $(DRAWN_CONFIGS)"; \
	wait $$drawn; \
	for config in $(DRAWN_CONFIGS); do \
		echo "signing off $$config, its log"; \
		cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	for config in $(CONFIGS); do \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test sizing signoff

# Tuned filter at typical
tune: deps sar $(EXTRACTED)
	$(SIGNOFF) sim signoff/lpf.toml tune --corner tt --samples 0 --out build/tune
	$(PYTHON) -m measure.plot_response build/response_tt.png tt=build/tune/spec/tune/tt/response.txt

# Datasheet plots, committed with this target as their generator
# The tune bench runs at each corner and temperature, and the response plot takes each
# corner's run at its own temperature. Search and noise come from benches/datasheet.toml.
PLOT_CORNERS := tt slow fast
PLOT_TEMPS := -40 25 125
PLOT_JOBS ?= 2
PLOT_RUNS := build/plots
RESPONSE_RUNS := tt=$(PLOT_RUNS)/codes/spec/tune/tt_temp_25.0/response.txt \
	slow=$(PLOT_RUNS)/codes/spec/tune/slow_temp_125.0/response.txt \
	fast=$(PLOT_RUNS)/codes/spec/tune/fast_temp_-40.0/response.txt
plots: layout deps sar $(EXTRACTED)
	@echo "running the tune bench at $(PLOT_CORNERS), each at $(PLOT_TEMPS) C"
	$(SIGNOFF) sim signoff/lpf.toml tune --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) --samples 0 \
		--at temp=$(subst $(space),$(comma),$(PLOT_TEMPS)) -j $(PLOT_JOBS) --out $(PLOT_RUNS)/codes
	$(PYTHON) -m measure.plot_response doc/plots/response_corners.png \
		--title "Tuned response at three corners (drawn blocks extracted)" $(RESPONSE_RUNS)
	$(PYTHON) -m measure.plot_codes doc/plots/codes.png --title "Tuned code at three corners (drawn blocks extracted)" \
		$(foreach corner,$(PLOT_CORNERS),$(foreach temp,$(PLOT_TEMPS),$(corner),$(temp)=$(PLOT_RUNS)/codes/spec/tune/$(corner)_temp_$(temp).0))
	@echo "running the search and noise sweep at tt"
	$(SIGNOFF) sim benches/datasheet.toml search noise_sweep --corner tt --samples 0 -j $(PLOT_JOBS) \
		--out $(PLOT_RUNS)/datasheet
	$(PYTHON) -m measure.plot_search doc/plots/search.png $(PLOT_RUNS)/datasheet/spec/search/tt/search.txt \
		--title "Tuning search at tt (drawn blocks extracted)"
	$(PYTHON) -m measure.plot_noise doc/plots/noise.png $(PLOT_RUNS)/datasheet/spec/noise_sweep/tt/noise.txt \
		--title "Input-referred noise after tuning at tt (drawn blocks extracted)"
	@echo "running the cascade's tune bench at $(PLOT_CORNERS)"
	$(SIGNOFF) sim signoff/cascade.toml cascade_tune --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) --samples 0 \
		-j $(PLOT_JOBS) --out $(PLOT_RUNS)/cascade
	$(PYTHON) -m measure.plot_response doc/plots/cascade_response.png --floor -110 \
		--title "Tuned eighth-order cascade at three corners (drawn blocks extracted)" \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_RUNS)/cascade/spec/cascade_tune/$(corner)/response.txt)

# Figures of merit at tt, recorded in the datasheet
# The tuned bench runs at each tone amplitude (peak, each tone), and the level of -60 dBc
# is interpolated between the two runs that bracket it. IM3 rises steeply once the outputs
# clip near ground, so the amplitudes sit close together around that onset. Power and
# cutoff come from the first run, whose search runs without tones as every run's does.
MERIT_AMPLITUDES ?= 0.3,0.33,0.36
MERIT_RUNS := build/merit
MERIT_FIRST = $(MERIT_RUNS)/tuned/spec/tuned/tt_im3_amplitude_$(firstword $(subst $(comma),$(space),$(MERIT_AMPLITUDES)))
merit: deps sar $(EXTRACTED)
	@echo "running the tuned bench at tt with tones of $(MERIT_AMPLITUDES) V"
	$(SIGNOFF) sim signoff/lpf.toml tuned --corner tt --samples 0 --at im3_amplitude=$(MERIT_AMPLITUDES) -j 3 \
		--out $(MERIT_RUNS)/tuned
	@echo "running the noise sweep at tt"
	$(SIGNOFF) sim benches/datasheet.toml noise_sweep --corner tt --samples 0 --out $(MERIT_RUNS)/noise
	$(PYTHON) -m measure.merit --power $(MERIT_FIRST) --tune $(MERIT_FIRST) \
		--noise $(MERIT_RUNS)/noise/spec/noise_sweep/tt \
		$(foreach amplitude,$(subst $(comma),$(space),$(MERIT_AMPLITUDES)),$(amplitude)=$(MERIT_RUNS)/tuned/spec/tuned/tt_im3_amplitude_$(amplitude))

# Crossing runs outside sign-off, recorded in the datasheet
# Each bench runs once at each crossing, two runs at a time
CROSSING_BENCHES := opamp,opamp_headroom,comparator_offset,bank_switch,bank_switch_l2,bank_switch_c2,replica_capacitance,ladder,tuner,tune,tuned,startup,startup_latched,cascade_tune,cascade_tuned
CROSSING_JOBS ?= 2
CROSSINGS := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_passives_70c,slow_cold_cm_low,slow_cold_cm_high
crossing: deps sar $(EXTRACTED)
	@echo "running $(CROSSING_BENCHES) at $(CROSSINGS)"
	@status=0; \
	$(SIGNOFF) sim benches/crossing.toml $(subst $(comma),$(space),$(CROSSING_BENCHES)) \
		--corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossing || status=$$?; \
	echo "figures of each bench at each crossing"; \
	$(PYTHON) benches/figures.py crossing build/crossing/spec --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) || status=1; \
	exit $$status

# Monte Carlo outside CI, fixed seeds
# The tuned bench prints the cutoff, stopband, peaking, margins, noise, power and IM3 of
# each seed after one search. Give MONTECARLO_SAMPLES=3 MONTECARLO_CORNERS=tt for a short run.
MONTECARLO_BENCHES := tuned
MONTECARLO_SAMPLES ?= 30
MONTECARLO_CORNERS ?= tt,slow,fast
MONTECARLO_JOBS ?= 2
montecarlo: deps sar
	@echo "running $(MONTECARLO_BENCHES) with $(MONTECARLO_SAMPLES) seeds at $(MONTECARLO_CORNERS)"
	@status=0; \
	$(SIGNOFF) sim signoff/lpf.toml $(subst $(comma),$(space),$(MONTECARLO_BENCHES)) \
		--corner $(MONTECARLO_CORNERS) --samples $(MONTECARLO_SAMPLES) -j $(MONTECARLO_JOBS) --out build/montecarlo || status=$$?; \
	echo "statistics of each figure over the seeds"; \
	$(PYTHON) benches/figures.py statistics build/montecarlo/spec --benches $(MONTECARLO_BENCHES) --corners $(MONTECARLO_CORNERS) || status=1; \
	exit $$status

clean:
	rm -rf build

# SAR through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow logic_power
FLOW_SOURCES := rtl/tune_sar.sv flow/run.sh flow/config.mk flow/tune_sar.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/slack_report.tcl
flow: build/flow/finished
build/flow/finished: $(FLOW_SOURCES)
	bash flow/run.sh

# SAR power at 24 MHz from the routed netlist, typical corner
logic_power: build/flow/finished
	bash flow/power.sh

# Verilog-A model of the filter, compiled for ngspice's OSDI
# Every filter configuration loads it, so sign-off and the tune target need it too.
.PHONY: model
model: build/model/lpf3.osdi
build/model/lpf3.osdi: model/lpf3.va
	@mkdir -p build/model
	openvaf $< -o $@
all signoff tune plots crossing montecarlo: build/model/lpf3.osdi

# Model records outside CI, recorded in the datasheet
# The response at every code at three corners, the cutoff drift with the code held after a
# tune at 25 C, and IM3 against tone amplitude with its plot.
MODEL_TEMPERATURES := -40,-15,0,25,50,75,100,125
MODEL_IM3_AMPLITUDES := 0.025 0.05 0.1 0.2 0.4
MODEL_TRANSISTOR_AMPLITUDES := 0.025,0.05,0.1,0.2,0.4
MODEL_JOBS ?= 2
.PHONY: model-records model-im3
model-records: deps sar build/model/lpf3.osdi $(EXTRACTED)
	@echo "model and transistors at every code, tt, slow and fast"
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt,slow,fast --samples 0 -j $(MODEL_JOBS) --out build/model-records/corners
	$(PYTHON) -m measure.model_records corners build/model-records/corners
	@echo "cutoff drift with the code held after a tune at 25 C"
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt --at temp=$(MODEL_TEMPERATURES) --samples 0 -j $(MODEL_JOBS) --out build/model-records/drift
	$(PYTHON) -m measure.model_records drift build/model-records/drift
	$(MAKE) model-im3

# IM3 against tone amplitude, model line and transistor points, doc/plots/model_im3.png
# The model must lie within 3 dB of the transistors at 50, 100 and 200 mV. The transistor
# points are tuned bench runs of about a minute each, so they are kept until you remove
# build/model-records/im3-transistors.
MODEL_IM3_CHECKED := 0.05,0.1,0.2
model-im3: deps sar build/model/lpf3.osdi $(EXTRACTED) build/model-records/im3-transistors/.done
	@echo "IM3 on the model at $(MODEL_IM3_AMPLITUDES) V"
	MODEL_IM3_AMPLITUDES="$(MODEL_IM3_AMPLITUDES)" $(SIGNOFF) sim signoff/lpf.toml model --corner tt --samples 0 --out build/model-records/im3-model
	@mkdir -p doc/plots
	$(PYTHON) -m measure.model_records im3 build/model-records/im3-model/spec/model/tt/command.log build/model-records/im3-transistors \
		--plot doc/plots/model_im3.png --title "IM3 at tt, model line and transistor points (drawn blocks extracted)" \
		--check $(MODEL_IM3_CHECKED) --within 3
build/model-records/im3-transistors/.done: | deps sar $(EXTRACTED)
	@echo "IM3 on the transistors at $(MODEL_TRANSISTOR_AMPLITUDES) V"
	$(SIGNOFF) sim signoff/lpf.toml tuned --corner tt --samples 0 --at im3_amplitude=$(MODEL_TRANSISTOR_AMPLITUDES) -j $(MODEL_JOBS) --out build/model-records/im3-transistors
	@touch $@
