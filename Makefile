# kanso-rail
CONFIG := signoff/kanso_rail.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

REGULATOR_BENCHES := iq dc dropout loop step psrr startup func
BLOCK_BENCHES := ota softstart

.PHONY: all venv test typical blocks signoff split-sweep clean

all: test

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# measurement code
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the whole regulator at typical, one bench after another
typical: $(PYTHON)
	@for bench in $(REGULATOR_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

blocks: $(PYTHON)
	@for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# every configuration, whole
signoff: $(PYTHON)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# load step at tt for the chosen split and for a = 0 at the same current (outside CI)
split-sweep: $(PYTHON)
	$(PYTHON) scripts/split_sweep.py --out docs/split-sweep.md

clean:
	rm -rf build

# the drawn core: build/gds/kanso_rail_core.gds and docs/layout.png
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kanso_rail_core.py -rd out=build/gds
