# comparator: preamplifier, StrongARM latch, SR latch, clock gating and bias, drawn from
# the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim) and wired by hand.
#
# bbox (0, 0) (65.78, 62.08) um; pins Metal3, port order VDD VSS INP INN CLK EN IB OUT:
#   left    INN x 0-1, y 4.01-5.01; INP x 0-1, y 12.59-13.59 (the pair's gate lines)
#   bottom  VSS x 31-37, y 0-0.9 (the tie rail under the tail, CT's bottom plate)
#   top     y 61.08-62.08: IB x 18.785-19.785, CLK x 21.015-22.015, VDD x 45.5-46.5,
#           EN x 49.435-50.435, OUT x 51.135-52.135
#
# Floor plan, bottom up, symmetric about the pair's axis XA = 34:
#   tail MNT1-4 (VSS T TP T VSS T TP T VSS: two units each side of the centroid) |
#   input pair MI1 (A) / MI2 (B), 2-finger units D ABBAABBA D: both centroids on the axis |
#   loads ML1 (A) / ML2 (B) as D A | B B | A D in their n-well |
#   rhigh stack, rows along x: dummy, RC1 (A) / RC2 (B) as ABBAABBA (4 x 50.75 um each),
#   dummy, RT (4 x 50.75 um) |
#   NMOS row, a channel of Metal2 tracks, PMOS row: bias and clock gating on the left, the
#   StrongARM mirror-symmetric about XA with its buffers mirrored beside it, SR latch and
#   output inverter on the right.
#   CT (cmim 25 x 25, one unit) lies over the pair and the loads, centred on XA.
# PN and PP (and LN and LP) are wired as mirror images, with equal lengths where they
# cannot be: the StrongARM samples their difference, and a capacitance between them that
# differs is an offset.

namespace eval cmp {
    variable XA 34.0      ;# the pair's axis
    variable cells [dict create]
    variable wires {}     ;# channel stubs {x1 x2 y1 y2 net}, checked for clashes
    variable pins {}      ;# channel pins {net x}: where a stub meets its track
}

proc cmp::g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc cmp::r {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via1 / via2 / via3 / via4 centred at (x, y), 0.2 x 0.2 cut box; the kit's procs add the
# metal enclosures; they read internal units
proc cmp::vbox {x y} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
}
proc cmp::v1 {x y {dir vert}} { vbox $x $y; units internal; sg13g2::via1_draw $dir 2; units microns }
proc cmp::v2 {x y} { vbox $x $y; units internal; sg13g2::via2_draw; units microns }
proc cmp::v3 {x y} { vbox $x $y; units internal; sg13g2::via3_draw; units microns }
proc cmp::v4 {x y} { vbox $x $y; units internal; sg13g2::via4_draw; units microns }
# Metal1 to Metal3 at (x, y)
proc cmp::v12 {x y} {
    v1 $x $y vert
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    v2 $x $y
}

