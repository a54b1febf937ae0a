# DEVICE SIZES
# Finger width and length in um of each group. Group names follow the device table of the cells.
array set size {
    mirror   {n  8    1}
    switch   {n  2    0.15}
    pair     {nl 5    0.5}
    neutral  {n  5    0.15}
    load     {p  0.8  0.16}
    bleed    {p  2    1}
    eqn      {nl 4    0.15}
    eqp      {p  8    0.15}
    clamp    {p  4    0.15}
    down     {n  0.6  0.6}
    stop     {n  2    0.15}
    eqinvp   {p  3    0.15}
    eqinvn   {n  1.5  0.15}
    delayp1  {p  0.42 0.3}
    delayp   {p  0.42 0.15}
    delayn   {n  0.42 0.15}
    m9       {p  8.4  0.15}
    m11      {p  1    0.15}
    m13      {nl 5    0.5}
    keep     {p  3.5  0.3}
    keepoffp {p  0.42 0.15}
    keepoffn {nl 1    0.5}
    m15      {p  3    0.15}
    m17      {n  2    0.15}
    b1p      {p  2    0.15}
    b1n      {n  1    0.15}
    b2p      {p  1.26 0.15}
    b2n      {n  0.84 0.15}
}

# FINGER COUNTS
# Fingers of the sizes above.
set count(mirror)   8  ;# tail mirror, all units
set count(switch)   2  ;# tail switch
set count(pair)     8  ;# input pair, each side
set count(neutral)  4  ;# neutralizing dummies, each side
set count(diode)    5  ;# diode loads, each side
set count(cross)    3  ;# cross-coupled loads, each side
set count(bleed)    7  ;# bleeders, each side
set count(m9)       8  ;# latch input, each side
set count(m13)      2  ;# latch NMOS, each side
set count(m17)      3  ;# latch tail switch

set model(n)  sky130_fd_pr__nfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(p)  sky130_fd_pr__pfet_01v8

# TRUNKS
# Vertical met3 lines, x in um from the slice axis. Nets that share an x must not share a height.
# CLK runs on the axis, and the other nets that switch near the decision have a trunk on each side,
# because any difference between their couplings to the two sides is an offset: with CLK 0.8 um
# off the axis the slice missed 2 mV.
array set trunk {
    PREP -4.4   PREN 4.4
    XP -2.4     XN 2.4
    INP -8.6    INN 8.6
    VDD {-9.4 9.4}
    VSS {-10.2 10.2}
    MIRROR 0    TAIL -0.8
    EQ {-0.8 0.8}   EQB {-1.6 1.6}   EQDELAY {-2.4 2.4}   EQLATE {-3.2 3.2}
    TAILL {-3.6 3.6}   CLK 0
    KP -4.4     KN 4.4
    YP -5.2     YN 5.2
    OUTP -6.0   OUTN 6.0
    VCLAMP {-6.8 6.8}
}

# GEOMETRY
proc ongrid {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc spot {layer x y dx dy} { rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}] }
proc via1 {x y} { spot via1 $x $y 0.13 0.16 }
proc via2 {x y} { spot via2 $x $y 0.185 0.185 }
proc mcon {x y} { spot mcon $x $y 0.115 0.145 }
proc tie {x y} { mcon $x $y; via1 $x $y }

proc pitch {l nf} { expr {$nf > 1 && $l < 0.19 ? 0.48 : $l + 0.29} }
proc padwidth {l} { expr {max($l - 0.04, 0.29)} }
proc ringy {kind w} { expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)} }
proc pady {kind w} { expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)} }
proc kind {group} { string index [lindex $::size($group) 0] 0 }

# DEVICE CELLS
proc devcell {group nf {extra {}}} {
    lassign $::size($group) key w l
    set type $::model($key)
    set name [string map {. p} "${key}_${w}_${l}_${nf}[join $extra {}]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set p [sky130::${type}_check [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf] $extra]]
        cellname create $name
        pushstack $name
        units internal
        sky130::${type}_draw $p
        popstack
        units microns
    }
    return $name
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [ongrid $x] [ongrid $y]
    identify "I[incr ::serial]"
}

# TRACKS AND TRUNKS
# A met2 track joins the points xs at height y and runs on to the net's trunks.
proc track {net y xs} {
    if {[info exists ::trunk($net)]} {
        foreach x $::trunk($net) {
            lappend xs $x
            via2 $x $y
            lappend ::hooks($net) $y
        }
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.185}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.185}] [expr {$y + 0.16}]
    lappend ::tracks($net) [list [lindex $xs 0] $y]
}

