# ==========================================================================
# mdac_switches.tcl: switches of one 1.5-bit MDAC
# ==========================================================================
# Every terminal drops on metal3 to a metal2 track in the channel above its
# row. Nets that reach several channels climb on metal3 spines at the sides.
# The positive side is drawn left of the axis and the negative side is its
# mirror image on the right. Sizes are in um.

drc off
load mdac_switches

source [file join [file dirname [info script]] draw.tcl]

# differential pairs, placed as mirror images in each channel
set partners {
    vinp vinn outp outn sp sn b1p b1n b2p b2n bfp bfn gsp gsn gfp gfn
    rp1 rn1 rp1_b rn1_b rp2 rn2 rp2_b rn2_b
}

# ------------------------------------------------------------ transistor
# As the shared mos procedure, with two changes. Devices listed in mirrored
# take their gate contact left of centre and their body on the right ring,
# so the drops of the two sides are mirror images. At w = 0.5 the two via1
# pads of a single finger cannot sit side by side on the diffusion columns,
# so the gencell gets its gate contact on top only and terminal b drops
# below the diffusion.
set mirrored {
    mtn mfn msfn1 msfn0 ms2n ms1n mp2c mn2c mp1c mn1c mp2d mn2d mp1d mn1d
}
rename mos mos_standard
proc mos {channel name type w l nf x y gate a b body} {
    global pinout mirrored
    set side [expr {$name in $mirrored ? -1 : 1}]
    set narrow [expr {$w < 1 && $nf == 1}]
    set options [expr {$narrow ? {topc 1 botc 0} : {}}]
    lappend options [expr {$side > 0 ? "viagl" : "viagr"}] 100
    lassign [place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf $nf guard 1 {*}$options] x1 y1 x2 y2
    set cx    [expr {($x1 + $x2) / 2.0}]
    set cy    [expr {($y1 + $y2) / 2.0}]
    set step  [expr {$l + 0.29}]
    set left  [expr {$x1 - $pinout}]
    set right [expr {$x2 + $pinout}]
    set gatex [expr {$cx + $side * 0.2}]

    # source and drain straps
    if {$narrow} {
        set gatey [expr {$cy + ($type eq "nfet" ? 0.37 : 0.39)}]
        set viay  [expr {$gatey + 0.1}]
        set ya    [expr {$cy - 0.045}]
        set yb    [expr {$cy - 0.525}]
    } else {
        set gatey [expr {$cy + $w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
        set viay  [expr {$gatey + 0.045}]
        set ya    [expr {$cy - $w / 4.0}]
        set yb    [expr {$cy + $w / 4.0}]
    }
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
    set first [expr {$cx + (0.5 - $nf / 2.0) * $step}]
    set last  [expr {$cx + ($nf / 2.0 - 0.5) * $step}]
    hwire metal1 [expr {min($first - 0.145, $gatex - 0.13)}] [expr {max($last + 0.145, $gatex + 0.13)}] $gatey 0.115
    if {!$narrow} {
        set lowy [expr {2 * $cy - $gatey}]
        hwire metal1 [expr {$first - 0.2}] [expr {$last + 0.2}] $lowy 0.115
    }
    via1 $gatex $viay
    via2 $gatex $viay
    pin $channel $gate $gatex $viay

    # body on the metal1 of the guard-ring side away from the gate contact
    set inset [expr {$type eq "nfet" ? 0.21 : 0.265}]
    set ringx [expr {$side > 0 ? $x1 + $inset : $x2 - $inset}]
    set ringy [expr {$y2 - ($type eq "nfet" ? 0.235 : 0.29) - 0.3}]
    via1 $ringx $ringy
    via2 $ringx $ringy
    pin $channel $body $ringx $ringy
    return [list $x2 [expr {$y2 + 0.3}]]
}

# ------------------------------------------------------------------ lanes
# One metal2 track a net, in pin order after the nets listed in first. A
# differential pair whose positive pins all lie left of the axis and whose
# negative pins all lie right of it shares one track, split at the axis, so
# that both halves of the pair are exact mirror images.
proc lanes {index y0 {first {}}} {
    global pins channels pitch partners axis
    set nets {}
    set xs {}
    foreach entry $pins {
        lassign $entry channel net x
        if {$channel != $index} continue
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        dict lappend xs $net $x
    }
    set order {}
    foreach net $first {if {$net in $nets} {lappend order $net}}
    foreach net $nets {if {$net ni $order} {lappend order $net}}
    set tracks {}
    set y [expr {$y0 + 0.6}]
    foreach net $order {
        if {[dict exists $tracks $net]} continue
        lappend tracks $net $y
        set at [lsearch -exact $partners $net]
        if {$at >= 0} {
            set partner [lindex $partners [expr {$at ^ 1}]]
            if {[dict exists $xs $partner]} {
                set mine   [lsort -real [dict get $xs $net]]
                set theirs [lsort -real [dict get $xs $partner]]
                if {[lindex $mine end] < $axis - 0.5 && [lindex $theirs 0] > $axis + 0.5
                        || [lindex $theirs end] < $axis - 0.5 && [lindex $mine 0] > $axis + 0.5} {
                    lappend tracks $partner $y
                }
            }
        }
        set y [expr {$y + $pitch}]
    }
    lappend channels $index $tracks
    return [expr {$y + 0.4}]
}

# ---------------------------------------------------------------- devices
# name type w l nf gate a b body
# Every sampling switch is a 0.5 um unit, the Cf one two units in parallel,
# so the bottom plates of Cs and Cf see the same device. Negative-side
# devices swap their terminals, which makes their pins mirror images.
set signal {
    {mos ms1p  nfet 0.5 0.15 1 gsp  vinp b1p  vss}
    {mos ms2p  nfet 0.5 0.15 1 gsp  vinp b2p  vss}
    {mos msfp0 nfet 0.5 0.15 1 gsp  vinp bfp  vss}
    {mos msfp1 nfet 0.5 0.15 1 gsp  vinp bfp  vss}
    {mos mfp   nfet 1   0.15 1 gfp  outp bfp  vss}
    {mos mtp   nfet 2   0.15 1 gtop vcmi sp   vss}
    {mos mtn   nfet 2   0.15 1 gtop sn   vcmi vss}
    {mos mfn   nfet 1   0.15 1 gfn  bfn  outn vss}
    {mos msfn1 nfet 0.5 0.15 1 gsn  bfn  vinn vss}
    {mos msfn0 nfet 0.5 0.15 1 gsn  bfn  vinn vss}
    {mos ms2n  nfet 0.5 0.15 1 gsn  b2n  vinn vss}
    {mos ms1n  nfet 0.5 0.15 1 gsn  b1n  vinn vss}
}

set references {
    {mos mp1a nfet 0.5 0.15 1 rp1 vrefp b1p   vss}
    {mos mn1a nfet 3   0.15 1 rn1 vrefn b1p   vss}
    {mos mp2a nfet 0.5 0.15 1 rp2 vrefp b2p   vss}
    {mos mn2a nfet 3   0.15 1 rn2 vrefn b2p   vss}
    {mos mp2c nfet 3   0.15 1 rp2 b2n   vrefn vss}
    {mos mn2c nfet 0.5 0.15 1 rn2 b2n   vrefp vss}
    {mos mp1c nfet 3   0.15 1 rp1 b1n   vrefn vss}
    {mos mn1c nfet 0.5 0.15 1 rn1 b1n   vrefp vss}
}

set complements {
    {mos mp1b pfet 4 0.15 1 rp1_b vrefp b1p   vdd}
    {mos mn1b pfet 1 0.15 1 rn1_b vrefn b1p   vdd}
    {mos mp2b pfet 4 0.15 1 rp2_b vrefp b2p   vdd}
    {mos mn2b pfet 1 0.15 1 rn2_b vrefn b2p   vdd}
    {mos mp2d pfet 1 0.15 1 rp2_b b2n   vrefn vdd}
    {mos mn2d pfet 4 0.15 1 rn2_b b2n   vrefp vdd}
    {mos mp1d pfet 1 0.15 1 rp1_b b1n   vrefn vdd}
    {mos mn1d pfet 4 0.15 1 rn1_b b1n   vrefp vdd}
}

# ------------------------------------------------------------- placement
# Each row is centred on the axis before its channel is laid out. The
# sampling gates take the lowest tracks, because every fF on them lowers
# the boost.
set axis  0.0
set first {0 {gsp gfp gtop} 1 {} 2 {}}
set y 0.0
foreach devices [list $signal $references $complements] index {0 1 2} {
    set top [row $index $y $devices]
    set xs {}
    foreach name $instances($index) {
        lappend xs {*}[lmap corner {0 2} {lindex [bbox $name] $corner}]
    }
    set xs [lsort -real $xs]
    shiftrow $index [expr {$y - 0.1}] [expr {$top + 0.1}] [expr {$axis - ([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set y [expr {[lanes $index [expr {$top + 0.2}] [dict get $first $index]] + 0.5}]
}

# ----------------------------------------------------------------- wiring
# Drops from each pin to its track, then tracks and spines. Positive nets
# climb on the left and negative ones on the right.
set seen {}
foreach {index tracks} $channels {
    foreach {net y} $tracks {
        if {![dict exists $seen $net] || [lindex [dict get $seen $net] end] != $index} {dict lappend seen $net $index}
    }
}

set reach 0.0
foreach index {0 1 2} {
    foreach name $instances($index) {
        lassign [bbox $name] x1 y1 x2 y2
        set reach [expr {max($reach, abs($x1 - $axis), abs($x2 - $axis))}]
    }
}
foreach entry $pins {set reach [expr {max($reach, abs([lindex $entry 2] - $axis) + 0.2)}]}

set spinesides {
    left  {b1p b2p vrefp vss}
    right {b1n b2n vrefn vdd}
}
set spines {}
foreach {side nets} $spinesides {
    set direction [expr {$side eq "left" ? -1 : 1}]
    set index 0
    foreach net $nets {
        if {[llength [dict get $seen $net]] < 2} continue
        lappend spines $net
        set spinex($net) [expr {$axis + $direction * ($reach + 1.0 + $index * $spinepitch)}]
        incr index
    }
}

foreach entry $pins {
    lassign $entry channel net x y kind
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
    foreach {net y} $tracks {
        set xs [dict get $reached $net]
        set at [lsearch -exact $partners $net]
        set partner [lindex $partners [expr {$at ^ 1}]]
        if {$at >= 0 && [dict exists $reached $partner]} {
            foreach x [dict get $reached $partner] {lappend xs [expr {2 * $axis - $x}]}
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
        if {[dict exists $tracks $net]} {lappend ys [dict get $tracks $net]}
    }
    set ys [lsort -real $ys]
    vwire metal3 $spinex($net) [lindex $ys 0] [lindex $ys end] 0.25
}

# ------------------------------------------------------------------ ports
set ports {
    vinp vinn outp outn sp sn b1p b2p bfp b1n b2n bfn vcmi vrefp vrefn
    gsp gsn gfp gfn gtop rp1 rp1_b rn1 rn1_b rp2 rp2_b rn2 rn2_b vdd vss
}
foreach net $ports {
    if {[info exists spinex($net)]} {
        set x $spinex($net)
        set y [track [lindex [dict get $seen $net] 0] $net]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        label $net c metal3
    } else {
        label_on_track $net [lindex [dict get $seen $net] 0]
    }
}

# ------------------------------------------------------------------ write
write_cell mdac_switches
quit -noprompt
