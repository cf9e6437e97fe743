# =============================================================================
# psel.tcl             layout of the four-phase selector
# =============================================================================
set top psel
source [file join [file dirname [info script]] draw.tcl]
load $top

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# The two slices of each half overlap in x, so each has its own buffered
# phase, select and select-bar track. Mirror halves reuse them.
pair 0 0.0 9 1.0 3.0
set t(p)   0
set t(pb)  {1 2}
set t(s)   {3 4}
set t(sb)  {5 6}
set t(mix) 7
set t(sel) 8

# -----------------------------------------------------------------------------
# Slices
# -----------------------------------------------------------------------------
# Each slice is an input inverter, a select inverter and a transmission gate.
# Input inverters, select inverters and gates are placed in groups of two, in
# slice order, so the two buffered phases of a half span the same distance,
# and so do the two select lines. The right half is the mirror of the left.
proc inverters {i} {
    slot 0 mi${i}p pfet_01v8 1.4 0.15
    slot 0 mi${i}n nfet_01v8 0.7 0.15
}

proc selects {i} {
    slot 0 ml${i}p pfet_01v8 0.84 0.15
    slot 0 ml${i}n nfet_01v8 0.42 0.15
}

proc gates {i} {
    slot 0 mt${i}n nfet_01v8 1.0 0.15
    slot 0 mt${i}p pfet_01v8 1.5 0.15
}

proc wire {i phase side} {
    track 0 $phase $::t(p)
    track 0 pb$i   [lindex $::t(pb) $side]
    track 0 s$i    [lindex $::t(s) $side]
    track 0 sb$i   [lindex $::t(sb) $side]
    foreach d "mi${i}p mi${i}n ml${i}p ml${i}n" { supply $d.s }
    strap $phase mi${i}p.g; strap $phase mi${i}n.g
    strap pb$i   mi${i}p.d; strap pb$i   mi${i}n.d
    strap pb$i   mt${i}n.s; strap pb$i   mt${i}p.s
    strap s$i    ml${i}p.g; strap s$i    ml${i}n.g; strap s$i mt${i}n.g
    strap sb$i   ml${i}p.d; strap sb$i   ml${i}n.d; strap sb$i mt${i}p.g
    strap mix    mt${i}n.d; strap mix    mt${i}p.d
}

track 0 mix $t(mix)
track 0 sel $t(sel)

# left half
inverters 0; inverters 1
selects 0;   selects 1
gates 0;     gates 1

# output inverter in the middle of the four gates, so the mix node is short
slot 0 mop pfet_01v8 3.0 0.15
slot 0 mon nfet_01v8 1.5 0.15

# right half, mirrored
gates 2;     gates 3
selects 2;   selects 3
inverters 2; inverters 3

foreach {i phase side} {0 p0 0 1 p90 1 2 p180 0 3 p270 1} { wire $i $phase $side }
supply mop.s; supply mon.s
strap mix mop.g; strap mix mon.g
strap sel mop.d; strap sel mon.d

# -----------------------------------------------------------------------------
# Rails and ports
# -----------------------------------------------------------------------------
tracks
rails 0 -0.5 [expr {$cursor(0) + 0.5}]
foreach net {p0 p90 p180 p270 s0 s1 s2 s3 sel} { pin $net 0 }
railpin vdd 0
railpin vss 0

select top cell
gds write [lindex $argv end]
quit -noprompt
