# quaspad: the channel counting photons at typical (make), and CI (make test)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all count test unit signoff pending crossings clean

all: count

# main job: the whole channel at the typical corner
count:
	signoff sim signoff/quaspad.toml counting --corner tt
	signoff sim signoff/quaspad.toml deadtime --corner tt
	signoff sim signoff/quaspad.toml quench --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
