# cumcount_tempsense

A temperature-to-frequency sensor macro on IHP SG13G2 for passive
body-temperature tags. An op-amp-forced dVBE core makes a PTAT current from
two npn13G2 groups and an rhigh resistor, a trim mirror copies
776 + 224 RANGE + CODE units of it onto a 15.2 pF cap_cmim ramp (CODE7 to
CODE5 switch seven 32-unit banks through a thermometer decoder), and a
comparator resets the ramp at the platform's 0.50 V reference. OSC is a
square wave at half the ramp frequency, trimmed to 25.0 kHz at 37 C and
rising by 0.57 %/C. The macro runs from 1.08 to 1.32 V over 0 to 70 C and
draws about 2.5 uA.

```
 VDD ─┬──────────────────────┬─────────────────────────────┐
      │ ptat_core            │ trim_dac                    │
      │  QA x8 + R1 at I1    │  776 + 224 RANGE + CODE     │
      │  QB x1 + R2 at 4 I1  │  units of I1/400            │
      │  OTA forces A = B    ├── IOUT = RAMP ──┐           │
      │  start-up      VBP ──┘                 v           │
      │                VBN ───────> comparator ──> relax_osc ──> OSC
      └─────────────────────────────    ^   TRIG  15.2 pF, reset, /2
 VREF (platform, 0.50 V) ───────────────┘
```

The datasheet is `doc/datasheet.rst` and the review record is
`doc/design_review.rst`. Leaf cells are xschem schematics in `xschem/`, the
top level is `spice/tempsense.spice`, the benches are in `benches/`, the
drawn PTAT core is `layout/ptat_core.tcl`, the error and noise model is in
`model/`, and the trim search is `rtl/trim_search.sv` with its testbenches
in `tb/` and its OpenROAD flow in `flow/`.

## Results

Every figure below comes from `.ci/run` on a clean clone, with the PTAT
core simulated from its C-only extraction and the other blocks from their
schematics. Corners are tt (1.20 V, 37 C), slow (ss, 1.08 V, 0 C, hbt wcs,
res bcs, cap bcs) and fast (ff, 1.32 V, 70 C, hbt bcs, res wcs, cap wcs).
A range is the spread of the mismatch samples.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Trimmed error, 30 to 45 C, 1.08 to 1.32 V, nominal and 10 samples (model) | 1.0 C | 0.42 C | 0.33 C | 0.41 C | model |
| Same, stretch goal (model) | 0.5 C | 0.42 C | 0.33 C | 0.41 C | model |
| Resolution of a 10 ms reading from 1 Hz, estimate from .noise (model) | 0.05 C rms, stretch | 0.046 C | 0.046 C | 0.047 C | model |
| Copy path's drift, nominal part (model) | 0.10 C | 0.015 C | 0.006 C | 0.051 C | drift |
| Copy path's drift, sigma over 10 samples (model, project row) | 0.05 C | 0.080 C, open | 0.076 C, open | 0.072 C, open | model |
| Model's slope from 30 to 45 C against the transistors | 3 % | -0.57 % | -0.50 % | -0.60 % | agreement |
| Untrimmed frequency at 37 C, mid code, 10 samples | within 25 % | -5.4 to +9.2 % | +40 to +61 %, out of reach | -31 to -21 %, out of reach | whole |
| Trim reach around 25 kHz at 37 C, 10 samples, least | at least 0 % | 46.0 % | 20.2 % | 12.8 % | whole |
| Trim reach with VREF at 0.495 V (slow) and 0.505 V (fast), 10 samples, least | at least 0 % | | 19.4 % | 11.7 % | whole, `reference.toml` |
| Supply current at 37 C, mid code (G = 1,576), nominal and 10 samples | 3.0 uA at tt | 2.54 uA, 2.35 to 2.64 uA | 3.33 uA, 3.06 to 3.45 uA | 2.12 uA, 1.97 to 2.20 uA | whole |
| Supply sensitivity at 37 C | 1 %/V | 0.21 %/V | 0.004 %/V | 0.44 %/V | supply |
| Steady ramp after a 10 us ramp, RAMP empty / full | 100 us | 55.3 / 55.2 us | 52.6 / 52.6 us | 70.8 / 69.9 us | startup |
| PTAT loop phase margin | 45 deg | 52.3 deg | 54.5 deg | 52.0 deg | loop |
| Reading with the code that the search found | 1.0 C | 0.025 C | | | trimmed |
| Reading at 30 to 45 C after a gain trim | 1.0 C | 0.002 C | 0.020 C | 0.096 C | reading |
| Same, 5 samples, largest | 1.0 C | 0.12 C | 0.12 C | 0.21 C | reading |
| Search bench failures, 55 cases | 0 | 0 | | | logic |
| Outputs unknown after reset | 0 | 0 | | | logic |
| Violations after routing | 0 | 0 | | | flow |
| Setup slack, slow / fast Liberty, 5 % derate | 0 ns | 9.71 / 9.88 ns | | | flow |
| Hold slack, slow / fast Liberty, 5 % derate | 0 ns | 0.30 / 0.12 ns | | | flow |

