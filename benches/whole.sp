* whole circuit at mid code
* ----------------------------------------------------------------------------
* whole.sp    Untrimmed frequency, trim reach and supply current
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
.include "../spice/tempsense.spice"

.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* RSTD levels, fractions of the supply
.csparam vhi={0.75*vdd} vlo={0.25*vdd} vmid={0.5*vdd}

* ---- Platform --------------------------------------------------------------
Vsup  sup  0 pwl(0 0 10u {vdd})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p

* ---- Code inputs, mid code RANGE 3 and CODE 128 ----------------------------
* Each bit is a bench source through 1 kOhm, altered between the phases.
Vr2 r2s 0 0
Vr1 r1s 0 {vdd}
Vr0 r0s 0 {vdd}
Vc7 c7s 0 {vdd}
Vc6 c6s 0 0
Vc5 c5s 0 0
Vc4 c4s 0 0
Vc3 c3s 0 0
Vc2 c2s 0 0
Vc1 c1s 0 0
Vc0 c0s 0 0
Rr2 r2s r2 1k
Rr1 r1s r1 1k
Rr0 r0s r0 1k
Rc7 c7s c7 1k
Rc6 c6s c6 1k
Rc5 c5s c5 1k
Rc4 c4s c4 1k
Rc3 c3s c3 1k
Rc2 c2s c2 1k
Rc1 c1s c1 1k
Rc0 c0s c0 1k

* Phase marker for the post script: 0 mid code, 1 top code, 2 bottom code.
Vph phase 0 0
Rph phase 0 1meg

Xdut vdd 0 vref r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 osc tempsense

* ---- Next stage, the synchroniser input ------------------------------------
Xload oscq osc vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
save v(xdut.xosc.rstd) v(xdut.trig) v(osc) v(vdd) i(Vsup) v(phase)

* Ramps are counted on RSTD, the latch's buffered output, which swings rail
* to rail, with levels set as fractions of the supply. TRIG is a runt by
* design, since the reset loop ends it once the latch has set.
* Mid code runs until two ramp periods in a row agree within 0.005 %, then
* two more ramps (one OSC period) are kept. Top and bottom codes keep four
* ramps each. The first two glide as the gate line settles to the new code
* (0.14 % apart at tt), so only the last two are judged.
stop when v(xdut.xosc.rstd) gt $&vhi
tran 200n 900u
let count = 0
let left = -1
let edge1 = 0
let edge2 = 0
let edge3 = 0
while count < 40
  let edge1 = edge2
  let edge2 = edge3
  meas tran edgenow when v(xdut.xosc.rstd)=$&vmid rise=last
  let edge3 = edgenow
  let count = count + 1
  if left = 0
    break
  end
  if left > 0
    let left = left - 1
  end
  if left < 0
    if count >= 4
      if abs((edge2 - edge1)/(edge3 - edge2) - 1) < 5e-5
        let left = 2
      end
    end
  end
  delete all
  stop when v(xdut.xosc.rstd) lt $&vlo
  resume
  delete all
  stop when v(xdut.xosc.rstd) gt $&vhi
  resume
end
delete all

* ---- Top and bottom codes -------------------------------------------------
foreach phase 1 2
  let high = v(vdd)[length(v(vdd)) - 1]
  alter Vph dc = $phase
  if $phase = 1
    alter Vr2 dc = $&high
    alter Vr1 dc = $&high
    alter Vr0 dc = $&high
    alter Vc6 dc = $&high
    alter Vc5 dc = $&high
    alter Vc4 dc = $&high
    alter Vc3 dc = $&high
    alter Vc2 dc = $&high
    alter Vc1 dc = $&high
    alter Vc0 dc = $&high
  else
    alter Vr2 dc = 0
    alter Vr1 dc = 0
    alter Vr0 dc = 0
    alter Vc7 dc = 0
    alter Vc6 dc = 0
    alter Vc5 dc = 0
    alter Vc4 dc = 0
    alter Vc3 dc = 0
    alter Vc2 dc = 0
    alter Vc1 dc = 0
    alter Vc0 dc = 0
  end
  repeat 4
    stop when v(xdut.xosc.rstd) lt $&vlo
    resume
    delete all
    stop when v(xdut.xosc.rstd) gt $&vhi
    resume
    delete all
  end
end
wrdata whole.txt v(xdut.xosc.rstd) v(osc) v(vdd) vsup#branch v(phase) v(xdut.trig)
.endc
.end
