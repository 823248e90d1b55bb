# ==============================================================================
# reference_hold.tcl    reference low-pass, hold switch and filter capacitors
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/reference_hold.tcl

set root    [pwd]
set netlist [file join $root cells reference_hold.sp]
set workdir [file join $root build layout reference_hold]
set gds     [file join $root build layout reference_hold.gds]

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
set sizes [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt reference_hold (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^x(\w+)\s.*?(sky130_fd_pr__\w+)((?:\s+\w+=\S+)+)} $line -> name model parameters]} {
        set values [dict create model $model]
        foreach pair $parameters {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        dict set sizes $name $values
    }
}
close $handle

proc size {name key} {
    return [dict get $::sizes $name $key]
}

set capacitors [lsort [lmap name [dict keys $sizes] {
    if {![string match cfilter* $name]} continue
    set name
}]]
if {[llength $capacitors] != 4} { error "expected four filter capacitors, found [llength $capacitors]" }
set cap_side [size cfilter0 w]
foreach name $capacitors {
    if {[size $name w] != $cap_side || [size $name l] != $cap_side} { error "x$name is not a $cap_side um square" }
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The four capacitors stand in two columns over the devices, top plates
# joined on met4 at the centre, where the column gap carries vref_filtered
# down to met2. The hold switch and its dummy sit under the south-west
# capacitor with their gates south; the control inverters sit under the
# south-east one. Under the met3 plates devices are joined on met1 and met2.
# The column gap is wider than met3 needs: the landing's met3 pad must stand
# 1.34 um from every capm (capm.11).
set cap_gap       1.50   ;# plate edge to the centre line
set switch_x     -2.80   ;# between the two switch diffusions
set switch_y     -3.60
set switch_pitch  1.24
set resistor_x   -7.00
set well_tap_gap  0.40   ;# diffusion to well tap
set tap_half      0.17
set well_margin   0.18

set vref_y       -2.00   ;# met2 tracks
set rc_y         -5.20
set land_x        0.00

set inv_x         {2.50 5.50}   ;# autozero_late, autozero_n
set inv_n_y      -8.00
set inv_p_y      -5.98
set inner_y      -7.45   ;# autozero and autozero_n
set outer_y      -6.75   ;# autozero_late
set tap_inv_y    -8.75
set ntap_inv_y   -5.00
set supply_x      6.50   ;# taps up to met2
set tap_west     -8.00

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

proc hbar {layer y half x1 x2} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x half y1 y2} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc box_at {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# via1 with 0.03 um of both metals along one axis (y: met1 stripes, x: pads)
proc via1 {x y {axis y}} {
    if {$axis eq "y"} { set hx 0.13; set hy 0.16 } else { set hx 0.16; set hy 0.13 }
    box_at metal1 $x $y $hx $hy
    box_at metal2 $x $y 0.13 0.16
    box_at via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    box_at metal2 $x $y 0.14 0.185
    box_at metal3 $x $y 0.165 0.165
    box_at via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    box_at metal3 $x $y 0.30 0.30
    box_at metal4 $x $y 0.30 0.30
    box_at via3 $x $y 0.16 0.16
}

proc track {y x1 x2} {
    hbar metal2 $y 0.13 $x1 $x2
}

# bounding box in um of the given layers inside a window of the loaded cell
proc extent {layers x1 y1 x2 y2} {
    select clear
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    select area $layers
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $found
}

# Horizontal tap: contacts to local interconnect and to met1 alternate every
# micron, so that no licon sits under an mcon.
proc htap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut  [expr {$kind eq "p" ? "psc" : "nsc"}]
    hbar $diff $y 0.25 $x1 $x2
    hbar locali $y 0.085 [expr {$x1 + 0.10}] [expr {$x2 - 0.10}]
    hbar metal1 $y 0.16 $x1 $x2
    set index 0
    for {set x [expr {$x1 + 0.20}]} {$x + 0.80 <= $x2 - 0.20} {set x [expr {$x + 1.00}]} {
        if {$index % 2 == 0} {
            hbar $cut $y 0.085 $x [expr {$x + 0.80}]
        } else {
            hbar mcon $y 0.085 [expr {$x + 0.05}] [expr {$x + 0.75}]
        }
        incr index
    }
    if {$index < 2} { error "tap from $x1 to $x2 too short" }
}

