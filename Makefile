CONFIG := signoff/pa.toml
CORE := signoff/core.toml
LAYOUT_CELLS := pa_driver pa_linearizer pa_bias pa_envbias pa_main
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: test ramp layout plots curves results model-plots crossings spacing signoff clean

test:
	tclsh tests/run.tcl

ramp:
	signoff sim $(CONFIG) ramp --corner tt

# LAYOUT
# Each cell's script draws it and writes its GDS. The merged extraction keeps one
# device for parallel fingers, so the extracted benches run as fast as the schematic.
layout: $(LAYOUT_CELLS:%=build/gds/%.gds) $(LAYOUT_CELLS:%=build/merged/%.spice)

# Magic exits 0 after a Tcl error in a script, so the old output is removed first
# and a missing one stops the build.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/gds
	rm -f $@
	cd build/gds && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@ || { echo "$@ was not written" >&2; exit 1; }

build/merged/%.spice: build/gds/%.gds layout/extract.tcl
	mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* GDS=$(CURDIR)/build/gds/$*.gds OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/layout/extract.tcl </dev/null
	test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# DATASHEET PLOTS
# Committed for the datasheet. KLayout renders the drawn cells from the built GDS,
# and gnuplot draws the curves that the ramp and sparam benches leave in their run
# folders at every corner. By default a signoff sim of both makes them; RUN names
# the spec folder of a whole signoff run instead, and SOURCE says which run it was.
plots: $(LAYOUT_CELLS:%=doc/plots/%.png) curves

doc/plots/%.png: build/gds/%.gds layout/png.py
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/png.py $< $@

RUN :=
SOURCE = signoff sim $(CONFIG) ramp and sparam at $(shell git describe --always --dirty)

curves: layout
	mkdir -p build/plots doc/plots
ifeq ($(RUN),)
	signoff sim $(CONFIG) ramp --samples 0 > build/plots/ramp.txt 2>&1
	signoff sim $(CONFIG) sparam --samples 0 > build/plots/sparam.txt 2>&1
	gnuplot -e "ramps='build/signoff/pa.sim.ramp/spec/ramp'; sweeps='build/signoff/pa.sim.sparam/spec/sparam'; \
	    output='doc/plots'; source='$(SOURCE), every drawn cell extracted'" doc/datasheet.gp
else
	gnuplot -e "ramps='$(RUN)/ramp'; sweeps='$(RUN)/sparam'; \
	    output='doc/plots'; source='$(SOURCE), every drawn cell extracted'" doc/datasheet.gp
endif

# DATASHEET RESULTS
# The results table from the values that a whole signoff run of pa and core left
# under RESULTS_RUN; RESULTS_NAME names that run in the table.
RESULTS_RUN := build/signoff
RESULTS_NAME = signoff run at $(shell git describe --always --dirty)

results:
	tclsh doc/results.tcl $(RESULTS_RUN) "$(RESULTS_NAME)" > build/results.rst
	mv build/results.rst doc/results.rst

# TONE SPACING
# The model bench at tt and ff_hot in both bands with a 1 MHz two-tone beside its
# 4 and 10 MHz ones, for the datasheet's curve of IMD3 against spacing. Each
# 1 MHz transistor run spans 2.2 us, too long for every corner in CI.
spacing: layout
	mkdir -p build/spacing
	# signoff sim exits 1 here, because the imd3 rows read as missed at ff_hot,
	# where they do not hold; make model-plots reads each run's own log.
	-signoff sim $(CONFIG) model --corner tt,ff_hot --samples 0 --at extra_spacing=1e6 > build/spacing/model.txt 2>&1
	cat build/spacing/model.txt

# MODEL FIGURES
# The datasheet's ACLR and two-tone tables and its two model curves: ACLR against output power
# from the model bench's folders of a whole run (MODEL_RUN, named by
# MODEL_NAME), and IMD3 against tone spacing from a make spacing run (named by
# SPACING_NAME).
MODEL_RUN := build/signoff/pa/spec/model
MODEL_NAME = signoff run at $(shell git describe --always --dirty)
SPACING_RUN := build/signoff/pa.sim.model/spec/model
SPACING_NAME = make spacing at $(shell git describe --always --dirty)

model-plots:
	mkdir -p build/plots doc/plots
	tclsh doc/model_figures.tcl aclr $(MODEL_RUN) "$(MODEL_NAME)" > build/aclr.rst
	tclsh doc/model_figures.tcl tones $(MODEL_RUN) "$(MODEL_NAME)" > build/twotone.rst
	mv build/aclr.rst doc/aclr.rst
	mv build/twotone.rst doc/twotone.rst
	tclsh doc/model_figures.tcl spacing $(SPACING_RUN) build/plots/spacing.dat
	gnuplot -e "models='$(MODEL_RUN)'; spacing='build/plots/spacing.dat'; output='doc/plots'; \
	    source='$(MODEL_NAME), model on the extracted core'; \
	    spacing_source='$(SPACING_NAME), transistors and model on the extracted core'" doc/model.gp

# CROSSINGS
# The corners that CI does not run, each bench at every crossing at once. The design
# notes record what they print.
# The carrier benches run in both bands.
CROSSING_BENCHES := bias quiescent
CROSSING_CARRIER_BENCHES := sparam ramp

crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim corners/crossings.toml $$bench > build/crossings/$$bench.txt 2>&1 || exit 1; \
	done
	for bench in $(CROSSING_CARRIER_BENCHES); do \
	    signoff sim corners/crossings.toml $$bench --at f0=836.5e6,897.5e6 > build/crossings/$$bench.txt 2>&1 || exit 1; \
	done
	cat build/crossings/*.txt

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)

clean:
	rm -rf build
