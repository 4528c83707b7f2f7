# Drawn comparator with its trim bank, from the kit's Magic device generators

set ports {inp inn clk en pd t4 t3 t2 t1 t0 cal_done out vref vdd vss}

# trim capacitors: name, source/drain net on latch node a, on node b, width, length, fingers;
# the last pair is the fixed offset of half a step, switched on node b until calibration is done
set trim_caps {
    {4 ta4 tb4 0.15 0.8 16}
    {3 ta3 tb3 0.15 0.8 8}
    {2 ta2 tb2 0.15 0.8 4}
    {1 ta1 tb1 0.15 0.8 2}
    {0 ta0 tb0 0.15 0.8 1}
    {h vss tcal 0.15 0.8 1}
}

# trim drivers: name, b side input and output, a side input and output ("-" for none),
# PMOS and NMOS width
set trim_drivers {
    {4 t4 tb4 tb4 ta4 2.4 1.2}
    {3 t3 tb3 tb3 ta3 1.2 0.6}
    {2 t2 tb2 tb2 ta2 0.6 0.3}
    {1 t1 tb1 tb1 ta1 0.3 0.15}
    {0 t0 tb0 tb0 ta0 0.3 0.15}
    {h cal_done tcal - - 0.3 0.15}
}

set pitch 0.5
set gap 0.6

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# the net name documents the call; the drawn shape does not carry it
proc wire {layer net x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2 }

load comparator
box 0 0 0 0

# Devices sit in two rows, NMOS below and PMOS above. Channel c0 lies below the NMOS row,
# c1 between the rows and c2 above the PMOS row. NMOS gates leave upwards and NMOS
# diffusions downwards, PMOS gates downwards and PMOS diffusions upwards, so a Metal2 drop
# never passes a pin of another device. Tracks are Metal3, trunks between channels Metal5.
# PMOS gates and resistor ends reach their tracks on Metal4, because the Metal2 drops of
# the facing row share those channels.

# place a kit device with one edge at x, extending in direction dir (0: centred), bottom at y
proc place {name model x dir y params {orient 0}} {
    global devices
    array set p $params
    set count [expr {$model eq "rppd" ? $p(nx) : $p(nf)}]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set def [instance list celldef $name]
    delete
    set left [snap [expr {$dir > 0 ? $x : $dir < 0 ? $x - $width : $x - $width / 2}]]
    # the child's lower left corner lands on the parent point before the flip
    set px [expr {$orient eq "h" ? $left + $width : $left}]
    getcell $def $orient child ll parent [snap $px] [snap $y]
    identify $name
    dict set devices $name [list $model [expr {$left + $width / 2}] [expr {$y2 - $y1}] $count]
    return $width
}

# gate contacts 0.15 um further out than the generator's default, which leaves short
# devices with gate and diffusion pads closer than the Metal1 and Via1 spacing rules
proc mos {model w l nf} {
    set params [list w $w l $l nf $nf gate_to_polycont 0.37]
    if {$model eq "sg13_lv_nmos"} { return [concat $params topc 1 botc 0] }
    return [concat $params topc 0 botc 1]
}

# a row of transistors from edge x outwards; the right-hand side is the mirror image
proc row {list x dir y} {
    global gap
    foreach item $list {
        lassign $item name model w l nf
        if {$nf eq ""} { set nf 1 }
        set width [place $name $model $x $dir $y [mos $model $w $l $nf] [expr {$dir > 0 ? "h" : "0"}]]
        set x [expr {$x + $dir * ($width + $gap)}]
    }
    return $x
}

proc nmos {name w l {nf 1}} { return [list $name sg13_lv_nmos $w $l $nf] }
proc pmos {name w l {nf 1}} { return [list $name sg13_lv_pmos $w $l $nf] }

