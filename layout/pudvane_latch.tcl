# Pudvane latch layout, run from the project root in Magic with the sky130A setup

# Every device is a kit generator cell, placed in one row with the clock buffer at the
# left end, the StrongARM mirrored about its input pair and the SR latch mirrored about
# its own centre. Sources, drains and guard rings leave upward to metal3 tracks and gates
# leave downward to a second set of tracks. A net that needs both crosses the row in a
# gap between cells. Paired nets are drawn as mirror images, because any coupling that
# differs between setb and resetb, or between inp and inn, shows up as offset. A pair
# that stays on its own side shares one track, and a pair that spans an axis is twisted.

# A Tcl error would otherwise leave Magic with exit status 0.
if {[catch {
    set cell pudvane_latch
    set out build/layout
    file mkdir $out
    cd $out
    foreach old [glob -nocomplain ${cell}.mag ${cell}.gds ${cell}_*.mag] {
        file delete $old
    }
    load $cell
    snap internal

    # devices: name, type, width, drain, gate, source, mirrored, own guard ring
    # Some devices carry a guard ring, which taps the substrate or the group's n-well
    # for the others. The four input devices all have one, and a tail device stands on
    # the far side of each input pair, so that both inputs, and fp and fn, see alike
    # surroundings. MB2P and MT are drawn as four 3 um devices each.
    set devices {
        {MB1N  n 3   ckb    clk    vss  0 1}
        {MB2N  n 1.5 ck     ckb    vss  0 0}
        {MB1P  p 2   ckb    clk    vdd  0 1}
        {MB2P1 p 3   ck     ckb    vdd  0 0}
        {MB2P2 p 3   ck     ckb    vdd  0 0}
        {MB2P3 p 3   ck     ckb    vdd  0 0}
        {MB2P4 p 3   ck     ckb    vdd  0 0}
        {M7    p 2   setb   ck     vdd  0 1}
        {M5    p 1   setb   resetb vdd  0 0}
        {M9    p 1.5 fp     ck     vdd  0 0}
        {M3    n 4   setb   resetb fp   0 0}
        {MT1   n 3   tail   ck     vss  0 0}
        {M1A   n 3   fp     inp    tail 0 1}
        {M2A   n 3   fn     inn    tail 0 1}
        {MT2   n 3   tail   ck     vss  0 0}
        {MT3   n 3   tail   ck     vss  1 0}
        {M2B   n 3   fn     inn    tail 1 1}
        {M1B   n 3   fp     inp    tail 1 1}
        {MT4   n 3   tail   ck     vss  1 0}
        {M4    n 4   resetb setb   fn   1 0}
        {M10   p 1.5 fn     ck     vdd  1 0}
        {M6    p 1   resetb setb   vdd  1 0}
        {M8    p 2   resetb ck     vdd  1 1}
        {MS1P  p 2   q      setb   vdd  0 1}
        {MS2P  p 0.5 q      qb     vdd  0 0}
        {MO2P  p 2   doutb  q      vdd  0 0}
        {MO2N  n 1   doutb  q      vss  0 0}
        {MS2N  n 2   q      qb     sq   0 0}
        {MS1N  n 2   sq     setb   vss  0 1}
        {MR1N  n 2   sqb    resetb vss  1 1}
        {MR2N  n 2   qb     q      sqb  1 0}
        {MO1N  n 1   dout   qb     vss  1 0}
        {MO1P  p 2   dout   qb     vdd  1 0}
        {MR2P  p 0.5 qb     q      vdd  1 0}
        {MR1P  p 2   qb     resetb vdd  1 1}
    }

    # axes of symmetry, midway between two devices
    set axes {core {M1A M1B} sr {MS1N MR1N}}

    # nets that cross the row, in the gap right of the named device
    set crossings {
        ckb MB2N  ck MB2P4  setb M7  resetb M6  q MS2P  qb MO1P  vss MT2
    }

    # the SR axis is widened for the twist of setb and resetb there
    set wide_after {MS1N}

    # tracks, counted from the row outward: power, single nets, pairs split at an axis
    # (left net first), pairs twisted at their axes on two tracks, and shields
    # Each input is symmetric on its own and runs between two vss shields, which keep
    # ck, setb and resetb off it. Without them each precharge kicked inp and inn apart
    # by several mV, with a sign set by the last decision.
    set up_plan {
        {0 power vss} {1 power vdd}
        {2 single tail} {2 split sq sqb sr} {2 single ck}
        {3 twist fp fn core 1 mirror} {3 single ckb} {4 split doutb dout sr}
        {5 split setb resetb core} {5 split q qb sr}
    }
    set down_plan {
        {0 single ck}
        {1 shield vss inp} {2 single inp} {3 single inn} {4 shield vss inp}
        {1 twist q qb sr 1 mirror} {1 single clk} {2 single ckb}
        {6 twist setb resetb {core sr} 2 union}
    }
    set ports {vdd vss inp inn clk dout doutb}

    set narrow_gap 0.45
    set wide_gap 1.0
    set track_width 0.34
    set track_space 0.36
    set power_width 0.6
    set bridge 0.8

    # geometry helpers, in um on the 5 nm grid
    proc grid {x} { expr {round($x * 200.0) / 200.0} }
    proc rect {layer x1 y1 x2 y2} {
        box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        paint $layer
    }
    proc square {layer x y half {stretch 0}} {
        rect $layer [expr {$x - $half - $stretch}] [expr {$y - $half}] \
            [expr {$x + $half + $stretch}] [expr {$y + $half}]
    }
    proc via1 {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        square via1 $x $y 0.13
    }
    proc via2 {x y} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        square via2 $x $y 0.14
        square metal3 $x $y 0.17
    }
    proc via3 {x y} {
        square metal3 $x $y 0.16 0.03
        square via3 $x $y 0.16
        square metal4 $x $y 0.165
    }
    proc stub {x y1 y2} {
        rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
    }
    proc hline {layer x1 x2 y half} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
    }
    proc vline {layer x y1 y2 half} {
        rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    }

    # rectangles of one layer in a saved cell, in um and in the cell's own coordinates
    proc layer_rects {file layer} {
        set rects {}
        set inside 0
        set handle [open $file]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^<< (\S+) >>} $line -> name]} {
                set inside [expr {$name eq $layer}]
            } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                    [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
            }
        }
        close $handle
        return $rects
    }

    # full extent of a saved cell
    proc cell_extent {file} {
        set xs {}
        set ys {}
        set inside 0
        set handle [open $file]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^<< (\S+) >>} $line -> name]} {
                set inside [expr {$name ni {checkpaint properties}}]
            } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                lappend xs $x1 $x2
                lappend ys $y1 $y2
            }
        }
        close $handle
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    proc extent_of {rects} {
        list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
            [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
            [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
            [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    }

    # place the row, each cell's diffusion or ring starting at the cursor and its
    # lowest shape at y = 0
    set x 0.0
    set row {}
    set previous ""
    foreach device $devices {
        lassign $device name type width drain gate source mirrored ring
        if {$previous ne ""} {
            set wide [expr {$type ne [dict get $previous type] || [dict get $previous name] in [concat [dict values $crossings] $wide_after]}]
            set x [expr {$x + ($wide ? $wide_gap : $narrow_gap)}]
        }
        box [grid $x]um 0um [grid $x]um 0um
        set options [list w $width l 0.15 nf 1 guard $ring topc 0 botc 1]
        if {$ring} { lappend options [expr {$mirrored ? "viagr" : "viagl"}] 100 }
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 X$name {*}$options
        set generated [lindex [lindex [lindex [what -list] 2] 0] 1]
        cellname rename $generated ${cell}_$name
        writeall force ${cell}_$name
        set file ${cell}_$name.mag

        set tap_layer [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
        if {$ring} {
            lassign [extent_of [layer_rects $file $tap_layer]] cx1 cy1 cx2 cy2
        } else {
            lassign [extent_of [layer_rects $file ${type}diff]] cx1 - cx2 cy2
            set cy1 [lindex [extent_of [layer_rects $file poly]] 1]
        }
        select cell X$name
        lassign [box values] bx1 by1
        lassign [cell_extent $file] lx1 ly1
        set dx [expr {($bx1 - $lx1) * 0.005}]
        set dy [expr {($by1 - $ly1) * 0.005}]
        set shift_x [expr {round(($x - $cx1 - $dx) * 200)}]
        set shift_y [expr {round((0 - $cy1 - $dy) * 200)}]
        if {$shift_x} { move [expr {$shift_x > 0 ? "e" : "w"}] [expr {abs($shift_x)}] }
        if {$shift_y} { move [expr {$shift_y > 0 ? "n" : "s"}] [expr {abs($shift_y)}] }
        set dx [expr {$dx + $shift_x * 0.005}]
        set dy [expr {$dy + $shift_y * 0.005}]

        # pin places from the generated cell
        set stripes {}
        foreach r [layer_rects $file ${type}diffc] {
            lassign $r x1 y1 x2 y2
            lappend stripes [list [expr {($x1 + $x2) / 2 + $dx}] [expr {$y2 + $dy}]]
        }
        set stripes [lsort -real -index 0 $stripes]
        if {$mirrored} { set stripes [lreverse $stripes] }
        lassign [lindex [layer_rects $file polycont] 0] x1 y1 x2 y2
        set gate_xy [list [expr {($x1 + $x2) / 2 + $dx}] [expr {$y1 + $dy}]]
        set tap_xy {}
        if {$ring} {
            set taps [lsort -real -index 0 [layer_rects $file ${tap_layer}cont]]
            lassign [lindex $taps [expr {$mirrored ? "end" : 0}]] x1 y1 x2 y2
            set tap_xy [list [expr {($x1 + $x2) / 2 + $dx}] [expr {$y2 + $dy}]]
        }
        set well {}
        if {$type eq "p"} {
            lassign [lindex [layer_rects $file nwell] 0] x1 y1 x2 y2
            set well [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        set body [expr {$type eq "n" ? "vss" : "vdd"}]
        set right [expr {$cx2 + $dx}]
        set previous [dict create name $name type $type left $x right $right \
            top [expr {$cy2 + $dy}] source [lindex $stripes 0] drain [lindex $stripes 1] \
            gate $gate_xy tap $tap_xy well $well nets [list $source $drain $gate $body]]
        lappend row $previous
        set x $right
    }
    set names [lmap d $row {dict get $d name}]
    set rowtop [tcl::mathfunc::max {*}[lmap d $row {dict get $d top}]]
    set row_left [dict get [lindex $row 0] left]
    set row_right [dict get [lindex $row end] right]
    set axis [dict create]
    dict for {name pair} $axes {
        set first [lindex $row [lsearch $names [lindex $pair 0]]]
        set second [lindex $row [lsearch $names [lindex $pair 1]]]
        dict set axis $name [grid [expr {([dict get $first left] + [dict get $second right]) / 2}]]
    }

    # one n-well over each run of PMOS
    set run {}
    foreach d [concat $row [list [dict create type n]]] {
        if {[dict get $d type] eq "p"} {
            lappend run [dict get $d well]
        } elseif {[llength $run]} {
            set y1 [tcl::mathfunc::min {*}[lmap w $run {lindex $w 1}]]
            set y2 [tcl::mathfunc::max {*}[lmap w $run {lindex $w 3}]]
            rect nwell [lindex $run 0 0] $y1 [lindex $run end 2] $y2
            set run {}
        }
    }

    # pins: net, channel, x, y of the via on the device
    set pins {}
    foreach d $row {
        lassign [dict get $d nets] source drain gate body
        foreach {net stripe} [list $source [dict get $d source] $drain [dict get $d drain]] {
            lassign $stripe px py
            lappend pins [list $net up $px [expr {$py - 0.16}]]
        }
        if {[llength [dict get $d tap]]} {
            lassign [dict get $d tap] px py
            lappend pins [list $body up $px [expr {$py - 0.2}]]
        }
        lassign [dict get $d gate] px py
        lappend pins [list $gate down $px -0.4]
        rect metal1 [expr {$px - 0.145}] -0.56 [expr {$px + 0.145}] [expr {$py + 0.05}]
    }
    set crossing_x [dict create]
    dict for {net name} $crossings {
        set d [lindex $row [lsearch $names $name]]
        set next [lindex $row [expr {[lsearch $names $name] + 1}]]
        dict set crossing_x $net [grid [expr {([dict get $d right] + [dict get $next left]) / 2}]]
    }

    # spans, with the crossings
    set span [dict create]
    proc widen {key x} {
        global span
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
    }
    foreach pin $pins { widen [lrange $pin 0 1] [lindex $pin 2] }
    dict for {net cx} $crossing_x {
        widen [list $net up] $cx
        widen [list $net down] $cx
    }

    # track places
    proc track_ys {plan first direction} {
        global track_width track_space power_width
        set count [expr {[tcl::mathfunc::max {*}[lmap item $plan {
            expr {[lindex $item 0] + ([lindex $item 1] eq "twist" ? [lindex $item 5] : 0)}
        }]] + 1}]
        set edge $first
        set ys {}
        for {set t 0} {$t < $count} {incr t} {
            set power [llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $plan $t] power]]
            set width [expr {$power ? $power_width : $track_width}]
            lappend ys [expr {$edge + $direction * $width / 2}]
            set edge [expr {$edge + $direction * ($width + $track_space)}]
        }
        return $ys
    }

    # extents of each item: lo and hi of each of its nets
    proc plan_tracks {plan side ys} {
        global span axis row_left row_right
        set tracks {}
        foreach item $plan {
            lassign $item index kind
            set nets [lrange $item 2 [expr {$kind in {twist split} ? 3 : 2}]]
            set y [lindex $ys $index]
            set extents {}
            foreach net $nets { lappend extents {*}[dict get $span [list $net $side]] }
            set lo [tcl::mathfunc::min {*}$extents]
            set hi [tcl::mathfunc::max {*}$extents]
            switch $kind {
                power {
                    lappend tracks [list power $nets [list $y] [list $row_left $row_right]]
                }
                single {
                    lappend tracks [list single $nets [list $y] [list $lo $hi]]
                }
                shield {
                    lassign [dict get $span [list [lindex $item 3] $side]] lo hi
                    lappend tracks [list shield $nets [list $y] [list [expr {$lo - 0.4}] [expr {$hi + 0.4}]]]
                }
                split {
                    set a [dict get $axis [lindex $item 4]]
                    lassign [dict get $span [list [lindex $nets 0] $side]] llo lhi
                    lassign [dict get $span [list [lindex $nets 1] $side]] rlo rhi
                    set reach [expr {max($a - $llo, $rhi - $a)}]
                    set inner [expr {min($a - $lhi, $rlo - $a)}]
                    if {$inner < 0.4} { error "split pair $nets reaches its axis" }
                    lappend tracks [list split $nets [list $y] \
                        [list [expr {$a - $reach}] [expr {$a - $inner}] [expr {$a + $inner}] [expr {$a + $reach}]] $a]
                }
                twist {
                    lassign [lrange $item 4 6] names gap shape
                    set at [lsort -real [lmap name $names {dict get $axis $name}]]
                    if {$shape eq "mirror"} {
                        set a [lindex $at 0]
                        set reach [expr {max($a - $lo, $hi - $a)}]
                        set lo [expr {$a - $reach}]
                        set hi [expr {$a + $reach}]
                    }
                    lappend tracks [list twist $nets [list $y [lindex $ys [expr {$index + $gap}]]] [list $lo $hi] $at]
                }
            }
        }
        return $tracks
    }
    set up_ys [track_ys $up_plan [expr {$rowtop + 0.8}] 1]
    set down_ys [track_ys $down_plan -0.9 -1]
    set up_tracks [plan_tracks $up_plan up $up_ys]
    set down_tracks [plan_tracks $down_plan down $down_ys]

    # the track of a net at x
    proc track_y {tracks net x} {
        global bridge
        foreach track $tracks {
            lassign $track kind nets ys extent a
            set i [lsearch $nets $net]
            if {$i < 0} { continue }
            lassign $extent lo hi
            if {$kind in {single power shield}} {
                if {$x < $lo - 0.01 || $x > $hi + 0.01} { continue }
                return [lindex $ys 0]
            }
            if {$kind eq "split"} {
                return [lindex $ys 0]
            }
            if {$x < $lo - 0.01 || $x > $hi + 0.01} { continue }
            set crossed 0
            foreach at $a {
                if {abs($x - $at) < $bridge + 0.2} { error "$net meets its twist at $x" }
                if {$x > $at} { incr crossed }
            }
            return [lindex $ys [expr {($crossed + $i) % 2}]]
        }
        error "no track for $net at $x"
    }

    # draw the tracks
    proc draw_tracks {tracks} {
        global bridge ports
        foreach track $tracks {
            lassign $track kind nets ys extent a
            set labels {}
            switch $kind {
                power {
                    lassign $extent lo hi
                    hline metal3 $lo $hi [lindex $ys 0] 0.3
                    lappend labels [lindex $nets 0] $lo [lindex $ys 0]
                }
                single {
                    lassign $extent lo hi
                    hline metal3 $lo $hi [lindex $ys 0] 0.17
                    lappend labels [lindex $nets 0] $lo [lindex $ys 0]
                }
                shield {
                    lassign $extent lo hi
                    hline metal3 $lo $hi [lindex $ys 0] 0.17
                }
                split {
                    lassign $nets left right
                    lassign $extent llo lhi rlo rhi
                    hline metal3 $llo $lhi [lindex $ys 0] 0.17
                    hline metal3 $rlo $rhi [lindex $ys 0] 0.17
                    lappend labels $left $llo [lindex $ys 0] $right $rhi [lindex $ys 0]
                }
                twist {
                    # at each axis the first net jogs on metal3 and the second bridges it on metal4
                    lassign $nets first second
                    lassign $extent lo hi
                    set start $lo
                    set y [lindex $ys 0]
                    set other [lindex $ys 1]
                    foreach at $a {
                        hline metal3 $start $at $y 0.17
                        vline metal3 $at $y $other 0.17
                        lassign [list $other $y] y other
                        set start $at
                    }
                    hline metal3 $start $hi $y 0.17
                    set start $lo
                    set y [lindex $ys 1]
                    set other [lindex $ys 0]
                    foreach at $a {
                        set west [expr {$at - $bridge}]
                        set east [expr {$at + $bridge}]
                        hline metal3 $start $west $y 0.17
                        via3 $west $y
                        hline metal4 $west $east $y 0.165
                        vline metal4 $east $y $other 0.165
                        via3 $east $other
                        lassign [list $other $y] y other
                        set start $east
                    }
                    hline metal3 $start $hi $y 0.17
                    lappend labels $first $lo [lindex $ys 0] $second $lo [lindex $ys 1]
                }
            }
            foreach {net lx ly} $labels {
                if {$net ni $ports} { continue }
                square metal3 $lx $ly 0.17
                label $net c metal3
                port make [expr {[lsearch $ports $net] + 1}]
            }
        }
    }
    draw_tracks $up_tracks
    draw_tracks $down_tracks

    # pins to their tracks
    foreach pin $pins {
        lassign $pin net side px py
        set y [track_y [expr {$side eq "up" ? $up_tracks : $down_tracks}] $net $px]
        via1 $px $py
        stub $px $py $y
        via2 $px $y
    }

    # crossings of the row
    dict for {net cx} $crossing_x {
        set ys [list [track_y $up_tracks $net $cx]]
        foreach track $down_tracks {
            if {$net in [lindex $track 1]} { lappend ys [track_y [list $track] $net $cx] }
        }
        stub $cx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach y $ys { via2 $cx $y }
    }

    # check in the full style, which holds the latch-up rules that sign-off applies, and write
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC errors: $errors"
    writeall force $cell
    gds write $cell
} message]} {
    puts stderr "layout script failed: $message"
    exit 2
}
if {$errors != 0} {
    puts [drc listall why]
    exit 1
}
exit 0
