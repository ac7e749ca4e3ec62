# LAYOUT
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The script takes a few seconds, so the GDS is always drawn again.
.PHONY: layout layout-png
layout:
	@mkdir -p build/layout
	rm -f build/layout/lipreg_erramp.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lipreg_erramp.tcl \
	  < /dev/null > build/layout/lipreg_erramp.log 2>&1
	@test -s build/layout/lipreg_erramp.gds || { tail -20 build/layout/lipreg_erramp.log >&2; exit 1; }

layout-png: layout
	$(KLAYOUT) -zz -r layout/layout_png.py
