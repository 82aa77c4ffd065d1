snap internal
drc off

# loop compensation, in the schematic's terms
set miller_units 6
set nulling_length 450.0

# capacitor unit's side and sink degeneration
set unit 20.0
set sink_length 200.0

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

proc ring {x1 y1 x2 y2 diff contact} {
    strip $x1 $y1 $x2 [expr {$y1 + 0.6}] $diff $contact
    strip $x1 [expr {$y2 - 0.6}] $x2 $y2 $diff $contact
    strip $x1 $y1 [expr {$x1 + 0.6}] $y2 $diff $contact
    strip [expr {$x2 - 0.6}] $y1 $x2 $y2 $diff $contact
}

# orthogonal path through the given corners
proc wire {layer points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
            [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
    }
}

# serpentine: jumpers alternate bottom and top, and the first end is at the top
proc serpentine {name x y} {
    set columns [lmap column [geometry $name columns] {expr {$x + $column}}]
    set upper [expr {$y + [geometry $name upper]}]
    set lower [expr {$y + [geometry $name lower]}]
    for {set k 0} {$k < [llength $columns] - 1} {incr k} {
        set level [expr {$k % 2 == 0 ? $lower : $upper}]
        rect m1 [expr {[lindex $columns $k] - 0.125}] [expr {$level - 0.15}] \
            [expr {[lindex $columns [expr {$k + 1}]] + 0.125}] [expr {$level + 0.15}]
    }
    set last [expr {[llength $columns] % 2 == 0 ? $upper : $lower}]
    list [lindex $columns 0] $upper [lindex $columns end] $last
}

proc at {name x y key} {
    switch $key {
        left - right { expr {$x + [geometry $name $key]} }
        gate - top - bottom - middle { expr {$y + [geometry $name $key]} }
    }
}

# a switch's gate pad carried up to a via
proc raise {name x y} {
    set gate [at $name $x $y gate]
    rect m1 [expr {$x - 0.145}] $gate [expr {$x + 0.145}] [expr {$gate + 0.6}]
    via1 $x [expr {$gate + 0.45}]
    expr {$gate + 0.45}
}

# device cells from the kit's generators

proc device {name kind diff params} {
    load $name -silent
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    lassign [extent $diff] x1 y1 x2 y2
    lassign [extent pc] - - - highest
    dict set ::cells $name [dict create left [expr {$x1 + 0.145}] right [expr {$x2 - 0.145}] \
        bottom $y1 top $y2 middle [expr {($y1 + $y2) / 2.0}] gate [expr {$highest - 0.085}]]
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
    lassign [extent psd] left - right -
    set pitch [expr {$count > 1 ? ($x2 - $x1 - 0.35) / ($count - 1) : 0.0}]
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns [expr {$x1 + 0.175 + $k * $pitch}]
    }
    dict set ::cells $name [dict create columns $columns upper [expr {$high - 0.3}] lower [expr {$low + 0.3}] \
        left $left right $right]
}

proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

device fe_amp_load sky130_fd_pr__pfet_01v8 pdiff {w 6 l 20 nf 1 guard 0}
device fe_amp_stage sky130_fd_pr__pfet_01v8 pdiff {w 4.4 l 8 nf 1 guard 0}
device fe_amp_source sky130_fd_pr__pfet_01v8 pdiff {w 6 l 4 nf 1 guard 0}
device fe_amp_diode sky130_fd_pr__pfet_01v8 pdiff {w 2 l 2 nf 1 guard 0}
device fe_amp_copy sky130_fd_pr__pfet_01v8 pdiff {w 2 l 4 nf 1 guard 0}
device fe_amp_pswitch sky130_fd_pr__pfet_01v8 pdiff {w 0.42 l 0.15 nf 1 guard 0 botc 0}
device fe_amp_pinverter sky130_fd_pr__pfet_01v8 pdiff {w 0.84 l 0.15 nf 1 guard 0 botc 0}
device fe_amp_nswitch sky130_fd_pr__nfet_01v8 ndiff {w 0.42 l 0.15 nf 1 guard 0 botc 0}
device fe_amp_sink sky130_fd_pr__nfet_01v8_lvt ndiff {w 16 l 1 nf 1 guard 0 botc 0}
device fe_amp_tail sky130_fd_pr__nfet_01v8 ndiff {w 9 l 4 nf 1 guard 0 botc 0}
device fe_amp_bias sky130_fd_pr__nfet_01v8 ndiff {w 5 l 4 nf 1 guard 0 botc 0}
resistor fe_amp_nulling $nulling_length
resistor fe_amp_degeneration $sink_length

