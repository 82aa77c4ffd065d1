snap internal
drc off

proc ongrid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc via {kind x y half} {
    box values [ongrid [expr {$x - $half}]]um [ongrid [expr {$y - $half}]]um \
        [ongrid [expr {$x + $half}]]um [ongrid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc via1 {x y} { via via1 $x $y 0.13 }
proc via2 {x y} { via via2 $x $y 0.14 }
proc via3 {x y} { via via3 $x $y 0.16 }
proc stack {x y} { via1 $x $y; via2 $x $y }

proc extent {layer} {
    select top cell
    set all [box values]
    select clear
    box values {*}$all
    select area $layer
    set found [select bbox]
    select clear
    lmap value $found {magic::i2u $value}
}

# device cells from the kit's generators

proc device {name kind diff params} {
    load $name -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    lassign [extent $diff] x1 y1 x2 y2
    lassign [extent pc] - lowest - highest
    set nf [dict get $params nf]
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x1 + 0.145 + $k * $pitch}]
    }
    set gate [expr {$highest - 0.085}]
    set lower [expr {$lowest + 0.085}]
    if {[dict get $params botc]} {
        set below [expr {0.18 - $lower}]
    } else {
        set below [expr {0.46 - $y1}]
    }
    dict set ::cells $name [dict create columns $columns pitch $pitch bottom $y1 top $y2 \
        gate $gate lower $lower below $below above [expr {$gate + 0.185}]]
}

proc geometry {name key} {
    dict get $::cells $name $key
}

proc column {name x k} {
    expr {$x + [lindex [geometry $name columns] $k]}
}

proc finger {name x k} {
    expr {[column $name $x $k] + [geometry $name pitch] / 2}
}

