# nest-slice

nest-slice is a library of bit-sliced datapath cells for IHP SG13G2: GDI and transmission-gate multiplexers, tri-state drivers, a bus keeper, tap and fill. Each cell is drawn by a Magic Tcl generator from one template, template/sg13g2.tmpl, on the 3.78 um sg13g2_stdcell row, so it can sit beside kit cells in an ordinary placement and can be tiled one bit per row into macros.

## Cells drawn so far

| cell | function | devices | width (columns of 0.48 um) | nearest kit cell |
|---|---|---|---|---|
| ns_mux2i_gdi_1 | Y = !(S ? A1 : A0), a modified GDI cell and a restoring inverter | 4 | 5 | sg13g2_mux2_1 |
| ns_mux2_tg_1 | X = S ? A1 : A0, a select inverter, two transmission gates and a two-stage output buffer | 10 | 10 | sg13g2_mux2_1 |
| ns_tinv_1 | Z = TE_B ? z : !A, an enable inverter and a stacked inverter | 6 | 5 | sg13g2_einvn_2 |
| ns_tap_1 | slice end and tap, each rail stitched to its own Metal4 strap | 0 | 3 | none |

Data pins (A0, A1, A, Y, X, Z) are on Metal2 on the template's horizontal tracks, the select S and the enable TE_B are on Metal3 on their vertical tracks, and VDD and VSS are the Metal1 rails. In ns_mux2_tg_1 the two transmission gates share their select columns, so A0 and A1 change bands between the outer columns. A1 rises on Metal2 at the right column and A0 falls one column further right, which lets both stay on one Metal2 layer. Device sizes and their reasons are in cells/topology.tsv.

Every cell stays clean under a block's power grid, which drops a via stack on each rail under a TopMetal1 stripe at any x. Metal2 and Metal4 of another net keep 0.355 um from a bit edge and Metal3 0.31 um. In ns_tap_1 each strap runs from its own rail to 0.355 um short of the other, and its Via1 to Via3 stack stands 0.5 um off its rail so that its pads and cuts keep their spaces from the grid's on the same rail. The LEF gives every Via1, Via2 and Via3 cut, in the port of the pin it belongs to or as OBS, because Magic's LEF writer leaves cuts out and a router that cannot see them puts its own vias beside them. Everything not built yet is listed in signoff/pending.

## Use

The tools are Magic 8.3, ngspice 45, Tcl 8.6, KLayout 0.30 (batch Ruby scripts in the tests), `patch` and `signoff`, with the kit under $PDK_ROOT/ihp-sg13g2.

    make
    make test

`make` draws every cell into build/ (build/mag, build/lef, build/gds). `make test` runs the project's tcltest suites and then `signoff run signoff/nest_slice.toml`. The suites cover the template reader and its limits between keys, the generator's strip and band arithmetic, the device counts on the netlists that `signoff extract` writes, the LEF's cuts against the GDS and its spaces to a power grid, the shapes that cross a cell's edge, a reloaded .mag against the GDS, and a check that every template key is read while drawing. signoff/pending is printed before the run. `make views` copies the built .mag and LEF files into mag/ and lef/ for a commit. CI never runs it, so signoff's rebuilt check finds a committed view that is out of date.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and does not carry its own copy of any check that it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending with its reason. signoff/nest_slice.limits.toml holds the specification's corners, rows and goals and is locked (`signoff lock` compares it).
