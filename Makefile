# Self-tuned filter build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sar gmid sizing test check signoff tune plots clean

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

sizing: gmid
	$(PYTHON) sizing/size_opamp.py

# Own tests
test: deps sar
	@echo "running measurement tests"
	$(PYTHON) -m pytest -q tests
	@echo "running SAR tests"
	bash tests/sar/run.sh

# Sign-off of every configuration
signoff: sar
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signing off $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

# Tuned filter at typical
tune: deps sar
	$(SIGNOFF) sim signoff/lpf.toml tune --corner tt
	$(PYTHON) -m measure.plot_response build/signoff/lpf.sim.tune/spec/tune/tt/response.txt build/response_tt.png

clean:
	rm -rf build
