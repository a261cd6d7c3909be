# DFE loop layout: summer, tap DAC, slicer, SR latch and clock buffer as one cell
#
# Run from the project's root by make:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dfe_loop.tcl
# Every transistor and resistor comes from the kit's device generators. Devices are single fingers with
# the gate contact at the bottom, placed in rows; the drains and sources rise in metal1 into a channel of
# metal2 tracks above the row and the gates fall into one below it. Nets that leave a channel rise on
# metal3 at columns chosen by hand below. The GDS goes to build/layout (or $LAYOUT_DIR).

set top dfe_loop
set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
set out_dir [file normalize $out_dir]
cd $out_dir

drc off
load $top -force

# grid and units
# Coordinates are in um. Magic's internal unit here is 5 nm.

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return [format "%.3fum" [grid $v]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts, centred on x y
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# device library
# Each distinct device is generated once. Its contacts are read back from the saved cell, so the
# placement never depends on how the generator centres a cell.

array set defs {}

proc read_mag {name} {
    set scale 0.01
    set layer ""
    set rects {}
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]
        }
    }
    close $file
    return $rects
}

proc define {kind model args} {
    global defs
    set key "$model $args"
    if {[info exists defs($key)]} { return $defs($key) }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model scratch_device {*}$args
    select cell scratch_device
    set def [instance list celldef]
    delete
    writeall force $def
    set contacts {}
    set gates {}
    foreach {layer x1 y1 x2 y2} [read_mag $def] {
        if {$layer in {ndiffc pdiffc xpolycontact}} { lappend contacts [list $x1 $y1 $x2 $y2] }
        if {$layer eq "polycont"} { lappend gates [list $x1 $y1 $x2 $y2] }
    }
    set defs($key) [list $def $kind $contacts $gates]
    return $defs($key)
}

# pins: net name -> list of {channel x y kind}; the channel is filled in by the row
array set pins {}
array set device_nets {}

# channels
# A channel is a band of horizontal metal2 tracks at a 0.42 um pitch. Each net in it gets an interval
# from its leftmost to its rightmost pin (or riser); intervals share a track where they are 0.5 um
# apart. Nets named in a pair take the same track, so mirrored nets stay mirror images.

array set channels {}
array set risers {}
set pairs {}
set track_pitch 0.42

proc pair {a b} { lappend ::pairs [list $a $b] }

# a riser of net at x joins the net's tracks in the listed channels on metal3
proc riser {net x args} {
    foreach channel $args { lappend ::risers($channel) [list $net $x] }
    lappend ::risers(all) [list $net $x $args]
}

proc intervals {channel pins} {
    array set span {}
    array set count {}
    foreach pin $pins {
        lassign $pin net dir x y
        if {![info exists span($net)]} { set span($net) [list $x $x]; set count($net) 0 }
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        incr count($net)
    }
    if {[info exists ::risers($channel)]} {
        foreach item $::risers($channel) {
            lassign $item net x
            if {![info exists span($net)]} { set span($net) [list $x $x]; set count($net) 0 }
            lassign $span($net) lo hi
            set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            incr count($net)
        }
    }
    set result {}
    foreach net [array names span] {
        if {$count($net) > 1} { lappend result [list $net {*}$span($net)] }
    }
    return [lsort -real -index 1 $result]
}

# left-edge packing, pairs first; returns net -> track index
proc pack {intervals} {
    array set free {}
    array set track {}
    array set span {}
    foreach item $intervals { set span([lindex $item 0]) [lrange $item 1 2] }
    set order {}
    foreach p $::pairs {
        lassign $p a b
        if {[info exists span($a)] && [info exists span($b)]} { lappend order [list $a $b] }
    }
    foreach item $intervals {
        set net [lindex $item 0]
        set paired 0
        foreach group $order { if {$net in $group} { set paired 1 } }
        if {!$paired} { lappend order [list $net] }
    }
    set count 0
    foreach group $order {
        for {set t 0} {1} {incr t} {
            set ok 1
            foreach net $group {
                lassign $span($net) lo hi
                if {[info exists free($t)]} {
                    foreach used $free($t) {
                        lassign $used ulo uhi
                        if {$lo < $uhi + 0.5 && $hi > $ulo - 0.5} { set ok 0 }
                    }
                }
            }
            if {$ok} { break }
        }
        foreach net $group {
            lappend free($t) $span($net)
            set track($net) $t
        }
        set count [expr {max($count, $t + 1)}]
    }
    return [list $count [array get track]]
}

