# =============================================================================
# div2.tcl             layout of the C2MOS divide-by-2
# =============================================================================
set top div2
source [file join [file dirname [info script]] draw.tcl]
load $top

# ---------------------------------------------------------------------------
# Devices and local wires
# ---------------------------------------------------------------------------
# put PAIR NAME MODEL W L FLIP: the next column, its gate strap on the left,
# or on the right when FLIP is 1. The side away from the gate keeps 0.3 um, so
# that two fingers facing each other clear the diffusion spacing. Every
# finger touches the channel side of its row, which keeps the straps short.
proc put {k name model w l flip} {
    set half [expr {($l + 0.29) / 2.0}]
    set xc [expr {$::cursor($k) + ($flip ? 0.3 : 0.64) + $half}]
    if {[string match *pfet* $model]} {
        set y $::py($k)
    } else {
        set y [expr {$::chan($k) - 1.2 - $w}]
    }
    mos $name $model $w $l $xc $y
    set ::pairof($name) $k
    set ::turned($name) $flip
    set ::cursor($k) [expr {$xc + $half + ($flip ? 0.64 : 0.3)}]
}

# a finger in the pfet row
proc pmos {name} { expr {[lindex $::term($name,s) 1] > $::chan($::pairof($name))} }

# gate strap column and the m1 from it to the gate pad
proc gatepad {name} {
    lassign $::gate($name) ax ay bx by
    if {$::turned($name)} {
        set x [expr {[lindex $::term($name,d) 0] + 0.44}]
        rect metal1 $ax $ay [expr {$x + 0.13}] $by
    } else {
        set x [expr {[lindex $::term($name,s) 0] - 0.44}]
        rect metal1 [expr {$x - 0.13}] $ay $bx $by
    }
    list $x [expr {($ay + $by) / 2.0}]
}

# wire NET NAME.T: strap to the net's track, from the terminal's end nearest
# the channel, so that no strap runs along its own finger
proc wire {net term} {
    lassign [split $term .] name t
    set k $::pairof($name)
    set yt $::ytrack($k,$net)
    if {$t eq "g"} {
        lassign [gatepad $name] x y
    } else {
        lassign $::term($name,$t) x ylo yhi
        set y [expr {[pmos $name] ? $ylo + 0.16 : $yhi - 0.16}]
    }
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via2 $x $yt
    reach $k $net $x
    lappend ::drop($k,$net) $x
}

# tie NAME NET: a gate held at a supply, by an m2 strap to the pair's rail
proc tie {name net} {
    lassign [gatepad $name] x y
    set yr [set ::${net}($::pairof($name))]
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yr
    via1 $x $yr
}

# jumper A.T B.T: m1 across the gap between two neighbouring terminals. On
# short fingers it covers their whole overlap, since a strip beside a strap's
# via pad would leave a notch under the m1 spacing.
proc jumper {a b} {
    lassign [split $a .] na ta
    lassign [split $b .] nb tb
    lassign $::term($na,$ta) xa la ha
    lassign $::term($nb,$tb) xb lb hb
    set lo [expr {max($la, $lb)}]
    set hi [expr {min($ha, $hb)}]
    if {$hi - $lo > 1.2} {
        set lo [expr {($lo + $hi) / 2.0 - 0.15}]
        set hi [expr {$lo + 0.3}]
    }
    # clear the gate straps' via pads
    foreach name [list $na $nb] {
        lassign $::gate($name) gx gy hx hy
        set pad [expr {($gy + $hy) / 2.0}]
        if {[pmos $name]} {
            set lo [expr {max($lo, $pad + 0.3)}]
        } else {
            set hi [expr {min($hi, $pad - 0.3)}]
        }
    }
    rect metal1 $xa $lo $xb $hi
}

# bridge A.T B.T LEVEL: m2 over the row joining two terminals at their far
# ends, LEVEL steps of 0.5 um in from the end
proc bridge {a b level} {
    set ends {}
    foreach term [list $a $b] {
        lassign [split $term .] name t
        lassign $::term($name,$t) x ylo yhi
        set y [expr {[pmos $name] ? $yhi - 0.16 - 0.5 * $level : $ylo + 0.16 + 0.5 * $level}]
        via1 $x $y
        lappend ends $x
    }
    rect metal2 [lindex $ends 0] [expr {$y - 0.1}] [lindex $ends 1] [expr {$y + 0.1}]
}

# bus A B: m1 joining two gate pads of one row
proc bus {a b} {
    lassign $::gate($a) ax ay
    lassign $::gate($b) bx by
    rect metal1 [expr {min($ax, $bx)}] $ay [expr {max($ax, $bx)}] [expr {$ay + 0.23}]
}

