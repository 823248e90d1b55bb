# ==============================================================================
# top_switches.tcl    precharge switch, its dummy and plate resets
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/top_switches.tcl

set root    [pwd]
set netlist [file join $root cells top_switches.sp]
set workdir [file join $root build layout top_switches]
set gds     [file join $root build layout top_switches.gds]

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
set sizes [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt top_switches (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^x(\w+)(?:\s+\S+){4}\s+(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)} \
            $line -> name model width length]} {
        dict set sizes $name [list $model $width $length]
    }
}
close $handle

# ------------------------------------------------------------------------------
# Finger plan
# ------------------------------------------------------------------------------
# The switch and its dummy share one diffusion row in groups of switch, dummy,
# switch, so every dummy finger sits between two switch fingers on its own
# stretch of TOP. Strips beside a dummy are TOP, the others VREF.
set switch_fingers 6
lassign [dict get $sizes precharge] switch_model switch_w switch_l
lassign [dict get $sizes dummy] dummy_model dummy_w dummy_l
set finger_w [expr {double($switch_w) / $switch_fingers}]
set dummy_fingers [expr {round($dummy_w / $finger_w)}]
if {2 * $dummy_fingers != $switch_fingers || abs($dummy_fingers * $finger_w - $dummy_w) > 1e-6} {
    error "xdummy ($dummy_w um) is not half of xprecharge ($switch_w um) in whole fingers"
}
set order {}
for {set group 0} {$group < $dummy_fingers} {incr group} {
    lappend order switch dummy switch
}

# ------------------------------------------------------------------------------
# Grid (um)
# ------------------------------------------------------------------------------
# The generator's contacted pitch is 0.44 um. At 0.46 um a switch's gate
# contact clears the neighbouring dummy's poly end by 0.22 um, over the
# 0.21 um poly spacing. The diffusion contacts of neighbours then overlap by
# 0.15 um, so the finished cell is flattened to cut them again as one column.
set pitch        0.46
set reset_pitch  0.44
set tap_gap      0.40   ;# diffusion to tap
set tap_half     0.17
set well_margin  0.18
set via_half     0.13
set via_length   0.30   ;# half length, two via1 cuts
set bus_half     0.40
set vref_bus_y   1.20
set top_bus_y   -1.20
set reset_x      5.80
set reset_y      1.30   ;# PMOS resets above the axis, NMOS below
set supply_y     3.30
set supply_half  0.15
set pin_x       -1.60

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

# bounding box in um of the given layers inside a window of the loaded cell
proc extent {layers x1 y1 x2 y2} {
    select clear
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    select area $layers
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $found
}

# Generated device: its diffusion, and the pads of its one gate contact, all
# in um from the diffusion centre. The pad's poly is read from the wing right
# of the contact, clear of the gate stem.
proc generate {model width length contact} {
    global parts
    set instance probe[incr ::probes]
    if {$contact eq "top"} { set sides {topc 1 botc 0} } else { set sides {topc 0 botc 1} }
    magic::gencell sky130::$model $instance w $width l $length nf 1 guard 0 {*}$sides
    set definition [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete

    load $definition
    lassign [extent pdiff,pdiffc,pmos,ndiff,ndiffc,nmos -50 -50 50 50] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$contact eq "top"} {
        set low [expr {$y2 + 0.03}]
        set high 50
    } else {
        set low -50
        set high [expr {$y1 - 0.03}]
    }
    lassign [extent polycont -50 $low 50 $high] c1 - c2
    set pads [dict create]
    foreach {name layers} {metal metal1 local locali} {
        lassign [extent $layers -50 $low 50 $high] p1 q1 p2 q2
        dict set pads $name [list [expr {$p2 - $x}] [expr {$q1 - $y}] [expr {$q2 - $y}]]
    }
    lassign [extent poly [expr {$c2 + 0.01}] $low 50 $high] p1 q1 p2 q2
    dict set pads poly [list [expr {$p2 - $x}] [expr {$q1 - $y}] [expr {$q2 - $y}]]
    set well {}
    if {[string match *pfet* $model]} {
        lassign [extent nwell -50 -50 50 50] p1 q1 p2 q2
        set well [list [expr {$p1 - $x}] [expr {$q1 - $y}] [expr {$p2 - $x}] [expr {$q2 - $y}]]
    }
    load $parts
    return [list $definition $x $y [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}] $pads $well]
}

# place a device with its diffusion centred on (x, y), flipped north to south
# when flip is "v"
proc place {device flip x y name} {
    lassign $device definition dx dy
    if {$flip eq "v"} {
        getcell $definition v child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y + $dy}]]um
    } else {
        getcell $definition child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$y - $dy}]]um
    }
    identify $name
}

# gate bar joining the contacts of fingers at xs, mirrored for flipped ones
proc gate_bar {device xs y flip} {
    set sign [expr {$flip eq "v" ? -1 : 1}]
    lassign $device - - - - - pads
    set first [lindex $xs 0]
    set last  [lindex $xs end]
    foreach {name layer} {poly poly local locali metal metal1} {
        if {$name ne "metal" && [llength $xs] < 2} continue
        lassign [dict get $pads $name] half low high
        rect $layer [expr {$first - $half}] [expr {$y + $sign * $low}] \
                    [expr {$last + $half}] [expr {$y + $sign * $high}]
    }
}

