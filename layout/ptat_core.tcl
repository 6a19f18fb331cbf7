# ----------------------------------------------------------------------------
# ptat_core.tcl    Drawn PTAT core for Magic, written as GDS
# ----------------------------------------------------------------------------
# Run from build/layout by `make layout`. Units are um. MOS units lie with
# their length along x; each terminal drops on metal2 to a metal3 bus in the
# band under its row, and the buses meet metal4 trunks at the right edge.

# ---- Sizes -----------------------------------------------------------------
# Devices of xschem/ptat_core.sch: kind, w, l. MN1 and MN2 are drawn as two
# halves each, MP2 is each of MP2a to MP2d, R each of R1a to R1d and R2,
# C1 each of C1a and C1b.
array set size {
    MP1 {lv_pmos 2 20}
    MP2 {lv_pmos 2 20}
    MP3 {lv_pmos 2 20}
    MN0 {lv_nmos 1 10}
    MN1 {lv_nmos 1 16}
    MN2 {lv_nmos 1 16}
    MN3 {lv_nmos 1 10}
    MP4 {lv_pmos 2 40}
    MP5 {lv_pmos 2 40}
    MS1 {lv_pmos 0.15 40}
    MS2 {lv_pmos 0.15 40}
    MS3 {lv_pmos 0.15 40}
    MS4 {lv_nmos 1 10}
    MS5 {hv_nmos 0.5 1}
    R   {rhigh 0.5 72}
    C1  {cap_cmim 26 26}
}

# ---- Helpers ---------------------------------------------------------------
proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
proc via {type x y {h 0.15}} { rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer [expr {min($x1,$x2)-$w/2.0}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)+$w/2.0}] [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2.0}] [expr {min($y1,$y2)-$w/2.0}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)+$w/2.0}] }
proc ring {type x1 y1 x2 y2 {w 0.4}} {
    rect $type $x1 $y1 $x2 [expr {$y1+$w}]
    rect $type $x1 [expr {$y2-$w}] $x2 $y2
    rect $type $x1 $y1 [expr {$x1+$w}] $y2
    rect $type [expr {$x2-$w}] $y1 $x2 $y2
}

# Place one generated device with its origin at x y; one cell per size.
proc place {key x y {scale 1}} {
    global size defs
    lassign $size($key) kind w l
    set w [expr {$w * $scale}]
    set tag "$kind/$w/$l"
    if {![info exists defs($tag)]} {
        box 0 0 0 0
        switch $kind {
            rhigh    { magic::gencell sg13g2::rhigh tmp w $w l $l bar 0 guard 0 vias 0 }
            cap_cmim { magic::gencell sg13g2::cap_cmim tmp w $w l $l }
            default  { magic::gencell sg13g2::sg13_$kind tmp w $w l $l guard 0 \
                           topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 }
        }
        set defs($tag) [instance list celldef tmp]
        select cell tmp
        delete
    }
    getcell $defs($tag) child 0 0 parent [snap $x]um [snap $y]um
    return [list $w $l]
}

