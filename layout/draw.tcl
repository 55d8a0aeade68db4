# --------------------------------------------------------------------------
# draw.tcl    Drawing helpers shared by the layout scripts
# --------------------------------------------------------------------------
# Sourced from the project root by every layout script. Coordinates are in
# um, snapped to the 5 nm grid.

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc box_um {x1 y1 x2 y2} {
    set left   [snapped [expr {min($x1, $x2)}]]
    set right  [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top    [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {x y width height} {
    box_um [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
           [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Wires have square ends that reach half a width past each end point.
proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# ---- Contacts and vias -----------------------------------------------------

proc mcon {x y {direction horz}} {
    centred $x $y 0.17 0.17
    sky130::mcon_draw $direction
}

# The kit's via1 procedure always widens metal1 sideways, which does not fit
# on a 0.23 um source or drain strip between close neighbours, so the
# direction is chosen here.
proc via1 {x y {direction vert}} {
    centred $x $y 0.26 0.26
    paint via1
    if {$direction == "vert"} {
        centred $x $y 0.26 0.36
    } else {
        centred $x $y 0.36 0.26
    }
    paint m1
    paint m2
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# Stack of contacts from local interconnect or metal1 up to a higher metal.
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set start [lsearch $levels $from]
    set stop  [lsearch $levels $to]
    for {set level $start} {$level < $stop} {incr level} {
        switch [lindex $levels $level] {
            li {mcon $x $y}
            m1 {via1 $x $y}
            m2 {via2 $x $y}
            m3 {via3 $x $y}
        }
    }
}

proc port_label {name layer x y} {
    centred $x $y 0 0
    label $name c $layer
    port make
}

# Row of substrate or well contacts under a metal1 rail.
proc tap_row {contact diffusion x1 x2 y} {
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# ---- Kit devices -------------------------------------------------------------

# Makes a transistor cell with the kit's generator, gate contacts on the
# sides asked for and no metal1 on the gate, and returns the cell's name
# with its finger count and the extents of its diffusion (dx1 dy1 dx2 dy2)
# and poly (px1 py1 px2 py2) in um, read from the new cell. PARENT is
# loaded again after.
proc kit_device {model w l nf topc botc parent} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 0 viagate 0 topc $topc botc $botc]

    load $cell
    units microns
    box values -20 -20 20 20
    select area [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    box values -20 -20 20 20
    select area poly
    lassign [select bbox] px1 py1 px2 py2
    select clear
    units internal
    load $parent

    return [dict create cell $cell nf $nf dx1 $dx1 dy1 $dy1 dx2 $dx2 dy2 $dy2 \
        px1 $px1 py1 $py1 px2 $px2 py2 $py2]
}

# Places a cell from kit_device with its origin at x = ORIGIN_X and the
# bottom or top edge of its diffusion at y; returns the origin's y.
proc place_device {name shape origin_x edge y} {
    dict with shape {}
    if {$edge == "bottom"} {
        set origin_y [snapped [expr {$y - $dy1}]]
    } else {
        set origin_y [snapped [expr {$y - $dy2}]]
    }
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    getcell $cell child 0 0
    identify $name
    return $origin_y
}

# Where a cell from kit_device lies once its origin is at (ORIGIN_X,
# ORIGIN_Y): the diffusion's edges, the finger pitch, the x of every source
# and drain strip from the left, and the y of the gate contact row on the
# top and on the bottom side.
proc device_frame {shape origin_x origin_y} {
    dict with shape {}
    set left  [expr {$origin_x + $dx1}]
    set right [expr {$origin_x + $dx2}]
    set pitch [expr {($right - $left - 0.29) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [snapped [expr {$left + 0.145 + $k * $pitch}]]
    }
    return [dict create left $left right $right \
        bottom [expr {$origin_y + $dy1}] top [expr {$origin_y + $dy2}] \
        pitch $pitch strips $strips row_y [dict create \
            top    [snapped [expr {$origin_y + $py2 - 0.165}]] \
            bottom [snapped [expr {$origin_y + $py1 + 0.165}]]]]
}
