JORF datasheet
==============

JORF is a fifth-order Butterworth low-pass filter with a 50 MHz -3 dB corner for the IF path
of an FMCW radar receiver, placed between the mixer and the ADC. It is built in IHP SG13G2
from two pseudo-differential cells of source-follower-coupled sg13_hv PMOS followers. The
third-order cell holds the real pole and the Q = 0.618 pair, and the second-order cell the
Q = 1.618 pair. A constant-gm bias on rppd resistors sets the followers' transconductance, so
the corner depends on the resistors and capacitors, and a static 4-bit code trims every
cap_cmim bank once at test. The filter contains no operational amplifier and no logic.

Every figure below names the run that made it and says whether it comes from the
transistors with the third-order cell as extracted from its layout (the other blocks as
schematics with estimated wire loads), or from the Verilog-A model. The corners are tt
(3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C), fast_hot (ff, bcs passives,
3.6 V, 125 C), slow_bcs_hot (ss, bcs, 3.0 V, 125 C) and fast_wcs_hot (ff, wcs, 3.6 V,
125 C). Rows that name supply and temperature ends run at -40 and 125 C and at 3.0 and 3.6 V
at each corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V analog rail
   * - VSS
     - ground
     - ground and substrate
   * - INP, INN
     - analog in
     - differential input, DC-coupled, common mode at VCMI; each pin is a follower gate
   * - OUTP, OUTN
     - analog out
     - differential output into the ADC, 1 pF a pin, common mode 0.49 to 0.65 V below VDD
       at each corner's own temperature
   * - VCMI
     - analog out
     - input common-mode reference for the mixer's common-mode loop, buffered, up to +-2 uA
       of load
   * - TRIM3, TRIM2, TRIM1, TRIM0
     - static in
     - trim code, binary, TRIM3 the most significant bit; VSS is 0 and VDD is 1, held for
       the life of the part

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Source resistance, each input
     -
     - 200
     - ohm
   * - Load capacitance, each output
     - 1
     - 1
     - pF

Stage 2's output capacitor includes this load. With less load the trim picks lower codes, and
the rejection at 200 MHz falls below the specification's 45 dB at slow_cold and fast_wcs_hot.

Electrical characteristics
--------------------------
The trim code is chosen at 27 C and 3.3 V for each corner, as at test, and held across
supply and temperature. Typical is tt at 3.3 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 24 24 9 9 9 8 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - -3 dB corner after trim
     - every corner and end
     - 47.61
     - 51.06
     - 51.33
     - MHz
     - row corner_trimmed, CI; typical at the picked code 7
   * - Passband peaking
     - every corner and end
     -
     - 0.01
     - 0.08
     - dB
     - row peaking, CI
   * - DC gain
     - step, every corner
     - -0.19
     - -0.13
     - -0.12
     - dB
     - row function, CI
   * - Rejection at 200 MHz
     - every corner and end
     - 56.2
     -
     -
     - dB
     - row rejection_200mhz, CI
   * - Stop-band notch
     - every corner and end
     - 133
     - 313
     - 348
     - MHz
     - trim bench, CI
   * - Stop-band floor above the notch, to 1 GHz
     - every corner and end
     -
     - -60.7
     - -53.7
     - dB
     - trim bench, CI
   * - HD3, 1.0 Vpp at 2 MHz
     - every corner and end
     -
     -
     - -57.3
     - dBc
     - row hd3, CI
   * - HD3, inputs 100 mV below VCMI
     - every corner and end
     -
     -
     - -48.5
     - dBc
     - own row hd3_cm_low, make hd3-cm
   * - HD3, inputs 100 mV above VCMI
     - every corner and end
     -
     -
     - -47.3
     - dBc
     - own row hd3_cm_high, make hd3-cm
   * - Output noise, 10 kHz to 50 MHz
     - every corner
     - 151.7
     - 166.5
     - 198.7
     - uVrms
     - row noise, CI
   * - Input level at 1 % THD, 2 MHz
     - every corner
     - 1.73
     - 2.07
     - 2.39
     - Vpp
     - model, bench model, CI
   * - Dynamic range at 1 % THD
     - every corner
     - 69.7
     - 72.7
     - 73.2
     - dB
     - model level over transistor noise, bench model, CI
   * - In-band IIP3, 1.9 and 2.1 MHz
     - 0.15 V 0-pk a tone, previous design
     - 30.3
     - 34.5
     - 35.3
     - dBm
     - model, make model-sweeps
   * - IIP3, 19 and 21 MHz
     - 0.15 V 0-pk a tone, previous design
     - 7.7
     - 9.6
     - 12.5
     - dBm
     - model, make model-sweeps
   * - Step overshoot
     - codes 0 and 15
     -
     - 13.0
     - 15.8
     - %
     - row stability, CI
   * - Bias start-up
     - 1 us ramp, every end
     -
     - 0.05
     - 0.07
     - us
     - row startup, CI
   * - Output offset
     - mean +-3 sigma, 30 samples, tt
     - -6.7
     -
     - 7.9
     - mV
     - own row offset, CI
   * - Supply rejection, 1 and 10 MHz
     - 10 samples, tt
     - 66.2
     -
     -
     - dB
     - own row supply_rejection, CI
   * - Supply power
     - tt, 3.3 V, 27 C
     -
     - 3.92
     -
     - mW
     - row power, CI
   * - Supply power
     - every corner and supply
     - 2.65
     -
     - 6.51
     - mW
     - make power-corners

