# Sanlyx: build every view from source, test, sign off
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
export OMP_NUM_THREADS := 1

CELLS := sub_ring nwell_ring hbt_quad gain_quad hv_nmirror hv_pmirror hv_npair hv_ppair rppd_array8 cmim_array2
HBT_CELLS := sub_ring hbt_quad gain_quad

.PHONY: all views test pytest checks signoff gain-cell mismatch-groups clean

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
	for cell in $(HBT_CELLS); do $(PYTHON) -m sanlyx.checks.guard_ring build/gds/$$cell.gds || exit 1; done
	$(PYTHON) -m sanlyx.checks.rules $(CELLS:%=build/gds/%.gds)

signoff: all
	signoff run signoff/sanlyx.toml | tee build/signoff.txt

# Fix the gain quad's unit count from 300 Monte Carlo samples per count (outside CI; the last run, four counts six
# jobs at a time, spent 52 minutes in Monte Carlo runs, as doc/gain_cell.rst records)
gain-cell:
	$(PYTHON) benches/gain_cell_study.py --samples 300 --jobs 3

# Split the gain cell's HD2 and Z offset sigma by device group, 40 samples a group (outside CI, about 30 min on three cores)
mismatch-groups:
	$(PYTHON) benches/mismatch_groups.py --samples 40 --jobs 3

clean:
	rm -rf build