load fe_amp_miller -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $unit l $unit nx $miller_units ny 1]]
lassign [extent mimcap] capleft - capright captop
lassign [extent m3] plateleft platebottom plateright platetop
lassign [extent m4] islandleft - islandright -
set unitpitch [expr {$miller_units > 1 ? ($capright - $capleft - $unit) / ($miller_units - 1) : 0.0}]
set unitwidth [expr {$plateright - $plateleft - ($miller_units - 1) * $unitpitch}]

load fe_amp -silent

# nmos area under the miller capacitor
set millery 11.1
set ntop 24.3
set nbiastrack [expr {$ntop + 0.55}]
set outtrack [expr {$ntop + 1.3}]

set resistory [expr {$ntop / 2.0}]
set nullingx [expr {1.0 - [geometry fe_amp_nulling left]}]
place fe_amp_nulling $nullingx $resistory
set degenerationx [expr {$nullingx + [geometry fe_amp_nulling right] + 0.6 - [geometry fe_amp_degeneration left]}]
place fe_amp_degeneration $degenerationx $resistory
set sinkx [expr {$degenerationx + [geometry fe_amp_degeneration right] + 1.4 + 0.79}]
set sinky [expr {$resistory - 0.3}]
set gatelevel [at fe_amp_sink $sinkx $sinky gate]
place fe_amp_sink $sinkx $sinky
set tailx [expr {$sinkx + 0.79 + 1.5 + 2.29}]
set taily [expr {$gatelevel - [geometry fe_amp_tail gate]}]
place fe_amp_tail $tailx $taily
set tail2x [expr {$tailx + 2.29 + 1.0 + 2.29}]
place fe_amp_tail $tail2x $taily
set biasx [expr {$tail2x + 2.29 + 1.0 + 2.29}]
set biasy [expr {$gatelevel - [geometry fe_amp_bias gate]}]
place fe_amp_bias $biasx $biasy
set downx [expr {$biasx + 2.29 + 0.6 + 0.365}]
place fe_amp_nswitch $downx $biasy
set inverterx [expr {$downx + 0.365 + 0.6 + 0.365}]
place fe_amp_nswitch $inverterx $biasy

# the capacitor or a long resistor can widen the block past the pmos row
set platewidth [expr {$plateright - $plateleft}]
set width [expr {max(70.0, $platewidth + 2.0, $inverterx + 6.0)}]
set millerx [expr {$width / 2.0 - ($plateleft + $plateright) / 2.0}]
ring 0 0 $width $ntop psd psc
place fe_amp_miller $millerx $millery

# nmos bias, tail and sink gates on one bar, sources down to the ring
rect m1 [expr {$sinkx - 0.48}] [expr {$gatelevel - 0.115}] [expr {[at fe_amp_bias $biasx $biasy right] + 0.115}] [expr {$gatelevel + 0.115}]
set x [at fe_amp_bias $biasx $biasy right]
rect m1 [expr {$x - 0.115}] [expr {$biasy}] [expr {$x + 0.115}] $gatelevel
foreach {name x y} [list fe_amp_tail $tailx $taily fe_amp_tail $tail2x $taily fe_amp_bias $biasx $biasy] {
    set source [at $name $x $y left]
    rect m1 [expr {$source - 0.115}] 0.3 [expr {$source + 0.115}] [at $name $x $y top]
}
set level [at fe_amp_nswitch $downx $biasy middle]
set x [at fe_amp_bias $biasx $biasy right]
rect m1 $x [expr {$level - 0.15}] [at fe_amp_nswitch $downx $biasy left] [expr {$level + 0.15}]
foreach x [list $downx $inverterx] side {right left} {
    set source [at fe_amp_nswitch $x $biasy $side]
    rect m1 [expr {$source - 0.115}] 0.3 [expr {$source + 0.115}] $level
}