# StrongARM latch about x = 0 with the inverters that load xa and xb, NMOS at y = 0 and
# PMOS at y = 100 until the channels are known
place M15 sg13_lv_pmos 0 0 100 [mos sg13_lv_pmos 4 0.13 1]
set xpr [row [list [pmos M17 4 0.25] [pmos M19 1 0.13] [pmos M28 0.6 0.13]] 1.6 1 100]
set xpl [row [list [pmos M16 4 0.25] [pmos M18 1 0.13] [pmos M26 0.6 0.13]] -1.6 -1 100]
set xnr [row [list [nmos M21 1 0.13] [nmos M25 0.3 0.13] [nmos M23 0.3 0.13] [nmos M29 0.3 0.13]] 0.5 1 0]
set xnl [row [list [nmos M20 1 0.13] [nmos M24 0.3 0.13] [nmos M22 0.3 0.13] [nmos M27 0.3 0.13]] -0.5 -1 0]

# trim capacitors next to the latch, node b to the right and node a to the left
set right {}
set left {}
foreach cap $trim_caps {
    lassign $cap bit net_a net_b w l nf
    lappend right [pmos CB$bit $w $l $nf]
    lappend left [pmos CA$bit $w $l $nf]
}
set xpr [row $right [expr {$xpr + 0.6}] 1 100]
set xpl [row $left [expr {$xpl - 0.6}] -1 100]

# trim drivers outside the capacitors
set right_p {}
set right_n {}
set left_p {}
set left_n {}
foreach driver $trim_drivers {
    lassign $driver bit in_b out_b in_a out_a pw nw
    lappend right_p [pmos PB$bit $pw 0.13]
    lappend right_n [nmos NB$bit $nw 0.13]
    if {$in_a ne "-"} {
        lappend left_p [pmos PA$bit $pw 0.13]
        lappend left_n [nmos NA$bit $nw 0.13]
    }
}
set xpr [row $right_p $xpr 1 100]
set xpl [row $left_p $xpl -1 100]
set xnr [row $right_n $xnr 1 0]
set xnl [row $left_n $xnl -1 0]

# output latch to the right, clock gate to the left
set x [expr {max($xpr, $xnr) + 1.0}]
row [list [pmos M30 0.6 0.13] [pmos M31 0.6 0.13] [pmos M34 0.6 0.13] [pmos M35 0.6 0.13] \
    [pmos M38 0.6 0.13]] $x 1 100
row [list [nmos M32 0.6 0.13] [nmos M33 0.6 0.13] [nmos M36 0.6 0.13] [nmos M37 0.6 0.13] \
    [nmos M39 0.3 0.13]] $x 1 0
set x [expr {min($xpl, $xnl) - 1.0}]
set xp [row [list [pmos M13 2 0.13] [pmos M11 0.6 0.13] [pmos M8 0.6 0.13] [pmos M7 0.6 0.13]] $x -1 100]
set xn [row [list [nmos M14 1 0.13] [nmos M12 0.3 0.13] [nmos M10 0.6 0.13] [nmos M9 0.6 0.13]] $x -1 0]

# preamplifier: input pair and loads in ABBA about their own centre, dummies at the ends;
# the tail M2 is drawn as two halves in parallel, M2a and M2b. The power-down switch
# M40 and pull-down M41 sit at the outer left end, beyond the dummies and the tail.
set centre [expr {min($xp, $xn) - 16.0}]
row [list [nmos M4b 8 2] [nmos M3b 8 2] [nmos DN2 8 2] [nmos M2a 8 2]] [expr {$centre + 0.3}] 1 0
row [list [nmos M4a 8 2] [nmos M3a 8 2] [nmos DN1 8 2] [nmos M1 4 2] [nmos M2b 8 2] [nmos M41 0.3 0.13]] \
    [expr {$centre - 0.3}] -1 0
row [list [pmos M6b 4 0.25] [pmos M5b 4 0.25] [pmos DP2 4 0.25]] [expr {$centre + 0.3}] 1 100
row [list [pmos M6a 4 0.25] [pmos M5a 4 0.25] [pmos DP1 4 0.25] [pmos M40 4 0.13]] [expr {$centre - 0.3}] -1 100

