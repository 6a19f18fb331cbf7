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
.include "../spice/tempsense.spice"

.param full=0
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* RSTD levels, fractions of the supply
.csparam vhi={0.75*vdd} vlo={0.25*vdd}

* ---- Macro at mid code, fed by a 10 us ramp ------------------------------
Vsup  sup  0 pwl(0 0 10u {vdd})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p
Rr2 r2 0   1k
Rr1 r1 vdd 1k
Rr0 r0 vdd 1k
Rc7 c7 vdd 1k
Rc6 c6 0   1k
Rc5 c5 0   1k
Rc4 c4 0   1k
Rc3 c3 0   1k
Rc2 c2 0   1k
Rc1 c1 0   1k
Rc0 c0 0   1k

Xdut vdd 0 vref r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 osc tempsense
Xload oscq osc vdd 0 sg13g2_buf_1

* ---- RAMP charged before power-up -------------------------------------------
* The second run starts with RAMP at the full supply while the supply itself
* is still at zero, as charge left from a brown-out would leave it. Both runs
* start from these initial conditions, not from an operating point.
.ic v(xdut.ramp)={full*vdd}

.control
set num_threads=1
set wr_singlescale
save v(xdut.xosc.rstd) v(osc)

* Each run stops once two ramp periods in a row agree within 0.05 %, which
* leaves the post script two steady periods to judge. Ramps are counted on
* RSTD, the latch's buffered output, with levels set as fractions of the
* supply. The first stop waits for the end of the supply ramp, because RSTD
* rises with the supply when the latch powers up set, and resuming there
* stopped npn13G2 at ss on a time step of 2.5e-19 s.
foreach charge 0 1
  alterparam full=$charge
  reset
  stop when v(xdut.xosc.rstd) gt $&vhi when time gt 10u
  tran 200n 200u uic
  let count = 0
  let edge1 = 0
  let edge2 = 0
  let edge3 = 0
  while count < 14
    let edge1 = edge2
    let edge2 = edge3
    let edge3 = time[length(time) - 1]
    let count = count + 1
    if count >= 4
      if abs((edge2 - edge1)/(edge3 - edge2) - 1) < 5e-4
        break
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
  if $charge eq 0
    wrdata ramp_low.txt v(xdut.xosc.rstd) v(osc)
  else
    wrdata ramp_high.txt v(xdut.xosc.rstd) v(osc)
  end
  destroy all
end
.endc
.end
