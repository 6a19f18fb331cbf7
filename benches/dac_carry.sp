dac_carry trim_dac carry steps with mismatch
* ----------------------------------------------------------------------------
* dac_carry.sp    Carry steps of the trim mirror, one mismatch sample
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "../build/netlist/trim_dac.spice"

.param dvdd=0 vramp=0.5

* ---- Supply and stand-in core bias -----------------------------------------

vsup  vdd 0 {vdd+dvdd}
vidd  vdd vdd_dac 0

* PTAT I1 fitted to 81, 100 and 120 nA at 0, 37 and 70 C
bi1   vbp 0 i = 100n*(1 + 5.625e-3*(temper-37) + 1.32e-5*(temper-37)**2)
xpc   vbp vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 m=1

* ---- Code inputs through 1 kOhm --------------------------------------------
* SEL is 256 RANGE + CODE, so one source steps every input. Nominal is
* RANGE 3 and CODE 56, G = 776 + 224 RANGE + CODE = 1504.

vsel  sel 0 824
br2   r2s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/1024) - 2*floor((v(sel)+0.5)/2048))
br1   r1s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/512)  - 2*floor((v(sel)+0.5)/1024))
br0   r0s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/256)  - 2*floor((v(sel)+0.5)/512))
bc7   c7s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/128)  - 2*floor((v(sel)+0.5)/256))
bc6   c6s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/64)   - 2*floor((v(sel)+0.5)/128))
bc5   c5s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/32)   - 2*floor((v(sel)+0.5)/64))
bc4   c4s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/16)   - 2*floor((v(sel)+0.5)/32))
bc3   c3s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/8)    - 2*floor((v(sel)+0.5)/16))
bc2   c2s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/4)    - 2*floor((v(sel)+0.5)/8))
bc1   c1s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5)/2)    - 2*floor((v(sel)+0.5)/4))
bc0   c0s 0 v = (vdd+dvdd)*(floor((v(sel)+0.5))      - 2*floor((v(sel)+0.5)/2))
rr2   r2s r2 1k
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

xdac  vdd_dac 0 vbp r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 out trim_dac

* Steps are 1e-3 of IOUT, so operating points are solved to 1e-5. At 1e-6
* they fail at ff and 70 C and fall back to a transient operating point.
.options method=gear reltol=1e-5

.control
set num_threads=1
save i(vout)

* ---- Unit current of RANGE 0 and 3 -----------------------------------------

foreach r 0 3
  let sel = 256*$r
  alter vsel dc=$&sel
  op
  set ibottom = "$&i(vout)"
  let sel = 256*$r + 255
  alter vsel dc=$&sel
  op
  let lsb = (i(vout) - $ibottom)/255
  set lsb$r = "$&lsb"
end

* ---- Carries of every range ------------------------------------------------
* Parts trim to every G from 776 to 2599, so the carries into bits 1 to 3 and
* into every multiple of 16 are judged in every range. The others turn off at
* most 15 units, too few to matter. Running figures are kept in variables,
* because vectors belong to the plot of the last operating point.

set worst = -1
set worstg = 0
foreach r 0 1 2 3 4 5 6 7
  foreach upper 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240
    let glow = 776 + 224*$r + $upper - 1
    set gl = "$&glow"
    let sel = 256*$r + $upper - 1
    alter vsel dc=$&sel
    op
    set ilow = "$&i(vout)"
    let sel = 256*$r + $upper
    alter vsel dc=$&sel
    op
    let step = 100*(i(vout) - $ilow)/i(vout)
    if step > $worst
      set worst = "$&step"
      set worstg = $gl
    end
    if $upper = 128
      if $r = 0
        set s0 = "$&step"
        let dnl = (i(vout) - $ilow)/$lsb0 - 1
        set d0 = "$&dnl"
      end
      if $r = 3
        set s3 = "$&step"
        let dnl = (i(vout) - $ilow)/$lsb3 - 1
        set d3 = "$&dnl"
      end
    end
  end
end

let step_worst_pct = $worst
let step_worst_g = $worstg
let step_c128_r0_pct = $s0
let step_c128_r3_pct = $s3
let dnl_c128_r0_lsb = $d0
let dnl_c128_r3_lsb = $d3
print step_worst_pct step_worst_g step_c128_r0_pct step_c128_r3_pct dnl_c128_r0_lsb dnl_c128_r3_lsb
.endc

.end
