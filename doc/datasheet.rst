.. ----------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the temperature-to-frequency macro
.. ----------------------------------------------------------------------------

=====================================================
cumcount_tempsense: Temperature-to-Frequency Sensor
=====================================================

1. Design
=========

The macro turns temperature into a frequency. A PTAT current is made by
forcing the base-emitter voltage difference of two npn13G2 groups across an
rhigh resistor, copied through a segmented trim mirror onto a 15.2 pF
cap_cmim capacitor, and the capacitor is reset each time its voltage reaches
the platform's reference VREF. The ramp frequency is

    f = 1 / (C VREF / I_osc + t_o),    I_osc = G u,    u = I1 / 400,
    G = 776 + 224 RANGE + CODE,        I1 = (dVBE + IB_B R2) / R1

where t_o is the comparator delay plus the reset time and I1 is QA's
emitter current (section 4). OSC is the ramp divided by two, a square
wave of about 25.0 kHz at 37 C for the typical part's G of 1,504 (RANGE 3,
CODE 56), rising by about 0.57 %/C. Mid code (RANGE 3, CODE 128) is
G = 1,576, 4.8 % above it. After a one-point
trim at 37 C and 1.2 V every part is read through one fixed nominal
frequency-to-temperature curve (``model/nominal_curve.csv``).

The PTAT core is drawn, and every whole-circuit figure below simulates its
C-only extraction with the trim mirror, comparator and oscillator as
schematics carrying estimated wire loads. Block figures say which they
use. Each figure names the bench that made it, run by ``signoff run`` on
``signoff/tempsense.toml`` unless another configuration is named.

.. image:: nominal_curve.png

2. Ports
========

The top level, ``spice/tempsense.spice``, has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREF
     - input
     - threshold reference from the platform, 0.50 V, gate load only
   * - RANGE2 to RANGE0
     - input
     - coarse trim, 224 units a step, static while the sensor runs
   * - CODE7 to CODE0
     - input
     - fine trim, one unit a step, static while the sensor runs. CODE4 to
       CODE0 are binary weighted, and CODE7 to CODE5 select seven 32-unit
       banks through a thermometer decoder inside the trim mirror
   * - OSC
     - output
     - square wave at half the ramp frequency, 50 % duty

The operating conditions are below. Every row of section 3 holds over
them unless it names a narrower condition.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply VDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - 0 C
     - 37 C
     - 70 C
   * - Reading range after the trim
     - 30 C
     -
     - 45 C
   * - VREF from the platform
     - 0.495 V
     - 0.50 V
     - 0.505 V
   * - VREF temperature coefficient, 30 to 45 C
     - -30 ppm/K
     -
     - +30 ppm/K
   * - VREF noise, 0.01 to 100 Hz
     -
     -
     - 10 uV rms
   * - CLK_REF from the platform, for the trim search and readings
     -
     - 2.000 MHz
     -
   * - Change of CLK_REF between the trim and a reading
     - -100 ppm
     -
     - +100 ppm
   * - Trim temperature and supply
     -
     - 37 C, 1.20 V
     -

f follows 1/VREF, and a reading counts OSC against CLK_REF, so both
references read as temperature. A static error of either is part of what
the trim takes out, as long as it is the same at the trim and at the
reading. ``trim_reach_vref`` (``signoff/reference.toml``) shows the span
holding with VREF at 0.495 V at slow and 0.505 V at fast. Near 37 C the
nominal curve rises by 0.568 % a degree, so one ppm of f moves the reading
by 1.76e-4 C. The reading errors for each unit of the references, and for
the limits above, are below (from the nominal curve,
``model/nominal_curve.csv``).

.. list-table::
   :header-rows: 1

   * - Reference term
     - Reading error a unit
     - At the limit above
   * - VREF temperature coefficient, read at 45 C after the 37 C trim
     - 0.0014 C per ppm/K
     - 0.042 C
   * - VREF noise, averaged over one 10 ms reading
     - 0.00035 C per uV rms
     - 0.0035 C rms
   * - CLK_REF change between the trim and a reading
     - 0.00018 C per ppm
     - 0.018 C

3. Characteristics
==================

The first table gives the specification's rows and the project's
whole-circuit rows on transistors. Corners are tt (tt, 1.20 V, 37 C), slow (ss, 1.08 V,
0 C, hbt wcs, res bcs, cap bcs) and fast (ff, 1.32 V, 70 C, hbt bcs, res
wcs, cap wcs). Rows at 37 C run at 37 C with each corner's process and
supply. A range is the spread of the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - Frequency at 37 C, mid code, against 25 kHz, ten samples
     - within 25 %
     - -5.4 to +9.2 %
     - +40.3 to +61.4 %
     - -31.4 to -20.6 %
     - whole
   * - Margin of 25 kHz inside the lowest and highest code at 37 C, ten
       samples, least
     - at least 0 %
     - 46.0 %
     - 20.2 %
     - 12.8 %
     - whole
   * - Supply current, 1.2 V, 37 C, mid code (G = 1,576)
     - 3.0 uA
     - 2.54 uA
     -
     -
     - whole
   * - Frequency change with supply, 1.08 to 1.32 V, 37 C
     - 1 %/V
     - 0.21 %/V
     - 0.004 %/V
     - 0.44 %/V
     - supply
   * - Steady ramp after a 10 us supply ramp, RAMP empty and charged
     - 100 us
     - 55.3, 55.2 us
     - 52.6, 52.6 us
     - 70.8, 69.9 us
     - startup
   * - PTAT loop phase margin
     - 45 deg
     - 52.3 deg
     - 54.5 deg
     - 52.0 deg
     - loop
   * - Largest reading error at 30, 37 and 45 C after an exact gain trim
       at 37 C and 1.2 V, read at the corner supply
     - 1.0 C
     - 0.002 C
     - 0.020 C
     - 0.096 C
     - reading
   * - Same, five mismatch samples, largest
     - 1.0 C
     - 0.12 C
     - 0.12 C
     - 0.21 C
     - reading

In the start-up row, steady means that every later ramp period is within
0.1 % of the final one. The 100 us limit is counted from the supply
reaching its level. The figures in this table are counted from the start
of the 10 us ramp, so they include the ramp.

The rows judged on the model, the trimmed part and the trim search's logic
are below. Sections 8 to 10 give their details.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - Largest reading error from 30 to 45 C and 1.08 to 1.32 V after the
       37 C trim at 1.2 V, nominal part and ten samples (model)
     - 1.0 C (stretch 0.5 C)
     - 0.42 C
     - 0.33 C
     - 0.41 C
     - model
   * - Reading error from the copy path's drift, nominal part (model)
     - 0.10 C
     - 0.015 C
     - 0.006 C
     - 0.051 C
     - drift
   * - Sigma over ten samples of the copy path's drift share (model,
       project row ``copy_drift_mismatch``, open)
     - 0.05 C
     - 0.080 C
     - 0.076 C
     - 0.072 C
     - model
   * - Resolution of a 10 ms reading from 1 Hz, estimate from .noise
       (model)
     - stretch 0.05 C rms
     - 0.046 C
     - 0.046 C
     - 0.047 C
     - model
   * - Model's frequency slope from 30 to 45 C against the transistors
     - 3 %
     - -0.57 %
     - -0.50 %
     - -0.60 %
     - agreement
   * - Reading at 30, 37 and 45 C with the code that the search found
       (transistors)
     - 1.0 C
     - 0.025 C
     -
     -
     - trimmed
   * - Failures of the self-checking search bench, 55 cases
     - 0
     - 0
     -
     -
     - logic
   * - Output bits unknown after reset
     - 0
     - 0
     -
     -
     - logic
   * - Violations after routing, and worst setup and hold slack at the
       slow and fast Liberty with a 5 % derate
     - 0, 0 ns
     - 0 violations, setup 9.71 and 9.88 ns, hold 0.30 and 0.12 ns
     -
     -
     - flow

