# passfet: hv PMOS pass device
#
# bbox (0, 0) (25.4, 27.89) um
# pins, Metal3, bottom edge (y 0..3.0): VIN x 0..11.1, G x 11.7..14.1
#   (y 0..2.6), VOUT x 14.7..25.4; VOUT right edge y 6.0..26.2 (x 22.21..25.4)

# device frame: the generator's origin sits at (X0, Y0)
set pf_x0 3.4
set pf_y0 5.0

proc pf_rect {layer x1 y1 x2 y2} {
    global pf_x0 pf_y0
    box values [expr {$x1 + $pf_x0}]um [expr {$y1 + $pf_y0}]um \
        [expr {$x2 + $pf_x0}]um [expr {$y2 + $pf_y0}]um
    paint $layer
}

proc pf_pin {name x1 y1 x2 y2} {
    pf_rect m3 $x1 $y1 $x2 $y2
    label $name c m3
    port make
}

# fresh cell
if {[lsearch [cellname list allcells] passfet] >= 0} {cellname delete passfet}
file delete -force passfet.mag
load passfet -silent
box values ${pf_x0}um ${pf_y0}um ${pf_x0}um ${pf_y0}um

# 2 rows x 20 fingers of 10/0.5 um: 40 x 10 um = 400 um, near square
# ntap guard ring is the bulk; Metal2 on its left side for VIN
# S/D via cover 90%: clears the Metal2 gate straps (M2.b)
magic::gencell sg13g2::sg13_hv_pmos xmp w 10 l 0.5 nf 20 m 2 guard 1 \
    viagate 100 viasrc 90 viadrn 90 viagl 100 viagr 0 conn_gates 1

# finger columns: x = 0.51 + 0.88 k, k = 0..20
# even k on VIN (11, both outer), odd k on VOUT (10)
# rows: diffusion y 0.59..10.59 and 11.53..21.53
foreach dy {0.0 10.94} {
    # lower half VOUT, upper half VIN; 0.6 gap
    pf_rect m3 0.75 [expr {1.2 + $dy}] 22.0 [expr {5.29 + $dy}]
    pf_rect m3 -3.4 [expr {5.89 + $dy}] 18.21 [expr {9.98 + $dy}]
    for {set k 0} {$k <= 20} {incr k} {
        set cx [expr {0.51 + 0.88 * $k}]
        if {$k % 2} {
            pf_rect via2 [expr {$cx - 0.1}] [expr {1.35 + $dy}] \
                [expr {$cx + 0.1}] [expr {5.14 + $dy}]
        } else {
            pf_rect via2 [expr {$cx - 0.1}] [expr {6.04 + $dy}] \
                [expr {$cx + 0.1}] [expr {9.83 + $dy}]
        }
    }
}

# VIN bar on the left, over the ring's Metal2: bulk tie
pf_rect m3 -3.4 -5.0 0.145 22.2
pf_rect via2 -0.1 1.0 0.1 21.0

# VOUT bar on the right, 0.6 from the VIN straps
pf_rect m3 18.81 -5.0 22.0 22.2

# gate: join the rows' inner Metal2 straps, drop to the pin
pf_rect m2 0.51 10.71 18.11 11.41
pf_rect m2 8.9 -4.4 10.1 0.47
pf_rect via2 9.0 -4.2 10.0 -2.8

# pins on the bottom edge; 0.6 between nets
pf_pin VIN -3.4 -5.0 7.7 -2.0
pf_pin G 8.3 -5.0 10.7 -2.4
pf_pin VOUT 11.3 -5.0 22.0 -2.0
pf_pin VOUT 18.81 1.0 22.0 21.2

select top cell
set pf_bb [box values]
puts "passfet bbox: $pf_bb"
# device cell first, so the parent keeps its timestamp
writeall force [lindex [cellname list children passfet] 0]
save passfet
