# Sanlyx: build every view from source, test, sign off
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
export OMP_NUM_THREADS := 1

CELLS := sub_ring nwell_ring hbt_quad
SIGNED := $(CELLS)

.PHONY: all views test pytest checks signoff clean

# Build layouts and netlists into build/ and leave the committed views alone
all:
	$(PYTHON) -m sanlyx build --no-refresh

# Rewrite the committed cells/ and lef/ after a generator changes
views:
	$(PYTHON) -m sanlyx build

test: all pytest checks signoff

pytest:
	$(PYTHON) -m pytest -q

# Run the project's own layout checks on the signed-off cells
checks: all
	$(PYTHON) -m sanlyx.checks.guard_ring build/gds/hbt_quad.gds
	$(PYTHON) -m sanlyx.checks.guard_ring build/gds/sub_ring.gds

signoff: all
	signoff run signoff/sanlyx.toml | tee build/signoff.txt

clean:
	rm -rf build
