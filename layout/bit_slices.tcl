# --------------------------------------------------------------------------
# bit_slices.tcl    Sample switches and bottom-plate drivers, one side
# --------------------------------------------------------------------------
# Run from the project root (make layout-bit_slices):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bit_slices.tcl
# Coordinates are in um, origin at the lower left. The bit lines leave at the
# top edge, BD on the left and B9 on the right, in the order of the DAC's
# bit-line buses.

set output build/layout/bit_slices.gds
file mkdir [file dirname $output]

source layout/draw.tcl

# ==========================================================================
# Sizes
# ==========================================================================
# The widths follow the rules of the sample_switch and dac_driver netlists.
# A device wider than its band's finger height is split into equal fingers,
# each rounded to 10 nm so that its edges stay on the grid.

set slices {BD 1 B0 1 B1 2 B2 4 B3 8 B4 16 B5 32 B6 64 B7 128 B8 256 B9 512}

proc weighted {factor weight} {
    return [expr {max(0.42, $factor * $weight)}]
}

proc fingers {width height} {
    set count [expr {int(ceil($width / $height - 1e-6))}]
    set each  [expr {round($width / $count * 100.0) / 100.0}]
    return [list $count $each]
}

# Finger heights of the four bands, set by the B9 slice
set finger_sp 4.1
set finger_sn 4.1
set finger_dn 2.56
set finger_dp 3.6

# ==========================================================================
# Floorplan
# ==========================================================================
# Four bands of devices, each with its gate contacts towards the gap that
# carries its gate nets:
#   sp  sample switch PMOS and gate inverter PMOS, n-well on VDD
#   sn  sample switch NMOS and gate inverter NMOS
#   dn  driver NMOS, fast and base pairs
#   dp  driver PMOS, fast and base pairs, n-well on VREF

set y_vref     0.7
set y_dp_top   5.2
set y_fastb    6.0
set y_enb      6.6
set y_d        7.2
set y_fast     7.8
set y_en       8.4
set y_dn_base  9.2
set y_vss      12.8
set y_sn_top   17.7
set y_sample   18.6
set y_onb      19.2
set y_vin      19.8
set y_sp_base  20.7
set y_sp_out   25.5
set y_vdd      26.6
set y_top      27.4

# Rails inside the bands
set y_dn_mid   [expr {$y_dn_base + 0.21}]
set y_dn_out   [expr {$y_dn_base + 1.0}]
set y_dp_mid   [expr {$y_dp_top - 0.21}]
set y_dp_out   [expr {$y_dp_top - 1.1}]
set y_sn_out   [expr {$y_sn_top - 0.6}]

set gap        0.75                 ;# between devices, room for the gate ring
set gap_vt     1.2                  ;# between devices of different threshold
set ring_reach 0.3                  ;# gate ring, left of the diffusion
set track      0.3                  ;# control tracks on metal2

# ==========================================================================
# Devices
# ==========================================================================
# Each transistor is a cell from the kit's generator without metal on its
# gates. Short-channel devices of several fingers get their gate contacts
# at both ends, alternately; a ring of local interconnect at the left end
# joins the two rows.

snap internal
cellname create bit_slices

proc make_device {model w l nf facing} {
    if {$nf > 1 && $l < 0.3} {
        set topc 1; set botc 1; set rows {top bottom}
    } elseif {$facing == "top"} {
        set topc 1; set botc 0; set rows {top}
    } else {
        set topc 0; set botc 1; set rows {bottom}
    }
    set shape [kit_device $model $w $l $nf $topc $botc bit_slices]
    return [dict merge $shape [dict create rows $rows facing $facing]]
}

proc width_of {device} {
    return [expr {[dict get $device dx2] - [dict get $device dx1]}]
}

# Places a device with its diffusion's left edge at x and its top or bottom
# edge at y, and records its source and drain strips and gate rows.
proc place {name device x edge y} {
    set origin_x [snapped [expr {$x - [dict get $device dx1]}]]
    set origin_y [place_device $name $device $origin_x $edge $y]
    set frame [device_frame $device $origin_x $origin_y]
    return [dict merge $frame [dict create \
        rows [dict get $device rows] facing [dict get $device facing] \
        ring [snapped [expr {[dict get $frame left] - $::ring_reach}]]]]
}

