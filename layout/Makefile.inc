# LAYOUT
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The script takes a few seconds, so the GDS is always drawn again. Magic
# crashes where HOME is unset, so an empty one is replaced by build/layout.
.PHONY: layout layout-png
layout:
	@mkdir -p build/layout
	rm -f build/layout/lipreg_erramp.gds
	HOME="$${HOME:-$(CURDIR)/build/layout}" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lipreg_erramp.tcl \
	  < /dev/null > build/layout/lipreg_erramp.log 2>&1
	@test -s build/layout/lipreg_erramp.gds || { tail -20 build/layout/lipreg_erramp.log >&2; exit 1; }

layout-png: layout
	HOME="$${HOME:-$(CURDIR)/build/layout}" $(KLAYOUT) -zz -r layout/layout_png.py
