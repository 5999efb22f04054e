# capmon build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test gmid signoff ci clean model-params model-sweep datasheet datasheet-check

all: test

# function bench at the typical corner: f1, f2 and alpha_select
# The temperature is named, or signoff would also run the -40 C point of row function_fast_cold.
sim:
	$(SIGNOFF) sim signoff/capmon.toml function --corner tt --at temp=27

test:
	$(PYTHON) -m pytest -q tests

# gm/ID tables of the kit's devices under build/gmid
gmid:
	$(PYTHON) scripts/gmid_sweep.py

# drawn core and clock generator under build/layout
.PHONY: layout
layout:
	rm -f build/layout/capmon_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/capmon_core.tcl </dev/null
	test -s build/layout/capmon_core.gds
	rm -f build/layout/capmon_clkgen.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/capmon_clkgen.tcl </dev/null
	test -s build/layout/capmon_clkgen.gds

# picture of the drawn core for the datasheet, with the kit's layer colours
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# every configuration, whole
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=$$?; \
	  $(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

ci: test signoff datasheet-check

# datasheet plots and tables from the last sign-off run; LABEL names that run
LABEL ?= sign-off run in build/signoff
datasheet:
	$(PYTHON) scripts/datasheet.py --run build/signoff --label "$(LABEL)"

# the same into build/datasheet, so that CI shows the script works on its own run
datasheet-check:
	$(PYTHON) scripts/datasheet.py --run build/signoff --label "$(LABEL)" --out build/datasheet

# crossings of the ranges and start-up under mismatch, outside CI, on three cores
.PHONY: crossings
crossings:
	$(SIGNOFF) validate crossings/capmon_crossings.toml
	$(PYTHON) scripts/crossings_run.py --cores 3 --signoff $(SIGNOFF)
	$(PYTHON) scripts/crossings_table.py

# numerical error of the whole-macro testbenches against reltol 1e-5, outside CI and hours
# long; NUMERICAL_ERROR takes the script's options, such as --benches alpha --cases tt
NUMERICAL_ERROR ?=
.PHONY: numerical-error
numerical-error: layout
	$(PYTHON) scripts/numerical_error.py --signoff $(SIGNOFF) $(NUMERICAL_ERROR)

# f and the reading against supply, temperature and clock at tt, outside CI, into
# doc/sensitivities.csv; SENSITIVITIES takes the script's options, such as --jobs 1
SENSITIVITIES ?=
.PHONY: sensitivities
sensitivities: layout
	$(PYTHON) scripts/sensitivities.py --signoff $(SIGNOFF) $(SENSITIVITIES)

# model parameter files from the block fits at each corner, under model/params
model-params:
	$(PYTHON) scripts/model_params.py --signoff $(SIGNOFF)

# the model over dC/C from -10% to +10% at each corner, a record too long for CI
model-sweep:
	$(PYTHON) scripts/model_sweep.py

clean:
	rm -rf build
