# ============================================================================
# read_core.tcl
# Magic layout of one column's read core
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/read_core.tcl
# Writes build/layout/read_core.gds. All coordinates are in um.

set out_dir build/layout
file mkdir $out_dir

cellname create read_core
load read_core
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact cut of one kind centred at (x, y), with both metals around it.
# via2 is kept within the height of a 0.3 um metal2 line, and via1n fits
# between the strips of a 0.15 um device.
proc contact {kind x y} {
    switch $kind {
        mcon  { set layers {locali metal1 viali}; set cut 0.085; set low {0.2 0.2};  set up {0.2 0.2} }
        via1  { set layers {metal1 metal2 via1};  set cut 0.16; set low {0.2 0.2};   set up {0.2 0.2} }
        via1n { set layers {metal1 metal2 via1};  set cut 0.13; set low {0.13 0.16}; set up {0.13 0.16} }
        via2  { set layers {metal2 metal3 via2};  set cut 0.14; set low {0.225 0.14}; set up {0.165 0.165} }
    }
    lassign $layers lower upper cut_layer
    lassign $low low_x low_y
    lassign $up up_x up_y
    rect $lower [expr {$x - $low_x}] [expr {$y - $low_y}] [expr {$x + $low_x}] [expr {$y + $low_y}]
    rect $upper [expr {$x - $up_x}] [expr {$y - $up_y}] [expr {$x + $up_x}] [expr {$y + $up_y}]
    rect $cut_layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Stack of cuts from metal1 up to metal3
proc stack13 {x y} {
    contact via1 $x $y
    contact via2 $x $y
}

proc pin {net layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# A transistor from the kit's generator with its diffusion centred at (x, y).
# pads is both, top or bottom: the side of the gate contacts. With one side
# only, the source and drain strips can leave on metal1 from the other side.
# The generator's box is symmetric only with both contacts, so that variant
# is measured once for each size to place the one-sided ones.
proc generate {type name w l nf top bottom} {
    set params [sky130::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc $top
    dict set params botc $bottom
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    set size [box values]
    select clear
    return $size
}

proc device {type name x y w l nf {pads both}} {
    global half_height geometry
    set key "$type $w $l $nf"
    if {![info exists half_height($key)]} {
        set size [generate $type probe_device $w $l $nf 1 1]
        select cell probe_device
        delete
        set half_height($key) [expr {([lindex $size 3] - [lindex $size 1]) / 2}]
    }
    set top    [expr {$pads ne "bottom"}]
    set bottom [expr {$pads ne "top"}]
    set size [generate $type $name $w $l $nf $top $bottom]
    set width [expr {[lindex $size 2] - [lindex $size 0]}]
    set llx [expr {round($x * 200) - $width / 2}]
    if {$pads eq "top"} {
        set lly [expr {round($y * 200) - ([lindex $size 3] - [lindex $size 1]) + $half_height($key)}]
    } else {
        set lly [expr {round($y * 200) - $half_height($key)}]
    }
    select cell $name
    move to $llx $lly
    select clear

    # contact columns and gate contact rows, from the kit's spacing rules
    if {[string match *g5v0d10v5 $type]} {
        set pitch [expr {$l + 0.4}]
        set pad_gap 0.16
    } elseif {[string match *pfet* $type]} {
        set pitch [expr {$l + 0.29}]
        set pad_gap 0.205
    } else {
        set pitch [expr {$l + 0.29}]
        set pad_gap 0.16
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    dict set geometry $name strips $strips
    dict set geometry $name top    [expr {$y + $w / 2.0}]
    dict set geometry $name bottom [expr {$y - $w / 2.0}]
    dict set geometry $name pad_gap $pad_gap
    dict set geometry $name pitch $pitch
    dict set geometry $name l $l
    dict set geometry $name nf $nf
}

proc strip {name k} {
    global geometry
    return [lindex [dict get $geometry $name strips] $k]
}

# Metal1 from strip k of a device to height y, outside its diffusion
proc extend {name k y} {
    global geometry
    set x [strip $name $k]
    set top [dict get $geometry $name top]
    set bottom [dict get $geometry $name bottom]
    if {$y > $top} {
        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
    return $x
}

# Metal1 bar over every gate contact on one side; returns its centre height
proc gate_bar {name side} {
    global geometry
    set gap [dict get $geometry $name pad_gap]
    set pitch [dict get $geometry $name pitch]
    set reach [expr {max([dict get $geometry $name l] / 2 - 0.02, 0.145)}]
    set first [expr {[strip $name 0] + $pitch / 2 - $reach}]
    set last  [expr {[strip $name end] - $pitch / 2 + $reach}]
    if {$side eq "top"} {
        set edge [dict get $geometry $name top]
        set y1 [expr {$edge + $gap}]
        set y2 [expr {$edge + $gap + 0.23}]
    } else {
        set edge [dict get $geometry $name bottom]
        set y1 [expr {$edge - $gap - 0.23}]
        set y2 [expr {$edge - $gap}]
    }
    rect metal1 $first $y1 $last $y2
    return [expr {($y1 + $y2) / 2}]
}

# Substrate tap strip on local interconnect, cut every 0.5 um
proc ptap {x1 x2 y} {
    rect psd [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# Read transistors
# ----------------------------------------------------------------------------
# One row of equal fingers, W 3 L 1.5 each, at a 2.6 um pitch: an rlr load,
# storage row 0 (two fingers), the P and AP references, storage row 1 (two
# fingers) and an rlr load. The references sit in the middle so that a gradient
# along the row moves both halves of the comparison alike.
set m2_l     1.5
set m2_w     3.0
set m2_pitch 2.6
set m2_y     0.0
set m2_names {load_left x0_a x0_b xp xap x1_a x1_b load_right}
set index 0
foreach name $m2_names {
    set m2_x($name) [expr {$index * $m2_pitch}]
    device sky130_fd_pr__nfet_01v8 m2_$name $m2_x($name) $m2_y $m2_w $m2_l 1
    incr index
}

# ----------------------------------------------------------------------------
# Access transistors
# ----------------------------------------------------------------------------
# W 9 as two fingers of 4.5 with the drain (X) in the middle
set m1_l 0.8
set m1_w 4.5
set m1_y -7.0
array set m1_x {x0 4.4 xp 7.4 xap 10.4 x1 13.4}
foreach name {x0 xp xap x1} {
    device sky130_fd_pr__nfet_g5v0d10v5 m1_$name $m1_x($name) $m1_y $m1_w $m1_l 2
}

# ----------------------------------------------------------------------------
# Substrate taps and ground rails
# ----------------------------------------------------------------------------
set left  -1.6
set right 19.8
foreach rail_y {2.6 -3.0 -12.6} {
    ptap -1.0 19.2 $rail_y
    rect metal1 $left [expr {$rail_y - 0.2}] $right [expr {$rail_y + 0.2}]
    for {set x -0.8} {$x < 19.1} {set x [expr {$x + 1.0}]} {
        rect viali $x [expr {$rail_y - 0.085}] [expr {$x + 0.17}] [expr {$rail_y + 0.085}]
    }
}
rect metal1 $left -12.8 [expr {$left + 0.4}] 2.8
pin vss metal1 [expr {$left + 0.2}] 0

# ----------------------------------------------------------------------------
# Read transistor wiring
# ----------------------------------------------------------------------------
# Six metal2 lines run over the row, with rl and rlr in the middle as a
# matched pair. Each finger drops its source and drain onto its own line.
set m2_half_pitch [expr {($m2_l + 0.29) / 2}]
array set line_y {rsl0 1.25 rslp 0.75 rl 0.25 rlr -0.25 rslap -0.75 rsl1 -1.25}
foreach net {rsl0 rslp rl rlr rslap rsl1} {
    rect metal2 -1.0 [expr {$line_y($net) - 0.15}] $right [expr {$line_y($net) + 0.15}]
    pin $net metal2 -0.8 $line_y($net)
}

array set source_line {x0_a rsl0 x0_b rsl0 xp rslp xap rslap x1_a rsl1 x1_b rsl1}
array set drain_line  {x0_a rl x0_b rl xp rlr xap rlr x1_a rl x1_b rl}
foreach name [array names source_line] {
    contact via1 [expr {$m2_x($name) - $m2_half_pitch}] $line_y($source_line($name))
    contact via1 [expr {$m2_x($name) + $m2_half_pitch}] $line_y($drain_line($name))
}

# The end fingers load rlr like the storage drains load rl: drain on rlr,
# source and gate on the upper ground rail
foreach name {load_left load_right} {
    rect metal1 [expr {$m2_x($name) - 1.01}] 1.3 [expr {$m2_x($name) - 0.5}] 2.8
    contact via1 [expr {$m2_x($name) + $m2_half_pitch}] $line_y(rlr)
}

# ----------------------------------------------------------------------------
# Cell nodes X
# ----------------------------------------------------------------------------
# The lower gate contacts of each cell's read fingers are joined on metal1,
# and metal3 takes X down to the drain of its access transistor.
set pad_half [expr {$m2_l / 2 - 0.02}]
array set x_fingers {x0 {x0_a x0_b} xp {xp} xap {xap} x1 {x1_a x1_b}}
set m1_drain_top [expr {$m1_y + $m1_w / 2 - 0.45}]
foreach net {x0 xp xap x1} {
    set fingers $x_fingers($net)
    set from [expr {$m2_x([lindex $fingers 0]) - $pad_half}]
    set to   [expr {$m2_x([lindex $fingers end]) + $pad_half}]
    rect metal1 $from -1.89 $to -1.66
    set x $m1_x($net)
    rect metal1 [expr {$x - 0.2}] -2.2 [expr {$x + 0.2}] -1.66
    stack13 $x -2.2
    rect metal3 [expr {$x - 0.2}] $m1_drain_top [expr {$x + 0.2}] -2.2
    stack13 $x $m1_drain_top
    pin $net metal3 $x -3.6
}

# ----------------------------------------------------------------------------
# Access transistor wiring
# ----------------------------------------------------------------------------
# Sources on a wide metal2 line over the lower part of the row, gates on
# metal2 lines below it
set m1_half_pitch [expr {$m1_l + 0.4}]
set sl_top [expr {$m1_drain_top - 0.8}]
rect metal2 -1.0 [expr {$m1_y - 1.8}] $right $sl_top
pin sl metal2 -0.6 $m1_y
foreach net {x0 xp xap x1} {
    foreach side {-1 1} {
        set x [expr {$m1_x($net) + $side * $m1_half_pitch}]
        contact via1 $x [expr {$m1_y - 1.2}]
        contact via1 $x [expr {$m1_y - 0.4}]
    }
}

array set wl_net {x0 wl0 xp wlp xap wlap x1 wl1}
array set wl_y   {x0 -10.3 xp -10.8 xap -11.3 x1 -11.8}
set gate_bottom [expr {$m1_y - $m1_w / 2 - 0.39}]
set gate_top    [expr {$m1_y - $m1_w / 2 - 0.16}]
foreach net {x0 xp xap x1} {
    set x $m1_x($net)
    rect metal1 [expr {$x - 0.925}] $gate_bottom [expr {$x + 0.925}] $gate_top
    rect metal1 [expr {$x - 0.2}] [expr {$wl_y($net) - 0.2}] [expr {$x + 0.2}] $gate_top
    contact via1 $x $wl_y($net)
}
foreach net {x0 xp xap x1} {
    set y $wl_y($net)
    rect metal2 -1.0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    pin $wl_net($net) metal2 -0.8 $y
}

# ----------------------------------------------------------------------------
# Sense amplifier: mirrors and read-mode switch
# ----------------------------------------------------------------------------
# Each mirror device is two units in the order ABCDDCBA with a dummy at each
# end, so the four share one centroid. All strips leave upward into a channel
# of metal2 lines, and every gate contact is below the row. The latch outputs
# rise through a gap at the centre of the row, where no strip lies under
# them, and each output line in the channel runs between two supply lines,
# so that both sides of the latch see the same coupling.
set mirror_w    16.0
set mirror_l    2.0
set p_bottom    2.0
set p_y         [expr {$p_bottom + $mirror_w / 2}]
set p_top       [expr {$p_bottom + $mirror_w}]
set p_pitch     [expr {$mirror_l + 1.0}]
set p_gap       1.6
set p_names {pdummy_left md1_a mo1_a md2_a mo2_a mo2_b md2_b mo1_b md1_b pdummy_right}
set index 0
foreach name $p_names {
    set p_x($name) [expr {22.0 + $mirror_l / 2 + $index * $p_pitch + ($index > 4) * $p_gap}]
    device sky130_fd_pr__pfet_01v8_lvt $name $p_x($name) $p_y $mirror_w $mirror_l 1 bottom
    incr index
}
set switch_left [expr {$p_x(pdummy_right) + $p_pitch / 2 + 1.0}]
set sa_end [expr {$switch_left + 1.1 + 0.6}]

# The switch is two single fingers, because the kit's generator alternates
# gate contacts between the two ends on a multi-finger device this short.
set switch_names {ms_0 ms_1}
set index 0
foreach name $switch_names {
    set p_x($name) [expr {$switch_left + $index * 1.1}]
    device sky130_fd_pr__pfet_01v8_hvt $name $p_x($name) $p_y $mirror_w 0.15 1 bottom
    incr index
}

set centre [expr {($p_x(mo2_a) + $p_x(mo2_b)) / 2}]
set p_lines {rl tail rlr vdd out_cell vdd_mid out_ref vdd_top}
set index 0
foreach net $p_lines {
    set p_line($net) [expr {$p_top + 0.6 + 0.5 * $index}]
    rect metal2 22.0 [expr {$p_line($net) - 0.15}] [expr {$sa_end + 0.3}] [expr {$p_line($net) + 0.15}]
    incr index
}

array set p_drain {md1_a rl mo1_a out_cell md2_a rlr mo2_a out_ref
                   mo2_b out_ref md2_b rlr mo1_b out_cell md1_b rl}
foreach name [array names p_drain] {
    contact via1 [extend $name 0 [expr {$p_line(tail) + 0.2}]] $p_line(tail)
    contact via1 [extend $name 1 [expr {$p_line($p_drain($name)) + 0.2}]] $p_line($p_drain($name))
}
# Dummies and switch sources run on up into the tap rail
set tap_y [expr {$p_top + 4.9}]
foreach name {pdummy_left pdummy_right} {
    set cover [expr {$mirror_l / 2 + 0.26}]
    rect metal1 [expr {$p_x($name) - $cover}] [expr {$p_y - $mirror_w / 2 - 0.45}] \
        [expr {$p_x($name) + $cover}] [expr {$p_y + $mirror_w / 2}]
    set x [extend $name 0 $tap_y]
    extend $name 1 $tap_y
    foreach net {vdd vdd_mid vdd_top} { contact via1 $x $p_line($net) }
}
foreach name $switch_names {
    set x [extend $name 0 $tap_y]
    foreach net {vdd vdd_mid vdd_top} { contact via1n $x $p_line($net) }
    contact via1n [extend $name 1 [expr {$p_line(tail) + 0.16}]] $p_line(tail)
    set switch_bar [gate_bar $name bottom]
}
rect metal1 [expr {$p_x(ms_0) - 0.145}] [expr {$switch_bar - 0.115}] \
    [expr {$p_x(ms_1) + 0.145}] [expr {$switch_bar + 0.115}]

# Gates: one bar for each group of like units, down to the input lines
set bar_y [gate_bar md1_a bottom]
foreach group {{md1_a mo1_a rl} {md2_a md2_b rlr} {mo1_b md1_b rl}} {
    lassign $group first last net
    foreach name [lrange $group 0 1] { gate_bar $name bottom }
    rect metal1 [expr {$p_x($first) - 0.48}] [expr {$bar_y - 0.115}] \
        [expr {$p_x($last) + 0.48}] [expr {$bar_y + 0.115}]
    set x [expr {($p_x($first) + $p_x($last)) / 2}]
    rect metal1 [expr {$x - 0.2}] $line_y($net) [expr {$x + 0.2}] $bar_y
    contact via1 $x $line_y($net)
}
foreach name {mo2_a mo2_b} { gate_bar $name bottom }

# Input lines continue from the cells, and rise to the channel lines
foreach net {rl rlr} {
    rect metal2 $right [expr {$line_y($net) - 0.15}] [expr {$p_x(md1_b) + 0.5}] [expr {$line_y($net) + 0.15}]
}
array set riser_x {rl 20.4 rlr 21.2}
foreach net {rl rlr} {
    set x $riser_x($net)
    rect metal2 [expr {$x - 0.2}] [expr {$p_line($net) - 0.15}] 22.0 [expr {$p_line($net) + 0.15}]
    contact via2 $x $line_y($net)
    contact via2 $x $p_line($net)
    rect metal3 [expr {$x - 0.15}] $line_y($net) [expr {$x + 0.15}] $p_line($net)
}

# Well, taps and the supply rail
rect nwell 21.4 [expr {$p_bottom - 1.6}] [expr {$sa_end + 0.5}] [expr {$tap_y + 0.5}]
rect nsd 21.7 [expr {$tap_y - 0.21}] [expr {$sa_end + 0.2}] [expr {$tap_y + 0.21}]
rect nsc 21.825 [expr {$tap_y - 0.085}] [expr {$sa_end + 0.075}] [expr {$tap_y + 0.085}]
rect locali 21.745 [expr {$tap_y - 0.085}] [expr {$sa_end + 0.155}] [expr {$tap_y + 0.085}]
rect metal1 21.7 [expr {$tap_y - 0.2}] [expr {$sa_end + 0.2}] [expr {$tap_y + 0.2}]
for {set x 22.0} {$x < $sa_end - 0.1} {set x [expr {$x + 1.0}]} {
    rect viali $x [expr {$tap_y - 0.085}] [expr {$x + 0.17}] [expr {$tap_y + 0.085}]
}
pin vdd metal1 22.0 $tap_y

# A second well tap below the row, on local interconnect only because the
# gate stubs cross it, keeps the lower ends of the tall mirrors within the
# latch-up distance. It joins the supply rail at the right end.
set low_tap_y [expr {$p_bottom - 1.15}]
rect nsd 21.7 [expr {$low_tap_y - 0.21}] [expr {$sa_end + 0.3}] [expr {$low_tap_y + 0.21}]
rect nsc 21.825 [expr {$low_tap_y - 0.085}] [expr {$sa_end + 0.175}] [expr {$low_tap_y + 0.085}]
rect locali 21.745 [expr {$low_tap_y - 0.085}] [expr {$sa_end + 0.255}] [expr {$low_tap_y + 0.085}]
contact mcon [expr {$sa_end + 0.1}] $low_tap_y
rect metal1 [expr {$sa_end - 0.1}] $low_tap_y [expr {$sa_end + 0.3}] $tap_y

# ----------------------------------------------------------------------------
# Sense amplifier: latch, resets and clamps
# ----------------------------------------------------------------------------
# The latch pair is two units each in the order ABBA between dummies. Gate
# contacts are above the row and strips leave downward into a channel.
set latch_w 2.0
set latch_l 1.0
set n_top  -3.0
set n_names {ndummy_left mn1_a mn2_a mn2_b mn1_b ndummy_right}
set index 0
foreach name $n_names {
    set n_x($name) [expr {23.0 + $index * 2.0}]
    device sky130_fd_pr__nfet_01v8 $name $n_x($name) [expr {$n_top - $latch_w / 2}] $latch_w $latch_l 1 top
    incr index
}
set small_left [expr {$centre + 3.0}]
set n_end [expr {$small_left + 5.5}]
set index 0
foreach name {mc1 mc2 mr1 mr2} {
    set n_x($name) [expr {$small_left + $index * 1.5}]
    device sky130_fd_pr__nfet_01v8 $name $n_x($name) [expr {$n_top - 0.5}] 1.0 0.15 1 top
    incr index
}

# As above, each latch output line runs between two ground lines
array set n_line {vss -5.6 out_cell -6.1 vss_mid -6.6 out_ref -7.1 vss_low -7.6 rl -8.1 rlr -8.6}
foreach net {vss out_cell vss_mid out_ref vss_low} {
    rect metal2 21.6 [expr {$n_line($net) - 0.15}] $n_end [expr {$n_line($net) + 0.15}]
}
foreach net {rl rlr} {
    rect metal2 [expr {$riser_x($net) - 0.2}] [expr {$n_line($net) - 0.15}] $n_end [expr {$n_line($net) + 0.15}]
    contact via2 $riser_x($net) $n_line($net)
    rect metal3 [expr {$riser_x($net) - 0.15}] $n_line($net) [expr {$riser_x($net) + 0.15}] $line_y($net)
}

array set n_drain {mn1_a out_cell mn2_a out_ref mn2_b out_ref mn1_b out_cell
                   mc1 rl mc2 rlr mr1 out_cell mr2 out_ref}
foreach name [array names n_drain] {
    if {[string match mn* $name]} { set cut via1 } else { set cut via1n }
    contact $cut [extend $name 0 [expr {$n_line(vss) - 0.2}]] $n_line(vss)
    contact $cut [extend $name 1 [expr {$n_line($n_drain($name)) - 0.2}]] $n_line($n_drain($name))
}
foreach name {ndummy_left ndummy_right} {
    set cover [expr {$latch_l / 2 + 0.26}]
    rect metal1 [expr {$n_x($name) - $cover}] $n_top [expr {$n_x($name) + $cover}] [expr {$n_top + 0.45}]
    rect metal1 [expr {$n_x($name) - $cover}] [expr {$n_top - $latch_w}] [expr {$n_x($name) + $cover}] $n_top
    set x [extend $name 0 [expr {$n_line(vss_low) - 0.2}]]
    foreach net {vss vss_mid vss_low} { contact via1 $x $n_line($net) }
}

# Gate lines above the row: the latch pair crosses over between ground
# lines, and the clamps and resets take rd_n and se_n
array set gate_line {vss_high -0.75 out_cell -1.25 vss_gate -1.75 out_ref -2.25 vss_low_gate -2.75 se_n -1.25 rd_n -2.25}
foreach net {vss_high out_cell vss_gate out_ref vss_low_gate} {
    rect metal2 22.0 [expr {$gate_line($net) - 0.15}] [expr {$centre + 0.6}] [expr {$gate_line($net) + 0.15}]
}
set x $n_x(ndummy_left)
rect metal1 [expr {$x - 0.2}] $n_top [expr {$x + 0.2}] [expr {$gate_line(vss_high) + 0.16}]
foreach net {vss_high vss_gate vss_low_gate} { contact via1n $x $gate_line($net) }
set control_left [expr {$small_left - 0.4}]
rect metal2 $control_left [expr {$gate_line(se_n) - 0.15}] $n_end [expr {$gate_line(se_n) + 0.15}]
rect metal2 $control_left [expr {$gate_line(rd_n) - 0.15}] [expr {($p_x(ms_0) + $p_x(ms_1)) / 2 + 0.25}] [expr {$gate_line(rd_n) + 0.15}]

set gate_y [gate_bar mn1_a top]
foreach group {{mn1_a mn1_a out_ref} {mn2_a mn2_b out_cell} {mn1_b mn1_b out_ref}
               {mc1 mc2 rd_n} {mr1 mr2 se_n}} {
    lassign $group first last net
    gate_bar $first top
    gate_bar $last top
    set reach [expr {[string match mn* $first] ? 0.48 : 0.145}]
    rect metal1 [expr {$n_x($first) - $reach}] [expr {$gate_y - 0.115}] \
        [expr {$n_x($last) + $reach}] [expr {$gate_y + 0.115}]
    set x [expr {($n_x($first) + $n_x($last)) / 2}]
    rect metal1 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] $gate_line($net)
    contact via1 $x $gate_line($net)
}

# Latch outputs rise through the gap in the mirror row to the mirror channel
# and fall to the reset and clamp channel
array set out_x [list out_cell [expr {$centre - 0.35}] out_ref [expr {$centre + 0.35}]]
foreach net {out_cell out_ref} {
    set x $out_x($net)
    foreach y [list $p_line($net) $gate_line($net) $n_line($net)] {
        contact via2 $x $y
    }
    rect metal3 [expr {$x - 0.15}] $n_line($net) [expr {$x + 0.15}] $p_line($net)
}

# Read-mode switch gate on rd_n
set x [expr {($p_x(ms_0) + $p_x(ms_1)) / 2}]
rect metal1 [expr {$x - 0.2}] $gate_line(rd_n) [expr {$x + 0.2}] $switch_bar
contact via1 $x $gate_line(rd_n)

# ----------------------------------------------------------------------------
# Sense amplifier: control inverters and output latch
# ----------------------------------------------------------------------------
# Kit cells in one row on their own rails. The row's ground joins the
# substrate tap and the lower ground rail of the cells, and its supply rises
# to the mirror channel's vdd line on the right.
set ptap_y -9.4
set cell_y [expr {$ptap_y - 4.0}]
array set cell_x [list x3 24.0 x4 27.0 tap 30.2 x2 [expr {$small_left - 0.9}] x1 [expr {$small_left + 2.6}]]
array set cell_kind {x3 nor2_1 x4 nor2_1 tap tapvpwrvgnd_1 x2 inv_1 x1 inv_1}
foreach name {x3 x4 tap x2 x1} {
    box $cell_x($name)um ${cell_y}um $cell_x($name)um ${cell_y}um
    getcell sky130_fd_sc_hd__$cell_kind($name)
    identify $name
}
rect nwell 21.6 [expr {$cell_y + 1.305}] [expr {$sa_end + 0.2}] [expr {$cell_y + 2.91}]
set vgnd $cell_y
set vpwr [expr {$cell_y + 2.72}]
rect metal1 20.7 [expr {$vgnd - 0.24}] [expr {$cell_x(x1) + 1.38}] [expr {$vgnd + 0.24}]
rect metal1 22.0 [expr {$vpwr - 0.24}] $sa_end [expr {$vpwr + 0.24}]

# Substrate tap for the latch row, and the ground ties
ptap 21.2 [expr {$sa_end - 0.8}] $ptap_y
rect metal1 20.7 [expr {$ptap_y - 0.2}] [expr {$sa_end - 0.6}] [expr {$ptap_y + 0.2}]
for {set x 21.4} {$x < $sa_end - 0.9} {set x [expr {$x + 1.0}]} {
    rect viali $x [expr {$ptap_y - 0.085}] [expr {$x + 0.17}] [expr {$ptap_y + 0.085}]
}
rect metal1 20.7 [expr {$vgnd - 0.24}] 21.1 $ptap_y
rect metal1 $right -12.8 21.1 -12.4
rect metal1 21.6 $ptap_y 22.0 $n_line(vss)
foreach net {vss vss_mid vss_low} { contact via1 21.8 $n_line($net) }

set x [expr {$sa_end - 0.2}]
contact via1 $x $vpwr
contact via2 $x $vpwr
rect metal3 [expr {$x - 0.15}] $vpwr [expr {$x + 0.15}] $p_line(vdd)
contact via2 $x $p_line(vdd)

# Cell pins, from the kit's LEF: mcon onto the pin's own local
# interconnect, then via1 on a small metal1 pad
proc pin_via {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    contact via1n $x $y
}

# rd and se enter on the inverters, whose outputs rise to the gate lines
foreach {name net} {x1 rd x2 se} {
    set x [expr {$cell_x($name) + 0.485}]
    pin_via $x [expr {$cell_y + 1.195}]
    pin $net metal2 $x [expr {$cell_y + 1.195}]
}
proc pin_riser {x y target} {
    pin_via $x $y
    contact via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
    contact via2 $x $target
}
foreach {name net} {x1 rd_n x2 se_n} {
    pin_riser [expr {$cell_x($name) + 0.885}] [expr {$cell_y + 2.0}] $gate_line($net)
}

# Output latch inputs from the latch channel
foreach {name net} {x3 out_cell x4 out_ref} {
    pin_riser [expr {$cell_x($name) + 1.12}] [expr {$cell_y + 1.2}] $n_line($net)
}

# Cross-coupled output NOR pair on two metal2 lines below the row: each pin
# steps aside on metal2 and drops on metal3
array set out_line [list dout [expr {$cell_y - 0.65}] dout_n [expr {$cell_y - 1.15}]]
foreach {name pin_x pin_y net side} {
    x3 0.26 2.0  dout   -0.3
    x3 0.26 1.2  dout_n -1.0
    x4 0.26 1.2  dout   -0.3
    x4 0.68 0.575 dout_n 2.0
} {
    set x [expr {$cell_x($name) + $pin_x}]
    set y [expr {$cell_y + $pin_y}]
    set drop [expr {$cell_x($name) + $side}]
    pin_via $x $y
    rect metal2 [expr {min($x, $drop) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $drop) + 0.2}] [expr {$y + 0.15}]
    contact via2 $drop $y
    rect metal3 [expr {$drop - 0.15}] $out_line($net) [expr {$drop + 0.15}] $y
    contact via2 $drop $out_line($net)
}
rect metal2 [expr {$cell_x(x3) - 0.5}] [expr {$out_line(dout) - 0.15}] [expr {$cell_x(x4) - 0.1}] [expr {$out_line(dout) + 0.15}]
rect metal2 [expr {$cell_x(x3) - 1.2}] [expr {$out_line(dout_n) - 0.15}] [expr {$cell_x(x4) + 2.2}] [expr {$out_line(dout_n) + 0.15}]
pin dout metal2 [expr {$cell_x(x3) + 1.0}] $out_line(dout)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "drc_errors = $errors"
foreach {reason boxes} [drc listall why] {
    puts "drc: $reason ([llength $boxes])"
    foreach area [lrange $boxes 0 2] { puts "    at $area" }
}
gds write $out_dir/read_core.gds
quit -noprompt
