# ==============================================================================
# sampler.tcl    bootstrapped switch and clamp, fixed-track wiring
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl

set root    [pwd]
set netlist [file join $root cells sampler.sp]
set workdir [file join $root build layout sampler]
set gds     [file join $root build layout sampler.gds]

# ------------------------------------------------------------------------------
# Grid and wires (um)
# ------------------------------------------------------------------------------
# Every finger is a one-finger kit device with its gate contact on one side.
# Fingers of a group share diffusion: neighbours' contact strips coincide,
# and the finished cell is flattened so that each pair is cut as one strip.
# Sources and drains drop on met1 stubs into the channel on one side of the
# row, gates rise into the channel on the other, and each channel holds met2
# tracks. met3 spines join a net's tracks in different channels.
set track_pitch  0.50
set track_half   0.14
set track_margin 0.45
set stub_half    0.13
set spine_half   0.20
set via1_half    0.13
set via1_end     0.16   ;# met1 and met2 run 0.03 um past a via1
set via2_half    0.14
set via2_end     0.185  ;# met2 runs 0.045 um past a via2
set via3_half    0.16
set tap_half     0.25
set min_channel  2.00
set group_gap    0.45   ;# diffusion to diffusion between groups
set gate_gap     0.22   ;# pad to pad between fingers of different gates
set ring_inside  1.10   ;# p-well window inside the deep n-well edge
set ring_outside 0.45   ;# n-well past the deep n-well edge
set well_margin  0.20
set window_ndiff 0.36   ;# n-diffusion to the edge of a p-well window
set window_tap   0.15

# ------------------------------------------------------------------------------
# Rows, south to north: name, kind, and the side that the gates leave on
# ------------------------------------------------------------------------------
# charge:  PMOS in their own n-well on boost_top
# lower:   NMOS on the substrate
# upper:   PMOS in the n-well on vdd, which also rings the isolated p-wells
# switch:  NMOS in two isolated p-wells, gates turned south so that vin and
#          bottom leave north, away from every track and clamp line
set rows {
    charge  pb  up
    lower   n   up
    upper   p   up
    switch  iso down
}

# ------------------------------------------------------------------------------
# Groups: row, x of the first strip (or "next"), strips, fingers
# ------------------------------------------------------------------------------
# A finger names its schematic device. Its two strips are that device's
# drain and source in either order, and each device's width is shared out
# equally among its fingers.
set groups {
    charge_high  charge  11.40 {vdd boost_top}                     {xcharge_high}
    boost        charge  next  {boost_top gate}                    {xboost}

    clamp        lower   3.20  {vss bottom vss}                    {xclamp xclamp}
    gate_low     lower   next  {middle vss}                        {xgate_low}
    track_n      lower   next  {vss track_n}                       {xtrack_n}
    release_n    lower   next  {discharge release_low vss release_low} {xrelease_n xrelease_low_rail xrelease_n_slow}
    pgate_n      lower   next  {pgate boost_bottom}                {xpgate_n}
    charge_low   lower   next  {vss boost_bottom vss boost_bottom vss} {xcharge_low xcharge_low xcharge_low xcharge_low}

    track_p      upper   3.20  {vdd track_n}                       {xtrack_p}
    release_p    upper   next  {discharge release_high vdd release_high} {xrelease_p xrelease_high_rail xrelease_p_slow}
    pgate_p      upper   next  {vdd pgate boost_bottom}            {xpgate_high xpgate_p}
    middle_high  upper   next  {vdd middle}                        {xmiddle_high}

    switch       switch  3.20  {vin bottom vin bottom vin}         {xswitch xswitch xswitch xswitch}
    input        switch  next  {vin boost_bottom}                  {xinput}
    hold         switch  next  {boost_bottom hold middle}          {xgate_hold_lower xgate_hold_upper}
    cascode      switch  +1.55 {middle gate middle}                {xgate_cascode xgate_cascode}
}

# nets that join two fingers and nothing else
set internal {hold}

# ------------------------------------------------------------------------------
# Channels: track order, bottom track first
# ------------------------------------------------------------------------------
set track_order {
    0 {boost_top gate vdd}
    1 {gate pgate bottom vss middle track_n release_low discharge boost_bottom}
    2 {clamp track track_n discharge vdd release_high pgate boost_bottom middle}
    3 {vss track track_n gate discharge vdd}
    4 {boost_bottom bottom vin middle gate}
}

