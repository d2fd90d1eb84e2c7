# DRAWN BLOCKS
# Each layout/NAME.tcl runs in its own folder under build/layout and writes NAME.gds there.
# Magic keeps going at its prompt after a script error, so stdin is closed and the GDS is checked.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(filter-out extract,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout
layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds) $(LAYOUT_BLOCKS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "$< wrote no $*.gds" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

# EXTRACTED NETLISTS
# A flat capacitance extraction, with the parallel fingers of each device merged back into devices
# of at most 100 um, which the benches simulate several times faster than one instance a finger.
build/layout/%.spice: build/layout/%.gds layout/extract.tcl layout/merge_fingers.py
	cd build/layout/$* && BLOCK=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) \
		< /dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@test -s build/layout/$*/$*_flat.spice || { tail -20 build/layout/$*/extract.log; echo "no extraction of $*" >&2; exit 1; }
	python3 layout/merge_fingers.py build/layout/$*/$*_flat.spice $* --out $@
