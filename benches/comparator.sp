comparator block bench
* ----------------------------------------------------------------------------
* comparator.sp    Threshold, supply shift and current of the comparator
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include "../build/netlist/comparator.spice"

.param vdd=1.2 vref=0.5
.temp 37

* ---- Supply, reference and input -------------------------------------------

Vdd   vdd   0     {vdd}
Vsc   vdd   vdd_c 0
Vref  vref_s 0    {vref}
Rref  vref_s inn  10k
Cref  inn   0     10p
Vinp  inp_s 0     {vref}
Rinp  inp_s inp   1k

* ---- Stand-in bias: I1 into one core NMOS unit ------------------------------

* PTAT stand-in, 81 nA at 0 C, 100 nA at 37 C, 120 nA at 70 C
Bi1   vdd   vbn   I = 1e-9*(81 + 0.4646*temper + 0.001322*temper*temper)
XMU   vbn   vbn   0     0     sg13_lv_nmos w=1u l=10u ng=1

* ---- Block and its load ----------------------------------------------------

Xcmp  vdd_c 0 vbn inp inn trig comparator
* two NOR inputs of the reset latch
XNT   arm   trig  0     vdd   0     sg13g2_nor2_1

.options method=gear reltol=1e-4

.control
set num_threads=1

* threshold is the INP level where TRIG crosses half supply
op
let idd_cmp_na = i(Vsc)*1e9
print idd_cmp_na
let vr = v(inn)
set vr_op = "$&vr"
dc Vinp 0.497 0.503 10u
meas dc th_nom when v(trig)=0.6 rise=1
let cmp_offset_mv = (th_nom - $vr_op)*1e3
print cmp_offset_mv
set th_mid = "$&th_nom"

alterparam vdd=1.08
reset
dc Vinp 0.497 0.503 10u
meas dc th_low when v(trig)=0.54 rise=1
set th_lo = "$&th_low"

alterparam vdd=1.32
reset
dc Vinp 0.497 0.503 10u
meas dc th_high when v(trig)=0.66 rise=1
let cmp_shift_mv_per_v = (th_high - $th_lo)/0.24*1e3
let cmp_shift_pct_per_v = (th_high - $th_lo)/0.24/($th_mid)*100
print cmp_shift_mv_per_v cmp_shift_pct_per_v
.endc
.end
