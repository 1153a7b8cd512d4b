# Drawing primitives shared by the block scripts, in um on the 5 nm grid

proc um {x} { expr {round($x * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
# a vertical line through every y given, the last argument being its half width
proc vline {layer x args} {
    set half [lindex $args end]
    set ys [lrange $args 0 end-1]
    rect $layer [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
}

# vias with their landing pads
proc via1 {x y {flat 0}} {
    if {$flat} { lassign {0.16 0.13} hx hy } else { lassign {0.13 0.16} hx hy }
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# outlines
proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
proc strips {layer x1 y1 x2 y2 width cut} {
    rect $layer [expr {$x1 + $cut}] $y1 [expr {$x2 - $cut}] [expr {$y1 + $width}]
    rect $layer [expr {$x1 + $cut}] [expr {$y2 - $width}] [expr {$x2 - $cut}] $y2
    rect $layer $x1 [expr {$y1 + $cut}] [expr {$x1 + $width}] [expr {$y2 - $cut}]
    rect $layer [expr {$x2 - $width}] [expr {$y1 + $cut}] $x2 [expr {$y2 - $cut}]
}
proc grow {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Tap ring inside-out from the inner edge: 0.41 of tap, contacts on its centre line and
# metal1 over them. Contacts stop short of the corners, where li could not enclose them.
proc ring {tap box} {
    lassign $box x1 y1 x2 y2
    set o 0.29
    frame ${tap}diff [expr {$x1 - 0.41}] [expr {$y1 - 0.41}] [expr {$x2 + 0.41}] [expr {$y2 + 0.41}] 0.41
    frame li [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}] 0.17
    frame metal1 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}] 0.23
    strips ${tap}diffcont [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}] 0.17 0.4
    strips mcon [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}] 0.17 0.4
    if {$tap eq "nsub"} {
        rect nwell [expr {$x1 - 0.71}] [expr {$y1 - 0.71}] [expr {$x2 + 0.71}] [expr {$y2 + 0.71}]
    }
}
# a tap across a ring, joined to it at both ends
proc crossbar {tap box y} {
    lassign $box x1 y1 x2 y2
    rect ${tap}diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.2}] [expr {$y - 0.085}] [expr {$x2 + 0.2}] [expr {$y + 0.085}]
    rect ${tap}diffcont [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}
# centre line of a ring's metal1
proc rail {box side} {
    lassign $box x1 y1 x2 y2
    switch $side {
        left { expr {$x1 - 0.205} }
        right { expr {$x2 + 0.205} }
        bottom { expr {$y1 - 0.205} }
        top { expr {$y2 + 0.205} }
    }
}

# rectangles of each layer in a saved cell, in um, at the scale that Magic saved it at
proc read_mag {file} {
    set layers [dict create]
    set layer ""
    set scale 0.005
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $layers
}
# The cell that the kit's generator has just made, kept as ${cell}_$name and saved; gives
# its layers and the bound of its paint. It draws nothing itself.
proc keep_generated {name} {
    global cell
    set generated [lindex [lindex [lindex [what -list] 2] 0] 1]
    cellname rename $generated ${cell}_$name
    writeall force ${cell}_$name
    set layers [read_mag ${cell}_$name.mag]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    list $layers [bound $all]
}
proc bound {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    list $x1 $y1 $x2 $y2
}

# a port label on metal, half as wide as given, numbered by its place in the list ports
proc label_port {net layer x y {half 0.1}} {
    global ports
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

# Magic's full DRC style, which holds the latch-up rules that sign-off applies; returns the count
proc check_drc {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC errors: $errors"
    return $errors
}

# Clears an earlier run's views of the cell in build/layout and opens it there
proc open_cell {cell} {
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain ${cell}.mag ${cell}.gds ${cell}.lef ${cell}_*.mag] {
        file delete $old
    }
    load $cell
    cellname delete "(UNNAMED)"
    snap internal
}

# The script's exit status. A Tcl error would otherwise leave Magic with exit status 0.
proc finish {failed message} {
    global errors
    if {$failed} {
        puts stderr "layout script failed: $message"
        exit 2
    }
    if {$errors != 0} {
        puts [drc listall why]
        exit 1
    }
    exit 0
}
