# Quelt

Quelt is a Tcl library of Magic layout primitives for the IHP SG13G2 process, and the 10 GHz LC-VCO with output driver that is built from them. The VCO is a top-biased cross-coupled NMOS LC oscillator with a switched MIM bank for coarse tuning, after *Impact of technology scaling on the tuning range and phase noise of mm-wave CMOS LC-VCOs*, sections 2.1.1 and 2.1.2.

Each primitive is one Tcl procedure. It draws its cell with kit devices placed by `magic::gencell` and writes the cell's SPICE subcircuit from the same parameters, so the schematic is never extracted from the layout. Sizes live in `layout/sizes.tcl`, and each cell has a build script of its own in `layout/`.

## Primitives

| Cell | Procedure | Ports | Contents |
|---|---|---|---|
| quelt_ring | `quelt::ring box width` | VSS | closed substrate guard ring (pSD Activ, contacts, Metal1) around a box |
| quelt_ccpair | `quelt::ccpair width length fingers rows rail strap` | LP, LN, VSS | sg13_lv_nmos cross-coupled pair, 2 × 150 µm at L = 0.13 µm in 20 fingers of 7.5 µm on two rows, in a guard ring |
| quelt_ccpair_small | the same | LP, LN, VSS | the same procedure at 2 × 10 µm in 8 fingers of 1.25 µm |
| quelt_capunit | `quelt::capunit mim switch fingers pulldown resistor pmos` | LP, LN, EN, VB, VDD, VSS | switched MIM unit of the coarse bank: two 5.9 µm cap_cmim, a 28 µm lv NMOS switch in 8 fingers, 1 µm pull-downs, two 20 µm rppd pull-ups and a 1 µm lv PMOS pass device to VB |
| quelt_pmirror | `quelt::pmirror ratio reference finger length fingers strap` | VDD, IBIAS, OUT, VSS | lv PMOS top mirror of the tail, 46 : 1 from 2 reference and 92 output units of 12 µm at L = 0.3 µm in two fingers, on two rows in an n-well tap ring |
| quelt_finecap | `quelt::finecap elements mim width length fingers resistor taps ladder unit` | LP, LN, VTUNE, VDD, VSS | MOS fine-tuning array: four elements a side, each a 16 µm cap_cmim from the tank to a gate node, a 2 µm by 3 µm lv NMOS varactor from that node to VTUNE and a 20 µm rppd to one tap of a ladder of twenty 8 µm rppd units between VDD and VSS |

The pair places two-finger units of its two devices (A drives LP, B drives LN) in ABBA order over BAAB order, with a dummy at both ends of every row. A device's gate is the other device's drain, and every source is on VSS. The drain rails (Metal2, `rail` µm high) lie at the two ends of the fingers, and the gate rails above the gate pads, so that LP and LN wiring never runs side by side. The rails swap nets from row to row, which keeps the LP and LN capacitance to VSS equal, and Metal3 straps (`strap` µm wide) bring them to the ports. The procedure needs an even number of units per row.

The unit is drawn for a bank that abuts units in a row. Its MIM top plates are the tank side and carry the LP and LN labels on TopMetal1, and the bottom plates are the switch nodes SP and SN. When EN is high, the switch joins SP and SN and the pull-downs hold both at VSS. When EN is low, the PMOS pass device ties the rppd heads to VB, which holds the switch nodes at VB with no current drawn. Drive VB from a shared bias near 0.75 · VDD, not from VDD, because an off unit's switch nodes ride the tank swing above it. VB, VDD and EN are Metal3 rails. VB and VDD run to the cell edges, and EN stops inside the cell, so that units of different bits do not short. The switch is point-symmetric and the rest of the unit is mirrored about the centre line.

The mirror takes 100 µA out of IBIAS (the pin is sunk to VSS off the block) and gives 46 times that at OUT, which feeds the inductor's centre tap. Every unit is the same two-finger device, so the ratio comes from the unit count alone. Each row places half of the outputs on each side of one diode-connected reference unit, so the reference lies at the centroid of the outputs, and a dummy unit with its gate on VDD ends each row. The units abut on their sources, so a row is one diffusion. The second row is the mirror image of the first, and their gates meet in a Metal1 band between the rows. IBIAS enters that band at the reference through a Metal3 strap, so no bias current flows along the band. The OUT and VDD rails run over the rows on Metal2 to Metal3 straps at both ends of the cell. The labels sit on the left straps. Connect VDD to the straps at both ends if you can, so that each half of a row is fed from its own end. An n+ tap ring on VDD lines the n-well, and the substrate guard ring lies outside it.

