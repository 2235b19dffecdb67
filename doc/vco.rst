Assembled VCO
=============

quelt_vco is the 10 GHz LC-VCO with its output driver in one block. It holds the VCO core
(quelt_vco_core: the cross-coupled pair, the top mirror, the 3-bit switched MIM bank, the fine array
and the VB divider) and the output driver (quelt_vco_drv), with the tank nodes LP and LN wired to
the driver's inputs INP and INN. The inductor stays off the block. You connect the tank inductor
between LP and LN with its centre tap on LCT, sink 100 µA from IBIAS, feed 100 µA into IBD and
load OUTP and OUTN with 100 Ω differential.

======  ==============  ==================================================================
Port    Direction       Use
======  ==============  ==================================================================
VDD     supply          core supply, 1.2 V (low case 1.08 V)
VSS     ground          one ground for core, driver and substrate
IBIAS   current sink    100 µA drawn from the pin to VSS off the block
B0      digital in      coarse code, LSB (one unit), CMOS levels of VDD
B1      digital in      coarse code (two units)
B2      digital in      coarse code, MSB (four units)
VTUNE   analog in       fine tune, usable range 0.15 V to VDD − 0.15 V
LP      analog          tank end, to the inductor and the driver's INP
LN      analog          tank end, to the inductor and the driver's INN
LCT     analog          centre tap of the inductor, fed by the top mirror
VCC     supply          driver supply, 1.5 V (low case 1.35 V)
IBD     current source  100 µA driven into the pin off the block, which sits at up to 1.02 V
OUTP    analog out      driver output, into 100 Ω differential and 50 fF a side
OUTN    analog out      the other driver output
======  ==============  ==================================================================

Feed IBD from a source on VCC that delivers 100 µA up to 1.02 V (ss at −40 °C, VCC 1.5 V), or
0.98 V with VCC at 1.35 V. The benches use a 1 : 1 lv PMOS mirror of 80 µm / 2 µm in 8 fingers on
VCC (Output driver guide, section Figures).

Code 0 switches every bank unit off and gives the highest band, and code 7 switches all seven on
and gives the lowest. The core and the driver are described in the README and in the Output driver
guide.

How it is built
---------------

