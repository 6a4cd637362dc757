# Sanlyx: build every view from source, test, sign off
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
export OMP_NUM_THREADS := 1

CELLS := sub_ring nwell_ring hbt_quad gain_quad hv_nmirror hv_pmirror hv_npair hv_ppair rppd_array8 cmim_array2 eccii eccii_minus bias
HBT_CELLS := sub_ring hbt_quad gain_quad eccii eccii_minus bias
ECCII_CELLS := eccii eccii_minus
PEX_CELLS = $(ECCII_CELLS) bias

.PHONY: all views test pytest checks agreement hand-analysis pex signoff gain-cell mismatch-groups clean

# Build layouts and netlists into build/ and leave the committed views alone
all: build/eccii.osdi
	$(PYTHON) -m sanlyx build --no-refresh

# Compile the behavioural ECCII for ngspice
build/eccii.osdi: veriloga/eccii.va
	mkdir -p build
	openvaf $< -o $@

# Write the behavioural ECCII again from the datasheet
veriloga/eccii.va: veriloga/make_eccii.py doc/eccii.rst
	$(PYTHON) veriloga/make_eccii.py

hand-analysis:
	$(PYTHON) benches/hand_analysis.py

# Rewrite the committed cells/ and lef/ after a generator changes
views:
	$(PYTHON) -m sanlyx build

test: all pex pytest checks agreement signoff

pytest:
	$(PYTHON) -m pytest -q

# Run the project's own layout checks on the signed-off cells
checks: all
	for cell in $(HBT_CELLS); do $(PYTHON) -m sanlyx.checks.guard_ring build/gds/$$cell.gds || exit 1; done
	$(PYTHON) -m sanlyx.checks.rules $(CELLS:%=build/gds/%.gds)

# Compare the symbolic biquad with the ideal-ECCII netlist in every mode; writes doc/agreement.rst
agreement:
	$(PYTHON) benches/agreement.py

# Extract the ECCIIs and the bias block with Magic once, then write the two netlists that signoff simulates: the
# corner form for sanlyx.toml, with parallel npn13G2 units joined, and the units form for the Monte Carlo rows of
# sanlyx_mc.toml
pex: all
	signoff extract signoff/sanlyx.toml $(PEX_CELLS) -D eccii_pex= -D eccii_minus_pex= -D bias_pex= --to build/extracted
	for cell in $(PEX_CELLS); do \
	    $(PYTHON) -m sanlyx.extraction build/extracted/$$cell.spice --cell $$cell \
	        --corner build/pex/corner/$$cell.spice --units build/pex/units/$$cell.spice || exit 1; done

# Sign off the corners, then the Monte Carlo rows; both run whole, and either failing fails the target
signoff: all pex
	status=0; \
	signoff run signoff/sanlyx.toml | tee build/signoff.txt || status=1; \
	signoff run signoff/sanlyx_mc.toml | tee build/signoff_mc.txt || status=1; \
	exit $$status

# Fix the gain quad's unit count from 300 Monte Carlo samples per count (outside CI; the last run, four counts four
# jobs at a time, spent 79 minutes in Monte Carlo runs, as doc/gain_cell.rst records)
gain-cell:
	$(PYTHON) benches/gain_cell_study.py --samples 300 --jobs 3

# Split the gain cell's HD2 and Z offset sigma by device group, 40 samples a group (outside CI; the last run took
# 83 minutes on four jobs while other runs shared the machine)
mismatch-groups:
	$(PYTHON) benches/mismatch_groups.py --samples 40 --jobs 3

clean:
	rm -rf build
