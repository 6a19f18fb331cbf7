dac_span trim_dac span, step, settling and compliance
* ----------------------------------------------------------------------------
* dac_span.sp    Span, steps, decoder and settling of the trim mirror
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

.param dvdd=0 vramp=0.5 start=0

* ---- Supply ----------------------------------------------------------------
* The DAC alone draws through vidd, so its own supply current is read there.

vsup  vdd 0 {vdd+dvdd}
vidd  vdd vdd_dac 0

* ---- Core with its loads as in the macro -----------------------------------
* The comparator loads VBN with its RAMP input under VREF, as for most of a
* ramp, and VBP carries the macro's wire load.

xc    vdd 0 vbp vbn ptat_core
xwvbp vbp 0 cparasitic C=20f
xwvbn vbn 0 cparasitic C=10f
xcmp  vdd 0 vbn cinp cinn cout comparator
vcinp cinp 0 {vref-0.2}
vcinn cinn 0 {vref}

* ---- Bench clamp on VBP ----------------------------------------------------
* The clamp holds VBP at VDD, the core's zero-current state, until 2 us, and
* is then driven 0.3 V past off. START = 1 keeps it off for the operating
* points.

vhold hold 0 pwl(0 {start*(vdd+dvdd+0.3)} 2u {start*(vdd+dvdd+0.3)} 2.01u {vdd+dvdd+0.3})
xclamp vbp hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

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

* ---- Nodesets -------------------------------------------------------------
* START = 0 sets the off state for the settling run. START = 1 sets the
* running state, read from the end of that run, so that every operating
* point keeps the core out of its zero-current state.
.param dvbp=0.6 vvbn=0.3 va=0.6 vb=0.6 vqa=0.5 vqbb=0.6 dd1=0.4 vtail=0.3 vsu=0.1 dsu2=0.1 dsu3=0.04
.param dgl=0.3 dsp=0.05 da=0.3 dvcas=0.6 dy=0.3 vnc=0.5 vnb=0.25
.nodeset v(vbp)={vdd+dvdd-start*dvbp} v(vbn)={start*vvbn} v(xc.su)={vdd+dvdd-start*(vdd+dvdd-vsu)}
.nodeset v(xc.a)={start*va} v(xc.b)={start*vb} v(xc.qa)={start*vqa} v(xc.qbb)={start*vqbb}
.nodeset v(xc.d1)={vdd+dvdd-start*dd1} v(xc.tail)={start*vtail}
.nodeset v(xc.su2)={vdd+dvdd-start*dsu2} v(xc.su3)={vdd+dvdd-start*dsu3}
.nodeset v(xdac.gl)={vdd+dvdd-start*dgl} v(xdac.sp)={vdd+dvdd-start*dsp} v(xdac.a)={vdd+dvdd-start*da}
.nodeset v(xdac.vcas)={vdd+dvdd-start*dvcas} v(xdac.y)={vdd+dvdd-start*dy}
.nodeset v(xdac.nc)={start*vnc} v(xdac.nb)={start*vnb}
* Unit drains start at VDD, as if their switch were off. An on switch pulls
* its drain down in a few steps, while an off drain climbs on leakage alone.
.nodeset v(xdac.x_base)={vdd+dvdd-start*dy} v(xdac.x_r2)={vdd+dvdd} v(xdac.x_r1)={vdd+dvdd}
.nodeset v(xdac.x_r0)={vdd+dvdd} v(xdac.x_c4)={vdd+dvdd} v(xdac.x_c3)={vdd+dvdd}
.nodeset v(xdac.x_c2)={vdd+dvdd} v(xdac.x_c1)={vdd+dvdd} v(xdac.x_c0)={vdd+dvdd}
.nodeset v(xdac.x_b1)={vdd+dvdd} v(xdac.x_b2)={vdd+dvdd} v(xdac.x_b3)={vdd+dvdd}
.nodeset v(xdac.x_b4)={vdd+dvdd} v(xdac.x_b5)={vdd+dvdd} v(xdac.x_b6)={vdd+dvdd}
.nodeset v(xdac.x_b7)={vdd+dvdd}

.options method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save i(vout) i(vidd) v(vdd) v(vbp) v(vbn) v(xc.a) v(xc.b) v(xc.qa) v(xc.qbb) v(xc.d1) v(xc.tail) v(xc.su)
save v(xc.su2) v(xc.su3) v(xdac.gl) v(xdac.sp) v(xdac.a) v(xdac.vcas) v(xdac.y) v(xdac.nc) v(xdac.nb)

