.. ----------------------------------------------------------------------------
.. untrimmed_frequency_3.rst    Untrimmed frequency, attempt 3: R1 half in rppd
.. ----------------------------------------------------------------------------

==================================================
Untrimmed Frequency, Attempt 3: Half of R1 in rppd
==================================================

1. What was changed
===================

Half of R1 was drawn in rppd, whose corners span 0.9 to 1.1 against 0.75
to 1.25 for rhigh. R1c and R1d became rppd of 0.5 um by 448.2 um, each
equal to one rhigh unit at 37 C, and R2 took the same mix, so R2 = R1/4
held.

2. Run
======

The ``whole`` bench of ``signoff/tempsense.toml`` ran the whole circuit at
37 C and mid code on the second trim mapping (extracted core, other blocks
schematic), at each corner's process and supply, without mismatch.

3. Figures
==========

The table below gives the frequency against 25.0 kHz.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - slow
     - fast
   * - R1 and R2 half rhigh, half rppd
     - +0.07 %
     - +34.5 %
     - -22.5 %

Slow over fast fell to 1.736, still over 1.667. Centred, the corners sit at
+32 % and -24 %, so slow still misses. The frequency's slope from 30 to 45 C
fell from 0.57 to 0.45 %/C, because rppd's coefficient is about +170 ppm/K
against -2150 ppm/K for rhigh, and the sensor loses a fifth of its
sensitivity. The spread fits the window only with an R1 almost wholly in
rppd (a share in rhigh up to about 0.12 with the tt samples' 4 % spread),
and the core forces dVBE across an rhigh resistor by specification. R1
stays rhigh, and the row stays open with its best figure.
