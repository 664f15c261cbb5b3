VENV := build/venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
WATL := $(PY) -m watl.cli
GDS := build/gds
INNER := build/gds/inner

.PHONY: all setup layout prims cells figures check-layout wire-r study peak-ft hbt-model quad-bias startup-clean signoff test clean

all: signoff

# SET-UP
setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet klayout numpy pytest
	touch $@

# LAYOUTS
layout: prims cells

prims: setup
	$(WATL) prim pair --dev npn13G2 --nx 2 --place ABBA --dummies 1 --name pair_abba --out $(GDS)
	$(WATL) prim pair --dev npn13G2 --nx 2,1 --place ABBA --dummies 1 --name pair_nx21 --out $(GDS)
	$(WATL) prim pair --dev npn13G2 --nx 2 --place ABAB --dummies 1 --name pair_abab --out $(GDS)
	$(WATL) prim pair --dev npn13G2 --nx 1 --place AB --dummies 0 --name pair_ab --out $(INNER)
	$(WATL) prim ring --around $(INNER)/pair_ab.gds --kind ntap --name ring_double --out $(GDS)
	$(WATL) prim pair --dev sg13_hv_nmos --place ABBA --dummies 1 --name pair_hvn_abba --out $(GDS)
	$(WATL) prim pair --dev sg13_hv_pmos --place ABAB --dummies 1 --name pair_hvp_abab --out $(GDS)
	$(WATL) prim mirror --dev sg13_hv_nmos --ratio 1:4 --centroid --name mirror_n14 --out $(GDS)
	$(WATL) prim mirror --dev sg13_hv_pmos --ratio 1:3 --centroid --rows 2 --name mirror_p2d --out $(GDS)
	$(WATL) prim resarray --dev rppd --ratio 1:4 --connect series --name resarray_r14 --out $(GDS)
	$(WATL) prim resarray --dev rppd --units 8 --connect separate --name resarray_sep8 --out $(GDS)
	$(WATL) prim caparray --dev cap_cmim --ratio 1:4 --name caparray_c14 --out $(GDS)
	$(WATL) prim caparray --dev cap_cmim --units 4 --name caparray_c4 --out $(GDS)
	# Calls of a random draw that failed DRC or LVS, or did not run, before the repair (design review U5)
	$(WATL) prim pair --dev npn13G2 --nx 8 --place AB --dummies 2 --name pair_nx8_ab --out $(GDS)
	$(WATL) prim pair --dev npn13G2 --nx 1 --place ABAB --dummies 1 --name pair_nx1_abab --out $(GDS)
	$(WATL) prim pair --dev npn13G2 --nx 3 --place AB --dummies 0 --name pair_nx3_ab --out $(GDS)
	$(WATL) prim mirror --dev sg13_hv_pmos --ratio 1:4:2 --w 2 --l 0.5 --ng 1 --rows 4 --centroid --name mirror_p142 --out $(INNER)
	$(WATL) prim ring --around $(INNER)/mirror_p142.gds --kind ntap --name mirror_p142_ntap --out $(GDS)
	$(WATL) prim pair --dev sg13_hv_pmos --w 10 --l 2 --ng 8 --place ABAB --dummies 1 --name pair_hvp_w10 --out $(INNER)
	$(WATL) prim ring --around $(INNER)/pair_hvp_w10.gds --kind ntap --name pair_hvp_ntap --out $(GDS)
	$(WATL) prim caparray --dev cap_cmim --w 2 --l 2 --ratio 1:1 --name caparray_c11 --out $(INNER)
	$(WATL) prim ring --around $(INNER)/caparray_c11.gds --kind ptap --name caparray_c11_ptap --out $(GDS)

cells: setup
	$(PY) cells/gilbert.py $(GDS)
	$(PY) cells/diffpair.py $(GDS)
	$(PY) cells/compose_cases.py $(GDS)
	$(PY) cells/compose_draws.py $(GDS)

# The PNGs of the page Primitives, committed with this generator
figures: setup
	$(PY) doc/figures.py

# watl.check.wide stands in for the wide-metal rules where the kit's deck misses two wide lines
check-layout: setup
	$(PY) -m watl.check.centroid $(wildcard $(GDS)/*.gds $(INNER)/*.gds)
	$(PY) -m watl.check.rings $(wildcard $(GDS)/*.gds $(INNER)/*.gds)
	$(PY) -m watl.check.wide $(wildcard $(GDS)/*.gds $(INNER)/*.gds)

# The bound that stands in for the wire resistance extraction does not give next to an HBT
wire-r: setup
	$(PY) -m watl.check.wire_r $(GDS)/gilbert.gds

# THE HBT STUDY
# Each writes reports into runs/ that are committed; make test regenerates them and fails on any difference.
STUDY := runs/peak-ft.md runs/peak-ft.json runs/peak-ft.svg runs/hbt-model.md runs/quad-bias.md

study:
	$(MAKE) --no-print-directory peak-ft
	$(MAKE) --no-print-directory hbt-model
	$(MAKE) --no-print-directory quad-bias

peak-ft: setup
	$(PY) -m watl.hand.peak_ft --out runs --work build/peak-ft

hbt-model: setup
	$(PY) -m watl.hand.hbt_model --out runs --work build/hbt-model

# The quad's on-state density at every locked corner against the band of runs/peak-ft.json
quad-bias: setup
	$(PY) -m watl.hand.quad_bias --out runs --work build/quad-bias

# THE BIAS CELL
# The clean design's operating point at every locked corner, which the startup bench holds each run to,
# committed with this generator. The bench's rows miss while the table is stale, and the tile's rows are
# not measured, so the simulation's status is ignored; the generator fails on any corner whose run
# printed no operating point.
startup-clean: setup
	-signoff sim signoff/mixif.toml startup --schematic
	$(PY) -m watl.measure.startup clean build/signoff/mixif.sim.startup/spec/startup benches/data/startup-clean.csv

# SIGN-OFF
signoff: layout
	signoff run signoff/prims.toml
	signoff run signoff/mixif.toml

test: layout
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory wire-r
	$(MAKE) --no-print-directory study
	git diff --exit-code --stat -- $(STUDY)
	signoff run signoff/prims.toml
	signoff run signoff/mixif.toml
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build
