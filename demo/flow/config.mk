export DESIGN_NAME = ns_demo
export DESIGN_NICKNAME = ns_demo
export PLATFORM = ihp-sg13g2

# NS_CELLS, the drawn cells, comes from the project's Makefile

export VERILOG_FILES = $(NS_ROOT)/demo/rtl/ns_demo.v $(NS_ROOT)/demo/rtl/ns_tap_1.v
export VERILOG_INCLUDE_DIRS = $(NS_ROOT)/build/demo/stress
export SDC_FILE = $(NS_ROOT)/demo/flow/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(NS_CELLS),$(NS_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(NS_CELLS),$(NS_ROOT)/build/gds/$(cell).gds)

# the platform folds only the corner lists into its Liberty
export ADDITIONAL_LIBS = $(NS_ROOT)/build/lib/ns_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# the project's cells are placed by name only, never by abc or the resizer
export DONT_USE_CELLS = $(NS_CELLS)

export SYNTH_KEEP_MODULES = ns_demo_tinv_1 ns_demo_tinv_2 ns_demo_tinv_4 ns_demo_tbuf_2

# room for the stress copies under four stripes of each net
export DIE_AREA = 0 0 320 400
export CORE_AREA = 17.5 17.5 302.5 382.5
export PLACE_DENSITY = 0.60

# the floorplan removes what it takes for dead logic
export PRE_FLOORPLAN_TCL = $(NS_ROOT)/demo/flow/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(NS_ROOT)/demo/flow/release_cells.tcl
export POST_PDN_TCL = $(NS_ROOT)/demo/flow/stress_place.tcl
export POST_GLOBAL_ROUTE_TCL = $(NS_ROOT)/demo/flow/refix_copies.tcl
export POST_DETAIL_ROUTE_TCL = $(NS_ROOT)/demo/flow/refix_copies.tcl

# decap cells break M1.b in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 20261220
