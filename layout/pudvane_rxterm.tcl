# Pudvane termination and input mux layout, run from the project root in Magic with the sky130A setup

source layout/draw.tcl

set ports {vdd vss padp padn inp inn vcm test_en}

# legs: width, length
set leg_width 3
set leg_length {XRTP 3.05 XRTN 3.05}

# mux devices: type, width, fingers, column, gate net, stripe nets from the left
set devices {
    XMSNP {n 7 4 series_n test_en_b {padp inp}}
    XMSPP {p 4 1 series_p test_en {padp inp}}
    XMHNP {n 2 1 shunt_n test_en {vcm inp}}
    XMHPP {p 1 1 shunt_p test_en_b {vcm inp}}
}
set mirror {XMSNP XMSNN XMSPP XMSPN XMHNP XMHNN XMHPP XMHPN}

# Column centres and trunks, in um from the left edge: legs, shunt NMOS with the inverter's
# NMOS, one n-well for every PMOS, series NMOS at the preamp side.
set leg_x 2.7
set vcm_x 5.3
set shunt_n_x 7.3
set test_en_x 9.3
set shunt_p_x 11.27
set series_p_x 12.8
set test_en_b_x 15.1
set series_n_x 17.3
set width 20.5

# heights above the axis: leg gap, straps, diffusion centres
set leg_gap 0.325
set vcm_y 4.7
set inp_y 5.3
set padp_y 5.9
set centre {series_n 4.5 series_p 5.6 shunt_n 5.0 shunt_p 5.0}
# extra straps along the series NMOS fingers, inp and padp alternately
set series_straps {2.1 inp 2.7 padp 7.0 inp 7.6 padp}

# supply rails and edge stubs
set rail_low 9.9
set rail_high 11.1
set half_height 11.9
set trunk_half 0.2
set ring_margin 0.6
set ring_margin_y 0.8

