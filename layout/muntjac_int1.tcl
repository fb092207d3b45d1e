# muntjac_int1: layout of the band-pass integrator INT1 (spice/muntjac_int1.spice) on SG13G2.
# Run by `make layout`: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/muntjac_int1.tcl
# from the project's root; writes build/gds/muntjac_int1.gds (cells in build/layout).
#
# Floorplan, bottom to top:
#   OTA NMOS row (bottom sources, cascodes, bias branches, the four rppd)  \ risers up to channel C2
#   OTA PMOS row (top sources, tail, interdigitated input pair, cascodes)  /
#     the input cascodes' replica bias: MSA beside its copy MPL, MRC beside MC1/MC2; the top
#     sources' reference MPL feeds tl, the source of the pair's replica MRIn/MRIp at the pair's
#     two ends; MBL sits under its cascode MBLC (gate vcn) in the NMOS row
#   channel C2: the OTA's nets, one Metal3 track each
#   row B: the array's switches (muntjac_sw), its three NMOS a side, the CMFB's transmission gates
#   channel C1: row B's phases, supplies, references and inputs, and the ports
#   channel C0: the capacitors' nets, the summing nodes at its top
#   the CMFB's six capacitors (left) and the common-centroid array of both halves (right)
# Wiring: every device terminal is brought to Metal4 and runs up (a riser) to its net's Metal3
# track in the channel above; capacitor units drop down on Metal4 to channel C0. A few Metal4
# spines join C2 to C1 and C0 on the left. The summing nodes xp, xn are kept short: their two
# spines stand beside the two switches Mlx in the middle of row B, over the input pair's right
# half, each in the first place free of Metal4 right of its Mlx's own riser; in channels and
# array columns they have an empty track or slot on each side. Metal1/2 stay inside devices,
# Metal5 and TopMetal1 inside the capacitor arrays. The arrays are drawn first; a device whose
# risers would meet a Metal4 line already drawn moves right in 0.5 um steps; a check at the end
# refuses two Metal4 lines of different nets too close. Every port of muntjac_int1 is labelled on its Metal3 track, in the
# order of the .subckt line. Magic writes no EXTBlock over the rppd: `make layout` adds it
# afterwards (layout/rppd_extblock.py). Device cells come from the kit's generators; a stale
# .mag of one would be read in place of the new one, so `make layout` starts from an empty
# build/layout.
# Checked: `signoff run signoff/muntjac_int1.toml --only drc,lvs` (DRC zero, LVS matched; area
# 1.197e5 um2) and `make pex`: 179 fF (xp) and 193 fF (xn) of wiring capacitance on the summing
# nodes, about 0.47 pF on each output (most of it to vss: the output's lines stand between vss
# lines in the array's columns), 15 fF from o1 to b1 and 22 fF between the outputs. Simulated
# extracted: `make int1-alone` (tb_int1_settle at slow_hot and slow_cold) and the whole biquad
# (signoff/muntjac.toml).

