Design notes
============

Each entry is a failure met while bringing the filter up at the schematic level, with its
cause and the fix that went in. Figures come from ``signoff sim`` runs of the named bench.

Stage-1 C1 switches on node X
-----------------------------
With the C1 bank switches of stage 1 placed on the node X side, their channel and junction
capacitance added to node X, which has no drawn capacitor of its own and whose load moves
all three stage-1 poles through gm3. That load also changed with the code, which the bank
weights did not count. The switches now sit on the output side, where their capacitance adds to
C2 of stage 1. ``scripts/size.py`` counts it as 26 fF a least significant bit
(``SWITCH_FF_PER_LSB``).

Cascoded IB2 in the followers' headroom
---------------------------------------
IB2 feeds node Y, the output of the auxiliary follower M3, from VDD across only the VSG of
M2, about 0.6 V at ff and 125 C. A cascode took 0.25 V of that and left too little for the
source device's own saturation voltage and margin. IB2 is now one PMOS unit with an rppd resistor in its source (20 kOhm a unit),
which lowers its noise gm without a second device. The stages therefore have no VBPC port.
VBPC stays at the mirror's output because jorf_vcm uses it.

Model corner above the schematic's
----------------------------------
The small-signal model of ``jorf/smallsignal.py`` placed the corner 7.5 % above the
schematic's at code 3 with the first capacitor values, mostly from the gate capacitance of the
next follower and wiring that the model lumps into fixed node loads. ``size.py`` synthesises
the capacitors for a model corner raised by ``CORNER_CORRECTION``, read from the tt ac run.
The factor was set again (1.129) after the stage-2 change below. The model still has to be
replaced by the Verilog-A model of the filter.

Deck temperature under signoff
------------------------------
Decks that set ``.temp 27`` ran every corner at 27 C, and signoff rejected the runs. The
decks now carry no temperature and take it from signoff's header. Command benches write their
own temperature line for the trimmed runs, after the header's line is removed.

Pole fit on a rotated response
------------------------------
The pole fit divided the response by its first point to set the DC gain to one. That point
carries a small phase, so the normalised response no longer had real coefficients, and the
fit of an ideal fifth-order Butterworth placed the real pole 10 % high. A pytest case with the
ideal response showed it. The fit now solves for the DC gain together with the other
coefficients, and recovers the ideal poles within 0.1 %.

Overshoot at fast_hot, code 0
-----------------------------
The step bench read 18.2 % overshoot at fast_hot, code 0, against the 18 % limit. The pole
fit put the high-Q pair at Q = 1.79 at code 3 and 1.95 at code 0. The stage-2 x and y nodes
add excess phase that does not scale with the code. In this cell Q goes as the square root of
C2 over C1, so the first correction, which lowered C1, raised Q and the overshoot
(18.96 %). Raising stage-2 C1 by 10 % and lowering C2 by the same factor
(``C1_SCALE_STAGE2``) centred the pair at Q = 1.62 at code 3, and the overshoot at fast_hot
fell to 17.0 %. The change of Q over the codes remained, and was fixed later (below).

A dc sweep cannot show a dead start-up path
-------------------------------------------
A quasi-static supply sweep (``dc vdd 0 3.3``) was tried as a start-up check with no supply
slew. With the start-up injector disconnected it still reported the full core current,
because the operating point search of ngspice finds the running state by its own homotopy.
The check was dropped. The 10 ms supply ramp, whose displacement current is far below the
injector's, stands instead, and the planted fault fails it at tt and slow_cold.

Slow supply ramp started a dead core
------------------------------------
With the start-up injector disconnected and no bypass capacitors, the core still started at tt
(4.1 us after the 1 us ramp, and during the 10 ms ramp), through the gate and junction
capacitance of VPB and the cascode node, which held them below VDD as it rose. VPB and the cascode node are now bypassed to VDD with 0.6 pF each. They hold the PMOS
gate-source voltages of the core near zero on any ramp and keep supply steps out of the core
current.

