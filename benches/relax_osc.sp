relax_osc block bench
* ----------------------------------------------------------------------------
* relax_osc.sp    Reset delay, duty and latch margin of the oscillator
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
.include "../build/netlist/relax_osc.spice"

* supply ends of the specification
.param vlo=1.08 vhi=1.32
.csparam vnom={vdd} vlow={vlo} vhigh={vhi}

* ---- Supply and reference --------------------------------------------------
* Feed the supply directly, because a 10 Ohm source stalled npn13G2 at the
* first reset of one tt sample.
Vsup  vdd   0     {vdd}
Vsk   vdd   vdd_k 0
Vsc   vdd   vdd_c 0
Vsr   vdd   vdd_r 0
Vref  vref_s 0    {vref}
Rref  vref_s inn  10k
Cref  inn   0     10p

* ---- Code inputs, RANGE 3 and CODE 128 -------------------------------------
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

* ---- Blocks ----------------------------------------------------------------
Xcore vdd_k 0 vbp vbn ptat_core
Xdac  vdd   0 vbp r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 iout trim_dac
Vsi   iout  ramp  0
Xcmp  vdd_c 0 vbn ramp inn trig comparator
Xosc  vdd_r 0 vbn ramp trig osc relax_osc
* next stage flip-flop input
Cosc  osc   0     5f

* ---- Wire loads between blocks, as in the macro ----------------------------
XwVBP  vbp  0 cparasitic C=20f
XwVBN  vbn  0 cparasitic C=10f
XwRAMP ramp 0 cparasitic C=15f
XwTRIG trig 0 cparasitic C=3f
XwVREF inn  0 cparasitic C=5f

* ---- Start from a settled operating point ----------------------------------
* The core's nodes start near its running state, from which Newton finds it
* at every corner. A 10 us supply ramp stalls npn13G2 at zero current at ss
* and 0 C, and so does a supply step at a decision, so each supply gets an
* operating point of its own. RAMP starts empty with the reset latch armed.
.nodeset v(vbp)={vdd-0.475} v(xcore.d1)={vdd-0.479} v(vbn)=0.25 v(xcore.tail)=0.35
.nodeset v(xcore.su)=0 v(xcore.a)=0.63 v(xcore.b)=0.63 v(xcore.qa)=0.53 v(xcore.qbb)=0.63
.ic v(ramp)=0 v(xosc.arm)={vdd} v(xosc.rst)=0

* ---- Copy of the latch's set gate ------------------------------------------
* Same cell type as xNT, other input low, on a supply of its own so that
* its DC sweeps run while the macro is unpowered.
Vnor  nvdd  0     {vdd}
Vnin  nin   0     0
Xnsw  nout  nin   0     nvdd  0     sg13g2_nor2_1

* The whole benches' options, with reltol halved. At 1e-4 a slow sample at
* 1.08 V stopped on a time step of 2.5e-19 s at INN, and a 1 TOhm shunt on
* every node moved that stop to a bipolar unit of a tt sample. Adding
* trtol=1 and vntol=1e-8 moved no figure by over 1 mV or 0.1 ns at tt, and
* stalled npn13G2.
.options method=gear reltol=5e-5 chgtol=1e-16 abstol=1e-15
.save v(ramp) v(trig) v(osc) v(nout) v(xosc.rstd) v(xosc.arm) i(Vsk) i(Vsc) i(Vsr) i(Vsi)

