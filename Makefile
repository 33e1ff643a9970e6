# ==================================================================================================
#  Makefile
#  Build, test and sign-off targets of the library
# ==================================================================================================
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

NPROC   ?= $(shell nproc)
CELLS   ?=
CELL    ?=
PYTHON3 ?= python3
SIGNOFF ?= signoff

VENV        := build/venv
PY          := $(VENV)/bin/python
SIGNOFF_CFG := signoff/ichor.toml

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

FLOW_DIR     := build/flow/cells
FLOW_RESULTS := $(FLOW_DIR)/results/ichor7t/cells/base
TECH_LEF     := build/platform/ichor7t_tech.lef
PICTURE      := build/cells.png
SIGNOFF_OUT := build/signoff.out
PENDING     := signoff/pending

# Only make and patch come from apt. KLayout, Magic, netgen, ngspice, OpenROAD, Yosys and Icarus are the
# machine's own builds in /usr/local, and python3 is pyenv's 3.11.
APT_PACKAGES ?= make patch

.PHONY: all venv gds lef lef-update lib lib-update grid-bench platform flow function hold-report sizing test signoff apt clean

all: gds lef flow

# --------------------------------------------------------------------------------------------------
#  Python venv
# --------------------------------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# --------------------------------------------------------------------------------------------------
#  Views
# --------------------------------------------------------------------------------------------------
gds: venv
	$(PY) -m ichor.build --jobs $(NPROC) $(CELLS)

lef: gds
	$(PY) -m ichor.lef $(CELLS)

