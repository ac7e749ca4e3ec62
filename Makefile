SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim checks test clean
all: netlists

include xschem/Makefile.inc
include rtl/Makefile.inc
include layout/Makefile.inc

.PHONY: netlists
netlists: xschem ctrl-vvp layout

# Whole circuit at the typical corner, 1 mA
sim: netlists
	$(SIGNOFF) sim signoff/lipreg.toml startup --corner tt --samples 0 --at iload=1m

# Block checks at tt, outside sign-off: latch decisions, divider ratio and pole,
# controller in d_cosim against a comparator of known offset
checks: netlists
	@mkdir -p build/checks
	for deck in latch_check divider_check cosim_ctrl; do \
	  ngspice -b benches/$$deck.sp > build/checks/$$deck.log 2>&1 || exit 1; grep ' = ' build/checks/$$deck.log; done

test: netlists
	$(PYTHON) -m pytest tests -q
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
