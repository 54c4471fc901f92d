# ==========================================================================
# core12.tcl: OTA 1, CMFB and stage 1-2 capacitor arrays
# ==========================================================================
# Every terminal drops on metal3 to a metal2 track in the channel above its
# row. Nets that reach several channels climb on metal3 spines at the sides.
# Sizes are in um.

drc off
load core12

source [file join [file dirname [info script]] draw.tcl]

# differential pairs, placed as mirror images in each channel
set partners {outp outn xp xn stp stn lp ln cfp cfn ctp ctn rap ran rbp rbn d2b d2a db1 da1 sp1 sn1 sp2 sn2}

# ---------------------------------------------------------------- devices
# Sink, steered and load units are single-finger gencells with a tied-off
# dummy at each end. The sink order gives ska and skb (A, B) one centroid
# and stp and stn (C, D) another, 0.1 of a unit off the row centre. Input
# pairs are ABBA halves.
set sinks [unitrow sink nfet 6 2 DBCACABDADBCACBDBDCA {A xn B xp C stp D stn} vbn vss]

# name type w l nf gate a b body
set steering {
    {mos mncp  nfet 6.5 0.8  4 vbnc    cfp   outp  vss}
    {mos mofp  nfet 4   0.15 1 steer   xp    cfp   vss}
    {mos msfp  nfet 4   0.15 1 steer   stp   xp    vss}
    {mos mstp2 nfet 4   0.15 1 steer_b stp   tailn vss}
    {mos mxp   nfet 1   0.15 1 steer_b xp    tailn vss}
    {mos motp  nfet 4   0.15 1 steer_b d2b   ctp   vss}
    {mos mntp  nfet 6.5 0.8  4 vbnt    ctp   outp  vss}
    {mos m2a0  nfet 5   0.5  2 sn2     tailn d2a   vss}
    {mos m2b0  nfet 5   0.5  2 sp2     tailn d2b   vss}
    {window}
    {mos m2b1  nfet 5   0.5  2 sp2     tailn d2b   vss}
    {mos m2a1  nfet 5   0.5  2 sn2     tailn d2a   vss}
    {mos mntn  nfet 6.5 0.8  4 vbnt    ctn   outn  vss}
    {mos motn  nfet 4   0.15 1 steer_b d2a   ctn   vss}
    {mos mxn   nfet 1   0.15 1 steer_b xn    tailn vss}
    {mos mstn2 nfet 4   0.15 1 steer_b stn   tailn vss}
    {mos msfn  nfet 4   0.15 1 steer   stn   xn    vss}
    {mos mofn  nfet 4   0.15 1 steer   xn    cfn   vss}
    {mos mncn  nfet 6.5 0.8  4 vbnc    cfn   outn  vss}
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

set loads [unitrow load pfet 4.8 0.5 PNNPPNNPPNNPPNNPPNNP {P lp N ln} cmfb_in vdd]

set pairs {
    {mos mtail0 pfet 4.8 1    10 vbp  vdd   tailp vdd}
    {mos mlkp   pfet 5   1    16 vbpc lp    outp  vdd}
    {mos mpca   pfet 5   0.25 8  vss  da1   xn    da1}
    {mos m1a0   pfet 5   0.35 4  sn1  tailp da1   tailp}
    {mos m1b0   pfet 5   0.35 4  sp1  tailp db1   tailp}
    {window}
    {mos m1b1   pfet 5   0.35 4  sp1  tailp db1   tailp}
    {mos m1a1   pfet 5   0.35 4  sn1  tailp da1   tailp}
    {mos mpcb   pfet 5   0.25 8  vss  db1   xp    db1}
    {mos mlkn   pfet 5   1    16 vbpc ln    outn  vdd}
    {mos mtail1 pfet 4.8 1    10 vbp  vdd   tailp vdd}
}

# ------------------------------------------------------------- placement
set y [place_core_rows [list $sinks $switches $cmfbcaps $loads $steering $pairs]]

# ------------------------------------------------------------ unit array
# 14 x 4 units of 5 x 5 um. Columns 1-12 of rows 1 and 2 are active, the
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
set sumnets  {sp1 sp2 sn2 sn1}
set sumpitch 1.6    ;# wide, because every fF here lowers the feedback factor
set gapm     [expr {2 * $margin + 0.4 + 5 * $sumpitch}]
set arrayw   [expr {14 * $unitw + 12 * $colgap + $midgap}]
set ax0      [expr {$axis - $arrayw / 2.0}]
set ay0      [expr {$y + 1.0 + 8 * $bpitch + 1.0}]

proc unitx {column} {
    global ax0 unitw colgap midgap
    set x [expr {$ax0 + $column * ($unitw + $colgap)}]
    if {$column >= 7} {set x [expr {$x + $midgap - $colgap}]}
    return $x
}
proc unity {row} {
    global ay0 unith rowgap gapm
    set y [expr {$ay0 + $row * ($unith + $rowgap)}]
    if {$row >= 2} {set y [expr {$y + $gapm - $rowgap}]}
    return $y
}
proc side {column} {expr {$column >= 7 ? -1 : 1}}
proc unitcx {column} {global unitw; expr {[unitx $column] + $unitw / 2.0}}
proc unitcy {row}    {global unith; expr {[unity $row] + $unith / 2.0}}

for {set column 0} {$column < 14} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        place cu${column}_$row sky130_fd_pr__cap_mim_m3_1 [unitx $column] [unity $row] w 5 l 5
        if {$column >= 7} {
            select cell cu${column}_$row
            sideways
            select clear
        }
    }
}

