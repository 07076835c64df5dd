# ns_demo

ns_demo is a four-bit datapath that places and routes the project's cells among sg13g2_stdcell flip-flops with OpenROAD-flow-scripts. Four words are written from `din` into flip-flops. For each bit an ns_mux2i_gdi_1 chooses between words 0 and 1 and an ns_mux2_tg_1 between words 2 and 3. The GDI mux drives an ns_tinv_1 and the transmission-gate mux an ns_tinv_2 onto one line, and the transmission-gate mux drives an ns_tbuf_2 and the GDI mux an ns_tinv_4 onto a second line, the bus. Flip-flops sample the line into `q` and the bus into `q_bus` on every clock. Every select and enable comes from a kit flip-flop, and exactly one driver of each line is on, so `q` is word 0 or 1 when `drive_tg` is low and the inverse of word 2 or 3 when it is high, and `q_bus` is word 2 or 3 when `drive_buf` is low and word 0 or 1 when it is high. Each bit also carries an ns_tap_1.

Beside the working logic, the block holds copies of every row cell that signoff/nest_slice.toml lists, placed under the TopMetal1 stripes of the platform's grid. demo/stress.tcl writes them as a Verilog include (build/demo/stress/ns_demo_stress.vh) and a placement plan (stress.tsv): for each cell, each net and each of the four orientations, one copy per site step from one cell width left of a stripe to the stripe's right edge. The copies of a cell form a chain through their first input and first output, their other inputs come from a shift register of flip-flops loaded from `din[0]` while `cwe` is high, and the chain ends meet in one flip-flop that drives `stress_q`. A cell without signal pins (ns_tap_1) is only placed.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | clock, rising edge |
| rst_n | in | 1 | asynchronous reset of every flip-flop, active low |
| we | in | 1 | writes `din` into word `waddr` |
| waddr | in | 2 | word address |
| din | in | 4 | write data |
| cwe | in | 1 | writes `ctl` into the control register |
| ctl | in | 4 | {drive_buf, drive_tg, sel_tg, sel_gdi} |
| q | out | 4 | `sel_gdi ? word1 : word0` when drive_tg is 0, `!(sel_tg ? word3 : word2)` when it is 1 |
| q_bus | out | 4 | `sel_tg ? word3 : word2` when drive_buf is 0, `sel_gdi ? word1 : word0` when it is 1 |
| stress_q | out | 1 | exclusive OR of the ends of the copies' chains, sampled |

| register | function |
|---|---|
| sel_gdi | S of every ns_mux2i_gdi_1 |
| sel_tg | S of every ns_mux2_tg_1 |
| drive_tg | TE_B of the line's ns_tinv_1 drivers, and through an inverter TE_B of its ns_tinv_2 drivers |
| drive_buf | TE_B of the bus's ns_tbuf_2 drivers, and through an inverter TE_B of its ns_tinv_4 drivers |

## Flow

`make demo` writes the copies, then runs OpenROAD-flow-scripts from $FLOW_HOME on the ihp-sg13g2 platform with demo/flow/config.mk, in a clean build/demo/flow each time, and copies 6_final.odb, .gds, .sdc, .spef and .v to build/demo/. The project's LEF, GDS and typical Liberty come from build/. The die is fixed at 320 um by 400 um with the core from 17.5 um to 302.5 um and 382.5 um, which gives four TopMetal1 stripes of each net and 96 rows for the copies. The clock period is 2.0 ns with 20% of it for input and output delays, and every input is driven by sg13g2_buf_1. The copies' chains are far longer than a period and are there for the kit's decks, so the paths from the shift register and into the last flip-flop are false paths.

After the grid step, demo/flow/stress_place.tcl reads the x of each TopMetal1 stripe inside the core and fixes each copy at its step from a stripe of its net, in a free row of its orientation, with the cell flipped (MY or R180) where the plan says. It writes where it put each copy (placed.tsv), and after global and after detailed route demo/flow/refix_copies.tcl fixes again any copy that the step left unfixed, since global route left 4 or 5 of the 696 copies PLACED where they stood and detailed route one; a copy that moved stops the flow. A stripe whose phase on the site grid leaves one step fewer takes that copy at its last step, so every copy lies under a stripe. demo/flow/timing.tcl stops when a copy of the plan is missing, is another cell, is not fixed or lies under no stripe of its net.

The project's cells are instantiated by name and are dont_use for synthesis and the resizer. Each of them is marked dont_touch for the floorplan (demo/flow/keep_cells.tcl), because eliminate_dead_logic removes ns_tap_1, which has no output, and also takes the second driver of a shared line for dead logic. global_connect skips an instance marked so, which left the supply pins of the project's cells open in a first run, so the script connects VDD and VSS first. After the floorplan, demo/flow/release_cells.tcl clears the mark on every cell but ns_tap_1, because the resizer refuses to buffer a net at a pin of a marked instance and stops the flow. Each working driver is wrapped in a module of its own with an inout port (ns_demo_tinv_1, ns_demo_tinv_2, ns_demo_tinv_4 and ns_demo_tbuf_2), which synthesis keeps (SYNTH_KEEP_MODULES), because yosys's check counts two cell outputs on one wire as conflicting drivers and the flow stops on it. ns_tap_1 has no Liberty cell, so demo/rtl/ns_tap_1.v gives yosys an empty module for it. Fill is sg13g2_fill_1 and sg13g2_fill_2 alone, since the decap cells break M1.b in the kit's deck.

demo/flow/timing.tcl then writes reports/demo_timing.md at the typical corner from the routed database with the flow's parasitics: the block's size, the instances of each cell, the worst setup and hold slack, any limit violations, the copies of each cell under the stripes with the offsets they cover, and the worst path through an ns_mux2i_gdi_1. The figures are for information. signoff's routed check runs the kit's DRC and LVS decks on build/demo/6_final.gds and 6_final.odb.
