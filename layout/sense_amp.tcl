# ============================================================================
# sense_amp.tcl
# Magic layout of the sense amplifier at the column pitch
# ============================================================================
# Sourced by layout/read_core.tcl after layout/draw.tcl and layout/pitch.tcl.
# The amplifier hangs below the reference rows with its top edge at y = 0,
# where rl, rlr and the column's ground, sl and bl lines enter at the tiles'
# positions. sl, bl and the ground lines run on to the bottom edge for the
# write driver. rd, se, vdd and vss cross the cell from edge to edge, so
# the amplifiers of a row join by abutment. The latch and output part is
# the cell sense_latch of the last section.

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
# mirror stack, which is 78.15 um long, and the lower one 0.8 um below the
# equalizer's PMOS. The equalizer's NMOS and its gate bar lie between the
# well and the control rows.
set top_tap    -0.36
set clamp_y    -1.335
set clamp_pad  -2.11
set well_top   -2.6
set ring_top   -2.985
set link_top   -3.6
set switch_top [expr {$link_top - 1.38}]
set mirror_y   [expr {$switch_top - 1.105 - 0.8 - 39.075}]
set equalizer_high [expr {$mirror_y - 39.075 - 0.8 - 0.785}]
set equalizer_low  [expr {$equalizer_high - 1.84}]
set equalizer_mid  [expr {($equalizer_high + $equalizer_low) / 2}]
set switch_low [expr {$equalizer_low - 0.785 - 0.8 - 1.105}]
set link_low   [expr {$switch_low - 1.38}]
set ring_low   [expr {$link_low - 0.62}]
set well_low   [expr {$ring_low - 0.385}]
set equalizer_n [expr {$well_low - 0.705}]
set row_top    [expr {$well_low - 1.855}]
set eq_bar     [expr {$row_top + 0.51}]
set row_low    [expr {$row_top - 2.72}]
set delay_low  [expr {$row_low - 2.72}]
set pulse_low  [expr {$delay_low - 2.72}]
set latch_top  [expr {$pulse_low - 1.2}]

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
# line, so rl and rlr see mirrored risers. The outputs and tail run between
# them.
device sky130_fd_pr__pfet_01v8_lvt mirror $axis $mirror_y 4 2 $mirror_fingers both 1

set units {A B C D D C B A A B C D D C B A}
array set unit_gate  {A -1 B -1 C 1 D 1}
array set unit_drain {A -1.75 B -1.05 C 1.75 D 1.05}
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
rect metal2 [at -0.6] [expr {$switch_low - 0.64}] [at 0.6] [expr {$switch_top + 0.64}]

# out_cell and out_ref pass the control rows on metal4, clear of the
# cells' inputs and outputs, and come back to metal2 above the latch
set out_high [expr {$row_top + 0.2}]
set out_low  [expr {$pulse_low - 0.82}]
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 1.2}]] $out_high [at [expr {$side * 0.9}]] [expr {$stack_top + 0.2}]
    rect metal2 [at [expr {$side * 1.2}]] $latch_top [at [expr {$side * 0.9}]] $out_low
    foreach y [list $out_high $out_low] {
        rect metal2 [at [expr {$side * 0.61}]] [expr {$y - 0.185}] [at [expr {$side * 1.2}]] [expr {$y + 0.185}]
        stack [at [expr {$side * 0.75}]] $y 2 4 h
    }
    rect metal4 [at [expr {$side * 0.55}]] $out_low [at [expr {$side * 0.85}]] $out_high
}

# ----------------------------------------------------------------------------
# Equalizer
# ----------------------------------------------------------------------------
# MEQP is two devices of two W 4 fingers below the mirror stack, with strips
# rlr, rl, rlr in the upper one and rl, rlr, rl in the lower, so that rl
# and rlr each take two end strips and one inner strip. rlr faces the tail
# strip at the end of the mirror stack, which evens out the stack's larger
# coupling from tail to rl. MEQN is one finger of W 4 in the substrate
# below the well, rl on its upper strip and rlr on its lower. rl and rlr
# come down to both as mirrored lines, each widened alike over both devices.
foreach {name y outer} [list meqp_high $equalizer_high 1 meqp_low $equalizer_low -1] {
    device sky130_fd_pr__pfet_01v8_lvt $name $axis $y 4 0.35 2 both 1
    foreach offset {0.64 -0.64} { via via1 [at [expr {$outer * 1.75}]] [expr {$y + $offset}] h }
    via via1 [at [expr {-$outer * 1.75}]] $y h
}
device sky130_fd_pr__nfet_01v8_lvt meqn $axis $equalizer_n 4 0.15 1 both 1
via via1 [at -1.75] [expr {$equalizer_n + 0.22}] h
via via1 [at 1.75] [expr {$equalizer_n - 0.22}] h