The untrimmed frequency cannot stay within 25 % at slow and fast, where the
kit's rhigh and cap_cmim corners move it by about 1.48 and 0.73. The row
is reported as unmet and out of reach, with one record for each of its
three attempts in ``doc/attempts/`` (``doc/design_review.rst``, section
6), and the trim reach row shows that every sample can still be trimmed
to 25 kHz. The tt reading error is near zero by construction,
because the nominal curve comes from the typical schematic.

The supply current at mid code is given below for each corner, so that a
platform can budget it. The specification states 3.0 uA at typical only.
Nominal figures come from ``whole`` without mismatch at 0, 37 and 70 C,
and the ranges from its ten mismatch samples at 37 C in the CI run
(extracted core, other blocks schematic). The slow corner's rhigh sits at
its low end (res bcs), which raises I1 and every current copied from it.

.. list-table::
   :header-rows: 1

   * - Supply current, mid code
     - tt
     - slow
     - fast
   * - Nominal, 0 C
     -
     - 2.68 uA
     - 1.70 uA
   * - Nominal, 37 C
     - 2.54 uA
     - 3.33 uA
     - 2.12 uA
   * - Nominal, 70 C
     -
     - 3.99 uA
     - 2.60 uA
   * - Ten samples, 37 C
     - 2.35 to 2.64 uA
     - 3.06 to 3.45 uA
     - 1.97 to 2.20 uA

OSC periods that begin within 100 us of the supply reaching its level are
not valid. The divider flop and the trim mirror's gate line start in no
defined state, so the first periods run up to 2 % short, and the start-up
row bounds the time until every period is steady. A trim search or a
reading must discard them.

``make sweep`` (``benches/sweep.py``) runs the ``whole`` bench at each
corner from 0 to 70 C at mid code, without mismatch, and writes
``doc/sweep_temperature.csv``. Its frequency and supply current (extracted
core, other blocks schematic) are below.

.. list-table::
   :header-rows: 1

   * - Temperature
     - f, tt
     - f, slow
     - f, fast
     - IDD, tt
     - IDD, slow
     - IDD, fast
   * - 0 C
     - 21.04 kHz
     - 31.14 kHz
     - 15.28 kHz
     - 2.05 uA
     - 2.68 uA
     - 1.70 uA
   * - 10 C
     - 22.35 kHz
     - 33.07 kHz
     - 16.22 kHz
     - 2.17 uA
     - 2.84 uA
     - 1.80 uA
   * - 20 C
     - 23.71 kHz
     - 35.09 kHz
     - 17.21 kHz
     - 2.31 uA
     - 3.02 uA
     - 1.92 uA
   * - 30 C
     - 25.12 kHz
     - 37.19 kHz
     - 18.24 kHz
     - 2.44 uA
     - 3.20 uA
     - 2.03 uA
   * - 40 C
     - 26.60 kHz
     - 39.38 kHz
     - 19.32 kHz
     - 2.59 uA
     - 3.38 uA
     - 2.16 uA
   * - 50 C
     - 28.14 kHz
     - 41.65 kHz
     - 20.45 kHz
     - 2.74 uA
     - 3.58 uA
     - 2.29 uA
   * - 60 C
     - 29.74 kHz
     - 44.02 kHz
     - 21.64 kHz
     - 2.90 uA
     - 3.78 uA
     - 2.44 uA
   * - 70 C
     - 31.42 kHz
     - 46.49 kHz
     - 22.94 kHz
     - 3.06 uA
     - 3.99 uA
     - 2.60 uA

The frequency rises by 0.59 %/C from 30 to 40 C at every corner. The supply
current passes 3 uA at 70 C at tt and from 20 C up at slow, where the
specification sets no limit. At mid code the untrimmed slow part runs
about 48 % fast, and its ramp current is larger by the same share than
once it is trimmed.

.. image:: sweep_temperature.png

4. PTAT core
============

QA is eight npn13G2 units carrying I1 through R1, and QB is one unit
carrying 4 I1 with R2 = R1/4 in its base, so the current densities differ by
32. A five-transistor OTA with node A on its non-inverting input forces
V(A) = V(B), which holds the collector current of QA at dVBE/R1. R1 is four
series rhigh units of 0.5 um by 72 um and R2 is one more, so R2 = R1/4 by
count. P1 is one PMOS unit (2 um by 20 um) and P2 four, in moderate
inversion. The units grew from 1 um by 10 um at the same current density,
since P1 led the copy path's flicker noise and its threshold mismatch
drifts the copy ratio (section 9). A third unit feeds the NMOS diode that makes VBN, which biases
the OTA tail, the comparator and the reset detector. The OTA pair is
1 um by 16 um, narrow so that its VGS is large and its tail low, which
keeps the pair saturated at 1.08 V and 0 C.

The operating point of the extracted core with its loads, from the ``core``
bench, is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - I1
     - 104.2 nA
     - 111.8 nA
     - 100.0 nA
   * - V(A) - V(B)
     - -0.015 mV
     - 0.005 mV
     - -0.102 mV
   * - Voltage across R1 over dVBE
     - 1.001
     - 1.002
     - 1.000
   * - OTA pair drain-source voltage
     - 360 mV
     - 180 mV
     - 542 mV

The OTA loads are PMOS devices of half a unit (2 um by 40 um) at I1/2, so
their source-drain voltage equals that of P1 and the OTA has no systematic
offset that follows the supply. C1, two 26 um square cap_cmim halves from
VBP to VDD, sets the dominant pole. It grew from one 28 um square with
the larger PMOS gates, and the kit's generator draws no side over 30 um.
The ``loop`` bench breaks the loop at VBP, moves the OTA's output devices onto a new node and measures the return
ratio by voltage and current injection, so both the OTA's output resistance
and the gate load stay in place. Its figures on the extracted core, loaded
by the trim mirror and the comparator, are below.

.. list-table::
   :header-rows: 1

   * - Loop figure (``loop``)
     - tt
     - slow
     - fast
   * - Low-frequency loop gain
     - 34.9 dB
     - 33.2 dB
     - 35.3 dB
   * - Unity-gain frequency
     - 35 kHz
     - 38 kHz
     - 33 kHz
   * - Phase margin
     - 52.3 deg
     - 54.5 deg
     - 52.0 deg

