# ea: error amplifier layout
# bbox (0, 0) (124.5, 43.5) um; pins Metal3, 2 x 2 um unless a strap
#   bottom  VSS strap y 0-2, x 0-21.9 and 28.1-124.5; FOLDA x 22.5-24.5; FOLDB x 25.5-27.5
#   top     VIN strap y 41.5-43.5, x 0-55.4 and 58.6-124.5; OUT x 56-58
#   left    INN y 19.5-21.5; INP y 30.1-32.1; EN_VIN y 33-35; IB y 38.85-40.85

namespace eval ea {
    variable cells
    if {![info exists cells]} { set cells [dict create] }
    variable units_was [units]
}

# 5 nm grid
proc ea::g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc ea::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# one generator finger, gate contact t or b
proc ea::cell {kind w l side} {
    variable cells
    set key "$kind $w $l $side"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::sg13_$kind \
            w $w l $l nf 1 m 1 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] \
            guard 0 viagate 0 viasrc 0 viadrn 0 doports 0]
    }
    return [dict get $cells $key]
}

# diffusion centre at (x, y); one gate contact shifts it 0.095
proc ea::put {cell x y side {rot 0}} {
    set d [expr {$side eq "t" ? 0.095 : -0.095}]
    if {$rot} {
        box values [g [expr {$x + $d}]]um [g $y]um [g [expr {$x + $d}]]um [g $y]um
        getcell $cell 90 child 0 0
    } else {
        box values [g $x]um [g [expr {$y + $d}]]um [g $x]um [g [expr {$y + $d}]]um
        getcell $cell child 0 0
    }
}

# via1, via2 centred at (x, y); the kit's procs read internal units
proc ea::v1 {x y {w 0.21} {h 0.21} {dir vert}} {
    set w [expr {max($w, 0.21)}]
    set h [expr {max($h, 0.21)}]
    box values [g [expr {$x - $w / 2.0}]]um [g [expr {$y - $h / 2.0}]]um \
        [g [expr {$x + $w / 2.0}]]um [g [expr {$y + $h / 2.0}]]um
    units internal
    sg13g2::via1_draw $dir 2
    units microns
}
proc ea::v2 {x y {w 0.21} {h 0.21}} {
    set w [expr {max($w, 0.21)}]
    set h [expr {max($h, 0.21)}]
    box values [g [expr {$x - $w / 2.0}]]um [g [expr {$y - $h / 2.0}]]um \
        [g [expr {$x + $w / 2.0}]]um [g [expr {$y + $h / 2.0}]]um
    units internal
    sg13g2::via2_draw
    units microns
}

# Metal1 to Metal3; Metal2 pad 0.5 x 0.5 (M2.d)
proc ea::stack {x y} {
    v1 $x $y 0.2 0.2 horz
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    v2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# vertical Metal3 line, 0.6 wide
proc ea::m3v {x y1 y2} { rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }

# row of fingers sharing contacts; "|" breaks the diffusion
# returns contacts {x net} and fingers {x gate side}
proc ea::row {kind w l y x0 toks {gap 0.5}} {
    set x $x0
    set cons {}
    set fins {}
    foreach t $toks {
        if {$t eq "|"} {
            set x [expr {$x + 0.3 + $gap}]
        } elseif {[llength $t] == 2} {
            lassign $t gate side
            set xf [expr {$x + $l / 2.0 + 0.19}]
            put [cell $kind $w $l $side] $xf $y $side
            lappend fins [list $xf $gate $side]
            set x [expr {$x + $l + 0.38}]
        } else {
            lappend cons [list $x $t]
        }
    }
    return [list $cons $fins]
}

# Metal2 strap, via1 on each contact of net
proc ea::strap {cons net yc h x1 x2} {
    rect m2 $x1 [expr {$yc - $h / 2.0}] $x2 [expr {$yc + $h / 2.0}]
    foreach c $cons {
        lassign $c x n
        if {$n eq $net} { v1 $x $yc 0.2 [expr {$h - 0.2}] vert }
    }
}

# contacts of net to a tap line
proc ea::stubs {cons net yedge ytap} {
    foreach c $cons {
        lassign $c x n
        if {$n eq $net} { rect m1 [expr {$x - 0.13}] $ytap [expr {$x + 0.13}] $yedge }
    }
}

# Metal1 gate line, 0.3 wide
proc ea::gline {fins gate l ytop ybot {xa {}} {xb {}}} {
    set xs {}
    set side t
    foreach f $fins {
        lassign $f x n s
        if {$n eq $gate} { lappend xs $x; set side $s }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $l / 2.0 + 0.02}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $l / 2.0 - 0.02}]
    if {$xa ne ""} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne ""} { set x2 [expr {max($x2, $xb)}] }
    if {$side eq "t"} {
        rect m1 $x1 [expr {$ytop + 0.14}] $x2 [expr {$ytop + 0.44}]
        return [expr {$ytop + 0.29}]
    }
    rect m1 $x1 [expr {$ybot - 0.44}] $x2 [expr {$ybot - 0.14}]
    return [expr {$ybot - 0.29}]
}

