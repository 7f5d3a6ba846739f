# tileclock build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test check ci lock lock-full osc dtc settle tenref clean

all: rtl

include rtl/rtl.mk

test: rtl
	$(PYTHON) -m pytest -q tests

check: rtl
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'; \
	exit $$status

ci: test check

osc dtc settle tenref: rtl
	signoff sim signoff/tileclock.toml $@ --corner typ

lock: rtl
	TILECLOCK_PLOT=$(CURDIR)/doc/lock_transient.png signoff sim signoff/tileclock.toml settle --corner typ
	signoff sim signoff/tileclock.toml tenref --corner typ

lock-full: rtl
	$(PYTHON) benches/lock_full.py

clean:
	rm -rf build
