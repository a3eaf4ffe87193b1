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

.PHONY: all deps build cells views test release bench place corners clean

all: views

deps:
	@flow/deps.sh

build: deps
	@echo "== cargo build (workspace): $$($(CARGO) --version)"
	$(CARGO) build --workspace --locked

# Every library cell whose placement is kept as a record (crates/cells/placements/<cell>.place); cell X is
# orslice_X in sim/cells.json.
LIBRARY_ALL := cpsff cdmff cdff xor2 xnor2 xor3 chgdet eq4 pulsegen cpsff_sh cdmff_sh cdff_sh mt_cpsff mt_cpsff_hdr cpsff_svl2 buf_2
# The library cells `make cells` and `make views` build (and `make place` searches): all of them unless named.
LIBRARY ?= $(LIBRARY_ALL)
# The layouts `make cells` builds beside the library cells: the PCell sweep and the rule test cases (before the
# cells), the tap and fill cells and both register slices (after them). The reduced form below leaves them out.
LAYOUTS ?= sweep cases phys slice8 slice8_det
# VIEWS=full: `make views` rewrites the committed views. VIEWS=ci, the reduced form (tests/run_fresh_make.py runs
# `make views LIBRARY="cpsff xor2" LAYOUTS= VIEWS=ci` in a fresh copy of the tree): the LIBRARY cells' views are
# regenerated into build/views/ci/ (Liberty by the ci subset, tt) and compared with the committed ones; nothing
# committed is written and a difference fails (flow/regen_views.py --ci).
VIEWS ?= full
ifeq ($(filter $(VIEWS),full ci),)
$(error VIEWS=$(VIEWS): use full or ci)
endif
comma := ,
empty :=
space := $(empty) $(empty)
VIEWS_ARGS := $(if $(filter-out $(LIBRARY),$(LIBRARY_ALL)),--cells $(subst $(space),$(comma),$(addprefix orslice_,$(strip $(LIBRARY))))) $(if $(filter ci,$(VIEWS)),--ci)

# Every layout: the PCell sweep, the rule test cases, the library cells (each with its tap, between-taps and 3x3
# abutment views), the tap and fill cells, and both register slices with their abutment views.
BUILD_TARGETS = $(strip $(filter sweep cases,$(LAYOUTS)) $(LIBRARY) $(filter-out sweep cases,$(LAYOUTS)))
cells: build
	@echo "== orslice build into build/: $(BUILD_TARGETS)"
	$(ORSLICE) build $(BUILD_TARGETS) --out build

# Every view of the library from the layouts: extraction, Liberty (tt, ss) and Verilog by our ngspice runs, the
# library LEF, the datasheets (flow/regen_views.py; about 5 h of ngspice CPU, JOBS at a time). The committed views
# are these files: a rebuild that changes one shows up in `git diff` (and fails the views stage of `make test`).
views: cells
	$(PYTHON) $(strip flow/regen_views.py $(VIEWS_ARGS))

# Searches every library cell's placement model again (CP-SAT, deterministic effort) and rewrites its record;
# a build replays a record while its model is unchanged. Commit the records this changes.
place: build
	printf '%s\n' $(LIBRARY) | xargs -P $(JOBS) -I{} env ORSLICE_RESOLVE=1 $(ORSLICE) build {} --out build/place_search

# The 60-minute row of the list counts from here, the build included (read when make starts, before any recipe).
test: export ORSLICE_T0 := $(shell date +%s)
test: build
	@tests/run_all.sh

# Tags v<version> only when the last complete `make test` ran on this commit, clean, and met every row of the
# list of unmet figures (tests/targets.toml); otherwise refuses, printing the unmet rows (tests/unmet.py --release).
RELEASE_ARGS ?=
release:
	@$(PYTHON) tests/unmet.py --release $(RELEASE_ARGS)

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
