Layout of jorf_stage3
=====================

The third-order stage is drawn by ``layout/jorf_stage3.py`` with gdstk. Every device is a PCell
of the kit (pmosHV, nmosHV, rppd, cmim), written one variant at a time by ``layout/pcells.py``
under KLayout's Python and read into gdstk, which places, matches and wires them. The device
rows are drawn by ``layout/devices.py`` and the three capacitor arrays by
``layout/capacitors.py``. Every size of the banks (unit side, fixed units, bank bits, switch width
and fingers for each LSB unit) is read from the table in ``layout/banks.py``, and a test compares
that table with the schematic. ``make layout`` writes build/gds/jorf_stage3.gds in a few seconds,
and the GDS is never committed.

.. image:: jorf_stage3_layout.png
   :width: 320

The plot is drawn by ``scripts/plot_layout.py`` from the GDS of ``make layout`` (``make plots``).

Floorplan
---------
The stage measures 138.4 um x 400.8 um (55,480 um2, from ``make layout``). From the bottom up
it holds the device block (104.2 um x 123.8 um), the C3 array (71.8 um x 47.9 um), the C1 array
(123.0 um x 139.7 um) and the C2 array (88.8 um x 63.0 um), each centred on the vertical centre line about which the two halves are mirror images. C3 sits next to the devices because node Y carries the
smallest capacitor, so its wiring weighs most. A channel of Metal3 tracks under each array
joins the Metal4 terminals of the device block to those of the arrays, and the nets bound for
C1 and C2 rise beside the arrays below them. The script orders the tracks of each channel so
that no wire rising to a track passes a wire that leaves a lower track upwards, lets nets whose
spans lie apart share a track, and checks every pair of channel wires for spacing before it
writes the GDS. A net whose block terminal lies under the C1 terminal of its mirror net cannot
be ordered, and the script then names the nets so that the block's outer terminals can be
reordered.

The device block contains, from the bottom: the substrate ring and the VSS rail with the
port pins, the rppd field (IB2 strips at both sides, IB1 columns in the centre), the M1, M3
and M2 wells, the IB2 transistor row, two trim switch rows and the jogs to the top terminals.
The C1 switches (60 fingers a half) fill the lower switch row by themselves, and the upper row
holds the C3 switches next to the centre line and the C2 switches outside them. The C1 row sets
the block's width, 3.4 um more than the resistor field needs. Each bit's drain rises on Metal3
from its bus. The C3 drains continue on Metal4 to the top edge, and the C1 and C2 drains jog
to terminals beside the C3 array, the leftmost jog lowest. TRIM0 to TRIM3 enter on Metal3 at
the bottom edge of both sides and feed the gate buses of both rows.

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
       lower-right quadrants and N units in the others, bits 1, 2 and 3 split evenly between
       the two quadrants of their half and centred on the array, the two bit-0 units mirrored
       across the centre line, and a ring of dummy units with both plates on VSS. Unused
       places in a quadrant hold spare units with both plates on VSS.

Every dummy has all its terminals on one net, so LVS drops it. The extraction keeps the
dummies, where they carry no current and make no noise.

C1's top plate is on node X and its bottom plate on the output, as the schematic writes it
(``XC1P XP OUTP``). The bottom plates of C2 and C3 are on VSS, and every bank unit has its
bottom plate on the switch side.

Capacitor units
---------------
The schematic gives every capacitor as whole units of the array's unit cell, so LVS compares
equal sizes. The trim code has four bits (TRIM3..0, 16 codes). The sizes below were fitted
with the stage drawn and extracted at every step (doc/design_notes.rst). A new size is entered in ``layout/banks.py``
and in the schematic, ``python3 -m pytest tests/test_banks.py`` confirms that the two agree,
and ``make layout`` redraws the stage. The number of unit rows in each quadrant is set in
``layout/capacitors.py``.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Unit
     - Fixed units a half
     - Bank units a half
     - Switch for each LSB unit
     - Array (rows x columns of units, dummy ring included)
   * - C1 (X to output)
     - 12.01 um square, 218 fF
     - 9
     - 1, 2, 4, 8
     - 16 um, 4 fingers
     - 10 x 8, no spare
   * - C2 (output to VSS)
     - 5.87 um square, 53 fF
     - 5
     - 1, 2, 4, 8
     - 6.3 um, 2 fingers
     - 8 x 10, 4 spares a half
   * - C3 (Y to VSS)
     - 3.99 um square, 25 fF
     - 7
     - 1, 2, 4, 8
     - 2.3 um, 1 finger
     - 8 x 10, 2 spares a half

