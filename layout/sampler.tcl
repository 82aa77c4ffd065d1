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

proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

proc place {name x y} {
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# mirrored left to right about the cell's own origin, which is the centre of its bounding box
proc mirrored {name x y} {
    place $name $x $y
    sideways
    select clear
}

proc geometry {name key} {
    dict get $::cells $name $key
}

# left-edge packing of one channel's spans onto as few tracks as will hold them
proc pack {spans} {
    set ends {}
    set tracks {}
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net low high
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.6 > $low} { incr k }
        if {$k == [llength $ends]} { lappend ends $high } else { lset ends $k $high }
        dict set tracks $net $k
    }
    list [llength $ends] $tracks
}

# switch halves, gate contact toward the gate tracks and source and drain toward the channel
proc half {name model w l} {
    load $name -silent
    set kind sky130_fd_pr__$model
    set up [expr {[string index $model 0] eq "p"}]
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $up botc [expr {!$up}]]]
    lassign [extent [expr {$up ? "pdiff" : "ndiff"}]] - y1 - y2
    lassign [extent pc] - lowest - highest
    set gate [expr {$up ? $highest - 0.085 : $lowest + 0.085}]
    dict set ::cells $name [dict create bottom $y1 top $y2 middle [expr {($y1 + $y2) / 2.0}] gate $gate]
}

set ports {vdda vss vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib}

# matrix of one p half, rows from the bottom, columns from the outer edge toward the centre
# input (i), five (f), four (r) and integrating (c) units, the n half mirrored
set plan {
    {r c f i}
    {f c c c}
    {c r f r}
    {i f c i}
    {c r f c}
}
set bottoms {
    p {i input_p f five_p r four_p c outn}
    n {i input_n f five_n r four_n c outp}
}
set tops {p {top_p sump} n {top_n sumn}}

# bottom-plate track in each row, relative to the row's centre
set levels {i 0.9 f 0.3 r -0.3 c -0.9}

# unit pitch, set by capm's 1.34 um from other metal3 and by two metal4 trunks between rows
set pitchx 6.4
set pitchy 5.3
set middlegap 12.0
set unit 3.39

# transmission gates, p half from the outer edge: name, a, b, gate, gate bar, wn, wp
set gates {
    p {
        xreset_p    sump    outn  rsti rstib 1    2
        xtop_p_sum  sump    top_p p2   p2b   0.42 2
        xtop_p_cm   top_p   vcm   p1   p1b   0.42 0.42
        xin_p_vs    input_p vs    p1d  p1db  1    2
        xin_p_vss   input_p vss   p2d  p2db  1    2
        xfive_p_vss five_p  vss   fb1  fb1b  1    2
        xfive_p_ref five_p  vref  fb2  fb2b  1    2
        xfour_p_ref four_p  vref  fb1  fb1b  1    2
        xfour_p_vss four_p  vss   fb2  fb2b  1    2
    }
    n {
        xreset_n    sumn    outp  rsti rstib 1    2
        xtop_n_sum  sumn    top_n p2   p2b   0.42 2
        xtop_n_cm   top_n   vcm   p1   p1b   0.42 0.42
        xin_n_vss   input_n vss   p1d  p1db  1    2
        xin_n_vs    input_n vs    p2d  p2db  1    2
        xfive_n_ref five_n  vref  fb1  fb1b  1    2
        xfive_n_vss five_n  vss   fb2  fb2b  1    2
        xfour_n_vss four_n  vss   fb1  fb1b  1    2
        xfour_n_ref four_n  vref  fb2  fb2b  1    2
    }
}
set ngates {p1 p1d p2 p2d fb1 fb2 rsti}
set pgates {p1b p1db p2b p2db fb1b fb2b rstib}

# switch, bottom-plate trunk and top-plate drop places in the p half, from the outer dummy column
set switchpitch 3.0
set firstswitch -1.5
set trunkx {outn 0.0 input_p 9.0 five_p 15.0 four_p 21.0}
set topdrop 3.0

