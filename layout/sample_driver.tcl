# Gate driver of one side's sampling switches: two inverters side by side

set ports {smp ngate pgate vref vss}

# total width, length and fingers as in the schematic, the same in both inverters
set pmos_w 14.4
set pmos_l 0.13
set pmos_nf 2
set nmos_w 7.2
set nmos_l 0.13
set nmos_nf 2

lassign $ports smp ngate pgate supply ground

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# A kit device centred on x with its lower edge at y. Returns the x of each diffusion
# strip and each gate, the diffusion's centre line, the gate pads' centre line and the
# device's top edge.
proc device {name model x y w l nf gate_side} {
    set params [list w [expr {$w / $nf}] l $l nf $nf gate_to_polycont 0.37 \
        viasrc 0 viadrn 0 viagate 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [snap [expr {$x - ($x1 + $x2) / 2}]]um
    move n [snap [expr {$y - $y1}]]um
    set strips {}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set kind [expr {$i % 2 ? "S" : "D"}]
        set suffix [expr {$nf > 1 ? $i : ""}]
        goto $name/$kind$suffix
        lassign [box values] sx diffusion_y
        lappend strips $sx
        goto $name/G$suffix
        lassign [box values] gx gate_y
        lappend gates $gx
    }
    # the last strip carries no label and mirrors the one before about the last gate
    lappend strips [snap [expr {2 * [lindex $gates end] - [lindex $strips end]}]]
    return [list $strips $gates $diffusion_y $gate_y [expr {$y + $y2 - $y1}]]
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 $y $x2 [expr {$y + 0.36}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + 0.31}]
}

load sample_driver

# Each inverter has its NMOS below with gates up and its PMOS above with gates down.
# Even strips are the supply's and run on Metal1 into the rail, odd strips are the
# output and meet on Metal2 tracks joined at the inverter's right side. The gate pads
# are joined by one Metal1 plate between the rows.
set nmos_y 0.66
set gap 1.0
set inverters [list [list XM2 XM1 $smp $pgate] [list XM4 XM3 $pgate $ngate]]
set x 0
foreach inverter $inverters {
    lassign $inverter nname pname input output
    # the kit's fingers repeat at l + 0.38 um
    set centre [expr {$x + $pmos_nf * ($pmos_l + 0.38) / 2 + 0.65}]
    lassign [device $nname sg13_lv_nmos $centre $nmos_y $nmos_w $nmos_l $nmos_nf top] \
        nstrips ngates ny ngate_y ntop
    set pmos_y [snap [expr {$ntop + 0.9}]]
    lassign [device $pname sg13_lv_pmos $centre $pmos_y $pmos_w $pmos_l $pmos_nf bottom] \
        pstrips pgates py pgate_y ptop
    set well_y [snap [expr {$ptop + 0.4}]]

    # gate plate
    rect metal1 [expr {[lindex $ngates 0] - 0.18}] [expr {$ngate_y - 0.105}] \
        [expr {[lindex $ngates end] + 0.18}] [expr {$ngate_y + 0.105}]
    rect metal1 [expr {[lindex $pgates 0] - 0.18}] [expr {$pgate_y - 0.105}] \
        [expr {[lindex $pgates end] + 0.18}] [expr {$pgate_y + 0.105}]
    rect metal1 [expr {[lindex $ngates 0] - 0.18}] $ngate_y [expr {[lindex $ngates end] + 0.18}] $pgate_y
    set input_y [expr {($ngate_y + $pgate_y) / 2}]

    # supply strips
    set i 0
    foreach sx $nstrips {
        if {$i % 2 == 0} { rect metal1 [expr {$sx - 0.13}] 0.2 [expr {$sx + 0.13}] $ny }
        incr i
    }
    set i 0
    foreach sx $pstrips {
        if {$i % 2 == 0} { rect metal1 [expr {$sx - 0.13}] $py [expr {$sx + 0.13}] [expr {$well_y + 0.2}] }
        incr i
    }

    # output tracks and the join at the right
    set out_x [expr {[lindex $pstrips end] + 0.5}]
    foreach strips [list $nstrips $pstrips] y [list $ny $py] {
        set i 0
        foreach sx $strips {
            if {$i % 2} { via via1 $sx $y }
            incr i
        }
        rect metal2 [expr {[lindex $strips 1] - 0.2}] [expr {$y - 0.13}] [expr {$out_x + 0.13}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$out_x - 0.13}] [expr {$ny - 0.13}] [expr {$out_x + 0.13}] [expr {$py + 0.13}]

    dict set outputs $output [list $out_x $input_y]
    dict set inputs $input [list [expr {[lindex $ngates 0] + 0.1}] $input_y]
    set x [expr {$out_x + $gap}]
}
set width [expr {$x - $gap + 0.6}]

# the first output drives the second gate plate
lassign [dict get $outputs $pgate] ox oy
lassign [dict get $inputs $pgate] ix iy
via via1 $ix $iy
rect metal2 [expr {$ox - 0.13}] [expr {$iy - 0.13}] [expr {$ix + 0.16}] [expr {$iy + 0.13}]

# taps, rails and well
tap psubdiff psubdiffcont 0 $width 0
tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] $well_y
rect metal1 0 $well_y $width [expr {$well_y + 0.36}]
rect nwell 0 [expr {$pmos_y}] $width [expr {$well_y + 0.66}]

# ports in the schematic's order
lassign [dict get $inputs $smp] ix iy
via via1 $ix $iy
pin $smp metal2 0 [expr {$iy - 0.13}] [expr {$ix + 0.16}] [expr {$iy + 0.13}]
lassign [dict get $outputs $ngate] ox oy
pin $ngate metal2 [expr {$ox - 0.13}] [expr {$oy - 0.13}] $width [expr {$oy + 0.13}]
lassign [dict get $outputs $pgate] ox oy
pin $pgate metal2 [expr {$ox - 0.13}] [expr {$oy - 0.5}] [expr {$ox + 0.13}] [expr {$oy - 0.13}]
pin $supply metal1 0 $well_y 0.4 [expr {$well_y + 0.36}]
pin $ground metal1 0 0.05 0.4 0.31

select top cell
puts "sample_driver: [box values]"
file mkdir build/gds
gds write build/gds/sample_driver.gds
quit -noprompt
