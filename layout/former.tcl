# =============================================================================
# former.tcl           layout of the control-impulse former
# =============================================================================
set top former
source [file join [file dirname [info script]] draw.tcl]
load $top

# inner M, outer M: inner and outer phase m, M an expression such as $m+1
proc inner {m} { return ph[expr (($m) % 4) * 90] }
proc outer {m} { return p[expr (($m) % 4) * 90] }

# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------
# An nfet and a pfet of the same length share a column wherever their straps
# allow it: at each x both must carry the same net, or the nfet's track must
# lie below the pfet's. Nets in $local are joined by m1 bars, not straps.

# column PAIR L NFET PFET: NFET and PFET are {name model w left gate right} or {}
proc column {k l n p} {
    set half [expr {($l + 0.29) / 2.0}]
    set xc [expr {$::cursor($k) + 0.64 + $half}]
    foreach spec [list $n $p] y [list $::ny($k) $::py($k)] {
        if {$spec eq {}} { continue }
        lassign $spec name model w left gate right
        mos $name $model $w $l $xc $y
        set ::pairof($name) $k
        foreach t {s g d} net [list $left $gate $right] {
            set ::netof($name,$t) $net
            if {$net in $::local} { continue }
            if {$net in {vdd vss}} {
                if {$t eq "g"} { ground $name } else { supply $name.$t }
            } else {
                strap $net $name.$t
            }
        }
    }
    set ::cursor($k) [expr {$xc + $half + 0.25 + $::spread($k)}]
}

# bar NET A B: m1 between the facing terminals of two neighbours in a row,
# at the end of the strips away from the gate contacts
proc bar {net a b} {
    foreach name [list $a $b] {
        foreach t {s d} {
            if {$::netof($name,$t) eq $net} { lappend ends {*}$::term($name,$t) }
        }
    }
    lassign $ends xa la ha xb lb hb
    if {$la > $::chan($::pairof($a))} {
        set y [expr {min($ha, $hb)}]
        rect metal1 $xa [expr {$y - 0.26}] $xb $y
    } else {
        set y [expr {max($la, $lb)}]
        rect metal1 $xa $y $xb [expr {$y + 0.26}]
    }
}

# ground NAME: a gate tied to the vss rail by an m2 strap down the device's
# own column, which must be empty in the nfet row
proc ground {name} {
    set k $::pairof($name)
    lassign $::gate($name) ax ay bx by
    set x [at $name.g]
    set y [expr {($ay + $by) / 2.0}]
    rect metal1 [expr {$x - 0.13}] $ay $bx $by
    via1 $x $y
    via1 $x $::vss($k)
    rect metal2 [expr {$x - 0.1}] $::vss($k) [expr {$x + 0.1}] $y
}

# power NET X: an m4 riser joining the net's rails of every pair
proc power {net x} {
    set ys {}
    foreach k [lsort [array names ::vss]] {
        set y [set ::${net}($k)]
        via1 $x $y
        via2 $x $y
        via3 $x $y
        # Widen the m3 of each stack to 0.8 um: the via pads alone fail the
        # m3 area rule.
        rect metal3 [expr {$x - 0.4}] [expr {$y - 0.19}] \
                    [expr {$x + 0.4}] [expr {$y + 0.19}]
        lappend ys $y
    }
    rect metal4 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$ys] \
                [expr {$x + 0.165}] [tcl::mathfunc::max {*}$ys]
}

# at NAME.TERM: x of the terminal's strap
proc at {term} {
    lassign [split $term .] name t
    if {$t eq "g"} { return [expr {[lindex $::term($name,s) 0] - 0.44}] }
    return [lindex $::term($name,$t) 0]
}

# group PAIR SIDE COLUMNS: columns {L NFET PFET} listed from the outer end
# in, mirrored on the right so that two groups meet with their inner ends
proc group {k side columns} {
    if {$side eq "right"} { set columns [lreverse $columns] }
    foreach entry $columns {
        lassign $entry l n p
        if {$side eq "right"} {
            foreach v {n p} {
                if {[set $v] ne {}} {
                    lassign [set $v] name model w left gate right
                    set $v [list $name $model $w $right $gate $left]
                }
            }
        }
        column $k $l $n $p
    }
}

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
# The four line groups are drawn alike, mirrored on the right. The clear pfet
# and the x node sit at the inner end, where a ring neighbour in the same
# pair meets them, and the set stack sits on that x node rather than beside
# its phase inverter: the phase track runs the whole pair for the tokens
# anyway, and x costs the most margin per femtofarad.

