# Menkar: the samplehold block and its sizing tool

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := ota
TIMED = start=$$(date +%s); $(1); status=$$?; echo "time: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all emit gds test unit signoff clean

all: emit gds

emit:
	@$(call TIMED,tclsh menkar/menkar emit specs/ota.sizes build/emit,emit)

gds: $(CELLS:%=build/gds/%.gds)

# Magic reports an error in its script and still exits 0, so its log is read too
build/gds/%.gds: layout/%.tcl menkar/magic/draw.tcl
	mkdir -p build/gds build/magic
	rm -f $@
	@$(call TIMED,magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/magic/$*.log 2>&1 </dev/null || { tail -30 build/magic/$*.log; false; },layout $*)
	@! grep -n "^Error" build/magic/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { tail -30 build/magic/$*.log; echo "no GDS for $*"; exit 1; }

test: all
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory signoff

unit:
	@$(call TIMED,tclsh tests/all.tcl,unit tests)

signoff:
	@$(call TIMED,signoff run signoff/samplehold.toml,signoff)

clean:
	rm -rf build