# pins of every device, as label, x, y and kind (nD, nS, nG, pD, pS, pG or r)
proc collect_pins {} {
    global devices pins
    array unset pins
    foreach {name info} $devices {
        lassign $info model cx height count
        set kind [expr {$model eq "rppd" ? "r" : [string index $model 8]}]
        set pins($name) {}
        set labels [expr {$count > 1 || $model eq "rppd" ? "" : "D S G"}]
        for {set i 0} {$i < $count && $count > 1} {incr i} {
            lappend labels {*}[expr {$model eq "rppd" ? "R1_$i R2_$i" : "D$i S$i G$i"}]
        }
        foreach label $labels {
            box -999 -999 -999 -999
            catch {goto $name/$label}
            lassign [box values] x y
            if {$x == -999} continue
            set type [expr {$kind eq "r" ? "" : [string index $label 0]}]
            lappend pins($name) [list $label $x $y $kind$type]
            # the last diffusion of a multi-finger device has no label of its own
            if {$label eq "D0"} { lappend pins($name) [list E [expr {2 * $cx - $x}] $y ${kind}D] }
        }
    }
}

# nets: each entry is a list of device.label patterns
proc connect {net args} {
    global nets
    foreach spec $args { dict lappend nets $net $spec }
}
set nets {}
connect vref M40.S
connect nbias R1.R1_11 M1.D M1.G M2a.G M2b.G M41.D
connect ptail M2a.D M2b.D M3a.S M3b.S M4a.S M4b.S
connect inp M3a.G M3b.G
connect inn M4a.G M4b.G
connect on M3a.D M3b.D R2.R1_0 M16.G
connect op M4a.D M4b.D R3.R1_0 M17.G
connect gn R2.R1_3 M5a.D M5b.D M5a.G M5b.G
connect gp R3.R1_3 M6a.D M6b.D M6a.G M6b.G
connect clk M7.G M9.G
connect en M8.G M10.G
connect clkn M7.D M8.D M9.D M11.G M12.G
connect gmid M9.S M10.D
connect lclk M11.D M12.D M13.G M14.G
connect lclkb M13.D M14.D M15.G M22.G M23.G M24.G M25.G
connect ltail M15.D M16.S M17.S
connect da M16.D M18.S M22.D CA*.G*
connect db M17.D M19.S M23.D CB*.G*
connect xa M18.D M20.D M24.D M19.G M21.G M26.G M27.G
connect xb M19.D M21.D M25.D M18.G M20.G M28.G M29.G
connect sa M26.D M27.D M30.G M32.G
connect sb M28.D M29.D M34.G M36.G
connect q M30.D M31.D M32.D M35.G M37.G
connect nq M32.S M33.D
connect qb M34.D M35.D M36.D M31.G M33.G M38.G M39.G
connect nqb M36.S M37.D
connect out M38.D M39.D
connect vdd M5a.S M5b.S M6a.S M6b.S DP*.* M7.S M8.S M11.S M13.S M15.S \
    M26.S M28.S M30.S M31.S M34.S M35.S M38.S PA*.S PB*.S
connect vss M1.S M2a.S M2b.S M41.S DN*.* M10.S M12.S M14.S M20.S M21.S M22.S M23.S M24.S M25.S \
    M27.S M29.S M33.S M37.S M39.S NA*.S NB*.S
foreach cap $trim_caps {
    lassign $cap bit net_a net_b
    connect $net_a CA$bit.\[DSE\]*
    connect $net_b CB$bit.\[DSE\]*
}
foreach driver $trim_drivers {
    lassign $driver bit in_b out_b in_a out_a
    connect $in_b PB$bit.G NB$bit.G
    connect $out_b PB$bit.D NB$bit.D
    if {$in_a ne "-"} {
        connect $in_a PA$bit.G NA$bit.G
        connect $out_a PA$bit.D NA$bit.D
    }
}
# the power-down nets come last, so that they take their tracks after all the others
connect bias_top M40.D R1.R1_0
connect pd M40.G M41.G

proc channel {kind} {
    return [dict get {nD c0 nS c0 r c0 ptap c0 nG c1 pG c1 pD c2 pS c2 ntap c2} $kind]
}

proc resolve {net} {
    global nets pins
    set found {}
    foreach spec [dict get $nets $net] {
        regexp {^([^.]*)\.(.*)$} $spec -> dev pattern
        set hit 0
        foreach name [lsort [array names pins]] {
            if {![string match $dev $name]} continue
            foreach pin $pins($name) {
                if {[string match $pattern [lindex $pin 0]]} { lappend found [lrange $pin 1 3]; incr hit }
            }
        }
        if {!$hit} { error "net $net: no pin $spec" }
    }
    return $found
}

