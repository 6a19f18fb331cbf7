* supply sensitivity at mid code
* ----------------------------------------------------------------------------
* supply.sp    Frequency change from 1.08 to 1.32 V at mid code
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

.param vsup=1.08
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* ---- Platform --------------------------------------------------------------
Vsup  sup  0 pwl(0 0 10u {vsup})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p

* Corner supply as a node, read back by the post script.
Vcor  vcor 0 {vdd}
Rcor  vcor 0 1meg

* ---- Mid code, RANGE 3 and CODE 128 ---------------------------------------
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

* ---- Next stage, the synchroniser input ------------------------------------
Xload oscq osc vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
save v(xdut.xosc.rstd) v(osc) v(vcor)

* Ramps are counted on RSTD, the latch's buffered output, which swings rail
* to rail, with levels set as fractions of the supply. Each supply runs
* until two ramp periods in a row agree within 0.005 %, then two more ramps
* (one OSC period) are kept.
foreach level 1.08 1.32
  alterparam vsup=$level
  reset
  let vhi = 0.75*$level
  let vlo = 0.25*$level
  let vmid = 0.5*$level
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
  wrdata supply{$level}.txt v(xdut.xosc.rstd) v(osc) v(vcor)
  destroy all
end
.endc
.end