# pd to both switch gates, pdb out of the inverter
set pdlevel [raise fe_amp_nswitch $downx $biasy]
raise fe_amp_nswitch $inverterx $biasy
set drain [at fe_amp_nswitch $inverterx $biasy right]
rect m1 [expr {$drain - 0.115}] [expr {$level - 0.15}] [expr {$drain + 0.6}] [expr {$level + 0.15}]
set pdbvia [expr {$drain + 0.45}]
set pdblevel $level
via1 $pdbvia $pdblevel

# resistors
lassign [serpentine fe_amp_nulling $nullingx $resistory] n1x n1y nzx nzy
lassign [serpentine fe_amp_degeneration $degenerationx $resistory] groundx groundy outsx outsy
rect m1 [expr {$groundx - 0.125}] $groundy [expr {$groundx + 0.125}] $ntop
via1 $outsx $outsy
set sinksource [at fe_amp_sink $sinkx $sinky left]
wire m2 [list $outsx $outsy $sinksource $outsy $sinksource [expr {$sinky + 4.0}]]
via1 $sinksource [expr {$sinky + 4.0}]

# miller capacitor, bottom plates joined on metal3, top plates on a metal4 bar above
for {set k 0} {$k < $miller_units - 1} {incr k} {
    set x [expr {$millerx + $plateleft + $unitwidth + $k * $unitpitch}]
    rect m3 $x [expr {$millery + $platebottom}] [expr {$x + $unitpitch - $unitwidth}] [expr {$millery + $platetop}]
}
set bartop [expr {$millery + $captop + 2.1}]
set barleft [expr {min($millerx + $capleft, $nzx - 1.0)}]
set barright [expr {max($millerx + $capright, $nzx + 1.0)}]
rect m4 $barleft [expr {$bartop - 1.6}] $barright $bartop
for {set k 0} {$k < $miller_units} {incr k} {
    set x [expr {$millerx + $capleft + $unit / 2.0 + $k * $unitpitch}]
    rect m4 [expr {$x - 2.0}] [expr {$millery + $captop - 0.5}] [expr {$x + 2.0}] [expr {$bartop - 1.5}]
}

# nz up to the bar
set nzlevel [expr {$bartop - 0.4}]
via1 $nzx $nzy
wire m2 [list $nzx $nzy $nzx $nzlevel]
via2 $nzx $nzlevel
via3 $nzx $nzlevel
rect m3 [expr {$nzx - 0.3}] [expr {$nzlevel - 0.3}] [expr {$nzx + 0.3}] [expr {$nzlevel + 0.3}]

# sink drain to the nearest unit's plate contact, clear of the drain's own via, and up to the output
set sinkdrain [at fe_amp_sink $sinkx $sinky right]
set platex {}
for {set k 0} {$k < $miller_units} {incr k} {
    set low [expr {$millerx + $capleft + $unit + $k * $unitpitch + 0.3}]
    set high [expr {$low + 1.1}]
    set x [expr {min(max($sinkdrain, $low), $high)}]
    if {$x != $sinkdrain && abs($x - $sinkdrain) < 0.6} { set x [expr {$x == $low ? $high : $low}] }
    if {$platex eq "" || abs($x - $sinkdrain) < abs($platex - $sinkdrain)} { set platex $x }
}
set platelevel [expr {$sinky - 7.0}]
via1 $sinkdrain $platelevel
wire m2 [list $sinkdrain $platelevel $platex $platelevel]
via2 $platex $platelevel
via1 $sinkdrain [expr {$sinky + 6.0}]
wire m2 [list $sinkdrain [expr {$sinky + 6.0}] $sinkdrain $outtrack]

