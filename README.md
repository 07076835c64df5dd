# nest-slice

nest-slice is a library of bit-sliced datapath cells for IHP SG13G2: GDI and transmission-gate multiplexers, tri-state drivers, a bus keeper, tap and fill. Each cell is drawn by a Magic Tcl generator from one template, template/sg13g2.tmpl, on the 3.78 um sg13g2_stdcell row, so it can sit beside kit cells in an ordinary placement and can be tiled one bit per row into macros.

## Cells drawn so far

| cell | function | devices | width (columns of 0.48 um) | nearest kit cell |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | Y = !(S ? A1 : A0), a modified GDI cell and a restoring inverter | 4 | 5 | sg13g2_mux2_1 |
| ns_mux2_tg_1 | X = S ? A1 : A0, a select inverter, two transmission gates and a two-stage output buffer | 10 | 10 | sg13g2_mux2_1 |
| ns_tinv_1 | Z = TE_B ? z : !A, an enable inverter and a stacked inverter | 6 | 5 | sg13g2_einvn_2 |
| ns_tap_1 | slice end and tap, each rail stitched to its own Metal4 strap | 0 | 3 | none |
| ns_tinv_2 | as ns_tinv_1, with the stack in two fingers | 6 | 8 | sg13g2_einvn_2 |
| ns_tinv_4 | as ns_tinv_1, with the stack in four fingers | 6 | 12 | sg13g2_einvn_4 |
| ns_tbuf_2 | Z = TE_B ? z : A, an input inverter, an enable inverter and a stacked inverter in two fingers | 8 | 9 | sg13g2_ebufn_2 |

Data pins (A0, A1, A, Y, X, Z) are on Metal2 on the template's horizontal tracks, the select S and the enable TE_B are on Metal3 on their vertical tracks, and VDD and VSS are the Metal1 rails. In ns_mux2_tg_1 the two transmission gates share their select columns, so A0 and A1 change bands between the outer columns. A1 rises on Metal2 at the right column and A0 falls one column further right, which lets both stay on one Metal2 layer. Device sizes and their reasons are in cells/topology.tsv.

In ns_tinv_2 and ns_tinv_4 the stack's enable gates stand in pairs around shared rail contacts and its A gates in pairs around shared Z contacts, with the internal node contacted between the pairs and joined by Metal1 bars along the bands' outer edges. Every finger of a stack device then has the same gate, bulk and diffusion nets, so the schematic gives each stack device once with its total width and ng (w=1.48u ng=2 for two fingers of 0.74 um), as the kit's CDL does. signoff's lvs matches that form and the m=2 form against Magic's extraction, and refuses ng=2 with the width of one finger. Magic extracts each finger as a device of its own, so the topology counts merge devices that share model, gate, bulk and both diffusion nets. Both cells draw from gen/cells/ns_tinv_2.tcl, which takes the finger count from the drive in the cell's name.

In ns_tbuf_2 the inverters share one strip and the stack another. The stack's enable fingers sit either side of its rail contact and its data fingers either side of Z, so each pair is joined in GatPoly across that contact. The three stack_n contacts and two of the stack_p contacts are joined by Metal1 inside the bands, past contacts shortened at the other end. The schematic gives each stack device as the kit does (w=1.48u ng=2 for the N devices), which signoff's lvs matches against the two fingers that Magic extracts, and the topology counts take parallel fingers as one device. The Metal2 track metal2_track_free (1.68 um) is left free across the whole cell, so that ns_bus2x8 can carry the other driver's bit line over it. It is one of the two tracks that clear a tap column's strap pads. The inverted input a_n and TE_B take the tracks either side of it, and the generator stops if any Metal2 comes within metal_space of its line or any Via1 lies under it. A runs along its track from its via to half metal_space short of the right side, and Z from the same distance off the left side to its via. A short pin would leave the router no column on it, because a_n above A and stack_p below Z leave no room for a via's Metal2 and under a power stripe the grid's pads close off the other side. The long A pin adds its coupling to a_n to A's pin capacitance.

