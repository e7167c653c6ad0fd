# ============================================================================
# read_core.tcl
# Magic layout of the read core, the bottom slice of one column
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/read_core.tcl
# Writes build/layout/read_core.gds. All coordinates are in um.

set out_dir build/layout
file mkdir $out_dir

source layout/draw.tcl
source layout/pitch.tcl
source layout/storage_tile.tcl
source layout/reference_tile.tcl
source layout/sense_amp.tcl

cellname create read_core
load read_core
snap internal

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
# The sense amplifier below y = 0, then the AP and P reference rows and
# storage rows 0 and 1. The column's rows 2 to 15 continue above.
set axis [expr {$column_pitch / 2}]
set rows {
    xap reference_tile wlap rslap
    xp  reference_tile wlp  rslp
    x0  storage_tile   wl0  rsl0
    x1  storage_tile   wl1  rsl1
}
place sense_amp sense 0 0
set row 0
foreach {x cell wl rsl} $rows {
    set base [expr {$row * $row_pitch}]
    place $cell row_$x 0 $base

    # cell node, row lines; heights from the tile scripts
    pin $x   metal4 [expr {$axis - 0.3}] [expr {$base + $x_y - 0.2}] [expr {$axis + 0.3}] [expr {$base + $x_y + 0.2}]
    pin $wl  metal3 0 [expr {$base + $m1_y - 0.4}] 0.6 [expr {$base + $m1_y + 0.4}]
    pin $rsl metal3 0 [expr {$base + $m2_y - 0.2}] 1.2 [expr {$base + $m2_y + 0.2}]
    incr row
}
set top [expr {$row * $row_pitch}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Column lines at the top edge, where row 2 joins
pin rl  metal2 [expr {$axis - 2.22}] [expr {$top - 0.9}] [expr {$axis - 1.92}] $top
pin rlr metal2 [expr {$axis + 1.92}] [expr {$top - 0.9}] [expr {$axis + 2.22}] $top
pin sl  metal4 [expr {$axis - 2.1}] [expr {$top - 0.8}] [expr {$axis - 1.3}] $top
pin bl  metal5 [expr {$axis - 0.8}] [expr {$top - 2.6}] [expr {$axis + 0.8}] $top

# Controls and supplies at the left edge, dout at the bottom edge
pin rd   metal3 0 [expr {$rd_y - 0.2}] 1.2 [expr {$rd_y + 0.2}]
pin se   metal3 0 [expr {$se_y - 0.2}] 1.2 [expr {$se_y + 0.2}]
pin vdd  metal3 0 [expr {$ring_low - 0.15}] 1.6 [expr {$ring_low + 0.15}]
pin vss  metal3 0 -0.75 0.4 -0.15
pin dout metal2 [expr {$axis - 0.15}] $bottom [expr {$axis + 0.15}] [expr {$bottom + 0.9}]

puts [format "slice = %.2f by %.2f um" $column_pitch [expr {$top - $bottom}]]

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
    foreach area [lrange $boxes 0 2] { puts "    at [lmap value $area {expr {$value / 200.0}}]" }
}
gds write $out_dir/read_core.gds
quit -noprompt
