# Pudvane trim DAC layout, run from the project root in Magic with the sky130A setup

source layout/draw.tcl

set ports {vdd vss gp gn vbg test_en code0 code1 code2 code3 code4}

# Array of sites, top row first: a bit number is a unit of that bit, h the half unit
# (two sites wide, because it is twice as long), and - a dummy. A row of dummies runs
# round the whole array as well.
set plan {
    {4 4 4 4}
    {3 4 4 3}
    {4 3 3 4}
    {2 0 - 2}
    {1 h h 1}
    {2 - - 2}
    {4 3 3 4}
    {3 4 4 3}
    {4 4 4 4}
}

# pitches and offsets in um, from a sink's diffusion centre
set site_pitch 6.0
set row_pitch 6.0
set switch_dx 0.6
set switch_dy 1.8
set tail_dy 1.1
set track_dy {vbg -0.975 vss -0.55 gp 0.05 gn 0.65 shield 1.25}
set code_dy 2.7
set code_pitch 0.6
set tap_dy 3.6
set ring_margin 0.5

# metal3 trunks: the gate nodes mirrored about the axis, vbg mirroring the first code line
set gp_x -2.3
set gn_x 2.3
set vbg_x -3.5
set trunk_x0 3.5
set trunk_pitch 0.82
set trunk_half 0.15
set trunks {code4 code4_b code3 code3_b code2 code2_b code1 code1_b code0 code0_b test_en test_b}

# inverters: input, output, NMOS width
set inverters {
    {code4 code4_b 1.68}
    {code3 code3_b 0.84}
    {code2 code2_b 0.42}
    {code1 code1_b 0.42}
    {code0 code0_b 0.42}
    {test_en test_b 0.42}
}

