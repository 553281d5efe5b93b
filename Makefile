CONFIG := signoff/pa.toml
CORE := signoff/core.toml
LAYOUT_CELLS := pa_driver pa_linearizer pa_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: test ramp layout plots curves crossings signoff clean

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

# DATASHEET PLOTS
# Committed for the datasheet. KLayout renders the drawn cells from the built GDS,
# and gnuplot draws the curves that one signoff sim of the ramp and of sparam
# leaves at every corner.
plots: $(LAYOUT_CELLS:%=doc/plots/%.png) curves

CURVE_RUNS := build/signoff/pa.sim
REVISION = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

curves: layout
	mkdir -p build/plots doc/plots
	signoff sim $(CONFIG) ramp --samples 0 > build/plots/ramp.txt 2>&1
	signoff sim $(CONFIG) sparam --samples 0 > build/plots/sparam.txt 2>&1
	gnuplot -e "ramps='$(CURVE_RUNS).ramp/spec/ramp'; sweeps='$(CURVE_RUNS).sparam/spec/sparam'; output='doc/plots'; \
	    source='signoff sim $(CONFIG) ramp and sparam at $(REVISION), extracted driver, linearizer and bias'" doc/datasheet.gp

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
