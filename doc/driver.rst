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
IBD     in         100 µA driven into the pin off the block; the pin sits at up to 1.02 V
VSS     ground     the one ground of core, driver and substrate
======  =========  ==========================================================================

Feed IBD from a source on VCC that delivers 100 µA up to 1.02 V, the pin's highest level over
the corners and their crossings (ss at −40 °C, VCC 1.5 V), or 0.98 V with VCC at 1.35 V. The
benches use a 1 : 1 lv PMOS mirror of 80 µm / 2 µm in 8 fingers on VCC, described under Figures.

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
  one more finger, the reference, from its emitters (REPLICA) through the match path. The reference
  therefore sits near the tail's V_DS and sees the same moving emitter, so the tail's current does
  not rise much with the input amplitude (it rose 12 to 21 % between 0.6 and 2.0 Vpp with a plain
  mirror, and rises at most 3.6 % here).
- **Match path.** A 1.2 µm rppd from REPLICA to node MID and an lv NMOS of 4.5 µm at L = 0.2 µm
  from MID to the reference's drain (MATCH), in triode with its gate on BIAS. At 0.6 Vpp in the
  path drops 63 mV at fast, 78 mV at tt and 107 mV at slow, which puts MATCH within 5 mV of the
  tail's mean level (extracted block, 0.6 Vpp in, VCC 1.35 V at fast and slow, 1.5 V at tt). The
  NMOS's share, 24 mV at fast to 63 mV at slow, follows the transistors' corner and temperature.
  Only the resistor's share, 38 to 45 mV, moves with the resistor corner, so with fast transistors,
  whose tail sits close to triode, and wcs resistors MATCH still sits 4 mV under the tail's level
  and the tail stays near 74 times the reference.
- **Cascode into GATE.** IBD's 100 µA enters at the replica's collectors. What the replica does not
  take flows through an lv PMOS of 4 µm at L = 0.2 µm, source on IBD, gate on SHIFT and n-well on
  VCC, into GATE, and from GATE through a 9.4 kΩ rppd back into REPLICA, so the reference carries
  the whole 100 µA and the tail 74 times that. GATE is the loop's integrating node, loaded by the
  tail's gates alone. The PMOS holds IBD at SHIFT plus its V_SG, which puts the pin 0.3 to 0.4 V
  below VCC at 1.35 V and keeps the replica's base-collector junction within 0.3 V of zero bias.
  The loop settles without overshoot. On the extracted block the swing and VCC current over 8 to
  10 ns lie within 0.1 % of their values over 18 to 20 ns at tt, slow and fast, so the bench
  measures after 8 ns.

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
Match resistor                    rppd 1 µm × 1.2 µm       about 0.4 kΩ, 38 to 45 mV of the match path's drop
Match NMOS                        4.5 µm, L 0.2 µm         0.25 kΩ at fast, 0.37 kΩ at tt, 0.64 kΩ at slow; with the resistor sets V_BC at fast and the swing at slow
Cascode                           4 µm, L 0.2 µm           IBD 0.3 to 0.4 V below VCC at 1.35 V; narrower raises the pin, wider forward-biases the replica
Return resistor                   rppd 1 µm × 36 µm        9.4 kΩ, 17 to 40 µA through the cascode into REPLICA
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

The IBD mirror stands for the bias block that feeds the driver on a chip. It is the subcircuit
``ibd_mirror`` of ``benches/models/ibd_mirror.spice`` (symbol ``benches/ibd_mirror.sym``): two lv
PMOS of 80 µm / 2 µm in 8 fingers, 1 : 1, with their sources on VCC's level. Its reference draws an
ideal 100 µA from a supply of its own, so the VCC current counts the current into IBD and not the
reference's. The current bench of the assembled VCO feeds IBD through the same mirror.

The table gives the extracted block from ``signoff sim signoff/quelt.toml drive`` (2026-12-25,
signoff 1.6c, RC extraction), with the schematic from ``signoff sim signoff/quelt.toml drive
--schematic`` of 2026-12-24 beside it.

