# ==============================================================================
# dac_array.tcl    capacitor array placement and fixed-track wiring
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl

set root    [pwd]
set netlist [file join $root cells dac_array.sp]
set outdir  [file join $root build layout]

# ------------------------------------------------------------------------------
# Placement map
# ------------------------------------------------------------------------------
# Rows run north to south, columns west to east, inside a ring of vss dummies.
#   I  CIN          6..1  main C6..C1   R  redundant CR   B  bridge CB
#   S T U V  sub S4..S1   C  coupling CC   K L M N O P  cal K6..K1   .  vss dummy
# The sub block stands on the centre row two pitches west and the cal block
# three pitches east. The cal block gives up two sites beside the centre to C2
# and runs one row longer in its west column to stay centred on K1. Most spare
# dummies stand on the west edge to balance the cal block's moment, which keeps
# CIN and C6..C3 within half a pitch of the centre. Four more sit below the sub
# block's middle column, so its S1 to S3 tracks pass only one TOP plate on
# their way out, and one at the foot of the centre column. The last two are
# CIN units given up for headroom above VREF, and each links to vss through a
# column gap that carries no TOP strap.
set placement {
    .6IIIII6I55III4
    .5II6IICKMKKNI6
    .65IIII6KLKKL64
    .5II6IIIKLKMKI5
    .66B6I3IKLKMK3I
    .5I4STS6KLKLN56
    .66ISUS1KLOMK6I
    .6I3TVTI2LPKL64
    .6IISUSR2MOLK55
    .446STS6KLKLKI6
    .6IIIIIINMKLK6I
    .I54I.I6KLKMK56
    .54I6.I6NLKLKII
    .566I.3IKMKKIII
    .5III.I.KI5II66
}

# Flipped columns (F) carry their met3 strip on the west. No sub or cal strip
# faces a TOP plate. The east edge of the sub block faces the TOP plates of
# the centre column, with a guard in the column gap between them.
set facing "UUUUUFFUUFUFFFU"

set prefix {
    I cin 6 c6 5 c5 4 c4 3 c3 2 c2 1 c1 R cr B cb
    S s4 T s3 U s2 V s1 C cc K k6 L k5 M k4 N k3 O k2 P k1
}

# ------------------------------------------------------------------------------
# Grid and tracks (um)
# ------------------------------------------------------------------------------
set pitch_x     6.46
set pitch_y     4.80
set plate_edge  2.43   ;# met3 strip edge of a unit from its site centre
set slot_x      {1.02 1.40 1.78 2.16}
set gap_slot_x  2.70
set via_half    0.14   ;# Magic draws via2 with its met2 border
set via_end     0.185  ;# met2 runs 0.045 um past a via2 along its track
set track_half  0.07
set top_x       {-1.985 -1.185}   ;# far edge of the top plate from the strip
set strap_half  0.20
set bridge_half 0.40
set bus_pitch   1.00
set bus_half    0.25
set stub_pitch  0.80

# Straps in row gaps: node, gap below row, first and last column. The TOP
# units under the middle of the sub block and of the cal block are closed in
# by sub and cal tracks, so their straps cross a few of those tracks.
set straps {
    top    -1  1 14
    top     7  7  8
    top    10  5  7
    top    13  2  4
    top    14  9 13
    subtop  4  3  4
    subtop  6  4  6
    caltop  3  8 12
    caltop 10  8  9
}

# Guards: gap below row, first column and west end, last column and east end
# (um from the site centres), and the TOP unit whose strip carries the guard
set guards {
     0  8 -2.2 12 2.2    0  8
     3  3 -3.3  3 2.2    3  3
     4  4 -0.8  6 3.43   4  5
     6  8 -2.2  8 2.2    7  8
     8  8 -2.2  8 2.2    8  8
     9  4 -2.2  6 2.2   10  4
    12 12 -2.2 12 2.2   13 12
    13  9 -2.2 11 2.2   14  9
}

# Guards in column gaps: column west of the gap, first and last row. Each
# hangs from the row guard in the gap above its first row.
set column_guards {
     6  5  9
}

