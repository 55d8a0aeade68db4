# --------------------------------------------------------------------------
# comparator.tcl    StrongARM comparator layout for sky130A
# --------------------------------------------------------------------------
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Coordinates are in um. The axis of symmetry of the pair and latch is x = 0.

set output build/layout/comparator.gds
file mkdir [file dirname $output]

# ==========================================================================
# Drawing helpers
# ==========================================================================

source layout/draw.tcl

# ==========================================================================
# Devices
# ==========================================================================
# Each transistor is a cell made by the kit's generator with its gate
# contacts on one side only and no metal1 on the gate, so that gates are
# joined in local interconnect and metal1 stays free for tracks. A device
# is placed by its centre x and by the y of one edge of its diffusion.

array set strip {}
array set gate_y {}

proc device {name model w l pads x edge y} {
    global strip gate_y
    if {$pads == "top"} {
        set topc 1; set botc 0
    } else {
        set topc 0; set botc 1
    }
    set shape [kit_device $model $w $l 1 $topc $botc comparator]
    dict with shape {}

    set origin_x [snapped [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set origin_y [place_device $name $shape $origin_x $edge $y]

    set frame [device_frame $shape $origin_x $origin_y]
    lassign [dict get $frame strips] strip($name,L) strip($name,R)
    set gate_y($name) [dict get $frame row_y $pads]
}

proc sd {name side} {
    global strip
    return $strip($name,$side)
}

proc pad {name} {
    global gate_y
    return $gate_y($name)
}

# ---- Logic channels --------------------------------------------------------
# A channel runs between a row of PMOS and a row of NMOS whose gates face it.
# Gates cross it in local interconnect, drains reach it in metal2 and the
# tracks run in metal1.

# Drain at x into a track, from the PMOS (p), the NMOS (n) or both.
proc output {x from track p_via n_via} {
    set ends [list $track]
    if {$from != "n"} {via1 $x $p_via; lappend ends $p_via}
    if {$from != "p"} {via1 $x $n_via; lappend ends $n_via}
    via1 $x $track
    vwire m2 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.14
}

proc track {y x1 x2 gates} {
    hwire m1 $y $x1 $x2 0.14
    foreach x $gates {mcon $x $y}
}

# ==========================================================================
# Floorplan
# ==========================================================================

# The kit's contact procedures read the box in internal units.
snap internal
cellname create comparator
load comparator

set cell_left      -6.2
set cell_right      6.2
set vss_top        30.9

# ---- Clock gate and tail rows ----------------------------------------------
set tail_bottom     0.8
set xtail_x         3.6
set gate_n_top      1.64
set gate_p_bottom   3.72
set gate_track_a    2.4
set gate_track_b    2.9
set gate_vdd        5.85

# ---- Pair, latch and reset rows --------------------------------------------
set pair_centre    12.0
set latch_n_bottom 18.5
set latch_p_bottom 22.6
set vdd_rail       24.65
set track_xn       21.28
set track_xp       21.78
set track_en       22.28

# ---- Isolation inverters and SR latch --------------------------------------
set logic_p_top    26.9
set logic_n_bottom 29.5
set track_a        27.72
set track_b        28.22
set track_c        28.72

# ---- Vertical wires --------------------------------------------------------
set trunk_pair      4.1
set input_side      5.3
set input_top      17.95
set inp_cross       6.0
set inn_cross       5.3
set en_rise         6.65
set en_drop         3.34
set latch_jog       2.45
set xn_balance      0.45
set strap_x         5.55

# ---- Tail ------------------------------------------------------------------
device xtailf  nfet_01v8 2    0.15 top 0.22 bottom $tail_bottom
device xtailsw nfet_01v8 4    0.15 top 1.6  bottom $tail_bottom
device xtail   nfet_01v8 0.42 2    top $xtail_x bottom $tail_bottom

# ---- Clock gate ------------------------------------------------------------
# NMOS below the channel, PMOS above it.
set gate_columns {
    -5.35  xfirep  pfet_01v8     0.84  xfiren  nfet_01v8 0.42
    -4.3   xgatep1 pfet_01v8     1.5   xgaten2 nfet_01v8 0.42
    -3.25  xgatep2 pfet_01v8     1.5   xgaten1 nfet_01v8 0.42
    -2.2   xbufp1  pfet_01v8     1.26  xbufn1  nfet_01v8 0.64
    -1.15  xbufp2  pfet_01v8_hvt 1.68  xbufn2  nfet_01v8 0.84
}
foreach {x pname pmodel pw nname nmodel nw} $gate_columns {
    device $pname $pmodel $pw 0.15 bottom $x bottom $gate_p_bottom
    device $nname $nmodel $nw 0.15 top    $x top    $gate_n_top
    vwire li $x [pad $nname] [pad $pname] 0.17
}

# ---- Input pair ------------------------------------------------------------
# Two rows of two 4 um fingers, A B over B A, so each side of the pair has
# its centroid on the axis in x and in y. A dummy finger on its own
# diffusion closes each end of each row, with every terminal on VSS.
set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 1.5 nf 2 m 2 guard 0 viagate 0]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 1.5 nf 1 m 2 guard 0 viagate 0]
set dummy_x 3.245
foreach {name cell x} [list xpair $pair 0 xdummyl $dummy -$dummy_x xdummyr $dummy $dummy_x] {
    box values ${x}um ${pair_centre}um ${x}um ${pair_centre}um
    getcell $cell child 0 0
    identify $name
}