Every cell stays clean under a block's power grid, which drops a via stack on each rail under a TopMetal1 stripe at any x. Metal2 and Metal4 keep 0.355 um from a bit edge and Metal3 0.31 um, whatever their net. In ns_tap_1 each strap stops 0.355 um short of both rails (metal4_strap_end) and joins its own rail through a Via1 to Via3 stack that stands 0.5 um off the rail, so that its pads and cuts keep their spaces from the grid's on the same rail. A strap that ran into its own rail merged with the grid's Metal4 pad of the same net by a sliver or stopped just past its end, which the kit's deck flags as M4.a and M4.b. The LEF gives every Via1, Via2 and Via3 cut, in the port of the pin it belongs to or as OBS, because Magic's LEF writer leaves cuts out and a router that cannot see them puts its own vias beside them. Everything not built yet is listed in signoff/pending.

## Use

The tools are Magic 8.3, ngspice 45, Tcl 8.6, KLayout 0.30 (batch Ruby scripts in the tests), OpenSTA (`sta`, for the driven bench), OpenROAD and Yosys with OpenROAD-flow-scripts under $FLOW_HOME (for ns_demo), `patch`, `taskset` (for `make bench` only) and `signoff`, with the kit under $PDK_ROOT/ihp-sg13g2.

    make
    make test

`make` draws every cell into build/ (build/mag, build/lef, build/gds), characterises the central cells (build/lib), writes their Verilog models (build/verilog/ns_cells.v) and places and routes the block ns_demo (build/demo). Magic's output for each cell goes to build/log/CELL.magic.log, and make prints one line a cell. `make test` builds ns_demo, runs the project's tcltest suites and then `signoff run signoff/nest_slice.toml`. The suites cover the template reader and its limits between keys, the generator's strip and band arithmetic, the device counts on the netlists that `signoff extract` writes, the LEF's cuts against the GDS and its spaces to a power grid on both rails whatever the net, the shapes that cross a cell's edge, a reloaded .mag against the GDS, a check that every template key is read while drawing, the characteriser's reading of ngspice logs, its choice of side states and capacitances and its ngspice environment, the cross-checks of a delay, a pin capacitance, an energy and a leakage against a separate deck or a hand calculation, the Verilog writer against both libraries, the swing and driven benches with a separate deck for each, the two-device copy of the GDI mux that the fault gdi_no_inverter draws, the generator of ns_demo's copies under the stripes, the GDI stage of ns_demo's timing report against the Liberty by hand, and the report of `make bench`. signoff/pending is printed before the run. `make views` copies the built .mag, LEF, Liberty and Verilog files into mag/, lef/, lib/ and verilog/ for a commit. CI never runs it, so signoff's rebuilt check finds a committed view that is out of date.

## Characterisation

`make lib` characterises ns_mux2i_gdi_1, ns_mux2_tg_1, ns_tinv_1, ns_tinv_2, ns_tinv_4 and ns_tbuf_2 at typ_1p20V_25C and slow_1p08V_125C (the corners of signoff/nest_slice.limits.toml) on the netlists that `signoff extract` writes, and merges the fragments build/lib/CELL.CORNER.lib into build/lib/ns_typ_1p20V_25C.lib and build/lib/ns_slow_1p08V_125C.lib. The library is claimed at these two corners only. ns_mux2i_gdi_1 slows as it cools, because its node's weak levels close in on the restoring inverter's switching point: with slow transistors at 1.08 V its degraded edges are slower at 25 C than at slow_1p08V_125C, and at -20 C and -40 C it fails, its output staying near mid-rail for tens of nanoseconds after an edge. The characteriser is Tcl (char/char.tcl) driving ngspice. Each run has its own folder under build/char/CELL/CORNER/ with a .spiceinit that sets one thread and loads the kit's OSDI models by absolute path, so HOME and PDK are never read. At most `nproc` runs go at once, fewer when NS_JOBS is set.

