dac_carry trim_dac carry steps with mismatch
* ----------------------------------------------------------------------------
* dac_carry.sp    Major-carry steps of the trim mirror, one sample
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "../build/netlist/trim_dac.spice"

.param vdd=1.2 vref=0.5
.param dvdd=0 vramp=0.5 rng=1 code=128 start=1

* hand runs only, the sign-off run sets its own seed
.option seed=1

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
save i(vout)

* ---- Steps at the major carries of RANGE 0 and 1 ---------------------------

set worst = -1
set least = 1

alterparam rng=0
alterparam code=31
reset
op
set ilow = "$&i(vout)"
alterparam code=32
reset
op
let step_c32_r0_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c32_r0_pct
if step_c32_r0_pct > $worst
  set worst = "$&step_c32_r0_pct"
end
if step_c32_r0_pct < $least
  set least = "$&step_c32_r0_pct"
end

alterparam rng=0
alterparam code=63
reset
op
set ilow = "$&i(vout)"
alterparam code=64
reset
op
let step_c64_r0_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c64_r0_pct
if step_c64_r0_pct > $worst
  set worst = "$&step_c64_r0_pct"
end
if step_c64_r0_pct < $least
  set least = "$&step_c64_r0_pct"
end

alterparam rng=0
alterparam code=127
reset
op
set ilow = "$&i(vout)"
alterparam code=128
reset
op
let step_c128_r0_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c128_r0_pct
if step_c128_r0_pct > $worst
  set worst = "$&step_c128_r0_pct"
end
if step_c128_r0_pct < $least
  set least = "$&step_c128_r0_pct"
end

alterparam rng=1
alterparam code=31
reset
op
set ilow = "$&i(vout)"
alterparam code=32
reset
op
let step_c32_r1_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c32_r1_pct
if step_c32_r1_pct > $worst
  set worst = "$&step_c32_r1_pct"
end
if step_c32_r1_pct < $least
  set least = "$&step_c32_r1_pct"
end

alterparam rng=1
alterparam code=63
reset
op
set ilow = "$&i(vout)"
alterparam code=64
reset
op
let step_c64_r1_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c64_r1_pct
if step_c64_r1_pct > $worst
  set worst = "$&step_c64_r1_pct"
end
if step_c64_r1_pct < $least
  set least = "$&step_c64_r1_pct"
end

alterparam rng=1
alterparam code=127
reset
op
set ilow = "$&i(vout)"
alterparam code=128
reset
op
let step_c128_r1_pct = 100*(i(vout) - $ilow)/i(vout)
print step_c128_r1_pct
if step_c128_r1_pct > $worst
  set worst = "$&step_c128_r1_pct"
end
if step_c128_r1_pct < $least
  set least = "$&step_c128_r1_pct"
end

let step_worst_pct = $worst
let step_least_pct = $least
print step_worst_pct step_least_pct
.endc

.end
