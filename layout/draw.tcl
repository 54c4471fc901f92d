# ==========================================================================
# draw.tcl: drawing procedures shared by the layout scripts
# ==========================================================================
# Sizes are in um. A script sets partners (differential net pairs) before
# it calls channel.

# ---------------------------------------------------------------- geometry
set devgap     2.4   ;# gencell to gencell, clears wells on other nets
set pinout     0.7   ;# source and drain pins outside the gencell
set pitch      0.9   ;# channel track pitch
set spinepitch 1.0
set window     7.0   ;# gap on the array axis in both input pair rows

set pins     {}      ;# {channel net x y kind}
set channels {}      ;# {channel {net y ...}}

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y half} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc vwire {layer x y1 y2 half} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

# ------------------------------------------------------------------- vias
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {channel net x y {kind up}} {
    global pins
    lappend pins [list $channel $net $x $y $kind]
}

# bounding box of a placed cell, from Magic's internal units of 5 nm
proc bbox {name} {
    select cell $name
    set corners [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $corners
}

# Place a gencell with its bounding box at (x, y) and return that box.
# Transistor gencells grow 0.265 um beyond the cursor, MIM gencells do not.
proc place {name device x y args} {
    set inset [expr {[string match *cap_mim* $device] ? 0.0 : 0.265}]
    box [um [expr {$x + $inset}]] [um [expr {$y + $inset}]] [um [expr {$x + $inset}]] [um [expr {$y + $inset}]]
    magic::gencell sky130::$device $name {*}$args
    return [bbox $name]
}

# ------------------------------------------------------------- transistor
# Even diffusion columns form terminal a (pin left), odd columns terminal b
# (pin right). Fingers shorter than 0.26 um get gate contacts on alternate
# sides, so their bottom gate strap is looped round on the right.
proc mos {channel name type w l nf x y gate a b body} {
    global pinout
    lassign [place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf $nf guard 1 viagl 100] x1 y1 x2 y2
    set cx    [expr {($x1 + $x2) / 2.0}]
    set cy    [expr {($y1 + $y2) / 2.0}]
    set step  [expr {$l + 0.29}]
    set gatey [expr {$cy + $w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set lowy  [expr {2 * $cy - $gatey}]

    # source and drain straps
    set ya    [expr {$cy - $w / 4.0}]
    set yb    [expr {$cy + $w / 4.0}]
    set left  [expr {$x1 - $pinout}]
    set right [expr {$x2 + $pinout}]
    set xa {}
    set xb {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$cx + ($k - $nf / 2.0) * $step}]
        if {$k % 2 == 0} {
            lappend xa $column
            via1 $column $ya
        } else {
            lappend xb $column
            via1 $column $yb
        }
    }
    hwire metal2 $left [expr {[lindex $xa end] + 0.16}] $ya 0.16
    hwire metal2 [expr {[lindex $xb 0] - 0.16}] $right $yb 0.16
    via2 $left $ya
    via2 $right $yb
    pin $channel $a $left $ya
    pin $channel $b $right $yb

    # gate straps
    set gatex [expr {$cx + 0.2}]
    set first [expr {$cx + (0.5 - $nf / 2.0) * $step}]
    set last  [expr {$cx + ($nf / 2.0 - 0.5) * $step}]
    if {$nf > 1 && $l < 0.26} {
        set loop [expr {$x2 + 0.3}]
        hwire metal1 [expr {$first + $step - 0.145}] [expr {$loop + 0.115}] $gatey 0.115
        hwire metal1 [expr {$first - 0.145}] [expr {$loop + 0.115}] $lowy 0.115
        vwire metal1 $loop [expr {$lowy - 0.115}] [expr {$gatey + 0.115}] 0.115
    } else {
        # the kit's lone gate pads are below the metal1 area rule
        hwire metal1 [expr {min($first - 0.145, $gatex - 0.13)}] [expr {max($last + 0.145, $gatex + 0.13)}] $gatey 0.115
        hwire metal1 [expr {$first - 0.2}] [expr {$last + 0.2}] $lowy 0.115
    }
    via1 $gatex [expr {$gatey + 0.045}]
    via2 $gatex [expr {$gatey + 0.045}]
    pin $channel $gate $gatex [expr {$gatey + 0.045}]

    # body on the metal1 of the left guard-ring side
    set ringx [expr {$x1 + ($type eq "nfet" ? 0.21 : 0.265)}]
    set ringy [expr {$y2 - ($type eq "nfet" ? 0.235 : 0.29) - 0.3}]
    via1 $ringx $ringy
    via2 $ringx $ringy
    pin $channel $body $ringx $ringy
    return [list $x2 [expr {$y2 + 0.3}]]
}

# ---------------------------------------------------------------- MIM cap
# The top plate leaves on metal4 and steps down to metal3 clear of the
# plate, because unrelated metal3 must keep 1.2 um from a bottom plate. The
# bottom plate is metal3 and joins its drop directly.
proc mim {channel name w l x y top bottom} {
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l] x1 y1 x2 y2
    set topx [expr {$x1 + 0.9}]
    set topy [expr {$y2 + 1.45}]
    vwire metal4 $topx [expr {$y2 - 0.6}] $topy 0.2
    via3 $topx $topy
    pin $channel $top $topx $topy
    pin $channel $bottom [expr {$x2 - 0.4}] [expr {$y2 - 0.2}]
    return [list $x2 [expr {$topy + 0.2}]]
}