# draw a channel of pins; tracks go up (dir 1) or down (dir -1) from y0
array set track_y {}
proc channel {name pins y0 dir} {
    set spans [intervals $name $pins]
    lassign [pack $spans] count assignment
    array set track $assignment
    foreach item $spans {
        lassign $item net lo hi
        set y [expr {$y0 + $dir * $track($net) * $::track_pitch}]
        set ::track_y($name,$net) $y
        set ::track_x($name,$net) [list $lo $hi]
        rect m2 [expr {$lo - 0.16}] [expr {$y - 0.14}] [expr {$hi + 0.16}] [expr {$y + 0.14}]
    }
    foreach pin $pins {
        lassign $pin net pdir x y
        if {![info exists track($net)]} { error "$net has one pin in $name and no riser there" }
        set ty $::track_y($name,$net)
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        via1 $x $ty
    }
    return [expr {$y0 + $dir * max(0, $count - 1) * $::track_pitch}]
}

# device geometry relative to the channel centre: stripe x offsets, stripe half height, gate pad
proc mos_geometry {model w l} {
    lassign [define mos $model w $w l $l nf 1 guard 0 topc 0 botc 1] def kind contacts gates
    lassign [lsort -real -index 0 $contacts] c1 c2
    set cx [expr {([lindex $c1 0] + [lindex $c2 2]) / 2.0}]
    set cy [expr {([lindex $c1 1] + [lindex $c1 3]) / 2.0}]
    set g [lindex $gates 0]
    return [list $def $cx $cy \
        [expr {([lindex $c1 0] + [lindex $c1 2]) / 2.0 - $cx}] \
        [expr {([lindex $c2 0] + [lindex $c2 2]) / 2.0 - $cx}] \
        [expr {([lindex $c1 3] - [lindex $c1 1]) / 2.0 + 0.06}] \
        [expr {([lindex $g 0] + [lindex $g 2]) / 2.0 - $cx}] \
        [expr {([lindex $g 1] + [lindex $g 3]) / 2.0 - $cy}]]
}

# put the cell's device centre (cx, and the device bottom at cy) at x, y
proc place {name def cx cy x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0 parent [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    identify $name
}

# substrate or well tap strip centred on y, joined to a metal2 rail that risers can reach
proc tap {name kind x1 x2 y net} {
    if {$kind eq "p"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.115}] [expr {$x2 - 0.04}] [expr {$y + 0.115}]
    set n [expr {int(($x2 - $x1 - 0.41) / 0.5)}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x1 + 0.205 + $k * 0.5}]
        rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        if {$k < $n} {
            set xm [expr {$x + 0.25}]
            rect mcon [expr {$xm - 0.085}] [expr {$y - 0.085}] [expr {$xm + 0.085}] [expr {$y + 0.085}]
            if {$k % 4 == 1} { via1 $xm $y }
        }
    }
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    set ::track_y($name,$net) $y
    set ::track_x($name,$net) [list $x1 $x2]
}

# A row of devices with their diffusion (or resistor head) bottoms on one line. A device is
# {name model w l gate left right} for a transistor finger, {name res model l top bottom} for a poly
# resistor strip, or {gap um}. The row stacks, bottom up: tap strip, gate channel, devices, source-drain
# channel. Returns the y at which the next row may start.
proc device_shape {d} {
    if {[lindex $d 1] eq "res"} {
        lassign $d inst kind model l top bottom
        lassign [define res $model l $l nx 1 guard 0] def kind contacts gates
        lassign [lsort -real -index 1 $contacts] cb ct
        set cx [expr {([lindex $cb 0] + [lindex $cb 2]) / 2.0}]
        set cy [expr {([lindex $cb 1] + [lindex $ct 3]) / 2.0}]
        set half [expr {([lindex $cb 2] - [lindex $cb 0]) / 2.0 + 0.3}]
        set height [expr {[lindex $ct 3] - [lindex $cb 1]}]
        # pins: {net dir dx dy} from the bottom-centre of the device
        # the head's metal1 lies 0.06 um inside its contact
        set pins [list [list $bottom down 0 0.1] [list $top up 0 [expr {$height - 0.1}]]]
        return [list $def $cx [expr {$cy - $height / 2.0}] $half $height $pins]
    }
    lassign $d inst model w l gate left right
    lassign [mos_geometry $model $w $l] def cx cy xl xr half_stripe gx gy
    set pins [list [list $gate down $gx [expr {$w / 2.0 + $gy - 0.115}]] \
        [list $left up $xl [expr {$w / 2.0 + $half_stripe}]] \
        [list $right up $xr [expr {$w / 2.0 + $half_stripe}]]]
    return [list $def $cx [expr {$cy - $w / 2.0}] [expr {$xr + 0.145}] $w $pins]
}

