dac_span trim_dac span, step and carry
* ----------------------------------------------------------------------------
* dac_span.sp    Span, step and carry of the trim mirror
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "../build/netlist/trim_dac.spice"

.param vdd=1.2 vref=0.5
.param dvdd=0 vramp=0.5 rng=1 code=128 start=0

* ---- Supply and stand-in core bias -----------------------------------------

vsup  vdd 0 {vdd+dvdd}
vidd  vdd vdd_dac 0

* PTAT I1 fitted to 81, 100 and 120 nA at 0, 37 and 70 C
ven   en 0 pwl(0 {start} 2u {start} 3u 1)
bi1   vbp 0 i = v(en)*100n*(1 + 5.625e-3*(temper-37) + 1.32e-5*(temper-37)**2)
xpc   vbp vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1

* ---- Code inputs through 1 kOhm --------------------------------------------

vr1   r1s 0 {(vdd+dvdd)*(floor(rng/2)-2*floor(rng/4))}
vr0   r0s 0 {(vdd+dvdd)*(rng-2*floor(rng/2))}
vc7   c7s 0 {(vdd+dvdd)*(floor(code/128)-2*floor(code/256))}
vc6   c6s 0 {(vdd+dvdd)*(floor(code/64)-2*floor(code/128))}
vc5   c5s 0 {(vdd+dvdd)*(floor(code/32)-2*floor(code/64))}
vc4   c4s 0 {(vdd+dvdd)*(floor(code/16)-2*floor(code/32))}
vc3   c3s 0 {(vdd+dvdd)*(floor(code/8)-2*floor(code/16))}
vc2   c2s 0 {(vdd+dvdd)*(floor(code/4)-2*floor(code/8))}
vc1   c1s 0 {(vdd+dvdd)*(floor(code/2)-2*floor(code/4))}
vc0   c0s 0 {(vdd+dvdd)*(code-2*floor(code/2))}
rr1   r1s r1 1k
rr0   r0s r0 1k
rc7   c7s c7 1k
rc6   c6s c6 1k
rc5   c5s c5 1k
rc4   c4s c4 1k
rc3   c3s c3 1k
rc2   c2s c2 1k
rc1   c1s c1 1k
rc0   c0s c0 1k

* ---- Output into a RAMP level ----------------------------------------------

vout  out 0 {vramp}

xdac  vdd_dac 0 vbp r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 out trim_dac

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vout) i(vidd)

* ---- Start of the gate line, G = 768 ---------------------------------------

tran 0.1u 120u
let iout = i(vout)
meas tran iend find iout at=119u
meas tran iddend find i(vidd) at=119u
let err = abs(iout/iend - 1)
let tset = 0
meas tran tset when err=1e-3 cross=last
if tset > 2u
  let settle_us = (tset - 2u)*1e6
else
  let settle_us = 999
end
let idd_na = (iddend - iend)*1e9
print settle_us
print idd_na

* ---- Static codes ----------------------------------------------------------

alterparam start=1
alterparam rng=1
alterparam code=128
reset
op
set i768 = "$&i(vout)"

alterparam vramp=0.05
reset
op
set i768lo = "$&i(vout)"
alterparam vramp=0.55
reset
op
set i768hi = "$&i(vout)"
alterparam vramp=0.5

alterparam dvdd=-0.06
reset
op
set i768vl = "$&i(vout)"
alterparam dvdd=0.06
reset
op
set i768vh = "$&i(vout)"
alterparam dvdd=0

alterparam rng=0
alterparam code=0
reset
op
set i480 = "$&i(vout)"

alterparam rng=3
alterparam code=255
reset
op
set i1215 = "$&i(vout)"
alterparam vramp=0.05
reset
op
set i1215lo = "$&i(vout)"
alterparam vramp=0.55
reset
op
set i1215hi = "$&i(vout)"
alterparam vramp=0.5

let iout_768_na = $i768*1e9
let span_lo_ratio = $i480/$i768
let span_hi_ratio = $i1215/$i768
let iout_compliance_pct = 100*abs($i768lo/$i768hi - 1)
let iout_compliance_max_pct = 100*abs($i1215lo/$i1215hi - 1)
let iout_supply_pct_per_v = 100*($i768vh - $i768vl)/$i768/0.12
* departure of G = 480 from the per-unit current at G = 1215, in units
let leak_off_units = 480*(($i480/480)/($i1215/1215) - 1)
print iout_768_na span_lo_ratio span_hi_ratio
print iout_compliance_pct iout_compliance_max_pct iout_supply_pct_per_v leak_off_units

* ---- Steps at every carry of every range -----------------------------------

* Control vectors live in the plot of the last run, so running figures are
* kept in variables.
set smax = -1
set sused = -1
set s0 = 0
set s1 = 0
foreach r 0 1 2 3
  foreach lower 0 1 3 7 15 31 63 127
    alterparam rng=$r
    alterparam code=$lower
    reset
    op
    set ilow = "$&i(vout)"
    let upper = $lower + 1
    alterparam code=$&upper
    reset
    op
    let step = 100*(i(vout) - $ilow)/i(vout)
    let gain = 480 + 160*$r + $lower + 1
    if step > $smax
      set smax = "$&step"
    end
    if gain >= 519
      if step > $sused
        set sused = "$&step"
      end
    end
    if $lower = 127
      if $r = 0
        set s0 = "$&step"
      end
      if $r = 1
        set s1 = "$&step"
      end
    end
  end
end
let step_carry_r0_pct = $s0
let step_carry_r1_pct = $s1
let step_max_pct = $smax
let step_max_used_pct = $sused
print step_carry_r0_pct step_carry_r1_pct step_max_pct step_max_used_pct
.endc

.end
