# --------------------------------------------------------------------------
# vcm_switch.tcl    Bootstrapped vcm switch layout for sky130A
# --------------------------------------------------------------------------
# Run from the project root (make layout-vcm_switch):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vcm_switch.tcl
# Coordinates are in um. The bootstrap capacitor's left edge is at x = 1;
# the devices lie to its left, their rows right-aligned at x = -1.6.

set output build/layout/vcm_switch.gds
file mkdir [file dirname $output]

source layout/draw.tcl

# ==========================================================================
# Devices
# ==========================================================================
# Each transistor is a cell made by the kit's generator with its gate
# contacts on one side and no metal1 on the gate. A device is placed by the
# x of its diffusion's right edge and the y of its diffusion's top or bottom
# edge; the procedure returns the x of the left edge.
#
# At L = 0.15 the generator alternates the gate contacts of a multi-finger
# device between top and bottom, so a poly bar is drawn across the finger
# ends on the contacted side to join every finger there.

array set strip {}
array set gate_x {}
array set gate_y {}
array set edge_y {}

proc device {name model w l nf pads right edge y} {
    global strip gate_x gate_y edge_y
    if {$pads == "top"} {
        set topc 1; set botc 0
    } else {
        set topc 0; set botc 1
    }
    set shape [kit_device $model $w $l $nf $topc $botc vcm_switch]
    dict with shape {}

    set origin_x [snapped [expr {$right - $dx2}]]
    set origin_y [place_device $name $shape $origin_x $edge $y]

    set frame  [device_frame $shape $origin_x $origin_y]
    set left   [snapped [dict get $frame left]]
    set bottom [snapped [dict get $frame bottom]]
    set top    [snapped [dict get $frame top]]
    set pitch  [dict get $frame pitch]
    set edge_y($name,bottom) $bottom
    set edge_y($name,top)    $top

    # Source and drain strips, numbered from the left, and the gates between
    set strip($name) [dict get $frame strips]
    set gate_x($name) {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [snapped [expr {$left + 0.145 + ($k + 0.5) * $pitch}]]
        set contacted [expr {$nf == 1 || $l >= 0.26 || ($k % 2) == ($pads == "top")}]
        if {$contacted} {lappend gate_x($name) $x}
    }

    set gate_y($name) [dict get $frame row_y $pads]

    if {$nf > 1 && $l < 0.26} {
        set first [expr {$left + 0.145 + 0.5 * $pitch - 0.165}]
        set last  [expr {$left + 0.145 + ($nf - 0.5) * $pitch + 0.165}]
        if {$pads == "top"} {
            rect poly $first [expr {$top + 0.09}] $last [expr {$top + 0.27}]
        } else {
            rect poly $first [expr {$bottom - 0.27}] $last [expr {$bottom - 0.09}]
        }
    }
    return $left
}

proc sd {name index} {
    global strip
    return [lindex $strip($name) $index]
}

proc gx {name {index 0}} {
    global gate_x
    return [lindex $gate_x($name) $index]
}

proc pad {name} {
    global gate_y
    return $gate_y($name)
}

proc top_of {name} {
    global edge_y
    return $edge_y($name,top)
}

proc bottom_of {name} {
    global edge_y
    return $edge_y($name,bottom)
}

# ---- Channel connections -----------------------------------------------------
# Tracks run in metal1 across a channel, gates reach them in local
# interconnect and sources and drains in metal2.

proc track {y x1 x2} {
    hwire m1 $y $x1 $x2 0.2
}

# Gate pad to a track, or to the facing pad, with a contact on the track.
proc gate_to {x from to track_y} {
    vwire li $x $from $to 0.17
    mcon $x $track_y
}

# Strip at (x, from) to a track at y.
proc strip_to {x from y} {
    via1 $x $from
    via1 $x $y horz
    vwire m2 $x $from $y 0.26
}

# Strip to metal3.
proc strip_up {x y} {
    via1 $x $y
    via2 $x $y
}

# ==========================================================================
# Floorplan
# ==========================================================================

snap internal
cellname create vcm_switch
load vcm_switch

set row_right   -1.6
set cell_left  -19.6

# ---- Rows and channels, from the bottom --------------------------------------
set t_rail      0.0
set rd_top      4.2
set track_n     5.1
set track_g     5.6
set track_vdd   6.1
set rc_bottom   6.7
set rc_top     10.7
set track_vcm  11.3
set track_top  11.8
set track_gm   12.3
set track_onl  12.8
set vss_rail   13.6
set rn_top     16.5
set track_on   17.3
set track_onb  17.8
set track_onl2 18.3
set track_onla 18.8
set track_onlb 19.3
set track_dis  19.8
set rp_bottom  20.5
set vdd_rail   24.2

