# INT1 layout on SG13G2

# Run by `make layout` from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/muntjac_int1.tcl
# It writes build/gds/muntjac_int1.gds (cells in build/layout/muntjac_int1) and prints the route
# table below.
# layout/muntjac_int2.tcl and layout/muntjac_sw.tcl set NO_MAIN and source this file.
#
# Floorplan, mirrored about a vertical axis (half p on the left, half n on the right), bottom to top:
#   OTA NMOS row: bottom sources and NMOS cascodes; bias devices at both ends, rppd below them
#   OTA PMOS row: input pair on the axis (common centroid), its cascodes, the output stacks, the
#     tail in two halves; bias devices at both ends
#   channel C2: the OTA's nets
#   row B: summing-node switches on the axis, the array's switches, the CMFB's gates at the ends
#   channel C1: phases, supplies, references, inputs, the summing nodes and the cross-coupled output
#   channel C0: the capacitors' nets
#   capacitors: C3 of each half as a compact block on the axis, the ratio array of each half
#     (common centroid in a ring of dummies) beside it, the CMFB's capacitors at the ends
# Every device terminal is brought to Metal4 and rises to its net's Metal3 track in the channel
# above. Capacitor plates reach Metal4 lines in their column, which drop to channel C0. The
# summing nodes x run up the axis from C2 to their C3 block; each output rises straight from its
# output stack to C0. Metal1/2 stay inside devices, Metal5 and TopMetal1 inside the capacitors.
# Each device pair is drawn on both sides at once and steps outward until its risers stand clear
# of the Metal4 already drawn; a check at the end refuses two Metal4 lines of different nets too
# close. Magic writes no EXTBlock over the rppd: `make layout` adds it (layout/rppd_extblock.py).
#
# Route resistance, computed by this script from its own geometry and printed by `make layout`:
# the worst path from the driving terminal's Via3 to a capacitor plate, in um (length x width),
# Metal3-5 at 88 mOhm/sq, TopMetal1 at 18 mOhm/sq, vias at 9 Ohm a cut of Via1-4 (four cuts where
# the route is 0.5 um or wider) and 2.2 Ohm a TopVia1; half n mirrors half p.
#   o1p    OTA to C2, Cm     45.1 Ohm: M4 58 x 1, M3 112 x 1, M4 81 x 0.5, TM1 9 x 1.64, vias 15.7
#   xp     Mlx to C3         19.9 Ohm: M4 56 x 0.6, M3 4 x 0.72, vias 11.2
#   l1p    Mlx to C2         52.1 Ohm: M4 33 x 0.6, M3 194 x 0.72, M4 70 x 0.5, TM1 8 x 1.64, vias 11.2
#   b1p    Mlb to plates     48.7 Ohm: M4 31 x 0.6, M3 183 x 0.72, M4 60 x 0.5, TM1 3 x 1.64, vias 11.2
#   cinlp  switch to plates  39.7 Ohm: M4 86 x 0.5, M3 126 x 0.72, M5 1 x 0.8, vias 9.0
#   cdlp   switch to plates  45.2 Ohm: M4 98 x 0.5, M3 152 x 0.72, M5 3 x 0.8, vias 9.0
#   c21lp  switch to plates  32.1 Ohm: M4 98 x 0.5, M3 44 x 0.72, M5 5 x 0.8, vias 9.0
# The thirteen units of C2 share these paths, so the resistance in series with C2 as a whole is
# lower; device buses and the kit's cells are left out.

# Checked on 956ff03 (extracted, bias and phase generator from their schematics):
# `signoff run signoff/muntjac_int1.toml --only drc,lvs,pex`: DRC zero, LVS matched, area 1.069e5
# um2. `make pex`, wiring capacitance to every other net: xp 74.1 and xn 74.6 fF, o1p 230.0 and o1n
# 230.1 fF, b1 180.0 fF, l1 122.3 fF, every p/n pair within 0.97 %. `signoff sim
# signoff/muntjac_int1.toml tb_int1_settle`: 16.16 ns at slow_cold, 15.01 ns at slow_hot.

# ---------------------------------------------------------------- sizes
# Each MOS is {w l nf}: w one finger's width (schematic w / ng), l the length, nf the fingers of
# one drawn unit, and a fourth word top where the gates are contacted at the top only; each rppd
# is {w l}. Units of one schematic device add up (LVS merges them).
# muntjac_sw: the array's switch (NMOS w=24u ng=8, PMOS w=64u ng=16)
set SIZE(SW_N) {3 0.4 8}
set SIZE(SW_P) {4 0.2 16}
# muntjac_tg: the CMFB's gate (NMOS w=3u ng=1, PMOS w=8u ng=2)
set SIZE(TG_N) {3 0.4 1}
set SIZE(TG_P) {4 0.2 2}
# muntjac_sc1, muntjac_sc2: Mlx, Mbv, Mlb (w=20u ng=4)
set SIZE(SC_N) {5 0.2 4}
# muntjac_ota
# input pair: each side (w=400u ng=40) as 4 units of 10 fingers; its gates contacted at the top
# only (a second row of contacts and bars added 8 fF to each summing node)
set SIZE(M12)  {10 0.15 10 top}
set SIZE(MRI)  {10 0.15 1 top}   ;# MRIp, MRIn: the pair's replica
set SIZE(MC)   {10 0.15 10}  ;# MC1, MC2 (w=200u ng=20) as 2 units of 10 fingers
set SIZE(MCP)  {10 0.3 24}   ;# PMOS cascodes MCPp, MCPn
set SIZE(MTO)  {12 0.5 8}    ;# output-branch top sources MTp, MTn
set SIZE(MT)   {12 0.5 46}   ;# tail (w=1104u ng=92) as 2 units of 46 fingers
set SIZE(DUMP) {10 0.15 2}   ;# the pair's dummies
set SIZE(MCN)  {10 0.5 24}   ;# NMOS cascodes MCNp, MCNn
set SIZE(MB1)  {3 1.2 13}    ;# bottom sources on vcmfb (w=78u ng=26) as 2 units of 13 fingers
set SIZE(MB2)  {3 1.2 1}     ;# bottom sources on vbn
set SIZE(DUMN) {3 1.2 1}     ;# the bottom sources' dummies
set SIZE(MPL)  {12 0.5 2}    ;# the top sources' reference
set SIZE(MSA)  {12 0.5 2}    ;# input-cascode replica's source
set SIZE(MRC)  {5 0.15 1}    ;# input-cascode replica diode
set SIZE(MPN)  {2 1 1}
set SIZE(MRP)  {10 0.3 3}    ;# PMOS cascode-bias replica
set SIZE(MRT)  {2.75 0.3 1}  ;# its source device (in place of a resistor)
set SIZE(MBL)  {3 1.2 1}
set SIZE(MBLC) {10 0.5 6}
set SIZE(MBP)  {1.5 1.2 1}
set SIZE(MRN)  {15 0.5 2}    ;# NMOS cascode-bias replica
set SIZE(MRB)  {1.1 1 1}     ;# its source device (in place of a resistor)
set SIZE(RA)   {0.5 50}
set SIZE(RG)   {0.5 10}

