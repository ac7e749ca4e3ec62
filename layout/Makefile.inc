# LAYOUT
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := lipreg_erramp lipreg_pass lipreg_divider lipreg_latch lipreg_pg
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

# Each script takes a few seconds, so every GDS is always drawn again. Magic
# crashes where HOME is unset, so an empty one is replaced by build/layout.
.PHONY: layout layout-png pex FORCE
layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	rm -f $@
	HOME="$${HOME:-$(CURDIR)/build/layout}" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log >&2; exit 1; }

layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	  HOME="$${HOME:-$(CURDIR)/build/layout}" $(KLAYOUT) -zz -rd cell=$$cell -r layout/layout_png.py || exit 1; done

# MERGED NETLISTS
# The regulator's benches take the core and the pass device from Magic's
# netlists with their parallel MOS fingers merged (signoff/lipreg.toml).
PEX_CELLS := lipreg_erramp lipreg_pass
pex: $(patsubst %,build/pex/%.spice,$(PEX_CELLS))

build/pex/%.spice: build/layout/%.gds scripts/merge_parallel.py xschem
	@mkdir -p build/pex/magic
	rm -f build/pex/magic/$*.spice $@
	$(SIGNOFF) extract signoff/lipreg.toml -D erramp_netlist= -D pass_netlist= -j 1 \
	  --to build/pex/magic --out build/pex/log.$* $* > build/pex/$*.log 2>&1 || { tail -20 build/pex/$*.log >&2; exit 1; }
	$(PYTHON) scripts/merge_parallel.py build/pex/magic/$*.spice $@