# ---- Rows of MOS units -----------------------------------------------------
# A unit is {key scale left-net gate-net right-net}; key "-" marks a dummy,
# which takes the size of its neighbour and has all three on the tap net.
# Band nets are listed top bus first. Rows, bottom up: NMOS bias and
# start-up sense, the input pair as a cross-quad of halves, the 1:4 mirror
# with P1 and P3 on the P2 units' centroid, the OTA loads, start-up stack.
set x0 17.0
set rows {
    bias   nmos {MN0 1 VBN VBN VSS  MN3 1 TAIL VBN VSS  MS4 1 SU VBN VSS  MS5 1 VBP SU VSS}
           {VSS VBN TAIL SU VBP A B}
    pair1  nmos {- 0.5 . . .  MN1 0.5 D1 A TAIL  MN2 0.5 TAIL B VBP  - 0.5 . . .}
           {VSS D1 A TAIL B VBP}
    pair2  nmos {- 0.5 . . .  MN2 0.5 VBP B TAIL  MN1 0.5 TAIL A D1  - 0.5 . . .}
           {VSS D1 A TAIL B VBP}
    mirr1  pmos {- 1 . . .  MP2 1 B VBP VDD  MP1 1 A VBP VDD  MP2 1 VDD VBP B  - 1 . . .}
           {VDD VBP A B}
    mirr2  pmos {- 1 . . .  MP2 1 B VBP VDD  MP3 1 VBN VBP VDD  MP2 1 VDD VBP B  - 1 . . .}
           {VDD VBP VBN B}
    loads  pmos {- 1 . . .  MP4 1 D1 D1 VDD  MP5 1 VDD D1 VBP  - 1 . . .}
           {VDD D1 VBP}
    start1 pmos {MS1 1 SU A SU2  MS2 1 SU2 A SU3}
           {VDD A SU SU2 SU3}
    start2 pmos {MS3 1 SU3 A VDD}
           {VDD A SU3}
}
set trunks {A B D1 TAIL SU SU3 VBN VBP VSS VDD}
set pitch  0.8      ;# bus pitch in a band

# ---- Kit cells and top cell ------------------------------------------------
random seed 1
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load ptat_core -silent

# ---- R1 and R2 block -------------------------------------------------------
# Seven strips, dummy R1a R1b R2 R1c R1d dummy; R1 runs up and down from A
# to QA, so both of its ends are at the top.
set rl [lindex $size(R) 2]
set ry [expr {$rl/2.0 + 2.0}]
foreach x {1.6 3.2 4.8 6.4 8.0 9.6 11.2} { place R $x $ry }
set rlo [expr {$ry - $rl/2.0 - 0.28}]
set rhi [expr {$ry + $rl/2.0 + 0.28}]
lassign [list [expr {$rhi + 2.5}] [expr {$rhi + 3.3}] [expr {$rhi + 4.1}]] yqa ya yb
ring psc 0 0 12.8 [expr {$rhi + 1.7}]
hwire m1 $rlo 3.2 4.8                ;# R1B
hwire m1 $rlo 8.0 9.6                ;# R1D
vwire m1 4.8 $rhi [expr {$rhi+0.6}]  ;# R1C over R2
hwire m1 [expr {$rhi+0.6}] 4.8 8.0
vwire m1 8.0 $rhi [expr {$rhi+0.6}]
foreach y [list $rlo $rhi] {          ;# dummies to the ring
    hwire m1 $y 0.2 1.6
    hwire m1 $y 11.2 12.6
}
foreach {x y xe} [list 3.2 $ya 14.4  6.4 $yb 15.4  9.6 $yqa 13.4] {   ;# A, B, QA up
    via via1 $x $rhi
    vwire m2 $x $rhi $y
    via via2 $x $y
    hwire m3 $y $x $xe
}
via via1 6.4 $rlo                      ;# QBB down
vwire m2 6.4 $rlo -0.8
via via2 6.4 -0.8
hwire m3 -0.8 6.4 24.15

