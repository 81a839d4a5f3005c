# tub-smith

tub-smith is a 3.3 V standard-cell library for IHP SG13G2. Every NMOS sits in an isolated p-tub
(PWell over nBuLay, closed by an NWell ring), so its back gate can be biased through the net VNB to
trim speed and leakage. The PMOS bodies are tied to VDD inside every cell. The cells are drawn by a
Tcl generator in Magic that places the kit's own `sg13_hv_nmos` and `sg13_hv_pmos` devices in a row
template of 5.46 um with 0.50 um sites.

## Commands

| command | what it does |
|---------|--------------|
| `make` | builds the layout (`build/mag`, `build/gds`) and abstract (`build/abstract`) of every built cell, one Magic run per cell in parallel, then characterises them (`build/lib`, `build/verilog`, `build/char`) |
| `make test` | runs the unit tests, `make`, and `signoff run signoff/tub-smith.toml` |
| `make update` | copies the rebuilt LEF, Liberty and Verilog over the committed `lef/`, `lib/` and `verilog/` files |
| `make datasheet` | writes `doc/datasheet.rst` from the Liberty, the studies and the last sign-off report |

CI runs `.ci/run`, which installs its system packages, calls `make test`, prints the time of each
stage and the pending list, and ends with a count of passed and failed items.

## Tools

The project needs Magic 8.3, ngspice 45, KLayout, Netgen, tclsh with tcllib, GNU Make and the
IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges
the library: DRC and abutment in the kit's KLayout deck, LVS with Magic and Netgen, the LEF, the
extracted netlists, logic in ngspice and the specification rows. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists every open item with its reason.

## Layout of the repository

| path | holds |
|------|-------|
| `tech/template.tcl` | every number of the row template |
| `cells.tcl` | the cell list: function, ports, drive, recipe, release |
| `gen/` | the generator: devices, row, routing, batch entry, LEF writer |
| `gen/cells/` | one recipe for each cell family |
| `char/` | characterisation in ngspice: Liberty, Verilog, resistance study, linear model, fanout of four, datasheet |
| `lib/` | Liberty at each corner, written by `char/liberty.tcl` |
| `bench/` | the project's own sign-off benches: noise margins, Monte Carlo, tub bounce, rails leakage |
| `cdl/` | schematics written apart from the layout, the LVS reference |
| `lef/` | committed abstracts, written by `gen/lef.tcl` |
| `verilog/` | behavioural models, written by `char/verilog.tcl` from `cells.tcl` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest unit tests, their cases and the planted faults |
| `doc/` | template, design review table, datasheet |