# hookup NAME LEFT RIGHT GATE: a finger's straps; a net named - is left to
# a jumper, bridge or bus
proc hookup {name left right g} {
    foreach t {s d} net [list $left $right] {
        if {$net in {vdd vss}} { supply $name.$t } elseif {$net ne "-"} { wire $net $name.$t }
    }
    if {$g in {vdd vss}} { tie $name $g } elseif {$g ne "-"} { wire $g $name.g }
}

# device PAIR NAME MODEL W L FLIP LEFT RIGHT GATE: a finger in a column of
# its own
proc device {k name model w l flip left right g} {
    put $k $name $model $w $l $flip
    hookup $name $left $right $g
}

# column PAIR L FLIP PFET NFET: a pfet above an nfet in one column, each
# given as {NAME W LEFT RIGHT GATE} or empty. Where both fingers strap
# different nets at one x, the pfet's net must take the higher track.
proc column {k l flip pfet nfet} {
    set half [expr {($l + 0.29) / 2.0}]
    set xc [expr {$::cursor($k) + ($flip ? 0.3 : 0.64) + $half}]
    foreach spec [list $pfet $nfet] model {pfet_01v8 nfet_01v8} {
        if {$spec eq ""} continue
        lassign $spec name w left right g
        set y [expr {$model eq "pfet_01v8" ? $::py($k) : $::chan($k) - 1.2 - $w}]
        mos $name $model $w $l $xc $y
        set ::pairof($name) $k
        set ::turned($name) $flip
        hookup $name $left $right $g
    }
    set ::cursor($k) [expr {$xc + $half + ($flip ? 0.64 : 0.3)}]
}

# ---------------------------------------------------------------------------
# Joining procedures
# ---------------------------------------------------------------------------
# even {PAIR NET SIDE}...: stretch tracks to the longest one's length, at
# the left or right end, or over its whole span (both)
proc even {args} {
    set most 0.0
    foreach item $args {
        lassign $item k net
        set xs $::span($k,$net)
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$hi - $lo > $most} { set most [expr {$hi - $lo}]; set ends [list $lo $hi] }
    }
    foreach item $args {
        lassign $item k net side
        set xs $::span($k,$net)
        switch $side {
            r    { reach $k $net [expr {[tcl::mathfunc::min {*}$xs] + $most}] }
            l    { reach $k $net [expr {[tcl::mathfunc::max {*}$xs] - $most}] }
            both { foreach x $ends { reach $k $net $x } }
        }
    }
}

# Straps of one net that land closer than the m2 rule allows get their pads
# joined.
proc pads {} {
    foreach key [array names ::drop] {
        set xs [lsort -real $::drop($key)]
        set y $::ytrack($key)
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} { rect metal2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}] }
        }
    }
}

