# ------------------------------------------------------------------------------
# droop_path.tcl        Magic layout of the droop path
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# W and L in um, NG fingers, drawn as PIECES parallel devices of NG/PIECES
# fingers each. The pieces of the input pair are interleaved A B B A.
#                  kind   W      L      NG    PIECES
set size(mnr)     {nmos   0.5    16     1     1}
set size(mpb)     {pmos   0.5    0.5    1     1}
set size(mpn)     {pmos   0.5    0.5    1     1}
set size(mnt)     {nmos   1      1      1     1}
set size(mcr)     {pmos   0.3    0.6    1     1}
set size(mnc)     {nmos   2      1      2     1}
set size(mt)      {nmos   9      1      9     1}
set size(min)     {nmos   16     0.5    4     4}
set size(mla)     {pmos   4.5    0.5    9     1}
set size(mca)     {pmos   0.9    0.3    3     1}
set size(mcl)     {pmos   0.3    0.13   1     1}
set size(mma)     {nmos   0.3    0.8    1     1}
set size(mht)     {nmos   1.5    3      1     1}
set size(mhb)     {nmos   0.3    0.13   1     1}
set size(m2p)     {pmos   0.15   0.13   1     1}
set size(m2n)     {nmos   0.3    0.3    1     1}
set size(m3p)     {pmos   1.2    0.13   1     1}
set size(m3n)     {nmos   0.6    0.13   1     1}
set size(rc)      {rppd   0.5    235    20    1}

set size(sbias_n)  {nmos  0.5    8      1     1}
set size(sbias_p)  {pmos  1      0.5    1     1}
set size(sbias_nd) {nmos  0.5    0.5    1     1}
set size(sdecap)   {nmos  10     10     1     1}

set size(ndp)      {pmos  1.2    0.13   1     1}
set size(nd3p)     {pmos  2.4    0.13   2     1}
set size(ndn)      {nmos  3      0.13   2     1}
set size(inv1ap)   {pmos  6      0.13   3     1}
set size(inv1an)   {nmos  3      0.13   3     1}
set size(inv1bp)   {pmos  14     0.13   7     1}
set size(switch1)  {nmos  20     0.13   10    1}
set size(sink1)    {nmos  60     0.5    10    1}
set size(mirror1)  {pmos  12     0.13   6     1}
set size(inv2ap)   {pmos  8      0.13   4     1}
set size(inv2an)   {nmos  4      0.13   4     1}
set size(inv2bp)   {pmos  18     0.13   9     1}
set size(switch2)  {nmos  26     0.13   13    1}
set size(sink2)    {nmos  84     0.5    14    1}
set size(mirror2)  {pmos  16     0.13   8     1}
set size(inv3p)    {pmos  6      0.13   3     1}
set size(inv3n)    {nmos  6      0.13   3     1}
set size(group1)   {pmos  88     0.13   44    2}
set size(group2)   {pmos  116    0.13   58    2}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set grid      0.005
set gap       0.6
set well_gap  1.05
set pitch     0.42
set margin    0.25
set strap     1.5
set ports     {VIN VSS VOUT VH VL VL1 NBIAS ZEN HEN ZH ZL ZL1 HOLD}
set probes    {GATE1 GATE2}
array set track_width {VIN 0.4 VSS 0.4}

# Nets whose tracks sit next to the devices, so that their stubs and trunks
# stay short. The comparators' second stage nets come first because a few fF
# on them add nanoseconds to the zone flags.
set near {*_OA *_A *_PC *_S2 *_B *_OB *_TAIL *_HT ZH ZL ZL1 HOLD_N FIRE*}

