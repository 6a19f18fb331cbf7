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
.include "../build/netlist/ptat_core.spice"
.include "../build/netlist/trim_dac.spice"
.include "../build/netlist/comparator.spice"

.param dvdd=0 vramp=0.5

* ---- Supply ----------------------------------------------------------------

vsup  vdd 0 {vdd+dvdd}
vidd  vdd vdd_dac 0

* ---- Core with its loads as in the macro -----------------------------------
* The core takes its own mismatch draw, which moves IOUT but not the steps,
* since they are ratios. The comparator loads VBN with its RAMP input under
* VREF, and VBP carries the macro's wire load.

xc    vdd 0 vbp vbn ptat_core
xwvbp vbp 0 cparasitic C=20f
xwvbn vbn 0 cparasitic C=10f
xcmp  vdd 0 vbn cinp cinn cout comparator
vcinp cinp 0 {vref-0.2}
vcinn cinn 0 {vref}

* ---- Code inputs through 1 kOhm --------------------------------------------
* RANGE is 0, and SEL sets CODE. Between whole codes each bit moves linearly
* from its value at one code to its value at the next, so that a DC sweep of
* SEL switches the units gradually and every point starts close to the last.

.func bit(n, d) {floor(n/d) - 2*floor(n/(2*d))}
.func ramp(x, d) {bit(floor(x), d) + (x - floor(x))*(bit(floor(x) + 1, d) - bit(floor(x), d))}

vsel  sel 0 0
vr2   r2s 0 0
vr1   r1s 0 0
vr0   r0s 0 0
bc7   c7s 0 v = (vdd+dvdd)*ramp(v(sel), 128)
bc6   c6s 0 v = (vdd+dvdd)*ramp(v(sel), 64)
bc5   c5s 0 v = (vdd+dvdd)*ramp(v(sel), 32)
bc4   c4s 0 v = (vdd+dvdd)*ramp(v(sel), 16)
bc3   c3s 0 v = (vdd+dvdd)*ramp(v(sel), 8)
bc2   c2s 0 v = (vdd+dvdd)*ramp(v(sel), 4)
bc1   c1s 0 v = (vdd+dvdd)*ramp(v(sel), 2)
bc0   c0s 0 v = (vdd+dvdd)*ramp(v(sel), 1)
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
.param vvbn=0.25 va=0.63 vb=0.63 vqa=0.53 vqbb=0.63 dd1=0.49 vtail=0.35 vsu=0.002
.nodeset v(vbn)={vvbn} v(xc.a)={va} v(xc.b)={vb} v(xc.qa)={vqa} v(xc.qbb)={vqbb}
.nodeset v(xc.d1)={vdd-dd1} v(xc.tail)={vtail} v(xc.su)={vsu}
.nodeset v(vbp)={vdd-dvbp} v(xdac.gl)={vdd-dgl} v(xdac.sp)={vdd-dsp} v(xdac.a)={vdd-da}
.nodeset v(xdac.vcas)={vdd-dvcas} v(xdac.y)={vdd-dy} v(xdac.nc)={vnc} v(xdac.nb)={vnb}
* Unit drains start at VDD, as if their switch were off. An on switch pulls
* its drain down in a few steps, while an off drain climbs on leakage alone.
.nodeset v(xdac.x_base)={vdd-dy} v(xdac.x_r2)={vdd} v(xdac.x_r1)={vdd} v(xdac.x_r0)={vdd}
.nodeset v(xdac.x_c4)={vdd} v(xdac.x_c3)={vdd} v(xdac.x_c2)={vdd} v(xdac.x_c1)={vdd} v(xdac.x_c0)={vdd}
.nodeset v(xdac.x_b1)={vdd} v(xdac.x_b2)={vdd} v(xdac.x_b3)={vdd} v(xdac.x_b4)={vdd}
.nodeset v(xdac.x_b5)={vdd} v(xdac.x_b6)={vdd} v(xdac.x_b7)={vdd}
.options method=gear reltol=1e-5 itl1=300 itl2=300

.control
set num_threads=1

* ---- Nodesets from the running state at CODE 0 -----------------------------
* The corners move these nodes by 50 mV, so they are read from one operating
* point of this sample. Its mismatch holds across alterparam and reset.

