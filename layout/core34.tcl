# ==========================================================================
# core34.tcl: OTA 2, CMFB and stage 3-4 capacitor arrays
# ==========================================================================
# Every terminal drops on metal3 to a metal2 track in the channel above its
# row. Nets that reach several channels climb on metal3 spines at the sides.
# Sizes are in um.

drc off
load core34

source [file join [file dirname [info script]] draw.tcl]

# differential pairs, placed as mirror images in each channel
set partners {outp outn xp xn stp stn lp ln cfp cfn ctp ctn rap ran rbp rbn d2b d2a db1 da1 sp1 sn1 sp2 sn2}

# ---------------------------------------------------------------- devices
# Sink, steered and load units are single-finger gencells with a tied-off
# dummy at each end. The sink order gives ska and skb (A, B) one centroid
# and stp and stn (C, D) another, each 0.17 of a unit off the row centre.
# Input pairs are ABBA halves. Widths are those of OTA 1 times 0.6.
set sinks [unitrow sink nfet 6 2 ACBDBADCDCBA {A xn B xp C stp D stn} vbn vss]

# name type w l nf gate a b body
set steering {
    {mos mncp  nfet 3.9 0.8  4 vbnc    cfp   outp  vss}
    {mos mofp  nfet 2.4 0.15 1 steer   xp    cfp   vss}
    {mos msfp  nfet 2.4 0.15 1 steer   stp   xp    vss}
    {mos mstp2 nfet 2.4 0.15 1 steer_b stp   tailn vss}
    {mos mxp   nfet 0.6 0.15 1 steer_b xp    tailn vss}
    {mos motp  nfet 2.4 0.15 1 steer_b d2b   ctp   vss}
    {mos mntp  nfet 3.9 0.8  4 vbnt    ctp   outp  vss}
    {mos m2a0  nfet 3   0.5  2 sn2     tailn d2a   vss}
    {mos m2b0  nfet 3   0.5  2 sp2     tailn d2b   vss}
    {window}
    {mos m2b1  nfet 3   0.5  2 sp2     tailn d2b   vss}
    {mos m2a1  nfet 3   0.5  2 sn2     tailn d2a   vss}
    {mos mntn  nfet 3.9 0.8  4 vbnt    ctn   outn  vss}
    {mos motn  nfet 2.4 0.15 1 steer_b d2a   ctn   vss}
    {mos mxn   nfet 0.6 0.15 1 steer_b xn    tailn vss}
    {mos mstn2 nfet 2.4 0.15 1 steer_b stn   tailn vss}
    {mos msfn  nfet 2.4 0.15 1 steer   stn   xn    vss}
    {mos mofn  nfet 2.4 0.15 1 steer   xn    cfn   vss}
    {mos mncn  nfet 3.9 0.8  4 vbnc    cfn   outn  vss}
}

# CMFB transmission gates of sets a and b: nfet w and fingers, pfet fingers.
# Gates on the positive side go left, on the negative side right.
set gates {}
foreach {group phase} {a phi1l b phi2l} {
    set on  $phase
    set off ${phase}_b
    foreach {name out node ngate pgate nw nnf pnf} [list \
            op outp       r${group}p $on  $off 4 2 4 \
            on outn       r${group}n $on  $off 4 2 4 \
            c  cmfb_out   r${group}c $on  $off 2 1 1 \
            rp vcm        r${group}p $off $on  2 1 1 \
            rn vcm        r${group}n $off $on  2 1 1 \
            rc vbias_cmfb r${group}c $off $on  2 1 1] {
        dict set gates m$group${name}n [list mos m$group${name}n nfet $nw 0.15 $nnf $ngate $out $node vss]
        dict set gates m$group${name}p [list mos m$group${name}p pfet 4   0.15 $pnf $pgate $out $node vdd]
    }
}
set switches [lmap name {
    maopn maopp mbopn mbopp marpn marpp mbrpn mbrpp
    macn  macp  marcn marcp mbcn  mbcp  mbrcn mbrcp
    mbrnp mbrnn marnp marnn mbonp mbonn maonp maonn
} {dict get $gates $name}]

set cmfbcaps {
    {mim csp 10.15 10.15 cmfb_out outp}
    {mim cap 7.13  7.13  rac      rap}
    {mim cbp 7.13  7.13  rbc      rbp}
    {mim cbn 7.13  7.13  rbc      rbn}
    {mim can 7.13  7.13  rac      ran}
    {mim csn 10.15 10.15 cmfb_out outn}
}

