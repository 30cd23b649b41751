# JORF

JORF is a fifth-order Butterworth low-pass channel filter with a 50 MHz -3 dB corner, for the
IF path of an automotive FMCW radar receiver between the mixer and the ADC. It runs from one
3.0 to 3.6 V rail over -40 to 125 C in IHP SG13G2 and contains no operational amplifier. Two
source-follower-coupled cells of sg13_hv PMOS followers, each follower's source tied to its
own n-well, realise the response. The third-order cell (jorf_stage3) holds the real pole and
the Q = 0.618 pair, and the second-order cell (jorf_stage2) the Q = 1.618 pair. A constant-gm
bias on rppd resistors makes follower gm track the resistor, so the corner depends on the
resistor and the capacitors only. Every capacitor is a cap_cmim bank trimmed by a static 3-bit
code, and code 3 is nominal.

```
                 TRIM2..0 (static pins, to every cap_cmim bank)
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

| Cell | Contents | Ports |
|---|---|---|
| jorf | top level, wires only | VDD VSS INP INN OUTP OUTN VCMI TRIM0 TRIM1 TRIM2 |
| jorf_stage3 | both halves of the third-order cell, C1, C2 and C3 banks | INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VBN VBNC VBP VDD VSS |
| jorf_stage2 | the second-order cell, C1 and C2 banks | as jorf_stage3 |
| jorf_bias | constant-gm beta multiplier on rppd, static start-up | VPB VDD VSS |
| jorf_mirror | cascode mirrors for the current-source gates | VPB VBN VBNC VBP VBPC VDD VSS |
| jorf_vcm | replica stack for the input common mode | VBP VBPC VCMI VDD VSS |

The followers run at gm/ID 9 and 60 uA (L = 0.45 um, gm 0.54 mS at tt). IB1 is a cascoded,
degenerated NMOS sink and IB2 a degenerated PMOS source, both built of 10 uA units mirrored
from the bias core. IB2 has no cascode because node Y leaves it too little voltage at fast and
hot corners, so the stages take no VBPC. The trim switches are sg13_hv NMOS devices driven
from TRIM0..2 at VSS or VDD. VCMI sits at the centre of the common-mode window,
VDD - 2 V1 - V3/2, and is the reference for the mixer's common-mode loop.

The netlists give every MOS device its finger count, from which the kit's model computes
junction areas and perimeters. Wire and n-well loads that a layout will add are estimated as
capacitors at each stage node (CW lines) until the layout is extracted.

## Results

From `signoff run signoff/jorf.toml`, schematic netlists, at tt (3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C, wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). Rows with supply and temperature
ends run at -40 and 125 C on 3.0 and 3.6 V at each corner. Nothing has been drawn or
extracted yet.

| Row | Limit | tt, schematic | Worst, schematic | Where |
|---|---|---|---|---|
| corner_trimmed | 45 to 55 MHz | 48.65 to 50.22 MHz | 52.31 MHz | slow_cold, -40 C, 3.6 V |
| peaking | at most 1 dB | 0.063 dB | 0.152 dB | fast_hot, -40 C, 3.0 V |
| rejection_200mhz | at least 45 dB | 56.3 dB | 54.9 dB | slow_cold, -40 C, 3.6 V |
| hd3 | at most -50 dBc | -58.9 dBc | -55.3 dBc | fast_hot, 125 C, 3.6 V |
| noise | at most 350 uVrms | 177 uVrms | 197 uVrms | fast_hot |
| power | at most 5.5 mW | 3.14 mW | | tt only |
| function_typical | 45 to 55 MHz | 49.94 MHz | | tt only, code 3 |
| function | -1 to 0.5 dB | -0.13 dB | -0.20 dB | fast_hot |
| stability | at most 18 % | 14.5 % | 17.0 % | fast_hot, code 0 |
| startup | at most 5 us | 0.09 us | 0.17 us | slow_cold |
| peaking_mismatch | at most 1 dB | 0.047 dB | | tt, 10 samples |
| model_corner | at most 3 % | open | | the model is not built |
| dynamic_range (stretch) | at least 66 dB | open | | the model is not built |

The project's own rows, from the plan review (doc/design_review.rst):

| Row | Limit | tt, schematic | Worst, schematic | Where |
|---|---|---|---|---|
| headroom | at least 50 mV | 69.6 mV (-40 C, 3.0 V) | 58.0 mV | fast_hot, 125 C, 3.6 V |
| noise_slow_hot | at most 350 uVrms | | 214 uVrms | slow_cold at 125 C, 3.0 V |
| startup_slow_ramp | at most 5 us | 0 us | 0 us | every corner |
| startup_supply_temp | at most 5 us | 0.09 us | 0.17 us | slow_cold, -40 C, 3.0 V |
| pole_q | at most 5 % | 9.2 % | | tt only, open |

![Response of the eight trim codes at tt](doc/ac_codes.png)

The plot is made by `make plots` (scripts/plot_ac.py) from the ac bench at tt on the
schematic. Large-signal sweeps too long for CI are in doc/sweeps.csv (`make sweeps`).

## Use

Tools that the machine must have: ngspice 45 with the OSDI models of the kit, the IHP SG13G2
kit under `$PDK_ROOT`, GNU make, Python 3 with pip, and `signoff`, the sign-off command.
`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. While
items stand in signoff/pending the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages and runs the ac bench at tt |
| `make test` | installs the Python packages and runs the pytest cases in tests/ |
| `make build` | extracts the gm/ID tables from the kit and compares them with tables/ |
| `make sizes` | prints the first-cut sizes, noise budget and common-mode window |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sweeps` | HD3 from 5 to 40 MHz and the 200 MHz blocker at the cold ends |
| `make plots` | the response plot of the eight codes, doc/ac_codes.png |

`.ci/run` does all of these in order, as CI does.

## Open items

signoff/pending lists what is not met or not built: the Verilog-A model and its rows, the
layout of the third-order stage and its trim bank, the faults that come with them, the
datasheet, and the change of Q over the trim codes.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block |
| benches/ | ngspice testbenches and the shared fixture (200 ohm a leg, 1 pF loads) |
| jorf/ | measurement code, the small-signal model and the command benches |
| scripts/ | gm/ID table extraction, first-cut sizing, sweep table |
| tables/ | gm/ID tables, generated by scripts/gmid_tables.py |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes, recorded sweeps |
| tests/ | pytest cases, their inputs and the planted faults |
