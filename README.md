# JORF

JORF is a fifth-order Butterworth low-pass channel filter with a 50 MHz -3 dB corner, for the
IF path of an automotive FMCW radar receiver between the mixer and the ADC. It runs from one
3.0 to 3.6 V rail over -40 to 125 C in IHP SG13G2 and contains no operational amplifier. Two
source-follower-coupled cells of sg13_hv PMOS followers, each follower's source tied to its
own n-well, realise the response. The third-order cell (jorf_stage3) holds the real pole and
the Q = 0.618 pair, and the second-order cell (jorf_stage2) the Q = 1.618 pair. A constant-gm
bias on rppd resistors makes follower gm track the resistor, so the corner depends on the
resistor and the capacitors only. Every capacitor is a cap_cmim bank trimmed by a static 4-bit
code, and code 8 is nominal. The sixteen codes span 1.98 in corner frequency, enough for the
process corners, the local spread and the drift after trim.

```
                 TRIM3..0 (static pins, to every cap_cmim bank)
                          |
 INP ----+----------------v--+     +-------------------+----> OUTP
         |  jorf_stage3      |---->|  jorf_stage2      |
 INN ----+  real pole and    |---->|  Q = 1.618 pair   |----> OUTN
         |  Q = 0.618 pair   |     |                   |  (1 pF ADC load each)
         +--------^----------+     +---------^---------+
                  |   VBN VBNC VBP           |
 +------------+   +-----------+--------------+
 | jorf_bias  |-->| jorf_mirror (cascode)    |-----> jorf_vcm ----> VCMI
 | const-gm,  |VPB+--------------------------+       (input common mode)
 | rppd,start |
 +------------+
```

## Blocks

| Cell | Contents | Ports | View in the benches |
|---|---|---|---|
| jorf | top level, wires only | VDD VSS INP INN OUTP OUTN VCMI TRIM0 TRIM1 TRIM2 TRIM3 | netlist |
| jorf_stage3 | both halves of the third-order cell, C1, C2 and C3 banks | INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBNC VBP VDD VSS | drawn (layout/jorf_stage3.py), extracted |
| jorf_stage2 | the second-order cell, C1 and C2 banks | as jorf_stage3 | schematic with wire estimates |
| jorf_bias | constant-gm beta multiplier on rppd, static start-up | VPB VDD VSS | schematic |
| jorf_mirror | cascode mirrors for the current-source gates | VPB VBN VBNC VBP VBPC VDD VSS | schematic |
| jorf_vcm | replica stacks and a unity-gain buffer for the input common mode | VBP VBPC VCMI VCMS VDD VSS | schematic |

The followers run at gm/ID 9. Stage 3's carry 60 uA (L = 0.45 um, gm 0.54 mS at tt). Stage 2's
carry 80 uA at the kit's shortest length, 0.4 um (gm 0.72 mS), because the high-Q pair's Q
rises with the corner frequency through their gate capacitance and the fast corners reach
90 MHz at code 0. IB1 is a cascoded, degenerated NMOS sink and IB2 a degenerated PMOS source,
both built of 10 uA units mirrored from the bias core, whose branches carry 40 uA. IB2 has no
cascode because node Y leaves it too little voltage at fast and hot corners, so the stages take
no VBPC. The trim switches are sg13_hv NMOS devices driven from TRIM0..3 at VSS or VDD.

VCMI is the reference for the mixer's common-mode loop. A divider between two replica stacks,
VDD - 3 V1 and VDD - V1 - V3, places it 0.70 of the way up, slightly above the centre of the
common-mode window and toward where HD3 is centred at the fast and hot corners. A unity-gain buffer
(PMOS pair, 60 uA) drives VCMI from that tap with about 2.5 kOhm of output impedance, so a
load of 2 uA moves it by about 6 mV. VCMS is the buffer's sense input, tied to VCMI in jorf.

