# cc: compensation capacitor, 6 pF
#
# bbox (0, 0) (157.4, 29.4) um
# pins, Metal3: VOUT left edge y 9.6..29.4 (x 0..3.0);
#   FOLDB bottom edge x 1.2..7.2 (y 0..8.4), 1.2 in from the left edge
# top plate FOLDB is TopMetal1, bottom plate VOUT is Metal5

proc cc_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# fresh cell
if {[lsearch [cellname list allcells] cc] >= 0} {cellname delete cc}
file delete -force cc.mag
load cc -silent

# 5 x 28.2 um square units, 1.21 pF each: 6.07 pF
# the generator grows the row leftward from its origin: units at 8 + 30 k
box values 128um 0um 128um 0um
magic::gencell sg13g2::cap_cmim xcc w 28.2 l 28.2 nx 5 ny 1

# bottom plates joined: one Metal5 sheet
cc_rect m5 8.0 0.0 157.4 29.4
# top plates joined: one TopMetal1 sheet
cc_rect m6 8.8 0.8 156.6 28.6

# VOUT: plate to the left edge, Metal5 down to Metal3
cc_rect m5 0.0 9.6 8.0 29.4
cc_rect m3 0.0 9.6 3.0 29.4
cc_rect via4 0.4 10.2 2.6 28.8
cc_rect via3 0.4 10.2 2.6 28.8

# FOLDB: TopMetal1 tab to its own Metal5 pad, 0.8 from the plate
cc_rect m5 1.2 0.4 7.2 8.8
cc_rect m6 1.2 0.8 9.6 8.8
# TopMetal1 encloses TopVia1 by 0.42 or more
cc_rect via5 1.8 1.4 6.6 8.2
cc_rect m3 1.2 0.0 7.2 8.4
cc_rect via4 1.6 0.8 6.8 8.0
cc_rect via3 1.6 0.8 6.8 8.0

# pins
box values 0um 9.6um 3.0um 29.4um
label VOUT c m3
port make
box values 1.2um 0um 7.2um 8.4um
label FOLDB c m3
port make

select top cell
puts "cc bbox: [box values]"
# device cell first, so the parent keeps its timestamp
writeall force [lindex [cellname list children cc] 0]
save cc