The zero-current state is stable, so a start-up circuit pulls VBP down while
VBN is low. Its pull-up is a stack of three 0.15 um by 40 um PMOS devices
whose gates sit on node A, so it weakens as the core comes up, and a VBN
copy then holds the pull-down off. The pull-down is a thick-oxide NMOS
(0.5 um by 1 um), because a thin one leaked 3.7 nA out of VBP at ff and
70 C. The ``core`` bench starts the core after a 10 us ramp, from a state
with VBP clamped at VDD and the supply steady, and after a 10 ms ramp. It
reaches its running current in every case at every corner and crossing.

QA is diode-connected and P1 feeds its emitter, so the loop sets
I1 R1 = dVBE + IB_B R2 + V(A) - V(B). R2 = R1/4 makes the collector current
of QA equal dVBE/R1, as in the published beta compensation, and raises I1,
the current that the trim mirror copies, by 1/beta of QB. ``make beta``
(``benches/beta.py``) solves the core's schematic with its loads at the
three corners and at 0, 30, 37, 45 and 70 C, with R2 as drawn, shorted,
R1/8 and R1/2, and writes ``doc/beta_study.csv``. Self-heating is off in
that study, since with it on the ff operating points fell back to a
transient solution. It moved I1 by less than 0.01 % where it converged.
The study was run on the core before its PMOS units grew to 2 um by
20 um, and has not been repeated since. Its figures at 37 C are below.

.. list-table::
   :header-rows: 1

   * - Quantity at 37 C (``make beta``, schematic)
     - tt
     - slow
     - fast
   * - Current gain of QB
     - 608
     - 352
     - 1089
   * - I1 R1/dVBE - 1, R2 = R1/4
     - 0.195 %
     - 0.300 %
     - 0.001 %
   * - I1 R1/dVBE - 1, R2 shorted
     - 0.031 %
     - 0.015 %
     - -0.090 %
   * - Collector current of QA times R1/dVBE - 1, R2 = R1/4
     - 0.005 %
     - -0.052 %
     - 0.027 %

The reading error that each variant leaves after the 37 C trim is the
change of I1 from 37 C against that of the typical part of the same
design, divided by the sensitivity of 0.5706 %/C. Its worst value at 30
and 45 C is given below.

.. list-table::
   :header-rows: 1

   * - R2 (``make beta``, schematic)
     - slow
     - fast
   * - R1/4, as drawn
     - +0.013 C
     - -0.025 C
   * - Shorted
     - +0.003 C
     - -0.020 C
   * - R1/8
     - +0.008 C
     - -0.022 C
   * - R1/2
     - +0.022 C
     - -0.031 C

.. image:: beta_study.png

R2 compensates nothing in this core. The published scheme corrects the
collector current of QA, but the mirror copies its emitter current, which
the loop already sets to dVBE/R1 with R2 shorted. R2 instead adds 1/beta
of QB to the copied current, 0.164 % at tt, 0.284 % at slow and 0.092 % at
fast, in step with 1/beta within 0.0002 %. The trim removes this gain, but
the current gain falls from 774 to 517 between 0 and 70 C at tt, and at a
different rate at each corner, so R2 leaves up to 0.010 C at 30 and 45 C.
With R2 shorted the worst error is 0.020 C, most of it from the gate
leakage of the start-up stack into node A at ff (131 pA at 37 C). Every
variant stays below 0.04 C, under a tenth of the 0.5 C stretch goal, so
the drawn R2 stays. Shorting it would save one rhigh unit, but the loop
bench has not been run without it. The model carries the 1/beta term as
it is, because it takes I1 from the extracted core at each corner and
sample.

5. Drawn core
=============

``layout/ptat_core.tcl`` draws the core in Magic, and ``make layout``
writes ``build/layout/ptat_core.gds``. The nine npn13G2 are the kit's own
cell in a 3 x 3 array with QB in the centre, inside a grounded substrate
ring. The 1:4 mirror is two rows, P2 P1 P2 and P2 P3 P2, each with a dummy
at both ends. The OTA pair is a cross-quad of half devices with dummies,
and its loads sit between two dummies. The five rhigh segments lie in one
ringed block in the order R1a R1b R2 R1c R1d with a dummy at each end. The
two halves of C1 sit beside the bipolar array, and the bias devices and the start-up stack
fill two rows. Each terminal drops on metal2 to a metal3 bus, and the
buses meet metal4 trunks labelled VDD, VSS, VBP and VBN.

``signoff run signoff/ptat_core.toml`` gives the figures below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Kit KLayout DRC
     - 0 errors
   * - LVS against ``xschem/ptat_core.sch``
     - match
   * - Area
     - 17,469 um2
   * - Wiring capacitance in the C-only extraction
     - 756 fF
   * - Loop phase margin, tt, slow and fast
     - 52.3, 54.5 and 52.0 deg

.. image:: ptat_core_layout.png

6. Trim mirror
==============

One core PMOS unit on VBP feeds a cascoded NMOS diode of 2u/20u, and eight
units of the same size sink 8 I1 from a diode of 3,200 DAC units on the
gate line, so each unit carries I1/400. The 2u/20u copy devices bring the
reading drift from threshold mismatch over 30 to 45 C from a sigma of
0.163 C at 1u/10u to 0.078 C (a study of 40 samples). The output has 776
base units, 224, 448 and 896 units for the RANGE bits, 2^k units for CODE
bits 0 to 4, and seven banks of 32 units for CODE7 to CODE5, so
G = 776 + 224 RANGE + CODE spans 776 to 2,599 units with the nominal 1,504
at RANGE 3 and CODE 56. Bank k is on when CODE7 to CODE5 read k or more.
Seven standard cells of the kit decode the three bits (nor3, nor2, a21oi,
inv, o21ai, nand2 and nand3) and drive the banks' switch gates directly.
A carry at a multiple of 32 then turns one bank on and 31 binary units
off, where a binary CODE7 swapped 128 units for 127, so the worst carry's
error is that of 63 units rather than 255. Each bit and each bank is one
kit device drawn with its units as fingers, because the kit's mismatch
model scales with fingers and not with m. Every bit and bank is switched
in series by a thick-oxide PMOS, and all share one output cascode.

A start-up kick pulls the gate line down while a 128-unit sense copy MK
carries less than a reference of 0.22 I1, which a 1u/40u over 1u/10u copy
of NB sinks. A 0.15u/30u PMOS diode from the gate line carries the
shortfall, and MKI, about 400 times its size, pulls the line in proportion
to it. The pull fades as the line nears 0.7 of its settled current, so the
line lands within 13 % of its final value, where the switched kick before it
missed by 40 to 55 %, and its own time constant finishes the settling. Once the line has settled,
MK lifts the kick's node to within 45 mV of VDD, which reverse biases MKI.
At ff, 1.32 V and 70 C each start device draws 10 pA or less from the gate
line or NB, and the kick adds 15 nA of supply current at tt.