The tables use the kit's 7 by 7 index, 50% delay and 20% to 80% slew with a straight input ramp. Each arc's side states are compared at 0.3294 ns with the lightest and the heaviest load of the cell's index (0.001 pF and 0.3 pF at drive 1), one deck for each load, and only the states that are slowest in delay or in slew at one of the two points are run over the grid. A state within a thousandth (or 0.1 ps) of the first is a tie, since a pin that the arc isolates gives the same figures to the fifth digit (A1 of ns_mux2_tg_1 while S selects A0). Each table entry takes its delay and energies from the chosen state with the slowest delay and its slew from the slowest slew of the chosen states, because the other state's edge can be the slower one at light loads. A pin whose side states move the output in opposite senses (S of both muxes) gets one `when` arc per state. Every cell with a three-state output (ns_tinv_1, ns_tinv_2, ns_tinv_4 and ns_tbuf_2) has three_state_enable and three_state_disable arcs from TE_B. Before an enable edge Z is pulled to the rail opposite the one it drives, from 0.4 ns to 1.9 ns through a conductance with a 0.1 ns time constant on its load, and let go 30 ps later, and the edge starts 2 ns plus half its ramp after the operating point. The off state alone leaves Z floating wherever its stacks leak it (0.835 V with A = 1 at slow_1p08V_125C). The enable tables therefore hold for a line driven to the far rail only briefly before the edge. A line held there longer, as another driver or a keeper holds a bus, leaves the off stack's inner node at that rail, and the enable is then later than the table at slow input ramps and light loads (68% for ns_tinv_2's enable rise at 2.5074 ns and 2 fF at slow_1p08V_125C, against signoff's arcs check). The disable delay is taken with Z held at half vdd, as the time for the driver's current to fall to a tenth, so it does not depend on the load. Every measured edge starts from the operating point of its own state, because the GDI node creeps for microseconds after an edge, so a second edge in the same transient would start from a node that has not settled.

Each deck's maximum step is at most a fifth of its fastest edge, input or output, and at most 15 ps in a grid deck, because the internal edges of a buffered cell stay fast under a heavy load. Against a 2 ps step, 33 ps moved ns_mux2_tg_1's delays at 0.174 ns and 0.108 pF by 5 ps (1.2%), and 18 ps moved its select arc at 0.0648 pF by 2.9 ps (1.0%). The loads of each slew are split into the decks that cost least, and the step of each comes from its own fastest edge, estimated on a straight line in load between the compare points (half of that below the compare slew, and above it all of it at the lightest load and half of it at the others, whose coarser steps moved delays by 1.4% at a fifth). A deck's time is estimated as 0.15 ms for each instance and step plus 0.5 s for the deck (loading the models took 0.21 s on an idle core, and each instance of the cell 0.024 s more). Decks of one slew and kind then run together wherever one deck costs less than two by the same estimate, on the finer step and the longer interval of the two. Each member's results are read back under its own instance numbers, so a member whose result failed goes round again while the others keep theirs, and a run that aborted sends every member round again alone. Every transient runs with `.option method=gear`, because the trapezoidal rule left the supply current ringing at tens of nA long after the edges (ns_mux2_tg_1's select arc read 12.8 nA above its end state's leakage at 10 ns), which the tests below took for a current still flowing. A deck whose edges are faster than its step runs again with a finer step, and one whose outputs have not settled within 2% of vdd runs again with a longer transient, at most four times in all.

An arc creeps where the supply current above its end state's leakage at the window's end, at the lightest load, would add more than a two-hundredth of the charge (or 0.02 fC) over a window. The light compare deck stops 3 ns after its ramp and runs the whole window only where its current there would creep by that test, and the heavy one runs the whole window. An arc that does not creep stops each grid deck at the input ramp plus twice the output's estimated settling time after it plus 1 ns, and carries the last supply and input currents on to the window's end. The deck runs again over the whole window where that current, so carried on, would add more than a hundredth of the charge (or 0.1 fC). Pin capacitance decks stop at 4 ns on the same terms, and the decks of input edges that leave the outputs still stop 1 ns after their ramp, held to a hundredth of the charge or 0.01 fC, with a step of at most 50 ps. The GDI mux, whose node creeps, and the enable arcs of ns_tinv_1, whose end state has no partner edge to give its leakage, run the whole window. So do the pin capacitance and input-energy decks of a cell with an arc that creeps, and those of an edge that leaves a three-state output off, because the off stack of ns_tinv_1 still drew 3.8 nA at 10 ns after A rose with TE_B high. A whole-window transient stops 0.1 ns after the window, two of the largest steps past the point where its energies are read.

