# Drawn DAC drivers of one side, from the kit's Magic device generators

set ports {}
foreach prefix {bot ub} {
    for {set i 0} {$i < 16} {incr i} { lappend ports $prefix$i }
}
lappend ports drv_en
foreach prefix {fp fb} {
    for {set i 0} {$i < 6} {incr i} { lappend ports $prefix$i }
}
lappend ports vref vrefn vss

# one column a plate, at the array's unit pitch, the unit drivers first
set pitch 8.2
set first 27.0

# gate contacts of both rows face each other across the middle of the cell (y = 0)
set gate_y 0.95

# column x of the enable inverters and of the shared enable devices, which are
# split into six columns so that their fingers are as tall as the unit drivers
set inverter1 1.5
set inverter2 4.5
set enables {7.5 10.5 13.5 16.5 19.5 22.5}

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

load dac_driver
box 0 0 0 0

# Place a kit device of total width w with its gate contact row on the middle line.
# A single finger has its drain at x - 0.255, two fingers their source at x. Vias
# are left out, because the generator's Metal2 pads are under the minimum area. The
# generator's w is the width of one finger.
proc place {name model w nf x} {
    global gate_y pins extent
    set nmos [expr {$model eq "sg13_lv_nmos"}]
    set params [list w [expr {$w / $nf}] l 0.13 nf $nf gate_to_polycont 0.37 viasrc 0 viadrn 0 viagate 0 \
        conn_gates 1 topc $nmos botc [expr {!$nmos}]]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set labels [expr {$nf > 1 ? {D0 S1 G} : {D S G}}]
    foreach label $labels {
        goto $name/$label
        lassign [box values] px py
        set at($label) [list [expr {$px - $x1}] [expr {$py - $y1}]]
    }
    set def [instance list celldef $name]
    select cell $name
    delete
    set anchor [expr {$nf > 1 ? [lindex $at(S1) 0] : [lindex $at(D) 0] + 0.255}]
    set left [snap [expr {$x - $anchor}]]
    set bottom [snap [expr {($nmos ? -$gate_y : $gate_y) - [lindex $at(G) 1]}]]
    getcell $def child ll parent $left $bottom
    identify $name

    set pins($name) {}
    foreach label $labels {
        lassign $at($label) px py
        dict set pins($name) [string index $label 0] [list [expr {$left + $px}] [expr {$bottom + $py}]]
    }
    if {$nf > 1} {
        lassign [dict get $pins($name) D] dx dy
        dict set pins($name) E [list [expr {2 * $x - $dx}] $dy]
    }
    set height [expr {$y2 - $y1}]
    dict set extent $name [expr {$nmos ? $bottom : $bottom + $height}]
}

proc pin {name kind} { return [dict get $::pins($name) $kind] }

# unit and fine drivers: name of the column, PMOS and NMOS width
set drivers {}
for {set i 0} {$i < 16} {incr i} { lappend drivers [list u$i 4.0 2.0] }
for {set i 0} {$i < 5} {incr i} { lappend drivers [list f$i 0.3 0.15] }
lappend drivers {f5 0.5 0.25}

set extent {}
set column 0
foreach driver $drivers {
    lassign $driver name pw nw
    set x [expr {$first + $column * $pitch}]
    place P$name sg13_lv_pmos $pw 1 $x
    place N$name sg13_lv_nmos $nw 1 $x
    dict set columns $name $x
    incr column
}
place Pinv1 sg13_lv_pmos 4.0 1 $inverter1
place Ninv1 sg13_lv_nmos 2.0 1 $inverter1
place Pinv2 sg13_lv_pmos 2.0 1 $inverter2
place Ninv2 sg13_lv_nmos 1.0 1 $inverter2
set k 0
foreach x $enables {
    place Penable$k sg13_lv_pmos 8 2 $x
    place Nenable$k sg13_lv_nmos 4 2 $x
    incr k
}
set xmin [expr {$inverter1 - 1.5}]
set xmax [expr {$first + ($column - 1) * $pitch + 1.5}]