The figures below come from ``dac_span`` and ``dac_carry`` on the
extracted core, with the comparator loading VBN and the macro's wire loads
(schematic trim mirror, ``signoff sim`` of each bench).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - IOUT at G = 1504
     - 392.5 nA
     - 420.7 nA
     - 377.8 nA
   * - Span, G = 776 and 2599 against 1504
     - 0.516, 1.728
     - 0.516, 1.728
     - 0.517, 1.724
   * - Largest step from G = 776 up, no mismatch
     - 0.130 %
     - 0.129 %
     - 0.133 %
   * - Largest step from G = 776 to 2599 at 37 C, mean plus three sigma
       of 30 samples (``dac_carry``)
     - 0.170 %
     - 0.169 %
     - 0.171 %
   * - Largest departure of a bank's step from 32 units, no mismatch
     - 0.018
     - 0.007
     - 0.074
   * - Settling to 0.1 % of IOUT after the core's current reaches 90 %
     - 47.5 us
     - 28.4 us
     - 60.0 us
   * - The core's own settling to 0.1 % in that run
     - 48.8 us
     - 33.8 us
     - 55.5 us
   * - IOUT at the start of that run, core off, against settled
     - 0.19 %
     - 0.00005 %
     - 1.47 %
   * - IOUT change from RAMP at 0.05 to 0.55 V, G = 1504
     - 0.002 %
     - 0.0005 %
     - 0.017 %
   * - IOUT change with supply, G = 1504, core on the same supply
     - -0.20 %/V
     - 0.36 %/V
     - -1.15 %/V
   * - Current without IOUT
     - 990 nA
     - 1,060 nA
     - 975 nA

The settling misses its 50 us at fast, because the gate line follows the
core, which overshoots when it is released from its zero state and rings
for about 50 us (``doc/design_review.rst``, section 10.2). The row stands
in ``signoff/pending``.

The largest step with mismatch is set by the output units at the lowest
codes of RANGE 0, where one LSB is about 1/800 of IOUT. The ``dac_carry``
bench reads RANGE 0 alone, because a carry's current step does not depend
on RANGE while IOUT is least there. Over 30 samples at tt (extracted core,
schematic trim mirror) the largest step of a part averaged 0.145 % with a
sigma of 0.008 %, and the largest was 0.165 %. The DNL at the carry from
CODE 127 to 128 has a sigma of 0.158 LSB, against 0.31 LSB with a binary
CODE7, and 0.169 LSB over the seven bank carries. On the stand-in bias,
with other draws, these were 0.121 and 0.143 LSB. The units are 1 um by 11 um.
Shorter units settle the gate line sooner but raise the step's spread,
and longer ones the reverse (``doc/design_review.rst``, failure 21).

7. Oscillator
=============

The comparator has a PMOS input pair biased from two NMOS units through its
own PMOS diode, a second stage with an NMOS cascode whose gate sits on the
tail node so that its delay does not follow the supply, and an inverter.
relax_osc holds two 7.6 pF cap_cmim halves, a thick-oxide reset switch of
64 um by 0.45 um with a dummy of the same size, a detector that ends the
reset once RAMP is near zero, a NOR latch and a flip-flop that divides by
two. A 30 fF cap_cmim on the detector holds the reset about 40 ns past its
trip, so that the thick switch empties RAMP at 1.08 V. The switch leaks
about 0.1 nA at ff and 70 C against 0.5 uA of ramp current. The reset is
level-sensitive, so the oscillator also starts with RAMP charged.

The figures below come from the ``relax_osc`` bench on the extracted core,
with the ramp current from the trim mirror at RANGE 3 and CODE 128, and
from its four mismatch samples at each corner (CI run). t_o runs
from the comparator's decision, TRIG crossing half the supply, to RAMP's
floor. The TRIG margin is the least peak of TRIG's runt over the switching
threshold of a copy of the latch's set gate, over 1.08 V, the corner's
supply and 1.32 V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - t_o, no mismatch
     - 39.3 ns
     - 34.5 ns
     - 44.5 ns
   * - t_o, four samples
     - 38.3 to 41.1 ns
     - 34.3 to 36.5 ns
     - 43.0 to 46.5 ns
   * - Change of t_o with supply, no mismatch
     - 5.6 %/V
     - 5.9 %/V
     - 20.3 %/V
   * - Change of t_o with supply, four samples, largest
     - 7.5 %/V
     - 15.0 %/V
     - 21.6 %/V
   * - TRIG margin over the set gate's threshold, least of four samples
     - 391 mV
     - 530 mV
     - 272 mV
   * - OSC duty
     - 50.0 %
     - 50.0 %
     - 50.0 %

t_o's change with supply misses its 20 %/V at fast and stands in
``signoff/pending``. At 0.2 % of the ramp period it moves the frequency by
about 0.04 %/V. The old bench timed t_o from RAMP crossing VREF with a
stand-in bias, and read 115, 140 and 94 ns.

The comparator's offset is trimmed out with the gain, and only its drift
moves a reading. The ``comparator`` bench reads the trip level on the
extracted core's VBN with the trim mirror on VBP, ten samples a corner. Its
figures are below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Offset, sigma of ten samples
     - 11.2 mV
     - 11.1 mV
     - 11.3 mV
   * - Offset, ten samples
     - -26.6 to 14.0 mV
     - -26.3 to 14.2 mV
     - -27.0 to 13.7 mV
   * - Offset drift from 30 to 45 C, largest of ten samples
     - 0.120 mV
     - 0.113 mV
     - 0.147 mV

.. image:: startup.png

8. Trim search
==============

``rtl/trim_search.sv`` finds RANGE and CODE at 37 C and 1.2 V so that OSC
is nearest 25 kHz. It counts CLK_REF cycles across a window of 128 OSC
periods, so the target is 10,240 counts and one count is 0.0098 % of
frequency, a quarter of the smallest step that parts use. OSC passes a
two-flop synchroniser.

The search takes the trim mirror's gain as G = 776 + 224 RANGE + CODE
units, a span of 776 to 2,599 units. Two neighbouring ranges overlap by 32
codes. The reset code, RANGE 3 and CODE 128 (G = 1,576), is the mid code,
and a typical part, which needs G = 1,504, trims near RANGE 3 and CODE 56.

The search sets RANGE first, from bit 2 down, with CODE held at 16, half
the overlap, so that a target near the top of a range is not lost. It then
sets CODE from bit 7 down, and away from the ends of the span the final
code lands between 16 and 240. A bit is kept while the count exceeds the
target, that is while OSC is slow. The search ends by measuring the final
code and the code above it, and keeps the one whose count is nearer the
target (the lower one in a tie).

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK_REF
     - input
     - platform reference clock, 2.000 MHz
   * - RST_N
     - input
     - asynchronous reset, active low, asserted at every power-up
   * - START
     - input
     - starts a search while idle, ignored while busy
   * - LOAD
     - input
     - while idle, takes RANGE_IN and CODE_IN and sets DONE without a search
   * - RANGE_IN[2:0], CODE_IN[7:0]
     - input
     - stored trim, from the platform's memory
   * - OSC
     - input
     - the macro's output, asynchronous to CLK_REF
   * - RANGE[2:0], CODE[7:0]
     - output
     - trim to the macro, RANGE 3 and CODE 128 after reset
   * - DONE
     - output
     - search ended or trim loaded
   * - ERROR
     - output
     - a window did not close within its time-out, or the search ended at
       an end of the span with OSC still beyond the target
   * - COUNT[15:0]
     - output
     - count of the kept code's window, all ones after a time-out