# ---- Vertical wires ------------------------------------------------------------
set vdd_x     -19.2
set onl_x      -5.17
set t_stack_x  -1.0

# ---- Bootstrap capacitor -------------------------------------------------------
# The generator's capm sits 0.73 left of the cell's centre, which keeps its
# bottom-plate contacts on the right.
set cap_left     1.0
set cap_bottom   0.3
set cap_size    24.0
set cap_origin_x [expr {$cap_left + $cap_size / 2.0 + 0.73}]
set cap_origin_y [expr {$cap_bottom + $cap_size / 2.0}]

# ==========================================================================
# Switch row
# ==========================================================================
# Gates of the switch and of MB2 face the boost channel below; MNB's faces
# the channel above. Drawn right to left from the capacitor.

set x $row_right
set x [device xmnb nfet_01v8 1 0.15 1 top $x top $rc_top]
set x [device xmb2 nfet_01v8 4 0.15 1 bottom [expr {$x - 0.6}] bottom $rc_bottom]
# two 4 um fingers, drain on TOP shared between them
set x [device xsw  nfet_01v8 4 0.15 2 bottom [expr {$x - 0.6}] bottom $rc_bottom]
set x [device xmg2 nfet_01v8 4 0.15 4 bottom [expr {$x - 0.6}] bottom $rc_bottom]

# ==========================================================================
# Boost row, in its own well on T
# ==========================================================================
# Each device sits under the switch-row device whose gate net it shares, so
# that one vertical joins them: MT under MB2 (G), MN under the switch (G),
# MTG's drain under a drain strip of MG2 (G).

device xmt  pfet_01v8_hvt 0.84 0.15 1 top [expr {[gx xmb2] + 0.365}] top $rd_top
device xmn  pfet_01v8     0.42 0.15 1 top [expr {[gx xsw] + 0.365}] top $rd_top
device xmtg pfet_01v8     3.4  0.15 1 top [expr {[sd xmg2 3] + 0.585}] top $rd_top

# ==========================================================================
# Logic row, NMOS
# ==========================================================================

set x $row_right
set x [device xmb1 nfet_01v8 2    0.15 6 top $x top $rn_top]
set x [device xdna nfet_01v8 2    0.15 1 top [expr {$x - 0.8}] top $rn_top]
set x [device xdnb nfet_01v8 2    0.15 1 top [expr {$x - 0.9}] top $rn_top]
set x [device xmg1 nfet_01v8 2    0.15 4 top [expr {$x - 0.9}] top $rn_top]
set x [device xinn nfet_01v8 0.42 0.6  1 top [expr {$x - 0.9}] top $rn_top]
set x [device xiln nfet_01v8 0.42 0.15 1 top [expr {$x - 1.0}] top $rn_top]
set x [device xian nfet_01v8 0.42 0.5  1 top [expr {$x - 0.9}] top $rn_top]
set x [device xibn nfet_01v8 0.42 0.5  1 top [expr {$x - 0.9}] top $rn_top]

# ==========================================================================
# Logic row, PMOS
# ==========================================================================
# Each PMOS takes the x of its NMOS's gate, so that one vertical in local
# interconnect carries the gate across the channel.

foreach {name model w l nf partner half} {
    xinp pfet_01v8_hvt 3    0.15 2 xinn 0.865
    xilp pfet_01v8     0.84 0.15 1 xiln 0.365
    xiap pfet_01v8     0.42 0.5  1 xian 0.54
    xibp pfet_01v8     0.42 0.5  1 xibn 0.54
    xdpb pfet_01v8_hvt 2    0.15 1 xdnb 0.365
    xdpa pfet_01v8_hvt 3    0.15 1 xdna 0.365
} {
    device $name $model $w $l $nf bottom [expr {[gx $partner] + $half}] bottom $rp_bottom
}

# ==========================================================================
# Wells, taps and supplies
# ==========================================================================

# ---- T well ----------------------------------------------------------------
# Only the three PMOS with their bodies on T, so that the well adds as
# little as possible to the boosted node.
set t_well_left  [expr {[sd xmtg 0] - 0.7}]
set t_well_right [expr {[sd xmt 1] + 0.7}]
rect nwell $t_well_left [expr {$t_rail - 0.45}] $t_well_right [expr {$rd_top + 0.65}]
tap_row nsc nsd [expr {$t_well_left + 0.45}] [expr {$t_well_right - 0.45}] $t_rail
hwire m1 $t_rail [expr {$t_well_left + 0.35}] $t_stack_x 0.4

