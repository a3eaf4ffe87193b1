# orslice — `make` builds every cell and view from source into build/; `make test` runs every test.
# Both install what they need (Debian packages through apt, crates through cargo) and say so.

CARGO   ?= cargo
PYTHON  ?= python3
ORSLICE := target/debug/orslice
export ORSLICE := $(CURDIR)/$(ORSLICE)
# The kit (flow/deps.sh names the one orslice supports) and where the image keeps it and OpenROAD-flow-scripts,
# unless the environment says otherwise. A wrong kit stops make here, in one line naming it.
ifeq ($(origin PDK),undefined)
PDK := $(shell flow/deps.sh --kit)
endif
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK PDK_ROOT FLOW_HOME
KIT_ERROR := $(shell PDK='$(PDK)' PDK_ROOT='$(PDK_ROOT)' flow/deps.sh --check-kit 2>&1 >/dev/null)
ifneq ($(KIT_ERROR),)
$(error $(KIT_ERROR))
endif
# rustup's proxies (the image's cargo in /root/.cargo/bin) find their toolchains in $HOME/.rustup; under another
# HOME (CI's empty one, or one where a proxy left an empty .rustup) they use the image's. CARGO_HOME stays under
# HOME: crates then come from crates.io.
ifeq ($(RUSTUP_HOME)$(wildcard $(HOME)/.rustup/toolchains/*),)
ifneq ($(wildcard /root/.rustup),)
export RUSTUP_HOME := /root/.rustup
endif
endif
# One Magic/KLayout/netgen job per core; the flow scripts read this.
JOBS    ?= $(shell nproc)
export JOBS

.PHONY: all deps build cells views test bench place corners clean

all: views

deps:
	@flow/deps.sh

build: deps
	@echo "== cargo build (workspace): $$($(CARGO) --version)"
	$(CARGO) build --workspace --locked

# Every library cell whose placement is kept as a record (crates/cells/placements/<cell>.place).
LIBRARY ?= cpsff cdmff cdff xor2 xnor2 xor3 chgdet eq4 pulsegen cpsff_sh cdmff_sh cdff_sh mt_cpsff mt_cpsff_hdr cpsff_svl2 buf_2

# Every layout: the PCell sweep, the rule test cases, the library cells (each with its tap, between-taps and 3x3
# abutment views), the tap and fill cells, and both register slices with their abutment views.
cells: build
	@echo "== generating the PCell sweep, rule test cases, library cells, tap/fill cells and slices into build/"
	$(ORSLICE) build sweep cases $(LIBRARY) phys slice8 slice8_det --out build

# Every view of the library from the layouts: extraction, Liberty (tt, ss) and Verilog by our ngspice runs, the
# library LEF, the datasheets (flow/regen_views.py; about 2 h of ngspice CPU, JOBS at a time). The committed views
# are these files: a rebuild that changes one shows up in `git diff` (and fails the views stage of `make test`).
views: cells
	$(PYTHON) flow/regen_views.py

# Searches every library cell's placement model again (CP-SAT, deterministic effort) and rewrites its record;
# a build replays a record while its model is unchanged. Commit the records this changes.
place: build
	printf '%s\n' $(LIBRARY) | xargs -P $(JOBS) -I{} env ORSLICE_RESOLVE=1 $(ORSLICE) build {} --out build/place_search

test: build
	@tests/run_all.sh

# Issue 10: every library cell at ff, sf, fs and the tt models at -40 C and 125 C: Liberty per corner (build-only,
# build/corners/liberty/) and the extracted-simulation functional check; reports/corners.md. Not in `make test`
# (reports/corners.md has the time it takes).
corners: build
	@$(PYTHON) tests/run_corners.py

bench: build
	@BENCH=1 $(PYTHON) tests/run_pcell_sweep.py | grep -E '^bench:|passed,'
	@BENCH=1 $(PYTHON) tests/run_views.py | grep -E '^bench:'

clean:
	rm -rf build