The schematic is ``xschem/quelt_vco.sch`` and the symbol ``xschem/quelt_vco.sym``, with the ports in
the order of the table. ``make build/spice/quelt_vco.spice`` netlists the schematic with xschem,
which writes the core and the driver from their own schematics, and appends the subcircuits that the
layout build writes for the core's primitives (pair, mirror, bank and fine array). The rule fails
where xschem leaves a symbol or a size unresolved, and ``checks/subcircuits.py`` fails it where a
subcircuit of the quelt package is defined twice, is named by an instance and not defined, or holds
no element (which is what xschem writes for a block whose schematic it can't find). The result is
the block's self-contained LVS schematic.

The layout is ``layout/quelt_vco.tcl``. It places the built cells ``build/mag/quelt_vco_core.mag``
and ``build/mag/quelt_vco_drv.mag`` as subcells, so ``make build/gds/quelt_vco.gds`` rebuilds both
first, and ``quelt::finish`` flattens them. The script reads every label of both blocks from their
files and erases them in memory, so that only the top cell's 14 port labels name nets. It also lifts
the driver's npn13G2 cells, which were read with ``gds readonly``, into the top cell. A vendor cell
stays whole only where it is a child of the cell being flattened, and one a level further down is
flattened into Magic's layers, whose nBuLay then fails the kit's NBL rules.

Floorplan
---------

Both blocks share the centre line x = 0, which lies between LP and LN. From the bottom up:

================================  ==================================================================
Row                               Contents
================================  ==================================================================
core, bottom                      LCT bar on Metal3 to Metal5, top mirror, IBIAS channel
core, middle                      fine array, then the bank turned a quarter turn, its buses vertical
core, top                         pair on the centre line, VB divider left of it, VB MIM right of it
gap, 10 µm                        the two tank wires and the VSS strap
driver                            the driver block, its inputs at its bottom edge
================================  ==================================================================

The core's TopMetal2 spines end at its top edge at x = ±10.05 to ±16.94 µm, and the driver's inputs
are Metal5 straps at x = ±34.5 to ±38.5 µm on its bottom edge. Each tank wire is an L of TopMetal2,
6.89 µm wide up from the spine's end and 6 µm wide across the gap, to a stack of TopVia2, TopMetal1
and TopVia1 that lands on a Metal5 stub under the driver's input. The LN wire is the LP wire
mirrored about the centre line. The stack's TopMetal1 keeps 2.5 µm from the core's TopMetal1 below
and more than 1.64 µm from the driver's base TopMetal1 above. A 4.8 µm Metal3 strap joins the
core's VSS strap at its top edge to the driver's VSS bus. It is kept under 5 µm wide, because a
wider strap would join the core's strap into a wide line 0.5 µm from the Metal3 below it (M3.f).

All pins but LP, LN and VSS sit where the blocks label them: VDD, IBIAS, B0 to B2 and VTUNE on the
core's left edge, LCT at the middle of its bottom edge, VCC, IBD, OUTP and OUTN on the driver. LP and
LN are labelled at the ends of the core's spines, and VSS on the core's strap at its top edge.

=================  ==========================  ===========  =================
Cell               Size (µm)                   Area (µm²)   Wiring (fF)
=================  ==========================  ===========  =================
quelt_vco_core     90.81 × 319.645             29027.0      1712.1
quelt_vco_drv      91.60 × 52.96               4851.1       302.3
quelt_vco          91.60 × 382.575             35043.9      2022.7
=================  ==========================  ===========  =================

The areas and wiring capacitances come from ``signoff run signoff/quelt.toml`` in ``bash .ci/run``
on a fresh clone on 2026-12-25 (signoff 1.6c, RC extraction), in which quelt_vco passed DRC, LVS and
extraction.
``make check-rings`` found its 832 devices each inside a closed guard ring, and ``make
check-netlists`` found its ports and its 440 devices with 792 fingers in agreement with a plain
Magic extraction.

Current
-------

The current bench (``benches/current.sch``, the ``current`` bench of ``signoff/quelt.toml``) places
quelt_vco on the inductor model of ``benches/models/tank_inductor.spice``, sinks 100 µA from IBIAS,
feeds IBD from VCC through the IBD mirror of the drive bench (Output driver guide, section
Figures), drives B0 to B2 and VTUNE from ideal sources and loads the outputs as
in the table above. It runs code 0 with VTUNE at VDD − 0.15 V and code 7 with VTUNE at 0.15 V, the
two ends of the band. ``.ic`` puts LP − LN at 0.9 V for code 0 and at 0.7 V for code 7 around a
tank level of 0.47 V, and each code runs to 18.5 ns with a 2 ps step. The start is a much larger kick
than those voltages suggest. ngspice holds the ``.ic`` nodes while it solves the operating point, and
the inductor is a DC path from LP and LN to LCT, so each half starts with (V_LP − V_LCT) / 0.785 Ω in
it, 0.57 A for code 0. A small deck of the inductor model alone with 0.2 V of ``.ic`` showed 0.25 A
at the start and LP peaking at 3.4 V. The kick has died out long before the window. The bench measures over
30 whole periods from the first rising zero crossing of LP − LN after 14 ns, because a window of
another length leaves part of a period's supply ripple in its mean. It prints ``idd_ma``, the larger
of the two codes' mean VDD current, which includes the reference branch, the fine array's ladder
and the VB divider.

A code counts only in steady oscillation. The bench fails, and prints no figure, where a measure is
missing, the transient stopped before its end, the swing of the last five measured periods is under
0.6 Vpp or more than 5 % below that of the first five, or the mean current differs by more than
0.5 % from its mean over the 30 periods from 10 ns. The current still settles at 14 ns. In a
scratch run of the schematic to 24 ns, the same mean of code 7 fell from 4.682 mA over the periods
from 14 ns to 4.677 mA over those from 20 ns, so the figure reads about 0.1 % high.

====================  ========================  ==========  =============  =========
Run                   Code                      idd (mA)    Tap (V)        Swing (Vpp)
====================  ========================  ==========  =============  =========
extracted, RC         0, VTUNE 1.05 V           **4.674**   0.477          1.72
extracted, RC         7, VTUNE 0.15 V           4.672       0.475          1.27
schematic             0, VTUNE 1.05 V           4.666       0.481          1.87
schematic             7, VTUNE 0.15 V           **4.681**   0.459          1.49
====================  ========================  ==========  =============  =========

The extracted rows come from ``signoff sim signoff/quelt.toml current --corner tt`` of 2026-12-24
(signoff 1.6c, KLU, 10 min 6 s of wall time for both codes), and the schematic rows from the same
command with ``--schematic`` (1 min 21 s). In the
extracted run the IBD pin sits at 0.92 V (code 0) and 0.94 V (code 7), and the mirror delivers
99.9 µA. Bold figures are the bench's ``idd_ma``. The row
core_current (at most 5.0 mA at tt) holds with 4.674 mA, +7.0 %. The tank budget of ``make
sizing`` had promised 4.708 mA at tt and 1.2 V against its 4.9 mA target, and the bench lies 0.7 %
below it.

Hand check
----------

The mirror gives 44 × 100 µA with its output at the reference's voltage, VDD − V_SG, and its output
conductance adds the rest at the tap's level. At the extracted code 0 point, with V_SG = 0.552 V and
g_out = 0.974 mS of the extracted mirror at tt and 1.2 V (``make mirror``):

==========================================================  ============
Part                                                        Current (mA)
==========================================================  ============
mirror output, 4.400 + 0.974 mS × (1.2 − 0.552 − 0.477) V   4.567
reference branch                                            0.100
fine array's ladder, 1.2 V / 85.0 kΩ                        0.014
VB divider, 1.2 V / 120.1 kΩ                                0.010
hand value                                                  **4.691**
bench                                                       **4.674**
==========================================================  ============

The resistances follow the kit's rppd expression at its typical sheet resistance (260 Ω a square,
and 140 Ω for the two heads of a 0.5 µm unit), for twenty 8 µm ladder units and twelve 19.2 µm divider
units. The bench lies 0.35 % under the hand value. The schematic run gives 4.710 mA by hand against
4.681 mA (−0.62 %, code 7, V_SG 0.548 V, g_out 0.963 mS of the written mirror). You repeat the
check on a run's log with

