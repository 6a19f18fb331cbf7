.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings, design failures and attempts
.. ----------------------------------------------------------------------------

=======================================
Temperature Sensor Macro: Design Review
=======================================

1. Findings on the plan
=======================

The plan was read against the specification by readers who had no part in
it, each working concrete cases through it. The table below keeps every
finding with its severity, the fix taken into the plan and the run that now
covers it. A run named as a bench is a sign-off bench of
``signoff/tempsense.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R1 on the single dense unit gave V(A) above V(B) at every current,
       so the core had no operating point.
     - serious
     - R1 moved under the eight-unit QA, QB carries 4 I1 with R2 = R1/4 in
       its base.
     - ``core`` bench rows ``core_balance`` and ``core_dvbe_on_r1`` at
       every corner, ``loop``, and the planted fault
       ``r1_on_dense_bipolar``.
   * - R2
     - Eight bits at 0.2 % reach 0.75 to 1.25 of nominal, but the kit's
       resistor and capacitor corners move f by 1.48 and 0.73.
     - serious
     - RANGE bits under the 8-bit mirror, first G = 480 + 160 RANGE + CODE,
       now G = 848 + 176 RANGE + CODE with three bits (section 4).
     - ``dac_span`` rows ``trim_span_low``, ``trim_span_high`` and
       ``trim_step``, ``whole`` row ``trim_reach``, ``model`` row
       ``trimmed_error`` and ``trimmed`` row ``function_typical``.
   * - R3
     - A floor search and the 127 to 128 carry left a full step of residual
       and steps over 0.2 %.
     - serious
     - Nearest of the final code and the code above. Unit sigma at most 2 %.
     - ``dac_carry`` row ``trim_step_mismatch`` (section 2, case 3), and
       ``logic`` row ``logic_bench``, which checks that the found code is
       at least as near the target as its neighbours.
   * - R4
     - A stage slewing on a fixed bias moved t_o by about 83 %/V.
     - serious
     - Reset ended from the ramp, biased from VBN, t_o at most 0.2 us.
     - ``relax_osc`` rows ``reset_delay`` and ``reset_delay_supply`` and
       ``supply`` at every corner.
   * - R5
     - Weak-inversion mismatch between P1 and P2, or between copy stages,
       is an offset that the trim does not remove.
     - serious
     - 1:4 mirror in moderate inversion, copy ratios as counts of one unit.
     - ``core`` at every corner, and the per-sample drift of the copy path
       in ``model`` (section 2, case 1).
   * - R6
     - Reset pulses shorter than the 500 ns reference period are lost by
       the synchroniser.
     - serious
     - relax_osc divides by two, OSC is a 50 % square wave.
     - ``relax_osc`` row ``osc_duty``, and ``whole`` prints the duty
       (50.0 % at every corner).
   * - R7
     - The DAC gate line needed about 61 us to settle.
     - serious
     - Start-up kick in ``trim_dac``, and with the second mapping an 8 I1
       reference of 3,200 units (section 4, T2).
     - ``dac_span`` row ``trim_settle`` and ``startup`` at every corner,
       ``startup_cold`` at the cold crossings.
   * - R8
     - About 60 whole-circuit transients at 60 s would take an hour.
     - serious
     - CODE bits as single kit devices, short windows.
     - CI wall time in the README. Frequency transients take 15 to 19 s of
       CPU, start-up transients 15 to 27 s (section 5, failure 5).
   * - R9
     - RAMP carries 0.1 to 0.3 pF besides the capacitor, so a model's
       absolute frequency is off by 2 to 5 C.
     - serious
     - Effective capacitance taken from the whole circuit.
     - ``model`` takes C_eff at each supply from whole-circuit ramps
       (15.6 pF at tt for 15.2 pF of cap_cmim), and ``trimmed`` reads the
       transistors with the code found against it.
   * - m1
     - A stuck OSC hangs the search and a wrapped count drives it the
       wrong way.
     - minor
     - Time-out at twice the target, ERROR, saturating COUNT.
     - ``logic`` row ``logic_bench``: OSC held low, held high, undriven,
       stopping and as 100 ns pulses, and START while busy.
   * - m2
     - An edge-triggered reset locks with RAMP above VREF at power-up.
     - minor
     - Level-sensitive reset with a minimum width.
     - ``startup`` with RAMP charged to the supply before power-up.
   * - m3
     - The first period after a code change mixes two currents.
     - minor
     - Two OSC periods discarded after each change.
     - ``logic`` row ``logic_bench``, with the gate line's 56 us glide
       played after each code change.
   * - m4
     - Headroom used 0.65 V for VBE at the slow corner instead of 0.69 V.
     - minor
     - Tables redone.
     - ``whole`` at slow runs at 1.08 V and 0 C.

2. Findings of the second reading
=================================

A second reading of the plan raised four cases. Each was taken along with
the first circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model multiplies I1 by fixed unit ratios, so the temperature
       drift of a mismatched copy path is trimmed away in the model only.
     - serious
     - The model takes, for each mismatch sample, the current into RAMP
       and I1 at 30, 37 and 45 C and at 1.08, 1.2 and 1.32 V from one
       ngspice process, so every temperature sees the same draws. The copy
       path's drift is its own share of the error.
     - ``model`` rows ``trimmed_error`` (ten samples at every corner, the
       copy drift share reaching 0.33 C at fast) and ``copy_drift``
       (nominal part), and the planted fault ``dac_sink_one_finger``.
   * - 2
     - The only start-up bench ramped VDD in 10 us, which can start the core
       through displacement current alone.
     - serious
     - The core is also started from a forced zero-current state with the
       supply steady, and after a 10 ms ramp.
     - ``core`` rows ``core_start_zero_state`` and ``core_start_slow_ramp``
       at every corner.
   * - 3
     - With unit mismatch the 3-sigma step at the 127 to 128 carry exceeds
       0.2 %.
     - serious
     - The first cut gave a carry DNL sigma of 0.29 LSB, about 0.24 % at
       G = 768 and 0.31 % at G = 607. The second mapping (section 4) keeps
       the unit and trims no part below G = 935, so the worst step with
       mismatch is 0.13 %.
     - ``dac_carry`` row ``trim_step_mismatch``, five samples at 37 C at
       every corner, every carry of every range that parts use.
   * - 4
     - A passive tag loses RANGE and CODE at every power-down, and a new
       search at another temperature trims the reading away.
     - serious
     - trim_search has a LOAD input for a stored RANGE and CODE, the
       platform stores the result and loads it after each reset, and the
       logic bench runs that sequence.
     - ``logic`` row ``logic_bench``, case ``power_cycle``: a reset during
       a search returns every output to its reset value, and LOAD then
       gives exactly the stored code with DONE and no search.

3. Findings on the first cut
============================