# ------------------------------------------------------------------------------
# Sizes and nodes from the schematic
# ------------------------------------------------------------------------------
set sizes [dict create]
set nodes [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt dac_array (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^x([a-z0-9]+)_\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} \
            $line -> name upper lower width length]} {
        dict lappend sizes $name [list $width $length]
        dict set nodes $name [list $upper $lower]
    }
}
close $handle

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
               [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {x y} {
    set half $::via_half
    rect metal2 [expr {$x - $half}] [expr {$y - $::via_end}] [expr {$x + $half}] [expr {$y + $::via_end}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc site_x {column} { return [expr {$column * $::pitch_x}] }
proc site_y {row}    { return [expr {-$row * $::pitch_y}] }

# x span of a unit's top-plate track, turned with its column
proc track_span {side} {
    lassign $::top_x low high
    if {$side eq "F"} { return [list [expr {-$high}] [expr {-$low}]] }
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Site table
# ------------------------------------------------------------------------------
set rows [llength $placement]
set site [dict create]
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $rows} {incr column} {
        set letter .
        set side U
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $rows} {
            set letter [string index [lindex $placement $row] $column]
            set side   [string index $facing $column]
        }
        if {$letter eq "."} {
            set group dummy
            set upper vss
            set lower vss
            set size  {3 3}
        } else {
            set group [dict get $prefix $letter]
            lassign [dict get $nodes $group] upper lower
            set queue [dict get $sizes $group]
            set size  [lindex $queue 0]
            dict set sizes $group [lrange $queue 1 end]
        }
        dict set site $row,$column [list $group $side $upper $lower $size]
    }
}

# ------------------------------------------------------------------------------
# Units from the kit's generator
# ------------------------------------------------------------------------------
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag dac_array.gds]
drc off
load dac_array -force
box values 0 0 0 0

set cells [dict create]
set count 0
dict for {key entry} $site {
    lassign $entry group side upper lower size
    if {[dict exists $cells $size]} continue
    lassign $size width length
    set instance probe[incr count]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $width l $length
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set definition [lindex [instance list celldef $instance] 0]
    dict set cells $size [list $definition [expr {($x2 - $x1) * 0.0025}]]
    delete
}

dict for {key entry} $site {
    lassign $entry group side upper lower size
    lassign [split $key ,] row column
    lassign [dict get $cells $size] definition half
    # Every unit keeps its strip where the 3 um unit has it, so the via
    # slots line up down each column.
    set shift [expr {$plate_edge - $half}]
    if {$side eq "F"} {
        set x [expr {[site_x $column] - $shift}]
        getcell $definition h child 0 0 parent [on_grid $x]um [on_grid [site_y $row]]um
    } else {
        set x [expr {[site_x $column] + $shift}]
        getcell $definition child 0 0 parent [on_grid $x]um [on_grid [site_y $row]]um
    }
    identify u_[expr {$row + 1}]_[expr {$column + 1}]
}

# ------------------------------------------------------------------------------
# Dummies: both plates on vss, chained on met4 to the ring
# ------------------------------------------------------------------------------
dict for {key entry} $site {
    lassign $entry group side upper lower size
    if {$group ne "dummy"} continue
    lassign [split $key ,] row column
    set x [site_x $column]
    set y [site_y $row]
    if {$side eq "F"} {
        rect metal4 [expr {$x - 2.10}] [expr {$y - $bridge_half}] [expr {$x - 0.30}] [expr {$y + $bridge_half}]
    } else {
        rect metal4 [expr {$x + 0.30}] [expr {$y - $bridge_half}] [expr {$x + 2.10}] [expr {$y + $bridge_half}]
    }
}
foreach row [list -1 $rows] {
    for {set column -1} {$column < $rows} {incr column} {
        set x [site_x $column]
        set y [site_y $row]
        rect metal4 [expr {$x + 2.00}] [expr {$y - $bridge_half}] \
                    [expr {[site_x [expr {$column + 1}]] - 1.50}] [expr {$y + $bridge_half}]
    }
}

# ------------------------------------------------------------------------------
# Top plates: column links between units of one node
# ------------------------------------------------------------------------------
proc top_node {entry} {
    lassign $entry group side upper lower size
    return $upper
}

for {set column -1} {$column <= $rows} {incr column} {
    for {set row -1} {$row < $rows} {incr row} {
        set above [dict get $site $row,$column]
        set below [dict get $site [expr {$row + 1}],$column]
        if {[top_node $above] ne [top_node $below]} continue
        lassign [track_span [lindex $above 1]] a1 a2
        lassign [track_span [lindex $below 1]] b1 b2
        set low  [expr {max($a1, $b1)}]
        set high [expr {min($a2, $b2)}]
        if {$high - $low < 0.6} {
            set low  -0.40
            set high  0.40
        }
        set x [site_x $column]
        rect metal4 [expr {$x + $low}] [expr {[site_y $row] - 1.20}] \
                    [expr {$x + $high}] [expr {[site_y [expr {$row + 1}]] + 1.20}]
    }
}

