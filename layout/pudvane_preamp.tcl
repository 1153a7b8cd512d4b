# Pudvane preamp layout, run from the project root in Magic with the sky130A setup

source layout/draw.tcl

# device sizes as in circuits/pudvane_preamp.spice: type, total width, length, fingers
set sizes {
    M9   {p 1000 1    100}
    M1   {p 180  0.35 18}
    M2   {p 180  0.35 18}
    M3   {p 7    0.15 2}
    M4   {p 7    0.15 2}
    M5   {p 10   2    1}
    M6   {p 10   2    1}
    M7   {p 6.5  2    1}
    M8   {p 6.5  2    1}
    M10  {n 80   2    8}
    M11  {n 80   2    8}
    M1L  {n 12   0.25 2}
    M2L  {n 12   0.25 2}
    M12  {n 60   2    6}
    MB1  {n 32   1    4}
    MB2  {n 32   1    4}
}

# units a device is split into: tail in rows of two, the pair for ABBA over BAAB, sinks and
# boost pair for ABAB
set splits {M9 10 M1 4 M2 4 M10 4 M11 4 M1L 2 M2L 2}

set ports {vdd vss inp inn outp outn gp gn vbp vbn vbg}

# spacing in um
set unit_gap 0.7
set row_gap 1.4
set margin_x 1.8
set margin_y 1.0
set follower_margin 0.6
set group_gap 2.4
set strap_pitch 1.2
set trunk_half 0.2

