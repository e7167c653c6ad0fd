# ============================================================================
# draw.tcl
# Drawing primitives of the layout scripts
# ============================================================================
# Coordinates are in um and fall on Magic's 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------
# One contact centred at (x, y), at its smallest size, with the kit's
# surround on both metals. The wider surround lies along dir (h or v).
# Magic draws the cut inside the contact area.
array set contact_rule {
    mcon {locali metal1 0.17 {0 0}     {0.03 0.06}}
    via1 {metal1 metal2 0.26 {0 0.03}  {0 0.03}}
    via2 {metal2 metal3 0.28 {0 0.045} {0.025 0.025}}
    via3 {metal3 metal4 0.32 {0 0.03}  {0.005 0.005}}
    via4 {metal4 metal5 1.18 {0 0}     {0.12 0.12}}
}

proc surround {layer x y half across along dir} {
    if {$dir eq "h"} {
        set dx [expr {$half + $along}]
        set dy [expr {$half + $across}]
    } else {
        set dx [expr {$half + $across}]
        set dy [expr {$half + $along}]
    }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via {kind x y {dir v}} {
    global contact_rule
    lassign $contact_rule($kind) lower upper size low up
    set half [expr {$size / 2}]
    surround $lower $x $y $half {*}$low $dir
    surround $upper $x $y $half {*}$up $dir
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts from level "from" up to level "to" (0 is local interconnect, 1
# metal1). Metal3 and metal4 between two cuts get a pad of their minimum
# area (0.24 um^2), 0.32 um across and long along dir.
proc stack {x y from to {dir v}} {
    set kinds {mcon via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y $dir
        if {$level > $from && ($level == 3 || $level == 4)} {
            surround metal$level $x $y 0.16 0 0.22 $dir
        }
    }
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A horizontal strip of substrate tap (p) or well tap (n) centred at height
# y, from x1 to x2, on local interconnect and metal1
proc tap {kind x1 x2 y {rail 0.34}} {
    if {$kind eq "p"} { lassign {psd psc} diffusion cut } else { lassign {nsd nsc} diffusion cut }
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $cut [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - $rail / 2}] $x2 [expr {$y + $rail / 2}]
    rect mcon [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
}

# The same strip standing vertically, centred at x, from y1 to y2. Its local
# interconnect and metal1 reach on by "reach" at both ends, into the strips
# that it meets there.
proc tap_column {kind y1 y2 x {rail 0.34} {reach 0}} {
    if {$kind eq "p"} { lassign {psd psc} diffusion cut } else { lassign {nsd nsc} diffusion cut }
    rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 - $reach}] [expr {$x + 0.085}] [expr {$y2 + $reach}]
    rect $cut [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x - $rail / 2}] [expr {$y1 - $reach}] [expr {$x + $rail / 2}] [expr {$y2 + $reach}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.18}] [expr {$x + 0.085}] [expr {$y2 - 0.18}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A transistor from the kit's generator with its diffusion centred at (x, y).
# pads is both, top or bottom, the ends of the gates that get contacts. With
# turn 1 the device is turned a quarter clockwise, so its gates run
# horizontally and the top pads face right. The generator's box is symmetric
# only with pads at both ends, so that variant is measured once for each size
# to place the one-sided ones.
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

proc device {type name x y w l nf {pads both} {turn 0}} {
    global half_height
    set key "$type $w $l $nf"
    if {![info exists half_height($key)]} {
        lassign [generate $type probe_device $w $l $nf 1 1] x1 y1 x2 y2
        select cell probe_device
        delete
        set half_height($key) [expr {($y2 - $y1) / 2}]
    }
    lassign [generate $type $name $w $l $nf [expr {$pads ne "bottom"}] [expr {$pads ne "top"}]] x1 y1 x2 y2
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]

    # distance from the box's lower edge to the diffusion centre
    switch $pads {
        both   { set rise [expr {$height / 2}] }
        top    { set rise [expr {$height - $half_height($key)}] }
        bottom { set rise $half_height($key) }
    }
    select cell $name
    if {$turn} {
        clockwise 90
        select clear
        select cell $name
        set llx [expr {round($x * 200) - $rise}]
        set lly [expr {round($y * 200) - $width / 2}]
    } else {
        set llx [expr {round($x * 200) - $width / 2}]
        set lly [expr {round($y * 200) - $rise}]
    }
    move to $llx $lly
    select clear
}

# An instance of a cell with the cell's origin at (x, y)
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# ----------------------------------------------------------------------------
# Pins and checks
# ----------------------------------------------------------------------------
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make
}

# Stop the script when the cell's drawing leaves its frame
proc frame_check {cell left bottom right top} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set drawn [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
    if {$x1 < round($left * 200) || $y1 < round($bottom * 200) ||
            $x2 > round($right * 200) || $y2 > round($top * 200)} {
        error "$cell: drawing $drawn leaves its frame $left $bottom $right $top"
    }
}
