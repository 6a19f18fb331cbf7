* whole circuit at mid code
* ----------------------------------------------------------------------------
* whole.sp    Untrimmed frequency and supply current at mid code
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
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15

* ---- Platform --------------------------------------------------------------
Vsup  sup  0 pwl(0 0 10u {vdd})
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vref  refs 0 pwl(0 0 10u {vref})
Rref  refs vref 10k
Cref  vref 0    10p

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
save v(osc) v(vdd) i(Vsup)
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

* Count whole OSC periods late in the run, after start-up has settled.
meas tran t1 when v(osc)=0.6 rise=2
meas tran t2 when v(osc)=0.6 rise=3
meas tran q integ i(Vsup) from=$&t1 to=$&t2
meas tran vosc avg v(osc) from=$&t1 to=$&t2
meas tran vdd_avg avg v(vdd) from=$&t1 to=$&t2
let f_hz         = 2/(t2 - t1)
let freq_dev_pct = 100*(f_hz/50e3 - 1)
let idd_ua       = -1e6*q/(t2 - t1)
let duty_pct     = 100*vosc/vdd_avg
print f_hz freq_dev_pct idd_ua duty_pct
.endc
.end
