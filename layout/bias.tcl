# bias: kitreg's bias block, every device of design/kitreg/bias.sch from the kit's generators
#
# bbox (0, 0) (196.3, 79.82) um
# pins: Metal3, 0.4 x 1.5 on the bottom edge (y 0-1.5), the feet of the spine's columns;
#   centres x: EN 128.85, EN_OFF 129.65, EN_VIN 130.45, VREF 131.25, IB_EA 132.05,
#   IB_DAC 132.85, IB_CMP 133.65, IB_POR 134.45, VIN 146.45, VSS 147.25
#
# Plan, bottom to top: three rows of l = 8 mirror fingers (L3, L2, L1); the w = 10 row N1 (M35,
# the beta multiplier's M8/M9 with M16 either side, then the small NMOS and M32/M33); the
# PMOS row in one VIN n-well. Between the rows, channels of Metal2 straps: a row's sources and
# drains drop on Metal1 to the straps below it, its gates rise to the straps above; a tie line
# runs through each channel between the two, and N1 has tie strips across the row between its
# groups (every N+ within 10 um of a tie). Nets that leave a channel climb the Metal3 spine
# right of the rows; the resistors stand in one band right of the spine, leads above them;
# the MIM capacitors lie over the rows' right end, tabs on Metal5/TopMetal1 to their columns.
#
# Matching:
#   M8 (4 fingers) and M9 (32): one row, M9 in groups of 8, 8 + 8, 8 fingers with an M8 pair
#     between groups, so both centroids are the row's centre; M16's pairs at the two ends
#     (M16 copies M8), a shorted dummy beyond each; tie strips between the groups.
#   PMOS mirrors: M6/M7, M36/M37, M23/M23B in pairs on a shared VIN source, M30/M31 on a
#     shared TAIL; NMOS mirrors interdigitated: M24 among M26 (rows L1, L2), M24B among M27
#     with M28 at its centre (L3).
#   R (XR3) and R_u (XR4-XR12): one rppd row of twelve 51 um units, D U U U U R U U U U U D,
#     the dummies shorted to VSS; the R_u chain joined end to end, over R on Metal2.
#   rhigh R1 (5 x 67.6 um), RSS (6 x 66.665), R2 (14 x 72.43): generator segments in series.
#   C1, C2 (the start-up latch's) over the PMOS row beside M12-M14, M15 below them; XCEN, C3,
#     CSS in the same column.

namespace eval bias {
    variable cells [dict create]
    variable PT 0.65          ;# strap pitch in a channel
    variable CP 0.8           ;# spine column pitch, Metal3 0.4 wide
    variable RP 1.25          ;# resistor pitch: EXTBlock 0.35 apart (EXTB.b)
}

proc bias::g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc bias::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# vias centred at (x, y); the kit's procs read internal units
proc bias::vdraw {proc x y w h args} {
    box values [g [expr {$x - $w / 2.0}]]um [g [expr {$y - $h / 2.0}]]um \
        [g [expr {$x + $w / 2.0}]]um [g [expr {$y + $h / 2.0}]]um
    units internal
    $proc {*}$args
    units microns
}
proc bias::v1 {x y {w 0.2} {h 0.2}} { vdraw sg13g2::via1_draw $x $y $w $h vert 2 }
proc bias::v2 {x y} { vdraw sg13g2::via2_draw $x $y 0.2 0.2 }
# Metal1 to Metal3, Metal2 0.5 square (M2.d)
proc bias::v12 {x y} {
    v1 $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    v2 $x $y
}
proc bias::v3 {x y} { vdraw sg13g2::via3_draw $x $y 0.4 0.4 }
proc bias::v4 {x y} { vdraw sg13g2::via4_draw $x $y 0.4 0.4 }

# a kit cell, made once a session
proc bias::make {gen args} {
    variable cells
    set key "$gen $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$gen {*}$args]
    }
    return [dict get $cells $key]
}