# ---- Bipolar array ---------------------------------------------------------
# QB in the centre of eight QA units, all in one substrate ring. QA's base
# and collector meet on a metal1 strap at each unit's left.
set ax {20.6 27.7 34.8}
set ay {4.8 12.3 19.8}
lassign [list [lindex $ax 1] [lindex $ay 1]] qx qy
set spine 38.9
ring psc 16.2 0 39.1 24.5
rect m1 12.4 0 16.6 0.4                 ;# ring to ring
foreach y $ay {
    foreach x $ax {
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
        via via2 $x $y                  ;# emitter to VSS line
        if {$x == $qx && $y == $qy} continue
        rect m1 [expr {$x-0.975}] [expr {$y-1.26}] [expr {$x-0.675}] [expr {$y+1.7}]
        via via1 [expr {$x-0.825}] [expr {$y+1.55}]
        hwire m2 [expr {$y+1.55}] [expr {$x-1.35}] [expr {$x-0.825}]
        via via2 [expr {$x-1.35}] [expr {$y+1.55}]
    }
    hwire m3 [expr {$y+1.55}] 13.4 [expr {[lindex $ax end]-1.35}]  ;# QA line
    hwire m3 $y [lindex $ax 0] $spine   ;# VSS line
    via via1 $spine $y
    via via2 $spine $y
    vwire m2 $spine [expr {$y-0.15}] [expr {$y+0.15}]
    via via3 13.4 [expr {$y+1.55}]
}
vwire m3 $spine [lindex $ay 0] [lindex $ay end]
vwire m4 13.4 [expr {[lindex $ay 0]+1.55}] $yqa   ;# QA from R1d
via via3 13.4 $yqa
set qc [expr {$qx + 3.55}]              ;# QB collector up the column gap
rect m1 [expr {$qx+0.9}] [expr {$qy+1.01}] [expr {$qc+0.15}] [expr {$qy+1.25}]
via via1 $qc [expr {$qy+1.13}]
set qbx [expr {$qx - 3.55}]             ;# QB base down the column gap
rect m1 [expr {$qbx-0.15}] [expr {$qy-1.26}] [expr {$qx-0.9}] [expr {$qy-1.02}]
via via1 $qbx [expr {$qy-1.14}]
vwire m2 $qbx [expr {$qy-1.14}] -0.8
via via2 $qbx -0.8

# ---- Mirror, pair, loads and start-up rows ---------------------------------
set ybase 30.5
set xend 0
foreach {name type units nets} $rows {
    set tap [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    # resolve dummies and find the widest unit
    set list {}
    set wmax 0
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i 5} {
        lassign [lrange $units $i [expr {$i+4}]] key scale l g r
        if {$key eq "-"} {
            set key [lindex $units [expr {$i == 0 ? 5 : $i - 5}]]
            lassign [list $tap $tap $tap] l g r
        }
        lappend list [list $key $scale $l $g $r]
        set wmax [expr {max($wmax, [lindex $size($key) 1] * $scale)}]
    }
    set nb [llength $nets]
    set k $nb
    foreach net $nets { set bus($name,$net) [expr {$ybase + 0.6 + [incr k -1] * $pitch}] }
    set yrow [expr {$ybase + 0.6 + ($nb - 1) * $pitch + 0.5 + $wmax/2.0 + 0.55}]
    # units left to right
    set x $x0
    foreach u $list {
        lassign $u key scale nl ng nr
        lassign [place $key [expr {$x + [lindex $size($key) 2]/2.0 + 0.34}] $yrow $scale] w l
        set xc [expr {$x + $l/2.0 + 0.34}]
        set ysd [expr {$yrow + min(-0.095, $w/2.0 - 0.315)}]
        lappend stubs($name) [list [expr {$xc - $l/2.0 - 0.19}] $ysd $nl] \
            [list $xc [expr {$yrow + $w/2.0 + 0.125}] $ng] \
            [list [expr {$xc + $l/2.0 + 0.19}] $ysd $nr]
        set x [expr {$x + $l + 0.68 + 0.8}]
    }
    set x [expr {$x - 0.8}]
    set xend [expr {max($xend, $x)}]
    # tap strip above the row
    set yt [expr {$yrow + $wmax/2.0 + 0.75}]
    set diff [expr {$type eq "pmos" ? "nsd" : "psd"}]
    rect $diff [expr {$x0 - 1.3}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
    rect [string map {d c} $diff] [expr {$x0 - 1.1}] [expr {$yt - 0.15}] $x [expr {$yt + 0.15}]
    lappend stubs($name) [list [expr {$x0 - 0.8}] $yt $tap]
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$yrow - $wmax/2.0 - 0.6}] [expr {$x + 0.6}] [expr {$yrow + $wmax/2.0 + 1.3}]
        set ybase [expr {$yrow + $wmax/2.0 + 1.6}]
    } else {
        set ybase [expr {$yrow + $wmax/2.0 + 1.2}]
    }
    # each terminal down to its bus
    foreach s $stubs($name) {
        lassign $s xs ys net
        via via1 $xs $ys
        vwire m2 $xs $ys $bus($name,$net)
        via via2 $xs $bus($name,$net)
        lappend busx($name,$net) $xs
    }
}
# QB collector, A and B from the resistor top, all into the first band
vwire m2 $qc [expr {$qy+1.13}] $bus(bias,B)
via via2 $qc $bus(bias,B)
lappend busx(bias,B) $qc 15.4
lappend busx(bias,A) 14.4
vwire m4 14.4 $ya $bus(bias,A)
vwire m4 15.4 $yb $bus(bias,B)
foreach {x y} [list 14.4 $ya  15.4 $yb  14.4 $bus(bias,A)  15.4 $bus(bias,B)] { via via3 $x $y }

