# Quelt

Quelt is a Tcl library of Magic layout primitives for the IHP SG13G2 process, and the 10 GHz LC-VCO with output driver that is built from them. The VCO is a top-biased cross-coupled NMOS LC oscillator with a switched MIM bank for coarse tuning, after *Impact of technology scaling on the tuning range and phase noise of mm-wave CMOS LC-VCOs*, sections 2.1.1 and 2.1.2.

Each primitive is one Tcl procedure. It draws its cell with kit devices placed by `magic::gencell` and writes the cell's SPICE subcircuit from the same parameters, so the schematic is never extracted from the layout. Sizes live in `layout/sizes.tcl`, and each cell has a build script of its own in `layout/`.

## Primitives

| Cell | Procedure | Ports | Contents |
|---|---|---|---|
| quelt_ring | `quelt::ring box width` | VSS | closed substrate guard ring (pSD Activ, contacts, Metal1) around a box |
| quelt_ccpair | `quelt::ccpair width length fingers` | LP, LN, VSS | sg13_lv_nmos cross-coupled pair, 2 × 150 µm at L = 0.13 µm in 40 fingers of 3.75 µm, in a guard ring |
| quelt_ccpair_small | `quelt::ccpair width length fingers` | LP, LN, VSS | the same procedure at 2 × 10 µm in 8 fingers of 2.5 µm |

The pair places two-finger units of its two devices (A drives LP, B drives LN) in ABBA order over BAAB order, with a dummy at both ends of every row. A device's gate is the other device's drain, and every source is on VSS. The drain and gate rails are on Metal2 in the same order in every row, so LP and LN see the same wiring, and Metal3 straps bring them to the ports. The procedure needs an even number of units per row.

To use the package in your own Magic script, put `tcl/` on `auto_path` and `package require quelt`, as `layout/setup.tcl` does. Call `quelt::start CELL`, draw with the primitives, and end with `quelt::finish`, which flattens the cell and writes `build/gds`, `build/mag` and `build/spice`.

## Commands

You need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` set to a Python with the `klayout` module.

| Command | What it does |
|---|---|
| `make` | builds every layout and subcircuit from source into `build/`, then runs `signoff run signoff/quelt.toml` |
| `make test` | runs the Tcl and Python unit tests, the ring check and the netlist check, then the whole sign-off |
| `make check-rings` | proves that every MOS and npn device of every built cell lies inside a closed guard ring |
| `make check-netlists` | compares each written subcircuit with a plain Magic extraction (ports, and fingers per device) |
| `make studies` | runs the review studies in `sizing/` and `benches/`, which print their figures beside hand values |
| `bash .ci/run` | installs what CI needs, runs `make test` with an empty HOME, and prints the pending list |

The sign-off command `signoff` is part of the toolset the project needs. It checks DRC, LVS, extraction, the specification's rows and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| Magic | drawing the cells, GDS, plain extraction |
| KLayout (its Python as `PYTHON_EXE`) | the ring check |
| ngspice | studies and benches |
| netgen, xschem, OpenVAF | sign-off LVS, schematics and the Verilog-A model of later blocks |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, rules and models |
| `signoff` | the project's sign-off |
| Python 3 with `requirements.txt` in `.venv` | unit tests |

## Results

The figures below come from `make test` on 2026-12-22 with signoff 1.6c.

| Cell | DRC | LVS | Extraction | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|
| quelt_ring | pass | open (see below) | pass | 131.33 | 0 |
| quelt_ccpair | pass | pass, 40 devices | pass (RC) | 594.52 | 124.7 |
| quelt_ccpair_small | pass | pass, 8 devices | pass (RC) | 159.33 | 24.1 |

The ring_deleted fault is caught by `make check-rings`. The sign-off's LVS refuses quelt_ring because a guard ring has no device, so that item stays open as a tool row, and `make check-netlists` and `make check-rings` stand in for it. The sign-off's LVS compares total device width but not the finger count, so `make check-netlists` checks the fingers of each device against the extraction.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tcl/quelt/` | the package, one file a primitive |
| `layout/` | `sizes.tcl` and one build script a cell |
| `checks/` | ring check, netlist check, plain extraction script |
| `benches/` | benches and `models/tank_inductor.spice` |
| `sizing/` | unit studies and, later, the tank budget |
| `signoff/` | `quelt.toml`, the locked limits and the pending list |
| `doc/` | the design review table and later reports |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` |
