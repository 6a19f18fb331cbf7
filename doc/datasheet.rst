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
rhigh resistor, copied through a binary-weighted trim mirror onto a 7.6 pF
cap_cmim capacitor, and the capacitor is reset each time its voltage reaches
the platform's reference VREF. The ramp frequency is

    f = 1 / (C VREF / I_osc + t_o),    I_osc = G u,    u = I1 / 400,
    G = 480 + 160 RANGE + CODE,        I1 = dVBE / R1 (collector current)

where t_o is the comparator delay plus the reset time. OSC is the ramp
divided by two, a square wave at about 25 kHz at 37 C. After a one-point
gain trim at 37 C and 1.2 V every part is read through one fixed nominal
frequency-to-temperature curve (``model/nominal_curve.csv``).

Every figure in this datasheet comes from the schematic netlists, with the
kit's junction areas and estimated wire loads, simulated in ngspice by the
bench that is named beside it. No layout is drawn yet.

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
   * - RANGE1, RANGE0
     - input
     - coarse trim, static while the sensor runs
   * - CODE7 to CODE0
     - input
     - fine trim, binary weighted, static while the sensor runs
   * - OSC
     - output
     - square wave at half the ramp frequency, 50 % duty

3. Characteristics
==================

The table gives the specification's rows on transistors. Corners are tt
(tt, 1.20 V, 37 C), slow (ss, 1.08 V, 0 C, hbt wcs, res bcs, cap bcs) and
fast (ff, 1.32 V, 70 C, hbt bcs, res wcs, cap wcs). Rows at 37 C run at
37 C with each corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - Frequency at 37 C, mid code, against 50 kHz
     - within 25 %
     - +0.76 %
     - +43 to +54 %
     - -24 to -30 %
     - whole
   * - Same, ten mismatch samples at tt
     - within 25 %
     - -3.5 to +4.1 %
     -
     -
     - whole
   * - Supply current, 1.2 V, 37 C
     - 3.0 uA
     - 1.98 uA
     - 2.50 to 2.75 uA
     - 1.63 to 1.78 uA
     - whole
   * - Frequency change with supply, 1.08 to 1.32 V, 37 C
     - 1 %/V
     - 0.04 %/V
     - 0.10 %/V
     - 0.63 %/V
     - supply
   * - Steady ramp, every later period within 0.1 % of the last, after a
       10 us supply ramp, RAMP empty
     - 100 us
     - 48.8 us
     - 62.3 us
     - 73.3 us
     - startup
   * - Same, RAMP charged to the supply before power-up
     - 100 us
     - 64.1 us
     - 60.9 us
     - 60.0 us
     - startup
   * - PTAT loop phase margin
     - 45 deg
     - 59.2 deg
     - 64.4 deg
     - 55.9 deg
     - loop
   * - Largest reading error at 30, 37 and 45 C after an exact gain trim
       at 37 C and 1.2 V, read at the corner supply
     - 1.0 C
     - 0.002 C
     - 0.11 C
     - 0.22 C
     - reading

The slow and fast supply currents are those of the mismatch samples at
37 C. The tt reading error is near zero by construction, because the
nominal curve was generated from the same typical schematic.

4. PTAT core
============

QA is eight npn13G2 units carrying I1 through R1, and QB is one unit
carrying 4 I1 with R2 = R1/4 in its base, so the current densities differ by
32. A five-transistor OTA with node A on its non-inverting input forces
V(A) = V(B), which holds the collector current of QA at dVBE/R1. R1 is four
series rhigh units of 0.5 um by 72 um and R2 is one more, so R2 = R1/4 by
count. P1 is one PMOS unit (1 um by 10 um) and P2 four, in moderate
inversion. A third unit feeds the NMOS diode that makes VBN, which biases
the OTA tail, the comparator and the reset detector.