The project's own block rows, from the same run, are below. Every block
bench runs on the extracted core, and the trim mirror, comparator and
oscillator are schematics. A range is the spread of the mismatch samples,
and a figure marked open stands in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| I1 (`core_current`) | 60 to 180 nA | 104.2 nA | 111.8 nA | 100.0 nA | core |
| V(A) - V(B) (`core_balance`) | within 3 mV | -0.016 mV | 0.005 mV | -0.102 mV | core |
| Voltage on R1 over dVBE (`core_dvbe_on_r1`) | 0.95 to 1.05 | 1.001 | 1.002 | 1.000 | core |
| OTA pair drain-source voltage (`core_ota_headroom`) | at least 130 mV | 360 mV | 180 mV | 542 mV | core |
| Start from a forced zero state, 6 samples (`core_start_zero_state`) | 0.95 to 1.05 | 0.99996 to 0.99997 | 0.99999 | 0.99963 to 0.99969 | core |
| Start on a 10 ms ramp, 6 samples (`core_start_slow_ramp`) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | core |
| Voltage on R1 at t = 0, three starts summed, 6 samples (`core_start_state`) | 5 % | 0.26 to 0.27 % | 1.05 to 1.11 % | 1.34 to 1.40 % | core |
| t_o, decision to RAMP's floor, 4 samples (`reset_delay`) | 200 ns | 38.3 to 41.1 ns | 34.3 to 36.5 ns | 43.0 to 46.5 ns | relax_osc |
| t_o against supply, 4 samples (`reset_delay_supply`) | 20 %/V | 7.5 %/V | 15.0 %/V | 21.6 %/V, open | relax_osc |
| TRIG runt over the set gate's threshold, 4 samples, least (`trig_latch_margin`) | at least 100 mV | 391 mV | 530 mV | 272 mV | relax_osc |
| OSC duty (`osc_duty`) | 45 to 55 % | 50.0 % | 50.0 % | 50.0 % | relax_osc |
| Comparator offset drift, 30 to 45 C, 10 samples (`comparator_offset_drift`) | 0.5 mV | 0.120 mV | 0.113 mV | 0.147 mV | comparator |
| Comparator offset, sigma of 10 samples (`comparator_offset`) | 14 mV | 11.2 mV | 11.1 mV | 11.3 mV | comparator |
| Span at G = 776 (`trim_span_low`) | at most 0.60 | 0.516 | 0.516 | 0.517 | dac_span |
| Span at G = 2599 (`trim_span_high`) | at least 1.50 | 1.728 | 1.728 | 1.724 | dac_span |
| Largest step from G = 776 up, no mismatch (`trim_step`) | 0.2 % | 0.130 % | 0.129 % | 0.133 % | dac_span |
| Gate line settling (`trim_settle`) | 50 us | 47.5 us | 28.4 us | 60.0 us, open | dac_span |
| IOUT at the settling run's start over settled, core off (`trim_start_off`) | 2 % | 0.19 % | 0.00005 % | 1.47 % | dac_span |
| Largest departure of a bank's step from 32 units (`trim_banks`) | 0.5 units | 0.018 | 0.007 | 0.074 | dac_span |
| Largest step, mean plus 3 sigma of 30 samples at 37 C (`trim_step_mismatch`) | 0.2 % | 0.170 % | 0.169 % | 0.171 % | dac_carry |

The drawn core has no DRC violation, matches its schematic in LVS, takes
17,469 um2 and holds a loop phase margin of 52.0 to 54.5 degrees
(`signoff/ptat_core.toml`, SIGNOFF PASS). At the seven crossings of
`signoff/crossings.toml` the loop phase margin is 49.5 to 55.6 degrees,
least at ff, 1.32 V and 0 C. Start-up takes 74.5 us at worst with the
bench's sources, counted from the start of the ramp. At ff, 1.32 V and 0 C
the first steady period lies on the 0.1 % tolerance, so another source or a
mismatch sample can move the steady time one ramp period later, still
within 100 us of the supply reaching its level (datasheet, section 11). Two
block rows miss on the real bias and stand open. The gate line follows the
core's own settling after its start overshoot, up to 75.2 us at ff, 1.32 V
and 0 C, and t_o's change with supply reaches 23.4 %/V at ss, 1.08 V and
70 C (`doc/design_review.rst`, section 10).