# riser NET X PAIR...: rails of several pairs joined by stacked vias and m4
proc riser {net x args} {
    set ys {}
    foreach k $args {
        set y [set ::${net}($k)]
        via1 $x $y; via2 $x $y; via3 $x $y
        rect metal3 [expr {$x - 0.4}] [expr {$y - 0.19}] [expr {$x + 0.4}] [expr {$y + 0.19}]
        lappend ys $y
    }
    rect metal4 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Bottom to top: release flop, master (p90, p270), slave (p0, p180).
pair 0  0.00  5 2.0 4.0
pair 1 13.75 11 4.0 8.0
pair 2 37.70 11 4.0 8.0

# Release flop: clkb below clk below rstb, as its shared columns need, and
# rstb kept off the clk track; nets whose spans do not meet share a track.
foreach {net i} {clkb 0 clk 1 rst 2 ra 2 rsync 2 rstb 3 rstd 3 rab 4 rstdb 4} {
    track 0 $net $i
}

# Latches: the clocks next to the gates they drive, each phase between empty
# tracks or the foot and top tracks, alike in both latches. The master's
# reset nets stay off the clock and phase tracks: rstd reaches the freeze
# pfets on the centre of the input track, and the two reset nfets on a low
# track of its own (rstdlow), joined at the rstd riser.
foreach {net i} {rstdb 0 rstdlow 0 clkb 1 mfoot 2 p90 3 p270 5 p180 7 rstd 7
                 p0 7 mtop 8 clk 9 rstb 10} { track 1 $net $i }
foreach {net i} {clk 1 sfoot 2 p0 3 p180 5 p90 7 p270 7 stop 8 clkb 9} {
    track 2 $net $i
}

# ---------------------------------------------------------------------------
# Latches
# ---------------------------------------------------------------------------
# Master and slave are drawn alike, one above the other, each mirrored about
# its freeze nfets: half A at the left, half B the mirror image at the right,
# the keepers and the freeze devices between them. The slave is the master
# with every net moved on by one phase, so p0 and p90 see the same wires.
#
# Each clocked inverter's clock and data fingers are joined inside the row:
# m1 jumpers between facing terminals and m2 bridges over the row. Its
# internal nodes then need no track, and its pfets' output leaves on one
# strap.
# The 32 um pfet is four 8 um fingers and the 8 um nfet two 4 um ones.
proc half {nets} {
    array set n $nets
    list [subst {
        3a  pfet_01v8 5.0  0.15 0 -        -       $n(d)
        4a  pfet_01v8 5.0  0.15 0 -        $n(q)   -
        4b  pfet_01v8 5.0  0.15 1 -        -       $n(ck)
        3b  pfet_01v8 5.0  0.15 1 -        $n(top) $n(d)
        6   nfet_01v8 3.0  0.15 0 $n(foot) -       $n(d)
        5   nfet_01v8 4.0  0.15 0 -        $n(q)   $n(cb)
    }] [subst {
        11  pfet_01v8 0.42 0.3  1 $n(q)    vdd     $n(o)
        12  nfet_01v8 0.42 0.3  0 vss      $n(q)   $n(o)
    }] [subst {
        1a  pfet_01v8 8.0  0.15 0 vdd      $n(top) $n(fp)
        1b  pfet_01v8 8.0  0.15 1 -        vdd     -
        2   nfet_01v8 4.0  0.15 0 vss      $n(foot) $n(fn)
    }]
}

# A latch: half A, its keepers and phase loads, then half B mirrored (order
# reversed, gate side turned, left and right terminals exchanged). Finger
# names end in the half, a or b.
proc latch {k prefix nets loads} {
    array set a $nets
    array set b $nets
    foreach {x y} {q o d e} { set b($x) $a($y); set b($y) $a($x) }
    foreach h {a b} {
        set part($h) {}
        lassign [half [array get $h]] outer keepers centre
        foreach {suffix model w l flip left right g} [concat $outer $keepers] {
            lappend part($h) [list ${prefix}${suffix}$h $model $w $l $flip $left $right $g]
        }
        foreach row [lindex $loads [expr {$h eq "b"}]] { lappend part($h) $row }
        foreach {suffix model w l flip left right g} $centre {
            lappend part($h) [list ${prefix}${suffix}$h $model $w $l $flip $left $right $g]
        }
    }
    set rows $part(a)
    foreach row [lreverse $part(b)] {
        lassign $row name model w l flip left right g
        lappend rows [list $name $model $w $l [expr {!$flip}] $right $left $g]
    }
    foreach row $rows { device $k {*}$row }

    # half B is mirrored, so its fingers' terminals run the other way
    foreach h {a b} left {s d} right {d s} {
        jumper ${prefix}3a$h.$right ${prefix}4a$h.$left
        jumper ${prefix}4a$h.$right ${prefix}4b$h.$left
        jumper ${prefix}4b$h.$right ${prefix}3b$h.$left
        jumper ${prefix}6$h.$right  ${prefix}5$h.$left
        jumper ${prefix}1a$h.$right ${prefix}1b$h.$left
        bridge ${prefix}3a$h.$left  ${prefix}3b$h.$right 0
        bridge ${prefix}3a$h.$right ${prefix}3b$h.$left  1
        bus ${prefix}4a$h ${prefix}4b$h
        bus ${prefix}1a$h ${prefix}1b$h
    }
    jumper ${prefix}2a.d ${prefix}2b.s
    bus ${prefix}2a ${prefix}2b
}

array set master {q p90 o p270 d p180 e p0 top mtop foot mfoot ck clk cb clkb
                  fp rstd fn rstdb}
array set slave  {q p0 o p180 d p90 e p270 top stop foot sfoot ck clkb cb clk
                  fp vss fn vdd}

# Every phase carries one reset pfet and one reset nfet, one on its output
# track and the other on its input track, the same kinds for p0 as for p90.
# The gated ones sit in the master, nearest the release flop, and the ones
# held off by their supplies in the slave.
latch 1 mm [array get master] {
    {{md4  pfet_01v8 1.0 0.15 0 vdd p180 rstb}
     {mr3  pfet_01v8 1.0 0.15 0 vdd p90  rstb}}
    {{md2  nfet_01v8 1.0 0.15 0 vss p0   rstdlow}
     {mr24 nfet_01v8 1.0 0.15 0 vss p270 rstdlow}}
}
latch 2 ms [array get slave] {
    {{md3  nfet_01v8 1.0 0.15 0 vss p90  vss}
     {md1  pfet_01v8 1.0 0.15 0 vdd p0   vdd}}
    {{md6  pfet_01v8 1.0 0.15 0 vdd p270 vdd}
     {md5  nfet_01v8 1.0 0.15 0 vss p180 vss}}
}

# ---------------------------------------------------------------------------
# Release flop
# ---------------------------------------------------------------------------
# It must release the freeze devices within half a clock period at the
# ring's fastest clock, and at ss every femtofarad on its nodes counts. So
# each column holds a pfet over an nfet, series and facing terminals are
# joined by m1 jumpers, and the flop sits under the latches' centre line,
# where its outputs go.
set centre [expr {([lindex $term(mm2a,d) 0] + [lindex $term(mm2b,s) 0]) / 2.0}]
set cursor(0) [expr {$centre - (10 * 1.38 + 2 * 1.53) / 2.0}]
foreach {l flip pfet nfet} {
    0.15 0 {mr1  1.0  vdd   rstb  rst}   {mr2  0.5  vss   rstb  rst}
    0.15 0 {mr4  1.0  vdd   -     rstb}  {mr7  0.5  vss   -     rstb}
    0.15 0 {mr5  1.0  -     ra    clk}   {mr6  0.5  -     ra    clkb}
    0.3  1 {mr11 0.42 -     vdd   rab}   {mr12 0.42 -     vss   rab}
    0.15 1 {mr9  1.0  rab   vdd   ra}    {mr10 0.5  rab   vss   ra}
    0.15 0 {mr8  1.0  vdd   ra    rstb}  {}
    0.15 0 {mr13 1.0  vdd   -     rab}   {mr16 0.5  vss   -     rab}
    0.15 0 {mr14 1.0  -     rsync clkb}  {}
    0.15 0 {mr17 1.0  vdd   rsync rstb}  {mr15 0.5  -     rsync clk}
    0.3  1 {mr20 0.42 -     vdd   rstdb} {mr21 0.42 -     vss   rstdb}
    0.15 1 {mr18 3.0  rstdb vdd   rsync} {mr19 1.5  rstdb vss   rsync}
    0.15 1 {mr22 4.0  rstd  vdd   rstdb} {mr23 2.0  rstd  vss   rstdb}
} { column 0 $l $flip $pfet $nfet }
foreach {a b} {mr4.d mr5.s mr7.d mr6.s mr5.d mr11.s mr6.d mr12.s mr13.d mr14.s
               mr16.d mr15.s mr17.d mr20.s mr15.d mr21.s} {
    jumper $a $b
}

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------
# The phase risers stand mirrored about the latches' centre line, p90 and
# p270 in the halves, p180 and p0 where their tracks meet. The clocks rise
# over the release flop, at least 4 um from any phase, with the quiet reset
# nets between.
foreach {net offset pairs} {
    p90   -12.24 {1 2}
    p180   -7.96 {1 2}
    rstb   -6.04 {0 1}
    clk    -3.64 {0 1 2}
    clkb   -0.34 {0 1 2}
    rstdb   3.26 {0 1}
    rstd    4.76 {0 1}
    rstdlow 4.76 {1}
    p0      7.96 {1 2}
    p270   12.24 {1 2}
} { link $net [expr {$centre + $offset}] {*}$pairs }

# ---------------------------------------------------------------------------
# Equal wires
# ---------------------------------------------------------------------------
# phase outputs, then phase inputs, stretched towards the centre
even {1 p90 r} {1 p270 l} {2 p0 r} {2 p180 l}
even {1 p180 r} {1 p0 l} {2 p90 r} {2 p270 l}

# clk and clkb: the latches are alike, the release flop needs stretching.
# clk's riser ends lower in the slave than clkb's, so its track in the flop
# is longer by the difference, and both wires are equally long.
even {0 clk both} {0 clkb both}
set short [expr {$ytrack(2,clkb) - $ytrack(0,clkb) - $ytrack(2,clk) + $ytrack(0,clk)}]
reach 0 clk [expr {[tcl::mathfunc::max {*}$span(0,clk)] + $short}]

# rst lands on one gate strap: give its track the area the m3 rule asks
reach 0 rst [expr {[tcl::mathfunc::min {*}$span(0,rst)] - 1.0}]

pads
tracks

# ---------------------------------------------------------------------------
# Rails and ports
# ---------------------------------------------------------------------------
set right [expr {max($cursor(0), $cursor(1), $cursor(2)) + 0.5}]
foreach k {0 1 2} { rails $k -2.0 $right }
riser vss -1.6 0 1 2
riser vdd -0.8 0 1 2

foreach net {p0 p90 p180 p270} { pin $net 2 }
foreach net {clk clkb rst} { pin $net 0 }
railpin vdd 0
railpin vss 0

select top cell
gds write [lindex $argv end]
quit -noprompt
