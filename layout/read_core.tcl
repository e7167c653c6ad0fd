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

# Contact cut of one kind centred at (x, y), with both metals around it
proc contact {kind x y} {
    set half 0.16
    set pad 0.2
    switch $kind {
        mcon { set lower locali; set upper metal1 }
        via1 { set lower metal1; set upper metal2 }
        via2 { set lower metal2; set upper metal3; set half 0.2; set pad 0.25 }
        via3 { set lower metal3; set upper metal4; set half 0.2; set pad 0.25 }
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# A transistor from the kit's generator, centred at (x, y). Gate contacts
# are drawn on both ends so that the bounding box is symmetric about the
# channel, and the guard ring is left to the taps drawn below.
proc device {type name x y w l nf} {
    set params [sky130::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc 1
    dict set params botc 1
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    set size [box values]
    set width  [expr {[lindex $size 2] - [lindex $size 0]}]
    set height [expr {[lindex $size 3] - [lindex $size 1]}]
    set llx [expr {round($x * 200) - $width / 2}]
    set lly [expr {round($y * 200) - $height / 2}]
    move to $llx $lly
    select clear
}

# Column x of the source and drain contacts of finger edge k (0 .. nf)
proc strip_x {x l nf k pitch_extra} {
    set pitch [expr {$l + $pitch_extra}]
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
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
# One row of equal fingers, W 3 L 1.5 each, at a 2.6 um pitch: a dummy,
# storage row 0 (two fingers), the P and AP references, storage row 1 (two
# fingers) and a dummy. The references sit in the middle so that a gradient
# along the row moves both halves of the comparison alike.
set m2_l     1.5
set m2_w     3.0
set m2_pitch 2.6
set m2_y     0.0
set m2_names {dummy_left x0_a x0_b xp xap x1_a x1_b dummy_right}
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

# Dummies: source, drain and gate shorted on metal1 into the upper rail
foreach name {dummy_left dummy_right} {
    rect metal1 [expr {$m2_x($name) - 1.01}] 1.3 [expr {$m2_x($name) + 1.01}] 2.8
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
cellname filepath read_core $out_dir
writeall force
gds write $out_dir/read_core.gds
quit -noprompt
