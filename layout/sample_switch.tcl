# Sampling switch, one transmission gate a DAC unit, drawn to abut at the unit pitch

set ports {vin bot ngate pgate vref vss}
set pitch 8.2

# total width, length and fingers as in the schematic. Magic extracts every finger as
# a transistor of its own, and 32 switches sit in every converter simulation, so
# they are drawn with few fingers.
set nmos_w 20.0
set nmos_l 0.4
set nmos_nf 1
set pmos_w 36.0
set pmos_l 0.2
set pmos_nf 2

lassign $ports vin bot ngate pgate well substrate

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
# strip and each gate, the diffusion's centre line, the gate pads' centre line and the height.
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
    return [list $strips $gates $diffusion_y $gate_y [expr {$y2 - $y1}]]
}

# A tap strip from x1 to x2 under a rail that runs through the cell
proc tap {diffusion contact y x1 x2} {
    global pitch
    rect $diffusion $x1 $y $x2 [expr {$y + 0.36}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 0 [expr {$y + 0.05}] $pitch [expr {$y + 0.31}]
}

# gate pads joined on Metal1 under a Metal2 line that runs through the cell; a lone
# pad gets 0.5 um of Metal1 for the area rule
proc gate_line {net gates gate_y} {
    global pitch
    set reach [expr {[llength $gates] > 1 ? 0.18 : 0.25}]
    rect metal1 [expr {[lindex $gates 0] - $reach}] [expr {$gate_y - 0.105}] \
        [expr {[lindex $gates end] + $reach}] [expr {$gate_y + 0.105}]
    foreach gx $gates { via via1 $gx $gate_y }
    pin $net metal2 0 [expr {$gate_y - 0.13}] $pitch [expr {$gate_y + 0.13}]
}

load sample_switch

# NMOS at the left with its gate pad below, PMOS at the right in its well with
# its gate pads above, side by side between the substrate tap and the well tap
set nmos_x 1.4
set pmos_x 5.6
set nmos_y 0.86
set pmos_y 2.0
tap psubdiff psubdiffcont 0 0 $pitch
lassign [device XM5 sg13_lv_nmos $nmos_x $nmos_y $nmos_w $nmos_l $nmos_nf bottom] \
    nstrips ngates ny ngate_y nheight
lassign [device XM6 sg13_lv_pmos $pmos_x $pmos_y $pmos_w $pmos_l $pmos_nf top] \
    pstrips pgates py pgate_y pheight
set well_x [expr {$pmos_x - 2.2}]
set well_y [snap [expr {max($nmos_y + $nheight, $pmos_y + $pheight) + 0.5}]]
tap nsubdiff nsubdiffcont $well_y [expr {$well_x + 0.3}] [expr {$pitch - 0.3}]
set top [expr {$well_y + 0.66}]
rect nwell $well_x [expr {$pmos_y - 0.5}] $pitch $top

# The NMOS's diffusion reaches 21 um above the substrate tap, past the 20 um from a
# substrate tie that the latch-up rule allows. A second tie runs up the NMOS's free
# side from the tap to the diffusion's top, its Metal1 joined to the vss rail: 0.28 um
# from the cell's edge for the neighbour's well (0.24 um), 0.22 um from the diffusion (0.21 um).
set tie_x 0.28
set tie_top [snap [expr {$ny + $nmos_w / 2}]]
rect psubdiff $tie_x 0 [expr {$tie_x + 0.36}] $tie_top
rect psubdiffcont [expr {$tie_x + 0.1}] 0.1 [expr {$tie_x + 0.26}] [expr {$tie_top - 0.1}]
rect metal1 [expr {$tie_x + 0.05}] 0.05 [expr {$tie_x + 0.31}] [expr {$tie_top - 0.05}]

gate_line $ngate $ngates $ngate_y
gate_line $pgate $pgates $pgate_y

# Even strips go to vin and odd ones to bot, on two Metal2 lines across both
# devices at a quarter and three quarters of the NMOS finger. The vin line runs
# through the cell; bot rises on Metal3 from the PMOS's middle strip to the unit above.
set vin_y [snap [expr {$nmos_y + $nmos_w / 4}]]
set bot_y [snap [expr {$nmos_y + 3 * $nmos_w / 4}]]
foreach strips [list $nstrips $pstrips] {
    set i 0
    foreach sx $strips {
        via via1 $sx [expr {$i % 2 ? $bot_y : $vin_y}]
        incr i
    }
}
rect metal2 0 [expr {$vin_y - 0.13}] $pitch [expr {$vin_y + 0.13}]
set bot_x [lindex $pstrips 1]
rect metal2 [expr {[lindex $nstrips 1] - 0.3}] [expr {$bot_y - 0.13}] \
    [expr {$bot_x + 0.3}] [expr {$bot_y + 0.13}]
via via2 $bot_x $bot_y
rect metal3 [expr {$bot_x - 0.1}] [expr {$bot_y - 0.15}] [expr {$bot_x + 0.1}] $top

# ports in the schematic's order
pin $vin metal2 0 [expr {$vin_y - 0.13}] 0.4 [expr {$vin_y + 0.13}]
pin $bot metal3 [expr {$bot_x - 0.1}] [expr {$top - 0.4}] [expr {$bot_x + 0.1}] $top
pin $well metal1 0 [expr {$well_y + 0.05}] 0.4 [expr {$well_y + 0.31}]
pin $substrate metal1 0 0.05 0.4 0.31

select top cell
puts "sample_switch: [box values]"
file mkdir build/gds
gds write build/gds/sample_switch.gds
quit -noprompt