.control
set num_threads=1
* Points 0, 1 and 2 are the corner's supply, the low end and the high end.
* An end that equals the corner's supply is point 0 again. Values pass
* between plots as strings, since each analysis makes a new plot.
set vs_0 = "$&vnom"
set vs_1 = "$&vlow"
set vs_2 = "$&vhigh"
let span = vhigh - vlow
set span = "$&span"
foreach pt 0 1 2
  set vs = $vs_0
  if $pt = 1
    set vs = $vs_1
  end
  if $pt = 2
    set vs = $vs_2
  end
  set fresh = 1
  if ($pt gt 0) & (abs($vs - $vs_0) lt 1e-6)
    set fresh = 0
  end
  set ok_{$pt} = 0
  if $fresh
    alterparam vdd=$vs
    reset
    delete all

    * ---- Switching threshold of the set input --------------------------------
    * The copy sweeps with the macro unpowered, so the reset latch holds no
    * state here, and is then unpowered itself, because its femtoampere
    * supply branch stalls the transient.
    alter Vsup dc = 0
    let vh = $vs/2
    let lo = 0.3*$vs
    let hi = 0.7*$vs
    let dv = $vs/1000
    set vh = "$&vh"
    set lo = "$&lo"
    set hi = "$&hi"
    set dv = "$&dv"
    dc Vnin $lo $hi $dv
    let th = -1
    meas dc th when v(nout)=$vh fall=1
    set th_{$pt} = "$&th"
    alter Vnor dc = 0
    alter Vsup dc = $vs

    * ---- Operating point and first decision ----------------------------------
    * A failed operating point falls back to a transient one, which need not
    * land on the running core. Take the start only if the core's current at
    * t = 0 is within 1 % of its current halfway to the first decision.
    * Stop on RSTD, the reset switch's gate, as the whole benches do, because
    * resuming on TRIG's runt stopped npn13G2 on a time step of 2.5e-19 s.
    let vhi = 0.75*$vs
    let vlo = 0.25*$vs
    set vhi = "$&vhi"
    set vlo = "$&vlo"
    stop when v(xosc.rstd) gt $vhi
    tran 200n 3m
    let icore0 = i(Vsk)[0]
    let tfirst = -1
    meas tran tfirst when v(trig)=$vh rise=last
    let core_start_pct = 100
    if tfirst gt 0
      let thalf = tfirst/2
      let icore1 = 0
      meas tran icore1 find i(Vsk) at=$&thalf
      if icore1 ne 0
        let core_start_pct = 100*(icore0/icore1 - 1)
      end
    end
    set start_{$pt} = "$&core_start_pct"
    * reset latch armed at t = 0, as the .ic holds it
    let latch0 = (v(xosc.arm)[0] gt 0.9*$vs) & (v(xosc.rstd)[0] lt 0.1*$vs)
    set latch0 = "$&latch0"

    * ---- Settled ramps ---------------------------------------------------------
    * The run goes on until two ramp periods in a row agree within 0.05 %,
    * edges taken where TRIG crosses half the supply, and the cycle between
    * the last two decisions is measured.
    let count = 1
    let e1 = 0
    let e2 = 0
    let e3 = tfirst
    let settled = 0
    if abs(core_start_pct) gt 1
      echo "relax_osc: the operating point at point $pt missed the running core"
      let count = 16
    end
    if $latch0 = 0
      echo "relax_osc: the reset latch was not armed at t = 0 at point $pt"
      let count = 16
    end
    while count < 16
      delete all
      stop when v(xosc.rstd) lt $vlo
      resume
      delete all
      stop when v(xosc.rstd) gt $vhi
      resume
      let enow = -1
      meas tran enow when v(trig)=$vh rise=last
      * no new decision: the run has stopped
      if enow le e3
        break
      end
      let e1 = e2
      let e2 = e3
      let e3 = enow
      let count = count + 1
      if count >= 3
        if abs((e2 - e1)/(e3 - e2) - 1) < 5e-4
          let settled = 1
          break
        end
      end
    end
    delete all
    if settled
      * Read the decision and RAMP's floor point by point back from the
      * end, because meas rounds times to seven digits, 0.1 ns at 160 us.
      let k = length(time) - 1
      let kmin = k
      let tdec = 0
      let tnear = e2 + 1n
      let tback = e2 - 2n
      while time[k] gt tback
        if v(ramp)[k] lt v(ramp)[kmin]
          let kmin = k
        end
        if (tdec = 0) & (time[k] lt tnear)
          if (v(trig)[k] ge $vh) & (v(trig)[k-1] lt $vh)
            let tdec = time[k-1] + ($vh - v(trig)[k-1])/(v(trig)[k] - v(trig)[k-1])*(time[k] - time[k-1])
          end
        end
        let k = k - 1
      end
      * TRIG runt, decision to its fall through half supply
      let tfall = -1
      meas tran tfall when v(trig)=$vh fall=1 td=$&e2
      let peak = -1
      meas tran peak max v(trig) from=$&e2 to=$&tfall
      let t_o = (time[kmin] - tdec)*1e9
      let vfloor = v(ramp)[kmin]*1e3
      let vpeak = peak*1e3
      let per = e3 - e2
      set to_{$pt} = "$&t_o"
      set floor_{$pt} = "$&vfloor"
      set peak_{$pt} = "$&vpeak"
      set per_{$pt} = "$&per"
      set ok_{$pt} = 1
      if (tdec = 0) | (tfall lt 0)
        echo "relax_osc: no decision or runt found at point $pt"
        set ok_{$pt} = 0
      end
      if $pt = 0
        * OSC period is two ramps, e1 to e3
        let oa = -1
        let ob = -1
        meas tran oa when v(osc)=$vh cross=1 td=$&e1
        meas tran ob when v(osc)=$vh cross=1 td=$&e2
        let tmid = (e1 + e2)/2
        let omid = 0
        meas tran omid find v(osc) at=$&tmid
        let first = (ob - oa)/(e3 - e1)*100
        let duty = first
        if omid lt $vh
          let duty = 100 - first
        end
        let icmp = 0
        let iosc = 0
        let iramp = 0
        meas tran icmp avg i(Vsc) from=$&e1 to=$&e3
        meas tran iosc avg i(Vsr) from=$&e1 to=$&e3
        meas tran iramp avg i(Vsi) from=$&e1 to=$&e3
        let posc = e3 - e1
        set duty_0 = "$&duty"
        set posc_0 = "$&posc"
        set icmp_0 = "$&icmp"
        set iosc_0 = "$&iosc"
        set iramp_0 = "$&iramp"
        set settle_0 = "$&e3"
      end
    else
      echo "relax_osc: no settled ramp at point $pt"
    end
  end
  if ($fresh = 0) & $ok_0
    set th_{$pt} = "$th_0"
    set start_{$pt} = "$start_0"
    set to_{$pt} = "$to_0"
    set floor_{$pt} = "$floor_0"
    set peak_{$pt} = "$peak_0"
    set per_{$pt} = "$per_0"
    set ok_{$pt} = 1
  end
