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
.param vvbn=0.25 va=0.63 vb=0.63 vqa=0.53 vqbb=0.63 dd1=0.49 vtail=0.35 vsu=0.002 dsu2=0.1 dsu3=0.04
.nodeset v(vbn)={vvbn} v(xc.a)={va} v(xc.b)={vb} v(xc.qa)={vqa} v(xc.qbb)={vqbb}
.nodeset v(xc.d1)={vdd-dd1} v(xc.tail)={vtail} v(xc.su)={vsu} v(xc.su2)={vdd-dsu2} v(xc.su3)={vdd-dsu3}
.nodeset v(vbp)={vdd-dvbp} v(xdac.gl)={vdd-dgl} v(xdac.sp)={vdd-dsp} v(xdac.a)={vdd-da}
.nodeset v(xdac.vcas)={vdd-dvcas} v(xdac.y)={vdd-dy} v(xdac.nc)={vnc} v(xdac.nb)={vnb}
* Unit drains start at VDD, as if their switch were off. An on switch pulls
* its drain down in a few steps, while an off drain climbs on leakage alone.
.nodeset v(xdac.x_base)={vdd-dy} v(xdac.x_r2)={vdd} v(xdac.x_r1)={vdd} v(xdac.x_r0)={vdd}
.nodeset v(xdac.x_c4)={vdd} v(xdac.x_c3)={vdd} v(xdac.x_c2)={vdd} v(xdac.x_c1)={vdd} v(xdac.x_c0)={vdd}
.nodeset v(xdac.x_b1)={vdd} v(xdac.x_b2)={vdd} v(xdac.x_b3)={vdd} v(xdac.x_b4)={vdd}
.nodeset v(xdac.x_b5)={vdd} v(xdac.x_b6)={vdd} v(xdac.x_b7)={vdd}
* A 1 TOhm shunt on every node, 1.2 pA against 0.4 nA a unit, keeps
* Newton on the running core at the carries where it stalled for some
* samples, which spent 10 to 20 s each in gmin stepping.
.options method=gear reltol=1e-5 itl1=300 rshunt=1e12

.control
set num_threads=1

* ---- Nodesets from the running state at CODE 128 ---------------------------
* The corners move these nodes by 50 mV, so they are read from one operating
* point of this sample. Its mismatch holds across alterparam and reset.

save v(vdd) v(vbp) v(xdac.gl) v(xdac.sp) v(xdac.a) v(xdac.vcas) v(xdac.y) v(xdac.nc) v(xdac.nb)
save v(vbn) v(xc.a) v(xc.b) v(xc.qa) v(xc.qbb) v(xc.d1) v(xc.tail) v(xc.su) v(xc.su2) v(xc.su3)
alter vsel dc=128
op
* COREOFF counts the operating points whose core current is under half
* that of this first one, which must itself run (dVBE is about 95 mV), and
* the figures are printed only while it is zero.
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
let d = v(vdd) - v(xc.su2)
alterparam dsu2=$&d
let d = v(vdd) - v(xc.su3)
alterparam dsu3=$&d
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

alter vsel dc=0
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set izero = "$&i(vout)"
alter vsel dc=255
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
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
  let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
  set coreoff = "$&off"
  let excess = i(vout) - $izero
  set ehigh = "$&excess"
  let sel = $upper - 1
  alter vsel dc=$&sel
  op
  let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
  set coreoff = "$&off"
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
if $coreoff = 0
  print step_worst_pct step_worst_g step_c128_pct
  print dnl_c32_lsb dnl_c64_lsb dnl_c96_lsb dnl_c128_lsb dnl_c160_lsb dnl_c192_lsb dnl_c224_lsb
  print dnl_bank_worst_lsb
else
  echo "dac_carry: core off in $coreoff operating points"
end
.endc

.end
