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
.include "../build/netlist/trim_dac.spice"

.param dvdd=0 vramp=0.5 start=0

* ---- Supply and stand-in core bias -----------------------------------------

vsup  vdd 0 {vdd+dvdd}
vidd  vdd vdd_dac 0

* PTAT I1 fitted to 81, 100 and 120 nA at 0, 37 and 70 C
ven   en 0 pwl(0 {start} 2u {start} 3u 1)
bi1   vbp 0 i = v(en)*100n*(1 + 5.625e-3*(temper-37) + 1.32e-5*(temper-37)**2)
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

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vout) i(vidd) v(vdd) v(xdac.gl)

* ---- Start of the gate line at nominal code --------------------------------
* The stand-in bias is off until 2 us, so the run starts from the off state,
* held by leakage alone. Its operating point needs ngspice's transient
* fallback at tt and slow and converges at fast, so IOUT and the gate line
* are read at t = 0 to show that the start is off.

tran 0.1u 120u
let iout = i(vout)
meas tran iend find iout at=119u
meas tran iddend find i(vidd) at=119u
let start_iout_pct = 100*iout[0]/iend
let start_gl_mv = 1000*(v(vdd)[0] - v(xdac.gl)[0])
print start_iout_pct start_gl_mv
let err = abs(iout/iend - 1)
let tset = 0
meas tran tset when err=1e-3 cross=last
if tset > 2u
  let settle_us = (tset - 2u)*1e6
else
  let settle_us = 999
end
let idd_na = (iddend - iend)*1e9
print settle_us idd_na

* ---- Static codes ----------------------------------------------------------
* Steps are 1e-3 of IOUT, so operating points are solved to 1e-5, set again
* after each reset. At 1e-6 they fail at ff and 70 C and fall back to a
* transient operating point.

alterparam start=1
reset
option reltol=1e-5
op
set inom = "$&i(vout)"

alterparam vramp=0.05
reset
option reltol=1e-5
op
set inomlo = "$&i(vout)"
alterparam vramp=0.55
reset
option reltol=1e-5
op
set inomhi = "$&i(vout)"
alterparam vramp=0.5

alterparam dvdd=-0.06
reset
option reltol=1e-5
op
set inomvl = "$&i(vout)"
alterparam dvdd=0.06
reset
option reltol=1e-5
op
set inomvh = "$&i(vout)"
alterparam dvdd=0
reset
option reltol=1e-5

alter vsel dc=0
op
set ilow = "$&i(vout)"

alter vsel dc=2047
op
set ihigh = "$&i(vout)"
alterparam vramp=0.05
reset
option reltol=1e-5
alter vsel dc=2047
op
set ihighlo = "$&i(vout)"
alterparam vramp=0.55
reset
option reltol=1e-5
alter vsel dc=2047
op
set ihighhi = "$&i(vout)"
alterparam vramp=0.5
reset
option reltol=1e-5

let iout_nom_na = $inom*1e9
let span_lo_ratio = $ilow/$inom
let span_hi_ratio = $ihigh/$inom
let iout_compliance_pct = 100*abs($inomlo/$inomhi - 1)
let iout_compliance_max_pct = 100*abs($ihighlo/$ihighhi - 1)
let iout_supply_pct_per_v = 100*($inomvh - $inomvl)/$inom/0.12
* departure of G = 776 from the current per unit at G = 2599, in units
let leak_off_units = 776*(($ilow/776)/($ihigh/2599) - 1)
print iout_nom_na span_lo_ratio span_hi_ratio
print iout_compliance_pct iout_compliance_max_pct iout_supply_pct_per_v leak_off_units

* ---- Bank decoder ----------------------------------------------------------
* CODE 0, 32, ..., 224 in RANGE 0 turn on one bank more at each step. Each
* step is read in units of the binary bits' unit current, so a wrong
* decoder line moves it by 32 units.

alter vsel dc=0
op
set izero = "$&i(vout)"
alter vsel dc=31
op
let ucur = (i(vout) - $izero)/31
set iunit = "$&ucur"
set iprev = $izero
set berr = -1
foreach k 1 2 3 4 5 6 7
  let sel = 32*$k
  alter vsel dc=$&sel
  op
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
print bank1_units bank2_units bank3_units bank4_units bank5_units bank6_units bank7_units
print bank_error_units

* ---- Steps at the carries --------------------------------------------------
* Carries into bits 1 to 3 and into every multiple of 16, in every range, so
* every bank carry (multiples of 32) and every carry into CODE4 is judged.
* Parts use every G from 776 up. Running figures are kept in variables,
* because vectors belong to the plot of the last operating point.

set sused = -1
set s0 = 0
set s1 = 0
set s3 = 0
foreach r 0 1 2 3 4 5 6 7
  foreach upper 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240
    let sel = 256*$r + $upper - 1
    alter vsel dc=$&sel
    op
    set ilow = "$&i(vout)"
    let sel = 256*$r + $upper
    alter vsel dc=$&sel
    op
    let step = 100*(i(vout) - $ilow)/i(vout)
    if step > $sused
      set sused = "$&step"
    end
    if $upper = 128
      if $r = 0
        set s0 = "$&step"
      end
      if $r = 1
        set s1 = "$&step"
      end
      if $r = 3
        set s3 = "$&step"
      end
    end
  end
end
let step_carry_r0_pct = $s0
let step_carry_r1_pct = $s1
let step_carry_r3_pct = $s3
let step_max_used_pct = $sused
print step_carry_r0_pct step_carry_r1_pct step_carry_r3_pct step_max_used_pct
.endc

.end