The notch comes from the first followers' gate-source capacitance, which carries the input
forward to their sources (the dissertation "Power-Efficient and Scalable Sub-Micron Analog
Circuits", section 3.2.6). Above it the response flattens into a floor 54 to 65 dB down, which
an ADC sampling at a few hundred MS/s sees in its alias band. At tt the notch lies near 313 MHz
and the floor is -60.7 dB. At slow_cold and fast_wcs_hot, whose picked code 4 puts more of the
capacitance in the fixed parts, the notch falls to 133 MHz and the floor reaches -53.7 dB near
170 MHz, still 56 dB or more below DC gain at 200 MHz. The trim bench prints both at every
corner from the picked code's response, at 3.0 and 3.6 V and -40 and 125 C. At tt, HD3 of the
1.0 Vpp tone reads -62.8 to -75.3 dBc over the four ends, and the rejection at 200 MHz 56.4 to
57.9 dB.

IIP3 is given in dBm into 50 ohm of the source's differential amplitude, as the dissertation
"Power-Efficient and Scalable Sub-Micron Analog Circuits" quotes it in its Table 3.1. The
transistor runs of the same tone pairs read 0.7 to 1.3 dB lower (doc/model_sweeps.csv, on the
previous design). The offset, HD2 over mismatch (-84.6 dBc at worst of 10 samples) and the
spread of the untrimmed corner (sigma/mean 0.034 over 30 samples, which the trim absorbs) are
the project's own rows.

Trim
----
TRIM3..0 form a binary code from 0 to 15, and code 8 is nominal. Each code adds binary-weighted
units to all five capacitors of both cells at once, so the poles scale together, and the bank
weights hold either pair's Q within 5 % of its value at code 8 over the sixteen codes at every
corner (own row pole_q). The sixteen codes span 1.98 at tt, with steps from 7.7 % at the low
codes to 2.7 % at the high ones. The corners at tt come from the poles bench
(``signoff sim signoff/jorf.toml poles --corner tt``, extracted stage 3).

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Corner at tt (MHz)
     - 75.14
     - 69.78
     - 65.32
     - 61.99
     - 58.30
     - 55.32
     - 53.23
     - 51.03

.. list-table::
   :header-rows: 1

   * - Code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Corner at tt (MHz)
     - 48.28
     - 46.25
     - 44.46
     - 43.00
     - 41.49
     - 40.13
     - 38.95
     - 37.95

At test the code is found at 27 C and 3.3 V by successive approximation: each bit, from TRIM3
down, is kept while the corner is still above 50 MHz, and the code then taken is the nearer of
the last code above 50 MHz and the one after it. The pick error is at most half a step. The
codes that the trim bench picks at each corner, with their corners at 27 C and 3.3 V, are
given below (``signoff run signoff/jorf.toml``, trim bench, extracted stage 3). Each corner keeps
at least three codes on either side for the local spread, which ``make trim-mismatch``
(doc/trim_mismatch.csv) confirms over 30 samples at every corner: all 300 trimmed corners lie
within 47.49 to 52.12 MHz at -40 and 125 C, on codes 2 to 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - fast_hot
     - slow_bcs_hot
     - fast_wcs_hot
   * - Picked code
     - 7
     - 4
     - 12
     - 12
     - 4
   * - Corner at 27 C, 3.3 V (MHz)
     - 51.06
     - 48.65
     - 50.49
     - 50.32
     - 48.94

.. image:: ac_codes.png
   :width: 480

.. image:: corner_temperature.png
   :width: 420

The second plot gives the trimmed corner from -40 to 125 C at each corner, at 3.0 and 3.6 V,
with the code picked at 27 C and 3.3 V and held (``make trim-temperature``,
doc/trim_temperature.csv, extracted stage 3).

Common-mode levels
------------------
VCMI is made by replica stacks of the followers, VDD - 3 V1 and VDD - V1 - V3, whose divider
is tapped 0.70 of the way up, slightly above the centre of the input common-mode window, and a
unity-gain buffer drives it from that tap. It therefore moves with process, supply and
temperature, and the mixer's common-mode loop must take VCMI as its reference. The buffer holds
VCMI within 10 mV under a load of +-2 uA and has an output impedance of at most 5 kOhm and a
phase margin of at least 60 degrees at every corner and end (own rows vcmi_load,
vcmi_impedance and vcmi_phase_margin, CI). VCMI settles within 5 us of a 1 us supply ramp
(own row vcmi_startup).

The output common mode sits 0.49 to 0.65 V below VDD at each corner's own temperature. At a
junction temperature of -40 C the fast corners sit closer to VDD than this range, and tt a few
millivolts closer. The input range is the offset from VCMI over which every signal-path device
keeps VDS above vdss by 50 mV and HD3 stays at -50 dBc or better, with a 1.0 Vpp differential
signal on top, at code 8 (``make cmrange``, doc/cmrange.csv, extracted stage 3). The edges are
found to 25 mV. Headroom sets most edges: stage-3 M1 the low one and stage-2 M2 the high one.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - VCMI (V)
     - Output common mode (V)
     - Input range about VCMI (mV)
   * - tt, 27 C
     - 3.0 / 3.3 / 3.6
     - 0.930 / 1.225 / 1.520
     - 2.484 / 2.779 / 3.074
     - -200 to +75
   * - slow_cold, -40 C
     - 3.0 / 3.6
     - 0.775 / 1.364
     - 2.506 / 3.096
     - -275 to +75 / -275 to +75
   * - fast_hot, 125 C
     - 3.0 / 3.6
     - 1.092 / 1.682
     - 2.429 / 3.020
     - -100 to +75 / -100 to +100
   * - slow_bcs_hot, 125 C
     - 3.0 / 3.6
     - 0.734 / 1.319
     - 2.364 / 2.951
     - -225 to +125 / -200 to +150
   * - fast_wcs_hot, 125 C
     - 3.0 / 3.6
     - 1.224 / 1.815
     - 2.482 / 3.073
     - -75 to +50 / -75 to +50

With the full 1.0 Vpp signal, the window is narrowest at fast_wcs_hot, 125 C, where the input
common mode must stay within -75 to +50 mV of VCMI. ``make hd3-cm`` (doc/hd3_cm.csv) gives HD3
with both inputs 100 mV below and above VCMI at every corner and end. It holds -50 dBc
everywhere except at fast_wcs_hot below VCMI when hot (-48.5 dBc at 3.6 V, -49.9 dBc at
3.0 V) and at fast_wcs_hot and fast_hot above VCMI when cold (-47.3 and -48.6 dBc at -40 C and
3.6 V). A mixer whose common-mode loop can miss VCMI by 100 mV at the fast corners therefore
costs HD3 margin there, and the two own rows stand open (doc/design_notes.rst).

Large-signal limits
-------------------
The tables and plot of this section come from ``make model-sweeps`` and ``make sweeps`` on the
previous design, with 3-bit banks, stage 2 at three quarters of its present current and an
unbuffered VCMI at the window centre. They have not been rerun on the present design. The
followers carry the capacitor currents, so a tone near the corner can cut M1 off, and
at low frequency the output swing takes M1 into triode. The largest input falls with
frequency to a minimum near 30 MHz, where the output still passes most of the tone. The
model's 1 % THD level (``make model-sweeps``, doc/model_sweeps.csv) is:

.. list-table::
   :header-rows: 1

   * - Frequency (MHz)
     - 2
     - 5
     - 10
     - 15
     - 20
     - 30
     - 40
   * - Least input at 1 % THD, over the corners (Vpp)
     - 1.63
     - 1.47
     - 0.70
     - 0.57
     - 0.41
     - 0.34
     - 0.51
   * - At tt (Vpp)
     - 2.05
     - 1.74
     - 0.83
     - 0.68
     - 0.41
     - 0.37
     - 0.64

The transistors agree on the shape. With a 1.0 Vpp tone at code 3 they read HD3 of -51 dBc at
5 MHz, -40 dBc at 10 MHz and -24 dBc at 20 MHz at tt, and -42, -32 and -24 dBc at slow_cold
(``make sweeps``, doc/sweeps.csv). The strong returns of an FMCW receiver lie at low beat
frequencies, where the full 1.0 Vpp holds at every corner.

A blocker at 200 MHz is attenuated by 60 dB but still drives the first followers. The gain of
a small 2 MHz tone moves by no more than 0.1 dB under a 200 MHz blocker of up to 0.75 Vpp
differential at tt, slow_cold, fast_hot and slow_bcs_hot, and 0.5 Vpp at fast_wcs_hot
(``make sweeps``).

.. image:: hd3_model.png
   :width: 640

The plot gives the model's HD3 against amplitude at 2 MHz, HD3 of a 1.0 Vpp tone against
frequency, and the 1 % THD level against frequency, at each corner.

Power
-----
Power includes the bias and the common-mode reference with its buffer (``make power-corners``,
doc/power.csv, from the power bench at each corner's own temperature).

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - tt, 27 C
     - 3.55 mW
     - 3.92 mW
     - 4.28 mW
   * - slow_cold, -40 C
     - 2.65 mW
     - 2.92 mW
     - 3.20 mW
   * - fast_hot, 125 C
     - 5.12 mW
     - 5.64 mW
     - 6.16 mW
   * - slow_bcs_hot, 125 C
     - 5.40 mW
     - 5.95 mW
     - 6.51 mW
   * - fast_wcs_hot, 125 C
     - 3.83 mW
     - 4.22 mW
     - 4.61 mW

The power row of the specification (at most 5.5 mW) holds at tt, 3.3 V and 27 C. The current
follows the constant-gm bias, which rises with temperature and with low-resistance passives,
so the fast and hot corners draw up to 6.5 mW at 3.6 V. Stage 2's four-thirds current and the
VCMI buffer's 60 uA add 0.66 mW at tt to the previous design's 3.26 mW.

Supply rejection
----------------
A ripple on VDD reaches the differential output only through the mismatch of the halves. With
the inputs at VCMI through the 200 ohm legs, ten mismatch samples at tt put the differential
output 77.6 to 100.3 dB below the ripple at 1 MHz and 66.2 to 80.6 dB below it at 10 MHz
(``signoff sim signoff/jorf.toml supply --corner tt --samples 10``, extracted stage 3). The own
row supply_rejection holds the lesser of the two at 50 dB or more.

The output common mode follows VDD, as it must for PMOS followers referred to VDD: its gain
from VDD is -0.44 dB at 1 MHz and -0.22 to -0.31 dB at 10 MHz. The ADC's input common-mode
range must take the supply ripple with it.

Noise
-----

.. image:: noise_density.png
   :width: 420

The plot gives the differential output noise density at tt (noise bench, ``make plots``),
with the peak near the corner that the Q = 1.6 pair makes. Of the 166.5 uVrms at tt (code 7),
the largest single shares are stage-2 M1 (42.3 uVrms a half) and stage-2 M2 (18.2 uVrms a
half). The extracted stage 3 lists its devices finger by finger, at up to 24 uVrms a finger,
and its PMOS devices give 112 uVrms together. Stage 2's trim switches give 3.0 uVrms in all,
and stage 3's lose their names in the extraction.

Model
-----
The Verilog-A model (model/jorf_half.va, compiled by OpenVAF) is one half of a cell, written
in increments about its operating point. Each follower is a transconductance with quadratic
and cubic terms, cut off smoothly at its bias current and taken into a square-law triode
below its vdss. It has its output conductance (M1's with the curvature of its drain), the
current sources' output conductances, the capacitance between every pair of nodes in both
directions, each node's capacitance to ground, and each bank's switched part through its
switches' on-resistance. The model bench takes every parameter from ngspice runs of the
positive half of both cells at the run's corner, with the third-order cell extracted. Its
nets are held at the whole filter's operating point. The conductances and capacitances come
from the admittances at 100 kHz and 10 MHz, the curvature from DC sweeps of each gate, and
the bias and triode limits from the schematic's operating point, whose DC is that of the
drawn cell. No factor is fitted to the response.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Corner error at codes 0, picked, 15 (%)
     - 1 % THD level (Vpp)
     - Transistor THD there (%)
     - Output noise (uVrms)
     - Dynamic range (dB)
   * - tt
     - 7
     - +0.28, +0.13, +0.05
     - 2.07
     - 1.27
     - 167
     - 72.7
   * - slow_cold
     - 4
     - +0.36, +0.22, +0.07
     - 2.00
     - 1.18
     - 152
     - 73.2
   * - fast_hot
     - 12
     - +0.17, +0.33, +0.23
     - 1.88
     - 1.30
     - 189
     - 70.6
   * - slow_bcs_hot
     - 12
     - +0.34, +0.27, +0.15
     - 2.39
     - 1.26
     - 199
     - 72.3
   * - fast_wcs_hot
     - 4
     - +0.30, +0.11, +0.09
     - 1.73
     - 1.10
     - 193
     - 69.7

The figures come from bench model at each corner in ``signoff run signoff/jorf.toml``
(extracted stage 3). doc/model.csv and doc/model_sweeps.csv hold the previous design's
``make model-sweeps`` and have not been rerun. The dynamic range divides the model's output at its 1 % THD level, as rms,
by the transistors' integrated output noise at the same corner. The model reads HD3 of a
1.0 Vpp tone at 2 MHz 3 to 7 dB lower than the transistors of ``make sweeps`` (both on the
previous design). Its triode share is flat above vdss and only M1's output
conductance carries curvature, which is the likely cause, so the datasheet takes HD3 near
1 Vpp from the transistors.

Figure of merit
---------------
The dissertation "Power-Efficient and Scalable Sub-Micron Analog Circuits", section 3.4,
defines FoM_DR = DR + 10 log10(f_BW / (P_tot / N)), with the bandwidth in Hz, the power in W
and N poles. At tt, with DR 72.7 dB, f_BW 51.06 MHz (the picked code 7), P_tot 3.92 mW and
N = 5, JORF reads 180.8 dB.

.. list-table::
   :header-rows: 1

   * - Filter
     - Process
     - Order
     - Bandwidth (MHz)
     - Power (mW)
     - In-band IIP3 (dBm)
     - DR (dB)
     - FoM_DR (dB)
   * - JORF, tt (model DR and IIP3, transistor noise and power; IIP3 from the previous design)
     - SG13G2
     - 5
     - 51.1
     - 3.92
     - 34.5
     - 72.7
     - 180.8
   * - Table 3.1, this work of the dissertation
     - 0.18 um
     - 5
     - 20
     - 0.65
     - 28.8
     - 76.8
     - 188.7
   * - Table 3.1, the other filters compared there
     - 0.18 um to 65 nm
     - 3 to 7
     - 0.4 to 33
     - 0.62 to 19.1
     - 16 to 29.1
     - 63 to 80.8
     - 164.4 to 185.8

JORF spends more power per pole for its bandwidth than the dissertation's filter, because its
followers run at 60 and 80 uA for a 3.0 V rail and 125 C, and the constant-gm bias keeps gm at
the hot corner. Its dynamic range is set by M1 reaching triode, as the model and the transistors
agree.

Layout
------

.. image:: jorf_stage3_layout.png
   :width: 320

The third-order cell is drawn (138 um x 401 um) and signed off by ``signoff run
signoff/jorf_stage3.toml`` with zero DRC violations and an LVS match. doc/layout.rst gives the
floorplan and the extracted node loads. The n-well junction capacitance is absent from the
extraction, and the stage3 bench adds an estimate, which moves the filter's corner by 0.1 %
at tt.
