relax_osc block bench
* ----------------------------------------------------------------------------
* relax_osc.sp    Delay, reset and duty of the oscillator
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include "../build/netlist/comparator.spice"
.include "../build/netlist/relax_osc.spice"

.param kdac=1 ramp0={vdd}
* run lengths cover 0 C, where the ramp is slowest
.csparam t_start={130u/kdac} t_supply={62u/kdac}

* ---- Supply and reference --------------------------------------------------

Vdd   vdd   0     {vdd}
Vsc   vdd   vdd_c 0
Vsr   vdd   vdd_r 0
Vref  vref_s 0    {vref}
Rref  vref_s inn  10k
Cref  inn   0     10p

* ---- Stand-in bias: I1 into one core NMOS unit ------------------------------

* PTAT stand-in, 81 nA at 0 C, 100 nA at 37 C, 120 nA at 70 C
Bi1   vdd   vbn   I = 1e-9*(81 + 0.4646*temper + 0.001322*temper*temper)
XMU   vbn   vbn   0     0     sg13_lv_nmos w=1u l=10u ng=1

* ---- Stand-in DAC: cascoded PMOS mirror, 3.76 I1 at mid code --------------

Bir   vbpr  0     I = {kdac}*3.76e-9*(81 + 0.4646*temper + 0.001322*temper*temper)
XMPR  vbpr  vbpr  vdd   vdd   sg13_lv_pmos w=4u l=10u ng=4
Bic   vbpc  0     I = 100e-9
XMPC  vbpc  vbpc  vdd   vdd   sg13_lv_pmos w=0.3u l=10u ng=1
XMPO  ycas  vbpr  vdd   vdd   sg13_lv_pmos w=4u l=10u ng=4
XMPOC iout  vbpc  ycas  vdd   sg13_lv_pmos w=4u l=1u ng=4
Vsi   iout  ramp  0

* ---- Blocks ----------------------------------------------------------------

Xcmp  vdd_c 0 vbn ramp inn trig comparator
Xosc  vdd_r 0 vbn ramp trig osc relax_osc
* next stage flip-flop input
Cosc  osc   0     5f

.ic v(ramp)={ramp0}
* Tighten trtol, vntol and chgtol, because the comparator integrates nA on
* femtofarad nodes and default steps move its delay by up to 17 ns.
.options method=gear reltol=1e-4 trtol=1 vntol=1e-8 chgtol=1e-16
.save v(ramp) v(inn) v(vdd) v(osc) i(Vsc) i(Vsr) i(Vsi)

.control
set num_threads=1

* ---- Start from RAMP at VDD, then steady state at nominal supply -------------
tran 100n $&t_start
meas tran vd  find v(vdd) at=1u
meas tran vr  find v(inn) at=1u
let vh = vd/2
meas tran tosc1 when v(osc)=vh cross=1
meas tran tosc3 when v(osc)=vh cross=3
meas tran tx1 when v(ramp)=vr rise=1
let osc_starts_high = (tosc3 gt tosc1) & (tosc1 gt 0)
let t_first_osc_us = tosc1*1e6
let t_first_trip_us = tx1*1e6
print osc_starts_high t_first_osc_us t_first_trip_us

* steady state from the second ramp on; the divider may start metastable
meas tran tx2 when v(ramp)=vr rise=2
meas tran tx3 when v(ramp)=vr rise=3
meas tran tx4 when v(ramp)=vr rise=4
let ramp_period_us = (tx3-tx2)*1e6
meas tran tm2 min_at v(ramp) from=$&tx2 to=$&tx3
meas tran ramp_min find v(ramp) at=$&tm2
let t_o_ns = (tm2-tx2)*1e9
let ramp_min_mv = ramp_min*1e3
meas tran t10 when v(ramp)=0.1 rise=3
meas tran t40 when v(ramp)=0.4 rise=3
let slope = 0.3/(t40-t10)
let t_o_ext_ns = (tx3-tx2 - vr/slope)*1e9
meas tran iramp avg i(Vsi) from=$&t10 to=$&t40
let c_ramp_pf = iramp/slope*1e12
meas tran icmp avg i(Vsc) from=$&tx2 to=$&tx4
meas tran iosc avg i(Vsr) from=$&tx2 to=$&tx4
let idd_cmp_na = icmp*1e9
let idd_osc_na = iosc*1e9
let idd_na = idd_cmp_na + idd_osc_na
meas tran oa when v(osc)=vh rise=1 td=$&tx2
meas tran ob when v(osc)=vh fall=1 td=$&oa
meas tran oc when v(osc)=vh rise=1 td=$&ob
let osc_khz = 1e-3/(oc-oa)
let duty_pct = (ob-oa)/(oc-oa)*100
print ramp_period_us osc_khz duty_pct t_o_ns t_o_ext_ns c_ramp_pf ramp_min_mv
print idd_cmp_na idd_osc_na idd_na
set t_o_nom = "$&t_o_ns"
set period_nom = "$&ramp_period_us"

* ---- t_o at both supply ends -----------------------------------------------
alterparam ramp0=0
alterparam vdd=1.08
reset
tran 100n $&t_supply
meas tran vr find v(inn) at=1u
meas tran tx1 when v(ramp)=vr rise=1
meas tran tx2 when v(ramp)=vr rise=2
meas tran tm1 min_at v(ramp) from=$&tx1 to=$&tx2
meas tran vm1 find v(ramp) at=$&tm1
let t_o_1v08_ns = (tm1-tx1)*1e9
let ramp_min_1v08_mv = vm1*1e3
let period_1v08 = tx2-tx1
print t_o_1v08_ns ramp_min_1v08_mv
set t_o_low = "$&t_o_1v08_ns"
set period_low = "$&period_1v08"
alterparam vdd=1.32
reset
tran 100n $&t_supply
meas tran vr find v(inn) at=1u
meas tran tx1 when v(ramp)=vr rise=1
meas tran tx2 when v(ramp)=vr rise=2
meas tran tm1 min_at v(ramp) from=$&tx1 to=$&tx2
meas tran vm1 find v(ramp) at=$&tm1
let t_o_1v32_ns = (tm1-tx1)*1e9
let ramp_min_1v32_mv = vm1*1e3
let period_1v32 = tx2-tx1
print t_o_1v32_ns ramp_min_1v32_mv
let to_slope_pct_per_v = (t_o_1v32_ns - $t_o_low)/(0.24*$t_o_nom)*100
let period_slope_pct_per_v = (period_1v32 - $period_low)/(0.24*$period_nom*1e-6)*100
let to_slope_abs_pct_per_v = abs(to_slope_pct_per_v)
print to_slope_pct_per_v to_slope_abs_pct_per_v period_slope_pct_per_v
.endc
.end
