# ==========================================================================
# comparator.tcl: stage and flash comparators, Lewis-Gray latch
# ==========================================================================
# The negative half (tailn, drainn, outn) lies left of the axis x = 0 and
# the positive half is its mirror image. Sizes are in um.

drc off

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- devices
# Input row units: a letter for A (xinp), B (xinn), C (xrefn) and D (xrefp)
set units {
    A {xinp  inp  tailn 1}
    B {xinn  inn  tailp 1}
    C {xrefn refn tailn 1.07}
    D {xrefp refp tailp 1.07}
}

set unitpitch 1.35
set gatenets  {inp inn refp refn}

# latch columns: inner (xlat, xload) and outer (xen, xres)
set inner 0.865
set outer 2.52

# heights of the rows and of the two cross-coupling links
set tailrise  0.3       ;# tail straps above and below the row centre
set enablebot 1.8       ;# bottom of the enable switch diffusion
set latchtop  7.8       ;# top of the latch and enable diffusions
set crossa    8.6
set crossb    9.3
set loadtop   11.1      ;# top of the pfet diffusions
set strobey   8.75      ;# strobe tap, trimmed for equal strobe coupling to outp and outn

# strobe buffer, in a row above the loads
set buffers {
    {xbuf1n nfet 0.42 0.15 latch    vss      strobe_b vss}
    {xbuf2n nfet 1.26 0.15 strobe_b vss      strobe   vss}
    {xbuf2p pfet 2.52 0.15 strobe_b strobe   vdd      vdd}
    {xbuf1p pfet 0.84 0.15 latch    strobe_b vdd      vdd}
}
set buffertracks {vss vdd strobe strobe_b latch}

# ------------------------------------------------------------ procedures
# Place a gencell with its diffusion centred on x and its top at top.
# Margin is the height of the gencell above the diffusion.
proc put {name device x top margin args} {
    lassign [place $name sky130_fd_pr__$device 0 0 {*}$args] x1 y1 x2 y2
    set dx [expr {round(($x - ($x1 + $x2) / 2.0) * 200) / 200.0}]
    set dy [expr {round(($top + $margin - $y2) * 200) / 200.0}]
    select cell $name
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]}
    select clear
}