# ---------------------------------------------------------------- sizes (build/xschem/*.spice)
# Each MOS is {w l nf}: w is one finger's width (schematic w / ng), l the length, nf = ng.
# muntjac_sw: the array's switch (NMOS w=24u ng=8, PMOS w=64u ng=16)
set SW_N   {3 0.4 8}
set SW_P   {4 0.2 16}
# muntjac_tg: the CMFB's transmission gate (NMOS w=3u ng=1, PMOS w=8u ng=2)
set TG_N   {3 0.4 1}
set TG_P   {4 0.2 2}
# muntjac_sc1: Mlx, Mbv, Mlb (w=20u ng=4)
set SC_N   {5 0.2 4}
# muntjac_ota
set OTA_MBL  {2 1 1}       ;# vbpl's current from vbn, drain on nbl under its cascode MBLC
set OTA_MBLC {10 0.5 3}    ;# MBL's cascode (w=30u ng=3), gate vcn like MCNp/MCNn
set OTA_MPL  {12 0.5 2}    ;# the top sources' reference, drain on tl (the replica pair's source)
set OTA_MRI  {10 0.15 1}   ;# MRIp/MRIn: one finger of the input pair, at its row's ends
set OTA_MSA  {12 0.5 2}    ;# input-cascode replica's source, a copy of MPL beside it
set OTA_MRC  {5 0.15 1}    ;# input-cascode replica diode, bulk on tail like MC1/MC2
set OTA_MT   {12 0.5 92}   ;# tail (w=1104u)
set OTA_MRP  {10 0.3 3}    ;# PMOS cascode-bias replica
set OTA_MBP  {1 1 1}
set OTA_MPN  {2 1 1}
set OTA_MRN  {7.5 0.5 2}   ;# NMOS cascode-bias replica
set OTA_M12  {10 0.15 10}  ;# input pair: each side (w=400u ng=40) as 4 units of 10 fingers
set OTA_MC   {10 0.15 10}  ;# MC1/MC2 (w=200u ng=20) as 2 units of 10 fingers
set OTA_MTo  {12 0.5 8}    ;# output-branch top sources MTp/MTn
set OTA_MCP  {10 0.3 24}   ;# PMOS cascodes MCPp/MCPn
set OTA_MCN  {10 0.5 12}   ;# NMOS cascodes MCNp/MCNn
set OTA_MB1  {2 1 13}      ;# bottom sources on vcmfb (w=52u ng=26) as 2 units of 13 fingers
set OTA_MB2  {2 1 1}       ;# bottom sources on vbn (w=2u ng=1)
set OTA_RCP  {0.5 38.6}    ;# rppd w l
set OTA_RCN  {0.5 45}
set OTA_RA   {0.5 50}      ;# input-cascode replica: source resistor (ra to vss)
set OTA_RG   {0.5 10}      ;# input-cascode replica: gate resistor (vgc to vss)
# muntjac_sc1 capacitors: unit side in um (each capacitor keeps the schematic's unit, all on one pitch)
set CU(A) 10.0     ;# C2  13 units
set CU(B) 10.0     ;# C3  13 units
set CU(I) 9.724    ;# Cin  6 units
set CU(D) 9.967    ;# Cd   6 units
set CU(K) 9.963    ;# C21  7 units
set CU(M) 10.0     ;# Cm   2 units
set CU(X) 10.0     ;# dummy
set CMFB_CU 10.0   ;# muntjac_cmfb: CC and CS, 10 x 10 um
# Half p of the array, row 0 at the top, point-symmetric about the centre unit (A = C2 at the
# centre; the odd unit of C3 and of C21 share one symmetric pair, as do the two dummies X).
set CAPMAP {
  "D B I B A B A"
  "A K B A K A D"
  "K I A B I B M"
  "X B D A D K X"
  "M B I B A I K"
  "D A K A B K A"
  "A B A B I B D"
}
# Half n is the mirror image of half p about the array's centre line.

# ---------------------------------------------------------------- pitches (um)
set TP    0.7      ;# channel track pitch (Metal3 0.3 wide)
set CAPX  18.5     ;# capacitor unit pitch, x (unit, then its column of eleven Metal4 slots)
set CAPY  12.0     ;# capacitor unit pitch, y
set GAPN  1.9      ;# gap left of an NMOS (its gate and bulk risers stand there)
set GAPP  2.3      ;# gap left of a PMOS (and n-well spacing)

# ---------------------------------------------------------------- painting helpers
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Vias from metal `from` up to metal `to` (1..5) at x y: 0.2 um cuts, 0.3 um pads at the ends,
# 0.4 um pads (minimum area) on the metals in between.
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { sq via$n $x $y 0.2 }
    for {set n $from} {$n <= $to} {incr n} {
        sq m$n $x $y [expr {($n == $from || $n == $to) ? 0.3 : 0.4}]
    }
}
# TopMetal1 down to Metal4 at x y (TopVia1 on a Metal5 pad, Via4 under it).
proc topvia {x y} {
    sq via5 $x $y 0.62
    sq m6 $x $y 1.26
    sq m5 $x $y 0.9
    sq via4 $x $y 0.2
    sq m4 $x $y 0.3
}