# tap lines: contact, diffusion 0.07 around it, Metal1 0.05 around it
proc cmp::taph {kind x1 x2 y} {
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    r $d $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    r m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    r $c [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
proc cmp::tapv {kind x y1 y2} {
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    r $d [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    r m1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
    r $c [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
}

# one generator finger (nf 1), gate contact on side t or b
proc cmp::cell {type w l side} {
    variable cells
    set key "$type $w $l $side"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf 1 m 1 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] \
            guard 0 viagate 0 viasrc 0 viadrn 0 doports 0]
        load comparator
    }
    return [dict get $cells $key]
}

# a row of fingers sharing diffusion: toks alternate contact nets and gate nets
# (c0 g0 c1 g1 c2 ...); x0 is the first contact's centre; yc the diffusion's centre.
# Returns {contacts fingers}: contacts {x net}, fingers {x gate}.
# A dummy (gate D) takes the side opposite the row's; sidemap gives others their own.
proc cmp::row {type w l side x0 yc toks {sidemap {}}} {
    set cons {}
    set fins {}
    set x $x0
    set i 0
    foreach t $toks {
        if {$i % 2 == 0} {
            lappend cons [list $x $t]
        } else {
            set xf [expr {$x + $l / 2.0 + 0.19}]
            set sd $side
            if {$t eq "D"} { set sd [expr {$side eq "t" ? "b" : "t"}] }
            if {[dict exists $sidemap $t]} { set sd [dict get $sidemap $t] }
            set d [expr {$sd eq "t" ? 0.095 : -0.095}]
            set cl [cell $type $w $l $sd]
            box values [g $xf]um [g [expr {$yc + $d}]]um [g $xf]um [g [expr {$yc + $d}]]um
            getcell $cl child 0 0
            lappend fins [list $xf $t]
            set x [expr {$x + $l + 0.38}]
        }
        incr i
    }
    return [list $cons $fins]
}

# Metal1 gate line 0.3 tall over the pads of gate net, on side t or b of a row whose
# diffusion runs ybot..ytop; returns its centre y
proc cmp::gline {fins gate l side ytop ybot {xa {}} {xb {}}} {
    set xs {}
    foreach f $fins { if {[lindex $f 1] eq $gate} { lappend xs [lindex $f 0] } }
    set hp [expr {max($l / 2.0 - 0.02, 0.13)}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $hp}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $hp}]
    if {$xa ne ""} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne ""} { set x2 [expr {max($x2, $xb)}] }
    if {$side eq "t"} {
        r m1 $x1 [expr {$ytop + 0.14}] $x2 [expr {$ytop + 0.44}]
        return [expr {$ytop + 0.29}]
    }
    r m1 $x1 [expr {$ybot - 0.44}] $x2 [expr {$ybot - 0.14}]
    return [expr {$ybot - 0.29}]
}

# dummy fingers (gate net D): gate and both contacts joined on the pad side
proc cmp::ties {fins l side ytop ybot} {
    foreach f $fins {
        lassign $f x n
        if {$n ne "D"} continue
        set x1 [expr {$x - $l / 2.0 - 0.32}]
        set x2 [expr {$x + $l / 2.0 + 0.32}]
        if {$side eq "t"} {
            r m1 $x1 [expr {$ytop - 0.22}] $x2 [expr {$ytop + 0.30}]
        } else {
            r m1 $x1 [expr {$ybot - 0.30}] $x2 [expr {$ybot + 0.22}]
        }
    }
}

# Metal2 strap 0.38 tall at yc over a row, via1 on every contact of net
proc cmp::strap {cons net yc x1 x2} {
    r m2 $x1 [expr {$yc - 0.19}] $x2 [expr {$yc + 0.19}]
    foreach c $cons {
        lassign $c x n
        if {$n eq $net} { v1 $x $yc vert }
    }
}

# contacts of net to a tap line at ytap (Metal1, the contact's width)
proc cmp::stubs {cons net yedge ytap} {
    foreach c $cons {
        lassign $c x n
        if {$n eq $net} { r m1 [expr {$x - 0.13}] [expr {min($ytap, $yedge)}] [expr {$x + 0.13}] [expr {max($ytap, $yedge)}] }
    }
}