# ---------------------------------------------------------------- the OTA's rows
# Each entry is {kind size {D G S B}}. The paired rows are drawn from the axis outward on both
# sides, mirrored: @ is the side's own half (n on the right, p on the left), ~ the other half,
# OUT the integrator's output. The pair reads own, other, other, own outward on each side, so
# that each half's units share one centroid and mirror the other half's. The folding devices
# (MC, MB1, MB2) stand on their own side only: their mismatch is an offset of the OTA, which C3
# cancels, and their nets fp, fn then share one track in C2 (interdigitated across the axis,
# fn's track lay above fp's and its risers were longer: 2.4 % more capacitance).
set OTA_PROW {
    {p M12  {d@ x@ tail tail}}
    {p M12  {d~ x~ tail tail}}
    {p M12  {d~ x~ tail tail}}
    {p M12  {d@ x@ tail tail}}
    {p MRI  {vbpl x@ tl tl}}
    {p DUMP {tail tail tail tail}}
    {p MC   {f@ vgc d@ tail}}
    {p MC   {f@ vgc d@ tail}}
    {p MCP  {OUT@ vcp t@ vdd}}
    {p MTO  {t@ vbpl vdd vdd}}
    {p MT   {tail vbpl vdd vdd}}
}
set OTA_NROW {
    {n MB2  {f@ vbn vss vss}}
    {n MB1  {f@ vcmfb vss vss}}
    {n MB1  {f@ vcmfb vss vss}}
    {n DUMN {vss vss vss vss}}
    {n MCN  {OUT@ vcn f@ vss}}
}
# bias devices, drawn once: outward from the paired rows' left and right ends; r is an rppd
# {R1 R2 body}, hung below the NMOS row
set OTA_PLEFT  { {p MPL {tl vbpl vdd vdd}} {p MSA {ra vbpl vdd vdd}} {p MRC {vgc vgc ra tail}} }
set OTA_PRIGHT { {p MRP {vcp vcp rp vdd}} {p MRT {rp vcp vdd vdd}} {p MPN {vcn vbp vdd vdd}} }
set OTA_NLEFT  { {n MBL {nbl vbn vss vss}} {n MBLC {vbpl vcn nbl vss}} {r RA {ra vss vss}} {r RG {vgc vss vss}} }
set OTA_NRIGHT { {n MBP {vcp vbn vss vss}} {n MRN {vcn vcn rn vss}} {n MRB {rn vcn vss vss}} }

# ---------------------------------------------------------------- pitches and widths (um)
set TSPACE 0.4     ;# Metal3 track spacing in a channel
set GAPN   1.9     ;# gap left of an NMOS (its gate and bulk risers stand there)
set GAPP   2.3     ;# gap left of a PMOS (and n-well spacing)
set CAPY   12.0    ;# capacitor rows
set CAPT   12.0    ;# capacitor columns without Metal4 lines (ring, C3 block)
set XSP    3.0     ;# the summing nodes' spines, either side of the axis
set GUARDY 0.75    ;# ring to gates of a device contacted at the top only (pSD.i at the kit's own)
set C3U0   10.5    ;# C3's first column (the spine's Via4 keeps 0.81 um from the MIM)
set SLOT0  6.4     ;# first Metal4 line of a column, from its unit's centre
set SLOTP  1.3     ;# Metal4 lines of a column
set COLW   0.5     ;# their width
# Routes of the outputs, summing nodes and plates are wide; every other net is 0.3 um.
set WIDE {o1? 1.0 o2? 1.0 x? 0.6 l1? 0.6 l2? 0.6 b1? 0.6 b2? 0.6 cinl? 0.5 cdl? 0.5 c21l? 0.5 c12l? 0.5}
proc wid {net} {
    foreach {pat w} $::WIDE { if {[string match $pat $net]} { return $w } }
    return 0.3
}
# A track is at least as wide as the four-cut via pads on it (a narrower track between two pads
# leaves a notch under 0.21 um, M3.b).
proc twid {net} {
    set w [wid $net]
    return [expr {$w >= 0.5 ? max($w, 0.72) : $w}]
}

# ---------------------------------------------------------------- painting
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1, $x2)}]]um [r5 [expr {min($y1, $y2)}]]um \
               [r5 [expr {max($x1, $x2)}]]um [r5 [expr {max($y1, $y2)}]]um
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Vias from metal FROM up to TO at x y, each a CUT-wide region (0.2 um: one cut; 0.62 um: four),
# pads CUT + 0.1 wide at the ends and at least 0.4 um (minimum area) between.
proc stack {x y from to {cut 0.2} {net ""}} {
    set pad [expr {$cut + 0.1}]
    for {set n $from} {$n < $to} {incr n} {
        sq via$n $x $y $cut
        if {$net ne ""} { edge $net [list $x $y $n] [list $x $y [expr {$n + 1}]] [viar $n $cut] via$n 0 $cut }
    }
    for {set n $from} {$n <= $to} {incr n} {
        sq m$n $x $y [expr {($n == $from || $n == $to) ? $pad : max($pad, 0.4)}]
    }
}
# TopMetal1 down to Metal4 at x y: TopVia1 on a Metal5 pad, a four-cut Via4 under it.
proc topvia {x y {net ""}} {
    sq via5 $x $y 0.62
    sq m6 $x $y 1.26
    sq m5 $x $y 0.9
    sq via4 $x $y 0.62
    sq m4 $x $y 0.72
    if {$net ne ""} {
        edge $net [list $x $y 6] [list $x $y 5] 2.2 via5 0 0.62
        edge $net [list $x $y 5] [list $x $y 4] [viar 4 0.62] via4 0 0.62
    }
}