# tail out as a port, nbias up to its track
set taildrain [at fe_amp_tail $tailx $taily right]
set tail2drain [at fe_amp_tail $tail2x $taily right]
via1 $taildrain [expr {$taily + 2.0}]
via1 $tail2drain [expr {$taily + 2.0}]
wire m2 [list $tail2drain [expr {$taily + 2.0}] $taildrain [expr {$taily + 2.0}] $taildrain $ntop]
set nbiasx [expr {$biasx - 0.6}]
via1 $nbiasx $gatelevel

# pmos area
set wellbottom [expr {$ntop + 2.0}]
set row0 [expr {$wellbottom + 0.6 + 0.6 + 3.435}]
set row1 [expr {$row0 + 7.4}]
set middle [expr {($row0 + $row1) / 2.0}]
set welltop [expr {$row1 + 3.435 + 1.8 + 0.6}]
set wellring [expr {$welltop - 0.3}]
set pdbtrack [expr {$row1 + 4.3}]
ring 0 $wellbottom $width $welltop nsd nsc
rect nwell -0.2 [expr {$wellbottom - 0.2}] [expr {$width + 0.2}] [expr {$welltop + 0.2}]

# load quad, xm3a xm4a over xm4b xm3b, all gates on d1
set stagex 5.69
set left 21.67
set right [expr {$left + 21.58}]
foreach x [list $left $right] {
    place fe_amp_load $x $row0
    place fe_amp_load $x $row1
}
set frameleft [expr {$left - 10.9}]
set frameright [expr {$right + 10.9}]
rect m1 $frameleft [expr {$row0 - 3.435}] [expr {$frameleft + 0.3}] [expr {$row1 + 3.435}]
rect m1 [expr {$frameright - 0.3}] [expr {$row0 - 3.435}] $frameright [expr {$row1 + 3.435}]
rect m1 $frameleft [expr {$row1 + 3.205}] $frameright [expr {$row1 + 3.435}]
rect m1 $frameleft [expr {$row0 - 3.435}] $frameright [expr {$row0 - 3.205}]
rect m1 $frameleft [expr {$row0 + 3.205}] $frameright [expr {$row1 - 3.205}]
set x [at fe_amp_load $right $row0 right]
rect m1 $x [expr {$row0 - 0.5}] [expr {$frameright - 0.3}] [expr {$row0 + 0.5}]

# d1s on metal2 and n1s on metal3, crossing between the rows
set inner0 [at fe_amp_load $left $row0 right]
set inner1 [at fe_amp_load $right $row0 left]
via1 $inner0 [expr {$row1 - 2.0}]
wire m2 [list $inner0 [expr {$row1 - 2.0}] $inner0 $middle $inner1 $middle $inner1 [expr {$row0 + 2.0}]]
via1 $inner1 [expr {$row0 + 2.0}]
stack $inner1 [expr {$row1 - 2.0}]
wire m3 [list $inner1 [expr {$row1 - 2.0}] $inner1 $middle $inner0 $middle $inner0 [expr {$row0 + 2.0}]]
stack $inner0 [expr {$row0 + 2.0}]

# vdda to the top of the well ring
foreach x [list [at fe_amp_load $left $row1 left] [at fe_amp_load $right $row1 right]] {
    via1 $x [expr {$row1 + 2.0}]
    wire m2 [list $x [expr {$row1 + 2.0}] $x $wellring]
    via1 $x $wellring
}