proc trunks {} {
    foreach net [array names ::hooks] {
        set ys [lsort -real $::hooks($net)]
        foreach x $::trunk($net) {
            rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
            lappend ::spans($x) [list [lindex $ys 0] [lindex $ys end] $net]
        }
    }
    foreach x [array names ::spans] {
        set last -1e9
        foreach span [lsort -real -index 0 $::spans($x)] {
            lassign $span bottom top net
            if {$bottom < $last + 1.0} { error "trunks overlap at x $x near $net" }
            set last $top
        }
    }
}

# COLUMNS
# Each finger is {drain gate source}. Neighbouring fingers share a column, so the drain and source
# sides alternate; the first finger's drain goes left or right, whichever lets all columns agree.
proc columns {fingers} {
    foreach parity {0 1} {
        set cols {}
        set ok 1
        set j 0
        foreach f $fingers {
            lassign $f d g s
            if {($j + $parity) % 2 == 0} { set left $d; set right $s } else { set left $s; set right $d }
            if {$j == 0} {
                lappend cols $left
            } elseif {[lindex $cols end] ne $left} {
                set ok 0
                break
            }
            lappend cols $right
            incr j
        }
        if {$ok} { return $cols }
    }
    error "fingers cannot share columns: $fingers"
}

# ROW OF FINGERS
# One multi-finger device. Columns join on met2 tracks across the body (tracks: net and offset).
# Gates with pads on both sides join on met2 at the pads, one net a side (top, bottom). Short gates
# have one pad a finger, alternately below and above; there the second net of a side leaves the
# pads on met1 stubs for a met2 track 0.8 um further out, spaced to keep the coupling between
# the two gate nets low.
proc row {group fingers cx cy args} {
    set opt [dict merge {tracks {} top {} bottom {} tie {} rail {} corners {} inline 0} $args]
    lassign $::size($group) key w l
    set k [kind $group]
    set nf [llength $fingers]
    set p [pitch $l $nf]
    set cols [columns $fingers]
    place [devcell $group $nf] $cx $cy
    set xr [expr {$nf * $p / 2.0 + 0.57}]
    set yr [ringy $k $w]
    set yp [pady $k $w]

    # columns
    # Beside a source bar the drain's via moves 15 nm off the bar to keep the met1 space.
    set rail [dict get $opt rail]
    foreach {net offset} [dict get $opt tracks] {
        set xs {}
        set c 0
        foreach n $cols {
            if {$n eq $net} {
                set x [expr {$cx + ($c - $nf / 2.0) * $p}]
                set shift [expr {$rail ne {} && $c % 2 ? 0.015 : 0}]
                via1 [expr {$x + $shift}] [expr {$cy + $offset}]
                lappend xs $x
            }
            incr c
        }
        if {[dict get $opt tie] eq "edges" && $net in {VDD VSS}} {
            foreach x [list [expr {$cx - $xr}] [expr {$cx + $xr}]] {
                tie $x [expr {$cy + $offset}]
                lappend xs $x
            }
        }
        track $net [expr {$cy + $offset}] $xs
    }

    # gates
    set split [expr {$nf > 1 && $l < 0.26}]
    foreach side {top bottom} sign {1 -1} {
        set nets [dict get $opt $side]
        if {$nets eq {}} continue
        # an nfet's pad lies 45 nm nearer its columns than a pfet's, so a split nfet gate's via moves out
        set y1 [expr {$cy + $sign * ($yp + ($k eq "n" && $split ? 0.03 : 0))}]
        set y2 [expr {$y1 + $sign * 0.8}]
        set first {}
        set second {}
        set j 0
        foreach f $fingers {
            set g [lindex $f 1]
            set x [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
            set onside [expr {!$split || ($j % 2 == ($side eq "top" ? 1 : 0))}]
            if {$onside && $g eq [lindex $nets 0]} {
                via1 $x $y1
                lappend first $x
            } elseif {$onside && $split && $g eq [lindex $nets 1]} {
                rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y2 + $sign * 0.16}]
                via1 $x $y2
                lappend second $x
            }
            incr j
        }
        # inline: a split nfet gate's track stays on the line of an unsplit row's beside it, and only
        # the vias move out onto the pads, so that the track's via to its trunk keeps its space to the ring
        set yt [expr {[dict get $opt inline] && $k eq "n" && $split ? $y1 - $sign * 0.03 : $y1}]
        if {$first ne {}} { track [lindex $nets 0] $yt $first }
        if {$second ne {}} { track [lindex $nets 1] $y2 $second }
    }

    # sources on bars over the pads to a rail track, for short gates
    if {$rail ne {}} {
        set y3 [expr {$cy + $yp + 1.6}]
        set xs {}
        set c 0
        foreach n $cols {
            if {$n eq $rail} {
                set x [expr {$cx + ($c - $nf / 2.0) * $p}]
                set side [expr {$c % 2 == 0 ? 1 : -1}]
                set bar [expr {$x + $side * 0.135}]
                rect m1 [expr {$bar - 0.09}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$bar + 0.09}] [expr {$y3 + 0.16}]
                mcon [expr {$x + $side * 0.165}] [expr {$cy + $yr}]
                via1 $bar $y3
                lappend xs $bar
            }
            incr c
        }
        track $rail $y3 $xs

        # the same rail as a shield below, so that the lower gate track sees what the upper one does
        track $rail [expr {$cy - $yp - 1.6}] [list [expr {$cx - $xr}] [expr {$cx + $xr}]]
    }

    # ring to the ground rail along its lower or upper edge
    foreach edge [dict get $opt tie] {
        if {$edge eq "edges"} continue
        set y [expr {$cy + ($edge eq "top" ? $yr : -$yr)}]
        set xs {}
        set corners [dict get $opt corners]
        if {$corners eq {}} { set corners [list [expr {-$xr}] $xr] }
        rect li [expr {$cx + [lindex $corners 0]}] [expr {$y - 0.145}] [expr {$cx + [lindex $corners end]}] [expr {$y + 0.145}]
        foreach x $corners {
            tie [expr {$cx + $x}] $y
            lappend xs [expr {$cx + $x}]
        }
        track VSS $y $xs
    }
    return [list $xr $yr]
}

