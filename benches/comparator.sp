comparator block bench
* ----------------------------------------------------------------------------
* comparator.sp    Offset, drift, supply shift and current of the comparator
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include "../build/netlist/ptat_core.spice"
.include "../build/netlist/trim_dac.spice"
.include "../build/netlist/comparator.spice"

* supply ends of the specification, and the sweep around VREF
.param vlo=1.08 vhi=1.32 span=100m
.csparam vnom={vdd} vlow={vlo} vhigh={vhi} vr={vref} vspan={span}

* ---- Supply, reference and input -------------------------------------------
Vsup  vdd   0     {vdd}
Vsk   vdd   vdd_k 0
Vsc   vdd   vdd_c 0
Vref  vref_s 0    {vref}
Rref  vref_s inn  10k
Cref  inn   0     10p
Vinp  inp_s 0     {vref}
Rinp  inp_s inp   1k

* ---- Core and its trim-mirror load at RANGE 3 and CODE 128 ------------------
* IOUT runs into a RAMP level at VREF.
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
Xcore vdd_k 0 vbp vbn ptat_core
Xdac  vdd 0 vbp r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 iout trim_dac
Vout  iout  0     {vref}

* ---- Block and its load ----------------------------------------------------
Xcmp  vdd_c 0 vbn inp inn trig comparator
* set input of the reset latch
XNT   arm   trig  0     vdd   0     sg13g2_nor2_1

* ---- Wire loads between blocks, as in the macro ----------------------------
XwVBP  vbp  0 cparasitic C=20f
XwVBN  vbn  0 cparasitic C=10f
XwRAMP inp  0 cparasitic C=15f
XwTRIG trig 0 cparasitic C=3f
XwVREF inn  0 cparasitic C=5f

* ---- Start near the running core -------------------------------------------
.nodeset v(vbp)={vdd-0.475} v(xcore.d1)={vdd-0.479} v(vbn)=0.25 v(xcore.tail)=0.35
.nodeset v(xcore.su)=0 v(xcore.a)=0.63 v(xcore.b)=0.63 v(xcore.qa)=0.53 v(xcore.qbb)=0.63

.options method=gear reltol=1e-5 gmin=1e-15
.save v(trig) v(inn) i(Vsc) i(Vsk)

.control
set num_threads=1

* ---- Current and core state at the corner, INP halfway up the ramp -------
let vhalf = vr/2
alter Vinp dc = $&vhalf
op
let idd_cmp_na = i(Vsc)*1e9
let idd_core_na = i(Vsk)*1e9
print idd_cmp_na idd_core_na
* a sweep whose core runs below half this current has lost the core
let icore_min = i(Vsk)/2
set icore_min = "$&icore_min"

* ---- Trip level ----------------------------------------------------------------
* A coarse sweep over VREF +- span in 1 mV, then a fine one in 10 uV around
* its crossing, both read where TRIG crosses half the supply. Each point
* (0 the corner, 1 and 2 the supply ends, 3 and 4 at 30 and 45 C) leaves
* trip_N, or 0 where TRIG did not cross or the core lost its current.
foreach pt 0 1 2 3 4
  if $pt = 3
    reset
    option temp=30
  end
  if $pt = 4
    reset
    option temp=45
  end
  let vs = vnom
  if $pt = 1
    let vs = vlow
  end
  if $pt = 2
    let vs = vhigh
  end
  alter Vsup dc = $&vs
  let vh = vs/2
  let lo = vr - vspan
  let hi = vr + vspan
  set vh = "$&vh"
  set lo = "$&lo"
  set hi = "$&hi"
  dc Vinp $lo $hi 1m
  let coarse = 0
  meas dc coarse when v(trig)=$vh rise=1
  set trip_{$pt} = 0
  if coarse gt 0
    let lo = coarse - 1m
    let hi = coarse + 1m
    set lo = "$&lo"
    set hi = "$&hi"
    dc Vinp $lo $hi 10u
    let fine = 0
    meas dc fine when v(trig)=$vh rise=1
    let vneg = 0
    meas dc vneg find v(inn) at=$&fine
    let icore = 0
    meas dc icore find i(Vsk) at=$&fine
    let off = fine - vneg
    if (fine gt 0) & (icore gt $icore_min)
      set trip_{$pt} = "$&fine"
      set off_{$pt} = "$&off"
    end
  end
end

* ---- Figures ----------------------------------------------------------------
* A sweep that found no trip prints no figure of its own, so its rows fail.
if $trip_0 gt 0
  let cmp_offset_mv = $off_0*1e3
  print cmp_offset_mv
end
if ($trip_1 gt 0) & ($trip_2 gt 0)
  let cmp_shift_mv_per_v = ($trip_2 - $trip_1)/(vhigh - vlow)*1e3
  print cmp_shift_mv_per_v
end
if ($trip_3 gt 0) & ($trip_4 gt 0)
  let cmp_offset_30c_mv = $off_3*1e3
  let cmp_offset_45c_mv = $off_4*1e3
  let cmp_offset_drift_mv = cmp_offset_45c_mv - cmp_offset_30c_mv
  let cmp_offset_drift_abs_mv = abs(cmp_offset_drift_mv)
  print cmp_offset_30c_mv cmp_offset_45c_mv cmp_offset_drift_mv cmp_offset_drift_abs_mv
end
.endc
.end