The module's parameters and their values are below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - TARGET
     - 10,240
     - CLK_REF cycles across a window at 25 kHz
   * - PERIODS
     - 128
     - OSC periods a window
   * - DISCARD
     - 2
     - OSC periods dropped after each code change
   * - WAKE
     - 200
     - CLK_REF cycles after reset in which OSC is ignored (100 us)
   * - CODE_TRIAL
     - 16
     - CODE during the RANGE trials

A search runs 13 windows (three RANGE trials, eight CODE trials, the final
code and the code above it) of 130 OSC periods each, about 68 ms at 25 kHz.
The trim mirror's gate line settles within the two discarded periods
(80 us). A window that does not close within 20,480 CLK_REF cycles
(10.24 ms, twice the target) from its code change ends the search with
ERROR and DONE, and leaves RANGE 3 and CODE 128 so that the oscillator runs
at mid span. The count saturates at all ones rather than wrapping, so a
stopped OSC never reads as a fast one.

A part beyond the span also ends with DONE and ERROR, but keeps the end
code, the nearest the part can reach, with COUNT on that code's window.
This happens at RANGE 7 and CODE 255 with the count above the target (OSC
still slow), and at RANGE 0 and CODE 0 with the count below it (OSC still
fast). At the bottom the search ends after the end code's own window,
12 windows in all, since the code above would be faster still. A part
just inside either end reaches the end code with its count on the near
side and ends without ERROR.

A passive tag loses RANGE and CODE at every power-down. The platform stores
the result of the one search made at 37 C and loads it with LOAD after each
reset, because a new search at another temperature would trim the reading
away.

``benches/logic.py`` runs the self-checking testbench
``tb/trim_search_tb.sv`` in Icarus on 55 cases. Each part is a table of OSC
frequencies for every RANGE and CODE from the model's equations
(``model/equations.py``), with 1 % sigma on each unit and a t_o of about
150 ns, and ``tb/osc_model.sv`` plays it with the gate line's 56 us glide
after each code change and uneven edges in the first 100 us. The cases are
listed below.

.. list-table::
   :header-rows: 1

   * - Cases
     - Expected outcome
   * - Typical part (G = 1,504), six parts from G = 830 to 2,520, parts
       needing G = 940 and 2,290
     - nearest code, within half a step plus one count
   * - Parts 2.5 codes inside each end of all eight ranges, and 2 codes
       either side of each RANGE trial point
     - nearest code, either RANGE decision
   * - Parts 0.4 units inside the part's own RANGE 0 CODE 0 and RANGE 7
       CODE 255
     - that end code, DONE without ERROR
   * - Parts needing G = 740 and 2,660, beyond the span, and parts 1 unit
       outside the part's own end codes
     - RANGE 0 CODE 0 and RANGE 7 CODE 255 with DONE and ERROR, COUNT beyond
       the target
   * - OSC held low, held high, undriven, stopping during the search, and
       100 ns pulses
     - ERROR and DONE at the time-out, RANGE 3 CODE 128, COUNT all ones
   * - START three times during a search
     - one search, not restarted
   * - Reset during a search, then LOAD of RANGE 5 CODE 77
     - reset values, then exactly the loaded code with DONE and no search
   * - Reset released 5 us after power-up
     - the first 100 us of OSC ignored, nearest code

Each case that ends on a searched code must also leave COUNT within one
count of that code's window in the part's table. The bench reports no
failure in its 55 cases (``logic``, ``logic_bench``). Its worst miss from
the target is 5.2 counts (``logic``), for the part 0.4 units inside the
bottom code, where one unit is 13 counts. The reset test
``tb/trim_search_reset_tb.sv`` finds no output bit unknown during and after
reset (``logic_reset``). The same RTL trims every part of the model and of
the ``trimmed`` bench through ``benches/search.py``, and no copy of the
search exists in Python.

``flow/flow.py`` runs the stock OpenROAD flow scripts on the RTL for
ihp-sg13g2 (``flow/config.mk``, ``flow/constraint.sdc``) and then OpenSTA
on the routed netlist and its parasitics, with one corner's Liberty at a
time and a 5 % derate. OSC's wire to the synchroniser is bounded to 10 ns
and has no hold check. The results of the ``flow`` bench are below.

.. list-table::
   :header-rows: 1

   * - Figure (``flow``, routed layout)
     - Value
   * - Cells after synthesis
     - 955
   * - Cell area after routing, 32 % of the core
     - 14,185 um2
   * - Violations after detailed routing
     - 0
   * - Setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - 9.71 ns, 9.88 ns
   * - Hold slack, slow and fast
     - 0.30 ns, 0.12 ns

The worst setup path is the 10 ns bound on OSC. Register-to-register paths
have about 448 ns of setup slack against the 500 ns period.

9. Model and error budget
=========================

The model (``model/``) computes each part's OSC from the equations of
section 1, with every parameter taken from block runs of that part at its
corner and mismatch sample:

    T_ramp(T, VDD) = C_eff(VDD) integral(dV / IOUT(V; T, VDD)) + t_o(VDD)

The ``model`` bench (``benches/model.py``) makes these runs through
signoff's header and netlist, the core from its extraction and the other
blocks from their schematics. The table lists them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - Current of the base, of each RANGE bit and lower CODE bit and of
       each bank into RAMP, 37 C, 1.2 V
     - operating points of the core, trim mirror, comparator and relax_osc
       with RAMP held and the reset latch held in its ramp state, one bit
       or one more bank at a time
   * - Comparator's DC trip level at each supply
     - a coarse and a fine DC sweep of its input with the core's bias,
       same process
   * - C_eff, t_o and the ramp's floor at each supply
     - whole circuit at mid code and 37 C, one transient a supply, from
       the operating point until two ramp periods agree within 0.005 %
   * - IOUT against RAMP's voltage, and I1, at the trimmed code at 30, 37
       and 45 C and 1.08, 1.2 and 1.32 V
     - operating points in one ngspice process, so that every temperature
       sees the same device draws
   * - Current noise into RAMP and the comparator's input noise
     - ``.noise`` at the trimmed code, 37 C and 1.2 V

C_eff is 15.61 pF at tt for 15.2 pF of cap_cmim, and it falls by 0.2 % from
1.08 to 1.32 V, because the channel of the reset switch's dummy empties
near the top of the ramp at low supply. The comparator trips within
27 mV of VREF in the ten samples of each corner. In the population below
three samples reached the 30 mV edge of the first trip search. The frequencies of all 2,048 codes at 37 C
and 1.2 V are handed to the RTL search in Icarus (``benches/search.py``),
and the error is then read through the nominal curve at every temperature
and supply of the grid. The model holds C_eff, t_o, the floor and the trip
level at their 37 C values.