# ---------------------------------------------------------------- channels and Metal4 lines
# A channel is one Metal3 track a net, 0.3 um wide, on the pitch TP from y0 upwards.
proc channel {ch y0 nets} {
    set i 0
    foreach n $nets {
        set ::TRK($ch,$n) [expr {$y0 + $::TP * $i}]
        incr i
    }
    set ::CHTOP($ch) [expr {$y0 + $::TP * ($i - 1) + 0.15}]
}
proc ty {ch net} {
    if {![info exists ::TRK($ch,$net)]} { error "net $net has no track in channel $ch" }
    return $::TRK($ch,$net)
}
proc m4line {net x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    rect m4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    lappend ::M4 [list $net $x $lo $hi]
}
proc hit {ch net x} {
    set k "$ch,$net"
    if {![info exists ::LO($k)]} { set ::LO($k) $x; set ::HI($k) $x; lappend ::KEYS $k }
    set ::LO($k) [expr {min($::LO($k), $x)}]
    set ::HI($k) [expr {max($::HI($k), $x)}]
}
# A Metal4 line from a Metal4 pad at x y to net's track in channel ch (the first of a list of
# channels that has one), with its Via3.
proc riser {net x y chs} {
    foreach ch $chs { if {[info exists ::TRK($ch,$net)]} break }
    set yt [ty $ch $net]
    m4line $net $x $y $yt
    stack $x $yt 3 4
    hit $ch $net $x
}
# A Metal4 line joining net's tracks in the channels listed (lowest first).
proc spine {net x chs} {
    set y1 [ty [lindex $chs 0] $net]
    set y2 [ty [lindex $chs end] $net]
    m4line $net $x $y1 $y2
    foreach ch $chs {
        stack $x [ty $ch $net] 3 4
        hit $ch $net $x
    }
}
# free X0 XS LO HI: no Metal4 line yet within reach of the lines at X0 + each of XS, LO..HI.
proc free {x0 xs lo hi} {
    foreach seg $::M4 {
        lassign $seg n x a b
        if {$a > $hi + 0.22 || $b < $lo - 0.22} continue
        foreach dx $xs { if {abs($x0 + $dx - $x) < 0.52} { return 0 } }
    }
    return 1
}
proc trackof {net chs} {
    foreach ch $chs { if {[info exists ::TRK($ch,$net)]} { return $::TRK($ch,$net) } }
    error "net $net has no track in channels $chs"
}
proc draw_tracks {} {
    foreach k $::KEYS {
        lassign [split $k ,] ch net
        set y $::TRK($k)
        rect m3 [expr {$::LO($k) - 0.3}] [expr {$y - 0.15}] [expr {$::HI($k) + 0.3}] [expr {$y + 0.15}]
    }
}
# Two Metal4 lines of different nets closer than 0.21 um (Metal4 spacing) would short or fail DRC.
proc check_m4 {} {
    set bad 0
    set n [llength $::M4]
    set segs [lsort -real -index 1 $::M4]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segs $i] na xa la ha
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $segs $j] nb xb lb hb
            if {$xb - $xa >= 0.52} break
            if {$na eq $nb} continue
            if {$lb < $ha + 0.22 && $la < $hb + 0.22} {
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
    set key "$type $params"
    if {[info exists ::GEN($key)]} { return $::GEN($key) }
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
    set ::GEN($key) $def
    set ::GEO($def) [geom $def]
    return $def
}
# geom CELL: the generated cell's drawn features read back from its .mag, in um:
# strips (diffusion contacts, left to right), gates (poly contacts), ring (bulk contacts), box.
proc geom {def} {
    set f [open $def.mag]
    set u 0.01
    set layer ""
    set geo [dict create strips {} gates {} ring {} outer {} poly {}]
    while {[gets $f line] >= 0} {
        if {[string match "magscale 1 2" $line]} { set u 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
            switch -- $layer {
                ndiffc - pdiffc { dict lappend geo strips $r }
                polycont { dict lappend geo gates $r }
                psubdiffcont - nsubdiffcont { dict lappend geo ring $r }
                psubdiff - nsubdiff { dict lappend geo outer $r }
                poly - ppolyres { dict lappend geo poly $r }
            }
        }
    }
    close $f
    dict set geo strips [lsort -real -index 0 [dict get $geo strips]]
    set ol 1e9; set ob 1e9; set or -1e9; set ot -1e9
    foreach r [dict get $geo outer] {
        lassign $r a b c d
        set ol [expr {min($ol,$a)}]; set ob [expr {min($ob,$b)}]
        set or [expr {max($or,$c)}]; set ot [expr {max($ot,$d)}]
    }
    dict set geo box [list $ol $ob $or $ot]
    return $geo
}

