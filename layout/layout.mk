# Layouts

MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/vdba.tcl layout/vdba_pair.tcl layout/procs.tcl

.PHONY: layout
layout: build/gds/vdba.gds

# Draw every cell of the block in one Magic run, which also writes build/mag/*.mag
#
# Magic names a generated device cell by a hash of its parameters, so the
# rule empties build/mag first to keep no cell of an older size there.
build/gds/vdba.gds: $(LAYOUT_SCRIPTS) xschem/vdba.params
	mkdir -p build/gds build/mag
	rm -f build/mag/*.mag $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vdba.tcl < /dev/null > build/mag/vdba.log 2>&1 \
	  || { cat build/mag/vdba.log; rm -f $@; exit 1; }
	grep '^vdba' build/mag/vdba.log
	test -s $@