Each share of the error is the change of the worst error when its term is
held at its 37 C or 1.2 V value. The trim residual is the error at 37 C and
1.2 V itself. The shares are not additive, since they peak at different
temperatures and supplies. The worst values over the nominal part and ten
samples at each corner, from the ``model`` bench, are below.

.. list-table::
   :header-rows: 1

   * - Source (``model``, extracted core)
     - Plan
     - tt
     - slow
     - fast
   * - Largest error, 30 to 45 C, 1.08 to 1.32 V (``trimmed_error``)
     - 1.0 C
     - 0.42 C
     - 0.33 C
     - 0.41 C
   * - Nominal part alone
     -
     - 0.10 C
     - 0.04 C
     - 0.15 C
   * - Trim residual at 37 C and 1.2 V, less the trim noise
     - 0.27 C
     - 0.06 C
     - 0.07 C
     - 0.04 C
   * - Trim noise, noisy search against the noiseless one
     -
     - 0.24 C
     - 0.18 C
     - 0.17 C
   * - Supply, both terms
     - 0.15 C
     - 0.12 C
     - 0.07 C
     - 0.17 C
   * - Supply, copy path's current alone
     -
     - 0.09 C
     - 0.10 C
     - 0.23 C
   * - Supply, oscillator alone (C_eff, t_o, floor, trip)
     -
     - 0.08 C
     - 0.13 C
     - 0.10 C
   * - Drift of the copy path's ratios
     - 0.10 C
     - 0.18 C
     - 0.16 C
     - 0.25 C
   * - Core (OTA offset, P1 to P2, beta, leakage)
     - 0.35 C
     - 0.16 C
     - 0.13 C
     - 0.19 C

The supply terms of the copy path and of the oscillator have opposite
signs, so their sum stays small, as in the ``supply`` bench (0.21, 0.004
and 0.44 %/V at tt, slow and fast). The drift of the copy path's ratios,
0.27 to 0.33 C before the copy devices grew, and the trim noise are the
largest shares with mismatch. The total stays
under half the limit, and within the 0.5 C stretch goal in every sample
run. These figures come from the ``model`` bench's runs (the nominal part
and ten samples a corner, model, extracted core, banked trim mirror).

.. image:: model_error.png

