snap internal
drc off

# common-mode sinks, in the schematic's terms
set sink_length 2.0

# decoupling resistor, segments of at most 17 um
set resistor_length 130.0

# unit side of the cmfb capacitors and of the vcm decoupling capacitor
set unit 3.4
set decoupling 20.0

# track and trunk pitches, wide enough to keep the wiring's coupling below a few femtofarads a pair
set trackpitch 0.8
set trunkpitch 1.2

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

proc place {name x y} {
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc geometry {name key} {
    dict get $::cells $name $key
}

proc strip {x1 y1 x2 y2 diff contact} {
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

# device cells from the kit's generators

proc device {name kind diff params} {
    load $name -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    lassign [extent $diff] x1 y1 x2 y2
    lassign [extent pc] - - - highest
    dict set ::cells $name [dict create left [expr {$x1 + 0.145}] right [expr {$x2 - 0.145}] \
        x1 $x1 x2 $x2 bottom $y1 gate [expr {$highest - 0.085}]]
}

proc capacitor {name side} {
    load $name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side nx 1 ny 1]]
    lassign [extent m3] x1 y1 x2 y2
    lassign [extent m4] topleft topbottom topright toptop
    lassign [extent via3] contactleft contactbottom contactright -
    dict set ::cells $name [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 topleft $topleft topbottom $topbottom \
        topright $topright toptop $toptop contact [expr {($contactleft + $contactright) / 2.0}] \
        contactbottom $contactbottom]
}

# series segments of at most 17 um. each segment's two heads add about 0.98 um of body, so the
# segments are shortened to keep the resistance of one device of the given length.
proc segments {length} {
    set count [expr {int(ceil(($length + 0.98) / 17.98))}]
    set each [expr {round((($length + 0.98) / $count - 0.98) * 100.0) / 100.0}]
    list $count $each
}

proc resistor {name length} {
    lassign [segments $length] count each
    load $name -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $each nx $count]]
    lassign [extent xhrpoly] x1 - x2 -
    lassign [extent m1] - low - high
    lassign [extent psd] left bottom right top
    set pitch [expr {$count > 1 ? ($x2 - $x1 - 0.35) / ($count - 1) : 0.0}]
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns [expr {$x1 + 0.175 + $k * $pitch}]
    }
    dict set ::cells $name [dict create columns $columns upper [expr {$high - 0.3}] lower [expr {$low + 0.3}] \
        x1 $left x2 $right bottom $bottom top $top]
}

# wiring scheme: every terminal runs in metal1 to a metal2 track of its net in the channel beside its row,
# gates into the channel above and sources and drains into the channel below. a net in more than one
# channel has a metal3 trunk near the middle of its terminals. supplies end on the taps in the channels.

proc riser {net x from to} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
    if {$net ni {vss vdda}} {
        via1 $x $to
        dict lappend ::spans $net [list $to $x]
    }
}

# tracks packed by the left-edge rule, a net's track reaching from its terminals to its trunk
proc pack {terminals} {
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        if {$net in {vss vdda}} { continue }
        if {![dict exists $spans $net]} {
            set start [expr {[dict exists $::trunkx $net] ? [dict get $::trunkx $net] : $x}]
            dict set spans $net [list $start $start]
        }
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set lines {}
    set levels [dict create]
    foreach item [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]] {
        lassign $item net low high
        set line 0
        while {$line < [llength $lines] && [lindex $lines $line] + 1.0 > $low} { incr line }
        if {$line == [llength $lines]} { lappend lines $high } else { lset lines $line $high }
        dict set levels $net $line
    }
    list $levels [llength $lines]
}

proc tracks {terminals start} {
    lassign [pack $terminals] lines count
    set levels [dict create]
    dict for {net line} $lines {
        dict set levels $net [expr {$start + $::trackpitch * $line}]
    }
    list $levels [expr {$start + $::trackpitch * max($count - 1, 0)}]
}

proc taprow {kind y} {
    if {$kind eq "n"} {
        strip 0 $y [expr {$::width - 1.4}] [expr {$y + 0.6}] nsd nsc
    } else {
        strip 1.4 $y $::width [expr {$y + 0.6}] psd psc
    }
    lappend ::taps [list $kind [expr {$y + 0.3}]]
    expr {$y + 0.3}
}

