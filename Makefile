# tileclock build and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python venv of our own, made from requirements.txt on first use. Benches run as
# `python3 benches/...` under signoff, so the venv goes first in PATH.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl test check ci lock lock-full dtc-load pump-design plots cptable osc dtc settle tenref clean

all: rtl

include rtl/rtl.mk

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make: python3 is not installed" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: venv rtl
	$(PYTHON) -m pytest -q tests

check: venv rtl
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'; \
	exit $$status

ci: test check

osc dtc settle tenref: venv rtl
	signoff sim signoff/tileclock.toml $@ --corner typ

# plots name the commit they come from
RUN_LABEL = commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches tileclock rtl signoff || echo ' with local changes')
OSC_TYP := build/signoff/tileclock.sim.osc/spec/osc
MODEL_SLOW := build/signoff/tileclock.sim.model/spec/model/slow

# signoff sim exits non-zero on any missed row, tenref's model_agreement among them, so its
# status is not the target's: the summary reads its table and fails on a lock row alone
LOCK_OUT := build/signoff/lock

lock: venv rtl
	TILECLOCK_PLOT=$(CURDIR)/doc/lock_transient.png TILECLOCK_RUN="$(RUN_LABEL)" \
		signoff sim signoff/tileclock.toml settle tenref --corner typ -j 2 --out $(LOCK_OUT) || :
	@echo
	$(PYTHON) -m tileclock.locksummary signoff/tileclock.toml $(LOCK_OUT)/spec/table.md settle tenref

plots: venv rtl
	signoff sim signoff/tileclock.toml osc --corner typ
	$(PYTHON) -m tileclock.plots doc/tuning_curves.png --title "osc bench at typical, $(RUN_LABEL) (schematic)" \
		"typical, -40 C=$(OSC_TYP)/typ_temp_-40/osc_bands.txt" "typical, 125 C=$(OSC_TYP)/typ_temp_125/osc_bands.txt"
	TILECLOCK_PLOT=$(CURDIR)/doc/lock_transient.png TILECLOCK_RUN="$(RUN_LABEL)" \
		signoff sim signoff/tileclock.toml settle --corner typ
	signoff sim signoff/tileclock.toml model --corner slow
	$(PYTHON) -m tileclock.plots doc/phase_noise.png --phase-noise $(MODEL_SLOW)/noise_sources.txt \
		--title "model bench at slow, $(RUN_LABEL) (estimate from the schematic's device noise)"

lock-full: venv rtl
	$(PYTHON) benches/lock_full.py

# the real pfd and sampler on the dtc's out against the sweeps' stand-in, at typical
dtc-load: venv
	$(PYTHON) benches/dtc_load.py

# The cptable ROM from the ring's band and local-gain runs at typical, -40 C and 125 C. Each
# temperature is a run of its own, so `make -j2 cptable` runs the two side by side.
CPTABLE_RUNS := build/work/cptable
CPTABLE_TEMPS := -40 125

cptable: $(foreach temp,$(CPTABLE_TEMPS),$(CPTABLE_RUNS)/temp_$(temp)/osc_local.txt)
	$(PYTHON) rtl/gen_cptable.py --run "the osc bench at typical, -40 C and 125 C, make cptable on $(RUN_LABEL) (schematic)" \
		$(foreach temp,$(CPTABLE_TEMPS),$(CPTABLE_RUNS)/temp_$(temp)/osc_bands.txt)

$(CPTABLE_RUNS)/temp_%/osc_local.txt: venv
	$(PYTHON) benches/cptable.py $* $(@D)

# the pump's DC currents and the charge of each side alone, at typical (not in sign-off)
pump-design: venv rtl
	$(PYTHON) benches/pump_design.py

clean:
	rm -rf build