# BAND OF SINGLE DEVICES
# Single-finger devices side by side in abutting rings, lower ring edges in line at y. Every
# terminal rises on a met1 stub to the channel above: the left and right columns step outward past
# the upper gate pad, and a source on the ground or supply rail ties the ring where it crosses it.
# The channel holds one met2 track per entry of levels, and nets in one entry share a track. A
# rail level with no stub is a shield between trunks, and an empty entry leaves a level free. For each net pair of pairs, the stubs of the
# lower net rise on to the level of the upper one, so that both load their nodes alike.
proc band {y devices levels {pairs {}}} {
    set width 0
    foreach d $devices {
        lassign $::size([lindex $d 0]) key w l
        set width [expr {$width + [pitch $l 1] + 1.14}]
    }
    set x [expr {-$width / 2.0}]
    set top $y
    set stubs {}
    foreach d $devices {
        lassign $d group left gate right
        lassign $::size($group) key w l
        set k [kind $group]
        set p [pitch $l 1]
        set cx [expr {$x + $p / 2.0 + 0.57}]
        set x [expr {$x + $p + 1.14}]
        set yr [ringy $k $w]
        set cy [expr {$y + $yr}]
        set yp [pady $k $w]
        place [devcell $group 1 {glc 0 grc 0}] $cx $cy
        set top [expr {max($top, $cy + $yr + 0.145)}]
        set xr [expr {$p / 2.0 + 0.57}]

        # upper ring edge as wide as the ties on it, so they leave no narrow li gaps
        rect li [expr {$cx - $xr}] [expr {$cy + $yr - 0.145}] [expr {$cx + $xr}] [expr {$cy + $yr + 0.145}]
        set half [expr {[padwidth $l] / 2.0}]

        # spare lower pad, widened for met1 area
        if {$l < 0.4} {
            rect m1 [expr {$cx - $half}] [expr {$cy - $yp - 0.115}] [expr {$cx + $half}] [expr {$cy - $yp - 0.265}]
        }
        set step [expr {$half + 0.27}]
        set foot [expr {$cy + max($w / 2.0 - 0.3, 0)}]
        lappend stubs [list $left [expr {$cx - $step}] $foot]
        lappend stubs [list $gate $cx [expr {$cy + $yp}]]
        lappend stubs [list $right [expr {$cx + $step}] $foot]
        # a source on the well's own rail ties the ring; an nfet's drain on VDD only rises to its track
        foreach net [list $left $right] sign {-1 1} {
            if {$net eq ($k eq "p" ? "VDD" : "VSS")} { mcon [expr {$cx + $sign * ($step + 0.02)}] [expr {$cy + $yr}] }
        }
    }

    # channel
    set level [expr {$top + 0.5}]
    foreach entry $levels {
        foreach net $entry {
            set xs {}
            foreach s $stubs {
                lassign $s n sx sy
                if {$n ne $net} continue
                rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$level + 0.16}]
                via1 $sx $level
                lappend xs $sx
            }
            if {$xs eq {} && ![info exists ::trunk($net)]} { error "no stub on $net" }
            track $net $level $xs
            set height($net) $level
        }
        set level [expr {$level + 0.55}]
    }
    foreach pair $pairs {
        set upper [expr {max($height([lindex $pair 0]), $height([lindex $pair 1]))}]
        foreach s $stubs {
            lassign $s n sx sy
            if {$n in $pair} { rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$upper + 0.16}] }
        }
    }
    foreach s $stubs {
        set n [lindex $s 0]
        if {[lsearch [concat {*}$levels] $n] < 0} { error "net $n has no track" }
    }
    return [list [expr {$width / 2.0}] [expr {$level - 0.55 + 0.185}]]
}

