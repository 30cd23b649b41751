Crossings
=========

The three sign-off corners move the MOS devices and the passives together. The constant-gm
current follows the resistor corner while the thresholds follow the MOS corner, so the
common-mode window and the current-source headroom are tightest where the two cross. The
shortest bench of each block was therefore run at ten crossings inside the specification's
ranges, each at -40 and 125 C and at 3.0 and 3.6 V. The figures below are from the previous
design, with 3-bit banks, stage 2 at three quarters of its present current and an unbuffered
VCMI, and have not been rerun on the present design.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
   * - ss_bcs, ff_wcs
     - ss, ff
     - the opposite extreme (bcs, wcs)
   * - tt_wcs, tt_bcs
     - tt
     - wcs, bcs
   * - sf_wcs, sf_bcs, fs_wcs, fs_bcs
     - sf, fs
     - wcs, bcs
   * - ss_typ, ff_typ
     - ss, ff
     - typical

The slow and cold case is the sign-off corner slow_cold, and the fast and hot case at low
supply is fast_hot at 125 C and 3.0 V. Both run in CI and are not repeated here.

Runs
----
``make crossings`` runs the benches headroom (jorf_vcm, the mirrors and both stages at DC),
step (stability and gain of the whole filter at codes 0 and 7), hd3 (linearity),
startup (jorf_bias and jorf_mirror) and trim (corner, peaking and rejection after trim) with
``signoff sim`` on ``crossings/jorf_crossings.toml``, which adds the ten corners to the
sign-off configuration, without mismatch samples. Stage 3 is the extracted layout and the
other blocks are schematics. The run writes every row's value at every point to
doc/crossings.csv, misses included, and took 53 minutes on 8 cores beside a CI run. The table
below gives the extremes of that file.

Results
-------
From ``make crossings`` with the extracted stage 3, after the repairs below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - Where
   * - headroom
     - at least 50 mV
     - 62.2 mV
     - ff_wcs, 125 C, 3.6 V
   * - hd3
     - at most -50 dBc
     - -57.6 dBc
     - ff_wcs, 125 C, 3.6 V
   * - stability (overshoot, codes 0 and 7)
     - at most 18 %
     - 14.2 %
     - fs_bcs, -40 C, 3.0 V
   * - overshoot_margin
     - at most 16.5 %
     - 14.2 %
     - fs_bcs, -40 C, 3.0 V
   * - function (settled gain)
     - -1 to 0.5 dB
     - -0.18 to -0.11 dB
     - ff_typ, 125 C, 3.6 V and fs_wcs, -40 C, 3.0 V
   * - corner_trimmed
     - 45 to 55 MHz
     - 47.3 to 51.5 MHz
     - fs_wcs, 125 C, 3.0 V and ss_typ, -40 C, 3.6 V
   * - peaking
     - at most 1 dB
     - 0.15 dB
     - fs_bcs, -40 C, 3.0 V
   * - rejection_200mhz
     - at least 45 dB
     - 59.2 dB
     - ss_typ, 125 C, 3.6 V
   * - startup, startup_supply_temp
     - at most 5 us
     - 0.07 us
     - ss_typ, -40 C, 3.0 V
   * - startup_slow_ramp
     - at most 5 us
     - 0 us
     - every crossing

Every block worked at every crossing, and every row held.

Misses and repairs
------------------
The first run of the headroom bench at the crossings, on the first cut's schematics
(``signoff sim crossings/jorf_crossings.toml headroom``), missed the headroom row at five
points. The table keeps them with the repair that closed each.

.. list-table::
   :header-rows: 1

   * - Point
     - Least headroom, first run
     - Device
     - Repair
   * - ss_bcs, 125 C, 3.0 V
     - -37 mV
     - stage-3 IB1 cascode (node X low)
     - sink degeneration 15 to 7.5 kOhm, VBNC generator resistor lowered with it
   * - ff_wcs, 125 C, 3.6 V
     - 19 mV
     - stage-3 M1 on the low input peak
     - VCMI from a divider between two replica stacks, tapped at 0.55
   * - ff_typ, 125 C, 3.6 V
     - 37 mV
     - stage-3 M1
     - as above
   * - ff_wcs, 125 C, 3.0 V
     - 46 mV
     - stage-3 M1
     - as above
   * - sf_wcs, 125 C, 3.6 V
     - 47 mV
     - stage-3 M1
     - as above

The two points with the largest misses are kept in signoff/jorf.toml as the corners
slow_bcs_hot (ss, bcs, 3.0 V, 125 C) and fast_wcs_hot (ff, wcs, 3.6 V, 125 C), where every
row, the headroom row among them, runs in CI. The design notes give the cause of each miss.