The operating point from the ``core`` bench is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - I1
     - 104.5 nA
     - 112.0 nA
     - 102.7 nA
   * - dVBE
     - 95.0 mV
     - 83.1 mV
     - 105.6 mV
   * - V(A) - V(B)
     - 0.27 mV
     - 0.16 mV
     - 2.76 mV
   * - Voltage across R1 over dVBE
     - 1.005
     - 1.004
     - 1.027
   * - R1
     - 0.913 MOhm
     - 0.745 MOhm
     - 1.056 MOhm

The OTA loads are PMOS devices of half a unit (1 um by 20 um) at I1/2, so
their source-drain voltage equals that of P1 and the OTA has no systematic
offset that follows the supply. C1, a 28 um square cap_cmim from VBP to
VDD, sets the dominant pole. The loop is broken at VBP by the ``loop``
bench, which moves the OTA's output devices onto a new node and measures
the return ratio by voltage and current injection, so both the OTA's output
resistance and the gate load stay in place.

.. list-table::
   :header-rows: 1

   * - Loop figure (``loop``)
     - tt
     - slow
     - fast
   * - Low-frequency loop gain
     - 30.3 dB
     - 27.8 dB
     - 32.4 dB
   * - Unity-gain frequency
     - 140 kHz
     - 162 kHz
     - 135 kHz
   * - Phase margin
     - 59.2 deg
     - 64.4 deg
     - 55.9 deg

The zero-current state is stable, so a start-up circuit pulls VBP down while
VBN is low. Its pull-up is a stack of three 0.15 um by 40 um PMOS devices
whose gates sit on node A, so it weakens as the core comes up, and a VBN
copy then holds the pull-down off. The ``core`` bench starts the core after
a 10 us ramp, from a state with VBP clamped at VDD and the supply steady,
and after a 10 ms ramp. It reaches its running current in every case at
every corner (``core_start_zero_state``, ``core_start_slow_ramp``).

npn13G2 has a current gain of about 600 at 417 nA and 37 C (tt), far above
that of the substrate devices that the published beta compensation was made
for. With R2 shorted, I1 falls by 0.17 % and its change from 30 to 45 C by
0.014 %, about 0.003 C on the reading. R2 therefore only shifts a gain that
the trim removes, and is kept because it costs one resistor unit and keeps
the collector-current law exact. This comes from an operating-point sweep
of the core schematic at 30, 37 and 45 C, with and without R2, outside the
sign-off benches.

5. Trim mirror
==============

One core PMOS unit on VBP feeds a cascoded NMOS diode, and a four-unit NMOS
copy sinks 4 I1 from a diode of 1,600 DAC units on the gate line, so each
unit carries I1/400. The output has 480 base units, 160 and 320 units for
RANGE and 2^k units for CODE bit k. Each bit is one kit device drawn with
2^k fingers, because the kit's mismatch model scales the width error with
fingers and not with m. Every bit is switched in series by a thick-oxide
PMOS, whose gate leakage is negligible, and all share one output cascode.
A start-up kick pulls the gate line down until a sense copy carries about a
third of a unit. The figures below come from ``dac_span.sp`` with typical
models and a stand-in bias of 100 nA scaled to the bench's 27 C.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - IOUT at G = 768
     - 182.3 nA
   * - Span, G = 480 and 1215 against 768
     - 0.6250, 1.5820
   * - Largest step, G = 480 to 1215
     - 0.208 % (at G = 480)
   * - Step at the 127 to 128 carry, RANGE 0 and RANGE 1
     - 0.164 %, 0.130 %
   * - IOUT change, RAMP from 0.05 to 0.55 V
     - 0.002 %
   * - Off units' leakage at G = 480
     - 0.04 units
   * - Settling to 0.1 % of IOUT after the bias appears
     - 49.7 us
   * - Supply current of the block
     - 581 nA

With mismatch (``dac_carry.sp``, ten seeds at tt) the unit's sigma is
2.0 % and the carry DNL sigma at 127 to 128 is 0.29 LSB, so the 3-sigma
step there is about 0.24 % at G = 768 and 0.31 % at G = 607, over the
0.2 % of the specification. This case stays open (``dac_carry_step``).

