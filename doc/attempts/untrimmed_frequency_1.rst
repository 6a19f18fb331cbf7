.. ----------------------------------------------------------------------------
.. untrimmed_frequency_1.rst    Untrimmed frequency, attempt 1: typical centring
.. ----------------------------------------------------------------------------

====================================================
Untrimmed Frequency, Attempt 1: Mid Code on Typical
====================================================

1. What was changed
===================

The ramp capacitor and the trim mapping were sized so that the typical
part runs at 25.0 kHz at 37 C with mid code. Nothing was done about the
corners. Before trim the frequency follows 1/(R1 C), so this attempt
measures how far the kit's rhigh and cap_cmim corners carry it.

2. Run
======

The ``whole`` bench of ``signoff/tempsense.toml`` ran the whole circuit at
37 C and mid code, at each corner's process and supply. The first cut ran
with ten mismatch samples a corner (schematic). The attempt was repeated on
the second trim mapping with the drawn core (extracted core, other blocks
schematic), without mismatch, as the reference for attempts 2 and 3.

3. Figures
==========

The table below gives the frequency against 25.0 kHz.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - slow
     - fast
   * - First cut, ten samples a corner
     - -3.5 to +4.1 %
     - +43 to +54 %
     - -24 to -30 %
   * - Second trim mapping, drawn core, no mismatch
     - +0.06 %
     - +47.8 %
     - -27.2 %

The slow corner runs 2.029 times faster than the fast corner, against the
1.25/0.75 = 1.667 that the 25 % window allows. Both extreme corners miss.
