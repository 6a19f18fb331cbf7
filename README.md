# cumcount_tempsense

A temperature-to-frequency sensor macro on IHP SG13G2 for passive
body-temperature tags. An op-amp-forced dVBE core makes a PTAT current from
two npn13G2 groups and an rhigh resistor, a trim mirror copies it onto a
7.6 pF cap_cmim ramp, and a comparator resets the ramp at the platform's
0.50 V reference. OSC is a square wave at half the ramp frequency, about
25 kHz at 37 C, rising by 0.57 %/C. The macro runs from 1.08 to 1.32 V over
0 to 70 C and draws about 2 uA.

```
 VDD ─┬──────────────────────┬─────────────────────────────┐
      │ ptat_core            │ trim_dac                    │
      │  QA x8 + R1 at I1    │  480 + 160 RANGE + CODE     │
      │  QB x1 + R2 at 4 I1  │  units of I1/400            │
      │  OTA forces A = B    ├── IOUT = RAMP ──┐           │
      │  start-up      VBP ──┘                 v           │
      │                VBN ───────> comparator ──> relax_osc ──> OSC
      └─────────────────────────────    ^   TRIG    cap_cmim, reset, /2
 VREF (platform, 0.50 V) ───────────────┘
```

The datasheet is `doc/datasheet.rst` and the review record is
`doc/design_review.rst`. Leaf cells are xschem schematics in `xschem/`,
the top level is `spice/tempsense.spice`, and the benches are in `benches/`.

## Results

Every figure below comes from the schematic (no layout is drawn yet), run by
`signoff run signoff/tempsense.toml` on the bench named. Corners are tt
(1.20 V, 37 C), slow (ss, 1.08 V, 0 C, hbt wcs, res bcs, cap bcs) and fast
(ff, 1.32 V, 70 C, hbt bcs, res wcs, cap wcs).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Untrimmed frequency at 37 C, mid code | within 25 % | +0.76 % (samples -3.5 to +4.1 %) | samples +43 to +54 %, open | samples -24 to -30 %, open | whole |
| Supply current | 3.0 uA | 1.98 uA | | | whole |
| Supply sensitivity at 37 C | 1 %/V | 0.04 %/V | 0.10 %/V | 0.63 %/V | supply |
| Steady ramp (periods within 0.1 %) after a 10 us ramp | 100 us | 48.8 / 64.1 us | 62.3 / 60.9 us | 73.3 / 60.0 us | startup |
| PTAT loop phase margin | 45 deg | 59.2 deg | 64.4 deg | 55.9 deg | loop |
| Reading at 30 to 45 C after a gain trim | 1.0 C | 0.002 C | 0.11 C | 0.22 C | reading |

The two start-up figures are for RAMP starting empty and charged to the
supply. The untrimmed row cannot hold at slow and fast, where the kit's
resistor and capacitor corners move the frequency by about 1.48 and 0.73,
and stands open in `signoff/pending`. The model, the trim search, the drawn
core and their rows are not built yet and are listed there too.

## Tools and set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and
`signoff`, the sign-off command that judges every row of
`signoff/tempsense.toml` against the specification's limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job builds the netlists and runs the whole circuit at typical,
printing its frequency, supply current and readings at 30, 37 and 45 C:

    make main

The tests of the measurement scripts run with:

    make test

`bash .ci/run` is the whole of CI. It installs what it uses, builds the
netlists, runs the tests, runs `signoff run` and prints `signoff/pending`.
In a clean clone on 8 cores its sign-off step (6 jobs) took 284 s of wall
time and the whole script 290 s. A whole-circuit frequency transient takes
15 to 19 s of CPU and a start-up transient 15 to 27 s, against the 25 s
planned for one transient.