# Offsets of the generated quad from its centre.
set finger_pitch 1.79
set row_top_y    [expr {$pair_centre + 2.545}]
set row_bottom_y [expr {$pair_centre - 2.545}]
set row_half     2.0
set pad_top      [expr {$pair_centre + 4.82}]
set pad_bottom   [expr {$pair_centre - 4.82}]
set ring_top     [expr {$pair_centre + 5.33}]
set ring_bottom  [expr {$pair_centre - 5.33}]
set ring_side    4.67
set finger_x     [expr {$finger_pitch / 2.0}]
set drain_x      $finger_pitch

box_um -$ring_side $ring_bottom $ring_side $ring_top
sky130::subconn_guard_draw

# ---- Latch and reset -------------------------------------------------------
device xlatn1 nfet_01v8 2    0.3  top    -1.6  bottom $latch_n_bottom
device xlatn2 nfet_01v8 2    0.3  top     1.6  bottom $latch_n_bottom
device xrstdn pfet_01v8 0.42 0.15 bottom -3.88 bottom $latch_p_bottom
device xrstxn pfet_01v8 0.42 0.15 bottom -2.8  bottom $latch_p_bottom
device xlatp1 pfet_01v8 1.5  0.3  bottom -1.6  bottom $latch_p_bottom
device xlatp2 pfet_01v8 1.5  0.3  bottom  1.6  bottom $latch_p_bottom
device xrstxp pfet_01v8 0.42 0.15 bottom  2.8  bottom $latch_p_bottom
device xrstdp pfet_01v8 0.42 0.15 bottom  3.88 bottom $latch_p_bottom

# ---- Isolation inverters and SR latch --------------------------------------
# Mirrored about the axis, SR latch in the middle: PMOS below the channel,
# NMOS above it.
set logic_columns {
    -4.35  xi2pn  pfet_01v8     0.64  xi2nn  nfet_01v8 0.64
    -3.25  xi1pn  pfet_01v8_hvt 0.64  xi1nn  nfet_01v8 0.42
    -1.65  xsrpp1 pfet_01v8_hvt 1     xsrpn1 nfet_01v8 0.84
    -0.55  xsrpp2 pfet_01v8_hvt 1     xsrpn2 nfet_01v8 0.84
     0.55  xsrnp2 pfet_01v8_hvt 1     xsrnn2 nfet_01v8 0.84
     1.65  xsrnp1 pfet_01v8_hvt 1     xsrnn1 nfet_01v8 0.84
     3.25  xi1pp  pfet_01v8_hvt 0.64  xi1np  nfet_01v8 0.42
     4.35  xi2pp  pfet_01v8     0.64  xi2np  nfet_01v8 0.64
}
foreach {x pname pmodel pw nname nmodel nw} $logic_columns {
    device $pname $pmodel $pw 0.15 top    $x top    $logic_p_top
    device $nname $nmodel $nw 0.15 bottom $x bottom $logic_n_bottom
    vwire li $x [pad $pname] [pad $nname] 0.17
}

# ==========================================================================
# Wells, taps and supplies
# ==========================================================================

rect nwell [expr {$cell_left + 0.3}] [expr {$latch_p_bottom - 0.5}] \
           [expr {$cell_right - 0.3}] [expr {$logic_p_top + 0.6}]
rect nwell [expr {$cell_left + 0.3}] [expr {$gate_p_bottom - 0.42}] -0.6 [expr {$gate_vdd + 0.45}]

