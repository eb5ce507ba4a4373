LAYOUT_CELLS := sense_amp timing_unit otp_column
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_GDS)

# magic exits with 0 after a Tcl error, so the GDS itself is the check.
# each script writes the GDS named by GDS_OUT
build/gds/%.gds: layout/%.tcl layout/common.tcl layout/layout.mk
	rm -rf build/gds/$* $@
	mkdir -p build/gds/$*
	cd build/gds/$* && GDS_OUT=$(abspath $@) $(MAGIC) $(abspath $<) > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 30 build/gds/$*/magic.log; echo "layout: magic wrote no GDS for $*, see build/gds/$*/magic.log"; exit 1; }