foreach side {-1 1} {
    rect metal2 [at [expr {$side * 2.22}]] [expr {$equalizer_low - 0.84}] \
        [at [expr {$side * 1.45}]] [expr {$stack_low - 0.2}]
    rect metal2 [at [expr {$side * 2.22}]] [expr {$equalizer_n - 0.35}] \
        [at [expr {$side * 1.45}]] [expr {$equalizer_n + 0.35}]
    rect metal2 [at [expr {$side * 2.22}]] $equalizer_n [at [expr {$side * 1.92}]] [expr {$equalizer_low - 0.84}]
}

# eq_n: MEQP's gate contacts joined at each end, each end fed by its own
# metal2 line at the sides of the column
foreach side {-1 1} {
    set x [at [expr {$side * 2.32}]]
    rect metal1 [expr {$x - 0.13}] [expr {$equalizer_low - 0.475}] [expr {$x + 0.13}] [expr {$equalizer_high + 0.475}]
    via via1 [at [expr {$side * 2.52}]] $equalizer_mid
}

# eq: MEQN's gate contacts joined by a bar below the device and another
# above it, 0.64 um from its centre, so that each strip has an eq bar for
# its neighbour
set eq_top [expr {2 * $equalizer_n - $eq_bar}]
foreach side {-1 1} {
    set x [at [expr {$side * 2.275}]]
    rect metal1 [expr {$x - 0.13}] [expr {$eq_bar - 0.13}] [expr {$x + 0.13}] [expr {$eq_top + 0.13}]
}
foreach y [list $eq_bar $eq_top] {
    rect metal1 [at -2.405] [expr {$y - 0.13}] [at 2.405] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Control rows
# ----------------------------------------------------------------------------
# Three rows of kit cells. The first is turned upside down, so that its
# ground rail faces the well above, and shares its supply rail with the
# second, which shares its ground rail with the third. x1 (rd to rd_n) has
# its output on the centre line, where rd_n rises on metal4 to both switch
# halves and the clamps. x2 (se to se_n) sends se_n down to the latch. The
# pulse logic delays se through xd1 and xd2 into xn1, whose output eq_n
# goes to xi1 and up to MEQP, and xi1's output eq goes up to MEQN.
#
# Cells that share a rail sit on one 0.46 um site grid, or the contacts of
# their rails collide, and every row stays within 2.84 um of the centre
# line, clear of the vdd straps' contacts. Magic fills implant between
# overlapping rows from its own view of the cells. Under the first row's
# tap that fill left a psdm notch of 0.365 um unless xn1 lies unturned to
# the right of xd2, so the second row is drawn that way.
array set cell_x [list xi1 [at -2.265] x1 [at -0.885] tap [at 0.495] x2 [at 0.955] \
                       xd2 [at -2.725] xn1 [at 0.495] xd1 [at -2.725] pulse_tap [at 0.955]]
array set cell_kind {xi1 inv_1 x1 inv_1 tap tapvpwrvgnd_1 x2 inv_1 xd2 dlygate4sd1_1
                     xn1 nand2_2 xd1 dlygate4sd3_1 pulse_tap tapvpwrvgnd_1}
foreach {name y turns} [list xi1 $row_low {upsidedown sideways} x1 $row_low upsidedown \
                            tap $row_low upsidedown x2 $row_low upsidedown \
                            xd2 $delay_low {} xn1 $delay_low {} \
                            xd1 $pulse_low {upsidedown sideways} pulse_tap $pulse_low upsidedown] {
    place sky130_fd_sc_hd__$cell_kind($name) $name $cell_x($name) $y
    foreach turn $turns { $turn }
}

# Rails outside the cells. The rows span -2.265 to 2.335, -2.725 to 2.795
# and -2.725 to 1.415 um from the centre line.
rect metal1 0 [expr {$row_top - 0.24}] [at -2.265] [expr {$row_top + 0.24}]
rect metal1 [at 2.335] [expr {$row_top - 0.24}] $right [expr {$row_top + 0.24}]
rect metal1 0 [expr {$delay_low - 0.24}] [at -2.725] [expr {$delay_low + 0.24}]
rect metal1 [at 2.795] [expr {$delay_low - 0.24}] $right [expr {$delay_low + 0.24}]
foreach {y right_end top} [list $row_low 2.795 3 $pulse_low 1.415 2] {
    rect metal1 [at -3.0] [expr {$y - 0.24}] [at -2.725] [expr {$y + 0.24}]
    rect metal1 [at $right_end] [expr {$y - 0.24}] [at 3.0] [expr {$y + 0.24}]
    foreach offset {-3.0 3.0} { stack [at $offset] $y 1 $top h }
}
rect metal3 0 [expr {$row_low - 0.35}] $right [expr {$row_low + 0.25}]

# rd_n: output of x1 up to the metal4 line
stack $axis [expr {$row_low + 0.75}] 0 4 h
rect metal4 [at -0.15] [expr {$row_low + 0.6}] [at 0.15] [expr {$clamp_pad + 0.2}]

# rd and se: full-width metal3 lines. rd drops straight onto x1's input.
# se drops beside x2 to its input and on to xd1's in the third row.
set rd_y [expr {$row_low + 1.45}]
set se_y [expr {$row_low + 2.15}]
set input_y [expr {$row_low + 1.525}]
rect metal3 0 [expr {$rd_y - 0.2}] $right [expr {$rd_y + 0.2}]
rect metal3 0 [expr {$se_y - 0.2}] $right [expr {$se_y + 0.2}]
stack [at -0.4] $input_y 0 2
via via2 [at -0.4] $rd_y h

set x [at 1.3]
set delay_in [expr {$pulse_low + 1.3}]
foreach y [list $input_y $delay_in] { via via1 $x $y }
via mcon [at 1.44] $input_y
rect metal1 [expr {$x - 0.13}] [expr {$input_y - 0.145}] [at 1.555] [expr {$input_y + 0.145}]
via mcon [at 0.7] $delay_in
rect metal1 [at 0.585] [expr {$delay_in - 0.145}] [expr {$x + 0.13}] [expr {$delay_in + 0.145}]
rect metal2 [expr {$x - 0.15}] [expr {$delay_in - 0.16}] [expr {$x + 0.15}] [expr {$se_y + 0.15}]
via via2 $x $se_y h

# se_n: output of x2 down to the latch, with a mirrored line on the left
# that the latch joins to it. xn1 takes it from the right line.
stack [at 1.84] [expr {$row_low + 0.75}] 0 2
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 1.69}]] $latch_top [at [expr {$side * 1.99}]] [expr {$row_low + 0.91}]
}
stack [at 1.84] [expr {$delay_low + 1.2}] 0 2

