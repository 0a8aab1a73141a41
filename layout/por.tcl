# por: power-on reset layout (design/kitreg/por.sch), Magic with the kit's generators
#
# bbox (0, 0.2) (101.29, 77.86) um (printed as "por bbox"). Ports: Metal3 on the left edge,
# x 0..1.0, 0.3 high, at the y of their channel tracks (printed as "por pin NAME y"):
#   VREF 7.1, EN_OFF 7.8, RST_N 8.5, VSS 9.2, VDD 9.9, VIN 10.6, IB 19.7
# made in the .subckt's port order VDD VSS VIN VREF EN_OFF IB RST_N.
#
# Floorplan, bottom to top:
#   y 0.3..0.5   VSS substrate-tie row (Metal1) under the whole NMOS row
#   NMOS row     the two VREF comparators' input pairs, each a column (left), then the
#                bias sinks, switches, inverters, pull-downs and Schmitt-trigger NMOS; gates up
#   channel      one Metal3 track a net (0.7 pitch); NMOS reach it on Metal2 verticals from
#                below, PMOS, resistors and capacitors on Metal4 verticals from above
#   PMOS row     one n-well, gates down, VDD n-tap row (Metal1) on top
#   resistors    three rhigh rows of equal units (R1 | R4/R5 | R2/R3), the cmim C1 over R1
#                and C2 over R2/R3 (Metal5 bottom plates on VSS shield the rows below)

namespace eval por {
    variable cells [dict create]
    variable trk   [dict create]   ;# net -> track y
    variable tx    [dict create]   ;# net -> x of the connections on its track
    variable m4x   {}              ;# x of the Metal4 verticals through the PMOS row's height
    variable pmosx {}              ;# x extent of the PMOS row
    # channel: tracks from the bottom; nets of the NMOS row alone low, of the PMOS row high
    variable nets {T1 T2 QNM VREF EN_OFF RST_N VSS VDD VIN NB A1 DB1 TAPO RB1 QB NOK1
                   A2 DB2 TAPV NOK2 Q IB QPM}
    variable Y0 5.0        ;# lowest track
    variable TP 0.7        ;# track pitch: 0.3 line, 0.4 via pads
    variable NT 3.75       ;# NMOS diffusion top edge (row line)
    variable PB 21.6       ;# PMOS diffusion bottom edge (row line)
    variable YNT 26.6      ;# n-tap row centre
    variable YR 30.5       ;# resistor rows: bottom contact centre
    variable P 0.98        ;# rhigh unit pitch of the generator's nx rows
}

