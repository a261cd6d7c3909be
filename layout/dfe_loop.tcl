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

# net aliases
# A net written base~tag is the net base, routed apart: mirrored halves of a block route the pins that
# belong to the other half under an alias, so that every channel stays mirror-symmetric, and a link joins
# the alias to its net where the two halves cross over.
proc base {net} { return [lindex [split $net ~] 0] }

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

# Left-edge packing; returns the track count and net -> track index. Pairs go first. A pair whose spans
# are apart shares one track; one whose spans overlap takes two adjacent tracks of its own and leaves the
# next one empty, so that no other net runs beside just one of its two wires.
proc fits {used lo hi} {
    foreach item $used {
        lassign $item ulo uhi
        if {$lo < $uhi + 0.5 && $hi > $ulo - 0.5} { return 0 }
    }
    return 1
}

proc pack {intervals} {
    array set used {}
    array set track {}
    array set span {}
    foreach item $intervals { set span([lindex $item 0]) [lrange $item 1 2] }
    set apart {}
    set overlapping {}
    foreach p $::pairs {
        lassign $p a b
        if {![info exists span($a)] || ![info exists span($b)]} { continue }
        lassign $span($a) alo ahi
        lassign $span($b) blo bhi
        if {$alo > $bhi + 0.5 || $blo > $ahi + 0.5} { lappend apart [list $a $b] } else { lappend overlapping [list $a $b] }
    }
    set count 0
    set whole {-1e9 1e9}

    # overlapping pairs: two tracks and an empty one, above everything placed so far
    foreach group $overlapping {
        lassign $group a b
        set t $count
        set used($t) [list $whole]
        set used([expr {$t + 1}]) [list $whole]
        set used([expr {$t + 2}]) [list $whole]
        set track($a) $t
        set track($b) [expr {$t + 1}]
        set count [expr {$t + 3}]
    }

    # pairs that share a track, then single nets
    set order $apart
    foreach item $intervals {
        set net [lindex $item 0]
        if {![info exists track($net)] && [lsearch -exact [join $apart] $net] < 0} { lappend order [list $net] }
    }
    foreach group $order {
        for {set t 0} {1} {incr t} {
            if {![info exists used($t)]} { break }
            set ok 1
            foreach net $group {
                if {![fits $used($t) {*}$span($net)]} { set ok 0 }
            }
            if {$ok} { break }
        }
        foreach net $group {
            lappend used($t) $span($net)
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

# x positions along a row. A transistor whose left stripe carries the net of its left neighbour's right
# stripe, at the same model and width, shares that stripe and its diffusion. Below 0.25 um of length the
# two bottom gate contacts would sit closer than the poly spacing, so short devices never share.
proc arrange {devices x0} {
    set edge $x0
    set previous {}
    set placed {}
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} {
            set edge [expr {$edge + [lindex $d 1]}]
            set previous {}
            continue
        }
        set shape [device_shape $d]
        set half [lindex $shape 3]
        set shared 0
        set x [expr {$edge + ($previous eq "" ? 0 : 0.3) + $half}]
        if {$previous ne "" && [lindex $d 1] ne "res"} {
            lassign $previous pd px pshape
            if {[lindex $pd 1] eq [lindex $d 1] && [lindex $pd 2] == [lindex $d 2] \
                    && [lindex $pd 3] >= 0.25 && [lindex $d 3] >= 0.25 && [lindex $pd 6] eq [lindex $d 5]} {
                set pdx [lindex [lindex $pshape 5] 2 2]
                set dx [lindex [lindex $shape 5] 1 2]
                set x [expr {$px + $pdx - $dx}]
                set shared 1
            }
        }
        lappend placed [list [lindex $d 0] $shape $x $shared]
        set previous [list $d $x $shape]
        set edge [expr {$x + $half}]
    }
    return [list $placed $edge]
}

# width of a row, so that symmetric rows can be centred on an axis
proc row_width {devices} {
    return [lindex [arrange $devices 0] 1]
}

# rows in a column are at least as wide as the column, so that its supply risers reach every tap
set column_width 0
set riser_pitch 1.05
# offsets from the right column's axis of the risers that cross all of its blocks
set column_risers {0 6.3 7.35 8.4 9.45 10.5 11.55}
proc centred_devices {axis devices {extra {}}} {
    set least $::column_width
    set width [row_width $devices]
    if {$width < $least} {
        set pad [expr {($least - $width) / 2.0}]
        set devices [list [list gap $pad] {*}$devices [list gap $pad]]
        set width $least
    }
    # devices beyond the centred part follow it on the right
    if {[llength $extra]} { set devices [concat $devices [list {gap 0.3}] $extra] }
    return [list [expr {$axis - $width / 2.0}] $devices]
}

proc centred_row {name kind axis ybot devices {extra {}}} {
    lassign [centred_devices $axis $devices $extra] x0 devices
    return [row $name $kind $x0 $ybot $devices]
}

# the pins of a row before it is drawn: {net up|down x} for each stripe and gate
proc row_pins {x0 devices} {
    set pins {}
    foreach p [lindex [arrange $devices $x0] 0] {
        lassign $p inst shape x shared
        set index 0
        foreach pin [lindex $shape 5] {
            incr index
            if {$shared && $index == 2} { continue }
            lassign $pin net dir dx
            lappend pins [list $net $dir [expr {$x + $dx}]]
        }
    }
    return $pins
}

proc row {name kind x0 ybot devices} {
    set supply [expr {$kind eq "p" ? "vddd" : "vss"}]
    lassign [arrange $devices $x0] placed x2
    set x1 $x0

    # pins relative to a device bottom at 0
    set up {}
    set down {}
    set top 0
    set low 0
    foreach p $placed {
        lassign $p inst shape x shared
        lassign $shape def cx cy half height pins
        set index 0
        foreach pin $pins {
            lassign $pin net dir dx dy
            incr index
            # a shared stripe rises once, from the left device
            if {$shared && $index == 2} { continue }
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
    # the row's well reaches over every device's own well, so that no notch is left between them
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$tap_y - 0.4}] [expr {$x2 + 0.2}] [expr {$base + $top + 0.6}]
    }
    set ::row_span($name) [list $x1 $x2 $ybot [expr {$last + 0.3}]]
    return [expr {$last + 0.45}]
}

