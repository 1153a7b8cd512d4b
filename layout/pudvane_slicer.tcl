# Pudvane macro, run from the project root in Magic with the sky130A setup after the five blocks

# The blocks keep to metal3 and below, so the top level wires on metal4 over them and on
# metal3 only in the channels between them. A net drops onto a block's port with a via at the
# port's label. Paired nets are drawn alike: each pair's two wires have the same length over
# the same layers.

source layout/draw.tcl

set ports {vdd vss padp padn ibias clk test_en dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dout doutb}
# each port's LEF direction and use
set pin_kinds {
    vdd {inout power} vss {inout ground}
    padp {input analog} padn {input analog} ibias {input analog}
    clk {input clock} test_en {input signal}
    dac_code0 {input signal} dac_code1 {input signal} dac_code2 {input signal}
    dac_code3 {input signal} dac_code4 {input signal}
    dout {output signal} doutb {output signal}
}
set leaves {pudvane_rxterm pudvane_bias pudvane_preamp pudvane_trimdac pudvane_latch}

set failed [catch {
    set cell pudvane_slicer
    open_cell $cell

    # each block's extent and port labels, in its own um
    set blocks [dict create]
    foreach leaf $leaves {
        load $leaf
        select top cell
        lassign [box values] x1 y1 x2 y2
        set labels [dict create]
        set handle [open $leaf.mag]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^rlabel (\S+) (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> layer lx1 ly1 lx2 ly2 net]} {
                dict set labels $net [list $layer [expr {($lx1 + $lx2) * 0.0025}] [expr {($ly1 + $ly2) * 0.0025}]]
            }
        }
        close $handle
        dict set blocks $leaf [dict create bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]] labels $labels dx 0 dy 0]
    }
    load $cell

    # places a block with its lower left corner at x y
    proc put {leaf x y} {
        global blocks
        lassign [dict get $blocks $leaf bbox] x1 y1
        box [um $x] [um $y] [um $x] [um $y]
        getcell $leaf
        identify X[string range $leaf 8 end]
        dict set blocks $leaf dx [expr {round(($x - $x1) * 200) / 200.0}]
        dict set blocks $leaf dy [expr {round(($y - $y1) * 200) / 200.0}]
    }
    # a placed block's extent, and one of its ports as layer x y
    proc edges {leaf} {
        global blocks
        lassign [dict get $blocks $leaf bbox] x1 y1 x2 y2
        set dx [dict get $blocks $leaf dx]
        set dy [dict get $blocks $leaf dy]
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc pin {leaf net} {
        global blocks
        lassign [dict get $blocks $leaf labels $net] layer x y
        list $layer [expr {$x + [dict get $blocks $leaf dx]}] [expr {$y + [dict get $blocks $leaf dy]}]
    }
    proc pin_x {leaf net} { lindex [pin $leaf $net] 1 }
    proc pin_y {leaf net} { lindex [pin $leaf $net] 2 }

    # vias from a port's own layer up to metal4 at its label
    proc drop {leaf net} {
        lassign [pin $leaf $net] layer x y
        switch $layer {
            metal1 { via1 $x $y 1; via2 $x $y; via3 $x $y }
            metal2 { via2 $x $y; via3 $x $y }
            metal3 { via3 $x $y }
            metal4 { }
            default { error "$leaf $net is labelled on $layer" }
        }
        if {$layer in {metal1 metal2}} {
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        list $x $y
    }

    # a path through the given points, alternating horizontal and vertical runs
    proc path {layer half args} {
        foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
            if {$x2 eq ""} { break }
            if {$y1 == $y2} { hline $layer $x1 $x2 $y1 $half } else { vline $layer $x1 $y1 $y2 $half }
        }
    }
    proc m4 {args} { path metal4 0.15 {*}$args }
    proc m3 {args} { path metal3 0.15 {*}$args }

    # boundary pin: a labelled square of metal at x y
    proc boundary_pin {net layer x y} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        label_port $net $layer $x $y 0.3
    }

    # Placement, with the macro's lower left corner at the origin. The latch stands right of the
    # preamp with its two input lines centred between the preamp's output lines, the DAC above the
    # preamp on its axis, and the termination and the bias left of it with a channel for the bias
    # lines.
    set channel 6.0
    lassign [dict get $blocks pudvane_bias bbox] x1 y1 x2 y2
    put pudvane_preamp [expr {1.8 + ($x2 - $x1) + $channel}] 1.2
    lassign [edges pudvane_preamp] pre_x1 pre_y1 pre_x2 pre_y2
    lassign [dict get $blocks pudvane_latch bbox] - y1
    lassign [dict get $blocks pudvane_latch labels inp] - - inp_y
    lassign [dict get $blocks pudvane_latch labels inn] - - inn_y
    set lift [expr {([pin_y pudvane_preamp outp] + [pin_y pudvane_preamp outn] - $inp_y - $inn_y) / 2}]
    put pudvane_latch [expr {$pre_x2 + 1.0}] [expr {$y1 + $lift}]
    lassign [dict get $blocks pudvane_trimdac bbox] x1 y1 x2 y2
    set axis [dict get $blocks pudvane_preamp dx]
    put pudvane_trimdac [expr {$axis - ($x2 - $x1) / 2}] [expr {$pre_y2 + 3.0}]
    lassign [dict get $blocks pudvane_bias bbox] x1 y1 x2 y2
    put pudvane_bias [expr {$pre_x1 - $channel - ($x2 - $x1)}] $pre_y1
    # inp and inn at heights that both input trunks of the preamp reach
    lassign [dict get $blocks pudvane_rxterm bbox] x1 y1 x2 y2
    put pudvane_rxterm [expr {$pre_x1 - $channel - ($x2 - $x1)}] [expr {[pin_y pudvane_preamp inn] - 1.2}]
    lassign [edges pudvane_latch] latch_x1 latch_y1 latch_x2 latch_y2
    lassign [edges pudvane_trimdac] dac_x1 dac_y1 dac_x2 dac_y2
    lassign [edges pudvane_bias] bias_x1 bias_y1 bias_x2 bias_y2

    # outline from the origin, with a supply spine inside each side edge
    set left [expr {$bias_x1 - 1.8}]
    set right [expr {$latch_x2 + 3.5}]
    set bottom [expr {$pre_y1 - 1.2}]
    set top [expr {$dac_y2 + 5.5}]
    set vss_x [expr {$left + 1.2}]
    set vdd_x [expr {$right - 1.2}]

    # Preamp outputs to the latch inputs. Each line enters the latch at its own height over the
    # latch's vss screens and turns onto its input, both turns of one length.
    foreach out {outp outn} in {inp inn} {
        lassign [pin pudvane_preamp $out] - x y
        lassign [drop pudvane_latch $in] lx ly
        path metal4 0.165 $x $y $lx $y $lx $ly
    }

    # termination to the preamp inputs
    # Each line runs over the preamp as far as the inn trunk, so that both see the same length
    # over the same layers.
    set far [pin_x pudvane_preamp inn]
    foreach net {inp inn} {
        lassign [drop pudvane_rxterm $net] x y
        m4 $x $y $far $y
        via3 [pin_x pudvane_preamp $net] $y
    }

    # bias lines: a short metal4 stub from each bias port, metal3 up the channel
    set channel_x [expr {$pre_x1 - $channel / 2}]
    lassign [drop pudvane_bias vbp] x y
    m4 $x $y [pin_x pudvane_preamp vbp] $y
    via3 [pin_x pudvane_preamp vbp] $y
    lassign [drop pudvane_bias vbn] x y
    set column [expr {$channel_x - 0.7}]
    m4 $x $y $column $y
    via3 $column $y
    lassign [drop pudvane_preamp vbn] px py
    m3 $column $y $column $py
    via3 $column $py
    m4 $column $py $px $py
    lassign [drop pudvane_bias vbg] x y
    set column [expr {$channel_x + 0.7}]
    m4 $x $y $column $y
    via3 $column $y
    set gap_y [expr {($pre_y2 + $dac_y1) / 2}]
    lassign [pin pudvane_preamp vbg] - px
    set py [expr {[pin_y pudvane_preamp vbg] - 10.0}]
    m3 $column $y $column $gap_y
    via3 $column $py
    m4 $column $py $px $py
    via3 $px $py
    lassign [pin pudvane_trimdac vbg] - dx dy
    m3 $column $gap_y $dx $gap_y $dx $dy

    # gate nodes straight down from the DAC to the preamp's trunks
    foreach net {gp gn} {
        lassign [drop pudvane_trimdac $net] x y
        set ty [expr {[pin_y pudvane_preamp $net] - 0.3}]
        m4 $x $y $x $ty
        via3 [pin_x pudvane_preamp $net] $ty
    }

    # vcm from the bias up to the termination's centre tap
    lassign [pin pudvane_bias vcm] - x y
    lassign [pin pudvane_rxterm vcm] - tx ty
    set mid [expr {([lindex [edges pudvane_rxterm] 1] + $bias_y2) / 2}]
    m3 $x $y $x $mid $tx $mid $tx $ty

    # Code and test pins fanned out along the top edge, each line stepping aside at its own
    # height so that none crosses another
    set pitch 6.0
    set names {code4 code3 code2 code1 code0 test_en}
    set xs [lmap net $names { pin_x pudvane_trimdac $net }]
    set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set count [llength $names]
    set base [expr {$dac_y2 + 0.8}]
    set targets {}
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $xs $i]
        set target [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
        set step [expr {$target < $x ? $i : $count - 1 - $i}]
        set y [expr {$base + $step * 0.7}]
        m3 $x [pin_y pudvane_trimdac [lindex $names $i]] $x $y $target $y $target [expr {$top - 0.15}]
        lappend targets $target
    }
    foreach net {dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 test_en} x $targets {
        boundary_pin $net metal3 $x [expr {$top - 0.3}]
    }

    # test_en down to the termination, in metal4 above the fan-out
    set test_y [expr {$top - 1.5}]
    lassign [pin pudvane_rxterm test_en] - x y
    set tx [lindex $targets end]
    m3 $x $y $x $test_y
    via3 $x $test_y
    m4 $x $test_y $tx $test_y
    via3 $tx $test_y

    # input edge
    foreach net {padp padn} {
        lassign [pin pudvane_rxterm $net] - x y
        m3 $x $y [expr {$left + 0.15}] $y
        boundary_pin $net metal3 [expr {$left + 0.3}] $y
    }
    lassign [pin pudvane_bias ibias] - x y
    m3 $x $y [expr {$left + 0.15}] $y
    boundary_pin ibias metal3 [expr {$left + 0.3}] $y

    # Clock in and decisions out above the latch on metal3, each turning right at its own height
    # so that none crosses another
    lassign [pin pudvane_latch clk] - x y
    set clock_y [expr {$latch_y2 + 2.5}]
    via2 $x $y
    m3 $x $y $x $clock_y [expr {$right - 0.15}] $clock_y
    boundary_pin clk metal3 [expr {$right - 0.3}] $clock_y
    foreach net {doutb dout} rise {1.0 4.0} {
        lassign [pin pudvane_latch $net] - x y
        set oy [expr {$latch_y2 + $rise}]
        m3 $x $y $x $oy [expr {$right - 0.15}] $oy
        boundary_pin $net metal3 [expr {$right - 0.3}] $oy
    }

    # Supplies: a vss spine along the left edge and a vdd spine along the right, each with
    # fingers across the macro that stop short of the other spine, so the two never cross.
    # Each finger lies over a block's rail or crosses a trunk, and drops a via there.
    proc finger {net y x1 x2} {
        rect metal4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    }
    proc tap {x y} {
        foreach dx {-0.6 0 0.6} { via3 [expr {$x + $dx}] $y }
        rect metal4 [expr {$x - 0.8}] [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}]
    }
    rect metal4 [expr {$vss_x - 0.6}] $bottom [expr {$vss_x + 0.6}] $top
    rect metal4 [expr {$vdd_x - 0.6}] $bottom [expr {$vdd_x + 0.6}] $top
    set vss_end [expr {$vdd_x - 1.5}]
    set vdd_end [expr {$vss_x + 1.5}]

    # The latch's supply rails, down both its sides, each taken by a finger across the macro;
    # the vdd finger also meets the preamp's vdd trunks.
    set middle [expr {($latch_x1 + $latch_x2) / 2}]
    foreach net {vss vdd} {
        lassign [pin pudvane_latch $net] - x y
        if {$net eq "vss"} { finger vss $y $vss_x $vss_end } else { finger vdd $y $vdd_end $vdd_x }
        foreach x [list $x [expr {2 * $middle - $x}]] {
            foreach dy {-0.6 0 0.6} { via3 $x [expr {$y + $dy}] }
            rect metal3 [expr {$x - 0.19}] [expr {$y - 0.76}] [expr {$x + 0.19}] [expr {$y + 0.76}]
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y + 0.8}]
        }
    }
    set x [pin_x pudvane_preamp vdd]
    foreach x [list $x [expr {2 * $axis - $x}]] { via3 $x $y }

    # preamp vss on its ring, from metal1
    lassign [drop pudvane_preamp vss] x ring_y
    finger vss $ring_y $vss_x $vss_end

    # DAC: vdd on its rail, vss down to the preamp's vss finger
    lassign [pin pudvane_trimdac vdd] - x y
    finger vdd $y $vdd_end $vdd_x
    tap $x $y
    lassign [pin pudvane_trimdac vss] - x y
    tap $x $y
    rect metal4 [expr {$x - 0.5}] $ring_y [expr {$x + 0.5}] $y

    # termination and bias rails
    foreach {leaf net} {pudvane_rxterm vdd pudvane_rxterm vss pudvane_bias vdd pudvane_bias vss} {
        lassign [pin $leaf $net] - x y
        if {$net eq "vdd"} { finger vdd $y $vdd_end $vdd_x } else { finger vss $y $vss_x $vss_end }
        tap [expr {$x + 2.0}] $y
    }
    foreach net {vss vdd} x [list $vss_x $vdd_x] {
        boundary_pin $net metal4 $x [expr {$top - 0.3}]
    }

    # Magic finds a port by name only while a box exists, which the drawing always leaves.
    foreach net $ports {
        lassign [dict get $pin_kinds $net] class use
        port $net class $class
        port $net use $use
    }

    # the outline and the check
    set errors [check_drc]
    writeall force $cell
    gds write $cell
    lef write $cell -hide
} message]
finish $failed $message
