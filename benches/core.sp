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
* 'timestep too small' while a core copy is still unpowered. Keep chgtol at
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

* ---- Three supplies --------------------------------------------------------
* Fast ramp, steady supply from a forced zero-current state, and a 10 ms ramp.
* A bench clamp holds VBP at VDD, the zero-current state, until 1 us, and
* is then driven 0.3 V past off so that its leakage does not bias the core.
* Without the start-up circuit the second and third stay at zero current.
Vfast  vf 0 pwl(0 0 10u {vdd})
Vzero  vz 0 {vdd}
Vslow  vs 0 pwl(0 0 10m {vdd})
Xf vf 0 vbpf loaded_core
Xz vz 0 vbpz loaded_core
Xs vs 0 vbps loaded_core
Vhold  hold 0 pwl(0 0 1u 0 1.01u {vdd+0.3})
Xclamp vbpz hold vz vz sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* ---- Replica of one R1 unit ------------------------------------------------
Vrr rr 0 1
Xrr rr 0 0 rhigh w=0.5e-6 l=72e-6 b=0 m=1

.control
set num_threads=1
save v(xf.xc.a) v(xf.xc.b) v(xf.xc.qa) v(xf.xc.qbb) v(xf.xc.d1) v(xf.xc.tail) i(Vfast) i(Vrr)
save v(xz.xc.a) v(xz.xc.qa) v(xs.xc.a) v(xs.xc.qa)
tran 10u 10.3m
let vr1f  = v(xf.xc.a) - v(xf.xc.qa)
let dvbef = v(xf.xc.qbb) - v(xf.xc.qa)
let vabf  = v(xf.xc.a) - v(xf.xc.b)
let vpairf = v(xf.xc.d1) - v(xf.xc.tail)
let vr1z  = v(xz.xc.a) - v(xz.xc.qa)
let vr1s  = v(xs.xc.a) - v(xs.xc.qa)

* ---- State at the start ----------------------------------------------------
* The first operating point converges only by ngspice's transient fallback
* at ss, so the state it lands on is measured: every copy without current.
meas tran vr1f0 find vr1f at=0
meas tran vr1z0 find vr1z at=0
meas tran vr1s0 find vr1s at=0

* ---- Operating point after the fast ramp -----------------------------------
meas tran vr1  find vr1f at=10.2m
meas tran dvbe find dvbef at=10.2m
meas tran vab  find vabf at=10.2m
meas tran idd  find i(Vfast) at=10.2m
meas tran vpair find vpairf at=10.2m
meas tran irr  find i(Vrr) at=10.2m
let r1_mohm       = -4e-6/irr
let i1_na         = 1e9*vr1*(-irr)/4
let va_vb_mv      = 1e3*vab
let dvbe_mv       = 1e3*dvbe
let r1_ratio      = vr1/dvbe
let idd_loaded_ua = -1e6*idd
let ota_pair_vds_mv = 1e3*vpair

* ---- Start from the zero-current state -------------------------------------
* Compare with the fast-ramp copy 100 us after the clamp lets go.
meas tran vr1_held find vr1z at=0.9u
meas tran vr1_zero find vr1z at=101u
let held_pct         = 100*vr1_held/vr1
let start_state_pct  = 100*(abs(vr1f0) + abs(vr1z0) + abs(vr1s0))/vr1
let zero_state_ratio = vr1_zero/vr1

* ---- Start on a 10 ms ramp -------------------------------------------------
meas tran vr1_slow find vr1s at=10.2m
let slow_ramp_ratio = vr1_slow/vr1

print r1_mohm i1_na va_vb_mv dvbe_mv r1_ratio idd_loaded_ua ota_pair_vds_mv held_pct start_state_pct
print zero_state_ratio slow_ramp_ratio
.endc
.end