# ------------------------------------------------------------------------------
# Spines: net, x, first and last channel, and the edge a pin reaches
# ------------------------------------------------------------------------------
# vin and bottom stand west of the vss spine, and no track or clamp line
# reaches west of it.
set spines {
    vin           0.40  4 4  top
    bottom        1.20  1 4  top
    vss           2.00  1 3  top
    gate          2.80  0 4  -
    pgate         3.60  1 2  -
    track_n       4.40  1 3  -
    discharge     5.20  1 3  -
    middle        6.00  1 4  -
    boost_bottom  6.80  1 4  -
    clamp         7.60  2 2  top
    track         8.40  2 3  top
}

# ------------------------------------------------------------------------------
# Tap bands: channel, kind, net, the distance of the band's centre from the
# channel's south edge ("" for the middle), and the side of its link
# ------------------------------------------------------------------------------
set taps {
    charge_well  0  n  boost_top     ""    east
    substrate    1  p  vss           ""    west
    upper_well   2  n  vdd           ""    west
    switch_well  4  p  boost_bottom  0.55  west
    cascode_well 4  p  middle        0.55  east
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
set device [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt sampler (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+fet\w*)\s+w=(\S+)\s+l=(\S+)} \
            $line -> name drain gate source body model width length]} {
        dict set device $name [list $model $width $length $drain $gate $source $body]
    }
    if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} \
            $line -> name upper lower width length]} {
        dict set capacitor $name [list $upper $lower $width $length]
    }
}
close $handle

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc lookup {dictionary key fallback} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return $fallback
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
               [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - $::via1_half}] [expr {$y - $::via1_end}] [expr {$x + $::via1_half}] [expr {$y + $::via1_end}]
    rect metal2 [expr {$x - $::via1_end}] [expr {$y - $::via1_half}] [expr {$x + $::via1_end}] [expr {$y + $::via1_half}]
    square via1 $x $y $::via1_half
}

proc via2 {x y} {
    rect metal2 [expr {$x - $::via2_end}] [expr {$y - $::via2_half}] [expr {$x + $::via2_end}] [expr {$y + $::via2_half}]
    square via2 $x $y $::via2_half
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.30}] [expr {$y - 0.25}] [expr {$x + 0.30}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
    square via3 $x $y $::via3_half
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

proc row_index {name} {
    return [lsearch -exact $::row_names $name]
}

proc row_kind {name} { return [lindex [dict get $::row_info $name] 0] }
proc row_side {name} { return [lindex [dict get $::row_info $name] 1] }

# ------------------------------------------------------------------------------
# Fingers and strips
# ------------------------------------------------------------------------------
# a finger: device, model, width, length, gate and body
set row_info [dict create]
set row_names {}
foreach {name kind side} $rows {
    dict set row_info $name [list $kind $side]
    lappend row_names $name
}

set finger_count [dict create]
foreach {group row x strips fingers} $groups {
    foreach name $fingers { dict incr finger_count $name }
}
dict for {name entry} $device {
    if {![dict exists $finger_count $name]} { error "$name is not placed" }
}

set finger_list [dict create]
foreach {group row x strips fingers} $groups {
    if {[llength $strips] != [llength $fingers] + 1} { error "$group: strips and fingers disagree" }
    set entries {}
    foreach name $fingers left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
        lassign [dict get $device $name] model width length drain gate source body
        if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
            error "$group: $name sits between $left and $right, not $drain and $source"
        }
        set share [expr {$width / double([dict get $finger_count $name])}]
        lappend entries [list $name $model [format %.3f $share] $length $gate $body]
    }
    dict set finger_list $group $entries
}

# ------------------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------------------
file mkdir $workdir
cd $workdir
file delete {*}[glob -nocomplain *.mag] $gds
drc off
set parts sampler_parts
load $parts -force
box values 0 0 0 0
set probes 0