# Strips of one parity: even (the outer ones and every second) or odd.
proc strips_of {placed parity} {
    set chosen {}
    set index 0
    foreach x [dict get $placed strips] {
        if {($index % 2 == 0) == ($parity == "even")} {lappend chosen $x}
        incr index
    }
    return $chosen
}

# ---- Gates -----------------------------------------------------------------
# Rows of local interconnect over the gate contacts reach the ring at the
# left end, where a contact takes the gate up to metal1 on the row that
# faces the device's gap. The metal1 wire then runs to its track.

proc gate {placed track_y} {
    set ring [dict get $placed ring]
    set far  [expr {[lindex [dict get $placed strips] end] - 0.2}]
    set rows {}
    foreach row [dict get $placed rows] {
        set y [dict get $placed row_y $row]
        hwire li $y $ring $far 0.17
        lappend rows $y
    }
    if {[llength $rows] == 2} {
        vwire li $ring {*}$rows 0.17
    }
    set y [dict get $placed row_y [dict get $placed facing]]
    mcon $ring $y
    vwire m1 $ring $y $track_y 0.2
    via1 $ring $track_y
}

# ---- Sources and drains ----------------------------------------------------

# Strips of one parity extended on metal1 from the diffusion to y; with a
# via, onto metal2 there.
proc reach {placed parity y {via 1}} {
    set edge [expr {$y > [dict get $placed top] ? [dict get $placed top] : [dict get $placed bottom]}]
    foreach x [strips_of $placed $parity] {
        if {$y > [dict get $placed top] || $y < [dict get $placed bottom]} {
            vwire m1 $x $edge $y 0.23
        }
        if {$via} {via1 $x $y}
    }
}

# Metal2 rail at y over the strips of one parity, reaching from x1 to x2.
proc rail {placed parity y width {x1 ""} {x2 ""}} {
    reach $placed $parity $y
    set xs [strips_of $placed $parity]
    if {$x1 eq ""} {set x1 [lindex $xs 0]}
    if {$x2 eq ""} {set x2 [lindex $xs end]}
    hwire m2 $y [expr {min($x1, [lindex $xs 0])}] [expr {max($x2, [lindex $xs end])}] $width
}

# ==========================================================================
# Slices
# ==========================================================================
# Bands, left to right inside a slice:
#   sp  inverter PMOS, switch PMOS        sn  inverter NMOS, switch NMOS
#   dn  fast enable, fast input, base input, base enable (dp the same)
# The mid nodes of each stacked pair and the bit line join on metal2 rails
# over the devices, and the bit line rises on a metal3 trunk to the top edge.

load bit_slices
set x 0.0
array set port_x {}

