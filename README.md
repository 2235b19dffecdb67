# Quelt

Quelt is a Tcl library of Magic layout primitives for the IHP SG13G2 process, and the 10 GHz LC-VCO with output driver that is built from them. The VCO is a top-biased cross-coupled NMOS LC oscillator with a switched MIM bank for coarse tuning, after *Impact of technology scaling on the tuning range and phase noise of mm-wave CMOS LC-VCOs*, sections 2.1.1 and 2.1.2.

Each primitive is one Tcl procedure. It draws its cell with kit devices placed by `magic::gencell` (the npn pair takes its devices from the kit's KLayout PCell) and writes the cell's SPICE subcircuit from the same parameters, so the schematic is never extracted from the layout. Sizes live in `layout/sizes.tcl`, and each cell has a build script of its own in `layout/`.

Every procedure draws exactly the sizes that its subcircuit states, and refuses, with a message that names the size and the 5 nm grid, a size that it cannot draw so. The kit's generators for sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim draw a width or length that is an odd multiple of 5 nm 5 nm larger (a scratch Magic run of each on 2026-12-23 drew 1.005 µm as 1.01 µm and L = 0.165 µm as 0.17 µm), and they clamp a size below their least without failing. `quelt::place` and `quelt::mos` therefore refuse both before the generator runs, and a placement point off the grid. `quelt::rect` refuses a contact or via rectangle with an edge off the 5 nm grid, and `quelt::via` a via stack, instead of snapping it, because two edges snapped apart can leave a region too narrow for a cut in Magic's GDS output, and DRC does not flag a missing cut. The kit's Magic library has no ptap1 generator, so the guard rings are drawn by `quelt::ring`.

| Procedure | Refuses, besides the limits below | Accepts, for example |
|---|---|---|
| `quelt::ccpair` | a width, length, rail, strap or finger off the 5 nm grid (it draws its own devices, so odd multiples of 5 nm are exact) | L = 0.165 µm, fingers of 1.255 µm |
| `quelt::capunit` | a MIM side or switch finger that is not a multiple of 10 nm, a pass device that is not a multiple of 20 nm, a pull-down or resistor that is an odd multiple of 5 nm, a ring that is not a multiple of 10 nm | mim 5.18 µm, switch 24.4 µm in 10 fingers, pull-down 1.01 µm, resistor 20.01 µm, ring 0.71 µm |
| `quelt::capbank` | any unit, ring or corner that the unit refuses, before it draws anything | units of mim 9.84 µm, switch 32 µm |
| `quelt::finecap` | a MIM, resistor or ladder unit that is an odd multiple of 5 nm, a corner off the grid | MIMs of 9.84 µm, L = 0.165 µm |
| `quelt::pmirror` | a finger or length that is an odd multiple of 5 nm, a corner off the grid | fingers of 7.26 µm at L = 0.17 µm |
| `quelt::npnpair` | a ring or corner off the grid | ring 0.705 µm |
| `quelt::ring`, `quelt::welltap` | a width, margin or box edge off the grid | width 0.645 µm |
| `layout/quelt_vco_drv.tcl` | a device, resistor or MIM size that is not a multiple of 10 nm, an odd tail, a collector current that is not a multiple of 0.02 mA, a supply current that is not a multiple of 0.01 mA | tail fingers of 3.01 µm at L = 0.21 µm |

`tests/quelt.test` holds each refusal beside an accepted neighbour, and `tests/test_driver_sizes.py` runs the driver's build script in Magic at refused sizes and at sizes just inside.

## Primitives

| Cell | Procedure | Ports | Contents |
|---|---|---|---|
| quelt_ring | `quelt::ring box width` | VSS | closed substrate guard ring (pSD Activ, contacts, Metal1) around a box |
| quelt_ccpair | `quelt::ccpair width length fingers rows rail strap` | LP, LN, VSS | sg13_lv_nmos cross-coupled pair, 2 × 110 µm at L = 0.13 µm in 20 fingers of 5.5 µm on two rows, in a guard ring |
| quelt_ccpair_small | the same | LP, LN, VSS | the same procedure at 2 × 10 µm in 8 fingers of 1.25 µm |
| quelt_capunit | `quelt::capunit mim switch fingers pulldown resistor pmos` | LP, LN, EN, VB, VDD, VSS | switched MIM unit of the coarse bank: two 7.2 µm cap_cmim, a 26 µm lv NMOS switch in 10 fingers, 1 µm pull-downs, two 20 µm rppd pull-ups and a 1 µm lv PMOS pass device to VB |
| quelt_capbank3 | `quelt::capbank unit bits ring` | LP, LN, B0, B1, B2, VB, VDD, VSS | 3-bit binary bank: 1, 2 and 4 repeated units for B0, B1 and B2 in one row, ringed by 20 dummy units |
| quelt_pmirror | `quelt::pmirror ratio reference finger length fingers strap` | VDD, IBIAS, OUT, VSS | lv PMOS top mirror of the tail, 44 : 1 from 2 reference and 88 output units of 12 µm at L = 0.3 µm in two fingers, on two rows in an n-well tap ring |
| quelt_finecap | `quelt::finecap elements mim width length fingers devices resistor taps ladder unit` | LP, LN, VTUNE, VDD, VSS | MOS fine-tuning array: four elements a side, each a 14 µm cap_cmim from the tank to a gate node, five lv NMOS varactor instances of 4 µm in two fingers at L = 0.25 µm from that node to VTUNE, and a 60 µm rppd to one tap of a ladder of twenty 8 µm rppd units between VDD and VSS |
| quelt_npnpair | `quelt::npnpair Nx le current ring` | C1, C2, B1, B2, E, VSS | npn13G2 differential pair for the driver, two devices of ten 0.9 µm emitters mirrored about the centre line, emitters joined, wired for 7 mA a device, in a guard ring |
| quelt_npnpair_small | the same | C1, C2, B1, B2, E, VSS | the same procedure at one emitter a device, wired for 1.5 mA |

The pair places two-finger units of its two devices (A drives LP, B drives LN) in ABBA order over BAAB order, with a dummy unit at both ends of every row. A device's gate is the other device's drain, and every source is on VSS. The procedure draws the devices itself rather than with the kit's generator, so every finger is exactly `width` / `fingers` wide. The units of a row share one diffusion, and each source strip lies 0.3 µm farther from its gates than in the kit's device, because the drain strips face their sources along the whole finger and that coupling is the largest part of the wiring capacitance.

Each row has two rails outside its fingers, LP below and LN above, each a Metal2 rail `rail` µm high under a Metal3 cover of the same size. Device A takes its drain to the bottom rail and contacts its gates at the top, and device B does the opposite, so each rail carries the drains of one device and the gates of the other, and no separate gate rail is needed. The two gates of a unit meet in a poly bar with three rows of two contacts, and each gate bar and drain reaches its rail through two columns of vias. A drain's contacts stop one place short of its gate bar. The rows pair up around a VSS bus over a substrate tap, and the sources of each row leave on the bus side, so the sources pass under one rail of each net. The LP rails run from a Metal3 strap (`strap` µm wide) on the left and the LN rails from one on the right, so no rail crosses a strap of the other net. The LP and LN capacitance to VSS come out equal (25.64 fF each in the extraction of 2026-12-23).

| Port | Layer | Where |
|---|---|---|
| LP | Metal3 | strap on the left, labelled at its middle between the two LP rails |
| LN | Metal3 | strap on the right, labelled at its middle between the two LN rails |
| VSS | Metal1 | bottom side of the guard ring, which the bus between the rows joins |

Connect LP and LN at the middle of their straps, where the labels are. The procedure accepts a channel length of 0.13 to 1 µm, fingers of 0.64 to 20 µm and rails and straps of 0.3 to 5 µm, each on the 5 nm grid, an even number of rows and an even number of units a row. It checks that every contact and via region lies on the grid before it paints it. A probe of 22 sizes across these limits (scratch builds on 2026-12-23, checked with the kit's KLayout decks as the sign-off runs them and with `checks/netlist_check.py`) passed DRC and the netlist check at every size, with every cut on the 5 nm grid, after one of them had shown the substrate tap's contacts too close to the ring's.

The unit is drawn for a bank that abuts units in a row. Its two MIMs lie on the centre line, the LP MIM above the switch and the LN MIM below it. The top plates are the tank side and carry the LP and LN labels on TopMetal1, and the Metal5 bottom plates are the switch nodes SP and SN. When EN is high, the switch joins SP and SN and the pull-downs hold both at VSS. When EN is low, the PMOS pass device ties the rppd heads to VB, which holds the switch nodes at VB with no current drawn. Drive VB from a shared bias near 0.75 · VDD, not from VDD, because an off unit's switch nodes ride the tank swing above it.

The switch is drawn in two halves side by side between the plates. A half turn about the switch's centre maps one half onto the other with SP and SN swapped, and it maps the whole LP side of the unit (plate, resistor and pull-down, above and to the left) onto the LN side, so both switch nodes see the same devices and wiring. Each SP strip leaves the switch upward and each SN strip downward, through a via bar at its own end of the strip, a short Metal2 column over the gate bar and a stack of 2 × 2 cuts into its plate's Metal5 margin, so the ON path from the channel to the plates stays short and no SP metal runs beside SN metal except the strips themselves. The strips' Metal1 is trimmed from the kit's 0.26 µm to the contact's 0.16 µm (0.22 µm beside a via bar), because the strips face the other net 0.25 µm away and that coupling lies straight across the open switch. Each rppd runs beside its plate with its switch-node head flush with the plate's outer edge, and the pull-down outside it shares the head's via stack.

The pass device, its n-well taps and the Metal3 rails VDD, VB and EN lie in a bias band at the bottom of the unit, which is the only part that the half turn does not map onto itself. VB and VDD run to the cell edges, and EN stops inside the cell, so that units of different bits do not short. EN rises on Metal3 in both side lanes to the switch's gate bars and to the pull-downs, and the right resistor's PU end comes back down to the band on Metal2 over the guard ring. The procedure refuses a MIM side or a switch finger that is not a multiple of 10 nm and a pass device that is not a multiple of 20 nm, because the kit's generators centre their devices and a centre or a via between grid points loses its cuts, and it checks that every via edge it draws lies on the 5 nm grid. It refuses a pull-down or resistor that is an odd multiple of 5 nm, which the kit's generators draw 5 nm larger, and a ring that is not a multiple of 10 nm, because a bank's straps and a dummy's tie sit on the ring's centre line.

The bank places its seven active units in one row in the order B2 B1 B2 B0 B2 B1 B2, so that every bit's centroid lies on the middle unit. A dummy unit ends the row on each side, and a row of nine dummy units lies above and below, so that every active unit has the same neighbours. Each unit sits in its own guard ring, and neighbours share ring sides. A dummy's EN is tied to VSS at its lower pull-down's source, and its top plates are joined on TopMetal2 and tied to the ring above its right lane, so that no node of the bank floats. The tank buses are TopMetal2 lines 3 µm wide along the middle of the active units' plates, LP over the upper row of plates and LN over the lower one, with TopVia2 onto every plate under the bus. Over its own plates a bus is screened from the substrate by their TopMetal1, so only its runs across the lanes between units add capacitance to ground, and the two buses lie a plate and a switch apart. The bit lines B0 to B2 are Metal4 tracks under the middle row's VDD and VB rails, and each unit's EN rail jogs down to its track on Metal5 at the same place in every unit, so that LSB and MSB units see the same wiring. Metal5 straps join the three rows' VDD rails on the left edge and their VB rails on the right edge. LP and LN are labelled at the middle of the buses, where the core should take them. The bank's subcircuit names its unit after the bank, with `_unit` appended (quelt_capbank3_unit), so that banks of different units, and the unit primitive quelt_capunit, can be read into one deck.

The mirror takes 100 µA out of IBIAS (the pin is sunk to VSS off the block) and gives 44 times that at OUT, which feeds the inductor's centre tap. The ratio is set by the core current in steady oscillation. There the centre tap falls to about 0.47 V, and the mirror's output conductance of about 0.96 mS raises its current, so at 48 : 1 the core drew 5.12 mA at tt and 1.2 V (`make sizing`, attempt 1 of the sizing report). At 44 : 1 it draws 4.71 mA there (the mirror with its reference, 14 µA of fine-array ladder and 20 µA for the VB divider), against the budget's 4.9 mA. The ratio must be even, because each row places half of its outputs on each side of its reference. Every unit is the same two-finger device, so the ratio comes from the unit count alone. Each row places half of the outputs on each side of one diode-connected reference unit, so the reference lies at the centroid of the outputs, and a dummy unit with its gate on VDD ends each row. The units abut on their sources, so a row is one diffusion. The second row is the mirror image of the first, and their gates meet in a Metal1 band between the rows. IBIAS enters that band at the reference through a Metal3 strap, so no bias current flows along the band. The OUT and VDD rails run over the rows on Metal2 to Metal3 straps at both ends of the cell. The labels sit on the left straps. Connect VDD to the straps at both ends if you can, so that each half of a row is fed from its own end. An n+ tap ring on VDD lines the n-well, and the substrate guard ring lies outside it. The procedure accepts fingers of 2 to 10 µm, lengths of 0.13 to 10 µm and straps of 1 to 10 µm on the 5 nm grid, and it refuses a finger or length that is an odd multiple of 5 nm, because the kit's generator draws those 5 nm larger while the units are spaced for the size given.

The fine array spreads the C-V step of its varactors over the VTUNE range by biasing their gates at different fractions of VDD. Row by row from the bottom, the elements of each side take the ladder's junctions 18, 17, 15 and 14 of 20, so the gates sit at 0.90, 0.85, 0.75 and 0.70 · VDD. The taps follow the supply, as the VTUNE range does, and the ladder draws about 14 µA at 1.2 V (tt). Each bias resistor shunts its gate node, so its length sets most of the cell's loss, and the kit's rppd model also puts part of the resistor body's capacitance on the gate node. At tt and 1.2 V the written cell's Q at 10 GHz is 45 to 66 over VTUNE (`sizing/fine_compare.py`, 2026-12-23). For the earlier array of six 10 µm elements it was 22 to 34 with 60 µm resistors and 7 to 13 with 20 µm ones, and 600 µm ones raised C_min from 34 fF to 90 fF (`sizing/finecap_cv.sp` on the written cell, 2026-12-23). The LP and LN elements of a row share one tap, where their tank signals cancel. The top tap is set by the slow corner at 1.08 V, where a gate higher than 0.95 · VDD starts to invert at VTUNE = VDD − 0.15 V.

Each element's varactor is `devices` separate kit instances of `width` in `fingers` fingers, because the kit's RF model puts a fixed gate resistance on every instance and a contact resistance on every finger, and its channel must stay short to follow at 10 GHz. An LP instance and its LN partner of the same row are drawn as one diffusion of 2 · `fingers` gates on the centre line, the GP gates left of the GN gates, and they share their middle diffusion. The tank current then passes from one channel to the other without running through the VTUNE wiring, which would otherwise sit in series with every element. The instances of a row are stacked up the centre line in pairs. The gates of a pair run through both diffusions and meet in a band 1.11 µm tall between them, where a poly bar across each half carries two rows of contacts, so that every gate is contacted at its own end, outside the active area. The band's Metal1 pads stay 0.24 µm from the diffusion and reach out past it to a via stack of three columns and two rows up to Metal5. Each stack starts 0.8 µm off the centre line, so that the GP and GN stacks face each other across 1.6 µm, and it encloses its cuts by the kit's 0.05 µm endcap only at the ends of its rows and by the least margin across them. The source and drain strips' Metal1 is trimmed to the contact's 0.16 µm, because at the kit's 0.26 µm it runs 0.06 µm from the gate poly along every finger, and the strips' contacts stop 0.05 µm short of their band ends for the Metal1 endcap. A 0.4 µm Metal5 wire runs from each stack to the MIM's bottom plate. Metal1 bars 0.2 µm wide below and above each pair collect the sources and drains and meet two 0.2 µm Metal1 VTUNE spines, which run up both sides of the column to the VTUNE rail. An inner guard ring around the column ties the varactors' substrate, and the MIM columns lie beside it. A row is as tall as the larger of its plate and its stack, and the rows are packed to the 0.6 µm that the kit asks between wide Metal5 plates, or to 0.3 µm between stacks where the stack is the taller, so that each plate screens its neighbours' edges from the substrate. The bias resistors are longer than the rows, so each one hangs from a head beside its own plate, the lowest row's innermost, where no gate wire crosses another resistor, and its foot is wired out to a tap lane. A 0.2 µm Metal5 wire joins each head to its plate. The ladder runs across the bottom of the cell, below the resistors and centred on the centre line. LP and LN are labelled on TopMetal1 straps of the least width (1.64 µm) that join the plates, VTUNE and VDD on Metal3 rails at the top and bottom, and VSS on the guard rings.

The procedure accepts a channel length of 0.13 to 0.5 µm, fingers of 0.5 to 4 µm, 1 to 4 fingers, 1 to 8 instances and MIMs of 3 to 16 µm, each on the 5 nm grid. It refuses a MIM, resistor or ladder unit that is an odd multiple of 5 nm, because the kit's generators draw those 5 nm larger, and it checks that every contact and via region lies on the grid before it paints it. A probe of ten sizes across these limits, from one element of one 0.5 µm finger at L = 0.13 µm on 3 µm MIMs to eight instances of four 4 µm fingers at L = 0.5 µm on 16 µm MIMs, with sizes at odd multiples of 5 nm among them (scratch builds on 2026-12-23, checked with the kit's KLayout decks as the sign-off runs them, with `checks/netlist_check.py` and with `checks/ring_check.py`), passed at every size, with every cut on the 5 nm grid.

The straps stay on TopMetal1. A TopMetal2 strap with TopVia2 onto every plate gave each tank node 2.2 fF more to VSS in the extraction and C_min 1.1 fF more (scratch builds on 2026-12-23), because Magic does not screen TopMetal2 by the plate's own TopMetal1 beneath it. A lone 14 µm cap_cmim, extracted by Magic alone (`ext2spice cthresh 0`), has 1.95 fF from its top plate to the substrate, and 2.62 fF with a 2 µm TopMetal2 strap across it.

The npn pair draws each npn13G2 with the kit's KLayout PCell (library SG13_dev) at build time. The procedure runs `layout/npn_pcell.py` with `PYTHON_EXE`, which writes one device of the given Nx and le into the cell's folder under `build/work`, and reads it into Magic after `gds readonly true`, so that the PCell's layers reach the GDS unchanged. Magic's own npn generator draws devices that the kit's DRC deck refuses. Device 1 (C1, B1) lies left of the centre line and device 2 (C2, B2) is its mirror image on the right. Both emitters are joined on E, and the substrate (VSS) is tied by the guard ring, because the PCell's own p+ ring has no contacts.

| Port | Layer | Where |
|---|---|---|
| C1, C2 | Metal2 | straps over each device's collector, up to the top edge |
| B1, B2 | Metal2 | straps under each device's base, down to the bottom edge |
| E | Metal3 | strap on the centre line, down to the bottom edge |
| VSS | Metal1 | bottom side of the guard ring |

The wiring carries `current` (the peak collector current in mA) at 0.5 µm of Metal2 or Metal3 for each mA, so 7 mA gives a 3.5 µm emitter strap. The collector straps are as wide as the collector strips. The procedure refuses a count outside the PCell's 1 to 10 emitters, an emitter length other than the 0.9 µm that the kit's LVS deck and model know, and a current above 1.5 mA an emitter, the Ic,max of npn13G2 at V_CE 0.5 V (half of its 3 mA at 2 V).

Each base strap's Metal2 stops 0.24 µm under the PCell's emitter Metal2, although the PCell's base strip reaches 0.235 µm from it on Metal1, because the kit asks 0.24 µm between two lines wider than 0.39 µm that run beside each other for more than 1 µm (rule Mn.e). Scratch builds of the pair at every Nx from 1 to 10 (2026-12-25, 1.5 mA an emitter) passed the kit's KLayout deck and `make check-wide-space`.

## Blocks

The output driver quelt_vco_drv is drawn by `layout/quelt_vco_drv.tcl` from the package's procedures and the sizes under quelt_vco_drv in `layout/sizes.tcl`. Its schematic is the xschem netlist `build/spice/quelt_vco_drv.spice`, which another part of the build writes, so the build script writes no subcircuit (`quelt::finish 0`) and the layout rule neither removes nor requires that file for the cells in `XSCHEM_CELLS`.

The block is mirrored about a vertical centre line, with the INP side on the left. The npn pair (`quelt::npnpair`, Nx 10, with `part 1` so that it labels nothing and writes no subcircuit) sits at the centre. The left device has its base on BP and its collector on OUTN, so OUTN leaves on the left and OUTP on the right. The tail row lies straight below the pair: one diffusion of 76 fingers of 3 µm, with the reference NMOS at its left end, the 74 tail fingers in the middle and the bleed-bias NMOS at its right end. Its drains meet a 2 µm Metal2 and Metal3 TAIL strap that joins the pair's emitter strap on the centre line. Left of the reference, inside the tail's ring, stand the match NMOS and, beyond it, the match resistor; the NMOS's gate runs down on Metal2 to the BIAS track below the ring. The loads sit above the collectors beside the bleed PMOS, which share one n-well and tap ring with their diode between them, under a 5 µm Metal3 VCC rail. The divider MIMs lie in the side columns at the level of the bases, which reach them on TopMetal1, and the coupling MIMs lie below them with their bottom plates running down to INP and INN. The replica pair, the bias diodes and the cascode PMOS in an n-well of its own on VCC sit in a row below the tail, the resistors in the gutters and between the MIMs. The return resistor lies in the right gutter, with a Metal2 and Metal4 wire from its top head back to the replica's emitters. Every MOS and npn device lies in a guard ring, the rings share sides, and an outer ring surrounds the block.

The extraction ties each npn13G2 base to the lower head of its base resistor, so that head lands on the TopMetal1 strap between the MIMs through a pad of wide Via1 to TopVia1 arrays, and the pair's bases reach TopMetal1 through two rows of TopVia1. Each divider's bottom plate runs out to 2 µm Metal3 and Metal4 straps outside the outer ring, which run down to the VSS bus. The coupling MIMs sit just above the bus, and the bus leaves Metal4 out under them, so that INP and INN see less capacitance to VSS. `doc/driver.rst` gives what this wiring does to the load on the tank.

| Port | Layer | Where |
|---|---|---|
| INP, INN | Metal5 | bottom edge, under the coupling MIMs |
| OUTP, OUTN | Metal5 | top edge, 3.5 µm straps from the collectors |
| VCC | Metal3 | rail along the top edge |
| IBD | Metal5 | right edge, above the right divider MIM |
| VSS | Metal3 (Metal2 to Metal4 in the bus) | bus along the bottom edge |

The wiring keeps at least 0.5 µm of Metal2 to Metal5 for each mA it carries (7.5 mA in the tail and emitter straps, 7 mA in each collector and load, 8 mA in the VCC rail). The tail's sources leave on Metal2 and Metal3 to both gutters and down to the VSS bus. `make check-netlists` and the sign-off compare the layout with the xschem netlist, and both fail while that file is missing.

The VCO core quelt_vco_core is drawn by `layout/quelt_vco_core.tcl` from the pair, the top mirror, the coarse bank and the fine array at the sizes of `layout/sizes.tcl`, with the bank's off-state bias VB made beside them. Its schematic is `xschem/quelt_vco_core.sch`, drawn from the primitives' symbols and the kit's rppd and cap_cmim. The rule for `build/spice/quelt_vco_core.spice` netlists it and appends the subcircuits that the primitives' procedures wrote (quelt_ccpair, quelt_pmirror, quelt_capbank3 with its unit quelt_capbank3_unit, and quelt_finecap), and it fails on a missing symbol, a failed size lookup or a subcircuit written twice. The primitives' symbols netlist as instances only (`spice_primitive=true`), so a schematic that places quelt_vco_core must take these subcircuits from `build/spice` in the same way.

The block is mirrored about a vertical centre line between LP on the left and LN on the right. From the bottom up it holds the LCT bar, the mirror, a channel for IBIAS, the fine array, the bank and a top row with the pair on the centre line, the VB divider on its left and the VB decoupling MIM on its right. Every group lies in its own guard ring, and the rings meet or are joined on Metal1. The bank is drawn by `quelt::capbank` in a cell of its own and placed a quarter turn counterclockwise, because its LP bus lies above its LN bus and the pair's and fine array's LP straps lie on the left. The dummies' TopMetal2 ties leave the tank buses only two lanes, one between the active row and each row of dummies, and each lane holds one TopMetal2 line of 2.27 µm at the least 2 µm space from the ties on both sides. The buses therefore leave the bank from both ends through these lanes. At the top end they join two TopMetal2 spines, which run over the pair's straps to LP and LN at the top edge, and at the bottom end they land on the fine array's top plates through three rows of TopVia2. The lanes are not symmetric about the centre line (15.8 µm and 12.6 µm from it), because the bank's rows are not. Every other piece of tank wiring mirrors its partner.

The pair's two straps are carried on Metal3 over the full height of its rails and widened 2 µm outward, so that the stack holds 328 cuts each of Via3 and Via4, 120 of TopVia1 and 30 of TopVia2 (about 0.11 Ω a side by Magic's contact resistances). This stack lies in series with the pair, whose negative conductance turns series resistance into capacitance across the tank. A first drawing put the stacks on the 5.2 µm where the two straps overlap, about 0.9 Ω a side by the cut count, and the wiring study below gave 13.36 fF there. A scratch run of the study with every wire capacitor on LP and LN removed from both views gave 7.41 fF for that drawing and 0.75 fF for this one.

