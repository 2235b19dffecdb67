Output driver
=============

quelt_vco_drv buffers the tank of the VCO into 100 Ω differential off the block. It is an npn13G2
differential pair with rppd loads on its own VCC rail, AC-coupled to the tank through a capacitive
divider at each base, with a tail that a replica of the pair biases from the IBD pin. You place it
beside the core with INP and INN on LP and LN.

======  =========  ==========================================================================
Port    Direction  Use
======  =========  ==========================================================================
INP     in         tank node LP, AC-coupled through a 10.8 µm cap_cmim
INN     in         tank node LN, the same
OUTP    out        collector of the device whose base follows INN, in phase with INP
OUTN    out        collector of the other device
VCC     supply     1.5 V, low case 1.35 V
IBD     in         100 µA driven into the pin off the block; sits near 1.29 V at tt
VSS     ground     the one ground of core, driver and substrate
======  =========  ==========================================================================

The schematic is ``xschem/quelt_vco_drv.sch``. It reads its sizes from ``layout/sizes.tcl``, as the
layout does, and ``make benches`` netlists it into the block's LVS schematic. The layout is
``layout/quelt_vco_drv.tcl``, described in the README under Blocks.

How it works
------------

- **Pair.** Two npn13G2 of ten 0.9 µm emitters (quelt_npnpair). Each device peaks at the whole
  tail current, 7.4 mA, against the 15 mA that ten emitters carry at V_CE 0.5 V.
- **Loads and bleed sources.** A 131.7 Ω rppd from each collector to VCC, and beside it an lv PMOS
  current source of 18 fingers that supplies about 1.6 mA of the collector's 3.6 mA (``.op`` of the
  extracted block at tt, 1.5 V). The bleed
  lowers the collector's DC drop without lowering its load, which buys base-collector headroom.
  A diode-connected PMOS finger fed by one tail finger biases both bleed sources.
- **Base divider.** A 10.8 µm cap_cmim from each input to its base and an 8.4 µm cap_cmim from
  the base to VSS, top plates on the bases. The two MIMs and the pair's input capacitance set the
  share of the tank swing that reaches the base.
- **Base bias.** A 2.5 kΩ rppd from VCC into node BIAS, two diode-connected npn13G2 of one emitter
  from BIAS to SHIFT and a 1.67 kΩ rppd from SHIFT to VSS. BIAS follows V_BE with temperature, so
  the tail keeps 0.16 to 0.17 V where the bases cross at VCC 1.35 V, and 0.22 to 0.23 V at 1.5 V,
  at every corner. 1 kΩ rppd from BIAS to each
  base.
- **Replica-biased tail.** The tail is 74 lv NMOS fingers of 3 µm at L = 0.2 µm on node GATE. A
  replica of the pair (two npn13G2 of one emitter, bases on BP and BN, collectors on IBD) drives
  one more finger, the reference, through a 640 Ω rppd. IBD's 100 µA flows through the replica and
  the reference, and a source follower from IBD sets GATE. The reference therefore sits at the
  tail's V_DS and sees the same moving emitter, so the tail's current no longer rises with the
  input amplitude (it rose 12 to 21 % between 0.6 and 2.0 Vpp with a plain mirror). A 10 µm by
  10 µm MOS capacitor on IBD sets the loop's dominant pole. In a scratch study the tail current at
  8 to 10 ns lay within 0.1 % of its value at 18 to 20 ns, so the bench measures after 8 ns.

Sizes and their reasons
-----------------------