# ------------------------------------------------------------------------------
# Top plates: straps in row gaps
# ------------------------------------------------------------------------------
foreach {node gap first last} $straps {
    set y [expr {[site_y $gap] - $pitch_y / 2.0}]
    lassign [track_span [string index $facing $first]] low
    lassign [track_span [string index $facing $last]] - high
    rect metal4 [expr {[site_x $first] + $low}] [expr {$y - $strap_half}] \
                [expr {[site_x $last] + $high}] [expr {$y + $strap_half}]
    # drop every unit of the node beside the gap onto the strap
    for {set column $first} {$column <= $last} {incr column} {
        foreach row [list $gap [expr {$gap + 1}]] {
            if {$row < 0 || $row >= $rows} continue
            set entry [dict get $site $row,$column]
            if {[top_node $entry] ne $node} continue
            lassign [track_span [lindex $entry 1]] t1 t2
            set x [site_x $column]
            rect metal4 [expr {$x + $t1}] [expr {[site_y $row]}] [expr {$x + $t2}] $y
        }
    }
    if {![info exists strap_at($node)]} {
        set strap_at($node) [list [expr {[site_x $first] + $low + 0.5}] $y]
    }
}

# ------------------------------------------------------------------------------
# Guards in row gaps between TOP and SUBTOP or CALTOP top plates
# ------------------------------------------------------------------------------
# A top plate couples about 0.1 fF to the one across a row gap. On SUBTOP and
# CALTOP that coupling to TOP does not follow the MIM corner, while the units
# do, and it moved the sub and cal bits by up to 0.06 LSB between ss and ff.
# Each guard is a met4 line tied to the strip of the TOP unit named last, so
# it sits on a driven bottom plate.
foreach {gap first west last east row column} $guards {
    set y [expr {[site_y $gap] - $pitch_y / 2.0}]
    rect metal4 [expr {[site_x $first] + $west}] [expr {$y - $strap_half}] \
                [expr {[site_x $last] + $east}] [expr {$y + $strap_half}]
    set sign [expr {[lindex [dict get $site $row,$column] 1] eq "F" ? -1 : 1}]
    set x [expr {[site_x $column] + $sign * 2.17}]
    rect metal4 [expr {$x - 0.20}] [site_y $row] [expr {$x + 0.20}] $y
}

# CB's top plate also faces a TOP plate across the column gap on its capm side
dict for {key entry} $site {
    if {[lindex $entry 0] ne "cb"} continue
    lassign [split $key ,] row column
    set x [expr {[site_x $column] + ([lindex $entry 1] eq "F" ? 3.10 : -3.10)}]
    rect metal4 [expr {$x - 0.20}] [expr {[site_y [expr {$row - 1}]] - $pitch_y / 2.0}] \
                [expr {$x + 0.20}] [expr {[site_y $row] - 1.70}]
}

# Sub plates facing TOP plates across a column gap
foreach {column first last} $column_guards {
    set x [expr {[site_x $column] + $pitch_x / 2.0}]
    rect metal4 [expr {$x - 0.20}] [expr {[site_y [expr {$first - 1}]] - $pitch_y / 2.0}] \
                [expr {$x + 0.20}] [expr {[site_y $last] - 1.70}]
}

# ------------------------------------------------------------------------------
# Bridges: CB's met3 onto TOP, CC's met3 onto CALTOP
# ------------------------------------------------------------------------------
foreach group {cb cc} {
    dict for {key entry} $site {
        if {[lindex $entry 0] ne $group} continue
        lassign [split $key ,] row column
        set y [site_y $row]
        set x [site_x $column]
        if {[lindex $entry 1] eq "F"} {
            rect metal4 [expr {$x - 2.00}] [expr {$y - $bridge_half}] \
                        [expr {[site_x [expr {$column - 1}]] + 1.50}] [expr {$y + $bridge_half}]
        } else {
            rect metal4 [expr {$x + 2.00}] [expr {$y - $bridge_half}] \
                        [expr {[site_x [expr {$column + 1}]] - 1.50}] [expr {$y + $bridge_half}]
        }
    }
}