The first cut's netlists and runs were read as a design review, with short
runs. The table keeps each finding with its fix and the run that covers it.
Two more faults, found while mending these, are added at the end.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Frequency benches counted OSC edges from t = 0. The divider powers up
       in either state and TRIG has a stray edge during the supply ramp, so
       a window could land one ramp early while periods were still 2 %
       short (fast, sample 6, read 3.65 C).
     - serious
     - Each run now goes on until two ramp periods in a row agree within
       0.005 %, keeps two more OSC periods, and ``benches/periods.py``
       refuses any run whose last two ramp periods differ by more than
       0.01 %. Frequencies are the mean of the last two settled OSC
       periods. OSC periods within the startup row's time after power-up
       are not valid (datasheet, section 3).
     - ``whole``, ``supply``, ``reading`` and ``model/make_curve.py``
       through ``benches/periods.py``, and ``tests/test_periods.py``.
   * - F2
     - Start-up pull-down MS5 (0.3 um by 1 um, lv) leaked 3.7 nA out of VBP
       at ff, 1.32 V, 70 C, so V(A) - V(B) was 2.76 mV.
     - serious
     - MS5 is a thick-oxide device (0.5 um by 1 um), which leaks under
       1 pA there. The fast corner's V(A) - V(B) is now 0.05 mV and I1 R1
       over dVBE 1.002.
     - ``core`` rows ``core_balance`` and ``core_dvbe_on_r1`` at every
       corner and in ``signoff/crossings.toml``.
   * - F3
     - Minimum-length reset switch MSW leaked 1.1 to 5.6 nA off RAMP at ff
       from 30 to 70 C, about -0.65 C at 45 C after trim.
     - serious
     - MSW is a thick-oxide 64 um by 0.45 um switch (about 0.1 nA at ff,
       70 C, against 0.5 uA of ramp current), with a full-size dummy and a
       30 fF capacitor on DET that holds the reset until RAMP is empty
       (section 5, failure 7).
     - ``reading`` and ``function_corners_mismatch`` at fast, 45 C;
       ``relax_osc`` rows at every corner; ``supply``.
   * - F4
     - OTA input pair MN1 had 0.103 V across it at ss, 1.08 V, 0 C against
       about 0.10 V needed, so the OTA's gain fell to about 25.
     - minor
     - Pair narrowed from 4 um by 4 um to 1 um by 16 um (same area and
       offset), which raises its VGS and lowers the tail. An operating
       point at slow gives 0.182 V across MN1.
     - ``core`` row ``core_ota_headroom`` (at least 130 mV) at every
       corner and crossing.
   * - F5
     - R2 corrects QA's collector current while the mirror copies emitter
       currents, so it may add a 1/beta term.
     - minor
     - Confirmed. R2 = R1/4 adds 1/beta of QB (0.164 % at tt, 0.284 % at
       slow, 0.092 % at fast) to the copied current, in step with 1/beta
       within 0.0002 %. It leaves at most 0.010 C more than a shorted R2
       after the trim, so the drawn R2 stays (datasheet, section 4).
     - ``make beta`` (``benches/beta.py``, ``doc/beta_study.csv``), run
       outside CI on the core's schematic.
   * - F6
     - Every bench set ``.param vdd=1.2`` after the corner's own supply, and
       the later ``.param`` wins, so every slow and fast figure of the
       first cut ran at 1.2 V.
     - serious
     - The decks take vdd from the corner only. All figures in the
       datasheet are from runs after the fix.
     - Every bench. ``supply`` prints the corner supply it refers to.
   * - F7
     - With the cparasitic wire loads removed from the drawn core's
       schematic, the core bench stopped with 'timestep too small' at slow
       and fast.
     - minor
     - ``gmin=1e-15`` with the tight charge and current tolerances in the
       core bench. The extracted core carries its own wiring capacitance.
     - ``core`` at every corner and crossing.

4. Review of the second trim mapping
====================================

The mapping G = 480 + 160 RANGE + CODE could not hold 0.2 % steps under
mismatch, because the step at the trimmed code is (1 + DNL)/G and the
smallest G that a slow part trims to was about 500. The second plan kept
the unit (I1/400, 1 um by 13 um), raised the nominal G to 1,504 with three
RANGE bits and doubled the ramp capacitor to 15.2 pF. It was read against
the specification by one reader who had no part in it. The findings and
their disposition are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The plan did not say which CODE the RANGE trials use. At CODE 128,
       targets from G = 1152 + 160 R to 1183 + 160 R fall above the chosen
       range's reach (a tt part needing G = 1490 ends at 1471, 2.3 C off).
     - serious
     - The search holds CODE near the bottom of the overlap (48 with the
       first plan's step, 40 with the step of 176) during the RANGE
       trials, and the code above 255 saturates.
     - ``logic`` row ``logic_bench``: parts 2 codes either side of each
       RANGE trial point and 2.5 codes inside each end of every range.
   * - T2
     - A 1,600-unit diode at 4 I1 would drive about 4,000 units of gate and
       settle in about 67 us, over the 50 us row.
     - serious
     - Reference branch of 8 I1 (see datasheet, section 6).
     - ``dac_span`` row ``trim_settle`` and ``startup`` at every corner.
   * - T3
     - A longer lv reset switch leaks more, not less (halo implants).
     - serious
     - Thick-oxide switch, F3 above.
     - As F3.
   * - T4
     - 64 OSC periods give 0.0195 % a count, more than a quarter of a
       step above G = 1280.
     - serious
     - The search counts 128 OSC periods (10,240 counts, 0.0098 % a
       count), about 68 ms in all.
     - ``logic`` row ``logic_bench`` (worst miss 4.6 counts), and every
       ``model`` run, which trims through the RTL.
   * - T5
     - At the slow corner's 0 C weak-inversion mismatch is 14 % larger than
       at the 37 C trim, so the step row could fail on a condition the trim
       never uses.
     - minor
     - The carry row runs at 37 C with each corner's process and supply.
     - ``dac_carry`` row ``trim_step_mismatch`` at every corner.
   * - T6
     - The top of the span (2,271) left half a sigma of margin for fast
       parts.
     - minor
     - RANGE step 176 instead of 160: G = 848 + 176 RANGE + CODE, span 848
       to 2,335, nominal 1,504 at RANGE 3 and CODE 128, overlap 80 codes.
     - ``whole`` row ``trim_reach`` at every corner with ten samples.

5. Design failures
==================

Each failure met while building the first circuits is kept below with its
cause and fix.

1. **Core supply sensitivity of 1.8 %/V.** The OTA loads (1u/10u at I1/2)
   sat 40 mV off P1's source-drain voltage, so the OTA's systematic offset
   followed its tail current and the supply. Loads of 1u/20u carry I1/2 at
   P1's current density, which brought the whole circuit to 0.04 %/V at tt.
   The longer loads cost phase margin (44 degrees at fast), so C1 grew from
   20 um to 28 um square (59 degrees tt, 56 degrees fast).
2. **RANGE1 drawn as 360 units.** The schematic carried 360 units for the
   320 that G = 480 + 160 RANGE + CODE needs, which put the top of the span
   at 1.634 of mid code. Fixed to 320.
3. **npn13G2 stopping the solver.** Every whole-circuit transient stopped
   with 'timestep too small' on a QA or QB unit at a reset edge, with or
   without self-heating. Tight charge and current tolerances
   (``chgtol=1e-16 abstol=1e-15``) let every corner and sample run, at the
   cost of about 500 time points for each reset.
4. **Forced zero state lost at slow.** An ``.ic`` on VBP was dropped when the
   operating point needed gmin stepping at slow, and the core started from
   its running state. The core bench now holds VBP at VDD with a bench clamp
   until 1 us, then drives the clamp 0.3 V past off.
5. **CPU time of a whole-circuit transient.** A ramped start needs 160 us of
   simulation to reach two settled OSC edges at fast, and took up to 46 s of
   CPU at slow with the tolerances of failure 3, over the 25 s planned.
   Starting from the operating point with RAMP empty halved the window, but
   that operating point failed to converge at fast, so the ramped start
   stays. The frequency benches now stop just after the third rising OSC
   edge, with two levels so that spikes on OSC's edges are not counted,
   which brought them to 15 to 19 s. The start-up bench judged OSC over a
   fixed 200 us (25 to 44 s). It now judges the ramp's own edges and stops
   once two ramp periods in a row agree within 0.05 %, which takes 15 to
   27 s, still just over the plan at slow.
6. **Reading bench trimmed at the wrong temperature.** ``reset`` in the
   control script restores the deck's temperature, so the trim run at slow
   and fast ran at 0 and 70 C. The temperature is now set after ``reset``.

7. **Ramp reset with a thick-oxide switch.** The 8 um thick-oxide switch
   that replaced the leaky one has about 800 ohm, and the reset ended
   before RAMP was empty. RAMP started 27 mV up at 1.08 V and 1.6 mV up at
   1.32 V, which moved the period by 21 %/V in the ``relax_osc`` bench.
   A 64 um switch on a four-fold buffer still left 1.4 mV at 1.08 V
   (1.3 to 1.9 %/V), and a later dummy turn-on changed nothing. A 30 fF
   cap_cmim on DET now holds the reset about 40 ns past the detector's
   trip, and a dummy of the switch's full size balances the injection
   best. The bench gives -0.03, +0.22 and -0.30 %/V at tt, slow and fast,
   with t_o of 115, 140 and 94 ns. A 128 um switch was worse (0.7 to
   1.0 %/V) through its larger injection.
8. **Start-up bench with its own top level.** ``benches/startup.sp`` joined
   the four blocks itself so that a bench switch could reach RAMP. It now
   instantiates ``tempsense`` like every other bench and charges RAMP with
   an initial condition, running from that state (``uic``) rather than
   from an operating point.

9. **Gate line at 0 C and ff.** The crossings at ff, 1.32 V and 0 C settle
   the trim mirror's gate line in 55.7 us against its 50 us budget. The
   stand-in I1 is lowest there, and the line's linear time constant
   C nVT/I is about 7.5 us, so 0.1 % takes about 52 us whatever the kick
   does. Three kick sizes were tried (trip device 20 um and 60 um long with
   64 sense units, and a weaker pull-down), giving 53.4 to 56.9 us. The
   row stayed open at those crossings, and the specification's start-up
   limit was held there instead (``startup_cold``, 69.5 us at worst). The
   proportional kick of failure 20 lands the line close to its final value
   and settles it in 37.6 us there, so the row now holds.
10. **Core current window at the hot crossings.** I1 reached 167 nA at
    70 C with rhigh bcs, over the project's own 160 nA window. That is
    dVBE/R1 as designed, since R1 is 0.634 MOhm there. The whole circuit
    settles, orders its codes and keeps a 50 % duty at both such crossings
    (``whole_at_high_current``), so the window now spans 60 to 180 nA,
    which covers the 67 to 167 nA that the corners give.

11. **Planted R1 fault lost with the drawn core.** The first cut's fault
    moved R1 onto the dense bipolar in the core's schematic. Once the core
    is simulated from its extraction, that patch reaches no simulation,
    and its run crashes on lost probes instead of failing
    ``core_current``. It stays in as a listed miss in ``signoff/pending``.
    A schematic that no longer matches the drawn core fails LVS in
    ``signoff/ptat_core.toml``, and the drawn core has its own planted
    fault there. The circuit fault that the whole configuration catches
    is now ``code7_extra_fingers`` in the trim mirror.

12. **Silent transient operating points in the trim mirror benches.** With
    reltol 1e-6 and abstol 1e-15 the mirror's operating points at ff and
    70 C fell back to a transient solution, which gave IOUT 9 % high, a
    31 % step and 7.6 % of compliance error. ``dac_span`` now uses reltol
    1e-4 and ``dac_carry`` 1e-5, both with the default abstol, and the
    codes are stepped with one operating point each instead of one long
    sweep.

13. **Whole circuit stuck at its operating point.** The model's
    whole-circuit runs start from the operating point, not a supply ramp.
    Left free, RAMP settled at 0.31 V in a DC balance of the reset loop
    with the divider flop at mid-rail, and the transient never left it.
    RAMP is now held at 0 V for the operating point (``.ic``), and the
    first ramp starts from there.
14. **Two DC states of the reset latch.** The copy path's operating points
    hold RAMP with a bench source. Above about 0.35 V the reset detector
    turns on and the NOR latch has two states, and some operating points
    picked the one with the switch on, which read -1.3 mA into RAMP. The
    copy path is now sampled from -0.02 to 0.2 V and extended to the trip
    level by the line through its last two points (the cascoded output
    moves by under 0.005 % across the swing), relax_osc's TRIG input is
    grounded in those decks, and a spread over 2 % fails the run.
15. **Model's supply term twice the transistors'.** The first model gave
    0.69 %/V at slow from 1.08 to 1.32 V against 0.35 %/V in the whole
    circuit. The ramp's slope in the transient rose by 0.09 % from 1.2 to
    1.08 V while the DC current fell by 0.10 %, because the dummy switch's
    channel (gate at VDD) empties near the top of the ramp at low supply,
    and the capacitance on RAMP falls with it. C_eff, t_o and the floor
    are now taken at each supply from its own whole-circuit run, and the
    model gives 0.35 %/V at slow.
16. **Comparator offset in the samples.** Ten of thirty samples stopped
    with RAMP never reaching VREF, because the comparator's offset reached
    -12 mV and it tripped below VREF. The charge time now runs to the
    comparator's DC trip level, found by bisection on its input with the
    core's bias in the same ngspice process as the copy path (-11.7 to
    +11.5 mV over the samples).