# Tap bar, p type unless given n; the diffusion, li and metal1 run past
# the contact at the ends.
proc tapbar {x1 y1 x2 y2 {metal 0} {type p}} {
    set ex [expr {($x2 - $x1) > ($y2 - $y1) ? 1 : 0}]
    set ey [expr {1 - $ex}]
    set well [expr {$type eq "p" ? "psub" : "nsub"}]
    rect ${well}diffcont $x1 $y1 $x2 $y2
    rect ${well}diff [expr {$x1 - 0.12 * $ex}] [expr {$y1 - 0.12 * $ey}] [expr {$x2 + 0.12 * $ex}] [expr {$y2 + 0.12 * $ey}]
    rect locali      [expr {$x1 - 0.08 * $ex}] [expr {$y1 - 0.08 * $ey}] [expr {$x2 + 0.08 * $ex}] [expr {$y2 + 0.08 * $ey}]
    if {$metal} {
        rect viali $x1 $y1 $x2 $y2
        rect metal1 [expr {$x1 - 0.06 * $ex - 0.03 * $ey}] [expr {$y1 - 0.06 * $ey - 0.03 * $ex}] \
            [expr {$x2 + 0.06 * $ex + 0.03 * $ey}] [expr {$y2 + 0.06 * $ey + 0.03 * $ex}]
    }
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc portlabel {net layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c $layer
}

# Buffer finger with its own ring. Source and drain vias sit on the middle
# of the finger, because the quarter-width vias of mos crowd fingers this
# narrow. Returns the right edge and the pins, which all drop downwards.
proc finger {name type w l x y gate a b body} {
    global pinout
    lassign [place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf 1 guard 1 viagl 100] x1 y1 x2 y2
    set cx    [expr {($x1 + $x2) / 2.0}]
    set cy    [expr {($y1 + $y2) / 2.0}]
    set gatey [expr {$cy + $w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set lowy  [expr {2 * $cy - $gatey}]

    set column [expr {($l + 0.29) / 2.0}]
    set end    [expr {($x2 - $x1) / 2.0 + $pinout}]
    set found  {}
    foreach sign {-1 1} net [list $a $b] {
        set inner [expr {$cx + $sign * $column}]
        set outer [expr {$cx + $sign * $end}]
        rect metal1 [expr {$inner - 0.13}] [expr {$cy - 0.16}] [expr {$inner + 0.13}] [expr {$cy + 0.16}]
        rect metal2 [expr {$inner - 0.13}] [expr {$cy - 0.16}] [expr {$inner + 0.13}] [expr {$cy + 0.16}]
        rect via1   [expr {$inner - 0.13}] [expr {$cy - 0.13}] [expr {$inner + 0.13}] [expr {$cy + 0.13}]
        hwire metal2 $inner $outer $cy 0.16
        via2 $outer $cy
        lappend found [list $net $outer $cy]
    }

    # the kit's lone gate pad is below the metal1 area rule
    set gatex [expr {$cx + 0.2}]
    hwire metal1 [expr {$cx - 0.145}] [expr {$gatex + 0.13}] $gatey 0.115
    hwire metal1 [expr {$cx - 0.2}] [expr {$cx + 0.2}] $lowy 0.115
    stack $gatex [expr {$gatey + 0.045}]
    lappend found [list $gate $gatex [expr {$gatey + 0.045}]]

    set ringx [expr {$x1 + ($type eq "nfet" ? 0.21 : 0.265)}]
    set ringy [expr {$y2 - ($type eq "nfet" ? 0.235 : 0.29) - 0.3}]
    stack $ringx $ringy
    lappend found [list $body $ringx $ringy]
    return [list $x2 $found]
}

# ------------------------------------------------------------- input row
# Single fingers without rings of their own, in one row under one tap
# ring. Each drain lies on the outer side of its finger, the gate contact
# below and the source strap runs up into the top bar of the ring. The
# tail straps swap over at the axis, so that the upper strap is tailn on
# the left and tailp on the right and each tail is the mirror image of
# the other.
proc inputrow {order} {
    global units unitpitch gatenets tailrise
    set fingers [list {dummy vss vss 1}]
    foreach unit [split $order ""] {lappend fingers [dict get $units $unit]}
    lappend fingers {dummy vss vss 1}
    set count [llength $fingers]

    set drains {}
    set gates  {}
    foreach finger $fingers position [lsearch -all $fingers *] {
        lassign $finger device gate tail w
        set x     [expr {($position - ($count - 1) / 2.0) * $unitpitch}]
        set side  [expr {$x < 0 ? -1 : 1}]
        set name  $device$position
        set half  [expr {$w / 2.0}]
        set pady  [expr {-$half - 0.275}]
        put $name nfet_01v8 $x $half 0.13 w $w l 0.5 nf 1 guard 0 topc 0 botc 1
        set drain  [expr {$x + $side * 0.395}]
        set source [expr {$x - $side * 0.395}]
        if {$device eq "dummy"} {
            lappend ::sources $drain $source
            foreach strip [list $drain $source] {
                vwire metal1 $strip [expr {$pady - 0.115}] 1.0 0.115
            }
            rect metal1 [expr {$x - 0.51}] [expr {$pady - 0.115}] [expr {$x + 0.51}] -$half
            continue
        }
        vwire metal1 $source $half 1.0 0.115
        lappend ::sources $source
        set upper [expr {$x < 0 ? "tailn" : "tailp"}]
        set level [expr {$tail eq $upper ? $tailrise : -$tailrise}]
        via1 $drain $level
        lappend drains $drain $level
        stack $x [expr {$pady - 0.045}]
        lappend gates $gate $x [expr {$pady - 0.045}]
    }

    # Tail straps, each from the axis out to its last drain. Tailn steps
    # down on metal2 at the axis, and tailp passes over it on metal3. The
    # step runs on past the straps and is widened to give tailn as much
    # capacitance as the crossing gives tailp.
    set reach(upper) 0.07
    set reach(lower) 0.07
    foreach {drain level} $drains {
        set strap [expr {$level > 0 ? "upper" : "lower"}]
        set reach($strap) [expr {max($reach($strap), abs($drain) + 0.16)}]
    }
    set high $tailrise
    set low  [expr {-$tailrise}]
    hwire metal2 -$reach(upper) 0.07 $high 0.07
    hwire metal2 -0.07 $reach(lower) $low 0.07
    vwire metal2 0 -0.75 0.75 0.11
    hwire metal2 -$reach(lower) -0.45 $low 0.07
    hwire metal2 0.45 $reach(upper) $high 0.07
    vwire metal2 -0.45 $low -0.12 0.07
    vwire metal2 0.45 0.12 $high 0.07
    via2 -0.45 -0.12
    via2 0.45 0.12
    hwire metal3 -0.45 0.45 0 0.15

    # shared ring; its top bar takes the sources
    set left   [expr {-($count - 1) / 2.0 * $unitpitch - 0.94}]
    set right  [expr {-$left}]
    tapbar [expr {$left - 0.17}] -1.45 [expr {$left}] 1.105
    tapbar $right -1.45 [expr {$right + 0.17}] 1.105
    tapbar [expr {$left - 0.17}] -1.45 [expr {$right + 0.17}] -1.28
    tapbar [expr {$left - 0.17}] 0.935 [expr {$right + 0.17}] 1.105 1

    # Gate tracks under the ring. Every gate drop runs down to the lowest
    # track, so that each input sees the same metal3 and crossings.
    set bottom [expr {-1.95 - 0.6 * ([llength $gatenets] - 1)}]
    foreach net $gatenets index {0 1 2 3} {
        set y [expr {-1.95 - 0.6 * $index}]
        hwire metal2 [expr {$left + 0.6}] [expr {$right - 0.6}] $y 0.1
        set track($net) $y
    }
    foreach {net x pady} $gates {
        vwire metal3 $x [expr {$bottom - 0.2}] $pady 0.15
        via2 $x $track($net)
    }
    foreach net $gatenets {portlabel $net metal2 [expr {$left + 0.8}] $track($net)}
}

# ------------------------------------------------------------------ latch
# Enable switches and latch nfets hang from the top of their diffusions,
# over the top bar of the input ring. Loads and resets share one n-well
# with a tap bar above them.
proc latch {} {
    global inner outer tailrise enablebot latchtop crossa crossb loadtop strobey
    foreach side {-1 1} suffix {n p} {
        set xi [expr {$side * $inner}]
        set xo [expr {$side * $outer}]
        put xen$suffix  nfet_01v8 $xo $latchtop 0.46 w 6 l 0.15 nf 1 guard 0
        put xlat$suffix nfet_01v8 $xi $latchtop 0.46 w 3 l 0.5  nf 1 guard 0
        put xres$suffix  pfet_01v8 $xo $loadtop 0.31 w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1
        put xload$suffix pfet_01v8 $xi $loadtop 0.31 w 1   l 0.3  nf 1 guard 0 topc 0 botc 1

        # tail: from its strap over the input row to the enable source
        set strip [expr {$xo + $side * 0.22}]
        set jog   [expr {$side * 2.7}]
        stack $strip [expr {$enablebot + 0.3}]
        via2 $jog $tailrise
        vwire metal3 $jog $tailrise [expr {$enablebot + 0.5}] 0.15
        hwire metal3 $jog $strip [expr {$enablebot + 0.3}] 0.2

        # drain of the enable switch to the latch source
        hwire metal1 [expr {$xo - $side * 0.22}] [expr {$xi + $side * 0.395}] [expr {$latchtop - 1.5}] 0.115

        # output: latch drain, load drain and reset drain
        set latchout [expr {$xi - $side * 0.395}]
        set loadout  [expr {$xi - $side * 0.295}]
        set resetout [expr {$xo - $side * 0.22}]
        set riser    [expr {$xi - $side * 0.345}]
        via1 $latchout [expr {$latchtop - 0.2}]
        via1 $loadout  [expr {$loadtop - 0.25}]
        via1 $resetout [expr {$loadtop - 0.25}]
        vwire metal2 $riser [expr {$latchtop - 0.2}] [expr {$loadtop - 0.25}] 0.1
        hwire metal2 $resetout $loadout [expr {$loadtop - 0.25}] 0.1

        # gates of the latch and load, joined on metal1
        vwire metal1 $xi [expr {$latchtop + 0.16}] [expr {$loadtop - 1.205}] 0.115

        # strobe: enable gate up to the reset gate, then out to the side;
        # the unused lower pad is widened to the metal1 area rule
        vwire metal1 $xo [expr {$latchtop + 0.16}] [expr {$loadtop - 0.705}] 0.145
        hwire metal1 [expr {$xo - 0.2}] [expr {$xo + 0.2}] [expr {$enablebot - 0.275}] 0.115
        via1 $xo $strobey

        # sources of the pfets into the top of their rings
        foreach x [list [expr {$xo + $side * 0.22}] [expr {$xi + $side * 0.295}]] {
            vwire metal1 $x $loadtop [expr {$loadtop + 0.47}] 0.115
        }
    }
    set edge [expr {$outer + 0.665}]
    tapbar -$edge [expr {$loadtop + 0.4}] $edge [expr {$loadtop + 0.57}] 1 n
    rect nwell [expr {-$edge - 0.3}] [expr {$loadtop - 1.6}] [expr {$edge + 0.3}] [expr {$loadtop + 0.87}]

    # Cross coupling. Each gate leaves on a metal1 stub outwards and crosses
    # the axis on metal3 to the other riser, at a height of its own.
    foreach side {-1 1} level [list $crossa $crossb] {
        set gate  [expr {$side * ($inner + 0.35)}]
        set riser [expr {-$side * ($inner - 0.345)}]
        hwire metal1 [expr {$side * $inner}] [expr {$gate + $side * 0.13}] $level 0.16
        stack $gate $level
        via2 $riser $level
        hwire metal3 $gate $riser $level 0.15
    }
    foreach side {-1 1} net {outn outp} {
        portlabel $net metal2 [expr {$side * ($inner - 0.345)}] [expr {($crossb + $loadtop) / 2.0 - 0.3}]
    }
}

# ----------------------------------------------------------------- buffer
# The buffer row sits above a channel of its own. The vdd, strobe and vss
# verticals from below join it clear of the buffer drops, and the vss one
# also clear of the source straps of the input row.
proc buffer {} {
    global buffers buffertracks devgap loadtop
    set y0 [expr {$loadtop + 1.4}]
    foreach net $buffertracks {
        set track($net) $y0
        set y0 [expr {$y0 + 0.6}]
    }
    set rowy [expr {$y0 + 0.4}]

    # row, then centred on the axis
    set x 0.0
    set pins {}
    set names {}
    foreach device $buffers {
        lassign $device name type w l gate a b body
        lassign [finger $name $type $w $l $x $rowy $gate $a $b $body] right found
        lappend pins {*}$found
        lappend names $name
        set x [expr {$right + $devgap}]
    }
    set shift [expr {round(-($x - $devgap) / 2.0 * 200) / 200.0}]
    box [um -1000] [um [expr {$rowy - 0.3}]] [um 1000] [um [expr {$rowy + 10}]]
    select area
    move w [um [expr {abs($shift)}]]
    foreach name $names {
        select cell $name
        move w [um [expr {abs($shift)}]]
    }
    select clear
    set pins [lmap pin $pins {lassign $pin net x y; list $net [expr {$x + $shift}] $y}]

    # verticals from below, mirrored, each clear of the drops
    set risers {}
    foreach {net x from} [list vdd 1.7 [expr {$loadtop + 0.485}] strobe 3.92 $::strobey vss 5.0 1.02] {
        while 1 {
            set clear 1
            foreach pin $pins {
                lassign $pin pinnet px
                if {abs(abs($px) - $x) < 0.75 && $track($pinnet) < $track($net) + 0.75} {set clear 0}
            }
            if {$net eq "vss"} {
                foreach source $::sources {
                    if {abs(abs($source) - $x) < 0.4} {set clear 0}
                }
            }
            foreach riser $risers {
                if {abs(abs([lindex $riser 1]) - $x) < 0.75} {set clear 0}
            }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        foreach side {-1 1} {
            set vx [expr {$side * $x}]
            if {$net eq "strobe"} {
                hwire metal2 [expr {$side * $::outer}] $vx $from 0.1
                via2 $vx $from
            } else {
                stack $vx $from
            }
            vwire metal3 $vx $from $track($net) 0.15
            via2 $vx $track($net)
            lappend risers [list $net $vx]
        }
    }

    # drops and tracks
    foreach pin $pins {
        lassign $pin net x y
        vwire metal3 $x $track($net) $y 0.2
        via2 $x $track($net)
    }
    foreach net $buffertracks {
        set xs {}
        foreach pin [concat $pins $risers] {
            lassign $pin pinnet x
            if {$pinnet eq $net} {lappend xs $x}
        }
        set xs [lsort -real $xs]
        hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track($net) 0.1
    }
    foreach net {latch vdd vss} {
        foreach pin $pins {
            lassign $pin pinnet x
            if {$pinnet eq $net} break
        }
        portlabel $net metal2 $x $track($net)
    }
}

# ------------------------------------------------------------------ cell
proc comparator {cell order} {
    load $cell
    set ::sources {}
    inputrow $order
    latch
    buffer
    select top cell
    gds write build/layout/$cell.gds
}

# ------------------------------------------------------------------ cells
# The right half of each order is the mirror image of the left with A and
# B, C and D swapped, so that the tailp half is the image of the tailn
# half. A and B share the centroid on the axis, C and D lie half a pitch
# either side of it.
file mkdir build/layout
comparator comparator       ABBACDBAAB
comparator comparator_flash ABCDBABACDAB
quit -noprompt