# 5 nm grid
proc por::g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc por::r {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc por::sq {layer x y h} {
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# vias: one 0.19 cut in a 0.2 square; Metal1 pad 0.3, upper pads 0.4 (min area 0.144)
proc por::v1 {x y} { sq m1 $x $y 0.15; sq m2 $x $y 0.2; sq via1 $x $y 0.1 }
proc por::v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.2; sq via2 $x $y 0.1 }
proc por::v3 {x y} { sq m3 $x $y 0.2; sq m4 $x $y 0.2; sq via3 $x $y 0.1 }
proc por::v4 {x y} { sq m4 $x $y 0.2; sq m5 $x $y 0.2; sq via4 $x $y 0.1 }
proc por::stack {x y} { v1 $x $y; v2 $x $y; v3 $x $y }

# kit device cell, made once a session
proc por::dev {type args} {
    variable cells
    set key "$type $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return [dict get $cells $key]
}
proc por::place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# a connection of net at x to its track: Metal2 from below (y) or Metal4 from above (y)
proc por::up {net x y} {
    variable trk; variable tx
    set yt [dict get $trk $net]
    r m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    v2 $x $yt
    dict lappend tx $net $x
}
proc por::down {net x y} {
    variable trk; variable tx; variable m4x
    set yt [dict get $trk $net]
    r m4 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    v3 $x $yt
    dict lappend tx $net $x
    lappend m4x [list $x $y $net]
}

# one MOS finger, diffusion centre x, row line (NMOS: diffusion top NT, gate contact up;
# PMOS: diffusion bottom PB, gate contact down); left/right contacts and gate on nets.
# Contacts of the row's supply (VSS / VDD) drop on Metal1 to the tie row; every other
# terminal fans out to its own Metal2 (NMOS) or Metal4 (PMOS) vertical, 0.7 apart.
proc por::mos {kind w l x left gate right} {
    variable NT; variable PB; variable YNT
    set n [string match *nmos $kind]
    if {$n} {
        set yd [expr {$NT - $w / 2.0}]
        set c [dev sg13_$kind w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 \
                   viagate 0 viasrc 0 viadrn 0 doports 0]
        place $c $x [expr {$yd + 0.095}]
    } else {
        set yd [expr {$PB + $w / 2.0}]
        set c [dev sg13_$kind w $w l $l nf 1 m 1 topc 0 botc 1 guard 0 \
                   viagate 0 viasrc 0 viadrn 0 doports 0]
        place $c $x [expr {$yd - 0.095}]
    }
    set dt [expr {$yd + $w / 2.0}]
    set db [expr {$yd - $w / 2.0}]
    set cs [expr {$l / 2.0 + 0.19}]            ;# contact centre from the gate centre
    set fo [expr {max($cs, 0.7)}]              ;# fan-out from the gate centre
    set gh [expr {max($l / 2.0 - 0.02, 0.13)}] ;# gate pad half length
    foreach side {-1 1} net [list $left $right] {
        set xc [expr {$x + $side * $cs}]
        set xf [expr {$x + $side * $fo}]
        if {$n && $net eq "VSS"} {
            r m1 [expr {$xc - 0.13}] 0.27 [expr {$xc + 0.13}] [expr {$db + 0.2}]
        } elseif {!$n && $net eq "VDD"} {
            r m1 [expr {$xc - 0.13}] [expr {$dt - 0.2}] [expr {$xc + 0.13}] [expr {$YNT + 0.13}]
        } elseif {$n} {
            set yv [expr {$dt - 0.2}]
            r m1 [expr {min($xc, $xf) - 0.15}] [expr {$yv - 0.15}] \
                 [expr {max($xc, $xf) + 0.15}] [expr {$yv + 0.15}]
            v1 $xf $yv
            up $net $xf $yv
        } else {
            set yv [expr {$db + 0.2}]
            r m1 [expr {min($xc, $xf) - 0.15}] [expr {$yv - 0.15}] \
                 [expr {max($xc, $xf) + 0.15}] [expr {$yv + 0.15}]
            stack $xf $yv
            down $net $xf $yv
        }
    }
    # gate pad widened to 0.3 for the via
    if {$n} {
        set yg [expr {$dt + 0.29}]
        r m1 [expr {$x - $gh}] [expr {$dt + 0.14}] [expr {$x + $gh}] [expr {$dt + 0.44}]
        v1 $x $yg
        up $gate $x $yg
    } else {
        set yg [expr {$db - 0.29}]
        r m1 [expr {$x - $gh}] [expr {$db - 0.44}] [expr {$x + $gh}] [expr {$db - 0.14}]
        stack $x $yg
        down $gate $x $yg
    }
    return [expr {$fo + 0.2}]
}

# a row of fingers left to right from x0, 0.35 between their fan-outs; returns the end x
proc por::row {kind x0 devs} {
    set x $x0
    foreach d $devs {
        lassign $d w l left gate right
        set he [expr {max($l / 2.0 + 0.34, max($l / 2.0 + 0.19, 0.7) + 0.2)}]
        set x [expr {$x + $he}]
        mos $kind $w $l $x $left $gate $right
        set x [expr {$x + $he + 0.35}]
    }
    return $x
}

# an input pair (l 20): M7 (w 0.3, gate ga, drain da) over M8 (w 0.6, gate gb, drain db) in
# one column, one orientation, sources on the tail T: their gates' centres share one x and
# lie 1.45 apart in y. M8 is one w 0.6 finger as in the schematic: two w 0.3 units (LVS
# merges them) simulate another offset through the narrow-width effect (por_rise 0.947 V
# at ff and 1.066 V at ss, extracted, with the split)
proc por::pair {xc tail ga da gb db} {
    variable NT
    set cs 10.19
    set ws {0.3 0.6}
    set dts [list $NT [expr {$NT - 0.3 - 0.85}]]   ;# diffusion tops: pitch w above + 0.85
    foreach w $ws dt $dts {
        set c [dev sg13_lv_nmos w $w l 20 nf 1 m 1 topc 1 botc 0 guard 0 \
                   viagate 0 viasrc 0 viadrn 0 doports 0]
        place $c $xc [expr {$dt - $w / 2.0 + 0.095}]
        # gate pad widened to 0.3; contact pads level with the contacts' top, 0.21 below it
        r m1 [expr {$xc - 9.98}] [expr {$dt + 0.14}] [expr {$xc + 9.98}] [expr {$dt + 0.44}]
        v1 [expr {$xc - $cs}] [expr {$dt - 0.22}]
    }
    lassign $dts ta tb
    # M7: drain at its contact, gate 3 right of the centre
    v1 [expr {$xc + $cs}] [expr {$ta - 0.22}]
    v1 [expr {$xc + 3.0}] [expr {$ta + 0.29}]
    # M8: drain 0.7 out (past M7's drain pad), gate 3 left of the centre
    r m1 [expr {$xc + $cs - 0.15}] [expr {$tb - 0.37}] [expr {$xc + $cs + 0.85}] [expr {$tb - 0.07}]
    v1 [expr {$xc + $cs + 0.7}] [expr {$tb - 0.22}]
    v1 [expr {$xc - 3.0}] [expr {$tb + 0.29}]
    up $tail [expr {$xc - $cs}] [expr {$tb - 0.22}]
    up $da [expr {$xc + $cs}] [expr {$ta - 0.22}]
    up $db [expr {$xc + $cs + 0.7}] [expr {$tb - 0.22}]
    up $ga [expr {$xc + 3.0}] [expr {$ta + 0.29}]
    up $gb [expr {$xc - 3.0}] [expr {$tb + 0.29}]
    return [expr {$xc + $cs + 0.9}]
}

# a row of n rhigh units of length l from x0 (first unit's centre), bottom contact at YR;
# returns the units' x and the two contact rows' y
proc por::rrow {l n x0} {
    variable P; variable YR
    set c [dev rhigh w 0.5 l $l nx $n m 1 guard 0 bar 0 vias 0 doports 0]
    set h [expr {$l / 2.0 + 0.28}]
    place $c [expr {$x0 + ($n - 1) * $P / 2.0}] [expr {$YR + $h}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x0 + $i * $P}] }
    return [list $xs $YR [expr {$YR + 2 * $h}]]
}