# extent of the rows, for the taps and the supply tracks
set xmin 1e9
set xmax -1e9
foreach {name info} $devices {
    lassign $info model cx
    if {$model eq "rppd"} continue
    set xmin [expr {min($xmin, $cx - 2)}]
    set xmax [expr {max($xmax, $cx + 2)}]
}

# rppd resistors left of the rows, in straight segments joined end to end
set x [expr {$xmin - 3.0}]
foreach {name segments length} {R3 4 11.25 R2 4 11.25 R1 12 27.5} {
    set width [place $name rppd $x -1 0 [list w 0.5 l $length nx $segments bar 0 guard 1 vias 0]]
    set x [expr {$x - $width - 1.0}]
}

proc tap_pins {ptap_y ntap_y} {
    global pins xmin xmax
    set pins(TAP) [list [list PL [expr {$xmin - 0.5}] [expr {$ptap_y + 0.18}] ptap] \
        [list PR [expr {$xmax + 0.5}] [expr {$ptap_y + 0.18}] ptap] \
        [list NL [expr {$xmin - 0.5}] [expr {$ntap_y + 0.18}] ntap] \
        [list NR [expr {$xmax + 0.5}] [expr {$ntap_y + 0.18}] ntap]]
}
collect_pins
tap_pins 0 0
connect vss TAP.P*
connect vdd TAP.N*