VB comes from twelve equal rppd units of 0.5 µm by 19.2 µm, nine between VSS and VB and three between VB and VDD, so VB is 0.75 VDD at every corner. At the typical sheet resistance of 260 Ω a unit is 10.0 kΩ, so the divider draws 9.99 µA at 1.2 V (11.2 µA at the fast corner, −40 °C, by the kit's best-case sheet and temperature coefficient). The decoupling MIM is 20 µm by 20 µm (603 fF), with its bottom plate on VB and its top plate tied to VSS. The divider is drawn by `quelt::divider`, and both reach the bank's VB strap along the bank's ring. The layout script refuses a fixed MIM (`fixed` above 0 in `layout/sizes.tcl`), which it does not draw, and a divider whose units do not give 0.75 VDD. The schematic fails to netlist when `layout/sizes.tcl` gives another unit count or a fixed MIM.

A scratch cell with one rhigh and one rppd from the kit's Magic generator gave the same GDS layers for both (no nSD on the rhigh), and `layout/extblock.py` covered both as rppd, so after the GDS step the deck and the extraction would see an rppd where the schematic has an rhigh. The divider therefore uses rppd, which the sign-off's LVS already matches in the unit and the fine array.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal5 | trunk along the left edge |
| VSS | Metal3 (Metal2 under it) | top edge, on the centre line over the pair's ring |
| IBIAS | Metal3 | left edge, in the channel above the mirror |
| B0, B1, B2 | Metal4 | left edge, between the fine array and the bank |
| VTUNE | Metal3 | left edge, the fine array's VTUNE rail |
| LP, LN | TopMetal2 | top edge, the spines left and right of the centre line |
| LCT | Metal5 (Metal3 and Metal4 under it) | bottom edge, the bar that joins both ends of the mirror's output |

The cell is 90.81 µm wide and 319.65 µm tall (29027 µm², against 22188 µm² for its four primitive cells). `signoff run signoff/quelt.toml --only drc,lvs,pex` in this worktree passed DRC, LVS (415 devices and 10 ports) and RC extraction (1712 fF of wiring) for it, and `make check-rings` (694 devices) and `make check-netlists` (415 devices with 678 fingers) pass on it.

To use the package in your own Magic script, put `tcl/` on `auto_path` and `package require quelt`, as `layout/setup.tcl` does. Call `quelt::start CELL`, draw with the primitives, and end with `quelt::finish`, which flattens the cell (cells read with `gds readonly true` stay subcells) and writes `build/gds`, `build/mag` and `build/spice` (`quelt::finish 0` leaves out `build/spice`). Inside a block, pass `part 1` to `quelt::ccpair`, `quelt::pmirror`, `quelt::capbank`, `quelt::finecap`, `quelt::divider` or `quelt::npnpair`, which then draw without labels or subcircuit, with `x` and `y` for the place and `prefix` for the names of their kit devices. Each leaves the positions a block needs in its namespace's `last` (`quelt::capbank::last` holds the buses, bit lines, bias straps and the unit's geometry). `quelt::welltap box` draws an n-well with a closed n+ tap ring around a box, for a PMOS group that then needs its own substrate ring outside.