# mos KIND {w l nf} XL YB D G S B CH: a MOS (KIND n or p) with its guard ring, left edge of its
# gap at XL, ring bottom at YB; terminals D G S B (spice order) risen to channel CH.
# Returns the x of the ring's right edge. A device whose risers would meet a Metal4 line already
# drawn moves right in 0.5 um steps until they stand free.
# Inside: Metal3 buses over the source (upper band) and drain (lower band) strips; the gate
# contacts joined by a Metal2 bar; the gate and bulk risers stand in the gap on the left.
proc mos {kind size xl yb d g s b ch} {
    lassign $size w l nf
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set gap  [expr {$kind eq "n" ? $::GAPN : $::GAPP}]
    # source and drain vias over 60 % of the finger, so their Metal2 keeps 0.21 um from the gate's
    set def [gen $type "w $w l $l nf $nf guard 1 viasrc 60 viadrn 60"]
    set geo $::GEO($def)
    lassign [dict get $geo box] ol ob or ot
    set s0 [lindex [dict get $geo strips] 0]
    set s1 [lindex [dict get $geo strips] 1]
    set rxs [list [expr {$ol - 1.1}] [expr {$ol - 0.5}] [expr {([lindex $s0 0] + [lindex $s0 2]) / 2.0}] \
                  [expr {([lindex $s1 0] + [lindex $s1 2]) / 2.0}]]
    set hi -1e9
    foreach n [list $d $g $s $b] { set hi [expr {max($hi, [trackof $n $ch])}] }
    while {![free [expr {$xl + $gap - $ol}] $rxs $yb $hi]} { set xl [expr {$xl + 0.5}] }
    set x0 [r5 [expr {$xl + $gap - $ol}]]
    set y0 [r5 [expr {$yb - $ob}]]
    getcell $def child 0 0 parent $x0 $y0
    # source and drain strips
    set ys -1e9; set yd 1e9
    foreach r [dict get $geo strips] {
        lassign $r ra rb rc re
        set ys [expr {max($ys, $re)}]; set yd [expr {min($yd, $rb)}]
    }
    # keep the strips' Metal2 0.21 um from the gate bars (top and bottom contact rows)
    set gtb 1e9; set gbt -1e9
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        if {$rb > 0} { set gtb [expr {min($gtb, $rb)}] } else { set gbt [expr {max($gbt, $re)}] }
    }
    set mhi [expr {min($ys - 0.11, $gtb - 0.065 - 0.21)}]
    set mlo [expr {max($yd + 0.11, $gbt + 0.065 + 0.21)}]
    set ys [expr {$y0 + $mhi - 0.15}]
    set yd [expr {$y0 + $mlo + 0.15}]
    set xs {}
    foreach r [dict get $geo strips] { lassign $r ra rb rc re; lappend xs [expr {$x0 + ($ra + $rc) / 2.0}] }
    if {$nf > 1} {
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$ys - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$ys + 0.15}]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$yd - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yd + 0.15}]
    }
    # Metal2 over each strip's full contacted length, under the vias to the buses
    foreach r [dict get $geo strips] {
        lassign $r ra rb rc re
        rect m2 [expr {$x0 + ($ra + $rc) / 2.0 - 0.1}] [expr {$y0 + $mlo}] [expr {$x0 + ($ra + $rc) / 2.0 + 0.1}] [expr {$y0 + $mhi}]
    }
    set k 0
    foreach x $xs {
        if {$k % 2 == 0} { stack $x $ys 2 3 } else { stack $x $yd 2 3 }
        incr k
    }
    if {$nf == 1} {
        # no buses: Metal3 pads of minimum area under the risers
        sq m3 [lindex $xs 0] $ys 0.4
        sq m3 [lindex $xs 1] $yd 0.4
    }
    stack [lindex $xs 0] $ys 3 4
    riser $s [lindex $xs 0] $ys $ch
    stack [lindex $xs 1] $yd 3 4
    riser $d [lindex $xs 1] $yd $ch
    # gate: contacts at both ends of the fingers, each row joined by Metal1 and Metal2 bars; the
    # top bar runs out to the gate riser at the left
    set ga 1e9; set gc -1e9; set gt -1e9
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        set ga [expr {min($ga,$ra)}]; set gc [expr {max($gc,$rc)}]; set gt [expr {max($gt,$rb)}]
    }
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        if {$rb != $gt && $rb > 0} continue
        # bars at least 0.6 um long (Metal2 minimum area)
        set gm [expr {($ga + $gc) / 2.0}]
        set gh [expr {max(($gc - $ga) / 2.0 + 0.02, 0.3)}]
        rect m1 [expr {$x0 + $ga - 0.025}] [expr {$y0 + $rb - 0.025}] [expr {$x0 + $gc + 0.025}] [expr {$y0 + $re + 0.025}]
        rect m2 [expr {$x0 + $gm - $gh}] [expr {$y0 + $rb - 0.065}] [expr {$x0 + $gm + $gh}] [expr {$y0 + $re + 0.065}]
        if {$rb == $gt} { set gb $rb; set ge $re }
    }
    set xg [expr {$x0 + $ol - 1.1}]
    set yg [expr {$y0 + ($gb + $ge) / 2.0}]
    rect m2 [expr {$xg - 0.15}] [expr {$y0 + $gb - 0.065}] [expr {$x0 + $ga}] [expr {$y0 + $ge + 0.065}]
    stack $xg $yg 2 4
    riser $g $xg $yg $ch
    # bulk: the ring's bottom-left corner, out on Metal2 to the bulk riser
    set rl 1e9; set rbot 1e9
    foreach r [dict get $geo ring] {
        lassign $r ra rb rc re
        if {$re - $rb > $rc - $ra} { set rl [expr {min($rl, ($ra + $rc) / 2.0)}] } else { set rbot [expr {min($rbot, ($rb + $re) / 2.0)}] }
    }
    set xb [expr {$x0 + $ol - 0.5}]
    set yb2 [expr {$y0 + $rbot}]
    stack [expr {$x0 + $rl}] $yb2 1 2
    rect m2 [expr {$xb - 0.15}] [expr {$yb2 - 0.15}] [expr {$x0 + $rl}] [expr {$yb2 + 0.15}]
    stack $xb $yb2 2 4
    riser $b $xb $yb2 $ch
    set ::ROWTOP [expr {max($::ROWTOP, $y0 + $ot)}]
    return [expr {$x0 + $or}]
}

