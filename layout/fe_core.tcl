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

# one cell for each model and size, from the kit's generator
proc mos {model w l} {
    set name [string map {. p} fe_core_${model}_${w}_$l]
    if {![dict exists $::cells $name]} {
        load $name -silent
        set kind sky130_fd_pr__$model
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
        lassign [extent [expr {[string index $model 0] eq "p" ? "pdiff" : "ndiff"}]] x1 y1 x2 y2
        lassign [extent pc] - - - highest
        dict set ::cells $name [dict create left $x1 right $x2 bottom $y1 gate [expr {$highest - 0.085}]]
    }
    return $name
}

proc geometry {name key} {
    dict get $::cells $name $key
}

proc place {name x y} {
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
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

set ports {vdda vss pd vgp v1 v2 vs vref iamp iota ikick}

# timer capacitor, top plate on en
set timer {w 20 l 20}

# degeneration resistor, equal series segments between two dummies
set segments 6
set segment_length 17.66

# mos devices: row, name, model, w, l, drain, gate, source
# n rows stack up from the resistor and the timer capacitor, p rows sit in the n-well above
set devices {
    n1 xmnoa nfet_01v8     1    8    iota   nbias  vss
    n1 xmnia nfet_01v8     0.5  8    iamp   nbias  vss
    n1 xmnb  nfet_01v8     1.4  8    nbias  nbias  vss
    n1 xmnob nfet_01v8     1    8    iota   nbias  vss
    n2 xmnoc nfet_01v8     1    8    iota   nbias  vss
    n2 xmtd  nfet_01v8     0.42 16   en     nbias  vss
    n2 xmsn  nfet_01v8     1    2    armed  armed  vss
    n2 xmra  nfet_01v8     1    2    rch    armed  vss
    n2 xmlh  nfet_01v8     0.42 2    en     enb    vss
    n3 xmsd  nfet_01v8_lvt 8    0.5  armed  vref   vss
    n3 xmsm  nfet_01v8     4    2    liftg  armed  vss
    n3 xmro  nfet_01v8_lvt 4    0.5  over   vs     vss
    n3 xmrv  nfet_01v8     1    0.15 rch    en     over
    n3 xmln  nfet_01v8     0.42 0.15 enb    en     vss
    n3 xmlx  nfet_01v8     0.42 0.15 armed  enb    vss
    n3 xmni  nfet_01v8     0.42 0.15 pdb    pd     vss
    n3 xmd1  nfet_01v8     0.42 0.15 v1     pd     vss
    n3 xmd2  nfet_01v8     0.42 0.15 v2     pd     vss
    n3 xmdr  nfet_01v8     0.42 0.15 vref   pd     vss
    n3 xmdb  nfet_01v8     0.42 0.15 nbias  pd     vss
    n3 xmda  nfet_01v8     0.42 0.15 armed  pd     vss
    p1 xmsc  pfet_01v8     0.42 0.15 arm0   pd     vdda
    p1 xmsx  pfet_01v8     0.42 0.15 arm2   enb    arm0
    p1 xmsa  pfet_01v8     0.5  20   arm1   vref   arm2
    p1 xmtp  pfet_01v8     0.42 0.15 en     pdb    vdda
    p1 xmli  pfet_01v8     0.42 0.15 enb    en     vdda
    p1 xmlg  pfet_01v8     0.42 0.15 liftg  en     vdda
    p1 xmrg  pfet_01v8     0.42 0.15 rch    en     vdda
    p1 xmpi  pfet_01v8     0.84 0.15 pdb    pd     vdda
    p1 xmpg  pfet_01v8     0.84 0.15 vgp    pdb    vdda
    p1 xmpl  pfet_01v8     0.42 0.15 liftg  pdb    vdda
    p1 xmrp  pfet_01v8     0.42 0.15 rch    pdb    vdda
    p2 xmsb  pfet_01v8     0.5  20   armed  vref   arm1
    p2 xmp4  pfet_01v8     3    2    nbias  vgp    vdda
    p2 xmsp  pfet_01v8     1    2    liftg  liftg  vdda
    p2 xmsv  pfet_01v8     2    2    v1     liftg  vdda
    p2 xmsk  pfet_01v8     1.5  2    ikick  liftg  vdda
    p2 xmrd  pfet_01v8     1    2    rch    rch    vdda
    p2 xmtr  pfet_01v8     1    2    en     rch    vdda
}

set cells {}
set members {}
foreach {row name model w l drain gate source} $devices {
    dict lappend members $row [list $name [mos $model $w $l] $drain $gate $source]
}
set rows [lsort -dictionary [dict keys $members]]

load fe_core_resistor -silent
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list l $segment_length nx [expr {$segments + 2}] guard 0]]
lassign [extent m1] resleft resbottom resright restop
set respitch [expr {($resright - $resleft - 1.31) / ($segments + 1)}]