# ---------------------------------------------------------------- route graph
# The conductors of the nets in RNETS, as edges between points {x y metal}, for the route table.
set RNETS {}
proc key {p} { lassign $p x y m; return [format "%.3f,%.3f,%d" $x $y $m] }
proc edge {net a b r what len w} {
    if {[lsearch -exact $::RNETS $net] < 0} return
    lappend ::EDGES($net) [list [key $a] [key $b] $r $what $len $w]
}
# one cut of Via1-4 is 9 Ohm; a region of side s holds n x n cuts of 0.19 um at 0.41 um
proc viar {n cut} {
    set k [expr {max(1, int(floor(($cut - 0.01 + 0.22) / 0.41)))}]
    return [expr {($n == 5 ? 2.2 : 9.0) / ($k * $k)}]
}
proc wire {net layer x1 y1 x2 y2 w} {
    set len [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    set sheet [expr {$layer == 6 ? 0.018 : 0.088}]
    edge $net [list $x1 $y1 $layer] [list $x2 $y2 $layer] [expr {$sheet * $len / $w}] m$layer $len $w
}
# The worst path resistance from SRC to any of TARGETS (Dijkstra; the routes are trees).
proc worst {net src targets} {
    foreach e $::EDGES($net) {
        lassign $e a b r
        lappend adj($a) [list $b $e]
        lappend adj($b) [list $a $e]
    }
    set dist([key $src]) 0.0
    set via([key $src]) {}
    set todo [list [key $src]]
    while {[llength $todo]} {
        set best ""
        foreach n $todo { if {$best eq "" || $dist($n) < $dist($best)} { set best $n } }
        set todo [lsearch -all -inline -not -exact $todo $best]
        set done($best) 1
        if {![info exists adj($best)]} continue
        foreach pair $adj($best) {
            lassign $pair m e
            if {[info exists done($m)]} continue
            set d [expr {$dist($best) + [lindex $e 2]}]
            if {![info exists dist($m)] || $d < $dist($m)} {
                if {![info exists dist($m)]} { lappend todo $m }
                set dist($m) $d
                set via($m) [concat $via($best) [list $e]]
            }
        }
    }
    set far ""
    foreach t $targets {
        set k [key $t]
        if {![info exists dist($k)]} { error "route $net: no path from [key $src] to $k" }
        if {$far eq "" || $dist($k) > $dist($far)} { set far $k }
    }
    return [list $dist($far) $via($far)]
}
# One line of the route table: resistance, then the path's length by metal and width, and its vias.
proc routeline {net what src targets} {
    if {$src eq ""} {
        puts "ROUTE [format %-6s $net] $what: no device drives it"
        return
    }
    lassign [worst $net $src $targets] r path
    set parts {}
    set vias 0.0
    foreach e $path {
        lassign $e a b er kind len w
        if {[string match via* $kind]} { set vias [expr {$vias + $er}]; continue }
        set k "$kind [format %.2f $w]"
        if {![info exists sum($k)]} { set sum($k) 0.0; lappend parts $k }
        set sum($k) [expr {$sum($k) + $len}]
    }
    set text [format "%-6s %-16s %5.1f Ohm:" $net $what $r]
    foreach k $parts {
        lassign $k kind w
        append text [format " %s %.0f x %g," [string map {m3 M3 m4 M4 m5 M5 m6 TM1} $kind] $sum($k) $w]
    }
    append text [format " vias %.1f" $vias]
    puts "ROUTE $text"
}

# ---------------------------------------------------------------- channels and Metal4 lines
# channel CH Y0 SLOTS: one Metal3 track a slot from y0 upward. A slot is a net, two nets
# "left|right" sharing it on either side of the axis, or "." (empty); it is as wide as its nets.
proc channel {ch y0 slots} {
    set y $y0
    foreach s $slots {
        set w 0.3
        foreach n [split $s |] { if {$n ne "."} { set w [expr {max($w, [twid $n])}] } }
        foreach n [split $s |] {
            if {$n eq "."} continue
            if {[info exists ::TRK($ch,$n)]} { error "net $n has two tracks in channel $ch" }
            set ::TRK($ch,$n) [expr {$y + $w / 2.0}]
        }
        set y [expr {$y + $w + $::TSPACE}]
    }
    set ::CHTOP($ch) [expr {$y - $::TSPACE}]
}
proc ty {ch net} {
    if {![info exists ::TRK($ch,$net)]} { error "net $net has no track in channel $ch" }
    return $::TRK($ch,$net)
}
proc chof {net chs} {
    foreach ch $chs { if {[info exists ::TRK($ch,$net)]} { return $ch } }
    error "net $net has no track in channels $chs"
}
# A Metal4 line of net at x from y1 to y2; KEEP is its clearance width (its widest pad).
proc m4line {net x y1 y2 {w ""} {keep ""}} {
    if {$w eq ""} { set w [wid $net] }
    if {$keep eq ""} { set keep $w }
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect m4 [expr {$x - $w / 2.0}] [expr {$lo - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$hi + $w / 2.0}]
    lappend ::M4 [list $net $x $keep [expr {$lo - $keep / 2.0}] [expr {$hi + $keep / 2.0}]]
}
# Metal4 edges of the route graph between the points of a line at x, lowest to highest.
proc m4wire {net x ys w} {
    set ys [lsort -real $ys]
    for {set i 1} {$i < [llength $ys]} {incr i} { wire $net 4 $x [lindex $ys [expr {$i - 1}]] $x [lindex $ys $i] $w }
}
proc hit {ch net x} {
    set k "$ch,$net"
    if {![info exists ::TAPS($k)]} { lappend ::KEYS $k }
    lappend ::TAPS($k) $x
}
# A via cut that suits a line of width w: four cuts from 0.5 um.
proc cutof {w} { return [expr {$w >= 0.5 ? 0.62 : 0.2}] }
# A Metal4 line from a Metal4 pad at x y up (or down) to net's track in the first of CHS that has one.
proc riser {net x y chs {w ""}} {
    if {$w eq ""} { set w [wid $net] }
    set ch [chof $net $chs]
    set yt [ty $ch $net]
    set cut [cutof $w]
    m4line $net $x $y $yt $w [expr {max($w, $cut + 0.1)}]
    m4wire $net $x [list $y $yt] $w
    stack $x $yt 3 4 $cut $net
    hit $ch $net $x
}
# A Metal4 line joining net's tracks in the channels listed, and going on to y (if given).
proc spine {net x chs {yend ""}} {
    set ys {}
    foreach ch $chs { lappend ys [ty $ch $net] }
    if {$yend ne ""} { lappend ys $yend }
    set w [wid $net]
    set cut [cutof $w]
    m4line $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w [expr {max($w, $cut + 0.1)}]
    m4wire $net $x $ys $w
    foreach ch $chs {
        stack $x [ty $ch $net] 3 4 $cut $net
        hit $ch $net $x
    }
}
# free SEGS: no Metal4 line yet within reach of any of SEGS, each {x keep lo hi}.
proc free {segs} {
    foreach line $::M4 {
        lassign $line n x k a b
        foreach s $segs {
            lassign $s x2 k2 lo hi
            if {$a > $hi + $k2 / 2.0 + 0.25 || $b < $lo - $k2 / 2.0 - 0.25} continue
            if {abs($x - $x2) < ($k + $k2) / 2.0 + 0.25} { return 0 }
        }
    }
    return 1
}
# Draw each track from its first tap to its last; two tracks of one slot must not meet.
proc draw_tracks {} {
    set span [dict create]
    foreach k $::KEYS {
        lassign [split $k ,] ch net
        set y $::TRK($k)
        set w [twid $net]
        set xs [lsort -real $::TAPS($k)]
        set lo [expr {[lindex $xs 0] - 0.36}]
        set hi [expr {[lindex $xs end] + 0.36}]
        rect m3 $lo [expr {$y - $w / 2.0}] $hi [expr {$y + $w / 2.0}]
        dict lappend span "$ch [format %.3f $y]" [list $lo $hi $net]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            wire $net 3 [lindex $xs [expr {$i - 1}]] $y [lindex $xs $i] $y $w
        }
    }
    foreach {s l} $span {
        set l [lsort -real -index 0 $l]
        for {set i 1} {$i < [llength $l]} {incr i} {
            lassign [lindex $l [expr {$i - 1}]] a b n1
            lassign [lindex $l $i] c d n2
            if {$c < $b + 0.3} { error "tracks $n1 and $n2 meet in slot $s" }
        }
    }
}
# Two Metal4 lines of different nets closer than 0.24 um (Metal4 spacing, M4.e) would short or fail DRC.
proc check_m4 {} {
    set bad 0
    set segs [lsort -real -index 1 $::M4]
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segs $i] na xa ka la ha
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $segs $j] nb xb kb lb hb
            if {$xb - $xa >= 1.5} break
            if {$na eq $nb} continue
            if {$xb - $xa < ($ka + $kb) / 2.0 + 0.24 && $lb < $ha + 0.24 && $la < $hb + 0.24} {
                puts stderr "Metal4 clash: $na at x=$xa ($la..$ha) and $nb at x=$xb ($lb..$hb)"
                incr bad
            }
        }
    }
    if {$bad} { error "$bad Metal4 clashes" }
}