Q of the pole pairs changes with the code
-----------------------------------------
The pole fit of the tt ac run shows the high-Q pair at Q 1.77 at code 0 and 1.53 at code 7,
9.2 % from its code-3 value, against the 5 % that the review asked for (row ``pole_q``).
Weighting every bank on its node's total capacitance removed the 1 pF ADC load from the
cause but not the spread. Single changes, each run once at tt with the poles bench, showed
that no one node carries it:

.. list-table::
   :header-rows: 1

   * - Change from the design
     - Q spread
   * - none
     - 9.2 %
   * - stage-2 IB2 raised from 15 to 22 units (y pole up)
     - 8.7 %
   * - stage-2 C1 switches 1.5 um to 6 um wide
     - 8.5 %
   * - 50 fF more at stage-2 node X
     - 8.2 %
   * - 50 fF more at stage-2 node Y
     - 10.4 %
   * - 50 fF more at stage-1 node X
     - 8.5 %
   * - 50 fF more at the stage-1 output
     - 8.9 %

None of these went in. The bank weighting below closed the row.

IB1 cascode in triode at slow MOS with bcs resistors, hot
---------------------------------------------------------
The crossing of the ss MOS corner with bcs resistors and capacitors at 125 C and 3.0 V put the
stage-3 IB1 cascode 37 mV into triode (headroom bench, ``make crossings``). The constant-gm
current follows the low resistor while the slow thresholds raise M2 and M3's VSG, so node X
falls. The unit's 15 kOhm degeneration dropped 0.23 V there. The degeneration of every sink
unit is now 7.5 kOhm (rppd 1 um x 29 um), and the VBNC generator's resistor is lowered by the
same 7.5 kOhm, so the main device keeps its VDS and the cascode gains the difference. The
least cascode margin over the crossings is now 62 mV, and IB1's noise gm rises from 36 to
50 uS a unit, which the noise rows absorb.

VCMI off the window centre at fast MOS with wcs resistors, hot
--------------------------------------------------------------
At ff with wcs passives, 125 C and 3.6 V, stage-3 M1 on the low input peak had 19 mV of
headroom while stage-2 M2 on the high peak had 120 mV, so VCMI sat about 50 mV below the
window centre. Two causes added up. The source unit feeding the midpoint and the sink below
the last diode never carried exactly the same current, and their difference flowed into the
200 kOhm divider, so VCMI moved with supply at 0.955 V/V and with the MOS corner. VCMI is
now the tap of a divider between two replica stacks, VDD - 3 V1 and VDD - V1 - V3, which no
other current loads, and the tap sits at 0.55 of the way from the first to the second. The
least headroom over the ten crossings is 62 mV.

Q of the pole pairs changes with the code, fixed
------------------------------------------------
The high-Q pair's Q ran from 1.77 at code 0 to 1.53 at code 7. The stage-2 node X and Y
poles stay put while the trim moves the main poles, so their excess phase is largest at the
small codes. Stage 2's C2 bank now spans a wider ratio than its C1 bank (1.87 against 1.46
over the codes, the product unchanged), so C2/C1 falls toward code 0 and cancels the rise.
The high-Q pair now reads 1.611 to 1.620 over the codes at tt, ``pole_q`` is 2.9 % (the low-Q
pair of stage 3 sets it), and the step overshoot at code 0 is 15.2 % at fast_hot, against
17.0 % before. The trim span of the corner fell from 1.61 to 1.50, because the old span was
partly the Q error.

Corner spread over mismatch from the bias core
----------------------------------------------
With ten mismatch samples at tt the untrimmed corner at code 3 spread with a sigma of 5.4 %,
and every sample's corner followed its core current, which spread by 3.3 %. The threshold
mismatch of the core pair across the 0.16 V on its resistor set it. The core branches are now
four times wider at the same current density (40 uA, resistor 4 um wide), which halves the
threshold mismatch and leaves the mirror copies unchanged. The core current spread fell to
2.0 % and the corner's to 3.5 % (30 samples).

