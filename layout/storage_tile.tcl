# ============================================================================
# storage_tile.tcl
# Magic layout of one storage cell at the array pitch
# ============================================================================
# Sourced by layout/read_core.tcl after layout/draw.tcl and layout/pitch.tcl.
# The tile holds the storage cell (M1, M2A, M2B) and the two off M2 fingers
# that every storage row adds to rlr. rl and rlr lie mirrored about the
# tile's centre line, each over the shared drain of a finger pair.

cellname create storage_tile
load storage_tile
snap internal

set axis    [expr {$column_pitch / 2}]
set m1_y    1.45
set m2_y    4.75
set m2_dx   2.07
set tap_y   6.725
set m2_base [expr {$m2_y - 1.5}]
set m2_pad  [expr {$m2_base - 0.275}]
set x_y     3.6

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# M1 is turned so that its gates run along the row with contacts at both
# ends. Its strips are, from the bottom, sl, X and sl.
device sky130_fd_pr__nfet_g5v0d10v5 m1 $axis $m1_y 4.5 0.8 2 both 1

# M2A and M2B on rl at the left, the two off fingers on rlr at the right,
# all with their gate contacts below
device sky130_fd_pr__nfet_01v8 m2_cell [expr {$axis - $m2_dx}] $m2_y 3 1.5 2 bottom
device sky130_fd_pr__nfet_01v8 m2_load [expr {$axis + $m2_dx}] $m2_y 3 1.5 2 bottom

tap p 0 $column_pitch $tap_y

# ----------------------------------------------------------------------------
# Column lines
# ----------------------------------------------------------------------------
# rl and rlr on metal2 over the drains, sl and ground in pairs on metal4,
# bl on metal5
foreach side {-1 1} {
    set x [expr {$axis + $side * $m2_dx}]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $row_pitch
    foreach y [list [expr {$m2_y - 0.75}] [expr {$m2_y + 0.75}]] {
        via via1 $x $y
    }
    set x [expr {$axis + $side * 1.7}]
    rect metal4 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $row_pitch
    set x [expr {$axis + $side * 3.3}]
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $row_pitch
    stack $x $tap_y 1 4 h
}
rect metal5 [expr {$axis - 0.8}] 0 [expr {$axis + 0.8}] $row_pitch

# ----------------------------------------------------------------------------
# Row lines
# ----------------------------------------------------------------------------
# wl over M1 and rsl over the read fingers, on metal3
rect metal3 0 [expr {$m1_y - 0.55}] $column_pitch [expr {$m1_y + 0.55}]
rect metal3 0 [expr {$m2_y - 0.5}] $column_pitch [expr {$m2_y + 0.5}]

# ----------------------------------------------------------------------------
# Access transistor
# ----------------------------------------------------------------------------
# Gate contacts joined at each end and taken up to wl; both sources up to
# the two sl lines
foreach side {-1 1} {
    set x [expr {$axis + $side * 2.525}]
    rect metal1 [expr {$x - 0.13}] [expr {$m1_y - 0.925}] [expr {$x + 0.13}] [expr {$m1_y + 0.925}]
    stack $x $m1_y 1 3
    foreach rise {-1.09 1.09} {
        stack [expr {$axis + $side * 1.5}] [expr {$m1_y + $rise}] 1 4 h
    }
}

# ----------------------------------------------------------------------------
# Cell node X
# ----------------------------------------------------------------------------
# From M1's drain on metal2 over its upper source to the read gates, and up
# to a metal4 pad under bl, where the junction lands
set x [expr {$axis - 0.8}]
via via1 $x $m1_y h
rect metal2 [expr {$x - 0.15}] [expr {$m1_y - 0.16}] [expr {$x + 0.15}] [expr {$x_y + 0.2}]
rect metal1 [expr {$axis - $m2_dx - 1.625}] [expr {$m2_pad - 0.115}] \
    [expr {$axis - $m2_dx + 1.625}] [expr {$m2_pad + 0.115}]
via via1 $x $m2_pad h
stack $x $x_y 2 4 h
rect metal4 [expr {$axis - 0.965}] [expr {$x_y - 0.3}] [expr {$axis + 0.965}] [expr {$x_y + 0.3}]

# ----------------------------------------------------------------------------
# Read transistors
# ----------------------------------------------------------------------------
# Cell sources up to rsl; the off fingers' gates and sources on the tap
foreach offset {-3.86 -0.28} {
    stack [expr {$axis + $offset}] $m2_y 1 3
}
rect metal1 [expr {$axis + $m2_dx - 1.625}] [expr {$m2_pad - 0.115}] \
    [expr {$axis + $m2_dx + 1.625}] [expr {$m2_pad + 0.115}]
foreach offset {0.28 3.86} {
    set x [expr {$axis + $offset}]
    rect metal1 [expr {$x - 0.115}] [expr {$m2_base + 3.0}] [expr {$x + 0.115}] $tap_y
}
set x [expr {$axis + 3.86}]
rect metal1 [expr {$x - 0.115}] [expr {$m2_pad - 0.115}] [expr {$x + 0.115}] $m2_base
rect metal1 [expr {$axis + $m2_dx + 1.5}] [expr {$m2_pad - 0.115}] $x [expr {$m2_pad + 0.115}]

frame_check storage_tile 0 0 $column_pitch $row_pitch