proc arrange {entries} {
    set x $::rowstart
    set placed {}
    foreach entry $entries {
        lassign $entry cell source gate drain
        set cx [expr {$x - [geometry $cell x1]}]
        lappend placed [list $cell $cx $source $gate $drain]
        set x [expr {$cx + [geometry $cell x2] + 0.75}]
    }
    set ::rightmost [expr {max($::rightmost, $x)}]
    return $placed
}

# one row: the source and drain channel and the devices on one diffusion baseline
proc buildrow {placed supplytap} {
    set terminals {}
    foreach device $placed {
        lassign $device cell x source gate drain
        lappend terminals [list $source [expr {$x + [geometry $cell left]}]] \
            [list $drain [expr {$x + [geometry $cell right]}]]
    }
    lassign [tracks $terminals [expr {$::cursor + 0.7}]] levels last
    set base [expr {$last + 0.75}]
    set highest $base
    set gates {}
    foreach device $placed {
        lassign $device cell x source gate drain
        set y [expr {$base - [geometry $cell bottom]}]
        place $cell $x $y
        foreach net [list $source $drain] side {left right} {
            set column [expr {$x + [geometry $cell $side]}]
            if {$net in {vss vdda}} {
                riser $net $column [expr {$base + 0.2}] [expr {$supplytap - 0.3}]
            } else {
                riser $net $column [expr {$base + 0.2}] [dict get $levels $net]
            }
        }
        set pad [expr {$y + [geometry $cell gate]}]
        lappend gates [list $gate $x $pad]
        set highest [expr {max($highest, $pad + 0.3)}]
    }
    set ::cursor $highest
    return $gates
}

# gate channel above a row, then the taps
proc finish {gates kinds} {
    lassign [tracks $gates [expr {$::cursor + 0.6}]] levels last
    set y [expr {$last + 0.7}]
    set centres {}
    foreach kind $kinds {
        lappend centres [taprow $kind $y]
        set y [expr {$y + ($kind eq [lindex $kinds end] ? 0.6 : 2.4)}]
    }
    foreach terminal $gates {
        lassign $terminal net x from
        if {$net in {vss vdda}} {
            riser $net $x $from [expr {[lindex $centres 0] + 0.3}]
        } else {
            riser $net $x $from [dict get $levels $net]
        }
    }
    set ::cursor $y
    return $centres
}

device int_ota_inverter sky130_fd_pr__nfet_01v8 ndiff {w 0.5 l 0.15 nf 1 guard 0 botc 0}
device int_ota_clamp sky130_fd_pr__nfet_01v8 ndiff {w 1 l 0.15 nf 1 guard 0 botc 0}
device int_ota_chopper sky130_fd_pr__nfet_01v8_lvt ndiff {w 1 l 0.15 nf 1 guard 0 botc 0}
device int_ota_refresh sky130_fd_pr__nfet_01v8_lvt ndiff {w 0.42 l 0.15 nf 1 guard 0 botc 0}
device int_ota_input sky130_fd_pr__nfet_01v8_lvt ndiff {w 2.5 l 0.5 nf 1 guard 0 botc 0}
device int_ota_tail sky130_fd_pr__nfet_01v8 ndiff {w 2 l 2 nf 1 guard 0 botc 0}
device int_ota_sink sky130_fd_pr__nfet_01v8 ndiff [list w 1.5 l $sink_length nf 1 guard 0 botc 0]
device int_ota_ncascode sky130_fd_pr__nfet_01v8 ndiff {w 1.5 l 1 nf 1 guard 0 botc 0}
device int_ota_nreplica sky130_fd_pr__nfet_01v8 ndiff {w 2 l 1 nf 1 guard 0 botc 0}
device int_ota_ntriode sky130_fd_pr__nfet_01v8 ndiff {w 0.42 l 3 nf 1 guard 0 botc 0}
device int_ota_level sky130_fd_pr__nfet_01v8 ndiff {w 1 l 4 nf 1 guard 0 botc 0}
device int_ota_source sky130_fd_pr__pfet_01v8 pdiff {w 8 l 2 nf 1 guard 0 botc 0}
device int_ota_pcascode sky130_fd_pr__pfet_01v8 pdiff {w 3 l 1 nf 1 guard 0 botc 0}
device int_ota_ptriode sky130_fd_pr__pfet_01v8 pdiff {w 0.5 l 2 nf 1 guard 0 botc 0}
device int_ota_pswitch sky130_fd_pr__pfet_01v8 pdiff {w 1 l 0.15 nf 1 guard 0 botc 0}
device int_ota_pchopper sky130_fd_pr__pfet_01v8_lvt pdiff {w 1 l 0.35 nf 1 guard 0 botc 0}
device int_ota_prefresh sky130_fd_pr__pfet_01v8_lvt pdiff {w 0.42 l 0.35 nf 1 guard 0 botc 0}
resistor int_ota_resistor $resistor_length
capacitor int_ota_unit $unit
capacitor int_ota_decoupling $decoupling