6. Oscillator
=============

The comparator has a PMOS input pair biased from two NMOS units through its
own PMOS diode, a second stage with an NMOS cascode whose gate sits on the
tail node so that its delay does not follow the supply, and an inverter.
relax_osc holds the 7.6 pF cap_cmim, an 8 um reset switch with a half-size
dummy that cancels its charge injection, a detector that ends the reset when
RAMP is near zero, a NOR latch and a flip-flop that divides by two. The
reset is level-sensitive, so the oscillator also starts with RAMP charged.
The figures below come from ``relax_osc.sp`` with a stand-in bias and ramp
current.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - t_o, comparator delay plus reset
     - 88 ns
     - 108 ns
     - 68 ns
   * - Change of t_o with supply
     - -1.4 %/V
     - -15.4 %/V
     - +13.1 %/V
   * - Comparator offset
     - -0.41 mV
     - -0.17 mV
     - -0.75 mV
   * - OSC duty
     - 50.0 %
     - 50.0 %
     - 50.0 %
   * - Comparator current, average
     - 361 nA
     - 285 nA
     - 451 nA

.. image:: startup.png

7. Verification
===============

``signoff run signoff/tempsense.toml`` runs every bench at tt, slow and
fast, with ten fixed-seed mismatch samples where a row asks for them, and
holds each figure to the locked limits. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Rows
   * - whole
     - deck, whole circuit at mid code, 10 us ramp
     - untrimmed_frequency, supply_current
   * - supply
     - deck, 1.08 and 1.32 V at 37 C
     - supply_sensitivity
   * - startup
     - deck, 10 us ramp, RAMP empty and charged, with the post script
       ``benches/settle.py`` on the ramp's edges
     - startup
   * - loop
     - command ``benches/loop.py``, loop broken at VBP
     - loop_phase_margin
   * - reading
     - deck, trim at 37 C and 1.2 V, read at 30, 37 and 45 C, with the
       post script ``benches/reading.py``
     - function_corners
   * - core
     - deck, core with its loads, three start conditions
     - core_current, core_balance, core_dvbe_on_r1,
       core_start_zero_state, core_start_slow_ramp
   * - relax_osc
     - deck, comparator and relax_osc with a stand-in bias
     - reset_delay, reset_delay_supply, osc_duty
   * - dac_span
     - deck, trim_dac with a stand-in bias
     - trim_span_low, trim_span_high, trim_step, trim_settle

One circuit fault is planted: ``tests/faults/r1_on_dense_bipolar.patch``
moves R1 onto the single dense unit, and ``core_current`` catches it. The
measurement scripts (``benches/loop.py``, ``benches/settle.py``,
``benches/reading.py``) have pytest tests in ``tests/``. The error and noise
model, the trim search, the drawn core, the trimmed rows and the remaining
faults are not built yet and are listed in ``signoff/pending``.

8. Notes
========

1. Whole-circuit transients use ``chgtol=1e-16 abstol=1e-15``, because the
   npn13G2 units stop the solver with 'timestep too small' at reset edges
   under looser tolerances, with or without self-heating. A frequency
   transient stops after the third rising OSC edge and takes 15 to 19 s of
   CPU. A start-up transient stops once two ramp periods in a row agree
   within 0.05 % and takes 15 to 27 s.
2. The nominal curve is generated by ``model/make_curve.py`` from the
   typical schematic at mid code and 1.2 V, from 25 to 50 C. It will be
   regenerated from the model once the model exists.
3. MOS junction areas are left at zero in the schematics, because the kit's
   sg13_lv and sg13_hv subcircuits then compute as, ad, ps and pd from w and
   ng (read in ``sg13g2_moslv_mod.lib``). Wire loads are cparasitic
   estimates on the inner nets of each cell and between the blocks.
4. Design failures met so far, with cause and fix, are in
   ``doc/design_review.rst``.