# ------------------------------------------------------------------- rows
# A row entry is "mos name type w l nf gate a b body", "mim name w l top
# bottom" or "window". Returns the top of the row.
proc row {channel y devices} {
    global devgap window instances
    set x 0.0
    set top $y
    foreach device $devices {
        set kind [lindex $device 0]
        if {$kind eq "window"} {
            set x [expr {$x + $window - $devgap}]
            continue
        }
        if {$kind eq "mos"} {
            lassign [mos $channel {*}[lrange $device 1 2] {*}[lrange $device 3 end-4] $x $y {*}[lrange $device end-3 end]] right high
        } else {
            lassign [mim $channel {*}[lrange $device 1 3] $x $y {*}[lrange $device 4 5]] right high
        }
        lappend instances($channel) [lindex $device 1]
        set x   [expr {$right + $devgap}]
        set top [expr {max($top, $high)}]
    }
    return $top
}

# Move a placed row and its pins along x. Moving an area selection takes
# only the paint, so every gencell of the row is moved by name.
proc shiftrow {channel y1 y2 dx} {
    global pins instances
    set dx   [expr {round($dx * 200) / 200.0}]
    set way  [expr {$dx < 0 ? "w" : "e"}]
    set dist [um [expr {abs($dx)}]]
    box [um -1000] [um $y1] [um 1000] [um $y2]
    select area
    move $way $dist
    foreach name $instances($channel) {
        select cell $name
        move $way $dist
    }
    select clear
    set moved {}
    foreach entry $pins {
        lassign $entry index net x y kind
        if {$index == $channel} {set x [expr {$x + $dx}]}
        lappend moved [list $index $net $x $y $kind]
    }
    set pins $moved
}

# Assign one track to each net of the channel and return the channel top.
# The positive and negative nets of each differential pair are placed as
# mirror images about the middle of the channel, between two halves of the
# other nets, so that both see the same neighbours. Nets listed in top go
# last, in that order. A name such as vss.1 is an extra vss track that
# shields its neighbours.

set partners {}

proc channel {index y0 {top {}}} {
    global pins channels pitch partners
    set nets {}
    foreach entry $pins {
        lassign $entry channel net
        if {$channel == $index && [lsearch -exact $nets $net] < 0 && [lsearch -exact $top $net] < 0} {lappend nets $net}
    }
    set single {}
    set positive {}
    foreach net $nets {
        set at [lsearch -exact $partners $net]
        if {$at < 0 || [lindex $partners [expr {$at ^ 1}]] ni $nets} {
            lappend single $net
        } elseif {$at % 2 == 0} {
            lappend positive $net
        }
    }
    set negative [lmap net $positive {lindex $partners [expr {[lsearch -exact $partners $net] + 1}]}]
    set half [expr {[llength $single] / 2}]
    set nets [concat [lrange $single 0 [expr {$half - 1}]] $positive [lreverse $negative] [lrange $single $half end]]
    lappend nets {*}$top
    set tracks {}
    set y [expr {$y0 + 0.6}]
    foreach net $nets {
        lappend tracks $net $y
        set y [expr {$y + $pitch}]
    }
    lappend channels $index $tracks
    return [expr {$y + 0.4}]
}

proc track {channel net} {
    global channels
    return [dict get [dict get $channels $channel] $net]
}

# Row of single-finger units with a tied-off dummy at each end.
proc unitrow {name type w l order drains gate rail} {
    set row [list [list mos ${name}dummy0 $type $w $l 1 $rail $rail $rail $rail]]
    foreach unit [split $order ""] {
        lappend row [list mos $name[llength $row] $type $w $l 1 $gate $rail [dict get $drains $unit] $rail]
    }
    lappend row [list mos ${name}dummy1 $type $w $l 1 $rail $rail $rail $rail]
}

