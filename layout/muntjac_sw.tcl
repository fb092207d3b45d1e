# Array switch layout on SG13G2

# Run by `make layout`: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/muntjac_sw.tcl
# from the project's root; writes build/gds/muntjac_sw.gds. It draws muntjac_sw (NMOS w=24u
# l=0.4u ng=8, PMOS w=64u l=0.2u ng=16) with the integrators' procedures: the two devices side by
# side, every terminal risen on Metal4 to its Metal3 track in one channel above them, where the
# ports are labelled.
# Checked on 956ff03: `signoff run signoff/muntjac_sw.toml --only drc,lvs,pex`: DRC zero, LVS
# matched, area 257.65 um2; `signoff sim signoff/muntjac_sw.toml tb_sw_ron`, extracted: 380.2 Ohm
# at slow_cold, 282.9 at slow_hot, 143.5 at typical, 81.5 at fast_cold.
set NO_MAIN 1
source [file join [file dirname [info script]] muntjac_int1.tcl]

set TOP muntjac_sw
proc draw_sw {} {
    start
    set ::RNETS {}
    channel C [expr {[rowheight [sw a b en enb]] + 2.0}] {vss vdd en enb a b}
    row1 [sw a b en enb] 0.0 0.0 C 1
    draw_tracks
    check_m4
    ports {a b en enb vdd vss} C
    finish
}

if {[catch draw_sw err]} { puts stderr "muntjac_sw.tcl: $err"; puts stderr $::errorInfo; exit 1 }
quit -noprompt
