# XSCHEM NETLISTS
XSCHEM_SCHEMATICS := $(wildcard xschem/*.sch)
XSCHEM_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(XSCHEM_SCHEMATICS))

# Runs started together share ~/.xschem, so undo is kept in memory.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

.PHONY: xschem
xschem: $(XSCHEM_NETLISTS)