proc row {name kind x0 ybot devices} {
    set supply [expr {$kind eq "p" ? "vddd" : "vss"}]
    set x $x0
    set previous 0
    set placed {}
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} { set x [expr {$x + [lindex $d 1]}]; continue }
        set shape [device_shape $d]
        set half [lindex $shape 3]
        if {$previous > 0} { set x [expr {$x + $previous + 0.3 + $half}] } else { set x [expr {$x + $half}] }
        set previous $half
        lappend placed [list [lindex $d 0] $shape $x]
    }
    set x1 $x0
    set x2 [expr {$x + $previous}]

    # pins relative to a device bottom at 0
    set up {}
    set down {}
    set top 0
    set low 0
    foreach p $placed {
        lassign $p inst shape x
        lassign $shape def cx cy half height pins
        foreach pin $pins {
            lassign $pin net dir dx dy
            if {$dir eq "up"} {
                lappend up [list $net up [expr {$x + $dx}] $dy]
            } else {
                lappend down [list $net down [expr {$x + $dx}] $dy]
                set low [expr {min($low, $dy)}]
            }
        }
        set top [expr {max($top, $height)}]
    }
    lassign [pack [intervals $name.down $down]] gate_tracks
    set gate_tracks [expr {max(1, $gate_tracks)}]

    # vertical positions
    set tap_y [expr {$ybot + 0.25}]
    set first_gate [expr {$tap_y + 0.55 + ($gate_tracks - 1) * $::track_pitch}]
    set base [expr {$first_gate + 0.3 - $low}]

    foreach p $placed {
        lassign $p inst shape x
        lassign $shape def cx cy
        place $inst $def $cx $cy $x $base
    }
    set shifted_up {}
    foreach pin $up { lset pin 3 [expr {[lindex $pin 3] + $base}]; lappend shifted_up $pin }
    set shifted_down {}
    foreach pin $down { lset pin 3 [expr {[lindex $pin 3] + $base}]; lappend shifted_down $pin }

    tap $name.tap $kind $x1 $x2 $tap_y $supply
    channel $name.down $shifted_down $first_gate -1
    set last [channel $name.up $shifted_up [expr {$base + $top + 0.35}] 1]
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$tap_y - 0.4}] [expr {$x2 + 0.2}] [expr {$base + $top + 0.2}]
    }
    set ::row_span($name) [list $x1 $x2 $ybot [expr {$last + 0.3}]]
    return [expr {$last + 0.45}]
}

# a metal4 link at y between two risers of a net, for nets that cross from one column of rows to another
set links {}
proc link {net y x1 x2} { lappend ::links [list $net $y $x1 $x2] }

# metal3 risers, drawn once every channel has its tracks; links land on them
proc draw_risers {} {
    set drawn {}
    foreach item $::links {
        lassign $item net y x1 x2
        foreach other $drawn {
            lassign $other onet oy ox1 ox2
            if {$onet ne $net && abs($oy - $y) < 0.65 && $x1 < $ox2 + 0.65 && $x2 > $ox1 - 0.65} {
                error "links of $net and $onet at y = $y and $oy collide"
            }
        }
        lappend drawn $item
        rect m4 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}]
        via3 $x1 $y
        via3 $x2 $y
    }
    set drawn {}
    foreach item $::risers(all) {
        lassign $item net x channels
        set ys {}
        foreach link $::links {
            lassign $link lnet ly lx1 lx2
            if {$lnet eq $net && (abs($lx1 - $x) < 0.001 || abs($lx2 - $x) < 0.001)} { lappend ys $ly }
        }
        foreach channel $channels {
            if {![info exists ::track_y($channel,$net)]} {
                error "riser of $net at $x: channel $channel has no track for it"
            }
            lassign $::track_x($channel,$net) tlo thi
            if {$x < $tlo || $x > $thi} { error "riser of $net at $x lies off its track in $channel" }
            lappend ys $::track_y($channel,$net)
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        foreach other $drawn {
            lassign $other onet ox olo ohi
            if {$onet ne $net && abs($ox - $x) < 0.65 && $lo < $ohi + 0.65 && $hi > $olo - 0.65} {
                error "risers of $net and $onet at x = $x and $ox collide"
            }
        }
        lappend drawn [list $net $x $lo $hi]
        rect m3 [expr {$x - 0.165}] [expr {$lo - 0.165}] [expr {$x + 0.165}] [expr {$hi + 0.165}]
        foreach channel $channels { via2 $x $::track_y($channel,$net) }
    }
}

