# tub-smith

tub-smith is a 3.3 V standard-cell library for IHP SG13G2. Every NMOS sits in an isolated p-tub
(PWell over nBuLay, closed by an NWell ring), so its back gate can be biased through the net VNB to
trim speed and leakage. The PMOS bodies are tied to VDD inside every cell. The cells are drawn by a
Tcl generator in Magic that places the kit's own `sg13_hv_nmos` and `sg13_hv_pmos` devices in a row
template of 5.46 um with 0.50 um sites.

## Setting up

`PDK_ROOT` must name the folder that holds the kit, not the kit itself: with the kit in
`/opt/pdk/ihp-sg13g2`, set `PDK_ROOT=/opt/pdk`. The Makefile stops at once with a message when
`$PDK_ROOT/ihp-sg13g2` is missing.

## Commands

Every target runs `JOBS` jobs at once, by default as many as `nproc` gives, and passes the same
count to `signoff run -j`. Set it on the command line, for example `make test JOBS=4`.

| command | what it does |
|---------|--------------|
| `make` | `views` and `liberty` together |
| `make views` | layout (`build/mag`, `build/gds`) and abstract (`build/abstract`) of every built cell, one Magic run per cell, and a read of the abstract in OpenROAD |
| `make liberty` | extraction, Liberty at every corner (`build/lib`), Verilog (`build/verilog`) and the studies (`build/char`) |
| `make block` | the routed test block in `build/block`: synthesis of `block/rtl`, an equivalence proof, placement with the library's own tub ties, routing, the merged GDS, the tie checks and the critical path at tt and ss |
| `make unit` | the unit tests alone |
| `make signoff` | `signoff run signoff/tub-smith.toml` on what is built |
| `make test` | what CI runs, each stage timed: the unit tests, `views`, `block`, the drawn checks and `routed` with `signoff run --only`, then `liberty` and the whole `signoff` run |
| `make update` | copies the rebuilt LEF, Liberty and Verilog over the committed `lef/`, `lib/` and `verilog/` files |
| `make datasheet` | writes `doc/datasheet.rst` from the Liberty, the studies and the last sign-off report, after two studies of that report's runs: the sigma study of its Monte Carlo samples (`build/char/sigma`) and the forward-bias study of its tub benches with the quasi-static check of the tub conduction (`build/char/fbb`) |
| `make variant NAME=... CELL=... OPTIONS="..."` | one cell at other parameters, into `build/variant/NAME` |
| `make clean` | removes `build` |

CI runs `.ci/run`, which installs its system packages, calls `make test`, then `make datasheet`,
prints the wall and CPU time of each stage and the pending list, and ends with a line such as
`N passed, N failed; sign-off SIGNOFF OPEN, N pending rows`. The counts are unit tests and
stages. Only a sign-off verdict of `SIGNOFF PASS` means the library is signed off.

## Generator parameters

A release cell is drawn from its entry in `cells.tcl` alone, with the options that the table
`::cell_options` there gives for it (NAND2X2 takes `multiplier 2`, INVX1L10 `nmos_l 1.00 pmos_l
1.00`). Options in the environment never change it: `make` stops when `TUB_OPTIONS` or
`TUB_VARIANT` is set. A trial variant of a cell is built only by name, into its own folder, and
never over the release views:

    make variant NAME=INVX1L20 CELL=INVX1 OPTIONS="nmos_l 2.00 pmos_l 2.00"

writes `build/variant/INVX1L20/{mag,gds,lef}/INVX1.*`. The options are given below. A value outside
its range stops the build with a message that names the option and the range, and no view is
written. Ranges that a recipe narrows are given in `doc/template.rst`.

| option | meaning | release value |
|--------|---------|---------------|
| `drive` | fingers of each device of an inverter, or copies of the pattern of a nand, nor or aoi21 cell | from `cells.tcl` |
| `nmos_l` | NMOS gate length, um | 0.60, or the cell's own option |
| `pmos_l` | PMOS gate length, um | 0.50, or the cell's own option |
| `multiplier` | width multiplier, as extra fingers | 1, or the cell's own option |
| `kit` | process kit | `ihp-sg13g2` |

A cell drawn below 0.60 um (NMOS) or 0.50 um (PMOS) lies outside the 3.3 V operating condition of
the process specification. It is marked so in its layout, LEF and Liberty, and it is no release
cell, so the sign-off configuration does not list it. Variant names are given in `doc/template.rst`.

## Tools

The project needs Magic 8.3, ngspice 45, KLayout, Netgen, OpenROAD, Yosys, tclsh with tcllib, GNU
Make and the IHP SG13G2 kit under `$PDK_ROOT`. The block's timing reads the extraction rules of the
flow platform in `$FLOW_HOME/platforms/ihp-sg13g2`. The project also needs `signoff`, the sign-off
command, which judges the library: DRC and abutment in the kit's KLayout deck, LVS with Magic and
Netgen, the LEF, the extracted netlists, the routed block, logic in ngspice and the specification
rows. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`, which lists every open item with its reason.

## Layout of the repository

| path | holds |
|------|-------|
| `tech/template.tcl` | every number of the row template |
| `cells.tcl` | the cell list (function, ports, drive, recipe, release), the generator options of the variant cells and the role of every port, which every stage reads |
| `gen/` | the generator: devices, row, routing, batch entry, LEF writer |
| `gen/cells/` | one recipe for each cell family |
| `char/` | characterisation in ngspice: Liberty at eight corners, Verilog, resistance study, linear model, fanout of four, pin-capacitance check, VNB sweep, Monte Carlo sigma against size, forward-bias limit of the tub rows, datasheet |
| `lib/` | Liberty at each corner, written by `char/liberty.tcl` |
| `block/` | the routed test block: RTL, synthesis, equivalence proof, OpenROAD flow, tie placement and check, GDS merge, timing |
| `bench/` | the project's own sign-off benches: noise margins, Monte Carlo, tub bounce and conduction, rails leakage, tie cells |
| `cdl/` | schematics written apart from the layout, the LVS reference |
| `lef/` | committed abstracts, written by `gen/lef.tcl` |
| `verilog/` | behavioural models, written by `char/verilog.tcl` from `cells.tcl` |
| `signoff/` | sign-off configuration with the bias and fast corners, locked limits, the sf and fs configuration `skew.toml` and the pending list |
| `tests/` | tcltest unit tests, their cases and the planted faults |
| `doc/` | template, design review table, datasheet with its block picture, bias plots and sigma plot, and the records of the ENDCAP attempts (`doc/endcap_attempts`) |