# line PAIR M SIDE: select line m, from the outer end in
proc line {k m side} {
    set x x$m; set s s$m; set t t$m; set a a$m; set u u$m; set w w$m
    set columns {}
    # token reset
    if {$m == 1} {
        lappend columns {0.15 {MZ4 nfet_01v8 0.42 vss rst a1} {}}
    }
    # tokens and phase inverter, its input alike in all four groups
    lappend columns \
        [list 0.15 [list MA${m}3 nfet_01v8     0.42 $a  [inner $m+2] $t] \
                   [list MA${m}4 pfet_01v8     0.42 $a  [inner $m]   $t]] \
        [list 0.15 [list MP${m}2 nfet_01v8     2.0  vss [outer $m+2] [inner $m]] \
                   [list MP${m}1 pfet_01v8     4.0  vdd [outer $m+2] [inner $m]]] \
        [list 0.15 [list MA${m}1 nfet_01v8     0.42 $t  [inner $m+1] $s] {}]
    # select-line reset
    if {$m in {1 2}} {
        lappend columns [list 0.15 [list MZ[expr {$m + 1}] nfet_01v8 3.5 vss rst $s] {}]
    }
    # output inverter and keeper
    lappend columns \
        [list 0.15 [list MO${m}2 nfet_01v8_lvt 2.0  vss $x           $s] \
                   [list MO${m}1 pfet_01v8     3.0  vdd $x           $s]] \
        [list 0.5  [list MK${m}2 nfet_01v8     0.42 vss $s           $x] \
                   [list MK${m}1 pfet_01v8     0.42 vdd $s           $x]]
    # x-node reset
    if {$m == 0} {
        lappend columns {0.15 {MZ1 nfet_01v8 4.0 vss rst x0} {}}
    }
    # set stack, clear pfet at the inner end
    lappend columns \
        [list 0.15 [list MS${m}3 nfet_01v8_lvt 3.0  vss ena$m        $w] {}] \
        [list 0.15 [list MS${m}2 nfet_01v8_lvt 2.0  $w  [inner $m-1] $u] \
                   [list MA${m}2 pfet_01v8     0.42 $t  [inner $m-1] $s]] \
        [list 0.15 [list MS${m}1 nfet_01v8_lvt 2.0  $u  [inner $m]   $x] \
                   [list MH$m    pfet_01v8     4.0  vdd x[expr {($m + 1) % 4}] $x]]
    group $k $side $columns
    bar $w MS${m}3 MS${m}2
    bar $u MS${m}2 MS${m}1
}

# enable PAIR M SIDE: token of line m-1 and en to the foot of stack m
proc enable {k m side} {
    set a a[expr {($m + 3) % 4}]
    group $k $side [list \
        [list 0.15 [list MG${m}6 nfet_01v8 1.0  vss   nd$m ena$m] \
                   [list MG${m}5 pfet_01v8 2.0  vdd   nd$m ena$m]] \
        [list 0.15 [list MG${m}3 nfet_01v8 0.84 nd$m  $a   ng$m] \
                   [list MG${m}1 pfet_01v8 0.84 nd$m  $a   vdd]] \
        [list 0.15 [list MG${m}4 nfet_01v8 0.84 ng$m  en   vss] \
                   [list MG${m}2 pfet_01v8 0.84 nd$m  en   vdd]]]
    bar ng$m MG${m}3 MG${m}4
}