# vertical Metal3 line 0.3 wide
proc cmp::m3v {x y1 y2} { r m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# rhigh heads: a Metal2 bar between the heads of adjacent rows, a Metal3 jump over others
proc cmp::bar {x ya yb} { r m2 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb }
proc cmp::jump {x ya yb} {
    m3v $x $ya $yb
    v2 $x $ya
    v2 $x $yb
}

# ---------------------------------------------------------------------------------------
# logic rows: NMOS diffusions hang from YN (their top), PMOS stand on YP (their bottom);
# between them a channel of Metal2 tracks (0.3 tall, 0.52 pitch), one a net, reached by
# Metal1 stubs 0.16 wide: the gate's at the pad centre, a contact's just outside its pad.
# Sources on a rail run straight to it, away from the channel.
namespace eval cmp {
    variable YVSS 44.5      ;# NMOS rail: 1.2 over the rhigh stack's last row
    variable YN 49.9        ;# under it M1, M2 (w 4) and their gate lines
    variable TP 0.52        ;# track pitch: 0.3 lines, 0.21 space beside a via's pad
    variable YT0 [expr {$YN + 0.8}]
    variable YP [expr {$YT0 + 9 * $TP + 0.8}]   ;# ten tracks
    variable YVDD
    variable track [dict create]
}
proc cmp::ty {net} {
    variable track; variable YT0; variable TP
    set ys {}
    foreach k [dict get $track $net] { lappend ys [expr {$YT0 + $TP * $k}] }
    return $ys
}

# one logic device: nf fingers from toks (see row), gate pads toward the channel (side
# "in") or away from it ("out"); x0 its first contact. Rails VDD, VSS go outward; other
# nets get a stub into the channel.
proc cmp::ldev {type w l x0 toks {pads in}} {
    variable YN; variable YP; variable YVSS; variable pins; variable YVDD
    if {$type eq "nmos"} {
        set yc [expr {$YN - $w / 2.0}]
        set side [expr {$pads eq "in" ? "t" : "b"}]
        set ytop $YN
        set ybot [expr {$YN - $w}]
        set yin $YN        ;# diffusion edge toward the channel
        set dir 1          ;# channel direction
    } else {
        set yc [expr {$YP + $w / 2.0}]
        set side [expr {$pads eq "in" ? "b" : "t"}]
        set ytop [expr {$YP + $w}]
        set ybot $YP
        set yin $YP
        set dir -1
    }
    lassign [row $type $w $l $side $x0 $yc $toks] cons fins
    set hp [expr {max($l / 2.0 - 0.02, 0.13)}]
    # contacts
    set i 0
    set nc [llength $cons]
    foreach c $cons {
        lassign $c x n
        if {$n in {VDD VSS}} {
            set yr [expr {$n eq "VSS" ? $YVSS : $YVDD}]
            if {$type eq "nmos"} {
                r m1 [expr {$x - 0.13}] $yr [expr {$x + 0.13}] [expr {$ybot + 0.2}]
            } else {
                r m1 [expr {$x - 0.13}] [expr {$ytop - 0.2}] [expr {$x + 0.13}] $yr
            }
        } else {
            if {$pads eq "in"} {
                # outside the pad of the finger beside it; nf 1 only for inner pads
                if {$i == 0} { set xs [expr {$x + $l / 2.0 + 0.19 - $hp - 0.26}] } \
                else { set xs [expr {$x - $l / 2.0 - 0.19 + $hp + 0.26}] }
            } else {
                set xs $x
            }
            lappend pins [list $n $xs [expr {$yin - $dir * 0.25}] $dir]
        }
        incr i
    }
    # gates
    if {$pads eq "in"} {
        foreach f $fins {
            lassign $f x n
            lappend pins [list $n $x [expr {$yin + $dir * 0.22}] $dir]
        }
    }
    return [list $cons $fins $ytop $ybot]
}

# draw the stubs: every pin to its net's track, via1 on the track
proc cmp::wire_channel {} {
    variable pins; variable wires; variable track
    foreach p $pins {
        lassign $p n x y dir
        if {![dict exists $track $n]} { error "no track for $n" }
        set yts [ty $n]
        set yt [expr {$dir > 0 ? [tcl::mathfunc::max {*}$yts] : [tcl::mathfunc::min {*}$yts]}]
        set y1 [expr {min($y, $yt)}]
        set y2 [expr {max($y, $yt)}]
        lappend wires [list [expr {$x - 0.08}] [expr {$x + 0.08}] [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] $n]
        r m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
        foreach yv $yts { v1 $x $yv vert }
    }
    # clashes between stubs of different nets (0.18 apart at least, pads 0.21 wide)
    set k 0
    foreach a $wires {
        lassign $a ax1 ax2 ay1 ay2 an
        foreach b [lrange $wires [expr {$k + 1}] end] {
            lassign $b bx1 bx2 by1 by2 bn
            if {$an eq $bn} continue
            if {$ax1 - 0.21 < $bx2 && $bx1 - 0.21 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                puts "CLASH $an [format %.3f $ax1] [format %.2f $ay1]..[format %.2f $ay2] with $bn [format %.3f $bx1] [format %.2f $by1]..[format %.2f $by2]"
            }
        }
        incr k
    }
}

# Metal2 tracks: each net's from its first to its last pin (plus extra x points)
proc cmp::tracks {extra} {
    variable pins; variable track
    set xs [dict create]
    foreach p $pins { dict lappend xs [lindex $p 0] [lindex $p 1] }
    foreach {n x} $extra { dict lappend xs $n $x }
    set segs {}
    dict for {n l} $xs {
        set x1 [expr {[tcl::mathfunc::min {*}$l] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$l] + 0.2}]
        foreach yt [ty $n] k [dict get $track $n] {
            r m2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
            lappend segs [list $n $k $x1 $x2]
        }
    }
    foreach a $segs {
        foreach b $segs {
            lassign $a an at ax1 ax2
            lassign $b bn bt bx1 bx2
            if {$an ne $bn && $at == $bt && $ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $an < $bn} {
                puts "TRACK CLASH $an $bn on $at"
            }
        }
    }
}