# runs of neighbouring fingers that share a gate bar
proc runs {xs spacing} {
    set result {}
    set run {}
    foreach x $xs {
        if {[llength $run] && $x - [lindex $run end] > $spacing + 0.001} {
            lappend result $run
            set run {}
        }
        lappend run $x
    }
    lappend result $run
    return $result
}

proc via {x y half_length} {
    set half $::via_half
    rect metal1 [expr {$x - $half - 0.03}] [expr {$y - $half_length - 0.03}] \
                [expr {$x + $half + 0.03}] [expr {$y + $half_length + 0.03}]
    rect via1   [expr {$x - $half}] [expr {$y - $half_length}] [expr {$x + $half}] [expr {$y + $half_length}]
}

# vertical tap strip: diffusion, licon, li, mcon and metal1
proc tap {diffusion contact x y1 y2} {
    set half $::tap_half
    rect $diffusion [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect locali     [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
    rect metal1     [expr {$x - 0.115}] [expr {$y1 + 0.04}] [expr {$x + 0.115}] [expr {$y2 - 0.04}]
    rect $contact   [expr {$x - 0.085}] [expr {$y1 + 0.10}] [expr {$x + 0.085}] [expr {$y2 - 0.10}]
    rect mcon       [expr {$x - 0.085}] [expr {$y1 + 0.10}] [expr {$x + 0.085}] [expr {$y2 - 0.10}]
}

# ------------------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------------------
file mkdir $workdir
cd $workdir
file delete {*}[glob -nocomplain *.mag] $gds
drc off
set parts top_switches_parts
load $parts -force
box values 0 0 0 0
set probes 0

set finger [generate $switch_model $finger_w $switch_l top]
lassign [dict get $sizes subp] reset_p_model reset_p_w reset_p_l
lassign [dict get $sizes subn] reset_n_model reset_n_w reset_n_l
set reset_p [generate $reset_p_model $reset_p_w $reset_p_l top]
set reset_n [generate $reset_n_model $reset_n_w $reset_n_l bottom]

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------
lassign $finger - - - diff_half_x diff_half_y
set switch_xs {}
set dummy_xs  {}
set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    if {$kind eq "switch"} {
        place $finger {} $x 0 switch_[llength $switch_xs]
        lappend switch_xs $x
    } else {
        place $finger v $x 0 dummy_[llength $dummy_xs]
        lappend dummy_xs $x
    }
    incr index
}
set row_east [expr {($index - 1) * $pitch}]

# switch gates north on precharge_n, dummy gates south on precharge
foreach run [runs $switch_xs $pitch] {
    gate_bar $finger $run 0 {}
}
foreach run [runs $dummy_xs $pitch] {
    gate_bar $finger $run 0 v
}
lassign [dict get [lindex $finger 5] metal] half low high
rect metal1 [expr {-$half}] $low [expr {$row_east + $half}] $high
rect metal1 [expr {[lindex $dummy_xs 0] - $half}] [expr {-$high}] \
            [expr {[lindex $dummy_xs end] + $half}] [expr {-$low}]
set gate_pin(precharge_n) [list [expr {-$half}] $low $high]
set gate_pin(precharge)   [list [expr {[lindex $dummy_xs 0] - $half}] [expr {-$high}] [expr {-$low}]]

# source and drain strips onto the VREF and TOP buses on metal2
set strips [expr {[llength $order] + 1}]
for {set strip 0} {$strip < $strips} {incr strip} {
    set west [lindex $order [expr {$strip - 1}]]
    set east [lindex $order $strip]
    if {$strip == 0} {
        set x [expr {-($pitch - 0.02) / 2.0}]
    } elseif {$strip == $strips - 1} {
        set x [expr {$row_east + ($pitch - 0.02) / 2.0}]
    } else {
        set x [expr {($strip - 0.5) * $pitch}]
    }
    if {"dummy" in [list $west $east]} {
        via $x $top_bus_y $via_length
    } else {
        via $x $vref_bus_y $via_length
    }
}
set row_west [expr {-$diff_half_x}]
set diff_east [expr {$row_east + $diff_half_x}]
foreach y [list $vref_bus_y $top_bus_y] {
    rect metal2 $pin_x [expr {$y - $bus_half}] [expr {$diff_east + 0.05}] [expr {$y + $bus_half}]
}

# ------------------------------------------------------------------------------
# SUBTOP and CALTOP resets
# ------------------------------------------------------------------------------
# Each pair shares its vss strip: subtop, vss, caltop from west to east, the
# PMOS pair above the NMOS pair with the strips joined straight down.
set reset_xs [list $reset_x [expr {$reset_x + $reset_pitch}]]
place $reset_p {} [lindex $reset_xs 0] $reset_y subp
place $reset_p {} [lindex $reset_xs 1] $reset_y calp
place $reset_n {} [lindex $reset_xs 0] [expr {-$reset_y}] subn
place $reset_n {} [lindex $reset_xs 1] [expr {-$reset_y}] caln
gate_bar $reset_p $reset_xs $reset_y {}
gate_bar $reset_n $reset_xs [expr {-$reset_y}] {}

lassign $reset_p - - - reset_half_x reset_half_y
set strip_offset [expr {$reset_pitch / 2.0}]
set reset_strips [list [expr {$reset_x - $strip_offset}] \
                       [expr {$reset_x + $strip_offset}] \
                       [expr {$reset_x + 3 * $strip_offset}]]
foreach x $reset_strips {
    rect metal1 [expr {$x - 0.115}] [expr {-$reset_y + 0.2}] [expr {$x + 0.115}] [expr {$reset_y - 0.2}]
}
lassign [dict get [lindex $reset_p 5] metal] half low high
set gate_pin(reset_n) [list [expr {$reset_x - $half}] [expr {$reset_y + $low}] [expr {$reset_y + $high}]]
lassign [dict get [lindex $reset_n 5] metal] half low high
set gate_pin(reset) [list [expr {$reset_x - $half}] [expr {-$reset_y + $low}] [expr {-$reset_y + $high}]]

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# n-well taps on vdd either side of the switch row, joined north of the
# precharge_n bar; the PMOS resets share the eastern one
set tap_west [expr {$row_west - $tap_gap - $tap_half}]
set tap_east [expr {$diff_east + $tap_gap + $tap_half}]
foreach x [list $tap_west $tap_east] {
    tap nsd nsc $x [expr {-$diff_half_y}] $diff_half_y
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$supply_y + $supply_half}]
}
rect metal1 [expr {$tap_west - 0.115}] [expr {$supply_y - $supply_half}] \
            [expr {$tap_east + 0.115}] [expr {$supply_y + $supply_half}]