Corner low and poles split on the first extraction
--------------------------------------------------
The first extraction of the drawn stage moved the corner at code 3 from 49.5 to 46.8 MHz at
tt, and the pole fit put the stage-3 real pole near 95 MHz with the low-Q pair at 40 MHz. Node
X carried 39 fF to ground against the 15 fF estimate. A load Cx at X raises the stage's
second- and third-order coefficients by about Cx/C2 while the first-order one stays, so
shrinking C1, which was tried first, restored the corner but left 0.34 dB of peaking. C2 was
then cut from 13 to 12 fixed units, and C3 from 8 to 7 (its 4.97 um unit cannot shrink,
because the array's tracks run under the units). Scaling C1 and C2 units to 13.32 and 6.89 um
brought the corner to 49.3 MHz with 0.07 dB of peaking.

TopMetal1 spines on X and Y
---------------------------
The C1 and C3 arrays first joined their top plates with TopMetal1 spines. Magic's extraction
gives TopMetal1 sidewalls 162 aF/um, and X read 24.6 fF from the array alone, with 10.9 fF
between XP and XN. The top-plate nets now come down on 0.3 um Metal4, and the quadrants of
each array are 4 um apart, which took X to 22.1 fF and the coupling to 2.9 fF.

Noise bench stopped on the extracted stage
------------------------------------------
The noise bench failed with "noise density is zero over the band" once stage 3 was
extracted. The dummy devices of the drawn stage have every terminal on one net and make no
noise, and the per-device integration treated an all-zero density as a broken record. A
device whose density is zero everywhere now counts as a zero share, while a zero total still
fails. The stage-3 trim switches lose their names in the extraction, so ``switch_noise_uvrms``
covers stage 2's switches only.

Overshoot margin lost with the extracted wire loads
---------------------------------------------------
Raising stage 2's wire and well estimates to the extracted stage 3's figures took the step
overshoot at the ss_bcs crossing, -40 C, 3.0 V, code 7, to 16.7 %, past the 16.5 % of the own
row ``overshoot_margin``. Adding back the eighth C3 unit made it worse (16.6 %), and so did
shrinking the stage-3 C1 and C2 units to raise the corner (16.8 %): the overshoot grows as
stage 3's poles move up against stage 2's. Stage 2 was instead made faster against stage 3
and its Q lowered. Its C1 and C2 are scaled to 0.94 of their size, the fixed part of C2
taking the share of the 1 pF ADC load, which does not scale, and its C2/C1 ratio is 6 % lower.
The high-Q pair reads Q 1.57 at tt, the overshoot at that crossing is 14.2 %, and the corner
at code 3 is 48.9 MHz with 0.03 dB of peaking.

Model corner high at code 7 without the banks' switches
-------------------------------------------------------
The first model read the node capacitances at 10 MHz as plain capacitors. Its corner agreed
with the transistors within 0.4 % at code 0 but read 1.8 % high at tt and 4.1 % high at
fast_wcs_hot (125 C, 3.6 V) at code 7, which missed model_corner. The loss that the held
block showed between 100 kHz and 10 MHz grew with the code, so the switched capacitors reach
their nodes through the trim switches' on-resistance, which rises at 125 C (about 150 ohm for
stage 3's seven C1 units there). The model now carries each bank's switched part in series
with a resistance, both measured against the same block at code 0, and the error is 0.2 to
0.4 % at codes 0, 7 and the picked code at every corner.

Model fault too weak as one IB1 unit left out
---------------------------------------------
The model takes every parameter from the positive halves, so a slip in one half shows as a
difference between the model and the transistors, whose differential response averages the
halves. Leaving out one of the six IB1 units of stage 2's negative half, the first planted
slip tried, raised the model error at tt only to 1.4 to 2.4 % (codes 0, 2 and 7, code 2
picked), because the averaging of the halves halves the shift, so the fault was not caught. The planted
slip is now a transposed length of the negative half's fixed C1 in stage 2 (32.66 um for
23.66 um). At tt it takes the model error at codes 0, 1 (now picked) and 7 to 7.8, 7.2 and 5.3 %.