# res {w l} XL YB R1 R2 B CH: an rppd (no contact bar), body ring tied to B.
proc res {size xl yb r1 r2 b ch} {
    lassign $size w l
    set def [gen rppd "w $w l $l bar 0 guard 1"]
    set geo $::GEO($def)
    lassign [dict get $geo box] ol ob or ot
    set hi [expr {max([trackof $r1 $ch], [trackof $r2 $ch], [trackof $b $ch])}]
    while {![free [expr {$xl + $::GAPN - $ol}] [list 0 1.0 [expr {$ol - 0.5}]] $yb $hi]} {
        set xl [expr {$xl + 0.5}]
    }
    set x0 [r5 [expr {$xl + $::GAPN - $ol}]]
    set y0 [r5 [expr {$yb - $ob}]]
    getcell $def child 0 0 parent $x0 $y0
    set ::RES [lappend ::RES [list $def $x0 $y0]]
    # terminals: poly contacts at the top (r1) and bottom (r2), Metal2 pads over them
    set ytop -1e9; set ybot 1e9
    foreach r [dict get $geo gates] {
        lassign $r ra rb rc re
        set ytop [expr {max($ytop, ($rb+$re)/2.0)}]; set ybot [expr {min($ybot, ($rb+$re)/2.0)}]
    }
    stack $x0 [expr {$y0 + $ytop}] 2 4
    sq m2 $x0 [expr {$y0 + $ytop}] 0.45
    riser $r1 $x0 [expr {$y0 + $ytop}] $ch
    # the bottom terminal goes right on Metal3 before it rises
    set yb3 [expr {$y0 + $ybot}]
    stack $x0 $yb3 2 3
    sq m2 $x0 $yb3 0.45
    rect m3 $x0 [expr {$yb3 - 0.15}] [expr {$x0 + 1.0}] [expr {$yb3 + 0.15}]
    stack [expr {$x0 + 1.0}] $yb3 3 4
    riser $r2 [expr {$x0 + 1.0}] $yb3 $ch
    # body ring, bottom-left corner
    set rl 1e9; set rbot 1e9
    foreach r [dict get $geo ring] {
        lassign $r ra rb rc re
        if {$re - $rb > $rc - $ra} { set rl [expr {min($rl, ($ra + $rc) / 2.0)}] } else { set rbot [expr {min($rbot, ($rb + $re) / 2.0)}] }
    }
    set xb [expr {$x0 + $ol - 0.5}]
    set yb2 [expr {$y0 + $rbot}]
    stack [expr {$x0 + $rl}] $yb2 1 2
    rect m2 [expr {$xb - 0.15}] [expr {$yb2 - 0.15}] [expr {$x0 + $rl}] [expr {$yb2 + 0.15}]
    stack $xb $yb2 2 4
    riser $b $xb $yb2 $ch
    set ::ROWTOP [expr {max($::ROWTOP, $y0 + $ot)}]
    return [expr {$x0 + $or}]
}