# ---------------------------------------------------------------- devices from the kit
# gen TYPE PARAMS: one cell a size, made by the kit's generator; returns the cell's name.
proc gen {type params} {
    set k "$type $params"
    if {[info exists ::GEN($k)]} { return $::GEN($k) }
    set before [cellname list allcells]
    box values 0 0 0 0
    eval magic::gencell sg13g2::$type gen_tmp $params
    set def ""
    foreach c [cellname list allcells] { if {[lsearch -exact $before $c] < 0} { set def $c } }
    if {$def eq ""} { error "gencell $type $params made no cell" }
    select cell gen_tmp
    delete
    load $def
    save $def
    load $::TOP
    set ::GEN($k) $def
    set ::GEO($def) [geom $def]
    return $def
}
# geom CELL: the generated cell's features read back from its .mag, in um: strips (diffusion
# contacts, left to right), m2, gates (poly contacts), ring (bulk contacts), box (outer ring).
proc geom {def} {
    set f [open $def.mag]
    set u 0.01
    set layer ""
    set geo [dict create strips {} m2 {} gates {} ring {} outer {}]
    while {[gets $f line] >= 0} {
        if {[string match "magscale 1 2" $line]} { set u 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
            switch -- $layer {
                ndiffc - pdiffc { dict lappend geo strips $r }
                metal2 { dict lappend geo m2 $r }
                polycont { dict lappend geo gates $r }
                psubdiffcont - nsubdiffcont { dict lappend geo ring $r }
                psubdiff - nsubdiff { dict lappend geo outer $r }
            }
        }
    }
    close $f
    dict set geo strips [lsort -real -index 0 [dict get $geo strips]]
    dict set geo box [bbox [dict get $geo outer]]
    return $geo
}
proc bbox {rects} {
    set l 1e9; set b 1e9; set r -1e9; set t -1e9
    foreach q $rects {
        lassign $q x1 y1 x2 y2
        set l [expr {min($l, $x1)}]; set b [expr {min($b, $y1)}]
        set r [expr {max($r, $x2)}]; set t [expr {max($t, $y2)}]
    }
    return [list $l $b $r $t]
}

# mosgeom KIND SIZE NETS: a MOS of KIND n or p and its terminals, in the cell's own um: a dict
# with the cell (def), its ring box, its gap, the strips' centres, the source and drain bus
# heights, and its risers {net dx dy width}: source, drain, gate, bulk.
proc mosgeom {kind size nets} {
    lassign $size w l nf only
    lassign $nets d g s b
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    # Contacts over about 1.8 um of each finger and strip vias over 1.4 um: the two buses fit on
    # the strips' Metal2, and each strip's Metal1 and Metal2 face the gates and the next strip for
    # only that length (their fringe was most of the pair's and the output cascodes' wiring
    # capacitance with contacts along the whole finger).
    set pct [expr {min(60, max(10, int(ceil(140.0 / $w))))}]
    set cov [expr {min(100, max(10, int(ceil(180.0 / $w))))}]
    set gates [expr {$only eq "top" ? "botc 0 set_y_to_guard $::GUARDY" : ""}]
    set def [gen $type "w $w l $l nf $nf guard 1 diffcov $cov viasrc $pct viadrn $pct $gates"]
    set geo $::GEO($def)
    lassign [dict get $geo box] ol ob or ot
    set xs {}
    foreach r [dict get $geo strips] { lassign $r a - c; lappend xs [expr {($a + $c) / 2.0}] }
    # the strips' Metal2 (the first strip's, all alike)
    set x0 [lindex $xs 0]
    set m2 {}
    foreach r [dict get $geo m2] {
        lassign $r a bb c dd
        if {$a <= $x0 && $c >= $x0} { lappend m2 $r }
    }
    lassign [bbox $m2] - mlo - mhi
    set bw [expr {min(0.4, ($mhi - $mlo - 0.21) / 2.0)}]
    if {$nf > 1} {
        if {$bw < 0.3} { error "$type $size: strip Metal2 of [expr {$mhi - $mlo}] um holds no two buses" }
        set ys [expr {$mhi - $bw / 2.0}]
        set yd [expr {$mlo + $bw / 2.0}]
    } else {
        set ys [expr {($mlo + $mhi) / 2.0}]
        set yd $ys
    }
    # feet: wide nets get a wide riser where the device has room (four fingers or more)
    set room [expr {$nf >= 4 && $ys - $yd >= 0.36 + $bw / 2.0 + 0.21}]
    set ws [expr {$room ? [wid $s] : 0.3}]
    set wd [expr {$room ? [wid $d] : 0.3}]
    set es [expr {max($ws, [cutof $ws] + 0.1) / 2.0}]
    set ed [expr {max($wd, [cutof $wd] + 0.1) / 2.0}]
    set k 1
    while {$k + 2 < [llength $xs] && [lindex $xs $k] - $x0 < $es + $ed + 0.26} { incr k 2 }
    # gate: the top contact row, its centre height
    set gt -1e9
    foreach r [dict get $geo gates] { lassign $r - rb; set gt [expr {max($gt, $rb)}] }
    foreach r [dict get $geo gates] { lassign $r - rb - re; if {$rb == $gt} { set yg [expr {($rb + $re) / 2.0}] } }
    # bulk: the ring's left side and bottom side
    set rl 1e9; set rbot 1e9
    foreach r [dict get $geo ring] {
        lassign $r ra rb rc re
        if {$re - $rb > $rc - $ra} { set rl [expr {min($rl, ($ra + $rc) / 2.0)}] } else { set rbot [expr {min($rbot, ($rb + $re) / 2.0)}] }
    }
    # a single finger's source rises 0.3 um left of its strip and its drain 0.3 um right (the
    # two strips stand too close for two risers)
    set xsr [expr {$x0 - ($nf == 1 ? 0.3 : 0.0)}]
    set xd [expr {[lindex $xs $k] + ($nf == 1 ? 0.3 : 0.0)}]
    set risers [list [list $s $xsr $ys $ws] [list $d $xd $yd $wd] \
                     [list $g [expr {$ol - 1.1}] $yg 0.3] [list $b [expr {$ol - 0.5}] $rbot 0.3]]
    return [dict create def $def geo $geo kind $kind nf $nf ol $ol ob $ob or $or ot $ot \
                gap [expr {$kind eq "n" ? $::GAPN : $::GAPP}] xs $xs k $k ys $ys yd $yd bw $bw \
                rl $rl rbot $rbot risers $risers nets $nets]
}