proc place {name x y} {
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# rows stack upwards from the cursor
proc row {name gap} {
    set y [ongrid [expr {$::cursor + $gap + [geometry $name below]}]]
    set ::cursor [expr {$y + [geometry $name above]}]
    return $y
}

proc strip {x1 y1 x2 y2 diff contact} {
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

proc ring {x1 y1 x2 y2 diff contact} {
    strip $x1 $y1 $x2 [expr {$y1 + 0.6}] $diff $contact
    strip $x1 [expr {$y2 - 0.6}] $x2 $y2 $diff $contact
    strip $x1 $y1 [expr {$x1 + 0.6}] $y2 $diff $contact
    strip [expr {$x2 - 0.6}] $y1 $x2 $y2 $diff $contact
}

# p+ tap across the nmos area, joined to the ring's sides
proc tap {} {
    set y [expr {$::cursor + 0.4}]
    strip -$::inner $y $::inner [expr {$y + 0.6}] psd psc
    lappend ::taps [expr {$y + 0.3}]
    set ::cursor [expr {$y + 0.6}]
    return [expr {$y + 0.3}]
}

# diode comb: gates and even columns to the top bar, odd columns to the bottom bar
proc comb {name x y} {
    set columns [geometry $name columns]
    set left [expr {$x + [lindex $columns 0] - 0.115}]
    set right [expr {$x + [lindex $columns end] + 0.115}]
    set bottom [expr {$y + [geometry $name bottom]}]
    set top [expr {$y + [geometry $name top]}]
    set gate [expr {$y + [geometry $name gate]}]
    rect m1 $left [expr {$gate - 0.115}] $right [expr {$gate + 0.185}]
    rect m1 $left [expr {$bottom - 0.46}] $right [expr {$bottom - 0.16}]
    set k 0
    foreach column $columns {
        set cx [expr {$x + $column}]
        if {$k % 2 == 0} {
            rect m1 [expr {$cx - 0.115}] $top [expr {$cx + 0.115}] [expr {$gate - 0.115}]
        } else {
            rect m1 [expr {$cx - 0.115}] [expr {$bottom - 0.16}] [expr {$cx + 0.115}] $bottom
        }
        incr k
    }
    list [expr {$gate + 0.035}] [expr {$bottom - 0.31}] $left $right
}

# bar ends out to the ring
proc tie {bar side left right} {
    if {$side < 0} {
        rect m1 -$::inner [expr {$bar - 0.15}] $left [expr {$bar + 0.15}]
    } else {
        rect m1 $right [expr {$bar - 0.15}] $::inner [expr {$bar + 0.15}]
    }
}

proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

device fe_pair_unit sky130_fd_pr__nfet_01v8 ndiff {w 13.75 l 0.5 nf 16 guard 0 botc 0}
device fe_pair_dummy sky130_fd_pr__nfet_01v8 ndiff {w 13.75 l 0.5 nf 2 guard 0 botc 0}
device fe_pair_edge sky130_fd_pr__nfet_01v8 ndiff {w 1 l 0.5 nf 56 guard 0 botc 0}
device fe_pair_input sky130_fd_pr__nfet_01v8_lvt ndiff {w 17.5 l 10 nf 4 guard 0 botc 1}
device fe_pair_mirror sky130_fd_pr__pfet_01v8 pdiff {w 3 l 2 nf 14 guard 0 botc 0}

load fe_pair -silent

set ringx 24.0
set inner [expr {$ringx - 0.6}]
set unitx 13.5
set dummyx 21.47
set replicax 7.97
set taps {}
set cursor 0.0

# input pair as a cross-coupled quad, b a a b under a b b a, xm1 (v1, d1) is a
set pairs {}
set nets [dict create a d1 b n1]
foreach order {{b a} {a b}} {
    set y [row fe_pair_input 0.4]
    place fe_pair_input 0 $y
    set topgate [expr {$y + [geometry fe_pair_input gate]}]
    set bottomgate [expr {$y + [geometry fe_pair_input lower]}]
    lassign $order outer middle
    set fingers [dict create $outer {0 3} $middle {1 2}]
    foreach f [dict get $fingers a] { via1 [finger fe_pair_input 0 $f] $topgate }
    foreach f [dict get $fingers b] { via1 [finger fe_pair_input 0 $f] $bottomgate }
    foreach bar [list $topgate $bottomgate] part {a b} {
        set xs [lmap f [dict get $fingers $part] {finger fe_pair_input 0 $f}]
        set reach [expr {max(abs([lindex $xs 0]), 4.7) + 0.2}]
        rect m2 -$reach [expr {$bar - 0.18}] $reach [expr {$bar + 0.18}]
    }
    set tracks [dict create d1 [expr {$y + 5}] tail $y n1 [expr {$y - 5}]]
    dict for {net level} $tracks {
        if {$net eq "n1"} {
            rect m2 -20.8 [expr {$level - 0.2}] $ringx [expr {$level + 0.2}]
        } else {
            rect m2 -$ringx [expr {$level - 0.2}] 20.8 [expr {$level + 0.2}]
        }
    }
    foreach k {0 4} { via1 [column fe_pair_input 0 $k] [dict get $tracks [dict get $nets $outer]] }
    via1 [column fe_pair_input 0 2] [dict get $tracks [dict get $nets $middle]]
    foreach k {1 3} { via1 [column fe_pair_input 0 $k] [dict get $tracks tail] }
    lappend pairs [dict create y $y topgate $topgate bottomgate $bottomgate tracks $tracks]
    tap
}

# the two rows' drains and tails joined in metal3
foreach net {d1 tail n1} x {-7.5 -9.0 7.5} {
    set low [dict get [lindex $pairs 0] tracks $net]
    set high [dict get [lindex $pairs 1] tracks $net]
    trunk $x [expr {$low - 0.2}] [expr {$high + 0.2}]
    via2 $x $low
    via2 $x $high
}

# replica with its dummies, its source bar running out to the ring
set replica [row fe_pair_unit 0.4]
place fe_pair_unit 0 $replica
lassign [comb fe_pair_unit 0 $replica] replicagate replicasource
foreach side {-1 1} {
    set x [expr {$side * $replicax}]
    place fe_pair_dummy $x $replica
    lassign [comb fe_pair_dummy $x $replica] top bottom left right
    tie $top $side $left $right
}
rect m1 -$inner [expr {$replicasource - 0.15}] $inner [expr {$replicasource + 0.15}]
tap

# sensing array between two dummy rows, mn1 in the centre and mn2 around it
set lower [row fe_pair_edge 0.4]
place fe_pair_edge 0 $lower
lassign [comb fe_pair_edge 0 $lower] top bottom left right
foreach bar [list $top $bottom] { tie $bar -1 $left $right; tie $bar 1 $left $right }

set bars {}
foreach r {0 1 2} {
    if {$r > 0} { set below [tap] }
    set y [row fe_pair_unit [expr {$r == 0 ? 0.6 : 0.4}]]
    foreach x [list -$unitx 0 $unitx] {
        place fe_pair_unit $x $y
        lappend bars [comb fe_pair_unit $x $y]
    }
    foreach side {-1 1} {
        set x [expr {$side * $dummyx}]
        place fe_pair_dummy $x $y
        lassign [comb fe_pair_dummy $x $y] top bottom left right
        tie $top $side $left $right
        tie $bottom $side $left $right
    }
    if {$r == 1} {
        # mn1 source straight down to the tap below
        rect m1 -1.0 $below 1.0 [lindex $bars 4 1]
    }
}

set upper [row fe_pair_edge 0.6]
place fe_pair_edge 0 $upper
lassign [comb fe_pair_edge 0 $upper] top bottom left right
foreach bar [list $top $bottom] { tie $bar -1 $left $right; tie $bar 1 $left $right }

set ringtop [expr {$cursor + 1.0 + 0.6}]
ring -$ringx -0.6 $ringx $ringtop psd psc

# pmos mirrors, d aa bb cccc bb aa d in fingers of 3 um
set cursor [expr {$ringtop + 2.0 + 0.2}]
set wellbottom $cursor
set cursor [expr {$cursor + 0.6}]
set mirror [row fe_pair_mirror 1.0]
place fe_pair_mirror 0 $mirror
set mirrorbottom [expr {$mirror + [geometry fe_pair_mirror bottom]}]
set mirrortop [expr {$mirror + [geometry fe_pair_mirror top]}]
set mirrorgate [expr {$mirror + [geometry fe_pair_mirror gate]}]
set first [finger fe_pair_mirror 0 1]
set last [finger fe_pair_mirror 0 12]
rect m1 [expr {$first - 0.98}] [expr {$mirrorgate - 0.115}] [expr {$last + 0.98}] [expr {$mirrorgate + 0.185}]
set mirrorbar [expr {$mirrorbottom - 0.31}]
rect m1 -17.2 [expr {$mirrorbar - 0.15}] 17.2 [expr {$mirrorbar + 0.15}]
foreach k {0 14} f {0 13} {
    set cx [column fe_pair_mirror 0 $k]
    set fx [finger fe_pair_mirror 0 $f]
    rect m1 [expr {$cx - 0.115}] $mirrortop [expr {$cx + 0.115}] [expr {$mirrorgate - 0.115}]
    rect m1 [expr {min($cx - 0.115, $fx - 0.98)}] [expr {$mirrorgate - 0.115}] \
        [expr {max($cx + 0.115, $fx + 0.98)}] [expr {$mirrorgate + 0.115}]
}
foreach k {0 1 3 5 7 9 11 13 14} {
    set cx [column fe_pair_mirror 0 $k]
    rect m1 [expr {$cx - 0.115}] $mirrorbar [expr {$cx + 0.115}] $mirrorbottom
}
set v1track [expr {$mirrortop - 0.5}]
set v2track [expr {($mirrortop + $mirrorbottom) / 2}]
set vreftrack [expr {$mirrorbottom + 0.5}]
foreach y [list $v1track $v2track $vreftrack] {
    rect m2 -16.75 [expr {$y - 0.18}] 16.75 [expr {$y + 0.18}]
}
foreach k {2 12} { via1 [column fe_pair_mirror 0 $k] $v1track }
foreach k {4 10} { via1 [column fe_pair_mirror 0 $k] $v2track }
foreach k {6 8} { via1 [column fe_pair_mirror 0 $k] $vreftrack }

# n-well ring at vdda
set welltop [expr {$cursor + 1.0 + 0.6}]
ring -17.8 $wellbottom 17.8 $welltop nsd nsc
rect nwell -18.0 [expr {$wellbottom - 0.2}] 18.0 [expr {$welltop + 0.2}]
set celltop [expr {$welltop + 0.2}]

# mn2 sources to a bus over the upper dummy row
set vsbus $upper
rect m2 -10.75 [expr {$vsbus - 0.2}] $ringx [expr {$vsbus + 0.2}]
foreach x {-10.5 10.5} unit {0 2} {
    trunk $x [expr {[lindex $bars $unit 1] - 0.2}] [expr {$vsbus + 0.2}]
    foreach r {0 1 2} { stack $x [lindex $bars [expr {3 * $r + $unit}] 1] }
    via2 $x $vsbus
}
trunk 4.5 [expr {[lindex $bars 1 1] - 0.2}] [expr {$vsbus + 0.2}]
foreach r {0 2} { stack 4.5 [lindex $bars [expr {3 * $r + 1}] 1] }
via2 4.5 $vsbus

# mn2 drains to the mirror, one trunk on to the pair's b gates
foreach x {-16.5 16.5} unit {0 2} {
    trunk $x [expr {[lindex $bars $unit 0] - 0.2}] [expr {$v2track + 0.2}]
    foreach r {0 1 2} { stack $x [lindex $bars [expr {3 * $r + $unit}] 0] }
    via2 $x $v2track
}
trunk -4.5 [expr {[dict get [lindex $pairs 0] bottomgate] - 0.2}] $celltop
foreach r {0 2} { stack -4.5 [lindex $bars [expr {3 * $r + 1}] 0] }
via2 -4.5 $v2track
foreach pair $pairs { via2 -4.5 [dict get $pair bottomgate] }

# mn1 drain to the mirror and the pair's a gates
trunk -1.5 [expr {[dict get [lindex $pairs 0] topgate] - 0.2}] $celltop
stack -1.5 [lindex $bars 4 0]
via2 -1.5 $v1track
foreach pair $pairs { via2 -1.5 [dict get $pair topgate] }

# replica drain to its mirror
trunk -3.0 [expr {$replicagate - 0.2}] $celltop
stack -3.0 $replicagate
via2 -3.0 $vreftrack

# light shield, tied to the p+ taps at the ring's sides
foreach y $taps {
    foreach x [list [expr {0.3 - $ringx}] [expr {$ringx - 0.3}]] {
        stack $x $y
        via3 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
rect m4 -$ringx -0.6 $ringx $celltop

# ports
pin vss m1 0 -0.55
pin vdda m1 0 [expr {$welltop - 0.05}]
pin vgp m1 0 [expr {$mirrorgate + 0.035}]
pin v1 m3 -1.5 [expr {$celltop - 0.3}]
pin v2 m3 -4.5 [expr {$celltop - 0.3}]
pin vref m3 -3.0 [expr {$celltop - 0.3}]
pin vs m2 [expr {$ringx - 0.3}] $vsbus
set top [lindex $pairs 1]
pin d1 m2 [expr {0.3 - $ringx}] [dict get $top tracks d1]
pin tail m2 [expr {0.3 - $ringx}] [dict get $top tracks tail]
pin n1 m2 [expr {$ringx - 0.3}] [dict get $top tracks n1]

file mkdir build/layout
gds write build/layout/fe_pair.gds
quit -noprompt