================================  =======================  ===============================================================
Part                              Size                     Reason
================================  =======================  ===============================================================
npn13G2 pair                      Nx 10, le 0.9 µm         lowest emitter degeneration; Nx 10 gave 2 to 3 % more swing than Nx 8
Tail                              74 × 3 µm, L 0.2 µm      7.4 mA, the most that keeps the VCC current under 8 mA with margin
Loads                             rppd 10 µm × 4.8 µm      131.7 Ω, with 50 Ω of the load gives 36 Ω a side
Bleed sources                     18 × 4 µm, L 0.2 µm      1.6 mA a side; more bleed lowered the swing (PMOS capacitance and triode)
Coupling MIM                      10.8 µm                  177 fF; sets the base drive with the divider
Divider MIM                       8.4 µm                   108 fF; holds V_BC under 0.4 V at 2.0 Vpp in, cold, VCC 1.35 V
Base resistors                    rppd 1 µm × 3.6 µm       1 kΩ, low enough that base current moves BIAS by only a few mV
Bias divider                      2.5 kΩ, 2 npn, 1.67 kΩ   tail headroom 0.16 V at 1.35 V and every corner
Replica match resistor            rppd 1 µm × 2.2 µm       640 Ω, drops the replica's emitter to the tail's V_DS
Follower, pull-down               2 µm, 9.4 kΩ             67 µA bias of the follower
================================  =======================  ===============================================================

Figures
-------