# FINGER PATTERNS
proc repeat {item n} { lrepeat $n $item }

# Input pair, A is the INP side (drain PREN), B the INN side (drain PREP). One row runs ABBA and the
# other BAAB.
proc pairrow {first} {
    set a {PREN INP TAIL}
    set b {PREP INN TAIL}
    set half [expr {$::count(pair) / 2}]
    set seq {}
    for {set i 0} {$i < $half} {incr i} {
        lappend seq [expr {($i % 2 == 0) == ($first eq "A") ? "A" : "B"}]
        lappend seq [expr {($i % 2 == 0) == ($first eq "A") ? "B" : "A"}]
    }
    set fingers {}
    foreach s $seq { lappend fingers [expr {$s eq "A" ? $a : $b}] }
    return $fingers
}

# Diode and cross-coupled loads in one row: drain columns alternate PREP and PREN, and the cross
# fingers are spread evenly, with the PREN side a mirror image of the PREP side.
proc loadrow {} {
    set perside [expr {$::count(diode) + $::count(cross)}]
    if {$perside % 2} { error "load fingers per side must be even" }
    set nf [expr {2 * $perside}]
    set cross {}
    for {set i 0} {$i < $::count(cross)} {incr i} {
        lappend cross [expr {int(($i + 0.5) * $perside / $::count(cross))}]
    }
    set fingers {}
    set pcount 0
    for {set j 0} {$j < $nf} {incr j} {
        set column [expr {$j / 2}]
        if {$column % 2 == 0} {
            set gate [expr {$pcount in $cross ? "PREN" : "PREP"}]
            lappend fingers [list PREP $gate VDD]
            incr pcount
        } else {
            lappend fingers {}
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        if {[lindex $fingers $j] eq {}} {
            set mirror [lindex $fingers [expr {$nf - 1 - $j}] 1]
            lset fingers $j [list PREN [expr {$mirror eq "PREP" ? "PREN" : "PREP"}] VDD]
        }
    }
    return $fingers
}

# Folded input of the latch, two rows with XP and XN drain columns alternating, swapped in the second.
proc m9row {first} {
    set perrow [expr {$::count(m9) / 2}]
    set fingers {}
    for {set c 0} {$c < $perrow} {incr c} {
        set p [expr {($c % 2 == 0) == ($first eq "XP")}]
        set f [expr {$p ? {XP PREP VDD} : {XN PREN VDD}}]
        lappend fingers $f $f
    }
    return $fingers
}

# DRAWING
foreach f [glob -nocomplain *.mag] { file delete $f }
load saarl_slice -silent
box 0 0 0 0
units microns
set serial 0

# tail mirror
set fingers [repeat {MIRROR NBIAS VSS} $count(mirror)]
set w [lindex $size(mirror) 1]
set y [expr {$w / 2.0 + 1.0}]
lassign [row mirror $fingers 0 $y tracks {VSS -0.6 MIRROR 0} top NBIAS tie edges] xr yr
set y [expr {$y + $yr + 0.6}]

# power-down switches
set switches [concat [repeat {switch TAIL EN MIRROR} [expr {$count(switch) / 2}]] [repeat {switch MIRROR EN TAIL} [expr {$count(switch) / 2}]]]
lassign [band $y $switches {MIRROR TAIL EN}] xr top
set y [expr {$top + 0.5}]

# input pair rows
# Each row is the pair between two shorted dummies, whose terminals are on li filled to their ring,
# with a neutralizing device beyond them on the side of its own input's trunk. At 0.15 um their gate
# pads alternate above and below the fingers, so each gate leaves on both sides; on its own side a
# neutralizing device crosses no track of the other input, which a swap in the second row would.
set w [lindex $size(pair) 1]
set yr [ringy n $w]
set l [lindex $size(pair) 2]
set dummy [devcell pair 1 {viasrc 0 viadrn 0 viagate 0 glc 0 grc 0}]
set xd [expr {[pitch $l 1] / 2.0 + 0.57}]
set n [expr {$count(neutral) / 2}]
set xn [expr {$n * [pitch [lindex $size(neutral) 2] $n] / 2.0 + 0.57}]
set pairtracks {PREN -1.5 TAIL 0 PREP 1.5}
foreach first {A B} edge {bottom top} {
    set y [expr {$y + ($first eq "A" ? $yr + 0.6 : $yr)}]
    set fingers [pairrow $first]
    set nf [llength $fingers]
    set xr [expr {$nf * [pitch $l $nf] / 2.0 + 0.57}]
    set corners [list [expr {-$xr - 2 * $xd}] [expr {-$xr}] $xr [expr {$xr + 2 * $xd}]]
    row pair $fingers 0 $y tracks $pairtracks top INP bottom INN tie $edge corners $corners
    foreach side {-1 1} neutral {{PREP INP PREP} {PREN INN PREN}} gate {INP INN} {
        set x [expr {$side * ($xr + $xd)}]
        place $dummy $x $y
        rect li [expr {$x - $xd + 0.085}] [expr {$y - $yr + 0.085}] [expr {$x + $xd - 0.085}] [expr {$y + $yr - 0.085}]
        row neutral [repeat $neutral $n] [expr {$side * ($xr + 2 * $xd + $xn)}] $y tracks $pairtracks top $gate bottom $gate tie $edge inline 1
    }
    set y [expr {$y + $yr}]
}
set y [expr {$y + 0.5}]

# equalizer, NMOS half
# The two switches are one row of three fingers, PREP PREN PREP PREN, so PREP and PREN leave it on short
# tracks to their trunks, and the columns are the same seen from either side. In a band with the pulse chain their tracks ran the band's whole width over
# the chain's stubs, 15 fF of each output's 56 fF.
set w [lindex $size(eqn) 1]
set y [expr {$y + [ringy n $w] + 1.0}]
row eqn [repeat {PREP EQ PREN} 3] 0 $y tracks {PREP 1.0 PREN -1.0} top EQ bottom EQ
set y [expr {$y + [ringy n $w] + 0.5}]

# pull-downs and pulse delay
lassign [band $y {
    {stop VSS EQLATE DOWNP} {down DOWNP EQ PREP}
    {delayn VSS EQB EQDELAY} {eqinvn VSS EQ EQB} {delayn EQLATE EQDELAY VSS}
    {down PREN EQ DOWNN} {stop DOWNN EQLATE VSS}
} {VSS {DOWNP DOWNN} EQ EQB EQDELAY EQLATE VSS {} PREP {} PREN {} VSS} {{PREP PREN}}] xr top
set nwellbottom [expr {$top + 1.5}]
set y [expr {$nwellbottom + 0.3}]

# pulse inverters, PMOS
lassign [band $y {
    {delayp1 VDD EQB EQDELAY} {eqinvp VDD EQ EQB} {delayp EQLATE EQDELAY VDD}
} {EQ EQB EQDELAY EQLATE VDD}] xr top

# equalizer, PMOS half, drawn as the NMOS half
set w [lindex $size(eqp) 1]
set y [expr {$top + 0.8 + [ringy p $w]}]
row eqp [repeat {PREP EQB PREN} 3] 0 $y tracks {PREP 1.0 PREN -1.0} top EQB bottom EQB
set y [expr {$y + [ringy p $w] + 0.5}]

# output clamp, drawn as the equalizer, its gate on a VCLAMP trunk each side
set w [lindex $size(clamp) 1]
set y [expr {$y + 0.27 + [ringy p $w]}]
row clamp [repeat {PREP VCLAMP PREN} 3] 0 $y tracks {PREP 1.0 PREN -1.0} top VCLAMP bottom VCLAMP
set y [expr {$y + [ringy p $w] + 0.5}]

# bleeders
set w [lindex $size(bleed) 1]
set side [repeat {PREP PBIAS VDD} $count(bleed)]
set fingers [concat $side [string map {PREP PREN} $side]]
set y [expr {$y + $w / 2.0 + 1.1}]
row bleed $fingers 0 $y tracks {VDD -0.75 PREP -0.23 PREN -0.23} top PBIAS tie edges
set y [expr {$y + $w / 2.0 + 1.1 + 0.4}]

# diode and cross-coupled loads
set w [lindex $size(load) 1]
set y [expr {$y + $w / 2.0 + 2.2}]
row load [loadrow] 0 $y tracks {PREP 0.23 PREN -0.23} top {PREN PREP} bottom {PREP PREN} rail VDD
set y [expr {$y + $w / 2.0 + 2.2}]

# latch input rows
set w [lindex $size(m9) 1]
foreach first {XP XN} gates {{PREN PREP} {PREP PREN}} {
    set y [expr {$y + $w / 2.0 + 2.2}]
    row m9 [m9row $first] 0 $y tracks {XP 0.23 XN -0.23} top $gates bottom [lreverse $gates] rail VDD
    set y [expr {$y + $w / 2.0 + 2.2}]
}

# latch PMOS: reset (two fingers a side on a shared drain), keepers, cross-coupled pair
lassign [band $y {
    {m15 VDD CLK XP} {m15 XP CLK VDD} {keep VDD KP XP} {m11 VDD XN XP}
    {m11 XN XP VDD} {keep XN KN VDD} {m15 VDD CLK XN} {m15 XN CLK VDD}
} {VDD XP VDD XN VDD CLK {KP KN}} {{XP XN}}] xr top
set y [expr {$top + 0.5}]

# keeper switch-off inverters and output buffers, PMOS
lassign [band $y {
    {b2p OUTP YP VDD} {b1p YP XP VDD} {keepoffp KP XP VDD}
    {keepoffp VDD XN KN} {b1p VDD XN YN} {b2p VDD YN OUTN}
} {VDD {XP XN} {KP KN} {YP YN} {OUTP OUTN}}] xr top
set nwelltop [expr {$top + 0.3}]
rect nwell -8.6 $nwellbottom 8.6 $nwelltop
set y [expr {$nwelltop + 1.5}]

# latch tail switch, keeper switch-off NMOS and output buffers
set tail [concat [repeat {m17 VSS CLK TAILL} [expr {($count(m17) + 1) / 2}]] [repeat {m17 TAILL CLK VSS} [expr {$count(m17) / 2}]]]
lassign [band $y [concat {{b2n OUTP YP VSS} {b1n YP XP VSS} {keepoffn KP XP VSS}} $tail \
    {{keepoffn VSS XN KN} {b1n VSS XN YN} {b2n VSS YN OUTN}}] {VSS {XP XN} {KP KN} {YP YN} {OUTP OUTN} CLK TAILL}] xr top

# latch NMOS pair, ABBA
# Two diffusions, A B and B A, so that XP and XN each own two end columns. In one diffusion XP
# took both ends and twice the drain junction of XN, which alone gave the slice more than 2 mV of
# offset.
set w [lindex $size(m13) 1]
set a {XP XN TAILL}
set b {XN XP TAILL}
set half [expr {$count(m13) / 2}]
set nf [expr {2 * $half}]
set xr [expr {$nf * [pitch [lindex $size(m13) 2] $nf] / 2.0 + 0.57}]
set y [expr {$top + 0.6 + [ringy n $w]}]
foreach side {-1 1} first [list $a $b] second [list $b $a] {
    set fingers [concat [repeat $first $half] [repeat $second $half]]
    lassign [row m13 $fingers [expr {$side * $xr}] $y tracks {XP -0.8 TAILL 0 XN 0.8} \
        top XN bottom XP tie {bottom top}] xr yr
}

# TAILL trunks run on past the pair, so that they cross the XN gate track as they cross the XP one
lappend hooks(TAILL) [expr {$y + $yr}]

trunks

# PORTS
proc pin {name layer x y} {
    spot $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}
foreach net {VDD VSS INP INN CLK OUTP OUTN VCLAMP} {
    set x [lindex $trunk($net) 0]
    set ys [lsort -real $hooks($net)]
    pin $net m3 $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}
pin EQ m3 [lindex $trunk(EQ) 0] [lindex [lsort -real $hooks(EQ)] 0]
foreach net {NBIAS PBIAS EN} {
    pin $net m2 {*}[lindex $tracks($net) 0]
}

gds write saarl_slice.gds
quit -noprompt
