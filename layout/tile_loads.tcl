# ============================================================================
# tile_loads.tcl
# Extracted wire loads of the storage tile
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/tile_loads.tcl
# Writes build/layout/tile_loads/tile_array.spice, the capacitance-only
# extraction of three by three storage tiles, and tile_array.txt, with the
# tiles that each line crosses and the length of the read core's column
# lines. All coordinates are in um.

set out_dir build/layout/tile_loads
file mkdir $out_dir

source layout/draw.tcl
source layout/pitch.tcl
source layout/storage_tile.tcl
source layout/sense_amp.tcl

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
cellname create tile_array
load tile_array
snap internal
set size 3
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        place storage_tile tile_${row}_$column \
            [expr {$column * $column_pitch}] [expr {$row * $row_pitch}]
    }
}

# The labels go on the flattened array, so that every one of them lands on
# paint of its own cell and names the whole net.
flatten tile_array_flat
load tile_array_flat
snap internal

# ----------------------------------------------------------------------------
# Nets of the centre column, row and tile
# ----------------------------------------------------------------------------
# Each label sits in the middle tile, clear of the contacts
set centre [expr {$column_pitch + $column_pitch / 2}]
set base   $row_pitch
set along  [expr {$base + 0.3}]
proc name {net layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}
name rl  metal2 [expr {$centre - $m2_dx}] $along
name rlr metal2 [expr {$centre + $m2_dx}] $along
name sl  metal4 [expr {$centre - 1.7}] $along
name bl  metal5 $centre $along
name vss metal4 [expr {$centre - 3.3}] $along
name wl  metal3 [expr {$column_pitch + 0.2}] [expr {$base + $m1_y}]
name rsl metal3 [expr {$centre + 1.2}] [expr {$base + $m2_y}]
name x   metal4 $centre [expr {$base + $x_y}]

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
# Capacitance only, every coupling kept however small
select top cell
extract path $out_dir
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -p $out_dir -o $out_dir/tile_array.spice

# ----------------------------------------------------------------------------
# Slice length
# ----------------------------------------------------------------------------
# bl and sl run from the sense amplifier's bottom edge to the top of storage
# row 1, over the amplifier and the slice's four rows.
load sense_amp
select top cell
lassign [box values] x1 y1 x2 y2
select clear
set slice [expr {4 * $row_pitch + ($y2 - $y1) / 200.0}]
set file [open $out_dir/tile_array.txt w]
puts $file "tiles = $size"
puts $file [format "slice_length = %.3f" $slice]
close $file
puts [format "slice_length = %.3f um" $slice]
quit -noprompt