# latch PAIR I SIDE: bit i of the ratio latch
proc latch {k i side} {
    group $k $side [list \
        [list 0.15 [list ML${i}1  nfet_01v8 0.42 k$i  tcnt  km$i] \
                   [list ML${i}6  pfet_01v8 0.42 kp$i tcnt  km$i]] \
        [list 0.15 [list ML${i}7  nfet_01v8 0.42 kq$i tcntb km$i] \
                   [list ML${i}2  pfet_01v8 0.42 k$i  tcntb km$i]] \
        [list 0.15 [list ML${i}8  nfet_01v8 0.42 kq$i kn$i  vss] \
                   [list ML${i}5  pfet_01v8 0.42 kp$i kn$i  vdd]] \
        [list 0.15 [list ML${i}4  nfet_01v8 0.42 vss  km$i  kn$i] \
                   [list ML${i}3  pfet_01v8 0.84 vdd  km$i  kn$i]] \
        [list 0.15 [list ML${i}10 nfet_01v8 0.5  vss  kn$i  kr$i] \
                   [list ML${i}9  pfet_01v8 1.0  vdd  kn$i  kr$i]]]
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Lines 0 and 1 in pair 2 and lines 3 and 2 above them form the ring, so
# each x node reaches the clear pfet of the line before it across the centre
# or over one riser.

# tracks of each pair from the channel's bottom up, nets on a line sharing one
set order(0) {
    {kq0 kq1 kq2 kq3}
    tcnt
    {km0 kn1}
    km1
    {kn0 kr1}
    {k3 tcntb}
    {k1 km2}
    {km3 q1}
    {kr0 kr3}
    {fb k0 k2}
    {kn3 kp1}
    kr2
    {kn2 kp0 kp2 kp3 q2}
}
set order(1) {
    {dfoot ena2}
    {c2 kr0 kr3 q1 selb}
    c4
    dec
    kr1
    {en ena0 fb q2}
    a0
    {a1 ena3}
    {ena1 kr2 nd0 nd2 nd3}
    {a2 a3 nd1 sel}
}
set order(2) {
    {a1 p270 ph180}
    {ena0 ena1}
    ph270
    {a0 p180 s0}
    rst
    s1
    ph0
    ph90
    {t0 x1}
    {t1 x0 x2}
}
set order(3) {
    {a2 ena2 ph90 rst}
    {a3 ph0}
    ena3
    ph270
    ph180
    {s3 x0 x2}
    {t2 t3}
    {p0 p90 s2 x3}
}

# Widen the select-line columns by 0.45 um: the x, s and phase nets couple
# mostly between neighbouring m2 straps.
array set spread {0 0.0 1 0.0 2 0.45 3 0.45}
set local {u0 u1 u2 u3 w0 w1 w2 w3 ng0 ng1 ng2 ng3 e1 e2 c1 c3 c5 nt1 nt2}

set rise 1.35
pair 0 0.0                      [llength $order(0)] 0.5 1.0
pair 1 [expr {$vdd(0) + $rise}] [llength $order(1)] 4.0 2.5
pair 2 [expr {$vdd(1) + $rise}] [llength $order(2)] 4.0 4.0
pair 3 [expr {$vdd(2) + $rise}] [llength $order(3)] 3.5 4.0
foreach k {0 1 2 3} {
    set i 0
    foreach nets $order($k) {
        foreach net $nets { track $k $net $i }
        incr i
    }
}

# Centre the pairs on pair 1, and start pair 3 one column later than pair 2
# so that the inner ends of the line groups line up.
gap 0 3.1
gap 2 2.5
gap 3 4.28

# ---------------------------------------------------------------------------
# Ratio latch and count
# ---------------------------------------------------------------------------
latch 0 0 left
latch 0 1 left
# count 000 detect, between the bits
column 0 0.15 {MT4 nfet_01v8 0.42 vss fb   tcnt}  {MT1 pfet_01v8 1.0  vdd fb   nt1}
column 0 0.15 {MT5 nfet_01v8 0.42 vss q2   tcnt}  {MT2 pfet_01v8 1.0  nt1 q2   nt2}
column 0 0.15 {MT6 nfet_01v8 0.42 vss q1   tcnt}  {MT3 pfet_01v8 1.0  nt2 q1   tcnt}
column 0 0.15 {MT8 nfet_01v8 0.42 vss tcnt tcntb} {MT7 pfet_01v8 0.84 vdd tcnt tcntb}
bar nt1 MT1 MT2
bar nt2 MT2 MT3
latch 0 2 right
latch 0 3 right

# ---------------------------------------------------------------------------
# Request gate, request latch and line enables
# ---------------------------------------------------------------------------
# The request closes at the ring's fastest clock: the foot, precharge and
# latch follow the network directly, and the four enable gates gather
# around the latch to keep en short.

# count network
column 1 0.15 {MD4  nfet_01v8 2.0  dfoot kr2   c1} {}
column 1 0.15 {MD3  nfet_01v8 2.0  c1    fb    dec} {}
column 1 0.15 {MD7  nfet_01v8 2.0  dec   q1    c5} {}
column 1 0.15 {MD8  nfet_01v8 2.0  c5    kr0   c4} {}
column 1 0.15 {MD11 nfet_01v8 2.0  c2    kr2   dfoot} {}
column 1 0.15 {MD12 nfet_01v8 2.0  dfoot fb    c2} {}
column 1 0.15 {MD10 nfet_01v8 2.0  c2    q2    c4} {}
column 1 0.15 {MD9  nfet_01v8 2.0  c4    kr1   c2} {}
column 1 0.15 {MD6  nfet_01v8 2.0  c2    kr1   c3} {}
column 1 0.15 {MD5  nfet_01v8 2.0  c3    q2    dec} {}
column 1 0.15 {MD2  nfet_01v8 2.0  dec   kr3   dfoot} {}
# weak hold, precharge and foot
column 1 1.0  {}                                      {MD14 pfet_01v8 0.42 dec vss  vdd}
column 1 0.15 {MD13 nfet_01v8 4.0  dfoot selb  vss}   {MD1  pfet_01v8 1.5  dec selb vdd}
bar c1 MD4 MD3
bar c5 MD7 MD8
bar c3 MD6 MD5
# enables 0 and 1
enable 1 0 left
enable 1 1 left
# sel complement and request latch
column 1 0.15 {MQ2  nfet_01v8 0.5  vss   sel   selb}  {MQ1 pfet_01v8 1.0 vdd sel selb}
column 1 0.15 {MR6  nfet_01v8 0.84 vss   selb  e2}    {MR2 pfet_01v8 2.5 en  sel e1}
column 1 0.15 {MR3  nfet_01v8 0.84 e2    dec   en}    {MR1 pfet_01v8 2.5 e1  dec vdd}
bar e2 MR6 MR3
bar e1 MR2 MR1
# enables 3 and 2
enable 1 3 right
enable 1 2 right

# ---------------------------------------------------------------------------
# Select lines
# ---------------------------------------------------------------------------
line 2 0 left
line 2 1 right
line 3 3 left
line 3 2 right

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------
# phases, ring and reset
foreach {net x ks} [list \
    ph0   10.0                       {2 3} \
    ph90  11.0                       {2 3} \
    ph180 12.0                       {2 3} \
    ph270 13.0                       {2 3} \
    x0    [at MH3.g]                 {2 3} \
    x2    [at MH1.g]                 {2 3} \
    rst   [at MZ3.g]                 {2 3}] {
    link $net $x {*}$ks
}
# enables and tokens, shifted where two lines align
foreach {net x ks} [list \
    ena0  [at MS03.g]                {1 2} \
    ena1  [at MS13.g]                {1 2} \
    ena2  [expr {[at MS23.g] + 0.7}] {1 3} \
    ena3  [expr {[at MS33.g] + 0.7}] {1 3} \
    a0    [at MA03.s]                {1 2} \
    a1    [at MA13.d]                {1 2} \
    a2    [expr {[at MA23.d] + 0.7}] {1 3} \
    a3    [at MA33.s]                {1 3}] {
    link $net $x {*}$ks
}
# latched ratio and count
foreach {net x ks} [list \
    kr0   [at MD8.g]                 {0 1} \
    kr1   [at MD9.g]                 {0 1} \
    kr2   [at MD11.g]                {0 1} \
    kr3   [at MD2.g]                 {0 1} \
    fb    [at MD12.g]                {0 1} \
    q2    [at MD10.g]                {0 1} \
    q1    [at MD7.g]                 {0 1}] {
    link $net $x {*}$ks
}

# Lengthen every track to at least 0.42 um: a track of a single strap or
# riser fails the m3 area rule.
foreach key [array names span] {
    set lo [tcl::mathfunc::min {*}$span($key)]
    if {[tcl::mathfunc::max {*}$span($key)] - $lo < 0.42} {
        lappend span($key) [expr {$lo + 0.42}]
    }
}
tracks

# ---------------------------------------------------------------------------
# Rails and ports
# ---------------------------------------------------------------------------
set right [tcl::mathfunc::max $cursor(0) $cursor(1) $cursor(2) $cursor(3)]
foreach k {0 1 2 3} { rails $k -1.8 [expr {$right + 1.8}] }
power vss -0.6
power vdd -1.3
power vss [expr {$right + 0.6}]
power vdd [expr {$right + 1.3}]

foreach {net k} {sel 1 q1 1 q2 1 fb 1 k0 0 k1 0 k2 0 k3 0 rst 2
                 p0 3 p90 3 p180 2 p270 2 s0 2 s1 2 s2 3 s3 3} {
    pin $net $k
}
railpin vdd 0
railpin vss 0

select top cell
gds write [lindex $argv end]
quit -noprompt
