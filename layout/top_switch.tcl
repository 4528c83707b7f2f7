# Top-plate switch to vcm between its half-size dummies, over its three-inverter gate chain

set ports {top vcm smpt vdd vss}

# switch and dummies: total width, length; inverters: PMOS and NMOS width, length
set switch_w 2.0
set switch_l 0.3
set dummy_w 1.0
set chain_pmos_w 0.3
set chain_nmos_w 0.15
set chain_l 0.13

lassign $ports top vcm smpt supply ground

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

# A one-finger kit device centred on x with its lower edge at y. Returns the x of its
# left and right diffusion strips and of its gate, the diffusion's centre line, the
# gate pad's centre line and the device's top edge.
proc device {name model x y w l gate_side} {
    set params [list w $w l $l nf 1 gate_to_polycont 0.37 \
        viasrc 0 viadrn 0 viagate 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [snap [expr {$x - ($x1 + $x2) / 2}]]um
    move n [snap [expr {$y - $y1}]]um
    goto $name/D
    lassign [box values] left diffusion_y
    goto $name/S
    set right [lindex [box values] 0]
    goto $name/G
    lassign [box values] gate_x gate_y
    return [list $left $right $gate_x $diffusion_y $gate_y [expr {$y + $y2 - $y1}]]
}

# Metal1 around a via on a short strip or a gate pad, to the Metal1 minimum area
proc landing {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    via via1 $x $y
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 $y $x2 [expr {$y + 0.36}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + 0.31}]
}

load top_switch
set centre 2.6
set width [expr {2 * $centre}]

# Gate chain from the bottom: well tap, PMOS with gates up, NMOS with gates down,
# substrate tap. Left strips are the supply's, right strips the output, and each
# output runs on Metal2 to the next gate on a jog between the rows. The middle
# inverter's output sits under the switch's gate.
set pitch 1.2
set chain {}
set pmos_y 0.66
foreach stage {1 2 3} {
    set x [expr {$centre - 0.285 + ($stage - 2) * $pitch}]
    lassign [device XM[expr {2 * $stage - 1}] sg13_lv_pmos $x $pmos_y $chain_pmos_w $chain_l top] \
        pleft pright pgate_x py pgate_y ptop
    lappend chain [list $pleft $pright $pgate_x $py $pgate_y]
}
set nmos_y [expr {$ptop + 0.8}]
foreach stage {1 2 3} {
    set x [expr {$centre - 0.285 + ($stage - 2) * $pitch}]
    lassign [device XM[expr {2 * $stage}] sg13_lv_nmos $x $nmos_y $chain_nmos_w $chain_l bottom] \
        nleft nright ngate_x ny ngate_y ntop
    lset chain [expr {$stage - 1}] [concat [lindex $chain [expr {$stage - 1}]] [list $nleft $nright $ny $ngate_y]]
}
set ground_y [snap [expr {$ntop + 0.3}]]
set jog_y [expr {($pgate_y + $ngate_y) / 2}]

set outputs {}
foreach stage $chain {
    lassign $stage pleft pright gate_x py pgate_y nleft nright ny ngate_y
    rect metal1 [expr {$pleft - 0.13}] 0.2 [expr {$pleft + 0.13}] $py
    rect metal1 [expr {$nleft - 0.13}] $ny [expr {$nleft + 0.13}] [expr {$ground_y + 0.2}]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$pgate_y - 0.08}] [expr {$gate_x + 0.13}] [expr {$ngate_y + 0.08}]
    landing $pright $py
    landing $nright $ny
    rect metal2 [expr {$pright - 0.13}] [expr {$py - 0.15}] [expr {$pright + 0.13}] [expr {$ny + 0.15}]
    # the jog lands left of the gate to keep clear of this stage's own output
    landing [expr {$gate_x - 0.25}] $jog_y
    if {[llength $outputs]} {
        set from [lindex $outputs end]
        rect metal2 [expr {$from - 0.13}] [expr {$jog_y - 0.13}] [expr {$gate_x - 0.1}] [expr {$jog_y + 0.13}]
    } else {
        pin $smpt metal2 0 [expr {$jog_y - 0.13}] [expr {$gate_x - 0.1}] [expr {$jog_y + 0.13}]
    }
    lappend outputs $pright
}
lassign $outputs gateb_out gate_out dgate_out

# Switch row above the substrate tap, gates down: the top dummy, the switch and the
# vcm dummy, mirrored about the centre. Its gate pads sit on one line, with the
# dummies' gate line below them.
set row_y [expr {$ground_y + 0.56}]
# the kit's one-finger device is l + 0.68 um wide
set spread [expr {$switch_l + 1.2}]
lassign [device XM8 sg13_lv_nmos [expr {$centre - $spread}] $row_y $dummy_w $switch_l bottom] \
    top_left top_right top_gate line_y pad_y row_top
lassign [device XM7 sg13_lv_nmos $centre $row_y $switch_w $switch_l bottom] \
    drain source switch_gate
lassign [device XM9 sg13_lv_nmos [expr {$centre + $spread}] $row_y $dummy_w $switch_l bottom] \
    vcm_left vcm_right vcm_gate

# source and drain lines through the dummies' centre line
foreach x [list $top_left $top_right $drain $source $vcm_left $vcm_right] { via via1 $x $line_y }
rect metal2 0 [expr {$line_y - 0.13}] [expr {$drain + 0.15}] [expr {$line_y + 0.13}]
rect metal2 [expr {$source - 0.15}] [expr {$line_y - 0.13}] $width [expr {$line_y + 0.13}]

# the switch gate rises from the middle output on Metal3
landing $switch_gate $pad_y
rect metal2 [expr {$switch_gate - 0.2}] [expr {$pad_y - 0.2}] [expr {$switch_gate + 0.2}] [expr {$pad_y + 0.2}]
via via2 $switch_gate $pad_y
set rise_y [lindex $chain 1 7]
via via2 $gate_out $rise_y
rect metal3 [expr {$gate_out - 0.13}] [expr {$rise_y - 0.2}] [expr {$gate_out + 0.13}] [expr {$pad_y + 0.2}]

# the dummies' gates on a Metal2 line under the pads, fed from the last output
set dline_y [expr {$row_y - 0.45}]
foreach x [list $top_gate $vcm_gate] {
    landing $x $pad_y
    rect metal2 [expr {$x - 0.13}] [expr {$dline_y - 0.13}] [expr {$x + 0.13}] [expr {$pad_y + 0.15}]
}
rect metal2 [expr {$top_gate - 0.13}] [expr {$dline_y - 0.13}] [expr {$vcm_gate + 0.13}] [expr {$dline_y + 0.13}]
rect metal2 [expr {$dgate_out - 0.13}] [lindex $chain 2 7] [expr {$dgate_out + 0.13}] $dline_y

# taps, rails and well
tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] 0
rect metal1 0 0.05 $width 0.31
tap psubdiff psubdiffcont 0 $width $ground_y
rect nwell 0 -0.3 $width [expr {$ptop + 0.3}]

# ports in the schematic's order
pin $top metal2 0 [expr {$line_y - 0.13}] 0.4 [expr {$line_y + 0.13}]
pin $vcm metal2 [expr {$width - 0.4}] [expr {$line_y - 0.13}] $width [expr {$line_y + 0.13}]
pin $supply metal1 0 0.05 0.4 0.31
pin $ground metal1 0 [expr {$ground_y + 0.05}] 0.4 [expr {$ground_y + 0.31}]

select top cell
puts "top_switch: [box values]"
file mkdir build/gds
gds write build/gds/top_switch.gds
quit -noprompt