# mosdraw M X0 Y0 F NETS CH: the device of mosgeom M with its origin at x0 y0, mirrored where
# F is -1; its terminals NETS risen to channels CH.
proc mosdraw {m x0 y0 f nets chs} {
    dict with m {}
    lassign $nets d g s b
    if {$f < 0} { getcell $def h child 0 0 parent [r5 $x0] [r5 $y0] } else { getcell $def child 0 0 parent [r5 $x0] [r5 $y0] }
    set X [list apply {{x0 f dx} { expr {$x0 + $f * $dx} }} $x0 $f]
    # source bus (upper) and drain bus (lower) over the strips, each strip's Via2 to its bus
    if {$nf > 1} {
        set h [expr {$bw / 2.0}]
        rect m3 [{*}$X [expr {[lindex $xs 0] - 0.15}]] [expr {$y0 + $ys - $h}] [{*}$X [expr {[lindex $xs end] + 0.15}]] [expr {$y0 + $ys + $h}]
        rect m3 [{*}$X [expr {[lindex $xs 0] - 0.15}]] [expr {$y0 + $yd - $h}] [{*}$X [expr {[lindex $xs end] + 0.15}]] [expr {$y0 + $yd + $h}]
    }
    set i 0
    foreach x $xs {
        stack [{*}$X $x] [expr {$y0 + ($i % 2 ? $yd : $ys)}] 2 3
        incr i
    }
    if {$nf == 1} {
        # no buses: Metal3 of minimum area from each strip out to its riser
        rect m3 [{*}$X [expr {[lindex $xs 0] - 0.45}]] [expr {$y0 + $ys - 0.15}] [{*}$X [expr {[lindex $xs 0] + 0.15}]] [expr {$y0 + $ys + 0.15}]
        rect m3 [{*}$X [expr {[lindex $xs 1] - 0.15}]] [expr {$y0 + $yd - 0.15}] [{*}$X [expr {[lindex $xs 1] + 0.45}]] [expr {$y0 + $yd + 0.15}]
    }
    # gate: each contact row joined by Metal1 and Metal2 bars; the top bar runs out to the riser
    set ga 1e9; set gc -1e9; set gt -1e9
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        set ga [expr {min($ga, $ra)}]; set gc [expr {max($gc, $rc)}]; set gt [expr {max($gt, $rb)}]
    }
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        if {$rb != $gt && $rb > 0} continue
        # bars at least 0.6 um long (Metal2 minimum area)
        set gm [expr {($ga + $gc) / 2.0}]
        set gh [expr {max(($gc - $ga) / 2.0 + 0.02, 0.3)}]
        rect m1 [{*}$X [expr {$ga - 0.025}]] [expr {$y0 + $rb - 0.025}] [{*}$X [expr {$gc + 0.025}]] [expr {$y0 + $re + 0.025}]
        rect m2 [{*}$X [expr {$gm - $gh}]] [expr {$y0 + $rb - 0.065}] [{*}$X [expr {$gm + $gh}]] [expr {$y0 + $re + 0.065}]
        if {$rb == $gt} { set gb $rb; set ge $re }
    }
    set xg [expr {$ol - 1.1}]
    rect m2 [{*}$X [expr {$xg - 0.15}]] [expr {$y0 + $gb - 0.065}] [{*}$X $ga] [expr {$y0 + $ge + 0.065}]
    stack [{*}$X $xg] [expr {$y0 + ($gb + $ge) / 2.0}] 2 4
    # bulk: the ring's bottom-left corner, out on Metal2 to its riser
    set xb [expr {$ol - 0.5}]
    stack [{*}$X $rl] [expr {$y0 + $rbot}] 1 2
    rect m2 [{*}$X [expr {$xb - 0.15}]] [expr {$y0 + $rbot - 0.15}] [{*}$X $rl] [expr {$y0 + $rbot + 0.15}]
    stack [{*}$X $xb] [expr {$y0 + $rbot}] 2 4
    # source and drain feet on their buses, then every riser
    foreach r [lrange $risers 0 1] net [list $s $d] {
        lassign $r - dx dy w
        stack [{*}$X $dx] [expr {$y0 + $dy}] 3 4 [cutof $w] $net
    }
    foreach r $risers {
        lassign $r net dx dy w
        riser $net [{*}$X $dx] [expr {$y0 + $dy}] $chs $w
    }
    lappend ::FEET [list $nets [{*}$X [lindex $risers 0 1]] [expr {$y0 + [lindex $risers 0 2]}] \
                               [{*}$X [lindex $risers 1 1]] [expr {$y0 + [lindex $risers 1 2]}]]
}

# side's nets: @ the own half, ~ the other, OUT the integrator's output
proc sidenets {nets h} {
    set o [expr {$h eq "p" ? "n" : "p"}]
    set out {}
    foreach n $nets { lappend out [string map [list OUT $::INT(out) @ $h ~ $o] $n] }
    return $out
}
# The Metal4 reach of a device's risers at origin x0: {x keep lo hi} each.
proc reach {m x0 f y0 chs} {
    set segs {}
    foreach r [dict get $m risers] {
        lassign $r net dx dy w
        set yt [ty [chof $net $chs] $net]
        set keep [expr {max($w, [cutof $w] + 0.1)}]
        lappend segs [list [expr {$x0 + $f * $dx}] $keep [expr {min($y0 + $dy, $yt)}] [expr {max($y0 + $dy, $yt)}]]
    }
    return $segs
}
# place2 ITEM U Y CHS: a device on each side of the axis, mirrored, the inner edge of its gap at
# distance u from the axis, ring bottom at y. Returns the distance of its outer edge.
proc place2 {item u y chs} {
    lassign $item kind size nets
    if {$kind eq "r"} { error "an rppd is drawn once, at an end" }
    set nn [sidenets $nets n]
    set np [sidenets $nets p]
    set mn [mosgeom $kind $::SIZE($size) $nn]
    set mp [mosgeom $kind $::SIZE($size) $np]
    set y0 [expr {$y - [dict get $mn ob]}]
    while 1 {
        set x0 [expr {$::XA + $u + [dict get $mn gap] - [dict get $mn ol]}]
        set xp [expr {2 * $::XA - $x0}]
        set segs [concat [reach $mn $x0 1 $y0 $chs] [reach $mp $xp -1 $y0 $chs]]
        set near 0
        foreach s $segs { if {abs([lindex $s 0] - $::XA) < [lindex $s 1] / 2.0 + 0.11} { set near 1 } }
        if {!$near && [free $segs]} break
        set u [expr {$u + 0.5}]
    }
    mosdraw $mn $x0 $y0 1 $nn $chs
    mosdraw $mp $xp $y0 -1 $np $chs
    return [expr {$x0 + [dict get $mn or] - $::XA}]
}
# place1 ITEM X Y CHS DIR: one device, not mirrored; DIR 1 puts its gap's left edge at x, DIR -1
# its right edge at x. Returns its far edge.
proc place1 {item x y chs dir} {
    lassign $item kind size nets
    if {$kind eq "r"} { return [res $::SIZE($size) $x $y $nets $chs $dir] }
    set m [mosgeom $kind $::SIZE($size) $nets]
    set y0 [expr {$y - [dict get $m ob]}]
    set gap [dict get $m gap]
    while 1 {
        set x0 [expr {$dir > 0 ? $x + $gap - [dict get $m ol] : $x - $gap - [dict get $m or]}]
        if {[free [reach $m $x0 1 $y0 $chs]]} break
        set x [expr {$x + 0.5 * $dir}]
    }
    mosdraw $m $x0 $y0 1 $nets $chs
    return [expr {$dir > 0 ? $x0 + [dict get $m or] : $x0 + [dict get $m ol] - $gap}]
}

# res {w l} X YT {R1 R2 B} CHS DIR: an rppd (no contact bar) hung with its ring's top at yt, body
# ring tied to B; placed as place1. Returns its far edge.
proc res {size x yt nets chs dir} {
    lassign $size w l
    lassign $nets r1 r2 b
    set def [gen rppd "w $w l $l bar 0 guard 1"]
    set geo $::GEO($def)
    lassign [dict get $geo box] ol ob or ot
    set ytop -1e9; set ybot 1e9
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        set ytop [expr {max($ytop, ($rb + $re) / 2.0)}]; set ybot [expr {min($ybot, ($rb + $re) / 2.0)}]
    }
    set rl 1e9; set rbot 1e9
    foreach r [dict get $geo ring] {
        lassign $r ra rb rc re
        if {$re - $rb > $rc - $ra} { set rl [expr {min($rl, ($ra + $rc) / 2.0)}] } else { set rbot [expr {min($rbot, ($rb + $re) / 2.0)}] }
    }
    set y0 [expr {$yt - $ot}]
    while 1 {
        set x0 [expr {$dir > 0 ? $x + $::GAPN - $ol : $x - $::GAPN - $or}]
        set segs {}
        foreach {net dx dy} [list $r1 0 $ytop $r2 1.0 $ybot $b [expr {$ol - 0.5}] $rbot] {
            set yt2 [ty [chof $net $chs] $net]
            lappend segs [list [expr {$x0 + $dx}] 0.4 [expr {$y0 + $dy}] $yt2]
        }
        if {[free $segs]} break
        set x [expr {$x + 0.5 * $dir}]
    }
    set x0 [r5 $x0]
    set y0 [r5 $y0]
    getcell $def child 0 0 parent $x0 $y0
    # terminals: poly contacts at the top (r1) and bottom (r2), Metal2 pads over them
    stack $x0 [expr {$y0 + $ytop}] 2 4
    sq m2 $x0 [expr {$y0 + $ytop}] 0.45
    riser $r1 $x0 [expr {$y0 + $ytop}] $chs
    # the bottom terminal goes right on Metal3 before it rises
    set yb3 [expr {$y0 + $ybot}]
    stack $x0 $yb3 2 3
    sq m2 $x0 $yb3 0.45
    rect m3 $x0 [expr {$yb3 - 0.15}] [expr {$x0 + 1.0}] [expr {$yb3 + 0.15}]
    stack [expr {$x0 + 1.0}] $yb3 3 4
    riser $r2 [expr {$x0 + 1.0}] $yb3 $chs
    # body ring, bottom-left corner
    set xb [expr {$x0 + $ol - 0.5}]
    set yb2 [expr {$y0 + $rbot}]
    stack [expr {$x0 + $rl}] $yb2 1 2
    rect m2 [expr {$xb - 0.15}] [expr {$yb2 - 0.15}] [expr {$x0 + $rl}] [expr {$yb2 + 0.15}]
    stack $xb $yb2 2 4
    riser $b $xb $yb2 $chs
    return [expr {$dir > 0 ? $x0 + $or : $x0 + $ol - $::GAPN}]
}

