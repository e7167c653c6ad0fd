# ============================================================================
# sense_amp.tcl
# Magic layout of the sense amplifier at the column pitch
# ============================================================================
# Sourced by layout/read_core.tcl after layout/draw.tcl and layout/pitch.tcl.
# The amplifier hangs below the reference rows with its top edge at y = 0,
# where rl, rlr and the column's ground, sl and bl lines enter at the tiles'
# positions. sl, bl and the ground lines run on to the bottom edge for the
# write driver. rd, se, vdd and vss cross the cell from edge to edge, so
# the amplifiers of a row join by abutment. The regenerating stage and the
# output latch are the cell sense_latch of the last section.

# x of a point given from the column's centre line
proc at {offset} {
    global axis
    return [expr {$axis + $offset}]
}

set axis  [expr {$column_pitch / 2}]
set right $column_pitch

# ----------------------------------------------------------------------------
# Front end: clamps, read-mode switch, input diodes and mirrors, controls
# ----------------------------------------------------------------------------
cellname create sense_amp
load sense_amp
snap internal

# Heights, from the top edge down. The switch halves sit 0.8 um from the
# mirror stack, which is 78.15 um long.
set top_tap    -0.36
set clamp_y    -1.335
set clamp_pad  -2.11
set well_top   -2.6
set ring_top   -2.985
set link_top   -3.6
set switch_top [expr {$link_top - 1.38}]
set mirror_y   [expr {$switch_top - 1.105 - 0.8 - 39.075}]
set switch_low [expr {$mirror_y - 39.075 - 0.8 - 1.105}]
set link_low   [expr {$switch_low - 1.38}]
set ring_low   [expr {$link_low - 0.62}]
set well_low   [expr {$ring_low - 0.385}]
set row_top    [expr {$well_low - 0.55}]
set row_low    [expr {$row_top - 2.72}]
set latch_top  [expr {$row_low - 1.2}]

# Mirror stack: 34 fingers of W 4, L 2 at a 2.29 um pitch, strip 0 at the top
set mirror_fingers 34
set mirror_first [expr {$mirror_y + ($mirror_fingers * 2.29 + 0.29) / 2 - 0.145}]
proc mirror_strip {k} {
    global mirror_first
    return [expr {$mirror_first - $k * 2.29}]
}

# ----------------------------------------------------------------------------
# Top tap and ground rail
# ----------------------------------------------------------------------------
# The lines that run on to the bottom edge are drawn in the assembly, once
# the height is known.
tap p 0 $right $top_tap
rect metal3 0 -0.75 $right -0.15
foreach side {-1 1} {
    stack [at [expr {$side * 3.3}]] $top_tap 1 4 h
}

# ----------------------------------------------------------------------------
# Clamps outside read mode
# ----------------------------------------------------------------------------
# MC1 and MC2 lie mirrored outside rl and rlr. Each drain joins its line on
# metal1, each source rises to the tap, and both gates meet rd_n on a metal3
# link that drops onto the rd_n line at the centre.
foreach {name side} {mc1 -1 mc2 1} {
    set x [at [expr {$side * 3.0}]]
    device sky130_fd_pr__nfet_01v8 $name $x $clamp_y 1 0.15 1 bottom
    set drain  [at [expr {$side * 2.78}]]
    set source [at [expr {$side * 3.22}]]
    set line   [at [expr {$side * 2.07}]]
    rect metal1 [expr {min($drain, $line) - 0.13}] [expr {$clamp_y - 0.13}] \
        [expr {max($drain, $line) + 0.13}] [expr {$clamp_y + 0.13}]
    via via1 $line $clamp_y h
    rect metal1 [expr {$source - 0.115}] [expr {$clamp_y + 0.5}] [expr {$source + 0.115}] $top_tap
    stack $x $clamp_pad 1 3 h
}
rect metal3 [at -3.2] [expr {$clamp_pad - 0.2}] [at 3.2] [expr {$clamp_pad + 0.2}]
via via3 $axis $clamp_pad h

# ----------------------------------------------------------------------------
# Well and its ring
# ----------------------------------------------------------------------------
# The well keeps 0.635 um from the frame, half the spacing to the well of
# the next column's amplifier.
rect nwell 0.635 $well_low [expr {$right - 0.635}] $well_top
tap n 0.815 [expr {$right - 0.815}] $ring_top
tap n 0.815 [expr {$right - 0.815}] $ring_low
foreach x [list 1.02 [expr {$right - 1.02}]] {
    tap_column n [expr {$ring_low + 0.205}] [expr {$ring_top - 0.205}] $x 0.34 0.205
}
foreach y [list $ring_top $ring_low] {
    rect metal3 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach offset {-3.0 3.0} { stack [at $offset] $y 1 3 h }
    foreach offset {-1.6 1.6} { stack [at $offset] $y 1 3 v }
}