# The wells drawn here cover the generator's own, which reach past the gate
# contacts and would otherwise leave notches under the 1.27 um well spacing.
lassign [lindex $finger 6] - low - high
set well_north [expr {max($high, -$low)}]
set well_east  [expr {$tap_east + $tap_half + $well_margin}]
rect nwell [expr {$tap_west - $tap_half - $well_margin}] [expr {-$well_north}] $well_east $well_north
lassign [lindex $reset_p 6] - low east -
rect nwell [expr {$well_east - 0.1}] [expr {$reset_y + $low}] \
           [expr {[lindex $reset_xs 1] + $east}] $well_north

# substrate tap on vss east of the NMOS pair, joined to the shared strip on metal2
set tap_psub [expr {[lindex $reset_xs 1] + $reset_half_x + $tap_gap + $tap_half}]
tap psd psc $tap_psub [expr {-$reset_y - $reset_half_y}] [expr {-$reset_y + $reset_half_y}]
rect metal1 [expr {$tap_psub - 0.115}] [expr {-$reset_y}] [expr {$tap_psub + 0.115}] 0.2
set vss_x [lindex $reset_strips 1]
via $vss_x 0 $via_half
via $tap_psub 0 $via_half
rect metal2 [expr {$vss_x - 0.2}] -0.2 [expr {$tap_psub + 0.2}] 0.2

# ------------------------------------------------------------------------------
# Flat cell, labels and ports
# ------------------------------------------------------------------------------
select top cell
save $parts
flatten top_switches
load top_switches

set pin(top)     [list metal2 $pin_x [expr {$top_bus_y - 0.2}] [expr {$pin_x + 0.4}] [expr {$top_bus_y + 0.2}]]
set pin(vref)    [list metal2 $pin_x [expr {$vref_bus_y - 0.2}] [expr {$pin_x + 0.4}] [expr {$vref_bus_y + 0.2}]]
set pin(subtop)  [list metal1 [expr {[lindex $reset_strips 0] - 0.1}] -0.2 [expr {[lindex $reset_strips 0] + 0.1}] 0.2]
set pin(caltop)  [list metal1 [expr {[lindex $reset_strips 2] - 0.1}] 0.3 [expr {[lindex $reset_strips 2] + 0.1}] 0.6]
set pin(vdd)     [list metal1 $tap_west [expr {$supply_y - 0.1}] [expr {$tap_west + 0.4}] [expr {$supply_y + 0.1}]]
set pin(vss)     [list metal1 [expr {$tap_psub - 0.1}] [expr {-$reset_y - 0.2}] [expr {$tap_psub + 0.1}] [expr {-$reset_y + 0.2}]]
foreach name {precharge precharge_n reset reset_n} {
    lassign $gate_pin($name) x low high
    set pin($name) [list metal1 $x $low [expr {$x + 0.2}] $high]
}

set index 0
foreach port $port_order {
    incr index
    lassign $pin($port) layer x1 y1 x2 y2
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $port c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
save top_switches
foreach device [list $finger $reset_p $reset_n] {
    load [lindex $device 0]
    save [lindex $device 0]
}
load top_switches
gds write $gds
cd $root
quit -noprompt