The netlists give every MOS device its finger count, from which the kit's model computes
junction areas and perimeters. The third-order stage is drawn from the kit's PCells by a gdstk
script and extracted by signoff (capacitance only), and that netlist replaces its schematic in
every bench. doc/layout.rst gives the floorplan, the matching and the extracted node loads.
Stage 2 carries wire and n-well estimates (CW lines) scaled from the extracted stage 3 and its
own larger devices. Its pair sits a little below the prototype's Q, at 1.57 at tt, and the bank
weights hold both pairs' Q within 5 % over the sixteen codes at every corner. The trim bench
finds the code at 27 C and 3.3 V by successive approximation over the four bits, in four or
five ac runs where a scan would take sixteen.

## Results

The figures come from `signoff run signoff/jorf.toml` in a clean clone under `.ci/run`, with
jorf_stage3 as extracted from its layout and the other four blocks as schematics. It runs at tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs), fast_hot (ff, 3.6 V, 125 C, bcs) and two
crossings kept from `make crossings`: slow_bcs_hot (ss, bcs, 3.0 V, 125 C) and fast_wcs_hot
(ff, wcs, 3.6 V, 125 C). Rows with supply and temperature ends run at -40 and 125 C on 3.0 and
3.6 V at each corner. The rows model_corner and dynamic_range come from the model: the first
compares the Verilog-A model's corner with the transistors' at codes 0, 15 and the picked code,
and the second divides the model's output at 1 % THD by the transistors' integrated noise.
Every other figure is from the transistors.

| Row | Limit | tt, extracted stage 3 | Worst, extracted stage 3 | Where |
|---|---|---|---|---|
| corner_trimmed | 45 to 55 MHz | 49.85 to 51.33 MHz | 47.61 to 51.33 MHz | slow_cold, 125 C, 3.0 V; tt, -40 C, 3.6 V |
| peaking | at most 1 dB | 0.018 dB | 0.080 dB | fast_hot, -40 C, 3.0 V |
| rejection_200mhz | at least 45 dB | 56.4 dB | 56.2 dB | fast_wcs_hot, 125 C, 3.6 V |
| hd3 | at most -50 dBc | -62.8 dBc | -57.3 dBc | fast_wcs_hot, 125 C, 3.6 V |
| noise | at most 350 uVrms | 166.5 uVrms | 198.7 uVrms | slow_bcs_hot |
| power | at most 5.5 mW | 3.92 mW | | tt only |
| model_corner | at most 3 % | 0.28 % | 0.36 % | slow_cold |
| dynamic_range (stretch) | at least 66 dB | 72.7 dB | 69.7 dB | fast_wcs_hot |
| function_typical | 45 to 55 MHz | 48.30 MHz | | tt only, code 8 |
| function | -1 to 0.5 dB | -0.13 dB | -0.19 to -0.12 dB | fast_hot, slow_cold |
| stability | at most 18 % | 13.0 % | 15.8 % | slow_bcs_hot, code 0 |
| startup | at most 5 us | 0.05 us | 0.07 us | slow_cold |
| peaking_mismatch | at most 1 dB | 0.0002 dB | | tt, 10 samples, code 8 |

The project's own rows, from the reviews (doc/design_review.rst):