# Metal3 pin with port label
proc cmp::pin {name idx x1 y1 x2 y2} {
    r m3 $x1 $y1 $x2 $y2
    label $name c m3
    select area label
    port make $idx
    select clear
}

# a logic device mirrored about XA: contacts reversed, nets swapped side for side
proc cmp::mirror_toks {toks} {
    set sw {LN LP LP LN D1 D2 D2 D1 PP PN PN PP LNB LPB LPB LNB LN2 LP2 LP2 LN2}
    set out {}
    foreach t [lreverse $toks] {
        lappend out [expr {[dict exists $sw $t] ? [dict get $sw $t] : $t}]
    }
    return $out
}
proc cmp::span {l toks} { return [expr {(([llength $toks] - 1) / 2) * ($l + 0.38)}] }
# device and its mirror image about XA
proc cmp::ldev2 {type w l x0 toks {pads in}} {
    variable XA
    ldev $type $w $l $x0 $toks $pads
    ldev $type $w $l [expr {2 * $XA - $x0 - [span $l $toks]}] [mirror_toks $toks] $pads
}

proc cmp::draw {} {
    variable XA; variable YN; variable YP; variable YVSS; variable track; variable pins
    variable YVDD

    if {[cellname list exists comparator] eq "0"} { cellname create comparator }
    load comparator
    units microns
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # tracks, bottom up, one net a track; LN and LP side by side between two LT tracks that
    # run their whole length, so each sees LT on one side and the other on the other
    set track [dict create \
        NB 0 X1 0 LT {0 3} Y1 0 \
        ENB 1 CLKB 1 LN 1 Z1 1 \
        PB 2 CLK 2 LP 2 Z2 2 OUT 2 \
        IB 3 Q 3 \
        D1 4 D2 4 \
        LN2 5 LP2 6 CLKI 7 EN 8 LNB 9 LPB 9 QB 9]
    set YVDD [expr {$YP + 4.7}]

    # ================= preamplifier =================
    # ---- tail MNT1-4: VSS T TP T VSS T TP T VSS, two units each side of the axis
    set yT 2.6
    set x0 [expr {$XA - 2 * 4.38}]
    lassign [row nmos 2 4 t $x0 $yT {VSS NT TP NT VSS NT TP NT VSS}] cT fT
    stubs $cT VSS [expr {$yT - 0.9}] 0.6
    set yNT [gline $fT NT 4 t [expr {$yT + 1}] [expr {$yT - 1}] [expr {$XA - 10.0}]]
    strap $cT TP $yT [expr {$x0 + 4.38 - 0.3}] [expr {$x0 + 3 * 4.38 + 0.3}]

    # ---- input pair: MI1 (A, INP, PN) and MI2 (B, INN, PP) in 2-finger units
    # D ABBAABBA D: both centroids on the axis; A gates on top, B gates below
    set yP 8.8
    set toks {TP D TP}
    foreach u {A B B A A B B A} {
        if {$u eq "A"} { lappend toks INP PN INP TP } else { lappend toks INN PP INN TP }
    }
    lappend toks D TP
    set x0 [expr {$XA - 9 * 3.38}]
    lassign [row nmos 8 3 t $x0 $yP $toks {INN b}] cP fP
    ties $fP 3 b [expr {$yP + 4}] [expr {$yP - 4}]
    set yINP [gline $fP INP 3 t [expr {$yP + 4}] [expr {$yP - 4}]]
    set yINN [gline $fP INN 3 b [expr {$yP + 4}] [expr {$yP - 4}]]
    set xa [expr {$x0 - 0.3}]
    set xb [expr {$x0 + 18 * 3.38 + 0.3}]
    # straps: TP outside, PN and PP between, mirror images of each other
    strap $cP TP [expr {$yP - 2.8}] $xa $xb
    strap $cP PN [expr {$yP - 0.8}] $xa $xb
    strap $cP PP [expr {$yP + 0.8}] $xa $xb
    strap $cP TP [expr {$yP + 2.8}] $xa $xb
    # TP: tail to pair, one line each side
    foreach x [list [expr {$XA - 4.38}] [expr {$XA + 4.38}]] {
        m3v $x [expr {$yT - 0.2}] [expr {$yP + 3.0}]
        v2 $x $yT
        v2 $x [expr {$yP - 2.8}]
        v2 $x [expr {$yP + 2.8}]
    }
    # INP, INN: gate lines to the left edge on Metal2
    set xi [expr {[lindex $fP 1 0] - 1.2}]
    r m1 [expr {$xi - 0.2}] [expr {$yINP - 0.15}] [expr {$xi + 1.0}] [expr {$yINP + 0.15}]
    v1 $xi $yINP horz
    r m2 0 [expr {$yINP - 0.15}] [expr {$xi + 0.2}] [expr {$yINP + 0.15}]
    set xi [expr {[lindex $fP 3 0] - 1.2}]
    v1 $xi $yINN horz
    r m2 0 [expr {$yINN - 0.15}] [expr {$xi + 0.2}] [expr {$yINN + 0.15}]
    pin INP 3 0 [expr {$yINP - 0.5}] 1.0 [expr {$yINP + 0.5}]
    v2 0.5 $yINP
    pin INN 4 0 [expr {$yINN - 0.5}] 1.0 [expr {$yINN + 0.5}]
    v2 0.5 $yINN

    # ---- substrate ties around tail and pair
    set xl [expr {$XA - 31.6}]
    set xr [expr {$XA + 31.6}]
    set yPt 13.9
    taph p [expr {$xl - 0.15}] [expr {$xr + 0.15}] 0.6
    taph p [expr {$xl - 0.15}] [expr {$xr + 0.15}] $yPt
    tapv p $xl 0.45 [expr {$yPt + 0.15}]
    tapv p $xr 0.45 [expr {$yPt + 0.15}]

    # ---- loads ML1 (A, PN), ML2 (B, PP): D A | B B | A D, gates CM on top
    set yL 20.5
    set x0 [expr {$XA - 13.94}]
    set cL {}
    set fL {}
    foreach t {{VDD D VDD CM PN} {PP CM VDD CM PP} {PN CM VDD D VDD}} {
        lassign [row pmos 8 4 t $x0 $yL $t] c f
        set cL [concat $cL $c]
        set fL [concat $fL $f]
        set x0 [expr {$x0 + 2 * 4.38 + 0.8}]
    }
    ties $fL 4 b [expr {$yL + 4}] [expr {$yL - 4}]
    set yNt 15.6
    stubs $cL VDD [expr {$yL - 3.9}] $yNt
    set yCM [gline $fL CM 4 t [expr {$yL + 4}] [expr {$yL - 4}] [expr {$XA - 12.9}]]
    r nwell [expr {$XA - 14.8}] 14.7 [expr {$XA + 14.8}] 25.6
    taph n [expr {$XA - 14.3}] [expr {$XA + 14.3}] $yNt
    # PN, PP straps the same length, each over the other's contacts
    strap $cL PN [expr {$yL - 0.8}] [expr {$XA - 5.48}] [expr {$XA + 5.48}]
    strap $cL PP [expr {$yL + 0.8}] [expr {$XA - 5.48}] [expr {$XA + 5.48}]

    # ================= rhigh stack =================
    # rows 1.25 um apart (EXTBlock space), bodies along x, centred on the axis:
    # 0 dummy | 1-8 RC1 (A) and RC2 (B) as A B B A A B B A | 9 dummy | 10-13 RT
    set R [magic::gencell_makecell sg13g2::rhigh w 0.5 l 50.75 m 1 nx 1 bar 0 guard 0 doports 0]
    load comparator
    set yr0 26.8
    for {set k 0} {$k < 14} {incr k} {
        set y($k) [expr {$yr0 + 1.25 * $k}]
        box values [g $XA]um [g $y($k)]um [g $XA]um [g $y($k)]um
        getcell $R 90 child 0 0
    }
    set hx [expr {25.615}]       ;# head centre from the axis
    set xL [expr {$XA - $hx}]
    set xR [expr {$XA + $hx}]
    # Metal2 0.4 x 0.4 on every head (M2.d)
    for {set k 0} {$k < 14} {incr k} {
        foreach x [list $xL $xR] { r m2 [expr {$x - 0.2}] [expr {$y($k) - 0.2}] [expr {$x + 0.2}] [expr {$y($k) + 0.2}] }
    }
    # ties for the stack: lines at both ends, reaching up to the logic rail
    set xtl [expr {$XA - 26.6}]
    set xtr [expr {$XA + 26.6}]
    tapv p $xtl $yPt $YVSS
    tapv p $xtr $yPt $YVSS
    # dummies 0 and 9 to the ties
    foreach k {0 9} {
        r m1 [expr {$xtl}] [expr {$y($k) - 0.15}] [expr {$xL + 0.1}] [expr {$y($k) + 0.15}]
        r m1 [expr {$xR - 0.1}] [expr {$y($k) - 0.15}] $xtr [expr {$y($k) + 0.15}]
    }
    # RC1: CM = 1L, 1R-4R, 4L-5L, 5R-8R, 8L = PN
    jump $xR $y(1) $y(4)
    bar $xL $y(4) $y(5)
    jump $xR $y(5) $y(8)
    # RC2: CM = 2L, 2R-3R, 3L-6L, 6R-7R, 7L = PP
    bar $xR $y(2) $y(3)
    jump $xL $y(3) $y(6)
    bar $xR $y(6) $y(7)
    # CM: 1L and 2L to the loads' gate line
    bar $xL $y(1) $y(2)
    m3v $xL $yCM $y(1)
    v2 $xL $y(1)
    v2 $xL $yCM
    r m2 [expr {$xL - 0.15}] [expr {$yCM - 0.15}] [expr {$XA - 12.5}] [expr {$yCM + 0.15}]
    v1 [expr {$XA - 12.7}] $yCM horz
    # RT: 10L = NB, 10R-11R, 11L-12L, 12R-13R, 13L = NT
    bar $xR $y(10) $y(11)
    bar $xL $y(11) $y(12)
    bar $xR $y(12) $y(13)

    # PN, PP: pair, loads and RC ends up to the StrongARM's M2, M1 gates;
    # both lines the same length, both RC leads the same length
    set xPP [expr {$XA - 2.0}]
    set xPN [expr {$XA + 2.0}]
    set yG [expr {$YN - 4.29}]
    foreach x [list $xPP $xPN] {
        m3v $x [expr {$yP - 1.0}] [expr {$yG + 0.15}]
        v12 $x $yG
    }
    r m2 [expr {$xL - 0.15}] [expr {$y(8) - 0.15}] [expr {$xPN + 0.2}] [expr {$y(8) + 0.15}]
    r m2 [expr {$xL - 0.15}] [expr {$y(7) - 0.15}] [expr {$xPN + 0.2}] [expr {$y(7) + 0.15}]
    foreach yv [list [expr {$yP - 0.8}] [expr {$yL - 0.8}] $y(8)] { v2 $xPN $yv }
    foreach yv [list [expr {$yP + 0.8}] [expr {$yL + 0.8}] $y(7)] { v2 $xPP $yv }

    # NT: tail gates, RT's end and CT's top plate, down the left side
    set xNT [expr {$XA - 27.6}]
    m3v $xNT [expr {$yNT - 0.2}] [expr {$y(13) + 0.2}]
    v2 $xNT $yNT
    v2 $xNT $y(13)
    r m2 [expr {$xNT - 0.15}] [expr {$y(13) - 0.15}] [expr {$xL + 0.1}] [expr {$y(13) + 0.15}]
    r m2 [expr {$xNT - 0.15}] [expr {$yNT - 0.15}] [expr {$XA - 9.6}] [expr {$yNT + 0.15}]
    v1 [expr {$XA - 9.8}] $yNT horz
    # NB: RT's end up to the channel
    set xNB 10.5
    r m2 [expr {$xL - 0.1}] [expr {$y(10) - 0.15}] [expr {$xNB + 0.15}] [expr {$y(10) + 0.15}]
    v2 $xNB $y(10)
    m3v $xNB [expr {$y(10) - 0.2}] [expr {[lindex [ty NB] 0] + 0.2}]
    v2 $xNB [lindex [ty NB] 0]

    # ================= CT, 25 x 25 cmim over pair and loads =================
    set C [magic::gencell_makecell sg13g2::cap_cmim w 25 l 25 doports 0]
    load comparator
    set yC 13.4
    box values [g $XA]um [g $yC]um [g $XA]um [g $yC]um
    getcell $C child 0 0
    # top plate: TopMetal1 to a via stack onto NT's line
    r m6 [expr {$XA - 12.5}] [expr {$yC - 12.5}] [expr {$XA + 12.5}] [expr {$yC + 12.5}]
    r m6 [expr {$xNT - 0.8}] [expr {$yC - 1.0}] [expr {$XA - 12.0}] [expr {$yC + 1.0}]
    r m5 [expr {$xNT - 0.8}] [expr {$yC - 1.2}] [expr {$xNT + 0.8}] [expr {$yC + 0.8}]
    box values [g [expr {$xNT - 0.31}]]um [g [expr {$yC - 0.31}]]um [g [expr {$xNT + 0.31}]]um [g [expr {$yC + 0.31}]]um
    paint via5
    v4 $xNT [expr {$yC - 0.8}]
    r m4 [expr {$xNT - 0.25}] [expr {$yC - 1.05}] [expr {$xNT + 0.25}] [expr {$yC - 0.55}]
    v3 $xNT [expr {$yC - 0.8}]
    # bottom plate: VSS from the bottom rail
    r m3 [expr {$XA - 11.0}] 0.3 [expr {$XA + 11.0}] 0.9
    for {set x [expr {$XA - 10.5}]} {$x < $XA + 11} {set x [expr {$x + 1.5}]} {
        if {abs($x - $XA + 4.38) < 0.6 || abs($x - $XA - 4.38) < 0.6} continue
        v1 $x 0.6 horz
        r m2 [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 0.85
        v2 $x 0.6
    }
    foreach x [list [expr {$XA - 10.5}] [expr {$XA + 10.5}]] {
        v3 $x 0.6
        r m4 [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 0.85
        v4 $x 0.6
    }
    pin VSS 2 [expr {$XA - 3.0}] 0 [expr {$XA + 3.0}] 0.9

    # ================= logic rows =================
    taph p [expr {$xtl - 0.15}] [expr {$xtr + 0.15}] $YVSS
    r nwell [expr {$XA - 24.5}] [expr {$YP - 0.6}] [expr {$XA + 19.5}] [expr {$YVDD + 0.6}]
    taph n [expr {$XA - 24.0}] [expr {$XA + 19.0}] $YVDD

    # StrongARM, mirror-symmetric about XA: NMOS M3 M1 MT M2 M4, PMOS M9 M7 M5 | M6 M8 M10
    # MT (one finger) on the axis; M1, M2 gates away from the channel, onto PP, PN;
    # M5 over M3 (the same nets at the same x); M7, M9 outboard, so that no PMOS stub
    # runs down where M1, MT and M2 send theirs up
    ldev nmos 4 0.13 [expr {$XA - 0.255}] {LT CLKI VSS}
    ldev2 nmos 4 0.5 [expr {$XA - 2.56}] {LT PP D1 PP LT} out
    set xM3 [expr {$XA - 3.8}]
    ldev2 nmos 2 0.3 $xM3 {LN LP D1}
    ldev2 pmos 2 0.3 $xM3 {LN LP VDD}
    set x [expr {$xM3 - 1.31}]
    ldev2 pmos 1 0.13 $x {LN CLKI VDD}
    set x [expr {$x - 1.31}]
    ldev2 pmos 0.5 0.13 $x {D1 CLKI VDD}
    # M1, M2 gate lines (PN, PP land on them)
    foreach xs [list [expr {$XA - 2.56}] [expr {$XA + 0.8}]] {
        r m1 [expr {$xs + 0.21}] [expr {$YN - 4.44}] [expr {$xs + 1.55}] [expr {$YN - 4.14}]
    }
    # buffers LN -> LNB -> LN2 and LP -> LPB -> LP2, mirror images
    set x [expr {$x - 1.31}]
    ldev2 pmos 1 0.13 $x {VDD LN LNB}
    ldev2 nmos 0.5 0.13 $x {VSS LN LNB}
    set x [expr {$x - 1.31}]
    ldev2 pmos 1 0.13 $x {VDD LNB LN2}
    ldev2 nmos 0.5 0.13 $x {VSS LNB LN2}
    set xr [expr {2 * $XA - $x - 0.51}]
    # left: clock inverter, clock gating NAND, EN inverter, bias
    set x [expr {$x - 0.8 - 0.88}]
    ldev pmos 1 0.5 $x {VDD CLKB CLKI}
    ldev nmos 0.5 0.5 $x {VSS CLKB CLKI}
    set x [expr {$x - 1.31}]
    ldev pmos 1 0.13 $x {VDD EN CLKB}
    ldev nmos 1 0.13 $x {X1 EN VSS}
    set x [expr {$x - 1.31}]
    ldev pmos 1 0.13 $x {VDD CLK CLKB}
    ldev nmos 1 0.13 $x {X1 CLK CLKB}
    set xCLK [expr {$x + 0.255 + 0.6}]
    set x [expr {$x - 1.31}]
    ldev pmos 1 0.13 $x {VDD EN ENB}
    ldev nmos 0.5 0.13 $x {VSS EN ENB}
    set x [expr {$x - 1.31}]
    ldev pmos 4 0.13 $x {PB ENB IB}
    set xIB [expr {$x + 0.645 + 0.6}]
    set x [expr {$x - 1.31}]
    ldev pmos 0.5 0.13 $x {VDD EN PB}
    ldev nmos 0.5 0.13 $x {NB ENB VSS}
    set x [expr {$x - 0.8 - 4.76}]
    ldev pmos 4 2 $x {NB PB VDD PB PB}
    ldev nmos 2 4 $x {VSS NB NB}
    # right: SR latch (NAND2 -> Q, NAND3 with EN -> QB), output inverter
    set x [expr {$xr + 1.31}]
    ldev pmos 1 0.13 $x {VDD LN2 Q}
    ldev nmos 1 0.13 $x {Y1 LN2 Q}
    set x [expr {$x + 1.31}]
    ldev pmos 1 0.13 $x {VDD QB Q}
    ldev nmos 1 0.13 $x {Y1 QB VSS}
    set x [expr {$x + 1.31}]
    ldev pmos 1 0.13 $x {VDD LP2 QB}
    ldev nmos 1 0.13 $x {Z1 LP2 QB}
    set x [expr {$x + 1.31}]
    ldev pmos 1 0.13 $x {VDD Q QB}
    ldev nmos 1 0.13 $x {Z1 Q Z2}
    set x [expr {$x + 1.31}]
    ldev pmos 1 0.13 $x {VDD EN QB}
    ldev nmos 1 0.13 $x {Z2 EN VSS}
    set xEN [expr {$x + 0.255 + 0.6}]
    set x [expr {$x + 1.31}]
    ldev pmos 2 0.13 $x {VDD QB OUT}
    ldev nmos 1 0.13 $x {VSS QB OUT}
    set xOUT [expr {$x + 0.645 + 0.6}]

    wire_channel
    tracks [list NB $xNB IB $xIB CLK $xCLK EN $xEN OUT $xOUT LT [expr {$XA - 7.8}] LT [expr {$XA + 7.8}]]

    # ================= supplies and pins =================
    set H [expr {$YVDD + 1.2}]
    foreach {n x i} [list IB $xIB 7 CLK $xCLK 5 EN $xEN 6 OUT $xOUT 8] {
        set yt [lindex [ty $n] 0]
        m3v $x [expr {$yt - 0.2}] $H
        v2 $x $yt
        pin $n $i [expr {$x - 0.5}] [expr {$H - 1.0}] [expr {$x + 0.5}] $H
    }
    # VDD: the loads' n-well tie up to the logic rail and the top edge
    set xV [expr {$XA + 12.0}]
    m3v $xV [expr {$yNt - 0.2}] $H
    v12 $xV $yNt
    v12 $xV $YVDD
    pin VDD 1 [expr {$xV - 0.5}] [expr {$H - 1.0}] [expr {$xV + 0.5}] $H

    select top cell
    set bb [box values]
    select clear
    puts "comparator bbox: $bb (um)"
    save comparator
    gds write comparator.gds
}

cmp::draw
quit -noprompt