# one leg in series: links alternate top, bottom; link k joins units k and k+1 on Metal2
# at off from the contact row (0.6 one leg, 1.3 the other leg: Metal1 stubs of the far
# leg pass under the near leg's links). Returns the free ends {x y side}.
proc por::leg {xs yb yt off} {
    set n [llength $xs]
    for {set k 0} {$k < $n - 1} {incr k} {
        set s [expr {$k % 2 ? -1 : 1}]
        set yc [expr {$s > 0 ? $yt : $yb}]
        set yl [expr {$yc + $s * $off}]
        foreach x [lrange $xs $k [expr {$k + 1}]] {
            r m1 [expr {$x - 0.15}] [expr {min($yc, $yl) - 0.08}] [expr {$x + 0.15}] [expr {max($yc, $yl) + 0.08}]
            v1 $x $yl
        }
        r m2 [expr {[lindex $xs $k] - 0.2}] [expr {$yl - 0.15}] [expr {[lindex $xs $k+1] + 0.2}] [expr {$yl + 0.15}]
    }
    set last [expr {$n % 2 ? 1 : -1}]
    return [list [list [lindex $xs 0] $yb -1] [list [lindex $xs end] [expr {$last > 0 ? $yt : $yb}] $last]]
}

# a free end to its net's track: Metal1 out 2.0 past the links, stack to Metal4, down
proc por::rend {end net} {
    lassign $end x yc s
    set ye [expr {$yc + $s * 2.0}]
    r m1 [expr {$x - 0.15}] [expr {min($yc, $ye) - 0.08}] [expr {$x + 0.15}] [expr {max($yc, $ye) + 0.08}]
    stack $x $ye
    down $net $x $ye
}