set failed [catch {
    set cell pudvane_rxterm
    open_cell $cell

    # One generator cell each, at the origin until placed, with its diffusion, stripes
    # and gate contacts in its own coordinates.
    set unit [dict create]
    proc make {name type width fingers gates} {
        global unit
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name \
            w $width l 0.15 nf $fingers guard 0 {*}$gates
        lassign [keep_generated $name] layers bbox
        set diff [bound [concat [dict get $layers ${type}diff] [dict get $layers ${type}mos]]]
        set stripes [lsort -real [lmap r [dict get $layers ${type}diffc] {
            expr {([lindex $r 0] + [lindex $r 2]) / 2}
        }]]
        dict set unit $name [dict create bbox $bbox diff $diff stripes $stripes \
            pads [dict get $layers polycont] dx 0 dy 0 flipped 0]
    }
    proc make_leg {name length} {
        global unit leg_width
        box 0 0 0 0
        # lmin follows the length, because the generator stretches any leg under 1.65 um
        magic::gencell sky130::sky130_fd_pr__res_generic_po $name \
            w $leg_width l $length lmin $length guard 0
        lassign [keep_generated $name] layers bbox
        set body [bound [dict get $layers npolyres]]
        dict set unit $name [dict create bbox $bbox diff $body dx 0 dy 0 flipped 0]
    }
    proc get {name key} {
        global unit
        dict get $unit $name $key
    }

    # Moves a unit so that its diffusion (a leg's body) is centred on x y. A flipped unit
    # is turned upside down first, which maps its own y to -y.
    proc place {name x y {flip 0}} {
        global unit
        lassign [get $name bbox] bx1 by1 bx2 by2
        lassign [get $name diff] x1 y1 x2 y2
        if {$flip} {
            lassign [list $bx1 [expr {-$by2}] $bx2 [expr {-$by1}]] bx1 by1 bx2 by2
            lassign [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] x1 y1 x2 y2
        }
        set dx [expr {round(($x - ($x1 + $x2) / 2) * 200) / 200.0}]
        set dy [expr {round(($y - ($y1 + $y2) / 2) * 200) / 200.0}]
        select clear
        select cell $name
        if {$flip} { upsidedown }
        set now [select bbox]
        box {*}$now
        move to [um [expr {$bx1 + $dx}]] [um [expr {$by1 + $dy}]]
        select clear
        dict set unit $name dx $dx
        dict set unit $name dy $dy
        dict set unit $name flipped $flip
    }

    # placed coordinates
    proc placed {name rect} {
        lassign $rect x1 y1 x2 y2
        if {[get $name flipped]} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
        set dx [get $name dx]
        set dy [get $name dy]
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc diff {name} { placed $name [get $name diff] }
    proc stripes {name} {
        set dx [get $name dx]
        lmap x [get $name stripes] { expr {$x + $dx} }
    }
    # gate contacts above (top) or below (bottom) the diffusion, as metal1 pads
    proc pads {name side} {
        lassign [diff $name] x1 y1 x2 y2
        set found {}
        foreach r [get $name pads] {
            lassign [placed $name $r] px1 py1 px2 py2
            if {($side eq "top") == ($py1 > $y2)} {
                lappend found [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] \
                    [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]]
            }
        }
        return $found
    }
    # a metal1 bar through a unit's gate contacts on one side, stretched to x; returns its y
    proc bar {name side args} {
        lassign [bound [pads $name $side]] x1 y1 x2 y2
        foreach x $args {
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }
        rect metal1 $x1 $y1 $x2 $y2
        expr {($y1 + $y2) / 2}
    }
    # vias from the stripes of one net (stripe nets repeat from the left) to a strap at y
    proc tap_stripes {name nets net y} {
        set xs {}
        set i 0
        foreach x [stripes $name] {
            if {[lindex $nets [expr {$i % [llength $nets]}]] eq $net} {
                via1 $x $y
                lappend xs $x
            }
            incr i
        }
        return $xs
    }
    # a horizontal strap through every x given
    proc span {layer y half args} {
        hline $layer [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] $y $half
    }
    # metal1 up to a metal3 point through both vias
    proc stack {x y} {
        via1 $x $y 1
        via2 $x $y
    }

    # devices, upper half as listed and the lower half their mirror images
    foreach {upper lower} $mirror {
        lassign [dict get $devices $upper] type w fingers column gate nets
        make $upper $type $w $fingers {topc 0 botc 1}
        make $lower $type $w $fingers {topc 0 botc 1}
        set x [set ${column}_x]
        set y [dict get $centre $column]
        place $upper $x $y
        place $lower $x -$y 1
        dict set role $upper [list $column $gate $nets 1]
        dict set role $lower [list $column $gate $nets -1]
    }
    make XMIN n 1 1 {topc 1 botc 0}
    make XMIP p 2 1 {topc 1 botc 0}
    place XMIN $shunt_n_x 0
    place XMIP $shunt_p_x 0

    # Legs: each keeps its centre-tap end at the same distance from the axis, so that a
    # leg of another length moves only its pad end.
    foreach {name sign} {XRTP 1 XRTN -1} {
        set length [dict get $leg_length $name]
        make_leg $name $length
        place $name $leg_x [expr {$sign * ($leg_gap + 2.15 + $length / 2)}]
    }

    # wells and taps round each column
    proc extent {names} { bound [lmap name $names { diff $name }] }
    proc column_box {names} {
        global ring_margin ring_margin_y
        grow [extent $names] $ring_margin $ring_margin_y
    }
    set shunt_n_box [column_box {XMHNP XMHNN XMIN}]
    set p_box [column_box {XMHPP XMHPN XMSPP XMSPN XMIP}]
    # the series NMOS ring is wider on the right for the gate link
    set series_n_box [column_box {XMSNP XMSNN}]
    lset series_n_box 2 [expr {[lindex $series_n_box 2] + 0.3}]
    ring psub $shunt_n_box
    ring nsub $p_box
    ring psub $series_n_box

    # straps of each half
    foreach sign {1 -1} pad {padp padn} node {inp inn} {
        set yv [expr {$sign * $vcm_y}]
        set yi [expr {$sign * $inp_y}]
        set yp [expr {$sign * $padp_y}]
        set vcm_xs {}
        set inp_xs {}
        set pad_xs {}
        dict for {name info} $role {
            lassign $info column gate nets side
            if {$side != $sign} { continue }
            set nets [string map [list padp $pad inp $node] $nets]
            lappend vcm_xs {*}[tap_stripes $name $nets vcm $yv]
            lappend inp_xs {*}[tap_stripes $name $nets $node $yi]
            lappend pad_xs {*}[tap_stripes $name $nets $pad $yp]
            if {$column eq "series_n"} {
                foreach {y net} $series_straps {
                    set net [string map [list padp $pad inp $node] $net]
                    set xs [tap_stripes $name $nets $net [expr {$sign * $y}]]
                    span metal2 [expr {$sign * $y}] 0.16 {*}$xs
                }
            }
        }

        # centre tap side, pad end of the leg and the edge stubs
        span metal2 $yv 0.16 $vcm_x {*}$vcm_xs
        via2 $vcm_x $yv
        set leg [expr {$sign > 0 ? "XRTP" : "XRTN"}]
        foreach dx {-1 0 1} { via1 [expr {$leg_x + $dx}] $yp }
        span metal2 $yp 0.16 0.5 {*}$pad_xs
        via2 0.5 $yp
        rect metal3 0 [expr {$yp - $trunk_half}] 0.67 [expr {$yp + $trunk_half}]
        label_port $pad metal3 0.1 $yp
        set edge_via [expr {$width - 0.5}]
        span metal2 $yi 0.16 $edge_via {*}$inp_xs
        via2 $edge_via $yi
        rect metal3 [expr {$edge_via - 0.17}] [expr {$yi - $trunk_half}] $width [expr {$yi + $trunk_half}]
        label_port $node metal3 [expr {$width - 0.1}] $yi
    }

    # centre tap: the legs' inner heads joined across the axis, then over to the vcm trunk
    rect metal1 [expr {$leg_x - 1.48}] -0.5 [expr {$leg_x + 1.48}] 0.5
    via1 $leg_x 0 1
    hline metal2 $leg_x $vcm_x 0 0.16
    via2 $vcm_x 0
    set vcm_bottom [expr {-$rail_low + 0.5}]
    vline metal3 $vcm_x $vcm_bottom [expr {$padp_y + 0.6}] $trunk_half

    # gates: each to its trunk on metal2 at the height of its bar
    set gate_ys {test_en {} test_en_b {}}
    dict for {name info} $role {
        lassign $info column gate nets side
        set toward [expr {$side > 0 ? "bottom" : "top"}]
        if {$column eq "series_n"} {
            lassign [diff $name] x1 y1 x2 y2
            set link [expr {$x2 + 0.45}]
            set reach [expr {$x1 - 0.35}]
            set near [bar $name $toward $reach $link]
            set far [bar $name [expr {$side > 0 ? "top" : "bottom"}] $link]
            vline metal1 $link $near $far 0.115
            via1 $reach $near 1
            hline metal2 $reach $test_en_b_x $near 0.14
            dict lappend gate_ys test_en_b $near
        } else {
            set y [bar $name $toward]
            set x [expr {([lindex [stripes $name] 0] + [lindex [stripes $name] end]) / 2}]
            via1 $x $y 1
            hline metal2 $x [set ${gate}_x] $y 0.14
            dict lappend gate_ys $gate $y
        }
    }

    # inverter: input from the test_en trunk, output to the test_en_b trunk, sources to the rings
    foreach name {XMIN XMIP} {
        set y [bar $name top]
        set x [expr {([lindex [stripes $name] 0] + [lindex [stripes $name] end]) / 2}]
        via1 $x $y 1
        hline metal2 $x $test_en_x $y 0.14
        dict lappend gate_ys test_en $y
    }
    set out_xs {}
    foreach name {XMIN XMIP} box [list $shunt_n_box $p_box] {
        lassign [stripes $name] source drain
        via1 $source -0.25
        via1 [rail $box left] -0.25 1
        hline metal2 [rail $box left] $source -0.25 0.16
        via1 $drain 0.25
        lappend out_xs $drain
    }
    span metal2 0.25 0.16 $test_en_b_x {*}$out_xs
    dict lappend gate_ys test_en_b 0.25
    foreach net {test_en test_en_b} {
        foreach y [dict get $gate_ys $net] { via2 [set ${net}_x] $y }
    }
    set ys [dict get $gate_ys test_en_b]
    vline metal3 $test_en_b_x {*}$ys [expr {-[tcl::mathfunc::max {*}$ys]}] $trunk_half

    # rails, vdd above and vss below, fed from the rings' outer sides
    rect metal3 0 $rail_low $width $rail_high
    rect metal3 0 -$rail_high $width -$rail_low
    set rail_mid [expr {($rail_low + $rail_high) / 2}]
    set y [rail $p_box top]
    lassign $p_box x1 y1 x2 y2
    foreach x [list [expr {$x1 + 0.8}] [expr {($x1 + $x2) / 2}] [expr {$x2 - 0.8}]] {
        stack $x $y
        vline metal3 $x $y $rail_mid $trunk_half
    }
    foreach box [list $shunt_n_box $series_n_box] {
        set y [rail $box bottom]
        lassign $box x1 y1 x2 y2
        foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
            stack $x $y
            vline metal3 $x $y -$rail_mid $trunk_half
        }
    }
    label_port vdd metal3 [expr {$width / 2}] $rail_mid
    label_port vss metal3 [expr {$width / 2}] -$rail_mid

    # test_en and vcm pass under the rails to stubs at the top and bottom edges
    set stub [expr {$half_height - 0.3}]
    set ys [dict get $gate_ys test_en]
    set under [expr {$rail_low - 0.5}]
    vline metal3 $test_en_x {*}$ys $under $trunk_half
    via2 $test_en_x $under
    via2 $test_en_x $stub
    vline metal2 $test_en_x $under $stub 0.14
    rect metal3 [expr {$test_en_x - 0.3}] [expr {$stub - 0.17}] \
        [expr {$test_en_x + 0.3}] $half_height
    label_port test_en metal3 $test_en_x [expr {$half_height - 0.1}]
    via2 $vcm_x $vcm_bottom
    via2 $vcm_x -$stub
    vline metal2 $vcm_x $vcm_bottom -$stub 0.14
    rect metal3 [expr {$vcm_x - 0.3}] -$half_height \
        [expr {$vcm_x + 0.3}] [expr {-$stub + 0.17}]
    label_port vcm metal3 $vcm_x [expr {-$half_height + 0.1}]

    # Lower left corner to the origin. Selecting a cell moves the box, so the box is set
    # again before the move.
    set block [list 0 [um -$half_height] [um $width] [um $half_height]]
    box {*}$block
    select area
    foreach name [dict keys $unit] { select more cell $name }
    box {*}$block
    move to 0 0
    select clear

    set errors [check_drc]
    writeall force $cell
    gds write $cell
} message]
finish $failed $message