======  ====  =================  ================  =============  ================  ============  ===========  ========
Corner  VCC   Swing (Vpp)        VCC current (mA)  V_CE peak (V)  V_BC forward (V)  Tail min (V)  IBD pin (V)  IBD (µA)
======  ====  =================  ================  =============  ================  ============  ===========  ========
tt      1.35  0.446 (0.468)      7.51 (7.66)       1.025 (1.043)  0.368 (0.366)     0.170         0.924        99.1
tt      1.5   0.459 (0.475)      7.67 (7.79)       1.111 (1.131)  0.287 (0.281)     0.232         0.966        99.7
slow    1.35  **0.394** (0.427)  7.60 (7.81)       1.012 (1.033)  0.285 (0.291)     0.155         0.961        98.7
slow    1.5   0.413 (0.439)      7.76 (7.91)       1.096 (1.119)  0.212 (0.209)     0.216         0.995        99.5
fast    1.35  0.470 (0.483)      7.54 (7.68)       1.050 (1.071)  0.396 (0.394)     0.169         0.880        99.6
fast    1.5   0.480 (0.487)      7.69 (7.80)       1.136 (1.159)  0.313 (0.307)     0.232         0.924        100.2
======  ====  =================  ================  =============  ================  ============  ===========  ========

Extracted first, schematic in brackets. Bold figures miss their limit.

================  ==========  ===================  ===============  =========================
Row               Limit       Worst, extracted     Where            Margin
================  ==========  ===================  ===============  =========================
driver_swing      ≥ 0.4 Vpp   0.394 Vpp            slow, 1.35 V     −1.4 %, listed as pending
driver_current    ≤ 8 mA      7.76 mA              slow, 1.5 V      +2.9 %
driver_vce_peak   ≤ 1.5 V     1.136 V              fast, 1.5 V      +24 %
driver_vbc_fwd    ≤ 0.4 V     0.396 V              fast, 1.35 V     +1.1 %
================  ==========  ===================  ===============  =========================

The swing is worst at 0.6 Vpp in. At 2.0 Vpp in it is 0.60 to 0.62 Vpp at every point. The VCC
current changes by at most 3.6 % between the two amplitudes (slow, VCC 1.35 V), where it rises with
the amplitude because the match NMOS's gate drive falls as MATCH follows the moving emitter.

At the corners of the table the IBD pin sits at 0.83 to 0.99 V, and the mirror, with 0.39 V or
more across its output, delivers 98.7 to 100.5 µA over both amplitudes.

Crossings
---------

``make crossings`` runs ``benches/crossings.py``, which takes the drive bench's deck and the
extraction of ``signoff extract``, swaps in the corner libraries, temperature and supplies of each
crossing that the specification's ranges allow, and runs both VCC cases, one ngspice thread a run.
It prints each amplitude's line, the bench's figures, and for each row of the drive bench its worst
figure over the two VCC cases with the verdict. It fails when a run gives no figures. It is not
part of CI. The npn13G2 follow the transistors' corner (hbt wcs with ss, bcs with ff). ss_resbcs
and ff_reswcs move both passives, resistors and MIMs, against the transistors.