# Drain pads get a via to the Metal2 drain line and grow away from the gate to the
# Metal1 minimum area
proc drain_line {x nmos pmos} {
    lassign [pin $nmos D] nx ny
    lassign [pin $pmos D] px py
    foreach {dx dy dir} [list $nx $ny -1 $px $py 1] {
        rect metal1 [expr {$dx - 0.15}] [expr {$dy - $dir * 0.15}] [expr {$dx + 0.15}] [expr {$dy + $dir * 0.45}]
        via via1 $dx $dy
    }
    rect metal2 [expr {$nx - 0.1}] [expr {$ny - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
    return $px
}

# gate contacts of a column joined across the middle, with a stub to the input via stack
proc gate_strip {x} {
    global gate_y
    rect metal1 [expr {$x - 0.15}] [expr {-$gate_y - 0.1}] [expr {$x + 0.15}] [expr {$gate_y + 0.1}]
    rect metal1 $x -0.15 [expr {$x + 0.75}] 0.15
    set v [expr {$x + 0.6}]
    via via1 $v 0
    via via2 $v 0
    rect metal2 [expr {$v - 0.15}] -0.25 [expr {$v + 0.15}] 0.25
    return $v
}

# a diffusion pin down or up a Metal1 column to a rail, with a via unless the rail is a tap
proc to_rail {name kind y {layer metal2}} {
    lassign [pin $name $kind] x py
    set dir [expr {$y > $py ? 1 : -1}]
    rect metal1 [expr {$x - 0.15}] $py [expr {$x + 0.15}] [expr {$y + $dir * 0.2}]
    if {$layer eq "metal2"} { via via1 $x $y }
}

# rails beyond the tallest device of each row
set low 0
set high 0
foreach {name edge} $extent {
    set low [expr {min($low, $edge)}]
    set high [expr {max($high, $edge)}]
}
# pu and pd carry the held plates' current along the row, so they are three times
# as wide as the references. The well is tapped under the vref rail, because every
# PMOS of the cell sits on vref.
set rail(pd) [snap [expr {$low - 1.2}]]
set rail(vrefn) [expr {$rail(pd) - 1.2}]
set rail(vss) [expr {$rail(vrefn) - 0.8}]
set rail(pu) [snap [expr {$high + 1.2}]]
set rail(vref) [expr {$rail(pu) + 1.2}]
set ybottom [expr {$rail(vss) - 0.6}]
set ytop [expr {$rail(vref) + 0.6}]

foreach {net half} {pd 0.6 vrefn 0.2 pu 0.6 vref 0.2} {
    rect metal2 $xmin [expr {$rail($net) - $half}] $xmax [expr {$rail($net) + $half}]
}

# substrate and well taps along the row, the well over the PMOS row
proc tap {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}
tap psubdiff psubdiffcont [expr {$xmin + 0.3}] [expr {$xmax - 0.3}] $rail(vss)
tap nsubdiff nsubdiffcont [expr {$xmin + 0.3}] [expr {$xmax - 0.3}] $rail(vref)
rect nwell $xmin [expr {$gate_y + 0.1}] $xmax [expr {$rail(vref) + 0.5}]
for {set x [expr {$first + $pitch / 2}]} {$x < $xmax} {set x [expr {$x + $pitch}]} {
    via via1 $x $rail(vref)
}

# Every driver column is the same: drain line with the output via at y = 1 and Metal3
# up to the top edge, gate input on Metal3 down to the bottom edge. So every plate
# sees the same wire.
set labels {}
foreach driver $drivers {
    set name [lindex $driver 0]
    set x [dict get $columns $name]
    set out [drain_line $x N$name P$name]
    via via2 $out 1.0
    rect metal3 [expr {$out - 0.1}] 0.85 [expr {$out + 0.1}] $ytop
    set in [gate_strip $x]
    rect metal3 [expr {$in - 0.1}] $ybottom [expr {$in + 0.1}] 0.15
    set index [string range $name 1 end]
    if {[string index $name 0] eq "u"} {
        to_rail P$name S $rail(pu)
        to_rail N$name S $rail(pd)
        dict set labels bot$index [list $out $ytop]
        dict set labels ub$index [list $in $ybottom]
    } else {
        to_rail P$name S $rail(vref)
        to_rail N$name S $rail(vrefn)
        dict set labels fp$index [list $out $ytop]
        dict set labels fb$index [list $in $ybottom]
    }
}

# enable inverters, their sources on the taps
foreach name {inv1 inv2} {
    to_rail P$name S [expr {$rail(vref) - 0.13}] metal1
    to_rail N$name S [expr {$rail(vss) + 0.13}] metal1
}
set enb [drain_line $inverter1 Ninv1 Pinv1]
set en [drain_line $inverter2 Ninv2 Pinv2]
set in [gate_strip $inverter1]
rect metal3 [expr {$in - 0.1}] $ybottom [expr {$in + 0.1}] 0.15
dict set labels drv_en [list $in $ybottom]
set in [gate_strip $inverter2]
rect metal3 [expr {$in - 0.1}] -0.15 [expr {$in + 0.1}] 0.6

# shared enable devices: drains to pu and pd, sources to the references
for {set k 0} {$k < [llength $enables]} {incr k} {
    foreach kind {D E} {
        to_rail Penable$k $kind $rail(pu)
        to_rail Nenable$k $kind $rail(pd)
    }
    to_rail Penable$k S $rail(vref)
    to_rail Nenable$k S $rail(vrefn)
}

# enable lines on Metal3 across the middle, enb above and en below, each dropping
# to the gate bar of every column through a Metal2 stub
set last [lindex $enables end]
foreach {from y gate} [list $enb 0.5 Penable $en -0.5 Nenable] {
    via via2 $from $y
    rect metal3 [expr {$from - 0.15}] [expr {$y - 0.1}] [expr {$last + 0.15}] [expr {$y + 0.1}]
    set k 0
    foreach x $enables {
        via via2 $x $y
        lassign [pin $gate$k G] gx gy
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15 * ($gy > $y ? 1 : -1)}] \
            [expr {$x + 0.1}] [expr {$gy + 0.15 * ($gy > $y ? 1 : -1)}]
        rect metal1 [expr {$x - 0.2}] [expr {$gy - 0.15}] [expr {$x + 0.2}] [expr {$gy + 0.15}]
        via via1 $x $gy
        incr k
    }
}

# ports in the schematic's order: plates on the top edge, inputs on the bottom edge,
# references on their rails, supplies on the taps
dict set labels vref [list [expr {$xmin + 0.2}] $rail(vref) metal2]
dict set labels vrefn [list [expr {$xmin + 0.2}] $rail(vrefn) metal2]
dict set labels vss [list [expr {$xmin + 0.5}] $rail(vss) metal1]
set index 0
foreach net $ports {
    lassign [dict get $labels $net] x y layer
    if {$layer eq ""} {
        set layer metal3
        set y [expr {$y + ($y > 0 ? -0.2 : 0.2)}]
    }
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $net c $layer
    port make [incr index]
}

select top cell
puts "dac_driver: [box values]"
file mkdir build/gds
gds write build/gds/dac_driver.gds
quit -noprompt
