# ICHOR: IHP SG13G2 7-track cell library for 2-phase bundled-data pipeline controllers.
#
#   make             the venv, then the library's views: build/gds/CELL.gds and build/lef/CELL.lef
#   make test        the views, pytest, then `signoff run signoff/ichor.toml`
#   make signoff     the sign-off alone (on what build/ already holds)
#   make lef-update  copies build/lef/*.lef to the committed lef/
#   make function    the function bench: the drawn cells' CDLs against their Verilog models, both corners
#   make hold-report the hold bench on the C-elements and the kit's sg13g2_dlhq_1; writes doc/hold.md
#   make apt         the Debian packages the project uses (root; nothing to do when all are there)
#   make clean       removes build/
#
# CELLS=...  limits gds, lef and lef-update to these cells (default: every cell in cells/*/).
# NPROC=N    the build's --jobs (default: nproc).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

NPROC ?= $(shell nproc)
CELLS ?=
PYTHON3 ?= python3
SIGNOFF ?= signoff

VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF_CFG := signoff/ichor.toml
SIGNOFF_OUT := build/signoff.out
PENDING := signoff/pending

# Debian packages that the Makefile and .ci/run call and that come from apt (Essential packages such as
# coreutils, grep and sed are always there): make, and patch (tests/test_function_bench.py and signoff's faults
# check apply the patches of tests/cases/faults/). KLayout, Magic, netgen, ngspice, OpenROAD, Yosys and Icarus
# are the machine's own builds in /usr/local and python3 is pyenv's 3.11; none of them comes from apt.
APT_PACKAGES ?= make patch

.PHONY: all venv gds lef lef-update function hold-report test signoff apt clean

all: gds lef

# ---- Python venv, made once (again when requirements.txt changes) ------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# ---- views ----------------------------------------------------------------------------------------------------
gds: venv
	$(PY) -m ichor.build --jobs $(NPROC) $(CELLS)

lef: gds
	$(PY) -m ichor.lef $(CELLS)

# signoff's [[rebuilt]] holds lef/*.lef equal to the rebuilt build/lef/*.lef.
lef-update: lef
	mkdir -p lef
	cp $(if $(CELLS),$(CELLS:%=build/lef/%.lef),build/lef/*.lef) lef/

# ---- cell benches (benches/); pytest runs the function bench too, and signoff runs the hold bench --------------------
function: venv
	$(PY) -m benches.function

hold-report: venv
	$(PY) -m benches.hold_report

# ---- test: pytest, then the sign-off; both always run, and either failing fails the target ---------------------
# The sign-off step: output to the terminal and to build/signoff.out, signoff/pending printed, and a pass only
# when signoff exits 0 and the last non-empty line it printed is SIGNOFF PASS or SIGNOFF OPEN (SIGNOFF PARTIAL, FAIL,
# ERROR, no verdict, a crash or a missing signoff/pending fail). Sets so_ok=1 on a pass, 0 otherwise.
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

test: lef
	@py_rc=0; $(PY) -m pytest -q tests || py_rc=$$?; \
	if [ $$py_rc -eq 5 ]; then echo "pytest: no test ran (exit 5)"; fi; \
	$(signoff_step); \
	echo "make test: pytest exit $$py_rc; signoff $$( [ $$so_ok -eq 1 ] && echo accepted || echo FAILED)"; \
	[ $$py_rc -eq 0 ] && [ $$so_ok -eq 1 ]

signoff: venv
	@$(signoff_step); \
	[ $$so_ok -eq 1 ]

# ---- Debian packages: apt-get only as root and only for packages that are missing -------------------------------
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
