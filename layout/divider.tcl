# divider: VOUT to FB, 6 + 6 rppd units and the 16 um feed-forward cmim
#
# bbox (0, 0) (60.6, 89) um; pins Metal3 1 x 1 on the top edge (y 88-89), centres x:
#   FB 16.02, VSS 29.66, VOUT 32.14
#
# The 14 stripes of one rppd generator cell (w 2, l 76.9: the schematic's units), pitch 2.48,
# inside the generator's substrate-tie ring; stripe k at x = 2.38 + 2.48 k. Stripes 0 and 13
# are dummies (both heads on the ring, VSS). Positions 0 to 11 are stripes 12 down to 1,
# upper (U) and lower (L) legs interleaved U L L U U L L U U L L U: both legs' centroids at
# the row's centre, so a linear gradient of sheet resistance along the row leaves FB/VOUT.
#
#   upper leg VOUT -> FB, stripes 12 9 8 1 4 5; lower leg FB -> VSS, stripes 6 3 2 7 10 11
#   each unit runs the other way from the last: the legs join at alternate ends, adjacent
#   stripes by a Metal2 strap between their heads, others by a Metal3 track outside the ring
#   (Metal2 stubs down or up to it); FB is the strap between stripes 5 and 6, at the centre
#
# The cmim (FB top plate, VOUT bottom plate) beside the row's upper end: VOUT reaches its
# Metal5 plate by a tab above it, FB its TopMetal1 plate by a tab on its right.

namespace eval divider {}

proc divider::r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via of cut type over a box, its two metals 0.1 around
proc divider::via {cut lo hi x1 y1 x2 y2} {
    r $lo [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r $hi [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r $cut $x1 $y1 $x2 $y2
}
# one cut region 0.4 x 0.4 centred at (x, y)
proc divider::v2 {x y} { via via2 m2 m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc divider::v3 {x y} { via via3 m3 m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# stripe k's centre x; its heads' Metal2 pads span x -+0.93, y below 3.625-3.995, above
# 81.005-81.375; Metal1 heads y 3.665-3.955 and 81.045-81.335; ring Metal1 y 2.98-3.14 and
# 81.86-82.02
proc divider::sx {k} { return [expr {2.38 + 2.48 * $k}] }
set divider::pad_bot {3.625 3.995}
set divider::pad_top {81.005 81.375}

# Metal2 strap joining the heads of two adjacent stripes
proc divider::strap {k1 k2 end} {
    variable pad_bot
    variable pad_top
    lassign [expr {$end eq "b" ? $pad_bot : $pad_top}] y1 y2
    r m2 [expr {[sx $k1] - 0.93}] $y1 [expr {[sx $k2] + 0.93}] $y2
}

# Metal2 stub from a head to the level y, and its via2 onto a Metal3 track there
proc divider::stub {k end y {via 1}} {
    variable pad_bot
    variable pad_top
    set x [sx $k]
    if {$end eq "b"} {
        r m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [lindex $pad_bot 1]
    } else {
        r m2 [expr {$x - 0.3}] [lindex $pad_top 0] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    if {$via} { v2 $x $y }
}

# Metal3 track at y joining stripes k1 and k2 through stubs
proc divider::track {k1 k2 end y} {
    stub $k1 $end $y
    stub $k2 $end $y
    r m3 [expr {[sx $k1] - 0.3}] [expr {$y - 0.25}] [expr {[sx $k2] + 0.3}] [expr {$y + 0.25}]
}

# Metal1 from a head to the substrate-tie ring (VSS)
proc divider::to_ring {k end} {
    set x [sx $k]
    if {$end eq "b"} {
        r m1 [expr {$x - 0.98}] 3.05 [expr {$x + 0.98}] 3.80
    } else {
        r m1 [expr {$x - 0.98}] 81.20 [expr {$x + 0.98}] 81.95
    }
}

proc divider::pin {name idx layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

proc divider::draw {} {
    load divider -silent
    units microns

    # --- the row: one generator cell of 14 stripes, its centre at (18.5, 42.5)
    set row [magic::gencell_makecell sg13g2::rppd w 2 l 76.9 nx 14 bar 0 guard 1 doports 0]
    box values 18.5um 42.5um 18.5um 42.5um
    getcell $row child 0 0
    identify XR

    # dummies: both heads on the ring
    foreach k {0 13} { to_ring $k b; to_ring $k t }

    # bottom ends: straps 4-5 (u5) and 10-11 (l5); tracks, innermost first:
    #   2.3 u1 (9-12) and l1 (3-6); 1.45 l3 (2-7); 0.6 u3 (1-8)
    strap 4 5 b
    strap 10 11 b
    track 9 12 b 2.3
    track 3 6 b 2.3
    track 2 7 b 1.45
    track 1 8 b 0.6

    # top ends: straps 8-9 (u2), 2-3 (l2), 5-6 (FB); track 83.0: u4 (1-4) and l4 (7-10)
    strap 8 9 t
    strap 2 3 t
    strap 5 6 t
    track 1 4 t 83.0
    track 7 10 t 83.0

    # VSS: stripe 11's top head on the ring, and up to the pin
    to_ring 11 t
    set xs [sx 11]
    stub 11 t 88.5
    # VOUT: stripe 12's top head up to the pin
    set xv [sx 12]
    stub 12 t 88.5
    # FB: from the 5-6 strap's middle up to the pin
    set xf [expr {([sx 5] + [sx 6]) / 2.0}]
    r m2 [expr {$xf - 0.3}] 81.005 [expr {$xf + 0.3}] 88.8
    v2 $xf 88.5

    # --- the cmim, 16 x 16 um: its Metal5 plate 38.0-55.2 x 65.0-82.2
    box values 38.0um 65.0um 38.0um 65.0um
    magic::gencell sg13g2::cap_cmim XCU w 16 l 16

    # VOUT to the bottom plate: Metal4 line y 84-85 to a Metal5 tab above the plate
    v2 $xv 84.5
    v3 $xv 84.5
    r m4 [expr {$xv - 0.3}] 84.0 41.0 85.0
    r m5 38.0 82.2 41.0 85.2
    r via4 38.3 84.2 40.7 84.8

    # FB to the top plate: Metal4 line y 86-87 and down the right side to a Metal5 pad, its
    # TopMetal1 tab reaching the plate (TopVia1 0.6 inside both)
    v2 $xf 86.5
    v3 $xf 86.5
    r m4 [expr {$xf - 0.3}] 86.0 59.3 87.0
    r m4 58.3 70.8 59.3 87.0
    r m5 57.0 70.8 60.6 76.4
    r via4 58.5 71.1 59.1 76.1
    r m6 54.0 70.8 60.6 76.4
    r via5 57.6 71.4 60.0 75.8

    # pins, Metal3 on the top edge, in the schematic's port order
    pin VOUT 1 m3 [expr {$xv - 0.5}] 88.0 [expr {$xv + 0.5}] 89.0
    pin FB 2 m3 [expr {$xf - 0.5}] 88.0 [expr {$xf + 0.5}] 89.0
    pin VSS 3 m3 [expr {$xs - 0.5}] 88.0 [expr {$xs + 0.5}] 89.0

    select top cell
    puts "divider bbox: [box values]"
    select clear
    save divider
    gds write divider.gds
}

divider::draw
quit -noprompt
