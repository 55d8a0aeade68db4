# --------------------------------------------------------------------------
# cap_dac.tcl    One side of the capacitor DAC, MIM array, for sky130A
# --------------------------------------------------------------------------
# Run from the project root (make layout), after the generator has written
# the floorplan table:
#   python3 spice/gen_cap_dac.py --plan build/layout/cap_dac_plan.tcl
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_dac.tcl
# Coordinates are in um. The array's centre is at x = 0, y = 0; the bit
# lines leave at the left edge, the top plate at the right.

set output build/layout/cap_dac.gds
file mkdir [file dirname $output]

source layout/draw.tcl
source build/layout/cap_dac_plan.tcl

# ==========================================================================
# Rules that set the pitch
# ==========================================================================
# capm.2a    0.84  between units on one bottom plate
# capm.3     0.14  metal3 round every unit
# capm.11    1.34  from a unit to any metal3 of another net (Magic's rule;
#                  the KLayout deck's capm.2b asks 1.2 between bottom plates)
# A bit line takes its via2 at the end of its strip, 0.1 clear of the unit.

set enclosure  0.14
set unit_gap   0.84
set plate_gap  1.34
set via_reach  0.48                                    ;# strip past the last unit, for a via2
set pitch_x    [expr {$unit_um + $unit_gap}]           ;# 2.09 along a row
set pitch_y    [expr {$unit_um + $enclosure + $plate_gap}]   ;# 2.73 row to row
set segment_gap [expr {$via_reach + $plate_gap}]       ;# 1.82 between mixed-row segments
set half       [expr {$unit_um / 2.0}]
set row_count  [llength $rows]

proc row_y {row} {
    global pitch_y row_count
    return [expr {($row - ($row_count - 1) / 2.0) * $pitch_y}]
}

# ==========================================================================
# Units
# ==========================================================================
# A unit is a capm square on its row's metal3 strip with one mimcc at its
# centre; the metal4 above the mimcc is drawn by the caller.