# vertical tap strip: diffusion, licon, li, mcon and metal1
proc vtap {kind x y1 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut  [expr {$kind eq "p" ? "psc" : "nsc"}]
    set half $::tap_half
    rect $diff  [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.04}] [expr {$x + 0.115}] [expr {$y2 - 0.04}]
    rect $cut   [expr {$x - 0.085}] [expr {$y1 + 0.10}] [expr {$x + 0.085}] [expr {$y2 - 0.10}]
    rect mcon   [expr {$x - 0.085}] [expr {$y1 + 0.10}] [expr {$x + 0.085}] [expr {$y2 - 0.10}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# A transistor is generated once, with its gate contact north of the channel,
# and measured: its diffusion, its gate pad on met1 and its well, all in um
# from the diffusion centre. The pad is read above the diffusion, clear of
# the source and drain columns.
proc generate {model width length} {
    set instance probe[incr ::probes]
    magic::gencell sky130::$model $instance w $width l $length nf 1 guard 0 topc 1 botc 0
    set definition [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete

    load $definition
    lassign [extent pdiff,pdiffc,ndiff,ndiffc -50 -50 50 50] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lassign [extent metal1 -50 [expr {$y2 + 0.03}] 50 50] p1 q1 p2 q2
    set pad [list [expr {($p2 - $p1) / 2.0}] [expr {$q1 - $y}] [expr {$q2 - $y}]]
    set well {}
    if {[string match *pfet* $model]} {
        lassign [extent nwell -50 -50 50 50] p1 q1 p2 q2
        set well [list [expr {$p1 - $x}] [expr {$q1 - $y}] [expr {$p2 - $x}] [expr {$q2 - $y}]]
    }
    load $::top
    return [list $definition $x $y [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}] $pad $well]
}

# other kit cells, centred on their origin
proc kit_cell {model args} {
    set instance probe[incr ::probes]
    magic::gencell sky130::$model $instance {*}$args
    set definition [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete
    return $definition
}

# place a transistor with its diffusion centred on (x, y), flipped north to
# south when flip is "v"
proc place {device flip x y name} {
    lassign $device definition dx dy
    if {$flip eq "v"} {
        getcell $definition v child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y + $dy}]]um
    } else {
        getcell $definition child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - $dy}]]um
    }
    identify $name
}

