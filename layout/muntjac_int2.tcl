# INT2 layout on SG13G2

# Run by `make layout`: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/muntjac_int2.tcl
# from the project's root; writes build/gds/muntjac_int2.gds and prints its route table. INT2
# (spice/muntjac_int2.spice: muntjac_sc2, the OTA, the CMFB on swapped phases) is drawn by INT1's
# procedures and floorplan (layout/muntjac_int1.tcl); this file gives its description.
# Checked on 956ff03 (extracted, bias and phase generator from their schematics):
# `signoff run signoff/muntjac_int2.toml --only drc,lvs,pex`: DRC zero, LVS matched, area 7.72e4
# um2. `make pex`, wiring capacitance: xp 72.7 and xn 73.2 fF, o2p 175.5 and o2n 175.4 fF, b2 119.6
# fF, l2 104.2 fF, every p/n pair within 0.97 %. Route resistance as INT1's table computes it:
# o2 38.1, x 18.9, l2 42.1, b2 43.3, c12l 39.5 Ohm.
set NO_MAIN 1
source [file join [file dirname [info script]] muntjac_int1.tcl]

set TOP muntjac_int2
set INT(out) o2
set INT(l) l2
set INT(b) b2
# the CMFB refreshes in phase 2 and closes on the outputs in phase 1
set INT(pa) p2
set INT(pb) p1
set INT(ports) {vdd vss vcm vsum vbp vbn o1p o1n o2p o2n p1 p1b p2 p2b p1e p2e}
set INT(plates) {c12l}
# the ratio array of half n, row 0 at the top, column 0 next to the axis; point-symmetric about
# the centre unit (A = C2 there); C12's odd unit shares a symmetric pair with a dummy X, and the
# other two dummies make a pair; every dummy stands at the array's edge, next to the ring
set INT(map) {
    "K A X A K"
    "A K A M A"
    "K A A A K"
    "A M A K A"
    "K A X A X"
}
set INT(nets,A) {l2@ OUT@}
set INT(nets,K) {b2@ c12l@}
set INT(nets,M) {OUT@ c12l@}
set INT(cu,A) 10.0     ;# C2  13 units
set INT(cu,K) 9.915    ;# C12  7 units
set INT(cu,M) 10.0     ;# Cm   2 units
set INT(cu,X) 10.0     ;# dummy
set INT(slots) {c12l@ b2@ . l2@ OUT@}
set INT(capx) [expr {$SLOT0 + $SLOTP * ([llength $INT(slots)] - 1) + 0.63 + 1.7 + 4.8}]
# row B of half n, from the axis outward: the summing-node switches, then C12's switches, the one
# on INT1's opposite output first
set INT(rowb) [concat \
    [list {n SC_N {x@ p1e l2@ vss}} {n SC_N {l2@ p2e b2@ vss}} {n SC_N {b2@ p1e vsum vss}}] \
    [sw o1~ c12l@ p2 p2b] [sw vcm c12l@ p1 p1b]]
# channels: INT1's outputs come in crosswise (half p's C12 takes o1n), so they share one track
set INT(c1) {p1e p2e p1 p1b p2 p2b vdd vss vbn vcm vsum o1n|o1p . xp|xn}
set INT(c0) {o2p|o2n . vcmfb oap|oan gap|gan obp|obn gbp|gbn vss c12lp|c12ln b2p|b2n . l2p|l2n}

if {[catch draw_int err]} { puts stderr "muntjac_int2.tcl: $err"; puts stderr $::errorInfo; exit 1 }
quit -noprompt