# xm5 beside the quad, gate on n1 from xm4b's drain and the nulling resistor
place fe_amp_stage $stagex $row0
set stagegate [at fe_amp_stage $stagex $row0 gate]
set n1drain [at fe_amp_load $left $row0 left]
via1 $n1drain $stagegate
via1 $stagex $stagegate
via1 $n1x $n1y
wire m2 [list $n1x $n1y $n1x $stagegate $n1drain $stagegate]
set x [at fe_amp_stage $stagex $row0 left]
rect m1 0.3 [expr {$row0 - 0.3}] $x [expr {$row0 + 0.3}]
set stagedrain [at fe_amp_stage $stagex $row0 right]
via1 $stagedrain [expr {$row0 - 1.5}]

# xm7 and the ibias mirror
set sourcex [expr {$frameright + 1.0 + 2.29}]
place fe_amp_source $sourcex $row1
set diodex [expr {$sourcex - 1.0}]
set copyx [expr {$diodex + 1.29 + 0.5 + 2.29}]
place fe_amp_diode $diodex $row0
place fe_amp_copy $copyx $row0
set sourcedrain [at fe_amp_source $sourcex $row1 right]
via1 $sourcedrain [expr {$row1 - 2.0}]
wire m2 [list $stagedrain [expr {$row0 - 1.5}] $stagedrain $outtrack $sourcedrain $outtrack $sourcedrain [expr {$row1 - 2.0}]]
set x [at fe_amp_source $sourcex $row1 left]
via1 $x [expr {$row1 + 2.0}]
wire m2 [list $x [expr {$row1 + 2.0}] $x $wellring]
via1 $x $wellring
set x [at fe_amp_diode $diodex $row0 right]
rect m1 [expr {$x - 0.115}] [expr {$row0 - 0.15}] [expr {[at fe_amp_copy $copyx $row0 left] + 0.115}] [expr {$row0 + 0.15}]
set x [expr {($x + [at fe_amp_copy $copyx $row0 left]) / 2.0}]
via1 $x $row0
wire m2 [list $x $row0 $x [expr {$wellbottom + 0.3}]]
via1 $x [expr {$wellbottom + 0.3}]

# ibias plate between xm7 and the mirror, out to the pull-up's drain
set switchx [expr {$copyx + 2.29 + 0.6 + 0.365}]
set pullupy [expr {$row0 + 2.7}]
set pullupdrain [at fe_amp_pswitch $switchx $pullupy left]
set ibiasleft [expr {[at fe_amp_diode $diodex $row0 left] - 0.115}]
set ibiasright [expr {$pullupdrain - 0.115 - 0.3}]
rect m1 $ibiasleft [expr {$row0 + 1.205}] $ibiasright [expr {$row1 - 3.205}]
rect m1 $ibiasleft [expr {$row0 + 0.5}] [expr {$ibiasleft + 0.23}] [expr {$row0 + 1.3}]

# nbias from the copy down to its track and over to the bias diode
set copydrain [at fe_amp_copy $copyx $row0 right]
via1 $copydrain $row0
wire m2 [list $copydrain $row0 $copydrain $nbiastrack $nbiasx $nbiastrack $nbiasx $gatelevel]

# pull-up and the pd inverter
place fe_amp_pswitch $switchx $pullupy
set level [at fe_amp_pswitch $switchx $pullupy middle]
rect m1 $ibiasright [expr {$level - 0.15}] $pullupdrain [expr {$level + 0.15}]
set x [at fe_amp_pswitch $switchx $pullupy right]
rect m1 [expr {$x - 0.115}] [expr {$level - 0.15}] [expr {$width - 0.3}] [expr {$level + 0.15}]
set pullupgate [raise fe_amp_pswitch $switchx $pullupy]
set invertery [expr {$row1 + 0.5}]
place fe_amp_pinverter $switchx $invertery
set level [at fe_amp_pinverter $switchx $invertery middle]
set x [at fe_amp_pinverter $switchx $invertery right]
rect m1 [expr {$x - 0.115}] [expr {$level - 0.15}] [expr {$width - 0.3}] [expr {$level + 0.15}]
set inputlevel [raise fe_amp_pinverter $switchx $invertery]
set inverterdrain [at fe_amp_pinverter $switchx $invertery left]
set inverterlink [expr {$inverterdrain - 0.5}]
rect m1 $inverterlink [expr {$level - 0.15}] [expr {$inverterdrain + 0.115}] [expr {$level + 0.15}]
via1 $inverterlink $level
wire m2 [list $switchx $pullupgate $inverterlink $pullupgate $inverterlink $pdbtrack]
stack $inverterlink $pdbtrack