# ---------------------------------------------------------------- blocks of devices
# muntjac_sw between a and b, closed while en is high: NMOS then PMOS.
proc sw {a b en enb} {
    return [list [list n SW_N [list $a $en $b vss]] [list p SW_P [list $b $enb $a vdd]]]
}
# muntjac_tg (the CMFB's smaller gate).
proc tg {a b en enb} {
    return [list [list n TG_N [list $a $en $b vss]] [list p TG_P [list $b $enb $a vdd]]]
}
# muntjac_cmfb's gates of one side: two sampling pairs taking turns (phases PA, PB as the
# integrator wires the CMFB's p1, p2)
proc cmfb_gates {} {
    set pa $::INT(pa); set pb $::INT(pb)
    return [concat [tg vcm oa@ $pa ${pa}b] [tg vbn ga@ $pa ${pa}b] [tg OUT@ oa@ $pb ${pb}b] [tg vcmfb ga@ $pb ${pb}b] \
                   [tg vcm ob@ $pb ${pb}b] [tg vbn gb@ $pb ${pb}b] [tg OUT@ ob@ $pa ${pa}b] [tg vcmfb gb@ $pa ${pa}b]]
}
# A row of paired devices from distance u outward; returns the outer edge's distance.
proc row2 {items u y chs} {
    foreach item $items { set u [place2 $item $u $y $chs] }
    return $u
}
# A row's end devices, outward from x (DIR 1 rightward, -1 leftward).
proc row1 {items x y chs dir} {
    foreach item $items {
        if {[lindex $item 0] eq "r"} {
            set x [place1 $item $x $::YRES $chs $dir]
        } else {
            set x [place1 $item $x $y $chs $dir]
        }
    }
    return $x
}
# The tallest ring of a list of device items (for the rows' heights).
proc rowheight {items} {
    set h 0
    foreach item $items {
        lassign $item kind size nets
        if {$kind eq "r"} continue
        set m [mosgeom $kind $::SIZE($size) {vss vss vss vss}]
        set h [expr {max($h, [dict get $m ot] - [dict get $m ob])}]
    }
    return $h
}