set cells {}
half sampler_n1 nfet_01v8_lvt 1 0.15
half sampler_n042 nfet_01v8_lvt 0.42 0.15
half sampler_p2 pfet_01v8_lvt 2 0.35
half sampler_p042 pfet_01v8_lvt 0.42 0.35

# capacitor unit, and the dummy with its top plate joined to its bottom plate's contact strip
load sampler_unit -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $unit l $unit]]
lassign [extent m4] plateleft - stripright -
load sampler_dummy -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $unit l $unit]]
rect m4 0.5 -0.5 2.3 0.5

load sampler -silent

# matrix columns, dummies at 0 and 9 and the n half (5 to 9) mirrored
set columnx {}
for {set c 0} {$c < 10} {incr c} {
    if {$c < 5} {
        lappend columnx [expr {$c * $pitchx}]
    } else {
        lappend columnx [expr {4 * $pitchx + $middlegap + ($c - 5) * $pitchx}]
    }
}
set centre [expr {([lindex $columnx 4] + [lindex $columnx 5]) / 2.0}]
proc rowy {r} { expr {$r * $::pitchy} }

# mirror of a p-half x into the n half
proc other {x} { expr {2.0 * $::centre - $x} }

# top-plate spines, sump and sumn outside the dummy columns, top_p and top_n at the centre.
# the centre spines keep 2.5 um from the inner column's contact strips, because at a neighbouring top
# plate's 1.57 um they loaded those units more than a neighbour loads the others
set spine [expr {[lindex $columnx 4] + $stripright + 2.7}]
set outer [expr {[lindex $columnx 0] + $plateleft - 0.55}]
set spines [dict create top_p $spine top_n [other $spine] sump $outer sumn [other $outer]]

# units
set topunits {}
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [lindex $columnx $c]
        set y [rowy $r]
        set side [expr {$c < 5 ? "p" : "n"}]
        set sign [expr {$c < 5 ? 1.0 : -1.0}]
        if {$r == 0 || $r == 6 || $c == 0 || $c == 9} {
            if {$c < 5} { place sampler_dummy $x $y } else { mirrored sampler_dummy $x $y }
            via2 [expr {$x + $sign * 1.55}] $y
            continue
        }
        if {$c < 5} { place sampler_unit $x $y } else { mirrored sampler_unit $x $y }
        set local [expr {$c < 5 ? $c - 1 : 8 - $c}]
        set kind [lindex $plan [expr {$r - 1}] $local]
        set net [dict get $bottoms $side $kind]
        set level [dict get $levels $kind]
        set viax [expr {$x + $sign * 1.55}]
        via2 $viax [expr {$y + $level}]
        dict lappend bottomrows "$net $r" $viax
        set top [lindex [dict get $tops $side] [expr {$kind eq "c"}]]
        dict lappend topunits "$top $r" [expr {$x - $sign * 0.73}]
    }
}

# ring around the whole block, placed once the switch area's height is known
set ringleft [expr {$outer - 2.2}]
set ringright [other $ringleft]
set ringtop [expr {[rowy 6] + 3.2}]

# dummy plates to the ring sides on metal2
for {set r 0} {$r < 7} {incr r} {
    set y [rowy $r]
    if {$r == 0 || $r == 6} {
        rect m2 [expr {$ringleft + 0.1}] [expr {$y - 0.19}] [expr {$ringright - 0.1}] [expr {$y + 0.19}]
    } else {
        rect m2 [expr {$ringleft + 0.1}] [expr {$y - 0.19}] [expr {[lindex $columnx 0] + 1.7}] [expr {$y + 0.19}]
        rect m2 [expr {[lindex $columnx 9] - 1.7}] [expr {$y - 0.19}] [expr {$ringright - 0.1}] [expr {$y + 0.19}]
    }
    via1 [expr {$ringleft + 0.3}] $y
    via1 [expr {$ringright - 0.3}] $y
}