set failed [catch {
    set cell pudvane_preamp
    open_cell $cell

    # metal1 up to a metal3 trunk, the second via offset along x
    proc stack {x y dx} {
        via1 $x $y 1
        hline metal2 $x [expr {$x + $dx}] $y 0.14
        via2 [expr {$x + $dx}] $y
    }

    # One generator cell, at the origin until placed. It keeps the stripes of its diffusion
    # contacts and the gate contacts in its own coordinates.
    set unit [dict create]
    proc make {name device width fingers {gates {topc 1 botc 1}}} {
        global cell sizes unit
        lassign [dict get $sizes $device] type total length
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 X$name \
            w $width l $length nf $fingers guard 0 {*}$gates
        lassign [keep_generated $name] layers paint
        set diff [bound [concat [dict get $layers ${type}diff] [dict get $layers ${type}mos]]]
        set covered [lmap r [dict get $layers viali] { expr {([lindex $r 0] + [lindex $r 2]) / 2} }]
        set stripes {}
        set bare {}
        foreach r [lsort -real -index 0 [dict get $layers ${type}diffc]] {
            set x [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
            lappend stripes $x
            lappend bare [expr {[lsearch -real $covered $x] < 0}]
        }
        dict set unit $name [dict create type $type fingers $fingers \
            bbox $paint diff $diff stripes $stripes bare $bare \
            pads [dict get $layers polycont] dx 0 dy 0]
    }
    proc get {name key} {
        global unit
        dict get $unit $name $key
    }
    proc width {name} {
        lassign [get $name diff] x1 y1 x2 y2
        expr {$x2 - $x1}
    }

    # moves a unit so that its diffusion is centred on x y
    proc place {name x y} {
        global unit
        lassign [get $name bbox] bx1 by1 bx2 by2
        lassign [get $name diff] x1 y1 x2 y2
        set dx [expr {$x - ($x1 + $x2) / 2}]
        set dy [expr {$y - ($y1 + $y2) / 2}]
        set dx [expr {round($dx * 200) / 200.0}]
        set dy [expr {round($dy * 200) / 200.0}]
        select clear
        select cell X$name
        box 0 0 [um [expr {$bx2 - $bx1}]] [um [expr {$by2 - $by1}]]
        move to [um [expr {$bx1 + $dx}]] [um [expr {$by1 + $dy}]]
        select clear
        dict set unit $name dx $dx
        dict set unit $name dy $dy
    }

    # placed coordinates
    proc diff {name} {
        lassign [get $name diff] x1 y1 x2 y2
        set dx [get $name dx]
        set dy [get $name dy]
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc stripes {name} {
        set dx [get $name dx]
        lmap x [get $name stripes] { expr {$x + $dx} }
    }
    # gate contacts above (top) or below (bottom) the diffusion, as metal1 pads
    proc pads {name side} {
        set dx [get $name dx]
        set dy [get $name dy]
        lassign [diff $name] x1 y1 x2 y2
        set found {}
        foreach r [get $name pads] {
            lassign $r px1 py1 px2 py2
            set py [expr {($py1 + $py2) / 2 + $dy}]
            if {($side eq "top") == ($py > $y2)} {
                lappend found [list [expr {$px1 + $dx - 0.06}] [expr {$py1 + $dy - 0.03}] \
                    [expr {$px2 + $dx + 0.06}] [expr {$py2 + $dy + 0.03}]]
            }
        }
        return $found
    }

    # a row of units, centred on x = 0 with its diffusions centred on y
    proc row {names y} {
        global unit_gap
        set total [expr {$unit_gap * ([llength $names] - 1)}]
        foreach name $names { set total [expr {$total + [width $name]}] }
        set x [expr {-$total / 2}]
        foreach name $names {
            set w [width $name]
            place $name [expr {$x + $w / 2}] $y
            set x [expr {$x + $w + $unit_gap}]
        }
    }
    proc extent {names} {
        bound [lmap name $names { diff $name }]
    }

    # Source and drain stripes to their straps: nets lists the net of stripe 0, 1, 2 and so
    # on, repeating, counted from the left or, when flipped, from the right.
    set span [dict create]
    proc wire {name nets straps {flipped 0}} {
        global span
        set xs [stripes $name]
        set bare [get $name bare]
        if {$flipped} {
            set xs [lreverse $xs]
            set bare [lreverse $bare]
        }
        set i 0
        foreach x $xs b $bare {
            set net [lindex $nets [expr {$i % [llength $nets]}]]
            incr i
            if {![dict exists $straps $net]} { continue }
            foreach y [dict get $straps $net] {
                if {$b} {
                    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                }
                via1 $x $y
                set key [list $net $y]
                if {[dict exists $span $key]} {
                    lassign [dict get $span $key] lo hi
                    dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
                } else {
                    dict set span $key [list $x $x]
                }
            }
        }
    }
    # straps over their vias, stretched to reach the given x
    proc strap {net y args} {
        global span
        lassign [dict get $span [list $net $y]] lo hi
        foreach x $args {
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        hline metal2 $lo $hi $y 0.16
    }
    # straps at a pitch about a centre, first net highest; a net may come twice
    proc straps {nets y} {
        global strap_pitch
        set n [llength $nets]
        set result [dict create]
        set i 0
        foreach net $nets {
            dict lappend result $net [expr {$y + ($n - 1) / 2.0 * $strap_pitch - $i * $strap_pitch}]
            incr i
        }
        return $result
    }
    proc at {straps net} { lindex [dict get $straps $net] 0 }
    # a metal1 bar through the gate contacts of the named units on one side, stretched to x
    proc bar {names side args} {
        set rects {}
        foreach name $names { lappend rects {*}[pads $name $side] }
        lassign [bound $rects] x1 y1 x2 y2
        foreach x $args {
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }
        rect metal1 $x1 $y1 $x2 $y2
        expr {($y1 + $y2) / 2}
    }
    # a gate contact tied to a stripe (a dummy, or a diode), clear of the next stripe
    proc tie {name side {index 0}} {
        set x [lindex [stripes $name] $index]
        set best {}
        foreach pad [pads $name $side] {
            lassign $pad px1 py1 px2 py2
            set distance [expr {abs(($px1 + $px2) / 2 - $x)}]
            if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance {*}$pad] }
        }
        lassign $best distance px1 py1 px2 py2
        lassign [diff $name] x1 y1 x2 y2
        set edge [expr {$side eq "top" ? $y2 : $y1}]
        set far [expr {$side eq "top" ? $py2 : $py1}]
        rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $far
        rect metal1 [expr {min($x - 0.115, $px1)}] $py1 [expr {max($x + 0.115, $px2)}] $py2
    }
    proc fresh {} {
        global span
        set span [dict create]
    }

    # unit sizes from the table; the pair only needs an even count (see below)
    foreach {device count} $splits {
        lassign [dict get $sizes $device] type total length fingers
        if {$device in {M1 M2}} { set count 2 }
        if {$fingers % $count} { error "$device has $fingers fingers, not a multiple of $count" }
    }
    proc finger {device} {
        global sizes
        lassign [dict get $sizes $device] type total length fingers
        expr {$total / double($fingers)}
    }
    proc share {device} {
        global sizes splits
        lassign [dict get $sizes $device] type total length fingers
        expr {$fingers / [dict get $splits $device]}
    }

    # tail, split into units in rows of two either side of the axis
    set tail_units {}
    set count [dict get $splits M9]
    for {set i 1} {$i <= $count} {incr i} {
        make M9u$i M9 [finger M9] [share M9] {topc 1 botc 0}
        lappend tail_units M9u$i
    }

    # Input pair: A is M1 with its gate contacts on top, B is M2 with them below. Its stripes
    # carry no metal1 and are contacted only under their straps, because metal1 over every
    # stripe added about 13 fF from each output to the tail.
    set upper {DP1 M1a1 M2a1 M2a2 M1a2 DP2}
    set lower {DP3 M2b1 M1b1 M1b2 M2b2 DP4}
    # With fingers not a multiple of four, the first and third unit of each row take the
    # smaller share. Both rows then have the same widths in the same order, and M1 and M2
    # keep one centroid and half their fingers in each row.
    set small_units {M1a1 M2a2 M2b1 M1b2}
    foreach name [concat $upper $lower] {
        set device [string range $name 0 1]
        if {[string match M* $name]} {
            lassign [dict get $sizes $device] type total length fingers
            set small [expr {$fingers / 4}]
            set share [expr {$name in $small_units ? $small : $fingers / 2 - $small}]
        }
        switch -glob $name {
            M1* { make $name M1 [finger M1] $share {topc 1 botc 0 viasrc 0 viadrn 0} }
            M2* { make $name M2 [finger M2] $share {topc 0 botc 1 viasrc 0 viadrn 0} }
            DP1 - DP3 { make $name M1 [finger M1] 1 {topc 0 botc 1} }
            DP2 - DP4 { make $name M1 [finger M1] 1 {topc 1 botc 0} }
        }
    }

    # followers and the gate network quad: diodes above, cross pair below
    foreach name {M3 M4} {
        make $name $name [finger $name] [lindex [dict get $sizes $name] 3]
    }
    foreach name {M5 M6} { make $name $name [finger $name] [lindex [dict get $sizes $name] 3] {topc 0 botc 1} }
    foreach name {M7 M8} { make $name $name [finger $name] [lindex [dict get $sizes $name] 3] {topc 1 botc 0} }

    # boost pair ABAB with the bleeds at its ends, boost tail, sinks ABAB over BABA
    set boost {MB1 DB1}
    for {set i 1} {$i <= [dict get $splits M1L]} {incr i} {
        make M1Lb$i M1L [finger M1L] [share M1L] {topc 1 botc 0}
        make M2Lb$i M2L [finger M2L] [share M2L] {topc 0 botc 1}
        lappend boost M1Lb$i M2Lb$i
    }
    lappend boost DB2 MB2
    make DB1 M1L [finger M1L] 1 {topc 0 botc 1}
    make DB2 M1L [finger M1L] 1 {topc 0 botc 1}
    make MB1 MB1 [finger MB1] [lindex [dict get $sizes MB1] 3] {topc 0 botc 1}
    make MB2 MB2 [finger MB2] [lindex [dict get $sizes MB2] 3] {topc 0 botc 1}
    make M12 M12 [finger M12] [lindex [dict get $sizes M12] 3] {topc 1 botc 0}
    set sink_rows {}
    set half [expr {[dict get $splits M10] / 2}]
    foreach row {a b} first {M10 M11} second {M11 M10} {
        set names DS${row}1
        make DS${row}1 M10 [finger M10] 1 {topc 0 botc 1}
        for {set i 1} {$i <= $half} {incr i} {
            foreach device [list $first $second] {
                make $device$row$i $device [finger $device] [share $device] {topc 1 botc 0}
                lappend names $device$row$i
            }
        }
        make DS${row}2 M10 [finger M10] 1 {topc 0 botc 1}
        lappend names DS${row}2
        lappend sink_rows $names
    }

    # Groups from the top: quad, NMOS ring with the followers beside it, pair, tail. The
    # boost row sits at the bottom of the ring, right above the pair, and the outputs leave
    # sideways in the gap between the two.
    proc height {name} {
        lassign [get $name diff] x1 y1 x2 y2
        expr {$y2 - $y1}
    }
    set h5 [height M5]
    set h7 [height M7]
    set top [expr {-$margin_y}]
    set column [expr {([width M5] + $unit_gap) / 2}]
    place M5 -$column [expr {$top - $h5 / 2}]
    place M6 $column [expr {$top - $h5 / 2}]
    place M8 -$column [expr {$top - $h5 - $row_gap - $h7 / 2}]
    place M7 $column [expr {$top - $h5 - $row_gap - $h7 / 2}]
    set quad_box [grow [extent {M5 M6 M7 M8}] $margin_x $margin_y]
    ring nsub $quad_box
    set gate_y [expr {$top - $h5 - $row_gap / 2}]

    set y [expr {[lindex $quad_box 1] - 0.41 - $group_gap - $margin_y}]
    set sink_ys {}
    foreach names $sink_rows {
        set h [height [lindex $names 1]]
        set y [expr {$y - $h / 2}]
        row $names $y
        lappend sink_ys $y
        set y [expr {$y - $h / 2 - $row_gap}]
    }
    set tap_y $y
    set y [expr {$y - $row_gap - [height M12] / 2}]
    place M12 0 $y
    set hb [tcl::mathfunc::max {*}[lmap name $boost {height $name}]]
    set y [expr {$y - [height M12] / 2 - $row_gap - $hb / 2}]
    row $boost $y
    set boost_y $y
    set nmos_box [grow [extent [concat $boost M12 {*}$sink_rows]] $margin_x $margin_y]
    ring psub $nmos_box

    # A tap across the ring between the sinks and the boost tail keeps the middle of the
    # ring within the 15 um latch-up reach of a tap.
    crossbar psub $nmos_box $tap_y

    set side [expr {[lindex $nmos_box 2] + 0.41 + $group_gap + $follower_margin + [width M3] / 2}]
    place M3 -$side $boost_y
    place M4 $side $boost_y
    set follower_p [grow [extent M3] $follower_margin $follower_margin]
    set follower_n [grow [extent M4] $follower_margin $follower_margin]
    ring nsub $follower_p
    ring nsub $follower_n

    set h [height M1a1]
    set channel [expr {[lindex $nmos_box 1] - 0.41 - $group_gap / 2}]
    set y [expr {[lindex $nmos_box 1] - 0.41 - $group_gap - $margin_y - $h / 2}]
    row $upper $y
    set y [expr {$y - $h - $row_gap}]
    row $lower $y
    set pair_box [grow [extent [concat $upper $lower]] $margin_x $margin_y]
    ring nsub $pair_box

    set h [height M9u1]
    set y [expr {[lindex $pair_box 1] - 0.41 - $group_gap - $margin_y - $h / 2}]
    set tail_rows {}
    set tail_taps {}
    for {set i 0} {$i < [llength $tail_units]} {incr i 2} {
        set names [lrange $tail_units $i [expr {$i + 1}]]
        if {[llength $tail_rows]} {
            lappend tail_taps [expr {$y + $h / 2 + $row_gap + 1.0 - 0.6}]
        }
        row $names $y
        lappend tail_rows $names
        set y [expr {$y - $h - $row_gap - 1.0}]
    }
    set tail_box [grow [extent $tail_units] $margin_x $margin_y]
    ring nsub $tail_box
    # taps between the rows, for the latch-up reach across the wide well
    foreach y $tail_taps { crossbar nsub $tail_box $y }

    # metal3 trunks: outputs beside the axis, boost on it, gate nodes and supplies further out
    set out_x 0.8
    set gate_x [expr {$column + 0.7}]
    lassign [extent [concat $upper $lower]] pair_left
    set pair_edge [expr {-$pair_left}]
    set vdd_x [expr {[lindex $pair_box 2] + 1.1}]
    set input_x [expr {$pair_edge + 0.65}]
    set tail_x [expr {$pair_edge + 1.45}]

    # input pair
    set tail_ys {}
    foreach names [list $upper $lower] order {{outp tail outn} {outn tail outp}} {
        lassign [diff [lindex $names 1]] x1 y1 x2 y2
        set pair_straps [straps $order [expr {($y1 + $y2) / 2}]]
        foreach name $names {
            switch -glob $name {
                M1* { wire $name {tail outn} $pair_straps }
                M2* { wire $name {tail outp} $pair_straps }
                D* { wire $name {tail} $pair_straps }
            }
        }
        set y [at $pair_straps tail]
        strap tail $y [rail $pair_box left] [rail $pair_box right]
        via1 [rail $pair_box left] $y 1
        via1 [rail $pair_box right] $y 1
        via2 -$tail_x $y
        via2 $tail_x $y
        lappend tail_ys $y
        foreach net {outp outn} x [list -$out_x $out_x] {
            set y [at $pair_straps $net]
            strap $net $y $x
            via2 $x $y
            lappend out_ys $y
        }
        set a [lsearch -all -inline -glob $names M1*]
        set b [lsearch -all -inline -glob $names M2*]
        lappend inp_ys [bar $a top [expr {-$pair_edge - 0.55}]]
        lappend inn_ys [bar $b bottom [expr {$pair_edge + 0.55}]]
        stack [expr {-$pair_edge - 0.35}] [lindex $inp_ys end] -0.3
        stack [expr {$pair_edge + 0.35}] [lindex $inn_ys end] 0.3
    }
    tie DP1 bottom
    tie DP2 top
    tie DP3 bottom
    tie DP4 top
    vline metal3 -$input_x {*}$inp_ys $trunk_half
    vline metal3 $input_x {*}$inn_ys $trunk_half
    label_port inp metal3 -$input_x [lindex $inp_ys end]
    label_port inn metal3 $input_x [lindex $inn_ys end]

    # boost pair and bleeds
    set boost_straps [straps {vss outp boost outn vss} $boost_y]
    wire MB1 {vss outp} $boost_straps
    wire MB2 {vss outn} $boost_straps 1
    foreach name $boost {
        switch -glob $name {
            M1L* { wire $name {boost outp} $boost_straps }
            M2L* { wire $name {boost outn} $boost_straps }
            D* { wire $name {vss} $boost_straps }
        }
    }
    tie DB1 bottom
    tie DB2 bottom
    foreach y [dict get $boost_straps vss] {
        strap vss $y [rail $nmos_box left] [rail $nmos_box right]
        via1 [rail $nmos_box left] $y 1
        via1 [rail $nmos_box right] $y 1
    }
    foreach net {outp outn} x [list -$out_x $out_x] {
        set y [at $boost_straps $net]
        strap $net $y $x
        via2 $x $y
    }
    set a [lsearch -all -inline -glob $boost M1L*]
    set b [lsearch -all -inline -glob $boost M2L*]
    set y [bar $a top [expr {$out_x + 0.3}]]
    via1 $out_x $y 1
    via2 $out_x $y
    set out_end $y
    set y [bar $b bottom [expr {-$out_x - 0.3}]]
    via1 -$out_x $y 1
    via2 -$out_x $y

    # Outputs: up from the pair to the boost row, then out to the right edge side by side
    # on metal4 in the gap above the pair.
    set right_edge [expr {max([lindex $follower_n 2], [lindex $tail_box 2]) + 1.5}]
    foreach net {outp outn} x [list -$out_x $out_x] y [list [expr {$channel + 0.8}] [expr {$channel - 0.8}]] {
        vline metal3 $x {*}$out_ys $out_end $trunk_half
        via3 $x $y
        hline metal4 $x $right_edge $y 0.15
        label_port $net metal4 $right_edge $y
    }

    # bleed gates joined in the same gap, on metal2
    foreach name {MB1 MB2} sign {-1 1} {
        lassign [diff $name] x1 y1 x2 y2
        set edge [expr {$sign < 0 ? $x1 - 0.35 : $x2 + 0.35}]
        set y [bar $name bottom [expr {$edge + $sign * 0.2}]]
        stack $edge $y [expr {$sign * 0.3}]
        set x [expr {$edge + $sign * 0.3}]
        vline metal3 $x $y $channel $trunk_half
        via2 $x $channel
        lappend vbn_xs $x
    }
    hline metal2 {*}$vbn_xs $channel 0.16
    label_port vbn metal3 [lindex $vbn_xs 0] $channel

    # boost tail, its gate on the sinks' bias
    lassign [diff M12] x1 y1 x2 y2
    set boost_tail [straps {boost vss} [expr {($y1 + $y2) / 2}]]
    wire M12 {vss boost} $boost_tail
    set y [at $boost_tail vss]
    strap vss $y [rail $nmos_box left] [rail $nmos_box right]
    via1 [rail $nmos_box left] $y 1
    via1 [rail $nmos_box right] $y 1
    set y [at $boost_tail boost]
    strap boost $y 0
    via2 0 $y
    set y0 [at $boost_straps boost]
    strap boost $y0 0
    via2 0 $y0
    vline metal3 0 $y0 $y $trunk_half

    # sinks, their bias joined at the left with the boost tail's
    set vbg_ys {}
    lassign [extent [concat {*}$sink_rows]] sink_left
    set vbg_x [expr {$sink_left - 0.65}]
    foreach names $sink_rows y $sink_ys {
        set sink_straps [straps {gp vss gn} $y]
        foreach name $names {
            switch -glob $name {
                M10* { wire $name {vss gp} $sink_straps }
                M11* { wire $name {vss gn} $sink_straps }
                D* { wire $name {vss} $sink_straps }
            }
        }
        set y [at $sink_straps vss]
        strap vss $y [rail $nmos_box left] [rail $nmos_box right]
        via1 [rail $nmos_box left] $y 1
        via1 [rail $nmos_box right] $y 1
        foreach net {gp gn} sign {-1 1} {
            set y [at $sink_straps $net]
            dict lappend node_ys $net $y
            strap $net $y [expr {$sign * $gate_x}]
            via2 [expr {$sign * $gate_x}] $y
        }
        set a [lsearch -all -inline -glob $names M1*]
        lappend vbg_ys [bar $a top [expr {$sink_left - 0.55}]]
        stack [expr {$sink_left - 0.35}] [lindex $vbg_ys end] -0.3
        tie [lindex $names 0] bottom
        tie [lindex $names end] bottom
    }
    lappend vbg_ys [bar M12 top [expr {$sink_left - 0.55}]]
    stack [expr {$sink_left - 0.35}] [lindex $vbg_ys end] -0.3
    vline metal3 $vbg_x {*}$vbg_ys $trunk_half
    label_port vbg metal3 $vbg_x [lindex $vbg_ys 0]

    # gate network quad
    lassign [diff M5] x1 y1 x2 y2
    set top_straps [straps {vdd gp gn} [expr {($y1 + $y2) / 2}]]
    lassign [diff M8] x1 y1 x2 y2
    set bottom_straps [straps {gp gn vdd} [expr {($y1 + $y2) / 2}]]
    wire M5 {vdd gp} $top_straps
    wire M6 {vdd gn} $top_straps 1
    wire M8 {vdd gn} $bottom_straps
    wire M7 {vdd gp} $bottom_straps 1
    foreach quad_straps [list $top_straps $bottom_straps] {
        set y [at $quad_straps vdd]
        strap vdd $y [rail $quad_box left] [rail $quad_box right]
        via1 [rail $quad_box left] $y 1
        via1 [rail $quad_box right] $y 1
    }
    # The crossings run on metal2 just outside each inner stripe, so that gp and gn each
    # take one horizontal in each row and one vertical of the same length.
    set inner [lindex [stripes M5] end]
    set ya [at $top_straps gp]
    set yb [at $bottom_straps gp]
    hline metal2 $inner [expr {-$inner + 0.5}] $ya 0.15
    vline metal2 [expr {-$inner + 0.5}] $ya $yb 0.15
    hline metal2 [expr {-$inner + 0.5}] [expr {-$inner}] $yb 0.15
    set ya [at $top_straps gn]
    set yb [at $bottom_straps gn]
    hline metal2 [expr {-$inner}] [expr {$inner - 0.5}] $ya 0.15
    vline metal2 [expr {$inner - 0.5}] $ya $yb 0.15
    hline metal2 [expr {$inner - 0.5}] $inner $yb 0.15
    foreach upper_unit {M5 M6} lower_unit {M8 M7} x [list -$column $column] node {gp gn} {
        set y1 [bar $upper_unit bottom $x]
        set y2 [bar $lower_unit top $x]
        vline metal1 $x $y1 $y2 0.15
        set trunk [expr {$x < 0 ? -$gate_x : $gate_x}]
        via1 $x $gate_y
        hline metal2 $x $trunk $gate_y 0.15
        via2 $trunk $gate_y
        vline metal3 $trunk $gate_y {*}[dict get $node_ys $node] $trunk_half
        label_port $node metal3 $trunk $gate_y
    }
    tie M5 bottom end
    tie M6 bottom 0

    # followers beside the ring: the source shares the boost row's output strap, the gate
    # comes down from the sinks' strap
    foreach name {M3 M4} net {outp outn} node {gp gn} sign {-1 1} well [list $follower_p $follower_n] {
        fresh
        set flipped [expr {$sign > 0}]
        set order [expr {$flipped ? [list vss $node $net] : [list $net $node vss]}]
        set follower_straps [straps $order $boost_y]
        wire $name [list vss $net] $follower_straps $flipped
        lassign [diff $name] x1 y1 x2 y2
        set outer [expr {$flipped ? $x2 + 0.4 : $x1 - 0.4}]
        set near [expr {$flipped ? "left" : "right"}]
        set y [at $follower_straps $net]
        strap $net $y [rail $well $near] [expr {$sign * $out_x}]
        via1 [rail $well $near] $y 1
        set y [at $follower_straps vss]
        strap vss $y [rail $nmos_box [expr {$flipped ? "right" : "left"}]]
        via1 [rail $nmos_box [expr {$flipped ? "right" : "left"}]] $y 1
        set top_bar [bar $name top $outer]
        set bottom_bar [bar $name bottom $outer]
        vline metal1 $outer $top_bar $bottom_bar 0.15
        via1 $outer $boost_y
        set x [expr {$outer + $sign * ($follower_margin + 1.0)}]
        hline metal2 $outer $x $boost_y 0.15
        via2 $x $boost_y
        set y [lindex [dict get $node_ys $node] end]
        vline metal3 $x $boost_y $y $trunk_half
        via2 $x $y
        hline metal2 $x [expr {$sign * $gate_x}] $y 0.16
    }

    # tail
    set vbp_ys {}
    foreach names $tail_rows {
        lassign [diff [lindex $names 0]] x1 y1 x2 y2
        set tail_straps [straps {vdd tail} [expr {($y1 + $y2) / 2}]]
        foreach name $names { wire $name {vdd tail} $tail_straps }
        set y [at $tail_straps vdd]
        strap vdd $y [rail $tail_box left] [rail $tail_box right]
        via1 [rail $tail_box left] $y 1
        via1 [rail $tail_box right] $y 1
        set y [at $tail_straps tail]
        strap tail $y -$tail_x $tail_x
        via2 -$tail_x $y
        via2 $tail_x $y
        lappend tail_ys $y
        lassign [extent $names] x1
        lappend vbp_ys [bar $names top [expr {$x1 - 0.55}]]
        stack [expr {$x1 - 0.35}] [lindex $vbp_ys end] -0.3
        set vbp_x [expr {$x1 - 0.65}]
    }
    vline metal3 -$tail_x {*}$tail_ys $trunk_half
    vline metal3 $tail_x {*}$tail_ys $trunk_half
    lappend vbp_ys [expr {[rail $tail_box bottom] - 1.0}]
    vline metal3 $vbp_x {*}$vbp_ys $trunk_half
    label_port vbp metal3 $vbp_x [lindex $vbp_ys end]

    # supplies: the quad's well and the tail's joined outside the pair's ring
    set y [rail $quad_box bottom]
    foreach x [list -$vdd_x $vdd_x] sign {-1 1} {
        via1 [expr {$sign * [rail $quad_box right]}] $y 1
        hline metal2 [expr {$sign * [rail $quad_box right]}] $x $y 0.16
        via2 $x $y
        via2 $x [rail $tail_box top]
        via1 $x [rail $tail_box top] 1
        vline metal3 $x $y [rail $tail_box top] $trunk_half
    }
    label_port vdd metal3 -$vdd_x [rail $tail_box top]
    label_port vss metal1 0 [rail $nmos_box top]

    set errors [check_drc]
    writeall force
    gds write $cell
} message]
finish $failed $message