The fine array spreads the C-V step of its varactors over the VTUNE range by biasing their gates at different fractions of VDD. Row by row from the bottom, the elements of each side take the ladder's junctions 19, 19, 14 and 12 of 20, so two gates sit at 0.95 · VDD, one at 0.70 · VDD and one at 0.60 · VDD. The taps follow the supply, as the VTUNE range does, and the ladder draws 14.3 µA at 1.2 V (tt). The LP and LN elements of a row share one tap, where their tank signals cancel. The top tap is set by the slow corner at 1.08 V, where a gate higher than 0.95 · VDD starts to invert at VTUNE = VDD − 0.15 V.

The two varactors of a row are drawn as one two-finger device on the centre line, the LP gate left of the LN gate, and they share their middle diffusion. The tank current then passes from one channel to the other without running through the VTUNE wiring, which would otherwise sit in series with every element. Each gate is contacted and stacked up to its MIM's Metal5 bottom plate over a pad above the device. An inner guard ring around the varactor column keeps a substrate tie within 1 µm of every varactor. The MIM columns lie beside it, the bias resistors and the tap lanes outside them, and the ladder runs across the bottom of the cell, centred on the centre line. LP and LN are labelled on the TopMetal1 straps over the plates, VTUNE and VDD on Metal3 rails at the top and bottom, and VSS on the guard rings.

To use the package in your own Magic script, put `tcl/` on `auto_path` and `package require quelt`, as `layout/setup.tcl` does. Call `quelt::start CELL`, draw with the primitives, and end with `quelt::finish`, which flattens the cell and writes `build/gds`, `build/mag` and `build/spice`.

## Commands

