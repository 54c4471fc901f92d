# ==========================================================================
# bootstrap.tcl: gate booster for NMOS signal switches
# ==========================================================================
# One row of devices with the boost capacitor at its end. Every terminal
# drops on metal3 to a metal2 track in the channel above the row. Sizes are
# in um.

drc off
load bootstrap

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------ narrow transistor
# At w = 0.5 the two via1 pads of a single finger cannot sit side by side on
# the diffusion columns. The gencell then gets its gate contact on top only,
# and terminal b drops below the diffusion, where the bottom contact was.
rename mos mos_standard
proc mos {channel name type w l nf x y gate a b body} {
    if {$w >= 1 || $nf != 1} {
        return [mos_standard $channel $name $type $w $l $nf $x $y $gate $a $b $body]
    }
    global pinout
    lassign [place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf 1 guard 1 viagl 100 topc 1 botc 0] x1 y1 x2 y2
    set cx    [expr {($x1 + $x2) / 2.0}]
    set cy    [expr {($y1 + $y2) / 2.0}]
    set step  [expr {$l + 0.29}]
    set gatey [expr {$cy + ($type eq "nfet" ? 0.37 : 0.39)}]

    # source and drain straps
    set xa    [expr {$cx - $step / 2.0}]
    set xb    [expr {$cx + $step / 2.0}]
    set ya    [expr {$cy - 0.045}]
    set yb    [expr {$cy - 0.525}]
    set left  [expr {$x1 - $pinout}]
    set right [expr {$x2 + $pinout}]
    via1 $xa $ya
    via1 $xb $yb
    hwire metal2 $left [expr {$xa + 0.16}] $ya 0.16
    hwire metal2 [expr {$xb - 0.16}] $right $yb 0.16
    via2 $left $ya
    via2 $right $yb
    pin $channel $a $left $ya
    pin $channel $b $right $yb

    # gate strap
    set gatex [expr {$cx + 0.2}]
    hwire metal1 [expr {$cx - 0.145}] [expr {$gatex + 0.13}] $gatey 0.115
    via1 $gatex [expr {$gatey + 0.1}]
    via2 $gatex [expr {$gatey + 0.1}]
    pin $channel $gate $gatex [expr {$gatey + 0.1}]

    # body on the metal1 of the left guard-ring side
    set ringx [expr {$x1 + ($type eq "nfet" ? 0.21 : 0.265)}]
    set ringy [expr {$y2 - ($type eq "nfet" ? 0.235 : 0.29) - 0.3}]
    via1 $ringx $ringy
    via2 $ringx $ringy
    pin $channel $body $ringx $ringy
    return [list $x2 [expr {$y2 + 0.3}]]
}

# ---------------------------------------------------------------- devices
# name type w l nf gate a b body
# The devices on gate stand together next to the boost capacitor, and gate
# takes the lowest track, because every fF on it divides the boost.
set devices {
    {mos mbot   nfet 1   0.15 1 ph_b  bot   vss   vss}
    {mos mnon   nfet 1   0.15 1 ph    bot   ngate vss}
    {mos mnup   pfet 0.5 0.15 1 ph    ngate vdd   vdd}
    {mos moff   nfet 1   0.15 1 ph_b  vss   mid   vss}
    {mos mcas   nfet 1   0.15 1 vdd   mid   gate  vss}
    {mos msrc   nfet 1   0.15 1 gate  src   bot   vss}
    {mos mnhold nfet 0.5 0.15 1 gate  bot   ngate vss}
    {mos mch    pfet 1   0.15 1 gate  vdd   top   top}
    {mos mpass  pfet 1   0.15 1 ngate gate  top   top}
}

# ------------------------------------------------------------- placement
set top [row 0 0.0 $devices]
channel 0 [expr {$top + 0.2}] {top bot ngate src mid ph ph_b vdd vss}

# The boost capacitor stands at the end of the row beside the channel, so
# the row's drops stay short. Its top plate is reached on metal4 from a
# via stack 1.5 um clear of the bottom plate, and the bot track runs under
# the plate to the bottom-plate strip on its far side.
set right [lindex [bbox mpass] 2]
set topy  [track 0 top]
set boty  [track 0 bot]
lassign [place cb sky130_fd_pr__cap_mim_m3_1 [expr {$right + 3.5}] [expr {$topy - 2.0}] w 10 l 10] capx1 capy1 capx2 capy2
set stackx [expr {$capx1 - 1.5}]
via2 $stackx $topy
via3 $stackx $topy
rect metal3 [expr {$stackx - 0.25}] [expr {$topy - 0.3}] [expr {$stackx + 0.25}] [expr {$topy + 0.3}]
hwire metal4 [expr {$stackx - 0.2}] [expr {$capx1 + 1.2}] $topy 0.2
pin 0 top $stackx $topy none
pin 0 bot [expr {$capx2 - 0.4}] $boty none
via2 [expr {$capx2 - 0.4}] $boty

# ----------------------------------------------------------------- wiring
foreach entry $pins {
    lassign $entry channel net x y kind
    if {$kind eq "none"} continue
    set landing [track $channel $net]
    vwire metal3 $x $y $landing 0.2
    via2 $x $landing
}

foreach {index tracks} $channels {
    foreach {net y} $tracks {
        set xs {}
        foreach entry $pins {
            lassign $entry channel pinnet x
            if {$channel == $index && $pinnet eq $net} {lappend xs $x}
        }
        set xs [lsort -real $xs]
        hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $y 0.2
    }
}

# ------------------------------------------------------------------ ports
foreach net {src gate ph ph_b vdd vss} {
    label_on_track $net 0
}

# ------------------------------------------------------------------ write
write_cell bootstrap
quit -noprompt