* ---- Start of the gate line at nominal code --------------------------------
* The clamp holds the core off until 2 us, so the run starts from the off
* state. IOUT and the gate line are read at t = 0 to show that it is off.

tran 0.1u 140u
let iout = i(vout)
let vr1 = v(xc.a) - v(xc.qa)
let iend = 0
let iddend = 0
let vr1end = 0
meas tran iend find iout at=139u
meas tran iddend find i(vidd) at=139u
meas tran vr1end find vr1 at=139u
let start_iout_pct = 100*iout[0]/iend
let start_gl_mv = 1000*(v(vdd)[0] - v(xdac.gl)[0])
print start_iout_pct start_gl_mv

* Start the clock when the core's current, read across R1, first reaches
* 90 % of its final value. The core's own start-up delay, up to 9 us at ss
* and 0 C, is then left out. Its ringing after that is counted, because
* the gate line follows it, and CORE_SETTLE_US shows that share.
let tbias = -1
let tset = -1
let tcore = -1
let vbias = 0.9*vr1end
meas tran tbias when vr1=$&vbias rise=1
let err = abs(iout/iend - 1)
meas tran tset when err=1e-3 cross=last
let errcore = abs(vr1/vr1end - 1)
meas tran tcore when errcore=1e-3 cross=last
if (tbias > 2u) & (tset > tbias) & (tcore > tbias)
  let bias_us = (tbias - 2u)*1e6
  let settle_us = (tset - tbias)*1e6
  let core_settle_us = (tcore - tbias)*1e6
  print bias_us settle_us core_settle_us
else
  echo "dac_span: no start of the core or no settled IOUT"
end
let idd_na = (iddend - iend)*1e9
print idd_na

* ---- Running state for the operating points --------------------------------
let n = length(iout) - 1
let d = v(vdd)[n] - v(vbp)[n]
alterparam dvbp=$&d
let d = v(vbn)[n]
alterparam vvbn=$&d
let d = v(xc.a)[n]
alterparam va=$&d
let d = v(xc.b)[n]
alterparam vb=$&d
let d = v(xc.qa)[n]
alterparam vqa=$&d
let d = v(xc.qbb)[n]
alterparam vqbb=$&d
let d = v(vdd)[n] - v(xc.d1)[n]
alterparam dd1=$&d
let d = v(xc.tail)[n]
alterparam vtail=$&d
let d = v(xc.su)[n]
alterparam vsu=$&d
let d = v(vdd)[n] - v(xc.su2)[n]
alterparam dsu2=$&d
let d = v(vdd)[n] - v(xc.su3)[n]
alterparam dsu3=$&d
let d = v(vdd)[n] - v(xdac.gl)[n]
alterparam dgl=$&d
let d = v(vdd)[n] - v(xdac.sp)[n]
alterparam dsp=$&d
let d = v(vdd)[n] - v(xdac.a)[n]
alterparam da=$&d
let d = v(vdd)[n] - v(xdac.vcas)[n]
alterparam dvcas=$&d
let d = v(vdd)[n] - v(xdac.y)[n]
alterparam dy=$&d
let d = v(xdac.nc)[n]
alterparam vnc=$&d
let d = v(xdac.nb)[n]
alterparam vnb=$&d
print v(vbp)[n] v(vbn)[n] v(xc.a)[n] v(xc.b)[n] v(xc.qa)[n] v(xc.qbb)[n] v(xc.d1)[n] v(xc.tail)[n] v(xc.su)[n]
print v(xdac.gl)[n] v(xdac.sp)[n] v(xdac.a)[n] v(xdac.vcas)[n] v(xdac.y)[n] v(xdac.nc)[n] v(xdac.nb)[n]
let vhalf = 0.5*vr1end
set vr1half = "$&vhalf"
set coreoff = 0
save i(vout) v(xc.a) v(xc.qa)

* ---- Static codes ----------------------------------------------------------
* Steps are 1e-3 of IOUT, so operating points are solved to 1e-5, set again
* after each reset. At 1e-6 they fail at ff and 70 C and fall back to a
* transient operating point. COREOFF counts the operating points whose core
* current is under half its running value, and a figure is printed only
* while it is zero.

alterparam start=1
reset
option reltol=1e-5 itl1=300 gmin=1e-12
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set inom = "$&i(vout)"

alterparam vramp=0.05
reset
option reltol=1e-5 itl1=300 gmin=1e-12
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set inomlo = "$&i(vout)"
alterparam vramp=0.55
reset
option reltol=1e-5 itl1=300 gmin=1e-12
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set inomhi = "$&i(vout)"
alterparam vramp=0.5

