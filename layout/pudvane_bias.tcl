# Pudvane bias layout, run from the project root in Magic with the sky130A setup

source layout/draw.tcl

set ports {vdd vss ibias vbp vbn vbg vcm}

# Poly resistors as series segments of the kit's generator, joined by metal1 at their heads.
# The segment counts are even, so both ends of each resistor come out on the same side.
set rvbn_segments 2
set rvbn_length 23
set rcm_segments 6
set rcm_length 20
set resistor_pitch 1.2

# spacing in um
set unit_gap 0.7
set margin_x 1.2
set margin_y 1.0
set ring_gap 2.0
set well_gap 2.4
set strap_pitch 0.75
set trunk_pitch 0.7
set trunk_half 0.15

set failed [catch {
    set cell pudvane_bias
    open_cell $cell

    # One generator cell, made at the origin. The generator puts the lower left corner of
    # the cell's paint at the box, which gives its first offset.
    set unit [dict create]
    proc make {name device args} {
        global cell unit
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device X$name {*}$args
        lassign [keep_generated $name] layers paint
        lassign $paint x1 y1
        switch -glob $device {
            nfet* { set type n }
            pfet* { set type p }
            default { set type r }
        }
        if {$type eq "r"} {
            set body [bound [dict get $layers npolyres]]
        } else {
            set body [bound [concat [dict get $layers ${type}diff] [dict get $layers ${type}mos]]]
        }
        dict set unit $name [dict create type $type layers $layers body $body \
            dx [expr {-$x1}] dy [expr {-$y1}]]
    }
    proc get {name key} {
        global unit
        dict get $unit $name $key
    }
    proc size {name} {
        lassign [get $name body] x1 y1 x2 y2
        list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
    proc width {name} { lindex [size $name] 0 }
    proc height {name} { lindex [size $name] 1 }

    # moves a cell so that its diffusion, or its resistor body, is centred on x y
    proc place {name x y} {
        global unit
        lassign [get $name body] x1 y1 x2 y2
        set dx [expr {round(($x - ($x1 + $x2) / 2) * 200)}]
        set dy [expr {round(($y - ($y1 + $y2) / 2) * 200)}]
        set mx [expr {$dx - round([get $name dx] * 200)}]
        set my [expr {$dy - round([get $name dy] * 200)}]
        select clear
        select cell X$name
        if {$mx} { move [expr {$mx > 0 ? "e" : "w"}] [expr {abs($mx)}] }
        if {$my} { move [expr {$my > 0 ? "n" : "s"}] [expr {abs($my)}] }
        select clear
        dict set unit $name dx [expr {$dx / 200.0}]
        dict set unit $name dy [expr {$dy / 200.0}]
    }

    # placed coordinates
    proc shift {name rect} {
        lassign $rect x1 y1 x2 y2
        set dx [get $name dx]
        set dy [get $name dy]
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc rects {name layer} {
        set layers [get $name layers]
        if {![dict exists $layers $layer]} { return {} }
        lmap r [dict get $layers $layer] { shift $name $r }
    }
    proc body {name} { shift $name [get $name body] }
    proc extent {names} { bound [lmap name $names { body $name }] }
    proc centre {rect} {
        lassign $rect x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
    proc middle {name} { lindex [centre [body $name]] 1 }

    # source and drain stripes from left to right, each with whether it lacks contacts to metal1
    proc stripes {name} {
        set type [get $name type]
        set covered [lmap r [rects $name viali] { lindex [centre $r] 0 }]
        set found {}
        foreach r [lsort -real -index 0 [rects $name ${type}diffc]] {
            set x [lindex [centre $r] 0]
            set bare 1
            foreach c $covered { if {abs($c - $x) < 0.01} { set bare 0 } }
            lappend found [list $x $bare]
        }
        return $found
    }
    # gate contacts above (top) or below (bottom) the diffusion, as metal1 pads
    proc pads {name side} {
        lassign [body $name] x1 y1 x2 y2
        set found {}
        foreach r [rects $name polycont] {
            lassign $r px1 py1 px2 py2
            set py [expr {($py1 + $py2) / 2}]
            if {($side eq "top") == ($py > $y2)} {
                lappend found [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] \
                    [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]]
            }
        }
        return $found
    }
    # resistor heads, bottom then top, as the centres of their contacts
    proc heads {name} {
        lsort -real -index 1 [lmap r [rects $name polycont] { centre $r }]
    }

    # a row of units left to right from x, their diffusions centred on y; returns the right end
    proc row {names x y} {
        global unit_gap
        foreach name $names {
            set w [width $name]
            place $name [expr {$x + $w / 2}] $y
            set x [expr {$x + $w + $unit_gap}]
        }
        expr {$x - $unit_gap}
    }

    # Source and drain stripes to their straps: nets lists the net of stripe 0, 1, 2 and so
    # on, repeating from the left.
    set span [dict create]
    proc wire {name nets straps} {
        set i 0
        foreach stripe [stripes $name] {
            lassign $stripe x bare
            set net [lindex $nets [expr {$i % [llength $nets]}]]
            incr i
            if {![dict exists $straps $net]} { continue }
            set y [dict get $straps $net]
            if {$bare} {
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            via1 $x $y
            reach $net $y $x
        }
    }
    proc reach {net y x} {
        global span
        set key [list $net $y]
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
    }
    # every strap over its vias, stretched to whatever it was asked to reach
    proc draw_straps {} {
        global span
        dict for {key range} $span {
            lassign $key net y
            lassign $range lo hi
            hline metal2 $lo $hi $y 0.16
        }
    }
    proc straps {names y} {
        global strap_pitch
        set n [llength $names]
        set result [dict create]
        set i 0
        foreach net $names {
            dict set result $net [expr {$y + ($n - 1) / 2.0 * $strap_pitch - $i * $strap_pitch}]
            incr i
        }
        return $result
    }
    # a metal1 bar through the gate contacts of the named units on one side
    proc bar {names side args} {
        set all {}
        foreach name $names { lappend all {*}[pads $name $side] }
        lassign [bound $all] x1 y1 x2 y2
        foreach x $args {
            set x1 [expr {min($x1, $x - 0.16)}]
            set x2 [expr {max($x2, $x + 0.16)}]
        }
        rect metal1 $x1 $y1 $x2 $y2
        expr {($y1 + $y2) / 2}
    }
    # a gate contact tied to a stripe (a dummy, or a diode)
    proc tie {name side index} {
        set x [lindex [stripes $name] $index 0]
        set best {}
        foreach pad [pads $name $side] {
            lassign $pad px1 py1 px2 py2
            set distance [expr {abs(($px1 + $px2) / 2 - $x)}]
            if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance {*}$pad] }
        }
        lassign $best distance px1 py1 px2 py2
        lassign [body $name] x1 y1 x2 y2
        set edge [expr {$side eq "top" ? $y2 : $y1}]
        set far [expr {$side eq "top" ? $py2 : $py1}]
        rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $far
        rect metal1 [expr {min($x - 0.115, $px1)}] $py1 [expr {max($x + 0.115, $px2)}] $py2
    }
    # metal1 up to metal3, the second via above the first
    proc stack {x y1 y2} {
        via1 $x $y1
        vline metal2 $x $y1 $y2 0.14
        via2 $x $y2
    }
    # metal1 up to metal3 on a horizontal rail, the second via beside the first
    proc rail_stack {x y} {
        via1 $x $y 1
        hline metal2 $x [expr {$x + 0.45}] $y 0.14
        via2 [expr {$x + 0.45}] $y
    }

    # devices
    foreach name {DN1 MNP1 MNCM MNP2 DN2} {
        make $name nfet_01v8 w 4 l 1 nf 1 guard 0 topc 1 botc 0
    }
    make MREF nfet_01v8 w 4 l 1 nf 1 guard 0 topc 0 botc 1
    make MNG nfet_01v8 w 10 l 2 nf 4 guard 0 topc 1 botc 0
    make MPG pfet_01v8 w 10 l 1 nf 4 guard 0 topc 1 botc 0
    make MPD pfet_01v8 w 10 l 1 nf 8 guard 0 topc 1 botc 0
    make MCM1 pfet_01v8 w 10 l 6 nf 2 guard 0 topc 1 botc 0
    make MCM2 pfet_01v8 w 10 l 6 nf 2 guard 0 topc 1 botc 0
    make MPCM pfet_01v8 w 15.5 l 0.35 nf 1 guard 0 topc 1 botc 0
    set rvbn {}
    for {set i 1} {$i <= $rvbn_segments} {incr i} {
        make RVBN$i res_generic_po w 0.5 l $rvbn_length guard 0
        lappend rvbn RVBN$i
    }
    set rcm {}
    for {set i 1} {$i <= $rcm_segments} {incr i} {
        make RCM$i res_generic_po w 0.5 l $rcm_length guard 0
        lappend rcm RCM$i
    }

    # resistors at the left, bottoms level
    set bottom 1.0
    set x 1.2
    foreach name [concat $rvbn $rcm] {
        place $name $x [expr {$bottom + 2.15 + [height $name] / 2}]
        set x [expr {$x + $resistor_pitch}]
    }
    set resistor_right [expr {$x - $resistor_pitch + 0.25}]

    # NMOS ring: vbg diode, then the reference row with its mirrors between dummies
    set units {DN1 MNP1 MREF MNCM MNP2 DN2}
    set nmos_x [expr {$resistor_right + 1.6 + 0.41 + $margin_x}]
    set nmos_y [expr {0.505 + $margin_y + [height MNG] / 2}]
    set x [row MNG $nmos_x $nmos_y]
    row $units [expr {$x + 1.4}] $nmos_y
    set nmos_box [grow [extent [concat MNG $units]] $margin_x $margin_y]
    ring psub $nmos_box

    # PMOS ring: vbg mirror and vbp diode, finger for finger
    set pmos_y [expr {[lindex $nmos_box 3] + 0.41 + $ring_gap + 0.41 + $margin_y + [height MPD] / 2}]
    set pmos_width [expr {[width MPG] + $unit_gap + [width MPD]}]
    lassign $nmos_box x1 y1 x2 y2
    row {MPG MPD} [expr {($x1 + $x2 - $pmos_width) / 2}] $pmos_y
    set pmos_box [grow [extent {MPG MPD}] $margin_x $margin_y]
    ring nsub $pmos_box

    # replica in its own well over the replica resistor, decoupling beside it
    set replica_y [expr {[lindex $pmos_box 3] + 0.41 + $ring_gap + 0.41 + $margin_y + [height MPCM] / 2}]
    set last [lindex [heads [lindex $rcm end]] 1]
    place MPCM [lindex $last 0] $replica_y
    set replica_box [grow [extent MPCM] $margin_x $margin_y]
    ring nsub $replica_box
    set x [expr {[lindex $replica_box 2] + 0.41 + $well_gap + 0.41 + $margin_x}]
    set decap_y [expr {[lindex $replica_box 3] - $margin_y - 0.6 - [height MCM1] / 2}]
    row {MCM1 MCM2} $x $decap_y
    lassign [grow [extent {MCM1 MCM2}] $margin_x $margin_y] x1 y1 x2 y2
    set decap_box [list $x1 [expr {[lindex $pmos_box 3] + 0.41 + $ring_gap + 0.41}] $x2 [lindex $replica_box 3]]
    ring nsub $decap_box

    # trunks right of the rings, ports at the right edge
    set right [tcl::mathfunc::max [lindex $nmos_box 2] [lindex $pmos_box 2] [lindex $decap_box 2]]
    set vcm_x [expr {$right + 0.71 + 0.6}]
    set vbp_x [expr {$vcm_x + $trunk_pitch}]
    set vbg_x [expr {$vbp_x + $trunk_pitch}]
    set edge_x [expr {$vbg_x + $trunk_pitch}]
    set ibias_x 0.3

    # reference row and vbg diode
    set nmos_straps [straps {ibias vbp vss vcm vbg} $nmos_y]
    wire DN1 {vss} $nmos_straps
    wire DN2 {vss} $nmos_straps
    wire MNP1 {vss vbp} $nmos_straps
    wire MNP2 {vss vbp} $nmos_straps
    wire MREF {vss ibias} $nmos_straps
    wire MNCM {vss vcm} $nmos_straps
    wire MNG {vss vbg} $nmos_straps
    tie DN1 top 0
    tie DN2 top 0
    tie MREF bottom 1
    bar MNG top
    tie MNG top 1
    set vbn_y [bar {MNP1 MNCM MNP2} top]
    set vss_y [dict get $nmos_straps vss]
    foreach side {left right} {
        via1 [rail $nmos_box $side] $vss_y 1
        reach vss $vss_y [rail $nmos_box $side]
    }
    reach ibias [dict get $nmos_straps ibias] $ibias_x
    reach vcm [dict get $nmos_straps vcm] $vcm_x
    reach vbp [dict get $nmos_straps vbp] $edge_x
    reach vbg [dict get $nmos_straps vbg] $edge_x

    # vbp diode and vbg mirror
    set pmos_straps [straps {vdd vbp vbg} $pmos_y]
    wire MPG {vdd vbg} $pmos_straps
    wire MPD {vdd vbp} $pmos_straps
    bar {MPG MPD} top
    tie MPD top 1
    set vdd_y [dict get $pmos_straps vdd]
    foreach side {left right} {
        via1 [rail $pmos_box $side] $vdd_y 1
        reach vdd $vdd_y [rail $pmos_box $side]
    }
    reach vbp [dict get $pmos_straps vbp] $vbp_x
    reach vbg [dict get $pmos_straps vbg] $vbg_x

    # replica, a diode with its well on its source
    lassign [body MPCM] x1 y1 x2 y2
    set replica_straps [dict create cmtop [expr {$y1 + 2.0}] vcm [expr {$y2 - 2.0}]]
    wire MPCM {cmtop vcm} $replica_straps
    tie MPCM top 1
    set y [dict get $replica_straps cmtop]
    foreach side {left right} {
        via1 [rail $replica_box $side] $y 1
        reach cmtop $y [rail $replica_box $side]
    }
    reach vcm [dict get $replica_straps vcm] $vcm_x

    # decoupling, gates on vcm and everything else on vdd
    set decap_straps [dict create vdd $decap_y]
    wire MCM1 {vdd} $decap_straps
    wire MCM2 {vdd} $decap_straps
    foreach side {left right} {
        via1 [rail $decap_box $side] $decap_y 1
        reach vdd $decap_y [rail $decap_box $side]
    }
    set y [bar {MCM1 MCM2} top]
    lassign [pads MCM2 top] pad
    set x [expr {[lindex $pad 2] - 0.2}]
    via1 $x $y 1
    reach vcm $y $x
    reach vcm $y $vcm_x
    set decap_gate_y $y

    draw_straps

    # resistor heads joined in series
    proc join_heads {names first} {
        set side $first
        foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
            set index [expr {$side eq "top" ? 1 : 0}]
            lassign [lindex [heads $a] $index] xa y
            lassign [lindex [heads $b] $index] xb
            hline metal1 $xa $xb $y 0.2
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
    }
    join_heads $rvbn top
    join_heads $rcm bottom

    # ibias: resistor head out to the left edge, then up to the reference row
    lassign [lindex [heads [lindex $rvbn 0]] 0] x y
    via1 $x $y
    hline metal2 $x $ibias_x $y 0.14
    via2 $ibias_x $y
    set y2 [dict get $nmos_straps ibias]
    via2 $ibias_x $y2
    vline metal3 $ibias_x $y $y2 $trunk_half
    set y [expr {($y + $y2) / 2}]
    rect metal3 0 [expr {$y - 0.2}] $ibias_x [expr {$y + 0.2}]
    label_port ibias metal3 $ibias_x $y

    # vbn: resistor head up to the mirror gates, then out to the right edge
    lassign [lindex [heads [lindex $rvbn end]] 0] x y
    stack $x $y [expr {$y + 0.6}]
    via2 $x $vbn_y
    vline metal3 $x [expr {$y + 0.6}] $vbn_y $trunk_half
    lassign [pads MNCM top] pad
    set xm [lindex [centre $pad] 0]
    via1 $xm $vbn_y 1
    hline metal2 $x $edge_x $vbn_y 0.14

    # cmtop: the last replica segment up to the replica's ring
    # Both replica ends leave on metal3 from just below their heads, so that they clear the
    # ibias and vbn straps that cross the resistors however long the segments are drawn.
    lassign [lindex [heads [lindex $rcm end]] 1] x y
    set ring_y [rail $replica_box bottom]
    stack $x $y [expr {$y - 0.6}]
    vline metal3 $x [expr {$y - 0.6}] $ring_y $trunk_half
    rail_stack [expr {$x - 0.45}] $ring_y

    # vdd: the first replica segment up to the rail
    set top_y [rail $replica_box top]
    lassign [lindex [heads [lindex $rcm 0]] 1] x y
    stack $x $y [expr {$y - 0.6}]
    vline metal3 $x [expr {$y - 0.6}] $top_y $trunk_half
    hline metal3 0.3 [expr {$vcm_x - 0.8}] $top_y 0.3
    for {set x [expr {[lindex $decap_box 0] + 1.0}]} {$x < [lindex $decap_box 2] - 1.0} {set x [expr {$x + 4.0}]} {
        rail_stack $x $top_y
    }
    label_port vdd metal3 1.0 $top_y

    # vdd wells joined on metal1 across the gap
    set y1 [rail $pmos_box top]
    set y2 [rail $decap_box bottom]
    set x1 [expr {max([lindex $pmos_box 0], [lindex $decap_box 0])}]
    set x2 [expr {min([lindex $pmos_box 2], [lindex $decap_box 2])}]
    foreach x [list [expr {$x1 + 1.0}] [expr {($x1 + $x2) / 2}] [expr {$x2 - 1.0}]] {
        rect metal1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    }

    # vss rail under the NMOS ring
    set bottom_y [rail $nmos_box bottom]
    hline metal3 0.3 $edge_x $bottom_y 0.3
    for {set x [expr {[lindex $nmos_box 0] + 1.0}]} {$x < [lindex $nmos_box 2] - 1.0} {set x [expr {$x + 4.0}]} {
        rail_stack $x $bottom_y
    }
    label_port vss metal3 1.0 $bottom_y

    # trunks and ports on the right
    set y1 [dict get $nmos_straps vcm]
    via2 $vcm_x $y1
    via2 $vcm_x [dict get $replica_straps vcm]
    via2 $vcm_x $decap_gate_y
    set vcm_top [expr {[lindex $decap_box 3] + 0.71}]
    vline metal3 $vcm_x $y1 [expr {$vcm_top - $trunk_half}] $trunk_half
    label_port vcm metal3 $vcm_x [expr {$vcm_top - 0.1}]

    set ya [dict get $nmos_straps vbp]
    set yb [dict get $pmos_straps vbp]
    via2 $vbp_x $ya
    via2 $vbp_x $yb
    vline metal3 $vbp_x $ya $yb $trunk_half
    set ya [dict get $nmos_straps vbg]
    set yb [dict get $pmos_straps vbg]
    via2 $vbg_x $ya
    via2 $vbg_x $yb
    vline metal3 $vbg_x $ya $yb $trunk_half
    foreach net {vbp vbg vbn} y [list [dict get $nmos_straps vbp] [dict get $nmos_straps vbg] $vbn_y] {
        via2 $edge_x $y
        rect metal3 [expr {$edge_x - 0.17}] [expr {$y - 0.3}] [expr {$edge_x + 0.3}] [expr {$y + 0.3}]
        label_port $net metal3 $edge_x $y
    }

    set errors [check_drc]
    select top cell
    puts "bias box (um): [lmap v [box values] { expr {$v * 0.005} }]"
    writeall force
    gds write $cell
} message]
finish $failed $message