proc unit {x y} {
    global half
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc unit_contact {x y} {
    centred $x $y 0.32 0.32
    paint mimcc
}

# Strip under units at the given centres, reaching via_reach past both ends.
proc strip {y xs} {
    global half via_reach enclosure
    set left  [expr {[lindex $xs 0] - $half - $via_reach}]
    set right [expr {[lindex $xs end] + $half + $via_reach}]
    rect m3 $left [expr {$y - $half - $enclosure}] $right [expr {$y + $half + $enclosure}]
}

# Via2 at the left end of a strip, 0.1 clear of its first unit.
proc strip_via {x_first y} {
    global half
    set x [expr {$x_first - $half - 0.24}]
    via2 $x $y
    return $x
}

# ==========================================================================
# Floorplan
# ==========================================================================

snap internal
cellname create cap_dac
load cap_dac

# ---- Unit centres ----------------------------------------------------------

set full_xs {}
for {set k 0} {$k < $row_units} {incr k} {
    lappend full_xs [expr {($k - ($row_units - 1) / 2.0) * $pitch_x}]
}

# The mixed row: units at pitch_x inside a segment, segment_gap between
# segments, centred like the full rows.
set cursor 0.0
set mixed_xs {}
foreach segment $mixed {
    lassign $segment name units
    if {[llength $mixed_xs] > 0} {
        set cursor [expr {$cursor + $unit_um + $segment_gap}]
    }
    set xs {}
    for {set k 0} {$k < $units} {incr k} {
        if {$k > 0} {set cursor [expr {$cursor + $pitch_x}]}
        lappend xs $cursor
    }
    lappend mixed_xs $xs
}
set shift [expr {-$cursor / 2.0}]
set mixed_xs [lmap xs $mixed_xs {lmap x $xs {expr {$x + $shift}}}]

set row_right [expr {max([lindex $full_xs end], [lindex $mixed_xs end end])}]
set strip_right [expr {$row_right + $half + $via_reach}]

# ---- Ring ------------------------------------------------------------------
# The columns stand plate_gap clear of the longest strip; the top and bottom
# rows sit one row pitch out and span the columns.

set ring_x [expr {$strip_right + $plate_gap + $half}]
set ring_y [expr {[row_y [expr {$row_count - 1}]] + $pitch_y}]
set ring_pitch [expr {2.0 * $ring_x / ($ring_row_units - 1)}]
if {$ring_pitch < $pitch_x} {
    error "cap_dac: $ring_row_units ring units cannot span [expr {2 * $ring_x}] um at $pitch_x um"
}
if {$ring_pitch > $pitch_x + 0.1} {
    error "cap_dac: $ring_row_units ring units leave gaps of [expr {$ring_pitch - $unit_um}] um"
}

# Metal3 of the ring reaches 0.5 past the dummies' outer edge, for the via3
# that takes each dummy's top plate down to its own bottom plate.
set ring_out [expr {$half + 0.5}]
set ring_in  [expr {$half + $enclosure}]

# ---- Row-end dummies ---------------------------------------------------------
# The ring's columns stand where the mixed row needs them, 4.4 um further
# out than a full row's end. end_units dummies fill that gap at each end of
# every full row: the first segment_gap past the row's end unit, as the
# next segment of the mixed row stands, the rest at pitch_x.

set end_offsets {}
for {set k 0} {$k < $end_units} {incr k} {
    lappend end_offsets [expr {$unit_um + $segment_gap + $k * $pitch_x}]
}
set end_clear [expr {$ring_x - [lindex $full_xs end] - [lindex $end_offsets end] - $unit_um}]
if {$end_clear < $unit_gap} {
    error "cap_dac: $end_units end dummies leave [format %.2f $end_clear] um to the ring"
}
if {$end_clear >= $unit_gap + $pitch_x} {
    error "cap_dac: $end_units end dummies leave room for another"
}

# ---- Mixed-row tracks --------------------------------------------------------
# The mixed row's tracks run left under the ring's bottom row, whose metal3
# (VSS) shields them from the top plate. The first sits 0.3 inside the
# ring's inner edge; segment k of the row (k > 0) takes track k - 1.
set track_pitch 0.44
set track_first [expr {-$ring_y + $ring_in - 0.3}]
set track_last  [expr {$track_first - ([llength $mixed] - 2) * $track_pitch}]
set ring_bottom [expr {min(-$ring_y - $ring_out, $track_last - 0.3)}]
set tap_y  [expr {$ring_bottom - 0.6}]
set port_y $tap_y

# ---- Bit-line buses ----------------------------------------------------------
# One vertical metal1 bus a bit line at the left edge, B9 nearest the array.

set bus_pitch 1.2
set bus_width 0.6
set bus_first [expr {-$ring_x - $ring_out - 1.0}]
array set bus_x {}
set index 0
foreach name $bit_lines {
    set bus_x($name) [expr {$bus_first - $index * $bus_pitch}]
    set bus_top($name) $port_y
    incr index
}

# A bit line's metal2 exit from its via2 to its bus.
proc exit_to_bus {name x y width} {
    global bus_x bus_top
    hwire m2 $y $x $bus_x($name) $width
    via1 $bus_x($name) $y horz
    set bus_top($name) [expr {max($bus_top($name), $y)}]
}

# ---- Top-plate spine ---------------------------------------------------------
# Vertical metal4 centred in the 1.2 um of bare gap between the full rows'
# strips and their end dummies' metal3, so that it couples to every full
# row alike. Every row's strap reaches as far past its last unit as a full
# row's does to the spine, so the mixed row's last unit sees the same
# fringe as a full row's.

set spine_width 0.5
set full_strip_right [expr {[lindex $full_xs end] + $half + $via_reach}]
set end_pad_left [expr {[lindex $full_xs end] + [lindex $end_offsets 0] - $half - $enclosure}]
set spine_x     [expr {($full_strip_right + $end_pad_left) / 2.0}]
set spine_left  [expr {$spine_x - $spine_width / 2.0}]
set spine_right [expr {$spine_x + $spine_width / 2.0}]

# ---- End dummies -------------------------------------------------------------
# Placed from the row's own end units at xs. Each side's metal3 pad runs on
# into the ring's column, and a metal4 line joins the dummies' contacts to
# the row's ring dummy, whose jumper takes their top plates to VSS.

proc end_dummies {xs y} {
    global end_offsets half enclosure ring_x
    foreach side {-1 1} end [list [lindex $xs 0] [lindex $xs end]] {
        set dummy_xs [lmap offset $end_offsets {expr {$end + $side * $offset}}]
        set pad_inner [expr {[lindex $dummy_xs 0] - $side * ($half + $enclosure)}]
        rect m3 $pad_inner [expr {$y - $half - $enclosure}] \
                [expr {$side * $ring_x}] [expr {$y + $half + $enclosure}]
        foreach x $dummy_xs {unit $x $y}
        hwire m4 $y [lindex $dummy_xs 0] [expr {$side * $ring_x}] 0.4
        foreach x $dummy_xs {unit_contact $x $y}
    }
}

# ==========================================================================
# Array rows
# ==========================================================================
# Each row: strip, units, a 0.4 um metal4 strap over its contacts to the
# spine, and its bit line's exit. A full row also gets its end dummies.

set strap 0.4
set strap_reach [expr {$spine_x - [lindex $full_xs end]}]
for {set row 0} {$row < $row_count} {incr row} {
    set y [row_y $row]
    set name [lindex $rows $row]
    if {$name ne "MIXED"} {
        set xs $full_xs
        strip $y $xs
        foreach x $xs {unit $x $y}
        set x_via [strip_via [lindex $xs 0] $y]
        exit_to_bus $name $x_via $y 0.28
        end_dummies $xs $y
        set first [lindex $xs 0]
        set units $xs
    } else {
        # Segments after the first drop to their tracks below the row, the
        # further right the segment the lower its track, so that no jog
        # crosses a track.
        set index 0
        foreach segment $mixed xs $mixed_xs {
            set name [lindex $segment 0]
            strip $y $xs
            foreach x $xs {unit $x $y}
            set x_via [strip_via [lindex $xs 0] $y]
            if {$index == 0} {
                exit_to_bus $name $x_via $y 0.28
            } else {
                set track [expr {$track_first - ($index - 1) * $track_pitch}]
                vwire m2 $x_via $y $track 0.2
                exit_to_bus $name $x_via $track 0.2
            }
            incr index
        }
        set first [lindex $mixed_xs 0 0]
        set units [concat {*}$mixed_xs]
    }
    hwire m4 $y $first [expr {[lindex $units end] + $strap_reach}] $strap
    foreach x $units {unit_contact $x $y}
}

rect m4 $spine_left [row_y 0] $spine_right [row_y [expr {$row_count - 1}]]

# ==========================================================================
# Dummy ring
# ==========================================================================
# Both plates on VSS: each dummy's contact goes out on a metal4 jumper to a
# via3 on the ring's metal3, 0.08 clear of the unit.

proc dummy {x y dx dy} {
    global half
    unit $x $y
    set reach [expr {$half + 0.24}]
    set vx [expr {$x + $dx * $reach}]
    set vy [expr {$y + $dy * $reach}]
    if {$dx != 0} {
        hwire m4 $y $x $vx 0.4
    } else {
        vwire m4 $x $y $vy 0.4
    }
    unit_contact $x $y
    via3 $vx $vy
}

# Metal3 of the ring: two columns and two rows, one polygon.
rect m3 [expr {-$ring_x - $ring_out}] $ring_bottom \
        [expr {-$ring_x + $ring_in}]  [expr {$ring_y + $ring_out}]
rect m3 [expr {$ring_x - $ring_in}]   $ring_bottom \
        [expr {$ring_x + $ring_out}]  [expr {$ring_y + $ring_out}]
rect m3 [expr {-$ring_x - $ring_out}] $ring_bottom \
        [expr {$ring_x + $ring_out}]  [expr {-$ring_y + $ring_in}]
rect m3 [expr {-$ring_x - $ring_out}] [expr {$ring_y - $ring_in}] \
        [expr {$ring_x + $ring_out}]  [expr {$ring_y + $ring_out}]

for {set row 0} {$row < $row_count} {incr row} {
    set y [row_y $row]
    dummy [expr {-$ring_x}] $y -1 0
    dummy $ring_x $y 1 0
}
for {set k 0} {$k < $ring_row_units} {incr k} {
    set x [expr {-$ring_x + $k * $ring_pitch}]
    dummy $x [expr {-$ring_y}] 0 -1
    dummy $x $ring_y 0 1
}

# ==========================================================================
# Attenuation capacitor
# ==========================================================================
# Four units beside the ring on its metal3, which is their VSS plate. Each
# is joined to the spine by one metal4 strap across it with a row of
# contacts; the strap leaves the spine between two rows, clear of the
# dummies' jumpers.

set att_left [expr {$ring_x + $half + $unit_gap}]
set att_step [expr {$attenuation_um + $unit_gap}]
set att_right [expr {$att_left + $attenuation_um}]
rect m3 [expr {$ring_x - $ring_in}] [expr {-$attenuation_count * $att_step / 2.0 - $enclosure}] \
        [expr {$att_right + $enclosure}] [expr {$attenuation_count * $att_step / 2.0 + $enclosure}]

for {set k 0} {$k < $attenuation_count} {incr k} {
    set centre [expr {($k - ($attenuation_count - 1) / 2.0) * $att_step}]
    set bottom [expr {$centre - $attenuation_um / 2.0}]
    rect mimcap $att_left $bottom $att_right [expr {$bottom + $attenuation_um}]

    # The row gap nearest the unit's centre
    set gap [expr {round($centre / $pitch_y + ($row_count - 1) / 2.0 - 0.5)}]
    set y [expr {[row_y $gap] + $pitch_y / 2.0}]
    hwire m4 $y $spine_x [expr {$att_right - 0.5}] 0.6
    for {set x [expr {$att_left + 0.5}]} {$x <= $att_right - 0.5} {set x [expr {$x + 1.0}]} {
        unit_contact $x $y
    }
}

# ==========================================================================
# Substrate
# ==========================================================================
# A row of substrate contacts under the ring's bottom edge ties the
# substrate to VSS, so that the wiring's capacitance to it lands on VSS as
# it does in the core.

rect m3 [expr {-$ring_x - $ring_out}] [expr {$tap_y - 0.4}] \
        [expr {$ring_x + $ring_out}]  $ring_bottom
tap_row psc psd [expr {-$ring_x}] $ring_x $tap_y
hwire m1 $tap_y [expr {-$ring_x}] $ring_x 0.4
for {set x [expr {-$ring_x + 1.0}]} {$x < $ring_x} {set x [expr {$x + 8.0}]} {
    via1 $x $tap_y horz
    via2 $x $tap_y
}

# ==========================================================================
# Buses and ports
# ==========================================================================

foreach name $bit_lines {
    vwire m1 $bus_x($name) $port_y $bus_top($name) $bus_width
    port_label $name m1 $bus_x($name) $port_y
}
port_label TOP m4 $spine_x [row_y [expr {$row_count - 1}]]
port_label VSS m3 [expr {$ring_pitch / 2.0}] [expr {-$ring_y - $half - 0.3}]

# ==========================================================================
# Output
# ==========================================================================

select top cell
gds write $output
quit -noprompt