# dummies: gate and both contacts joined
proc ea::ties {fins l ytop ybot} {
    foreach f $fins {
        lassign $f x n s
        if {$n ne "D"} continue
        set x1 [expr {$x - $l / 2.0 - 0.32}]
        set x2 [expr {$x + $l / 2.0 + 0.32}]
        if {$s eq "t"} {
            rect m1 $x1 [expr {$ytop - 0.22}] $x2 [expr {$ytop + 0.30}]
        } else {
            rect m1 $x1 [expr {$ybot - 0.30}] $x2 [expr {$ybot + 0.22}]
        }
    }
}

# tap lines: contact 0.4 off the ends (Cnt.b at joints), diffusion 0.4 (TGO.f)
proc ea::taph {ctype dtype x1 x2 y {lo 0.15} {hi 0.25}} {
    rect m1 [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
    rect $ctype [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
    rect $dtype [expr {$x1 - 0.15}] [expr {$y - $lo}] [expr {$x2 + 0.15}] [expr {$y + $hi}]
}
proc ea::tapv {ctype dtype x y1 y2 {lo 0.15} {hi 0.25}} {
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.08}] [expr {$x + 0.08}] [expr {$y2 + 0.08}]
    rect $ctype [expr {$x - 0.08}] [expr {$y1 + 0.4}] [expr {$x + 0.08}] [expr {$y2 - 0.4}]
    rect $dtype [expr {$x - $lo}] [expr {$y1 - 0.15}] [expr {$x + $hi}] [expr {$y2 + 0.15}]
}
# ring by centre line, widened inward: n-well 0.77 out keeps NW.e1
proc ea::ring {ctype dtype x1 y1 x2 y2 {sides {b t l r}}} {
    if {"b" in $sides} { taph $ctype $dtype $x1 $x2 $y1 }
    if {"t" in $sides} { taph $ctype $dtype $x1 $x2 $y2 0.25 0.15 }
    if {"l" in $sides} { tapv $ctype $dtype $x1 $y1 $y2 }
    if {"r" in $sides} { tapv $ctype $dtype $x2 $y1 $y2 0.25 0.15 }
}
proc ea::pring {x1 y1 x2 y2 {sides {b t l r}}} { ring hvpsc hvpsd $x1 $y1 $x2 $y2 $sides }
proc ea::nring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]
    ring hvnsc hvnsd $x1 $y1 $x2 $y2
}

# Metal3 pin with port label
proc ea::pin {name idx x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c m3
    select area label
    port make $idx
    select clear
}