# ---------------------------------------------------------------- blocks
# muntjac_sw between a and b, closed while en is high; returns the right edge.
proc sw {x y a b en enb ch} {
    set x [mos n $::SW_N $x $y $a $en $b vss $ch]
    return [mos p $::SW_P $x $y $b $enb $a vdd $ch]
}
# muntjac_tg (the CMFB's smaller gate).
proc tg {x y a b en enb ch} {
    set x [mos n $::TG_N $x $y $a $en $b vss $ch]
    return [mos p $::TG_P $x $y $b $enb $a vdd $ch]
}
# muntjac_sc1's switch Mlx of one half (h = p or n), from l1 to the summing node x: the two
# stand together in the middle of row B, over the OTA's input pair.
proc mlx {x y h ch} {
    return [mos n $::SC_N $x $y l1$h p2e x$h vss $ch]
}
# muntjac_sc1's other devices of one half: two NMOS and six switches.
proc sc1_half {x y h ch} {
    set o [expr {$h eq "p" ? "n" : "p"}]
    set x [mos n $::SC_N $x $y b1$h p2e vsum vss $ch]    ;# Mbv
    set x [mos n $::SC_N $x $y l1$h p1e b1$h vss $ch]    ;# Mlb
    set x [sw $x $y vin$h cinl$h p2 p2b $ch]             ;# Cin's switches
    set x [sw $x $y vcm cinl$h p1 p1b $ch]
    set x [sw $x $y o1$o cdl$h p2 p2b $ch]               ;# Cd samples the opposite output
    set x [sw $x $y vcm cdl$h p1 p1b $ch]
    set x [sw $x $y o2$h c21l$h p1 p1b $ch]              ;# C21 takes INT2's output
    set x [sw $x $y vcm c21l$h p2 p2b $ch]
    return $x
}
# muntjac_cmfb's gates of one side (h = p or n): two sampling pairs taking turns.
proc cmfb_half {x y h ch} {
    foreach {s pa pb} {a p1 p2 b p2 p1} {
        set x [tg $x $y vcm o$s$h $pa ${pa}b $ch]
        set x [tg $x $y vbn g$s$h $pa ${pa}b $ch]
        set x [tg $x $y o1$h o$s$h $pb ${pb}b $ch]
        set x [tg $x $y vcmfb g$s$h $pb ${pb}b $ch]
    }
    return $x
}
# The OTA's PMOS row: reference, tail, input pair (ABBA ABBA with dummies), cascodes, output
# branch. The pair's one-finger replica stands inside the dummies, one device at each end: MRIn
# (gate xp, as the B units) on the left, MRIp (gate xn, as the A units) on the right.
proc ota_prow {x y ch} {
    set x [mos p $::OTA_MPL $x $y tl vbpl vdd vdd $ch]
    set x [mos p $::OTA_MSA $x $y ra vbpl vdd vdd $ch]
    set x [mos p $::OTA_MT $x $y tail vbpl vdd vdd $ch]
    set x [mos p $::OTA_MPN $x $y vcn vbp vdd vdd $ch]
    set x [mos p $::OTA_MRP $x $y vcp vcp rp vdd $ch]
    set dum [list [lindex $::OTA_M12 0] [lindex $::OTA_M12 1] 2]
    set x [mos p $dum $x $y tail tail tail tail $ch]
    set x [mos p $::OTA_MRI $x $y vbpl xp tl tl $ch]      ;# MRIn (gate inn = xp, as the B units)
    foreach u {A B B A A B B A} {
        if {$u eq "A"} { set x [mos p $::OTA_M12 $x $y dn xn tail tail $ch] } \
        else           { set x [mos p $::OTA_M12 $x $y dp xp tail tail $ch] }
    }
    set x [mos p $::OTA_MRI $x $y vbpl xn tl tl $ch]      ;# MRIp (gate inp = xn, as the A units)
    set x [mos p $dum $x $y tail tail tail tail $ch]
    foreach u {A B B A} {
        if {$u eq "A"} { set x [mos p $::OTA_MC $x $y fn vgc dn tail $ch] } \
        else           { set x [mos p $::OTA_MC $x $y fp vgc dp tail $ch] }
    }
    set x [mos p $::OTA_MRC $x $y vgc vgc ra tail $ch]
    set x [mos p $::OTA_MTo $x $y tp vbpl vdd vdd $ch]
    set x [mos p $::OTA_MCP $x $y o1p vcp tp vdd $ch]
    set x [mos p $::OTA_MCP $x $y o1n vcp tn vdd $ch]
    set x [mos p $::OTA_MTo $x $y tn vbpl vdd vdd $ch]
    return $x
}
# The OTA's NMOS row: bias branches, NMOS cascodes, bottom sources interdigitated with dummies.
proc ota_nrow {x y ch} {
    set x [res $::OTA_RCP $x $y vdd rp vss $ch]
    set x [res $::OTA_RCN $x $y rn vss vss $ch]
    set x [res $::OTA_RA $x $y ra vss vss $ch]
    set x [res $::OTA_RG $x $y vgc vss vss $ch]
    set x [mos n $::OTA_MBL $x $y nbl vbn vss vss $ch]
    set x [mos n $::OTA_MBLC $x $y vbpl vcn nbl vss $ch]
    set x [mos n $::OTA_MBP $x $y vcp vbn vss vss $ch]
    set x [mos n $::OTA_MRN $x $y vcn vcn rn vss $ch]
    set x [mos n $::OTA_MCN $x $y o1p vcn fp vss $ch]
    set x [mos n $::OTA_MCN $x $y o1n vcn fn vss $ch]
    set dum [list [lindex $::OTA_MB1 0] [lindex $::OTA_MB1 1] 1]
    set x [mos n $dum $x $y vss vss vss vss $ch]
    set x [mos n $::OTA_MB2 $x $y fp vbn vss vss $ch]
    foreach u {A B B A} {
        if {$u eq "A"} { set x [mos n $::OTA_MB1 $x $y fp vcmfb vss vss $ch] } \
        else           { set x [mos n $::OTA_MB1 $x $y fn vcmfb vss vss $ch] }
    }
    set x [mos n $::OTA_MB2 $x $y fn vbn vss vss $ch]
    set x [mos n $dum $x $y vss vss vss vss $ch]
    return $x
}