# cmim: top plate (first net) by a TopMetal1 tab to its own Metal5 pad 1.8 below the
# plate, bottom plate (second net) by via4 at the plate's corner; both down on Metal4
proc por::mim {w x y top bot} {
    set c [dev cap_cmim w $w l $w]
    place $c $x $y
    set h [expr {$w / 2.0 + 0.6}]          ;# Metal5 plate half side
    set xq [expr {$x - $h + 1.2}]
    set yq [expr {$y - $h - 1.8}]
    r m6 [expr {$xq - 0.9}] [expr {$yq - 0.9}] [expr {$xq + 0.9}] [expr {$y - $h + 2.0}]
    r m5 [expr {$xq - 0.8}] [expr {$yq - 0.8}] [expr {$xq + 0.8}] [expr {$yq + 0.8}]
    sq via5 $xq $yq 0.5
    v4 $xq $yq
    down $top $xq $yq
    set xb [expr {$x + $h - 1.0}]
    set yb [expr {$y - $h + 1.0}]
    v4 $xb $yb
    down $bot $xb $yb
}

proc por::draw {} {
    variable nets; variable trk; variable tx; variable Y0; variable TP; variable NT
    variable PB; variable YNT; variable YR; variable P; variable m4x; variable pmosx

    cellname create por
    load por
    units microns
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    set i 0
    foreach n $nets { dict set trk $n [expr {$Y0 + $i * $TP}]; incr i }

    # ---------------- NMOS row ----------------
    # comparator pairs: M7 over M8, M14 over M15
    set x [pair 12.1 T1 VREF A1 TAPO DB1]
    set x [pair [expr {$x + 10.79}] T2 VREF A2 TAPV DB2]
    # M3 M4 M5 (the NB mirror, side by side), M11 (hysteresis switch), M13 M19 (NOK
    # inverters), M22 M23 (pull-downs on Q), M28 (output), M34 M35 M36 (Schmitt trigger)
    set x [row lv_nmos [expr {$x + 0.4}] {
        {1 4 VSS NB NB} {1 4 VSS NB T1} {1 4 VSS NB T2}
        {1 0.13 VSS QB RB1} {0.5 0.13 VSS A1 NOK1} {0.5 0.13 VSS A2 NOK2}
        {1 0.13 VSS NOK1 Q} {1 0.13 VSS NOK2 Q} {0.5 0.13 VSS QB RST_N}
        {0.5 0.13 QNM Q QB} {0.5 0.13 VSS Q QNM} {0.3 1 QNM QB VDD}}]
    # M24, the thick-oxide EN_OFF pull-down, 1.5 beyond the thin devices
    set xn [row hv_nmos [expr {$x + 1.5}] {{1 0.45 VSS EN_OFF Q}}]
    # substrate ties under the row (N+ within 4 um)
    r m1 0.35 0.27 [expr {$xn + 0.1}] 0.53
    r psd 0.33 0.25 [expr {$xn + 0.12}] 0.55
    r psc 0.45 0.32 [expr {$xn}] 0.48
    # VSS tie row to its track
    v1 0.6 0.4
    up VSS 0.6 0.4

    # ---------------- PMOS row ----------------
    # one n-well: M33 M25 M26 (Schmitt trigger), M27 (output), M12 M18 (NOK inverters),
    # M9/M10 and M16/M17 (comparator loads), M6 M1 M2 (IB mirror, the diode in the middle);
    # from x 36 on, clear of the resistors' and capacitors' Metal4 verticals
    set xp0 36.0
    set xp1 [row lv_pmos $xp0 {
        {0.3 1 QPM QB VSS} {1 0.13 VDD Q QPM} {1 0.13 QPM Q QB} {1 0.13 VDD QB RST_N}
        {0.5 0.13 VDD A1 NOK1} {0.5 0.13 VDD A2 NOK2}
        {2 1 VDD DB1 DB1} {2 1 VDD DB1 A1} {2 1 VDD DB2 DB2} {2 1 VDD DB2 A2}
        {4 1 VDD IB Q} {4 1 VDD IB IB} {1 1 VDD IB NB}}]
    set pmosx [list $xp0 $xp1]
    r nwell [expr {$xp0 - 1.5}] [expr {$PB - 0.6}] [expr {$xp1 + 0.6}] [expr {$YNT + 0.6}]
    r m1 [expr {$xp0 - 1.05}] [expr {$YNT - 0.13}] [expr {$xp1 + 0.1}] [expr {$YNT + 0.13}]
    r nsd [expr {$xp0 - 1.07}] [expr {$YNT - 0.15}] [expr {$xp1 + 0.12}] [expr {$YNT + 0.15}]
    r nsc [expr {$xp0 - 0.95}] [expr {$YNT - 0.08}] [expr {$xp1}] [expr {$YNT + 0.08}]
    # VDD down to its track 0.8 left of the first PMOS (its fan 0.2 in)
    stack [expr {$xp0 - 0.8}] $YNT
    down VDD [expr {$xp0 - 0.8}] $YNT

    # ---------------- resistors ----------------
    # R1 (Q to VSS, 1353 um): 30 units of 45.1 in series, Metal1 links
    lassign [rrow 45.1 30 1.23] xs1 yb1 yt1
    for {set k 0} {$k < 29} {incr k} {
        set yc [expr {$k % 2 ? $yb1 : $yt1}]
        r m1 [expr {[lindex $xs1 $k] - 0.23}] [expr {$yc - 0.08}] [expr {[lindex $xs1 $k+1] + 0.23}] [expr {$yc + 0.08}]
    }
    rend [list [lindex $xs1 0] $yb1 -1] Q
    rend [list [lindex $xs1 end] $yb1 -1] VSS

    # R4 (VIN to TAPV, 1563 um) and R5 (TAPV to VSS, 445 um): 35 + 10 units of 44.6
    # (1561 and 446 um), one row; R5's units 4 or 5 apart, mirrored about the middle
    # unit, so both legs share one centroid and the ratio holds over gradients
    set x0 32.2
    lassign [rrow 44.6 45 $x0] xs45 yb45 yt45
    set u5 {2 6 11 15 20 24 29 33 38 42}
    set a {}
    set b {}
    for {set i 0} {$i < 45} {incr i} {
        if {$i in $u5} { lappend b [lindex $xs45 $i] } else { lappend a [lindex $xs45 $i] }
    }
    lassign [leg $a $yb45 $yt45 0.6] e4a e4b
    lassign [leg $b $yb45 $yt45 1.3] e5a e5b
    rend $e4a VIN
    rend $e4b TAPV
    rend $e5b TAPV
    rend $e5a VSS

    # R2 (VDD to TAPO, 298 um) and R3 (TAPO to RB1, 380 um): 11 + 14 units of 27.1
    # (298.1 and 379.4 um), interleaved symmetrically about R2's middle unit
    set x0 [expr {[lindex $xs45 end] + 2.2}]
    lassign [rrow 27.1 25 $x0] xs23 yb23 yt23
    set u2 {1 3 5 8 10 12 14 16 19 21 23}
    set a {}
    set b {}
    for {set i 0} {$i < 25} {incr i} {
        if {$i in $u2} { lappend b [lindex $xs23 $i] } else { lappend a [lindex $xs23 $i] }
    }
    lassign [leg $a $yb23 $yt23 0.6] e3a e3b
    lassign [leg $b $yb23 $yt23 1.3] e2a e2b
    rend $e2a VDD
    rend $e2b TAPO
    rend $e3a TAPO
    rend $e3b RB1

    # ---------------- capacitors over the rows ----------------
    # C1 (Q, 23 x 23) over R1; C2 (TAPO, 6 x 6) over R2/R3
    mim 23 15.0 [expr {$yt1 - 14.0}] Q VSS
    mim 6 [expr {[lindex $xs23 12] + 2.0}] [expr {$yt23 - 6.0}] TAPO VSS

    # ---------------- channel tracks and pins ----------------
    set pins {VDD VSS VIN VREF EN_OFF IB RST_N}
    foreach n $nets {
        set yt [dict get $trk $n]
        set xs [dict get $tx $n]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$n in $pins} { set xa 0 }
        r m3 $xa [expr {$yt - 0.15}] $xb [expr {$yt + 0.15}]
    }
    set i 1
    foreach n $pins {
        set yt [dict get $trk $n]
        r m3 0 [expr {$yt - 0.15}] 1.0 [expr {$yt + 0.15}]
        box values 0um [g [expr {$yt - 0.15}]]um 1um [g [expr {$yt + 0.15}]]um
        label $n c m3
        select area label
        port make $i
        select clear
        puts "por pin $n y [g $yt]"
        incr i
    }

    # Metal4 verticals of the resistors and capacitors must clear the PMOS row's fans
    lassign $pmosx pa pb
    foreach v $m4x {
        lassign $v x y net
        if {$y > $YNT && $x > $pa - 0.5 && $x < $pb + 0.5} {
            puts "por: WARNING Metal4 of $net at x $x crosses the PMOS row"
        }
    }

    select top cell
    puts "por bbox: [box values]"
    select clear
    gds write por.gds
}

por::draw
quit -noprompt