# xmpo beside xm5
set outputy [expr {$row1 + 0.5}]
set outputx 3.0
place fe_amp_pswitch $outputx $outputy
set level [at fe_amp_pswitch $outputx $outputy middle]
set x [at fe_amp_pswitch $outputx $outputy left]
rect m1 0.3 [expr {$level - 0.15}] [expr {$x + 0.115}] [expr {$level + 0.15}]
set x [at fe_amp_pswitch $outputx $outputy right]
rect m1 [expr {$x - 0.115}] [expr {$level - 0.15}] [expr {$x + 0.45}] [expr {$level + 0.15}]
via1 [expr {$x + 0.3}] $level
wire m2 [list [expr {$x + 0.3}] $level [expr {$x + 0.3}] $stagegate]
set y [raise fe_amp_pswitch $outputx $outputy]
wire m2 [list $outputx $y $outputx $pdbtrack]
stack $outputx $pdbtrack

# pd and pdb up the right side, pdb across on metal3
set pdx [expr {$width - 4.5}]
set pdbx [expr {$width - 3.5}]
wire m2 [list $downx $pdlevel $pdx $pdlevel $pdx $inputlevel $switchx $inputlevel]
wire m2 [list $pdbvia $pdblevel $pdbx $pdblevel $pdbx $pdbtrack]
stack $pdbx $pdbtrack
wire m3 [list $outputx $pdbtrack $pdbx $pdbtrack]

# light shield, its islands of the miller capacitor left apart
set islandleft [expr {min($millerx + $islandleft, $barleft) - 0.5}]
set islandright [expr {max($millerx + $islandright, $barright) + 0.5}]
set islandbottom [expr {$millery + $platebottom - 0.5}]
set islandtop [expr {$bartop + 0.5}]
rect m4 0 0 $islandleft $welltop
rect m4 $islandright 0 $width $welltop
rect m4 $islandleft $islandtop $islandright $welltop
rect m4 $islandleft 0 $islandright $islandbottom

# ties on the ring's top side, clear of the metal2 wires that cross it
set crossings [list $n1x $sinkdrain $taildrain $nbiasx $pdx $pdbx]
set ties {}
for {set x 6.0} {$x < $width - 3.0} {set x [expr {$x + 12.0}]} {
    foreach shift {0.0 1.5 -1.5 3.0 -3.0} {
        set tie [expr {$x + $shift}]
        if {[lsearch -exact [lmap wire $crossings {expr {abs($wire - $tie) < 1.2}}] 1] < 0} {
            lappend ties $tie
            break
        }
    }
}
foreach x $ties {
    set y [expr {$ntop - 0.3}]
    stack $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# ports
pin vdda m1 [expr {$width / 2.0}] [expr {$welltop - 0.05}]
pin vss m1 [expr {$width / 2.0}] 0.05
pin pd m2 $pdx [expr {$wellbottom - 0.3}]
pin d1 m1 [expr {$frameleft + 0.15}] $middle
pin n1 m2 $n1x [expr {$wellbottom - 0.3}]
pin tail m2 $taildrain [expr {$ntop - 0.3}]
pin out m2 [expr {$stagedrain + 1.0}] $outtrack
pin ibias m1 [expr {$ibiasright - 0.5}] [expr {$row0 + 2.0}]
pin nbias m2 $copydrain $nbiastrack

file mkdir build/layout
gds write build/layout/fe_amp.gds
quit -noprompt
