.. ----------------------------------------------------------------------------
.. untrimmed_frequency_2.rst    Untrimmed frequency, attempt 2: geometric centring
.. ----------------------------------------------------------------------------

=======================================================
Untrimmed Frequency, Attempt 2: Geometric Centring
=======================================================

1. What was changed
===================

Mid code was centred on the geometric middle of the corner spread instead
of the typical part. Both ramp capacitor halves grew from 71.1 um to
72.42 um square, 15.8 pF in all, which lowers every frequency by
1/sqrt(1.4778 x 0.7282), the factor that puts slow and fast at equal
ratios above and below 25 kHz.

2. Run
======

The ``whole`` bench of ``signoff/tempsense.toml`` ran the whole circuit at
37 C and mid code on the second trim mapping with the drawn core
(extracted core, other blocks schematic), at each corner's process and
supply, without mismatch.

3. Figures
==========

The table below gives the frequency against 25.0 kHz.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - slow
     - fast
   * - Ramp capacitor 15.8 pF
     - -3.4 %
     - +42.6 %
     - -29.7 %

Centring moves both corners together, so slow over fast stays at 2.029 and
at best leaves sqrt(2.029) = 1.424 on either side, that is +42 % and -30 %.
Both extreme corners still miss, and the typical part moves 3.4 % off its
target. The capacitor went back to 15.2 pF.