save v(vdd) v(vbp) v(xdac.gl) v(xdac.sp) v(xdac.a) v(xdac.vcas) v(xdac.y) v(xdac.nc) v(xdac.nb)
save v(vbn) v(xc.a) v(xc.b) v(xc.qa) v(xc.qbb) v(xc.d1) v(xc.tail) v(xc.su)
op
* COREOFF marks a core current under half that of this first operating
* point anywhere in the sweep, or a first point that does not run (dVBE is
* about 95 mV), and the figures are printed only while it is zero.
let vr1run = v(xc.a) - v(xc.qa)
let vhalf = 0.5*vr1run
set vr1half = "$&vhalf"
set coreoff = 0
if vr1run lt 0.04
  set coreoff = 1
end
let d = v(vbn)
alterparam vvbn=$&d
let d = v(xc.a)
alterparam va=$&d
let d = v(xc.b)
alterparam vb=$&d
let d = v(xc.qa)
alterparam vqa=$&d
let d = v(xc.qbb)
alterparam vqbb=$&d
let d = v(vdd) - v(xc.d1)
alterparam dd1=$&d
let d = v(xc.tail)
alterparam vtail=$&d
let d = v(xc.su)
alterparam vsu=$&d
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
save i(vout) v(xc.a) v(xc.qa)

* ---- Carries of RANGE 0 ----------------------------------------------------
* A carry's current step does not depend on RANGE, because the RANGE units
* are on at both codes, while IOUT is least in RANGE 0, so RANGE 0 holds the
* largest step of every carry.
* Carries into bits 0 and 1 swap one to three units, a DNL sigma of 3.2 %
* of an LSB at most against 14.6 % at a bank carry, and stay under 0.14 %.
* Above CODE 128 a carry into bits 2 to 4 stays under 0.145 % at three
* sigma, so every multiple of 4 below 128 and every bank carry is read.
* Run one DC sweep in quarter codes rather than an operating point a code.
* From nodesets the core's Newton iteration fails above about 20 C and
* each operating point then needs a gmin stepping, while a sweep starts
* each point from the last.

dc vsel 0 255 0.25
let iout = i(vout)
let vr1 = v(xc.a) - v(xc.qa)
if vecmin(vr1) lt $vr1half
  set coreoff = 1
end
* whole code C is point 4 C
let lsb = (iout[1020] - iout[0])/255
let worst = -1
let worstg = 0
let dnl = vector(256)
let step = vector(256)
set upper = 4
while $upper < 256
  let k = 4*$upper
  let kb = k - 4
  let rise = iout[$&k] - iout[$&kb]
  let step[$upper] = 100*rise/iout[$&k]
  let dnl[$upper] = rise/lsb - 1
  if step[$upper] > worst
    let worst = step[$upper]
    let worstg = 776 + $upper
  end
  if $upper < 128
    let next = $upper + 4
  else
    let next = $upper + 32
  end
  set upper = "$&next"
end

let step_worst_pct = worst
let step_worst_g = worstg
let step_c128_pct = step[128]
let dnl_c32_lsb = dnl[32]
let dnl_c64_lsb = dnl[64]
let dnl_c96_lsb = dnl[96]
let dnl_c128_lsb = dnl[128]
let dnl_c160_lsb = dnl[160]
let dnl_c192_lsb = dnl[192]
let dnl_c224_lsb = dnl[224]
let banks = vector(7)
let banks[0] = dnl[32]
let banks[1] = dnl[64]
let banks[2] = dnl[96]
let banks[3] = dnl[128]
let banks[4] = dnl[160]
let banks[5] = dnl[192]
let banks[6] = dnl[224]
let dnl_bank_worst_lsb = vecmax(banks)
if $coreoff = 0
  print step_worst_pct step_worst_g step_c128_pct
  print dnl_c32_lsb dnl_c64_lsb dnl_c96_lsb dnl_c128_lsb dnl_c160_lsb dnl_c192_lsb dnl_c224_lsb
  print dnl_bank_worst_lsb
else
  echo "dac_carry: core off in the sweep"
end
.endc

.end