# one MOS finger, gate contact t(op) or b(ottom), no vias: wired by hand
proc bias::fet {kind w l side} {
    make sg13_$kind w $w l $l nf 1 m 1 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] \
        guard 0 viagate 0 viasrc 0 viadrn 0 doports 0
}

# a cell with its origin at (x, y); a finger's diffusion centre sits 0.095 off its origin,
# away from its gate contact
proc bias::place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# ---------------------------------------------------------------- rows
# tokens: a contact's net; a finger {gate w l side} (gate D: a shorted dummy); | a break.
# Fingers share the contacts between them (pitch l + 0.38); all tops at ytop.
proc bias::row {kind x0 ytop toks} {
    set x $x0
    set cons {}
    set fins {}
    set curw ""
    set wm [row_wmax $toks]
    set yb [expr {$ytop - $wm}]
    foreach t $toks {
        if {$t in {| ||}} {
            set x [expr {$x + ($t eq "|" ? 0.8 : 1.9)}]
            set curw ""
        } elseif {$t eq "T"} {
            # substrate tie across the row, 0.45 from the diffusion either side; its
            # Metal1 drops to the channel's tie like a VSS contact
            set xt [expr {$x + 0.8}]
            rect hvpsd [expr {$xt - 0.2}] $yb [expr {$xt + 0.2}] $ytop
            rect hvpsc [expr {$xt - 0.08}] [expr {$yb + 0.2}] [expr {$xt + 0.08}] [expr {$ytop - 0.2}]
            rect m1 [expr {$xt - 0.13}] $yb [expr {$xt + 0.13}] [expr {$ytop - 0.12}]
            lappend cons [list $xt VSS $wm]
            set x [expr {$x + 1.6}]
            set curw ""
        } elseif {[llength $t] == 4} {
            lassign $t gate w l side
            set xf [expr {$x + $l / 2.0 + 0.19}]
            set yc [expr {$ytop - $w / 2.0}]
            set d [expr {$side eq "t" ? 0.095 : -0.095}]
            place [fet $kind $w $l $side] $xf [expr {$yc + $d}]
            lappend fins [list $xf $gate $l $w $side]
            # the contact left of the finger takes its width if it has none yet
            set last [lindex $cons end]
            if {[lindex $last 2] eq ""} { lset cons end 2 $w }
            set curw $w
            set x [expr {$x + $l + 0.38}]
        } else {
            lappend cons [list $x $t $curw]
        }
    }
    return [list $cons $fins]
}

proc bias::row_nets {toks} {
    set sd {}
    set gt {}
    foreach t $toks {
        if {$t in {| || T}} continue
        if {[llength $t] == 4} {
            set gnet [lindex $t 0]
            if {$gnet ne "D" && $gnet ni $gt} { lappend gt $gnet }
        } elseif {$t ni $sd} { lappend sd $t }
    }
    return [list $sd $gt]
}

proc bias::row_wmax {toks} {
    set m 0
    foreach t $toks { if {[llength $t] == 4} { set m [expr {max($m, [lindex $t 1])}] } }
    return $m
}

proc bias::row_len {toks} {
    set x 0
    foreach t $toks {
        if {$t eq "|"} { set x [expr {$x + 0.8}] } elseif {$t eq "||"} { set x [expr {$x + 1.9}] } elseif {$t eq "T"} { set x [expr {$x + 1.6}] } elseif {[llength $t] == 4} {
            set x [expr {$x + [lindex $t 2] + 0.38}]
        }
    }
    return $x
}

# the mirror rows: a drain list d0 (one finger) then pairs, sources VSS between
proc bias::mirror {gate dlist {single 1}} {
    set f [list $gate 1 8 t]
    set toks {}
    if {$single} { lappend toks [lindex $dlist 0] $f; set dlist [lrange $dlist 1 end] }
    lappend toks VSS
    foreach d $dlist { lappend toks $f $d $f VSS }
    return $toks
}