load int_ota -silent

# rows, bottom to top, as cell source gate drain

# tail units beside their bias diode, sinks in halves a b b a
set d {int_ota_tail vss vss vss}
set tail {int_ota_tail vss vbn tail}
set a {int_ota_sink vss vc sinkp}
set b {int_ota_sink vss vc sinkn}
set e {int_ota_sink vss vss vss}
set tails [list $d {int_ota_tail vss vbn vbn} $tail $tail $tail {int_ota_tail vss vbn vbpc} $d $e $a $b $b $a $e]

# input pair as a cross-coupled quad over two rows, xmn1 (a) and xmn2 (b) in halves of two fingers
set a {int_ota_input tail gp foldn}
set b {int_ota_input tail gn foldp}
set d {int_ota_input vss vss vss}
set lowerpair [list $d $a $b $b $a $d]
set upperpair [list $d $b $a $a $b $d]

set a {int_ota_ncascode sinkp vbnc outpi}
set b {int_ota_ncascode sinkn vbnc outni}
set d {int_ota_ncascode vss vss vss}
set cascodes [concat $lowerpair [list $d $a $b $b $a $d {int_ota_nreplica nbc vbnc vbnc} \
    {int_ota_ntriode vss vbnc nbc} {int_ota_level vss ncm ncm}]]

set switches [concat $upperpair {
    {int_ota_chopper inp chopb gp} {int_ota_chopper inn chopb gn} {int_ota_chopper inp chop gn} {int_ota_chopper inn chop gp}
    {int_ota_chopper outpi chopb outp} {int_ota_chopper outni chopb outn} {int_ota_chopper outpi chop outn} {int_ota_chopper outni chop outp}
    {int_ota_refresh stp p1 vcm} {int_ota_refresh sbp p1 vbn} {int_ota_refresh stn p1 vcm} {int_ota_refresh sbn p1 vbn}
    {int_ota_refresh stp p2 outp} {int_ota_refresh sbp p2 vc} {int_ota_refresh stn p2 outn} {int_ota_refresh sbn p2 vc}
    {int_ota_inverter vss pd pdb} {int_ota_inverter vss chop chopb}
    {int_ota_clamp vss pd vbn} {int_ota_clamp vss pd vbnc} {int_ota_clamp vss pd vc} {int_ota_clamp vss pd ncm}
}]

set pswitches {
    {int_ota_pchopper inp chop gp} {int_ota_pchopper inn chop gn} {int_ota_pchopper inp chopb gn} {int_ota_pchopper inn chopb gp}
    {int_ota_pchopper outpi chop outp} {int_ota_pchopper outni chop outn} {int_ota_pchopper outpi chopb outn} {int_ota_pchopper outni chopb outp}
    {int_ota_prefresh stp p1b vcm} {int_ota_prefresh sbp p1b vbn} {int_ota_prefresh stn p1b vcm} {int_ota_prefresh sbn p1b vbn}
    {int_ota_prefresh stp p2b outp} {int_ota_prefresh sbp p2b vc} {int_ota_prefresh stn p2b outn} {int_ota_prefresh sbn p2b vc}
    {int_ota_pswitch vdda pd pdb} {int_ota_pswitch vdda chop chopb}
    {int_ota_pswitch vdda pdb ibias} {int_ota_pswitch vdda pdb vbpc} {int_ota_ptriode vdda vbpc pbc}
}

# pmos sources a b b a a b between the bias mirrors, then the pmos cascodes in halves
set a {int_ota_source vdda ibias foldp}
set b {int_ota_source vdda ibias foldn}
set d {int_ota_source vdda vdda vdda}
set sources [list $d {int_ota_source vdda ibias vbn} {int_ota_source vdda ibias ibias} $a $b $b $a $a $b \
    {int_ota_source vdda ibias vbnc} {int_ota_source vdda ibias vcm} $d]
set a {int_ota_pcascode foldp vbpc outpi}
set b {int_ota_pcascode foldn vbpc outni}
set d {int_ota_pcascode vdda vdda vdda}
set replica {int_ota_pcascode pbc vbpc vbpc}
lappend sources $d $a $b $b $a $d $replica $replica