# One capacitor unit of side u centred at xc yc: top plate (TopMetal1) to net top, bottom plate
# (Metal5) to net bot; both reach their Metal4 lines at xt and xb, which drop to channel ch.
proc capunit {u xc yc top bot xt xb ch} {
    set def [gen cap_cmim "w $u l $u"]
    getcell $def child 0 0 parent [r5 $xc] [r5 $yc]
    set hb [expr {$u / 2.0 + 0.6}]
    set dir [expr {$xt > $xc ? 1 : -1}]
    # bottom plate: a Metal5 tab at the lower edge, out to xb
    set ytab [expr {$yc - $hb + 0.6}]
    rect m5 [expr {$xc + $dir * ($hb - 0.1)}] [expr {$ytab - 0.4}] [expr {$xb + $dir * 0.2}] [expr {$ytab + 0.4}]
    sq via4 $xb $ytab 0.2
    sq m4 $xb $ytab 0.3
    m4line $bot $xb $ytab [ty $ch $bot]
    stack $xb [ty $ch $bot] 3 4
    hit $ch $bot $xb
    # top plate: a TopMetal1 tab at mid height, out to xt
    set ytt [expr {$yc + 1.0}]
    rect m6 $xc [expr {$ytt - 0.82}] [expr {$xt + $dir * 0.63}] [expr {$ytt + 0.82}]
    topvia $xt $ytt
    m4line $top $xt $ytt [ty $ch $top]
    stack $xt [ty $ch $top] 3 4
    hit $ch $top $xt
}

# The array of both halves: CAPMAP for half p, mirrored for half n, a ring of dummies around
# each half; unit (c, r) of half p uses Metal4 lines to its right, half n to its left.
proc cap_array {x0 y0 ch} {
    set nets(A) {l1 o1}; set nets(B) {x b1}; set nets(I) {b1 cinl}; set nets(D) {b1 cdl}
    set nets(K) {b1 c21l}; set nets(M) {o1 cdl}; set nets(X) {vss vss}
    # the Metal4 line of each net in a unit's column, by offset from the unit's centre: the
    # summing node x nearest the unit with two slots left empty beside it (its coupling to the
    # other lines), the top plates' nets before the bottom plates' (TopMetal1 pads keep their
    # spacing to the next unit), "." an empty slot. The output o1 stands between two vss lines:
    # beside b1 (C2's far plate in phase 1) or l1 its coupling would add to C2 and move INT1's
    # ratio (drawn next to b1, about 100 fF over the array: INT1's step 2.8 % short); vss2 is a
    # shield line the full height of each column.
    set slot {x . . l1 b1 vss o1 vss2 cinl cdl c21l}
    set rows {}
    foreach line $::CAPMAP { lappend rows [split [string map {" " ""} $line] ""] }
    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    # half p: columns -1 .. nc (ring), centre x of column c
    foreach h {p n} {
        for {set r -1} {$r <= $nr} {incr r} {
            for {set c -1} {$c <= $nc} {incr c} {
                if {$r < 0 || $r >= $nr || $c < 0 || $c >= $nc} { set t X } else {
                    set t [lindex $rows $r $c]
                }
                if {$h eq "p"} {
                    set xc [expr {$x0 + ($c + 1) * $::CAPX}]
                    set dir 1
                } else {
                    set xc [expr {$x0 + (2 * $nc + 3) * $::CAPX + 6.0 - ($c + 1) * $::CAPX}]
                    set dir -1
                }
                set yc [expr {$y0 + ($nr - $r) * $::CAPY}]
                lassign $nets($t) nt nb
                set top [expr {$nt eq "vss" ? "vss" : "$nt$h"}]
                set bot [expr {$nb eq "vss" ? "vss" : "$nb$h"}]
                set it [lsearch $slot $nt]
                set ib [lsearch $slot $nb]
                set xt [expr {$xc + $dir * (6.3 + 0.6 * $it)}]
                set xb [expr {$xc + $dir * (6.3 + 0.6 * $ib)}]
                capunit $::CU($t) $xc $yc $top $bot $xt $xb $ch
                # the column's shield line, from its top dummy down to the channel
                if {$r < 0} {
                    set xs [expr {$xc + $dir * (6.3 + 0.6 * [lsearch $slot vss2])}]
                    m4line vss $xs [expr {$yc + 1.0}] [ty $ch vss]
                    stack $xs [ty $ch vss] 3 4
                    hit $ch vss $xs
                }
            }
        }
    }
}
# muntjac_cmfb's six capacitors in a row with a dummy at each end.
proc cmfb_caps {x0 y0 ch} {
    set c 0
    foreach {top bot} {vss vss vcmfb o1p gap oap gbp obp gbn obn gan oan vcmfb o1n vss vss} {
        set xc [expr {$x0 + $c * $::CAPX}]
        capunit $::CMFB_CU $xc $y0 $top $bot [expr {$xc + 6.3}] [expr {$xc + 6.9}] $ch
        incr c
    }
    return [expr {$x0 + $c * $::CAPX}]
}