load fe_core_timer -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $timer]
lassign [extent m3] capleft capbottom capright captop
lassign [extent mimcap] mimleft mimbottom mimright mimtop

load fe_core -silent

# columns across the block
set edge 1.6
set gap 0.5
set resx [expr {$edge + 0.2 - $resleft}]
set capx [expr {$resx + $resright + 2.0 - $capleft}]
set widths [list [expr {$capx + $capright - $edge}]]
foreach row $rows {
    set length 0
    foreach member [dict get $members $row] {
        set cell [lindex $member 1]
        set length [expr {$length + [geometry $cell right] - [geometry $cell left]}]
    }
    dict set fill $row $length
    lappend widths [expr {$length + $gap * ([llength [dict get $members $row]] - 1)}]
}
set width [expr {2 * $edge + [tcl::mathfunc::max {*}$widths]}]

# each row spread over the width, which shortens the tracks
foreach row $rows {
    set total [llength [dict get $members $row]]
    set spacing [expr {$total > 1 ? ($width - 2 * $edge - [dict get $fill $row]) / ($total - 1) : 0}]
    set cursor $edge
    foreach member [dict get $members $row] {
        set cell [lindex $member 1]
        dict set offsets [lindex $member 0] [expr {$cursor - [geometry $cell left]}]
        set cursor [expr {$cursor + [geometry $cell right] - [geometry $cell left] + $spacing}]
    }
}

# supply terminals drop to the row's tap strip, the others go to a track in a channel
set channels {}
set taps {}
foreach row $rows {
    set supply [expr {[string index $row 0] eq "p" ? "vdda" : "vss"}]
    foreach member [dict get $members $row] {
        lassign $member name cell drain gate source
        set x [dict get $offsets $name]
        set ends [list [expr {$x + [geometry $cell left] + 0.145}] $drain \
            [expr {$x + [geometry $cell right] - 0.145}] $source]
        foreach {column net} $ends {
            if {$net eq $supply} {
                dict lappend taps $row $column
            } elseif {$net in {vdda vss}} {
                error "$name: $net on the wrong side of the well"
            } else {
                dict lappend channels "$row sd" $net $column
            }
        }
        if {$gate in {vdda vss}} { error "$name: gate on $gate" }
        dict lappend channels "$row gate" $gate [expr {$x + ([geometry $cell left] + [geometry $cell right]) / 2}]
    }
}

# trunks in metal3, one slot each, for nets in several channels, ports, vs and en
set count {}
set preferred {}
dict for {channel nets} $channels {
    foreach {net x} $nets { dict lappend preferred $net $x }
    foreach net [dict keys $nets] { dict incr count $net }
}
set segmentx {}
for {set k 0} {$k <= $segments + 1} {incr k} {
    lappend segmentx [expr {$resx + $resleft + 0.655 + $k * $respitch}]
}
set tabx [expr {$capx + ($mimleft + $mimright) / 2}]
set slots {}
for {set x [expr {$edge + 0.4}]} {$x < $width - $edge - 0.4} {set x [expr {$x + 0.8}]} { lappend slots $x }
set trunks [dict create vs [lindex $segmentx 1] en $tabx]
dict for {net n} $count {
    if {($n > 1 || $net in $ports) && ![dict exists $trunks $net]} {
        set xs [dict get $preferred $net]
        dict set trunks $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }
}
set wanted [lsort -real -index 1 [lmap {net x} [dict remove $trunks vs en] {list $net $x}]]
set wanted [concat [list [list vs [dict get $trunks vs]] [list en [dict get $trunks en]]] $wanted]
set trunkx {}
foreach item $wanted {
    lassign $item net x
    set best {}
    foreach slot $slots {
        if {$slot in [dict values $trunkx]} continue
        if {$best eq "" || abs($slot - $x) < abs($best - $x)} { set best $slot }
    }
    if {$best eq ""} { error "no metal3 slot left for $net" }
    dict set trunkx $net $best
}