foreach {name weight} $slices {
    set lower [string tolower $name]
    set start [expr {$x + 0.55}]

    # ---- Sizes of this slice -----------------------------------------------
    set w_sn [weighted 0.024 $weight]
    set w_sp [weighted 0.064 $weight]
    set w_in [expr {max(0.42, $w_sp / 8.0)}]
    set w_ip [expr {2.0 * $w_in}]
    set w_pf [weighted 0.028 $weight]
    set w_nf [weighted 0.010 $weight]
    set w_pb [weighted 0.004 $weight]
    set w_nb [weighted 0.0016 $weight]

    # ---- Sample switch and gate inverter -----------------------------------
    lassign [fingers $w_ip $finger_sp] nf wf
    set inv_p [make_device pfet_01v8_hvt $wf 0.15 $nf bottom]
    lassign [fingers $w_sp $finger_sp] nf wf
    set sw_p  [make_device pfet_01v8_lvt $wf 0.35 $nf bottom]
    lassign [fingers $w_in $finger_sn] nf wf
    set inv_n [make_device nfet_01v8 $wf 0.15 $nf top]
    lassign [fingers $w_sn $finger_sn] nf wf
    set sw_n  [make_device nfet_01v8_lvt $wf 0.15 $nf top]

    set sw_left [expr {$start + [width_of $inv_p] + $gap_vt}]
    set inv_p [place x${lower}_invp $inv_p $start   bottom $y_sp_base]
    set sw_p  [place x${lower}_swp  $sw_p  $sw_left bottom $y_sp_base]
    set inv_n [place x${lower}_invn $inv_n $start   top    $y_sn_top]
    set sw_n  [place x${lower}_swn  $sw_n  $sw_left top    $y_sn_top]

    # ---- Driver pairs ------------------------------------------------------
    set pairs {}
    foreach {role w_p w_n} [list fasten $w_pf $w_nf fastin $w_pf $w_nf \
                                 basein $w_pb $w_nb baseen $w_pb $w_nb] {
        lassign [fingers $w_p $finger_dp] nf wf
        set p [make_device pfet_01v8 $wf 0.15 $nf top]
        lassign [fingers $w_n $finger_dn] nf wf
        set n [make_device nfet_01v8 $wf 0.15 $nf bottom]
        lappend pairs $role $p $n
    }
    set cursor $start
    array unset drv
    foreach {role p n} $pairs {
        set drv(p,$role) [place x${lower}_p$role $p $cursor top    $y_dp_top]
        set drv(n,$role) [place x${lower}_n$role $n $cursor bottom $y_dn_base]
        set cursor [expr {$cursor + max([width_of $p], [width_of $n]) + $gap}]
    }
    set slice_right [expr {max([dict get $sw_p right], [dict get $sw_n right], $cursor - $gap)}]

    # ---- Gates -------------------------------------------------------------
    gate $inv_p $y_sample
    gate $inv_n $y_sample
    gate $sw_n  $y_sample
    gate $sw_p  $y_onb
    gate $drv(p,fasten) $y_fastb
    gate $drv(p,baseen) $y_enb
    gate $drv(n,fasten) $y_fast
    gate $drv(n,baseen) $y_en
    foreach band {p n} {
        gate $drv($band,fastin) $y_d
        gate $drv($band,basein) $y_d
    }

    # ---- Sample switch and inverter wiring ---------------------------------
    reach $sw_p  even $y_vin
    reach $sw_n  even $y_vin

    # The two switches' VIN vias fall as close as 0.36 um apart, so a strap
    # of the vias' height fills the notches between them on both metals.
    set xs [lsort -real [concat [strips_of $sw_p even] [strips_of $sw_n even]]]
    hwire m1 $y_vin [lindex $xs 0] [lindex $xs end] 0.36
    hwire m2 $y_vin [lindex $xs 0] [lindex $xs end] 0.36
    reach $inv_p even $y_vdd 0
    reach $inv_p odd  $y_onb
    reach $inv_n odd  $y_onb
    reach $inv_n even $y_vss 0
    hwire m2 $y_onb [lindex [dict get $inv_n strips] 1] [dict get $sw_p ring] $track

    # ---- Driver wiring -----------------------------------------------------
    reach $drv(p,fasten) even $y_vref 0
    reach $drv(p,baseen) even $y_vref 0
    reach $drv(n,fasten) even $y_vss 0
    reach $drv(n,baseen) even $y_vss 0
    foreach {band y_mid} [list p $y_dp_mid n $y_dn_mid] {
        rail $drv($band,fasten) odd  $y_mid 0.3 "" [lindex [strips_of $drv($band,fastin) even] end]
        reach $drv($band,fastin) even $y_mid
        rail $drv($band,baseen) odd  $y_mid 0.3 [lindex [strips_of $drv($band,basein) even] 0] ""
        reach $drv($band,basein) even $y_mid
    }

    # ---- Bit line ----------------------------------------------------------
    # B9 carries about 1.5 mA in fast mode, so its rails and trunk are wide
    # and each rail takes two vias to the trunk. B8 is sized between.
    switch $name {
        B9      {set out_rail 0.8; set trunk 1.2}
        B8      {set out_rail 0.5; set trunk 0.8}
        default {set out_rail 0.3; set trunk 0.4}
    }
    set fast_right [expr {max([dict get $drv(p,fastin) right], [dict get $drv(n,fastin) right])}]
    set base_left  [expr {min([dict get $drv(p,basein) left], [dict get $drv(n,basein) left])}]
    set trunk_x [snapped [expr {($fast_right + $base_left) / 2.0}]]

    foreach band {p n} {
        set y [expr {$band == "p" ? $y_dp_out : $y_dn_out}]
        reach $drv($band,fastin) odd $y
        reach $drv($band,basein) odd $y
        set xs [concat [strips_of $drv($band,fastin) odd] [strips_of $drv($band,basein) odd]]
        hwire m2 $y [lindex $xs 0] [lindex $xs end] $out_rail
    }
    rail $sw_n odd $y_sn_out $out_rail $trunk_x $trunk_x
    rail $sw_p odd $y_sp_out $out_rail $trunk_x $trunk_x

    vwire m3 $trunk_x $y_dp_out [expr {$y_top - $trunk / 2.0}] $trunk
    set vias [expr {$trunk >= 1.0 ? [list -0.25 0.25] : [list 0]}]
    foreach y [list $y_dp_out $y_dn_out $y_sn_out $y_sp_out] {
        foreach dx $vias {via2 [expr {$trunk_x + $dx}] $y}
    }
    set port_x($name) $trunk_x

    # ---- Driver input ------------------------------------------------------
    # D leaves at the bottom edge on metal3. The dummy's driver input is tied
    # to VDD instead, on the rail at the top.
    set d_x [snapped [expr {([dict get $drv(p,fasten) left] + [dict get $drv(p,fasten) right]) / 2.0}]]
    hwire m2 $y_d $d_x [dict get $drv(p,basein) ring] $track
    via2 $d_x $y_d
    if {$name eq "BD"} {
        vwire m3 $d_x $y_d $y_vdd 0.3
        via2 $d_x $y_vdd
        via1 $d_x $y_vdd horz
    } else {
        vwire m3 $d_x 0.15 $y_d 0.3
        set port_x(D[string range $name 1 end]) $d_x
    }

    set x [expr {$slice_right + 0.65}]
}
set x_end $x

