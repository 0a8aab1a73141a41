# trimdac layout
#
# bbox (um): 0 0 326.6 121.0; all pins Metal3
# bottom, 2 x 2 at y 0..2, centre x: TRIM_Nk 143.8 + 6k, TRIMk 146.8 + 6k (k = 0..6)
# top, 2 x 2 at y 119..121, centre x: FOLDA 151.875, IB 163.875, FOLDB 175.875
# top, VSS straps at y 118..121: x 0..149.875 and 177.875..326.6

namespace eval trimdac {
    variable P 1.4      ;# unit pitch: 0.35 poly gap
    variable TE 0.9     ;# tap to unit centre
    variable YC 51.94   ;# unit centre: 0.6 over the bottom tap
    variable YB 103.1   ;# RD bus, then D0..D6 at 0.9
    variable YT 110.25  ;# tap row over the buses
    variable SY 112.2   ;# switch row
    variable YH 116.3   ;# cascode row
    variable YR 118.55  ;# top tap row
    variable H 121.0    ;# cell top
    variable SP 3.0     ;# switch pitch: gate line, source drop, lane
}

proc trimdac::g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc trimdac::r {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# via1, via2: 0.2 square as Magic draws it
proc trimdac::v1 {x y} { r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc trimdac::v2 {x y} { r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# substrate tie: contact box, p+ 0.07 around, M1 0.05 around
proc trimdac::tap {x1 y1 x2 y2} {
    r psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    r m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    r psc $x1 $y1 $x2 $y2
}

proc trimdac::pin {name x1 y1 x2 y2} {
    r m3 $x1 $y1 $x2 $y2
    label $name c m3
    port make
}

# kit device cell, made once a session
proc trimdac::dev {type args} {
    set p [magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $name] eq "0"} { magic::gencell_makecell sg13g2::$type {*}$args }
    return $name
}

proc trimdac::place {cell orient name x1 y1} {
    box values [g $x1]um [g $y1]um [g $x1]um [g $y1]um
    getcell $cell $orient
    identify $name
}

proc trimdac::draw {} {
    variable P; variable TE; variable YC; variable YB; variable YT
    variable SY; variable YH; variable YR; variable H; variable SP

    # devices; one gate contact, wiring by hand
    set U [dev sg13_lv_nmos w 0.5 l 100 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0] ;# unit, 50 um2
    set S [dev sg13_lv_nmos w 1 l 0.5 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0]   ;# switch
    set C [dev sg13_hv_nmos w 10 l 1 nf 1]                                        ;# cascode, replica

    cellname create trimdac
    load trimdac
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # common centroid: bit 0 at the centre, pairs mirrored about it
    set n 227
    set c [expr {$n / 2}]
    set kind($c) 0
    set groups {{MD 48} {6 32} {5 16} {4 8} {3 4} {2 2} {1 1}}
    foreach gr $groups { set used([lindex $gr 0]) 0 }
    for {set d 1} {$d <= $c} {incr d} {
        set best DUM
        set key 1e9
        foreach gr $groups {
            lassign $gr k m
            if {$used($k) >= $m} continue
            set q [expr {($used($k) + 0.5) / $m}]
            if {$q < $key} { set key $q; set best $k }
        }
        if {$best ne "DUM"} { incr used($best) }
        set kind([expr {$c - $d}]) $best
        set kind([expr {$c + $d}]) $best
    }

    # columns: 19 groups, every unit within 10 um of a tie
    set sizes [concat 11 [lrepeat 8 12] 13 [lrepeat 8 12] 11]
    set x 0.6
    set taps [list $x]
    set i 0
    foreach m $sizes {
        set x [expr {$x + $TE}]
        for {set j 0} {$j < $m} {incr j} {
            set xc($i) $x
            incr i
            if {$j < $m - 1} { set x [expr {$x + $P}] }
        }
        set x [expr {$x + $TE}]
        lappend taps $x
    }
    set W [expr {$x + 0.6}]
    set order {}

    # units, all one orientation: drain up, gate strip on the left
    array set cnt {}
    for {set i 0} {$i < $n} {incr i} {
        set k $kind($i)
        if {![info exists cnt($k)]} { set cnt($k) 0 }
        set nm [expr {$k eq "MD" || $k eq "DUM" ? "${k}_$cnt($k)" : "MU${k}_$cnt($k)"}]
        incr cnt($k)
        place $U 90 $nm [expr {$xc($i) - 0.525}] [expr {$YC - 50.34}]
        lappend order [expr {$k eq "MD" ? "D" : ($k eq "DUM" ? "x" : $k)}]
        set x0 $xc($i)
        if {$k eq "DUM"} {
            # dummy: gate and drain to the ring
            r m1 [expr {$x0 - 0.455}] [expr {$YC + 49.9}] [expr {$x0 - 0.295}] [expr {$YC + 50.9}]
            r m1 $x0 [expr {$YC + 50.1}] [expr {$x0 + 0.26}] [expr {$YC + 50.9}]
            continue
        }
        # gate line to RD
        set yb $YB
        r m1 [expr {$x0 - 0.455}] [expr {$YC + 49.9}] [expr {$x0 - 0.295}] [expr {$yb + 0.15}]
        r m1 [expr {$x0 - 0.48}] [expr {$yb - 0.15}] [expr {$x0 - 0.27}] [expr {$yb + 0.15}]
        v1 [expr {$x0 - 0.375}] $yb
        # drain line to its bus
        set yb [expr {$k eq "MD" ? $YB : $YB + 0.9 * ($k + 1)}]
        r m1 $x0 [expr {$YC + 50.1}] [expr {$x0 + 0.26}] [expr {$yb + 0.15}]
        v1 [expr {$x0 + 0.13}] $yb
    }
    # dummy bars into the ring
    r m1 0.47 [expr {$YC + 50.5}] [expr {$xc(1) + 0.26}] [expr {$YC + 50.9}]
    r m1 [expr {$xc(225) - 0.455}] [expr {$YC + 50.5}] [expr {$W - 0.47}] [expr {$YC + 50.9}]

    # buses RD, D0..D6 (M2, 0.4 wide at 0.9)
    for {set b 0} {$b < 8} {incr b} {
        set yb [expr {$YB + 0.9 * $b}]
        r m2 [expr {$xc(2) - 0.7}] [expr {$yb - 0.2}] [expr {$xc(224) + 0.7}] [expr {$yb + 0.2}]
    }

    # substrate ties: bottom row, strips between groups, ring
    tap 0.6 0.77 [expr {$W - 0.6}] 0.93
    r m1 0.55 0.72 [expr {$W - 0.55}] [expr {$YC - 50.2}]
    tap 0.6 [expr {$YT - 0.08}] [expr {$W - 0.6}] [expr {$YT + 0.08}]
    tap 0.6 [expr {$YR - 0.08}] [expr {$W - 0.6}] [expr {$YR + 0.08}]
    foreach xs $taps {
        set top [expr {$xs == [lindex $taps 0] || $xs == [lindex $taps end] ? $YR : $YT}]
        tap [expr {$xs - 0.08}] 0.77 [expr {$xs + 0.08}] [expr {$top + 0.08}]
    }

    # switches: MSAk (to CA, TRIM_Nk), MSBk (to CB, TRIMk)
    set sw0 [g [expr {$W / 2.0 - 6.5 * $SP}]]
    set YCA [expr {$SY + 1.5}]
    set YCB [expr {$SY + 2.4}]
    for {set s 0} {$s < 14} {incr s} {
        set k [expr {$s / 2}]
        set sx [expr {$sw0 + $SP * $s}]
        set b [expr {$s % 2}]
        place $S 0 [expr {$b ? "MSB$k" : "MSA$k"}] [expr {$sx - 0.59}] [expr {$SY - 0.775}]
        # gate: M1, via1, M2, via2 down to the TRIM line
        r m1 [expr {$sx - 0.15}] [expr {$SY - 1.25}] [expr {$sx + 0.15}] [expr {$SY - 0.6}]
        v1 $sx [expr {$SY - 1.05}]
        r m2 [expr {$sx - 0.15}] [expr {$SY - 1.65}] [expr {$sx + 0.15}] [expr {$SY - 0.9}]
        v2 $sx [expr {$SY - 1.45}]
        r m3 [expr {$sx - 0.15}] 0 [expr {$sx + 0.15}] [expr {$SY - 1.3}]
        set nm [expr {$b ? "TRIM$k" : "TRIM_N$k"}]
        pin $nm [expr {$sx - 1.0}] 0 [expr {$sx + 1.0}] 2.0
        # source: M3 drop to Dk
        set yd [expr {$YB + 0.9 * ($k + 1)}]
        r m1 [expr {$sx + 0.31}] [expr {$SY + 0.4}] [expr {$sx + 0.57}] [expr {$SY + 0.9}]
        v1 [expr {$sx + 0.44}] [expr {$SY + 0.75}]
        r m2 [expr {$sx + 0.29}] [expr {$SY + 0.6}] [expr {$sx + 1.35}] [expr {$SY + 0.9}]
        v2 [expr {$sx + 1.2}] [expr {$SY + 0.75}]
        r m3 [expr {$sx + 1.05}] [expr {$yd - 0.15}] [expr {$sx + 1.35}] [expr {$SY + 0.9}]
        v2 [expr {$sx + 1.2}] $yd
        # drain up to CA or CB
        set yc [expr {$b ? $YCB : $YCA}]
        r m1 [expr {$sx - 0.57}] [expr {$SY + 0.4}] [expr {$sx - 0.31}] [expr {$yc + 0.15}]
        v1 [expr {$sx - 0.44}] $yc
    }
    r m2 [expr {$sw0 - 1.0}] [expr {$YCA - 0.2}] [expr {$sw0 + 40.0}] [expr {$YCA + 0.2}]
    r m2 [expr {$sw0 - 1.0}] [expr {$YCB - 0.2}] [expr {$sw0 + 40.0}] [expr {$YCB + 0.2}]

    # cascodes and replica: W along x, drain up
    set xr [expr {$sw0 + 6 * $SP + 2.075}]   ;# MR's RD drop between MSA3 and MSB3
    set xa [expr {$xr - 12.0}]
    set xb [expr {$xr + 12.0}]
    foreach {nm xh} [list MCA $xa MR $xr MCB $xb] {
        place $C 90 $nm [expr {$xh - 5.37}] [expr {$YH - 0.84}]
        # drain up to the top pin
        v2 $xh [expr {$YH + 0.69}]
        r m3 [expr {$xh - 0.15}] [expr {$YH + 0.54}] [expr {$xh + 0.15}] [expr {$H - 1.0}]
        v2 $xh [expr {$YH - 0.69}]
    }
    pin FOLDA [expr {$xa - 1.0}] [expr {$H - 2.0}] [expr {$xa + 1.0}] $H
    pin IB [expr {$xr - 1.0}] [expr {$H - 2.0}] [expr {$xr + 1.0}] $H
    pin FOLDB [expr {$xb - 1.0}] [expr {$H - 2.0}] [expr {$xb + 1.0}] $H
    # sources: CA, CB, RD
    r m3 [expr {$xa - 0.15}] [expr {$YCA - 0.15}] [expr {$xa + 0.15}] [expr {$YH - 0.54}]
    v2 $xa $YCA
    r m3 [expr {$xb - 0.15}] [expr {$YCB - 0.15}] [expr {$xb + 0.15}] [expr {$YH - 0.54}]
    v2 $xb $YCB
    r m3 [expr {$xr - 0.15}] [expr {$YB - 0.15}] [expr {$xr + 0.15}] [expr {$YH - 0.54}]
    v2 $xr $YB
    # gates: IB line, MR drain to gate
    r m2 [expr {$xa + 5.1}] [expr {$YH - 0.15}] [expr {$xr - 5.1}] [expr {$YH + 0.15}]
    r m2 [expr {$xr + 5.1}] [expr {$YH - 0.15}] [expr {$xb - 5.1}] [expr {$YH + 0.15}]
    r m2 [expr {$xr + 4.8}] [expr {$YH + 0.3}] [expr {$xr + 5.365}] [expr {$YH + 0.79}]

    # VSS straps on the top edge, fed from the top tap row
    pin VSS 0 [expr {$H - 3.0}] [expr {$xa - 2.0}] $H
    pin VSS [expr {$xb + 2.0}] [expr {$H - 3.0}] $W $H
    foreach {x1 x2} [list 1.0 [expr {$xa - 3.0}] [expr {$xb + 3.0}] [expr {$W - 1.0}]] {
        for {set x $x1} {$x < $x2} {set x [expr {$x + 5.0}]} {
            v1 $x $YR
            r m2 [expr {$x - 0.15}] [expr {$YR - 0.15}] [expr {$x + 0.75}] [expr {$YR + 0.15}]
            v2 [expr {$x + 0.55}] $YR
        }
    }

    select top cell
    puts "trimdac order (D diode, x dummy): [join $order {}]"
    puts "trimdac bbox: [box values]"
    foreach cell [list $U $S $C] { load $cell; save $cell }
    load trimdac
    save trimdac
}

trimdac::draw