set rowstart 2.0
set rightmost 0.0
set rows {}
foreach entries [list $tails $cascodes $switches $pswitches $sources] {
    lappend rows [arrange $entries]
}

# capacitor matrix: ccp and ccn over csp and csn in a ring of dummy units, then the decoupling capacitor
set gap 3.2
set unitpitch [expr {[geometry int_ota_unit x2] - [geometry int_ota_unit x1] + $gap}]
set rowpitch [expr {[geometry int_ota_unit y2] - [geometry int_ota_unit y1] + 1.5}]
set matrixx [expr {$rowstart + 0.5 - [geometry int_ota_unit x1]}]
set decouplingx [expr {$matrixx + 3 * $unitpitch + [geometry int_ota_unit x2] + $gap - [geometry int_ota_decoupling x1]}]
set rightmost [expr {max($rightmost, $decouplingx + [geometry int_ota_decoupling x2] + 1.0)}]
set width [expr {$rightmost + 1.0}]
set resistorx [expr {$width + 1.0 - [geometry int_ota_resistor x1]}]
set resistorends [lmap column [lrange [geometry int_ota_resistor columns] 0 0] {expr {$resistorx + $column}}]
lappend resistorends [expr {$resistorx + [lindex [geometry int_ota_resistor columns] end]}]

proc unitx {column} { expr {$::matrixx + $column * $::unitpitch} }
proc unity {level} { expr {$::matrixy + $level * $::rowpitch} }
proc gapx {column} { expr {[unitx $column] + [geometry int_ota_unit x2] + $::gap / 2.0} }

# the bottom plates leave on metal3 in the middle of a column gap, clear of the other plates, and the top
# plates on metal4 beside it, each ending on its own via stack below the matrix
set platenets [list \
    [list vc [gapx 0] m3 0.0 {{1 1 left} {1 2 left}}] \
    [list outp [expr {[gapx 0] + 1.0}] m4 0.9 {1 1} [expr {[gapx 0] - 0.3}]] \
    [list outn [expr {[gapx 0] + 2.0}] m4 1.8 {1 2} [expr {[gapx 0] - 1.0}]] \
    [list sbn [gapx 1] m3 0.0 {{2 2 left}}] \
    [list stp [expr {[gapx 1] + 1.0}] m4 0.9 {2 1} [expr {[gapx 1] - 0.3}]] \
    [list stn [expr {[gapx 1] + 2.0}] m4 1.8 {2 2} [expr {[gapx 1] - 1.0}]] \
    [list sbp [gapx 2] m3 0.0 {{2 1 right}}] \
    [list vcm [expr {$decouplingx + [geometry int_ota_decoupling topleft] + 1.0}] top 0.0]]
for {set column 0} {$column < 4} {incr column} {
    lappend platenets [list vss [expr {[unitx $column] + [geometry int_ota_unit contact]}] dummy 0.0]
}
lappend platenets [list vss [expr {$decouplingx + [geometry int_ota_decoupling contact]}] plate 0.0]

# every channel's terminals, in the order the rows are built
set channels {}
foreach placed $rows {
    set drains {}
    set gates {}
    foreach device $placed {
        lassign $device cell x source gate drain
        lappend drains [list $source [expr {$x + [geometry $cell left]}]] [list $drain [expr {$x + [geometry $cell right]}]]
        lappend gates [list $gate $x]
    }
    if {$placed eq [lindex $rows 2]} {
        lappend gates [list vcm [lindex $resistorends 0]] [list ncm [lindex $resistorends 1]]
    }
    lappend channels $drains $gates
}
lappend channels $platenets