The resolution of one 10 ms reading is estimated from ``.noise``, since
ngspice has no periodic noise analysis and its devices are silent in
transient. The copy path's current noise is averaged over the reading
(weighted by the reading's sinc response), the comparator's input noise
below the reading rate is taken as common to all ramps of a reading and
the rest as independent jitter on each of its 500 ramps, and the count
over whole OSC periods is off by 1/sqrt(6) CLK_REF cycles rms. The noise
is integrated from 1 Hz, because a burst of readings is taken within about
a second and slower noise moves its readings alike. Integrated from
0.01 Hz, the same sum bounds the reading's slow wander. The figures of the
nominal part at each corner are below.

.. list-table::
   :header-rows: 1

   * - Source (``model``, estimate from .noise)
     - tt
     - slow
     - fast
   * - Copy path's current noise, mostly flicker
     - 0.037 C
     - 0.036 C
     - 0.038 C
   * - Comparator's input noise
     - 0.027 C
     - 0.028 C
     - 0.027 C
   * - Count quantisation
     - 0.004 C
     - 0.004 C
     - 0.004 C
   * - Resolution from 1 Hz, rms sum (stretch goal 0.05 C)
     - 0.046 C
     - 0.046 C
     - 0.047 C
   * - Same, integrated from 0.01 Hz
     - 0.069 C
     - 0.068 C
     - 0.069 C

The copy path's noise is split by device from the same ``.noise`` run
(``copy_noise_devices.csv`` of the nominal part, tt, trimmed code, 37 C
and 1.2 V). The eight largest shares of one reading from 1 Hz are below,
with the shares before the copy devices grew (1u/10u, core P1 and MPR at
1u/10u, OTA loads 1u/20u) for comparison.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Share now
     - Share at 1u/10u
   * - ptat_core MP1
     - P1, the core's mirror reference
     - 0.020 C
     - 0.042 C
   * - trim_dac MPR
     - core PMOS copy into the trim mirror
     - 0.016 C
     - 0.032 C
   * - trim_dac MN0
     - NMOS diode of the copy
     - 0.015 C
     - 0.029 C
   * - ptat_core MN1, MN2
     - OTA input pair, each
     - 0.010 C
     - 0.010 C
   * - ptat_core MP5, MP4
     - OTA loads, each
     - 0.006 C
     - 0.013 C
   * - trim_dac MN1
     - 8 I1 sink of the copy
     - 0.005 C
     - 0.010 C
   * - Copy path, rms sum of all devices
     -
     - 0.037 C
     - 0.067 C

P1, MPR and MN0 still lead, each at about half its former share, and the
OTA's input pair (1u/16u) is now next. The resolution meets its 0.05 C
stretch goal at every corner in the sign-off run (``resolution``).

The model's search sees noise as well. Each window's count is taken from
a seeded time series of the part's fractional frequency noise,
S_y = S_I/I^2 + S_v/(V_trip - V_low)^2, drawn from 0.01 Hz with one
sinusoid a frequency bin (``model/trim_noise.py``). The flicker is then
common to the windows of one search, as on silicon. One 128-period window
carries 0.041 % rms of frequency noise from 0.01 Hz at tt, and 0.029 %
from 1 Hz, against a step of 0.048 to 0.098 % over the corners' codes. The
trim-noise share is the error of the noisy search's code less that of the
noiseless one. At the nominal parts the two searches agree at tt and slow
and differ by one unit at fast (0.083 C).

The ``agreement`` bench builds the model at mid code at each corner and
compares its frequency at 30 and 45 C, at the corner's supply, with the
whole circuit on transistors at the same points. The results are below.

.. list-table::
   :header-rows: 1

   * - Figure (``agreement``)
     - tt
     - slow
     - fast
   * - Model against transistors at 30 C
     - +0.023 %
     - +0.020 %
     - +0.021 %
   * - Model against transistors at 45 C
     - -0.025 %
     - -0.023 %
     - -0.030 %
   * - Slope from 30 to 45 C, model against transistors (``model_slope``)
     - -0.57 %
     - -0.50 %
     - -0.60 %

The model's slope is low by about 0.6 % at every corner, 0.05 C at 45 C,
because it holds t_o and C_eff at their 37 C values. t_o falls as the
comparator's bias rises with temperature, and so does the reset's share of
the period.

.. image:: trim_transfer.png

``make population`` runs the model bench over 200 mismatch samples at
each of tt, slow and fast, writes ``doc/population_tt.csv``,
``doc/population_slow.csv`` and ``doc/population_fast.csv``, and sums them
up in ``doc/population_summary.csv``. It is too long for CI (about 100 s
of CPU a sample). Each share's sigma is taken over the finished samples,
with its sign, and the trimmed error is the largest over the grid of
30 to 45 C and 1.08 to 1.32 V.

The tables hold rows of two benches. Rows marked ``free_binary`` come from
``make population`` with the model bench's reset latch free and the
binary CODE mirror. Rows marked ``held_banked`` were run again with
``model/population.py rerun`` on the present bench and mirror, which hold
the latch in every DC run and decode CODE7 to CODE5 into banks. These are
the eleven samples that had failed or whose block runs had landed off the
latch's ramp state (fast 23, 40, 48, 72, 151, 167, 175, 182 and 185, slow
57 and 65). The whole populations are run again with the slope trim. The
figures are below (model, extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Population figure
     - tt
     - slow
     - fast
   * - Samples finished of 200
     - 200
     - 200
     - 200
   * - Rows of the present bench (``held_banked``)
     - 0
     - 2
     - 9
   * - G needed at 37 C, mean
     - 1512
     - 1019
     - 2089
   * - G needed, sigma
     - 4.42 %
     - 4.34 %
     - 4.52 %
   * - Trimmed error, mean
     - 0.195 C
     - 0.155 C
     - 0.246 C
   * - Trimmed error, sigma
     - 0.083 C
     - 0.075 C
     - 0.082 C
   * - Trimmed error, mean plus 3 sigma
     - 0.445 C
     - 0.379 C
     - 0.493 C
   * - Trimmed error, worst
     - 0.460 C
     - 0.400 C
     - 0.502 C
   * - Trim residual share, sigma
     - 0.032 C
     - 0.048 C
     - 0.025 C
   * - Trim-noise share, sigma
     - 0.076 C
     - 0.084 C
     - 0.073 C
   * - Supply share, sigma
     - 0.015 C
     - 0.013 C
     - 0.018 C
   * - Copy-drift share, sigma
     - 0.082 C
     - 0.076 C
     - 0.057 C
   * - Core share, sigma
     - 0.054 C
     - 0.058 C
     - 0.052 C
   * - Resolution from 1 Hz, worst
     - 0.048 C
     - 0.048 C
     - 0.049 C

Every sample of the 600 now finishes. No part at tt or slow reads more
than 0.5 C off, and the worst are 0.46 and 0.40 C. At fast one part,
sample 21 (a ``free_binary`` row), reads 0.502 C, just over the stretch
goal. Fast sample 182 read 2.02 C off at 30 C and 1.32 V in the earlier
table, because its copy-path operating points at 1.32 V had landed on the
reset latch's balance point with the reset switch partly on. With the
latch held it reads -0.030 C there and 0.233 C at worst. The other failed
samples had stopped in the latch's second state or on an operating point,
and each of them now finishes (``doc/design_review.rst``, section 9).

.. image:: model_population.png

10. Trimmed part on transistors
===============================

The ``trimmed`` bench builds the typical part's model, lets the RTL search
find its code, and runs the whole circuit on transistors with that code at
30, 37 and 45 C and 1.2 V. Each settled frequency is read through the
nominal curve. The results are below.

.. list-table::
   :header-rows: 1

   * - Figure (``trimmed``, tt, extracted core)
     - 30 C
     - 37 C
     - 45 C
   * - Reading error, transistors
     - -0.023 C
     - -0.025 C
     - -0.025 C
   * - Reading error, model
     - +0.024 C
     - -0.017 C
     - -0.057 C

The search found RANGE 3 and CODE 58 (G = 1,506). The largest error on
transistors is 0.025 C (``function_typical``, limit 1.0 C), and it is
nearly the same at the three temperatures, so it is the trim's own
residual at 37 C. The model and the transistors differ by up to 0.047 C
at 30 C and 0.032 C at 45 C.

11. Crossings
=============

``signoff/crossings.toml`` runs the block benches at seven corners beyond
the three of the specification: ff and ss at 70 C and 1.08 V, ff at 0 C and
1.32 V, and ss at 1.08 V and ff at 1.32 V with the passives at the other
extreme, each at 0 and 70 C. The bipolar corner follows the MOS corner.
Every core, oscillator and trim mirror row holds there, with these
exceptions and additions. The trim mirror and oscillator figures are on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Status
   * - I1 at 70 C with rhigh bcs
     - 167.1 nA
     - within the 60 to 180 nA window, which spans dVBE/R1 over the corners
   * - Whole circuit at those two crossings
     - settled, codes ordered, 50 % duty
     - held (``whole_at_high_current``)
   * - PTAT loop phase margin at the seven crossings
     - 49.5 to 55.6 deg
     - held, least at ff, 1.32 V and 0 C (``loop_phase_margin``)
   * - Gate line settling at the seven crossings
     - 37.0 to 75.2 us
     - missed at ff, 1.32 V and 0 C (75.2 us), at ss, 1.08 V and 0 C with
       rc wcs (54.7 us) and at ss, 1.08 V and 70 C with rc wcs (50.1 us),
       where the core's own settling takes 62.0, 43.0 and 45.7 us
       (``signoff/pending``)
   * - Start states at the seven crossings
     - core 1.82 %, trim mirror 1.25 % at most
     - held (``core_start_state``, ``trim_start_off``)
   * - Bank decoder at the seven crossings
     - 0.06 units at most
     - held (``trim_banks``)
   * - Start-up at the three 0 C crossings, from the start of the ramp
     - 74.5 us at worst
     - held with the bench's sources (``startup_cold``), see below
   * - t_o at the seven crossings
     - 23.7 to 66.3 ns
     - held (``reset_delay``)
   * - Change of t_o with supply at the seven crossings
     - 2.6 to 23.4 %/V
     - missed at ss, 1.08 V and 70 C (23.4 %/V) and at ff, 1.08 V and
       70 C (21.4 %/V) (``signoff/pending``)
   * - TRIG margin over the set gate's threshold
     - 306 mV at least
     - held at ff, 1.08 V and 70 C (``trig_latch_margin``)

The start-up figure of 74.5 us holds with the bench's sources, counted
from the start of the ramp, and is reached at ss, 1.08 V and 0 C with rc
wcs. At ff, 1.32 V and 0 C the steady time is 72.5 us, and the first
period counted as steady is 0.095 % from the final one, on the 0.1 %
tolerance (``signoff sim`` of ``startup`` at fast_cold, extracted core,
other blocks schematic). Another source or a mismatch sample there can
move the steady time one ramp period, 32.7 us, later. That is 95.2 us
after the supply reaches its level, still within 100 us. The bench runs
no mismatch sample at the crossings.

12. Verification
================

``.ci/run`` builds the netlists and the drawn core, runs the tests of the
measurement scripts, and runs ``signoff run`` on ``tempsense.toml``,
``ptat_core.toml``, ``crossings.toml`` and ``reference.toml``. Mismatch
rows use fixed-seed samples. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Rows
   * - whole
     - deck, whole circuit at mid code until settled, then the top and
       bottom codes, with the post script ``benches/whole.py``
     - untrimmed_frequency, supply_current, trim_reach, and
       trim_reach_vref in ``reference.toml``
   * - supply
     - deck, 1.08 and 1.32 V at 37 C, post ``benches/supply.py``
     - supply_sensitivity
   * - startup
     - deck, 10 us ramp, RAMP empty and charged, post
       ``benches/settle.py``
     - startup, startup_cold
   * - loop
     - command ``benches/loop.py``, loop broken at VBP
     - loop_phase_margin
   * - reading
     - deck, trim at 37 C and 1.2 V, read at 30, 37 and 45 C, post
       ``benches/reading.py``
     - function_corners, function_corners_mismatch
   * - core
     - deck, one core with its loads started three times, six samples a
       corner for the start rows
     - core rows, core_start_state, core_start_zero_state,
       core_start_slow_ramp
   * - relax_osc
     - deck, extracted core, trim mirror at RANGE 3 and CODE 128,
       comparator and relax_osc, four samples a corner
     - reset_delay, reset_delay_supply, trig_latch_margin, osc_duty
   * - comparator
     - deck, extracted core and trim mirror, trip level at the corner, at
       both supply ends and at 30 and 45 C, ten samples a corner
     - comparator_offset_drift, comparator_offset (sigma)
   * - dac_span
     - deck, extracted core and trim_dac, settling, span, every state of
       the bank decoder and the carries of RANGE 0
     - trim_span_low, trim_span_high, trim_step, trim_settle, trim_banks,
       trim_start_off
   * - dac_carry
     - deck, extracted core and trim_dac with mismatch, the carries of
       RANGE 0 that can be the largest, 30 samples a corner
     - trim_step_mismatch (mean plus three sigma)
   * - model
     - command ``benches/model.py``, block runs, the RTL search in Icarus,
       error and noise
     - trimmed_error, trimmed_error_stretch, resolution,
       copy_drift_mismatch
   * - drift
     - the same command on a bench of its own, nominal part only, so that
       the planted fault reruns three runs
     - copy_drift
   * - agreement
     - command ``benches/agreement.py``, model and whole circuit at 30 and
       45 C
     - model_slope
   * - trimmed
     - command ``benches/trimmed.py``, search against the model, whole
       circuit with the code found
     - function_typical
   * - logic
     - command ``benches/logic.py``, Icarus, no corners
     - logic_bench, logic_reset
   * - flow
     - command ``flow/flow.py``, OpenROAD flow scripts and OpenSTA, no
       corners
     - flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast,
       flow_hold_fast

Every frequency of the deck benches comes from ``benches/periods.py``. A run goes on until two
ramp periods in a row agree within 0.005 %, and the script refuses it when
its last two ramp periods differ by more than 0.01 %. The frequency is the
mean of the last two settled OSC periods.

The model's whole-circuit runs start from the operating point with RAMP
held at 0 V and the reset latch in its ramp state, watch RAMP's own edges,
and take the last settled ramp by the same rule.

Five faults are planted. ``code7_extra_fingers`` draws bank 4, the bank
that CODE7 turns on first, with 40 fingers instead of 32 and is caught by
``trim_step`` (0.99 % against 0.2 % in a run of ``dac_span`` with the
patch applied, where ``trim_banks`` read 8.0 units). ``dac_sink_one_finger`` draws
the trim mirror's 8 I1 sink as one 16 um finger instead of eight 2 um
fingers, so it no longer shares its diode's threshold, and moves the
model's copy drift share to 3.9 C at tt. It is caught by
``copy_drift``. ``window_one_period_short`` closes the search's window one
OSC period early and is caught by ``logic_bench``. ``mirror_unit_on_vbn``
wires a P2 unit of the drawn core to VBN and is caught by LVS
(``signoff/ptat_core.toml``). ``r1_on_dense_bipolar`` moves R1 in the
core's schematic only, which the extracted core no longer sees, so it is a
listed miss in ``signoff/pending``.

13. Notes
=========

1. Whole-circuit transients use ``chgtol=1e-16 abstol=1e-15``, because the
   npn13G2 units stop the solver with 'timestep too small' at reset edges
   under looser tolerances. The core bench keeps abstol at its default and
   sets ``gmin=1e-15``, because its unpowered copies stop the solver at ss
   otherwise. It uses ``chgtol=1e-15``, since 1e-16 stopped the ss run of
   the present core on a bipolar unit at 26 us.
2. The nominal curve is generated by ``make curve`` (``model/make_curve.py``)
   from the typical schematic at mid code and 1.2 V, from 25 to 50 C, on
   settled periods. It gives 25,018 Hz at 37 C. It was made before the
   copy devices grew and the mapping changed. Generated again from the
   present schematic (one run of ``make curve`` in a scratch copy, 26,156 Hz
   at mid code), its ratio differs by at most 0.0031 % from 30 to 45 C,
   0.006 C of reading, so the committed curve stands.
3. MOS junction areas are left at zero in the schematics, because the kit's
   sg13_lv and sg13_hv subcircuits then compute as, ad, ps and pd from w and
   ng (read in ``sg13g2_moslv_mod.lib``). Wire loads are cparasitic
   estimates on the inner nets of the schematic cells and between the
   blocks. The drawn core carries none in its schematic, since its
   extraction replaces them.
4. The first operating points of the ``core`` bench at slow and of the
   ``dac_span`` bench converge only by ngspice's transient fallback. Both
   start from states with no current (the core held at zero current by a
   bench clamp on VBP), where the npn13G2 units and the weak-inversion
   devices carry femtoamperes. Each bench reads the state it starts from
   at t = 0 (``core_start_state``, ``trim_start_off``), and the transient
   that follows sets the figures. The ``startup`` bench starts from
   initial conditions with ``uic``.
5. The model's DC decks hold the oscillator's reset latch in its ramp
   state, with RST on a bench source at 0 V and nodesets on ARM, DET and
   RSTD, and refuse any operating point where RSTD passes 10 mV or the
   hold carries more than 10 nA. Left free, the latch's operating point
   landed on its balance point or its second state in some samples. The
   decks start every operating point from nodesets at their first one,
   which a seed deck finds by gmin stepping alone (``noopiter``), because
   plain Newton steps from zero strand npn13G2 at the slow corner now and
   then. A deck that fails runs again cold, and then cold with gmin at
   1e-14 S (``dc_retries`` counts them). They sample RAMP up to
   0.2 V only, below the reset detector's threshold, and refuse a current
   step over 0.05 % between the samples, which the extension to the trip
   level would multiply.
6. ``make beta``, ``make sweep`` and ``make population`` are too long or
   too broad for CI. Their tables (``doc/beta_study.csv``,
   ``doc/sweep_temperature.csv``, ``doc/population_*.csv`` with
   ``doc/population_summary.csv``) and plots
   are committed with the targets that wrote them. ``make model-plots``
   redraws ``doc/model_error.png`` and ``doc/trim_transfer.png`` from the
   last sign-off run.
7. Design failures, with cause and fix, are in ``doc/design_review.rst``.
8. The block benches' operating points on the extracted core need help
   that the whole-circuit benches do not. ``dac_carry`` sets a 1 TOhm
   shunt on every node (``rshunt``), 1.2 pA against 0.4 nA a unit,
   because Newton stalled at some carries. ``relax_osc`` runs at reltol
   5e-5 and stops and resumes on RSTD, because resuming on TRIG's runt
   stopped npn13G2 on a time step of 2.5e-19 s. At 70 C every operating
   point of ``dac_span`` still goes through gmin stepping, which the
   bipolars' thermal nodes would spare if the deck could set them.