# ----------------------------------------------------------------------------
# Read-mode switch
# ----------------------------------------------------------------------------
# MS is two halves of W 16, above and below the mirrors, so that the tail
# line is fed from both ends. The kit's generator puts the gate contacts of
# these short fingers at alternate ends, so each half has a gate bar on
# either side, joined on a metal1 link outside the diffusion. Strips from
# the link side: vdd, tail, vdd, tail, vdd.
foreach {name y link ring} [list ms_high $switch_top $link_top $ring_top \
                                 ms_low  $switch_low $link_low $ring_low] {
    device sky130_fd_pr__pfet_01v8_hvt $name $axis $y 4 0.15 4 both 1
    foreach side {-1 1} {
        set x [at [expr {$side * 2.32}]]
        rect metal1 [expr {$x - 0.13}] [expr {min($link, $y - 0.865)}] \
            [expr {$x + 0.13}] [expr {max($link, $y + 0.865)}]
    }
    rect metal1 [at -2.45] [expr {$link - 0.13}] [at 2.45] [expr {$link + 0.13}]
    stack $axis $link 1 4 h
    foreach offset {0.96 0 -0.96} {
        foreach side {-1 1} { via via1 [at [expr {$side * 1.6}]] [expr {$y + $offset}] h }
    }
    foreach offset {0.48 -0.48} { via via1 $axis [expr {$y + $offset}] h }
    foreach side {-1 1} {
        set x [at [expr {$side * 1.6}]]
        rect metal2 [expr {$x - 0.15}] [expr {min($y - 0.96, $ring)}] \
            [expr {$x + 0.15}] [expr {max($y + 0.96, $ring)}]
        via via1 $x $ring h
    }
}

# ----------------------------------------------------------------------------
# Input diodes and mirrors
# ----------------------------------------------------------------------------
# One stack of 34 fingers of W 4, turned so that the gates run across the
# column. Fingers 1 to 32 form 16 units of two fingers around a shared
# drain, in the order ABCD DCBA ABCD DCBA (A = MD1, B = MO1, C = MD2,
# D = MO2), so the four devices share one centroid. The end fingers are
# dummies with gate, source and drain on tail. rl's devices take their gates
# at the left end and rlr's at the right, each under its own wide metal2
# line, so rl and rlr see mirrored risers. The ramps and tail run between
# them. The ramps integrate the mirror currents, so every fF on them slows
# the read: the tail line is only 0.6 um wide, and each ramp lies 0.4 um
# from it and 0.45 um from rl or rlr.
device sky130_fd_pr__pfet_01v8_lvt mirror $axis $mirror_y 4 2 $mirror_fingers both 1

set units {A B C D D C B A A B C D D C B A}
array set unit_gate  {A -1 B -1 C 1 D 1}
array set unit_drain {A -1.75 B -0.85 C 1.75 D 0.85}
for {set unit 0} {$unit < 16} {incr unit} {
    set kind [lindex $units $unit]
    via via1 [at $unit_drain($kind)] [mirror_strip [expr {2 * $unit + 2}]] h
    foreach finger [list [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]] {
        via via1 [at [expr {$unit_gate($kind) * 2.32}]] [expr {[mirror_strip $finger] - 1.145}]
    }
}
for {set k 1} {$k < $mirror_fingers} {incr k 2} {
    via via1 $axis [mirror_strip $k] h
}
foreach {k toward} [list 0 -1 $mirror_fingers 1] {
    set y [mirror_strip $k]
    via via1 $axis $y h
    foreach side {-1 1} {
        rect metal1 [at [expr {$side * 1.9}]] [expr {min($y, $y + $toward * 0.3) - 0.115}] \
            [at [expr {$side * 2.45}]] [expr {max($y, $y + $toward * 0.3) + 0.115}]
    }
}

set stack_top [mirror_strip 0]
set stack_low [mirror_strip $mirror_fingers]
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 2.45}]] [expr {$stack_low - 0.2}] \
        [at [expr {$side * 1.45}]] [expr {$stack_top + 0.2}]
    rect metal2 [at [expr {$side * 2.22}]] $stack_top [at [expr {$side * 1.92}]] 0
}
rect metal2 [at -0.3] [expr {$switch_low - 0.64}] [at 0.3] [expr {$switch_top + 0.64}]

