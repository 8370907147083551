# Baudrel: make targets around the benches and the sign-off.
#
#   make ugf        the main job: the ugf bench (whole IP, +-20 mV) at typical
#   make test       the test command: unit tests of the measure code, then
#                   the whole sign-off of every configuration in signoff/,
#                   the configurations side by side (design review D3)
#   make unit       the unit tests alone
#   make sim B=x C=y  one bench at one corner (default corner tt)
#
# Each target first installs the Python packages that the measure code and
# its tests import, if they are missing. The sign-off command is `signoff`
# (installed on the machine, not part of this project); only its last line
# SIGNOFF PASS is a sign-off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt
# cores of each configuration's run when they run side by side: each takes
# all of them, so that the larger one has every core once the smaller ends
J_baudrel ?= 8
J_baudrel_schematic ?= 8

.PHONY: deps ugf test unit sim signoff

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

ugf: deps
	signoff sim signoff/baudrel.toml ugf --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration at once, each with its share of the cores; each run's
# output goes to build/NAME.log, printed whole when all have ended; the
# target fails if any run failed
signoff:
	@mkdir -p build
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  j=$$(case $$n in baudrel) echo $(J_baudrel);; baudrel_schematic) echo $(J_baudrel_schematic);; *) echo 2;; esac); \
	  echo "== signoff run -j $$j $$c (log build/$$n.log)"; \
	  rm -f build/$$n.rc; ( signoff run -j $$j $$c > build/$$n.log 2>&1; echo $$? > build/$$n.rc ) & \
	done; wait; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/$$n.log; rc=$$(cat build/$$n.rc 2>/dev/null || echo 1); \
	  echo "== $$c: exit $$rc"; [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

test: unit signoff

sim: deps
	@test -n "$(B)" || { echo "usage: make sim B=bench [C=corner]"; exit 2; }
	signoff sim signoff/baudrel.toml $(B) --corner $(C)

# make layout: draws share (layout/share.py) into build/gds/share.gds; the
# kit's KLayout PCells need KLAYOUT_PATH and the Python that has klayout
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/share.py