# ---- VDD well and rail -----------------------------------------------------
rect nwell [expr {$cell_left + 0.6}] [expr {$rp_bottom - 0.6}] [expr {$row_right + 0.2}] [expr {$vdd_rail + 0.45}]
tap_row nsc nsd [expr {$cell_left + 1.0}] [expr {$row_right - 0.3}] $vdd_rail
hwire m1 $vdd_rail [expr {$cell_left + 0.2}] $row_right 0.4

# ---- VSS rail ----------------------------------------------------------------
tap_row psc psd [expr {$cell_left + 1.0}] [expr {$row_right - 0.3}] $vss_rail
hwire m1 $vss_rail [expr {$cell_left + 0.2}] $row_right 0.4

# ---- VDD down the left edge to the boost channel -------------------------------
via1 $vdd_x $vdd_rail horz
via1 $vdd_x $track_vdd horz
vwire m2 $vdd_x $track_vdd $vdd_rail 0.4

# ==========================================================================
# Boost channel: VDD, G and N
# ==========================================================================

track $track_vdd $vdd_x [sd xmt 0]
track $track_g   [sd xmg2 1] [gx xmb2]
track $track_n   [gx xmtg] [sd xmnb 1]

# MG2's gate on VDD, MT's drain on VDD
gate_to [gx xmg2] [pad xmg2] $track_vdd $track_vdd
strip_to [sd xmt 0] [expr {$rd_top - 0.2}] $track_vdd

# G: both MG2 drains, MTG's drain, the switch and MB2 gates with the MN and
# MT gates under them
strip_to [sd xmg2 1] [expr {$rc_bottom + 0.2}] $track_g
via1 [sd xmg2 3] [expr {$rc_bottom + 0.2}]
via1 [sd xmtg 0] [expr {$rd_top - 0.2}]
via1 [sd xmg2 3] $track_g horz
vwire m2 [sd xmg2 3] [expr {$rd_top - 0.2}] [expr {$rc_bottom + 0.2}] 0.26
gate_to [gx xsw]  [pad xmn] [pad xsw]  $track_g
gate_to [gx xmb2] [pad xmt] [pad xmb2] $track_g

# N: MTG's gate, MN's drain, MNB's drain
gate_to [gx xmtg] [pad xmtg] $track_n $track_n
strip_to [sd xmn 1] [expr {$rd_top - 0.2}] $track_n
strip_to [sd xmnb 1] [expr {[bottom_of xmnb] + 0.2}] $track_n

# T: every source in the T well down to the tap rail
foreach {device index} {xmtg 1 xmn 0 xmt 1} {
    vwire m1 [sd $device $index] $t_rail [expr {[top_of $device] - 0.2}] 0.23
}

# ==========================================================================
# Switch channel: VCM, TOP, GM and ONL
# ==========================================================================

set vcm_strips [list [sd xsw 0] [sd xsw 2] [sd xmb2 0]]
track $track_vcm [sd xsw 0] [sd xmb2 0]
foreach x $vcm_strips {
    strip_to $x [expr {$rc_top - 0.2}] $track_vcm
}
track $track_top [expr {[sd xsw 1] - 0.4}] [sd xsw 1]
strip_to [sd xsw 1] [expr {$rc_top - 0.2}] $track_top

# GM: MG2's sources up, MG1's drains down across the VSS rail
track $track_gm [sd xmg1 1] [sd xmg2 4]
foreach index {0 2 4} {
    strip_to [sd xmg2 $index] [expr {$rc_top - 0.2}] $track_gm
}
foreach index {1 3} {
    strip_to [sd xmg1 $index] [expr {[bottom_of xmg1] + 0.2}] $track_gm
}

# ONL to MNB's gate
track $track_onl $onl_x [gx xmnb]
gate_to [gx xmnb] [pad xmnb] $track_onl $track_onl

# ==========================================================================
# Logic channel
# ==========================================================================

# ---- Gates across the channel ------------------------------------------------
foreach {nmos pmos track_y} [list \
        xinn xinp $track_on \
        xiln xilp $track_onb \
        xian xiap $track_onl2 \
        xibn xibp $track_onla \
        xdnb xdpb $track_onlb \
        xdna xdpa $track_on] {
    gate_to [gx $nmos] [pad $nmos] [pad $pmos] $track_y
}
gate_to [gx xmg1] [pad xmg1] $track_onb $track_onb
gate_to [gx xmb1] [pad xmb1] $track_dis $track_dis