# ---- Outer guard ring and VSS ----------------------------------------------
box_um $cell_left 0 $cell_right $vss_top
sky130::subconn_guard_draw
foreach y [list 0 $vss_top] {
    rect mcon [expr {$cell_left + 0.5}] [expr {$y - 0.085}] [expr {$cell_right - 0.5}] [expr {$y + 0.085}]
    hwire m1 $y $cell_left $cell_right 0.4
}
foreach x [list $cell_left $cell_right] {
    rect mcon [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] [expr {$vss_top - 0.5}]
    vwire m1 $x 0 $vss_top 0.4
}

# ---- VDD -------------------------------------------------------------------
# The clock gate takes VDD from the main rail through a strap on the left.
# The strap on the right carries nothing and balances the one on the left
# beside the pair trunks.
tap_row nsc nsd -5.4 5.4 $vdd_rail
hwire m1 $vdd_rail -$strap_x $strap_x 0.5
tap_row nsc nsd -5.6 -0.9 $gate_vdd
hwire m1 $gate_vdd -$strap_x -0.85 0.5
foreach x [list -$strap_x $strap_x] {
    via1 $x $vdd_rail horz
    via1 $x $gate_vdd horz
    vwire m2 $x $gate_vdd $vdd_rail 0.2
}

# ==========================================================================
# Wiring
# ==========================================================================

# ---- Tail ------------------------------------------------------------------
vwire m1 [sd xtailsw R] 0 [expr {$tail_bottom + 0.2}]
vwire m1 [sd xtail R]   0 [expr {$tail_bottom + 0.2}]
hwire m1 1.0 [sd xtailf R] [sd xtailsw L]
via1 0 1.01
via1 [sd xtail L] 1.01
hwire m2 1.01 0 [sd xtail L] 0.26
vwire m1 0 [expr {$tail_bottom + 2.0}] [expr {$row_bottom_y - $row_half}]

mcon 1.6 [pad xtailsw]
hwire m1 [pad xtailsw] 1.25 1.95
port_label SPEED m1 1.35 [pad xtailsw]

# ---- Clock gate ------------------------------------------------------------
foreach {device side} {xfiren L xgaten2 L xgaten1 R xbufn1 L xbufn2 L} {
    vwire m1 [sd $device $side] 0 [expr {$gate_n_top - 0.3}]
}
foreach {device side} {xfirep L xgatep1 L xbufp1 L xbufp2 L} {
    vwire m1 [sd $device $side] [expr {$gate_p_bottom + 0.3}] $gate_vdd
}
hwire m1 [expr {$gate_p_bottom + 1.3}] [sd xgatep1 R] [sd xgatep2 L]
hwire m1 [expr {$gate_n_top - 0.2}] [sd xgaten2 R] [sd xgaten1 L]

set p_via [expr {$gate_p_bottom + 0.2}]
set n_via [expr {$gate_n_top - 0.2}]
output [sd xfirep R]  both $gate_track_a $p_via $n_via
output [sd xgatep2 R] p    $gate_track_b $p_via $n_via
output [sd xgaten1 L] n    $gate_track_b $p_via $n_via
output [sd xbufp1 R]  both $gate_track_a $p_via $n_via
track $gate_track_a [sd xfirep R]  -4.3  -4.3
track $gate_track_b [sd xgaten1 L] -2.2  -2.2
track $gate_track_a [sd xbufp1 R]  -1.15 -1.15

mcon -5.35 $gate_track_b
hwire m1 $gate_track_b -5.65 -4.95
port_label FIRE m1 -5.55 $gate_track_b
mcon -3.25 $gate_track_a
hwire m1 $gate_track_a -3.55 -2.95
port_label CLK m1 -3.5 $gate_track_a

# ---- en --------------------------------------------------------------------
# From the last buffer to both tail gates, then up the axis to the resets.
set en_x    [sd xbufp2 R]
set en_tail [pad xtailf]
via1 $en_x $p_via
via1 $en_x $n_via
vwire m2 $en_x $n_via $p_via 0.2
hwire m2 $en_tail $en_x $xtail_x 0.26

hwire li $en_tail 0.22 0.6 0.17
mcon 0.6 $en_tail
via1 0.6 $en_tail horz
stack $xtail_x [pad xtail] li m2
vwire m2 $xtail_x [pad xtail] $en_tail 0.26

vwire m2 0 $en_tail $en_rise 0.26
via2 0 $en_rise
set en_split [expr {($track_xn + $track_xp) / 2.0}]
vwire m3 0 $en_rise $en_split 0.3