The drive bench (``benches/drive.sch``, the ``drive`` bench of ``signoff/quelt.toml``) drives INP
and INN with a 10 GHz differential sine through 100 Ω differential, at 0.6 and at 2.0 Vpp
differential (the source's open-circuit voltage), loads OUTP and OUTN with 100 Ω differential and
50 fF a side, and feeds IBD from VCC through the bench's IBD mirror. It measures the 20 periods
after 8 ns and prints the least swing, the largest mean VCC current, the largest V_CE and the
largest base-collector forward bias of either pair device over both amplitudes, the least tail
voltage, the highest mean level of the IBD pin and the least current into it.

The IBD mirror stands for the bias block that feeds the driver on a chip. It is two lv PMOS of
80 µm / 2 µm in 8 fingers, 1 : 1, with their sources on VCC's level. Its reference draws an ideal
100 µA from a supply of its own, so the VCC current counts the current into IBD and not the
reference's. The current bench of the assembled VCO feeds IBD through the same mirror.

The tables below were run with an ideal 100 µA source from VCC into IBD. With the mirror the
extracted block gives 0.347 Vpp at tt and 0.272 Vpp at slow, both at VCC 1.35 V, because the IBD
pin sits at 1.24 V and 1.25 V there and the mirror delivers only 74 µA and 62 µA
(``signoff sim signoff/quelt.toml drive``, 2026-12-23).

The table gives the extracted block from ``signoff sim signoff/quelt.toml drive`` on the layout
with the wiring of `Load on the tank`_ (2026-12-23, signoff 1.6c, RC extraction), with the schematic
from ``signoff sim signoff/quelt.toml drive --schematic`` of the same day beside it.

===========  =====  ==================  ================  ==================  ===================  ===========
Corner       VCC    Swing (Vpp)         VCC current (mA)  V_CE peak (V)       V_BC forward (V)     Tail min (V)
===========  =====  ==================  ================  ==================  ===================  ===========
tt           1.35   0.452 (0.475)       7.55 (7.76)       1.025 (1.043)       0.367 (0.367)        0.169
tt           1.5    0.460 (0.476)       7.70 (7.82)       1.112 (1.131)       0.285 (0.279)        0.232
slow         1.35   **0.390** (0.421)   7.38 (7.57)       1.014 (1.034)       0.274 (0.281)        0.156
slow         1.5    0.406 (0.431)       7.53 (7.69)       1.098 (1.120)       0.201 (0.199)        0.218
fast         1.35   0.479 (0.492)       7.69 (7.88)       1.051 (1.071)       0.398 (0.397)        0.168
fast         1.5    0.482 (0.489)       7.78 (7.90)       1.137 (1.159)       0.313 (0.307)        0.232
===========  =====  ==================  ================  ==================  ===================  ===========

Extracted first, schematic in brackets. Bold figures miss their limit.

The layout before that wiring change gave the figures below, in ``signoff sim signoff/quelt.toml
drive`` of the same day, which agree with the fresh-clone CI run of 2026-12-23.

===========  =====  ===========  ================  =============  ================  ===========
Corner       VCC    Swing (Vpp)  VCC current (mA)  V_CE peak (V)  V_BC forward (V)  Tail min (V)
===========  =====  ===========  ================  =============  ================  ===========
tt           1.35   0.440        7.53              1.024          0.357             0.170
tt           1.5    0.448        7.68              1.110          0.276             0.234
slow         1.35   **0.373**    7.35              1.014          0.262             0.158
slow         1.5    **0.390**    7.51              1.099          0.190             0.220
fast         1.35   0.471        7.67              1.052          0.389             0.169
fast         1.5    0.475        7.75              1.139          0.305             0.233
===========  =====  ===========  ================  =============  ================  ===========

================  ==========  ===================  ===============  =========================
Row               Limit       Worst, extracted     Where            Margin
================  ==========  ===================  ===============  =========================
driver_swing      ≥ 0.4 Vpp   0.390 Vpp            slow, 1.35 V     −2.4 %, listed as pending
driver_current    ≤ 8 mA      7.78 mA              fast, 1.5 V      +2.8 %
driver_vce_peak   ≤ 1.5 V     1.137 V              fast, 1.5 V      +24 %
driver_vbc_fwd    ≤ 0.4 V     0.398 V              fast, 1.35 V     +0.6 %
================  ==========  ===================  ===============  =========================

The swing is worst at 0.6 Vpp in. At 2.0 Vpp in it is 0.60 to 0.61 Vpp at every point. The VCC
current changes by at most 1.4 % between the two amplitudes.

The lower wiring loss in series with the bases raised the base drive. The worst swing rose by
17 mV and the worst V_BC forward bias by 8 mV, to within 1 mV of the schematic's at the same point,
and V_BC now lies 2.4 mV under its limit. The VCC current rose by at most 0.03 mA.

Hand check
----------

At tt, VCC 1.5 V and 2.0 Vpp in, the pair switches fully. The tail is 74 × 100 µA = 7.4 mA, and
each collector sees R_C ∥ 50 Ω = 131.7 Ω ∥ 50 Ω = 36.2 Ω. Twice 7.4 mA × 36.2 Ω gives 0.536 Vpp,
and the 50 fF a side passes 1/√(1 + (2π · 10 GHz · 36.2 Ω · 50 fF)²) = 0.994 of it: **0.533 Vpp**.
The fresh-clone CI run of the earlier layout gave **0.607 Vpp**, 14 % more. The hand value leaves
out the current that charges the tail node's capacitance each time the emitter follows the higher
base, which adds peaks to the conducting collector, and the bleed sources' output conductance,
which works the other way.

The mean VCC current at the same point is the tail, 7.4 mA, plus IBD's 0.1 mA (the bench feeds it
from VCC), the bias divider (1.5 V − 1.069 V) / 2.50 kΩ = 0.173 mA, the follower's pull-down
0.630 V / 9.37 kΩ = 0.067 mA and the bleed reference, one tail finger, 0.1 mA: **7.84 mA**. The same
run gave **7.61 mA**, 2.9 % less, because the tail's sources sit above VSS by the drop of 7.4 mA in
their wiring, which the reference at the row's end sees less of. BIAS and GATE are from an ``.op``
of the extracted block at tt and 1.5 V. Resistor values follow the kit's rppd expression.

Load on the tank
----------------

``make studies`` runs ``benches/drive_input.sp`` on the schematic at tt and VCC 1.5 V. It gives
50.0 fF differential and 4.37 kΩ across the tank at 10 GHz (2026-12-23). The MIMs alone give
33.4 fF. The rest is the pair's input, about 50 fF of C_π and 60 fF of Miller-multiplied C_μ a
base, which by hand brings the figure to about 48 fF. The tank budget of the sizing report takes
the driver as a lossless 50 fF, so the capacitance agrees, but the loss is not in the budget yet.

