SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test clean
all: netlists

include xschem/Makefile.inc
include rtl/Makefile.inc

.PHONY: netlists
netlists: xschem ctrl-vvp

# Whole circuit at the typical corner, 1 mA
sim: netlists
	$(SIGNOFF) sim signoff/lipreg.toml startup --corner tt --samples 0 --at iload=1m

test: netlists
	$(PYTHON) -m pytest tests -q
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