# en crosses between the two latch tracks, so it couples equally into both,
# and reaches the resets on each side from its own end.
hwire m3 $en_split -$en_drop $en_drop 0.3
foreach sign {-1 1} {
    set x [expr {$sign * $en_drop}]
    vwire m3 $x $en_split $track_en 0.3
    centred $x $track_en 0.28 0.28
    sky130::via2_draw
    via1 $x $track_en horz
    hwire m1 $track_en [expr {$sign * 2.8}] [expr {$sign * 3.88}]
    mcon [expr {$sign * 2.8}] $track_en
    mcon [expr {$sign * 3.88}] $track_en
}

# ---- Pair guard ring and dummies -------------------------------------------
foreach sign {-1 1} {
    set x [expr {$sign * $dummy_x}]
    rect li [expr {$x - 0.2}] $pad_top [expr {$x + 0.2}] $ring_top
    rect li [expr {$x - 0.2}] $ring_bottom [expr {$x + 0.2}] $pad_bottom
    foreach y [list $row_top_y $row_bottom_y] {
        hwire m1 $y [expr {$x - $sign * $finger_x}] [expr {$sign * -$cell_left}]
        mcon [expr {$sign * $ring_side}] $y vert
    }
}

# ---- Pair sources ----------------------------------------------------------
vwire m1 0 [expr {$row_bottom_y + $row_half}] [expr {$row_top_y - $row_half}]

# ---- Pair drains -----------------------------------------------------------
# Upper row: dn on the left, dp on the right. Lower row: the reverse, on two
# tracks placed evenly about the middle of the row.
set upper_track [expr {$row_top_y + 1.0}]
set lower_dn    [expr {$row_bottom_y + 1.0}]
set lower_dp    [expr {$row_bottom_y - 1.0}]

via1 -$drain_x $upper_track
hwire m2 $upper_track -$trunk_pair -$drain_x 0.14
via1 $drain_x $upper_track
hwire m2 $upper_track $drain_x $trunk_pair 0.14
via1 $drain_x $lower_dn
hwire m2 $lower_dn -$trunk_pair $drain_x 0.14
via1 -$drain_x $lower_dp
hwire m2 $lower_dp -$drain_x $trunk_pair 0.14

set dn_latch [expr {$latch_n_bottom + 0.4}]
via1 [sd xlatn1 R] $dn_latch
hwire m2 $dn_latch -$trunk_pair [sd xlatn1 R] 0.14
via1 [sd xlatn2 L] $dn_latch
hwire m2 $dn_latch [sd xlatn2 L] $trunk_pair 0.14

# Both trunks start at the lower of the two tracks, so dn and dp carry the
# same wire. A 2 um difference here was enough to bias a 1.5 mV decision.
set reset_drain [expr {$latch_p_bottom + 0.21}]
via1 [sd xrstdn L] $reset_drain
via1 [sd xrstdp R] $reset_drain
vwire m2 -$trunk_pair $lower_dp $reset_drain 0.14
vwire m2 $trunk_pair $lower_dp $reset_drain 0.14

# ---- Balance of dn against dp ----------------------------------------------
# Magic counts coupling up to 8 um away, so the clock gate and tail below the
# pair load the lower dp track more than dn. The dn trunk runs on below the
# lower row to match, and the xn jog over the VDD rail is lengthened by
# xn_balance for the same reason. Both lengths were set by extraction and
# the offset bench.
set dn_balance 0.6
vwire m2 -$trunk_pair [expr {$lower_dp - $dn_balance}] $lower_dp 0.14

# ---- Pair gates ------------------------------------------------------------
# Each input leaves the quad outwards on metal4, clear of the drains on
# metal2, and the two cross once below the pair, where INP dips under INN on
# metal3.
foreach x [list -$finger_x $finger_x] {
    stack $x $pad_top li m4
    centred $x $pad_top 0.5 0.5
    paint m3
}
vwire m4 -$finger_x $pad_top $input_top 0.3
hwire m4 $input_top -$finger_x -$input_side 0.3
vwire m4 -$input_side $input_top $inp_cross 0.3
hwire m4 $inp_cross -$input_side -1.6 0.3
via3 -1.6 $inp_cross
hwire m3 $inp_cross -1.6 $finger_x 0.3
vwire m3 $finger_x $inp_cross $pad_bottom 0.3
stack $finger_x $pad_bottom li m3
port_label INP m4 -$input_side $pair_centre