``sizing/driver_parasitics.py``, which ``make studies`` also runs, finds where the extraction's
extra load comes from. It runs ``sizing/driver_ac.sp`` through ``sizing/simulate.py`` on the
written block, on the extraction of ``signoff extract`` and on copies of the extraction in which
chosen wiring is shorted or one group of wire capacitors is removed, with the inputs at 0.575 V and
the outputs loaded as in the drive bench. It also prints the wire resistance of each side's paths.
You run it as ``.venv/bin/python sizing/driver_parasitics.py`` after ``signoff extract
signoff/quelt.toml quelt_vco_drv``. The tables give its runs of 2026-12-23 on the layout before and
after the wiring change below.

=======================  ==================  ==================  ==================
Point, 10 GHz            Written             Extracted, before   Extracted, after
=======================  ==================  ==================  ==================
tt, VCC 1.5 V            50.0 fF, 4.37 kΩ    53.2 fF, 2.59 kΩ    54.3 fF, 3.95 kΩ
slow, VCC 1.35 V         53.7 fF, 3.98 kΩ    56.8 fF, 2.42 kΩ    58.0 fF, 3.66 kΩ
=======================  ==================  ==================  ==================

The wiring now adds 24 µS across the tank at tt and 22 µS at slow, against 158 µS and 162 µS
before. Each row below gives what one change to the extraction removes at tt. The changes
interact, so the rows do not add up.

================================================  ======================  =====================
Change to the extraction at tt                    Before: G (µS), C (fF)  After: G (µS), C (fF)
================================================  ======================  =====================
written block for the extraction                  157.6, 3.15             24.3, 4.30
base wiring shorted                               153.0, −1.81            33.3, −0.28
divider returns tied to the VSS pin               21.3, 0.09              6.0, 0.02
input wiring shorted                              1.4, −0.01              1.8, 0.00
every wire shorted                                172.9, −1.76            40.0, −0.25
capacitors from INP and INN to VSS removed        0.1, 2.44               0.1, 1.85
capacitors from the bases to VSS removed          −22.1, 1.07             −15.2, 1.10
capacitors from the bases to the tail removed     −20.3, 0.98             −12.6, 0.92
capacitors across the coupling MIMs removed       2.7, 0.18               2.9, 0.30
other capacitors on the inputs and bases removed  −5.8, 0.44              −3.5, 0.43
every wire capacitor removed                      −39.3, 5.02             −17.0, 4.54
================================================  ======================  =====================

==============================  =====================  ====================
Wire resistance (Ω)             Before: INP, INN side  After: INP, INN side
==============================  =====================  ====================
base to coupling MIM            38.76, 38.76           7.13, 7.13
base to divider MIM             38.82, 38.82           7.19, 7.19
divider MIM to the VSS pin      4.28, 6.08             1.65, 1.68
INP or INN pin to coupling MIM  0.065, 0.065           0.079, 0.079
==============================  =====================  ====================

The extraction ties the bases of the pair and of the replica to the lower head of each base
resistor, because Magic's resistance extraction gives the npn13G2 base no place of its own and
starts the net BP (and BN) at that head. Everything between that head and the MIM strap
therefore lies in series with the base in the extracted netlist. Before, that was the head's three
poly contacts (5.0 Ω at 15 Ω a contact), two Via1 cuts (4.5 Ω) and one cut each of Via2, Via3, Via4
(9 Ω each) and TopVia1 (2.2 Ω), and shorting it removed 153 µS of the 158 µS. The head now lands on
the strap through 14 Via1, 24 cuts each of Via2 to Via4 and 8 TopVia1 cuts, and the three contacts
make up 5.0 Ω of the 7.1 Ω that is left. They are set by the resistor's 1 µm width, so most of the
33 µS that the base wiring still adds stays as long as the extraction ties the bases to the head. In silicon the base current takes the pair's own stack and TopMetal1 wire, which now
has two rows of TopVia1, and the extraction does not see that path.