# ---- Tracks --------------------------------------------------------------------
track $track_on   [gx xinn] [gx xdna]
track $track_onb  [gx xiln] [gx xmg1]
track $track_onl2 [gx xian] $onl_x
track $track_onla [gx xibn] [sd xian 1]
track $track_onlb [gx xibn] [gx xdnb]
track $track_dis  [sd xdpb 1] [gx xmb1]

# ---- Outputs -------------------------------------------------------------------
foreach {nmos pmos track_y} [list \
        xiln xilp $track_onl2 \
        xian xiap $track_onla \
        xibn xibp $track_onlb \
        xdna xdpa $track_dis] {
    set x [sd $nmos 1]
    via1 $x [expr {$rn_top - 0.2}]
    via1 $x [expr {$rp_bottom + 0.2}]
    via1 $x $track_y horz
    vwire m2 $x [expr {$rn_top - 0.2}] [expr {$rp_bottom + 0.2}] 0.26
}
strip_to [sd xinn 1] [expr {$rn_top - 0.2}] $track_onb
strip_to [sd xinp 1] [expr {$rp_bottom + 0.2}] $track_onb
strip_to [sd xdpb 1] [expr {$rp_bottom + 0.2}] $track_dis

# ONL down to the switch channel, between the NAND and MB1
via1 $onl_x $track_onl2 horz
via1 $onl_x $track_onl horz
vwire m2 $onl_x $track_onl $track_onl2 0.26

# ---- NAND series node ------------------------------------------------------------
set dm_y [expr {[bottom_of xdna] - 0.35}]
hwire m1 $dm_y [sd xdnb 1] [sd xdna 0] 0.2
foreach x [list [sd xdnb 1] [sd xdna 0]] {
    vwire m1 $x $dm_y [expr {[bottom_of xdna] + 0.2}] 0.23
}

# ---- Sources to the rails --------------------------------------------------------
set n_sources {xinn 0 xiln 0 xian 0 xibn 0 xdnb 0 xmg1 0 xmg1 2 xmg1 4
               xmb1 0 xmb1 2 xmb1 4 xmb1 6}
foreach {device index} $n_sources {
    vwire m1 [sd $device $index] $vss_rail [expr {[bottom_of $device] + 0.2}] 0.23
}
set p_sources {xinp 0 xinp 2 xilp 0 xiap 0 xibp 0 xdpb 0 xdpa 0}
foreach {device index} $p_sources {
    vwire m1 [sd $device $index] [expr {[top_of $device] - 0.2}] $vdd_rail 0.23
}

# ==========================================================================
# Bootstrap capacitor
# ==========================================================================
# B is the bottom plate on metal3, T the top plate on metal4. The plate's
# metal3 reaches left over the devices on B, which take it through stacked
# vias. T comes up from its tap rail at the capacitor's lower left corner,
# more than the 1.34 um of capm.11 from the capacitor.

set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size]
box values ${cap_origin_x}um ${cap_origin_y}um ${cap_origin_x}um ${cap_origin_y}um
getcell $cap child 0 0
identify xcb

set b_left [expr {[sd xmb1 1] - 0.3}]
rect m3 $b_left [expr {$rc_top - 0.8}] [expr {$cap_left + 0.2}] [expr {$rn_top - 0.6}]
foreach x [list [sd xmb2 1] [sd xmnb 0]] {
    strip_up $x [expr {$rc_top - 0.5}]
}
foreach index {1 3 5} {
    strip_up [sd xmb1 $index] [expr {$rn_top - 1.0}]
}

stack $t_stack_x $t_rail m1 m4
centred $t_stack_x $t_rail 0.5 0.5
paint m3
hwire m4 $t_rail $t_stack_x [expr {$cap_left + 1.0}] 0.5
rect m4 [expr {$cap_left + 0.195}] [expr {$t_rail - 0.25}] [expr {$cap_left + 1.5}] [expr {$cap_bottom + 1.0}]

# ==========================================================================
# Ports
# ==========================================================================

port_label TOP m1 [expr {[sd xsw 1] - 0.25}] $track_top
port_label VCM m1 [sd xmb2 0] $track_vcm
port_label ON  m1 [expr {([gx xinn] + [gx xmg1]) / 2.0}] $track_on
port_label VDD m1 [expr {$cell_left + 0.4}] $vdd_rail
port_label VSS m1 [expr {$cell_left + 0.4}] $vss_rail

# ==========================================================================
# Output
# ==========================================================================

select top cell
gds write $output
quit -noprompt