# ---------------------------------------------------------------- INT1
set PORTS {vdd vss vcm vsum vbp vbn vinp vinn o1p o1n o2p o2n p1 p1b p2 p2b p1e p2e}
# channel C2 (the OTA) and C1 (the rest); C1's summing-node tracks lie at the top, next to the
# array, and its phase tracks at the bottom, with the supplies and quiet nets between. A "."
# is an empty track: the summing nodes xp, xn have one on each side (their coupling).
set C2NETS {vss vdd vbn vbp vcmfb vbpl tl nbl vcp vcn rp rn ra vgc tp tn tail dn dp fn fp o1p . o1n
            . xp . xn}
set C1NETS {p1e p2e p1 p1b p2 p2b vdd vss vbn vcm vsum vinp vinn o2p o2n}
# channel C0, between C1 and the arrays: the capacitors' nets, the summing nodes at the top
set C0NETS {vcmfb gap oap gbp obp gan oan gbn obn cinlp cinln cdlp cdln c21lp c21ln
            o1p . o1n . l1p . l1n . b1p . b1n . xp . xn . vss}
# spines on the left, through row B's left end: net and the channels it joins
set SPINES {vdd {C2 C1} vbn {C2 C1} vcmfb {C2 C0} o1p {C2 C0} vss {C2 C1 C0} o1n {C2 C0}}
# the summing nodes' spines stand beside the two Mlx, over the input pair, in the first place
# free of Metal4 from C2 up to C0 right of the Mlx's own riser (the track's left end in C0)
proc xspine {net} {
    set lo [expr {[ty C2 $net] - 0.15}]
    set hi [expr {[ty C0 $net] + 0.15}]
    set x $::LO(C0,$net)
    while {![free $x {0} $lo $hi]} { set x [expr {$x + 0.5}] }
    spine $net $x {C2 C0}
}

# Draw in order: channels are set before any riser, so rows are laid out from fixed heights.
set TOP muntjac_int1
proc main {} {
    file mkdir build/layout build/gds
    cd build/layout
    snap internal
    units microns
    load $::TOP
    set ::M4 {}
    set ::KEYS {}
    set ::RES {}
    # heights: OTA NMOS row 0..; its tallest device is the 50 um rppd
    set ::ROWTOP -1e9
    set yN 0.0
    set yP 53.0
    set yC2 [expr {$yP + 17.0}]
    channel C2 $yC2 $::C2NETS
    set yB [expr {$::CHTOP(C2) + 2.0}]
    set yC1 [expr {$yB + 9.0}]
    channel C1 $yC1 $::C1NETS
    channel C0 [expr {$::CHTOP(C1) + 1.0}] $::C0NETS
    set yA [expr {$::CHTOP(C0) + 9.0}]
    set xs [expr {[llength $::SPINES] * 0.35 + 2.0}]
    # the arrays first: their Metal4 lines are fixed, and the devices below stand clear of them
    set xa [cmfb_caps [expr {$xs + 8.0}] $yA C0]
    cap_array [expr {$xa + 4.0}] $yA C0
    set x [sc1_half $xs $yB p {C1 C0}]
    set x [mlx $x $yB p {C1 C0}]
    set x [mlx $x $yB n {C1 C0}]
    set x [sc1_half $x $yB n {C1 C0}]
    set x [cmfb_half $x $yB p {C1 C0}]
    set x [cmfb_half $x $yB n {C1 C0}]
    ota_prow $xs $yP C2
    ota_nrow $xs $yN C2
    set i 0
    foreach {n chs} $::SPINES { spine $n [expr {1.0 + 0.7 * $i}] $chs; incr i }
    xspine xp
    xspine xn
    draw_tracks
    check_m4
    # ports: a label on each port's track, at its left end
    set i 1
    foreach p $::PORTS {
        foreach ch {C1 C0 C2} { if {[info exists ::TRK($ch,$p)]} break }
        set y $::TRK($ch,$p)
        set xl [expr {$::LO($ch,$p) - 0.3}]
        box values [r5 $xl]um [r5 [expr {$y - 0.15}]]um [r5 [expr {$xl + 0.3}]]um [r5 [expr {$y + 0.15}]]um
        label $p c m3
        port make $i
        incr i
    }
    save $::TOP
    gds write ../gds/$::TOP.gds
}
if {![info exists ::NO_MAIN]} {
    if {[catch main err]} { puts stderr "muntjac_int1.tcl: $err"; puts stderr $::errorInfo; exit 1 }
    quit -noprompt
}