set loads [unitrow load pfet 4.8 0.5 PNNPPNNPPNNP {P lp N ln} cmfb_in vdd]

set pairs {
    {mos mtail0 pfet 4.8 1    6  vbp  vdd   tailp vdd}
    {mos mlkp   pfet 6   1    8  vbpc lp    outp  vdd}
    {mos mpca   pfet 3   0.25 8  vss  da1   xn    da1}
    {mos m1a0   pfet 3   0.35 4  sn1  tailp da1   tailp}
    {mos m1b0   pfet 3   0.35 4  sp1  tailp db1   tailp}
    {window}
    {mos m1b1   pfet 3   0.35 4  sp1  tailp db1   tailp}
    {mos m1a1   pfet 3   0.35 4  sn1  tailp da1   tailp}
    {mos mpcb   pfet 3   0.25 8  vss  db1   xp    db1}
    {mos mlkn   pfet 6   1    8  vbpc ln    outn  vdd}
    {mos mtail1 pfet 4.8 1    6  vbp  vdd   tailp vdd}
}

# ------------------------------------------------------------- placement
set y [place_core_rows [list $sinks $switches $cmfbcaps $loads $steering $pairs]]

# --------------------------------------------------------- narrow fingers
# A single finger under 0.92 um wide gets its source and drain pads closer
# than the metal2 spacing. Its straps are redrawn at mid-height, with the
# pads 0.01 um further out.
proc restrap {name l} {
    global pinout
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set xa [expr {$cx - ($l + 0.29) / 2.0 - 0.01}]
    set xb [expr {$cx + ($l + 0.29) / 2.0 + 0.01}]
    box [um [expr {$xa - 0.2}]] [um [expr {$cy - 0.4}]] [um [expr {$xb + 0.2}]] [um [expr {$cy + 0.4}]]
    erase via1
    erase metal1
    box [um [expr {$x1 - $pinout + 0.2}]] [um [expr {$cy - 0.4}]] [um [expr {$x2 + $pinout - 0.2}]] [um [expr {$cy + 0.4}]]
    erase metal2
    via1 $xa $cy
    via1 $xb $cy
    hwire metal2 [expr {$x1 - $pinout}] [expr {$xa + 0.15}] $cy 0.16
    hwire metal2 [expr {$xb - 0.15}] [expr {$x2 + $pinout}] $cy 0.16
}
restrap mxp 0.15
restrap mxn 0.15

# ------------------------------------------------------------ unit array
# 10 x 4 units of 5 x 5 um. Columns 1-8 of rows 1 and 2 are active, the
# rest is a ring of dummies with both plates on vss. Columns right of the
# vertical axis are mirrored, and row 2 is wired as the mirror image of
# row 1, so every unit sees the same wires around it.
set unitw    6.86
set unith    5.4
set colgap   2.0
set midgap   6.0    ;# central column gap carries the four exits on metal4
set rowgap   2.0
set bpitch   0.8    ;# bottom-plate bus pitch
set margin   1.45   ;# unrelated metal3 keeps 1.2 um from a bottom plate
set sumnets  {sp2 sp1 sn1 sn2}
set sumpitch 1.6    ;# wide, because every fF here lowers the feedback factor
set gapm     [expr {2 * $margin + 0.4 + 5 * $sumpitch}]
set half     5      ;# columns left of the axis
set arrayw   [expr {2 * $half * $unitw + (2 * $half - 2) * $colgap + $midgap}]
set ax0      [expr {$axis - $arrayw / 2.0}]
set ay0      [expr {$y + 1.0 + 8 * $bpitch + 1.0}]

proc unitx {column} {
    global ax0 unitw colgap midgap half
    set x [expr {$ax0 + $column * ($unitw + $colgap)}]
    if {$column >= $half} {set x [expr {$x + $midgap - $colgap}]}
    return $x
}
proc unity {row} {
    global ay0 unith rowgap gapm
    set y [expr {$ay0 + $row * ($unith + $rowgap)}]
    if {$row >= 2} {set y [expr {$y + $gapm - $rowgap}]}
    return $y
}
proc side {column} {global half; expr {$column >= $half ? -1 : 1}}
proc unitcx {column} {global unitw; expr {[unitx $column] + $unitw / 2.0}}
proc unitcy {row}    {global unith; expr {[unity $row] + $unith / 2.0}}