# a point where a port leaves a channel: the track reaches x, where it is labelled later
proc port_point {net x channel} { lappend ::risers($channel) [list $net $x] }

# a label on a net's track in a channel, at its left end; ports are made ports
proc pin_label {net channel {port 0}} {
    if {![info exists ::track_y($channel,$net)]} { error "no track of $net in $channel to label" }
    set x [lindex $::track_x($channel,$net) 0]
    set y $::track_y($channel,$net)
    box [um $x] [um [expr {$y - 0.14}]] [um [expr {$x + 0.28}]] [um [expr {$y + 0.14}]]
    label $net c m2
    if {$port} { port make }
}

# ---------------------------------------------------------------------------------------------------
# tap DAC
# The 31 units and one spare sit in a 4 x 8 common-centroid array: every bit's units pair off about the
# array centre. A ring of dummy units surrounds it. The bit switches and the bias diode form the row
# above.

set dac_map {
    {4 4 3 2 2 3 4 4}
    {4 3 4 1 0 4 3 4}
    {4 3 4 d 1 4 3 4}
    {4 4 3 2 2 3 4 4}
}

proc dac {x0 y0} {
    set unit {nfet_01v8 1 4}
    set dummy_row {}
    for {set c 0} {$c < 10} {incr c} { lappend dummy_row [list xdac_dummy_b$c {*}$unit vss vss vss] }

    # risers over the left dummy column
    riser vss [expr {$x0 + 0.6}] dac0.tap dac0.down dac0.up dac1.tap dac1.down dac1.up dac2.tap dac2.down dac6.up \
        dac2.up dac3.tap dac3.down dac3.up dac4.tap dac4.down dac4.up dac5.tap dac5.down dac5.up dac6.tap
    riser idac [expr {$x0 + 1.3}] dac1.down dac2.down dac3.down dac4.down dac6.down dac6.up
    riser b4 [expr {$x0 + 2.0}] dac1.up dac2.up dac3.up dac4.up dac6.up
    riser b3 [expr {$x0 + 2.7}] dac1.up dac2.up dac3.up dac4.up dac6.up
    riser b2 [expr {$x0 + 3.4}] dac1.up dac4.up dac6.up
    riser b1 [expr {$x0 + 4.1}] dac2.up dac3.up dac6.up
    riser b0 [expr {$x0 + 4.8}] dac2.up dac6.up

    set y [row dac0 n $x0 $y0 $dummy_row]
    set count {0 0 0 0 0}
    for {set r 0} {$r < 4} {incr r} {
        set devices [list [list xdac_dummy_l$r {*}$unit vss vss vss]]
        set c 0
        foreach bit [lindex $::dac_map $r] {
            if {$bit eq "d"} {
                lappend devices [list xdac_spare {*}$unit vss vss vss]
            } else {
                lset count $bit [expr {[lindex $count $bit] + 1}]
                lappend devices [list xu${bit}_[lindex $count $bit] {*}$unit idac b$bit vss]
            }
            incr c
        }
        lappend devices [list xdac_dummy_r$r {*}$unit vss vss vss]
        set y [row dac[expr {$r + 1}] n $x0 $y $devices]
    }
    set dummy_row {}
    for {set c 0} {$c < 10} {incr c} { lappend dummy_row [list xdac_dummy_t$c {*}$unit vss vss vss] }
    set y [row dac5 n $x0 $y $dummy_row]

    # switches and bias diode
    set y [row dac6 n $x0 $y {
        {gap 5.0}
        {xs4 nfet_01v8 1 0.15 tap4 tail_tap b4}
        {xs3 nfet_01v8 1 0.15 tap3 tail_tap b3}
        {xs2 nfet_01v8 1 0.15 tap2 tail_tap b2}
        {xs1 nfet_01v8 1 0.15 tap1 tail_tap b1}
        {xs0 nfet_01v8 1 0.15 tap0 tail_tap b0}
        {gap 1.0}
        {xdac_diode nfet_01v8 5.5 4 idac idac vss}
    }]
    return $y
}
