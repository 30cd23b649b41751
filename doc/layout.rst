Layout of jorf_stage3
=====================

The third-order stage is drawn by ``layout/jorf_stage3.py`` with gdstk. Every device is a PCell
of the kit (pmosHV, nmosHV, rppd, cmim), written one variant at a time by ``layout/pcells.py``
under KLayout's Python and read into gdstk, which places, matches and wires them. The device
rows are drawn by ``layout/devices.py`` and the three capacitor arrays by
``layout/capacitors.py``. ``make layout`` writes build/gds/jorf_stage3.gds in a few seconds,
and the GDS is never committed.

.. image:: jorf_stage3_layout.png
   :width: 320

The plot is drawn by ``scripts/plot_layout.py`` from the GDS of ``make layout`` (``make plots``).

Floorplan
---------
The stage measures 147 um x 354 um (52,034 um2, from ``signoff run
signoff/jorf_stage3.toml``). From the bottom up it holds the device block (101 um x 111 um),
the C3 array, the C1 array and the C2 array, each centred on the vertical centre line about
which the two halves are mirror images. C3 sits next to the devices because node Y carries the
smallest capacitor, so its wiring weighs most. A channel of Metal3 tracks under each array
joins the Metal4 terminals of the device block to those of the arrays, and the nets bound for
C1 and C2 rise beside the arrays below them. The script checks every pair of channel wires
for spacing before it writes the GDS.

The device block contains, from the bottom: the substrate ring and the VSS rail with the
port pins, the rppd field (IB2 strips at both sides, IB1 columns in the centre), the M1, M3
and M2 wells, the IB2 transistor row, the trim switch row and the jogs to the top terminals.

Matching
--------
.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - M1P, M1N
     - four n-wells in a cross-coupled 2 x 2 quad, each tied to its half's output, four
       fingers a well with a dummy finger at each end
   * - M2P, M2N
     - one VDD well, fingers in the order P N N P P N N P, dummies at both ends
   * - M3P, M3N
     - mirror-adjacent, each in its own well tied to Y, with dummies
   * - IB1 units
     - columns of resistor, sink and cascode, d P N P N P N, P N P N P N d
   * - IB2 units
     - resistor strips alternating P and N in two groups with a dummy strip at each end,
       transistors in six groups of five (P N P, N P N) with dummy fingers
   * - C1, C2, C3
     - each an array of one unit size (its bank's LSB), P units in the upper-left and
       lower-right quadrants and N units in the others, bits 1 and 2 centred on the array,
       the two bit-0 units mirrored across the centre line, and a ring of dummy units with
       both plates on VSS

Every dummy has all its terminals on one net, so LVS drops it. The extraction keeps the
dummies, where they carry no current and make no noise.

C1's top plate is on node X and its bottom plate on the output, as the schematic writes it
(``XC1P XP OUTP``). The bottom plates of C2 and C3 are on VSS, and every bank unit has its
bottom plate on the switch side.

Capacitor units
---------------
The schematic gives every capacitor as whole units of the array's unit cell, so LVS compares
equal sizes. The units were resized after the first extraction, whose parasitics moved the
filter's corner at code 3 from 49.5 to 46.8 MHz at tt (see the design notes).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Unit
     - Fixed units a half
     - Bank units a half
   * - C1 (X to output)
     - 13.32 um square, 266 fF
     - 11
     - 1, 2, 4
   * - C2 (output to VSS)
     - 6.89 um square, 71 fF
     - 12
     - 1, 2, 4
   * - C3 (Y to VSS)
     - 4.97 um square, 37 fF
     - 7
     - 1, 2, 4

Node capacitance
----------------
``scripts/node_caps.py`` sums the extraction's own capacitors at each node of
build/extracted/jorf_stage3.spice (``signoff extract signoff/jorf_stage3.toml``), with the MIM
devices left out. The load to ground counts VSS, the other AC grounds (VDD, the bias lines and
the trim pins) and twice the coupling to the same node of the other half, which the
differential signal sees as a load. The schematic's estimates included the n-well junctions,
which the extraction does not give.

.. list-table::
   :header-rows: 1

   * - Node (P half)
     - To VSS
     - Other AC grounds
     - To the other half
     - Load to ground
     - Schematic estimate
   * - X
     - 26.9 fF
     - 4.5 fF
     - 3.7 fF
     - 38.9 fF
     - 15 fF
   * - Y
     - 20.6 fF
     - 10.3 fF
     - 6.6 fF
     - 44.0 fF
     - 20 fF (10 fF of it the M3 well)
   * - output
     - 72.6 fF
     - 7.7 fF
     - 12.3 fF
     - 104.9 fF
     - 60 fF (40 fF of it the M1 well)

The N half is within 2 fF of these figures. Besides its load to ground, X couples 75 fF to the
output and the C1 bank nets, in parallel with C1. Most of the excess over the estimates lies
inside the arrays: about 22 fF at X from the C1 top plates and their wiring, 17 fF at Y from
C3, and 52 fF at the output from C1's bottom plates and C2's top plates. In the device block
the IB2 transistors put about 16 fF and the M2 gates about 6 fF on Y.

The extraction carries no n-well junction capacitance. The two M1 wells of a half (103 um2,
57 um of edge) add about 18 fF to its output at bias and the M3 well about 7.5 fF to Y. The
stage3 bench adds these estimates to the extracted netlist in a second run and prints
``wells_f3db_mhz`` beside ``f3db_mhz``; they differ by 0.1 to 0.4 % at tt. The item stands
in signoff/pending.

The load at X raises the second- and third-order coefficients of the stage by about Cx/C2,
which lowered the corner and split the real pole from the low-Q pair. Stage 3's C2 and C1
units were therefore shrunk and one C3 unit removed, which brought the corner at code 3 back
to 49.3 MHz. Stage 2's estimates were then raised from the same figures to 35, 55 and 125 fF
at X, Y and the output, and stage 2 was rebalanced for the overshoot margin. The corner at
code 3 is now 48.9 MHz with 0.03 dB of peaking at tt (``.ci/run`` in a clean clone).

Sign-off
--------
``signoff run signoff/jorf_stage3.toml`` ends SIGNOFF PASS: zero violations in the kit's
KLayout DRC deck, an LVS match (Magic and Netgen), and the row stage3_corner met at every
corner with the extracted stage. The planted fault ``layout_c1_bank_via`` leaves out the via
that joins one of the two C1P2 terminals of the C1 array to its channel track, so half of bit 2
of the positive C1 bank floats, and LVS fails it. Antenna rules are not run by signoff and
were not checked.