# tracks in metal2
set tracks {}
set used {}
dict for {channel nets} $channels {
    set spans {}
    foreach net [lsort -unique [dict keys $nets]] {
        set xs {}
        foreach {name x} $nets { if {$name eq $net} { lappend xs $x } }
        if {[dict exists $trunkx $net]} { lappend xs [dict get $trunkx $net] }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    lassign [pack $spans] n assigned
    dict set used $channel $n
    dict set tracks $channel $assigned
    dict set spanof $channel $spans
}

# resistor and timer capacitor along the bottom, inside the p+ ring
set floor [expr {0.6 + 1.2}]
set resy [expr {$floor + 0.5 - $resbottom}]
set capy [expr {$floor - $capbottom}]
place fe_core_resistor $resx $resy
place fe_core_timer $capx $capy
set headtop [expr {$resy + $restop}]
set headbottom [expr {$resy + $resbottom}]
set tab [expr {$capy + $captop + 1.5}]
set y [expr {max($headtop + 1.2, $tab + 0.8)}]
set ground [expr {$y + 0.3}]

# bands: tap strip, source and drain tracks, devices, gate tracks
set levels {}
set shieldties {}
foreach row $rows {
    set pmos [expr {[string index $row 0] eq "p"}]
    if {$pmos && ![info exists wellbottom]} {
        set ptop [expr {$y + 0.6}]
        set wellbottom [expr {$ptop + 1.4}]
        set y $wellbottom
    }
    set tapy $y
    if {$pmos} {
        strip 0.6 $y [expr {$width - 0.6}] [expr {$y + 0.6}] nsd nsc
    } else {
        strip 0.6 $y [expr {$width - 0.6}] [expr {$y + 0.6}] psd psc
        lappend shieldties [expr {$y + 0.3}]
    }
    set first [expr {$y + 1.05}]
    set base [expr {$first + [dict get $used "$row sd"] * 0.6 + 0.1}]
    dict for {net k} [dict get $tracks "$row sd"] {
        dict lappend levels $net [list "$row sd" [expr {$first + $k * 0.6}]]
    }
    set top $base
    foreach member [dict get $members $row] {
        lassign $member name cell
        set x [dict get $offsets $name]
        set oy [expr {$base - [geometry $cell bottom]}]
        place $cell $x $oy
        dict set gates $name [expr {$oy + [geometry $cell gate]}]
        set top [expr {max($top, $oy + [geometry $cell gate] + 0.115)}]
    }
    foreach column [dict get $taps $row] {
        rect m1 [expr {$column - 0.115}] [expr {$tapy + 0.3}] [expr {$column + 0.115}] $base
    }
    dict set bases $row $base
    set first [expr {$top + 0.55}]
    dict for {net k} [dict get $tracks "$row gate"] {
        dict lappend levels $net [list "$row gate" [expr {$first + $k * 0.6}]]
    }
    set y [expr {$top + 0.4 + [dict get $used "$row gate"] * 0.6}]
}
set welltop [expr {$y + 0.6}]
ring 0 0 $width $ptop psd psc
ring 0 $wellbottom $width $welltop nsd nsc
rect nwell -0.2 [expr {$wellbottom - 0.2}] [expr {$width + 0.2}] [expr {$welltop + 0.2}]
set celltop [expr {$welltop + 0.2}]

# stubs from every terminal to its track, and the tracks
foreach row $rows {
    foreach member [dict get $members $row] {
        lassign $member name cell drain gate source
        set x [dict get $offsets $name]
        foreach column [list [expr {$x + [geometry $cell left] + 0.145}] [expr {$x + [geometry $cell right] - 0.145}]] \
            net [list $drain $source] {
            if {$net in {vdda vss}} continue
            set level [lindex [lsearch -inline -index 0 [dict get $levels $net] "$row sd"] 1]
            rect m1 [expr {$column - 0.115}] $level [expr {$column + 0.115}] [dict get $bases $row]
            via1 $column $level
        }
        set column [expr {$x + ([geometry $cell left] + [geometry $cell right]) / 2}]
        set level [lindex [lsearch -inline -index 0 [dict get $levels $gate] "$row gate"] 1]
        rect m1 [expr {$column - 0.115}] [dict get $gates $name] [expr {$column + 0.115}] $level
        via1 $column $level
    }
}
dict for {channel spans} $spanof {
    foreach span $spans {
        lassign $span net low high
        set level [lindex [lsearch -inline -index 0 [dict get $levels $net] $channel] 1]
        rect m2 [expr {$low - 0.15}] [expr {$level - 0.19}] [expr {$high + 0.15}] [expr {$level + 0.19}]
    }
}

# light shield tied to the p+ taps at the ring's sides, with the timer's top plate left as an island
foreach y $shieldties {
    foreach x [list 0.3 [expr {$width - 0.3}]] {
        stack $x $y
        via3 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
rect m4 -0.2 0 [expr {$width + 0.2}] $celltop
set x [dict get $trunkx en]
box values [ongrid [expr {$capx + $mimleft - 0.3}]]um [ongrid [expr {$capy + $mimbottom - 0.3}]]um \
    [ongrid [expr {$capx + $mimright + 0.3}]]um [ongrid [expr {$capy + $mimtop + 0.3}]]um
erase m4
box values [ongrid [expr {$x - 0.8}]]um [ongrid [expr {$capy + $mimtop}]]um \
    [ongrid [expr {$x + 0.8}]]um [ongrid [expr {$tab + 0.7}]]um
erase m4

# trunks, with vs down to the first segment and en down to the capacitor's top plate
dict for {net x} $trunkx {
    set ys [lmap item [dict get $levels $net] {lindex $item 1}]
    foreach level $ys { via2 $x $level }
    if {$net eq "vs"} {
        set jog [expr {$headtop - 0.4}]
        via1 [lindex $segmentx 1] $jog
        rect m2 [expr {min($x, [lindex $segmentx 1]) - 0.15}] [expr {$jog - 0.19}] \
            [expr {max($x, [lindex $segmentx 1]) + 0.15}] [expr {$jog + 0.19}]
        via2 $x $jog
        lappend ys $jog
    }
    if {$net eq "en"} {
        via3 $x $tab
        rect m4 [expr {$x - 0.3}] [expr {$capy + $mimtop - 0.5}] [expr {$x + 0.3}] [expr {$tab + 0.2}]
        lappend ys $tab
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.8)}]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    dict set trunktop $net $high
}

# resistor segments in series, dummies and the far end to vss
for {set k 1} {$k < $segments} {incr k} {
    set left [expr {[lindex $segmentx $k] - 0.655}]
    set right [expr {[lindex $segmentx [expr {$k + 1}]] + 0.655}]
    if {$k % 2} {
        rect m1 $left $headbottom $right [expr {$headbottom + 0.5}]
    } else {
        rect m1 $left [expr {$headtop - 0.5}] $right $headtop
    }
}
foreach k [list 0 [expr {$segments + 1}]] {
    set x [lindex $segmentx $k]
    rect m1 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] [expr {$headbottom + 0.5}]
    rect m1 [expr {$x - 0.4}] [expr {$headtop - 0.5}] [expr {$x + 0.4}] $ground
}
set x [lindex $segmentx $segments]
if {$segments % 2} {
    rect m1 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] [expr {$headbottom + 0.5}]
} else {
    rect m1 [expr {$x - 0.4}] [expr {$headtop - 0.5}] [expr {$x + 0.4}] $ground
}

# ports
foreach name $ports {
    switch $name {
        vdda { pin vdda m1 [expr {$width / 2}] [expr {$welltop - 0.05}] }
        vss { pin vss m1 [expr {$width / 2}] 0.05 }
        default { pin $name m3 [dict get $trunkx $name] [dict get $trunktop $name] }
    }
}

file mkdir build/layout
gds write build/layout/fe_core.gds
quit -noprompt