## Commands

You need `PDK_ROOT` set to the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` set to a Python with the `klayout` module.

| Command | What it does |
|---|---|
| `make` | builds every layout and subcircuit from source into `build/`, then runs `signoff run signoff/quelt.toml` |
| `make test` | runs the Tcl and Python unit tests, the ring check, the wide-line space check, the netlist check, `make sizing` and `make mirror`, then the whole sign-off |
| `make check-rings` | proves that every MOS and npn device of every built cell lies inside a closed guard ring |
| `make check-wide-space` | applies the kit's rules M1.e, M1.f and Mn.e, Mn.f (Metal2 to Metal5) on the space beside wide lines to every built cell, with the kit's values |
| `make check-netlists` | compares each written subcircuit with a plain Magic extraction (ports, fingers per device, and the collector, base and substrate of each npn13G2, whose emitters Magic alone does not find) |
| `make mirror` | extracts the top mirror, simulates it at every corner and both supplies, written and extracted, and runs a Monte Carlo of its ratio |
| `make sizing` | extracts the unit, the bank, the fine array and the pair, sweeps them at every corner and both supplies, prints the tank budget and writes `doc/sizing.rst` |
| `make breakdown` | extracts the unit and the bank and splits their capacitance into the switch, the pull-downs, the pull-ups and the wiring, at tt 1.2 V and slow 1.08 V |
| `make benches` | netlists the block schematic `xschem/quelt_vco_drv.sch` into its LVS schematic and the drive bench `benches/drive.sch` into the deck that the sign-off runs |
| `make studies` | runs the review studies in `sizing/` and `benches/`, which print their figures beside hand values, and the pair's parasitics study |
| `make wiring` | runs a 10 GHz `.ac` on the extracted core and on its extracted cells wired by its schematic, at tt and 1.2 V, codes 0 and 7, and prints what the core's wiring adds across the tank |
| `make vbhold` | drives the written core's tank nodes at 10 GHz and steps its code, and prints VB and the off switch nodes' peaks at tt, fast and slow |
| `make crossings` | runs the drive bench on the extracted driver at the corner crossings and prints each row's worst figure there (outside CI) |
| `bash .ci/run` | installs what CI needs, runs `make test` with an empty HOME, and prints the pending list |

The sign-off command `signoff` is part of the toolset the project needs. It checks DRC, LVS, extraction, the specification's rows and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Known issues

| Issue | What stands in |
|---|---|
| The sign-off's DRC runs the kit's KLayout deck, which applies M1.e, M1.f, Mn.e and Mn.f as a separation between a metal and its own wide part. KLayout then flags a wide line beside a narrow one, but not two wide lines that face each other. A scratch run of the deck on 2026-12-25 flagged a 0.395 µm Metal2 line 0.22 µm from a 0.39 µm one, and passed two 1.95 µm lines 0.235 µm apart. | `make check-wide-space` (`checks/wide_space.py`), which `make test` runs on every cell. It passes all 16 cells (2026-12-25). |

## Tools

| Tool | Used for |
|---|---|
| Magic | drawing the cells, GDS, plain extraction |
| KLayout (its Python as `PYTHON_EXE`) | the ring check, the npn13G2 PCell |
| ngspice | studies and benches |
| xschem | the driver's schematic and symbol, and the drive bench |
| netgen, OpenVAF | sign-off LVS and the Verilog-A model of later blocks |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, rules and models |
| `signoff` | the project's sign-off |
| Python 3 with `requirements.txt` in `.venv` (pytest, numpy, scipy) | unit tests and the tank budget |

## Results

The cell figures below come from `signoff run signoff/quelt.toml` in `bash .ci/run` on a fresh clone on 2026-12-25, with signoff 1.6c, at the sizes of `layout/sizes.tcl`.

| Cell | DRC | LVS | Extraction | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|
| quelt_ring | pass | open (see below) | pass | 131.33 | 0 |
| quelt_ccpair | pass | pass | pass (RC) | 609.82 | 53.1 |
| quelt_ccpair_small | pass | pass | pass (RC) | 153.41 | 11.1 |
| quelt_capunit | pass | pass | pass (RC) | 491.55 | 39.6 |
| quelt_capbank3 | pass | pass | pass (RC) | 12609.33 | 1018.6 |
| quelt_finecap | pass | pass | pass (RC) | 7441.90 | 243.1 |
| quelt_pmirror | pass | pass | pass (RC) | 1527.01 | 230.9 |
| quelt_npnpair | pass | pass | pass (C) | 492.02 | 46.3 |
| quelt_npnpair_small | pass | pass | pass (C) | 166.68 | 6.8 |
| quelt_vco_drv | pass | pass | pass (RC) | 4851.14 | 302.3 |

The ring_deleted fault is caught by `make check-rings`, and the cmim_spacing fault by the kit's DRC on MIM.b alone. That fault moves the LP plate of the bank's middle bottom-row dummy 8.42 µm right and 1 µm down, to 0.5 µm from its neighbour's MIM, and joins the two dummies' switch nodes where their Metal5 bottom plates overlap. The sign-off's LVS refuses quelt_ring because a guard ring has no device, so that item stays open as a tool row, and `make check-netlists` and `make check-rings` stand in for it. The sign-off's LVS compares total device width but not the finger count, and it does not compare resistor bodies, so `make check-netlists` checks the fingers of each device and the sizes of MIMs and resistors against a plain extraction.

### Probe cells

The review probe drew four cells at sizes that the procedures then accepted and that failed the sign-off. Each is now a cell of `signoff/quelt.toml` with a build script of its own in `layout/` and RC extraction like its parent. The procedures refuse the probe's sizes, so each cell is drawn at the next 10 nm step, which is the size the kit's generator would have drawn. The figures come from `signoff run signoff/quelt.toml --only drc,lvs,pex` on 2026-12-23, and `make check-rings` and `make check-netlists` passed on the same build.

| Cell | Probe's sizes | Drawn sizes | DRC | LVS | Extraction | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| quelt_capunit_odd | mim 5.175 µm, switch 24.35 µm in 10 fingers | mim 5.18 µm, switch 24.4 µm | pass | pass | pass (RC) | 505.80 | 36.8 |
| quelt_capbank3_odd | units of mim 9.835 µm, switch 31.95 µm in 10 fingers | units of mim 9.84 µm, switch 32 µm | pass | pass | pass (RC) | 17136.38 | 1173.1 |
| quelt_pmirror_short | ratio 20, fingers of 7.255 µm at L = 0.165 µm | fingers of 7.26 µm at L = 0.17 µm | pass | pass | pass (RC) | 904.36 | 142.6 |
| quelt_pmirror_short2 | ratio 48, fingers of 5.485 µm at L = 0.185 µm | fingers of 5.49 µm at L = 0.19 µm | pass | pass | pass (RC) | 1341.29 | 236.9 |

The other sizes of each cell are those of its parent in `layout/sizes.tcl` (pull-downs of 1 µm, 20 µm resistors and a 1 µm pass device for the units, two reference units of two fingers for the mirrors).

## Core wiring

`make wiring` runs `sizing/core_wiring.py`. It biases each view on the tank inductor model with IBIAS sunk, holds a copy at the tank's and centre tap's DC levels, and reads the differential admittance at 10 GHz with VTUNE at VDD / 2 (`sizing/core_ac.sp`). One view is the extraction of `signoff extract`, and the other is the core's schematic with each primitive replaced by its extracted cell. The difference is what the core's own wiring adds, which the tank budget allows as 10 fF of lossless capacitance (`WIRING_CAPACITANCE` in `sizing/tank.py`). The script fails when the larger difference is over the allowance. The table gives its figures on the layout of this commit at tt and 1.2 V, after `signoff extract` of the core and its four cells.

| Code | Extracted core: C (fF), G (µS) | Extracted cells: C (fF), G (µS) | Core wiring: C (fF), G (µS) |
|---|---|---|---|
| 0 | 351.24, −10480.1 | 341.71, −10602.2 | 9.52, 122.1 |
| 7 | 553.16, −9054.1 | 544.08, −9462.9 | 9.08, 408.8 |

The wiring is within the 10 fF allowance by 0.48 fF. The scratch run without wire capacitors on LP and LN (see above) leaves 0.75 fF at code 0 and 0.34 fF at code 7, so about 8.8 fF is wire capacitance and the rest is series resistance. The added conductance is not in the budget. At code 7 it is 0.41 mS, about 6 % of the tank's loss at the start-up case, and it comes from the series resistance of the lanes and of the buses, which the block feeds from one end, while the bank's own extraction takes its ports at the middle of the buses.

A hand estimate of one node's wire capacitance at code 0, from the drawn areas with Magic's coefficients for the layer below (3.2 aF/µm² and 31.2 aF/µm for TopMetal2 over the substrate, 4.7 aF/µm² over Metal3, and 227 aF/µm / (s + 1.89 µm) between TopMetal2 lines s apart), gives 14.1 fF a node, or 7.1 fF across the tank, against the extraction's 8.8 fF.

| Piece of LP | Area (µm²) | Hand estimate (fF) |
|---|---|---|
| top spine, 6.89 µm by 23.8 µm of TopMetal2 | 164 | 2.44 |
| the pair's stack, TopMetal1 outside its Metal5 | 122 | 2.20 |
| the pair's stack, Metal3 beyond the pair's own strap | 55 | 1.24 |
| lane and jog at the top end, 27.5 µm of it 2 µm from the dummies' ties | 87 | 3.35 |
| lane and jog at the bottom end | 87 | 3.35 |
| bottom spine onto the fine array | 88 | 1.51 |
| total | | 14.1 |

The lanes are the largest part, because each runs 2 µm from VSS TopMetal2 on one or both sides. The estimate leaves out the coupling to the switch nodes, the fine array's gate nodes, the bit lines and VDD, which the extraction puts at about 2.8 fF a node.

## VB hold

`make vbhold` runs `sizing/vb_hold.sp` on the written core at tt and fast at 1.2 V and at slow at 1.08 V. The tank nodes are driven at 0.475 V peak a node and 10 GHz about the tank's level, with 0.1 V at 20 GHz common to both. The first run holds code 0 from its operating point, and the second steps from code 7 to code 0 at 2 ns. The script fails when VB at code 0 lies more than 10 mV off 0.75 VDD or ripples more than 10 mV, or when a switch node of an off MSB unit, or the voltage across its switch, reaches 1.5 V. The table gives its figures on the schematic of this commit.

| Point | VB at code 0 (V) | Ripple (mV) | SP, SN peak (V) | Across the switch (V) | VB after the step: lowest, at 60 ns (V) |
|---|---|---|---|---|---|
| tt, 1.2 V | 0.9003 | 1.36 | 1.328, 1.326 | 0.789 | 0.671, 0.735 |
| fast, 1.2 V | 0.9004 | 1.87 | 1.321, 1.319 | 0.776 | 0.662, 0.746 |
| slow, 1.08 V | 0.8103 | 0.85 | 1.241, 1.240 | 0.798 | 0.618, 0.654 |

The 603 fF MIM holds VB within 2 mV against the tank swing that the off units' pull-ups couple into it. When units switch off, their switch nodes draw their charge from VB through the pass devices and pull-ups, so VB falls by 0.19 to 0.24 V and is still 0.15 to 0.17 V low at 60 ns. VB then rises at about 1.9 mV/ns (fast, 1.2 V, between 20 ns and 30 ns of the same run), which with the divider's 20 kΩ source resistance there means about 5.5 pF on VB. Most of it is the switch nodes of the twenty dummies, whose pull-ups also hang on VB, so VB recovers with a time constant of about 110 ns. The lower VB only lowers the switch nodes' peaks, but the off units' capacitance settles with it, so a code change settles over a few hundred nanoseconds.

## Output driver

quelt_vco_drv is an npn13G2 pair with rppd loads, PMOS bleed sources beside them, a capacitive divider at each base and a tail that a replica of the pair biases from IBD through a PMOS cascode and a match path of an rppd and a triode NMOS. `doc/driver.rst` gives the schematic, the sizes and their reasons, the figures by corner and VCC, the corner crossings of `make crossings`, the hand check and the attempts. The drive bench runs in the sign-off on the extracted block. The figures below come from `signoff sim signoff/quelt.toml drive` on 2026-12-24, with IBD fed by a PMOS mirror on VCC.

| Row | Limit | Worst, extracted | Where | Margin |
|---|---|---|---|---|
| driver_swing | ≥ 0.4 Vpp | 0.394 Vpp | slow, VCC 1.35 V, 0.6 Vpp in | −1.4 %, on the pending list |
| driver_current | ≤ 8 mA | 7.76 mA | slow, VCC 1.5 V | +2.9 % |
| driver_vce_peak | ≤ 1.5 V | 1.136 V | fast, VCC 1.5 V | +24 % |
| driver_vbc_forward (the project's row) | ≤ 0.4 V | 0.396 V | fast, VCC 1.35 V, 2.0 Vpp in | +1.1 % |

The swing row meets its limit on the schematic (0.427 Vpp) and misses it after extraction. The base divider that holds the base-collector forward bias under 0.4 V at 2.0 Vpp in, cold, leaves too little base drive at 0.6 Vpp in, hot. The IBD pin sits at 0.88 to 0.99 V at these corners, so a source on VCC feeds it at VCC 1.35 V. At the corner crossings (`make crossings`, 2026-12-24) the VCC current stays at or under 7.83 mA, and V_BC (up to 0.451 V at ff, −40 °C with resistors and MIMs wcs) and the swing (down to 0.364 Vpp at ss, 125 °C with resistors and MIMs bcs) miss their limits; the pending list holds those crossings.

## Assembled VCO

quelt_vco places the core and the driver on one centre line, the driver 10 µm above the core, with TopMetal2 wires from the core's tank spines to the driver's inputs. `doc/vco.rst` gives the pins, the floorplan, the current bench and its hand check. The cell figures below come from `signoff run signoff/quelt.toml` in `bash .ci/run` on a fresh clone on 2026-12-25, and the current row from `signoff sim signoff/quelt.toml current --corner tt` on 2026-12-24 (that CI run gave 4.674 mA extracted again), with signoff 1.6c and RC extraction.

| Cell | DRC | LVS | Extraction | Area (µm²) | Wiring (fF) |
|---|---|---|---|---|---|
| quelt_vco | pass | pass | pass (RC) | 35043.87 | 2022.7 |

| Row | Limit | Extracted | Schematic | Margin |
|---|---|---|---|---|
| core_current, tt | ≤ 5.0 mA | 4.674 mA (code 0) | 4.681 mA (code 7) | +7.0 % |

## Coarse bank capacitance

`make breakdown` runs `sizing/unit_breakdown.py` on the extractions of `signoff extract`. For the unit it removes the MIMs from a copy of the extracted netlist, drives the off unit's switch nodes differentially at VB with `sizing/unit_breakdown.sp`, and deletes one class of element at a time. Each part below is the capacitance between the switch nodes that its deletion removes, where C_x = C_SP-SN + C_ground / 2 and m = 1 + C_mim / (2 · C_x). For the bank it deletes classes of wiring capacitors and runs `sizing/bank_ac.sp` at every code. Both decks run through `sizing/simulate.py`. The first two tables give the figures at 10 GHz of `make breakdown` on 2026-12-23 at the unit sizes of the bank issue (4.9 µm MIMs, 19.6 µm switch in 8 fingers), before the redraw (the unit and bank of commit 43ff861) and after it.

| Part of the off unit's C_x, tt, 1.2 V (fF) | Before | After |
|---|---|---|
| switch | 6.33 | 6.33 |
| pull-downs | 0.38 | 0.38 |
| pull-up resistors and pass device | 0.39 | 0.39 |
| wiring, SP to SN | 3.66 | 2.44 |
| wiring, SP and SN to ground | 1.97 | 1.61 |
| total, extracted | 12.74 | 11.15 |
| total, written subcircuit | 6.42 | 6.42 |

| Bank at code 0 and code 7, tt, 1.2 V (fF) | Before | After |
|---|---|---|
| LP to LN wiring | 7.12, 7.12 | 3.38, 3.38 |
| tank wiring to ground and to switch nodes | 8.23, 9.31 | 4.26, 5.38 |
| switch-node wiring | 16.91, −0.07 | 12.55, −0.05 |
| devices | 35.95, 128.43 | 35.94, 128.43 |
| bank less seven extracted units | 12.85, 12.86 | 4.38, 4.72 |

What is left of the wiring across the open switch lies mostly in the switch's own strips, whose Metal1 faces the other net across every gate. What is left of the wiring to ground lies mostly in the Metal5 bottom plates and in the strips' fringe on the gate poly (EN). Both grow with the switch and the MIM rather than with the routing. The buses are 87.4 µm long, against 165.8 µm before. Magic couples two lines only within its 8 µm side halo, and the buses lie 6.59 µm apart at 4.9 µm MIMs with a 19.6 µm switch, 7.94 µm at 6.5 µm and 22 µm, and 9.24 µm at 7.5 µm and 30 µm, so at the largest size the extracted bank leaves out their coupling.

| Point | Unit C_on, C_off (fF) | Unit m | Unit Q_on | Bank C0, C7 (fF) | Bank m |
|---|---|---|---|---|---|
| 4.9 µm, 19.6 µm, 8 fingers, tt, 1.2 V, before | 18.85, 7.91 | 2.38 | 22.8 | 68.21, 144.78 | 2.12 |
| 4.9 µm, 19.6 µm, 8 fingers, tt, 1.2 V, after | 18.92, 7.39 | 2.56 | 22.8 | 56.13, 137.14 | 2.44 |
| 4.9 µm, 19.6 µm, 8 fingers, slow, 1.08 V, before | 20.55, 8.28 | 2.48 | 14.6 | 70.86, 156.70 | 2.21 |
| 4.9 µm, 19.6 µm, 8 fingers, slow, 1.08 V, after | 20.63, 7.74 | 2.67 | 14.6 | 58.53, 149.10 | 2.55 |
| 6.5 µm, 22 µm, 10 fingers, tt, 1.2 V, before | 32.66, 10.31 | 3.17 | 14.4 | 85.95, 242.36 | 2.82 |
| 6.5 µm, 22 µm, 10 fingers, tt, 1.2 V, after | 32.78, 9.62 | 3.41 | 14.6 | 71.97, 234.46 | 3.26 |
| 6.5 µm, 22 µm, 10 fingers, slow, 1.08 V, before | 35.47, 10.72 | 3.31 | 9.2 | 88.85, 261.91 | 2.95 |
| 6.5 µm, 22 µm, 10 fingers, slow, 1.08 V, after | 35.61, 10.00 | 3.56 | 9.3 | 74.60, 254.14 | 3.41 |

The 6.5 µm rows were built by setting the quelt_capunit line of `layout/sizes.tcl` to those sizes for the run only. A larger unit reaches a bank m above 3, but its Q_on is lower, because the switch grows less than the MIM. The tank budget chose 7.2 µm MIMs and a 26 µm switch in 10 fingers. At those sizes `make breakdown` on 2026-12-23 gives the figures below at slow and 1.08 V, where the start-up case lies. The switch holds 59 % of the off unit's C_x and the wiring 36 %, and the extraction takes the unit's m from 6.10 written to 3.74 and its Q_on · (m − 1) at slow from 51 to 24.

| Part of the off unit's C_x, chosen sizes, slow, 1.08 V | C_x (fF) | Share |
|---|---|---|
| switch | 8.60 | 59 % |
| pull-downs | 0.40 | 3 % |
| pull-up resistors and pass device | 0.39 | 3 % |
| wiring, SP to SN | 3.19 | 22 % |
| wiring, SP and SN to ground | 2.07 | 14 % |
| total, extracted | 14.65 | |
| total, written subcircuit | 8.37 | |

| Chosen sizes, slow, 1.08 V | C code 0 (fF) | C code 7 (fF) | m | Q code 7 |
|---|---|---|---|---|
| extracted bank | 84.83 | 308.14 | 3.63 | 8.7 |
| bank less seven extracted units | 3.52 | 3.75 | | |

## Tank sizing

`make sizing` sizes the tank from simulation and writes `doc/sizing.rst`. It runs `.ac` sweeps from 2 to 20 GHz of the unit's differential admittance on and off, of the bank at every code, of the fine array at every VTUNE step of 30 mV, of the pair on the top mirror and of the driver's input, each at tt, slow and fast and at 1.08 V and 1.2 V, on the written subcircuits and on the extractions of `signoff extract`. It runs every tank part under the kit's quasi-static MOS model and, with `rfmode = 1` written onto the tank's live devices only (the pair, the fine array and the bank units whose gates reach B0 to B2), under its RF model. The budget then solves each case at its own resonance with the inductor model, the driver's extracted input, 10 fF of lossless tank wiring and the tail at the centre tap's level in steady oscillation, and judges it at its worst corner and supply with the extracted cells under both models. The tables give the figures of `make sizing` on 2026-12-25 at the sizes of `layout/sizes.tcl`.

| Case | Quasi-static: worst point, value | Margin | RF model: worst point, value | Margin |
|---|---|---|---|---|
| top of band (code 0), ≥ 10.962 GHz | slow, 1.08 V, 11.342 GHz | +3.5 % | fast, 1.08 V, 11.012 GHz | +0.5 % |
| bottom of band (code 7), ≤ 9.062 GHz | fast, 1.08 V, 9.025 GHz | +0.4 % | fast, 1.08 V, 8.737 GHz | +3.5 % |
| overlap, ΔC_fine / ΔC_lsb ≥ 1.4 | slow, 1.08 V, 1.454 | +3.9 % | slow, 1.08 V, 2.046 | +46 % |
| fine span ≤ 2.5 LSB (quasi-static only) | fast, 1.2 V, 2.029 | +23 % | | |
| start-up loop gain ≥ 2 | slow, 1.08 V, 1.56 | −21.8 %, pending | slow, 1.08 V, 1.40 | −29.9 %, pending |
| start-up swing ≥ 0.75 Vpp | slow, 1.08 V, 0.874 Vpp | +16.5 % | slow, 1.08 V, 0.782 Vpp | +4.3 % |
| core current ≤ 4.9 mA at tt, 1.2 V | 4.708 mA | +4.1 % | | |

| Figure at 10 GHz, tt, 1.2 V | Written | Extracted | Extracted, RF model |
|---|---|---|---|
| unit C_on, C_off (fF) | 39.27, 6.73 | 40.05, 11.18 | 40.04, 11.62 |
| unit m (equation 1) | 5.84 | 3.58 | 3.45 |
| unit Q_on · (m − 1) | 79.5 | 35.6 | 33.7 |
| bank C at code 0 and code 7 (fF) | 47.1, 274.9 | 81.8, 284.2 | 84.8, 284.2 |
| bank m = C7 / C0 | 5.84 | 3.47 | 3.35 |
| fine array C_max, C_min (fF) | 108.3, 49.7 | 113.2, 62.9 | 136.1, 66.8 |
| pair C, differential (fF) | 179.6 | 182.7 | 197.7 |
| driver input C (fF), parallel R (kΩ) | 50.0, 4.38 | 54.4, 3.96 | as quasi-static |
| Kvco at mid-VTUNE, code 4 (GHz/V) | | 1.17 | 1.53 |

The RF figures of the extracted cells are their extracted quasi-static admittance plus each part's written RF-minus-quasi-static difference. The report's form study shows why: neither the written netlist (ng = 2 for the pair) nor one instance a finger (ng = 1, pre_layout = 0, as extraction writes it) gives an RF capacitance of the pair within 5 fF of its written quasi-static one (+11 to +19 fF and −45 to −46 fF). `sizing/forms.py` writes both forms and the RF rewrite, and `sizing/element_q.py` (`make studies`) checks one fine element's RF-model Q against a distributed RC line built from its channel conductance, within 2 %.

The tuning range now lies in the bank. The fine array spans 1.45 to 2.03 LSB steps under the quasi-static model and 2.05 to 2.82 under the RF model, whose larger C-V width offset gives the short-channel varactors 30 to 45 % more range. The budget prints, for fine elements of 0.13, 0.15, 0.2 and 0.25 µm, the bank m that closes the band beside the m the drawn bank reaches. At the drawn 0.25 µm it needs 2.57 quasi-statically and 2.63 under the RF model, against 3.48 and 3.35 drawn. At 0.13 µm the array's small C ratio would need 5.6 quasi-statically and 19 under the RF model.

The start-up loop gain misses 2 under both models and is on the pending list. The tank at code 7 is 154 Ω at slow, 1.08 V and 8.72 GHz: the inductor 272 Ω, the bank 588 Ω, the pair's own loss 1355 Ω, the driver 4232 Ω and the fine array 8065 Ω. The pair gives gm/2 = 10.2 mS at the 4.36 mA that the 44 : 1 mirror delivers there. The report's section Sizing attempts records four attempts and the analysis. The swing, the band's ends and the overlap hold under both models, and the swing of a transient of the extracted pair and mirror with the rest of the same tank at code 7 (1.12 to 1.46 Vpp) lies above the predicted one (0.87 to 1.09 Vpp), while its frequency lies within 0.7 % of the budget's.

## Top mirror sizing

`make mirror` runs `sizing/mirror_dc.sp` at tt, slow and fast, each at 1.08 V and 1.2 V, on the written subcircuit and on the extraction of `signoff extract`, and `sizing/mirror_mc.sp` on the written subcircuit with the kit's mismatch library (100 samples, seed 11). IBIAS sinks 100 µA. It fails when the output leaves saturation with 0.45 V across it at any point. The tables give the figures of `make mirror` on 2026-12-23 at 44 : 1, written subcircuit unless marked.

| Point | V_SG (V) | I_OUT (mA) | Ratio at V_OUT = VDD − 0.5 V | Ratio over V_OUT 0.45 to 0.75 V | Margin at 0.45 V across (V) | Margin at V_OUT = 0.75 V (V) | g_out (mS) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 0.548 | 4.356 | 43.56 | 43.05 to 45.56 | 0.260 | 0.260 | 0.963 |
| tt, 1.08 V | 0.548 | 4.356 | 43.56 | 41.57 to 44.68 | 0.260 | 0.140 | 0.963 |
| slow, 1.2 V | 0.554 | 4.358 | 43.58 | 43.14 to 45.28 | 0.221 | 0.221 | 0.833 |
| slow, 1.08 V | 0.554 | 4.358 | 43.58 | 41.78 to 44.54 | 0.221 | 0.101 | 0.833 |
| fast, 1.2 V | 0.517 | 4.381 | 43.81 | 43.24 to 46.14 | 0.287 | 0.287 | 1.107 |
| fast, 1.08 V | 0.517 | 4.381 | 43.81 | 41.56 to 45.12 | 0.287 | 0.167 | 1.107 |
| tt, 1.2 V, extracted | 0.552 | 4.361 | 43.61 | 43.10 to 45.63 | 0.257 | 0.257 | 0.974 |
| slow, 1.08 V, extracted | 0.558 | 4.362 | 43.62 | 41.79 to 44.59 | 0.218 | 0.099 | 0.844 |

The margin is the voltage across the output less the model's saturation voltage of one unit at that bias. The ratio sits 1 % below 44 at VDD − 0.5 V because the reference has its V_SG (about 0.55 V) across it and the outputs have 0.5 V. IBIAS sits at VDD − V_SG, which is 0.53 V at slow and 1.08 V, so the off-block sink must work down to that.

| Monte Carlo, 100 samples, seed 11 | Mean ratio | Sigma | Sigma (%) |
|---|---|---|---|
| tt, 1.2 V | 43.60 | 0.360 | 0.83 |
| slow, 1.08 V | 43.61 | 0.315 | 0.72 |
| fast, 1.2 V | 43.86 | 0.405 | 0.92 |

A Pelgrom estimate from the kit's mismatch coefficients gives 0.96 % at tt and 1.2 V. The tank budget takes the extracted mirror's output at the centre tap's level, which in steady oscillation lies 0.1 V below the static level (section Tank sizing).

## Fine array

`sizing/finecap_cv.sp` sweeps the whole fine array cell (included as `finecap.inc`) over VTUNE from 0.15 V to VDD − 0.15 V in 30 mV steps, driven differentially at the tank's DC level from 2 to 20 GHz, and writes the differential admittance to `fine.txt`. The slope ratio is the largest over the smallest slope of C against VTUNE over the middle 80 % of the range. `sizing/fine_compare.py` runs the deck through `sizing/simulate.py` on the written cell and on the extraction of `signoff extract`, each also with `rfmode=1` written onto every varactor line of a copy, at tt 1.2 V, slow 1.08 V and fast 1.2 V with the tank at 0.575 V, and prints C_max, C_min, their range and the least Q over VTUNE at 10 GHz. Run it as `.venv/bin/python sizing/fine_compare.py --written build/spice/quelt_finecap.spice --extracted build/extracted/quelt_finecap.spice --build build/fine_compare`.

The tables give its figures of 2026-12-23 at the sizes of `layout/sizes.tcl`, for the drawing before and after the rework of the varactor column and the rows described above. The written cell is the same for both. Each cell gives C_max, C_min and the range in fF, then the least Q.

| Quasi-static | Written | Extracted, before | Extracted, after |
|---|---|---|---|
| tt, 1.2 V | 108.3, 49.7, 58.5, Q 45.2 | 114.3, 64.2, 50.2, Q 43.8 | 113.2, 62.9, 50.3, Q 43.6 |
| slow, 1.08 V | 103.0, 49.0, 54.0, Q 48.5 | 110.3, 64.0, 46.3, Q 46.0 | 109.2, 62.7, 46.4, Q 45.7 |
| fast, 1.2 V | 110.8, 50.7, 60.1, Q 42.5 | 116.0, 64.4, 51.6, Q 42.4 | 114.9, 63.2, 51.7, Q 42.2 |

| RF model | Written | Extracted, before | Extracted, after |
|---|---|---|---|
| tt, 1.2 V | 131.2, 53.7, 77.5, Q 10.5 | 128.3, 58.2, 70.1, Q 13.7 | 127.2, 56.9, 70.3, Q 13.5 |
| slow, 1.08 V | 124.8, 52.8, 72.0, Q 9.6 | 122.7, 57.8, 64.9, Q 12.4 | 121.5, 56.5, 65.1, Q 12.2 |
| fast, 1.2 V | 133.8, 54.8, 79.0, Q 10.4 | 130.5, 58.8, 71.7, Q 13.7 | 129.5, 57.5, 71.9, Q 13.5 |

The rework takes 1.2 to 1.3 fF off the extracted C_min at every point and gives back 0.1 to 0.2 fF of range, and the least Q falls by 0.2 to 0.3. The extracted quasi-static least Q lies at VTUNE = 0.15 V, where the varactors are largest and the gate contacts and vias carry the most current, so the band keeps two rows of contacts and each stack six cuts a level. A scratch build of the earlier drawing with 1.18 µm bands, which hold one row of vias a stack, gave 35.5 at tt and 1.2 V. The cell is 59.70 µm × 124.66 µm (7441.9 µm²), against 59.60 µm × 129.81 µm (7737.0 µm²) before. The slope ratio at tt and 1.2 V is 44.3 on the written cell and 56.9 on the extraction, before and after. `tests/test_finecap.py` finds 44.3 with the chosen taps against 84.0 with every tap at 15 of 20, with the tank at 0.544 V, which misses the 20 it asks for, so that test stays a listed miss until the tank budget chooses the taps again.

`sizing/fine_parasitics.py` shows where the extracted cell's extra capacitance comes from. It sums the capacitors of the extraction by the nets at their ends. With `--written` it also runs the deck at the three points on the written cell, on the extraction and on copies of the extraction without one group of wire capacitors each, or with the wire resistors shorted. With `--gds` it cuts the vias and contacts of the gate and tank nets in a copy of the layout (`sizing/fine_split.py`), parts each MIM's plates from the metal they feed, labels every piece and extracts that copy with Magic alone (`sizing/split_extract.tcl`), which splits the wire capacitance by piece. Run it as `.venv/bin/python sizing/fine_parasitics.py build/extracted/quelt_finecap.spice --written build/spice/quelt_finecap.spice --gds build/gds/quelt_finecap.gds --build build/fine_parasitics`. The tables give its figures of 2026-12-23 for the drawing before and after the rework. In each row of the first table, the first figure is the extraction less the copy without that part, and AC ground is VSS, VTUNE and the ladder's nets.

| Part, at tt and 1.2 V | C_max (fF), before, after | C_min (fF), before, after | Range (fF), before, after |
|---|---|---|---|
| gate nodes to AC ground | +9.35, +8.98 | +11.41, +10.97 | −2.06, −1.98 |
| gate to gate across the centre line | +2.04, +1.64 | +2.48, +1.99 | −0.45, −0.36 |
| gate to gate on the same side | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 |
| gate nodes to tank nodes | +0.19, +0.19 | +0.14, +0.14 | +0.05, +0.05 |
| tank nodes to AC ground | +3.03, +2.70 | +3.03, +2.70 | 0.00, 0.00 |
| LP to LN | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 |
| all wire capacitance | +14.68, +13.56 | +17.17, +15.87 | −2.49, −2.32 |
| all wire resistance | −0.04, −0.04 | −0.02, −0.02 | −0.03, −0.03 |
| netlist form (the copy with no wiring, less the written cell) | −8.56, −8.56 | −2.70, −2.70 | −5.86, −5.86 |
| extraction less written cell | +6.07, +4.95 | +14.45, +13.15 | −8.38, −8.20 |

| Net, from the sums by net | Before (fF) | After (fF) |
|---|---|---|
| gate node to VSS | 4.98 to 5.67 | 4.77 to 5.56 |
| gate node to VTUNE | 1.48 to 1.75 | 1.34 to 1.65 |
| gate node to the ladder and taps, and to nets that touch no device | 0.08 to 0.18 | 0.08 to 0.17 |
| gate node to its partner across the centre line | 0.77 | 0.61 |
| gate node to its own tank node | 1.18 to 1.33 | 1.21 to 1.39 |
| tank node to VSS | 5.60 | 4.96 |
| tank node to VTUNE | 0.31 | 0.28 |
| LP to LN, directly | 0 | 0 |

| Piece, from the Magic split | To AC ground (fF), before, after | To the other side's gate (fF), before, after |
|---|---|---|
| MIM bottom plate, the kit's Metal5, a gate node | 2.93, 2.86 | 0.01, 0.01 |
| gate poly of the bands and end caps, a gate node | 1.93, 1.78 | 0.18, 0.15 |
| band Metal1 pads, a gate node | 0.62, 0.67 | 0.22, 0.20 |
| via stacks, Metal2 to Metal4, a gate node | 0.62, 0.55 | 0.26, 0.18 |
| Metal5 gate and head wires, a gate node | 0.56, 0.51 | 0.10, 0.07 |
| resistor head and its stack, a gate node | 0.30, 0.29 | 0, 0 |
| MIM top plates, the kit's TopMetal1 and its vias, a tank node | 5.53, 5.25 | |
| TopMetal1 strap, a tank node | 0.53, 0.14 | |

The Magic split agrees with the sums of the sign-off extraction within 0.2 % for the gate nodes and the tank nodes. A lone 14 µm cap_cmim, extracted by Magic alone (`ext2spice cthresh 0`), has 3.32 fF from its bottom plate and 1.95 fF from its top plate to the substrate. The kit's plates are therefore most of what is left. In the reworked array they hold 2.86 of the 6.66 fF that each gate node has to AC ground and 5.25 of the 5.39 fF of each tank node, which by each group's share come to about 4.7 fF and 2.6 fF of the 15.9 fF that the wiring adds to C_min at tt and 1.2 V. Most of the range that the extraction takes away (5.86 of 8.20 fF) is not wiring but the netlist's form, one instance a finger against the written two-finger instances, which the copy with every wire removed shows. What the rework cut lies in the stacks, the gate poly, the Metal5 wires, the coupling across the centre line, the tank straps and the plates' edges, which the tighter rows screen. The band's Metal1 pads grew, because they now reach out to stacks farther from the centre line. Coupling between gates on the same side, which the tighter rows raise between neighbouring plates, changes nothing at 10 GHz.

## Pair parasitics

`sizing/pair_parasitics.py` shows where the extracted pair's capacitance and loss come from. It runs `sizing/pair_ac.sp` through `sizing/simulate.py`, with the extracted top mirror feeding the tank inductor model, on the written subcircuit, on the extraction of `signoff extract`, and on copies of that extraction with chosen wire resistors shorted or wire capacitors removed. The loss is the `.ac` conductance plus gm / 2, with gm from `sizing/pair_op.sp` at the drawn width, as in the tank budget. It also cuts the vias and gate contacts of LP and LN in a copy of the layout, labels every piece, and extracts that copy with Magic, which splits the wire capacitance by piece. Run it as `.venv/bin/python sizing/pair_parasitics.py` after `make layouts` and `signoff extract signoff/quelt.toml quelt_ccpair quelt_pmirror`. The tables give its figures of 2026-12-23 at 8.9 GHz, differential, for the earlier pair and for the redrawn one.

The figures of this section were measured on 2026-12-23 at the pair's earlier size of 2 × 122.5 µm, before the tank budget chose 2 × 110 µm. At 2 × 110 µm `make sizing` gives 172.4 fF written and 177.5 fF extracted at slow, 1.08 V and 10 GHz.

| Point | Written: C (fF), loss (mS) | Earlier pair, extracted | Redrawn pair, extracted |
|---|---|---|---|
| slow, 1.08 V | 191.8, 0.770 | 215.1, 1.099 | 196.8, 0.841 |
| fast, 1.2 V | 209.1, 0.760 | 230.1, 1.113 | 209.1, 0.821 |

Each row below is the extracted figure less that of a copy without the named part, at slow and 1.08 V. The shares overlap and do not add up, because a series resistance also turns part of the pair's negative conductance into capacitance. The split of the resistance between the gate, drain and rail paths follows the ends of each resistor in Magic's network, so it is rough. Without any wiring, the extraction still gives 15.5 fF less than the written subcircuit, which is the netlist's form (one instance a finger with drawn areas, against two-finger instances) and not wiring.

| Part taken out | Earlier pair: C (fF), loss (mS) | Redrawn pair: C (fF), loss (mS) |
|---|---|---|
| all wire capacitance | 28.4, 0.065 | 17.2, 0.012 |
| LP to LN capacitance | 11.1, 0.028 | 4.3, 0.003 |
| capacitance to VSS | 17.3, 0.042 | 13.0, 0.009 |
| all wire resistance | 11.2, 0.345 | 3.5, 0.084 |
| gate path (contacts, gate metal, first vias) | 8.3, 0.220 | 3.6, 0.049 |
| drain path (contacts, drain strips, first vias) | 5.5, 0.119 | 2.7, 0.023 |
| rails and straps | 6.5, 0.145 | 2.2, 0.007 |
| sources, bus and ring | −0.1, 0.034 | 0.0, 0.035 |
| substrate | 0.0, 0.000 | 0.0, 0.000 |
| all wiring | 38.8, 0.345 | 20.6, 0.084 |

| Piece, capacitance to VSS (fF), LP and LN | Earlier pair | Redrawn pair |
|---|---|---|
| drain strips over the fingers | 18.04, 18.04 | 11.05, 11.05 |
| gate poly outside the fingers | 3.57, 3.57 | 4.16, 4.16 |
| gate Metal1 | 1.82, 1.82 | 2.80, 2.80 |
| drain rails (Metal2) | 5.14, 5.88 | none |
| gate rails (Metal2) | 2.41, 1.81 | none |
| shared rails (Metal2) | none | 4.76, 4.76 |
| Metal3 straps and rail covers | 2.56, 2.56 | 2.99, 2.99 |
| LP to LN, all pieces | 10.74 | 4.19 |
| differential share (LP to LN and a quarter of each net's VSS) | 27.5 | 17.1 |

The Magic split agrees with the sign-off extraction's totals within 0.7 %. In the earlier pair the gate rails added 1.78 fF across the tank and the crossings of rails and straps about 1.5 fF. In the redrawn pair the largest coupling across the tank is each device's drain strip against its own gates (1.89 fF), and 1.04 fF comes from the LN rail of the lower row facing the LP rail of the upper row across the bus. Shorting the substrate resistors changes neither figure. The sources, bus and ring still cost 0.035 mS of loss.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tcl/quelt/` | the package, one file a primitive |
| `layout/` | `sizes.tcl` and one build script a cell |
| `checks/` | ring check, netlist check, plain extraction script, `subcircuits.py` (each own subcircuit of a block's LVS schematic once) |
| `benches/` | benches, `models/tank_inductor.spice` and `current_hand.py` (the current bench's hand check) |
| `sizing/` | unit, bank, fine array, pair and mirror decks, `simulate.py` (runs them), `tank.py` (equations 1 and 2, the budget and the report), `mirror.py` (the mirror's figures and Monte Carlo), `fine_parasitics.py` with `fine_split.py` and `split_extract.tcl` (the fine array's extra capacitance by net, by part and by piece), `fine_compare.py` (the written and extracted fine array under both MOS models), `core_wiring.py` with `core_ac.sp` (what the core's wiring adds across the tank), `vb_hold.py` with `vb_hold.sp` (VB against the tank swing and a code step), `driver_parasitics.py` (where the extracted driver's input load comes from), `pair_parasitics.py` with `pair_split.py` and `split_extract.tcl` (the pair's extra capacitance and loss by part and by piece) and the review study |
| `signoff/` | `quelt.toml`, the locked limits and the pending list |
| `doc/` | the design review table and the generated sizing report |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` |
