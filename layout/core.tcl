# core: kitreg core assembly
# bbox (0, 0) (326.6, 201.4) um
#   trimdac (0, 0); ea (138.875, 127); passfet (143.8, 173.5); cc (169.2, 172)
# ports on the edges
#   bottom  Metal3 on the trimdac's pins, y 0-2, centres x: TRIM_Nk 143.8 + 6k, TRIMk 146.8 + 6k
#   left    VSS Metal3 y 118-121; IB_DAC Metal5 y 122-123
#           Metal4, 1 wide, centres y: VREF 147.5, FB 158.1, EN_VIN 161, IB_EA 166.85
#   top     VIN Metal3 x 132-147.345
#   right   VOUT Metal5 y 172-201.4, on the Cc bottom plate

set here [file dirname [file normalize [info script]]]
foreach part {trimdac ea passfet cc} { source [file join $here $part.tcl] }

namespace eval core {}

proc core::r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via array on a box, metals 0.1 around
proc core::via {cut lo hi x1 y1 x2 y2} {
    r $lo [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r $hi [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r $cut $x1 $y1 $x2 $y2
}
proc core::v3 {args} { via via3 m3 m4 {*}$args }
proc core::v4 {args} { via via4 m4 m5 {*}$args }

proc core::place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc core::pin {name idx layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

proc core::draw {} {
    if {[cellname list exists core] ne "0"} { cellname delete core }
    file delete -force core.mag
    load core -silent

    # parts: ea centred on the DAC's fold pins, Cc flush right
    place trimdac XDAC 0 0
    place ea XEA 138.875 127       ;# fold pins 163.875 -+ 1.5, DAC's -+ 12
    place passfet XPASS 143.8 173.5
    place cc XCC 169.2 172         ;# VOUT pin on the passfet's VOUT bar

    # FOLDA, FOLDB: mirror images about x 163.875, 1 wide, 20 um each
    foreach xd {151.875 175.875} xe {162.375 165.375} {
        v3 [expr {$xd - 0.4}] 119.3 [expr {$xd + 0.4}] 120.7
        r m4 [expr {$xd - 0.5}] 119.2 [expr {$xd + 0.5}] 125.0
        r m4 [expr {min($xd, $xe) - 0.5}] 124.0 [expr {max($xd, $xe) + 0.5}] 125.0
        r m4 [expr {$xe - 0.5}] 124.0 [expr {$xe + 0.5}] 128.6
        v3 [expr {$xe - 0.4}] 127.3 [expr {$xe + 0.4}] 128.5
    }
    # FOLDB on up over the ea to the Cc top-plate pin
    r m4 175.375 124.0 176.375 176.0

    # IB_DAC: Metal5, below the fold routes
    v3 163.475 119.3 164.275 120.7
    r m4 163.375 119.2 164.375 123.2
    v4 163.475 122.1 164.275 122.9
    pin IB_DAC 8 m5 0 122.0 164.375 123.0

    # VSS: DAC's top straps to the ea's bottom straps, 10.6 tall
    foreach {x1 x2} {140.0 149.3 179.0 262.0} {
        r m4 $x1 118.2 $x2 128.8
        v3 [expr {$x1 + 0.1}] 118.3 [expr {$x2 - 0.1}] 120.7
        v3 [expr {$x1 + 0.1}] 127.3 [expr {$x2 - 0.1}] 128.7
    }
    pin VSS 2 m3 0 118.0 2.0 121.0

    # ea inputs to the left edge, Metal4
    foreach {name idx y} {VREF 5 147.5 FB 4 158.1 EN_VIN 6 161.0 IB_EA 7 166.85} {
        v3 139.275 [expr {$y - 0.4}] 140.475 [expr {$y + 0.4}]
        pin $name $idx m4 0 [expr {$y - 0.5}] 140.575 [expr {$y + 0.5}]
    }

    # G: ea OUT to the pass gate; Metal5 1.4 below the Cc plate (wide: 0.6)
    v3 195.475 168.8 196.275 169.4
    r m4 195.375 168.7 196.375 170.4
    v4 195.475 169.7 196.275 170.3
    r m5 155.9 169.2 196.375 170.6
    v4 156.1 173.8 156.9 174.6
    r m4 156.0 173.7 157.0 175.8
    v3 156.1 174.9 156.9 175.7
    r m5 155.9 169.2 157.1 174.7

    # VIN: 15 um pad on the passfet's source bar, bridge down to the ea
    pin VIN 1 m3 132.0 173.5 147.345 201.4   ;# 0.605 from the passfet's VOUT straps
    r m3 143.8 170.5 154.9 173.5

    # VOUT: passfet drain bar to the Cc pin; out through the 29 um plate
    r m3 168.0 182.0 171.0 200.5
    pin VOUT 3 m5 325.6 172.0 326.6 201.4

    # TRIM pins on the DAC's bottom edge
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {143.8 + 6 * $k}]
        pin TRIM_N$k [expr {22 - $k}] m3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
        pin TRIM$k [expr {15 - $k}] m3 [expr {$x + 2.0}] 0 [expr {$x + 4.0}] 2.0
    }

    select top cell
    puts "core bbox: [box values]"
    select clear
    save core
    gds write core.gds
}

core::draw
quit -noprompt