proc ea::draw {} {
    # empty ea, not a stale ea.mag
    if {[cellname list exists ea] eq "0"} { cellname create ea }
    load ea
    units microns
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # ---------------- sinks: MN3 A, MN4 B, MNB n, MNPC p, dummies D ----------------
    # units turned 90: the row is 72 um, not 300
    set ys 8.0                 ;# unit centre
    set xs0 4.345              ;# first unit
    set ps 3.0                 ;# pad, via, 0.7 to the next unit
    set pat {D A B A B A B A B A B n p B A B A B A B A B A D}   ;# A, B centroids both at the centre
    set yFA [expr {$ys + 7.1}]  ;# drain tracks above the units
    set yFB [expr {$ys + 8.0}]
    set yPC [expr {$ys + 8.9}]
    set yRb [expr {$ys - 7.0}]  ;# ring bottom under the VSS strap
    set yRt [expr {$ys + 9.9}]
    set i 0
    set xA {}
    set xB {}
    foreach u $pat {
        set x [expr {$xs0 + $i * $ps}]
        put [cell hv_nmos 2 12 t] $x $ys t 1
        # turned unit: pad x +1.14..+1.30, contacts y +-6.19, diffusion x -1.0..+1.0
        # source down to the ring
        rect m1 [expr {$x - 0.93}] $yRb [expr {$x + 0.93}] [expr {$ys - 6.06}]
        if {$u eq "D"} {
            rect m1 [expr {$x + 0.8}] [expr {$ys + 5.7}] [expr {$x + 1.3}] [expr {$ys + 6.32}]
            rect m1 [expr {$x + 0.8}] [expr {$ys - 6.32}] [expr {$x + 1.3}] [expr {$ys - 5.7}]
        } else {
            # gate pad to the NB line
            rect m1 [expr {$x + 1.14}] [expr {$ys - 0.3}] [expr {$x + 1.54}] [expr {$ys + 0.3}]
            v1 [expr {$x + 1.34}] $ys 0.2 0.2 horz
        }
        switch $u {
            A { lappend xA $x }
            B { lappend xB $x }
            n {
                # diode: drain to its own gate
                rect m1 [expr {$x + 0.8}] [expr {$ys + 5.7}] [expr {$x + 1.3}] [expr {$ys + 6.32}]
            }
            p { set xMNPC $x }
        }
        if {$u in {A B p}} {
            set yt [dict get [list A $yFA B $yFB p $yPC] $u]
            rect m1 [expr {$x - 0.15}] [expr {$ys + 6.1}] [expr {$x + 0.15}] [expr {$yt + 0.2}]
            v1 $x $yt
        }
        incr i
    }
    set xsl [expr {$xs0 - 1.745}]
    set xsr [expr {$xs0 + 23 * $ps + 1.925}]
    pring $xsl $yRb $xsr $yRt

    # ---------------- row B: input pair (left), cascodes and MNC (right) ----------------
    set yP 25.8                ;# both rows: FOLDA, FOLDB straps run through
    set xP0 3.55
    set pPrb 19.5              ;# n-well 0.62 from the sink taps (NW.f1)
    set pPrt 32.1
    set tP [expr {$yP + 5.0}]
    set bP [expr {$yP - 5.0}]
    # MP1 A, MP2 B: pairs A B B A A B B A A B on shared TAIL; centroids 0.35 um apart
    set toks {TAIL {D b} TAIL}
    foreach p {A B B A A B B A A B} {
        set g [expr {$p eq "A" ? "INP" : "INN"}]
        set s [expr {$p eq "A" ? "t" : "b"}]
        set d [expr {$p eq "A" ? "FOLDA" : "FOLDB"}]
        lappend toks [list $g $s] $d [list $g $s] TAIL
    }
    lappend toks {D t} TAIL
    lassign [row hv_pmos 10 0.5 $yP $xP0 $toks] cP fP
    set xPr [expr {[lindex $cP end 0] + 0.95}]
    nring [expr {$xP0 - 0.95}] $pPrb $xPr $pPrt
    ties $fP 0.5 $tP $bP

    set xC0 26.95
    set toks {VSS {D b} VSS}
    set segs {A BB AA BB AA B}  ;# sources differ, so the diffusion breaks
    foreach sg $segs {
        lappend toks |
        set d [expr {[string index $sg 0] eq "A" ? "MA" : "OUT"}]
        set s [expr {[string index $sg 0] eq "A" ? "FOLDA" : "FOLDB"}]
        lappend toks $s
        foreach _ [split [string repeat x [string length $sg]] ""] {
            lappend toks {NC t} $d {NC t} $s
        }
    }
    lappend toks | VSS {D b} VSS
    lassign [row hv_nmos 10 0.5 $yP $xC0 $toks] cC fC
    set xCr [expr {[lindex $cC end 0] + 0.95}]
    set xCl [expr {$xC0 - 0.95}]
    pring $xCl $yRt $xCr $pPrt {t l r}   ;# bottom side is the sink ring's
    ties $fC 0.5 $tP $bP
    # cascode dummies down to the ring
    foreach c [list [lindex $cC 0] [lindex $cC end]] {
        set x [lindex $c 0]
        if {$x < 30} { set xa $x; set xb [expr {$x + 0.88}] } else { set xa [expr {$x - 0.88}]; set xb $x }
        rect m1 [expr {$xa - 0.13}] $yRt [expr {$xb + 0.13}] [expr {$bP - 0.2}]
    }

    # MNC w 1 l 18 under the cascodes, diode
    set xN [expr {($xC0 + [lindex $cC end 0]) / 2}]
    set yN 19.05
    put [cell hv_nmos 1 18 t] $xN $yN t
    rect m1 [expr {$xN - 9.32}] $yRt [expr {$xN - 9.06}] [expr {$yN - 0.33}]
    rect m1 [expr {$xN + 8.8}] [expr {$yN + 0.23}] [expr {$xN + 9.32}] [expr {$yN + 0.8}]

    # straps: FOLDA, FOLDB, TAIL or MA, OUT
    set sFA [expr {$yP - 3.3}]
    set sFB [expr {$yP - 1.1}]
    set s2 [expr {$yP + 1.1}]
    set s3 [expr {$yP + 3.3}]
    set xFA 24.2               ;# FOLDA, FOLDB verticals, mirrored about 25
    set xFB 25.8
    set cPC [concat $cP $cC]
    set xf2 [expr {[lindex $cC end-2 0] + 0.3}]
    strap $cPC FOLDA $sFA 1.2 4.2 $xf2   ;# FOLDA and FOLDB equal in length
    strap $cPC FOLDB $sFB 1.2 4.2 $xf2
    strap $cP TAIL $s2 1.2 2.3 [expr {[lindex $cP end 0] + 0.3}]
    v1 [expr {$xP0 - 0.95}] $s2 0.2 1.0 vert
    strap $cC MA $s2 1.2 29.2 47.4
    strap $cC OUT $s3 1.2 31.8 49.9

    # gate lines: INP top, INN bottom, NC top
    set yINP [gline $fP INP 0.5 $tP $bP 3.8]
    set yINN [gline $fP INN 0.5 $tP $bP 6.2]
    v1 4.0 $yINP 0.2 0.2 horz
    rect m2 0.6 [expr {$yINP - 0.15}] 4.25 [expr {$yINP + 0.15}]
    v1 6.4 $yINN 0.2 0.2 horz
    rect m2 0.6 [expr {$yINN - 0.15}] 6.65 [expr {$yINN + 0.15}]
    set yNC [gline $fC NC 0.5 $tP $bP]

    # ---------------- mirror beside the cascodes, VIN well ----------------
    # level with row B: MA, OUT straps run on from the cascodes
    set yM 27.5                ;# w 5 strips reach MA 26.9 and OUT 29.1
    set tM [expr {$yM + 2.5}]
    set bM [expr {$yM - 2.5}]
    set yE [expr {$tM - 1.0}]  ;# w 2: gate contacts level with the mirror's
    set xMl 54.6               ;# n-well 0.8 from the cascode taps (NW.f1)
    set mRb 24.0
    # MPEN, MPPC, MP7/MP8 A BB A, MP5/MP6 A B B A
    lassign [row hv_pmos 2 0.5 $yE [expr {$xMl + 0.95}] {VIN {EN_VIN t} OUT}] cEN fEN
    set x [expr {[lindex $cEN end 0] + 1.02}]
    lassign [row hv_pmos 2 6 $yE $x {VIN {PC t} PC}] cPPC fPPC
    set x [expr {[lindex $cPPC end 0] + 1.02}]
    set toks {VIN {D b} VIN | PA {PC t} MA {PC t} PA | PB {PC t} OUT {PC t} PB {PC t} OUT {PC t} PB | PA {PC t} MA {PC t} PA | VIN {D b} VIN}
    lassign [row hv_pmos 5 1 $yM $x $toks] cK fK
    set x [expr {[lindex $cK end 0] + 1.0}]
    set toks {VIN {D b} VIN}
    foreach p {A B B A} {
        set d [expr {$p eq "A" ? "PA" : "PB"}]
        lappend toks {MA t} $d {MA t} VIN
    }
    lappend toks {D b} VIN
    lassign [row hv_pmos 5 2 $yM $x $toks] cM fM
    set xMr [expr {[lindex $cM end 0] + 0.95}]
    nring $xMl $mRb $xMr $pPrt
    # sources and dummies to VIN
    stubs $cEN VIN [expr {$yE - 0.83}] $mRb
    stubs $cPPC VIN [expr {$yE - 0.83}] $mRb
    stubs [lrange $cK 0 1] VIN [expr {$bM + 0.17}] $mRb
    stubs [lrange $cK end-1 end] VIN [expr {$bM + 0.17}] $mRb
    stubs $cM VIN [expr {$bM + 0.17}] $mRb
    ties $fK 1 $tM $bM
    ties $fM 2 $tM $bM
    # straps: PA, MA, PB, OUT
    set cE [concat $cEN $cK $cM]
    strap $cE PA [expr {$yM - 2.0}] 0.6 [expr {[lindex $cK 2 0] - 0.2}] [expr {[lindex $cM end-2 0] + 0.2}]
    strap $cE PB [expr {$yM + 0.5}] 0.6 [expr {[lindex $cK 5 0] - 0.2}] [expr {[lindex $cM 6 0] + 0.2}]
    strap $cE MA [expr {$yM - 0.6}] 0.6 47.0 [expr {[lindex $cM end-1 0] - 0.6}]
    strap $cE OUT [expr {$yM + 1.6}] 0.6 49.6 [expr {[lindex $cK 9 0] + 0.2}]
    # gate lines: PC, MA (jog beyond PB), EN_VIN
    set yPCl [gline [concat $fPPC $fK] PC 1 $tM $bM]
    set xD [lindex $cPPC end 0]
    rect m1 [expr {$xD - 0.4}] [expr {$yE + 0.5}] [expr {$xD + 0.13}] [expr {$tM + 0.3}]
    set yMA [gline $fM MA 2 $tM $bM]
    set xJ [expr {[lindex $cM end-1 0] - 0.8}]
    rect m2 [expr {$xJ - 0.2}] [expr {$yM - 0.9}] [expr {$xJ + 0.2}] [expr {$yMA + 0.15}]
    v1 $xJ $yMA 0.2 0.2 horz
    set yENl [gline $fEN EN_VIN 0.5 $tM $bM]
    set xEN [lindex $fEN 0 0]
    v1 $xEN $yENl 0.2 0.2 horz
    set yEN 34.0               ;# EN_VIN lane under the bias ring
    rect m2 [expr {$xEN - 0.15}] [expr {$yENl - 0.15}] [expr {$xEN + 0.15}] [expr {$yEN + 0.15}]
    rect m2 0.6 [expr {$yEN - 0.15}] [expr {$xEN + 0.15}] [expr {$yEN + 0.15}]

    # ---------------- bias row: one row, VIN well ----------------
    # T MPT, B MPB, N MPNB, C MPNC; mirrored about MPB's fifth finger
    set vRb 35.5               ;# 1.8 of p-well from the TAIL well (NW.b1)
    set yB 38.5
    set vRt 41.8
    set tB [expr {$yB + 2.0}]
    set toks {VIN {D b} VIN}
    foreach p {T B T T T N} {
        lappend toks {IB t} [dict get {T TAIL B IB N NB C NC} $p] {IB t} VIN
    }
    lappend toks {IB t} IB | VIN
    foreach p {C T T T B T} {
        lappend toks {IB t} [dict get {T TAIL B IB N NB C NC} $p] {IB t} VIN
    }
    lappend toks {D b} VIN
    lassign [row hv_pmos 4 4 $yB $xP0 $toks] cB fB
    set xVr [expr {[lindex $cB end 0] + 0.95}]
    nring [expr {$xP0 - 0.95}] $vRb $xVr $vRt
    stubs $cB VIN [expr {$yB - 1.83}] $vRb
    ties $fB 4 $tB [expr {$yB - 2.0}]
    # mirror ring to the bias ring
    foreach x [list [expr {$xMr - 6.0}] [expr {$xMr - 1.0}]] {
        rect m1 [expr {$x - 0.3}] $pPrt [expr {$x + 0.3}] $vRb
    }
    # straps: TAIL, NB, NC, IB on top for its jog
    set xNB 3.55
    set xNCv 47.5
    set xT 14.0
    set sT [expr {$yB - 1.35}]
    set sNB [expr {$yB - 0.45}]
    set sNC [expr {$yB + 0.45}]
    set sIB [expr {$yB + 1.35}]
    strap $cB TAIL $sT 0.5 [expr {[lindex $cB 2 0] - 0.3}] [expr {[lindex $cB end-2 0] + 0.3}]
    strap $cB NB $sNB 0.5 [expr {$xNB - 0.3}] 56.4
    strap $cB NC $sNC 0.5 [expr {$xNCv - 0.3}] 70.35
    strap $cB IB $sIB 0.5 0.6 105.4
    set yGB [gline $fB IB 4 $tB 0]
    set xJ 64.87               ;# MPB's fifth drain
    rect m2 [expr {$xJ - 0.15}] [expr {$sIB - 0.2}] [expr {$xJ + 0.15}] [expr {$yGB + 0.15}]
    v1 $xJ $yGB 0.2 0.2 horz

    # ---------------- Metal3 verticals ----------------
    # FOLDA, FOLDB: equal lengths, tracks and stubs
    foreach x [list $xFA $xFB] ys_ [list $sFA $sFB] yt [list $yFA $yFB] {
        m3v $x 0 [expr {$sFB + 0.5}]
        v2 $x $ys_ 0.4 1.0
        v2 $x $yt 0.4 0.3
        rect m2 [expr {[lindex $xA 0] - 0.3}] [expr {$yt - 0.25}] [expr {[lindex $xA end] + 0.3}] [expr {$yt + 0.25}]
    }
    # NB: down the left side
    rect m2 [expr {$xNB - 0.3}] [expr {$ys - 0.25}] [expr {$xs0 + 22 * $ps + 1.5}] [expr {$ys + 0.25}]
    m3v $xNB [expr {$ys - 0.3}] [expr {$sNB + 0.3}]
    v2 $xNB $ys 0.2 0.3
    v2 $xNB $sNB 0.2 0.25
    # TAIL
    m3v $xT [expr {$s2 - 0.5}] [expr {$sT + 0.3}]
    v2 $xT $s2 0.4 1.0
    v2 $xT $sT 0.4 0.25
    # PC: MNPC drain to the MPPC gate
    set xPCv [lindex $fPPC 0 0]
    rect m2 [expr {$xMNPC - 0.3}] [expr {$yPC - 0.25}] [expr {$xPCv + 0.4}] [expr {$yPC + 0.25}]
    v2 $xPCv $yPC 0.2 0.3
    m3v $xPCv [expr {$yPC - 0.3}] [expr {$yPCl + 0.3}]
    stack $xPCv $yPCl
    # OUT: strap to the top pin, short
    set xO 57.0
    m3v $xO [expr {$yM + 1.1}] 43.5
    v2 $xO [expr {$yM + 1.6}] 0.4 0.3
    # NC: MNC, cascode gates, MPNC
    stack $xNCv [expr {$yN + 0.77}]
    m3v $xNCv [expr {$yN + 0.5}] [expr {$sNC + 0.3}]
    stack $xNCv $yNC
    v2 $xNCv $sNC 0.2 0.25

    # ---------------- supplies and pins ----------------
    set W 124.5
    set H 43.5
    # VSS strap over the sink ring
    rect m2 [expr {$xsl - 0.1}] [expr {$yRb - 0.25}] [expr {$xsr + 0.1}] [expr {$yRb + 0.25}]
    for {set x [expr {$xsl + 1.0}]} {$x < $xsr - 0.5} {set x [expr {$x + 2.0}]} {
        v1 $x $yRb 0.6 0.2 horz
        if {$x < 21.4 || $x > 28.6} { v2 $x $yRb 0.6 0.2 }
    }
    # VIN strap over the bias ring
    set o1 [expr {$xO - 1.0}]
    set o2 [expr {$xO + 1.0}]
    rect m2 [expr {$xP0 - 1.05}] [expr {$vRt - 0.25}] [expr {$xVr + 0.1}] [expr {$vRt + 0.25}]
    for {set x [expr {$xP0}]} {$x < $xVr - 0.5} {set x [expr {$x + 2.0}]} {
        v1 $x $vRt 0.6 0.2 horz
        if {$x < $o1 - 0.9 || $x > $o2 + 0.9} { v2 $x $vRt 0.6 0.2 }
    }
    pin VIN 1 0 [expr {$H - 2}] [expr {$o1 - 0.6}] $H
    pin VIN 1 [expr {$o2 + 0.6}] [expr {$H - 2}] $W $H
    pin VSS 2 0 0 21.9 2.0
    pin VSS 2 28.1 0 $W 2.0
    pin INP 3 0 30.1 2.0 32.1
    v2 0.9 $yINP 0.2 0.2
    pin INN 4 0 19.5 2.0 21.5
    v2 0.9 $yINN 0.2 0.2
    pin OUT 5 $o1 [expr {$H - 2}] $o2 $H
    pin FOLDA 6 22.5 0 24.5 2.0
    pin FOLDB 7 25.5 0 27.5 2.0
    pin EN_VIN 8 0 [expr {$yEN - 1}] 2.0 [expr {$yEN + 1}]
    v2 0.9 $yEN 0.2 0.2
    pin IB 9 0 [expr {$sIB - 1}] 2.0 [expr {$sIB + 1}]
    v2 0.9 $sIB 0.2 0.25

    select top cell
    set bb [box values]
    select clear
    save ea
    foreach c [dict values $ea::cells] {
        load $c
        save $c
    }
    load ea
    units {*}$ea::units_was
    puts "ea bbox: $bb (um)"
}

ea::draw