# Top-plate net of each active column, and the bottom-plate nets of its
# row 1 and row 2 units. Stage 1 (A sp1, B sn1) has four columns a side,
# stage 2 (C sp2, D sn2) two. Each row holds equal Cs and Cf of every side.
set topnets {A sp1 B sn1 C sp2 D sn2}
set columns [split "ABCDABBADCBA" ""]
set bottoms {
    1 {b1p1 bfp1}  2 {b1n1 bfn1}  3 {b1p2 bfp2}  4 {b1n2 bfn2}  5 {bfp1 b2p1}  6 {bfn1 b2n1}
    7 {bfn1 b2n1}  8 {bfp1 b2p1}  9 {bfn2 b2n2} 10 {bfp2 b2p2} 11 {b1n1 bfn1} 12 {b1p1 bfp1}
}

# One summing track per net between the active rows, with a vss shield
# along each row. Every track spans all active columns, so each row couples
# to it through equal Cs and Cf. No wire of the array's bottom plates
# enters this gap.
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
for {set column 1} {$column <= 12} {incr column} {
    set mirror  [side $column]
    set cx      [unitcx $column]
    set net     [dict get $topnets [lindex $columns [expr {$column - 1}]]]
    set topx    [expr {$cx - $mirror * 0.73}]
    set bottomx [expr {$cx + $mirror * 2.15}]
    foreach row {1 2} toward {1 -1} bottom [dict get $bottoms $column] {
        set cy [unitcy $row]
        rect metal4 [expr {$topx - 0.5}] [expr {$cy + $toward * 2.0}] [expr {$topx + 0.5}] [expr {$sumy($net) + $toward * 0.2}]
        via3 $topx $sumy($net)
        via2 $bottomx $cy
        vwire metal2 $bottomx $cy $busy($bottom,$row) 0.15
        via1 $bottomx $busy($bottom,$row)
        dict lappend busx $bottom,$row $bottomx
    }
}

foreach net $sumnets {
    hwire metal3 [unitx 1] [expr {[unitx 12] + $unitw}] $sumy($net) 0.2
}
foreach yline $shields {
    hwire metal3 [expr {[unitcx 0] - 1.0}] [expr {[unitcx 13] + 1.0}] $yline 0.2
}

