# One side of the DAC array, from the kit's MIM generator

set ports {top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13
           bot14 bot15 fp0 fp1 fp2 fp3 fp4 fp5 vss}

# The units' Metal5 rim is wider than the kit's 0.6 um. The fringe from a contact onto
# its rim follows no MIM corner, and the small fine plates carry more of such share
# (perimeter and fringe) than a unit; the wider rim brings the unit's share up to
# theirs, so the fine span against the unit moves by only 0.1 % between the
# capacitor corners.
set unit 6.78
set unit_rim 0.9
set rim 0.6
set gap 0.27
set pitch [expr {$unit + 2 * $unit_rim + $gap}]
set depth 4.5
set link 1.64
set contact 1.26
set strap 0.3

# Sites are counted from the centre of a 7 x 7 grid. The units fill the ring of the
# inner 5 x 5 sites, the fine plates the columns either side of the empty centre
# column, and dummy units the outer ring.
#
# Units 0-7 sit at vref after sampling and 8-15 at 0 V. The search raises 8, 9, 10 ...
# or drops 7, 6, 5 ..., so each unit is placed opposite the one switched next after
# it. A linear gradient then cancels after every second step and never leaves more
# than one unit's own share, and both halves have the same centroid and the same
# spread of distances from the centre. The six units that the fine plates link to
# carry 0.14 fF more fringe; they are the pairs 2-3, 8-9 and 12-13, spread through
# the order in which the units are switched.
#
# units: index, column, row, the way its bottom-plate strap leaves
set units {
    8 -2 0 left     9 2 0 right
    7 0 2 up        6 0 -2 down
    10 -1 2 up      11 1 -2 down
    5 1 2 up        4 -1 -2 down
    12 -2 -1 left   13 2 1 right
    3 -2 1 left     2 2 -1 right
    14 -2 2 up      15 2 -2 down
    1 2 2 up        0 -2 -2 down
}
set ways {up {0 1} down {0 -1} left {-1 0} right {1 0}}

# fine plates: index, width, length, column, row
set fine {
    {0 1.14 1.15 1 1}
    {1 1.62 1.61 -1 -1}
    {2 2.34 2.34 1 -1}
    {3 3.35 3.36 -1 1}
    {4 4.78 4.80 1 0}
    {5 6.82 6.81 -1 0}
}

# the unit ring in order, for the top-plate links
set ring {{-2 -2} {-1 -2} {0 -2} {1 -2} {2 -2} {2 -1} {2 0} {2 1} {2 2}
          {1 2} {0 2} {-1 2} {-2 2} {-2 1} {-2 0} {-2 -1}}

# dummy ring: inner MIM edge, and the outer Metal5 edge 1.76 um past the dummies' MIM,
# which leaves a TopVia1 0.92 um clear of it
set reach [expr {2 * $pitch + $unit / 2 + $unit_rim + $gap + $rim}]
set half [expr {$reach + $depth + 1.76}]

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc site {c} { global pitch; return [expr {$c * $pitch}] }