# se_d1: output of xd1 up to xd2's input
set low  [expr {$pulse_low + 0.8}]
set high [expr {$delay_low + 1.3}]
via mcon [at -2.45] $low
via mcon [at -2.4] $high
foreach y [list $low $high] { via via1 [at -2.4] $y }
rect metal2 [at -2.55] [expr {$low - 0.16}] [at -2.25] [expr {$high + 0.16}]

# se_d: output of xd2 to xn1's input B
set y [expr {$delay_low + 1.2}]
via mcon [at -0.17] [expr {$delay_low + 0.6}]
via mcon [at 0.7] $y
rect metal1 [at -0.3] [expr {$delay_low + 0.455}] [at -0.04] [expr {$y + 0.13}]
rect metal1 [at -0.3] [expr {$y - 0.13}] [at 0.815] [expr {$y + 0.13}]

# eq_n: output of xn1 onto the right one of two mirrored metal2 lines that
# rise to both ends of MEQP's gates. A metal3 bar across the second row
# joins the left line and xi1's input.
set y [expr {$delay_low + 1.2}]
via mcon [at 2.57] $y
via via1 [at 2.52] $y
set bar [expr {$delay_low + 1.85}]
rect metal3 [at -2.685] [expr {$bar - 0.165}] [at 2.685] [expr {$bar + 0.165}]
foreach {side end} [list -1 [expr {$bar - 0.14}] 1 [expr {$y - 0.16}]] {
    set line [at [expr {$side * 2.52}]]
    via via2 $line $bar h
    rect metal2 [expr {$line - 0.15}] $end [expr {$line + 0.15}] [expr {$equalizer_mid + 0.16}]
}
set x [at -1.15]
via via2 $x $bar h
rect metal2 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$input_y + 0.16}]
via via1 $x $input_y
via mcon [at -1.3] $input_y
rect metal1 [at -1.415] [expr {$input_y - 0.145}] $x [expr {$input_y + 0.145}]

# eq: output of xi1 to the centre line and up to MEQN's gate bar, so that
# it rises between out_cell and out_ref
set y [expr {$row_low + 2.2}]
via mcon [at -1.77] $y h
rect metal1 [at -1.915] [expr {$y - 0.13}] [at 0.16] [expr {$y + 0.13}]
foreach height [list $y $eq_bar] { via via1 $axis $height h }
rect metal2 [at -0.15] [expr {$y - 0.13}] [at 0.15] [expr {$eq_bar + 0.13}]