# a trunk in the free slot of its grid nearest the mean of its net's terminals
set found [dict create]
set used [dict create]
foreach terminals $channels {
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]] {
        if {$net ni {vss vdda}} { dict incr used $net }
    }
    foreach terminal $terminals {
        lassign $terminal net x
        dict lappend found $net $x
    }
}
# vc goes first and keeps its neighbouring slots free, because the cmfb plates switch beside it and a
# coupling from one side alone shifts the output common mode
set trunkx [dict create]
set taken {}
foreach net [concat vc [lsearch -all -inline -not -exact [dict keys $used] vc]] {
    if {[dict get $used $net] < 2} { continue }
    set xs [dict get $found $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set slot [expr {round(($mean - $rowstart) / $trunkpitch)}]
    set last [expr {int(($width - 2.5 - $rowstart) / $trunkpitch)}]
    for {set step 0} {$step <= $last} {incr step} {
        set candidates [list [expr {$slot - $step}] [expr {$slot + $step}]]
        set choice [lsearch -inline -not [lmap candidate $candidates {
            expr {$candidate >= 0 && $candidate <= $last && $candidate ni $taken ? $candidate : "-"}
        }] -]
        if {$choice ne ""} { break }
    }
    if {$choice eq ""} { error "no trunk slot left for $net" }
    lappend taken $choice
    if {$net eq "vc"} { lappend taken [expr {$choice - 1}] [expr {$choice + 1}] }
    dict set trunkx $net [expr {$rowstart + $trunkpitch * $choice}]
}

set taps {}
set spans [dict create]
set cursor 0.3
taprow p 0.0
set kinds {p p p n n}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set kind [lindex $kinds $r]
    set supply [lindex $taps end 1]
    set gates [buildrow [lindex $rows $r] $supply]
    if {$r == 2} {
        # decoupling resistor right of the vss bar, its ends up into this row's gate channel
        set resistory [expr {$cursor - [geometry int_ota_resistor upper]}]
        place int_ota_resistor $resistorx $resistory
        set columns [lmap column [geometry int_ota_resistor columns] {expr {$resistorx + $column}}]
        set upper [expr {$resistory + [geometry int_ota_resistor upper]}]
        set lower [expr {$resistory + [geometry int_ota_resistor lower]}]
        for {set k 0} {$k < [llength $columns] - 1} {incr k} {
            set level [expr {$k % 2 == 0 ? $lower : $upper}]
            rect m1 [expr {[lindex $columns $k] - 0.125}] [expr {$level - 0.15}] \
                [expr {[lindex $columns [expr {$k + 1}]] + 0.125}] [expr {$level + 0.15}]
        }
        lappend gates [list vcm [lindex $columns 0] $upper] [list ncm [lindex $columns end] $upper]
    }
    set next [lindex $kinds [expr {$r + 1}]]
    if {$next eq ""} {
        finish $gates {n p}
    } elseif {$next ne $kind} {
        finish $gates {p n}
        set wellbottom [expr {[lindex $taps end 1] - 1.2}]
    } else {
        finish $gates $kind
    }
}
set welltop [expr {[lindex $taps end-1 1] + 1.2}]
rect nwell -0.2 $wellbottom [expr {$width + 0.2}] $welltop

# capacitor channel and matrix
set terminals $platenets
lassign [tracks $terminals [expr {$cursor + 0.7}]] levels last
set ends [expr {$last + 2.8}]
set covertop [expr {$ends - 3.0}]
set matrixy [expr {$ends + 2.0 - [geometry int_ota_unit y1]}]
set decouplingy [expr {$matrixy + [geometry int_ota_unit y1] - [geometry int_ota_decoupling y1]}]
set supply [lindex $taps end 1]

set ring {}
for {set column 0} {$column < 4} {incr column} {
    for {set level 0} {$level < 4} {incr level} {
        place int_ota_unit [unitx $column] [unity $level]
        if {$column % 3 == 0 || $level % 3 == 0} { lappend ring [list $column $level] }
    }
}
place int_ota_decoupling $decouplingx $decouplingy

# dummies: top plate onto the bottom plate's contact strip, joined around the ring
foreach position $ring {
    lassign $position column level
    set x [unitx $column]
    set y [unity $level]
    rect m4 [expr {$x + [geometry int_ota_unit topleft]}] [expr {$y + [geometry int_ota_unit topbottom]}] \
        [expr {$x + [geometry int_ota_unit topright]}] [expr {$y + [geometry int_ota_unit toptop]}]
}
rect m4 [expr {[unitx 0] + [geometry int_ota_unit topleft]}] [expr {[unity 3] - 1.0}] \
    [expr {[unitx 3] + [geometry int_ota_unit topright]}] [expr {[unity 3] + 1.0}]
foreach column {0 3} {
    rect m4 [expr {[unitx $column] - 1.0}] [unity 0] [expr {[unitx $column] + 1.0}] [unity 3]
}

