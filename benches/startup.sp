* start-up after a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp    Steady oscillation after a 10 us supply ramp
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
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
.options method=gear reltol=1e-4

* ---- One macro at mid code, fed by a 10 us ramp ----------------------------
.subckt ramped_macro osc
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
Xdut vdd 0 vref r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 osc tempsense
Xload oscq osc vdd 0 sg13g2_buf_1
.ends ramped_macro

* ---- RAMP starting empty and starting full ---------------------------------
Xlow  osc_low  ramped_macro
Xhigh osc_high ramped_macro
.ic v(xlow.xdut.ramp)=0 v(xhigh.xdut.ramp)={vdd}

.control
set num_threads=1
save v(osc_low) v(osc_high)
tran 20n 300u
wrdata osc_low.txt v(osc_low)
wrdata osc_high.txt v(osc_high)
meas tran low_rise1  when v(osc_low)=0.5 rise=1
meas tran high_rise1 when v(osc_high)=0.5 rise=1
.endc
.end