set failed [catch {
    set cell pudvane_trimdac
    open_cell $cell

    # One generator cell for each size, measured about its diffusion centre: diffusion
    # half sizes, stripe offsets and gate pads (metal1, relative).
    set kind [dict create]
    proc make_device {name type w l gates} {
        global cell kind
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 X$name \
            w $w l $l nf 1 guard 0 {*}$gates
        set layers [lindex [keep_generated $name] 0]
        select clear
        select cell X$name
        delete
        lassign [bound [concat [dict get $layers ${type}diff] [dict get $layers ${type}mos]]] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        set stripes [lsort -real [lmap r [dict get $layers ${type}diffc] {
            expr {([lindex $r 0] + [lindex $r 2]) / 2 - $cx}
        }]]
        set pads [lmap r [dict get $layers polycont] {
            lassign $r px1 py1 px2 py2
            list [expr {$px1 - 0.06 - $cx}] [expr {$py1 - 0.03 - $cy}] \
                [expr {$px2 + 0.06 - $cx}] [expr {$py2 + 0.03 - $cy}]
        }]
        dict set kind $name [dict create cx $cx cy $cy \
            half_w [expr {($x2 - $x1) / 2}] half_h [expr {($y2 - $y1) / 2}] \
            stripes $stripes pad [lindex $pads 0]]
    }
    proc geometry {name key} {
        global kind
        dict get $kind $name $key
    }
    # an instance with its diffusion centred on x y
    proc put {name x y} {
        global cell
        set ox [expr {round(($x - [geometry $name cx]) * 200)}]
        set oy [expr {round(($y - [geometry $name cy]) * 200)}]
        box $ox $oy $ox $oy
        getcell ${cell}_$name child 0 0
        select clear
    }
    proc stripe {name x index} { expr {$x + [lindex [geometry $name stripes] $index]} }
    # gate pad, metal1
    proc pad {name x y} {
        lassign [geometry $name pad] x1 y1 x2 y2
        list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }

    make_device unit n 1.4 5 {topc 0 botc 1}
    make_device half n 1.4 10 {topc 0 botc 1}
    make_device switch n 0.42 0.15 {topc 1 botc 0}
    foreach w {0.42 0.84 1.68} {
        make_device n$w n $w 0.15 {topc 1 botc 0}
        make_device p$w p [expr {2 * $w}] 0.15 {topc 0 botc 1}
    }

    # sites: columns 0 and 5 and rows 0 and 10 are the dummy ring
    set columns 6
    set rows [expr {[llength $plan] + 2}]
    proc site_x {column} {
        global site_pitch columns
        expr {($column - ($columns - 1) / 2.0) * $site_pitch}
    }
    proc site_y {row} {
        global row_pitch
        expr {$row * $row_pitch}
    }
    # The lower gate-node track picks up about 0.4 fF more in each row, so gp and gn trade
    # tracks from row to row. gp takes the lower one in five rows of nine, against the
    # code4 trunk that runs beside gn.
    proc dy {track {row 1}} {
        global track_dy
        if {$track in {gp gn} && $row % 2 == 0} { set track [expr {$track eq "gp" ? "gn" : "gp"}] }
        dict get $track_dy $track
    }

    # Units are numbered from the bottom row up within each bit, so that unit n of the
    # schematic (bit k owns units 2^k - 1 to 2^(k+1) - 2) has one fixed place.
    set next [dict create 0 0 1 1 2 3 3 7 4 15]
    set sites {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        if {$row >= 1 && $row <= [llength $plan]} { set line [lindex $plan end-[expr {$row - 1}]] }
        for {set column 0} {$column < $columns} {incr column} {
            set token -
            if {$column >= 1 && $column <= 4 && [llength $line]} {
                set token [lindex $line [expr {$column - 1}]]
            }
            set x [site_x $column]
            set y [site_y $row]
            if {$token eq "h"} {
                if {[lindex $line [expr {$column - 2}]] eq "h"} { continue }
                lappend sites [dict create row $row role half x [expr {$x + $site_pitch / 2}] y $y \
                    gates {test_en test_b}]
            } elseif {$token eq "-"} {
                lappend sites [dict create row $row role dummy x $x y $y]
            } else {
                set unit [dict get $next $token]
                dict incr next $token
                lappend sites [dict create row $row role unit x $x y $y unit $unit \
                    gates [list code${token}_b code$token]]
            }
        }
    }

    # rings: the array's, holding the inverters' NMOS above the top dummies, and the
    # PMOS well's above it
    set top_row [expr {$rows - 1}]
    set top_tap [expr {[site_y $top_row] + 1.4}]
    set nmos_top [expr {[site_y $top_row] + 3.6}]
    lassign [geometry unit pad] - pad_bottom
    set x_edge [expr {[site_x [expr {$columns - 1}]] + [geometry unit half_w] + $ring_margin}]
    lassign [geometry n0.42 pad] - - - pad_over
    set pad_over [expr {$pad_over - [geometry n0.42 half_h]}]
    set array_box [list -$x_edge [expr {[site_y 0] + $pad_bottom - 0.05 - $ring_margin}] \
        $x_edge [expr {$nmos_top + $pad_over + 0.05 + $ring_margin}]]
    set pmos_bottom [expr {[lindex $array_box 3] + 0.41 + 0.8 + 0.71 + $pad_over + 0.05 + $ring_margin}]
    set well_box [list -$x_edge [expr {$pmos_bottom - $pad_over - 0.05 - $ring_margin}] \
        $x_edge [expr {$pmos_bottom + 2 * 1.68 + $ring_margin}]]
    ring psub $array_box
    ring nsub $well_box
    set left [rail $array_box left]
    set right [rail $array_box right]

    proc trunk_x {net} {
        global trunks trunk_x0 trunk_pitch
        expr {$trunk_x0 + [lsearch $trunks $net] * $trunk_pitch}
    }

    # sinks and their steering pairs
    set gate_pins {}
    set switch_half [geometry switch half_h]
    foreach site $sites {
        dict with site {}
        set y_track [dict create]
        foreach track [dict keys $track_dy] { dict set y_track $track [expr {$y + [dy $track $row]}] }
        set name [expr {$role eq "half" ? "half" : "unit"}]
        put $name $x $y
        set source [stripe $name $x 0]
        set drain [stripe $name $x 1]
        via1 $source [dict get $y_track vss] 1
        if {$role eq "dummy"} {
            lassign [pad unit $x $y] px1 py1 px2 py2
            rect metal1 [expr {$source - 0.115}] $py1 [expr {$drain + 0.115}] \
                [expr {$y - [geometry unit half_h] + 0.1}]
            continue
        }
        via1 $x [dict get $y_track vbg] 1

        # switch P left, N right, sources inward on li to the sink's drain
        set ys [expr {$y + $switch_dy}]
        set yt [expr {$y + $tail_dy}]
        set xp [expr {$x - $switch_dx}]
        set xn [expr {$x + $switch_dx}]
        put switch $xp $ys
        put switch $xn $ys
        set p_source [stripe switch $xp 1]
        set n_source [stripe switch $xn 0]
        foreach xs [list $p_source $n_source] {
            rect li [expr {$xs - 0.085}] [expr {$yt - 0.085}] [expr {$xs + 0.085}] [expr {$ys - $switch_half + 0.05}]
        }
        rect li [expr {$p_source - 0.085}] [expr {$yt - 0.085}] [expr {$drain + 0.085}] [expr {$yt + 0.085}]
        rect li [expr {$drain - 0.085}] [expr {$y + [geometry $name half_h] - 0.1}] [expr {$drain + 0.085}] [expr {$yt + 0.085}]

        # drains down to the gate-node tracks over the sink
        foreach xs [list [stripe switch $xp 0] [stripe switch $xn 1]] node {gp gn} {
            set yn [dict get $y_track $node]
            rect metal1 [expr {$xs - 0.115}] [expr {$yn - 0.13}] [expr {$xs + 0.115}] $ys
            via1 $xs $yn 1
        }
        foreach xg [list $xp $xn] net $gates {
            lappend gate_pins [list $row $net $xg [lindex [pad switch $xg $ys] 1]]
        }
    }

    # tracks of each row: sources and shields to the ring, bias, gate nodes
    set active {}
    foreach pin $gate_pins { lappend active [lindex $pin 0] }
    set active [lsort -unique -integer $active]
    set unit_x [expr {[site_x [expr {$columns - 2}]]}]
    set node_x [expr {$unit_x - [stripe switch -$switch_dx 0]}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [site_y $row]
        set shields [expr {$row in $active ? {vss shield} : {vss}}]
        foreach track $shields {
            set yv [expr {$y + [dy $track]}]
            hline metal2 $left $right $yv 0.14
            via1 $left $yv 1
            via1 $right $yv 1
        }
        if {$row ni $active} { continue }
        foreach node {gp gn} x [list $gp_x $gn_x] {
            set yv [expr {$y + [dy $node $row]}]
            hline metal2 -$node_x $node_x $yv 0.14
            via2 $x $yv
        }
        set yv [expr {$y + [dy vbg]}]
        hline metal2 -$unit_x $unit_x $yv 0.14
        via2 $vbg_x $yv
        if {$row < $top_row} { crossbar psub $array_box [expr {$y + $tap_dy}] }
    }
    crossbar psub $array_box [expr {[site_y 0] + $tap_dy}]
    crossbar psub $array_box $top_tap

    # code tracks above the switches, one slot for each net in the row
    set lowest [dict create]
    set reach [dict create]
    foreach row $active {
        set y [site_y $row]
        set nets {}
        foreach pin [lsearch -all -inline -index 0 $gate_pins $row] {
            lassign $pin - net xg pad_low
            if {$net ni $nets} { lappend nets $net }
            set yc [expr {$y + $code_dy + [lsearch $nets $net] * $code_pitch}]
            rect metal1 [expr {$xg - 0.115}] $pad_low [expr {$xg + 0.115}] $yc
            via1 $xg $yc 1
            dict lappend reach $row,$net $xg
        }
        foreach net $nets {
            set yc [expr {$y + $code_dy + [lsearch $nets $net] * $code_pitch}]
            set xs [concat [dict get $reach $row,$net] [trunk_x $net]]
            hline metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yc 0.14
            via2 [trunk_x $net] $yc
            if {![dict exists $lowest $net]} { dict set lowest $net $yc }
        }
    }

    # bit inverters: NMOS tied down to the top tap, PMOS up to the well's ring
    set top_line [rail $well_box top]
    set middle [expr {([lindex $array_box 3] + [lindex $well_box 1]) / 2}]
    foreach inverter $inverters {
        lassign $inverter input output w
        set x [expr {[trunk_x $input] + 0.6}]
        set ny [expr {$nmos_top - [geometry n$w half_h]}]
        set py [expr {$pmos_bottom + [geometry p$w half_h]}]
        put n$w $x $ny
        put p$w $x $py
        set xs [stripe n$w $x 0]
        rect li [expr {$xs - 0.085}] $top_tap [expr {$xs + 0.085}] [expr {$nmos_top - 2 * [geometry n$w half_h] + 0.05}]
        set xs [stripe p$w $x 0]
        rect metal1 [expr {$xs - 0.115}] $py [expr {$xs + 0.115}] $top_line
        set xg [trunk_x $input]
        set ends {}
        foreach device [list n$w p$w] yd [list $ny $py] {
            lassign [pad $device $x $yd] px1 py1 px2 py2
            rect metal1 [expr {$xg - 0.16}] $py1 $px2 $py2
            via1 $xg [expr {($py1 + $py2) / 2}] 1
            lappend ends [expr {($py1 + $py2) / 2}]
        }
        vline metal2 $xg {*}$ends 0.13
        via2 $xg $middle
        set xd [stripe n$w $x 1]
        set ends [list [expr {$nmos_top - 0.2}] [expr {$pmos_bottom + 0.2}]]
        via1 $xd [lindex $ends 0]
        via1 $xd [lindex $ends 1]
        vline metal2 $xd {*}$ends 0.13
        via2 $xd $middle
        if {abs($xd - [trunk_x $output]) > 0.001} { error "inverter $output off its trunk" }
    }

    # supply rails on metal3: vdd along the top left of the code pins, vss along the bottom
    # right of the gate-node pins
    set top_edge [expr {$top_line + 0.7}]
    set bottom_line [rail $array_box bottom]
    set bottom_edge [expr {$bottom_line - 0.7}]
    set outer [expr {$x_edge + 0.41}]
    set vdd_end [expr {$trunk_x0 - 0.6}]
    rect metal3 -$outer [expr {$top_line - 0.3}] $vdd_end $top_edge
    for {set x [expr {-$outer + 1.0}]} {$x < $vdd_end - 0.3} {set x [expr {$x + 2.0}]} {
        via1 $x $top_line 1
        via2 $x $top_line
    }
    set vss_start [expr {$gn_x + 0.9}]
    rect metal3 $vss_start $bottom_edge $outer [expr {$bottom_line + 0.3}]
    for {set x [expr {$vss_start + 0.6}]} {$x < $outer - 0.5} {set x [expr {$x + 2.0}]} {
        via1 $x $bottom_line 1
        via2 $x $bottom_line
    }
    label_port vdd metal3 [expr {-$outer / 2}] [expr {$top_line + 0.2}]
    label_port vss metal3 [expr {($vss_start + $outer) / 2}] [expr {$bottom_line - 0.2}]

    # trunks
    set highest [site_y [lindex $active end]]
    foreach node {gp gn} x [list $gp_x $gn_x] {
        vline metal3 $x $bottom_edge [expr {$highest + [dy $node [lindex $active end]]}] $trunk_half
        label_port $node metal3 $x [expr {$bottom_edge + 0.2}]
    }
    vline metal3 $vbg_x $bottom_edge [expr {$highest + [dy vbg]}] $trunk_half
    label_port vbg metal3 $vbg_x [expr {$bottom_edge + 0.2}]
    foreach inverter $inverters {
        lassign $inverter input output
        vline metal3 [trunk_x $input] [dict get $lowest $input] $top_edge $trunk_half
        vline metal3 [trunk_x $output] [dict get $lowest $output] $middle $trunk_half
        label_port $input metal3 [trunk_x $input] [expr {$top_edge - 0.2}]
    }

    set errors [check_drc]
    writeall force
    gds write $cell
    puts "size: [expr {2 * ($x_edge + 0.71)}] x [expr {$top_edge - $bottom_edge}] um"
} message]
finish $failed $message