# exits run down from the summing tracks to the OTA channels
foreach entry $pins {
    lassign $entry channel net x y kind
    if {$kind ne "above"} continue
    set landing [track $channel $net]
    via3 $x $sumy($net)
    vwire metal4 $x $landing $sumy($net) 0.2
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
for {set column 0} {$column < 13} {incr column} {
    set x [expr {([unitx $column] + $unitw + [unitx [expr {$column + 1}]]) / 2.0}]
    foreach offset [expr {$column == 6 ? {-2.5 2.5} : 0.0}] {
        vwire metal4 [expr {$x + $offset}] [unity 1] [lindex $shields 0] 0.2
        vwire metal4 [expr {$x + $offset}] [lindex $shields 1] [unitcy 3] 0.2
        foreach yline $shields {via3 [expr {$x + $offset}] $yline}
    }
}

# dummy ring: a metal4 bar shorts each dummy, and bars and side columns
# join the ring
set left  [unitcx 0]
set right [unitcx 13]
hwire metal4 [expr {$left - 2.5}] [expr {$right + 2.5}] [unitcy 3] 0.5
hwire metal4 [expr {$left - 2.5}] [expr {[unitcx 6] + 3.2}] [unitcy 0] 0.5
hwire metal4 [expr {[unitcx 7] - 3.2}] [expr {$right + 2.5}] [unitcy 0] 0.5
hwire metal3 [unitcx 6] [unitcx 7] [unitcy 0] 1.0
foreach column {0 13} {
    set mirror [side $column]
    set cx     [unitcx $column]
    vwire metal4 [expr {$cx - $mirror * 0.73}] [unitcy 0] [unitcy 3] 0.5
    foreach yline $shields {via3 [expr {$cx - $mirror * 0.73}] $yline}
    foreach row {1 2} {
        hwire metal4 [expr {$cx - $mirror * 2.5}] [expr {$cx + $mirror * 3.2}] [unitcy $row] 0.5
    }
}

# ------------------------------------------------------------ offset trim
# Each trim plate sits at one end of the summing tracks, between the
# shields, with trimp at the left end of sp1 (the lowest track) and trimn
# at the right end of sn1 (the highest). The two are point images about
# the array centre, as the tracks are. The top plate joins the end of its
# track on metal4, so the summing node gains almost no wire. The kit draws
# the 2 x 2 um plate on 3.86 x 2.4 um of metal3.
foreach {net sum mirror} {trimp sp1 1 trimn sn1 -1} {
    set trackend [expr {$axis - $mirror * ($arrayw / 2.0 - $unitw - $colgap)}]
    set shield   [lindex $shields [expr {$mirror < 0}]]
    set cx       [expr {$trackend - $mirror * ($margin + 1.93)}]
    set cy       [expr {$shield + $mirror * ($margin + 1.4)}]
    place c$net sky130_fd_pr__cap_mim_m3_1 [expr {$cx - 1.93}] [expr {$cy - 1.2}] w 2 l 2
    if {$mirror > 0} {
        select cell c$net
        sideways
        select clear
    }

    set topx [expr {$cx + $mirror * 0.73}]
    set viax [expr {$trackend + $mirror * 0.2}]
    via3 $viax $sumy($sum)
    rect metal4 [expr {$topx - 1.0}] $cy [expr {$topx + 1.0}] [expr {$sumy($sum) - $mirror * 0.2}]
    hwire metal4 $topx [expr {$viax + $mirror * 0.2}] $sumy($sum) 0.2

    # Bottom plate out under the dummy column. It crosses the Cf links on
    # metal4, which halves its coupling to them.
    set stepx  [expr {$axis - $mirror * ($arrayw / 2.0 - 1.1)}]
    set labelx [expr {$axis - $mirror * ($arrayw / 2.0 + 0.6 + 3 * $bpitch)}]
    hwire metal3 $stepx [expr {$cx - $mirror * 1.63}] $cy 0.2
    via3 $stepx $cy
    hwire metal4 $labelx $stepx $cy 0.2
    rect metal4 [expr {$labelx - 0.2}] [expr {$cy - 0.2}] [expr {$labelx + 0.2}] [expr {$cy + 0.2}]
    label $net c metal4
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
write_cell core12
quit -noprompt