# ------------------------------------------------------------ core rows
# Rows of a drawn core from the bottom up: sinks, switches, CMFB
# capacitors, loads, steering and pairs, each with its channel above it.
# The summing nodes come down from the array on metal4 through the windows
# of the pair rows, and run at the top of their channels between vss
# tracks. The first window sets the array axis, and the lower rows are
# centred on it. Returns the top of the last channel.
proc place_core_rows {rows} {
    global window axis span instances
    set shielded {
        0 {} 1 {} 2 {} 3 {}
        4 {vss.1 sp2 sn2 vss.2}
        5 {vss.1 sp1 sn1 vss.2}
    }
    set windows {4 {m2b0 sp2 -1.8 sn2 1.8} 5 {m1b0 sp1 -0.6 sn1 0.6}}
    set y 0.0
    foreach devices $rows index {0 1 2 3 4 5} {
        # unrelated metal3 keeps 1.2 um from a MIM bottom plate
        if {$index == 2} {set y [expr {$y + 1.2}]}
        set top [row $index $y $devices]
        set span($index) [list [expr {$y - 0.1}] [expr {$top + 0.1}]]
        if {[dict exists $windows $index]} {
            set exits  [lassign [dict get $windows $index] before]
            set centre [expr {[lindex [bbox $before] 2] + $window / 2.0}]
            if {![info exists axis]} {
                set axis $centre
            } else {
                shiftrow $index {*}$span($index) [expr {$axis - $centre}]
            }
            foreach {net offset} $exits {
                pin $index $net [expr {$axis + $offset}] 0 above
            }
        }
        set y [expr {[channel $index [expr {$top + 0.2}] [dict get $shielded $index]] + 0.5}]
    }

    foreach index {0 1 2 3} {
        set xs {}
        foreach name $instances($index) {
            lappend xs {*}[lmap corner {0 2} {lindex [bbox $name] $corner}]
        }
        set xs [lsort -real $xs]
        shiftrow $index {*}$span($index) [expr {$axis - ([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    }
    return $y
}

# ------------------------------------------------------------- core wiring
# Wiring of a drawn core: drops from each pin to its track, then tracks and
# spines. Positive nets climb on the left and negative ones on the right,
# as mirror images about the axis, so that both halves of a pair carry the
# same wire. Spines are listed from the core outwards. vss climbs to the
# dummy ring and joins it on metal4.
proc base {name} {lindex [split $name .] 0}

proc core_wiring {spinesides} {
    global channels pins partners axis arrayw spinepitch left spinex seen
    set seen {}
    foreach {index tracks} $channels {
        foreach {name y} $tracks {
            set net [base $name]
            if {![dict exists $seen $net] || [lindex [dict get $seen $net] end] != $index} {dict lappend seen $net $index}
        }
    }
    set reach [expr {$arrayw / 2.0 + 3.0}]
    foreach entry $pins {set reach [expr {max($reach, abs([lindex $entry 2] - $axis))}]}
    set spines {}
    foreach {side nets} $spinesides {
        set direction [expr {$side eq "left" ? -1 : 1}]
        set index 0
        foreach net $nets {
            if {[llength [dict get $seen $net]] < 2} continue
            lappend spines $net
            set spinex($net) [expr {$axis + $direction * ($reach + 1.5 + $index * $spinepitch)}]
            incr index
        }
    }

    foreach entry $pins {
        lassign $entry channel net x y kind
        if {$kind ne "up"} continue
        set landing [track $channel $net]
        vwire metal3 $x $y $landing 0.2
        via2 $x $landing
    }

    # Each track of a pair also spans the mirror image of its partner's pins,
    # so that the two tracks are mirror images and load their nets alike.
    foreach {index tracks} $channels {
        set reached {}
        foreach entry $pins {
            lassign $entry channel net x
            if {$channel == $index} {dict lappend reached $net $x}
        }
        foreach {name y} $tracks {
            set net [base $name]
            if {$name ne $net} {
                set xs [concat {*}[dict values $reached]]
            } else {
                set xs [dict get $reached $net]
                set at [lsearch -exact $partners $net]
                set partner [lindex $partners [expr {$at ^ 1}]]
                if {$at >= 0 && [dict exists $reached $partner]} {
                    foreach x [dict get $reached $partner] {lappend xs [expr {2 * $axis - $x}]}
                }
            }
            if {[info exists spinex($net)]} {
                lappend xs $spinex($net)
                via2 $spinex($net) $y
            }
            set xs [lsort -real $xs]
            hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y 0.2
        }
    }

    foreach net $spines {
        set ys {}
        foreach {index tracks} $channels {
            foreach {name y} $tracks {
                if {[base $name] eq $net} {lappend ys $y}
            }
        }
        if {$net eq "vss"} {
            # vss climbs to the dummy ring and joins it on metal4
            set ring [unitcy 0]
            lappend ys $ring
            via3 $spinex($net) $ring
            hwire metal4 $spinex($net) [expr {$left - 0.73}] $ring 0.25
        }
        set ys [lsort -real $ys]
        vwire metal3 $spinex($net) [lindex $ys 0] [lindex $ys end] 0.25
    }
}

# Label a net on its track in a channel, at the first pin it has there.
proc label_on_track {net index} {
    global pins
    set y [track $index $net]
    foreach entry $pins {
        lassign $entry channel pinnet x
        if {$channel == $index && $pinnet eq $net} break
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal2
}

# Label each port on its spine, or on its first track where it has none.
# Bottom-plate nets are labelled by the array.
proc label_ports {ports} {
    global pins spinex seen
    foreach net $ports {
        if {[string match {b[12f][pn][12]} $net]} continue
        if {[info exists spinex($net)]} {
            set x $spinex($net)
            set y [track [lindex [dict get $seen $net] 0] $net]
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            label $net c metal3
        } else {
            label_on_track $net [lindex [dict get $seen $net] 0]
        }
    }
}

proc write_cell {name} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
}