# Generated finger: its definition, diffusion centre and half sizes, the x
# offset of its contact strips and their y span, and its gate pads in um from
# the top of the diffusion.
proc generate {model width length} {
    global parts
    set instance probe[incr ::probes]
    magic::gencell sky130::sky130_fd_pr__$model $instance w $width l $length nf 1 guard 0 topc 1 botc 0
    set definition [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete

    load $definition
    lassign [extent ndiff,pdiff,ndiffc,pdiffc,nmos,pmos,pmoshvt -50 -50 50 50] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lassign [extent ndiffc,pdiffc -50 -50 $x 50] c1 c2 c3 c4
    set strip [expr {$x - ($c1 + $c3) / 2.0}]
    set contact [list [expr {$c1 - $x}] [expr {$c3 - $x}] [expr {$c2 - $y}] [expr {$c4 - $y}]]
    set pads [dict create]
    foreach {name layers} {metal metal1 local locali} {
        lassign [extent $layers -50 [expr {$y2 + 0.03}] 50 50] p1 q1 p2 q2
        dict set pads $name [list [expr {$p1 - $x}] [expr {$p2 - $x}] [expr {$q1 - $y2}] [expr {$q2 - $y2}]]
    }
    # the pad's poly, read from the wing east of the contact, clear of the stem
    lassign [extent polycont -50 [expr {$y2 + 0.03}] 50 50] - contact_south contact_east contact_north
    set wing [extent poly [expr {max($contact_east, $x + $length / 2.0) + 0.01}] [expr {$y2 + 0.03}] 50 50]
    if {[llength $wing]} {
        lassign $wing p1 q1 p2 q2
    } else {
        lassign [list 0 [expr {$contact_south - 0.08}] [expr {$x + $length / 2.0}] [expr {$contact_north + 0.08}]] p1 q1 p2 q2
    }
    dict set pads poly [list [expr {$x - $p2}] [expr {$p2 - $x}] [expr {$q1 - $y2}] [expr {$q2 - $y2}]]
    load $parts
    return [dict create definition $definition x $x y $y half_x [expr {($x2 - $x1) / 2.0}] \
                half_y [expr {($y2 - $y1) / 2.0}] strip $strip contact $contact pads $pads]
}

set cells [dict create]
dict for {group entries} $finger_list {
    foreach entry $entries {
        lassign $entry name model width length
        set key [list $model $width $length]
        if {![dict exists $cells $key]} {
            dict set cells $key [generate $model $width $length]
        }
    }
}

proc cell_of {entry} {
    lassign $entry name model width length
    return [dict get $::cells [list $model $width $length]]
}

proc pad_half {entry layer} {
    lassign [dict get [cell_of $entry] pads $layer] p1 p2
    return [expr {max(-$p1, $p2)}]
}

# ------------------------------------------------------------------------------
# Finger positions
# ------------------------------------------------------------------------------
# gate x of every finger, and the x of every strip (the middle of a pair of
# contacts that do not coincide)
set layout [dict create]
set row_east [dict create]
foreach {group row x strips fingers} $groups {
    set entries [dict get $finger_list $group]
    set first [lindex $entries 0]
    set half [dict get [cell_of $first] half_x]
    set strip [dict get [cell_of $first] strip]
    if {$x eq "next" || [string index $x 0] eq "+"} {
        set extra [expr {$x eq "next" ? 0 : [string range $x 1 end]}]
        set x [expr {[dict get $row_east $row] + $group_gap + $extra + ($half - $strip)}]
    }
    set gates {}
    set pairs {}
    set strip_xs [list $x]
    set gate_x [expr {$x + $strip}]
    set previous {}
    foreach entry $entries {
        set cell [cell_of $entry]
        set strip [dict get $cell strip]
        if {$previous ne ""} {
            set offset [expr {[dict get [cell_of $previous] strip] + $strip}]
            set extra 0.0
            if {[lindex $previous 4] ne [lindex $entry 4]} {
                foreach {layer space} {poly 0.21 local 0.17 metal 0.14} {
                    set need [expr {[pad_half $previous $layer] + [pad_half $entry $layer] + max($space, $gate_gap)}]
                    set extra [expr {max($extra, $need - $offset)}]
                }
            }
            set gate_x [expr {[lindex $gates end] + $offset + $extra}]
            set left [expr {[lindex $gates end] + [dict get [cell_of $previous] strip]}]
            set right [expr {$gate_x - $strip}]
            lappend strip_xs [expr {($left + $right) / 2.0}]
            lappend pairs [list $left $right $previous $entry]
        }
        lappend gates $gate_x
        set previous $entry
    }
    lappend strip_xs [expr {$gate_x + [dict get [cell_of $previous] strip]}]
    set east [expr {$gate_x + [dict get [cell_of $previous] half_x]}]
    dict set row_east $row $east
    set west [expr {[lindex $gates 0] - [dict get [cell_of $first] half_x]}]
    dict set layout $group [dict create row $row gates $gates strips $strip_xs pairs $pairs \
        nets $strips west $west east $east entries $entries]
}

# ------------------------------------------------------------------------------
# Stubs: points that each channel must reach
# ------------------------------------------------------------------------------
# stub: net, x, kind (strip or gate), group and finger
proc strip_channel {row} {
    set index [row_index $row]
    return [expr {[row_side $row] eq "up" ? $index : $index + 1}]
}
proc gate_channel {row} {
    set index [row_index $row]
    return [expr {[row_side $row] eq "up" ? $index + 1 : $index}]
}

set stubs [dict create]
dict for {group info} $layout {
    set row [dict get $info row]
    foreach net [dict get $info nets] x [dict get $info strips] {
        if {$net in $internal} continue
        dict lappend stubs [strip_channel $row] [list $net $x strip $group [lindex [dict get $info entries] 0]]
    }
    # one gate stub a run of fingers on the same gate
    set run {}
    set runs {}
    foreach entry [dict get $info entries] x [dict get $info gates] {
        if {[llength $run] && [lindex $run end 0] ne [lindex $entry 4]} {
            lappend runs $run
            set run {}
        }
        lappend run [list [lindex $entry 4] $x $entry]
    }
    lappend runs $run
    dict set layout $group runs $runs
    foreach run $runs {
        set middle [lindex $run [expr {([llength $run] - 1) / 2}]]
        dict lappend stubs [gate_channel $row] [list [lindex $middle 0] [lindex $middle 1] gate $group [lindex $middle 2]]
    }
}

# extra points on tracks: tap links, capacitor links
set points [dict create]
proc add_point {channel net x} {
    dict lappend ::points $channel [list $net $x]
}

# ------------------------------------------------------------------------------
# Tap band extents
# ------------------------------------------------------------------------------
# A band runs under its groups: the charge and upper wells and the substrate
# under their rows, each p-well under its own groups. Its link to its net's
# track stands just beyond its groups, clear of their stubs.
proc groups_of {row} {
    set found {}
    dict for {group info} $::layout {
        if {[dict get $info row] eq $row} { lappend found $group }
    }
    return $found
}

proc span_of {groups} {
    set west 1e9
    set east -1e9
    foreach group $groups {
        set west [expr {min($west, [dict get $::layout $group west])}]
        set east [expr {max($east, [dict get $::layout $group east])}]
    }
    return [list $west $east]
}

set switch_groups  {switch input hold}
set cascode_groups {cascode}
foreach {window_groups body} [list $switch_groups boost_bottom $cascode_groups middle] {
    foreach group $window_groups {
        foreach entry [dict get $layout $group entries] {
            if {[lindex $entry 5] ne $body} { error "[lindex $entry 0] does not have its body on $body" }
        }
    }
}
set band_span [dict create \
    charge_well  [span_of [groups_of charge]] \
    substrate    [span_of [groups_of lower]] \
    upper_well   [span_of [concat [groups_of upper] [groups_of switch]]] \
    switch_well  [span_of $switch_groups] \
    cascode_well [span_of $cascode_groups]]

set tap_links [dict create]
foreach {band channel kind net offset side} $taps {
    lassign [dict get $band_span $band] west east
    set x [expr {$side eq "west" ? $west - 0.45 : $east + 0.45}]
    dict set tap_links $band $x
    add_point $channel $net $x
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The bootstrap capacitor covers the boost_top well and the east of the
# lower row, where xcharge_low and xpgate_n put boost_bottom, and its top
# plate leaves on met4 to a via stack west of it on the boost_top track. Its
# met3 plate takes a via2 from the boost_bottom track in its east margin,
# outside the MIM. The middle capacitor stands in the north-east corner, with
# its met3 plate on the vdd spine and its top plate on met4 to a via stack on
# the middle track.
set boost_west   8.40   ;# MIM edges
set vdd_x        21.70
set boost_stack  6.60
set middle_stack 9.40
set capm_space   1.34   ;# MIM to other met3

# generated MIM: its definition, the MIM's extent and the met3 plate's
proc generate_cap {name} {
    lassign [dict get $::capacitor $name] upper lower width length
    set instance probe[incr ::probes]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $width l $length
    set definition [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete
    load $definition
    set capm  [extent mimcap,mimcapcontact -50 -50 50 50]
    set plate [extent metal3 -50 -50 50 50]
    load $::parts
    return [list $definition $capm $plate]
}
lassign [generate_cap xboost_cap] boost_cap boost_capm boost_plate
lassign [generate_cap xmiddle_cap] middle_cap middle_capm middle_plate
set boost_east [expr {$boost_west + [lindex $boost_capm 2] - [lindex $boost_capm 0]}]
set middle_east [expr {$vdd_x - $spine_half - $capm_space - 0.01}]
set middle_west [expr {$middle_east - ([lindex $middle_capm 2] - [lindex $middle_capm 0])}]
lappend spines vdd $vdd_x 0 3 top

add_point 0 boost_top $boost_stack
add_point 1 boost_bottom [expr {$boost_east + 0.55}]
add_point 4 middle $middle_stack

# ------------------------------------------------------------------------------
# Track segments in each channel
# ------------------------------------------------------------------------------
set channels [expr {[llength $row_names] + 1}]
set segments [dict create]
for {set channel 0} {$channel < $channels} {incr channel} {
    set found [dict create]
    foreach stub [lookup $stubs $channel {}] {
        lassign $stub net x
        dict lappend found $net $x
    }
    foreach point [lookup $points $channel {}] {
        lassign $point net x
        dict lappend found $net $x
    }
    foreach {net x first last edge} $spines {
        if {$channel == $first || $channel == $last || ($channel > $first && $channel < $last && [dict exists $found $net])} {
            dict lappend found $net $x
        }
    }
    dict for {net xs} $found {
        set xs [lsort -real $xs]
        dict set segments $channel $net [list [expr {[lindex $xs 0] - $via2_end}] [expr {[lindex $xs end] + $via2_end}] $xs]
    }
}

# ------------------------------------------------------------------------------
# Track assignment, first fit in the given order
# ------------------------------------------------------------------------------
set track_of [dict create]
set track_count [dict create]
foreach {channel order} $track_order {
    set used [dict create]
    foreach net $order {
        if {![dict exists $segments $channel $net]} { error "channel $channel: $net has no points here" }
        lassign [dict get $segments $channel $net] low high
        set track 0
        while 1 {
            set clear 1
            foreach span [lookup $used $track {}] {
                lassign $span other_low other_high
                if {$low < $other_high + 0.16 && $other_low < $high + 0.16} { set clear 0 }
            }
            if {$clear} break
            incr track
        }
        dict lappend used $track [list $low $high]
        dict set track_of $channel $net $track
        dict set track_count $channel [expr {max([lookup $track_count $channel 0], $track + 1)}]
    }
    foreach net [dict keys [dict get $segments $channel]] {
        if {$net ni $order} { error "channel $channel: $net has no track" }
    }
}

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------
# A row that sends its gates north is aligned on the bottom of its
# diffusion, one that sends them south on the top. A channel is as tall as
# its tracks need, and never less than its tap band needs.
proc row_reach {row} {
    set reach 0.0
    foreach group [groups_of $row] {
        foreach entry [dict get $::layout $group entries] {
            set cell [cell_of $entry]
            lassign [dict get $cell pads poly] - - - poly_top
            lassign [dict get $cell pads metal] - - - metal_top
            set reach [expr {max($reach, 2 * [dict get $cell half_y] + max($poly_top, $metal_top))}]
        }
    }
    return $reach
}

set y 0.0
set channel_bottom [dict create]
set channel_top [dict create]
set row_edge [dict create]    ;# aligned diffusion edge of each row
for {set channel 0} {$channel < $channels} {incr channel} {
    set tracks [lookup $track_count $channel 1]
    set height [expr {max($min_channel, 2 * $track_margin + ($tracks - 1) * $track_pitch)}]
    dict set channel_bottom $channel $y
    set y [expr {$y + $height}]
    dict set channel_top $channel $y
    if {$channel < $channels - 1} {
        set row [lindex $row_names $channel]
        set reach [row_reach $row]
        if {[row_side $row] eq "up"} {
            dict set row_edge $row $y
        } else {
            dict set row_edge $row [expr {$y + $reach}]
        }
        set y [expr {$y + $reach}]
    }
}
set top_edge [expr {$y + 0.60}]

proc track_y {channel track} {
    set bottom [dict get $::channel_bottom $channel]
    set top [dict get $::channel_top $channel]
    set tracks [lookup $::track_count $channel 1]
    set first [expr {($bottom + $top) / 2.0 - ($tracks - 1) * $::track_pitch / 2.0}]
    return [on_grid [expr {$first + $track * $::track_pitch}]]
}

proc net_y {channel net} {
    return [track_y $channel [dict get $::track_of $channel $net]]
}

proc tap_y {channel offset} {
    if {$offset eq ""} {
        return [on_grid [expr {([dict get $::channel_bottom $channel] + [dict get $::channel_top $channel]) / 2.0}]]
    }
    return [on_grid [expr {[dict get $::channel_bottom $channel] + $offset}]]
}

# diffusion centre, diffusion edge that the strips leave from, and the span
# of the gate pad's met1, for a finger of a group
proc finger_geometry {row entry} {
    set cell [cell_of $entry]
    set half [dict get $cell half_y]
    set edge [dict get $::row_edge $row]
    lassign [dict get $cell pads metal] - - low high
    if {[row_side $row] eq "up"} {
        set centre [expr {$edge + $half}]
        set strip_end $edge
        set pad [list [expr {$edge + 2 * $half + $low}] [expr {$edge + 2 * $half + $high}]]
    } else {
        set centre [expr {$edge - $half}]
        set strip_end $edge
        set pad [list [expr {$edge - 2 * $half - $high}] [expr {$edge - 2 * $half - $low}]]
    }
    return [list $centre $strip_end $pad]
}

# ------------------------------------------------------------------------------
# Checks before drawing
# ------------------------------------------------------------------------------
# met1 stubs of different nets in one channel keep 0.14 um apart
proc stub_span {channel stub} {
    lassign $stub net x kind group entry
    set row [dict get $::layout $group row]
    lassign [finger_geometry $row $entry] centre strip_end pad
    set target [net_y $channel $net]
    if {$kind eq "strip"} {
        set from $strip_end
    } elseif {[row_side $row] eq "up"} {
        set from [lindex $pad 0]
    } else {
        set from [lindex $pad 1]
    }
    if {$target > $from} {
        return [list $from [expr {$target + $::via1_end}]]
    }
    return [list [expr {$target - $::via1_end}] $from]
}

set collisions {}
for {set channel 0} {$channel < $channels} {incr channel} {
    set drawn {}
    foreach stub [lookup $stubs $channel {}] {
        lassign $stub net x
        lappend drawn [list $net $x {*}[stub_span $channel $stub]]
    }
    foreach {band link_channel kind net offset side} $taps {
        if {$link_channel != $channel} continue
        set y [tap_y $channel $offset]
        set target [net_y $channel $net]
        lappend drawn [list $net [dict get $tap_links $band] [expr {min($y, $target) - 0.20}] [expr {max($y, $target) + 0.20}]]
    }
    for {set i 0} {$i < [llength $drawn]} {incr i} {
        lassign [lindex $drawn $i] net x low high
        for {set j [expr {$i + 1}]} {$j < [llength $drawn]} {incr j} {
            lassign [lindex $drawn $j] other_net other_x other_low other_high
            if {$other_net eq $net} continue
            if {abs($x - $other_x) < 2 * $stub_half + 0.14 && $low < $other_high + 0.14 && $other_low < $high + 0.14} {
                lappend collisions "channel $channel: stubs of $net at [format %.2f $x] and $other_net at [format %.2f $other_x] collide"
            }
        }
    }
}
if {[llength $collisions]} { error [join $collisions "\n"] }

# met3 spines keep 0.3 um apart
set spine_spans {}
foreach {net x first last edge} $spines {
    set low [expr {[net_y $first $net] - $spine_half}]
    set high [expr {[net_y $last $net] + $spine_half}]
    if {$edge eq "top"} { set high $top_edge }
    lappend spine_spans [list $net $x $low $high $edge]
}
for {set i 0} {$i < [llength $spine_spans]} {incr i} {
    for {set j [expr {$i + 1}]} {$j < [llength $spine_spans]} {incr j} {
        lassign [lindex $spine_spans $i] a ax alow ahigh
        lassign [lindex $spine_spans $j] b bx blow bhigh
        if {$a ne $b && abs($ax - $bx) < 2 * $spine_half + 0.30 && $alow < $bhigh + 0.30 && $blow < $ahigh + 0.30} {
            error "spines of $a and $b collide"
        }
    }
}

# Vertical placement of the capacitors. The bootstrap MIM keeps its distance
# below the lowest met3 in the channel above the lower row.
set lowest 1e9
foreach span $spine_spans {
    lassign $span net x low high
    if {$x > $boost_west - $capm_space - $spine_half && $x < $boost_east + $capm_space + $spine_half} {
        set lowest [expr {min($lowest, $low)}]
    }
}
set boost_north [expr {min($lowest - $capm_space - 0.01, [dict get $channel_bottom 2])}]
lassign $boost_capm c1 c2 c3 c4
set boost_origin [list [expr {$boost_west - $c1}] [expr {$boost_north - $c4}]]

# The middle MIM stands level with the switch row and the channel above it.
lassign $middle_capm c1 c2 c3 c4
set middle_centre [expr {([dict get $row_edge switch] + $top_edge) / 2.0 - 0.5}]
set middle_origin [list [expr {$middle_west - $c1}] [expr {$middle_centre - ($c2 + $c4) / 2.0}]]

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------
dict for {group info} $layout {
    set row [dict get $info row]
    set index 0
    foreach entry [dict get $info entries] x [dict get $info gates] {
        set cell [cell_of $entry]
        lassign [finger_geometry $row $entry] centre
        set dx [dict get $cell x]
        set dy [dict get $cell y]
        if {[row_side $row] eq "up"} {
            getcell [dict get $cell definition] child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$centre - $dy}]]um
        } else {
            getcell [dict get $cell definition] v child 0 0 parent [on_grid [expr {$x - $dx}]]um [on_grid [expr {$centre + $dy}]]um
        }
        identify ${group}_[incr index]
    }
}