# Generated devices are saved in cells/ beside the GDS, where their labels
# are read back
set out    [file normalize [lindex $argv end]]
set cells  [file join [file dirname $out] cells]
file delete -force $cells
file mkdir $cells
cd $cells

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
               [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {layer x y {pad 0}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    if {$pad} {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Labels of a generated device, read back from its saved cell
proc terminals {cell} {
    global cells
    if {![file exists [file join $cells $cell.mag]]} { writeall force $cell }
    set file [open [file join $cells $cell.mag]]
    set text [read $file]
    close $file
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            dict lappend found $name [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set found BBOX [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                      [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


# Gate contacts at the bottom only, so that strips leave upwards. The ring
# stands off further than the generator's default, which breaks pSD.i and
# pSD.j at the open gate end, and the gate contact stands off further from
# the dogbone contacts of narrow devices, which break M1.b and M2.b.
set mos_params {guard 1 topc 0 botc 1 viagate 0 set_y_to_guard 0.6 gate_to_polycont 0.35}

proc generate {name kind w l nf params x y} {
    global mos_params
    box values ${x}um ${y}um ${x}um ${y}um
    switch $kind {
        nmos { magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf \
                   {*}$mos_params {*}$params }
        pmos { magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf \
                   {*}$mos_params {*}$params }
        rppd { magic::gencell sg13g2::rppd $name w $w l $l nx $nf bar 0 guard 1 vias 0 }
    }
    set cell [instance list celldef $name]
    return [terminals $cell]
}

proc strip_x {labels nf} {
    if {$nf == 1} {
        set first [lindex [dict get $labels D] 0 0]
        set second [lindex [dict get $labels S] 0 0]
    } else {
        set first [lindex [dict get $labels D0] 0 0]
        set second [lindex [dict get $labels S1] 0 0]
    }
    set step [expr {$second - $first}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$first + $k * $step}]
    }
    return $result
}

# A plain device: strips alternate drain and source. PIECE picks one of the
# parallel pieces.
proc mos {name key drain gate source {only all}} {
    global size row_entries
    lassign $size($key) kind w l ng count
    set nf [expr {$ng / $count}]
    set finger [snap [expr {double($w) / $ng}]]
    set bulk [expr {$kind eq "nmos" ? "VSS" : "VIN"}]
    for {set piece 0} {$piece < $count} {incr piece} {
        if {$only ne "all" && $piece != $only} continue
        set inst [expr {$count == 1 ? $name : "${name}_$piece"}]
        lappend row_entries [list $inst $kind $finger $l $nf \
            [list $drain $source] [list $gate] $bulk [list conn_gates [expr {$nf > 1}]]]
    }
}

# Common-centroid pair with a dummy at each end, in one diffusion:
# dummy, A A, B B, B B, A A, dummy for four pieces a side. The dummies are
# wholly on the common source, so that LVS drops them.
proc pair {name key drain_a drain_b gate_a gate_b source} {
    global size row_entries
    lassign $size($key) kind w l ng count
    set finger [snap [expr {double($w) / $count}]]
    set half [expr {$count / 2}]
    set gates [list $source]
    set strips [list $source]
    foreach side [list a b b a] {
        for {set k 0} {$k < $half / 2} {incr k} {
            lappend gates [set gate_$side] [set gate_$side]
            lappend strips $source [set drain_$side]
        }
    }
    lappend gates $source
    lappend strips $source $source
    set nf [llength $gates]
    lappend row_entries [list $name $kind $finger $l $nf $strips $gates VSS \
        {conn_gates 0}]
}

# Poly resistor in series strips, both ends on top
proc resistor {name key end_a end_b} {
    global size row_entries
    lassign $size($key) kind w l segments count
    set piece [snap [expr {double($l) / $segments}]]
    lappend row_entries [list $name rppd $w $piece $segments [list $end_a $end_b] {} VSS {}]
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

# Every row has a channel below it for gates and bulk ties and one above it
# for drains and sources. Each net gets one metal3 track in a channel, and
# metal2 stubs drop onto it. Nets in several channels are joined by metal4
# trunks.
set tracks   [dict create]
set row_base 0.0
set width    0.0

proc channel_nets {entries side} {
    set nets {}
    foreach entry $entries {
        lassign $entry inst kind w l nf strips gates bulk params
        if {$side eq "down"} {
            set list $gates
        } else {
            set list [concat $strips [list $bulk]]
        }
        foreach net $list {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }

    # Tracks are listed upwards, so near nets go first above the devices
    # and last below them
    set first {}
    set rest {}
    foreach pattern $::near {
        foreach net $nets {
            if {[string match $pattern $net] && [lsearch -exact $first $net] < 0} {
                lappend first $net
            }
        }
    }
    foreach net $nets {
        if {[lsearch -exact $first $net] < 0} { lappend rest $net }
    }
    if {$side eq "down"} {
        return [concat $rest [lreverse $first]]
    }
    return [concat $first $rest]
}

proc channel {nets base {wide {}}} {
    global pitch margin
    set y [expr {$base + $margin}]
    set result [dict create]
    foreach net $nets {
        # Wide tracks need M3.e's larger space
        set half [expr {[track_width $net $wide] / 2.0}]
        if {$half > 0.15} { set half [expr {$half + 0.05}] }
        set y [expr {$y + $half}]
        dict set result $net [snap $y]
        set y [expr {$y + $half + $pitch - 0.2}]
    }
    return [list $result [expr {$y + $margin}]]
}

proc track_width {net wide} {
    global track_width strap
    if {$net in $wide} { return [expr {$strap / 2.0}] }
    if {[info exists track_width($net)]} { return $track_width($net) }
    return 0.2
}

proc add_track {net y x {width 0.2}} {
    global tracks
    set key [list $net $y]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        lassign [dict get $tracks $key] low high width
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}] $width]
    } else {
        dict set tracks $key [list $x $x $width]
    }
}

proc row {body {wide {}}} {
    global row_entries row_base gap width
    set row_entries {}
    uplevel 1 $body

    lassign [channel [channel_nets $row_entries down] $row_base] below top
    lassign [channel [channel_nets $row_entries up] 0 $wide] above height

    set x 0.0
    set row_height 0.0
    set stubs {}
    set previous ""
    foreach entry $row_entries {
        lassign $entry inst kind w l nf strips gates bulk params
        if {$previous ne "" && $previous ne $kind} {
            set x [expr {$x + $::well_gap - $gap}]
        }
        set previous $kind
        set labels [generate $inst $kind $w $l $nf $params [snap $x] [snap $top]]
        lassign [dict get $labels BBOX] bx1 by1 bx2 by2
        set x0 [expr {[snap $x] - $bx1}]
        set y0 [expr {[snap $top] - $by1}]
        set row_height [expr {max($row_height, $by2 - $by1)}]

        # Bulk tie at the ring corner
        lappend stubs [list $bulk up [expr {$x0 + $bx1}] [expr {$y0 + $by2}] via1]

        if {$kind eq "rppd"} {
            resistor_wiring $labels $nf $x0 $y0 $strips stubs
        } else {
            set xs [strip_x $labels $nf]
            set k 0
            foreach sx $xs {
                if {[llength $strips] == 2} {
                    set net [lindex $strips [expr {$k % 2}]]
                } else {
                    set net [lindex $strips $k]
                }
                set sy [lindex [dict get $labels [expr {$nf == 1 ? ($k == 0 ? "D" : "S") : ($k == 0 ? "D0" : "S1")}]] 0 1]
                lappend stubs [list $net up [expr {$x0 + $sx}] [expr {$y0 + $sy}] none]

                # Narrow devices get dogbone contacts below the M1 minimum area
                vwire metal1 [expr {$x0 + $sx}] [expr {$y0 + $sy - 0.1}] [expr {$y0 + $sy + 0.3}] 0.26
                incr k
            }
            gate_stubs $labels $nf $gates $x0 $y0 stubs
        }
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    set width [expr {max($width, $x - $gap)}]

    # Stubs onto their tracks
    set device_top [expr {$top + $row_height}]
    foreach stub $stubs {
        lassign $stub net side sx sy cut
        if {$side eq "down"} {
            set ty [dict get $below $net]
        } else {
            set ty [expr {[dict get $above $net] + $device_top}]
        }
        set start $sy
        if {$cut ne "none"} {
            via $cut $sx $sy 1
            set start [expr {$sy + ($side eq "up" ? -0.15 : 0.15)}]
        }
        vwire metal2 $sx $start [expr {$ty + ($side eq "up" ? 0.15 : -0.15)}]
        via via2 $sx $ty
        add_track $net $ty $sx [track_width $net [expr {$side eq "up" ? $wide : {}}]]
    }
    set row_base [expr {$device_top + $height}]
}

proc gate_stubs {labels nf gates x0 y0 var} {
    upvar 1 $var stubs
    if {[llength $gates] == 1} {
        set name [expr {[dict exists $labels G] ? "G" : "G0"}]
        lassign [lindex [dict get $labels $name] 0] gx gy
        lappend stubs [list [lindex $gates 0] down [expr {$x0 + $gx}] [expr {$y0 + $gy}] via1]
    } else {
        set k 0
        foreach net $gates {
            lassign [lindex [dict get $labels G$k] 0] gx gy
            lappend stubs [list $net down [expr {$x0 + $gx}] [expr {$y0 + $gy}] via1]
            incr k
        }
    }
}

# Strips joined end to end in metal1, alternately at the bottom and the top
proc resistor_wiring {labels nf x0 y0 ends var} {
    upvar 1 $var stubs
    for {set k 0} {$k < $nf - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R2" : "R1"}]
        lassign [lindex [dict get $labels ${end}_$k] 0] xa ya
        lassign [lindex [dict get $labels ${end}_[expr {$k + 1}]] 0] xb yb
        # The contact pads sit off the label, towards the body
        set y [expr {$y0 + $ya + ($end eq "R1" ? -0.04 : 0.04)}]
        hwire metal1 $y [expr {$x0 + $xa}] [expr {$x0 + $xb}] 0.29
    }
    set last [expr {$nf - 1}]
    set last_end [expr {$nf % 2 == 0 ? "R1" : "R2"}]
    lassign [lindex [dict get $labels R1_0] 0] xa ya
    lassign [lindex [dict get $labels ${last_end}_$last] 0] xb yb
    lappend stubs [list [lindex $ends 0] up [expr {$x0 + $xa}] [expr {$y0 + $ya}] via1]
    lappend stubs [list [lindex $ends 1] up [expr {$x0 + $xb}] [expr {$y0 + $yb}] via1]
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

proc comparator {p inp inn out} {
    # Bias devices left, the pair under the A and B ends of the row above
    row {
        mos  ${p}_mnr  mnr  ${p}_PB   NBIAS    ${p}_PBS
        mos  ${p}_mpb  mpb  ${p}_PB   ${p}_PB  VIN
        mos  ${p}_mpn  mpn  ${p}_NT   ${p}_PB  VIN
        mos  ${p}_mnt  mnt  ${p}_NT   ${p}_NT  VSS
        pair ${p}_min  min  ${p}_A ${p}_B $inn $inp ${p}_TAIL
        mos  ${p}_mt   mt   ${p}_TAIL ${p}_NT  VSS
        mos  ${p}_mht  mht  ${p}_HT   ${p}_NT  VSS
        mos  ${p}_mcr  mcr  ${p}_PC   ${p}_PC  ${p}_X
        mos  ${p}_mnc  mnc  ${p}_PC   ${p}_NT  VSS
    }

    # Side A, second stage, mirror, side B, the output and the lower half
    # of the bias device. OA is the only high-impedance node of the first
    # stage, so its devices sit together and its tracks stay short.
    row {
        mos  ${p}_mla  mla  ${p}_A    ${p}_PB  VIN
        mos  ${p}_mca  mca  ${p}_OA   ${p}_PC  ${p}_A
        mos  ${p}_m2p  m2p  ${p}_S2   ${p}_OA  VIN
        mos  ${p}_m2n  m2n  ${p}_S2   ${p}_OA  VSS
        mos  ${p}_mcl  mcl  VSS       ${p}_PC  ${p}_OA
        mos  ${p}_mma  mma  ${p}_OA   ${p}_OB  VSS
        mos  ${p}_mmb  mma  ${p}_OB   ${p}_OB  VSS
        mos  ${p}_mcb  mca  ${p}_OB   ${p}_PC  ${p}_B
        mos  ${p}_mlb  mla  ${p}_B    ${p}_PB  VIN
        mos  ${p}_mhb  mhb  ${p}_B    $out     ${p}_HT
        mos  ${p}_m3n  m3n  $out      ${p}_S2  VSS
        mos  ${p}_m3p  m3p  $out      ${p}_S2  VIN
        mos  ${p}_mns  mnr  ${p}_PBS  NBIAS    VSS
    }
}

proc driver {n zone} {
    row {
        mos  nd${n}pa  ndp        FIRE${n}_N $zone      VIN
        mos  nd${n}pb  ndp        FIRE${n}_N ZEN        VIN
        mos  nd${n}na  ndn        FIRE${n}_N $zone      STACK$n
        mos  nd${n}nb  ndn        STACK$n    ZEN        VSS
        mos  inv${n}ap inv${n}ap  FIRE$n     FIRE${n}_N VIN
        mos  inv${n}an inv${n}an  FIRE$n     FIRE${n}_N VSS
        mos  inv${n}bp inv${n}bp  GATE$n     FIRE$n     VIN
        mos  switch$n  switch$n   GATE$n     FIRE$n     SINK$n
        mos  sink$n    sink$n     SINK$n     VSINK      VSS
        mos  mirror$n  mirror$n   GATE$n     GATE$n     VIN
    }
}

load droop_path
units microns

# Each comparator sits next to the driver of its flag
comparator zh VOUT VH ZH
row {
    resistor zh_rc  rc  VIN zh_X
    resistor zl_rc  rc  VIN zl_X
    mos  sdecap    sdecap    VSS   VSINK VSS
}
row {
    resistor zl1_rc rc  VIN zl1_X
    mos  nd3pa     nd3p      HOLD_N ZH     VIN
    mos  nd3pb     nd3p      HOLD_N HEN    VIN
    mos  nd3na     ndn       HOLD_N ZH     STACK3
    mos  nd3nb     ndn       STACK3 HEN    VSS
    mos  inv3p     inv3p     HOLD   HOLD_N VIN
    mos  inv3n     inv3n     HOLD   HOLD_N VSS
    mos  sbias_n   sbias_n   SBIAS NBIAS VSS
    mos  sbias_pd  sbias_p   SBIAS SBIAS VIN
    mos  sbias_pm  sbias_p   VSINK SBIAS VIN
    mos  sbias_nd  sbias_nd  VSINK VSINK VSS
}
comparator zl VL VOUT ZL
driver 1 ZL
comparator zl1 VL1 VOUT ZL1
driver 2 ZL1

# Groups last, under the VOUT and VIN tracks at the top edge
row {
    mos  group1    group1    VOUT  GATE1 VIN 0
    mos  group2    group2    VOUT  GATE2 VIN 0
} {VIN VOUT}
row {
    mos  group1    group1    VOUT  GATE1 VIN 1
    mos  group2    group2    VOUT  GATE2 VIN 1
} {VIN VOUT}

# ------------------------------------------------------------------------------
# Trunks and straps
# ------------------------------------------------------------------------------

# Supplies run on wide metal4 straps at both sides, VSS left and VIN right
set left  [expr {-$strap / 2.0 - 0.6}]
set right [expr {$width + $strap / 2.0 + 0.6}]
set bottom 0.0
set top $row_base

set channels [dict create]
dict for {key span} $tracks {
    lassign $key net y
    dict lappend channels $net $y
}

# Other nets in more than one channel get a metal4 trunk at the free slot
# nearest the middle of their stubs
set trunks [dict create]
set used   [dict create]
foreach net [lsort [dict keys $channels]] {
    if {$net in {VIN VSS}} continue
    set ys [lsort -real [dict get $channels $net]]
    if {[llength $ys] < 2} continue
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set sum 0.0
    foreach y $ys {
        lassign [dict get $tracks [list $net $y]] x1 x2
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
    }
    set slot [expr {round($sum / [llength $ys] / $pitch)}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$slot + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$candidate < 0} continue
        set free 1
        if {[dict exists $used $candidate]} {
            foreach span [dict get $used $candidate] {
                lassign $span a b
                if {$low < $b + 1.0 && $high > $a - 1.0} { set free 0 }
            }
        }
        if {$free} break
    }
    dict lappend used $candidate [list $low $high]
    set tx [expr {$candidate * $pitch}]
    dict set trunks $net $tx
    vwire metal4 $tx [expr {$low - 0.2}] [expr {$high + 0.2}]
    foreach y $ys {
        add_track $net $y $tx
        via via3 $tx $y
    }
}

# Tracks
dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2 w
    switch $net {
        VSS     { set x1 $left }
        VIN     { set x2 $right }
    }
    hwire metal3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $w
    if {$net eq "VSS"} {
        rect via3 [expr {$left - $strap / 2.0 + 0.1}] [expr {$y - $w / 2.0}] \
                  [expr {$left + $strap / 2.0 - 0.1}] [expr {$y + $w / 2.0}]
    }
    if {$net eq "VIN"} {
        rect via3 [expr {$right - $strap / 2.0 + 0.1}] [expr {$y - $w / 2.0}] \
                  [expr {$right + $strap / 2.0 - 0.1}] [expr {$y + $w / 2.0}]
    }
}
vwire metal4 $left  $bottom $top $strap
vwire metal4 $right $bottom $top $strap
dict set trunks VSS $left
dict set trunks VIN $right

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

proc pin {net index} {
    global trunks tracks
    if {[dict exists $trunks $net]} {
        set x [dict get $trunks $net]
        set y [lindex [lsort -real [dict get $::channels $net]] end]
        set layer metal4
    } else {
        set y [dict get $::channels $net]
        lassign [dict get $tracks [list $net $y]] x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        set layer metal3
    }
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
               [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$net in {VIN} ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
    }
}

set index 0
foreach net $ports { pin $net [incr index] }
foreach net $probes { pin $net 0 }

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "droop_path: [format %.2f [expr {$right + $strap / 2.0 - $left + $strap / 2.0}]] um by [format %.2f $top] um"
gds write $out
quit -noprompt