# ----------------------------------------------------------------------------
# Latch and output
# ----------------------------------------------------------------------------
# The latch pair MN1/MN2, its resets MR1/MR2 and the NOR output latch
# x3/x4, in a cell of their own. Its top edge takes out_cell and out_ref on
# metal2 at -1.05 and 1.05 um from the centre line and se_n on metal2 at
# -1.84 and 1.84 um. Its ground reaches the substrate ring's metal1 at both sides,
# its metal3 rails carry vdd and vss across it, and the vdd straps of the
# assembly cross it on metal2 at -3.0 and 3.0 um. dout leaves on metal2 at
# the centre of its bottom edge.
cellname create sense_latch
load sense_latch
snap internal

set unit_pitch 1.87
set unit_first -1.6
set reset_y    [expr {$unit_first - 5 * $unit_pitch - 1.64}]
set nor_top    [expr {$reset_y - 1.41}]
set nor_low    [expr {$nor_top - 2.72}]
set latch_low  [expr {$nor_low - 0.9}]

tap p 0.41 [expr {$right - 0.41}] -0.295
rect locali 0.12 -0.38 [expr {$right - 0.12}] -0.21

# out_cell and out_ref step in to 0.35 um from the centre
foreach side {-1 1} {
    rect metal2 [at [expr {$side * 1.2}]] -0.6 [at [expr {$side * 0.9}]] 0
    rect metal2 [at [expr {$side * 1.2}]] -0.6 [at [expr {$side * 0.2}]] -0.3
    rect metal2 [at [expr {$side * 0.5}]] [expr {$nor_low + 1.07}] [at [expr {$side * 0.2}]] -0.3
}

# se_n splits into two mirrored lines at the top, so that its edges reach
# both outputs alike
rect metal2 [at 1.69] [expr {$reset_y - 1.0}] [at 1.99] 0
rect metal2 [at -1.99] [expr {$reset_y - 1.0}] [at -1.69] 0
rect metal3 [at -2.0] -0.765 [at 2.0] -0.435
foreach side {-1 1} { via via2 [at [expr {$side * 1.84}]] -0.6 h }

# Latch pair: dummy, MN1, MN2, MN2, MN1, dummy, one finger of W 2, L 1
# each, turned so that the gate runs across the column. Drains are the
# upper strips, sources the lower. Each gate meets the other side's output
# line on metal1 over its own channel. The upper dummy has its gate contact
# on the left and the lower one on the right, so both outputs see one.
set order {dummy MN1 MN2 MN2 MN1 dummy}
for {set k 0} {$k < 6} {incr k} {
    set kind [lindex $order $k]
    set y [expr {$unit_first - $k * $unit_pitch}]
    set side [expr {$kind eq "MN2" || $k == 0 ? -1 : 1}]
    device sky130_fd_pr__nfet_01v8 mn_$k $axis $y 2 1 1 [expr {$side > 0 ? "top" : "bottom"}] 1
    set drain  [expr {$y + 0.645}]
    set source [expr {$y - 0.645}]
    set far [expr {$side > 0 ? 0 : $right}]
    if {$kind eq "dummy"} {
        rect metal1 [at [expr {$side * 0.57}]] [expr {$y - 0.13}] [at [expr {$side * 1.39}]] [expr {$y + 0.13}]
        rect metal1 [at [expr {$side * 0.57}]] $source [at [expr {$side * 0.83}]] $y
        foreach strip [list $drain $source] {
            rect metal1 $far [expr {$strip - 0.115}] [at [expr {-$side * 1.0}]] [expr {$strip + 0.115}]
        }
        continue
    }
    rect metal1 [at [expr {$side * 0.22}]] [expr {$y - 0.13}] [at [expr {$side * 1.39}]] [expr {$y + 0.13}]
    via via1 [at [expr {$side * 0.35}]] $y h
    via via1 [at [expr {-$side * 0.35}]] $drain h
    rect metal1 $far [expr {$source - 0.115}] [at [expr {-$side * 1.0}]] [expr {$source + 0.115}]
}