# ------------------------------------------------------------------------------
# Bottom plates: via2 onto met2 column tracks
# ------------------------------------------------------------------------------
# One track a group in each column. A group with a unit north of CB in CB's
# column runs in the column gap, beside CB and never under it. Sub and cal
# tracks take the slots farthest from the top plates, because Magic finds
# about 0.01 fF from a top plate's edge to a met2 track in each row gap it
# crosses, and on a sub or cal plate that goes straight to TOP.
set tracks [dict create]
for {set column 0} {$column < $rows} {incr column} {
    set side [string index $facing $column]
    set sign [expr {$side eq "F" ? -1 : 1}]
    set bridge_row -1
    set near {}
    set far {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [dict get $site $row,$column] group - upper lower
        if {$group eq "cb"} { set bridge_row $row }
        if {$group in {dummy cb cc} || $lower in $near || $lower in $far} continue
        if {$upper eq "top"} { lappend near $lower } else { lappend far $lower }
    }
    if {[llength $near] + [llength $far] > [llength $slot_x] + ($bridge_row > 0)} {
        error "column $column holds more groups than it has tracks"
    }
    set slots {}
    set free $slot_x
    for {set row 0} {$row < $bridge_row} {incr row} {
        set lower [lindex [dict get $site $row,$column] 3]
        if {![dict exists $slots $lower]} { dict set slots $lower $gap_slot_x }
    }
    foreach lower $near {
        if {[dict exists $slots $lower]} continue
        dict set slots $lower [lindex $free 0]
        set free [lrange $free 1 end]
    }
    foreach lower [lreverse $far] {
        dict set slots $lower [lindex $free end]
        set free [lrange $free 0 end-1]
    }

    for {set row 0} {$row < $rows} {incr row} {
        lassign [dict get $site $row,$column] group - upper lower
        if {$group in {dummy cb cc}} continue
        set x [expr {[site_x $column] + $sign * [dict get $slots $lower]}]
        set y [site_y $row]
        if {![dict exists $tracks $column,$lower]} {
            dict set tracks $column,$lower [list $x $y]
        }
        via $x $y
        if {[dict get $slots $lower] == $gap_slot_x} {
            set edge [expr {[site_x $column] + $sign * ($plate_edge - 0.10)}]
            rect metal3 $edge [expr {$y - 0.20}] [expr {$x + $sign * 0.17}] [expr {$y + 0.20}]
        }
    }
}

# vss reaches the ring through the south-west corner unit
set corner_x [expr {[site_x -1] + [lindex $slot_x 0]}]
set corner_y [site_y $rows]
via $corner_x $corner_y
dict set tracks -1,vss [list $corner_x $corner_y]

# ------------------------------------------------------------------------------
# Buses under the array and pins on its south edge, in port order
# ------------------------------------------------------------------------------
set bottoms {}
foreach port $port_order {
    if {$port ni {top subtop caltop}} { lappend bottoms $port }
}
set first_bus [expr {[site_y $rows] - 3.20}]
set pin_y     [expr {$first_bus - [llength $bottoms] * $bus_pitch - 1.00}]
set stub_east [expr {[site_x -1] - 4.00}]
set index 0
foreach net $bottoms {
    set y    [expr {$first_bus - $index * $bus_pitch}]
    set stub [expr {$stub_east - ([llength $bottoms] - 1 - $index) * $stub_pitch}]
    set east $stub
    dict for {key track} $tracks {
        if {[lindex [split $key ,] 1] ne $net} continue
        lassign $track x top
        rect metal2 [expr {$x - $track_half}] [expr {$top + $via_end}] [expr {$x + $track_half}] [expr {$y - $via_end}]
        via $x $y
        set east [expr {max($east, $x)}]
    }
    rect metal3 [expr {$stub - 0.30}] [expr {$y - $bus_half}] [expr {$east + 0.30}] [expr {$y + $bus_half}]
    via $stub $y
    rect metal2 [expr {$stub - $track_half}] [expr {$y + $via_end}] [expr {$stub + $track_half}] $pin_y
    set pin($net) [list $stub $pin_y]
    incr index
}

# Substrate tap on the vss pin. Without it the extraction leaves every plate's
# substrate capacitance on a floating node.
lassign $pin(vss) x y
set y [expr {$y + 1.00}]
rect psd   [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
rect li    [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect m1    [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect m2    [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
rect psc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
rect mcon  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
rect via1  [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------
set index 0
foreach port $port_order {
    incr index
    if {[info exists pin($port)]} {
        lassign $pin($port) x y
        box values [on_grid [expr {$x - $track_half}]]um [on_grid $y]um \
                   [on_grid [expr {$x + $track_half}]]um [on_grid [expr {$y + 0.40}]]um
        label $port c metal2
    } else {
        lassign $strap_at($port) x y
        box values [on_grid [expr {$x - 0.20}]]um [on_grid [expr {$y - $strap_half}]]um \
                   [on_grid [expr {$x + 0.20}]]um [on_grid [expr {$y + $strap_half}]]um
        label $port c metal4
    }
    port make $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
save dac_array
foreach size [dict keys $cells] {
    set definition [lindex [dict get $cells $size] 0]
    load $definition
    save $definition
}
load dac_array
gds write dac_array.gds
cd $root
quit -noprompt