# a metal4 link at y between two risers of a net, for nets that cross from one column of rows to another
set links {}
# A link lands at the nearest y from the one asked that keeps 0.7 um from every other link it runs
# beside, and 1.4 um from its complement's links.
proc link {net y x1 x2} {
    set net [base $net]
    set lo [expr {min($x1, $x2) - 0.65}]
    set hi [expr {max($x1, $x2) + 0.65}]
    for {set k 0} {$k < 40} {incr k} {
        set candidate [expr {$y + 0.35 * (($k + 1) / 2) * ($k % 2 ? 1 : -1)}]
        set clear 1
        foreach other $::links {
            lassign $other onet oy ox1 ox2
            if {min($ox1, $ox2) > $hi || max($ox1, $ox2) < $lo} { continue }
            set gap [expr {$onet eq [mirror $net] ? 1.4 : 0.7}]
            if {$onet eq $net && abs($oy - $candidate) < 0.001} { continue }
            if {abs($oy - $candidate) < $gap} { set clear 0; break }
        }
        if {$clear} {
            lappend ::links [list $net $candidate $x1 $x2]
            return $candidate
        }
    }
    error "no room for a link of $net near y = $y"
}

# metal3 risers, drawn once every channel has its tracks; links land on them
proc draw_risers {} {
    set drawn {}
    foreach item $::links {
        lassign $item net y x1 x2
        foreach other $drawn {
            lassign $other onet oy ox1 ox2
            # links of one net merge where they lie on one line; otherwise any two keep apart
            if {($onet ne $net || abs($oy - $y) > 0.001) && abs($oy - $y) < 0.65 \
                    && min($x1, $x2) < max($ox1, $ox2) + 0.65 && max($x1, $x2) > min($ox1, $ox2) - 0.65} {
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
            if {$lnet eq [base $net] && (abs($lx1 - $x) < 0.001 || abs($lx2 - $x) < 0.001)} { lappend ys $ly }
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
        # metal3 needs 0.24 um2
        if {$hi - $lo < 0.45} { set hi [expr {$lo + 0.45}] }
        foreach other $drawn {
            lassign $other onet ox olo ohi
            if {[base $onet] ne [base $net] && abs($ox - $x) < 0.65 && $lo < $ohi + 0.65 && $hi > $olo - 0.65} {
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

# Every piece of a net (its track in each channel) must meet the others through risers and links;
# LVS would find a stray piece too, but only as a mismatch of the whole net.
array set joined {}
proc find {node} {
    while {$::joined($node) ne $node} { set node $::joined($node) }
    return $node
}
proc join_nodes {a b} {
    foreach node [list $a $b] { if {![info exists ::joined($node)]} { set ::joined($node) $node } }
    set ::joined([find $a]) [find $b]
}
proc check_connected {} {
    foreach key [array names ::track_y] {
        lassign [split $key ,] channel net
        join_nodes "[base $net]|$channel,$net" "[base $net]|$channel,$net"
    }
    foreach item $::risers(all) {
        lassign $item net x channels
        foreach channel $channels { join_nodes "[base $net]|riser,[format %.3f $x]" "[base $net]|$channel,$net" }
    }
    foreach item $::links {
        lassign $item net y x1 x2
        join_nodes "$net|riser,[format %.3f $x1]" "$net|riser,[format %.3f $x2]"
    }
    array set roots {}
    foreach key [array names ::track_y] {
        lassign [split $key ,] channel net
        lappend roots([base $net]) [find "[base $net]|$channel,$net"]
    }
    foreach net [array names roots] {
        set pieces [lsort -unique $roots($net)]
        if {[llength $pieces] > 1} { error "$net is drawn in [llength $pieces] separate pieces: $pieces" }
    }
}

# a label on a net's track in a channel, at its left end; ports are made ports
proc pin_label {net channel {port 0}} {
    if {![info exists ::track_y($channel,$net)]} { error "no track of $net in $channel to label" }
    set x [lindex $::track_x($channel,$net) 0]
    set y $::track_y($channel,$net)
    box [um $x] [um [expr {$y - 0.14}]] [um [expr {$x + 0.28}]] [um [expr {$y + 0.14}]]
    label [base $net] c m2
    if {$port} { port make }
}

# Mirrored rows. A block that must match side for side names each net's mirror net; a mirrored row is
# its left half, from the outer end inwards, followed by the exact mirror image of that half with every
# net replaced by its mirror. Every channel of such a row is then mirror-symmetric as well.
array set mirror_of {}
proc mirror_nets {args} {
    foreach {a b} $args {
        set ::mirror_of($a) $b
        set ::mirror_of($b) $a
        pair $a $b
    }
}
proc mirror {net} { return [expr {[info exists ::mirror_of($net)] ? $::mirror_of($net) : $net}] }

proc mirrored_devices {half} {
    set other {}
    foreach d [lreverse $half] {
        if {[lindex $d 0] eq "gap"} { lappend other $d; continue }
        if {[lindex $d 1] eq "res"} {
            lassign $d inst kind_res model l top bottom
            lappend other [list ${inst}_mirror res $model $l [mirror $top] [mirror $bottom]]
            continue
        }
        lassign $d inst model w l gate left right
        lappend other [list ${inst}_mirror $model $w $l [mirror $gate] [mirror $right] [mirror $left]]
    }
    return [concat $half $other]
}

proc mirrored_row {name kind axis ybot half {extra {}}} {
    return [centred_row $name $kind $axis $ybot [mirrored_devices $half] $extra]
}

# risers of a mirrored block: {net k channels ...} for the left half at k riser pitches from the axis,
# and their mirrors on the right; ::at(block,net) keeps each x for the links
proc mirrored_risers {block axis list} {
    foreach {net k channels} $list {
        set x [expr {$axis - $::riser_pitch * $k}]
        riser $net $x {*}$channels
        riser [mirror $net] [expr {2 * $axis - $x}] {*}$channels
        set ::at($block,$net) $x
        set ::at($block,[mirror $net]) [expr {2 * $axis - $x}]
    }
}

# Risers placed by their pins. rows is the block's rows bottom-up, {name devices extra} each, centred
# on the axis as centred_row places them; nets is {net channels ...} for left-half nets of a mirrored
# block, in order of importance. Each
# riser goes to the middle of its net's pins in those channels, or the nearest x clear of the risers
# already placed across the same rows and of the column's own risers (taken to cross every row).
proc placed_risers {block axis rows nets} {
    set index 0
    array set order {}
    array set pins {}
    foreach r $rows {
        lassign $r name devices extra
        set order($name.down) $index
        set order($name.up) [expr {$index + 1}]
        incr index 2
        lassign [centred_devices $axis $devices $extra] x0 devices
        foreach pin [row_pins $x0 $devices] {
            lassign $pin net dir x
            lappend pins($name.$dir,$net) $x
        }
    }
    set taken {}
    foreach x $::column_risers { lappend taken [list [expr {$axis + $x}] -1 1e9] [list [expr {$axis - $x}] -1 1e9] }
    foreach {net channels} $nets {
        set xs {}
        set span {}
        foreach channel $channels {
            if {[info exists pins($channel,$net)]} { lappend xs {*}$pins($channel,$net) }
            lappend span $order($channel)
        }
        set lo [tcl::mathfunc::min {*}$span]
        set hi [tcl::mathfunc::max {*}$span]
        set xs [lsort -real $xs]
        set target [lindex $xs [expr {[llength $xs] / 2}]]
        set x ""
        for {set k 0} {$k < 80} {incr k} {
            set step [expr {($k + 1) / 2 * ($k % 2 ? 1 : -1)}]
            set candidate [expr {$target + 0.35 * $step}]
            if {$candidate > $axis - 0.45} { continue }
            set clear 1
            foreach t $taken {
                lassign $t tx tlo thi
                if {abs($candidate - $tx) < 0.9 && $lo <= $thi && $hi >= $tlo} { set clear 0; break }
            }
            if {$clear} { set x $candidate; break }
        }
        if {$x eq ""} { error "no room for the riser of $net in $block" }
        lappend taken [list $x $lo $hi] [list [expr {2 * $axis - $x}] $lo $hi]
        riser $net $x {*}$channels
        riser [mirror $net] [expr {2 * $axis - $x}] {*}$channels
        set ::at($block,$net) $x
        set ::at($block,[mirror $net]) [expr {2 * $axis - $x}]
    }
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
                lappend devices [list xdac_spare_${r}_$c {*}$unit vss vss vss]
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

    # switches and bias diode; the switches feed the output cascode, which sits with the tap pair
    set y [row dac6 n $x0 $y {
        {gap 5.0}
        {xs4 nfet_01v8 1 0.15 tap4 dac b4}
        {xs3 nfet_01v8 1 0.15 tap3 dac b3}
        {xs2 nfet_01v8 1 0.15 tap2 dac b2}
        {xs1 nfet_01v8 1 0.15 tap1 dac b1}
        {xs0 nfet_01v8 1 0.15 tap0 dac b0}
        {gap 1.0}
        {xdac_diode_1 nfet_01v8 1 4 idac idac vss}
        {xdac_diode_2 nfet_01v8 1 4 idac vss idac}
        {xdac_diode_3 nfet_01v8 1 4 idac idac vss}
        {xdac_diode_4 nfet_01v8 1 4 idac vss idac}
    }]
    return $y
}

# The output cascode's bias: four units mirror 10 uA into a PMOS mirror, which feeds a quarter-width
# replica of the cascode over a 50 k strip. Rows of their own, right of the DAC.

proc cascode_bias {x0 y0} {
    set unit {nfet_01v8 1 4}
    set y [row cb0 n $x0 $y0 [list \
        [list xbiasn1 {*}$unit idac mirror vss] [list xbiasn2 {*}$unit idac vss mirror] \
        [list xbiasn3 {*}$unit idac mirror vss] [list xbiasn4 {*}$unit idac vss mirror] \
        {gap 1.0} \
        {xreplica nfet_01v8 2 0.15 bias bias level}]]
    set y [row cb1 p $x0 $y {
        {xbiasp1 pfet_01v8 2 1 mirror mirror vddd}
        {xbiasp2 pfet_01v8 2 1 mirror vddd bias}
    }]
    set y [row cb2 r $x0 $y {
        {xrlevel_1 res res_high_po_0p35 12.5 r1 level}
        {xrlevel_2 res res_high_po_0p35 12.5 r1 r2}
        {xrlevel_3 res res_high_po_0p35 12.5 r3 r2}
        {xrlevel_4 res res_high_po_0p35 12.5 r3 vss}
    }]
    return $y
}

# ---------------------------------------------------------------------------------------------------
# summer
# Mirrored like the slicer: the side of main-pair drain outp (tail node sum_sn, input inn) on the left.
# The main pair and the tails are common-centroid finger sets (ABBA ABBA a half), the tail mirror's diode
# is split across the axis, and the loads and the degeneration strips each have a dummy at both ends.
# The slicer's preamplifier sits between the pair and the loads, so that outp and outn stay short and in
# this column; they leave it only for the tap pair, at the foot of the other column.

proc summer {axis y0} {
    mirror_nets inn inp outp outn sum_sn sum_sp inp~x inn~x outn~x outp~x sum_sp~x sum_sn~x

    # sizes, as in circuits/summer.sp
    set pair_w 4
    set pair_l 0.5
    set tail_w 8.8
    set tail_l 1
    set load_l 16.34
    set degeneration_l 3

    mirrored_risers summer $axis {
        sum_sn 2 {sum1.up sum2.up sum4.up}
        inn 4 {sum2.down}
        outn~x 5 {sum2.up pa1.down}
        sum_sp~x 6 {sum1.up sum2.up sum4.down}
        outp 7 {sum2.up sum3.down pa1.down}
        inp~x 8 {sum2.down}
    }
    riser isum $axis sum1.down sum1.up pa0.down

    set y $y0
    set tails [list [list xsum_dummy_t nfet_01v8 $tail_w $tail_l vss vss vss]]
    foreach {name k stripes} {
        xmtn 1 {sum_sn vss} xmtp 1 {vss sum_sp~x} xmtp 2 {sum_sp~x vss} xmtn 2 {vss sum_sn}
        xmtn 3 {sum_sn vss} xmtp 3 {vss sum_sp~x} xmtp 4 {sum_sp~x vss} xmtn 4 {vss sum_sn}
    } {
        lappend tails [list ${name}_$k nfet_01v8 $tail_w $tail_l isum {*}$stripes]
    }
    lappend tails [list xsum_diode nfet_01v8 2 $tail_l isum isum vss]
    set y [mirrored_row sum1 n $axis $y $tails]

    set pair [list [list xsum_dummy_p nfet_01v8 $pair_w $pair_l vss vss vss]]
    foreach {name gate k stripes} {
        xmn inn 1 {outp sum_sn} xmp inp~x 1 {sum_sp~x outn~x} xmp inp~x 2 {outn~x sum_sp~x} xmn inn 2 {sum_sn outp}
        xmn inn 3 {outp sum_sn} xmp inp~x 3 {sum_sp~x outn~x} xmp inp~x 4 {outn~x sum_sp~x} xmn inn 4 {sum_sn outp}
    } {
        lappend pair [list ${name}_$k nfet_01v8 $pair_w $pair_l $gate {*}$stripes]
    }
    set y [mirrored_row sum2 n $axis $y $pair]
    set y [preamp $axis $y]

    set y [mirrored_row sum3 r $axis $y [list \
        [list xsum_dummy_load res res_high_po_5p73 $load_l vdda vdda] \
        [list xrp_1 res res_high_po_5p73 $load_l vdda outp] \
        [list xrp_2 res res_high_po_5p73 $load_l vdda outp]]]
    set y [mirrored_row sum4 r $axis $y [list \
        [list xsum_dummy_degeneration res res_high_po_5p73 $degeneration_l vss vss] \
        [list xrs_1 res res_high_po_5p73 $degeneration_l sum_sn sum_sp~x] \
        [list xrs_2 res res_high_po_5p73 $degeneration_l sum_sn sum_sp~x]]]

    # crossovers
    set y1 [expr {$::track_y(sum2.up,outp) + 0.8}]
    link outp $y1 $::at(summer,outp) $::at(summer,outp~x)
    link outn [expr {$y1 + 1.4}] $::at(summer,outn) $::at(summer,outn~x)
    link sum_sn [expr {$y1 + 2.8}] $::at(summer,sum_sn) $::at(summer,sum_sn~x)
    link sum_sp [expr {$y1 + 4.2}] $::at(summer,sum_sp) $::at(summer,sum_sp~x)
    set y2 [expr {$::track_y(sum2.down,inn) - 0.6}]
    link inn $y2 $::at(summer,inn) $::at(summer,inn~x)
    link inp [expr {$y2 - 1.4}] $::at(summer,inp) $::at(summer,inp~x)
    return $y
}

# ---------------------------------------------------------------------------------------------------
# slicer
# The set half is drawn on the left and mirrored into the reset half on the right. The input pair is a
# common-centroid set of eight fingers (p n n p | n p p n), the tail and the equalisers are split into a
# finger for each half, and the three pairs of nets that cross between the halves (the pair drains, the
# regenerative outputs and the inputs) change sides in metal4 crossovers beside the axis.

proc slicer {axis y0} {
    mirror_nets s_dp s_dn s_outs s_outr s_sn s_rn s_xsb s_xrb sb rb pre_p pre_n \
        s_dn~x s_dp~x s_outr~x s_outs~x pre_n~y pre_p~y s_rn~x s_sn~x

    set p {nfet_01v8 4 0.18 pre_p}
    set n {nfet_01v8 4 0.18 pre_n~y}
    set row0 [mirrored_devices [list \
        {xsckn nfet_01v8 6 0.15 ck vss s_xsb} \
        {xsinv2n nfet_01v8 6 0.15 s_sn s_xsb sb} \
        {xsl_dummy nfet_01v8 4 0.3 vss vss vss} \
        [list xinputp_1 {*}$p s_dp s_tail] [list xinputn_1 {*}$n s_tail s_dn~x] \
        [list xinputn_2 {*}$n s_dn~x s_tail] [list xinputp_2 {*}$p s_tail s_dp] \
        {xnlatchs nfet_01v8_lvt 10 0.15 s_outr~x s_dp s_outs} \
        {xsinv1n nfet_01v8 2 0.15 s_outs vss s_sn} \
        {xslock nfet_01v8_lvt 2 0.15 s_rn~x vss s_sn} \
        {xtail nfet_01v8 4.5 0.15 ck s_tail vss}]]
    set row1 [mirrored_devices {
        {xsckp pfet_01v8 6 0.15 ck vddd sb}
        {xsinv2p pfet_01v8 1 0.15 s_sn sb vddd}
        {xsinv1p pfet_01v8_lvt 6 0.35 s_outs vddd s_sn}
        {xplatchs pfet_01v8_lvt 2 0.35 s_outr~x s_outs vddd}
        {xprechs pfet_01v8 6 0.15 ck vddd s_outs}
        {xprechdp pfet_01v8 5 0.15 ck s_dp vddd}
        {xeqd pfet_01v8 1 0.15 ck s_dp s_dn~x}
        {xeqo pfet_01v8 2 0.15 ck s_outs s_outr~x}
    }]

    # risers of the slicer's own nets, by their pins; the column's supplies, ck, sb, rb and the inputs
    # rise in the cell's own plan
    placed_risers slicer $axis [list [list sl0 $row0] [list sl1 $row1]] {
        s_outs {sl0.up sl0.down sl1.up sl1.down}
        s_sn {sl0.up sl0.down sl1.up sl1.down}
        s_dp {sl0.up sl1.up}
        s_outr~x {sl0.down sl1.down sl1.up}
        s_dn~x {sl0.up sl1.up}
        pre_n~y {sl0.down}
        s_rn~x {sl0.down}
    }

    set y [centred_row sl0 n $axis $y0 $row0]
    set y [centred_row sl1 p $axis $y $row1]

    # crossovers: each net meets its alias from the other half
    # The four links stack dp, outs, outr, dn, so that each drain link sits as far from the opposite
    # output's link as its mirror does. Links keep 1.4 um apart, because metal4 is thick and two
    # complementary nets side by side double their coupling.
    set y1 [expr {$::track_y(sl1.down,s_outs) + 0.7}]
    foreach {net shift} {s_dp 0 s_outs 1.4 s_outr 2.8 s_dn 4.2} {
        link $net [expr {$y1 + $shift}] $::at(slicer,$net) $::at(slicer,${net}~x)
    }
    # The input crossovers sit under the gate tracks: above them the upper link took 0.05 fF more of
    # ck than the lower one, a 7% dip of the slicer input at every clock edge.
    set y2 [expr {$::track_y(sl0.down,pre_p) - 1.4}]
    link pre_p $y2 $::at(slicer,pre_p) $::at(slicer,pre_p~y)
    link pre_n [expr {$y2 + 1.4}] $::at(slicer,pre_n) $::at(slicer,pre_n~y)

    # the interlock pair: each half's device takes the other half's first-inverter output
    set y3 [expr {$::track_y(sl0.down,s_rn~x) - 0.7}]
    link s_rn $y3 $::at(slicer,s_rn~x) $::at(slicer,s_rn)
    link s_sn [expr {$y3 - 1.4}] $::at(slicer,s_sn~x) $::at(slicer,s_sn)
    return $y
}

# ---------------------------------------------------------------------------------------------------
# the summer's tap pair, its neutralising devices and the DAC's output cascode, in one mirrored row at the
# foot of the right column under the latch that drives it; the cascode's two fingers straddle the axis, so
# tail_tap stays a short track. outp and outn reach it from the summer in links below every other net of
# that column.

proc tap_pair {axis y0} {
    mirror_nets tqb tq
    # the tap drivers' outputs come straight down from the latch above
    riser tqb [expr {$axis - 8 * $::riser_pitch}] tp0.down la0.up la1.up
    riser tq [expr {$axis + 8 * $::riser_pitch}] tp0.down la0.up la1.up
    riser outp [expr {$axis - 7 * $::riser_pitch}] tp0.up
    riser outn [expr {$axis + 7 * $::riser_pitch}] tp0.up
    riser dac [expr {$axis - 5 * $::riser_pitch}] tp0.up
    set y [mirrored_row tp0 n $axis $y0 {
        {xtap_dummy nfet_01v8 2 0.15 vss vss vss}
        {xnqb nfet_01v8 2 0.15 tqb outp outp}
        {xmq nfet_01v8 4 0.15 tq outp tail_tap}
        {xcascode nfet_01v8 4 0.15 bias tail_tap dac}
    }]
    return $y
}

# ---------------------------------------------------------------------------------------------------
# preamplifier, inside the summer's column: the tail fingers, the input pair as a common-centroid set (ABBA
# a half, the B devices under aliases) and the loads, each row mirrored with a dummy at both ends

proc preamp {axis y0} {
    mirror_nets pre_p pre_n pre_p~x pre_n~x

    # the summer's outp and outn risers and their aliases reach the gates
    mirrored_risers preamp $axis {
        pa_tail 1 {pa0.up pa1.up}
        pre_n 3 {pa1.up pa2.down}
        pre_p~x 4 {pa1.up}
        vddd 8 {pa2.up pa2.down}
    }

    set tail {nfet_01v8 9 1 isum}
    set y [mirrored_row pa0 n $axis $y0 [list \
        {xpa_dummy_t nfet_01v8 9 1 vss vss vss} \
        [list xpa_tail_1 {*}$tail pa_tail vss] [list xpa_tail_2 {*}$tail vss pa_tail] \
        [list xpa_tail_3 {*}$tail pa_tail vss]]]
    set a {nfet_01v8 4 0.25 outp}
    set b {nfet_01v8 4 0.25 outn~x}
    set y [mirrored_row pa1 n $axis $y [list \
        {xpa_dummy_p nfet_01v8 4 0.25 vss vss vss} \
        [list xpa_inputp_1 {*}$a pre_n pa_tail] [list xpa_inputn_1 {*}$b pa_tail pre_p~x] \
        [list xpa_inputn_2 {*}$b pre_p~x pa_tail] [list xpa_inputp_2 {*}$a pa_tail pre_n]]]
    set y [mirrored_row pa2 r $axis $y {
        {xpa_dummy_r res res_high_po_2p85 9 vddd vddd}
        {xpa_load res res_high_po_2p85 9 vddd pre_n}
    }]

    # crossovers of the input pair's aliases
    set y1 [expr {$::track_y(pa1.up,pre_n) + 0.8}]
    link pre_p $y1 $::at(preamp,pre_p) $::at(preamp,pre_p~x)
    link pre_n [expr {$y1 + 1.4}] $::at(preamp,pre_n) $::at(preamp,pre_n~x)
    return $y
}

# ---------------------------------------------------------------------------------------------------
# SR latch, mirrored like the slicer: the set side on the left, the reset side on the right. The tap
# drivers sit at the outer ends, and the output inverter hangs on qb alone at the right-hand end.

proc latch {axis y0} {
    mirror_nets sb rb l_s l_r q qb l_kqn l_kqbn l_kqp l_kqbp qb~x q~x l_r~x l_s~x tqb tq

    mirrored_risers latch $axis {
        q 1 {la0.up la0.down la1.up la1.down}
        qb~x 2 {la0.up la0.down la1.down}
        l_s 3 {la0.up la0.down la1.up}
        l_r~x 4 {la1.down}
    }
    set ::at(latch,qb~y) [expr {$axis + $::riser_pitch * 5}]
    set ::at(latch,dout) [expr {$axis + $::riser_pitch * 11}]
    riser qb~y $::at(latch,qb~y) la0.down la1.down
    riser dout $::at(latch,dout) la0.up la1.up

    set y [mirrored_row la0 n $axis $y0 {
        {xtapbn nfet_01v8 3 0.15 q vss tqb}
        {xsetinvn nfet_01v8 3 0.15 sb vss l_s}
        {xkeepqn2 nfet_01v8 2 0.15 sb vss l_kqn}
        {xkeepqn1 nfet_01v8 2 0.15 qb~x l_kqn q}
        {xsetdown nfet_01v8 5 0.15 l_s qb~x vss}
    } {
        {xoutn nfet_01v8 0.5 0.15 qb~y vss dout}
    }]
    set y [mirrored_row la1 p $axis $y {
        {xtapbp pfet_01v8 10 0.15 q vddd tqb}
        {xsetinvp pfet_01v8 6 0.15 sb vddd l_s}
        {xkeepqp2 pfet_01v8 2 0.15 l_r~x vddd l_kqp}
        {xkeepqp1 pfet_01v8 2 0.15 qb~x l_kqp q}
        {xsetup pfet_01v8 10 0.15 sb q vddd}
    } {
        {xoutp pfet_01v8 1 0.15 qb~y vddd dout}
    }]

    # crossovers
    set y1 [expr {$::track_y(la0.up,q) + 0.7}]
    link q $y1 $::at(latch,q) $::at(latch,q~x)
    link qb [expr {$y1 + 1.4}] $::at(latch,qb) $::at(latch,qb~x)
    link l_s [expr {$y1 + 2.8}] $::at(latch,l_s) $::at(latch,l_s~x)
    link l_r [expr {$y1 + 4.2}] $::at(latch,l_r) $::at(latch,l_r~x)
    link qb [expr {$y1 + 5.6}] $::at(latch,qb) $::at(latch,qb~y)
    return $y
}

# ---------------------------------------------------------------------------------------------------
# clock buffer; the second inverter's PMOS is four fingers

proc clock_buffer {axis y0} {
    set y [mirrored_row ck0 n $axis $y0 {
        {xfirstn_1 nfet_01v8 4 0.15 clk vss ckb}
        {xfirstn_2 nfet_01v8 4 0.15 clk ckb vss}
        {xsecondn_1 nfet_01v8 5 0.15 ckb vss ck}
        {xsecondn_2 nfet_01v8 5 0.15 ckb ck vss}
    }]
    set second {pfet_01v8 4 0.15 ckb}
    set y [mirrored_row ck1 p $axis $y [list \
        {xfirstp pfet_01v8 4 0.15 clk vddd ckb} \
        [list xsecondp_1 {*}$second vddd ck] [list xsecondp_2 {*}$second ck vddd] \
        [list xsecondp_3 {*}$second vddd ck] [list xsecondp_4 {*}$second ck vddd] \
        [list xsecondp_5 {*}$second vddd ck] [list xsecondp_6 {*}$second ck vddd]]]
    return $y
}

# ---------------------------------------------------------------------------------------------------
# the cell
# The tap DAC sits at the bottom left with the summer above it. The latch, the slicer and the clock
# buffer stack in a column on the right, the latch level with the summer's tap pair and the slicer
# level with its main pair, so that q, qb, outp and outn cross over in short metal4 links.

proc main {} {
    set left 24.25
    set right 60.0
    set pitch $::riser_pitch
    set bias_x 49.0

    # left column: the supplies of the summer and the preamplifier
    foreach side {-1 1} {
        riser vss [expr {$left + $side * 9 * $pitch}] dac5.tap sum1.tap sum1.down sum1.up sum2.tap sum2.down \
            sum2.up pa0.tap pa0.up pa0.down pa1.tap pa1.up pa1.down pa2.tap sum3.tap sum4.tap sum4.up sum4.down
        riser vdda [expr {$left + $side * 10 * $pitch}] sum3.up sum3.down
    }
    riser dac 12.0 dac6.up

    # right column: ck on the axis, then the nets that pass between its blocks, and its supplies
    riser ck $right sl0.down sl1.down ck0.up ck1.up
    riser clk [expr {$right - 1.4}] ck0.down ck1.down
    riser ckb [expr {$right + 1.4}] ck0.up ck0.down ck1.up ck1.down
    foreach side {-1 1} {
        set net [expr {$side < 0 ? "sb" : "rb"}]
        riser $net [expr {$right + $side * 9 * $pitch}] la0.down la1.down sl0.up sl1.up
        set net [expr {$side < 0 ? "pre_p" : "pre_n"}]
        riser $net [expr {$right + $side * 7 * $pitch}] sl0.down
        set ::at(slicer,$net) [expr {$right + $side * 7 * $pitch}]
        # on the left the supplies reach down to the cascode's bias rows
        set below [expr {$side < 0 ? "cb0.tap cb0.up cb2.tap cb2.down" : ""}]
        riser vss [expr {$right + $side * 6 * $pitch}] {*}$below tp0.tap tp0.up tp0.down la0.tap la0.up sl0.tap \
            sl0.up sl0.down ck0.tap ck0.up
        set below [expr {$side < 0 ? "cb1.tap cb1.up" : ""}]
        riser vddd [expr {$right + $side * 10 * $pitch}] {*}$below la1.tap la1.up sl1.tap sl1.up ck1.tap ck1.up
    }

    # the cascode's bias rows, under the right column
    riser idac [expr {$bias_x + 1.5}] cb0.down
    riser mirror [expr {$bias_x + 6.0}] cb0.up cb1.down cb1.up
    riser bias [expr {$bias_x + 7.0}] cb0.down cb0.up cb1.up tp0.down
    riser level [expr {$bias_x + 8.0}] cb0.up cb2.down

    # ports that end on a track
    foreach {net x} {tap4 5.0 tap3 5.5 tap2 6.0 tap1 6.5 tap0 7.0 idac 1.3} { port_point $net $x dac6.down }
    port_point clk [expr {$right + 12.0}] ck0.down

    # rows: the left column bottom up, then the right column from the tap row up
    set y [dac 0 0]
    set y_top $y
    cascode_bias $bias_x 0
    set ::column_width 22.0
    summer $left $y
    set y [tap_pair $right $y_top]
    set y [latch $right $y]
    set y [slicer $right $y]
    clock_buffer $right $y

    # links between blocks
    link idac [expr {$::track_y(cb0.down,idac)}] 1.3 [expr {$bias_x + 1.5}]
    link dac $::track_y(dac6.up,dac) 12.0 [expr {$right - 5 * $pitch}]
    set y_out [expr {$::track_y(tp0.up,outp) + 0.7}]
    link outp $y_out $::at(summer,outp) [expr {$right - 7 * $pitch}]
    link outn [expr {$y_out + 1.4}] $::at(summer,outn) [expr {$right + 7 * $pitch}]
    set y_in $::track_y(pa1.up,pre_n)
    link pre_p $y_in $::at(preamp,pre_p) $::at(slicer,pre_p)
    link pre_n [expr {$y_in + 1.4}] $::at(preamp,pre_n~x) $::at(slicer,pre_n)
    link vddd $::track_y(pa2.up,vddd) $::at(preamp,vddd) [expr {$right - 10 * $pitch}]
    link vss [expr {$::track_y(sum1.tap,vss)}] [expr {$left + 9 * $pitch}] [expr {$right - 6 * $pitch}]
    draw_risers
    check_connected

    # ports and probed nets
    foreach {net channel} {inp sum2.down inn sum2.down clk ck0.down tap4 dac6.down tap3 dac6.down
                           tap2 dac6.down tap1 dac6.down tap0 dac6.down isum sum1.down idac dac6.down
                           dout la0.up vdda sum3.up vddd la1.up vss dac0.up} {
        pin_label $net $channel 1
    }
    foreach {net channel} {ck sl0.down sb la0.down rb la0.down q la0.up qb la0.up outp tp0.up
                           outn tp0.up tail_tap tp0.up} {
        pin_label $net $channel
    }
}

if {[catch {main} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC errors: $errors"
if {$errors > 0} { puts [drc listall why] }
gds write $top.gds
quit -noprompt