# Resets under the output lines, sources up to the lower dummy, gates on a
# bar to se_n
set dummy_source [expr {$unit_first - 5 * $unit_pitch - 0.645}]
foreach {name side} {mr1 -1 mr2 1} {
    device sky130_fd_pr__nfet_01v8 $name [at [expr {$side * 0.57}]] $reset_y 1 0.15 1 bottom
    via via1 [at [expr {$side * 0.35}]] $reset_y
    set x [at [expr {$side * 0.79}]]
    rect metal1 [expr {$x - 0.115}] [expr {$reset_y + 0.4}] [expr {$x + 0.115}] $dummy_source
}
set reset_bar [expr {$reset_y - 0.775}]
rect metal1 [at -2.0] [expr {$reset_bar - 0.13}] [at 2.0] [expr {$reset_bar + 0.13}]
foreach side {-1 1} { via via1 [at [expr {$side * 1.84}]] $reset_bar h }

# Output latch: x3 and a mirrored x4 around a tap cell. Pins from the
# kit's LEF, each taken through an mcon onto its own local interconnect.
array set cell_x [list x3 [at -1.61] tap [at -0.23] x4 [at 0.23]]
array set cell_kind {x3 nor2_1 tap tapvpwrvgnd_1 x4 nor2_1}
foreach name {x3 tap x4} {
    place sky130_fd_sc_hd__$cell_kind($name) $name $cell_x($name) $nor_low
    if {$name eq "x4"} { sideways }
}
rect metal1 0 [expr {$nor_low - 0.24}] [at -1.61] [expr {$nor_low + 0.24}]
rect metal1 [at 1.61] [expr {$nor_low - 0.24}] $right [expr {$nor_low + 0.24}]
rect metal1 [at -3.0] [expr {$nor_top - 0.24}] [at -1.61] [expr {$nor_top + 0.24}]
rect metal1 [at 1.61] [expr {$nor_top - 0.24}] [at 3.0] [expr {$nor_top + 0.24}]
rect metal3 0 [expr {$nor_top - 0.25}] $right [expr {$nor_top + 0.3}]
foreach offset {-3.0 3.0} {
    stack [at $offset] $nor_top 1 3 h
}

# latch outputs into the A inputs
set pin_y [expr {$nor_low + 1.2}]
foreach side {-1 1} {
    via mcon [at [expr {$side * 0.49}]] $pin_y
    via via1 [at [expr {$side * 0.35}]] $pin_y h
}

# dout: x3's output to x4's B input on metal2, and down to the bottom edge
set dout_y [expr {$nor_low + 0.62}]
via mcon [at -0.93] $dout_y
via via1 [at -0.93] $dout_y
rect metal2 [at -1.06] [expr {$dout_y - 0.15}] [at 1.5] [expr {$dout_y + 0.15}]
rect metal2 [at 1.2] [expr {$dout_y - 0.15}] [at 1.5] [expr {$pin_y + 0.16}]
via via1 [at 1.35] $pin_y
via mcon [at 1.35] $pin_y
rect metal2 [at -0.15] $latch_low [at 0.15] $dout_y

# dout_n: x4's output to x3's B input on metal3
set cross_y [expr {$nor_low + 1.95}]
stack [at 1.35] $cross_y 0 3
rect metal3 [at -1.515] [expr {$cross_y - 0.15}] [at 1.515] [expr {$cross_y + 0.15}]
rect metal3 [at -1.515] [expr {$pin_y - 0.15}] [at -1.185] [expr {$cross_y + 0.15}]
stack [at -1.35] $pin_y 0 3

# Ground ring below the row
tap p 0 $right [expr {$nor_low - 0.6}]
rect metal3 0 [expr {$nor_low - 0.9}] $right [expr {$nor_low - 0.3}]

frame_check sense_latch 0 $latch_low $right 0

# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
load sense_amp
place sense_latch latch 0 $latch_top
set bottom [expr {$latch_top + $latch_low}]

# Substrate ring sides, between the rows at the top and bottom edges, and
# the lines that cross the whole amplifier
set ring_end [expr {$latch_top + $nor_low - 0.395}]
foreach x [list 0.205 [expr {$right - 0.205}]] {
    tap_column p $ring_end [expr {$top_tap - 0.205}] $x 0.41 0.205
}
foreach side {-1 1} {
    set x [at [expr {$side * 1.7}]]
    rect metal4 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] 0
    set x [at [expr {$side * 3.3}]]
    rect metal4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] 0
    stack $x [expr {$latch_top + $nor_low - 0.6}] 1 4 h
}
rect metal5 [at -0.8] $bottom [at 0.8] 0

# vdd straps on metal2 from the well's lower rail to the rails of both
# cell rows, through the contacts that each rail has at these points
foreach side {-1 1} {
    set x [at [expr {$side * 3.0}]]
    rect metal2 [expr {$x - 0.15}] [expr {$latch_top + $nor_top}] [expr {$x + 0.15}] $ring_low
}

frame_check sense_amp 0 $bottom $right 0
