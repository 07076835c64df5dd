ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/nest_slice.toml

CELLS := ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1 ns_tap_1

GENERATOR := gen/make_cell.tcl gen/template.tcl gen/draw.tcl gen/topology.tcl gen/lef.tcl \
	template/sg13g2.tmpl cells/topology.tsv

.PHONY: all cells extract views test tests signoff clean \
	tools-magic tools-signoff tools-tclsh tools-ngspice tools-klayout tools-patch
.DELETE_ON_ERROR:

all: cells

# a missing tool stops make with its name
tools-%:
	@command -v $* >/dev/null 2>&1 || { echo "make: $* is missing" >&2; exit 1; }

cells: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

build/gds/%.gds: gen/cells/%.tcl cells/%.spice $(GENERATOR) | tools-magic
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) gen/make_cell.tcl </dev/null
	@test -f build/mag/$*.mag -a -f build/lef/$*.lef -a -f $@

extract: cells | tools-signoff
	signoff extract $(CONFIG) $(CELLS)

# committed copies of the built views, for a commit and never in CI
views: cells
	mkdir -p mag lef
	cp $(foreach cell,$(CELLS),build/mag/$(cell).mag) mag/
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

tests: extract | tools-tclsh tools-magic tools-klayout tools-patch
	tclsh tests/run.tcl

signoff: cells | tools-signoff tools-ngspice
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG) > build/signoff.txt 2>&1; status=$$?; cat build/signoff.txt; \
	if tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (FAIL|ERROR)'; then exit 1; fi; exit $$status

test: tests signoff

clean:
	rm -rf build