The divider returns now run down Metal3 and Metal4 straps 2 µm wide outside the outer ring, and
the VSS bus carries Metal2 as well as Metal3 and Metal4. Note that the extraction places the VSS pin
at one point of the bus label, which moved from the left end to near the centre line with the
redrawn bus, so the two sides' return figures depend on where the pin is taken.

The capacitance rose by 1.1 fF, because the 39 Ω had hidden part of the base capacitance (shorting
it alone added 1.8 fF). The coupling MIMs now sit just above the VSS bus instead of over it, and the
bus leaves Metal4 out under the coupling columns, which took 2.3 fF off INP and INN to VSS (both
sides together) and 0.6 fF off the load. The wiring capacitance from the bases to VSS rose by
2.4 fF and across the coupling MIMs by 1.3 fF (both sides together), mostly at the landing pads,
which the coupling MIMs now sit closer to. Together these add about 0.15 fF to the load.

How the sizes were reached
--------------------------

Each attempt below was judged on the four rows at tt, slow and fast and at VCC 1.35 V and 1.5 V.

1. The plan's topology, rppd loads and a mirror tail from IBD with base bias from a VCC divider
   with an npn diode, about 40 sizes in a scratch study on the schematic (not committed): the
   best reached 0.36 Vpp with V_BC 0.45 V. The tail current rose by 12 to
   16 % from 0.6 to 2.0 Vpp in, because the pair's emitter rides up with the larger base swing
   and the lv NMOS tail has a low output resistance at 0.2 V.
2. PMOS bleed sources beside the loads (scratch study, not committed): 0.357 Vpp with V_BC 0.393 V
   and 7.68 mA on the schematic. With an ideal tail and ideal bleed, similar sizes reached 0.50 Vpp
   with V_BC 0.36 V, so the tail was the limit.
3. The replica-biased tail, 72 fingers, divider 8.4 µm (``signoff sim`` on the extracted block):
   0.367 Vpp, V_BC 0.375 V, 7.57 mA. The schematic gave 0.412 Vpp. The extraction adds 26 fF a base
   (10 fF of it to the tail node, from the pair cell's emitter plate over its base straps), which
   lowers the base drive.
4. 74 fingers and a 7.6 µm divider, to give back the base drive (``signoff sim``, extracted):
   0.386 Vpp but V_BC 0.409 V, over its limit.
5. 74 fingers and the 8.4 µm divider (chosen, CI run): 0.373 Vpp, V_BC 0.389 V, 7.75 mA.

Along the way, a lumped model with the extracted wiring showed that more bleed (24 fingers) or
larger loads move the swing and V_BC together, by about 0.6 mVpp of swing per mV of V_BC, and that
removing the pair cell's base-to-tail coupling would add only 1.4 % of swing. The base divider sets
both figures, and no size of it, the loads or the bleed meets 0.4 Vpp at 0.6 Vpp in when hot while
V_BC stays under 0.4 V at 2.0 Vpp in when cold. The driver_swing row therefore stays on the pending
list with its worst figure.

Left open
---------

- driver_swing misses by 2.4 % at slow, 0.6 Vpp in, after extraction. It meets the limit on the
  schematic (0.421 Vpp).
- V_BC forward bias at fast, VCC 1.35 V, lies 2.4 mV under its limit on the extracted block and
  0.3 mV higher than on the schematic.
- The input loss (3.95 kΩ extracted at tt, 3.66 kΩ at slow) is not in the tank budget.
- Of the 7.1 Ω that the extraction puts in series with each base, 5.0 Ω are the base resistor's
  head contacts, which the layout can't change without changing the resistor.
- The pair cell's emitter plate couples 10.6 fF to each base. Only the npnpair procedure can cut it.
- The bench's 0.6 Vpp is the source's open-circuit voltage. The real tank swings 1.0 to 1.9 Vpp,
  which the output bench of the assembled VCO will run.
- No Monte Carlo of the driver was run, and the wire current density was set by the 0.5 µm per mA
  rule, not measured.
