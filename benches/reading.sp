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

.param vdd=1.2 vref=0.5
.param vsup=1.2
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* ---- Platform --------------------------------------------------------------
Vsup  sup  0 pwl(0 0 10u {vsup})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p

* Corner supply as a node, read back by the control script.
Vcor  vcor 0 {vdd}
Rcor  vcor 0 1meg

* ---- Mid code, RANGE 1 and CODE 128 ---------------------------------------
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

Xdut vdd 0 vref r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 osc tempsense

* ---- Next stage, the synchroniser input ------------------------------------
Xload oscq osc vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(osc) v(vcor)

* ---- Trim point, 37 C and 1.2 V --------------------------------------------
alterparam vsup=1.2
reset
option temp=37
* Stop just after the third rising OSC edge, since a fast part needs the
* whole 160 us and a slow one half of it. The two levels keep the count
* clear of the spikes on OSC's edges.
stop when v(osc) gt 0.9
tran 200n 160u
repeat 2
  delete all
  stop when v(osc) lt 0.3
  resume
  delete all
  stop when v(osc) gt 0.9
  resume
end
delete all
meas tran trim1 when v(osc)=0.5 rise=2
meas tran trim3 when v(osc)=0.5 rise=3
let f_trim_hz = 2/(trim3 - trim1)
print f_trim_hz

* ---- Readings at the corner supply -----------------------------------------
let vcorner = v(vcor)[0]
alterparam vsup=$&vcorner
reset
option temp=30
stop when v(osc) gt 0.9
tran 200n 160u
repeat 2
  delete all
  stop when v(osc) lt 0.3
  resume
  delete all
  stop when v(osc) gt 0.9
  resume
end
delete all
meas tran c30a when v(osc)=0.5 rise=2
meas tran c30b when v(osc)=0.5 rise=3
let f30_hz = 2/(c30b - c30a)
print f30_hz

option temp=37
stop when v(osc) gt 0.9
tran 200n 160u
repeat 2
  delete all
  stop when v(osc) lt 0.3
  resume
  delete all
  stop when v(osc) gt 0.9
  resume
end
delete all
meas tran c37a when v(osc)=0.5 rise=2
meas tran c37b when v(osc)=0.5 rise=3
let f37_hz = 2/(c37b - c37a)
print f37_hz

option temp=45
stop when v(osc) gt 0.9
tran 200n 160u
repeat 2
  delete all
  stop when v(osc) lt 0.3
  resume
  delete all
  stop when v(osc) gt 0.9
  resume
end
delete all
meas tran c45a when v(osc)=0.5 rise=2
meas tran c45b when v(osc)=0.5 rise=3
let f45_hz = 2/(c45b - c45a)
print f45_hz

.endc
.end