| Row | Limit | tt, extracted stage 3 | Worst, extracted stage 3 | Where |
|---|---|---|---|---|
| headroom | at least 50 mV | 67.8 mV | 53.9 mV | fast_wcs_hot, -40 C, 3.0 V |
| noise_slow_hot | at most 350 uVrms | | 201.2 uVrms | slow_cold at 125 C, 3.0 V |
| startup_slow_ramp | at most 5 us | 0 us | 0 us | every corner |
| startup_supply_temp | at most 5 us | 0.05 us | 0.07 us | slow_cold, -40 C, 3.0 V |
| overshoot_margin | at most 16.5 % | 13.0 % | 15.8 % | slow_bcs_hot, code 0 |
| pole_q | at most 5 % | 2.58 % | 4.15 % | fast_hot, over the sixteen codes |
| corner_trimmed_mismatch | 45 to 55 MHz | | 47.8 to 50.9 MHz | fast_hot, 6 samples, 125 and -40 C |
| offset | mean +-3 sigma within +-20 mV | -6.7 to 7.9 mV | | tt, 30 samples |
| hd2_mismatch | at most -50 dBc | -84.6 dBc | | tt, 10 samples |
| corner_spread | sigma/mean at most 0.05 | 0.034 | | tt, 30 samples, code 8 |
| vcmi_load | at most 10 mV | 5.2 mV | 5.8 mV | slow_cold, 125 C, 3.0 V |
| vcmi_impedance | at most 5 kOhm | 2.6 kOhm | 2.9 kOhm | slow_cold, 125 C, 3.0 V |
| vcmi_phase_margin | at least 60 degrees | 74.1 degrees | 72.5 degrees | fast_hot, -40 C, 3.6 V |
| vcmi_startup | at most 5 us | 0.05 us | 0.33 us | slow_cold, -40 C, 3.0 V |
| hd3_cm_low (pending) | at most -50 dBc | -55.2 dBc | -48.5 dBc, missed | fast_wcs_hot, 125 C, 3.6 V |
| hd3_cm_high (pending) | at most -50 dBc | -50.2 dBc | -47.3 dBc, missed | fast_wcs_hot, -40 C, 3.6 V |
| supply_rejection | at least 50 dB | 66.2 dB | | tt, 10 samples |

The trim code picked at 27 C and 3.3 V is 7 at tt, 4 at slow_cold and fast_wcs_hot, and 12 at
fast_hot and slow_bcs_hot, so every corner keeps at least three codes on either side for the
local spread. `make trim-mismatch` (doc/trim_mismatch.csv) ran 30 mismatch samples at every
corner, at -40 and 125 C: all 300 trimmed corners lie within 47.49 to 52.12 MHz, on codes 2 to
15.

`signoff run signoff/jorf_stage3.toml` (kind analog) ends SIGNOFF PASS: zero DRC violations in
the kit's KLayout deck, an LVS match, and its row stage3_corner (31.5 to 38.5 MHz) met at every
corner and end on the extracted stage: 34.08 to 36.26 MHz (35.43 to 36.26 MHz at tt). The
stage measures 138.4 um x 400.8 um (55,480 um2). The planted layout fault fails LVS.

The crossings of MOS and passive corners are recorded in doc/crossings.rst (on the previous
design with 3-bit banks, not rerun), and the layout in doc/layout.rst.

The datasheet, doc/datasheet.rst, gives the electrical characteristics with the run behind
each figure, the trim table, the common-mode levels and range, the large-signal limits against
frequency, the blocker limit, power at every corner, the model's agreement and the figure of
merit, with the plots that `make plots` draws.

![Response of the sixteen trim codes at tt](doc/ac_codes.png)

The plot is made by `make plots` (scripts/plot_ac.py) from the poles bench at tt with the
extracted stage 3.

## Use

