# capmon build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test gmid signoff ci clean

all: test

# function bench at the typical corner: f1, f2 and alpha_select
sim:
	$(SIGNOFF) sim signoff/capmon.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# gm/ID tables of the kit's devices under build/gmid
gmid:
	$(PYTHON) scripts/gmid_sweep.py

# every configuration, whole
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=$$?; \
	  $(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

ci: test signoff

clean:
	rm -rf build
