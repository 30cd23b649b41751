Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second
reading of the plan added two start-up and noise cases (S1, S2). The table keeps each finding
in the project's terms. Results are from ``signoff run signoff/jorf.toml`` and
``signoff sim`` on the schematic netlists, at tt (3.3 V, 27 C) unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The common-mode window closes at fast and hot corners. Constant gm raises the
       overdrive there, node X falls below what the IB1 cascode needs, and a fixed input
       common mode lies outside the window.
     - blocks hd3, corner and peaking
     - Followers at gm/ID 9, M3 at the overdrive that the window needs, IB1 sized for the
       lowest node X, and jorf_vcm placing VCMI at the window centre, VDD - 2 V1 - V3/2.
     - Row ``headroom`` (bench headroom, least VDS - vdss of M1, M2, IB1 and IB2 in both
       stages, inputs at VCMI +-0.25 V, at least 50 mV) at every corner, temperature and
       supply. 109 mV at tt, 65 mV at slow_cold, 58 mV at fast_hot (125 C, 3.6 V) is the
       least. hd3 at fast_hot, 125 C, 3.0 V reads -58.1 dBc.
   * - R2
     - The noise budget counted two of the five sources of each cell. M2, M3 and IB2 reach
       the output through a transfer that peaks near the corner.
     - blocks noise at fast_hot
     - All five sources budgeted in ``scripts/size.py``, degenerated current sources
       (rppd in IB1 and IB2), gm3 held near gm1 by current.
     - Bench noise prints the total and writes each device's share (noise_contributions.csv).
       On the first cut's schematics it read 177 uVrms at tt, with stage-1 M3 (53 uVrms a
       half), stage-1 M2 (51), stage-2 M1 (50) and the stage-1 IB2 resistor (44) largest. On
       the present design (``signoff sim signoff/jorf.toml noise --corner tt --at temp=27
       --at vdd=3.3``, stage 3 extracted, code 7) it reads 166.5 uVrms. The extraction lists
       stage 3's devices finger by finger, so its shares are summed by kind: its PMOS
       followers and sources 112 uVrms, its resistors 77 and its NMOS sinks 46. Stage 2's M1
       pair gives 60, IB1 47, M2 26, M3 19 and IB2 11, and the trim switches 3.
   * - R3
     - Fixed node capacitance does not scale with the code, so Q and overshoot move with it.
     - blocks stability at fast_hot, code 0
     - Banks weighted on the total node capacitance with the 1 pF ADC load and parasitics
       counted, and stage-2 C1 over C2 set on the schematic so that the high-Q pair reads
       1.62 at code 3.
     - Bench poles (own row ``pole_q``, at most 5 % change of Q over the codes): 9.2 % on the
       first cut, with the high-Q pair from Q 1.77 at code 0 to 1.53 at code 7. After the fix
       of F2 below it reads 2.0 %, and row stability 14.1 % at worst (slow_bcs_hot).
   * - R4
     - The start-up bench as first written could not pass, and a core lifted by leakage
       could pass it.
     - blocks startup
     - A 1 us ramp from the zero-current state, time from VDD at 99 %, final current within
       2 % of the operating point's, a static start-up branch.
     - Row startup: 0.09 us at tt, 0.17 us at slow_cold. Own row ``startup_supply_temp``
       adds both supply and temperature ends at each corner (worst 0.17 us). The planted
       fault ``startup_open_fast_ramp`` (injector drain cut) fails the row. The 10 ms ramp of S1
       runs in CI at every corner in place of a single 1 ms ramp at slow_cold.
   * - R5
     - Code 4, taken as mid code, is 8 % above nominal.
     - costs function_typical margin
     - Code 3 is the nominal code.
     - Bench ac prints the corner of all eight codes: code 3 reads 49.94 MHz, code 0
       63.3 MHz and code 7 39.1 MHz.
   * - R6
     - M1 carries the C1 current, so full-scale tones near the corner and a 200 MHz
       blocker cut it off.
     - no row fails; datasheet and model
     - The datasheet states the largest input against frequency and a blocker limit, and
       the model carries the current and headroom limits.
     - ``make sweeps`` (bench sweep, code 3, transistors, doc/sweeps.csv) at the five corners
       and at fast_hot, -40 C. A 1.0 Vpp tone reads HD3 of -24 dBc at 20 MHz at tt and
       -21 dBc at fast_hot, -40 C. The gain of a 2 MHz tone moves by no more than 0.1 dB
       under a 200 MHz blocker of 0.75 Vpp at every corner except fast_wcs_hot, where the
       limit is 0.5 Vpp (-0.11 dB at 0.75 Vpp). The model carries the bias-current and
       triode limits, and ``make model-sweeps`` gives its 1 % THD level against frequency
       (doc/model_sweeps.csv): 0.34 to 0.52 Vpp at 30 MHz, the least, and 1.63 to 2.29 Vpp
       at 2 MHz. Both go into the datasheet.
   * - R7
     - HD3 and gain budgets rested on the wrong mechanism, and a short follower loses gain.
     - costs hd3 and function margin
     - HD3 held by headroom (R1), follower length 0.45 um for gm ro of 110 or more.
     - Row hd3 at every combination: worst -55.3 dBc at fast_hot, 125 C, 3.6 V. Bench
       step prints gm ro beside the gain: 113 and 184 (stage 1 M1, M2), 165 and 120
       (stage 2), for a settled gain of -0.13 dB at tt.
   * - S1
     - The core can start on supply slew alone through the capacitance of its gate nodes,
       so a dead start-up circuit passes a 1 us ramp.
     - hides a dead filter
     - The start-up branch conducts at DC while the core is off (an always-on long PMOS
       pulls the injector gate up until the core's sink bias rises). VPB and the cascode
       node are bypassed to VDD, which holds the core's gate-source voltages near zero on
       a ramp.
     - Own row ``startup_slow_ramp``: a 10 ms ramp at every corner, both supplies and
       -40, 27 and 125 C, settles at the ramp's end (0 us). The planted fault
       ``startup_open_slow_ramp`` fails it at tt and slow_cold. At fast_hot, junction
       leakage at 125 C starts even the faulted core.
   * - S2
     - Noise is judged at fast_hot only, but a slow die with high resistors at 125 C has
       the lowest gm at the highest temperature.
     - could exceed the noise row
     - The noise budget and bench also cover the slow process with wcs resistors at 125 C.
     - Own row ``noise_slow_hot`` at slow_cold taken to 125 C, 3.0 and 3.6 V: 214 uVrms
       against 350 uVrms, above the 197 uVrms at fast_hot as the case predicted.

Review of the first cut
-----------------------
The first cut was run again at crossings of process, passives, temperature and supply inside
the specification's ranges. Results below are from ``signoff run signoff/jorf.toml`` with the
extracted stage 3 and the other blocks as schematics, and from ``make crossings`` (see
doc/crossings.rst), unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - Where a MOS corner crosses the opposite passive corner, hot, the headroom row read
       -37 mV (stage-3 IB1 cascode at ss with bcs passives, 3.0 V) and 19 mV (stage-3 M1 at
       ff with wcs passives, 3.6 V), and hd3 read -52.8 dBc at the second point.
     - costs hd3 margin, own row missed
     - Sink degeneration halved with the VBNC generator resistor lowered with it. VCMI from a
       divider between two replica stacks (VDD - 3 V1 and VDD - V1 - V3) that no other
       current loads, tapped at 0.55.
     - ``make crossings``: least headroom 62 mV over ten crossings, hd3 at worst -57.6 dBc.
       The two worst points are the corners slow_bcs_hot and fast_wcs_hot of
       signoff/jorf.toml, where every row runs in CI: headroom 62.2 mV and hd3 -57.6 dBc at
       fast_wcs_hot, 125 C, 3.6 V.
   * - F2
     - Q of the high-Q pair rose from 1.62 at code 3 to 1.77 at code 0, and the overshoot
       reached 17.2 % at a fast crossing against 18 %.
     - stability margin
     - Stage-2 C2 bank spans a wider ratio than its C1 bank, so C2/C1 falls toward code 0.
     - Own row ``pole_q``: 2.0 % (low-Q pair, tt). Own row ``overshoot_margin`` (at most
       16.5 %, codes 0 and 7, every corner): 14.1 % at slow_bcs_hot. Over the crossings the
       overshoot is at most 14.2 % (fs_bcs, -40 C, 3.0 V).
   * - F3
     - Full-scale tones above a few MHz compress the filter, because the follower bias
       current falls short of the peak capacitor current.
     - no row fails, datasheet
     - The datasheet gives the largest input against frequency, and the model carries
       the bias-current limit.
     - The model's 1 % THD level at 2 MHz (bench model, every corner in CI) is 1.63 to
       2.29 Vpp, and one transistor transient at that level reads 0.87 to 1.26 % THD. Against
       frequency the level falls to 0.34 to 0.52 Vpp near 30 MHz (``make model-sweeps``), in
       line with the transistor HD3 of ``make sweeps`` (-17.7 dBc from the model and
       -23.9 dBc from the transistors at 20 MHz, tt). The datasheet gives the largest input
       against frequency at every corner.
   * - F4
     - The stop band flattens near -55 dB above 300 MHz as M1's gate-source capacitance
       carries the input forward.
     - no row fails, datasheet
     - The datasheet states the floor and the notch frequency.
     - The ac post prints the notch and the floor above it at every corner in CI: at tt the
       notch lies at 275 MHz, 87 dB down, and the floor is -60.2 dB at 944 MHz. The
       datasheet states both at every corner.
   * - F5
     - VCMI and the output common mode move with process and supply, and no run shows how far
       a mixer's common-mode loop may miss VCMI.
     - no row fails, integration
     - The datasheet gives both levels and the input common-mode range around VCMI.
     - ``make cmrange`` (bench cmrange, doc/cmrange.csv) steps the input common mode about
       VCMI at every corner and supply end with a 1.0 Vpp signal on top. VCMI is 0.70 to
       1.79 V and the output common mode 0.53 to 0.58 V below VDD. Headroom sets both edges
       everywhere: -150 to +125 mV at tt, and only +-50 mV at fast_wcs_hot. The datasheet
       gives the levels and ranges, and asks the mixer's loop to take VCMI as its reference.

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - The step and headroom benches read stage-3 devices by name, which an extracted
       netlist renumbers.
     - blocks function, stability and headroom
     - The headroom bench is a command bench: vdss and VDS come from a schematic run, and the
       VDS of each stage-3 device is moved by the difference of its nets between the
       extracted and the schematic run (``drawn_shift_mv``, 0 mV at DC). Stage-3 gm ro comes
       from that schematic run. The step bench reads stage 2 only.
     - Every bench of signoff/jorf.toml ran with the extracted stage at every corner in
       ``signoff run signoff/jorf.toml``.
   * - G2
     - The third-order stage's own corner is 0.70 of the filter's, not the ideal 0.639.
     - blocks the stage's row
     - Row ``stage3_corner`` centred on 35.0 MHz with the specification's 10 %.
     - ``signoff run signoff/jorf_stage3.toml``: met at every corner on the extracted stage.
   * - G3
     - A model without the followers' floating gate capacitance misses the corner by 5 to 9 %.
     - blocks model_corner
     - The model carries every capacitance of a half as measured on the held block, with the
       floating pairs of each follower (gate to source and to drain) in both directions, and
       each bank's switched part through its switches' on-resistance. No correction factor.
     - Row ``model_corner`` judges the largest error of codes 0, 7 and the picked code at
       every corner: 0.21 to 0.40 %. On the tt cards of ``make model-sweeps``, the same model
       with the floating pairs left out reads 2.2 to 3.1 % high, and with them moved to
       ground 0.8 to 1.5 % low (a one-off run, not a bench). Without the banks'
       on-resistance the model read 4.1 % high at fast_wcs_hot, code 7
       (doc/design_notes.rst).
   * - G4
     - The netlist wrote C1 with its top plate on the output, and Metal5 bottom plates on X
       would add about 35 fF there.
     - blocks LVS and the X budget
     - C1 written ``XC1P XP OUTP`` with its fixed part as 11 whole units, and the code
       recentred on the extracted stage.
     - LVS of jorf_stage3 matches. Extracted X load to ground 38.9 fF a half against the
       15 fF estimate, 22 fF of it from the C1 array; the corner at code 3 is 48.9 MHz at tt
       after the units were resized (doc/layout.rst).
   * - G5
     - The model's 1 % THD level has no physical cause below 3 Vpp without a triode limit.
     - stretch row and datasheet
     - Each follower and current source in the model has a square-law triode share below its
       vdss, from the operating point's VDS and vdss, beside the cut-off at its bias
       current. M1's output conductance also carries the curvature of its drain sweep,
       because its VSD follows the output.
     - Bench model at every corner: the model's 1 % THD level is 1.63 to 2.29 Vpp, and the
       transistors read 0.87 to 1.26 % THD at that level. The dynamic range is 68.8 to
       73.8 dB against the 66 dB stretch row.

Review of the built filter
--------------------------
The built filter was run as a product would be used: over mismatch samples at the corners
whose code sat at an end of its range, with the input common mode off VCMI, with a load on
VCMI and with a ripple on VDD. Results are from ``signoff run signoff/jorf.toml`` with the
extracted stage 3 (the other blocks as schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - H1
     - The 3-bit code picked at 27 C and 3.3 V sat at an end of its range at four of the five
       corners, and 8 mismatch samples at slow_cold trimmed to 43.96 to 50.03 MHz. The eight
       codes spanned 1.46.
     - fails row 1 on real dies
     - Four-bit banks (TRIM3..0) in every capacitor of both stages, nominal code 8. The
       sixteen codes span 1.98 at tt (75.1 to 37.9 MHz), an average step of 4.7 % (7.7 %
       from code 0 to 1, 2.7 % from code 14 to 15). The trim bench finds the code by
       successive approximation in four or five ac runs. Stage 2's transconductance was
       raised by four thirds so that its C2 can span the range with the ADC load on it.
     - Own row ``corner_trimmed_mismatch`` (6 samples at slow_cold and fast_hot, -40 and
       125 C): 47.8 to 50.9 MHz over its 24 runs. ``make trim-mismatch`` (30 samples at
       every corner, doc/trim_mismatch.csv): all 300 runs within 47.49 to 52.12 MHz, on
       codes 2 to 15. One fast_hot sample takes code 15, whose corner at 27 C is already
       below 50 MHz. Row ``corner_spread``: 0.034 over 30 samples at code 8 (0.035 before).
   * - H2
     - With the inputs 100 mV below VCMI, HD3 of the 1.0 Vpp tone reads -46.6 dBc at
       fast_wcs_hot, 125 C, 3.6 V.
     - fails row 4 at a realistic interface error
     - The stage-2 followers at 0.4 um and four-thirds width gave the window more room on
       its high side, and the VCMI divider tap moved from 0.55 to 0.70 of the span of its
       replica stacks, 28 mV higher at that end. A wider stage-2 M1 was tried and dropped.
       The tap's shift is about 60 mV when cold, where HD3 is centred lower.
     - Own rows ``hd3_cm_low`` (CI at 125 C, 3.6 V) and ``hd3_cm_high`` (CI at -40 C, 3.6 V),
       every end in ``make hd3-cm`` (doc/hd3_cm.csv): below VCMI -48.5 dBc at worst
       (fast_wcs_hot, 125 C, 3.6 V, from -45.4 dBc on the old tap), above VCMI -47.3 dBc at
       worst (fast_wcs_hot, -40 C, 3.6 V). Both rows stand in signoff/pending with three
       attempts in doc/design_notes.rst. Row ``hd3`` at VCMI: -57.3 dBc at worst (fast_wcs_hot, 125 C, 3.6 V).
   * - H3
     - VCMI was the tap of a divider with about 128 kOhm of source impedance, so 1 uA moved it
       by 128 mV.
     - costs margin, with H2 fails row 4
     - A unity-gain buffer (PMOS pair, NMOS mirror, 60 uA from source units) drives VCMI from
       the tap, with 1 pF at the tap and 1 pF at the output. It adds 0.2 mW at tt.
     - Own rows ``vcmi_load`` (at most 10 mV for +-2 uA), ``vcmi_impedance`` (at most
       5 kOhm), ``vcmi_phase_margin`` (at least 60 degrees, loop opened at the sense pin) and
       ``vcmi_startup`` (at most 5 us), at every corner and end: 5.8 mV and 2.9 kOhm at worst (slow_cold, 125 C, 3.0 V), phase margin 72.5 degrees or more, start-up within 0.33 us.
   * - H4
     - Supply rejection had no row.
     - costs margin, datasheet
     - None needed. The datasheet states the differential rejection and that the output
       common mode follows VDD.
     - Own row ``supply_rejection`` (10 samples at tt, the lesser of 1 and 10 MHz, at least
       50 dB): 66.2 dB at worst, from 77.6 to 100.3 dB at 1 MHz and 66.2 to 80.6 dB at 10 MHz. The output common mode follows VDD within 0.5 dB at 1 MHz (bench
       supply).
   * - H5
     - Trim switch comments gave on-resistances that the operating point did not, and Q over
       the codes was checked at tt only.
     - misleading document
     - Every switch comment gives the on-resistance of the operating point at tt and at the
       worst corner, from bench switches (``signoff sim signoff/jorf.toml switches
       --schematic`` at every corner, every bit on). The C1 switches of both stages are the
       slowest, at 1.0 kOhm (stage 3) and 7.7 kOhm (stage 2) at fast_wcs_hot, which puts
       their zero at 0.7 GHz and 0.5 GHz with their units.
     - Own row ``pole_q`` at every corner over the sixteen codes: 2.58 % at tt and 4.15 % at worst (fast_hot).
   * - H6
     - ``make sim`` failed in a fresh clone, because it simulated the drawn stage without
       drawing it.
     - README's first command fails
     - ``make sim`` draws the layout first.
     - .ci/run runs ``make sim`` right after installing the packages, in a clean clone.