end

* ---- Figures ----------------------------------------------------------------
* A point that did not settle prints no figure of its own, so its rows fail.
if $ok_0
  let ramp_period_us = $per_0*1e6
  let osc_khz = 1e-3/$posc_0
  let duty_pct = $duty_0
  let t_o_ns = $to_0
  let ramp_min_mv = $floor_0
  let idd_cmp_na = $icmp_0*1e9
  let idd_osc_na = $iosc_0*1e9
  let iramp_na = $iramp_0*1e9
  let t_settled_us = $settle_0*1e6
  let core_start_pct = $start_0
  print ramp_period_us osc_khz duty_pct t_o_ns ramp_min_mv t_settled_us core_start_pct
  print idd_cmp_na idd_osc_na iramp_na
end
if $ok_1
  let t_o_low_ns = $to_1
  let ramp_min_low_mv = $floor_1
  print t_o_low_ns ramp_min_low_mv
end
if $ok_2
  let t_o_high_ns = $to_2
  let ramp_min_high_mv = $floor_2
  print t_o_high_ns ramp_min_high_mv
end
if $ok_0 & $ok_1 & $ok_2
  let to_slope_pct_per_v = ($to_2 - $to_1)/($span*$to_0)*100
  let to_slope_abs_pct_per_v = abs(to_slope_pct_per_v)
  let period_slope_pct_per_v = ($per_2 - $per_1)/($span*$per_0)*100
  print to_slope_pct_per_v to_slope_abs_pct_per_v period_slope_pct_per_v
end

* ---- Latch margin ------------------------------------------------------------
* TRIG's runt peak over the set input's threshold, least over the supplies.
if $ok_0 & $ok_1 & $ok_2
  if ($th_0 gt 0) & ($th_1 gt 0) & ($th_2 gt 0)
    let nor_th_mv = $th_0*1e3
    let nor_th_low_mv = $th_1*1e3
    let nor_th_high_mv = $th_2*1e3
    let trig_peak_mv = $peak_0
    let trig_peak_low_mv = $peak_1
    let trig_peak_high_mv = $peak_2
    let trig_margin_mv = trig_peak_mv - nor_th_mv
    let margin_low = trig_peak_low_mv - nor_th_low_mv
    let margin_high = trig_peak_high_mv - nor_th_high_mv
    if margin_low lt trig_margin_mv
      let trig_margin_mv = margin_low
    end
    if margin_high lt trig_margin_mv
      let trig_margin_mv = margin_high
    end
    print nor_th_mv nor_th_low_mv nor_th_high_mv
    print trig_peak_mv trig_peak_low_mv trig_peak_high_mv trig_margin_mv
  end
end
.endc
.end