.. code-block:: sh

   python3 benches/current_hand.py build/signoff/quelt.sim.current/spec/current/tt/run.log \
       --vsg 0.552 --gout 0.974e-3 --ladder 14.12e-6 --divider 9.99e-6

which fails where the bench and the hand value differ by more than 3 %.

Tests and faults
----------------

``tests/test_current_bench.py`` runs the bench's control code on a stand-in block with driven tank
nodes and a known supply current: the larger code in both orders and with either code larger, a
swing and a decay just either side of their limits, a drift of 0.49 % and 0.51 %, a transient that
stops at 17.5 ns and a garbled stand-in. ``tests/test_current_hand.py`` tests the hand check, and
``tests/test_subcircuits.py`` and ``tests/test_schematic_netlist.py`` the netlist rule.

The fault msb_open_lvs (``tests/faults/msb_open.patch``) leaves out the Via1 bar of every SP strip
of the switch in the four MSB units, so that the switch's channel no longer reaches its SP node.
``signoff run signoff/quelt.toml --only faults`` of 2026-12-23 counted it as caught by
lvs:quelt_vco.

Left open
---------

- The current bench runs at tt only, as the row asks. No other corner, supply or Monte Carlo of
  the current was run.
- The freq, output, startup, noise and rf benches of the assembled VCO are not built.
- The tank wires' resistance and capacitance were not split from the rest of the extraction.
