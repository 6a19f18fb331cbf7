* start-up after a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp    Steady oscillation after a 10 us supply ramp
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "../build/netlist/ptat_core.spice"
.include "../build/netlist/trim_dac.spice"
.include "../build/netlist/comparator.spice"
.include "../build/netlist/relax_osc.spice"

.param vdd=1.2 vref=0.5
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* ---- Macro at mid code, fed by a 10 us ramp ------------------------------
Vsup  sup  0 pwl(0 0 10u {vdd})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p
Rr1 r1 0   1k
Rr0 r0 vdd 1k
Rc7 c7 vdd 1k
Rc6 c6 0   1k
Rc5 c5 0   1k
Rc4 c4 0   1k
Rc3 c3 0   1k
Rc2 c2 0   1k
Rc1 c1 0   1k
Rc0 c0 0   1k

* The blocks are joined here as in tempsense.spice, so that RAMP can be held.
Xcore vdd 0 vbp vbn ptat_core
Xdac  vdd 0 vbp r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 ramp trim_dac
Xcmp  vdd 0 vbn ramp vref trig comparator
Xosc  vdd 0 vbn ramp trig osc relax_osc
XwVBP  vbp  0 cparasitic C=20f
XwVBN  vbn  0 cparasitic C=10f
XwRAMP ramp 0 cparasitic C=15f
XwTRIG trig 0 cparasitic C=3f
XwVREF vref 0 cparasitic C=5f
Xload oscq osc vdd 0 sg13g2_buf_1

* ---- RAMP charged before power-up -------------------------------------------
* The second run starts with RAMP charged to the full supply while the supply
* itself is still near zero, as charge left from a brown-out would leave it.
* A bench switch connects it to the charge for the first 0.5 us only.
.param full=0
Vpre  pre   0 {vdd}
Vfull fullg 0 pwl(0 {full} 0.5u {full} 0.51u 0)
Sfull ramp pre fullg 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
save v(trig) v(osc)

* Each run stops once two ramp periods in a row agree within 0.05 %, which
* leaves the post script two steady periods to judge. The two levels keep
* the count clear of the spikes on TRIG's edges.

* ---- RAMP starting empty ---------------------------------------------------
alterparam full=0
reset
stop when v(trig) gt 0.9
tran 200n 200u
let k = 0
let edge1 = 0
let edge2 = 0
let edge3 = 0
while k < 14
  let edge1 = edge2
  let edge2 = edge3
  let edge3 = time[length(time) - 1]
  let k = k + 1
  if k >= 4
    if abs((edge2 - edge1)/(edge3 - edge2) - 1) < 5e-4
      break
    end
  end
  delete all
  stop when v(trig) lt 0.3
  resume
  delete all
  stop when v(trig) gt 0.9
  resume
end
delete all
wrdata ramp_low.txt v(trig) v(osc)

* ---- RAMP starting full ----------------------------------------------------
alterparam full=1
reset
stop when v(trig) gt 0.9
tran 200n 200u
let k = 0
let edge1 = 0
let edge2 = 0
let edge3 = 0
while k < 14
  let edge1 = edge2
  let edge2 = edge3
  let edge3 = time[length(time) - 1]
  let k = k + 1
  if k >= 4
    if abs((edge2 - edge1)/(edge3 - edge2) - 1) < 5e-4
      break
    end
  end
  delete all
  stop when v(trig) lt 0.3
  resume
  delete all
  stop when v(trig) gt 0.9
  resume
end
delete all
wrdata ramp_high.txt v(trig) v(osc)
.endc
.end