# Contacts of neighbouring fingers that do not coincide become one strip
dict for {group info} $layout {
    set row [dict get $info row]
    set kind [expr {[row_kind $row] in {p pb} ? "p" : "n"}]
    foreach pair [dict get $info pairs] {
        lassign $pair left right previous
        if {$right - $left < 0.001} continue
        lassign [finger_geometry $row $previous] centre
        lassign [dict get [cell_of $previous] contact] - - low high
        if {[row_side $row] ne "up"} { lassign [list [expr {-$high}] [expr {-$low}]] low high }
        rect ${kind}diff  $left [expr {$centre + $low - 0.06}] $right [expr {$centre + $high + 0.06}]
        rect ${kind}diffc [expr {$left - 0.085}] [expr {$centre + $low}] [expr {$right + 0.085}] [expr {$centre + $high}]
        rect viali        [expr {$left - 0.085}] [expr {$centre + $low}] [expr {$right + 0.085}] [expr {$centre + $high}]
        rect metal1       [expr {$left - 0.115}] [expr {$centre + $low - 0.03}] [expr {$right + 0.115}] [expr {$centre + $high + 0.03}]
    }
}

# Gate bars join the pads of each run of fingers on one gate
dict for {group info} $layout {
    set row [dict get $info row]
    foreach run [dict get $info runs] {
        if {[llength $run] < 2} continue
        set first [lindex $run 0]
        set last [lindex $run end]
        set entry [lindex $first 2]
        set edge [dict get $row_edge $row]
        set top [expr {2 * [dict get [cell_of $entry] half_y]}]
        foreach {name layer} {poly poly local locali metal metal1} {
            lassign [dict get [cell_of $entry] pads $name] p1 p2 q1 q2
            if {[row_side $row] eq "up"} {
                set y1 [expr {$edge + $top + $q1}]
                set y2 [expr {$edge + $top + $q2}]
            } else {
                set y1 [expr {$edge - $top - $q2}]
                set y2 [expr {$edge - $top - $q1}]
            }
            rect $layer [expr {[lindex $first 1] + $p1}] $y1 [expr {[lindex $last 1] + $p2}] $y2
        }
    }
}

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------
for {set channel 0} {$channel < $channels} {incr channel} {
    foreach stub [lookup $stubs $channel {}] {
        lassign $stub net x kind
        lassign [stub_span $channel $stub] low high
        rect metal1 [expr {$x - $stub_half}] $low [expr {$x + $stub_half}] $high
        via1 $x [net_y $channel $net]
    }
    dict for {net span} [lookup $segments $channel {}] {
        lassign $span low high
        set y [net_y $channel $net]
        rect metal2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
    }
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
foreach span $spine_spans {
    lassign $span net x low high
    rect metal3 [expr {$x - $spine_half}] $low [expr {$x + $spine_half}] $high
}
foreach {net x first last edge} $spines {
    for {set channel $first} {$channel <= $last} {incr channel} {
        if {![dict exists $segments $channel $net]} continue
        lassign [dict get $segments $channel $net] low high
        if {$x < $low || $x > $high} continue
        via2 $x [net_y $channel $net]
    }
}

# ------------------------------------------------------------------------------
# Tap bands
# ------------------------------------------------------------------------------
# Each band runs under its groups and meets its net's track through a met1
# stub at its link.
proc tap_band {kind net channel offset west east link} {
    set y [tap_y $channel $offset]
    if {$kind eq "p"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    set half $::tap_half
    rect $diffusion $west [expr {$y - $half}] $east [expr {$y + $half}]
    rect $contact [expr {$west + 0.15}] [expr {$y - 0.085}] [expr {$east - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$west + 0.07}] [expr {$y - 0.085}] [expr {$east - 0.07}] [expr {$y + 0.085}]
    square locali $link $y 0.20
    square viali $link $y 0.085
    set target [net_y $channel $net]
    rect metal1 [expr {$link - $::stub_half}] [expr {min($y, $target) - 0.16}] \
                [expr {$link + $::stub_half}] [expr {max($y, $target) + 0.16}]
    via1 $link $target
    return $y
}

set band_y [dict create]
foreach {band channel kind net offset side} $taps {
    lassign [dict get $band_span $band] west east
    set link [dict get $tap_links $band]
    set west [expr {min($west, $link - 0.40)}]
    set east [expr {max($east, $link + 0.40)}]
    dict set band_span $band [list $west $east]
    dict set band_y $band [tap_band $kind $net $channel $offset $west $east $link]
}

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
# The boost_top well holds the charge row and its tap band.
lassign [span_of [groups_of charge]] west east
lassign [dict get $band_span charge_well] band_west band_east
set charge_top 0.0
foreach group [groups_of charge] {
    foreach entry [dict get $layout $group entries] {
        set charge_top [expr {max($charge_top, [dict get $row_edge charge] + 2 * [dict get [cell_of $entry] half_y])}]
    }
}
rect nwell [expr {min($west, $band_west) - 0.20}] [expr {[dict get $band_y charge_well] - $tap_half - 0.20}] \
           [expr {max($east, $band_east) + 0.20}] [expr {$charge_top + 0.20}]

# The p-well windows, the deep n-well and the vdd well, which holds the
# upper row, rings both windows and parts them.
proc window {groups band} {
    set edge [dict get $::row_edge switch]
    lassign [span_of $groups] west east
    set depth 0.0
    foreach group $groups {
        foreach entry [dict get $::layout $group entries] {
            set depth [expr {max($depth, 2 * [dict get [cell_of $entry] half_y])}]
        }
    }
    lassign [dict get $::band_span $band] band_west band_east
    set band_top [expr {[dict get $::band_y $band] + $::tap_half}]
    return [list [expr {min($west - $::window_ndiff, $band_west - $::window_tap)}] \
                 [expr {$edge - $depth - $::window_ndiff}] \
                 [expr {max($east + $::window_ndiff, $band_east + $::window_tap)}] \
                 [expr {$band_top + $::window_tap}]]
}
set switch_window  [window $switch_groups switch_well]
set cascode_window [window $cascode_groups cascode_well]
if {[lindex $cascode_window 0] - [lindex $switch_window 2] < 0.84} {
    error "the p-well windows stand closer than an n-well strip"
}
lassign $switch_window w1 w2 w3 w4
lassign $cascode_window v1 v2 v3 v4
set deep [list [expr {min($w1, $v1) - $ring_inside}] [expr {min($w2, $v2) - $ring_inside}] \
               [expr {max($w3, $v3) + $ring_inside}] [expr {max($w4, $v4) + $ring_inside}]]
lassign [span_of [groups_of upper]] west east
lassign [dict get $band_span upper_well] band_west band_east
set well [list [expr {min([lindex $deep 0] - $ring_outside, $west - $well_margin, $band_west - $well_margin)}] \
               [expr {[dict get $band_y upper_well] - $tap_half - $well_margin}] \
               [expr {max([lindex $deep 2] + $ring_outside, $east + $well_margin, $band_east + $well_margin)}] \
               [expr {[lindex $deep 3] + $ring_outside}]]
rect nwell {*}$well
rect dnwell {*}$deep
foreach window [list $switch_window $cascode_window] {
    lassign $window x1 y1 x2 y2
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase nwell
    paint pwell
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
lassign $boost_origin x y
getcell $boost_cap child 0 0 parent [on_grid $x]um [on_grid $y]um
identify boost_cap
lassign $middle_origin x y
getcell $middle_cap child 0 0 parent [on_grid $x]um [on_grid $y]um
identify middle_cap

# top plates out on met4 to via stacks on their tracks
proc top_link {capm origin stack y} {
    lassign $origin ox oy
    lassign $capm c1 c2 c3 c4
    if {$y - 0.40 < $oy + $c2 + 0.20 || $y + 0.40 > $oy + $c4 - 0.20} {
        error "track at $y misses the MIM contact"
    }
    rect metal4 [expr {$stack - 0.20}] [expr {$y - 0.30}] [expr {$ox + $c1 + 0.80}] [expr {$y + 0.30}]
    via3 $stack $y
    via2 $stack $y
}
top_link $boost_capm $boost_origin $boost_stack [net_y 0 boost_top]
top_link $middle_capm $middle_origin $middle_stack [net_y 4 middle]

# the bootstrap plate onto the boost_bottom track, east of the MIM
via2 [expr {$boost_east + 0.55}] [net_y 1 boost_bottom]

# ------------------------------------------------------------------------------
# Flat cell, labels and ports
# ------------------------------------------------------------------------------
select top cell
save $parts
flatten sampler
load sampler

set index 0
foreach port $port_order {
    incr index
    foreach span $spine_spans {
        lassign $span net x low high edge
        if {$net eq $port && $edge eq "top"} break
    }
    if {$net ne $port} { error "no pin for $port" }
    box values [on_grid [expr {$x - $spine_half}]]um [on_grid [expr {$top_edge - 0.40}]]um \
               [on_grid [expr {$x + $spine_half}]]um [on_grid $top_edge]um
    label $port c metal3
    port make $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
set bounds [lmap value [box values] {expr {$value * 0.005}}]
puts "sampler: [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] um by [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc listall why]
puts "Magic DRC: [expr {[llength $errors] / 2}] kinds"
foreach {why boxes} $errors {
    puts "  $why: [llength $boxes] at [lrange [lmap value [lindex $boxes 0] {format %.2f [expr {$value * 0.005}]}] 0 3]"
}
drc off
save sampler
gds write $gds
cd $root
quit -noprompt
