Design review
=============

The specification was reviewed in one round before any cell was drawn, looking at ordinary operation, at limits, errors and mode changes, and at the budgets. A second review of the plan filed four cases against ns_keep_1, ns_tbuf_2 and ns_mux2_gdifb_1, and each was checked with one ngspice run on trial schematics at trial sizes (no parasitics). Those runs were made with ``tclsh benches/review/run.tcl`` from the repository root on 2026-12-20. Cases 1 to 3 ran at slow_1p08V_125C and case 4 at typ_1p20V_25C.

When the characteriser was built, one more reviewer, given only the specification and the characterisation plan, worked the plan through with short ngspice decks on the extracted netlists. Its six findings are the rows from "Energy until the output settles drops the creep" to "A fault caught for another reason". The rows after them were found while each later step was built.

Every finding is listed once below with the test or run that covers it. A test that arrives with a later step names that step of the specification's Order of work section.

.. list-table::
   :header-rows: 1
   :widths: 18 26 7 27 22

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - GDI outputs are slow behind a real driver
     - With sg13g2_buf_1 on A0, X of ns_mux2_gdifb_1 came far later than the buffer arc plus the ideal-ramp cell arc, and the arcs check uses the same ideal ramp.
     - high
     - Spec rows driven_mux2i_gdi and driven_mux2_gdifb (at most 10%), max_capacitance on X and X_N where that holds, dont_use for synthesis, driven delays in the study.
     - Spec row driven_mux2i_gdi (benches/driven.tcl, data and select edges behind sg13g2_buf_1 against OpenSTA), measured and on signoff/pending with its figure (see the row on a buffer holding a GDI data pin). The gdifb step (order of work 6): spec row driven_mux2_gdifb with the same bench.
   * - Characterisation exceeds the budget
     - A full grid over every side state, three corners and the macros took tens of core-hours.
     - high
     - Two corners, the slowest side state found at two grid points, seven loads and both edges per deck, adaptive step and stop, 4 by 4 macro tables, one Liberty fragment per cell.
     - A measured ``make bench`` under ``taskset -c 0,1`` (order of work 3).
   * - Macro straps left unconnected
     - The platform grid crosses a narrow macro's Metal4 straps at few x positions, so they float.
     - high
     - ns_demo carries its own pdn.tcl with Metal5 stripes tied to TopMetal1 and to every macro strap.
     - The routed check with both macros, where an open supply is an LVS open (order of work 8).
   * - Keeper pin capacitance depends on the ramp
     - Charge over swing on a sighold-sized keeper grew with every longer ramp, so it measured the ramp and not the pin.
     - high
     - Small-signal capacitance around each held level, rise and fall given apart, keeper strength in its own row.
     - The keeper step (order of work 6): a characteriser test that two ramp times agree within 10%, and signoff's arcs.
   * - Keeper overdrive as a delay ratio misses a strong keeper
     - A minimum-length keeper stayed under the delay-ratio limit.
     - high
     - keeper_strength is the keeper current over the ns_tbuf_2 drive current with the line at vdd/2, at most 0.1. Reopened by the first case of the second review.
     - The keeper step (order of work 6): spec row keeper_strength and fault keeper_too_strong.
   * - The build overwrites committed views
     - With views built into the committed folders, rebuilt compares a file with itself, and a template change without its LEF passes.
     - high
     - Every view is built under build/. ``make views`` copies them for a commit and CI never runs it, and rebuilt pairs the two copies.
     - Fault stale_view (tests/faults/stale_view.patch), caught by rebuilt on lef/ns_tinv_1.lef.
   * - Fault builds crash or rebuild everything
     - A patch run through the whole make chain stops the characteriser instead of failing a check, and gdi_cap_gate_only re-characterises the library.
     - high
     - Each fault rebuilds only one cell's GDS or Liberty fragment and names one check, narrowed to an item.
     - signoff's faults check: gdi_no_inverter and tinv_enable_inverted remake only that cell's GDS and extraction, stale_view and mux_port_swap build nothing, gdi_cap_gate_only writes one cell's fragments from saved runs, and each is caught by the item it names. keeper_too_strong and macro_track_shift follow with their parts (order of work 6 and 7).
   * - The locked cell list cannot be narrowed
     - The first step could not list only the cells it had drawn (SIGNOFF ERROR).
     - medium
     - The locked limits hold corners, spec rows and goals, and the project configuration lists each cell once it is drawn.
     - CI on the first step (order of work 1).
   * - ngspice depends on the environment
     - With an empty HOME the PSP model is not found, the kit's .spiceinit loads OSDI files from another kit on this machine, and a failed .meas still exits 0.
     - medium
     - Each run gets its own .spiceinit with absolute $PDK_ROOT paths and num_threads=1, and every named result is read back.
     - The characteriser step (order of work 3): tests with HOME empty and PDK=nokit, and with a measure that cannot resolve.
   * - Transient leakage of degraded GDI levels is wrong
     - The GDI node reaches its final level only at DC, so a transient leakage differs by far more than signoff allows.
     - medium
     - Leakage from a DC operating point in every input state.
     - The characteriser step (order of work 3): signoff's arcs and a cross-check against the device current.
   * - signoff run exceeds the budget
     - Re-simulating every arc at three corners, repeated by each fault that fails arcs, takes most of the CI time.
     - high
     - Two corners, faults narrowed to an item, fault builds limited to one cell.
     - ``make bench`` (order of work 3).
   * - The bus2x8 area bar cannot be met
     - Two ns_tbuf_2, a keeper with two long-channel inverters and a tap column exceed the kit equivalent.
     - high
     - bus2x8_area_vs_kit at most 1.05, and a keeper with one minimum-length forward and one long-channel feedback inverter. The lower ratio stays a goal of the study.
     - The tiler step (order of work 7): the goals check on ns_bus2x8.
   * - ngspice runs multi-threaded
     - The kit's .spiceinit leaves threading on, so a run uses more CPU than wall time on a shared machine.
     - medium
     - num_threads=1 in every run's .spiceinit.
     - The characteriser step (order of work 3): a test that a run's CPU time is close to its wall time.
   * - pSD of a generated cell leaves a notch beside a kit cell
     - Magic derives pSD 0.18 around P diffusion and 0.3 around each pFET, so beside sg13g2 cells, whose pSD band runs from 1.76 um to 3.60 um past their sides, the first abutment run of ns_mux2i_gdi_1 failed pSD.b 20 times.
     - high
     - Every cell carries the kit's pSD band (template keys psd_band_bottom, psd_band_top, psd_side_overhang), drawn as a Magic mask hint on the derived pSD.
     - signoff's abutment check on every drawn cell.
   * - A Tcl error in the generator ends Magic with status 0
     - Magic in batch mode prints a script error and exits 0, so make would take a half-drawn cell for a good one.
     - high
     - gen/make_cell.tcl runs under one catch and exits 1 with a line naming the file, and the Makefile also requires all three views.
     - The template test in which the generator must exit 1 and write nothing.
   * - Second review, case 1: keeper_strength with the loop closed sees only the difference of the feedback currents
     - Held. With Z at vdd/2 the forward inverter output sits at 0.679 V, and keeper_too_strong reads 0.069 against 0.062 for the trial keeper, so the fault passes the 0.1 bound.
     - high
     - Hold Z at vdd/2, force the feedback gate to each rail in turn and divide by the opposing ns_tbuf_2 stack current, keeping the larger ratio. Forced, the fault reads 0.473, but a keeper with sg13g2_sighold's feedback sizes also fails at 0.209 (pull-down), so the feedback NMOS must carry under 11.1 uA at that point.
     - Run ``tclsh benches/review/run.tcl keeper_strength`` (2026-12-20). The keeper step (order of work 6): spec row keeper_strength with the forced definition and fault keeper_too_strong.
   * - Second review, case 2: the delay of X depends on the load on X_N
     - Held. A0 fall to X fall is 215.8 ps with 1 fF on X_N and 799.7 ps with 50 fF (271% more), with 10 fF on X, because X completes its fall only after X_N has risen.
     - high
     - Characterise the arcs of X with X_N at its max_capacitance and those of X_N with X at its own, keep max_capacitance on X_N small, and state the side load in the Liberty and the datasheet.
     - Run ``tclsh benches/review/run.tcl gdifb_xn_load`` (2026-12-20). The gdifb step (order of work 6): a spec row on the spread of the X delay between a light X_N and X_N at its max_capacitance.
   * - Second review, case 3: select arcs assume ideal data sources
     - Held. With sg13g2_buf_1 holding A0 and A1, S fall to X rise takes 188.3 ps against 116.0 ps (62.3%) at 10 fF, and 574.5 ps against 294.0 ps (95.4%) at 50 fF.
     - high
     - The driven rows also switch S with the data pins held by sg13g2_buf_1, compared with the Liberty select arc, and max_capacitance is set where data and select arcs both hold. The study reports the driven select delay.
     - Run ``tclsh benches/review/run.tcl gdifb_select_driven`` (2026-12-20). Spec row driven_mux2i_gdi, whose bench switches S in both ``when`` states with A0 and A1 held by sg13g2_buf_1, and the gdifb step (order of work 6) for driven_mux2_gdifb with the same bench.
   * - Second review, case 4: energy per transition leaves out the data drivers
     - Held. At typ_1p20V_25C with 20 fF on X and S falling, VDD less CV^2 gives -23.11 fJ and every source less CV^2 gives 11.01 fJ, because A0 supplies 37.48 fJ.
     - medium
     - Energy per transition integrates every source of the deck, supplies and input sources, less leakage and the load's CV^2.
     - Run ``tclsh benches/review/run.tcl gdifb_energy`` (2026-12-20). The characteriser step (order of work 3): the energy cross-check against CV^2 of a known load, on a GDI data or select arc.
   * - A diffusion step beside a series gate is too short
     - ns_tinv_1 shares one rail contact between its enable inverter (0.50 and 0.74 um) and its stack (0.74 and 1.00 um). With the step in diffusion width at the contact's centre, the wider diffusion reached only 0.19 um past the stack's enable gate, and Magic's drc(full) stopped the cell on Act.c (0.23 um).
     - medium
     - The step sits at the rail contact's left edge, 0.27 um from the stack gate and 0.11 um from the enable gate.
     - The Magic drc(full) stop in gen/make_cell.tcl, and signoff's drc and lvs on ns_tinv_1.
   * - The LEF has no cuts
     - A place-and-route probe of ns_mux2i_gdi_1 among kit flip-flops put the router's Via2 beside the cell's own on S (V2.a, V2.b, M3.c1), and with that cut declared its Via1 beside the undeclared Via1 cuts of S, A0, A1 and Y.
     - high
     - gen/make_cell.tcl reads every Via1, Via2 and Via3 cut from Magic's GDS output layers and adds it to the port of the pin whose metal covers it, or to OBS.
     - tests/grid.test (the LEF's cuts equal the GDS's on every drawn cell) and tests/lef.test.
   * - Metal3 lines end too close to the bit edge
     - Under a TopMetal1 stripe the platform's grid puts a Metal3 pad 0.100 um into the row on each rail, 0.005 um from S (M3.b).
     - high
     - metal3_end is 0.31 um, the grid's Metal3 reach plus metal_space, and the template reader refuses less. Metal2 tracks keep 0.355 um in the same way.
     - tests/template.test (metal3_end_short, metal2_track_near_bottom, metal2_track_near_top) and tests/grid.test on every drawn cell.
   * - Tap straps short VDD to VSS under the power grid
     - Each ns_tap_1 strap ran the full 3.78 um and ended over the other net's rail, where the grid's Metal4 pad overlapped it in 34 of 192 taps of a routed probe, with neither the router nor the kit's DRC reporting it.
     - high
     - Each strap runs from its own rail to 0.355 um short of the other, and each via stack stands 0.5 um off its rail, so its pads and cuts keep metal_space and cut_space from the grid's on the same rail.
     - tests/grid.test on ns_tap_1 with the cases strap_one_step_longer and cut_one_step_closer, and signoff's drc and lvs.
   * - Tap stubs cross the cell's top and bottom edges
     - ns_tap_1's Metal2 and Metal3 stubs reached 0.355 um past the cell, because their reach pointed outward, and a cell in the next row at the same x overlapped them.
     - high
     - The pads run from the via stack away from the rail.
     - tests/views.test (no shape but rails, tap strips, NWell and implants outside any built cell, and a planted case).
   * - The committed .mag loses the pSD band
     - Magic 8.3.629 saves a mask hint set by the property command with no value, so a .mag reloaded and written as GDS had the pSD notch that failed abutment before.
     - high
     - draw::rails records the band in internal units and gen/make_cell.tcl writes it into the saved .mag.
     - tests/views.test (a reloaded .mag against the GDS by XOR on every layer, and a planted case with the line dropped).
   * - The template reader accepts values that fail beside kit cells
     - tap_contact_pitch 0.47 or 0.50, nwell_bottom 1.745, Metal4 straps past the tap cell's side, gate_length 0.14 and an odd ndiff_top plus pdiff_bottom passed the reader and Magic's DRC but failed the kit's deck, lvs or the grid.
     - medium
     - Limits between keys in the reader, each with its reason, and gen/make_cell.tcl holds gate_length to the schematic's device length.
     - tests/template.test, a case one step past each limit.
   * - Template keys read but never drawn
     - A changed pdiff_top, poly_contact_diffusion_space, metal1_width or metal_space gave a byte-identical .mag.
     - low
     - draw::band uses pdiff_top, ns_tinv_1 places its lower gate contacts by poly_contact_diffusion_space, draw::rect bounds every metal by metal1_width or metal_width, and ns_tap_1 uses metal_space for its stand-off.
     - tests/keys.test (every key but the fixed ones is read while drawing, and a planted case).
   * - Maximum step from the input slew
     - A two-inverter output stage from a 2.5074 ns input into 0.001 pF gave a 108.7 ps output slew with a 1 ps step and 185 ps with a 251 ps step.
     - high
     - char/char.tcl caps each deck's step at a fifth of its fastest edge, input or output, and runs a deck again with a finer step when a measured output edge beats it. char/decks.tcl keeps piecewise-linear corners at least a fifth of a step off the step grid.
     - tests/crosscheck_delay.test (ns_mux2_tg_1 at 2.5074 ns against a separate deck with a 1 ps step) and tests/char.test (char-timing-off-grid).
   * - One unconditional select arc
     - An unconditional S arc of ns_mux2i_gdi_1 carries the degraded 1.32 ns for the strong state too.
     - high
     - cells/topology.tsv gives the function once, and char/arcs.tcl gives a pin whose side states disagree in sense one ``when`` arc per state, with no plain arc.
     - tests/char.test (char-gdi-arcs), signoff's liberty and arcs, which simulate each ``when`` arc in its own state, and spec row driven_mux2i_gdi, whose OpenSTA side sets the held pins by case analysis (tests/driven.test checks that exactly one ``when`` arc holds at each point).
   * - Bus-hold pin capacitance measured small-signal
     - A keeper's small-signal pin capacitance was 2.6 fF against 5.5 fF to 26 fF as charge over swing.
     - high
     - Every pin capacitance is charge over swing on a ramp (char/measure.tcl). The keeper's ramp and its rise and fall values come with ns_keep_1.
     - signoff's arcs on the central cells. ns_keep_1 is order of work 6.
   * - Energy window on degraded edges
     - A0 falling into 0.0234 pF drew 38.7 fJ over 4 ns, 46.1 fJ over 20 ns and 64.8 fJ over 1 us, as the restoring inverter stays partly on while its node creeps.
     - medium
     - One window of 10 ns from the input edge for every arc, stated in the Liberty's comment, long enough for every output edge within its max_capacitance to settle (8.3 ns at most, in the ``make lib`` run of this step). The current still flowing at the window's end is written to build/char/CELL/CORNER/energy.tsv (tail_ua) beside the energy from every source.
     - tests/crosscheck_energy.test (a separate deck over the same window, and the supply energy of 0.299 pF more load against its CV^2) and signoff's arcs on ns_mux2_tg_1 and ns_tinv_1. signoff's figure for ns_mux2i_gdi_1 leaves the creep out and is on signoff/pending.
   * - Forcing an unlabelled keeper net
     - ngspice makes a new node for a name that does not exist, so keeper_too_strong passed at 0.083.
     - medium
     - No fix in this step. ns_keep_1's layout labels its feedback gate net and its bench voids a run whose forcing source carries no current.
     - keeper_too_strong with ns_keep_1 (order of work 6).
   * - Energy until the output settles drops the creep
     - A first characteriser took energy until the output was within 2% of its rail. On ns_mux2i_gdi_1 (A0 falling, S = 0, slow corner) that gave 9.9 fJ against 21.6 fJ over 60 ns at 0.0234 pF, and the window itself moved with load.
     - high
     - The fixed window of the specification (10 ns), as in the row on degraded edges.
     - tests/crosscheck_energy.test (energy-gdi-window at both corners).
   * - A second edge starts from a node still creeping
     - With both edges in one transient, the S fall of ns_mux2i_gdi_1 (!A0&A1, slow corner, 0.0966 ns, 0.0234 pF) came 6 ns after the rise and took 1.67 ns, against 1.89 ns from DC. A1's capacitance with S = 1 read 3.89 fF against 4.76 fF.
     - high
     - Every measured edge starts from the operating point of its own state: a rising and a falling instance at each load, and the same for each capacitance state.
     - signoff's arcs (delay, slew and capacitance items pass at both corners) and tests/crosscheck_delay.test.
   * - Disable delay to half the current goes negative
     - ns_tinv_1 with A = 0 at the slow corner: the current into the held output halved 817 ps before TE_B reached 50% at a 2.5074 ns ramp.
     - medium
     - The disable delay runs to a tenth of the enabled current.
     - tests/char.test (char-disable-positive reads every disable entry of both fragments).
   * - Off-state leakage with a floating output
     - ns_tinv_1 with TE_B = 1 and Z floating read 349 pW and 420 pW at the slow corner, against 869 pW and 533 pW with Z held at 0.
     - medium
     - Z is held at each rail in turn in the off states, with that source's power counted, and each gives a ``when`` with Z.
     - signoff's arcs (leakage items) and build/char/ns_tinv_1/CORNER/leakage.tsv.
   * - max_capacitance without a crossing
     - ns_mux2_tg_1's X slew at the slow corner reaches 1.87 ns at 0.3 pF, so 2.5074 ns is never met inside the table.
     - low
     - Straight lines between loads only; with no crossing the last load (0.3 pF) is kept, never an extrapolation.
     - tests/char.test (char-max-capacitance-never and the cases beside it).
   * - A fault caught for another reason, and a misspelt node spending the retries
     - A fragment written again from saved runs could differ from the first in more than the patched figure. A measure of a node that does not exist fails in the same form as one out of its interval.
     - low
     - A test writes a fragment again from the saved runs and requires the same file. Only an out-of-interval measure leads to a longer transient; any other failed measure stops the cell at once.
     - tests/char.test (char-fragment-again, char-stop-no_such_vector, char-no-such-vector-once).
   * - A buffer holding a GDI data pin slows the select arc
     - In spec row driven_mux2i_gdi at slow_1p08V_125C, S falling with A0 = 1 and A1 = 0 at 1 fF took 0.2270 ns behind sg13g2_buf_1 against 0.2054 ns in OpenSTA (10.52%). In a trial copy of the bench's deck the cell's part was 0.1118 ns with A0 held by the buffer and 0.0830 ns with an ideal source, because the node charges from A0 through the buffer and the pass PMOS.
     - medium
     - None in the characteriser, since signoff's arcs check holds the Liberty to ideal held pins. The row stays on signoff/pending with its figure, and the sizes that could reach it are for the study (order of work 9), as review item 21 found for ns_mux2_gdifb_1.
     - Spec row driven_mux2i_gdi (typ 9.76%, slow 10.52%, in the signoff run of ``make bench`` in reports/bench.md).
   * - Swing read from a settled operating point
     - With the operating point taken at the first vector, vector 0 of the GDI mux would be read from its DC level, which the node reaches only after microseconds, while every other vector is read 20 ns after an edge.
     - low
     - benches/swing.tcl takes the operating point at the last vector, so vector 0 is also entered by an edge.
     - tests/swing.test (the separate deck tests/cases/swing/crosscheck_gdi.sp, and a reading taken 10 ns after the edge, which fails the comparison).
   * - A fault run through the whole make chain
     - On the tinv_enable_inverted copy, ``make verilog`` re-characterised ns_tinv_1, which stopped at its first deck (A to Z with TE_B = 0, whose output never moves), so the fault would crash instead of being caught.
     - low
     - The fault builds name only the GDS and extraction targets of their cell, as the row on fault builds requires.
     - signoff's faults check on tinv_enable_inverted and gdi_no_inverter.
   * - Supply pins of kept cells left open in ns_demo
     - In the first routed run every project cell's VDD and VSS were on nets of their own (LVS: 630 nets in the layout, 662 in the schematic), because global_connect skips an instance marked dont_touch (ODB-0383).
     - high
     - demo/flow/keep_cells.tcl connects VDD and VSS with the platform's own rules before it marks the project's cells, and stops on a cell without both.
     - signoff's routed check (lvs) on ns_demo in every CI run.
   * - Second driver of a shared line taken for dead logic
     - In a trial run of ns_demo, eliminate_dead_logic removed one ns_tinv_1 of each shared line, and with it every ns_mux2i_gdi_1 and the words that fed them (28 instances), so the block held no GDI mux.
     - high
     - Every project cell is marked dont_touch before the floorplan, so it stays as the netlist places it.
     - signoff's routed check (uses of each row cell), and demo/flow/timing.tcl stops when a central cell is missing from the routed database.
   * - Two drivers of a line stop synthesis
     - yosys's check counts two ns_tinv_1 outputs on one wire as conflicting drivers, and the flow's synthesis stops on it.
     - low
     - Each driver is wrapped in ns_demo_driver with an inout port, which synthesis keeps (SYNTH_KEEP_MODULES).
     - ``make demo`` in every CI run.
   * - Tap strap against the grid's pad of its own net
     - With ns_tap_1 fixed under the TopMetal1 stripes at every site offset, the kit's deck found M4.a and M4.b where a strap running into its own rail overlapped the grid's Metal4 pad of the same net by less than about 0.138 um or ended 0 to 0.21 um beyond the pad's end. The router does not flag same-net shapes.
     - high
     - Each strap stops metal4_strap_end (0.355 um) short of both rails and joins its own rail through its via stack; the reader refuses a strap end closer to a rail or one that no longer covers its Via3 pad. tests/grid.test checks shapes of either supply net against the grid's pads on both rails.
     - signoff's routed check on ns_demo with every row cell under the stripes at every site step, in four orientations, under both nets; a trial run of that block with the old straps failed it (M4.a 4, M4.b 9). tests/grid.test (own_strap_into_rail, own_strap_one_step_longer) and tests/template.test (strap_end_short, strap_end_past_via).
   * - Template values that fail only at abutment
     - In a draw of 60 one-key edits (seed 20261221), diffusion_side 0.07, metal1_space 0.25 and 0.255, rail_width 0.53 and psd_band_top 3.515 and 3.56 passed the reader and Magic's DRC but failed the kit's deck at abutment, and cell_width_ns_tinv_1 1.92 stopped make with an empty reason.
     - medium
     - The reader holds rail_width and psd_band_top to the kit's 0.44 and 3.60, diffusion_side to half of diffusion_space, and every pad and line that the strip, via and track keys place near a side to half its layer's space from it. ns_tinv_1 and ns_mux2_tg_1 stop on a strip or output via too close to a side, and gen/make_cell.tcl lists Magic's errors over the whole cell.
     - tests/template.test (a case one step past each limit, the draw's values, generator-strip-past-side) and tests/draw.test.
   * - Kept cells stop the resizer
     - With the copies under the stripes, timing-driven global placement stopped on RSZ-3006, because the resizer cannot buffer a net before the pin of an instance marked dont_touch.
     - medium
     - demo/flow/release_cells.tcl clears the mark after the floorplan on every project cell but ns_tap_1, and demo/flow/timing.tcl stops when a copy of the plan is missing or is another cell in the routed database.
     - ``make demo`` in every CI run, and signoff's routed check (uses of each row cell).
   * - Slews from the state with the slowest delay
     - Run on kit cells, the characteriser took each slew table from the side state with the slowest delay; at 1 fF the other state's edge was 22% to 24% slower, and 18 to 19 of 98 slew entries of sg13g2_mux2_1's data arcs lay more than 1% under the worst state's.
     - medium
     - States slowest in slew at a compare point are run over the grid too, and each entry takes its slew from the slowest of the chosen states and its delay and energies from the state with the slowest delay.
     - tests/char.test (char-combine-order both ways, char-combine-missing-slew, char-combine-garbled-slew) and signoff's arcs check.
   * - A state pin that the arc isolates doubles the grid
     - A1 of ns_mux2_tg_1 while S selects A0 gives the same delay and slew to the fifth digit in both of its states, and a difference in the sixth picked both states for the full grid.
     - low
     - A state slower than the first by a thousandth (or 0.1 ps) or less at a compare point is a tie, and the first is kept.
     - tests/char.test (char-slowest-tie, char-slowest-past-tie, char-slowest-tie-ns).
   * - Characterisation past its budget
     - The three central cells took 9.3 min at both corners on two cores, most of the budget for twelve cells; a deck's step was set by its lightest load, and every deck ran the whole 10 ns window.
     - high
     - Each slew's loads are split into the decks that cost least, each with its own step, and decks of one slew then run together where that costs less; an arc that reaches its end state's leakage stops its decks after the edges and carries the last supply and input currents on to the window's end, running again over the whole window where that would move the charge by more than a hundredth; compare decks one per load, the light one stopping soon after its edge unless its current would creep; runs of each cell and corner as separate make targets, so `make -j2 lib` keeps both cores busy.
     - ``make bench`` (reports/bench.md); every delay and slew against the committed library, and signoff's arcs check on the energies.
   * - Input toggles that leave the outputs still cost energy
     - S of both muxes with A0 = A1 and A of ns_tinv_1 with TE_B high cost about 4 fJ per edge in the kit's tables, and the characteriser gave none.
     - medium
     - internal_power groups on each input for every side state in which its edges leave each output still, over the same 10 ns window.
     - tests/input_energy.test, tests/crosscheck_input_energy.test (a separate deck at two points) and signoff's arcs check.
   * - Changes that a mutation draw left alive
     - Of twelve one-line changes drawn from char/*.tcl (seed 20261221), one more finer-step retry than stated, leakage over half the window, and a stop naming another instance's load passed every test and signoff's liberty and arcs checks.
     - medium
     - Tests just past the retry limit, of an edge's energies against a hand calculation, and of the point that a stop names.
     - tests/mutants.test, each test shown to fail on its change in a scratch copy.
   * - A current that grows again after the stop
     - Carried on from the stop of a deck, the select arc of ns_mux2_tg_1 with A0 = 0 and A1 = 1 at typ_1p20V_25C gave rising energies at 18.6 ps up to 9.6% away from a whole-window run, higher or lower as the stop moved, because its supply current seemed to reach the end state's leakage and then rise again before 10 ns.
     - medium
     - The fresh review traced it to ringing of the trapezoidal rule (next row); under gear the arc no longer creeps and its energies keep within 6.4% of the earlier whole-window library.
     - The comparison against the earlier library in the closing note of the characteriser budget work.
   * - Supply current ringing under the trapezoidal rule (fresh review of the characteriser's budget work)
     - ns_mux2_tg_1, S rising with A0 = 0 and A1 = 1, typ, 18.6 ps, 1 fF: the VDD current read -12.8 nA at 10 ns and +28.4 nA at 99 ns under trap, where the end state's operating point draws -0.096 nA and gear gives -0.0960 nA at every sample; the charge integral was stable. The creep test and the current carried on from a stop read the ringing.
     - high
     - Every transient runs with method=gear (delays within 0.5% of a fine-step run on the deck that trap moved by 1.4%).
     - The reviewer's decks (checked by run); the comparison of energies against the earlier library in the closing note.
   * - A degraded GDI edge past max_capacitance does not finish inside the window
     - ns_mux2i_gdi_1, A0 falling with S = 0, slow, 2.5074 ns, 0.3 pF: delay 10.75 ns, Y at 36% of vdd at the window's end, so taking the whole CV^2 off the window's supply energy gives about -0.22 pJ.
     - medium
     - None yet: the point is ten times past the cell's max_capacitance (0.0297 pF), where no tool uses it; the energy rule (only the share of the load's charge that VDD delivered inside the window) is for the study to settle with the datasheets.
     - Not covered yet (order of work 9).
   * - make -j with the characteriser's own pool
     - Each run starts a pool of nproc ngspice runs, so `make -j2 lib` without NS_JOBS runs twice nproc.
     - low
     - make bench sets NS_JOBS=1 with -j2, and CI runs make without -j; the README says NS_JOBS lowers the pool.
     - ``make bench``.
   * - Stale runs behind a fragment
     - A failed run leaves the earlier .tsv records and results.tcl of that cell and corner, and `char.tcl fragment` could write Liberty from them.
     - medium
     - The run deletes its folder before it starts and writes results.tcl only at its end, and make rebuilds the fragment only from a results.tcl newer than the netlist; a stamp of the netlist in results.tcl is not there yet.
     - Not covered by a test yet.
   * - Input-energy step of 50 ps against internal edges
     - The fresh review found a 50 ps step 2.2 times off on S of ns_mux2_tg_1 at an 18.6 ps input; the characteriser takes a fifth of the slew there (3.7 ps) and 50 ps only on slow ramps, where 50 ps against 19 ps moved the S energy by 0.02 fJ of 11 fJ.
     - low
     - None: the step is the smaller of a fifth of the slew and 50 ps.
     - tests/input_energy.test (input-energy-timing).
   * - max_capacitance with no crossing inside the grid
     - ns_mux2_tg_1's slowest slew at 0.3 pF is 1.87 ns at slow, short of 2.5074 ns.
     - low
     - The heaviest index load is taken, never a value past the grid.
     - tests/char.test (char-max-capacitance-never, char-max-capacitance-just).
   * - Reruns without a count
     - The finer and longer reruns must stop by count.
     - low
     - At most four rounds (char::rounds), then the cell stops naming its point.
     - tests/mutants.test (retry-finer-past-limit, retry-longer-past-limit).
   * - Every small deck pays the model load
     - Loading the kit's models took 0.21 s of each ngspice run on an idle core, and each instance of the cell 0.024 s more; ns_mux2i_gdi_1 ran 140 decks a corner, most of them a few seconds long.
     - medium
     - Decks of one slew and kind run together wherever the cost estimate says one deck costs less than two, on the finer step and the longer interval. The slow corner took 80.3 s against 95.0 s for ns_mux2i_gdi_1 and 79.0 s against 79.5 s for ns_mux2_tg_1 on one core each, since a deck of 40 instances took about as long as its four parts.
     - tests/char.test (char-pack-join, char-pack-apart, char-pack-apart-reversed, char-pack-interval, char-pack-slew-kind, char-pack-best-first, char-pack-alone, char-shifted).
   * - A failure inside a joined deck
     - Read as one run, a joined deck gave only its first missing result, so the heavy compare decks of ns_mux2i_gdi_1 found their three short intervals one at a time, and every other member ran again each time.
     - medium
     - Each member is read again from the log for its own results and numbered back from its offset, so only members with a failed result go round; a run that aborted sends every member round alone, where the stop names its own point.
     - tests/char.test (char-unpack-values, char-unpack-owner, char-unpack-first-owner, char-unpack-both, char-unpack-no-owner, char-unpack-no-log, char-unpack-single, char-unpack-garbled, char-stop-failed_measure).
   * - Coarse steps against a buffered cell's internal edges
     - At loads above the lightest the step came from the input ramp or a tenth of the output edge; against a 2 ps step, 33 ps moved ns_mux2_tg_1's A0 delays at 0.174 ns and 0.108 pF by 5 ps (1.2%, typ) and 18 ps its S delay with A0 = 0 and A1 = 1 at 0.0966 ns and 0.0648 pF by 2.9 ps (1.0%), because the second stage and the select inverter switch in tens of ps whatever the load.
     - medium
     - A grid deck's step is at most 15 ps (setup::grid_step); every delay then kept within 1% or 1 ps of the library of commit d97836e, whose decks ran every load on the lightest load's step.
     - tests/char.test (char-grid-step on the saved runs) and the comparison with that library in the closing note of the characteriser budget work.
   * - An off three-state stack drifts past the window
     - ns_tinv_1 with TE_B high: after A rose the supply current still read 3.8 nA at 10 ns against 0.041 nA before the edge, so its input-energy and pin-capacitance decks always failed the test at their stop and ran twice.
     - low
     - Decks with an edge that leaves a three-state output off, or that drives the off output, run the whole window at once.
     - tests/char.test (char-leaves-off, char-leaves-off-mux), tests/input_energy.test (input-energy-runs-off).
   * - Compare and input-energy decks over the whole window
     - The light compare decks ran 11 ns at a 3 ps step only to judge creep, and the input-energy decks 11 ns at up to a fifth of the slew, though most currents settle within a nanosecond.
     - low
     - The light compare deck stops 3 ns after its ramp and runs the whole window where its current there would creep by the creep test; input-energy decks stop 1 ns after the ramp and run the whole window where the current carried on would add more than a hundredth of the charge or 0.01 fC.
     - tests/mutants.test (creep-whole-window, creep-quiet, creep-unchecked, creep-past-limit), tests/input_energy.test (input-energy-carried, input-energy-quiet-share, input-energy-quiet-floor, input-energy-quiet-whole, input-energy-runs-stop-early, input-energy-runs-loud, input-energy-runs-creeping).
   * - Enable arcs from the off state's operating point (fresh review of joined decks and early stops, both reviewers)
     - The reviewers' own decks started Z of ns_tinv_1 at its off-state operating point (1.0705 V with A = 0 and 0.835 V with A = 1 at slow_1p08V_125C), where TE_B falling could not give a rising delay and the falling one read 41% fast at 0.3 pF.
     - high
     - None needed for the start level: every enable edge starts with Z at the rail opposite the one it drives, first through ``.ic`` and now through a pull that is let go before the edge (next row). The plan had not said so, and the README now does.
     - tests/char.test (char-enable-start).
   * - Early stop judged against the charge, not the internal energy
     - ns_tinv_1, A falling, 0.3294 ns, 0.108 pF: a stop at half the rule's time passed the test with 1.19 fC carried too much (0.99% of 120 fC), 1.3 fJ on an internal energy of 3.7 fJ. At the rule's own stop the carried error was 0.0001 fC.
     - medium
     - None yet. The current carried on is the last one, which overstates a decaying tail, so the error raises the energy; a bound on the internal energy needs a floor for the entries near zero and is left to the datasheet work.
     - Not covered by a test yet.
   * - The join estimate against counted timepoints
     - A four-instance deck of ns_mux2_tg_1 over 5 ns at 15 ps took 694 accepted timepoints, not 333, and a deck that stops at 4 ns joined to a whole-window one can cost more than the two apart.
     - medium
     - None yet beyond the measured effect (15% off ns_mux2i_gdi_1, none on ns_mux2_tg_1); calibrating the estimate on counted timepoints goes with the library budget.
     - ``make bench`` (reports/bench.md).
   * - Joined members and their retries
     - A member runs on the finer step of its partner, so its figures move with the partner (1.6 ps on a 694 ps select delay between 15 ps and 5 ps), and a renumbering fault could read another member's result.
     - medium
     - Results are matched by exact name and instance number and numbered back from each member's offset; a failed member keeps its own round count, and a run that aborted sends each member alone once, where a second abort stops the cell naming its point. The partner's finer step keeps every delay within the 1% or 1 ps of the comparison.
     - tests/char.test (char-unpack-*, char-stop-timestep).
   * - A stop past the window's end
     - ns_mux2_tg_1, slow, 2.5074 ns, 0.3 pF: the rule's stop can land after the window's end.
     - medium
     - None needed: energies are read at the window's end, or two steps before a sooner stop, and the interval carried on is never negative.
     - tests/char.test (char-tail-past-window).
   * - The 15 ps cap on a single-stage cell
     - ns_mux2i_gdi_1, A0 falling, slow, 0.3294 ns, 0.3 pF: a 100 ps step moved the delay by 0.27% and took half the time of 15 ps.
     - low
     - None yet: no view tells a single-stage cell from a buffered one, so the cap holds for every cell.
     - ``make bench``.
   * - Disable energy with Z held at half vdd
     - Held at vdd/2 with the driver on, Z draws 49.8 uA before TE_B rises, which a disable energy from that deck would bill.
     - medium
     - None needed: the held deck gives the disable delay only, and the enable arcs' energies come from the loaded decks.
     - signoff's arcs check on ns_tinv_1's energies.
   * - Edges that the step re-check might pass
     - A 35.9 ps light-load edge on a 15 ps step, or a compare deck's edge near five steps.
     - medium
     - None needed: a deck reruns finer wherever its fastest measured edge is under five of its steps, compare decks included.
     - tests/mutants.test (retry-finer-five-steps, retry-finer-just-under-five, retry-finer-past-limit).
   * - ns_bus2x8 columns and the tap column's tracks (review item 23)
     - ns_tap_1 is three columns, so two ten-column ns_tbuf_2 with ns_keep_1 and the tap came to 28 columns and 1.12 of the kit's bus against the locked 1.05, and only the 1.68 and 2.10 Metal2 tracks can cross a tap column.
     - high
     - ns_tbuf_2 is drawn in 9 columns (16.33 um2) with Metal2 track metal2_track_free (1.68 um) left free across the cell; the template reader refuses a free track that meets the tap column's strap pads, and the generator stops where Metal2 comes within metal_space of it or a Via1 lies under it. The macro's tap column and its bridges are the tiler's (order of work 7).
     - tests/grid.test (the free track on the LEF, at the space and one grid step past it), tests/template.test (free_track_on_tap_pad_low and _high) and the generator cases generator_free_track_*; the goals check on bus2x8_area_vs_kit with the tiler.
   * - Fingers counted as devices
     - Magic extracts each finger of a two- or four-finger stack device as a device of its own (10, 18 and 12 device lines for ns_tinv_2, ns_tinv_4 and ns_tbuf_2), against 6, 6 and 8 devices in the topology.
     - medium
     - The device count merges devices that share model, length, gate, bulk and both diffusion nets, as signoff's lvs does; the schematic gives each stack device once with its total width and ng, as the kit's CDL does. A parallel device added in error no longer changes the count, and lvs's width check is what catches it.
     - tests/topology.test (topology-fingers, -apart, -bulk, -length, -parallel, -lengths, -models, -garbled, -no-length, topology-tbuf-fingers).
   * - The off stack's charge at an enable edge
     - With Z held at the other rail through the operating point, the off stack's inner node of ns_tinv_2 settled to its DC level, and TE_B falling with A = 0 at 2.5074 ns and 2 fF (slow) read 78.9 ps against 46.8 ps in signoff's arcs check, which pulls Z to the rail and lets it go before the edge; ns_tinv_4 and ns_tbuf_2 missed the same way at their lightest loads and slowest ramps.
     - high
     - Z is pulled to the other rail from 0.4 ns to 1.9 ns through a conductance with a 0.1 ns time constant on its load, let go 30 ps later, and the edge starts 2 ns plus half its ramp after the operating point. The same point now reads 42.8 ps, converged to 0.1 ps at a 1 ps step, and signoff's own deck for that point gave 41.97 ps when run and measured with ngspice's own measure.
     - signoff's arcs check on the three-state cells; tests/char.test (char-enable-start).
   * - Short pins of ns_tbuf_2 under a power stripe
     - In ns_demo's copies under the VSS stripes the router left 6 to 9 Metal2 violations at ns_tbuf_2 after 64 iterations: a_n above A and the P-side stack node below Z leave no room for a via's Metal2 on a short pin, and the grid's pads close off the other side.
     - high
     - A runs along its track from its via to half metal_space short of the right side and Z from the left side to its via. The block then routed with no violation at the fourth iteration. A's pin capacitance rose from 2.95 fF to 4.52 fF (kit 2.62 fF) and its worst delay against sg13g2_ebufn_2 from 1.08 to 1.12 at typ_1p20V_25C; a pin ending near 3.0 um routed in a cut-down block and would save about 40% of that, which the study can take up.
     - signoff's routed check on ns_demo with the copies under the stripes.
   * - Stress copies left unfixed by global route
     - After global route 4 or 5 of 696 copies, and after detailed route one more, were PLACED instead of FIRM at the place where stress_place.tcl had fixed them, and timing.tcl stopped on them.
     - medium
     - stress_place.tcl writes where it put each copy, and demo/flow/refix_copies.tcl, run after global and after detailed route, fixes again a copy that stands there and stops the flow for one that moved.
     - ``make demo`` (refix_copies prints how many it fixed again) and timing.tcl's check of every copy.
   * - The kit's three-state load axis (fresh review of the drive-N cells and the enable start)
     - sg13g2_einvn_2, einvn_4 and ebufn_2 index Z's tables by the external load plus Z's own capacitance of that edge (einvn_2's first rise point is 0.001 pF plus 0.00456 pF), while the project's tables take the external load and also list Z's capacitance, which OpenSTA adds to the net; reports/drivers_vs_kit.md read both at N times 0.0234 pF and gave 1.10, 1.10 and 1.12 of the kit's worst delay at typ.
     - high
     - The comparison now reads the kit's tables at the external load plus its Z capacitance for the edge, which gives 1.01, 1.01 and 1.00 at typ and 1.03, 1.03 and 0.92 at slow. The project's own tables still take the external load, as the specification's index (0.002 to 0.6 pF at drive 2) and signoff's arcs check define it, so OpenSTA counts Z's own capacitance once more; that is for the specification to settle with the datasheets.
     - tests/compare.test (compare-worst-shift, compare-own-shifts, compare-own-shifts-missing) and reports/drivers_vs_kit.md.
   * - The demo over its budget
     - With 696 copies under the stripes the die grew to 320 by 400 um and ``make demo`` took 10.5 min under ``taskset -c 0,1`` against 6 min.
     - high
     - None yet: the stress rows cover every site offset in four orientations under both nets, and fewer copies would test less; the row open:bench:demo_budget holds the figure.
     - ``make bench`` (reports/bench.md).
   * - Tri-state rules named after ns_tinv_1
     - The plan named only ns_tinv_1 for the enable and disable arcs, Z's capacitance with the driver off, off-state leakage and the whole-window decks, and still described the hold through ``.ic``.
     - high
     - None needed in the characteriser, which takes all of them from a cell's three_state function in cells/topology.tsv; the README now names every three-state cell and describes the pull.
     - signoff's liberty and arcs checks on ns_tinv_2, ns_tinv_4 and ns_tbuf_2.
   * - Drive-N points past the window
     - ns_tinv_2 at slow, 2.5074 ns, 0.6 pF: Z reaches 98% of vdd 12.64 ns after the ramp starts, past the 10 ns window; ns_tinv_4 at 1.2 pF the same.
     - medium
     - None yet, as for the GDI mux's points past max_capacitance: these lie past max_capacitance (0.351 pF and 0.702 pF), the transient runs until the output settles, and the energy takes only the share of the load's charge that VDD delivered in the window. The compare loads already come from the cell's own index.
     - Not covered by a test yet (order of work 9).
   * - Coupling on ns_tbuf_2's long A pin
     - A's charge over swing is 4.47 fF at typ, 2.75 fF with the 0.862 fF from A to a_n taken out, against 2.66 fF for the kit's ebufn_2.
     - medium
     - None yet: putting a static net (TE_B) on the track beside A, or a_n short in Metal1 along the pin, is for the study with the bus macro's loads.
     - signoff's arcs check on A's capacitance, and reports/drivers_vs_kit.md.
   * - Shared lines in ns_demo
     - Two drivers of a line with enables from separate flip-flops could fight or float.
     - low
     - None needed: each pair's enables are one flip-flop's output and its inverse, so exactly one driver of each line is on, from reset on; an Icarus bench that holds that is order of work 8.
     - The Icarus run (order of work 8).
   * - The pull released before an enable edge
     - The release is a new piecewise-linear corner, and nothing reads Z at the edge. The reviewer's decks found the drift after release harmless (10.3 mV 48 ns after release at 2 fF, slow).
     - low
     - None yet: no run has aborted on the release; a read of Z at the edge with a stop past 1% of vdd is not there yet.
     - Not covered by a test yet.
   * - The free track's keep-out
     - Metal2 measured from the free track's centre line by metal_space alone would sit 0.11 um from a bit line's edge.
     - low
     - None needed: the generator keeps other Metal2 half the wire width plus metal_space (0.315 um) from the centre.
     - tests/grid.test (the free track at the space and one grid step past it).
   * - ns_mux2i_gdi_1 below 125 C
     - With slow transistors at 1.08 V, Y stays near mid-rail after edges at -20 C and -40 C.
     - medium
     - None; claimed at its two corners only (README).
     - None; the benches run at those two corners.