The untrimmed row cannot hold at slow and fast, where the kit's resistor
and capacitor corners move the frequency by about 1.48 and 0.73. It is
reported as unmet and out of reach, with one record an attempt in
`doc/attempts/`, and stays in `signoff/pending`. The copy drift's
spread over samples is a project row that misses its 0.05 C aim after
three recorded attempts, and stands open there too. The block rows of the
core, the trim mirror and the oscillator are in the datasheet.

`make population` runs the model bench over 200 mismatch samples at each
of tt, slow and fast (about 17 hours of CPU, under 3 hours on 8 cores) and commits
`doc/population_*.csv` with `doc/population_summary.csv`. Eleven samples
that had failed or whose block runs had left the reset latch's ramp state
were run again with `model/population.py rerun` on the present model
bench and trim mirror (rows marked `held_banked`). The other rows come from
the bench before the latch was held and from the binary CODE mirror
(`free_binary`). The trimmed error over 30 to 45 C and 1.08 to 1.32 V is
below (model, extracted core, other blocks schematic).

| Population figure | tt | slow | fast |
|---|---|---|---|
| Samples finished of 200 | 200 | 200 | 200 |
| Rows of the present bench (`held_banked`) | 0 | 2 | 9 |
| Trimmed error, mean | 0.195 C | 0.155 C | 0.246 C |
| Trimmed error, sigma | 0.083 C | 0.075 C | 0.082 C |
| Trimmed error, mean plus 3 sigma | 0.445 C | 0.379 C | 0.493 C |
| Trimmed error, worst | 0.460 C | 0.400 C | 0.502 C |
| Copy-drift share, sigma | 0.082 C | 0.076 C | 0.057 C |
| Trim-noise share, sigma | 0.076 C | 0.084 C | 0.073 C |

Fast sample 182, which read 2.02 C off at 30 C and 1.32 V, had its
copy-path operating points on the reset latch's balance point. With the
latch held it reads 0.233 C at worst. Fast sample 21 (a `free_binary` row)
reads 0.502 C, over the 0.5 C stretch goal, and stands as a comment in
`signoff/pending`. The whole populations are run again with the slope trim.

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, and `signoff`, the sign-off command that judges every row of
`signoff/tempsense.toml` against the specification's limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job builds the netlists and the drawn core and runs the whole
circuit at typical, printing its frequency, supply current and readings at
30, 37 and 45 C, then trims the typical part with the search against its
model and reads it on transistors:

    make main

The tests of the measurement scripts run with:

    make test

`bash .ci/run` is the whole of CI. It installs what it uses, builds the
netlists and the drawn core, runs the tests, runs `signoff run` on
`signoff/tempsense.toml`, `signoff/ptat_core.toml`,
`signoff/crossings.toml` and `signoff/reference.toml`, and prints
`signoff/pending`. The four configurations are signed off side by side,
so that the short ones fill the cores that the long one leaves idle. In
two clean-clone runs on 8 cores with an empty HOME the whole script took
27.7 and 26.8 minutes, the sign-off step 1,645 and 1,593 s, and the runs
198 and 189 minutes of CPU. That is over the 25 minutes aimed at, though
within the specification's 30. With the configurations in sequence the
script took 28.8 minutes and 201 minutes of CPU. The block benches on the real core with their mismatch
samples added about 30 minutes of summed run time. The shorter settling of
the whole-circuit benches cut single runs at tt by 14 to 47 %, but does not
show in the sums, which the previous revision's CI put at 27.4, 36.0 and
40.6 minutes for `whole`, `reading` and `model`.

The table below gives each bench's run time summed over its runs, from the
run with the configurations in sequence, where each run had a core to
itself. That run had six samples a corner in `relax_osc` and ten in the
core's start rows, where the present configuration has four and six.

| Configuration | Bench | Runs | Summed run time |
|---|---|---|---|
| tempsense | model | 33 | 46.3 min |
| tempsense | reading | 18 | 37.6 min |
| tempsense | whole | 31 | 27.4 min |
| reference | whole | 20 | 20.5 min |
| tempsense | dac_carry | 90 | 13.8 min |
| tempsense | relax_osc | 21 | 9.6 min |
| tempsense | core | 33 | 5.6 min |
| tempsense | comparator | 30 | 4.8 min |
| tempsense | agreement | 3 | 4.1 min |
| tempsense | drift | 3 | 3.8 min |
| tempsense | flow | 1 | 3.7 min |
| tempsense | supply | 3 | 3.6 min |
| crossings | dac_span | 7 | 3.4 min |
| crossings | relax_osc | 7 | 3.0 min |
| all others | 10 benches | 33 | 9.9 min |
| all | | 333 | 197.0 min |

Magic, Netgen and KLayout's Python
module (`$PYTHON_EXE`) are needed for the drawn core.