# ramp_cell and ramp_ref rise to metal4 above the control inverters and
# stay on it down to the ramp resets, clear of the cells' inputs and outputs.
# Both lines start at the highest ramp_cell drain, so they have the same
# length.
set ramp_top  [expr {[mirror_strip 4] + 0.2}]
set ramp_drop [expr {$row_top + 0.2}]
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 1.0}]] $ramp_drop [at [expr {$side * 0.7}]] $ramp_top
    rect metal2 [at [expr {$side * 0.565}]] [expr {$ramp_drop - 0.185}] [at [expr {$side * 1.0}]] [expr {$ramp_drop + 0.185}]
    stack [at [expr {$side * 0.75}]] $ramp_drop 2 4 h
    rect metal4 [at [expr {$side * 0.6}]] $latch_top [at [expr {$side * 0.9}]] $ramp_drop
}

# ----------------------------------------------------------------------------
# Control inverters
# ----------------------------------------------------------------------------
# A row of kit cells turned upside down, so that its ground rail faces the
# well above. x1 (rd to rd_n) has its output on the centre line, where rd_n
# rises on metal4 to both switch halves and the clamps. x2 (se to se_n)
# sends se_n down to the regenerating stage.
array set cell_x [list x1 [at -0.885] tap [at 0.495] x2 [at 0.955]]
array set cell_kind {x1 inv_1 tap tapvpwrvgnd_1 x2 inv_1}
foreach name {x1 tap x2} {
    place sky130_fd_sc_hd__$cell_kind($name) $name $cell_x($name) $row_low
    upsidedown
}
set row_left  $cell_x(x1)
set row_right [expr {$cell_x(x2) + 1.38}]
rect metal1 0 [expr {$row_top - 0.24}] $row_left [expr {$row_top + 0.24}]
rect metal1 $row_right [expr {$row_top - 0.24}] $right [expr {$row_top + 0.24}]
rect metal1 [at -3.0] [expr {$row_low - 0.24}] $row_left [expr {$row_low + 0.24}]
rect metal1 $row_right [expr {$row_low - 0.24}] [at 3.0] [expr {$row_low + 0.24}]
rect metal3 0 [expr {$row_low - 0.35}] $right [expr {$row_low + 0.25}]
foreach offset {-3.0 3.0} {
    stack [at $offset] $row_low 1 3 h
}

# rd_n: output of x1 up to the metal4 line
stack $axis [expr {$row_low + 0.75}] 0 4 h
rect metal4 [at -0.15] [expr {$row_low + 0.6}] [at 0.15] [expr {$clamp_pad + 0.2}]

# rd and se: full-width metal3 lines, taken down beside the cells and led to
# the inputs on metal1
set rd_y [expr {$row_low + 1.45}]
set se_y [expr {$row_low + 2.15}]
set input_y [expr {$row_low + 1.525}]
rect metal3 0 [expr {$rd_y - 0.2}] $right [expr {$rd_y + 0.2}]
rect metal3 0 [expr {$se_y - 0.2}] $right [expr {$se_y + 0.2}]
foreach {pin_x drop_x line_y} [list [at -0.4] [at -1.4] $rd_y [at 1.44] [at 2.4] $se_y] {
    via mcon $pin_x $input_y
    rect metal1 [expr {min($pin_x, $drop_x) - 0.13}] [expr {$input_y - 0.13}] \
        [expr {max($pin_x, $drop_x) + 0.13}] [expr {$input_y + 0.13}]
    via via1 $drop_x $input_y h
    rect metal2 [expr {$drop_x - 0.15}] [expr {min($input_y, $line_y) - 0.15}] \
        [expr {$drop_x + 0.15}] [expr {max($input_y, $line_y) + 0.15}]
    via via2 $drop_x $line_y h
}

# se_n: output of x2 down to the regenerating stage, with a mirrored line
# on the left that the stage joins to it. se goes down on both sides.
stack [at 1.84] [expr {$row_low + 0.75}] 0 2
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 1.69}]] $latch_top [at [expr {$side * 1.99}]] [expr {$row_low + 0.91}]
    rect metal2 [at [expr {$side * 2.25}]] $latch_top [at [expr {$side * 2.55}]] [expr {$se_y + 0.15}]
}
via via2 [at -2.4] $se_y h