Against the libraries that whole-window decks with every load on the lightest load's step and the trapezoidal rule gave before (the lib/ of commit d97836e), the libraries of this method keep every delay within 1% or 1 ps at both corners; the largest move is 1.9% on the 25 ps disable delay of ns_tinv_1 at slow_1p08V_125C (0.5 ps). The slews that moved by more than 1% all rose (up to 5.2%, on A1 of ns_mux2i_gdi_1), as the slowest-state rule makes them, and the internal energies kept within 4%, apart from entries under 0.02 fJ.

| figure | definition |
|---|---|
| pin capacitance | charge over swing on a 0.0966 ns ramp over 10 ns, in every state of the other inputs, the largest kept; Z of ns_tinv_1 with the driver off |
| leakage | DC operating point in every input state, from every source; Z of ns_tinv_1 held at each rail when off |
| internal_power | energy from VDD over 10 ns from the input edge, less the leakage of the start and end states, less the load's CV^2 in the share that VDD delivered |
| input internal_power | for each input, every side state in which its edges leave each output still (a data pin while the other is selected, S with A0 = A1, A of ns_tinv_1 with TE_B high): energy from VDD over 10 ns from the edge, less the leakage of the start and end states, with each output on 0.001 pF, at each of the seven input transitions, as rise_power and fall_power over input transition with a when for the state |
| load index | the kit's 0.001 to 0.3 pF for a drive-1 cell, and N times that for a drive-N cell, whose name ends in N (0.002 to 0.6 pF at drive 2, 0.004 to 1.2 pF at drive 4), stated in each of its tables and in the Liberty's comment |
| max_capacitance | the load at which the slowest output slew at slow_1p08V_125C reaches 2.5074 ns, used at both corners |

The 10 ns window is stated in the Liberty's comment. Every output edge within its max_capacitance settles inside it, but the GDI mux's restoring inverter still draws current while its node creeps, so the window bills part of that current. signoff's arcs check leaves it out, and that item is on signoff/pending.

Beside each fragment, build/char/CELL/CORNER/ holds energy.tsv (with the energy from every source, data and select drivers included, less the load's CV^2, the time each output took to settle, and the current still flowing at the window's end), capacitance.tsv, input_energy.tsv (the supply, leakage and internal energy of each input edge that leaves the outputs still), leakage.tsv and max_capacitance.tsv for the datasheets, and seconds, the time of the run. The runs of each cell and corner (`tclsh char/char.tcl run CELL CORNER`) are independent make targets, so `make -j2 lib` overlaps them. `tclsh char/char.tcl fragment CELL CORNER` writes a fragment from the saved runs without ngspice, the slow corner's first since it sets max_capacitance. `make views` copies the merged libraries into lib/.

`make compare` writes reports/drivers_vs_kit.md from lib/ and the kit's sg13g2_stdcell Liberty of each corner (char/compare.tcl). It sets each tri-state driver beside its nearest kit cell at the kit's index slew of 0.0966 ns and N times 0.0234 pF for a drive-N cell, read off both tables by straight lines between index points, the kit's at that load plus its output's own capacitance for the edge, because the kit indexes a three-state output's tables by its external load plus that capacitance (0.00556 pF, 0.001 pF plus Z's 0.00456 pF, is sg13g2_einvn_2's lightest rise point): area, the largest delay and slew over the A to Z and enable arcs, pin capacitances, and leakage with the driver on and off. In the run that made the committed libraries ns_tinv_2, ns_tinv_4 and ns_tbuf_2 come to 1.01, 1.01 and 1.00 of their kit cells' worst delay at typ_1p20V_25C and 1.03, 1.03 and 0.92 at slow_1p08V_125C, in 0.89, 0.92 and 0.90 of the area, and their max_capacitance at slow_1p08V_125C is 0.351, 0.702 and 0.351 pF.

