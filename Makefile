CONFIG := signoff/pa.toml
CORE := signoff/core.toml
LAYOUT_CELLS := pa_driver pa_linearizer pa_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: test ramp layout plots crossings signoff clean

test:
	tclsh tests/run.tcl

ramp:
	signoff sim $(CONFIG) ramp --corner tt

# LAYOUT
# Each cell's script draws it and writes its GDS. The merged extraction keeps one
# device for parallel fingers, so the extracted benches run as fast as the schematic.
layout: $(LAYOUT_CELLS:%=build/gds/%.gds) $(LAYOUT_CELLS:%=build/merged/%.spice)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null

build/merged/%.spice: build/gds/%.gds layout/extract.tcl
	mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* GDS=$(CURDIR)/build/gds/$*.gds OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/layout/extract.tcl </dev/null

# LAYOUT PICTURES
# Committed for the datasheet; KLayout renders them from the built GDS.
plots: $(LAYOUT_CELLS:%=doc/plots/%.png)

doc/plots/%.png: build/gds/%.gds layout/png.py
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/png.py $< $@

# CROSSINGS
# The corners that CI does not run, each bench at all six at once. The design
# notes record what they print.
CROSSING_BENCHES := sparam bias quiescent ramp

crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim corners/crossings.toml $$bench > build/crossings/$$bench.txt 2>&1 || exit 1; \
	done
	cat build/crossings/*.txt

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)

clean:
	rm -rf build