You need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` set to a Python with the `klayout` module.

| Command | What it does |
|---|---|
| `make` | builds every layout and subcircuit from source into `build/`, then runs `signoff run signoff/quelt.toml` |
| `make test` | runs the Tcl and Python unit tests, the ring check, the netlist check, `make sizing` and `make mirror`, then the whole sign-off |
| `make check-rings` | proves that every MOS and npn device of every built cell lies inside a closed guard ring |
| `make check-netlists` | compares each written subcircuit with a plain Magic extraction (ports, and fingers per device) |
| `make mirror` | extracts the top mirror, simulates it at every corner and both supplies, written and extracted, and runs a Monte Carlo of its ratio |
| `make sizing` | extracts the unit and the pair, sweeps them and the fine-array element at every corner and both supplies, prints the tank budget and writes `doc/sizing.rst` |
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
| Python 3 with `requirements.txt` in `.venv` (pytest, numpy, scipy) | unit tests and the tank budget |

## Results

The cell figures below come from `signoff run signoff/quelt.toml` on 2026-12-22 with signoff 1.6c. The quelt_pmirror row comes from `signoff run signoff/quelt.toml --only drawn` on the same day.

| Cell | DRC | LVS | Extraction | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|
| quelt_ring | pass | open (see below) | pass | 131.33 | 0 |
| quelt_ccpair | pass | pass | pass (RC) | 852.45 | 88.3 |
| quelt_ccpair_small | pass | pass | pass (RC) | 251.59 | 20.0 |
| quelt_capunit | pass | pass | pass (RC) | 628.47 | 40.0 |
| quelt_pmirror | pass | pass | pass (RC) | 1578.37 | 240.4 |
| quelt_finecap | pass | pass | pass (RC) | 5958.15 | 201.9 |

The quelt_finecap row comes from `signoff run signoff/quelt.toml --only drawn` on 2026-12-22, which runs DRC, LVS and extraction only.

The ring_deleted fault is caught by `make check-rings`. The sign-off's LVS refuses quelt_ring because a guard ring has no device, so that item stays open as a tool row, and `make check-netlists` and `make check-rings` stand in for it. The sign-off's LVS compares total device width but not the finger count, and it does not compare resistor bodies, so `make check-netlists` checks the fingers of each device and the sizes of MIMs and resistors against a plain extraction.

## Tank sizing

`make sizing` sizes the tank from simulation and writes `doc/sizing.rst`. It runs `.ac` sweeps of the unit's differential admittance from 2 to 20 GHz, on and off, on the written subcircuit and on the extraction of `signoff extract`, a C-V sweep of a candidate fine-array element, and `.op` and `.ac` runs of the pair, each at tt, slow and fast and at 1.08 V and 1.2 V. It then solves four cases of the tank at their own resonance, at every corner and supply, with the extracted unit and pair. The table gives the figures of `make sizing` on 2026-12-22.

| Case | Worst point | Value | Requirement | Margin |
|---|---|---|---|---|
| top of band (code 0) | fast, 1.08 V | 10.986 GHz | ≥ 10.8 GHz + 1.5 % | +0.2 % |
| bottom of band (code 7) | fast, 1.08 V | 8.996 GHz | ≤ 9.2 GHz − 1.5 % | +0.7 % |
| overlap, ΔC_fine / ΔC_lsb | slow, 1.08 V | 5.38 | ≥ 1.4 | +284 % |
| start-up loop gain | slow, 1.08 V | 2.04 | ≥ 2 | +2.0 % |
| start-up swing | slow, 1.08 V | 1.015 Vpp | ≥ 0.75 Vpp | +35 % |

| Unit figure at 10 GHz, tt, 1.2 V | Schematic | Extracted |
|---|---|---|
| C_on, C_off (fF) | 26.52, 6.59 | 27.12, 10.88 |
| m (equation 1) | 4.02 | 2.49 |
| Q_on | 26.7 | 23.1 |
| Q_on · (m − 1) | 80.8 | 34.4 |
| A of equation 2 (GHz), paper's 130 nm value 40 | 42.6 | 36.8 |

The extracted unit loses most of its m to the switch's own source and drain strips, which couple SP to SN across the open switch by about 0.15 fF per µm of switch width. So the budget closes with a small bank unit and a large fine array, whose step is about five LSB steps at slow and 1.08 V. This keeps every case met, with thin margins at the top of the band, and it gives a steep Kvco around the middle of VTUNE. The fine array is still the candidate element of `sizing/fine_element.spice`, and the driver's input is the plan's 50 fF, so both cases at the band edges must be run again when those blocks are built.

## Top mirror sizing

`make mirror` runs `sizing/mirror_dc.sp` at tt, slow and fast, each at 1.08 V and 1.2 V, on the written subcircuit and on the extraction of `signoff extract`, and `sizing/mirror_mc.sp` on the written subcircuit with the kit's mismatch library (100 samples, seed 11). IBIAS sinks 100 µA. It fails when the output leaves saturation with 0.45 V across it at any point. The tables give the figures of `make mirror` on 2026-12-22, written subcircuit unless marked.

| Point | V_SG (V) | Ratio at V_OUT = VDD − 0.5 V | Ratio over V_OUT 0.45 to 0.75 V | Margin at 0.45 V across (V) | Margin at V_OUT = 0.75 V (V) | g_out (mS) |
|---|---|---|---|---|---|---|
| tt, 1.2 V | 0.548 | 45.54 | 45.01 to 47.63 | 0.260 | 0.260 | 1.006 |
| tt, 1.08 V | 0.548 | 45.54 | 43.46 to 46.72 | 0.260 | 0.140 | 1.006 |
| slow, 1.2 V | 0.554 | 45.56 | 45.10 to 47.34 | 0.221 | 0.221 | 0.870 |
| slow, 1.08 V | 0.554 | 45.56 | 43.68 to 46.56 | 0.221 | 0.101 | 0.870 |
| fast, 1.2 V | 0.517 | 45.81 | 45.20 to 48.24 | 0.287 | 0.287 | 1.157 |
| fast, 1.08 V | 0.517 | 45.81 | 43.45 to 47.17 | 0.287 | 0.167 | 1.157 |
| tt, 1.2 V, extracted | 0.553 | 45.60 | 45.06 to 47.72 | 0.257 | 0.257 | 1.020 |
| slow, 1.08 V, extracted | 0.558 | 45.61 | 43.69 to 46.63 | 0.218 | 0.099 | 0.884 |

The margin is the voltage across the output less the model's saturation voltage of one unit at that bias. The ratio sits 1 % below 46 at VDD − 0.5 V because the reference has its V_SG (about 0.55 V) across it and the outputs have 0.5 V. The extraction raises the ratio by 0.11 to 0.14 % and V_SG at the pins by 4.7 mV. IBIAS sits at VDD − V_SG, which is 0.53 V at slow and 1.08 V, so the off-block sink must work down to that.

| Monte Carlo, 100 samples, seed 11 | Mean ratio | Sigma | Sigma (%) |
|---|---|---|---|
| tt, 1.2 V | 45.46 | 0.399 | 0.88 |
| slow, 1.08 V | 45.48 | 0.353 | 0.78 |
| fast, 1.2 V | 45.72 | 0.444 | 0.97 |

A Pelgrom estimate from the kit's mismatch coefficients gives 0.96 % at tt and 1.2 V. About three quarters of the variance comes from the threshold of the two reference units, and most of the rest from their drawn length, which the kit varies by 2 nm a device whatever its area.

## Fine array

`sizing/finecap_cv.sp` sweeps the whole fine array cell (included as `finecap.inc`) over VTUNE from 0.15 V to VDD − 0.15 V in 30 mV steps, driven differentially at the tank's DC level from 2 to 20 GHz, and writes the differential admittance to `fine.txt`. The table gives its figures at 10 GHz on 2026-12-22, at every corner and supply, for the written subcircuit and for the extraction of `signoff extract`. The slope ratio is the largest over the smallest slope of C against VTUNE over the middle 80 % of the range. The previous array, four elements with every gate at 0.75 · VDD, is given for comparison. It was run through `sizing/fine_cv.sp` with four times the element of `sizing/fine_element.spice`.

| Point | Previous array: C_max, C_min (fF) | Slope ratio | Written: C_max, C_min (fF) | Slope ratio | Extracted: C_max, C_min (fF) | Slope ratio |
|---|---|---|---|---|---|---|
| tt 1.08 V | 122.5, 20.1 | 1097 | 122.5, 20.0 | 5.9 | 136.4, 38.0 | 6.0 |
| tt 1.20 V | 124.5, 19.8 | 1257 | 124.6, 19.7 | 10.0 | 138.4, 37.7 | 10.1 |
| slow 1.08 V | 118.2, 20.2 | 204 | 118.4, 20.4 | 3.9 | 132.8, 38.5 | 3.9 |
| slow 1.20 V | 120.4, 19.8 | 456 | 120.6, 19.9 | 6.0 | 134.9, 38.1 | 6.0 |
| fast 1.08 V | 126.3, 20.2 | 1430 | 126.3, 20.1 | 13.8 | 139.6, 37.9 | 14.0 |
| fast 1.20 V | 128.0, 19.9 | 1467 | 128.1, 19.7 | 27.0 | 141.3, 37.6 | 27.6 |

At VDD − 0.15 V the written array stays within 0.24 fF of the previous one at every point (slow, 1.08 V is the highest), and at 0.15 V within 0.2 %. The midpoint of the C-V change lies 11 mV below VDD/2 at 1.08 V and 5 mV above it at 1.2 V (tt). The slope ratio is limited by the highest tap's tail at the top of the middle range, most at fast and 1.2 V, where the step is steepest.

The extracted cell adds about 18 fF to C_min and 14 fF to C_max. Each gate node has about 6 fF to VSS, mostly its MIM's Metal5 plate, and each tank node about 8 fF, mostly the fringe of the TopMetal1 plates. The parallel resistance of the array at VTUNE = 0.15 V falls from 4.9 kΩ to 3.1 kΩ (tt, 1.2 V), mostly through about 3.6 Ω in each gate's contacts and via stack. Both views use the kit's quasi-static MOS model (rfmode = 0). With the kit's RF model (rfmode = 1), which includes the channel's non-quasi-static charge, one element pair of the 3 µm varactor gives 13.4 fF and 1.7 kΩ at VTUNE = 0.15 V instead of 31.1 fF and 19.7 kΩ (tt, 1.2 V, gates at 0.9 V). Rerun the tank budget with the extracted array before you rely on it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tcl/quelt/` | the package, one file a primitive |
| `layout/` | `sizes.tcl` and one build script a cell |
| `checks/` | ring check, netlist check, plain extraction script |
| `benches/` | benches and `models/tank_inductor.spice` |
| `sizing/` | unit, bank, fine array, pair and mirror decks, `simulate.py` (runs them), `tank.py` (equations 1 and 2, the budget and the report), `mirror.py` (the mirror's figures and Monte Carlo) and the review study |
| `signoff/` | `quelt.toml`, the locked limits and the pending list |
| `doc/` | the design review table and the generated sizing report |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` |