# ==========================================================================
# Wells, taps and rails
# ==========================================================================

rect nwell 0 [expr {$y_sp_base - 0.6}] $x_end $y_top
rect nwell 0 0 $x_end [expr {$y_dp_top + 0.6}]

tap_row nsc nsd 0.6 [expr {$x_end - 0.6}] $y_vdd
tap_row psc psd 0.6 [expr {$x_end - 0.6}] $y_vss
tap_row nsc nsd 0.6 [expr {$x_end - 0.6}] $y_vref
hwire m1 $y_vdd  0.4 [expr {$x_end - 0.4}] 0.8
hwire m1 $y_vss  0.5 [expr {$x_end - 0.5}] 1.0
hwire m1 $y_vref 0.5 [expr {$x_end - 0.5}] 1.0

# VREF carries every driver's current, so metal2 doubles its rail.
hwire m2 $y_vref 0.5 [expr {$x_end - 0.5}] 1.0
for {set xv 1.0} {$xv < $x_end - 0.6} {set xv [expr {$xv + 3.0}]} {
    via1 $xv [expr {$y_vref - 0.2}] horz
    via1 $xv [expr {$y_vref + 0.2}] horz
}

# ---- Control tracks --------------------------------------------------------

foreach y [list $y_fastb $y_enb $y_fast $y_en $y_sample $y_vin] {
    hwire m2 $y 0.3 [expr {$x_end - 0.3}] $track
}

# ==========================================================================
# Ports
# ==========================================================================

foreach {name layer y} [list \
        VIN m2 $y_vin SAMPLE_ON m2 $y_sample EN m2 $y_en ENB m2 $y_enb \
        FAST m2 $y_fast FASTB m2 $y_fastb VDD m1 $y_vdd VSS m1 $y_vss VREF m1 $y_vref] {
    port_label $name $layer 0.5 $y
}
foreach {name weight} $slices {
    port_label $name m3 $port_x($name) [expr {$y_top - 0.2}]
    if {$name ne "BD"} {
        set bit D[string range $name 1 end]
        port_label $bit m3 $port_x($bit) 0.2
    }
}

# ==========================================================================
# Output
# ==========================================================================

select top cell
gds write $output
quit -noprompt