## Verilog

`make verilog` writes build/verilog/ns_cells.v from both merged libraries with char/verilog.tcl, one module per cell with the ports of the kit's modules (no VDD or VSS). Combinational outputs are an assign of the Liberty function, ns_tinv_1 is notif0 on its active-low TE_B, and ns_tap_1 is an empty module, as the kit's fill cells are. Every specify delay is a min:typ:max triple taken at 0.0966 ns input transition and 0.0234 pF, typ from typ_1p20V_25C and max from slow_1p08V_125C, with min equal to typ. A select arc with a `when` is written with `if` from its sdf_cond. A three-state path gives six values, enable delays for the edges into 0 and 1 and disable delays for the edges into z. The writer stops with one line, and writes nothing, on a Liberty it cannot read or an arc that one library has and the other lacks.

## Benches

Two command benches of signoff/nest_slice.toml give the specification's swing and driven rows. signoff runs each at both corners on its own extraction of the cells, with the header and netlist that it writes.

benches/swing.tcl CELL fills benches/swing.sp for any cell of cells/topology.tsv. The cell runs through every input vector in binary order, each held 20 ns, with four sg13g2_inv_1 on each output, and every output is read one step before the next edge. The level meant at each vector comes from the cell's function in cells/topology.tsv, and a three-state output is not read while off. The bench prints the highest output meant as 0 (low_pct) and the lowest meant as 1 (high_pct) in % of vdd.

benches/driven.tcl CELL drives every data and select pin of the cell through its own sg13g2_buf_1 from a 0.0966 ns ramp or a level. It takes each data edge in each side state that moves the output and each select edge in each state that its `when` arcs name, at 0.001 pF, 0.0234 pF and the cell's max_capacitance (0.0297 pF for ns_mux2i_gdi_1, with only two index points below it). The same circuit goes to OpenSTA through the kit's and the project's Liberty of that corner, with the held pins set by case analysis so that the matching `when` arc is used. The bench prints the largest difference between the two path delays in % of OpenSTA's (error_pct), and one line for each point.

| row | figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| swing_mux2i_gdi_low | highest output meant as 0, % of vdd (at most 5) | 0.0331 | 0.0427 |
| swing_mux2i_gdi_high | lowest output meant as 1, % of vdd (at least 95) | 99.889 | 99.883 |
| swing_mux2i_gdi_high_mismatch | the same under 30 mismatch samples, the lowest | 99.717 | not run (typical corner only) |
| swing_mux2_tg_low | highest output meant as 0, % of vdd (at most 5) | not run (slow corner only) | 0.0001 |
| swing_mux2_tg_high | lowest output meant as 1, % of vdd (at least 95) | not run (slow corner only) | 100 |
| driven_mux2i_gdi | largest difference from OpenSTA, % (at most 10) | 9.800 | 10.539 |

These figures come from the signoff run of `make bench` recorded in reports/bench.md. driven_mux2i_gdi misses its bound of 10% at the slow corner. The worst point is S falling with A0 = 1 and A1 = 0 at 1 fF, where the sg13g2_buf_1 that holds A0 is in series with the pass PMOS and adds about 35% to the cell's part of the path (0.1118 ns against 0.0830 ns with an ideal source on A0, in a trial copy of the bench's deck with A0 and A1 on ideal sources). The Liberty's arc is taken with ideal sources, which signoff's arcs check holds it to, so the row stays on signoff/pending with that figure.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and does not carry its own copy of any check that it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending with its reason. signoff/nest_slice.limits.toml holds the specification's corners, rows and goals and is locked (`signoff lock` compares it).

The planted faults are patches in tests/faults/, each with a narrow build, and signoff's faults check requires each to fail the item named.