# bottom-plate tracks on metal2, one level a net, joined by metal1 trunks
foreach {kind net} [dict get $bottoms p] {
    set x [dict get $trunkx $net]
    dict set trunks $net $x
    dict set trunks [dict get $bottoms n $kind] [other $x]
    dict set kinds $net $kind
    dict set kinds [dict get $bottoms n $kind] $kind
}
dict for {key xs} $bottomrows {
    lassign $key net r
    set x [dict get $trunks $net]
    set y [expr {[rowy $r] + [dict get $levels [dict get $kinds $net]]}]
    set low [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.15}]
    set high [expr {max($x, [tcl::mathfunc::max {*}$xs]) + 0.15}]
    rect m2 $low [expr {$y - 0.19}] $high [expr {$y + 0.19}]
    via1 $x $y
    dict lappend trunktops $net $y
}

# top-plate stubs, top_p and top_n down to the trunk under the row, sump and sumn up to the one above.
# every trunk spans its whole half, so that each unit has the same two trunks along its edges
dict for {key xs} $topunits {
    lassign $key net r
    set y [rowy $r]
    set down [expr {$net in {top_p top_n}}]
    set level [expr {$down ? $y - 2.3 : $y + 2.3}]
    foreach x $xs {
        if {$down} {
            rect m4 [expr {$x - 0.3}] [expr {$level - 0.15}] [expr {$x + 0.3}] [expr {$y - 1.4}]
        } else {
            rect m4 [expr {$x - 0.3}] [expr {$y + 1.4}] [expr {$x + 0.3}] [expr {$level + 0.15}]
        }
    }
    set spinex [dict get $spines $net]
    if {$net in {top_p sump}} {
        set low [expr {$down ? [lindex $columnx 0] + $plateleft : $spinex - 0.2}]
        set high [expr {$down ? $spinex + 0.2 : [lindex $columnx 4] + $stripright - 0.1}]
    } else {
        set low [expr {$down ? $spinex - 0.2 : [lindex $columnx 5] - $stripright + 0.1}]
        set high [expr {$down ? [lindex $columnx 9] - $plateleft : $spinex + 0.2}]
    }
    rect m4 $low [expr {$level - 0.15}] $high [expr {$level + 0.15}]
    dict lappend spinetops $net $level
}

# a trunk of each kind along the dummy rows too, so that the outer rows see both trunks like the others
foreach {net r} {sump 0 sumn 0 top_p 6 top_n 6} {
    set spinex [dict get $spines $net]
    set down [expr {$net in {top_p top_n}}]
    set level [expr {$down ? [rowy $r] - 2.3 : [rowy $r] + 2.3}]
    if {$net in {top_p sump}} {
        set low [expr {$down ? [lindex $columnx 0] + $plateleft : $spinex - 0.2}]
        set high [expr {$down ? $spinex + 0.2 : [lindex $columnx 4] + $stripright - 0.1}]
    } else {
        set low [expr {$down ? $spinex - 0.2 : [lindex $columnx 5] - $stripright + 0.1}]
        set high [expr {$down ? [lindex $columnx 9] - $plateleft : $spinex + 0.2}]
    }
    rect m4 $low [expr {$level - 0.15}] $high [expr {$level + 0.15}]
    dict lappend spinetops $net $level
}

# spines down past the bottom dummy row, top_p and top_n along a metal4 bus to their switches, then
# metal3 drops to the switch channel
set busy [expr {[rowy 0] - 3.8}]
set drops [dict create sump $outer sumn [other $outer] top_p $topdrop top_n [other $topdrop]]
dict for {net x} $spines {
    set high [tcl::mathfunc::max {*}[dict get $spinetops $net]]
    rect m4 [expr {$x - 0.2}] [expr {$busy - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.15}]
    set drop [dict get $drops $net]
    rect m4 [expr {min($x, $drop) - 0.2}] [expr {$busy - 0.2}] [expr {max($x, $drop) + 0.2}] [expr {$busy + 0.2}]
    via3 $drop $busy
}

