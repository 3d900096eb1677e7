# ----------------------------------------------------------------------------
# cap_array.tcl  --  DAC units, dummy ring and reservoirs in Magic
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] cap_array_sizes.tcl]

# output folder; CAP_ARRAY_BARE=1 leaves the wiring out and labels every
# piece, which is the unit array whose extraction time was measured
set out  [expr {[info exists env(CAP_ARRAY_OUT)] ? $env(CAP_ARRAY_OUT) : "build/cap_array"}]
set bare [expr {[info exists env(CAP_ARRAY_BARE)] && $env(CAP_ARRAY_BARE) eq "1"}]
file mkdir $out

# ============================================================================
# Rules and pitches, um
# ============================================================================
set side      1.15  ;# unit MIM, the schematic's C_u
set pitch     1.75  ;# MIM pitch across a row, MIM.b space 0.6
set enclose   0.6   ;# MIM.c Metal5 around MIM
set overhang  0.055 ;# TopMetal1 past MIM, the kit PCell's TV1.d on Vmim
set joint     0.24  ;# Metal5 gap between rows, M5.e
set street    4.0   ;# Metal5 gap between strips and to the ring
set track     1.0   ;# channel and small-bit bus wire pitch, 0.2 wide
set lane      2.0   ;# bus pitch of the two largest bits, 0.2 wide
set edge      2.0   ;# channel wire to Metal5 plate
set bank      1.0   ;# Metal5 gap between reservoirs
set guard     4.0   ;# TopMetal1 gap around the top-plate buses

set unit_box  [expr {$side + 2 * $enclose}]
set half_box  [expr {$unit_box / 2.0}]
set row_pitch [expr {$unit_box + $joint}]