Every switch has L = 0.45 um. At code 15 the LSB switches show 507, 226 and 627 ohm (C1, C2,
C3) in the operating point at tt, 27 C and 3.3 V (bench switches, with ``--schematic``). Their
highest figures over the corners are 1020 ohm for C1 at fast_wcs_hot and 351 and 974 ohm for
C2 and C3 at slow_bcs_hot.

The tracks that join each bit to the channel below run on Metal4 under the units of their
column, at a pitch of 1.5 um. A unit near 4 um holds at most three tracks under its column
(a 4.97 um unit holds four), and the C3 array needs no more than three. With five fixed units
it would need four, which the script refuses. C3 has three rows in a quadrant because with two its array would be 97 um
wide and would cover the block's terminals beside it.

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
     - Three-bit drawing
   * - X
     - 30.9 fF
     - 4.8 fF
     - 3.9 fF
     - 43.4 fF
     - 38.9 fF
   * - Y
     - 18.6 fF
     - 10.6 fF
     - 6.2 fF
     - 41.6 fF
     - 44.0 fF
   * - output
     - 58.7 fF
     - 11.3 fF
     - 22.6 fF
     - 115.2 fF
     - 104.9 fF

The figures come from ``signoff extract signoff/jorf_stage3.toml jorf_stage3`` and
``scripts/node_caps.py build/extracted/jorf_stage3.spice xp xn yp yn outp outn`` on the drawing
of the table above. The N half has 44.9 fF at X, 43.0 fF at Y and 114.6 fF at the output.
Besides its load to ground, X couples 77 fF to the output and the C1 bank nets, in parallel
with C1. X grew by about 5 fF with the larger C1 array, whose top plates and drops are longer,
while Y shrank with the smaller C3 units. The output gained the larger C1 bottom plates and the
longer drain wiring of the fourth bit, and the C1 switches of bit 3 couple 3 fF from it to
TRIM3.

The extraction carries no n-well junction capacitance. The two M1 wells of a half (103 um2,
57 um of edge) add about 18 fF to its output at bias and the M3 well about 7.5 fF to Y. The
stage3 bench adds these estimates to the extracted netlist in a second run and prints
``wells_f3db_mhz`` beside ``f3db_mhz``; they differ by 0.1 to 0.5 % at tt. The item stands
in signoff/pending.

The load at X raises the second- and third-order coefficients of the stage by about Cx/C2, and
the bottom-plate nets of the bank units keep 1.7 fF (C3) to 4.4 fF (C1, C2) a unit on their node
through the off switch, so the banks were sized with the extraction in the loop. The wire and
well estimates that stage 2 carries were scaled from the three-bit drawing and the larger
stage-2 devices.

Sign-off
--------
``signoff run signoff/jorf_stage3.toml --only drc,lvs`` gives zero violations in the kit's
KLayout DRC deck and an LVS match (Magic and Netgen) on the four-bit drawing, and
``signoff run signoff/jorf_stage3.toml`` holds its row stage3_corner (31.5 to 38.5 MHz) at
every corner and end: 34.08 to 36.26 MHz on the extracted stage (35.43 to 36.26 MHz at tt).
With the n-well estimates added, the stage's corner reads 0.4 to 0.5 % higher and the filter's
0.1 % lower.
The planted fault ``layout_c1_bank_via`` leaves out the via that joins the right-hand C1P2
terminal of the C1 array to its channel track, so half of bit 2 of the positive C1 bank floats.
LVS fails it, with one cap_cmim and one net more in the layout than in the schematic. Antenna rules are not run by signoff and
were not checked.