vwire m4 $finger_x $pad_top $input_top 0.3
hwire m4 $input_top $finger_x $input_side 0.3
vwire m4 $input_side $input_top $inn_cross 0.3
hwire m4 $inn_cross $input_side -$finger_x 0.3
vwire m4 -$finger_x $inn_cross $pad_bottom 0.3
stack -$finger_x $pad_bottom li m4
centred -$finger_x $pad_bottom 0.5 0.5
paint m3
port_label INN m4 $input_side $pair_centre

# ---- Latch nodes -----------------------------------------------------------
set drain_low [expr {$latch_n_bottom + 1.6}]
foreach {nmos reset side other track gate_x} [list \
        xlatn1 xrstxn L R $track_xn 1.6 \
        xlatn2 xrstxp R L $track_xp -1.6] {
    set x [sd $nmos $side]
    via1 $x $drain_low
    via1 $x $reset_drain
    set jog [expr {$x < 0 ? -$latch_jog : $latch_jog}]
    via1 $x $track
    via1 $jog $track_a
    vwire m2 $x $drain_low $vdd_rail 0.14
    set jog_end [expr {$x < 0 ? -$latch_jog - $xn_balance : $latch_jog}]
    hwire m2 $vdd_rail $x $jog_end 0.14
    vwire m2 $jog $vdd_rail $track_a 0.14
    hwire m1 $reset_drain [sd $reset $other] $x
    hwire m1 $track $x $gate_x 0.14
    mcon $gate_x $track
}
foreach {x nmos pmos} {-1.6 xlatn1 xlatp1 1.6 xlatn2 xlatp2} {
    vwire li $x [pad $nmos] [pad $pmos] 0.17
}

# ---- Latch and reset supplies ----------------------------------------------
foreach {device side} {xrstdn R xrstxn L xlatp1 R xlatp2 L xrstxp R xrstdp L} {
    vwire m1 [sd $device $side] [expr {$latch_p_bottom + 0.2}] $vdd_rail
}

# ---- Isolation inverters and SR latch --------------------------------------
set p_sources {xi2pn L xi1pn R xsrpp1 L xsrpp2 R xsrnp2 L xsrnp1 R xi1pp L xi2pp R}
foreach {device side} $p_sources {
    vwire m1 [sd $device $side] $vdd_rail [expr {$logic_p_top - 0.3}]
}
set n_sources {xi2nn L xi1nn R xsrpn2 R xsrnn2 L xi1np L xi2np R}
foreach {device side} $n_sources {
    vwire m1 [sd $device $side] [expr {$logic_n_bottom + 0.3}] $vss_top
}
hwire m1 [expr {$logic_p_top - 0.8}] [sd xsrpp1 R] [sd xsrpp2 L]
hwire m1 [expr {$logic_p_top - 0.8}] [sd xsrnp2 R] [sd xsrnp1 L]
hwire m1 [expr {$logic_n_bottom + 0.6}] [sd xsrpn1 R] [sd xsrpn2 L]
hwire m1 [expr {$logic_n_bottom + 0.6}] [sd xsrnn2 R] [sd xsrnn1 L]

set p_via [expr {$logic_p_top - 0.2}]
set n_via [expr {$logic_n_bottom + 0.2}]
output [sd xi1pn L]  both $track_b $p_via $n_via
output [sd xi1pp R]  both $track_b $p_via $n_via
output [sd xi2pn R]  both $track_c $p_via $n_via
output [sd xi2pp L]  both $track_c $p_via $n_via
output [sd xsrpp1 R] p    $track_a $p_via $n_via
output [sd xsrpn1 L] n    $track_a $p_via $n_via
output [sd xsrnp1 L] p    $track_b $p_via $n_via
output [sd xsrnn1 R] n    $track_b $p_via $n_via

track $track_a -$latch_jog      -3.25  -3.25
track $track_a  $latch_jog       3.25   3.25
track $track_b [sd xi1pn L]     -4.35  -4.35
track $track_b [sd xi1pp R]      4.35   4.35
track $track_c [sd xi2pn R]     -1.65  -1.65
track $track_c [sd xi2pp L]      1.65   1.65
track $track_a [sd xsrpn1 L]     0.55   0.55
track $track_b -0.55 [sd xsrnn1 R]     -0.55

port_label OUTP m1 -0.9 $track_a
port_label OUTN m1  0.9 $track_b
port_label VDD  m1  0   [expr {$vdd_rail + 0.18}]
port_label VSS  m1 -3.0 0.15

# ==========================================================================
# Output
# ==========================================================================

select top cell
gds write $output
quit -noprompt
