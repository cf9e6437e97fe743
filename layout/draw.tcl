# =============================================================================
# draw.tcl             kit devices, straps and tracks for the drawn cells
# =============================================================================
# Lengths are in um and snapped to the 5 nm grid. Devices come from the kit's
# own generator; every wire is painted where the block's script says.

snap internal
drc off

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# mos NAME MODEL W L XC Y: one finger centred on XC, its lowest edge at Y.
# The gate contact faces the channel: below a pfet, above an nfet. Terminals
# are kept in ::term(NAME,s|d|g) as {x ylow yhigh}, each strip's or the gate
# pad's centre line and its height, and ::gate(NAME) holds the gate pad's
# centre line as a box {x1 ylow x2 yhigh}, 10 nm wide.
proc mos {name model w l xc y} {
    set p [string match *pfet* $model]
    set x [expr {$xc - ($l + 0.29) / 2.0 - 0.145 - ($p ? 0.18 : 0)}]
    box [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        guard 0 topc [expr {!$p}] botc $p
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] lx ly hx hy
    set ox [expr {[u $x] - $lx}]
    set oy [expr {[u $y] - $ly}]
    set half [expr {[u [expr {($l + 0.29) / 2.0}]]}]
    foreach {t dx} [list s [expr {-$half}] d $half g 0] {
        box [expr {$dx - 1}] $ly [expr {$dx + 1}] $hy
        select area metal1
        lassign [select bbox] ax ay bx by
        set ::term($name,$t) [list [expr {($ox + $dx) / 200.0}] \
            [expr {($oy + $ay) / 200.0}] [expr {($oy + $by) / 200.0}]]
    }
    lassign $::term($name,g) gx gy hy
    set ::gate($name) [list [expr {$gx - 0.005}] $gy [expr {$gx + 0.005}] $hy]
    select clear
    load $::top
}

# ---------------------------------------------------------------------------
# Vias, each with the metal around it that the rules ask
# ---------------------------------------------------------------------------
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------------------
# Rows and channel
# ---------------------------------------------------------------------------
# A row pair holds an nfet row on a vss rail, a channel of m3 tracks, and a
# pfet row under a vdd rail. Every device has a column of its own, so no two
# m2 straps ever share one: a strap runs straight from its terminal to its
# net's track.
set pitch 0.7

proc pair {k y0 tracks wn wp} {
    set ::vss($k)   $y0
    set ::ny($k)    [expr {$y0 + 0.45}]
    set ::chan($k)  [expr {$::ny($k) + $wn + 1.2}]
    set ::py($k)    [expr {$::chan($k) + ($tracks - 1) * $::pitch + 0.75}]
    set ::vdd($k)   [expr {$::py($k) + $wp + 1.25}]
    set ::cursor($k) 0.0
}

# slot PAIR NAME MODEL W L: the next column of the pair
proc slot {k name model w l} {
    set half [expr {($l + 0.29) / 2.0}]
    set xc [expr {$::cursor($k) + 0.64 + $half}]
    if {[string match *pfet* $model]} { set y $::py($k) } else { set y $::ny($k) }
    mos $name $model $w $l $xc $y
    set ::pairof($name) $k
    set ::cursor($k) [expr {$xc + $half + 0.25}]
}

# gap PAIR D: empty room in a row
proc gap {k d} { set ::cursor($k) [expr {$::cursor($k) + $d}] }

proc track {k net index} { set ::ytrack($k,$net) [expr {$::chan($k) + $index * $::pitch}] }

proc reach {k net x} { lappend ::span($k,$net) $x }

# strap NET NAME.TERM: from a terminal to the net's track in the device's pair.
# The via sits at the channel end of a strip, so no m2 runs along the device.
proc strap {net term} {
    lassign [split $term .] name t
    set k $::pairof($name)
    set yt $::ytrack($k,$net)
    lassign $::term($name,$t) x ylo yhi
    if {$t eq "g"} {
        set centre $x
        set x [expr {[lindex $::term($name,s) 0] - 0.44}]
        set y [expr {($ylo + $yhi) / 2.0}]
        rect metal1 [expr {$x - 0.13}] $ylo $centre $yhi
    } elseif {$ylo > $::chan($k)} {
        set y [expr {$ylo + 0.16}]
    } else {
        set y [expr {$yhi - 0.16}]
    }
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via2 $x $yt
    reach $k $net $x
}

# supply NAME.TERM: source strip to its rail
proc supply {term} {
    lassign [split $term .] name t
    set k $::pairof($name)
    lassign $::term($name,$t) x ylo yhi
    if {$ylo > $::chan($k)} {
        rect metal1 [expr {$x - 0.115}] $yhi [expr {$x + 0.115}] $::vdd($k)
    } else {
        rect metal1 [expr {$x - 0.115}] $::vss($k) [expr {$x + 0.115}] $ylo
    }
}

# link NET X PAIR...: an m4 riser joining the net's tracks in several pairs
proc link {net x args} {
    set ys {}
    foreach k $args {
        via3 $x $::ytrack($k,$net)
        reach $k $net $x
        lappend ys $::ytrack($k,$net)
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.75)}]
    rect metal4 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
}

# A track is at least 0.75 um long, for the m3 area rule.
proc tracks {} {
    foreach key [array names ::span] {
        set xs $::span($key)
        set y $::ytrack($key)
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.165}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.165, $left + 0.75)}]
        rect metal3 $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    }
}

# ---------------------------------------------------------------------------
# Rails, taps and wells
# ---------------------------------------------------------------------------
# rails PAIR X1 X2: vss rail on a substrate tap, vdd rail on an n-well tap
proc rails {k x1 x2} {
    foreach {net diff cont} {vss psubdiff psubdiffcont vdd nsubdiff nsubdiffcont} {
        set y [set ::${net}($k)]
        rect $diff   $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect locali  $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        rect $cont   [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
        rect mcon    [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
        rect metal1  $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    rect nwell [expr {$x1 - 0.3}] [expr {$::py($k) - 0.2}] [expr {$x2 + 0.3}] [expr {$::vdd($k) + 0.5}]
}

# pin NET PAIR: the port label on the net's track
proc pin {net k} {
    set xs $::span($k,$net)
    set x [tcl::mathfunc::min {*}$xs]
    set y $::ytrack($k,$net)
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal3
    port make
}

proc railpin {net k} {
    set y [set ::${net}($k)]
    box [u 0.0] [u [expr {$y - 0.1}]] [u 0.2] [u [expr {$y + 0.1}]]
    label $net c metal1
    port make
}