Model IIP3 high without M1's drain curvature
--------------------------------------------
With only the gate curvature of each follower, the model read in-band IM3 of -86.7 dBc at tt
for two 0.15 V tones at 1.9 and 2.1 MHz, against -79.7 dBc on the transistors, an IIP3 3.5 dB
too high. M1's VSD follows the output while its drain on X stays nearly still, so its output
conductance is swept by the full signal. The x sweep of the held block already gives M1's
current against its drain, and its quadratic and cubic terms now enter the model. IM3 reads
-81.9 dBc at tt, and the model's IIP3 lies 0.7 to 1.3 dB above the transistors' at every
corner (``make model-sweeps``).

Two-tone measurement on the spacing
-----------------------------------
The first ``make model-sweeps`` stopped at its two-tone step with "the tones are not whole
multiples of their spacing": 1.9 and 2.1 MHz are 0.2 MHz apart but share a period of 10 us
only. The measurement now takes the largest frequency of which both tones are multiples
(0.1 MHz for this pair) and analyses one such period, and a test checks both pairs.

Stage-2 C2 too small for the four-bit span
------------------------------------------
The first four-bit sizes kept each capacitor's share of the corner span as in the 3-bit banks
and stretched it over sixteen codes. Stage 2's C2 bank, which spans a wider ratio than C1 to
hold Q, then needed a code-0 node of 0.96 pF, below the 1 pF ADC load and the 0.14 pF of wiring
and wells that it must contain. Stage 2's transconductance was raised by four thirds (eight
IB1 and twenty IB2 units a half, followers four thirds wider at the same density) and every
stage-2 capacitor scaled with it, so the drawn C2 keeps about 0.2 pF at code 0. The filter
draws 0.46 mW more at tt.

Q of the high-Q pair over sixteen codes at the fast and slow corners
--------------------------------------------------------------------
Bank weights that held the high-Q pair flat over the codes at tt (1.51 to 1.56 with the
schematic estimates) let it rise 6.9 % from code 8 to code 0 at fast_hot, where code 0 puts
the corner at 87 MHz. The rise grows faster than the corner frequency and comes from the
stage-2 followers' own gate capacitance: with their length at 0.6 um the rise at fast_hot was
10.5 %, and changes of 25 to 50 % in the stage-2 X, Y and switch loads moved it by less than
0.5 points. A compensation fixed in the bank weights cannot follow it, because the corner
frequency of each code differs by 1.5 times between slow_cold and fast_hot. The stage-2
followers now have the kit's shortest length, 0.4 um, at the same W/L, which took the rise
at fast_hot to 4.4 %, and the C2 bank's tilt against C1 was set between fast_hot and
slow_cold rather than at tt. Lower gm/ID in stage 2 (40 um wide followers) took another half
point off in one run with the schematic estimates, and was not taken, because it raises the
followers' VSG inside the common-mode window, for which it was not run. Row ``pole_q`` (now at every
corner over the sixteen codes, bench poles) reads 2.96 % at tt and 4.00 % at worst
(slow_cold).

First four-bit sizes slow and short of span on the drawn stage
--------------------------------------------------------------
Sizes fitted on the schematic, with the extracted node loads of the provisional drawing added
as capacitors to ground, put the corner at code 8 at 45.2 MHz on the drawn stage against 49.5
MHz expected, with a span of 1.81 against 1.92 and Q of the high-Q pair 7.7 % low at code 0.
The bottom-plate nets of the bank units carry 1.7 fF (C3) to 4.4 fF (C1, C2) a unit to VSS,
which stay on the node through the off switch's junction, and X couples 89 fF to the output
and the C1 bank nets. None of that was in the estimates. The fixed parts were cut to 9, 6
and 7 units and the unit sides fitted with the layout drawn and extracted at every step, at
tt, fast_hot and slow_cold.