alterparam dvdd=-0.06
reset
option reltol=1e-5 itl1=300 gmin=1e-12
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set inomvl = "$&i(vout)"
alterparam dvdd=0.06
reset
option reltol=1e-5 itl1=300 gmin=1e-12
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set inomvh = "$&i(vout)"
alterparam dvdd=0
reset
option reltol=1e-5 itl1=300 gmin=1e-12

alter vsel dc=0
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set ilow = "$&i(vout)"

alter vsel dc=2047
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set ihigh = "$&i(vout)"
alterparam vramp=0.05
reset
option reltol=1e-5 itl1=300 gmin=1e-12
alter vsel dc=2047
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set ihighlo = "$&i(vout)"
alterparam vramp=0.55
reset
option reltol=1e-5 itl1=300 gmin=1e-12
alter vsel dc=2047
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set ihighhi = "$&i(vout)"
alterparam vramp=0.5
reset
option reltol=1e-5 itl1=300 gmin=1e-12

let iout_nom_na = $inom*1e9
let span_lo_ratio = $ilow/$inom
let span_hi_ratio = $ihigh/$inom
let iout_compliance_pct = 100*abs($inomlo/$inomhi - 1)
let iout_compliance_max_pct = 100*abs($ihighlo/$ihighhi - 1)
let iout_supply_pct_per_v = 100*($inomvh - $inomvl)/$inom/0.12
* departure of G = 776 from the current per unit at G = 2599, in units
let leak_off_units = 776*(($ilow/776)/($ihigh/2599) - 1)
if $coreoff = 0
  print iout_nom_na span_lo_ratio span_hi_ratio
  print iout_compliance_pct iout_compliance_max_pct iout_supply_pct_per_v leak_off_units
end

* ---- Bank decoder ----------------------------------------------------------
* CODE 0, 32, ..., 224 in RANGE 0 turn on one bank more at each step. Each
* step is read in units of the binary bits' unit current, so a wrong
* decoder line moves it by 32 units.

alter vsel dc=0
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
set izero = "$&i(vout)"
alter vsel dc=31
op
let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
set coreoff = "$&off"
let ucur = (i(vout) - $izero)/31
set iunit = "$&ucur"
set iprev = $izero
set berr = -1
foreach k 1 2 3 4 5 6 7
  let sel = 32*$k
  alter vsel dc=$&sel
  op
  let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
  set coreoff = "$&off"
  let units = (i(vout) - $iprev)/$iunit
  set b$k = "$&units"
  let dev = abs(units - 32)
  if dev > $berr
    set berr = "$&dev"
  end
  set iprev = "$&i(vout)"
end
let bank1_units = $b1
let bank2_units = $b2
let bank3_units = $b3
let bank4_units = $b4
let bank5_units = $b5
let bank6_units = $b6
let bank7_units = $b7
let bank_error_units = $berr
if $coreoff = 0
  print bank1_units bank2_units bank3_units bank4_units bank5_units bank6_units bank7_units
  print bank_error_units
end

* ---- Steps at the carries --------------------------------------------------
* Carries into bits 1 to 3 and into every multiple of 16, so every bank
* carry (multiples of 32) and every carry into CODE4 is judged. A carry's
* current step does not depend on RANGE, whose units are on at both codes,
* while IOUT is least in RANGE 0, so RANGE 0 holds the largest step of every
* carry that parts use (G from 776 up). The carry at CODE 128 is also read in
* RANGE 1 and 3 (SEL 384 and 896) to show the fall. Each SEL below is the
* upper code of a carry. Running figures are kept in variables, because
* vectors belong to the plot of the last operating point.

set sused = -1
set s0 = 0
set s1 = 0
set s3 = 0
foreach selhi 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 384 896
  let sello = $selhi - 1
  alter vsel dc=$&sello
  op
  let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
  set coreoff = "$&off"
  set ilow = "$&i(vout)"
  alter vsel dc=$selhi
  op
  let off = $coreoff + (v(xc.a) - v(xc.qa) lt $vr1half)
  set coreoff = "$&off"
  let step = 100*(i(vout) - $ilow)/i(vout)
  if step > $sused
    set sused = "$&step"
  end
  if $selhi = 128
    set s0 = "$&step"
  end
  if $selhi = 384
    set s1 = "$&step"
  end
  if $selhi = 896
    set s3 = "$&step"
  end
end
let step_carry_r0_pct = $s0
let step_carry_r1_pct = $s1
let step_carry_r3_pct = $s3
let step_max_used_pct = $sused
if $coreoff = 0
  print step_carry_r0_pct step_carry_r1_pct step_carry_r3_pct step_max_used_pct
else
  echo "dac_span: core off in $coreoff operating points"
end
.endc

.end
