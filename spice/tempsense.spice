* ----------------------------------------------------------------------------
* tempsense.spice    Top level of the temperature-to-frequency macro
* ----------------------------------------------------------------------------

.subckt tempsense VDD VSS VREF RANGE2 RANGE1 RANGE0 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 OSC

* ---- Blocks ----------------------------------------------------------------
Xcore VDD VSS VBP VBN ptat_core
Xdac  VDD VSS VBP RANGE2 RANGE1 RANGE0 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+     CODE0 RAMP trim_dac
Xcmp  VDD VSS VBN RAMP VREF TRIG comparator
Xosc  VDD VSS VBN RAMP TRIG OSC relax_osc

* ---- Wire loads between blocks ---------------------------------------------
* Bias lines run the length of the DAC array, RAMP the side of the capacitor.
XwVBP  VBP  VSS cparasitic C=20f
XwVBN  VBN  VSS cparasitic C=10f
XwRAMP RAMP VSS cparasitic C=15f
XwTRIG TRIG VSS cparasitic C=3f
XwVREF VREF VSS cparasitic C=5f
.ends tempsense