# ----------------------------------------------------------------------------
# Regenerating stage and output latch
# ----------------------------------------------------------------------------
# The ramp resets, the equalizing delay x5/x6, the clocked comparator and
# the output latch, in a cell of their own. Its top edge takes the ramps on
# metal4 at -0.75 and 0.75 um from the centre line, se_n on metal2 at -1.84
# and 1.84 um and se on metal2 at -2.4 and 2.4 um. The vdd straps of the
# assembly cross it on metal2 at -3.0 and 3.0 um down to its metal3 supply
# rail. Its substrate taps reach the ring's metal1 at both sides, and dout
# leaves on metal2 at the centre of its bottom edge.
#
# Every part that ramp_cell, ramp_ref, decide_cell or decide_ref can see is
# either centred on the centre line and symmetric about it, or a mirrored
# pair with the cell side at the left. The cross-coupling of the comparator
# cannot be mirrored exactly: its two metal3 crossings have the same shape
# and lie 0.7 um apart along the column. The output latch crosses over in
# the same way.
cellname create sense_latch
load sense_latch
snap internal

# x of a point on side -1 (left) or 1 (right) of the centre line
proc side_at {side offset} {
    return [at [expr {$side * $offset}]]
}

# A rectangle and its mirror image about the centre line, given by offsets
proc mirrored {layer offset1 y1 offset2 y2} {
    foreach side {-1 1} {
        rect $layer [side_at $side $offset1] $y1 [side_at $side $offset2] $y2
    }
}