Overshoot at code 0 on the fast corners
---------------------------------------
With the first fitted sizes the step bench read 17.1 % overshoot at slow_bcs_hot and 16.9 % at
fast_hot, both at code 0, where the corner lies near 88 MHz, against the 16.5 % of the own row
``overshoot_margin`` (stability, at most 18 %, held). The stage-2 C2 tilt that holds the high-Q
pair's Q at slow_cold also lets it rise at code 0 on the fast corners, and the low-Q pair sat at
Q 0.67 there. Each tenth of the C2 tilt moved the overshoot at fast_hot, code 0, by 1.6 points,
and a smaller tilt alone broke ``pole_q`` at slow_cold (-7.8 % with none). The overshoot was
read from the ac runs of the sizing loop by an inverse transform, within 0.15 points of the
step bench. Stage 3's C2 was cut from six fixed units to five, which lowers the low-Q pair's Q
by 2 %, and the stage-2 tilt was eased by three hundredths. The step bench now reads 15.8 % at
worst (slow_bcs_hot, code 0) and ``pole_q`` 4.2 % at worst (fast_hot).

Buffer pair in triode at slow MOS with bcs resistors, hot
---------------------------------------------------------
The first VCMI buffer loaded its PMOS pair with an NMOS mirror of 4 um by 2 um devices. At
slow_bcs_hot, 125 C and 3.0 V, the tail carries 91 uA, the mirror diode needed 1.39 V of VGS,
and the pair device on the diode side kept 0.05 V of VSD (0.15 V into triode) with the tap at
0.697 V. VCMI sat 87 mV above the tap and the output impedance rose to 4.88 kOhm, a 9.8 mV
shift for 2 uA (vcmi_load bench). The mirror devices are now 20 um wide (and 2 um long, as
below), which holds their VGS at 0.92 V there and leaves the pair 0.29 V of margin.

Systematic offset of the VCMI buffer
------------------------------------
The buffer's output side holds VCMI (up to 1.79 V) on its mirror device and its pair device,
while the diode side sits at one NMOS VGS, about 1 V lower. With a 0.45 um pair and a 1 um
mirror, the channel-length modulation of that step made an offset of -13.4 mV at fast_wcs_hot,
125 C and 3.6 V (vcmi_loop bench), against +2.0 mV at slow_bcs_hot, 125 C and 3.0 V, and the
headroom row fell from 62.2 to 53.8 mV there. The mirror is now 2 um long and the pair 1 um
long at twice the width, which brings the offset to -4.2 to +1.5 mV over the corners and ends
and the headroom row back to 58.0 mV.

Buffer phase margin lost to the divider tap
-------------------------------------------
The 1 um pair first gave a phase margin of 60.7 degrees at fast_wcs_hot, 125 C and 3.6 V
(vcmi_loop bench), and a 2 pF output capacitor lowered it to 57.7 degrees instead of raising
it. The tap behind the pair's gate has about 100 kOhm of source impedance, so above a few MHz
the pair's gate-source capacitance made the tap follow the tail node, the diode-side device
stopped conducting signal and the loop lost half its gain, with a pole-zero pair near the unity
gain frequency. A 1 pF capacitor now holds the tap to VDD, which the window follows as well.
The output capacitor is 1 pF again and the phase margin is 73 to 77 degrees at every corner and
end.

HD3 below VCMI at fast MOS, hot
-------------------------------
With the inputs 100 mV below VCMI, HD3 of the 1.0 Vpp, 2 MHz tone misses -50 dBc at
fast_wcs_hot, 125 C (-45.9 dBc at 3.6 V, -47.2 dBc at 3.0 V) and at fast_hot, 125 C and 3.6 V
(-48.8 dBc), while 100 mV above VCMI it is -62.5 dBc or lower everywhere (``make hd3-cm``,
doc/hd3_cm.csv). The low side is limited by stage-3 M1, which reaches triode on the negative
input peak. At fast_wcs_hot, 125 C and 3.6 V, with VCMI still taken straight from the divider
tap, the hd3 bench with both inputs moved off VCMI reads -46.5, -52.2, -57.6, -62.2, -64.4, -60.2 and -51.6 dBc from -100 to +200 mV in 50 mV
steps, so HD3 is centred about 70 mV above VCMI and holds -50 dBc at +-100 mV only for a VCMI
28 to 110 mV higher. The own row ``headroom`` there reads 62.2 mV at VCMI, 48.1 mV at +25 mV
and 22.8 mV at +50 mV (stage-2 M2), and 13.9 mV at -50 mV (stage-3 M1), so it holds 50 mV
only within about -2 to +23 mV. The two ranges do not overlap, and no VCMI level meets both at
that end. VCMI is left at the tap of the replica divider, the headroom row's worst is 58.0 mV,
and the rows ``hd3_cm_low`` at fast_wcs_hot and fast_hot stay missed. The fix lies in the
stages' common-mode window at fast MOS and 125 C, not in jorf_vcm.

