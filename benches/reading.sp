* reading at 30, 37 and 45 C
* ----------------------------------------------------------------------------
* reading.sp    Readings at 30, 37 and 45 C after a gain trim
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

.param vsup=1.2
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* ---- Platform --------------------------------------------------------------
Vsup  sup  0 pwl(0 0 10u {vsup})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p

* Corner supply as a node, read back after the trim run.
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

* Point 0 is the trim at 37 C and 1.2 V, the readings are at the corner
* supply. Where the corner supply is 1.2 V, the 37 C reading is the trim
* run itself, so point 0 writes it and point 37 is not run again.
* reset restores the deck's temperature, so it is set after each reset.
* Ramps are counted on RSTD, the latch's buffered output, with levels set
* as fractions of the supply. Each run goes on until two ramp periods in a
* row agree within 0.005 %, then two more ramps (one OSC period) are kept.
set again = 1
foreach point 0 30 37 45
  if $point = 0
    set vs = 1.2
  else
    set vs = $vcorner
  end
  set runs = 1
  if $point = 37
    set runs = $again
  end
  if $runs = 1
    alterparam vsup=$vs
    reset
    if $point = 0
      option temp=37
    else
      option temp=$point
    end
    let vhi = 0.75*$vs
    let vlo = 0.25*$vs
    let vmid = 0.5*$vs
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
    wrdata reading{$point}.txt v(xdut.xosc.rstd) v(osc)
    if $point = 0
      let corner = v(vcor)[0]
      set vcorner = "$&corner"
      if abs(corner - 1.2) < 1e-6
        wrdata reading37.txt v(xdut.xosc.rstd) v(osc)
        set again = 0
      end
    end
    destroy all
  end
end
.endc
.end
