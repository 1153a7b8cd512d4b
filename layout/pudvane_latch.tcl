# Pudvane latch layout, run from the project root in Magic with the sky130A setup

source layout/draw.tcl

set ports {vdd vss inp inn clk dout doutb}

# Rows from the bottom, each mirrored about x = 0. A holds the input pair ABBA with a dummy and
# half the tail beyond each end, A2 the NMOS cross-coupled pair about the clock buffer's output
# NMOS, B the PMOS cross-coupled pair and the precharge about its output PMOS, C and D the SR
# stage's PMOS and NMOS about the buffer's input stage: from the axis out, the inverter on setb,
# the second inverter, the output device and the keeper. The dummies have gate, source and drain
# on vss, so LVS drops them.
#
# Each entry is name, type, finger width, fingers, a drawing option and the distance of the
# diffusion's centre left of the axis; a negative distance places the partner on the right,
# turned sideways. The option is the gate side of a single finger (topc, botc), stripes left
# without metal1 (bare, or bare_supply for the supply stripes alone), or turned, which flips a
# pair the other way round.
set rows {
    A {
        {M2A n 3 1 botc 0.565} {M1A n 3 1 botc 1.595} {DA n 3 1 botc 2.625} {MTa n 3 2 {} 3.915}
        {M2B n 3 1 botc -0.565} {M1B n 3 1 botc -1.595} {DB n 3 1 botc -2.625} {MTb n 3 2 {} -3.915}
    }
    A2 {
        {MB2N n 0.75 4 bare_supply 0} {M3 n 2 2 bare 2.01} {M4 n 2 2 bare -2.01}
    }
    B {
        {MB2P p 3 4 bare_supply 0}
        {M5 p 1 1 botc 1.77} {M9 p 3 1 botc 2.8} {M7 p 2 2 turned 4.09}
        {M6 p 1 1 botc -1.77} {M10 p 3 1 botc -2.8} {M8 p 2 2 turned -4.09}
    }
    C {
        {MB1P p 1.5 2 {} 0}
        {MI1P p 2 1 topc 1.29} {MJ1P p 2 1 topc 2.45} {MUP p 3 1 topc 3.48} {MK1P p 0.42 1 topc 4.51}
        {MI2P p 2 1 topc -1.29} {MJ2P p 2 1 topc -2.45} {MUPB p 3 1 topc -3.48} {MK2P p 0.42 1 topc -4.51}
    }
    D {
        {MB1N n 1.5 2 {} 0}
        {MI1N n 1 1 botc 1.29} {MJ1N n 1 1 botc 2.45} {MDN n 2 1 botc 3.48} {MK1N n 0.42 1 botc 4.51}
        {MI2N n 1 1 botc -1.29} {MJ2N n 1 1 botc -2.45} {MDNB n 2 1 botc -3.48} {MK2N n 0.42 1 botc -4.51}
    }
}

# Each row's diffusions are aligned at the edge away from their gate contacts: y of that edge,
# and whether it is their bottom
set row_edges {A {3.0 0} A2 {4.2 1} B {7.6 1} C {15.0 0} D {17.6 1}}