# ---- Trunks ----------------------------------------------------------------
# Buses of a net meet its metal4 trunk; nets of one band end there.
set xch [expr {$xend + 1.5}]
foreach net $trunks { set xt($net) [expr {$xch + [lsearch $trunks $net] * 1.5}] }
set ch [expr {[lindex $size(C1) 1] / 2.0}]
set cx [expr {$spine + 1.2 + $ch}]
set cy [expr {$ch + 0.6}]
set yvbp [expr {$cy - $ch + 1.6}]
set yvdd [expr {$cy + $ch - 7.0}]
set span(VSS) [lindex $ay 0]
set span(VBP) $yvbp
set span(VDD) $yvdd
foreach key [array names busx] {
    set net [lindex [split $key ,] 1]
    set xs $busx($key)
    set y $bus($key)
    if {[info exists xt($net)]} {
        hwire m3 $y [tcl::mathfunc::min {*}$xs] $xt($net)
        via via3 $xt($net) $y
        lappend span($net) $y
    } else {
        hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}
foreach net $trunks {
    set w [expr {$net in {VDD VSS} ? 1.0 : 0.4}]
    vwire m4 $xt($net) [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)] $w
}
hwire m3 [lindex $ay 0] $spine $xt(VSS)   ;# bipolar array to VSS
via via3 $xt(VSS) [lindex $ay 0]

# ---- C1 --------------------------------------------------------------------
# Two halves side by side, since the generator stops at 30 um. The strips
# run over both, so one metal5 strip joins the bottom plates to VBP and one
# metal6 strip the top plates to VDD.
place C1 $cx $cy
place C1 [expr {$cx + 2 * $ch + 2.0}] $cy
rect m5 [expr {$cx + $ch + 0.5}] [expr {$yvbp - 1.0}] [expr {$xt(VBP) + 0.6}] [expr {$yvbp + 1.0}]
via via4 $xt(VBP) $yvbp
rect metal6 [expr {$cx + $ch - 0.3}] [expr {$yvdd + 0.5}] [expr {$xt(VDD) + 0.8}] [expr {$yvdd + 2.5}]
via via5 $xt(VDD) [expr {$yvdd + 1.5}] 0.45
rect m5 [expr {$xt(VDD) - 0.7}] [expr {$yvdd - 0.4}] [expr {$xt(VDD) + 0.7}] [expr {$yvdd + 2.2}]
via via4 $xt(VDD) $yvdd

# ---- Ports -----------------------------------------------------------------
foreach net {VDD VSS VBP VBN} {
    set y [tcl::mathfunc::max {*}$span($net)]
    box [snap [expr {$xt($net) - 0.15}]]um [snap [expr {$y - 0.3}]]um [snap [expr {$xt($net) + 0.15}]]um [snap $y]um
    label $net c metal4
    port make
}

select top cell
gds write ptat_core.gds
quit -noprompt