foreach terminal $terminals {
    lassign $terminal net x kind drop units strap
    set end [expr {$ends - $drop}]
    switch $kind {
        m3 {
            set highest $end
            foreach unit $units {
                lassign $unit column level side
                set y [expr {[unity $level] + [geometry int_ota_unit y1]}]
                set edge [expr {[unitx $column] + [geometry int_ota_unit [expr {$side eq "left" ? "x1" : "x2"}]]}]
                rect m3 [expr {min($edge, $x) - 0.2}] $y [expr {max($edge, $x) + 0.2}] [expr {$y + 0.4}]
                set highest [expr {max($highest, $y + 0.4)}]
            }
            rect m3 [expr {$x - 0.2}] $end [expr {$x + 0.2}] $highest
            via2 $x $end
        }
        m4 {
            lassign $units column level
            set y [expr {[unity $level] + [geometry int_ota_unit topbottom] + 0.2}]
            rect m4 [expr {$strap - 0.2}] $y [expr {[unitx $column] + [geometry int_ota_unit topleft] + 0.5}] [expr {$y + 0.4}]
            rect m4 [expr {$strap - 0.2}] [expr {$end - 0.2}] [expr {$strap + 0.2}] [expr {$y + 0.4}]
            rect m4 [expr {$strap - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.2}] [expr {$end + 0.2}]
        }
        top {
            set y [expr {$decouplingy + [geometry int_ota_decoupling topbottom] + 1.0}]
            rect m4 [expr {$x - 0.2}] $end [expr {$x + 0.2}] $y
        }
        dummy {
            set end [unity 0]
            via2 $x $end
        }
        plate {
            set end [expr {$decouplingy + [geometry int_ota_decoupling contactbottom] + 0.3}]
            via2 $x $end
        }
    }
    if {$kind in {m4 top}} {
        via3 $x $end
        rect m3 [expr {$x - 0.3}] [expr {$end - 0.3}] [expr {$x + 0.3}] [expr {$end + 0.3}]
        via2 $x $end
    }
    via1 $x $end
    if {$net eq "vss"} {
        riser $net $x $end [expr {$supply - 0.3}]
    } else {
        riser $net $x $end [dict get $levels $net]
    }
}

# supply bars, vdda left and vss right
rect m1 0 0 0.6 $welltop
rect m1 [expr {$width - 0.6}] 0 $width [lindex $taps end 1]

# tracks and trunks
dict for {net uses} $spans {
    set levels [lsort -real -unique [lmap use $uses {lindex $use 0}]]
    if {[dict exists $trunkx $net]} {
        set trunk [dict get $trunkx $net]
        rect m3 [expr {$trunk - 0.15}] [expr {[lindex $levels 0] - 0.15}] [expr {$trunk + 0.15}] [expr {[lindex $levels end] + 0.15}]
        foreach level $levels { via2 $trunk $level }
    }
    foreach level $levels {
        set xs {}
        foreach use $uses {
            if {[lindex $use 0] == $level} { lappend xs [lindex $use 1] }
        }
        if {[dict exists $trunkx $net]} { lappend xs [dict get $trunkx $net] }
        set xs [lsort -real $xs]
        set left [lindex $xs 0]
        set right [expr {max([lindex $xs end], $left + 0.6)}]
        rect m2 [expr {$left - 0.3}] [expr {$level - 0.19}] [expr {$right + 0.3}] [expr {$level + 0.19}]
    }
}

# light shield over the devices, tied to the vss bar between the tracks that cross it
set crossing {}
foreach use [concat {*}[dict values $spans]] {
    if {[lindex $use 1] > $width} { lappend crossing [lindex $use 0] }
}
for {set y 2.0} {$y < $covertop - 2.0} {set y [expr {$y + 6.0}]} {
    if {[lsearch -exact [lmap level $crossing {expr {abs($level - $y) < 1.2}}] 1] >= 0} { continue }
    set x [expr {$width - 0.3}]
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set right [expr {$resistorx + [geometry int_ota_resistor x2]}]
rect m4 0 0 $right $covertop

# ports and probed nets
pin vdda m1 0.3 [expr {$welltop - 0.3}]
pin vss m1 [expr {$width - 0.3}] 0.3
foreach net {pd ibias inp inn outp outn vcm chop p1 p1b p2 p2b vc vbn vbnc vbpc sinkp sinkn foldp foldn tail gp gn outpi outni} {
    set span [lindex [dict get $spans $net] 0]
    if {[dict exists $trunkx $net]} {
        pin $net m3 [dict get $trunkx $net] [lindex $span 0]
    } else {
        pin $net m2 [lindex $span 1] [lindex $span 0]
    }
}

file mkdir build/layout
gds write build/layout/int_ota.gds
quit -noprompt