for {set column 0} {$column < 2 * $half} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        place cu${column}_$row sky130_fd_pr__cap_mim_m3_1 [unitx $column] [unity $row] w 5 l 5
        if {$column >= $half} {
            select cell cu${column}_$row
            sideways
            select clear
        }
    }
}

# Top-plate net of each active column, and the bottom-plate nets of its
# row 1 and row 2 units. Each stage side (A sp1, B sn1, C sp2, D sn2) has
# two mirrored columns, and each row holds one Cs and one Cf of every side.
# Stage 3 takes the two middle columns, which keeps its summing node short.
set topnets {A sp1 B sn1 C sp2 D sn2}
set columns [split "DCBAABCD" ""]
set bottoms {
    1 {b1n2 bfn2}  2 {b1p2 bfp2}  3 {b1n1 bfn1}  4 {b1p1 bfp1}
    5 {bfp1 b2p1}  6 {bfn1 b2n1}  7 {bfp2 b2p2}  8 {bfn2 b2n2}
}

# One summing track per net between the active rows, with a vss shield
# along each row. The two tracks of a stage span the columns of both its
# nets and no others, so they load their sides alike. Each row holds one Cs
# and one Cf of every side as mirror images, which couple to a track alike.
# No bottom-plate wire enters this gap.
set shields [list [expr {[unity 1] + $unith + $margin + 0.2}] [expr {[unity 2] - $margin - 0.2}]]
foreach net $sumnets index {1 2 3 4} {
    set sumy($net) [expr {[lindex $shields 0] + $index * $sumpitch}]
}

# row 1 bottom plates leave downwards, row 2 upwards
set below {bfp1 bfn1 bfp2 bfn2 b1p1 b1n1 b1p2 b1n2}
set above {bfp1 bfn1 bfp2 bfn2 b2p1 b2n1 b2p2 b2n2}
foreach net $below index {0 1 2 3 4 5 6 7} {
    set busy($net,1) [expr {[unity 0] - 1.0 - $index * $bpitch}]
}
foreach net $above index {0 1 2 3 4 5 6 7} {
    set busy($net,2) [expr {[unity 3] + $unith + 1.0 + $index * $bpitch}]
}

set busx [dict create]
set sumx [dict create]
for {set column 1} {$column <= 2 * $half - 2} {incr column} {
    set mirror  [side $column]
    set cx      [unitcx $column]
    set net     [dict get $topnets [lindex $columns [expr {$column - 1}]]]
    set topx    [expr {$cx - $mirror * 0.73}]
    set bottomx [expr {$cx + $mirror * 2.15}]
    foreach row {1 2} toward {1 -1} bottom [dict get $bottoms $column] {
        set cy [unitcy $row]
        rect metal4 [expr {$topx - 0.5}] [expr {$cy + $toward * 2.0}] [expr {$topx + 0.5}] [expr {$sumy($net) + $toward * 0.2}]
        via3 $topx $sumy($net)
        dict lappend sumx $net $topx
        via2 $bottomx $cy
        vwire metal2 $bottomx $cy $busy($bottom,$row) 0.15
        via1 $bottomx $busy($bottom,$row)
        dict lappend busx $bottom,$row $bottomx
    }
}

dict for {net xs} $sumx {
    set partner [lindex $partners [expr {[lsearch -exact $partners $net] ^ 1}]]
    set xs [lsort -real [concat $xs [dict get $sumx $partner]]]
    hwire metal3 [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}] $sumy($net) 0.2
}
foreach yline $shields {
    hwire metal3 [expr {[unitcx 0] - 1.0}] [expr {[unitcx [expr {2 * $half - 1}]] + 1.0}] $yline 0.2
}

# Exits run down from the summing tracks to the OTA channels. Each rises to
# the higher track of its pair, so both exits of a pair carry the same wire.
foreach entry $pins {
    lassign $entry channel net x y kind
    if {$kind ne "above"} continue
    set landing [track $channel $net]
    set partner [lindex $partners [expr {[lsearch -exact $partners $net] ^ 1}]]
    via3 $x $sumy($net)
    vwire metal4 $x $landing [expr {max($sumy($net), $sumy($partner)) + 0.2}] 0.2
    via3 $x $landing
    via2 $x $landing
    rect metal3 [expr {$x - 0.25}] [expr {$landing - 0.25}] [expr {$x + 0.25}] [expr {$landing + 0.25}]
}