# switch area: n+ tie, p gate tracks, pmos row, channel, nmos row, n gate tracks
set tietop [expr {$busy - 1.0}]
set tiebottom [expr {$tietop - 0.6}]
set pgatey {}
set y [expr {$tiebottom - 0.55}]
foreach net $pgates {
    dict set pgatey $net $y
    set y [expr {$y - 0.6}]
}
set pgatelevel [expr {$y - 0.05}]

# switch places: the p half from the outer edge, the n half mirrored
set switches {}
foreach side {p n} {
    set x $firstswitch
    foreach {name a b gate gateb wn wp} [dict get $gates $side] {
        set place [expr {$side eq "p" ? $x : [other $x]}]
        set left [expr {$side eq "p" ? $a : $b}]
        set right [expr {$side eq "p" ? $b : $a}]
        lappend switches [list $name $place $left $right $gate $gateb \
            [expr {$wn == 1 ? "sampler_n1" : "sampler_n042"}] [expr {$wp == 2 ? "sampler_p2" : "sampler_p042"}]]
        set x [expr {$x + $switchpitch}]
    }
}

# pmos row, gate contacts on one level
set pbottom 0.0
foreach item $switches {
    lassign $item name x left right gate gateb ncell pcell
    set oy [expr {$pgatelevel - [geometry $pcell gate]}]
    set pbottom [expr {min($pbottom, $oy + [geometry $pcell bottom])}]
}
set wellbottom [expr {$pbottom - 0.4}]

# channel spans
set channel {}
foreach item $switches {
    lassign $item name x left right
    dict lappend channel $left [expr {$x - 0.27}]
    dict lappend channel $right [expr {$x + 0.27}]
}
dict for {net x} $trunks { dict lappend channel $net $x }
dict for {net x} $drops { dict lappend channel $net $x }
dict lappend channel vss [expr {$ringleft + 0.3}] [expr {$ringright - 0.3}]
set spans {}
dict for {net xs} $channel {
    lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}
lassign [pack $spans] trackcount tracks
set firsttrack [expr {$wellbottom - 0.5}]
dict for {net k} $tracks {
    dict set tracky $net [expr {$firsttrack - $k * 0.6}]
}
foreach span $spans {
    lassign $span net low high
    set y [dict get $tracky $net]
    rect m2 $low [expr {$y - 0.19}] $high [expr {$y + 0.19}]
}
set ntop [expr {$firsttrack - ($trackcount - 1) * 0.6 - 0.6}]

# nmos row, diffusion tops on one level
set ngatelevel 0.0
foreach item $switches {
    lassign $item name x left right gate gateb ncell pcell
    set oy [expr {$ntop - [geometry $ncell top]}]
    set ngatelevel [expr {min($ngatelevel, $oy + [geometry $ncell gate])}]
}
set ngatey {}
set y [expr {$ngatelevel - 0.115 - 0.55}]
foreach net $ngates {
    dict set ngatey $net $y
    set y [expr {$y - 0.6}]
}
set ringbottom [expr {$y - 0.3}]

# devices, their source and drain bars across the channel, and their gates
foreach item $switches {
    lassign $item name x left right gate gateb ncell pcell
    set py [expr {$pgatelevel - [geometry $pcell gate]}]
    set ny [expr {$ntop - [geometry $ncell top]}]
    place $pcell $x $py
    place $ncell $x $ny
    set high [expr {$py + [geometry $pcell middle]}]
    set low [expr {$ny + [geometry $ncell middle]}]
    rect m1 [expr {$x - 0.435}] $low [expr {$x - 0.105}] $high
    rect m1 [expr {$x + 0.105}] $low [expr {$x + 0.435}] $high
    via1 [expr {$x - 0.27}] [dict get $tracky $left]
    via1 [expr {$x + 0.27}] [dict get $tracky $right]
    set y [dict get $pgatey $gateb]
    rect m1 [expr {$x - 0.115}] [expr {$py + [geometry $pcell gate]}] [expr {$x + 0.115}] $y
    via1 $x $y
    set y [dict get $ngatey $gate]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ny + [geometry $ncell gate]}]
    via1 $x $y
}

