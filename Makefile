.DELETE_ON_ERROR:
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim checks crossings flow model-params model-records plots test clean
all: netlists

include xschem/Makefile.inc
include rtl/Makefile.inc
include layout/Makefile.inc

.PHONY: netlists
netlists: xschem ctrl-vvp layout pex

# Whole circuit at the typical corner, 1 mA
sim: netlists
	$(SIGNOFF) sim signoff/lipreg.toml startup --corner tt --samples 0 --at iload=1m

# Block checks at tt, outside sign-off: latch decisions, divider ratio and pole,
# controller in d_cosim against a comparator of known offset, leaf currents in
# the DC state after a long power-down
checks: netlists
	@mkdir -p build/checks
	for deck in latch_check divider_check cosim_ctrl powerdown_check; do \
	  ngspice -b benches/$$deck.sp > build/checks/$$deck.log 2>&1 || exit 1; grep ' = ' build/checks/$$deck.log; done

# Shortest bench of each block at the crossings of the ranges, outside sign-off.
# Each run has its own folder, so that four run side by side.
CROSSING_CORNERS := tt ss_cold ff_hot ff_hot_lowvin ss_cold_lowrc ff_hot_highrc
CROSSING_BENCHES := tail trim_span loop psrr step startup
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: netlists
	rm -rf build/crossings
	$(MAKE) -j 4 crossing-logs build/crossings/psrr.ss_cold_2m.log
	$(PYTHON) sim/crossings_table.py build/crossings > doc/crossings.rst

.PHONY: crossing-logs
crossing-logs: $(CROSSING_LOGS)

# A log's name is BENCH.CORNER; the PSRR at 2 mA and ss_cold is the one other run.
CROSSING_ARGS = $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0
build/crossings/psrr.ss_cold_2m.log: CROSSING_ARGS = psrr --corner ss_cold --at iload=2m

build/crossings/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim sim/crossings.toml $(CROSSING_ARGS) -j 1 --out build/crossings/$* \
	  > build/crossings/$*.out 2>&1 || { tail -5 build/crossings/$*.out >&2; exit 1; }
	mv build/crossings/$*.out $@
	head -n 3 $@

# Controller through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# Model parameters at the three corners, then the model's calibration over
# 1000 offset draws and its load steps up to 2 mA, into doc/model_records.rst.
# The offset spread is read from the last signoff run's values.csv.
model-params: netlists
	$(SIGNOFF) sim signoff/lipreg.toml model -j 2

model-records: model-params
	$(PYTHON) scripts/model_records.py --corners tt ss_cold ff_hot --jobs 2 --out doc/model_records.rst

# Datasheet curves and characteristics table from the last signoff run of the
# regulator, into doc/
plots:
	$(PYTHON) scripts/datasheet_figures.py build/signoff/lipreg/spec --out doc

# The tests and the configurations run side by side, each printing its whole output when it
# ends, because the drawn blocks' runs are short beside the regulator's.
test: netlists
	$(MAKE) --no-print-directory -j $(words x $(CONFIGS)) --output-sync=target pytest-run signoff-runs

.PHONY: pytest-run
pytest-run:
	$(PYTHON) -m pytest tests -q

.PHONY: signoff-runs
signoff-runs: $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

# The regulator's run is the longest, so the drawn blocks' runs yield their
# cores to it.
signoff-run-%:
	@echo "== $(SIGNOFF) run signoff/$*.toml"
	@$(if $(filter lipreg,$*),,nice -n 10) $(SIGNOFF) run signoff/$*.toml

clean:
	rm -rf build