# ============================================================================
# Drawing helpers
# ============================================================================
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tag {layer name x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# A via with both metals 0.1 past its box, for the 0.144 um2 least area.
proc via {type low high x y} {
    rect $low  [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $high [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A TopVia2 with TopMetal1 and TopMetal2 around it.
proc top_via {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# One capacitor of the kit's generator, kept as a cell. Its TopMetal1 is the
# MIM alone, because the strips and plates drawn over it set that metal.
set made 0
proc capacitor {w l} {
    load generated
    box values 0 0 0 0
    set name made[incr ::made]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.15 lmin 1.15 \
        cap_surround 0 top_width 0 doports 0
    return [instance list celldef $name]
}

# Place a capacitor cell with its Metal5 corner at (x, y).
proc place {cell x y} {
    box position [um $x] [um $y]
    getcell $cell
}

# ============================================================================
# Cells
# ============================================================================
set unit [capacitor $side $side]
set by_size [dict create "$side $side" $unit]
set reservoir_cells {}
foreach entry $reservoirs {
    lassign $entry bit count w l
    if {![dict exists $by_size "$w $l"]} { dict set by_size "$w $l" [capacitor $w $l] }
    dict set reservoir_cells $bit [dict get $by_size "$w $l"]
}
load cap_array -force
box values 0 0 0 0

# ============================================================================
# Rows, and the wires that leave them
# ============================================================================
# Each row of one or two units has a Metal5 plate of its own, and the strip's
# TopMetal1 crosses every joint, so every unit sees the same top plate over
# the same plate edges. Rows of one net are bridged at their west edge. The
# first run of a net from the south end leaves south; each later run takes a
# channel wire down the middle of the gap to the strip of the other side, so
# that it couples to both top plates alike.
set strips {}
foreach strip $dac_strips {
    lassign $strip strip_side segments
    set rows {}
    foreach segment $segments {
        lassign $segment net columns count
        for {set r 0} {$r < $count} {incr r} { lappend rows [list $net $columns] }
    }
    lappend strips [list $strip_side $rows]
}
set count [llength $strips]

set crowd [lrepeat [expr {$count + 1}] 0]
set wires {}
for {set s 0} {$s < $count} {incr s} {
    set rows [lindex $strips $s 1]
    set last [lindex $rows 0 0]
    for {set r 1} {$r < [llength $rows]} {incr r} {
        set net [lindex $rows $r 0]
        if {$net ne $last} {
            set gap [expr {$s > 0 && [lindex $strips [expr {$s - 1}] 0] ne [lindex $strips $s 0] ? $s : $s + 1}]
            lset crowd $gap [expr {[lindex $crowd $gap] + 1}]
            lappend wires [list $s $r $net $gap]
        }
        set last $net
    }
}
set gaps {}
foreach used $crowd {
    lappend gaps [expr {max($street, 2 * $edge + $track * ($used - 1) + 0.2)}]
}

# x of each strip's west MIM column; rows stacked both ways from the middle
# joint, which every strip has after its first two tiles
set width [expr {$pitch + $unit_box}]
set x [expr {[lindex $gaps 0] + $half_box}]
set strip_x {}
for {set s 0} {$s < $count} {incr s} {
    lappend strip_x $x
    set x [expr {$x + $width + [lindex $gaps [expr {$s + 1}]]}]
}
set row_y {}
set top_y -1e9
set bottom_y 1e9
set split 16
foreach strip $strips {
    lassign $strip strip_side rows
    set ys {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lappend ys [expr {$r < $split ? -$joint / 2.0 - ($split - $r) * $row_pitch + $joint
                                      : $joint / 2.0 + ($r - $split) * $row_pitch}]
    }
    set bottom_y [expr {min($bottom_y, [lindex $ys 0])}]
    set top_y [expr {max($top_y, [lindex $ys end] + $unit_box)}]
    lappend row_y $ys
}

# ============================================================================
# DAC strips
# ============================================================================
# TopMetal1 ends one joint past the end rows, which gives them the coupling
# of the inner rows; longer ends added up to 35 aF a unit in extraction.
set row_x {}
for {set s 0} {$s < $count} {incr s} {
    lassign [lindex $strips $s] strip_side rows
    set x0 [lindex $strip_x $s]
    set middle [expr {$x0 + $pitch / 2.0}]
    set ys [lindex $row_y $s]
    set xs_of_strip {}
    set last ""
    foreach row $rows y $ys {
        lassign $row net columns
        set xs [expr {$columns == 2 ? [list $x0 [expr {$x0 + $pitch}]] : [list $middle]}]
        foreach xc $xs { place $unit [expr {$xc - $half_box}] $y }
        set x1 [expr {[lindex $xs 0] - $half_box}]
        set x2 [expr {[lindex $xs end] + $half_box}]
        rect m5 $x1 $y $x2 [expr {$y + $unit_box}]
        lappend xs_of_strip [list $x1 $x2]
        if {$bare} {
            tag m5 $net [expr {($x1 + $x2) / 2.0}] [expr {$y + 0.3}]
        } elseif {$net eq $last} {
            # a Metal5 bridge at the west edge, clear of the TopMetal1 above
            rect m5 $x1 [expr {$y - $joint}] [expr {$x1 + 0.3}] $y
        }
        set last $net
    }
    lappend row_x $xs_of_strip

    set south [expr {[lindex $ys 0] - $joint}]
    set north [expr {[lindex $ys end] + $unit_box + $joint}]
    rect m6 [expr {$x0 - $side / 2.0 - $overhang}] $south [expr {$x0 + $pitch + $side / 2.0 + $overhang}] $north
    # single units take TopMetal1 of the minimum width, as a one-column strip would
    foreach row $rows y $ys {
        if {[lindex $row 1] == 1} {
            box values [um [expr {$x0 - $side / 2.0 - $overhang}]] [um [expr {$y - $joint / 2.0}]] \
                [um [expr {$middle - 0.82}]] [um [expr {$y + $unit_box + $joint / 2.0}]]
            erase m6
            box values [um [expr {$middle + 0.82}]] [um [expr {$y - $joint / 2.0}]] \
                [um [expr {$x0 + $pitch + $side / 2.0 + $overhang}]] [um [expr {$y + $unit_box + $joint / 2.0}]]
            erase m6
        }
    }
    if {$bare} { tag m6 top$strip_side $middle [expr {$south + 0.5}] }
}

# ============================================================================
# Dummy ring, tied to VCM
# ============================================================================
set west_x [expr {[lindex $strip_x 0] - $half_box - [lindex $gaps 0] - $half_box}]
set east_x [expr {[lindex $strip_x end] + $pitch + $half_box + [lindex $gaps end] + $half_box}]
set south_y [expr {$bottom_y - $street - $half_box}]
set north_y [expr {$top_y + $street + $half_box}]

set ring {}
foreach x0 $strip_x {
    foreach xc [list $x0 [expr {$x0 + $pitch}]] {
        lappend ring [list $xc $south_y] [list $xc $north_y]
    }
}
foreach s [list 0 [expr {$count - 1}]] xc [list $west_x $east_x] {
    foreach y [lindex $row_y $s] { lappend ring [list $xc [expr {$y + $half_box}]] }
    lappend ring [list $xc $south_y] [list $xc $north_y]
}
foreach centre $ring {
    lassign $centre xc yc
    place $unit [expr {$xc - $half_box}] [expr {$yc - $half_box}]
}
foreach layer {m5 m6} half [list $half_box 0.82] {
    rect $layer [expr {$west_x - $half}] [expr {$south_y - $half}] [expr {$east_x + $half}] [expr {$south_y + $half}]
    rect $layer [expr {$west_x - $half}] [expr {$north_y - $half}] [expr {$east_x + $half}] [expr {$north_y + $half}]
    rect $layer [expr {$west_x - $half}] [expr {$south_y - $half}] [expr {$west_x + $half}] [expr {$north_y + $half}]
    rect $layer [expr {$east_x - $half}] [expr {$south_y - $half}] [expr {$east_x + $half}] [expr {$north_y + $half}]
}
# TopVia1 ties the ring's TopMetal1 to its Metal5 at each corner, outside it.
foreach corner [list $west_x $east_x] xc [list [expr {$west_x - 2.0}] [expr {$east_x + 2.0}]] {
    foreach yc [list $south_y $north_y] {
        foreach layer {m5 m6} {
            rect $layer [expr {min($xc, $corner) - 0.82}] [expr {$yc - 0.82}] [expr {max($xc, $corner) + 0.82}] [expr {$yc + 0.82}]
        }
        rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
    }
}
tag m5 vcm [expr {$west_x - 1.2}] $south_y

# ============================================================================
# Bottom-plate wiring to the bus row
# ============================================================================
# Bus tracks on Metal2 below the ring, the two largest bits nearest it and
# farther apart, and no bit's two sides side by side.
set ring_south [expr {$south_y - $half_box}]
set bus_top [expr {$ring_south - 1.5}]
set nets {botp8 botp7 botn8 botn7 botp6 botp5 botn6 botn5 botp4 botp3 botn4 botn3 botp2 botp1 botn2 botn1 botp0 botn0}
set y [expr {$bus_top - 0.1}]
foreach net $nets {
    dict set track_y $net $y
    set y [expr {$y - ([string index $net end] >= 7 ? $lane : $track)}]
}
proc bus_y {net} { return [dict get $::track_y $net] }
set bus_ends {}

# a Metal3 wire from y down to the bus track of net, entered on Metal4 or Metal3
proc drop {layer net x y} {
    set end [bus_y $net]
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.1}] [expr {$::bus_top + 0.9}] [expr {$x + 0.1}] $y
        via via3 m3 m4 $x [expr {$::bus_top + 1.0}]
        set y [expr {$::bus_top + 1.0}]
    }
    rect m3 [expr {$x - 0.1}] [expr {$end - 0.1}] [expr {$x + 0.1}] $y
    via via2 m2 m3 $x $end
    dict lappend ::bus_ends $net $x
}

if {!$bare} {
    # south exits, under the west rim of each strip's lowest row
    for {set s 0} {$s < $count} {incr s} {
        set net [lindex $strips $s 1 0 0]
        set xv [expr {[lindex $row_x $s 0 0] + 0.2}]
        set yv [expr {[lindex $row_y $s 0] + 0.3}]
        via via4 m4 m5 $xv $yv
        drop m4 $net $xv $yv
    }

    # Channel wires: in each gap one bit's wire stands as far from the P strip
    # as the same bit's wire of the other side does in the mirrored gap, so
    # their couplings to the two top plates cancel in the difference. Wires
    # from the west leave their rows 0.5 um up, those from the east 1.5 um.
    set order {}
    foreach wire $wires {
        lassign $wire s r net gap
        dict lappend order $gap [list [string map {botp bot botn bot} $net] $wire]
    }
    dict for {gap entries} $order {
        set p_west [expr {[lindex $strips [expr {$gap - 1}] 0] eq "p"}]
        set gap_x [expr {[lindex $strip_x [expr {$gap - 1}]] + $pitch + $half_box}]
        set first [expr {$gap_x + ([lindex $gaps $gap] - ([llength $entries] - 1) * $track) / 2.0}]
        set k 0
        foreach entry [lsort -index 0 $entries] {
            lassign [lindex $entry 1] s r net
            set tx [expr {$p_west ? $first + $k * $track : $first + ([llength $entries] - 1 - $k) * $track}]
            incr k
            lassign [lindex $row_x $s $r] px1 px2
            set from_west [expr {$gap == $s + 1}]
            set yv [expr {[lindex $row_y $s $r] + ($from_west ? 0.5 : 1.5)}]
            set rim [expr {$from_west ? $px2 - 0.2 : $px1 + 0.2}]
            via via4 m4 m5 $rim $yv
            rect m4 [expr {min($rim, $tx) - 0.1}] [expr {$yv - 0.1}] [expr {max($rim, $tx) + 0.1}] [expr {$yv + 0.1}]
            via via3 m3 m4 $tx $yv
            if {$net eq "vcm"} {
                # the dummy's bottom plate joins the ring under the wire
                rect m3 [expr {$tx - 0.1}] [expr {$south_y - 0.1}] [expr {$tx + 0.1}] $yv
                via via3 m3 m4 $tx $south_y
                via via4 m4 m5 $tx [expr {$south_y + 0.3}]
            } else {
                drop m3 $net $tx $yv
            }
        }
    }

    foreach net $nets {
        if {![dict exists $bus_ends $net]} continue
        set xs [dict get $bus_ends $net]
        set y [bus_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        rect m2 $x1 [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
        tag m2 $net [expr {$x1 + 0.15}] $y
    }
}
set south_edge [expr {$bare ? $ring_south : [bus_y [lindex $nets end]] - 0.6}]

# ============================================================================
# Top plates over the ring to the comparator side
# ============================================================================
# TopMetal1 cannot cross the ring's own TopMetal1, so each strip climbs to
# TopMetal2 from over its last row, where its own TopMetal1 shields the plate,
# and drops onto its TopMetal1 bus, topp first, then topn, whose strips pass
# over topp. A VCM line north of each bus gives both the same neighbours.
set ring_north [expr {$north_y + 0.82}]
set topp_y [expr {$ring_north + $guard + 1.0}]
set shield_p [expr {$topp_y + 1.0 + $guard + 0.82}]
set topn_y [expr {$shield_p + 0.82 + $guard + 1.0}]
set shield_n [expr {$topn_y + 1.0 + $guard + 0.82}]
if {!$bare} {
    set xs {}
    for {set s 0} {$s < $count} {incr s} {
        lassign [lindex $strips $s] strip_side rows
        set xc [expr {[lindex $strip_x $s] + $pitch / 2.0}]
        set yv [expr {[lindex $row_y $s end] + $half_box}]
        set yb [expr {$strip_side eq "p" ? $topp_y : $topn_y}]
        top_via $xc $yv
        rect m7 [expr {$xc - 1.0}] [expr {$yv - 1.0}] [expr {$xc + 1.0}] [expr {$yb + 1.0}]
        top_via $xc $yb
        lappend xs $xc
    }
    set x1 [expr {[lindex $xs 0] - 2.0}]
    set x2 [expr {[lindex $xs end] + 2.0}]
    rect m6 $x1 [expr {$topp_y - 1.0}] $x2 [expr {$topp_y + 1.0}]
    rect m6 $x1 [expr {$topn_y - 1.0}] $x2 [expr {$topn_y + 1.0}]
    foreach y [list $shield_p $shield_n] {
        rect m6 [expr {$west_x - 0.82}] [expr {$y - 0.82}] [expr {$east_x + 0.82}] [expr {$y + 0.82}]
    }
    foreach xc [list $west_x $east_x] {
        rect m6 [expr {$xc - 0.82}] $north_y [expr {$xc + 0.82}] $shield_n
    }
    tag m6 topp [expr {$x1 + 0.5}] $topp_y
    tag m6 topn [expr {$x1 + 0.5}] $topn_y
}

# ============================================================================
# Reservoirs beside the DAC, ports on the south edge
# ============================================================================
# Each reservoir is a bar of its units sharing one Metal5 and one TopMetal1
# plate. The largest stands west of the ring, the others east.
set height [expr {$ring_north + $enclose - $south_edge}]
set west_edge [expr {$west_x - 2.82 - $street}]
set east_edge [expr {$east_x + 2.82 + $street}]
foreach entry $reservoirs {
    lassign $entry bit number w l
    set cell [dict get $reservoir_cells $bit]
    set step_x [expr {$w + $enclose}]
    set step_y [expr {$l + $enclose}]
    set most [expr {max(1, int(($height - $enclose) / $step_y))}]
    set columns [expr {($number + $most - 1) / $most}]
    set rows [expr {($number + $columns - 1) / $columns}]
    set bar_w [expr {$columns * $step_x + $enclose}]
    set bar_h [expr {$rows * $step_y + $enclose}]
    if {$bit == 8} {
        set x1 [expr {$west_edge - $bar_w}]
        set west_edge [expr {$x1 - $bank}]
    } else {
        set x1 $east_edge
        set east_edge [expr {$x1 + $bar_w + $bank}]
    }
    set y1 $south_edge
    for {set i 0} {$i < $number} {incr i} {
        place $cell [expr {$x1 + ($i / $rows) * $step_x}] [expr {$y1 + ($i % $rows) * $step_y}]
    }
    rect m5 $x1 $y1 [expr {$x1 + $bar_w}] [expr {$y1 + $bar_h}]
    rect m6 [expr {$x1 + $enclose - $overhang}] [expr {$y1 + $enclose - $overhang}] \
        [expr {$x1 + $bar_w - $enclose + $overhang}] [expr {$y1 + $bar_h - $enclose + $overhang}]
    tag m5 resb$bit [expr {$x1 + $bar_w / 2.0}] [expr {$y1 + 0.3}]
    tag m6 resa$bit [expr {$x1 + $bar_w / 2.0}] [expr {$y1 + $enclose + 0.3}]
}

# ============================================================================
# Substrate tie
# ============================================================================
set tie_x [expr {$west_x - 2.0}]
set tie_y [expr {$south_edge - 0.6}]
rect psd [expr {$tie_x - 1.0}] [expr {$tie_y - 0.3}] [expr {$tie_x + 1.0}] [expr {$tie_y + 0.3}]
rect m1 [expr {$tie_x - 0.86}] [expr {$tie_y - 0.16}] [expr {$tie_x + 0.86}] [expr {$tie_y + 0.16}]
rect psc [expr {$tie_x - 0.8}] [expr {$tie_y - 0.1}] [expr {$tie_x + 0.8}] [expr {$tie_y + 0.1}]
tag m1 vssa $tie_x $tie_y

# ============================================================================
# Output
# ============================================================================
select top cell
puts "cap_array: [box values]"
gds write [file join $out cap_array.gds]
quit -noprompt
