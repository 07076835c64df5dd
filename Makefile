ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/nest_slice.toml

CELLS := ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1 ns_tap_1 ns_tinv_2 ns_tinv_4 ns_tbuf_2
CHAR_CELLS := ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1 ns_tinv_2 ns_tinv_4 ns_tbuf_2
COMPARE_CELLS := ns_tinv_1 ns_tinv_2 ns_tinv_4 ns_tbuf_2
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(foreach corner,$(CORNERS),build/lib/ns_$(corner).lib)
VERILOG := build/verilog/ns_cells.v
DEMO_RESULTS := build/demo/flow/results/ihp-sg13g2/ns_demo/base
DEMO_INPUTS := $(wildcard demo/rtl/*.v demo/flow/*) demo/stress.tcl $(CONFIG) cells/topology.tsv \
	build/lib/ns_typ_1p20V_25C.lib \
	$(foreach cell,$(CELLS),build/lef/$(cell).lef build/gds/$(cell).gds)

GENERATOR := gen/make_cell.tcl gen/template.tcl gen/draw.tcl gen/topology.tcl gen/lef.tcl \
	template/sg13g2.tmpl cells/topology.tsv
CHARACTERISER := $(filter-out char/verilog.tcl char/liberty_reader.tcl char/compare.tcl,$(wildcard char/*.tcl char/decks/*.sp)) gen/topology.tcl cells/topology.tsv \
	signoff/nest_slice.limits.toml

.PHONY: all cells extract lib verilog demo views compare test tests signoff bench clean \
	tools-magic tools-signoff tools-tclsh tools-ngspice tools-klayout tools-patch \
	tools-sta tools-taskset tools-openroad tools-yosys
.DELETE_ON_ERROR:
.SECONDARY:

all: cells lib verilog demo

# a missing tool stops make with its name
tools-%:
	@command -v $* >/dev/null 2>&1 || { echo "make: $* is missing" >&2; exit 1; }

cells: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# magic's output goes to a log; make prints one line a cell
build/gds/%.gds: gen/cells/%.tcl cells/%.spice $(GENERATOR) | tools-magic
	@mkdir -p build/log
	@if CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) gen/make_cell.tcl </dev/null \
		>build/log/$*.magic.log 2>&1 && test -f build/mag/$*.mag -a -f build/lef/$*.lef -a -f $@; then \
		echo "draw $*: build/log/$*.magic.log"; \
	else \
		echo "draw $*: failed, build/log/$*.magic.log:" >&2; \
		grep -m 1 -E '^make_cell:|rror' build/log/$*.magic.log >&2 || tail -n 1 build/log/$*.magic.log >&2; \
		exit 1; \
	fi

# ns_tinv_4 draws with ns_tinv_2's recipe
build/gds/ns_tinv_4.gds: gen/cells/ns_tinv_2.tcl

extract: $(foreach cell,$(CELLS),build/extracted/$(cell).spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice | tools-signoff
	signoff extract $(CONFIG) $*

# liberty: the runs of every cell and corner are independent, so make -j can overlap them; the
# slow corner's fragment comes first, since it sets max_capacitance at both
lib: $(LIBS)

build/char/%/slow_1p08V_125C/results.tcl: build/extracted/%.spice build/lef/%.lef $(CHARACTERISER) | tools-ngspice tools-tclsh
	tclsh char/char.tcl run $* slow_1p08V_125C

build/char/%/typ_1p20V_25C/results.tcl: build/extracted/%.spice build/lef/%.lef $(CHARACTERISER) | tools-ngspice tools-tclsh
	tclsh char/char.tcl run $* typ_1p20V_25C

build/lib/%.slow_1p08V_125C.lib: build/char/%/slow_1p08V_125C/results.tcl | tools-tclsh
	tclsh char/char.tcl fragment $* slow_1p08V_125C

build/lib/%.typ_1p20V_25C.lib: build/char/%/typ_1p20V_25C/results.tcl build/lib/%.slow_1p08V_125C.lib | tools-tclsh
	tclsh char/char.tcl fragment $* typ_1p20V_25C

$(LIBS): build/lib/ns_%.lib: $(foreach cell,$(CHAR_CELLS),build/lib/$(cell).%.lib) | tools-tclsh
	tclsh char/char.tcl merge $* $(CHAR_CELLS)

# one cell's fragments written again from its saved runs, and both libraries
lib-%: | tools-tclsh
	tclsh char/char.tcl fragment $* slow_1p08V_125C
	tclsh char/char.tcl fragment $* typ_1p20V_25C
	tclsh char/char.tcl merge typ_1p20V_25C $(CHAR_CELLS)
	tclsh char/char.tcl merge slow_1p08V_125C $(CHAR_CELLS)

# verilog models with specify delays from both libraries
verilog: $(VERILOG)

$(VERILOG): $(LIBS) char/verilog.tcl char/liberty_reader.tcl char/cell.tcl char/pool.tcl gen/topology.tcl cells/topology.tsv | tools-tclsh
	tclsh char/verilog.tcl $@ $(LIBS) $(CELLS)

# ns_demo through OpenROAD-flow-scripts, from a clean work folder each time
demo: build/demo/6_final.odb reports/demo_timing.md

build/demo/6_final.odb build/demo/6_final.gds &: $(DEMO_INPUTS) | tools-openroad tools-yosys tools-klayout
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf build/demo
	tclsh demo/stress.tcl build/demo/stress
	cd build/demo && env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/demo/flow/config.mk NS_ROOT=$(CURDIR) NS_CELLS="$(CELLS)" \
		WORK_HOME=$(CURDIR)/build/demo/flow \
		>flow.log 2>&1 || { tail -n 20 flow.log >&2; echo "make: the flow failed, build/demo/flow.log" >&2; exit 1; }
	cp $(DEMO_RESULTS)/6_final.odb $(DEMO_RESULTS)/6_final.gds $(DEMO_RESULTS)/6_final.sdc \
		$(DEMO_RESULTS)/6_final.spef $(DEMO_RESULTS)/6_final.v build/demo/

reports/demo_timing.md: build/demo/6_final.odb demo/flow/timing.tcl | tools-openroad
	openroad -no_init -no_splash -exit demo/flow/timing.tcl >build/demo/timing.log 2>&1 || \
		{ tail -n 20 build/demo/timing.log >&2; exit 1; }

# committed copies of the built views, for a commit and never in CI
views: cells lib verilog
	mkdir -p mag lef lib verilog
	cp $(foreach cell,$(CELLS),build/mag/$(cell).mag) mag/
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# the tri-state drivers against their nearest kit cells, from the committed libraries, for a commit
compare: | tools-tclsh
	tclsh char/compare.tcl reports/drivers_vs_kit.md $$(git rev-parse --short HEAD) $(COMPARE_CELLS)

tests: extract lib verilog demo | tools-tclsh tools-magic tools-klayout tools-patch tools-ngspice tools-signoff
	tclsh tests/run.tcl

signoff: cells lib verilog demo | tools-signoff tools-ngspice tools-sta
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG) > build/signoff.txt 2>&1; status=$$?; cat build/signoff.txt; \
	if tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (FAIL|ERROR)'; then exit 1; fi; exit $$status

test: tests signoff

# every step of CI from a clean build on two cores, timed into reports/bench.md
bench: | tools-tclsh tools-taskset
	tclsh benches/bench.tcl

clean:
	rm -rf build
