# Menkar: the samplehold block and its sizing tool

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ota cmfb clockgen
PYTHON_EXE ?= python3
TIMED = start=$$(date +%s); $(1); status=$$?; echo "time: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all emit polarity release gds area tables switches size clockgen predict plots benchmark test unit signoff clean

all: tables switches size clockgen predict release gds area

# The tool's sizes are emitted to build/emit, swept by menkar polarity, and
# only a netlist that passes is copied to cells/ and layout/. The fault
# builds run make gds alone, so they draw the patched scripts as they are.
emit: build/size/samplehold.sizes build/size/clockgen.sizes
	@$(call TIMED,tclsh menkar/menkar emit build/size/samplehold.sizes build/emit,emit)
	@$(call TIMED,tclsh menkar/menkar emit build/size/clockgen.sizes build/emit,emit clockgen)

polarity: emit
	rm -f build/emit/polarity.done
	@$(call TIMED,tclsh menkar/menkar polarity build/emit/ota.spice specs/samplehold.spec --out build/emit/polarity --jobs 2 > build/emit/polarity.txt || { cat build/emit/polarity.txt; false; },polarity)
	touch build/emit/polarity.done

release: polarity
	test -f build/emit/polarity.done
	cp build/emit/ota.spice cells/ota.spice
	cp build/emit/ota.tcl layout/ota.tcl
	cp build/emit/cmfb.spice cells/cmfb.spice
	cp build/emit/cmfb.tcl layout/cmfb.tcl
	cp build/emit/clockgen.spice cells/clockgen.spice
	cp build/emit/clockgen.tcl layout/clockgen.tcl

gds: $(CELLS:%=build/gds/%.gds)

# Magic reports an error in its script and still exits 0, so its log is read too
build/gds/%.gds: layout/%.tcl menkar/magic/draw.tcl
	mkdir -p build/gds build/magic
	rm -f $@
	@$(call TIMED,magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/magic/$*.log 2>&1 </dev/null || { tail -30 build/magic/$*.log; false; },layout $*)
	@! grep -n "^Error" build/magic/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -30 build/magic/$*.log; echo "no GDS for $*"; exit 1; }

# the drawn box of the released ota beside the tool's prediction of it
area: build/gds/ota.gds build/size/samplehold.sizes
	tclsh menkar/menkar area build/size/samplehold.sizes --drawn build/gds/ota.gds | tee build/area.txt

tables: build/tables/done

# one ngspice process per corner of the table set, each loading the models once
build/tables/done: menkar/tables.tcl menkar/menkar signoff/samplehold.limits.toml
	mkdir -p build/tables
	rm -f $@
	@$(call TIMED,tclsh menkar/menkar tables --out build/tables > build/tables.txt || { cat build/tables.txt; false; },tables)
	touch $@

switches: build/tables/switches.done

# on-resistance of a transmission gate, one ngspice process per corner
build/tables/switches.done: menkar/switches.tcl menkar/tables.tcl menkar/menkar signoff/samplehold.limits.toml
	mkdir -p build/tables
	rm -f $@
	@$(call TIMED,tclsh menkar/menkar switches --out build/tables > build/switches.txt || { cat build/switches.txt; false; },switches)
	touch $@

# the ota sized from the spec at the worst corner of the table set
SIZE_SOURCES := specs/samplehold.spec menkar/spec.tcl menkar/predict.tcl menkar/size.tcl menkar/cmfb.tcl \
    menkar/switches.tcl build/tables/done build/tables/switches.done
size: build/size/samplehold.sizes

build/size/samplehold.sizes: $(SIZE_SOURCES)
	mkdir -p build/size
	@$(call TIMED,tclsh menkar/menkar size specs/samplehold.spec > build/size/samplehold.size.txt || { cat build/size/samplehold.size.txt; false; },size)

# the clock generator sized for the gates of the block's switches, on
# simulations of its schematic at every corner of the table set
clockgen: build/size/clockgen.sizes

build/size/clockgen.sizes: build/size/samplehold.sizes specs/samplehold.spec signoff/samplehold.toml \
    menkar/clockgen.tcl menkar/emit.tcl benches/clockgen.sp build/tables/done
	@$(call TIMED,tclsh menkar/menkar clockgen specs/samplehold.spec build/size/samplehold.sizes --jobs 2 > build/size/clockgen.size.txt || { cat build/size/clockgen.size.txt; false; },clockgen)

# predicted figures of the sized ota and of the hand-drawn one
predict: build/size/samplehold.predict.txt build/size/ota.predict.txt

build/size/samplehold.predict.txt: build/size/samplehold.sizes
	@$(call TIMED,tclsh menkar/menkar predict specs/samplehold.spec > $@ || { cat $@; rm -f $@; false; },predict sized)

build/size/ota.predict.txt: specs/ota.sizes $(SIZE_SOURCES)
	mkdir -p build/size
	@$(call TIMED,tclsh menkar/menkar predict specs/samplehold.spec --sizes specs/ota.sizes > $@ || { cat $@; rm -f $@; false; },predict ota)

# committed plots of the tables, remade by hand when the tables change
TABLE_CORNERS := tt ss_hot ff_cold ss_cold ff_hot
TABLE_DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
plots: tables size gds
	@for corner in $(TABLE_CORNERS); do for device in $(TABLE_DEVICES); do \
	    gnuplot -e "table='build/tables/$$corner/$$device.table'; out='docs/tables/$$device-$$corner.png'" docs/tables/plot.gp || exit 1; \
	done; done
	tclsh docs/cmfb/cycles.tcl specs/samplehold.spec build/size/samplehold.sizes tt build/plots/cmfb
	gnuplot -e "data='build/plots/cmfb'; out='docs/cmfb/cycles.png'" docs/cmfb/cycles.gp
	@for cell in $(CELLS); do $(PYTHON_EXE) docs/layout/plot.py build/gds/$$cell.gds $$cell docs/layout/$$cell.png || exit 1; done

benchmark:
	tclsh tests/benchmark/tables.tcl 3 2

test: all
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory signoff

unit:
	@$(call TIMED,tclsh tests/all.tcl,unit tests)

signoff:
	@$(call TIMED,signoff run signoff/samplehold.toml,signoff)

clean:
	rm -rf build