==========  ==================  ===  ===  ====  ===========  ================  ================  ===========
Case        Transistors         Res  MIM  VCC   Swing (Vpp)  VCC current (mA)  V_BC forward (V)  IBD pin (V)
==========  ==================  ===  ===  ====  ===========  ================  ================  ===========
ss_cold     ss, −40 °C, 1.08 V  wcs  wcs  1.35  0.472        7.41              **0.432**         0.975
ss_cold     ss, −40 °C, 1.08 V  wcs  wcs  1.5   0.489        7.58              0.352             1.022
ss_capbcs   ss, 125 °C, 1.08 V  wcs  bcs  1.35  **0.383**    7.59              0.272             0.962
ss_capbcs   ss, 125 °C, 1.08 V  wcs  bcs  1.5   0.401        7.76              0.200             0.996
ss_resbcs   ss, 125 °C, 1.08 V  bcs  bcs  1.35  **0.364**    7.60              0.245             0.978
ss_resbcs   ss, 125 °C, 1.08 V  bcs  bcs  1.5   **0.379**    7.77              0.169             1.013
ff_hot_low  ff, 125 °C, 1.08 V  bcs  bcs  1.35  0.407        7.69              0.282             0.838
ff_hot_low  ff, 125 °C, 1.08 V  bcs  bcs  1.5   0.417        7.82              0.203             0.867
ff_capwcs   ff, −40 °C, 1.2 V   bcs  wcs  1.35  0.475        7.54              **0.406**         0.879
ff_capwcs   ff, −40 °C, 1.2 V   bcs  wcs  1.5   0.484        7.69              0.323             0.923
ff_reswcs   ff, −40 °C, 1.2 V   wcs  wcs  1.35  0.508        7.55              **0.451**         0.864
ff_reswcs   ff, −40 °C, 1.2 V   wcs  wcs  1.5   0.517        7.71              0.367             0.909
==========  ==================  ===  ===  ====  ===========  ================  ================  ===========

The table gives ``make crossings`` of 2026-12-25 on the present extraction. Bold figures miss their
limit. V_CE peaks at 1.139 V at most (ff_capwcs, VCC 1.5 V). The VCC current stays at or under
7.83 mA at every crossing, both VCC cases and both amplitudes. The IBD pin's highest level is
1.022 V (ss_cold, VCC 1.5 V), and the mirror delivers 98.3 µA at the lowest.

With the settings of tt, slow and fast added to its cases in a scratch run (not committed), the
script gave the figures of ``signoff sim`` to four digits (2026-12-24). ``tests/test_crossings.py``
checks it on a stand-in driver against hand values.

Hand check
----------

At tt, VCC 1.5 V and 2.0 Vpp in, the pair switches fully. The tail is 74 × 100 µA = 7.4 mA, and
each collector sees R_C ∥ 50 Ω = 131.7 Ω ∥ 50 Ω = 36.2 Ω. Twice 7.4 mA × 36.2 Ω gives 0.536 Vpp,
and the 50 fF a side passes 1/√(1 + (2π · 10 GHz · 36.2 Ω · 50 fF)²) = 0.994 of it: **0.533 Vpp**.
The drive bench on the extracted block gives **0.614 Vpp** there, 15 % more. The hand value leaves
out the current that charges the tail node's capacitance each time the emitter follows the higher
base, which adds peaks to the conducting collector, and the bleed sources' output conductance,
which works the other way.

The mean VCC current at the same point is the tail, 7.4 mA, plus IBD's 0.1 mA (the bench's mirror
feeds it from VCC), the bias divider (1.5 V − 1.067 V) / 2.50 kΩ = 0.173 mA and the bleed reference,
one tail finger, 0.1 mA: **7.77 mA**. The same run gives **7.67 mA**, 1.3 % less, because the tail's
sources sit above VSS by the drop of 7.4 mA in their wiring, which the reference at the row's end
sees less of. The cascode's current adds nothing, because it returns into the reference. It is
(V_GATE − V_REPLICA) / 9.43 kΩ = (0.612 V − 0.447 V) / 9.43 kΩ = 17 µA there. BIAS, GATE and
REPLICA are the mean levels of the extracted block over the bench's window at tt and 1.5 V, 2.0 Vpp
in. Resistor values follow the kit's rppd expression.

Load on the tank
----------------

``make studies`` runs ``benches/drive_input.sp`` on the schematic at tt and VCC 1.5 V. It gives
50.0 fF differential and 4.38 kΩ across the tank at 10 GHz (2026-12-24). The MIMs alone give
33.4 fF. The rest is the pair's input, about 50 fF of C_π and 60 fF of Miller-multiplied C_μ a
base, which by hand brings the figure to about 48 fF. The tank budget of the sizing report takes
the driver's extracted admittance at each corner, loss included.