# ---------------------------------------------------------------- capacitors
# One capacitor unit of side U centred at xc yc: its top plate (TopMetal1) reaches the Metal4
# line at xt, its bottom plate (Metal5) the line at xb; both lines drop to channel CH.
proc capunit {u xc yc top bot xt xb ch} {
    set def [gen cap_cmim "w $u l $u"]
    getcell $def child 0 0 parent [r5 $xc] [r5 $yc]
    set hb [expr {$u / 2.0 + 0.6}]
    set dir [expr {$xt > $xc ? 1 : -1}]
    # bottom plate: a Metal5 tab at the lower edge, out to xb, four Via4 cuts
    set ytab [expr {$yc - $hb + 0.6}]
    rect m5 [expr {$xc + $dir * ($hb - 0.1)}] [expr {$ytab - 0.4}] [expr {$xb + $dir * 0.41}] [expr {$ytab + 0.4}]
    wire $bot 5 [expr {$xc + $dir * $hb}] $ytab $xb $ytab 0.8
    sq via4 $xb $ytab 0.62
    edge $bot [list $xb $ytab 5] [list $xb $ytab 4] [viar 4 0.62] via4 0 0.62
    sq m4 $xb $ytab 0.72
    m4line $bot $xb $ytab [ty $ch $bot] $::COLW 0.72
    m4wire $bot $xb [list $ytab [ty $ch $bot]] $::COLW
    stack $xb [ty $ch $bot] 3 4 [cutof [wid $bot]] $bot
    hit $ch $bot $xb
    lappend ::PLATES($bot) [list [expr {$xc + $dir * $hb}] $ytab 5]
    # top plate: a TopMetal1 tab at mid height, out to xt
    set ytt [expr {$yc + 1.0}]
    rect m6 $xc [expr {$ytt - 0.82}] [expr {$xt + $dir * 0.63}] [expr {$ytt + 0.82}]
    wire $top 6 [expr {$xc + $dir * ($u / 2.0 - 0.2)}] $ytt $xt $ytt 1.64
    topvia $xt $ytt $top
    m4line $top $xt $ytt [ty $ch $top] $::COLW 0.72
    m4wire $top $xt [list $ytt [ty $ch $top]] $::COLW
    stack $xt [ty $ch $top] 3 4 [cutof [wid $top]] $top
    hit $ch $top $xt
    lappend ::PLATES($top) [list [expr {$xc + $dir * ($u / 2.0 - 0.2)}] $ytt 6]
}
# A unit with no lines of its own (dummy or C3): its plates are strapped to its neighbours'.
proc plainunit {u xc yc} {
    set def [gen cap_cmim "w $u l $u"]
    getcell $def child 0 0 parent [r5 $xc] [r5 $yc]
}
# Straps between two units at a and b (each {xc yc}): TopMetal1 joins the top plates at mid
# height, Metal5 the bottom plates off the lower edge (or off the left edge, vertically).
proc strap {a b f} {
    lassign $a x1 y1
    lassign $b x2 y2
    if {abs($y1 - $y2) < 0.01} {
        rect m6 $x1 [expr {$y1}] $x2 [expr {$y1 + 2.0}]
        rect m5 $x1 [expr {$y1 - 5.0}] $x2 [expr {$y1 - 4.0}]
    } else {
        rect m6 [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
        rect m5 [expr {$x1 - $f * 4.0}] $y1 [expr {$x1 - $f * 3.0}] $y2
    }
}

# The capacitors of one side (h = n right, p left): the C3 block next to the axis, the ratio
# array (INT(map), row 0 at the top) in a ring of dummies, the CMFB's column at the end. Units
# of the ratio array use the Metal4 lines in the gap on their outer side, in the order INT(slots).
proc capside {h y0 ch} {
    set f [expr {$h eq "n" ? 1 : -1}]
    set X [list apply {{f u} { expr {$::XA + $f * $u} }} $f]
    set rows {}
    foreach line $::INT(map) { lappend rows [split [string map {" " ""} $line] ""] }
    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    set yr [list apply {{y0 nr r} { expr {$y0 + ($nr - $r) * $::CAPY} }} $y0 $nr]
    # C3: columns of 5, 5, 3 units from C3U0 outward, rows 0 to 4 of the array
    set c3 {}
    foreach {k r} {0 0 0 1 0 2 0 3 0 4 1 0 1 1 1 2 1 3 1 4 2 1 2 2 2 3} {
        set at([list c3 $k $r]) [list [{*}$X [expr {$::C3U0 + $::CAPT * $k}]] [{*}$yr $r]]
        plainunit 10.0 {*}$at([list c3 $k $r])
        lappend c3 [list c3 $k $r]
    }
    foreach a $c3 {
        lassign $a - k r
        foreach b [list [list c3 [expr {$k + 1}] $r] [list c3 $k [expr {$r + 1}]]] {
            if {[info exists at($b)]} { strap $at($a) $at($b) $f }
        }
    }
    # C3's top plates to the summing node's spine beside the axis (from the lowest unit next to
    # it), its bottom plates down to C0
    set x3 [{*}$X $::XSP]
    lassign $at([list c3 0 4]) xc yc
    rect m6 $xc [expr {$yc + 0.18}] [expr {$x3 - $f * 0.63}] [expr {$yc + 1.82}]
    wire x$h 6 $xc [expr {$yc + 1.0}] $x3 [expr {$yc + 1.0}] 1.64
    topvia $x3 [expr {$yc + 1.0}] x$h
    set ::C3TOP($h) [list $x3 [expr {$yc + 1.0}]]
    lappend ::PLATES(x$h) [list $xc [expr {$yc + 1.0}] 6]
    lassign $at([list c3 1 4]) xc yc
    set yv [expr {$yc - 6.7}]
    rect m5 [expr {$xc - 0.5}] [expr {$yc - 5.6}] [expr {$xc + 0.5}] [expr {$yv - 0.41}]
    wire $::INT(b)$h 5 $xc [expr {$yc - 5.6}] $xc $yv 1.0
    sq via4 $xc $yv 0.62
    edge $::INT(b)$h [list $xc $yv 5] [list $xc $yv 4] [viar 4 0.62] via4 0 0.62
    sq m4 $xc $yv 0.72
    m4line $::INT(b)$h $xc $yv [ty $ch $::INT(b)$h]
    m4wire $::INT(b)$h $xc [list $yv [ty $ch $::INT(b)$h]] [wid $::INT(b)$h]
    stack $xc [ty $ch $::INT(b)$h] 3 4 0.62 $::INT(b)$h
    hit $ch $::INT(b)$h $xc
    lappend ::PLATES($::INT(b)$h) [list $xc [expr {$yc - 5.6}] 5]
    # the ratio array: ring column -1 beyond C3, then the units' columns
    set xcol(-1) [expr {$::C3U0 + 3 * $::CAPT}]
    set xcol(0) [expr {$xcol(-1) + $::CAPT}]
    for {set c 1} {$c <= $nc} {incr c} { set xcol($c) [expr {$xcol([expr {$c - 1}]) + $::INT(capx)}] }
    set dummies {}
    for {set r -1} {$r <= $nr} {incr r} {
        for {set c -1} {$c <= $nc} {incr c} {
            set t X
            if {$r >= 0 && $r < $nr && $c >= 0 && $c < $nc} { set t [lindex $rows $r $c] }
            set xc [{*}$X $xcol($c)]
            set yc [{*}$yr $r]
            if {$t eq "X"} {
                plainunit $::INT(cu,X) $xc $yc
                set at([list a $c $r]) [list $xc $yc]
                lappend dummies [list a $c $r]
                continue
            }
            lassign $::INT(nets,$t) nt nb
            set top [string map [list @ $h OUT $::INT(out)] $nt]
            set bot [string map [list @ $h OUT $::INT(out)] $nb]
            set xt [{*}$X [expr {$xcol($c) + $::SLOT0 + $::SLOTP * [lsearch $::INT(slots) $nt]}]]
            set xb [{*}$X [expr {$xcol($c) + $::SLOT0 + $::SLOTP * [lsearch $::INT(slots) $nb]}]]
            capunit $::INT(cu,$t) $xc $yc $top $bot $xt $xb $ch
        }
    }
    # dummies strapped to their neighbours, and to vss at the bottom ring between columns 0 and 1
    foreach a $dummies {
        lassign $a - c r
        foreach b [list [list a [expr {$c + 1}] $r] [list a $c [expr {$r + 1}]]] {
            if {[lsearch $dummies $b] >= 0} { strap $at($a) $at($b) $f }
        }
    }
    set xv [{*}$X [expr {$xcol(0) + $::SLOT0 + $::SLOTP * [lsearch $::INT(slots) .]}]]
    set yv [{*}$yr $nr]
    topvia $xv [expr {$yv + 1.0}]
    sq via4 $xv [expr {$yv - 4.5}] 0.62
    sq m4 $xv [expr {$yv - 4.5}] 0.72
    m4line vss $xv [expr {$yv + 1.0}] [ty $ch vss] $::COLW 0.72
    stack $xv [ty $ch vss] 3 4
    hit $ch vss $xv
    # the CMFB's capacitors in a column of their own beyond the ring
    set xm [expr {$xcol($nc) + $::CAPT}]
    foreach {r nt nb} {1 vcmfb OUT@ 2 ga@ oa@ 3 gb@ ob@} {
        set xt [{*}$X [expr {$xm + $::SLOT0 + $::SLOTP * [lsearch $::CMFBSLOTS $nt]}]]
        set xb [{*}$X [expr {$xm + $::SLOT0 + $::SLOTP * [lsearch $::CMFBSLOTS $nb]}]]
        capunit 10.0 [{*}$X $xm] [{*}$yr $r] [sidenets $nt $h] [sidenets $nb $h] $xt $xb $ch
    }
    return [expr {$xm + $::SLOT0 + $::SLOTP * [llength $::CMFBSLOTS]}]
}
set CMFBSLOTS {OUT@ vcmfb ga@ oa@ gb@ ob@}

# ---------------------------------------------------------------- the integrator
# draw_int: the integrator described by INT (see the INT1 description below).
proc draw_int {} {
    start
    set out $::INT(out)
    set ::RNETS {}
    foreach h {p n} {
        foreach n [list $out x $::INT(l) $::INT(b)] { lappend ::RNETS $n$h }
        foreach n $::INT(plates) { lappend ::RNETS $n$h }
    }
    # heights: the rows from their tallest devices, the channels from their tracks
    set yN 0.0
    set yP [expr {$yN + [rowheight [concat $::OTA_NROW $::OTA_NLEFT $::OTA_NRIGHT]] + 2.5}]
    set yC2 [expr {$yP + [rowheight [concat $::OTA_PROW $::OTA_PLEFT $::OTA_PRIGHT]] + 2.0}]
    set ::YRES [expr {$yP - 2.5}]
    channel C2 $yC2 [string map [list OUT $out] $::C2SLOTS]
    set yB [expr {$::CHTOP(C2) + 2.5}]
    set yC1 [expr {$yB + [rowheight [concat [sw a b e eb] [tg a b e eb] [list {n SC_N {a b c d}}]]] + 2.0}]
    channel C1 $yC1 $::INT(c1)
    channel C0 [expr {$::CHTOP(C1) + 1.0}] $::INT(c0)
    set yA [expr {$::CHTOP(C0) + 3.0 + 5.6}]
    # the capacitors first: their Metal4 lines are fixed, and the devices below stand clear of them
    set ua [capside n $yA C0]
    capside p $yA C0
    # the OTA: PMOS row, then NMOS row (its risers cross the PMOS row)
    set up [row2 $::OTA_PROW 0.0 $yP C2]
    set un [row2 $::OTA_NROW 0.0 $yN C2]
    # the outputs rise from their outermost foot in C2 straight to C0; the summing nodes on the axis
    foreach h {p n} f {-1 1} {
        set xs {}
        foreach x $::TAPS(C2,$out$h) { lappend xs [expr {$f * $x}] }
        set xo [expr {$f * [tcl::mathfunc::max {*}$xs]}]
        if {[info exists ::TRK(C1,$out$h)]} { spine $out$h $xo {C2 C1 C0} } else { spine $out$h $xo {C2 C0} }
        spine x$h [expr {$f * $::XSP}] {C2 C1} [lindex $::C3TOP($h) 1]
    }
    # row B, from the axis outward: the array's devices, then the CMFB's gates
    set ub [row2 $::INT(rowb) 0.0 $yB {C1 C0}]
    set ub [row2 [cmfb_gates] [expr {$ub + 2.0}] $yB {C0 C1}]
    # the OTA's bias devices at both ends of its rows
    row1 $::OTA_PLEFT [expr {-$up}] $yP C2 -1
    row1 $::OTA_PRIGHT $up $yP C2 1
    row1 $::OTA_NLEFT [expr {-$un}] $yN C2 -1
    row1 $::OTA_NRIGHT $un $yN C2 1
    # shared nets: a spine at each end, beyond everything drawn
    set xe [expr {max($ua, $ub, $up, $un) + 3.0}]
    set i 0
    foreach {net chs} $::SPINES {
        spine $net [expr {-$xe - 1.0 * $i}] $chs
        spine $net [expr {$xe + 1.0 * $i}] $chs
        incr i
    }
    draw_tracks
    check_m4
    ports $::INT(ports) {C1 C0 C2}
    routes
    finish
}
# A new top cell TOP, drawn in build/layout/TOP (a stale .mag of a generated device elsewhere
# would be read in place of the new one).
proc start {} {
    file mkdir build/layout/$::TOP build/gds
    cd build/layout/$::TOP
    snap internal
    units microns
    load $::TOP
    set ::M4 {}
    set ::KEYS {}
    set ::FEET {}
    set ::XA 0.0
}
proc finish {} {
    save $::TOP
    gds write ../../gds/$::TOP.gds
}
# Ports: a label on each port's track (the first of CHS that has one), at its left end, in the
# order of the .subckt line.
proc ports {names chs} {
    set i 1
    foreach p $names {
        set ch [chof $p $chs]
        set y $::TRK($ch,$p)
        set xl [expr {[tcl::mathfunc::min {*}$::TAPS($ch,$p)] - 0.36}]
        box values [r5 $xl]um [r5 [expr {$y - 0.15}]]um [r5 [expr {$xl + 0.3}]]um [r5 [expr {$y + 0.15}]]um
        label $p c m3
        port make $i
        incr i
    }
}
# The route table: each output, summing node and plate net, from its driving terminal to the
# farthest plate it reaches.
proc routes {} {
    set out $::INT(out)
    foreach h {p n} {
        routeline $out$h "OTA to C2, Cm" [srcfoot $out$h] $::PLATES($out$h)
        routeline x$h "Mlx to C3" [srcfoot x$h] [list [list {*}$::C3TOP($h) 6]]
        routeline $::INT(l)$h "Mlx to C2" [srcfoot $::INT(l)$h] $::PLATES($::INT(l)$h)
        routeline $::INT(b)$h "Mlb to plates" [srcfoot $::INT(b)$h] $::PLATES($::INT(b)$h)
        foreach n $::INT(plates) {
            routeline $n$h "switch to plates" [srcfoot $n$h] $::PLATES($n$h)
        }
    }
}
# The driving foot of a net: the OTA's output cascode, else the first switch drawn; none where a
# slip in the tables left the net without one (LVS then fails).
proc srcfoot {net} {
    foreach f $::FEET {
        lassign $f nets xs ys xd yd
        lassign $nets d g s b
        if {$d eq $net} { return [list $xd $yd 3] }
        if {$s eq $net} { return [list $xs $ys 3] }
    }
    return ""
}

# ---------------------------------------------------------------- INT1
set TOP muntjac_int1
set INT(out) o1
set INT(l) l1
set INT(b) b1
set INT(pa) p1
set INT(pb) p2
set INT(ports) {vdd vss vcm vsum vbp vbn vinp vinn o1p o1n o2p o2n p1 p1b p2 p2b p1e p2e}
# the bottom plates' nets (switched), for the route table
set INT(plates) {cinl cdl c21l}
# the ratio array of half n, row 0 at the top, column 0 next to the axis; point-symmetric about
# the centre unit (A = C2 there; C21's odd unit shares one symmetric pair with the dummy X)
set INT(map) {
    "K A I D A M A"
    "D A K I K A I"
    "A K D A D K A"
    "I A K I K A D"
    "A M A D I A X"
}
# units: top and bottom plate's nets, side (each capacitor keeps the schematic's unit)
set INT(nets,A) {l1@ OUT@}
set INT(nets,I) {b1@ cinl@}
set INT(nets,D) {b1@ cdl@}
set INT(nets,K) {b1@ c21l@}
set INT(nets,M) {OUT@ cdl@}
set INT(cu,A) 10.0     ;# C2  13 units
set INT(cu,I) 9.724    ;# Cin  6 units
set INT(cu,D) 9.967    ;# Cd   6 units
set INT(cu,K) 9.915    ;# C21  7 units
set INT(cu,M) 10.0     ;# Cm   2 units
set INT(cu,X) 10.0     ;# dummy
# a column's Metal4 lines, outward from its units: b1 beside the bottom plates of its own
# capacitors (their coupling adds to them), l1 beside the output (it adds to C2), an empty
# line between the two (b1-l1 coupling loads the summing node in phase 2)
set INT(slots) {cinl@ b1@ cdl@ c21l@ . l1@ OUT@}
set INT(capx) [expr {$SLOT0 + $SLOTP * ([llength $INT(slots)] - 1) + 0.63 + 1.7 + 4.8}]
# row B of half n, from the axis outward (half p mirrors it): the summing-node switches, then
# the array's switches, the one on the opposite output first
set INT(rowb) [concat \
    [list {n SC_N {x@ p2e l1@ vss}} {n SC_N {l1@ p1e b1@ vss}} {n SC_N {b1@ p2e vsum vss}}] \
    [sw o1~ cdl@ p2 p2b] [sw vcm cdl@ p1 p1b] \
    [sw vin@ cinl@ p2 p2b] [sw vcm cinl@ p1 p1b] \
    [sw o2@ c21l@ p1 p1b] [sw vcm c21l@ p2 p2b]]
# channels, bottom to top. C2: the OTA's nets, the halves' nets with an empty track between, the
# summing nodes at the top; C1: row B's phases and references, the outputs' cross-coupled tracks, the summing
# nodes; C0: the capacitors' nets, the output lowest (its spines end there), l1 at the top.
set C2SLOTS {vss vdd vbn vbp vcmfb vbpl tl vcn vcp vgc nbl|rn ra|rp tail . tp|tn . fp|fn . dp . dn .
             OUTp|OUTn . xp . xn}
set INT(c1) {p1e p2e p1 p1b p2 p2b vdd vss vbn vcm vsum vinp|vinn o2p|o2n . o1p . o1n . xp|xn}
set INT(c0) {o1p|o1n . vcmfb oap|oan gap|gan obp|obn gbp|gbn vss cinlp|cinln cdlp|cdln c21lp|c21ln
             b1p|b1n . l1p|l1n}
# shared nets' spines at both ends and the channels they join
set SPINES {vdd {C2 C1} vss {C2 C1 C0} vbn {C2 C1} vcmfb {C2 C0}}

if {![info exists ::NO_MAIN]} {
    if {[catch draw_int err]} { puts stderr "muntjac_int1.tcl: $err"; puts stderr $::errorInfo; exit 1 }
    quit -noprompt
}