# committed LEF, held equal to build/lef by signoff's rebuilt check
lef-update: lef
	mkdir -p lef
	cp $(if $(CELLS),$(CELLS:%=build/lef/%.lef),build/lef/*.lef) lef/

# Liberty of both corners from the extracted netlists; CELL=NAME characterises one cell and takes the others
# from the cache in build/char
lib: lef
	$(SIGNOFF) extract $(SIGNOFF_CFG) $(CELL)
	$(PY) -m ichor.char $(if $(CELL),--cell $(CELL))

# committed Liberty, held equal to build/lib by signoff's rebuilt check, and what is read from it: the specify
# blocks, the walk spreads of doc/characterisation.md and doc/delay.md
lib-update: lib
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PY) -m ichor.char.specify
	$(PY) -m ichor.char.report
	$(PY) -m benches.kit_compare

# Liberty against ngspice at every box centre of the committed lib/, after each side state's slowest walk of the
# last make lib (not run by CI)
grid-bench: lib
	$(PY) -m benches.grid_bench --doc $(if $(RUN),--run "$(RUN)")

# --------------------------------------------------------------------------------------------------
#  Flow
# --------------------------------------------------------------------------------------------------
# the kit's technology LEF with the pin-access Via1 definitions alone
platform: venv
	$(PY) -m ichor.platform --tech-lef $(TECH_LEF)

# demo/cells through ORFS on the ichor7t platform, its floorplan DEF for the track test and a picture. The
# flow reads the committed lef/ and lib/. ORFS is started with MAKEFLAGS cleared, so that this Makefile's
# variables do not reach it. Yosys caches ABC's merged Liberty in its temporary folder under a key that ignores
# the files' order, so each flow gets a short folder of its own (abc hangs on a long one where TERM is unset).
flow: gds lef platform
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)
	start=$$(date +%s); run=$$(mktemp -d /tmp/ichor-flow.XXXXXX); rc=0; \
	MAKEFLAGS= MAKELEVEL= TMPDIR=$$run make --no-print-directory -C $(FLOW_DIR) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/demo/cells/config.mk WORK_HOME=$(CURDIR)/$(FLOW_DIR) ICHOR_ROOT=$(CURDIR) \
	  NUM_CORES=$(NPROC) finish > $(FLOW_DIR)/flow.txt 2>&1 || rc=$$?; \
	rm -rf $$run; \
	if [ $$rc -ne 0 ]; then tail -n 40 $(FLOW_DIR)/flow.txt; echo "flow: ORFS failed, log in $(FLOW_DIR)/flow.txt"; exit 1; fi; \
	echo "flow: demo/cells routed in $$(( $$(date +%s) - start )) s"
	ODB_FILE=$(FLOW_RESULTS)/2_floorplan.odb DEF_FILE=$(FLOW_RESULTS)/2_floorplan.def \
	  openroad -no_init -no_splash -exit $(FLOW_HOME)/scripts/write_def.tcl > $(FLOW_DIR)/floorplan_def.txt 2>&1
	grep -h "Number of violations" $(FLOW_DIR)/logs/ichor7t/cells/base/5_2_route.log
	klayout -zz -r demo/picture.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=$(PICTURE)

# --------------------------------------------------------------------------------------------------
#  Cell benches
# --------------------------------------------------------------------------------------------------
function: venv
	$(PY) -m benches.function

hold-report: venv
	$(PY) -m benches.hold_report

# sizing alternatives before layout, about 30 minutes on 8 cores, not run by CI
sizing: gds
	$(PY) -m benches.sizing

# --------------------------------------------------------------------------------------------------
#  Test and sign-off
# --------------------------------------------------------------------------------------------------
# The sign-off step passes (so_ok=1) only on exit 0 with a last line of SIGNOFF PASS or SIGNOFF OPEN and a
# signoff/pending to print. PARTIAL, FAIL, ERROR, no verdict or a crash fail it.
define signoff_step
so_ok=0; so_rc=0; mkdir -p build; \
if ! command -v $(SIGNOFF) >/dev/null 2>&1; then \
  echo "signoff: command '$(SIGNOFF)' not found (the machine's sign-off tool)" | tee $(SIGNOFF_OUT); so_rc=127; \
else \
  $(SIGNOFF) run $(SIGNOFF_CFG) 2>&1 | tee $(SIGNOFF_OUT) || so_rc=$$?; \
fi; \
verdict=$$(grep -v '^[[:space:]]*$$' $(SIGNOFF_OUT) | tail -n 1 || true); \
echo "==== $(PENDING) ===="; \
if [ -f $(PENDING) ]; then cat $(PENDING); pending_ok=1; else echo "$(PENDING) is missing"; pending_ok=0; fi; \
echo "==== end of $(PENDING) ===="; \
case "$$verdict" in "SIGNOFF PASS "*|"SIGNOFF OPEN "*|"SIGNOFF PASS"|"SIGNOFF OPEN") verdict_ok=1 ;; *) verdict_ok=0 ;; esac; \
if [ $$verdict_ok -eq 1 ] && [ $$so_rc -eq 0 ] && [ $$pending_ok -eq 1 ]; then so_ok=1; fi; \
echo "signoff: exit $$so_rc, last line: '$$verdict'$$( [ $$so_ok -eq 1 ] && echo ': accepted' || echo ': FAILED')"
endef

# pytest and the sign-off both run, and either failing fails the target
test: lib flow
	@py_rc=0; $(PY) -m pytest -q tests || py_rc=$$?; \
	if [ $$py_rc -eq 5 ]; then echo "pytest: no test ran (exit 5)"; fi; \
	$(signoff_step); \
	echo "make test: pytest exit $$py_rc; signoff $$( [ $$so_ok -eq 1 ] && echo accepted || echo FAILED)"; \
	[ $$py_rc -eq 0 ] && [ $$so_ok -eq 1 ]

signoff: venv
	@$(signoff_step); \
	[ $$so_ok -eq 1 ]

# --------------------------------------------------------------------------------------------------
#  Debian packages
# --------------------------------------------------------------------------------------------------
# apt-get runs only as root and only for missing packages
apt:
	@missing=""; \
	for p in $(APT_PACKAGES); do \
	  dpkg -s $$p 2>/dev/null | grep -q '^Status: install ok installed' || missing="$$missing $$p"; \
	done; \
	if [ -z "$$missing" ]; then echo "apt: installed already: $(APT_PACKAGES)"; exit 0; fi; \
	if [ "$$(id -u)" -ne 0 ]; then echo "apt: missing:$$missing; run 'make apt' as root" >&2; exit 1; fi; \
	export DEBIAN_FRONTEND=noninteractive; \
	apt-get update -q; \
	apt-get install -y -q --no-install-recommends $$missing

clean:
	rm -rf build