``sizing/driver_parasitics.py``, which ``make studies`` also runs, finds where the extraction's
extra load comes from. It runs ``sizing/driver_ac.sp`` through ``sizing/simulate.py`` on the
written block, on the extraction of ``signoff extract`` and on copies of the extraction in which
chosen wiring is shorted or one group of wire capacitors is removed, with the inputs at 0.575 V and
the outputs loaded as in the drive bench. It also prints the wire resistance of each side's paths.
You run it as ``.venv/bin/python sizing/driver_parasitics.py`` after ``signoff extract
signoff/quelt.toml quelt_vco_drv``. The tables give its run of 2026-12-23 on the layout before the
wiring change below and its run of 2026-12-25 on the present block.

=======================  ==================  ==================  ==================
Point, 10 GHz            Written             Extracted, before   Extracted, after
=======================  ==================  ==================  ==================
tt, VCC 1.5 V            50.0 fF, 4.38 kΩ    53.2 fF, 2.59 kΩ    54.4 fF, 3.96 kΩ
slow, VCC 1.35 V         53.9 fF, 3.96 kΩ    56.8 fF, 2.42 kΩ    58.2 fF, 3.64 kΩ
=======================  ==================  ==================  ==================

The wiring now adds 24 µS across the tank at tt and 22 µS at slow, against 158 µS and 162 µS
before. Each row below gives what one change to the extraction removes at tt. The changes
interact, so the rows do not add up.

================================================  ======================  =====================
Change to the extraction at tt                    Before: G (µS), C (fF)  After: G (µS), C (fF)
================================================  ======================  =====================
written block for the extraction                  157.6, 3.15             23.7, 4.35
base wiring shorted                               153.0, −1.81            33.2, −0.28
divider returns tied to the VSS pin               21.3, 0.09              6.0, 0.02
input wiring shorted                              1.4, −0.01              1.8, 0.00
every wire shorted                                172.9, −1.76            39.9, −0.24
capacitors from INP and INN to VSS removed        0.1, 2.44               0.1, 1.85
capacitors from the bases to VSS removed          −22.1, 1.07             −15.1, 1.10
capacitors from the bases to the tail removed     −20.3, 0.98             −12.5, 0.91
capacitors across the coupling MIMs removed       2.7, 0.18               2.9, 0.30
other capacitors on the inputs and bases removed  −5.8, 0.44              −4.2, 0.49
every wire capacitor removed                      −39.3, 5.02             −17.6, 4.58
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

- driver_swing misses by 1.4 % at slow, 0.6 Vpp in, after extraction. It meets the limit on the
  schematic (0.427 Vpp).
- V_BC forward bias at fast, VCC 1.35 V, lies 4.5 mV under its limit on the extracted block.
- Five crossings miss a limit (section Crossings): V_BC at ss_cold (0.432 V), ff_capwcs (0.406 V)
  and ff_reswcs (0.451 V), all at VCC 1.35 V and 2.0 Vpp in, and the swing at ss_capbcs (0.383 Vpp)
  and ss_resbcs (0.364 Vpp at VCC 1.35 V, 0.379 Vpp at 1.5 V), at 0.6 Vpp in. The pending list
  holds them under crossing:ss_cold, crossing:ff_capwcs and crossing:ss_capbcs, each with the worse
  figure of its crossing.
- The crossings of the core and of the assembled VCO are not written.
- Of the 7.1 Ω that the extraction puts in series with each base, 5.0 Ω are the base resistor's
  head contacts, which the layout can't change without changing the resistor.
- The pair cell's emitter plate couples 10.6 fF to each base. Only the npnpair procedure can cut it.
- The bench's 0.6 Vpp is the source's open-circuit voltage. The real tank swings 1.0 to 1.9 Vpp,
  which the output bench of the assembled VCO will run.
- No Monte Carlo of the driver was run, and the wire current density was set by the 0.5 µm per mA
  rule, not measured.