17. **Supply steps inside one transient.** Stepping the supply from 1.2 to
    1.08 V inside one run left the settle loop without edges at ff in four
    samples, where TRIG is a runt pulse of about 0.7 V. Each supply is now
    its own run, and the loop watches RAMP instead of TRIG.
18. **npn13G2 at the slow corner's operating points.** About one operating
    point in forty failed at slow with 'timestep too small' on QB, and a
    DC sweep's first point failed at 45 C. The DC decks go straight to
    gmin stepping (``noopiter``), which gives the same currents to five
    digits, and the ramp is sampled by operating points rather than a
    sweep.
19. **Noise analysis with no AC input.** ``.noise`` stopped with 'Too many
    iterations without convergence' when its input source had no AC value.
    The copy path's noise is now referred to a dummy source with an AC
    value of one.
20. **Gate line start with the 2u/20u copy NMOS.** The copy NMOS grew from
    1u/10u to 2u/20u to cut the copy ratio's threshold drift (reading
    sigma 0.163 C to 0.078 C over 30 to 45 C). NB and NC then rise in about
    10 us and settle with a time constant near 3 us, and the switched kick
    landed the gate line anywhere from 39 % low to 55 % high, so
    ``trim_settle`` moved between 38 and 61 us with corner and NMOS size.
    The kick's trip device now copies NB through 1u/40u over 1u/10u (0.22
    I1), and a 0.15u/30u diode MKR from the gate line makes MKI pull in
    proportion to the shortfall of the 128-unit sense copy, so the line
    slows as it nears 0.7 of its settled current. The designs tried are
    listed below. Figures 1 to 8 come from an exploration copy of the
    settling run of ``dac_span`` with typical passives, in us, at tt, slow,
    fast and ff, 1.32 V, 0 C (fc), with the copy NMOS at 2u/20u.

    .. list-table::
       :header-rows: 1
       :widths: 5 47 20 28

       * - No.
         - Design
         - Settling, tt / slow / fast / fc
         - Outcome
       * - 0
         - Switched kick as before, copy NMOS 1u/10u and 2u/20u. At 2u/20u
           the ff, 1.08 V, 70 C and ss, 1.08 V, 70 C crossings gave 38.4 and
           53.3 us. With the same kick 1.4u/14u gave 34.8 / 51.1 / 24.3 /
           42.4, 0.7u/28u 40.0 / 44.2 / 54.4 / 62.7 and 1u/40u 55.5 /
           64.0 / 56.2 / 67.6.
         - 34.8 / 41.4 / 30.2 / 41.7 (1u/10u), 40.2 / 61.0 / 37.9 / 42.3
           (2u/20u)
         - the landing follows NB's rise and SP's discharge through the
           weak trip device
       * - 1
         - Trip device as a copy of NB (1u/40u, 0.3 I1), kick still
           switched
         - 42.9 / 47.5 / 34.3 / 69.9
         - SP winds down to 0.26 V before MK wins, and the line overshoots
           by 110 to 200 %
       * - 2
         - Proportional kick, reference of two 1u/40u in series (0.15 I1),
           64 sense units, MKI 3u/0.5u. Five samples gave 31.8 to 34.5 us
           at tt and 39.1 to 41.2 us at slow.
         - 34.3 / 41.2 / 32.3 / 42.4
         - rejected. A trip point at 0.92 leaves SP 75 mV below VDD at ff
           and 70 C, where MKI leaks 66 pA, and the lower 1u/40u draws
           29 pA of gate current from NB
       * - 3
         - Reference copied from VBP by a 1u/140u PMOS and an NMOS mirror
         - 32.3 / 30.5 / 23.4 / 25.0
         - rejected. The trip point drifts to 0.96 at ff, and the PMOS's
           gate draws 0.23 nA from VBP at ff and 70 C (0.2 % of I1). A
           0.5u/5u mirror fast enough for the start is 30 % off
       * - 4
         - Start current into NC while a VBP copy exceeds an NB copy, with
           an NMOS diode from the comparison node to NC
         - 40.0 / 45.0 / 33.0 / 39.1
         - rejected. NB is within 2.5 mV at 8 us at slow, but the diode
           leaks 0.76 nA out of NC at ff and 70 C. A thick-oxide diode does
           not start at ss and 1.08 V, and a plain follower overshoots NB
           six to thirteen times
       * - 5
         - Two kicks, a strong one tripping at 0.3 and a weak one at 0.87
         - 40.7 / 41.4 / 40.8 / 46.5
         - landings always below final, but the weak kick's MKI leaks over
           10 pA. With sizes that leak less it gave 51.0 / 52.8 / 48.3 /
           57.9
       * - 6
         - Thick-oxide NMOS in series with MKI, switched by an inverter
           from SP, trip at 0.87
         - 31.4 / 41.2 / 36.0 / 37.6
         - rejected. The operating point fell back to a transient one in 9
           of 20 samples at tt, which the static rows cannot use
       * - 7
         - Reference copied from node A (MB1's units) through an NMOS
           mirror
         - 52.8 / 54.2 / 49.2 / 58.6
         - rejected. A falls 0.3 V on I1/4 and arrives late
       * - 8
         - Small references on NB (two 0.5u/20u in series, one 0.5u/24u)
         - 40.1 / 53.5 / 35.9 / 39.4
         - rejected. Their ratio to MN0 moves by 22 % over the corners,
           so slow trips too early or MKI leaks 21 to 235 pA at ff
       * - 9
         - Product. Reference 1u/40u over 1u/10u (0.21 to 0.23 I1), 128
           sense units, MKR 0.15u/30u, MKI 2.5u/1.2u. ``dac_span`` gives
           31.2 / 31.2 / 37.3 us, 27.6 to 38.4 us at the seven crossings,
           and 21.6 to 32.9 us (tt) and 30.5 to 38.0 us (slow) over five
           samples. At ff, 1.32 V and 70 C MKI leaks 9.3 pA, MKR 0.8 pA,
           and the two reference gates draw 9.9 and 8.6 pA from NB.
         - 31.2 / 30.8 / 37.4 / 37.9
         - the line lands within 13 % of its final value at every corner

    With the product kick the copy NMOS was also tried at other sizes, each
    with its references scaled to MN0. The slowest of tt, slow, fast and
    the three ff and ss crossings of the exploration copy was 39.1 us at
    1.4u/14u, 40.7 us at 2u/20u, 44.7 us at 2.2u/22u, 51.0 us at 2.4u/24u,
    39.5 us at 0.7u/28u and 70.3 us at 1u/40u. The figure grows steadily
    with the NMOS area, since NB's settling then dominates, and 2u/20u is
    the largest of these that holds 42 us at tt, slow and fast.

21. **Output unit length against settling and step.** The second mapping's
    units were 1 um by 13 um, and with the 2u/20u copy NMOS the gate line
    (3,200 units in MD) still settled in 55.7 us at ff, 1.32 V and 0 C.
    Shorter units cut the line's capacitance. At 1u/9u the largest carry
    step with mismatch passed 0.2 % in about one sample of forty, because
    the units' own mismatch grows as their area falls. At 1u/11u the
    settling is 35.9, 42.7, 42.1 and 46.2 us at tt, slow, fast and ff,
    1.32 V, 0 C, and the largest step over the five samples of
    ``trim_step_mismatch`` is 0.197, 0.193 and 0.199 % (``dac_span`` and
    ``dac_carry``, schematic, stand-in bias). The units stay at 1u/11u,
    with both rows held and little margin on the step.
22. **Core with the new mirror PMOS and the old copy NMOS.** A state that
    had the 2u/20u core PMOS with the 1u/10u copy NMOS of the trim mirror
    lost the ``core`` bench's operating point at tt ('timestep too small'),
    and its nominal copy drift at fast reached 0.25 C. Both belong to that
    pairing alone. With the 2u/20u copy NMOS the ``core`` bench converges
    at tt (I1 104.2 nA) and the nominal drift at fast is 0.055 C
    (``drift``). The two sizes change together from here on.

23. **Core bench at ss with the 2u/20u core.** The ``core`` bench stopped
    at 26.5 us in its fast-ramp copy at slow, with 'timestep too small' on
    a bipolar unit of the extraction, under ``chgtol=1e-16``. Tolerances of
    1e-15 for chgtol, 1e-14 for gmin or 1e-13 for abstol each let it run
    and gave I1 of 111.78 nA at slow. The bench now uses
    ``chgtol=1e-15``, which runs at tt, slow, fast and the seven crossings.
24. **Planted copy fault ending the search in ERROR.** With
    ``dac_sink_one_finger`` applied, the slow part needs a G below the
    span, so its search ends at RANGE 0, CODE 0 with ERROR and the model
    bench stopped without figures. The fault run then saw an error, not a
    failure, and did not count the fault as caught. The model bench now
    prints every figure that the part's code allows when its search ends
    in ERROR and leaves out the trimmed error, whose rows then fail for the
    missing value. The copy drift is a property of the part's copy path at
    its code, so it is still printed.

6. Attempts on rows out of reach
================================

The untrimmed frequency row asks for the frequency at 37 C and mid code
within 25 % of nominal at every corner. Before trim the frequency follows
1/(R1 C). At 37 C one rhigh unit of R1 is 171.2, 228.1 and 285.1 kOhm at
bcs, typical and wcs, a ratio of 1.665, and cap_cmim adds 1.1/0.9 = 1.222,
so f_slow/f_fast is 2.035 (2.029 measured). The 25 % window allows
1.25/0.75 = 1.667, which rhigh's spread alone already uses up. Centring
moves both ends together and at best leaves sqrt(2.029) = 1.424, that is
+42 % and -30 %. Splitting R1 between rhigh and rppd (0.9 to 1.1) narrows
the spread to 0.900 - 0.150 x to 1.100 + 0.150 x for a share x in rhigh.
With perfect centring and no mismatch this fits only for x up to 0.36, and
with the 4 % spread of the tt samples only for x up to about 0.12, an R1
almost wholly in rppd. R1 stays rhigh in the product, so the row stays
open with its best figure.

The attempts are listed below. The first was measured with the first cut's
ten samples, the other two with the second trim mapping and the drawn core,
at 37 C and each corner's process and supply, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - What was tried
     - Figure (``whole`` at 37 C)
   * - 1
     - Mid code centred on the typical part. Repeated on the present design
       as the reference for attempts 2 and 3.
     - First cut, 10 samples each: tt -3.5 to +4.1 %, slow +43 to +54 %,
       fast -24 to -30 %. Present design: tt +0.06 %, slow +47.8 %, fast
       -27.2 % (slow over fast 2.029).
   * - 2
     - Mid code centred on the geometric middle of the corner spread. Both
       ramp capacitor halves grew from 71.1 um to 72.42 um square
       (15.8 pF), 1/sqrt(1.4778 x 0.7282) of the frequency.
     - tt -3.4 %, slow +42.6 %, fast -29.7 % (slow over fast 2.029).
   * - 3
     - Half of R1 in rppd. R1c and R1d became rppd of 0.5 um by 448.2 um,
       equal to one rhigh unit at 37 C, and R2 took the same mix, so
       R2 = R1/4 held. The frequency's slope from 30 to 45 C fell from
       0.57 to 0.45 %/C, since rppd's coefficient is about +170 ppm/K
       against -2150 ppm/K for rhigh.
     - tt +0.07 %, slow +34.5 %, fast -22.5 % (slow over fast 1.736).
       Centred, this is still +32 % and -24 %.

Each attempt also stands in a record of its own,
``doc/attempts/untrimmed_frequency_1.rst`` to ``_3.rst``, which the locked
row names as the evidence that it is out of reach.

The ``trim_reach`` row holds instead what the trim needs: 25 kHz lies
inside the frequencies of the lowest and highest code at every corner,
with ten mismatch samples each.

7. Error budget against the plan
================================

The model's shares of the trimmed error (datasheet, section 9) were read
against the plan's budget lines. The lines that the runs place differently
are below, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 24 12 18 46

   * - Budget line
     - Plan
     - Model, worst of ten samples
     - Disposition
   * - Drift of the copy path's ratios
     - 0.10 C
     - 0.27, 0.25, 0.33 C
     - Over its line at every corner, from threshold mismatch between the
       copy stages. The copy devices were enlarged later (section 8,
       finding G2), which also lowered the flicker noise. The nominal
       part's drift stays a row (``copy_drift``), and the planted fault
       ``dac_sink_one_finger`` moves it to 3.9 C at tt. The spread over
       samples is its own row, ``copy_drift_mismatch``.
   * - Supply, cascoded copies
     - 0.3 %/V
     - 0.65 %/V at slow (copy path's current alone)
     - The oscillator's own supply term (C_eff, t_o and the floor) has the
       other sign, so the sum is 0.35 %/V at slow and 0.50 %/V at fast, in
       line with the ``supply`` bench. No change.
   * - Trim residual
     - 0.27 C
     - 0.06, 0.07, 0.03 C
     - The nearest-code rule and the 128-period window hold it well inside
       its line.
   * - Model against transistors
     - none
     - 0.05 C at 45 C (``trimmed``), slope 0.5 to 0.6 % low
     - The model holds t_o and C_eff at their 37 C values. The difference
       is a tenth of the margin left, so it is recorded rather than
       modelled.

8. Accuracy over the population
===============================

The landed design was read against populations of parts rather than the
ten samples of a sign-off run. The reading found four faults, G1 to G4.
Each is listed below with its failing case, its fix and the run that now
covers it. Population figures come from ``make population`` (model,
extracted core, 200 samples at each corner).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The model's search counted noiseless frequencies. One 128-period
       window carries about 0.04 % rms of frequency noise from 0.01 Hz,
       against a step of 0.05 to 0.10 %, and most of it is flicker that
       is common to every window of one search. The trim then keeps an
       offset that stays in every later reading.
     - Each window's count in the model's search follows a seeded time
       series drawn from the part's own ``.noise`` spectra
       (``model/trim_noise.py``), so the flicker is correlated over the
       windows of one search. The shift of the noisy search's code from the
       noiseless one is the trim-noise share of the budget.
     - ``model`` bench, every sample (``share_trim_noise_c``), and the
       populations.
   * - G2
     - The copy-drift share had a sigma of 0.187 C over 196 tt parts, with
       124 parts over its 0.10 C budget line and the worst at 0.71 C. The
       ``copy_drift`` row judged the nominal part only, where threshold
       mismatch is absent. The chain P1, MPR, MN0 and MNC0 ran through
       single 1u/10u devices, which also set most of the flicker.
     - The core's PMOS units and MPR grew to 2u/20u and the OTA loads to
       2u/40u. MN0 and MNC0 grew to 2u/20u, with MN1 and MNC1 as eight
       such fingers, all at the former current density. The per-device
       noise is tabulated in the datasheet, section 9.
     - ``copy_drift_mismatch`` (sigma over ten samples at each corner),
       ``copy_drift`` with its planted fault ``dac_sink_one_finger``,
       ``resolution``, ``ptat_core`` DRC, LVS and loop, and the
       populations.
   * - G3
     - The span's top at G = 2,335 left about 2 % of fast parts out of
       reach, and the search then ended at RANGE 7, CODE 255 with DONE and
       no ERROR. About 5 % of slow parts trimmed below G = 935, under the
       step rows.
     - G = 776 + 224 RANGE + CODE spans 776 to 2,599, which holds a
       4-sigma part at every corner with VREF 1 % off. The search sets
       ERROR when it ends at either end of the span with the count still
       beyond the target. The step rows start at G = 776.
     - ``logic`` (span-end cases at both ends, 55 cases), the window fault,
       ``flow``, ``trim_step`` and ``trim_step_mismatch`` from G = 776,
       ``trim_reach``, and ``trim_reach_vref`` in
       ``signoff/reference.toml``.
   * - G4
     - Populations existed at tt only, and four of their 200 samples had
       failed.
     - ``make population`` runs 200 samples at tt, slow and fast and
       writes one table a corner and a summary.
     - ``doc/population_tt.csv``, ``doc/population_slow.csv``,
       ``doc/population_fast.csv`` and ``doc/population_summary.csv``.

8.1 Copy path
-------------

The copy path's noise was first listed by device from ``.noise`` at the
trimmed code, tt, 37 C and 1.2 V. P1 of the core gave 0.042 C rms of a
10 ms reading from 1 Hz, MPR 0.032 C, MN0 0.029 C, the OTA loads 0.013 C
each and the trim mirror's MN1 0.010 C, out of 0.067 C for the whole path.
A study of 40 samples at tt (model, extracted core before the change) put
the copy drift's sigma at 0.163 C, 0.147 C of it from the NMOS stages and
0.074 C from the PMOS stages. Both point at the same devices, so they were
enlarged at the same current density. After the change the copy path
gives 0.037 C rms, and P1, MPR and MN0 still lead (datasheet, section 9).

The aim of a copy-drift sigma of 0.05 C is missed. Threshold mismatch in
weak inversion moves a copy ratio by exp(dVT/(n VT)), and that ratio's
change from 30 to 45 C falls only as 1/sqrt(WL). The NMOS stages set the
trim mirror's gate line, whose time constant C nVT/I grows with their
area, and ``trim_settle`` allows 50 us. The attempts are below (copy-drift
sigma from the model study of 40 samples at tt, settling from the
exploration copy of ``dac_span``).

.. list-table::
   :header-rows: 1
   :widths: 8 40 16 16 20

   * - Attempt
     - What was tried
     - Copy drift sigma
     - Settling, worst
     - Outcome
   * - 1
     - PMOS copies scaled up by three, copy NMOS 4u/40u
     - 0.045 C
     - 94 us
     - rejected, settling
   * - 2
     - Copy NMOS 1u/40u, PMOS 2u/20u
     - 0.056 C
     - 70.3 us
     - rejected, settling
   * - 3
     - MPR as two core units at 2 I1, NMOS 2u/20u
     - 0.048 C
     - not run
     - rejected, supply current about 100 nA higher
   * - product
     - PMOS and NMOS 2u/20u
     - 0.078 C
     - 46.2 us
     - kept

Over ten samples of the sign-off run the sigma is 0.072 to 0.080 C, and
over the populations it is 0.082, 0.076 and 0.057 C at tt, slow and fast
(the fast figure with its nine samples run again, section 9). The row ``copy_drift_mismatch``
stays in ``signoff/pending`` with that figure. Lower drift now needs a
faster gate line at the same NMOS area, such as a larger I1 in the copy
stage, which the supply aim does not leave room for.

The supply current at tt is 2.545 uA at mid code in the ``whole`` bench,
where the new mapping puts G at 1,576 rather than the typical part's
1,504. The same deck with RANGE 3 and CODE 56 (G = 1,504) draws 2.524 uA,
within the 2.53 uA of the design before the change.

8.2 Noise in the trim
---------------------

The trim-noise share is the error that the noisy search adds to the
noiseless one's. At the nominal parts of the sign-off run the noisy search
found the same code at tt and slow and one unit lower at fast, which moves
the reading by 0.085 C there. One 128-period window carries 0.041 % rms
from 0.01 Hz and 0.029 % rms from 1 Hz at tt, against steps of 0.066 %
at G = 1,504, 0.098 % at 1,015 and 0.048 % at 2,078. Over the populations
the share's sigma is 0.076, 0.084 and 0.072 C at tt, slow and fast, as
large as the copy drift's.

The resolution integrates the copy path's and the comparator's noise from
1 Hz. A burst of readings is taken within about a second, and noise below
1 Hz moves those readings alike, so it acts as a slow wander of the
reading rather than its spread. That wander is bounded by the same noise
integrated from 0.01 Hz, which the model gives as 0.068 to 0.069 C rms
against 0.046 C rms from 1 Hz.

8.3 Populations
---------------

``make population`` ran 200 samples at each corner (model, extracted
core, other blocks schematic). The results against the earlier tt
population are below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt before
     - tt
     - slow
     - fast
   * - Samples finished of 200
     - 196
     - 200
     - 198
     - 193
   * - Trimmed error, mean
     - 0.23 C
     - 0.195 C
     - 0.155 C
     - 0.254 C
   * - Trimmed error, sigma
     - 0.13 C
     - 0.083 C
     - 0.075 C
     - 0.152 C
   * - Trimmed error, worst
     - 0.80 C
     - 0.460 C
     - 0.400 C
     - 2.021 C
   * - Parts over the 0.5 C stretch goal
     - 10
     - 0
     - 0
     - 2
   * - Copy-drift share, sigma
     - 0.187 C
     - 0.082 C
     - 0.076 C
     - 0.115 C
   * - Trim-noise share, sigma
     - not modelled
     - 0.076 C
     - 0.084 C
     - 0.072 C

Fast sample 182 read 2.02 C off at 30 C and 1.32 V while its errors at
1.2 V stayed under 0.12 C. The cause was the model bench, whose copy-path
operating points left the reset latch free (section 9, H1). With the latch
held the sample reads 0.233 C at worst, and its row and those of the other
failed or flagged samples were replaced. The figures in the table above
are those of ``make population`` before that repair.

8.4 The platform's references
-----------------------------

f follows 1/VREF, so a change of VREF between the trim and a reading
reads as temperature. A static VREF error is part of what the trim takes
out, and ``trim_reach_vref`` shows the span holding with VREF at 0.495 V
at slow and 0.505 V at fast. Near 37 C the reading moves by 1.76e-4 C
for each ppm of f. The budget therefore assumes a VREF of 0.50 V
within 1 %, a temperature coefficient within 30 ppm/K and noise within
10 uV rms from 0.01 to 100 Hz, and a CLK_REF whose frequency changes by
no more than 100 ppm between the trim and a reading. The datasheet's
operating conditions carry these, with their reading errors.

9. Repairs of the population work
=================================

The populations, the trim mirror's steps and the sign-off report were read
again with longer runs: 40 samples of the carry bench, the outlier part's
whole circuit on transistors, and a scan of every finished fast part's
block runs. The findings of this part are below with their failing case,
fix and covering run. Population figures are from the model (extracted
core, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - H1
     - The model's copy-path operating points left the oscillator's reset
       latch free. Fast sample 182 at RANGE 5 and CODE 130 landed on the
       NOR latch's balance point at 37 and 45 C and 1.32 V (ARM 0.35 V,
       RSTD 0.21 V). The reset switch took 0.6 to 0.8 % of the copy
       current at the 0.2 V point, the extension to the trip level
       multiplied that by 3.7, C_eff at 1.32 V read 16.93 pF instead of
       17.13 pF, and the part read 2.02 C off at 30 C and 1.32 V, where
       its whole circuit on transistors reads -0.035 C. The latch's other state (the
       switch fully on) stopped fast samples 23, 151, 167, 175 and 185,
       and 40 failed on the spread check.
     - Every DC run of the model holds RST at 0 V with a bench source, the
       latch's state in the ramp phase, and nodesets put ARM, DET and RSTD
       in that state too. Each operating point echoes ARM, DET, RSTD and
       the hold's current, and a point with RSTD over 10 mV or a hold
       current over 10 nA is refused. ``read_points`` refuses a step over
       0.05 % between successive RAMP points. The whole-circuit runs start
       from an operating point with RST held by ``.ic``. The noise deck
       holds no latch, since RAMP is a bench source there and the
       oscillator is left out.
     - ``model`` and ``drift`` at every corner, the tests of
       ``read_points`` in ``tests/test_model.py``, and the rerun samples
       in ``doc/population_fast.csv`` and ``doc/population_slow.csv``.
   * - H1
     - The ``core`` bench's first operating point at slow and the
       ``dac_span`` bench's at tt and slow converge only by ngspice's
       transient fallback, so the state they start from was not known.
     - Both benches read the deciding nodes at t = 0. In ``core`` the
       voltage across R1 of the three copies, summed, must stay under 5 %
       of the running core's (1.07 % at slow, the clamp-held copy). In
       ``dac_span`` IOUT must stay under 2 % of its settled value, the
       off state held by leakage (1.23 % at fast). The gate line's own
       start is printed with it.
     - ``core_start_state`` and ``trim_start_off`` at every corner and
       crossing.
   * - H2
     - The carry from CODE 127 to 128 swapped 128 units for 127. Over 40
       samples at tt its DNL sigma was 0.31 LSB, so about 0.5 % of parts
       had a step over 0.2 %, while the five-sample row passed at 0.199 %.
     - CODE7 to CODE5 select seven 32-unit banks by a thermometer code,
       decoded by seven standard cells inside the trim mirror that drive
       the banks' switch gates. CODE4 to CODE0 stay binary. The unit count,
       gate-line load and ports are unchanged. The worst carry now swaps
       32 units for 31 binary units, a DNL sigma of 0.12 to 0.17 LSB.
     - ``trim_step_mismatch`` as mean plus three sigma over 30 samples at
       every corner, ``trim_step`` with the planted fault
       ``code7_extra_fingers`` (bank 4 drawn with 40 fingers), and
       ``trim_banks``, which reads all eight states of the decoder.
   * - H3
     - The lock named the untrimmed row's attempts as sentences, while
       ``signoff`` reads each entry of ``out_of_reach`` as the path of a
       record.
     - One record an attempt in ``doc/attempts/untrimmed_frequency_1.rst``
       to ``_3.rst``, named by the lock.
     - ``untrimmed_frequency`` stands as out of reach in
       ``signoff/pending`` with its best figure.

9.1 Latch held in the model
---------------------------

Fast sample 182 was run again with the latch held (model bench, banked
trim mirror). Its reading at 30 C and 1.32 V moved from 2.02 C to
-0.030 C, C_eff at 1.32 V from 16.93 pF to 17.14 pF, and its trimmed
error over 30 to 45 C and 1.08 to 1.32 V to 0.233 C. The review's run of
that sample's whole circuit on transistors, at the same code with the
binary mirror, read -0.035 C there. Holding RST alone stranded one
operating point of slow sample 1 (37 C, 1.08 V, RAMP at 0.09 V) in every
stepping method and in the transient fallback. With the nodesets beside
the hold, the copy decks of 24 samples at slow and 24 at fast ran 2,538
operating points with none failed, the largest RSTD at 1.3 uV, the
largest hold current at 1.8 nA and ARM at VDD in every one. The same
decks with the hold alone failed that one point. Slow sample 57 then
stranded the last operating point of its comparator trip search at 1.32 V
with the hold and nodesets, and with the latch free too.

The held latch and the banked mirror made each model run about 45 %
longer (124 s a run in the sign-off run, against 85 s before), and CI
took 33.6 minutes. The model's DC decks now start every operating point
from nodesets at their first one, found by a seed deck with gmin stepping
alone, and the comparator's trip level comes from a coarse and a fine DC
sweep instead of 42 bisection points. The copy decks of one part fell from
56 s to 20 s, and the trip levels agree with the bisection's within 6 uV.
A deck that fails runs again cold, and then cold with gmin at 1e-14 S,
and ``dc_retries`` counts those runs. Slow sample 57 finishes warm.

The samples that had failed or that the scan had flagged were run again
with ``model/population.py rerun``. It runs the model bench on a chosen
sample from the header of signoff's own sample 1 with the seed changed,
after checking that sample 2 run the same way gives signoff's figures to
the letter. The rerun rows are marked ``held_banked`` in the tables, and
the rows of ``make population`` before these repairs ``free_binary``.
The whole populations are run again with the slope trim.

9.2 Thermometer banks
---------------------

With CODE7 to CODE5 as banks, the carry at CODE 128 turns bank 4 on and
31 binary units off, and every other carry swaps fewer units. Over 30
samples at tt (``dac_carry``, schematic, stand-in bias) the DNL sigma at
the 127 to 128 carry is 0.121 LSB against 0.31 LSB before, and over the
seven bank carries it is 0.143 LSB, as the 1.84 % unit sigma predicts
(0.146 LSB). The largest step of each sample averages 0.140 % with a sigma
of 0.010 %, so mean plus three sigma is 0.170 % at tt, 0.169 % at slow
and 0.170 % at fast. The worst step falls at G = 780 to 904, most often at
792.

The ``dac_carry`` bench reads RANGE 0 alone, since a carry's current step
does not depend on RANGE while IOUT is least there. It reads every carry
into bit 2 and up below CODE 128 and every bank carry above it, because
carries into bits 0 and 1 swap at most three units and those into bits 2
to 4 above CODE 128 stay under 0.145 % at three sigma. Operating points
start from nodesets read from a first operating point of the same sample,
which holds its mismatch across ``alterparam`` and ``reset``. A run takes
2.1 to 3.5 s of CPU against about 40 s before.

9.3 Design failures
-------------------

25. **Carry bench too slow.** Every operating point of the new
    ``dac_carry`` started from zero, failed plain Newton and spent about
    0.1 s in gmin stepping, so 128 points took 15 s. A DC sweep that
    starts each point from the last was no better, with 43 % of its
    points in gmin stepping and results that moved 0.01 LSB with the
    path. Nodesets at the running state, with the unit drains at VDD,
    bring each point to about 40 Newton steps.
26. **Fixed nodesets at slow.** Nodesets taken from tt were about 50 mV
    off at slow, and the bench took 8.6 s a run. They are now read from a
    first operating point of the same sample.
27. **Six-digit variables.** ngspice's shell variables hold six digits,
    which rounded each current by about 0.5 pA, 0.002 LSB. The carry
    bench keeps currents as their excess over CODE 0.
28. **Trim mirror off state above zero.** The off state that the
    ``dac_span`` bench starts from is held by leakage alone, and IOUT
    there is 1.2 % of its settled value at ff, 1.32 V and 70 C.
    ``trim_start_off`` holds it under 2 %. The other nodes of that off
    state move the settling too. At ff, 1.32 V and 0 C the banked mirror
    starts with VCAS at 0.95 V and Y at 0.82 V against 1.15 V and 1.27 V
    before, and ``trim_settle`` reads 48.1 us against 46.2 us, 1.9 us
    inside its limit. The mirror's benches are to take their bias from
    the real core (finding H7), which starts with the supply rather than
    from the fallback's state.
29. **Held RST alone.** A bench source on RST stranded one operating
    point of slow sample 1 in every stepping method (section 9.1).
    Nodesets on ARM, DET and RSTD beside the hold let it converge.
30. **Comparator trip search at slow.** Slow sample 57 stranded the last
    bisection point of the trip search at 1.32 V (comparator output at
    0.36 V, mid-transition) in every stepping method, with the latch held
    or free and with plain Newton first. The same point converges with
    gmin at 1e-14 S or with rshunt at 1e12 Ohm. The trip level now comes
    from DC sweeps, which carry each point from the one before, and a
    failed DC deck of the model runs again cold and then with gmin at
    1e-14 S.
31. **Model run time.** Every operating point of the model's DC decks
    went through gmin stepping from zero (``noopiter``), about 0.5 s each,
    and the banked mirror's standard cells and off banks made each point
    dearer. Operating points started from nodesets at the deck's first
    one take plain Newton steps and run about seven times faster (copy
    grid 19 s to 2.5 s). The trip search's bisection points failed their
    Newton steps from those nodesets, because the comparator sits
    mid-transition, so it became two DC sweeps.

10. Repairs of the benches
==========================

The block benches were run again with mismatch samples at every corner.
The circuits held, but three benches broke or misjudged with mismatch, and
the oscillator's and the trim mirror's rows were measured on ideal
stand-ins. The findings are below with their failing case, fix and
covering run. Figures are from the schematic with the extracted core
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - H4
     - ``supply`` at fast with three samples stopped at 1.08 V with
       'argument out of range for divide' while the oscillator ran. TRIG
       peaked at 0.887 to 0.889 V there, under the bench's fixed 0.9 V
       level. TRIG is a runt by design, because the reset loop ends it once
       the latch has set, and ``whole``, ``reading`` and ``startup`` used
       the same 0.9 V and 0.3 V levels.
     - The four benches count ramps on RSTD, the reset switch's gate,
       which swings from rail to rail, at 0.75, 0.25 and 0.5 of the
       supply. ``whole`` prints the least TRIG peak near the reset edges,
       and ``relax_osc`` prints the runt's margin over the switching
       threshold of a copy of the latch's set gate.
     - ``supply``, ``startup``, ``reading`` and ``whole`` at fast with
       three samples, and ``whole`` at ff, 1.08 V and 70 C (section
       10.1). Row ``trig_latch_margin`` with four samples at every corner,
       and at the seven crossings.
   * - H5
     - ``relax_osc`` at tt, slow and fast with four samples. Six of twelve
       samples stopped because RAMP never reached VREF, and the other six
       read t_o of 214 to 555 ns. The bench timed t_o from RAMP crossing
       VREF, so the comparator's offset was read as delay.
     - t_o runs from the comparator's decision, TRIG crossing half the
       supply, to RAMP's floor, both read point by point from the end of
       settled ramps. The offset is trimmed out with the gain. Its spread
       and its drift from 30 to 45 C are rows of a new ``comparator``
       bench.
     - Rows ``reset_delay`` and ``reset_delay_supply`` with four samples
       at every corner, and ``comparator_offset_drift`` and
       ``comparator_offset`` with ten.
   * - H6
     - ``core`` at slow and fast with six samples read
       ``zero_state_ratio`` of 0.986 to 1.058 and ``slow_ramp_ratio`` of
       0.932 to 1.013, though every copy started. The bench's three
       copies each took their own mismatch draw, so the ratios measured
       mismatch between cores, about 2.3 % in I1.
     - One core is started three times in one run, after a 10 us ramp,
       from the zero state with the clamp and after a 10 ms ramp, and
       each start is judged against the fast ramp's current of the same
       core. A core whose voltage across R1 stays under half of VT ln 32
       prints failing values.
     - Rows ``core_start_state``, ``core_start_zero_state`` and
       ``core_start_slow_ramp`` with six samples at every corner. The
       zero-state ratio reads 0.99963 to 0.99999, the slow ramp's
       1.00000, and the start state 0.26 to 1.40 %. A core with its
       start-up gate tied off fails at slow and fast.
   * - H7
     - ``relax_osc`` biased VBN with a behavioural PTAT current and stood
       in for the trim mirror with ideal sources. ``dac_span`` and
       ``dac_carry`` ran on a stand-in bias that gave 81 nA at slow and
       0 C against the real core's 112 nA.
     - Every block bench runs on the extracted core. ``relax_osc`` takes
       its ramp current from the trim mirror at RANGE 3 and CODE 128, and
       the trim mirror's benches load VBN with the comparator. Wire loads
       between blocks are those of the macro.
     - ``relax_osc``, ``comparator``, ``dac_span`` and ``dac_carry`` at
       every corner and crossing. The figures that moved are in section
       10.2.
   * - H8
     - The clean-clone CI took 27 to 30 minutes on 8 cores, and the
       benches spent about 168 CPU minutes.
     - The whole-circuit benches keep one OSC period after settling, the
       reading reuses its trim run at 37 C where the corner's supply is
       1.2 V, the model settles with one ramp fewer, the trim mirror's
       carries are read in RANGE 0 alone and the core bench starts one
       core three times. The four configurations are signed off side by
       side.
     - Not met. The clean-clone CI took 27.7 and 26.8 minutes and 198 and
       189 minutes of CPU in two runs, since the block benches' new
       samples outweigh the savings.
       The README gives the time of each bench.

10.1 Runs of the edge levels
----------------------------

The four whole-circuit benches were run with three mismatch samples at
fast. Their results are below.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Three samples
   * - ``supply``, fast
     - frequency against supply
     - 0.42 to 0.46 %/V
   * - ``startup``, fast
     - first settled period
     - 69.2 to 73.7 us
   * - ``reading``, fast
     - error after the gain trim
     - 0.09 to 0.21 C
   * - ``whole``, ff, 1.08 V and 70 C
     - least TRIG peak
     - 904 to 913 mV

With ten samples at fast and 1.32 V the least TRIG peak of ``whole`` is
955 to 990 mV. Without mismatch it is 1,052 mV at tt and 37 C, and over
0, 37 and 70 C it is 1,070 to 1,078 mV at slow and 961 to 995 mV at fast. The latch's
set gate switches near half the supply, so the runt clears it by 272 mV
at least over the 12 samples of ``relax_osc`` (fast sample 4) and by
306 mV at ff, 1.08 V and 70 C without mismatch. That margin is not thin,
and TRIG keeps its single-ended output stage.

10.2 Figures moved by the real bias
-----------------------------------

The rows of the oscillator and the trim mirror moved as below between the
stand-in bias (CI run of the previous revision) and the extracted core
(``signoff sim`` of each bench without mismatch, and ``dac_carry`` with
30 samples).

.. list-table::
   :header-rows: 1

   * - Row
     - Stand-in, tt / slow / fast
     - Real core, tt / slow / fast
   * - ``reset_delay``
     - 115 / 140 / 94 ns
     - 39.3 / 34.5 / 44.5 ns
   * - ``reset_delay_supply``
     - 5.0 / 6.7 / 17.4 %/V
     - 5.6 / 5.9 / 20.3 %/V
   * - ``trim_settle``
     - 36.0 / 42.7 / 42.2 us
     - 47.5 / 28.4 / 60.0 us
   * - ``trim_start_off``
     - 0.005 / 0.00002 / 1.23 %
     - 0.19 / 0.00005 / 1.47 %
   * - ``trim_step``
     - 0.129 / 0.128 / 0.130 %
     - 0.130 / 0.129 / 0.133 %
   * - ``trim_banks``
     - 0.017 / 0.012 / 0.047 units
     - 0.018 / 0.007 / 0.074 units
   * - ``trim_step_mismatch``
     - 0.170 / 0.169 / 0.170 %
     - 0.170 / 0.169 / 0.171 %

The old t_o ran from RAMP crossing VREF to RAMP's next rise and the new one
from the decision to RAMP's floor, so the two measure different spans. The
trim spans moved by less than 0.5 %. IOUT at G = 1504 reads 392.5, 420.7 and 377.8 nA against 376.9, 304.4 and 454.2 nA, since
the real core's current moves less with corner than the stand-in's.

Two rows now miss at fast and at some crossings, and stand in
``signoff/pending``. Released from its zero state, the extracted core
overshoots to about six times its current within 1 us at fast, rings, and
settles to 0.1 % only 55.5 us after it first reaches 90 %. The gate line
follows it, so ``trim_settle`` reads 60.0 us there and 75.2 us at
fast_cold against 50 us. The whole circuit still settles within the 100 us
of ``startup``. VBP falls from 1.32 V to 0.36 V within 1 us of the
release at fast, so the start-up path's pull on VBP is the first place to
look. In a trial on the bench's copy of the extracted netlist at fast, the
pull device (MS5, 0.5 um wide) drawn 10 um long instead of 1 um cut the
overshoot to 3.05 times and settled IOUT in 44.7 us, and 4 um long gave
5.2 times and 54.0 us. The 10 um device was then drawn (failure 40), and
the drawn core is unchanged since. ``reset_delay_supply`` reads
18.4 to 21.6 %/V over the four fast samples and 23.4 %/V at slow_hot against
20 %/V. t_o is now 0.2 % of the ramp, so this slope adds about 0.04 %/V
to the frequency's supply sensitivity, against 0.3 %/V in the plan's
budget.

The fast corner's ``relax_osc`` deck was run again with the detector's
nodes saved, and t_o split at its edges as below. The hold from RAMP
falling under 50 mV to DET crossing half the supply grows nearly in
proportion to the supply, from 34.6 to 40.5 ns, because DET charges its 30 fF from a constant current
mirrored from VBN up to a threshold that follows VDD. The switch's
discharge and the gates shrink with the supply, by less.

.. list-table::
   :header-rows: 1

   * - Span from the decision, ff, 70 C
     - 1.08 V
     - 1.32 V
   * - RAMP under 50 mV
     - 6.0 ns
     - 3.6 ns
   * - DET over half the supply
     - 40.6 ns
     - 44.1 ns
   * - RSTD under half the supply
     - 42.3 ns
     - 44.5 ns
   * - RAMP's floor, t_o
     - 42.4 ns
     - 44.5 ns

A shorter hold was tried in the bench's copy of relax_osc, without
mismatch (failure 39). It moves the slope of both corners down by the same
amount, so no size of the hold capacitor serves ff and 1.32 V and ss and
1.08 V at once, while slow_hot already reads -23.4 %/V. A hold that ends at
a fixed fraction of its RC, such as DET pulled up through a resistor,
would not follow the supply, but it would no longer follow the bias
either. It has not been tried. The row stands open.

10.3 Design failures
--------------------

32. **Tighter charge tolerance.** ``chgtol=1e-15`` in the whole-circuit
    benches, tried to shorten them, stopped slow runs on an npn13G2 unit.
    It was reverted.
33. **Three ramps at the end codes.** The whole bench's top and bottom
    codes kept four ramps with the first period discarded. With three,
    their periods were 0.14 % off the four-ramp figure.
34. **Start-up gate tied off at tt.** The core with its start-up gate tied
    off fails the start rows at slow and fast. At tt its operating point
    fails, so that run is void rather than failing on a figure.
35. **Trim mirror operating points at 70 C.** On the real core every
    operating point of ``dac_span`` at 70 C failed Newton from its
    nodesets and took about 0.6 s of gmin stepping, 190 to 260 s a run.
    In a trial, nodesets on R1's joins, VDD_DAC and the bipolars' thermal
    nodes brought Newton back, but ``signoff`` renames the thermal nodes'
    hierarchical names in the deck, so they cannot be set. The carries are
    now read in RANGE 0 alone, where every carry's step is largest,
    which takes 40 operating points against 288 and leaves
    ``trim_step`` at 0.129538 % at tt both ways.
36. **Carry bench on the real core.** Newton stalled at a few carries for
    some samples, up to 58 s a run in gmin stepping. A 1 TOhm shunt on
    every node, 1.2 pA against 0.4 nA a unit, took tt sample 3 from 58 s
    to 8.7 s and moved its worst step from 0.14544 % to 0.14556 %. Four
    of 90 samples still take 45 to 58 s.
37. **Oscillator bench stopping on a time step.** At reltol 1e-4 slow
    sample 1 at 1.08 V stopped on a time step of 2.5e-19 s at INN. A
    1 TOhm shunt carried it and stopped tt sample 6 on a bipolar unit
    instead, and reltol 5e-5 alone then stopped slow sample 3 there. The
    bench now stops and resumes on RSTD, as the whole benches do, rather
    than on TRIG's runt, and all 18 samples and seven crossings run.
38. **Gate line settling on the real core.** See section 10.2. The
    stand-in bias rose without overshoot and hid the core's own settling.
39. **Shorter reset hold.** XCDET drawn 3.2 um square instead of 4.5 um
    halves the hold. At fast, t_o fell from 44.5 to 28.5 ns and its
    change with supply from 20.3 to 6.3 %/V, with RAMP's floor unchanged
    at -2.3 and -3.1 mV. At slow the change went from -5.9 to -31.4 %/V,
    because the switch's discharge and the gates, which shrink with the
    supply, then lead. The schematic keeps 4.5 um.
40. **Weaker start-up pull.** MS5 drawn 0.5 um by 10 um instead of 1 um
    passed DRC and LVS at the same area. ``trim_settle`` fell to 44.9 us
    at fast and 33.8 us at tt, but stayed over 50 us at fast_cold
    (56.1 us) and slow_rc_wcs_cold (50.6 us). The core bench's operating
    point at tt and at one tt sample then failed in every stepping method.
    Start-up took 90.8 us at fast_cold against 72.5 us, and 66.1 us at
    slow against 52.6 us. The 1 um device stays.
41. **Start-up claim on the tolerance edge.** At ff, 1.32 V and 0 C the
    first steady period is 0.095 % from the final one, so another source
    can add one ramp period. The datasheet defines steady and narrows the
    claim.