Tools that the machine must have: ngspice 45 with the OSDI models of the kit, the IHP SG13G2
kit under `$PDK_ROOT`, KLayout with its Python module (`$PYTHON_EXE`, which instances the
kit's PCells), Magic and Netgen, OpenVAF, GNU make, Python 3 with pip, and `signoff`, the sign-off
command. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.
A row of signoff/pending under which a check fails turns the verdict into SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, draws jorf_stage3 and runs the ac bench at tt on its extraction, without mismatch samples |
| `make test` | installs the Python packages and runs the pytest cases in tests/ |
| `make build` | extracts the gm/ID tables from the kit and compares them with tables/, and compiles the Verilog-A model with OpenVAF into build/model/ |
| `make layout` | draws jorf_stage3 into build/gds/jorf_stage3.gds |
| `make sizes` | prints the first cut's sizes (3-bit banks, before the drawn stage), noise budget and common-mode window |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossings` | the shortest benches at ten crossings of MOS and passive corners, into doc/crossings.csv (about 30 minutes) |
| `make sweeps` | transistor HD3 of a 1.0 Vpp tone from 2 to 40 MHz and the 200 MHz blocker steps at every corner, into doc/sweeps.csv (about 25 minutes) |
| `make cmrange` | the input common-mode range around VCMI and the common-mode levels at every corner and supply end, into doc/cmrange.csv (about 40 minutes) |
| `make model-sweeps` | the model bench and the model's large-signal sweeps with their transistor check points at every corner, into doc/model.csv and doc/model_sweeps.csv (about 15 minutes) |
| `make trim-temperature` | the trimmed corner from -40 to 125 C at every corner, into doc/trim_temperature.csv |
| `make hd3-cm` | HD3 with the inputs 100 mV below and above VCMI at every corner and supply and temperature end, into doc/hd3_cm.csv (about 45 minutes) |
| `make trim-mismatch` | the trimmed corner over 30 mismatch samples at every corner, at -40 and 125 C on the corner's own supply, into doc/trim_mismatch.csv (estimated at about 90 minutes on 6 cores, from 320 runs of about 100 s each) |
| `make power-corners` | supply power at every corner and supply, into doc/power.csv |
| `make plots` | the datasheet's plots from the tables in doc/, the noise run at tt and the layout |

`.ci/run` installs the Python packages, runs `make sim` (the README's first command, which
draws the stage it simulates), builds the tables, the model and the layout, runs the pytest
cases, prints signoff/pending and runs `signoff run` on both configurations. In a clean clone
with an empty HOME it took 27 min 36 s on 8 cores with nothing else running, of which
signoff/jorf.toml's rows took 17.4 minutes and its three planted faults 8.2 minutes, and
signoff/jorf_stage3.toml 1.7 minutes. A second clean-clone run of the final tree took
29 min 56 s (rows 17.9 minutes, faults 9.4 minutes), so the run sits at the 30-minute aim
with no margin. The hd3 bench analyses one period of the 2 MHz tone
after one period of settling, at a 1 ns step, which reads within 0.01 dB of two periods at
0.5 ns and takes a third of the time.

## Open items

signoff/pending holds three items:

- The extraction of the drawn stage carries no n-well junction capacitance, which signoff's
  extraction does not give (a 'tool:' item). The stage3 bench stands in by adding estimates of
  those junctions and printing the corner with them, 0.1 to 0.5 % from the corner without.
- The own rows hd3_cm_low and hd3_cm_high (HD3 at most -50 dBc with the inputs 100 mV below
  and above VCMI) are missed at fast_wcs_hot: -48.5 dBc below VCMI at 125 C and 3.6 V, and
  -47.3 dBc above it at -40 C and 3.6 V (fast_hot reads -48.6 dBc there). Three attempts are
  recorded in doc/design_notes.rst. The stages' common-mode window at the fast corners is too
  narrow for the 1.0 Vpp tone 100 mV off VCMI on both sides at every end, and widening it means
  more VSG from stage-3 M3 with more IB2 current, which moves the drawn stage.

`signoff run --release` was not run on this tree.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block |
| benches/ | ngspice testbenches and the shared fixture (200 ohm a leg, 1 pF loads) |
| jorf/ | measurement code, the small-signal model, the command benches and the model's parameter extraction |
| model/ | the Verilog-A model of a cell half, compiled by OpenVAF in `make build` |
| layout/ | the gdstk layout of jorf_stage3: device rows, capacitor arrays, assembly, PCell writer |
| scripts/ | gm/ID table extraction, first-cut sizing, sweep and crossing tables, node capacitance, plots |
| tables/ | gm/ID tables, generated by scripts/gmid_tables.py |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | the crossing corners, added to signoff/jorf.toml for `make crossings` |
| doc/ | datasheet, design review, design notes, crossings, layout, recorded sweeps and tables, plots |
| tests/ | pytest cases, their inputs and the planted faults |
