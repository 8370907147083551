# Baudrel: make targets around the benches and the sign-off.
#
#   make ugf        the main job: the ugf bench (whole IP, +-20 mV) at typical
#   make test       the test command: unit tests of the measure code, then
#                   the whole sign-off of every configuration in signoff/
#   make unit       the unit tests alone
#   make sim B=x C=y  one bench at one corner (default corner tt)
#
# The sign-off command is `signoff` (installed on the machine, not part of
# this project); only its last line SIGNOFF PASS is a sign-off.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
C ?= tt

.PHONY: ugf test unit sim signoff

ugf:
	signoff sim signoff/baudrel.toml ugf --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: unit signoff

sim:
	@test -n "$(B)" || { echo "usage: make sim B=bench [C=corner]"; exit 2; }
	signoff sim signoff/baudrel.toml $(B) --corner $(C)