# a kit MIM of w x l centred on x, y, with a Metal5 rim around it
proc plate {name w l x y rim args} {
    box [snap [expr {$x - $w / 2 - $rim}]] [snap [expr {$y - $l / 2 - $rim}]] \
        [snap [expr {$x + $w / 2 + $rim}]] [snap [expr {$y + $l / 2 + $rim}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 bot_surround $rim {*}$args
}

# TopMetal1 of width w between two site centres
proc link {a b w} {
    lassign $a ax ay
    lassign $b bx by
    set h [expr {$w / 2}]
    rect m6 [expr {[site $ax] - $h}] [expr {[site $ay] - $h}] \
        [expr {[site $bx] + $h}] [expr {[site $by] + $h}]
}

# Via4 at x, y on a plate
proc via4 {x y} { rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Metal4 strap from x, y to the cell's edge in direction dx, dy
proc strap {x y dx dy} {
    global strap half
    set h [expr {$strap / 2}]
    if {$dx == 0} {
        rect m4 [expr {$x - $h}] [expr {$y - $dy * $h}] [expr {$x + $h}] [expr {$dy * $half}]
    } else {
        rect m4 [expr {$x - $dx * $h}] [expr {$y - $h}] [expr {$dx * $half}] [expr {$y + $h}]
    }
    return [list $x $y $dx $dy]
}

proc sign {v} { return [expr {$v > 0 ? 1 : $v < 0 ? -1 : 0}] }

load cdac_array
box 0 0 0 0
set ends {}

# units, each strap from a Via4 on the unit's own rim straight out under the dummy ring
foreach {index column row way} $units {
    set x [site $column]
    set y [site $row]
    plate unit$index $unit $unit $x $y $unit_rim
    set out [expr {$unit / 2 + $unit_rim / 2}]
    lassign [dict get $ways $way] dx dy
    set vx [expr {$x + $dx * $out}]
    set vy [expr {$y + $dy * $out}]
    via4 $vx $vy
    dict set ends bot$index [strap $vx $vy $dx $dy]
}

# Fine plates, each linked to the unit beside it on the ring. Their contacts are a
# narrow strip, which keeps their fringe small for the same reason. The straps leave
# from the inner side and run out along the empty centre column, away from the links.
foreach entry $fine {
    lassign $entry index w l column row
    set x [site $column]
    set y [site $row]
    set side [expr {$column > 0 ? 1 : -1}]
    # the smallest plate is all contact, or its Vmim would not fit
    set extra [expr {$w < 1.5 ? {cap_surround 0} : {}}]
    plate fine$index $w $l $x $y $rim {*}$extra ccov [expr {min(100, 100 * $contact / ($w - 0.4))}]
    link [list $column $row] [list [expr {2 * $side}] $row] $link

    set via [expr {$x - $side * ($w / 2 + $rim / 2)}]
    set track [expr {$side * ($row == 0 ? 2.0 : 3.0)}]
    set dy [expr {$row < 0 ? -1 : 1}]
    via4 $via $y
    rect m4 [expr {$via + $side * $strap / 2}] [expr {$y - $strap / 2}] $track [expr {$y + $strap / 2}]
    dict set ends fp$index [strap $track $y 0 $dy]
}

# top plates: a ring of links through the units
for {set i 0} {$i < [llength $ring]} {incr i} {
    link [lindex $ring $i] [lindex $ring [expr {($i + 1) % [llength $ring]}]] $link
}

# Dummy ring. The dummies are as long as a unit along the ring and shorter across it,
# with their inner edges where a unit's would be. Their Metal5 is one piece, with room
# on its outer side for the TopVia1 that ties each dummy's top plate to vss.
set outer [expr {$half - 0.63}]
set middle [expr {$reach + $depth / 2}]
set dummies {}
for {set column -3} {$column <= 3} {incr column} {
    for {set row -3} {$row <= 3} {incr row} {
        if {abs($column) == 3 || abs($row) == 3} { lappend dummies $column $row }
    }
}
proc dummy_centre {c} {
    global middle
    return [expr {abs($c) == 3 ? [sign $c] * $middle : [site $c]}]
}
foreach {column row} $dummies {
    set w [expr {abs($column) == 3 ? $depth : $unit}]
    set l [expr {abs($row) == 3 ? $depth : $unit}]
    plate dummy_[expr {$column + 3}]_[expr {$row + 3}] $w $l [dummy_centre $column] [dummy_centre $row] $rim
}
set inner [expr {$reach - $rim}]
rect m5 -$half $inner $half $half
rect m5 -$half -$half $half -$inner
rect m5 -$half -$half -$inner $half
rect m5 $inner -$half $half $half
foreach {column row} $dummies {
    set x [dummy_centre $column]
    set y [dummy_centre $row]
    if {abs($row) == 3} {
        set vy [expr {[sign $row] * $outer}]
        rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {[sign $row] * $half}]
        rect via5 [expr {$x - 0.31}] [expr {$vy - 0.31}] [expr {$x + 0.31}] [expr {$vy + 0.31}]
    } else {
        set vx [expr {[sign $column] * $outer}]
        rect m6 $x [expr {$y - 0.82}] [expr {[sign $column] * $half}] [expr {$y + 0.82}]
        rect via5 [expr {$vx - 0.31}] [expr {$y - 0.31}] [expr {$vx + 0.31}] [expr {$y + 0.31}]
    }
}

# Substrate taps in the ring's outer corners, stacked up to its Metal5, so that the
# substrate under the array is vss and not a floating node
set corner [expr {$half - 0.88}]
foreach {sx sy} {-1 -1 -1 1 1 -1 1 1} {
    set x [expr {$sx * $corner}]
    set y [expr {$sy * $corner}]
    rect psubdiff [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect psubdiffcont [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# ports in the schematic's order
set index 0
foreach net $ports {
    if {$net eq "top"} {
        rect m6 -0.5 [expr {[site 2] - 0.5}] 0.5 [expr {[site 2] + 0.5}]
        label top c metal6
    } elseif {$net eq "vss"} {
        box [snap [expr {0.1 - $half}]] [snap [expr {0.1 - $half}]] \
            [snap [expr {0.25 - $half}]] [snap [expr {0.25 - $half}]]
        label vss c metal5
    } else {
        lassign [dict get $ends $net] x y dx dy
        set h [expr {$strap / 2}]
        set ex [expr {$dx == 0 ? $x : $dx * $half}]
        set ey [expr {$dy == 0 ? $y : $dy * $half}]
        rect m4 [expr {$ex - $h - $dx * 0.3}] [expr {$ey - $h - $dy * 0.3}] \
            [expr {$ex + $h - $dx * 0.3}] [expr {$ey + $h - $dy * 0.3}]
        label $net c metal4
    }
    port make [incr index]
}

select top cell
puts "cdac_array: [box values]"
file mkdir build/gds
gds write build/gds/cdac_array.gds
quit -noprompt