# a trunk goes on the first NMOS pin of its net (else its first transistor pin), or the
# nearest place that keeps clear of the Metal4 drops and of the other trunks
set blocked {}
foreach name [array names pins] {
    foreach pin $pins($name) {
        if {[lindex $pin 3] in {pG r}} { lappend blocked [lindex $pin 1] }
    }
}
proc free_column {x} {
    global blocked
    for {set step 0} {$step < 200} {incr step} {
        set try [snap [expr {$x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]]
        set clear 1
        foreach b $blocked {
            if {abs($b - $try) < 0.45} { set clear 0; break }
        }
        if {$clear} {
            lappend blocked $try
            return $try
        }
    }
    error "no room for a trunk near $x"
}

# Tracks are given out first fit, from the side of the channel that faces the pins: c0 from
# the top, c2 from the bottom, c1 from the bottom, or from the top for nets that reach it
# only from PMOS gates. The latch nodes come first, so da and db share the top row of c1,
# mirrored about x = 0, with the full-width supply row below them as a shield from the
# preamplifier outputs. A second vss row shields xa and xb. Clocks come later, away from
# da, db, on and op, because a clock beside only one latch node was seen to upset it.
set labelled [concat $ports {op on}]
set order {da db vdd vss on vdd/c1/high vss/c0/high op vdd/c1/high vss/c0/high xa xb vss/c1 gn gp nbias vss/c1 inp inn vss/c1}
foreach net [dict keys $nets] {
    if {$net ni $order} { lappend order $net }
}
set rows {}
set plan {}
set trunks {}
set twins {db da xb xa sb sa}

# The preamplifier's outputs and inputs are matched pairs: both tracks of a pair in a channel
# take the span of the two together, on new rows side by side between full-width supply rows
set pairs {on op op on inp inn inn inp}
proc extent {net c} {
    set x1 1e9
    set x2 -1e9
    foreach pin [resolve $net] {
        if {[channel [lindex $pin 2]] ne $c} continue
        set x1 [expr {min($x1, [lindex $pin 0])}]
        set x2 [expr {max($x2, [lindex $pin 0])}]
    }
    return [list $x1 $x2]
}

# first free row on one side of a channel for the span x1 to x2
proc take {c side x1 x2 {fresh 0}} {
    global rows
    set key $c/$side
    set taken [expr {[dict exists $rows $key] ? [dict get $rows $key] : {}}]
    set index 0
    foreach row [expr {$fresh ? {} : $taken}] {
        set free 1
        foreach interval $row {
            lassign $interval u1 u2
            if {$x1 < $u2 + 0.3 && $u1 < $x2 + 0.3} { set free 0; break }
        }
        if {$free} break
        incr index
    }
    if {$fresh} { set index [llength $taken] }
    if {$index == [llength $taken]} { lappend taken {} }
    lset taken $index [concat [lindex $taken $index] [list [list $x1 $x2]]]
    dict set rows $key $taken
    return $index
}

foreach net $order {
    # a bare supply row shields the rows on either side
    if {[regexp {^(.*)/(c[012])(/high)?$} $net -> supply c high]} {
        set x1 [expr {$xmin - 1.5}]
        set x2 [expr {$xmax + 0.8}]
        set side [expr {$high eq "" ? "low" : "high"}]
        dict lappend plan $supply [list $c $side [take $c $side $x1 $x2] $x1 $x2 [dict get $trunks $supply] bare]
        continue
    }
    set list [resolve $net]
    set trunk ""
    foreach pin $list {
        if {[string index [lindex $pin 2] 0] eq "n"} { set trunk [lindex $pin 0]; break }
        if {$trunk eq "" && [lindex $pin 2] ne "r"} { set trunk [lindex $pin 0] }
    }
    if {$trunk eq ""} { set trunk [lindex $list 0 0] }
    set span {}
    foreach pin $list {
        lassign $pin x y kind
        set c [channel $kind]
        if {![dict exists $span $c]} { dict set span $c [list $x $x 1] }
        lassign [dict get $span $c] x1 x2 pmos_only
        if {$kind ne "pG"} { set pmos_only 0 }
        dict set span $c [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] $pmos_only]
    }
    # the b side of the latch takes the mirror image of its twin's trunk where it can
    set twin [expr {[dict exists $twins $net] ? [dict get $twins $net] : ""}]
    if {$twin ne "" && [dict exists $trunks $twin]} { set trunk [expr {-[dict get $trunks $twin]}] }
    if {[dict size $span] > 1} { set trunk [free_column $trunk] }
    dict set trunks $net $trunk
    foreach c [dict keys $span] {
        lassign [dict get $span $c] x1 x2 pmos_only
        if {[dict exists $pairs $net]} {
            lassign [extent [dict get $pairs $net] $c] u1 u2
            set x1 [expr {min($x1, $u1)}]
            set x2 [expr {max($x2, $u2)}]
        }
        set x1 [expr {min($x1, $trunk) - ($net in $labelled ? 0.8 : 0.15)}]
        set x2 [expr {max($x2 + 0.15, $trunk + 0.15, $x1 + 0.8)}]
        if {$net in {vss vdd}} {
            set x1 [expr {min($x1, $xmin - 1.5)}]
            set x2 [expr {max($x2, $xmax + 0.8)}]
        }
        set side [expr {$c eq "c0" || ($c eq "c1" && $pmos_only) ? "high" : "low"}]
        set fresh [dict exists $pairs $net]
        dict lappend plan $net [list $c $side [take $c $side $x1 $x2 $fresh] $x1 $x2 $trunk pins]
    }
}
foreach c {c0 c1 c2} {
    set count($c) 0
    foreach side {low high} {
        if {[dict exists $rows $c/$side]} { incr count($c) [llength [dict get $rows $c/$side]] }
    }
}

# channel heights from the track count, then rows moved into place
set nmos_height 0
set pmos_height 0
foreach {name info} $devices {
    lassign $info model cx height
    switch $model {
        rppd {}
        sg13_lv_nmos { set nmos_height [expr {max($nmos_height, $height)}] }
        default { set pmos_height [expr {max($pmos_height, $height)}] }
    }
}
set base(c0) 1.2
set ptap_y [expr {$base(c0) + $count(c0) * $pitch + 0.3}]
set nmos_y [expr {$ptap_y + 1.0}]
set base(c1) [expr {$nmos_y + $nmos_height + 0.8}]
set pmos_y [snap [expr {$base(c1) + $count(c1) * $pitch + 1.8}]]
set ntap_y [expr {$pmos_y + $pmos_height + 0.6}]
set base(c2) [expr {$ntap_y + 1.2}]

foreach {name info} $devices {
    set model [lindex $info 0]
    if {$model eq "rppd"} continue
    select cell $name
    set dy [expr {$model eq "sg13_lv_nmos" ? $nmos_y : $pmos_y - 100}]
    move n [snap $dy]um
}
collect_pins
tap_pins $ptap_y $ntap_y