| fault | change in a copy | build | must fail |
|---|---|---|---|
| mux_port_swap | S and A0 swapped on the .subckt line of ns_mux2i_gdi_1 | none | lvs, port order of ns_mux2i_gdi_1 |
| gdi_cap_gate_only | the characteriser takes input capacitance from gate area | ns_mux2i_gdi_1's fragments from the saved runs | arcs, capacitance of A0 |
| gdi_no_inverter | ns_mux2i_gdi_1's recipe, schematic and topology row without the restoring inverter (two devices, Y on the GDI node) | that cell's GDS and extraction | spec swing_mux2i_gdi_high |
| tinv_enable_inverted | ns_tinv_1's layout and schematic with the stack gates on TE_B (NMOS) and TE (PMOS) | that cell's GDS and extraction | logic, ns_tinv_1 against its Verilog |
| stale_view | the committed lef/ns_tinv_1.lef with one edge moved by a grid step | none | rebuilt, lef/ns_tinv_1.lef |

## ns_demo

ns_demo is a four-bit datapath in which kit flip-flops drive the select of every mux and the enable of every tri-state driver. In each bit an ns_tinv_1 and an ns_tinv_2 share one line and an ns_tbuf_2 and an ns_tinv_4 share a second, and flip-flops sample both lines (demo/README.md gives its ports). Beside this working logic it holds copies of every row cell of signoff/nest_slice.toml under the TopMetal1 stripes of the platform's grid, where the grid drops a via stack on every rail. Each cell's left edge steps one site at a time from one cell width left of a stripe to the stripe's right edge, in the four orientations and under stripes of both nets, because a cell can be clean at one offset from such a stack and fail at another. The copies are chained from kit flip-flops to a kit flip-flop, so every pin is connected.

`make demo` generates the copies (demo/stress.tcl), places and routes the block with OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the project's LEF, GDS and typical Liberty from build/, in build/demo/, and writes reports/demo_timing.md from the routed database at typ_1p20V_25C. signoff's routed check runs the kit's DRC and LVS decks on build/demo/6_final.gds and 6_final.odb and requires every row cell of the library in it.

| figure | value |
|---|---|
| die, core | 320 um by 400 um, core set from 17.5 um to 302.5 um and 382.5 um |
| project cells, working logic | 4 each of ns_mux2i_gdi_1, ns_mux2_tg_1, ns_tinv_1, ns_tinv_2, ns_tinv_4, ns_tbuf_2 and ns_tap_1 |
| project cells, copies under the stripes | 80 ns_mux2i_gdi_1, 120 ns_mux2_tg_1, 80 ns_tinv_1, 104 ns_tinv_2, 136 ns_tinv_4, 112 ns_tbuf_2, 64 ns_tap_1 (half under each net) |
| kit cells | 250 (34 sg13g2_dfrbpq_1), 3864.67 um2, and fill |
| clock period | 2.0 ns |
| worst setup slack | 0.831 ns (the copies' chains are not timed) |
| worst hold slack | 0.310 ns |
| `make demo` under `taskset -c 0,1` | 10 min 27 s (627.1 s, in `make bench` at commit 61a06bd), against the 6 min budget, which it misses (signoff/pending) |

These figures come from reports/demo_timing.md as written by `make demo` for this commit. The block is not signed off as a block; its timing is for information.

## Bench

`make bench` deletes build/ and times CI's steps from a clean build under `taskset -c 0,1` with NS_JOBS=2: `make cells`, `make extract`, the characterisation with the merge and the Verilog as `make -j2 lib verilog` with NS_JOBS=1 (two runs at once with one ngspice each, so neither core waits at the end of a run), `make demo`, the project's tests and `make signoff`. It prints each step's time and writes reports/bench.md with the date and commit of the run, the time of each step against the specification's budget, and each cell's characterisation time, area and max_capacitance. The budgets are measured there and never asserted in tests. The run at commit 260aff2 characterised the three central cells at both corners in 3.5 min (211.2 s), against 4.3 min (256.9 s) at commit 030598c and 9.3 min before the load groups; three trial runs of the same code on two cores in the hour before took 197 s to 218 s. With ns_tinv_2, ns_tinv_4 and ns_tbuf_2 the run at commit 61a06bd characterised six cells in 9.0 min (542.5 s) and routed ns_demo in 10.5 min (627.1 s).