# Bottom-plate buses. The Cf buses above and below the array are joined
# outside the ring, positive side on the left and negative on the right.
set links {bfp1 -1 bfp2 -2 bfn1 1 bfn2 2}
set labelled {}
dict for {key xs} $busx {
    lassign [split $key ,] net row
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {[dict exists $links $net]} {
        set slot [dict get $links $net]
        set linkx [expr {$slot < 0 ? $ax0 - 0.6 + $slot * $bpitch : $ax0 + $arrayw + 0.6 + $slot * $bpitch}]
        if {$slot < 0} {set x1 [expr {$linkx - 0.2}]} else {set x2 [expr {$linkx + 0.2}]}
        if {$row == 1} {
            vwire metal2 $linkx $busy($net,1) $busy($net,2) 0.15
            via1 $linkx $busy($net,1)
            via1 $linkx $busy($net,2)
        }
    }
    hwire metal1 $x1 $x2 $busy($net,$row) 0.2
    if {[lsearch $labelled $net] < 0} {
        lappend labelled $net
        rect metal1 [lindex $xs 0] [expr {$busy($net,$row) - 0.2}] [expr {[lindex $xs 0] + 0.4}] [expr {$busy($net,$row) + 0.2}]
        label $net c metal1
    }
}

# vss lines on metal4 in the column gaps keep each top plate from the
# bottom-plate strip of the next column. They end on the top dummy bar,
# and stop at the shields, so none crosses the summing tracks.
for {set column 0} {$column < 2 * $half - 1} {incr column} {
    set x [expr {([unitx $column] + $unitw + [unitx [expr {$column + 1}]]) / 2.0}]
    foreach offset [expr {$column == $half - 1 ? {-2.5 2.5} : 0.0}] {
        vwire metal4 [expr {$x + $offset}] [unity 1] [lindex $shields 0] 0.2
        vwire metal4 [expr {$x + $offset}] [lindex $shields 1] [unitcy 3] 0.2
        foreach yline $shields {via3 [expr {$x + $offset}] $yline}
    }
}

# dummy ring: a metal4 bar shorts each dummy, and bars and side columns
# join the ring
set left  [unitcx 0]
set right [unitcx [expr {2 * $half - 1}]]
hwire metal4 [expr {$left - 2.5}] [expr {$right + 2.5}] [unitcy 3] 0.5
hwire metal4 [expr {$left - 2.5}] [expr {[unitcx [expr {$half - 1}]] + 3.2}] [unitcy 0] 0.5
hwire metal4 [expr {[unitcx $half] - 3.2}] [expr {$right + 2.5}] [unitcy 0] 0.5
hwire metal3 [unitcx [expr {$half - 1}]] [unitcx $half] [unitcy 0] 1.0
foreach column [list 0 [expr {2 * $half - 1}]] {
    set mirror [side $column]
    set cx     [unitcx $column]
    vwire metal4 [expr {$cx - $mirror * 0.73}] [unitcy 0] [unitcy 3] 0.5
    foreach yline $shields {via3 [expr {$cx - $mirror * 0.73}] $yline}
    foreach row {1 2} {
        hwire metal4 [expr {$cx - $mirror * 2.5}] [expr {$cx + $mirror * 3.2}] [unitcy $row] 0.5
    }
}

# ----------------------------------------------------------------- wiring
set spinesides {
    left  {xp stp lp outp rap rbp vss rac cmfb_out rbc}
    right {xn stn ln outn ran rbn vdd}
}
core_wiring $spinesides

# ------------------------------------------------------------------ ports
set ports {
    sp1 sn1 b1p1 b2p1 bfp1 b1n1 b2n1 bfn1 sp2 sn2 b1p2 b2p2 bfp2 b1n2 b2n2 bfn2
    outp outn cmfb_in cmfb_out steer steer_b phi1l phi1l_b phi2l phi2l_b vcm vbias_cmfb
    vbp vbpc vbn vbnc vbnt vdd vss
}
label_ports $ports

# ------------------------------------------------------------------ write
write_cell core34
quit -noprompt