# ---------------------------------------------------------------- the block
proc bias::draw {} {
    variable PT; variable CP; variable RP

    if {[cellname list exists bias] ne "0"} { cellname delete bias }
    file delete -force bias.mag
    load bias -silent
    units microns

    # ----- the rows, bottom to top
    set f10 {VN 10 1 t}
    set m9g {}
    foreach _ {1 2 3 4} { lappend m9g $f10 VP $f10 RS }
    set N1 [concat \
        {VR {OA 10 1 t} G2 {OA 10 1 t} VR T} \
        {VSS {D 10 1 b} VSS} [list $f10 X $f10 VSS T] \
        RS $m9g T VSS [list $f10 VN $f10 VSS] T RS $m9g T RS $m9g T VSS [list $f10 VN $f10 VSS] T RS $m9g T \
        VSS [list $f10 X $f10 VSS] {{D 10 1 b} VSS T} \
        {ENB1 {EN 4 0.45 t} VSS T} \
        {VSS {ENB1 0.5 0.45 t} SN {ENB1 0.5 0.45 t} EN1} \
        {|| SN {EN1 0.3 4 t} VIN ||} \
        {EN_OFF {EN1 0.5 0.45 t} VSS |} \
        {VN {EN1 1 0.45 t} SI {X 1 0.45 t} VP |} \
        {Y {X 0.5 0.45 t} VSS |} \
        {VSS {X 0.5 0.45 t} EN_VIN {EN_OFF 0.5 0.45 t} VSS |} \
        {NO {EN_OFF 1 0.45 t} VSS {EN_OFF 1 0.45 t} NOC |} \
        {VN {EN_OFF 1 0.45 t} VSS {EN_OFF 1 0.45 t} OA |} \
        {DA {DA 1 8 t} VSS {DA 1 8 t} OA}]
    # M24 (NO) among M26 (IB_EA); M24B (NOC) among M27 (IB_CMP) and M28 (IB_POR), M28 at
    # L3's centre between M24B's pairs, one pair of M27 at L2's end
    set L1 [mirror NO {NO IB_EA IB_EA NO IB_EA IB_EA IB_EA}]
    set L2 [concat [mirror NO {IB_EA IB_EA NO IB_EA IB_EA IB_EA} 0] | [mirror NOC {IB_CMP} 0]]
    set L3 [mirror NOC {NOC IB_CMP IB_CMP NOC IB_POR NOC IB_CMP IB_CMP}]
    set P [concat \
        {G2 {G2 4 4 t} VIN {G2 4 4 t} IB_DAC |} \
        {VP {VP 4 4 t} VIN {VP 4 4 t} VN |} \
        {NO {VP 2 4 t} VIN {VP 2 4 t} NOC |} \
        {TAIL {VP 1 4 t} VIN |} \
        {DA {VREF 1 10 t} TAIL {VR 1 10 t} OA |} \
        {VIN {ENB1 1 0.45 t} SP {ENB1 1 0.45 t} EN1 |} \
        {EN_OFF {EN1 1 0.45 t} VIN {EN1 1 0.45 t} VP |} \
        {X {EN1 1 0.45 t} VIN ||} \
        {SP {EN1 0.3 4 t} VSS ||} \
        {Y {X 1 0.45 t} VIN |} \
        {ENVP {X 2 0.45 t} NA {EN_OFF 2 0.45 t} VIN |} \
        {X {Y 0.5 40 t} VIN}]
    set rows [list L3 hv_nmos $L3 L2 hv_nmos $L2 L1 hv_nmos $L1 N1 hv_nmos $N1 P hv_pmos $P]

    # channels, bottom to top: gates of the row below, ties, sources and drains of the row above
    # (a contact on the tie's own net drops onto the tie)
    set chans {
        {c0 {} {VSS} L3}
        {c1 L3 {VSS} L2}
        {c2 L2 {VSS} L1}
        {c3 L1 {VSS} N1}
        {c4 N1 {VSS VIN} P}
        {c5 P {VIN} {}}
    }
    foreach {name kind toks} $rows {
        set rt($name) $toks
        lassign [row_nets $toks] rsd($name) rgt($name)
    }

    # ----- heights
    set x0 2.0
    set ntrack [dict create]
    foreach ch $chans {
        lassign $ch cn below ties above
        set c [expr {$below eq "" ? 0.0 : $ytop($below) + 0.84}]
        set gtr {}
        if {$below ne ""} {
            foreach n $rgt($below) {
                lappend gtr [list $n [expr {$c + 0.15}]]
                set c [expr {$c + $PT}]
                dict incr ntrack $n
            }
        }
        set tl {}
        set ty [expr {$c + 0.45}]
        foreach t $ties {
            lappend tl [list $t $ty]
            set ty [expr {$ty + 1.9}]
        }
        set c [expr {[lindex $tl end 1] + 0.1}]
        set str {}
        set tnet [lindex $ties end]
        if {$above ne ""} {
            set c [expr {$c + 0.35}]
            foreach n $rsd($above) {
                if {$n eq $tnet} continue
                lappend str [list $n [expr {$c + 0.15}]]
                set c [expr {$c + $PT}]
                dict incr ntrack $n
            }
            set ybot [expr {$c + 0.45}]
            set ytop($above) [expr {$ybot + [row_wmax $rt($above)]}]
        }
        set chan($cn) [list $gtr $tl $str $tnet]
    }
    # the n-well: from the lower VIN tie to 0.82 over the top tie
    set yTop [expr {[lindex [lindex $chan(c5) 1] end 1] + 0.82}]

    # ----- draw the rows
    set xmax 0
    foreach {name kind toks} $rows {
        lassign [row $kind $x0 $ytop($name) $toks] cons($name) fins($name)
        set xmax [expr {max($xmax, $x0 + [row_len $toks])}]
        # dummies: gate and both contacts on one Metal1 bar under the row
        set yb [expr {$ytop($name) - [row_wmax $toks]}]
        foreach f $fins($name) {
            lassign $f x gnet l w side
            if {$gnet ne "D"} continue
            rect m1 [expr {$x - $l / 2.0 - 0.32}] [expr {$yb - 0.30}] [expr {$x + $l / 2.0 + 0.32}] [expr {$yb + 0.22}]
        }
    }

    # ----- which nets climb the spine: more than one strap, a port, a resistor or capacitor
    set ports {VIN VSS VREF EN EN_VIN IB_EA IB_DAC IB_CMP IB_POR EN_OFF}
    set order {EN EN_OFF EN_VIN VREF IB_EA IB_DAC IB_CMP IB_POR ENB1 EN1 X Y VP VN RS VR G2 OA DA NO NOC ENVP TAIL SP SN SI NA VIN VSS}
    set passive {ENB1 X Y OA EN_VIN RS VR EN ENVP}
    set spine {}
    foreach n $order {
        if {$n in $ports || $n in $passive || [dict exists $ntrack $n] && [dict get $ntrack $n] > 1} {
            lappend spine $n
        }
    }
    set Xs [expr {$xmax + 2.0}]
    set i 0
    foreach n $spine {
        set col($n) [expr {$Xs + $i * $CP}]
        set ylo($n) 1e9
        set yhi($n) -1e9
        incr i
    }
    proc ::bias::reach {n y} {
        upvar ylo ylo yhi yhi
        set ylo($n) [expr {min($ylo($n), $y)}]
        set yhi($n) [expr {max($yhi($n), $y)}]
    }
    set Xe [expr {$Xs + ($i - 1) * $CP}]

    # ----- channels: straps, ties, drops
    foreach ch $chans {
        lassign $ch cn below ties above
        lassign $chan($cn) gtr tl str tnet
        # gates of the row below: one rise from each run of fingers on one gate
        if {$below ne ""} {
            set runs {}
            foreach f $fins($below) {
                lassign $f x gnet l
                if {$gnet eq "D"} continue
                if {[llength $runs] && [lindex $runs end 0] eq $gnet && [lindex $runs end 3] eq "open"} {
                    lset runs end 2 [expr {$x + $l / 2.0 - 0.02}]
                } else {
                    if {[llength $runs]} { lset runs end 3 closed }
                    lappend runs [list $gnet [expr {$x - $l / 2.0 + 0.02}] [expr {$x + $l / 2.0 - 0.02}] open $x]
                }
            }
            set yt $ytop($below)
            foreach r $runs {
                lassign $r gnet x1 x2 _ xf
                rect m1 $x1 [expr {$yt + 0.14}] $x2 [expr {$yt + 0.44}]
                set ty [lindex [lsearch -inline -index 0 $gtr $gnet] 1]
                rect m1 [expr {$xf - 0.13}] [expr {$yt + 0.3}] [expr {$xf + 0.13}] [expr {$ty + 0.15}]
                v1 $xf $ty
                lappend pts($cn,$gnet) $xf
            }
        }
        # sources and drains of the row above
        if {$above ne ""} {
            set yt $ytop($above)
            foreach c $cons($above) {
                lassign $c x n w
                set ym [expr {$yt - $w / 2.0}]
                if {$n eq $tnet} {
                    set ty [lindex $tl end 1]
                    rect m1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $ym
                } else {
                    set ty [lindex [lsearch -inline -index 0 $str $n] 1]
                    rect m1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] $ym
                    v1 $x $ty
                    lappend pts($cn,$n) $x
                }
            }
        }
        # straps, run on to the spine where the net climbs it
        foreach tr [concat $gtr $str] {
            lassign $tr n ty
            set xs $pts($cn,$n)
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.4)}]
            if {[info exists col($n)]} {
                set x2 [expr {$col($n) + 0.25}]
                v2 $col($n) $ty
                reach $n $ty
            }
            rect m2 [expr {$x1 - 0.2}] [expr {$ty - 0.15}] [expr {$x2}] [expr {$ty + 0.15}]
        }
        # ties: the full width of the rows, Metal1 on to the net's column
        foreach t $tl {
            lassign $t n ty
            if {$n eq "VSS"} {
                set dx1 [expr {$x0 - 1.0}]
                set dx2 [expr {$xmax + 0.6}]
                rect m1 $dx1 [expr {$ty - 0.1}] [expr {$col(VSS) + 0.25}] [expr {$ty + 0.1}]
                rect hvpsc [expr {$dx1 + 0.4}] [expr {$ty - 0.08}] [expr {$dx2 - 0.4}] [expr {$ty + 0.08}]
                rect hvpsd [expr {$dx1 - 0.15}] [expr {$ty - 0.2}] [expr {$dx2 + 0.15}] [expr {$ty + 0.2}]
            } else {
                set dx1 [expr {$x0 - 0.3}]
                set dx2 [expr {$xmax + 0.03}]
                rect m1 $dx1 [expr {$ty - 0.1}] [expr {$col(VIN) + 0.25}] [expr {$ty + 0.1}]
                rect hvnsc [expr {$dx1 + 0.4}] [expr {$ty - 0.08}] [expr {$dx2 - 0.4}] [expr {$ty + 0.08}]
                rect hvnsd [expr {$dx1 - 0.15}] [expr {$ty - 0.2}] [expr {$dx2 + 0.15}] [expr {$ty + 0.2}]
            }
            v12 $col($n) $ty
            reach $n $ty
        }
    }
    # the n-well: the PMOS row, its ties, 0.62 round the tie diffusion
    set ynw [expr {[lindex [lindex $chan(c4) 1] end 1] - 0.82}]
    rect nwell [expr {$x0 - 1.07}] $ynw [expr {$xmax + 0.8}] $yTop

    # ----- resistor band, leads above it
    set Xb [expr {$Xe + 2.0}]
    set ylead0 [expr {$yTop + 0.8}]
    set leads {RS VR EN ENVP EN_VIN VIN ENB1}
    set i 0
    foreach n $leads {
        set lead($n) [expr {$ylead0 + $i * $PT}]
        incr i
    }
    set ypt [expr {$ylead0 - 0.8}]     ;# top pads
    # positions: the rppd row (twelve 51 um units), then R1, RSS, R2: 338, 400 and 1014 um
    # within 0.01% as segments of one length each, an odd count where the far end is VSS
    set segs [dict create R1 {5 67.6} RSS {6 66.665} R2 {14 72.43}]
    set xr $Xb
    for {set i 0} {$i < 12} {incr i} {
        set xR($i) $xr
        set lR($i) 51.0
        set tR($i) rppd
        set xr [expr {$xr + $RP}]
    }
    set xr [expr {$xr + 0.6}]
    foreach name {R1 RSS R2} {
        lassign [dict get $segs $name] n l
        set first($name) $i
        for {set s 0} {$s < $n} {incr s} {
            set xR($i) $xr
            set lR($i) $l
            set tR($i) rhigh
            set xr [expr {$xr + $RP}]
            incr i
        }
        set xr [expr {$xr + 0.6}]
    }
    set nR $i
    # pads: top at ypt, bottom at ypt - l - 0.56
    for {set i 0} {$i < $nR} {incr i} {
        set yc [expr {$ypt - $lR($i) / 2.0 - 0.28}]
        place [make $tR($i) w 0.5 l $lR($i) nx 1 guard 0 bar 0 vias 0 doports 0] $xR($i) $yc
        set yB($i) [expr {$yc - $lR($i) / 2.0 - 0.28}]
    }
    proc ::bias::jump {layer x1 x2 y} {
        rect $layer [expr {$x1 - 0.23}] [expr {$y - 0.15}] [expr {$x2 + 0.23}] [expr {$y + 0.15}]
    }
    # R_u chain: 1 VR / RU1 2 RU2 3 RU3 4 RU4 (over R at 5 on Metal2) 6 RU5 7 RU6 8 RU7 9 RU8 10 VSS
    foreach {a b} {1 2 3 4 6 7 8 9} { jump m1 $xR($a) $xR($b) $yB($a) }
    foreach {a b} {2 3 7 8 9 10} { jump m1 $xR($a) $xR($b) $ypt }
    v1 $xR(4) $ypt
    v1 $xR(6) $ypt
    jump m2 $xR(4) $xR(6) $ypt
    # rhigh serpentines
    foreach name {R1 RSS R2} {
        set n [lindex [dict get $segs $name] 0]
        set a $first($name)
        for {set s 0} {$s < $n - 1} {incr s} {
            set y [expr {$s % 2 ? $ypt : $yB([expr {$a + $s}])}]
            jump m1 $xR([expr {$a + $s}]) $xR([expr {$a + $s + 1}]) $y
        }
    }
    # leads: Metal1 up from the top pads, Metal2 tracks on to the spine
    set ends [list RS 5 VR 1 EN $first(R1) ENVP $first(RSS) \
        EN_VIN [expr {$first(RSS) + 5}] VIN $first(R2) ENB1 [expr {$first(R2) + 13}]]
    foreach {n i} $ends {
        set x $xR($i)
        rect m1 [expr {$x - 0.13}] $ypt [expr {$x + 0.13}] [expr {$lead($n) + 0.15}]
        v1 $x $lead($n)
        rect m2 [expr {$col($n) - 0.25}] [expr {$lead($n) - 0.15}] [expr {$x + 0.2}] [expr {$lead($n) + 0.15}]
        v2 $col($n) $lead($n)
        reach $n $lead($n)
    }
    # VSS: rppd's R, last R_u and the shorted dummies on a Metal1 line under the row; R1's end
    set yv [expr {$yB(0) - 0.8}]
    rect m1 [expr {$col(VSS) - 0.25}] [expr {$yv - 0.15}] [expr {$xR(11) + 0.83}] [expr {$yv + 0.15}]
    foreach i {5 10} {
        rect m1 [expr {$xR($i) - 0.13}] $yv [expr {$xR($i) + 0.13}] $yB($i)
    }
    foreach i {0 11} s {-1 1} {
        set xo [expr {$xR($i) + $s * 0.7}]
        rect m1 [expr {min($xo, $xR($i)) - 0.13}] [expr {$ypt - 0.15}] [expr {max($xo, $xR($i)) + 0.13}] [expr {$ypt + 0.15}]
        rect m1 [expr {min($xo, $xR($i)) - 0.13}] [expr {$yB($i) - 0.15}] [expr {max($xo, $xR($i)) + 0.13}] [expr {$yB($i) + 0.15}]
        rect m1 [expr {$xo - 0.13}] [expr {$yv - 0.15}] [expr {$xo + 0.13}] [expr {$ypt + 0.15}]
    }
    v12 $col(VSS) $yv
    reach VSS $yv
    set iE [expr {$first(R1) + 4}]
    set yv1 [expr {$yB($iE) - 0.8}]
    rect m1 [expr {$xR($iE) - 0.13}] $yv1 [expr {$xR($iE) + 0.13}] $yB($iE)
    rect m1 [expr {$col(VSS) - 0.25}] [expr {$yv1 - 0.15}] [expr {$xR($iE) + 0.13}] [expr {$yv1 + 0.15}]
    v12 $col(VSS) $yv1
    reach VSS $yv1

    # ----- MIM capacitors over the rows: top plate (first terminal) on TopMetal1, bottom on
    # Metal5; each plate's tab runs right to its net's column
    set xcr [expr {$Xs - 1.5}]
    set yc 1.0
    foreach {nm w top bot} {CSS 12 EN_VIN VSS C3 10 OA VSS XCEN 28 ENB1 VIN C2 8 Y VSS C1 8 X VIN} {
        set h [expr {$w + 1.2}]
        set cx [expr {$xcr - $h / 2.0}]
        set cy [expr {$yc + $h / 2.0}]
        place [make cap_cmim w $w l $w doports 0] $cx $cy
        # bottom plate: Metal5 tab, low
        set yb [expr {$yc + 1.1}]
        rect m5 [expr {$xcr - 0.5}] [expr {$yb - 1.1}] [expr {$col($bot) + 0.6}] [expr {$yb + 1.1}]
        v4 $col($bot) $yb
        v3 $col($bot) $yb
        reach $bot $yb
        # top plate: TopMetal1 tab, high, to a Metal5 island on the column
        set yt [expr {$yc + $h - 2.0}]
        rect m6 [expr {$xcr - 2.0}] [expr {$yt - 1.1}] [expr {$col($top) + 1.1}] [expr {$yt + 1.1}]
        rect m5 [expr {$col($top) - 1.1}] [expr {$yt - 1.1}] [expr {$col($top) + 1.1}] [expr {$yt + 1.1}]
        rect via5 [expr {$col($top) - 0.31}] [expr {$yt - 0.31}] [expr {$col($top) + 0.31}] [expr {$yt + 0.31}]
        v4 $col($top) $yt
        v3 $col($top) $yt
        reach $top $yt
        set yc [expr {$yc + $h + 1.6}]
    }

    # ----- spine columns, port columns down to the block's foot; then the block to (0, 0)
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    foreach n $spine {
        if {$n in $ports} { reach $n [expr {$by1 + 0.3}] }
        rect m3 [expr {$col($n) - 0.2}] [expr {$ylo($n) - 0.3}] [expr {$col($n) + 0.2}] [expr {$yhi($n) + 0.3}]
    }
    box values ${bx1}um ${by1}um ${bx2}um ${by2}um
    select area
    if {$bx1 > 0} { move w [g $bx1]um } elseif {$bx1 < 0} { move e [g [expr {-$bx1}]]um }
    if {$by1 > 0} { move s [g $by1]um } elseif {$by1 < 0} { move n [g [expr {-$by1}]]um }
    select clear
    set i 1
    set pinx {}
    foreach n $ports {
        set x [expr {$col($n) - $bx1}]
        box values [g [expr {$x - 0.2}]]um 0um [g [expr {$x + 0.2}]]um 1.5um
        paint m3
        label $n c m3
        select area label
        port make $i
        select clear
        lappend pinx "$n [format %.2f $x]"
        incr i
    }

    select top cell
    set bb [box values]
    select clear
    puts "bias bbox: $bb (um)"
    puts "bias pins: [join $pinx {, }]"
    save bias
    gds write bias.gds
}

bias::draw
quit -noprompt