# A p-tap row across the cell, joined on local interconnect to the ring
# columns of the assembly
proc ground_row {y} {
    global right
    tap p 0.41 [expr {$right - 0.41}] $y
    rect locali 0.12 [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
}

# An n-tap ring inside a well, rows at y1 and y2, columns 3.13 um out
proc well_ring {y1 y2} {
    global right
    foreach y [list $y1 $y2] { tap n 0.815 [expr {$right - 0.815}] $y }
    foreach side {-1 1} {
        tap_column n [expr {$y2 + 0.205}] [expr {$y1 - 0.205}] [side_at $side 3.13] 0.34 0.205
    }
    rect nwell 0.635 [expr {$y2 - 0.385}] [expr {$right - 0.635}] [expr {$y1 + 0.395}]
}

# Heights, from the top edge down
set upper_tap  -0.295
set x5n_y      -1.15
set x6n_y      -2.35
set delay_tap  -3.2
set delay_high -4.1
set x5p_y      -4.95
set x6p_y      -6.2
set delay_low  -7.05
set reset_tap  -7.95
set reset_y    -9.05
set pair_y     [expr {$reset_y - 4.4}]
set tail_y     [expr {$pair_y - 4.25}]
set tail_tap   [expr {$tail_y - 0.85}]
set cross_y    [expr {$tail_tap - 1.5}]
set band_top   [expr {$cross_y - 1.8}]
set keep_y     [expr {$cross_y - 2.95}]
set charge_y   [expr {$keep_y - 1.35}]
set buffer_p_y [expr {$charge_y - 2.1}]
set set_p_y    [expr {$buffer_p_y - 1.8}]
set keeper_p_y [expr {$set_p_y - 1.25}]
set band_low   [expr {$keeper_p_y - 1.05}]
set keeper_n_y [expr {$band_low - 1.2}]
set set_n_y    [expr {$keeper_n_y - 1.2}]
set buffer_n_y [expr {$set_n_y - 1.8}]
set bottom_tap [expr {$buffer_n_y - 0.8}]
set supply_y   $buffer_p_y
set latch_low  [expr {$bottom_tap - 0.3}]

ground_row $upper_tap

# ----------------------------------------------------------------------------
# Equalize delay
# ----------------------------------------------------------------------------
# x5 (se_n to se_late) and x6 (se_late to equalize) are drawn as their
# transistors, turned so that each gate crosses the centre line with a
# contact at both ends. Both nets then stay symmetric about the centre line
# while the ramps are released. Each n device faces a p-tap with its ground
# strip, each p device a well tap with its vdd strip. se_late leaves x5 on
# a metal1 bar between the devices, which rises to the gate contacts of x6
# and joins the other bar on metal2 at -1.1 and 1.1 um.
device sky130_fd_pr__nfet_01v8 x5n $axis $x5n_y 0.65 0.15 1 both 1
device sky130_fd_pr__nfet_01v8 x6n $axis $x6n_y 0.65 0.15 1 both 1
device sky130_fd_pr__pfet_01v8_hvt x5p $axis $x5p_y 1 0.15 1 both 1
device sky130_fd_pr__pfet_01v8_hvt x6p $axis $x6p_y 1 0.15 1 both 1
ground_row $delay_tap
well_ring $delay_high $delay_low

foreach {y next half pad supply} [list $x5n_y $x6n_y 0.325 0.6 $upper_tap \
                                      $x5p_y $x6p_y 0.5 0.82 $delay_high] {
    # supply strip up to its tap
    rect metal1 [at -0.2] [expr {$y + 0.22}] [at 0.2] $supply

    # gate to se_n on both sides
    mirrored metal1 [expr {$pad - 0.115}] [expr {$y - 0.13}] 1.97 [expr {$y + 0.13}]
    foreach side {-1 1} { via via1 [side_at $side 1.84] $y }

    # se_late bar below, out to the link and down to the gate contacts of x6
    set bar_low [expr {$y - 0.545}]
    rect metal1 [at [expr {-$half}]] $bar_low [at $half] [expr {$y - 0.22}]
    rect metal1 [at -1.26] $bar_low [at 1.26] [expr {$y - 0.3}]
    mirrored metal1 [expr {$pad - 0.115}] [expr {$next - 0.1}] [expr {$pad + 0.115}] $bar_low
    foreach side {-1 1} { via via1 [side_at $side 1.1] [expr {$y - 0.415}] h }
}
mirrored metal2 0.95 [expr {$x5p_y - 0.545}] 1.25 [expr {$x5n_y - 0.285}]

# equalize strips of x6 onto the metal3 line at the centre, ground and vdd
# strips to their taps
foreach y [list [expr {$x6n_y + 0.22}] [expr {$x6p_y + 0.22}]] {
    stack $axis $y 1 3 h
}
rect metal1 [at -0.2] [expr {$x6n_y - 0.22}] [at 0.2] $delay_tap
rect metal1 [at -0.2] [expr {$x6p_y - 0.22}] [at 0.2] $delay_low
ground_row $reset_tap

# ----------------------------------------------------------------------------
# Ramp resets and equalizer
# ----------------------------------------------------------------------------
# MR1, MEQ and MR2 are the three fingers of one device, so the ramps are
# its two inner strips and MEQ sits on the centre line between them. The
# generator puts the outer gate contacts below and the centre one above.
device sky130_fd_pr__nfet_01v8 resets $axis $reset_y 0.5 0.15 3 both

set meq_pad [expr {$reset_y + 0.525}]
stack $axis $meq_pad 1 3 h
rect metal3 [at -0.15] $meq_pad [at 0.15] [expr {$x6n_y + 0.22}]

# ramps: metal4 from the top edge, down to metal2 beside the device and in
# to the inner strips
foreach side {-1 1} {
    set x [side_at $side 0.75]
    rect metal4 [expr {$x - 0.15}] [expr {$reset_y - 0.16}] [expr {$x + 0.15}] 0
    stack $x $reset_y 2 4 v
    via via1 [side_at $side 0.24] $reset_y
}
mirrored metal2 0.11 [expr {$reset_y - 0.185}] 1.2 [expr {$reset_y + 0.185}]

# ground strips up to the tap, gates to se_n
mirrored metal1 0.605 $reset_y 0.835 $reset_tap
set reset_pad [expr {$reset_y - 0.525}]
mirrored metal1 0.335 [expr {$reset_pad - 0.13}] 1.97 [expr {$reset_pad + 0.13}]
foreach side {-1 1} { via via1 [side_at $side 1.84] $reset_pad }
mirrored metal2 1.69 [expr {$reset_pad - 0.16}] 1.99 0

# the two se_n lines joined on metal3 at the top
rect metal3 [at -2.0] -0.765 [at 2.0] -0.435
foreach side {-1 1} { via via2 [side_at $side 1.84] -0.6 h }

# ----------------------------------------------------------------------------
# Input pair and tail
# ----------------------------------------------------------------------------
# MI1 and MI2 are one stack of ten fingers of W 1.25, L 0.4, turned so that
# the gates cross the centre line. From the top: dummy, MI1, MI1, MI2, MI2,
# MI1, MI1, MI2, MI2, dummy, so each pair of fingers shares its drain strip
# and the pairs alternate. MI1 takes its gates at the left end under
# ramp_cell, MI2 at the right end under ramp_ref. The dummies have gate,
# source and drain on foot. The order MI1, MI2, MI2, MI1 put both dummies
# beside MI1 and gave ramp_cell 0.23 fF more to foot than ramp_ref, so the
# pairs alternate and each device has one finger beside a dummy. Strips from
# the top: foot, foot, inner_cell, foot, inner_ref, foot, inner_cell, foot,
# inner_ref, foot, foot. inner_cell and inner_ref leave on metal2 at -0.45
# and 0.45 um, foot on the centre line. Both inner lines reach the top inner
# strip, so they see the same strips on their way down.
device sky130_fd_pr__nfet_01v8 pair $axis $pair_y 1.25 0.4 10 both 1

proc pair_gate {k} {
    global pair_y
    return [expr {$pair_y + 3.105 - ($k - 1) * 0.69}]
}
proc pair_strip {j} {
    global pair_y
    return [expr {$pair_y + 3.45 - $j * 0.69}]
}

set fingers {dummy cell cell ref ref cell cell ref ref dummy}
for {set k 1} {$k <= 10} {incr k} {
    set kind [lindex $fingers [expr {$k - 1}]]
    set y [pair_gate $k]
    if {$kind ne "dummy"} {
        mirrored metal1 0.785 [expr {$y - 0.16}] 1.18 [expr {$y + 0.16}]
    }
    switch $kind {
        cell  { via via1 [at -1.05] $y }
        ref   { via via1 [at 1.05] $y }
        dummy {
            # gate contacts onto the outer strip
            set toward [expr {$k == 1 ? 1 : -1}]
            set strip [expr {$y + $toward * 0.345}]
            mirrored metal1 0.785 [expr {$y - $toward * 0.18}] 1.015 [expr {$strip + $toward * 0.115}]
            mirrored metal1 0.6 [expr {$strip - 0.115}] 1.015 [expr {$strip + 0.115}]
        }
    }
}
foreach j {0 1 3 5 7 9 10} { via via1 $axis [pair_strip $j] }
foreach j {2 6} { via via1 [at -0.45] [pair_strip $j] }
foreach j {4 8} { via via1 [at 0.45] [pair_strip $j] }

set pair_low [pair_gate 10]
mirrored metal2 0.9 [expr {$pair_low - 0.2}] 1.2 [expr {$reset_y + 0.15}]

# MT below, turned, its upper strip on foot and its lower strip on ground,
# gate contacts at both ends under the se lines
device sky130_fd_pr__nfet_01v8 tail $axis $tail_y 4 0.15 1 both 1
via via1 $axis [expr {$tail_y + 0.22}]
rect metal2 [at -0.15] [expr {$tail_y + 0.22 - 0.16}] [at 0.15] [expr {[pair_strip 0] + 0.16}]
mirrored metal1 2.16 [expr {$tail_y - 0.145}] 2.53 [expr {$tail_y + 0.145}]
foreach side {-1 1} { via via1 [side_at $side 2.4] $tail_y }
rect metal1 [at -1.8] [expr {$tail_y - 0.22}] [at 1.8] $tail_tap
ground_row $tail_tap

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# The left column is the cell half (MX1, MY1, MP1 on decide_ref) and the
# right column its mirror image (MX2, MY2, MP2 on decide_cell), each at
# 0.67 um from the centre line. Sources to inner_cell, inner_ref and vdd on
# the inner strips, drains on the outer strips under each decide node's
# metal2 spine at 0.89 um. MX and MY of a column have their gates on a
# metal2 link at 1.33 um, which takes the other side's decide node across
# on metal3.
device sky130_fd_pr__nfet_01v8 mx1 [at -0.67] $cross_y 2 0.15 1 bottom
device sky130_fd_pr__nfet_01v8 mx2 [at 0.67] $cross_y 2 0.15 1 bottom
device sky130_fd_pr__pfet_01v8 my1 [at -0.67] $keep_y 0.6 0.15 1 top
device sky130_fd_pr__pfet_01v8 my2 [at 0.67] $keep_y 0.6 0.15 1 top
device sky130_fd_pr__pfet_01v8_hvt mp1 [at -0.67] $charge_y 1 0.15 1 bottom
device sky130_fd_pr__pfet_01v8_hvt mp2 [at 0.67] $charge_y 1 0.15 1 bottom

# inner lines from the input pair onto the sources of MX
mirrored metal2 0.3 [expr {$cross_y - 0.16}] 0.6 [expr {[pair_strip 2] + 0.16}]
foreach side {-1 1} {
    via via1 [side_at $side 0.45] $cross_y
    foreach y [list $cross_y $keep_y $charge_y] { via via1 [side_at $side 0.89] $y }
}

# gate links and the crossing
set mx_pad [expr {$cross_y - 1.275}]
set my_pad [expr {$keep_y + 0.62}]
foreach y [list $mx_pad $my_pad] {
    mirrored metal1 0.525 [expr {$y - 0.13}] 1.46 [expr {$y + 0.13}]
    foreach side {-1 1} { via via1 [side_at $side 1.33] $y }
}
mirrored metal2 1.18 [expr {$my_pad - 0.16}] 1.48 [expr {$mx_pad + 0.16}]
set cross_ref  [expr {$mx_pad - 0.075}]
set cross_cell [expr {$cross_ref - 0.7}]
foreach {y from to} [list $cross_ref -0.89 1.33 $cross_cell 0.89 -1.33] {
    via via2 [at $from] $y
    via via2 [at $to] $y
    rect metal3 [at [expr {min($from, $to) - 0.165}]] [expr {$y - 0.15}] \
        [at [expr {max($from, $to) + 0.165}]] [expr {$y + 0.15}]
}

# MP gates to se
set mp_pad [expr {$charge_y - 0.82}]
mirrored metal1 0.525 [expr {$mp_pad - 0.13}] 2.53 [expr {$mp_pad + 0.13}]
foreach side {-1 1} { via via1 [side_at $side 2.4] $mp_pad }
mirrored metal2 2.25 [expr {$mp_pad - 0.16}] 2.55 0

# vdd sources: bars across the centre and a metal1 spine up to the well tap
foreach y [list $keep_y $charge_y] {
    rect metal1 [at -0.45] [expr {$y - 0.115}] [at 0.45] [expr {$y + 0.115}]
}
rect metal1 [at -0.115] $band_low [at 0.115] $band_top

# ----------------------------------------------------------------------------
# Output latch
# ----------------------------------------------------------------------------
# Mirrored pairs in rows: x3/x4 p at 1.3 um, MA3/MA1 at 2.2 um and the
# keepers MK1/MK3 at 2.025 um in the well, then the keepers MK2/MK4, MA2/MA4
# and x3/x4 n below it. The decide spines run down to the gates of x3, x4,
# MA1 and MA3, out_cell and out_ref run on metal2 at 1.52 um, dout_n and
# dout on metal2 at -2.42 and 2.42 um. Keeper gates take the other side's
# output on metal2 links at 1.97 um, and the drains of MA2 and MA4 cross to
# their outputs on metal3.
device sky130_fd_pr__pfet_01v8_hvt x3p [at -1.3] $buffer_p_y 1 0.15 1 top
device sky130_fd_pr__pfet_01v8_hvt x4p [at 1.3] $buffer_p_y 1 0.15 1 top
device sky130_fd_pr__pfet_01v8 ma3 [at -2.2] $set_p_y 1 0.15 1 top
device sky130_fd_pr__pfet_01v8 ma1 [at 2.2] $set_p_y 1 0.15 1 top
device sky130_fd_pr__pfet_01v8_hvt mk1 [at -2.025] $keeper_p_y 0.42 0.5 1 bottom
device sky130_fd_pr__pfet_01v8_hvt mk3 [at 2.025] $keeper_p_y 0.42 0.5 1 bottom
device sky130_fd_pr__nfet_01v8 mk2 [at -2.025] $keeper_n_y 0.42 0.5 1 top
device sky130_fd_pr__nfet_01v8 mk4 [at 2.025] $keeper_n_y 0.42 0.5 1 top
device sky130_fd_pr__nfet_01v8 ma2 [at -2.2] $set_n_y 1 0.15 1 bottom
device sky130_fd_pr__nfet_01v8 ma4 [at 2.2] $set_n_y 1 0.15 1 bottom
device sky130_fd_pr__nfet_01v8 x3n [at -1.3] $buffer_n_y 0.65 0.15 1 top
device sky130_fd_pr__nfet_01v8 x4n [at 1.3] $buffer_n_y 0.65 0.15 1 top
well_ring $band_top $band_low

# decide spines, from MX down to the gates of x3 and x4
mirrored metal2 0.74 [expr {$buffer_n_y + 0.44}] 1.04 [expr {$cross_y + 0.16}]
foreach {y pad reach} [list $buffer_p_y 0.82 1.445 $set_p_y 0.82 2.345 $buffer_n_y 0.6 1.445] {
    mirrored metal1 0.76 [expr {$y + $pad - 0.13}] $reach [expr {$y + $pad + 0.13}]
    foreach side {-1 1} { via via1 [side_at $side 0.89] [expr {$y + $pad}] h }
}

# vdd and ground bars on the inner strips
foreach {y reach} [list $buffer_p_y 1.08 $set_p_y 1.98 $keeper_p_y 1.63 \
                        $keeper_n_y 1.63 $buffer_n_y 1.08] {
    rect metal1 [at [expr {-$reach}]] [expr {$y - 0.115}] [at $reach] [expr {$y + 0.115}]
}
rect metal1 [at -0.115] $bottom_tap [at 0.115] $keeper_n_y

# out_cell and out_ref, from the x3 and x4 drains to the MA2 and MA4 gates
set ma_pad [expr {$set_n_y - 0.775}]
mirrored metal2 1.37 [expr {$buffer_n_y - 0.16}] 1.67 [expr {$buffer_p_y + 0.16}]
mirrored metal1 1.39 [expr {$ma_pad - 0.13}] 2.345 [expr {$ma_pad + 0.13}]
foreach side {-1 1} {
    foreach y [list $buffer_p_y $buffer_n_y] { via via1 [side_at $side 1.52] $y }
    via via1 [side_at $side 1.52] $ma_pad h
}

# dout_n and dout lanes over the MA and keeper drains
set c3 [expr {$set_n_y + 0.33}]
set c4 [expr {$set_n_y - 0.33}]
mirrored metal2 2.27 [expr {$c4 - 0.185}] 2.57 [expr {$set_p_y + 0.16}]
foreach side {-1 1} {
    foreach y [list $set_p_y $keeper_p_y $keeper_n_y] { via via1 [side_at $side 2.42] $y }
}

# MA2 and MA4 ground strips out to the ring columns
foreach side {-1 1} {
    rect metal1 [side_at $side 2.42] [expr {$set_n_y - 0.115}] [side_at $side 4.15] [expr {$set_n_y + 0.115}]
}

# keeper gates: MK1 and MK2 on dout at the left, MK3 and MK4 on dout_n at
# the right
set keeper_p_pad [expr {$keeper_p_y - 0.53}]
set keeper_n_pad [expr {$keeper_n_y + 0.485}]
foreach side {-1 1} {
    foreach y [list $keeper_p_pad $keeper_n_pad] { via via1 [side_at $side 1.97] $y }
}
mirrored metal2 1.82 [expr {$keeper_n_pad - 0.16}] 2.12 [expr {$keeper_p_pad + 0.16}]
set c1 [expr {$keeper_p_pad - 0.12}]
set c2 [expr {$c1 - 0.85}]
foreach {y from to} [list $c1 2.42 -1.97 $c2 -2.42 1.97] {
    via via2 [at $from] $y
    via via2 [at $to] $y
    rect metal3 [at [expr {min($from, $to) - 0.165}]] [expr {$y - 0.15}] \
        [at [expr {max($from, $to) + 0.165}]] [expr {$y + 0.15}]
}

# MA2 drain across to dout, MA4 drain across to dout_n
foreach {y from to} [list $c3 -1.98 2.42 $c4 1.98 -2.42] {
    via via1 [at $from] $y
    via via2 [at $from] $y
    via via2 [at $to] $y
    rect metal3 [at [expr {min($from, $to) - 0.165}]] [expr {$y - 0.15}] \
        [at [expr {max($from, $to) + 0.165}]] [expr {$y + 0.15}]
}

# dout down to the bottom edge
via via2 $axis $c3
rect metal2 [at -0.15] $latch_low [at 0.15] [expr {$c3 + 0.185}]

# ----------------------------------------------------------------------------
# Supply rail and bottom ground rail
# ----------------------------------------------------------------------------
rect metal3 0 [expr {$supply_y - 0.25}] $right [expr {$supply_y + 0.25}]
foreach side {-1 1} {
    set x [side_at $side 3.0]
    via via2 $x $supply_y h
    foreach y [list $delay_high $delay_low $band_top $supply_y] { via via1 $x $y h }
}
tap p 0 $right $bottom_tap
rect metal3 0 $latch_low $right [expr {$bottom_tap + 0.3}]

frame_check sense_latch 0 $latch_low $right 0

# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
load sense_amp
place sense_latch latch 0 $latch_top
set bottom [expr {$latch_top + $latch_low}]

# Substrate ring sides, between the rows at the top and bottom edges, and
# the lines that cross the whole amplifier
set ring_end [expr {$latch_top + $bottom_tap + 0.205}]
foreach x [list 0.205 [expr {$right - 0.205}]] {
    tap_column p $ring_end [expr {$top_tap - 0.205}] $x 0.41 0.205
}
foreach side {-1 1} {
    set x [at [expr {$side * 1.7}]]
    rect metal4 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] 0
    set x [at [expr {$side * 3.3}]]
    rect metal4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] 0
    stack $x [expr {$latch_top + $bottom_tap}] 1 4 h
}
rect metal5 [at -0.8] $bottom [at 0.8] 0

# vdd straps on metal2 from the well's lower rail to the rails of both
# cell rows, through the contacts that each rail has at these points
foreach side {-1 1} {
    set x [at [expr {$side * 3.0}]]
    rect metal2 [expr {$x - 0.15}] [expr {$latch_top + $supply_y}] [expr {$x + 0.15}] $ring_low
}

frame_check sense_amp 0 $bottom $right 0