# gate tracks across the block
set trackleft [expr {$ringleft + 1.0}]
set trackright [expr {$ringright - 1.0}]
foreach net $pgates {
    set y [dict get $pgatey $net]
    rect m2 $trackleft [expr {$y - 0.19}] $trackright [expr {$y + 0.19}]
}
foreach net $ngates {
    set y [dict get $ngatey $net]
    rect m2 $trackleft [expr {$y - 0.19}] $trackright [expr {$y + 0.19}]
}

# bottom-plate trunks down to the channel, top-plate drops on metal3
dict for {net x} $trunks {
    set high [tcl::mathfunc::max {*}[dict get $trunktops $net]]
    set y [dict get $tracky $net]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    via1 $x $y
}
dict for {net x} $drops {
    set y [dict get $tracky $net]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$busy + 0.3}]
    via2 $x $y
}
via1 [expr {$ringleft + 0.3}] [dict get $tracky vss]
via1 [expr {$ringright - 0.3}] [dict get $tracky vss]

# n+ tie for the well, with metal1 only at its ends because the trunks cross it
set tieleft [expr {$ringleft + 1.2}]
set tieright [expr {$ringright - 1.2}]
rect nsd $tieleft $tiebottom $tieright $tietop
rect li $tieleft $tiebottom $tieright $tietop
rect nsc [expr {$tieleft + 0.13}] [expr {$tiebottom + 0.13}] [expr {$tieright - 0.13}] [expr {$tietop - 0.13}]
foreach {x1 x2} [list $tieleft [expr {$tieleft + 1.0}] [expr {$tieright - 1.0}] $tieright] {
    rect m1 $x1 $tiebottom $x2 $tietop
    rect mcon [expr {$x1 + 0.13}] [expr {$tiebottom + 0.13}] [expr {$x2 - 0.13}] [expr {$tietop - 0.13}]
}
rect nwell [expr {$tieleft - 0.3}] $wellbottom [expr {$tieright + 0.3}] [expr {$tietop + 0.3}]

ring $ringleft $ringbottom $ringright $ringtop psd psc

# light shield over the switches alone, tied to the ring's bottom side. the matrix's metal4 carries the
# top plates, so no shield can lie over it
rect m4 $ringleft $ringbottom $ringright [expr {$busy - 0.9}]
for {set x [expr {$ringleft + 3.0}]} {$x < $ringright - 2.0} {set x [expr {$x + 12.0}]} {
    set y [expr {$ringbottom + 0.3}]
    stack $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# ports, and the internal nets kept by name
set portx [expr {$trackleft + 0.3}]
foreach net $pgates { pin $net m2 $portx [dict get $pgatey $net] }
foreach net $ngates { pin $net m2 $portx [dict get $ngatey $net] }
foreach net {vs vref vcm} {
    set span [lsearch -inline -index 0 $spans $net]
    pin $net m2 [expr {[lindex $span 1] + 0.03}] [dict get $tracky $net]
}
foreach net {sump sumn top_p top_n} {
    pin $net m4 [dict get $spines $net] [expr {$busy + 1.0}]
}
dict for {net x} $trunks {
    pin $net m1 $x [expr {[dict get $tracky $net] + 0.5}]
}
pin vdda m1 [expr {$tieleft + 0.06}] [expr {($tietop + $tiebottom) / 2.0}]
pin vss m1 $centre [expr {$ringbottom + 0.05}]

file mkdir build/layout
gds write build/layout/sampler.gds
quit -noprompt