# substrate and well taps along the rows
proc tap {diff cont x1 x2 y} {
    rect $diff $x1 $y $x2 [expr {$y + 0.36}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + 0.31}]
}
tap psubdiff psubdiffcont [expr {$xmin - 1}] [expr {$xmax + 1}] $ptap_y
tap nsubdiff nsubdiffcont [expr {$xmin - 1}] [expr {$xmax + 1}] $ntap_y
rect nwell [expr {$xmin - 1.4}] [expr {$pmos_y - 0.4}] [expr {$xmax + 1.4}] [expr {$ntap_y + 0.7}]

# resistor segments joined in series, alternately at the bottom and the top
foreach name {R1 R2 R3} {
    set ends [dict create]
    foreach pin $pins($name) { dict set ends [lindex $pin 0] [lrange $pin 1 2] }
    set segments [expr {[llength $pins($name)] / 2}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign [dict get $ends ${end}_$i] x1 y
        lassign [dict get $ends ${end}_[expr {$i + 1}]] x2
        rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.14}] [expr {$x2 + 0.2}] [expr {$y + 0.14}]
    }
}

# wiring: a drop from each pin to its track, the tracks, and a trunk joining the channels
proc route {net} {
    global base pitch plan count
    set list [resolve $net]
    set ys {}
    set label_x [lindex [dict get $plan $net] 0 3]
    foreach track [dict get $plan $net] {
        lassign $track c side index x1 x2 trunk bare
        set row [expr {$side eq "low" ? $index : $count($c) - 1 - $index}]
        set ty [expr {$base($c) + 0.2 + $row * $pitch}]
        lappend ys $ty
        foreach pin [expr {$bare eq "bare" ? {} : $list}] {
            lassign $pin x y kind
            if {[channel $kind] ne $c} continue
            set dir [expr {$ty > $y ? 1 : -1}]
            # diffusion pads grown away from the gate to the Metal1 minimum area
            if {$kind in {nD nS pD pS}} {
                rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $dir * 0.3}]
            }
            if {$kind eq "r"} { rect metal1 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}] }
            if {$kind in {ptap ntap r}} {
                via via1 $x $y
                wire metal2 $net [expr {$x - 0.1}] [expr {$y - $dir * 0.15}] [expr {$x + 0.1}] $y
            }
            if {$kind in {pG r}} {
                # a short Metal2 stub clears the diffusion pads before the stack up to Metal4
                set stack [expr {$y + $dir * 0.55}]
                wire metal2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$stack + $dir * 0.15}]
                via via2 $x $stack
                via via3 $x $stack
                wire metal3 $net [expr {$x - 0.1}] [expr {$stack - $dir * 0.15}] [expr {$x + 0.1}] [expr {$stack + $dir * 0.6}]
                wire metal4 $net [expr {$x - 0.1}] [expr {$stack - $dir * 0.15}] [expr {$x + 0.1}] [expr {$ty + $dir * 0.15}]
                via via3 $x $ty
            } else {
                wire metal2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + $dir * 0.15}]
                via via2 $x $ty
            }
        }
        wire metal3 $net $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }
    if {[llength $ys] > 1} {
        foreach ty $ys {
            via via3 $trunk $ty
            via via4 $trunk $ty
            wire metal4 $net [expr {$trunk - 0.1}] [expr {$ty - 0.36}] [expr {$trunk + 0.1}] [expr {$ty + 0.36}]
        }
        wire metal5 $net [expr {$trunk - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$trunk + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    return [list $label_x [lindex $ys 0]]
}
set tracks {}
foreach net [dict keys $plan] { dict set tracks $net [route $net] }

# ports in the schematic's order, on their first track; the preamplifier outputs are
# labelled too so that benches can probe them
set index 0
foreach net $labelled {
    lassign [dict get $tracks $net] x y
    box [snap [expr {$x + 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.4}]] [snap [expr {$y + 0.1}]]
    label $net c metal3
    if {$net in $ports} { port make [incr index] }
}

select top cell
puts "comparator: [box values]"
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
