# =============================================================================
# psel.tcl             layout of the four-phase selector
# =============================================================================
set top psel
source [file join [file dirname [info script]] draw.tcl]
load $top

# tracks: phase, buffered phase, select, select bar, mix, sel
pair 0 0.0 6 1.0 3.0
set t(p) 0; set t(pb) 1; set t(s) 2; set t(sb) 3; set t(mix) 4; set t(sel) 5

# One slice a phase: input inverter, select inverter, transmission gate. The
# slices are drawn alike and mirrored about the output inverter, so each
# phase sees the same wire to its gate and each select line the same load.
proc slice {i phase order} {
    foreach part $order {
        switch $part {
            in  { slot 0 mi${i}p pfet_01v8 1.4 0.15; slot 0 mi${i}n nfet_01v8 0.7 0.15 }
            sel { slot 0 ml${i}p pfet_01v8 0.84 0.15; slot 0 ml${i}n nfet_01v8 0.42 0.15 }
            tg  { slot 0 mt${i}n nfet_01v8 1.0 0.15; slot 0 mt${i}p pfet_01v8 1.5 0.15 }
        }
    }
    foreach net [list $phase pb$i s$i sb$i] kind {p pb s sb} { track 0 $net $::t($kind) }
    foreach d "mi${i}p mi${i}n ml${i}p ml${i}n" { supply $d.s }
    strap $phase  mi${i}p.g; strap $phase  mi${i}n.g
    strap pb$i    mi${i}p.d; strap pb$i    mi${i}n.d
    strap pb$i    mt${i}n.s; strap pb$i    mt${i}p.s
    strap s$i     ml${i}p.g; strap s$i     ml${i}n.g; strap s$i mt${i}n.g
    strap sb$i    ml${i}p.d; strap sb$i    ml${i}n.d; strap sb$i mt${i}p.g
    strap mix     mt${i}n.d; strap mix     mt${i}p.d
}

track 0 mix $t(mix)
track 0 sel $t(sel)
slice 0 p0   {in sel tg}
slice 1 p90  {in sel tg}

# output inverter between the two halves, on the short mix node
slot 0 mop pfet_01v8 3.0 0.15
slot 0 mon nfet_01v8 1.5 0.15
supply mop.s; supply mon.s
strap mix mop.g; strap mix mon.g
strap sel mop.d; strap sel mon.d

slice 2 p180 {tg sel in}
slice 3 p270 {tg sel in}

tracks
rails 0 -0.5 [expr {$cursor(0) + 0.5}]
foreach net {p0 p90 p180 p270 s0 s1 s2 s3 sel} { pin $net 0 }
railpin vdd 0
railpin vss 0

select top cell
gds write [lindex $argv end]
quit -noprompt