HD3 below VCMI with the new stage 2
-----------------------------------
The four-thirds stage 2 with 0.4 um followers (above) widened the window on its high side: at
fast_wcs_hot, 125 C and 3.6 V the headroom bench reads 95 mV for stage-2 M2 at VCMI, against
48 mV at +25 mV before. HD3 with both inputs moved off VCMI there reads -45.4, -50.9, -55.5,
-57.9, -56.1, -51.8 and -50.0 dBc from -100 to +200 mV in 50 mV steps (hd3.sp, code 4), so the
-50 dBc window runs from about -55 to +200 mV. Two changes were tried against it.

The divider tap was moved from 0.55 to 0.70 of the way from the VDD - 3 V1 stack to the
VDD - V1 - V3 stack, which raises VCMI by 28 mV at fast_wcs_hot, 125 C and by up to 75 mV at
the cold corners, where the stacks lie further apart. Row ``hd3_cm_low`` at 125 C and 3.6 V now
reads -48.5 dBc at fast_wcs_hot (from -45.4 dBc), -50.7 dBc at fast_hot (from -48.2 dBc) and
-55.2 dBc or lower elsewhere, ``hd3_cm_high`` -53.7 dBc at worst, and the headroom row 53.9 mV at
worst (fast_wcs_hot, -40 C, 3.0 V, stage-2 M2). This change was kept.

Stage-2 M1 was made 1.5 times wider on the old tap, to lower the stage-2 output and give
stage-2 M2 more room. Its margin rose from 95 to 144 mV, but the HD3 window then closed on its
high side (-49.1 dBc at +150 mV, -45.6 dBc at +200 mV) and spanned only about 195 mV, less than
the 200 mV that the two rows need together. This change was not kept.

``make hd3-cm`` on the kept design (doc/hd3_cm.csv) then showed the other side of the trade.
The tap's shift grows with the spacing of the two stacks, which is widest when cold, so VCMI
sits about 60 mV higher at -40 C, where HD3 is centred lower. With the inputs 100 mV above
VCMI at -40 C and 3.6 V it reads -47.3 dBc at fast_wcs_hot and -48.6 dBc at fast_hot, against
-55.8 dBc or lower on the old tap. Below VCMI at 125 C it reads -48.5 dBc (3.6 V) and -49.9 dBc
(3.0 V) at fast_wcs_hot. A tap between the two would share the miss between the ends. A shift
that grows with temperature, such as a deliberate offset in the buffer, would follow the
centre of HD3, but at fast_wcs_hot, 125 C the headroom row leaves only 37 mV of room above the
old tap at 3.0 V (stage-2 M2), while the low side needs 45 mV at 3.6 V (the scan above).

``hd3_cm_low`` (hot) and ``hd3_cm_high`` (cold) stand in signoff/pending with their best
figures, and CI runs each at the end that binds it, 125 C and -40 C at 3.6 V. Together with
the level study above, three attempts are recorded. Widening the window needs more VSG from
stage-3 M3 (lower X) with more IB2 current to hold gm3, which moves the drawn stage.

Model bench stopped on the buffered VCMI
----------------------------------------
The first clean-clone sign-off run after the VCMI buffer went in gave no value for
``model_corner`` at any corner: the model's block deck instanced jorf_vcm with its old five
ports, and ngspice stopped on the sixth, the buffer's sense pin. The planted model fault was
then reported as unable to catch anything, because its row failed without it. The block deck
now ties the sense pin to VCMI, as the top cell does, and the next run reads 0.28 % at tt and
0.36 % at worst, with the fault caught at every corner.
