* ptat core operating point and start-up
* ----------------------------------------------------------------------------
* core.sp    Operating point and start-up of the PTAT core
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "../build/netlist/ptat_core.spice"
.include "../build/netlist/trim_dac.spice"
.include "../build/netlist/comparator.spice"

* Leave abstol at its 1 pA default, because 1 fA stops the ss runs with
* 'timestep too small' while the core is still unpowered. Keep chgtol at
* 1e-15, because 1e-16 stops the ss run at 26 us on a bipolar unit.
.options method=gear reltol=1e-4 chgtol=1e-15 gmin=1e-15

* ---- Core with its loads ---------------------------------------------------
* The DAC at mid code loads VBP and the comparator loads VBN, as in the macro.
.subckt loaded_core vdd vss vbp
Xc   vdd vss vbp vbn ptat_core
Xdac vdd vss vbp vss vdd vdd vdd vss vss vss vss vss vss vss iout trim_dac
Vout iout vss 0.3
Xcmp vdd vss vbn inp inn out comparator
Vinp inps vss 0.3
Rinp inps inp 10k
Cinp inp  vss 10p
Vinn inns vss {vref}
Rinn inns inn 10k
Cinn inn  vss 10p
.ends loaded_core

* ---- One core, three starts ------------------------------------------------
* Start one core three times, because separate copies differ by their
* mismatch (2.3 % in I1), which the start ratios would read as a failed start.
* A run keeps its mismatch across alterparam and reset.
* zs = 0 ramps the supply over tr. zs = 1 holds it steady while the bench
* clamp holds VBP at VDD, the zero-current state, until 1 us. The clamp gate
* then sits 0.3 V past off, as it does through both ramps.
* Shrink the clamp a thousandfold (cm) in the ramps, because its off leakage
* moves V(A) - V(B) by 36 uV at fast, which the macro does not have.
.param zs=0 tr=10u cm=1e-3
Vsup  sup 0 pwl(0 {zs*vdd} {tr} {vdd})
Xl    sup 0 vbp loaded_core
Vhold hold 0 pwl(0 {(1-zs)*(vdd+0.3)} 1u {(1-zs)*(vdd+0.3)} 1.01u {vdd+0.3})
Xclamp vbp hold sup sup sg13_lv_pmos w=8u l=0.13u ng=4 m={cm}

* ---- Replica of one R1 unit ------------------------------------------------
Vrr rr 0 1
Xrr rr 0 0 rhigh w=0.5e-6 l=72e-6 b=0 m=1

.control
set num_threads=1

* Vectors belong to the plot of their run, so later lines name the plot.
* Each meas fills a fresh plot, so a failed one leaves no old value.

* ---- Start on a 10 us ramp -------------------------------------------------
* End the fast ramp and the zero state early, because the core has settled
* to 1e-6 of its 10 ms figures by 250 us. The 10 ms ramp needs its length.
save v(xl.xc.a) v(xl.xc.b) v(xl.xc.qa) v(xl.xc.qbb) v(xl.xc.d1) v(xl.xc.tail) i(Vsup) i(Vrr)
tran 10u 300u
set fr = $curplot
let vr1f  = v(xl.xc.a) - v(xl.xc.qa)
let dvbef = v(xl.xc.qbb) - v(xl.xc.qa)
let vabf  = v(xl.xc.a) - v(xl.xc.b)
let vpairf = v(xl.xc.d1) - v(xl.xc.tail)
meas tran vr1f0 find vr1f at=0
meas tran vr1  find vr1f at=250u
meas tran dvbe find dvbef at=250u
meas tran vab  find vabf at=250u
meas tran idd  find i(Vsup) at=250u
meas tran vpair find vpairf at=250u
meas tran irr  find i(Vrr) at=250u

* ---- Start from the zero-current state -------------------------------------
* Save again, because reset drops the list.
alterparam zs=1
alterparam cm=1
reset
save v(xl.xc.a) v(xl.xc.qa)
tran 10u 120u
set zr = $curplot
let vr1z = v(xl.xc.a) - v(xl.xc.qa)
meas tran vr1z0 find vr1z at=0
meas tran vr1_held find vr1z at=0.9u
meas tran vr1_zero find vr1z at=101u

* ---- Start on a 10 ms ramp -------------------------------------------------
alterparam zs=0
alterparam cm=1e-3
alterparam tr=10m
reset
save v(xl.xc.a) v(xl.xc.qa)
tran 10u 10.3m
set sr = $curplot
let vr1s = v(xl.xc.a) - v(xl.xc.qa)
meas tran vr1s0 find vr1s at=0
meas tran vr1_slow find vr1s at=10.2m

* ---- Operating point after the fast ramp -----------------------------------
let vr1  = {$fr}.vr1
let dvbe = {$fr}.dvbe
let irr  = {$fr}.irr
let r1_mohm       = -4e-6/irr
let i1_na         = 1e9*vr1*(-irr)/4
let va_vb_mv      = 1e3*{$fr}.vab
let dvbe_mv       = 1e3*dvbe
let r1_ratio      = vr1/dvbe
let idd_loaded_ua = -1e6*{$fr}.idd
let ota_pair_vds_mv = 1e3*{$fr}.vpair

* ---- Starts against the fast ramp ------------------------------------------
* The zero state is read 100 us after the clamp lets go. The first
* operating point converges only by ngspice's transient fallback at ss, so
* the state each start lands on is measured, and must be without current.
let held_pct         = 100*{$zr}.vr1_held/vr1
let start_state_pct  = 100*(abs({$fr}.vr1f0) + abs({$zr}.vr1z0) + abs({$sr}.vr1s0))/vr1
let zero_state_ratio = {$zr}.vr1_zero/vr1
let slow_ramp_ratio  = {$sr}.vr1_slow/vr1

* Fail every start when the fast ramp left the core at leakage, because two
* starts stuck at leakage give a ratio near 1. A running core holds V(R1) at
* VT ln 32 (8 QA units at a quarter of QB's current), a stuck one at 1.5 mV
* or less, and its dVBE reading is then no guide.
let vt = 1.380649e-23*($temp + 273.15)/1.602177e-19
if vr1 < 0.5*vt*ln(32)
  let start_state_pct  = 100
  let zero_state_ratio = 0
  let slow_ramp_ratio  = 0
end

print r1_mohm i1_na va_vb_mv dvbe_mv r1_ratio idd_loaded_ua ota_pair_vds_mv held_pct start_state_pct
print zero_state_ratio slow_ramp_ratio
.endc
.end
