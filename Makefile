CARGO ?= cargo
PYTHON ?= python3
VENV := .venv
SLATE := target/release/slate
# The ring check needs klayout.db, from the project's venv or else the machine's Python
LAYOUT_PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,$(PYTHON_EXE))

.PHONY: array floorplan check-ring test devices split accuracy sizing sizing-check cases coupling pieces convergence noise-check signoff clean

array:
	$(CARGO) build --release --locked
	$(SLATE) netlist
	$(SLATE) layout

# The column's heights, rails and lanes at the chosen sizes, for doc/floorplan.rst
floorplan: array
	$(SLATE) layout --report doc/floorplan_figures.rst

# The guard ring of the built array, which the kit's DRC and LVS do not require
check-ring: array
	$(LAYOUT_PYTHON) tests/python/ring.py build/gds/sampler_array.gds

# The floorplan tests read the GDS, so the cells are built first
test: array $(VENV)/installed
	$(CARGO) test --release --locked
	$(VENV)/bin/python -m pytest tests/python

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Split fractions of the follower-driven stage-2 step at tt, written to data/stage2_split.toml
split: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.stage2

# The equations against ngspice on the static cell and the follower-driven stage 2,
# written to data/accuracy.toml
accuracy: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.compare

# Device figures of the kit's models at every corner and every size of the sizer's grid,
# written to data/devices.toml
devices: array
	$(SLATE) devices

# The least-current sizing, written to data/sizing.toml with its report doc/sizing.rst, and
# the noise study of the settings' [study], its curve in data/noise_study.toml drawn into
# doc/noise_study.svg, and its least-current sizing meeting the noise row in data/noise_sizing.toml
sizing: array $(VENV)/installed
	$(SLATE) size --report doc/sizing.rst --study-curve data/noise_study.toml --study-sizing data/noise_sizing.toml
	$(VENV)/bin/python -m benches.design.noise_study

# The chosen sizes on channels 0 and 7 at schematic level, written to data/sizing_check.toml.
# Another sizing is checked into a file named after it beside it, so that
# SIZING=data/noise_sizing.toml writes data/noise_sizing_check.toml.
SIZING ?= data/sizing.toml
sizing-check: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.sizing_check $(SIZING)

# The three cases of the plan's second reading, on the smallest circuits that show them
cases: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.cases

# Coupling onto the held nodes, in the cells and in the whole array as signoff extracts them,
# written to data/coupling.toml
coupling: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.coupling

# The coupling of each cell's input to its hold node, split between the pieces of the two nets
pieces: array $(VENV)/installed
	$(VENV)/bin/python -m benches.design.pieces benches/design/splits/hold_cell.toml
	$(VENV)/bin/python -m benches.design.pieces benches/design/splits/sh_cell.toml

# The convergence study of the array benches' simulator settings, written to
# data/convergence.toml. signoff sim writes the models and netlist of each corner it uses.
STUDY_WORKERS ?= 3
convergence: array $(VENV)/installed
	signoff sim signoff/sampler.toml supply --corner tt,ff_hot,ss_cold --samples 0
	$(VENV)/bin/python -m benches.array.convergence build/signoff/sampler.sim.supply/spec/supply --workers $(STUDY_WORKERS)

# The noise bench at tt against kT/C1 and the sizer's stage-2 noise, written to
# data/noise_check.toml
noise-check: array $(VENV)/installed
	signoff sim signoff/sampler.toml noise --corner tt --samples 0
	$(VENV)/bin/python -m benches.array.noise_check build/signoff/sampler.sim.noise/spec/noise/tt

signoff: array
	signoff run signoff/sampler.toml

clean:
	rm -rf build target $(VENV) .cargo-home
