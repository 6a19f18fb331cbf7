dac_carry trim_dac carry steps with mismatch
* ----------------------------------------------------------------------------
* dac_carry.sp    Carry steps of the trim mirror, one mismatch sample
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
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

* Steps are 1e-3 of IOUT, so operating points are solved to 1e-5. Each one
* starts afresh from nodesets at the running state, with up to 300 Newton
* steps, which spares the gmin stepping that costs 0.1 s an operating point.
.param dvbp=0.48 dgl=0.21 dsp=0.03 da=0.25 dvcas=0.6 dy=0.26 vnc=0.5 vnb=0.23
.nodeset v(vbp)={vdd-dvbp} v(xdac.gl)={vdd-dgl} v(xdac.sp)={vdd-dsp} v(xdac.a)={vdd-da}
.nodeset v(xdac.vcas)={vdd-dvcas} v(xdac.y)={vdd-dy} v(xdac.nc)={vnc} v(xdac.nb)={vnb}
* Unit drains start at VDD, as if their switch were off. An on switch pulls
* its drain down in a few steps, while an off drain climbs on leakage alone.
.nodeset v(xdac.x_base)={vdd-dy} v(xdac.x_r2)={vdd} v(xdac.x_r1)={vdd} v(xdac.x_r0)={vdd}
.nodeset v(xdac.x_c4)={vdd} v(xdac.x_c3)={vdd} v(xdac.x_c2)={vdd} v(xdac.x_c1)={vdd} v(xdac.x_c0)={vdd}
.nodeset v(xdac.x_b1)={vdd} v(xdac.x_b2)={vdd} v(xdac.x_b3)={vdd} v(xdac.x_b4)={vdd}
.nodeset v(xdac.x_b5)={vdd} v(xdac.x_b6)={vdd} v(xdac.x_b7)={vdd}
.options method=gear reltol=1e-5 itl1=300

.control
set num_threads=1

* ---- Nodesets from the running state at CODE 128 ---------------------------
* The corners move these nodes by 50 mV, so they are read from one operating
* point of this sample. Its mismatch holds across alterparam and reset.

save v(vdd) v(vbp) v(xdac.gl) v(xdac.sp) v(xdac.a) v(xdac.vcas) v(xdac.y) v(xdac.nc) v(xdac.nb)
alter vsel dc=128
op
let d = v(vdd) - v(vbp)
alterparam dvbp=$&d
let d = v(vdd) - v(xdac.gl)
alterparam dgl=$&d
let d = v(vdd) - v(xdac.sp)
alterparam dsp=$&d
let d = v(vdd) - v(xdac.a)
alterparam da=$&d
let d = v(vdd) - v(xdac.vcas)
alterparam dvcas=$&d
let d = v(vdd) - v(xdac.y)
alterparam dy=$&d
let d = v(xdac.nc)
alterparam vnc=$&d
let d = v(xdac.nb)
alterparam vnb=$&d
reset
save i(vout)

* ---- Carries of RANGE 0 ----------------------------------------------------
* A carry's current step does not depend on RANGE, because the RANGE units
* are on at both codes, while IOUT is least in RANGE 0, so RANGE 0 holds the
* largest step of every carry.
* Carries into bits 0 and 1 swap one to three units, a DNL sigma of 3.2 %
* of an LSB at most against 14.6 % at a bank carry, and stay under 0.14 %.
* Above CODE 128 a carry into bits 2 to 4 stays under 0.145 % at three
* sigma, so every multiple of 4 below 128 and every bank carry is read.

alter vsel dc=0
op
set izero = "$&i(vout)"
alter vsel dc=255
op
let lsb = (i(vout) - $izero)/255
set ilsb = "$&lsb"

* Running figures are kept in variables, because vectors belong to the plot
* of the last operating point. A variable holds six digits, so currents are
* kept as their excess over CODE 0.
set worst = -1
set worstg = 0
set upper = 4
while $upper < 256
  alter vsel dc=$upper
  op
  let excess = i(vout) - $izero
  set ehigh = "$&excess"
  let sel = $upper - 1
  alter vsel dc=$&sel
  op
  let rise = $ehigh - (i(vout) - $izero)
  let step = 100*rise/($izero + $ehigh)
  if step > $worst
    set worst = "$&step"
    let g = 776 + $upper
    set worstg = "$&g"
  end
  let dnl = rise/$ilsb - 1
  set dnl$upper = "$&dnl"
  set step$upper = "$&step"
  if $upper < 128
    let next = $upper + 4
  else
    let next = $upper + 32
  end
  set upper = "$&next"
end

let step_worst_pct = $worst
let step_worst_g = $worstg
let step_c128_pct = $step128
let dnl_c32_lsb = $dnl32
let dnl_c64_lsb = $dnl64
let dnl_c96_lsb = $dnl96
let dnl_c128_lsb = $dnl128
let dnl_c160_lsb = $dnl160
let dnl_c192_lsb = $dnl192
let dnl_c224_lsb = $dnl224
let banks = vector(7)
let banks[0] = $dnl32
let banks[1] = $dnl64
let banks[2] = $dnl96
let banks[3] = $dnl128
let banks[4] = $dnl160
let banks[5] = $dnl192
let banks[6] = $dnl224
let dnl_bank_worst_lsb = vecmax(banks)
print step_worst_pct step_worst_g step_c128_pct
print dnl_c32_lsb dnl_c64_lsb dnl_c96_lsb dnl_c128_lsb dnl_c160_lsb dnl_c192_lsb dnl_c224_lsb
print dnl_bank_worst_lsb
.endc

.end