set failed [catch {
    set cell pudvane_latch
    open_cell $cell

    # One generator cell at the origin, with its layers in its own coordinates
    set unit [dict create]
    proc make {name type width fingers side} {
        global unit
        box 0 0 0 0
        set gates [switch $side {
            topc { list topc 1 botc 0 }
            botc { list topc 0 botc 1 }
            bare { list viasrc 0 viadrn 0 }
            bare_supply { list viadrn 0 }
            default { list }
        }]
        dict set unit $name turned [expr {$side eq "turned"}]
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 X$name w $width l 0.15 nf $fingers guard 0 {*}$gates
        lassign [keep_generated $name] layers paint
        set diff [bound [concat [dict get $layers ${type}diff] [dict get $layers ${type}mos]]]
        lassign $paint x1 y1
        dict set unit $name [dict merge [dict get $unit $name] [dict create type $type layers $layers \
            paint $paint diff $diff dx [expr {-$x1}] dy [expr {-$y1}] flip 0]]
    }
    proc get {name key} {
        global unit
        dict get $unit $name $key
    }

    # Moves a cell so that its diffusion's centre is at x and its aligned edge at y. Right of the
    # axis the cell is turned sideways, which flips it about the centre of its paint; a pair marked
    # turned is flipped the other way round.
    proc place {name x y bottom} {
        global unit
        lassign [get $name diff] x1 y1 x2 y2
        set edge [expr {$bottom ? $y1 : $y2}]
        set dx [expr {round(($x - ($x1 + $x2) / 2) * 200)}]
        set dy [expr {round(($y - $edge) * 200)}]
        set mx [expr {$dx - round([get $name dx] * 200)}]
        set my [expr {$dy - round([get $name dy] * 200)}]
        select clear
        select cell X$name
        if {$mx} { move [expr {$mx > 0 ? "e" : "w"}] [expr {abs($mx)}] }
        if {$my} { move [expr {$my > 0 ? "n" : "s"}] [expr {abs($my)}] }
        if {($x > 0.01) != [get $name turned]} {
            sideways
            dict set unit $name flip 1
        }
        select clear
        dict set unit $name dx [expr {$dx / 200.0}]
        dict set unit $name dy [expr {$dy / 200.0}]
    }

    # placed coordinates
    proc shift {name rect} {
        lassign $rect x1 y1 x2 y2
        set dx [get $name dx]
        set dy [get $name dy]
        if {[get $name flip]} {
            lassign [get $name paint] px1 - px2
            lassign [list [expr {$px1 + $px2 - $x2}] [expr {$px1 + $px2 - $x1}]] x1 x2
        }
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    proc rects {name layer} {
        set layers [get $name layers]
        if {![dict exists $layers $layer]} { return {} }
        lmap r [dict get $layers $layer] { shift $name $r }
    }
    proc diff {name} { shift $name [get $name diff] }

    # source and drain stripes from left to right, as x
    proc stripes {name} {
        set type [get $name type]
        lsort -real [lmap r [rects $name ${type}diffc] { expr {([lindex $r 0] + [lindex $r 2]) / 2} }]
    }
    proc stripe {name index} { lindex [stripes $name] $index }

    # gate contacts above (top) or below (bottom) the diffusion, as metal1 pads from the left
    proc pads {name side} {
        lassign [diff $name] x1 y1 x2 y2
        set found {}
        foreach r [rects $name polycont] {
            lassign $r px1 py1 px2 py2
            if {($side eq "top") == ($py1 > $y2)} {
                lappend found [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] \
                    [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]]
            }
        }
        lsort -real -index 0 $found
    }
    proc pad {name side} { lindex [pads $name $side] 0 }
    proc pad_x {name side} {
        lassign [pad $name $side] x1 - x2
        expr {($x1 + $x2) / 2}
    }
    proc pad_y {name side} {
        lassign [pad $name $side] - y1 - y2
        expr {($y1 + $y2) / 2}
    }

    # Most of the wiring is drawn once for the left half, from the left devices, and again
    # mirrored: m gives x on the side of the caller's s (1 left, -1 right).
    proc m {x} {
        upvar 1 s s
        expr {$s * $x}
    }

    # The generator contacts the fingers of a multi-finger device on alternate sides. A poly bar
    # across the fingers on one side joins them, so that the gate is reached from the other.
    proc join_fingers {name side} {
        lassign [diff $name] x1 y1 x2 y2
        if {$side eq "top"} {
            rect poly $x1 [expr {$y2 + 0.11}] $x2 [expr {$y2 + 0.44}]
        } else {
            rect poly $x1 [expr {$y1 - 0.44}] $x2 [expr {$y1 - 0.11}]
        }
    }
    # Each gate contact that nothing reaches is still a piece of metal1, grown to its least area.
    proc fill {name side} {
        foreach r [pads $name $side] {
            lassign $r x1 y1 x2 y2
            if {$side eq "top"} { rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.08}] } else { rect metal1 $x1 [expr {$y1 - 0.08}] $x2 $y2 }
        }
    }
    # a stripe's metal1 carried on from its end to y
    proc stretch {name index y} {
        upvar 1 s s
        lassign [diff $name] - y1 - y2
        vline metal1 [m [stripe $name $index]] [expr {$y > $y2 ? $y2 - 0.2 : $y1 + 0.2}] $y 0.115
    }
    # metal1 over two gate contacts and the space between them
    proc join_pads {first first_side second second_side} {
        upvar 1 s s
        lassign [pad $first $first_side] ax1 ay1 ax2 ay2
        lassign [pad $second $second_side] bx1 by1 bx2 by2
        rect metal1 [m [expr {min($ax1, $bx1)}]] [expr {min($ay1, $by1)}] [m [expr {max($ax2, $bx2)}]] [expr {max($ay2, $by2)}]
    }
    proc stack {x y} {
        via1 $x $y
        via2 $x $y
    }
    # li to metal1 under a via on a stripe that the generator left without metal1
    proc contact {x y} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # devices
    dict for {row devices} $rows {
        lassign [dict get $row_edges $row] y bottom
        foreach device $devices {
            lassign $device name type width fingers side offset
            make $name $type $width $fingers $side
            place $name [expr {-$offset}] $y $bottom
        }
    }
    foreach name {MTa MTb M3 M4 MB2N MB1P} { join_fingers $name top }
    foreach name {M7 M8 MB2P MB1N} { join_fingers $name bottom }
    foreach {name side} {MTa bottom MTb bottom M3 bottom M4 bottom MB2N bottom M7 top M8 top
        MB2P top MB1P bottom} {
        fill $name $side
    }

    # tap ring round the block, and the n-well of rows B and C with a tap down each side
    set ring_box {-6.3 -2.2 6.3 20.3}
    ring psub $ring_box
    set vss_x [rail $ring_box right]
    set vdd_x 5.42
    rect nwell -5.81 6.9 5.81 15.6
    foreach x [list -$vdd_x $vdd_x] {
        rect nsubdiff [expr {$x - 0.205}] 7.3 [expr {$x + 0.205}] 15.2
        foreach layer {nsubdiffcont mcon} { rect $layer [expr {$x - 0.085}] 7.5 [expr {$x + 0.085}] 15.0 }
        rect li [expr {$x - 0.085}] 7.3 [expr {$x + 0.085}] 15.2
        rect metal1 [expr {$x - 0.115}] 7.3 [expr {$x + 0.115}] 15.2
    }

    # Row A straps, from the bottom: vss, fn, tail, fp, vss. fp and fn rise on metal3 beside the
    # pair to the precharge drains, each from the lower of their two straps, so that both cross
    # the same straps.
    lassign {0.3 0.9 1.5 2.1 2.7} a_vss a_fn a_tail a_fp a_top
    set rise [expr {-[stripe M9 0]}]
    lassign {7.85 8.35 8.85 9.35 9.85} b_ck b_vdd b_setb b_resetb b_top
    foreach s {1 -1} {
        foreach name {MTa MTa DA DA} index {0 2 0 1} {
            via1 [m [stripe $name $index]] $a_vss
            via1 [m [stripe $name $index]] $a_top
        }
        foreach x [list [stripe MTa 1] [stripe M1A 0] [stripe M2A 1]] { via1 [m $x] $a_tail }
        via1 [m [stripe M1A 1]] $a_fp
        via1 [m [stripe M2A 0]] $a_fn
        via2 [m -$rise] [expr {$s > 0 ? $a_fp : $a_fn}]
        vline metal3 [m -$rise] $a_fn $b_ck 0.15
        stack [m -$rise] $b_ck
    }
    foreach y [list $a_vss $a_top] {
        hline metal2 -$vss_x $vss_x $y 0.16
        foreach x [list -$vss_x $vss_x] { via1 $x $y 1 }
    }
    hline metal2 [stripe MTa 1] [expr {-[stripe MTa 1]}] $a_tail 0.1
    hline metal2 -$rise $rise $a_fp 0.07
    hline metal2 -$rise $rise $a_fn 0.07

    # Input pair gates below the row, inp above inn. The lines are as long as each other and
    # both nets drop to the lower one, so that each crosses the other once at each end. A vss
    # screen between the pair and inp gives both lines the same coupling to fp and fn, and the
    # shield below inn and the widths of the two are set so that inp and inn carry the same
    # wiring (within 0.03 fF). The dummies' gates tie to the screen at their contacts, which
    # also keeps the tail's outer gate contacts off inp.
    set in_p -0.8
    set in_n -1.35
    set screen -0.25
    set shield -1.74
    foreach s {1 -1} {
        foreach name {M1A M2A} y [list $in_p $in_n] {
            set x [m [pad_x $name bottom]]
            vline metal1 $x [pad_y $name bottom] $in_n 0.115
            via1 $x $y 1
        }
        via1 [m [pad_x DA bottom]] [pad_y DA bottom] 1
    }
    foreach y [list $in_p $in_n] { hline metal2 [pad_x M1A bottom] [expr {-[pad_x M1A bottom]}] $y 0.07 }
    foreach y [list $shield $screen] half {0.11 0.07} {
        hline metal2 -$vss_x $vss_x $y $half
        foreach x [list -$vss_x $vss_x] { via1 $x $y 1 }
    }
    # the screen also covers the tail's outer gate contacts, below the macro's line to inp
    foreach s {1 -1} {
        lassign [pad MTa bottom] x1 y1 x2 y2
        rect metal2 [m [expr {$x1 - 0.05}]] [expr {$y1 - 0.13}] [m [expr {$x2 + 0.05}]] $screen
    }

    # A vss screen of metal1 over the top of the pair keeps the ck and ckb wiring above it off
    # inp and inn. Without it ck and ckb reached inn about ten times as strongly as inp, because
    # the buffer's output stage sits over M2A and M2B.
    set cover [expr {[lindex [diff M1A] 3] + 0.27}]
    hline metal1 [stripe DA 0] [expr {-[stripe DA 0]}] $cover 0.13
    foreach s {1 -1} {
        foreach index {0 1} { stretch DA $index $cover }
    }

    # Row A2: fp and fn on split straps, the buffer's vss down to row A on metal3. Its vss stripes
    # carry no metal1, which took 0.3 fF off ck, and are contacted halfway up.
    set a2_f 4.6
    set a2_vss 4.575
    set a2_ck 4.575
    set a2_s 5.8
    foreach s {1 -1} {
        foreach index {0 2} {
            contact [m [stripe M3 $index]] $a2_f
            via1 [m [stripe M3 $index]] $a2_f
        }
        hline metal2 [m -$rise] [m [stripe M3 2]] $a2_f 0.07
        via2 [m -$rise] $a2_f
    }
    foreach index {0 2 4} {
        contact [stripe MB2N $index] $a2_vss
        stack [stripe MB2N $index] $a2_vss
    }
    hline metal3 [stripe MB2N 0] [stripe MB2N 4] $a2_vss 0.15
    vline metal3 0 $a_top $a2_vss 0.15
    via2 0 $a_top

    # setb and resetb, each from its NMOS drain straight up to the SR stage on metal3. The other
    # side's gates are reached through the link between the two gate contacts of each column.
    # M3 and M4 carry no metal1 on their stripes, because setb's metal1 beside fp's set the kick
    # that each decision leaves at the inputs (0.4 fF of 1.2 fF). The links drop as close to the
    # axis as ck's lines allow, which took 0.15 fF off the coupling between setb and resetb, and
    # that coupling slows the regeneration that decides a small input at 1 GHz.
    set link_y 6.8
    set drop 0.9
    set sr_y [expr {[lindex [dict get $row_edges C] 0] + 0.32}]
    foreach s {1 -1} {
        set own [expr {$s > 0 ? $b_setb : $b_resetb}]
        contact [m [stripe M3 1]] $a2_s
        stack [m [stripe M3 1]] $a2_s
        vline metal3 [m [stripe M3 1]] $a2_s $sr_y 0.15
        via2 [m [stripe M3 1]] $own

        join_pads M3 top M5 bottom
        set x [m [pad_x M5 bottom]]
        via1 $x $link_y
        hline metal2 $x [m -$drop] $link_y 0.07
        via2 [m -$drop] $link_y
        vline metal3 [m -$drop] $link_y $b_resetb 0.15
        via2 [m -$drop] [expr {$s > 0 ? $b_resetb : $b_setb}]
    }

    # Row B straps, from the bottom: vdd, setb, resetb, vdd, each of setb and resetb as far from
    # its vdd neighbour as the other, since 0.1 fF between them moved the offset by about 0.5 mV.
    # Both cross-coupled drains reach the upper of setb and resetb. The output PMOS's vdd stripes
    # carry no metal1, which took 1.3 fF off ck, and are contacted at two heights.
    foreach s {1 -1} {
        set own [expr {$s > 0 ? $b_setb : $b_resetb}]
        stretch M5 0 $b_resetb
        via1 [m [stripe M5 0]] $own
        via1 [m [stripe M7 1]] $own
        foreach x [list [stripe M5 1] [stripe M7 0] [stripe M7 2] [stripe M9 1]] { via1 [m $x] $b_vdd }
        via1 [m [stripe M9 1]] $b_top
    }
    foreach index {0 2 4} {
        foreach y [list $b_vdd $b_top] {
            contact [stripe MB2P $index] $y
            via1 [stripe MB2P $index] $y
        }
    }
    hline metal2 [stripe M7 1] $drop $b_setb 0.07
    hline metal2 -$drop [expr {-[stripe M7 1]}] $b_resetb 0.07
    foreach y [list $b_vdd $b_top] {
        hline metal2 -$vdd_x $vdd_x $y 0.16
        foreach x [list -$vdd_x $vdd_x] { via1 $x $y 1 }
    }

    # ck: the tail's gates above the screen, the precharge gates below row B, and the buffer's
    # drains between them on metal2
    set ck_a [expr {$cover + 0.53}]
    set ck_b [pad_y M7 bottom]
    foreach s {1 -1} {
        lassign [pad MTa top] x1 y1 x2
        rect metal1 [m $x1] $y1 [m $x2] $ck_a
        via1 [m [pad_x MTa top]] $ck_a 1
        join_pads M9 bottom M7 bottom
        via1 [m [pad_x M9 bottom]] $ck_b 1
    }
    hline metal2 [pad_x MTa top] [expr {-[pad_x MTa top]}] $ck_a 0.07
    hline metal2 [pad_x M9 bottom] [expr {-[pad_x M9 bottom]}] $ck_b 0.07
    foreach index {1 3} {
        set x [stripe MB2N $index]
        via1 $x $a2_ck
        via1 $x $b_ck 1
        vline metal2 $x $ck_a $b_ck 0.07
    }

    # ckb: the output stage's gates joined across the channel and fed down the axis
    foreach rects [list [pads MB2N top] [pads MB2P bottom]] { rect metal1 {*}[bound $rects] }
    vline metal1 0 [pad_y MB2N top] [pad_y MB2P bottom] 0.115
    set ckb_y 6.7
    stack 0 $ckb_y

    # Row C straps: each side's outputs, vdd. Vias to metal3 near the top edge carry ckb, set,
    # setd, dout and their partners across the channel to row D. The second inverter's drain is
    # its outer stripe, clear of setb's metal3 where that ends beside it.
    set c_top [lindex [dict get $row_edges C] 0]
    set c_via [expr {$c_top - 0.25}]
    set c_out [expr {$c_top - 0.75}]
    set c_vdd [expr {$c_top - 1.35}]
    set d_bottom [lindex [dict get $row_edges D] 0]
    set d_via [expr {$d_bottom + 0.25}]
    set d_out [expr {$d_bottom + 0.75}]
    set d_vss [expr {$d_bottom + 1.3}]
    set out_y [expr {[lindex $ring_box 3] - 0.1}]
    foreach s {1 -1} {
        foreach x [list [stripe MB1P 0] [stripe MI1P 0] [stripe MJ1P 1] [stripe MUP 1]] { via1 [m $x] $c_vdd }
        stretch MK1P 0 $c_vdd
        via1 [m [stripe MK1P 0]] $c_vdd
        stretch MK1P 1 $c_out
        via1 [m [stripe MK1P 1]] $c_out
        via1 [m [stripe MUP 0]] $c_out
        hline metal2 [m [stripe MK1P 1]] [m [stripe MUP 0]] $c_out 0.07
        foreach upper {MI1P MJ1P MK1P} lower {MI1N MJ1N MK1N} index {1 0 1} {
            stack [m [stripe $upper $index]] $c_via
            stack [m [stripe $lower $index]] $d_via
            vline metal3 [m [stripe $upper $index]] $c_via $d_via 0.15
        }
        # dout and doutb on up to the top edge
        vline metal3 [m [stripe MK1P 1]] $d_via $out_y 0.15
    }
    stack 0 $c_via
    stack 0 $d_via
    vline metal3 0 $ckb_y $d_via 0.15
    hline metal2 -$vdd_x $vdd_x $c_vdd 0.16
    foreach x [list -$vdd_x $vdd_x] { via1 $x $c_vdd 1 }

    # Channel between rows C and D: gate contacts joined across it on metal1, and the lines that
    # cross the axis on metal2, from the bottom: dout, set, reset, doutb. The lines sit at the
    # height where dout and doutb carry the same wiring, since row D's gate contacts lie closer
    # to the top line than row C's to the bottom one.
    set y_dout [expr {$c_top + 0.92}]
    set y_set [expr {$y_dout + 0.42}]
    set y_reset [expr {$y_dout + 0.84}]
    set y_doutb [expr {$y_dout + 1.26}]
    # clk through the buffer's input stage on the axis
    set s 1
    join_pads MB1P top MB1N bottom
    set reach [expr {([lindex [pad MK1P top] 2] + [lindex [pad MUP top] 0]) / 2}]
    foreach s {1 -1} {
        join_pads MI1P top MI1N bottom
        join_pads MJ1P top MJ1N bottom
        join_pads MK1P top MK1N bottom

        # setb onto the first inverter's gates
        stack [m [stripe M3 1]] $sr_y
        lassign [pad MI1P top] x1 y1 x2 y2
        rect metal1 [m [stripe M3 1]] $y1 [m $x2] $y2

        # setd across to the gate of MUP, or of MUPB, on metal3 below dout's line. Its metal3 is
        # widened to the vias' pads down to c_via, which would otherwise leave a notch between them.
        set x [m [pad_x MUP top]]
        stack $x $sr_y
        hline metal3 $x [m [stripe MJ1P 0]] $sr_y 0.15
        vline metal3 [m [stripe MJ1P 0]] $c_via $sr_y 0.17

        # the gate of MDN, or of MDNB, down to the line that reaches it
        lassign [pad MDN bottom] x1 y1 x2 y2
        rect metal1 [m $x1] [expr {$y_set - 0.13}] [m $x2] $y2
        via1 [m [pad_x MDN bottom]] [expr {$s > 0 ? $y_reset : $y_set}] 1

        # set, or reset, out to the second inverter's gates as well
        set y [expr {$s > 0 ? $y_set : $y_reset}]
        hline metal2 [m [pad_x MJ1P top]] [m [stripe MI1P 1]] $y 0.07
        via1 [m [pad_x MJ1P top]] $y 1

        # the keeper's gates, in between the keeper and the output device
        lassign [pad MK1P top] - - x2
        set y [expr {$s > 0 ? $y_doutb : $y_dout}]
        hline metal1 [m $x2] [m $reach] $y 0.13
        via1 [m $reach] $y 1
    }
    foreach {x1 x2 y} [list [stripe MI1P 1] [expr {-[pad_x MDN bottom]}] $y_set \
        [expr {-[stripe MI1P 1]}] [pad_x MDN bottom] $y_reset \
        [stripe MK1P 1] [expr {-$reach}] $y_dout \
        [expr {-[stripe MK1P 1]}] $reach $y_doutb] {
        hline metal2 $x1 $x2 $y 0.07
        via2 $x1 $y
    }

    # Row D straps: each side's outputs, vss
    foreach s {1 -1} {
        stretch MK1N 1 $d_out
        via1 [m [stripe MK1N 1]] $d_out
        via1 [m [stripe MDN 0]] $d_out
        hline metal2 [m [stripe MK1N 1]] [m [stripe MDN 0]] $d_out 0.07
        stretch MK1N 0 $d_vss
        stretch MI1N 0 $d_vss
        stretch MJ1N 1 $d_vss
        foreach x [list [stripe MB1N 0] [stripe MI1N 0] [stripe MJ1N 1] [stripe MDN 1] [stripe MK1N 0]] {
            via1 [m $x] $d_vss
        }
    }
    hline metal2 -$vss_x $vss_x $d_vss 0.16
    foreach x [list -$vss_x $vss_x] { via1 $x $d_vss 1 }

    # supply rails on metal3 down each side, for the macro to tap anywhere along them
    foreach x [list -$vss_x $vss_x] {
        foreach y [list $a_vss $a_top $d_vss] { via2 $x $y }
        vline metal3 $x $a_vss $d_vss 0.15
    }
    foreach x [list -$vdd_x $vdd_x] {
        foreach y [list $b_vdd $b_top $c_vdd] { via2 $x $y }
        vline metal3 $x $b_vdd $c_vdd 0.15
    }

    # clk from above, through the buffer's input NMOS
    set clk_x [pad_x MB1N top]
    set clk_y [pad_y MB1N top]
    via1 $clk_x $clk_y 1
    vline metal2 $clk_x $clk_y [expr {$clk_y + 0.6}] 0.13

    # ports, the inputs both left of the axis for the preamp's lines
    label_port inp metal2 [expr {[pad_x M1A bottom] + 0.2}] $in_p
    label_port inn metal2 [expr {[pad_x M1A bottom] + 1.0}] $in_n
    label_port clk metal2 $clk_x [expr {$clk_y + 0.6}]
    label_port dout metal3 [stripe MK1P 1] $out_y
    label_port doutb metal3 [expr {-[stripe MK1P 1]}] $out_y
    label_port vdd metal3 $vdd_x [expr {($b_top + $c_vdd) / 2}]
    label_port vss metal3 $vss_x [expr {$b_top - 0.3}]

    set errors [check_drc]
    writeall force
    gds write $cell
} message]
finish $failed $message