proc place_cell {definition flip x y name} {
    if {$flip eq "h"} {
        getcell $definition h child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $definition child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
}

# gate pad of a placed device: {half low high}, mirrored for flipped ones
proc pad {device y flip} {
    lassign [lindex $device 5] half low high
    if {$flip eq "v"} {
        return [list $half [expr {$y - $high}] [expr {$y - $low}]]
    }
    return [list $half [expr {$y + $low}] [expr {$y + $high}]]
}

# source and drain columns of a single-finger device: west and east
proc columns {device x} {
    set half [expr {$::column_pitch([lindex $device 0]) / 2.0}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
file mkdir $workdir
cd $workdir
file delete {*}[glob -nocomplain *.mag] $gds
drc off
set top reference_hold
load $top -force
box values 0 0 0 0
set probes 0

set hold  [generate [size hold model] [size hold w] [size hold l]]
set dummy [generate [size holddummy model] [size holddummy w] [size holddummy l]]
set inv_n [generate [size invzeron model] [size invzeron w] [size invzeron l]]
set inv_p [generate [size invzerop model] [size invzerop w] [size invzerop l]]
foreach pair {{latep zerop} {laten zeron}} {
    lassign $pair first second
    foreach key {model w l} {
        if {[size inv$first $key] ne [size inv$second $key]} { error "xinv$first and xinv$second differ in $key" }
    }
}
foreach device [list $hold $dummy $inv_n $inv_p] name {hold holddummy invzeron invzerop} {
    set column_pitch([lindex $device 0]) [expr {[size $name l] + 0.29}]
}

# ------------------------------------------------------------------------------
# Hold switch and dummy
# ------------------------------------------------------------------------------
# Side by side in one well on vref, gates south. xhold's west column is
# vref_rc; its east column and both of the dummy's are vref_filtered, joined
# on met2 and run east to the landing in the column gap.
set hold_x  [expr {$switch_x - $switch_pitch / 2.0}]
set dummy_x [expr {$switch_x + $switch_pitch / 2.0}]
place $hold  v $hold_x  $switch_y xhold
place $dummy v $dummy_x $switch_y xholddummy
lassign [columns $hold $hold_x] rc_x filtered_x
lassign [columns $dummy $dummy_x] dummy_west dummy_east

foreach x [list $filtered_x $dummy_west $dummy_east] {
    via1 $x $switch_y
}
track $switch_y [expr {$filtered_x - 0.13}] [expr {$land_x + 0.14}]
via1 $rc_x $rc_y

# gate pads down to the control tracks
foreach device [list $hold $dummy] x [list $hold_x $dummy_x] track_y [list $inner_y $outer_y] {
    lassign [pad $device $switch_y v] half low high
    vbar metal1 $x $half [expr {$track_y - 0.16}] $high
    via1 $x $track_y
}

# well on vref with its tap west of xhold
lassign $hold - - - hold_half_x hold_half_y
set well_tap_x [expr {$hold_x - $hold_half_x - $well_tap_gap - $tap_half}]
vtap n $well_tap_x [expr {$switch_y - $hold_half_y}] [expr {$switch_y + $hold_half_y}]
via1 $well_tap_x $vref_y
set well_south 0
set well_north 0
foreach device [list $hold $dummy] {
    lassign [lindex $device 6] - low - high
    set well_south [expr {min($well_south, -$high)}]
    set well_north [expr {max($well_north, -$low)}]
}
lassign [lindex $dummy 6] - - well_east -
rect nwell [expr {$well_tap_x - $tap_half - $well_margin}] [expr {$switch_y + $well_south}] \
           [expr {$dummy_x + $well_east}] [expr {$switch_y + $well_north}]

# ------------------------------------------------------------------------------
# Filter resistor
# ------------------------------------------------------------------------------
# Vertical on the substrate, vref at its north head, vref_rc at its south head.
set resistor [kit_cell [size rfilter model] l [size rfilter l] guard 0]
place_cell $resistor "" $resistor_x $switch_y xrfilter
via1 $resistor_x $vref_y
via1 $resistor_x $rc_y
track $vref_y [expr {$resistor_x - 0.13}] [expr {$well_tap_x + 0.13}]
track $rc_y [expr {$resistor_x - 0.13}] [expr {$rc_x + 0.13}]

# ------------------------------------------------------------------------------
# Control inverters
# ------------------------------------------------------------------------------
# autozero_late west, autozero_n east. Drains are the west columns, joined
# by a met1 loop west of the gates; sources drop to the taps.
htap p $tap_west [expr {[lindex $inv_x 1] + 1.30}] $tap_inv_y
htap n [expr {[lindex $inv_x 0] - 0.90}] [expr {[lindex $inv_x 1] + 1.30}] $ntap_inv_y
rect nwell [expr {[lindex $inv_x 0] - 1.20}] [expr {$inv_p_y - 0.92}] \
           [expr {[lindex $inv_x 1] + 1.60}] [expr {$ntap_inv_y + 0.45}]

foreach x $inv_x name {late zero} in_y [list $inner_y $inner_y] out_y [list $outer_y $inner_y] {
    place $inv_n "" $x $inv_n_y xinv${name}n
    place $inv_p v  $x $inv_p_y xinv${name}p
    lassign [columns $inv_n $x] west east
    lassign [pad $inv_n $inv_n_y ""] - low -
    lassign [pad $inv_p $inv_p_y v] - - high
    vbar metal1 $x 0.145 $low $high
    rect metal1 $x [expr {$in_y - 0.15}] [expr {$x + 0.96}] [expr {$in_y + 0.15}]
    via1 [expr {$x + 0.80}] $in_y x
    rect metal1 [expr {$x - 0.95}] [expr {$inv_n_y - 0.15}] [expr {$west + 0.115}] [expr {$inv_n_y + 0.15}]
    rect metal1 [expr {$x - 0.95}] [expr {$inv_p_y - 0.12}] [expr {$west + 0.115}] [expr {$inv_p_y + 0.18}]
    vbar metal1 [expr {$x - 0.80}] 0.15 [expr {$inv_n_y - 0.15}] [expr {$inv_p_y + 0.18}]
    via1 [expr {$x - 0.80}] $out_y
    vbar metal1 $east 0.115 $tap_inv_y [expr {$inv_n_y - 0.15}]
    vbar metal1 $east 0.115 [expr {$inv_p_y + 0.30}] $ntap_inv_y
}
lassign $inv_x late_x zero_x
track $outer_y [expr {$dummy_x - 0.13}] [expr {$late_x - 0.67}]
track $inner_y [expr {$hold_x - 0.13}] [expr {$zero_x - 0.67}]

# ------------------------------------------------------------------------------
# Filter capacitors
# ------------------------------------------------------------------------------
# The generator's unit of side w has its met3 plate w/2 + 0.93 um either side
# of its origin and w/2 + 0.2 um above and below, its capm from -(w/2 + 0.73)
# to w/2 - 0.73, and a met4 strip on the met3 plate from w/2 + 0.43 to
# w/2 + 0.91. The west column is mirrored, so every strip is outside and the
# top plates meet at the centre.
set plate_x [expr {$cap_side / 2.0 + 0.93}]
set plate_y [expr {$cap_side / 2.0 + 0.20}]
set cap_x [expr {$plate_x + $cap_gap}]
set cap_y [expr {$plate_y + $cap_gap}]
set edge_x [expr {$cap_x + $plate_x}]
set edge_y [expr {$cap_y + $plate_y}]
set unit [kit_cell sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]
foreach name $capacitors x [list -1 1 -1 1] y [list -1 -1 1 1] {
    place_cell $unit [expr {$x < 0 ? "h" : ""}] [expr {$x * $cap_x}] [expr {$y * $cap_y}] x$name
}

# top plates joined at the centre and run down the column gap to the landing
box_at metal4 0 0 2.50 2.50
vbar metal4 $land_x 0.30 [expr {$switch_y - 0.30}] 0
via2 $land_x $switch_y
via3 $land_x $switch_y

# bottom plates joined on met3 across both gaps, away from the landing
set bridge [expr {$cap_gap + 0.50}]
foreach side {-1 1} {
    rect metal3 [expr {-$bridge}] [expr {$side * ($edge_y - 4.00)}] $bridge [expr {$side * $edge_y}]
    rect metal3 [expr {$side * ($edge_x - 4.00)}] [expr {-$bridge}] [expr {$side * $edge_x}] $bridge
}

# ------------------------------------------------------------------------------
# Supplies and pins
# ------------------------------------------------------------------------------
# vdd and vss leave east on met2; vss also rises into the south-east plate
# between its capm and its strip.
set plate_via_x [expr {$edge_x - 1.06}]
via1 $supply_x $ntap_inv_y
track $ntap_inv_y [expr {$supply_x - 0.13}] $edge_x
via1 $supply_x $tap_inv_y
track $tap_inv_y [expr {$supply_x - 0.13}] [expr {$plate_via_x + 0.14}]
via2 $plate_via_x $tap_inv_y
track $inner_y [expr {$zero_x + 0.67}] $edge_x
track $vref_y [expr {-$edge_x}] $resistor_x

set strip_x [expr {-$cap_x - $cap_side / 2.0 - 0.67}]
set pins [dict create \
    vref          [list metal2 [expr {-$edge_x}] $vref_y] \
    autozero      [list metal2 [expr {$edge_x - 0.40}] $inner_y] \
    vref_filtered [list metal4 -0.20 0] \
    vdd           [list metal2 [expr {$edge_x - 0.40}] $ntap_inv_y] \
    vss           [list metal4 [expr {$strip_x - 0.20}] [expr {-$cap_y}]]]
set index 0
foreach port $port_order {
    incr index
    lassign [dict get $pins $port] layer x y
    box values [on_grid $x]um [on_grid [expr {$y - 0.10}]]um [on_grid [expr {$x + 0.40}]]um [on_grid [expr {$y + 0.10}]]um
    label $port c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
save $top
foreach definition [list [lindex $hold 0] [lindex $dummy 0] [lindex $inv_n 0] [lindex $inv_p 0] $resistor $unit] {
    load $definition
    save $definition
}
load $top
gds write $gds
cd $root
quit -noprompt
