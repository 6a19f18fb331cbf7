# cumcount_tempsense

A temperature-to-frequency sensor macro on IHP SG13G2 for passive
body-temperature tags. An op-amp-forced dVBE core makes a PTAT current from
two npn13G2 groups and an rhigh resistor, a trim mirror copies
776 + 224 RANGE + CODE units of it onto a 15.2 pF cap_cmim ramp, and a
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

Every figure below comes from one `.ci/run` on a clean clone, with the PTAT
core simulated from its C-only extraction and the other blocks from their
schematics. Corners are tt (1.20 V, 37 C), slow (ss, 1.08 V, 0 C, hbt wcs,
res bcs, cap bcs) and fast (ff, 1.32 V, 70 C, hbt bcs, res wcs, cap wcs).
A range is the spread of the mismatch samples.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Trimmed error, 30 to 45 C, 1.08 to 1.32 V, 10 samples (model) | 1.0 C | 0.36 C | 0.47 C | 0.40 C | model |
| Same, stretch goal (model) | 0.5 C | 0.36 C | 0.47 C | 0.40 C | model |
| Resolution of a 10 ms reading, estimate from .noise (model) | 0.05 C rms, stretch | 0.072 C, open | 0.069 C, open | 0.074 C, open | model |
| Copy path's drift, nominal part (model) | 0.10 C | 0.013 C | 0.009 C | 0.051 C | drift |
| Model's slope from 30 to 45 C against the transistors | 3 % | -0.56 % | -0.51 % | -0.61 % | agreement |
| Untrimmed frequency at 37 C, mid code, 10 samples | within 25 % | -8.6 to +8.4 % | +35 to +60 %, open | -33 to -21 %, open | whole |
| Trim reach around 25 kHz at 37 C, 10 samples, least | at least 0 % | 38.7 % | 9.8 % | 3.0 % | whole |
| Supply current | 3.0 uA | 2.53 uA | | | whole |
| Supply sensitivity at 37 C | 1 %/V | 0.12 %/V | 0.34 %/V | 0.50 %/V | supply |
| Steady ramp after a 10 us ramp, RAMP empty / full | 100 us | 55.1 / 55.2 us | 42.6 / 59.3 us | 52.6 / 52.7 us | startup |
| PTAT loop phase margin | 45 deg | 54.4 deg | 58.2 deg | 52.9 deg | loop |
| Reading with the code that the search found | 1.0 C | 0.013 C | | | trimmed |
| Reading at 30 to 45 C after a gain trim | 1.0 C | 0.004 C | 0.099 C | 0.111 C | reading |
| Same, 5 samples, largest | 1.0 C | 0.27 C | 0.39 C | 0.28 C | reading |
| Search bench failures, 51 cases | 0 | 0 | | | logic |
| Outputs unknown after reset | 0 | 0 | | | logic |
| Violations after routing | 0 | 0 | | | flow |
| Setup slack, slow / fast Liberty, 5 % derate | 0 ns | 9.69 / 9.88 ns | | | flow |
| Hold slack, slow / fast Liberty, 5 % derate | 0 ns | 0.25 / 0.12 ns | | | flow |

The project's own block rows, from the same run, are below. Core rows use
the extracted core; the trim mirror and oscillator rows use a stand-in
bias on the schematics.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| I1 (`core_current`) | 60 to 180 nA | 104.3 nA | 111.8 nA | 100.1 nA | core |
| V(A) - V(B) (`core_balance`) | within 3 mV | 0.046 mV | 0.025 mV | 0.046 mV | core |
| Voltage on R1 over dVBE (`core_dvbe_on_r1`) | 0.95 to 1.05 | 1.002 | 1.003 | 1.002 | core |
| OTA pair drain-source voltage (`core_ota_headroom`) | at least 130 mV | 367 mV | 186 mV | 551 mV | core |
| Start from a forced zero state (`core_start_zero_state`) | 0.95 to 1.05 | 1.000 | 1.000 | 0.9997 | core |
| Start on a 10 ms ramp (`core_start_slow_ramp`) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | core |
| Comparator delay plus reset (`reset_delay`) | 200 ns | 115 ns | 140 ns | 94 ns | relax_osc |
| t_o against supply (`reset_delay_supply`) | 20 %/V | 5.0 %/V | 6.7 %/V | 17.4 %/V | relax_osc |
| OSC duty (`osc_duty`) | 45 to 55 % | 50.0 % | 50.0 % | 50.0 % | relax_osc |
| Span at G = 848 (`trim_span_low`) | at most 0.60 | 0.564 | 0.564 | 0.564 | dac_span |
| Span at G = 2335 (`trim_span_high`) | at least 1.50 | 1.553 | 1.553 | 1.552 | dac_span |
| Largest step, no mismatch (`trim_step`) | 0.2 % | 0.107 % | 0.106 % | 0.108 % | dac_span |
| Gate line settling (`trim_settle`) | 50 us | 48.7 us | 45.7 us | 44.7 us | dac_span |
| Largest step, 5 samples at 37 C (`trim_step_mismatch`) | 0.2 % | 0.134 % | 0.132 % | 0.133 % | dac_carry |

The drawn core has no DRC violation, matches its schematic in LVS, takes
10,055 um2 and holds a loop phase margin of 52.9 to 58.2 degrees
(`signoff/ptat_core.toml`, SIGNOFF PASS). At the seven crossings of
`signoff/crossings.toml` every block row holds except the gate line's
settling at ff, 1.32 V and 0 C (55.7 us), and start-up there takes 69.5 us.

The untrimmed row cannot hold at slow and fast, where the kit's resistor
and capacitor corners move the frequency by about 1.48 and 0.73, and stands
open in `signoff/pending` after three recorded attempts. The resolution is
a stretch row and stands open there too. The drawn core passes the kit's
DRC and LVS and holds its loop row at all three corners
(`signoff/ptat_core.toml`). `signoff/crossings.toml` runs the block benches
at seven crossed corners, where only the trim mirror's gate-line settling
at ff and 0 C stays open. The block rows of the core, the trim mirror and
the oscillator are in the datasheet.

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
`signoff/pending`. In a clean clone on
8 cores the sign-off step took 1,345 s of wall time and the whole script
about 23 minutes, with 150 minutes of CPU in all. The model bench's 33
runs take about 95 s of CPU each. Magic, Netgen and KLayout's Python
module (`$PYTHON_EXE`) are needed for the drawn core.
