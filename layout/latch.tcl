# ==============================================================================
# latch.tcl    StrongARM latch placement and fixed-track wiring
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/latch.tcl

set root    [pwd]
set netlist [file join $root cells latch.sp]
set outdir  [file join $root build layout latch]

# ------------------------------------------------------------------------------
# Grid and wires (um)
# ------------------------------------------------------------------------------
# Every device has one finger, its gate contact on top. Sources and drains
# drop on met1 stubs into the channel below the row, gates rise into the
# channel above, and each channel holds met2 tracks. Sites in adjacent rows
# are offset by half a pitch, so no stub from below meets one from above.
# met3 spines join a net's tracks in different channels.
#
# A 1 mV decision needs drainp and drainn (and the inputs and fall nodes)
# matched to a fraction of a percent, so the core is drawn as an exact
# mirror image with p and n nets exchanged. Where a pair must cross the
# centre line, the two nets share two tracks and change places at the
# centre (twisted pair): one jogs on met2, the other bridges on met3.
set pitch        1.70
set track_pitch  0.50
set track_half   0.14
set track_margin 0.45
set stub_half    0.13
set spine_half   0.20
set via1_half    0.13
set via1_end     0.16   ;# met1 and met2 run 0.03 um past a via1
set via2_half    0.14
set via2_end     0.185  ;# met2 runs 0.045 um past a via2
set tap_half     0.25
set min_channel  2.00
set bridge_x     0.55   ;# ends of a twisted pair's met3 bridge
set ring_x       1.25   ;# side bars of the met3 ring round a twist

# Generator offsets (nf 1, guard 0, top gate contact only): from the cell
# origin to the bottom of the diffusion, and from the top of the diffusion
# to the top of the gate contact's met1
set diff_offset {n 0.155 p 0.18}
set pad_rise    {n 0.39  p 0.435}
set poly_above  0.05
set poly_below  0.13
set well_above  0.065

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Channel i lies below row i, and channel 5 above the last row. Tap bands sit
# in the channels: substrate taps on vss, well taps on vdd.
set rows     {input n  cross n  reset p  logic_p p  logic_n n}
set channel_taps {p p n n p p}

# ------------------------------------------------------------------------------
# Placement: device, row, sites (in pitches from the centre line), drain side
# ------------------------------------------------------------------------------
# Split devices are parallel fingers of the schematic's device, each with
# an equal share of its width. The input pair is interdigitated ABAB, whose
# mirror image is itself with xinputp and xinputn exchanged, with a dummy and
# a tail finger beside each end. Sites on the left mirror those on the right.
set placement {
    xinputp  input   {-1.5 0.5}  outer
    xinputn  input   {-0.5 1.5}  outer
    xtail    input   {-3.5 3.5}  inner
    xcrossnp cross   -1          inner
    xcrossnn cross    1          inner
    xcrosspp reset   -0.5        inner
    xcrosspn reset    0.5        inner
    xresetp  reset   -1.5        inner
    xresetn  reset    1.5        inner
    xresetdp reset   -2.5        inner
    xresetdn reset    2.5        inner
    xreadybp logic_p  0          right
    xreadyp  logic_p  1          left
    xwinpp   logic_p -2          inner
    xwinnp   logic_p  2          inner
    xsetp    logic_p -3          inner
    xresetbp logic_p  3          inner
    xoutpp1  logic_p -4          outer
    xoutnp1  logic_p  4          outer
    xoutpp2  logic_p -5          inner
    xoutnp2  logic_p  5          inner
    xdonep1  logic_p -6          outer
    xdonep3  logic_p  6          outer
    xdonep2  logic_p -7          outer
    xdonep4  logic_p  7          outer
    xreadybn logic_n -0.5        inner
    xreadyn  logic_n  0.5        inner
    xwinpn   logic_n -1.5        inner
    xwinnn   logic_n  1.5        inner
    xsetn    logic_n -2.5        inner
    xresetbn logic_n  2.5        inner
    xoutpn1  logic_n -3.5        inner
    xoutnn1  logic_n  3.5        inner
    xoutpn2  logic_n -4.5        inner
    xoutnn2  logic_n  4.5        inner
    xdonen1  logic_n -5.5        inner
    xdonen3  logic_n  5.5        inner
    xdonen2  logic_n -6.5        outer
    xdonen4  logic_n  6.5        outer
}

# Dummies: row, sites, kind, w, l, rail. Every terminal is on the rail.
# The one in the logic row stands opposite xreadyp.
set dummies {
    input   {-2.5 2.5}  n 1    0.3   vss
    logic_p -1          p 0.84 0.15  vdd
}

# ------------------------------------------------------------------------------
# Spines: net, x (um), first and last channel, and the edge that a pin
# reaches
# ------------------------------------------------------------------------------
set spines {
    strobe  -6.7   1 3  bottom
    strobe   6.7   1 3  bottom
    inp     -5.1   0 1  -
    inn      5.1   0 1  -
    inp      5.9   0 0  bottom
    inn     -5.9   0 0  bottom
    drainp   3.5   0 1  -
    drainn  -3.5   0 1  -
    drainp  -4.3   1 2  -
    drainn   4.3   1 2  -
    fallp   -2.0   1 5  -
    falln    2.0   1 5  -
    winp    -3.6   3 5  -
    winn     3.6   3 5  -
    set_b   -5.5   3 5  -
    reset_b  5.5   3 5  -
    done    -1.2   3 5  -
    ready_b  1.2   3 5  -
    ready    0.0   3 4  top
    outp    -7.5   3 4  -
    outn     7.5   3 4  -
    outn    -9.5   4 5  top
    outp     9.5   4 5  top
}

# ------------------------------------------------------------------------------
# Track order in each channel, bottom track first
# ------------------------------------------------------------------------------
# A pair a/b shares one track and a twisted pair a~b takes two. Flags after
# a token: ! keeps its tracks to it alone, < draws a twist left-handed, and
# @k fixes its track. vss= and vdd= are full-width rail tracks, the first of
# them carrying the rail's stubs.
#
# Each pair is twisted twice, the second time with the roles and the hand
# exchanged, so that both nets take one met2 jog and one met3 bridge. Magic
# couples met3 to met3 up to 8 um away, falling only as 1/distance, and a
# bridge is the one shape without a mirror image. Every twist therefore sits
# two rail tracks inside a met3 ring on its rail, which the bridge alone
# faces. In channel 3 the logic row's vdd stubs land on the rail above the
# ring, so none of them passes the fall nodes' twist.
set track_order {
    0 {vss= vss= inn~inp! vss= vss= vss= drainp~drainn! vss= vss= tail}
    1 {vss= vss= drainn~drainp!< vss= vss= vss= inp~inn!< vss= vss= fallp/falln strobe}
    2 {vdd= vdd= fallp~falln! vdd= vdd= drainp/drainn}
    3 {vdd=@4 vdd=@0 vdd=@1 falln~fallp!<@2 vdd=@5 winp/winn set_b/reset_b outp/outn pullupp/pullupn ready_b@7 ready@8 done strobe}
    4 {fallp/falln vss stackp/stackn winp/winn set_b/reset_b ready_b ready done pulldown outp outn}
    5 {fallp/falln winp/winn set_b/reset_b done ready_b outp/outn}
}

set twisted [dict create]
foreach {channel order} $track_order {
    foreach token $order {
        regexp {^([^!<@]*)([!<]*)(@\d+)?$} $token -> token flags
        if {[string match *~* $token]} {
            dict lappend twisted $channel [list {*}[split $token ~] [expr {[string match *<* $flags] ? "left" : "right"}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Devices from the schematic
# ------------------------------------------------------------------------------
set device [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt latch (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+w=(\S+)\s+l=(\S+)} \
            $line -> name drain gate source body kind width length]} {
        dict set device $name [list $kind $width $length $drain $gate $source]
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

proc row_index {name} {
    return [expr {[lsearch -exact [dict keys $::rows] $name]}]
}

# ------------------------------------------------------------------------------
# Site list: one entry a finger
# ------------------------------------------------------------------------------
# entry: name row x kind w l gate left right dummy
set sites {}
foreach {name row slots side} $placement {
    lassign [dict get $device $name] kind width length drain gate source
    set share [expr {$width / double([llength $slots])}]
    foreach slot $slots {
        set x [expr {$slot * $pitch}]
        switch $side {
            left  { set on_left 1 }
            right { set on_left 0 }
            outer { set on_left [expr {$x < 0}] }
            inner { set on_left [expr {$x > 0}] }
        }
        if {$on_left} {
            set left $drain
            set right $source
        } else {
            set left $source
            set right $drain
        }
        lappend sites [list $name $row $x $kind $share $length $gate $left $right 0]
    }
}
foreach {row slots kind width length rail} $dummies {
    foreach slot $slots {
        lappend sites [list dummy $row [expr {$slot * $pitch}] $kind $width $length $rail $rail $rail 1]
    }
}

# ------------------------------------------------------------------------------
# Stubs: terminal points that each channel must reach
# ------------------------------------------------------------------------------
# stub: net, x, side of the channel it comes from, site entry
set stubs [dict create]
foreach entry $sites {
    lassign $entry name row x kind width length gate left right dummy
    set index [row_index $row]
    set offset [expr {$length / 2.0 + 0.145}]
    dict lappend stubs $index [list $left  [expr {$x - $offset}] above $entry]
    dict lappend stubs $index [list $right [expr {$x + $offset}] above $entry]
    if {!$dummy} {
        dict lappend stubs [expr {$index + 1}] [list $gate $x below $entry]
    }
}

# ------------------------------------------------------------------------------
# Edges: power spines outside the widest row
# ------------------------------------------------------------------------------
set reach 0
foreach entry $sites {
    lassign $entry name row x kind width length
    set reach [expr {max($reach, abs($x) + $length / 2.0 + 0.29 + ($kind eq "p" ? 0.18 : 0))}]
}
set vss_x [expr {$reach + 0.90}]
set vdd_x [expr {$vss_x + 0.90}]
set power_x [dict create vss $vss_x vdd $vdd_x]

# ------------------------------------------------------------------------------
# Track segments in each channel
# ------------------------------------------------------------------------------
# A power net splits at the centre line into a left and a right segment, each
# reaching its own edge spine, unless a rail track takes its stubs. A twisted
# net splits at the centre line too. Every other net is one segment.
set channels [expr {[llength [dict keys $rows]] + 1}]
set segments [dict create]
set segment_points [dict create]
for {set channel 0} {$channel < $channels} {incr channel} {
    set points [dict create]
    if {[dict exists $stubs $channel]} {
        foreach stub [dict get $stubs $channel] {
            lassign $stub net x
            if {[dict exists $power_x $net]} {
                set key $net:[expr {$x < 0 ? "left" : "right"}]
                dict lappend points $key $x [expr {$x < 0 ? -[dict get $power_x $net] : [dict get $power_x $net]}]
            } else {
                dict lappend points $net $x
            }
        }
    }
    foreach {net x first last edge} $spines {
        if {$channel == $first || $channel == $last || ($channel > $first && $channel < $last && [dict exists $points $net])} {
            dict lappend points $net $x
        }
    }
    set count [dict create]
    foreach token [lookup $track_order $channel {}] {
        if {![regexp {^(\w+)=(@\d+)?$} $token -> net]} continue
        dict incr count $net
        set edge_x [dict get $power_x $net]
        if {[dict get $count $net] == 1} {
            set xs [list -$edge_x $edge_x]
            foreach side {left right} {
                if {[dict exists $points $net:$side]} {
                    lappend xs {*}[dict get $points $net:$side]
                    dict unset points $net:$side
                }
            }
            dict set points $net:full $xs
        } else {
            dict set points $net:rail[dict get $count $net] [list -$edge_x $edge_x]
        }
    }
    foreach pair [lookup $twisted $channel {}] {
        lassign $pair first second
        foreach net [list $first $second] ends [list {0.0 0.0} [list -$bridge_x $bridge_x]] {
            set xs [dict get $points $net]
            dict unset points $net
            lassign $ends left_end right_end
            dict set points $net:left $left_end
            dict set points $net:right $right_end
            foreach x $xs {
                dict lappend points $net:[expr {$x < 0 ? "left" : "right"}] $x
            }
        }
    }
    dict for {key xs} $points {
        set xs [lsort -real $xs]
        dict set segment_points $channel $key $xs
        dict set segments $channel $key [list [expr {[lindex $xs 0] - $via2_end}] [expr {[lindex $xs end] + $via2_end}]]
    }
}

# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------
proc keys_of {channel net} {
    set found {}
    foreach key [dict keys [dict get $::segments $channel]] {
        if {$key eq $net || [string match $net:* $key]} { lappend found $key }
    }
    return $found
}

proc fits {channel track keys} {
    foreach key $keys {
        lassign [dict get $::segments $channel $key] low high
        if {[info exists ::used($channel,$track)]} {
            foreach span $::used($channel,$track) {
                lassign $span other_low other_high
                if {$low < $other_high + 0.16 && $other_low < $high + 0.16} { return 0 }
            }
        }
    }
    return 1
}

set track_of [dict create]
set track_count [dict create]
foreach {channel order} $track_order {
    set placed {}
    set rails [dict create]
    foreach token $order {
        if {[regexp {^(\w+)=(@\d+)?$} $token -> net at]} {
            dict incr rails $net
            set token [expr {[dict get $rails $net] == 1 ? "$net:full" : "$net:rail[dict get $rails $net]"}]$at
        }
        set fixed -1
        regexp {^([^!<@]*)([!<]*)(?:@(\d+))?$} $token -> token flags fixed
        if {$fixed eq ""} { set fixed -1 }
        set alone [string match *!* $flags]
        if {[string match *~* $token]} {
            lassign [split $token ~] first second
            set lower [list $first:left $second:right]
            set upper [list $second:left $first:right]
            set track [expr {max($fixed, 0)}]
            while {![fits $channel $track $lower] || ![fits $channel [expr {$track + 1}] $upper]} {
                if {$fixed >= 0} { error "channel $channel: $token does not fit on track $fixed" }
                incr track
            }
            foreach key $lower {
                lappend used($channel,$track) [dict get $segments $channel $key]
                dict set track_of $channel $key $track
            }
            foreach key $upper {
                lappend used($channel,[expr {$track + 1}]) [dict get $segments $channel $key]
                dict set track_of $channel $key [expr {$track + 1}]
            }
            if {$alone} {
                lappend used($channel,$track) {-1e6 1e6}
                lappend used($channel,[expr {$track + 1}]) {-1e6 1e6}
            }
            lappend placed {*}$lower {*}$upper
            dict set track_count $channel [expr {max([lookup $track_count $channel 0], $track + 2)}]
            continue
        }
        set keys {}
        foreach net [split $token /] {
            set found [keys_of $channel $net]
            if {$found eq ""} { error "channel $channel: $net has no points here" }
            lappend keys {*}$found
            lappend placed {*}$found
        }
        # a pair must not overlap itself
        for {set i 0} {$i < [llength $keys]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $keys]} {incr j} {
                lassign [dict get $segments $channel [lindex $keys $i]] a1 a2
                lassign [dict get $segments $channel [lindex $keys $j]] b1 b2
                if {$a1 < $b2 + 0.16 && $b1 < $a2 + 0.16} {
                    error "channel $channel: [lindex $keys $i] and [lindex $keys $j] overlap"
                }
            }
        }
        if {$fixed >= 0} {
            if {![fits $channel $fixed $keys]} { error "channel $channel: $token does not fit on track $fixed" }
            set track $fixed
        } else {
            set track 0
            while {![fits $channel $track $keys]} { incr track }
        }
        foreach key $keys {
            lappend used($channel,$track) [dict get $segments $channel $key]
            dict set track_of $channel $key $track
        }
        dict set track_count $channel [expr {max([lookup $track_count $channel 0], $track + 1)}]
    }
    foreach key [dict keys [dict get $segments $channel]] {
        if {$key ni $placed} { error "channel $channel: $key has no track" }
    }
}

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------
# Rows are aligned on the bottom of their diffusion (base). A channel is as
# tall as its tracks need, and never less than its tap band needs.
proc row_top {index base} {
    set top $base
    foreach entry $::sites {
        lassign $entry name row x kind width
        if {[row_index $row] != $index} continue
        set pad [expr {$base + $width + [dict get $::pad_rise $kind]}]
        set top [expr {max($top, $pad + ($kind eq "p" ? $::well_above : $::poly_above))}]
    }
    return $top
}

set y 0.0
set channel_bottom [dict create]
set channel_top [dict create]
set base [dict create]
for {set channel 0} {$channel < $channels} {incr channel} {
    set tracks [lookup $track_count $channel 1]
    set height [expr {max($min_channel, 2 * $track_margin + ($tracks - 1) * $track_pitch)}]
    dict set channel_bottom $channel $y
    dict set channel_top $channel [expr {$y + $height}]
    set y [expr {$y + $height}]
    if {$channel < $channels - 1} {
        set row_base [expr {$y + $poly_below + ([lindex [dict values $rows] $channel] eq "p" ? 0.18 : 0)}]
        dict set base $channel $row_base
        set y [row_top $channel $row_base]
    }
}
set top_edge [expr {$y + 0.60}]
set bottom_edge -0.60

proc track_y {channel track} {
    set bottom [dict get $::channel_bottom $channel]
    set top [dict get $::channel_top $channel]
    set tracks [lookup $::track_count $channel 1]
    set first [expr {($bottom + $top) / 2.0 - ($tracks - 1) * $::track_pitch / 2.0}]
    return [on_grid [expr {$first + $track * $::track_pitch}]]
}

proc segment_of {channel net x} {
    if {[dict exists $::segments $channel $net:full]} { return $net:full }
    if {[dict exists $::segments $channel $net:left]} {
        return $net:[expr {$x < 0 ? "left" : "right"}]
    }
    if {[dict exists $::segments $channel $net]} { return $net }
    return ""
}

proc net_y {channel net x} {
    return [track_y $channel [dict get $::track_of $channel [segment_of $channel $net $x]]]
}

proc tap_y {channel} {
    return [on_grid [expr {([dict get $::channel_bottom $channel] + [dict get $::channel_top $channel]) / 2.0}]]
}

# device geometry: origin, bottom of diffusion, top of gate contact
proc site_geometry {entry} {
    lassign $entry name row x kind width
    set row_base [dict get $::base [row_index $row]]
    set origin [expr {$row_base + $width / 2.0 + [dict get $::diff_offset $kind]}]
    set pad [expr {$row_base + $width + [dict get $::pad_rise $kind]}]
    return [list $origin $row_base $pad]
}

# ------------------------------------------------------------------------------
# Checks before drawing
# ------------------------------------------------------------------------------
# met1 stubs of different nets in one channel keep 0.14 um apart
for {set channel 0} {$channel < $channels} {incr channel} {
    if {![dict exists $stubs $channel]} continue
    set drawn {}
    foreach stub [dict get $stubs $channel] {
        lassign $stub net x side entry
        lassign [site_geometry $entry] origin row_base pad
        set target [net_y $channel $net $x]
        if {$side eq "above"} {
            set span [list [expr {$target - $via1_end}] $row_base]
        } else {
            set span [list $pad [expr {$target + $via1_end}]]
        }
        foreach other $drawn {
            lassign $other other_net other_x other_low other_high
            if {$other_net eq $net} continue
            lassign $span low high
            if {abs($x - $other_x) < 2 * $stub_half + 0.14 && $low < $other_high + 0.14 && $other_low < $high + 0.14} {
                error "channel $channel: stubs of $net at $x and $other_net at $other_x collide"
            }
        }
        lappend drawn [list $net $x {*}$span]
    }
}

# A right-handed bridge crosses on the upper track and drops on the right,
# a left-handed one drops on the left and crosses on the lower track.
proc bridge_shapes {channel first hand} {
    set low  [track_y $channel [dict get $::track_of $channel $first:left]]
    set high [track_y $channel [dict get $::track_of $channel $first:right]]
    set half $::spine_half
    set x $::bridge_x
    if {$hand eq "right"} {
        return [list [list [expr {-$x - $half}] [expr {$high - $half}] [expr {$x + $half}] [expr {$high + $half}]] \
                     [list [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]]
    }
    return [list [list [expr {-$x - $half}] [expr {$low - $half}] [expr {-$x + $half}] [expr {$high + $half}]] \
                 [list [expr {-$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$low + $half}]]]
}

# met3 ring round a twist, on the rail two tracks beyond each side
proc ring_shapes {channel first} {
    set lower [dict get $::track_of $channel $first:left]
    set upper [dict get $::track_of $channel $first:right]
    set low  [track_y $channel [expr {min($lower, $upper) - 2}]]
    set high [track_y $channel [expr {max($lower, $upper) + 2}]]
    set half $::spine_half
    set x $::ring_x
    return [list [list [expr {-$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$low + $half}]] \
                 [list [expr {-$x - $half}] [expr {$high - $half}] [expr {$x + $half}] [expr {$high + $half}]] \
                 [list [expr {-$x - $half}] [expr {$low - $half}] [expr {-$x + $half}] [expr {$high + $half}]] \
                 [list [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]]
}

proc ring_net {channel first} {
    set lower [dict get $::track_of $channel $first:left]
    set upper [dict get $::track_of $channel $first:right]
    set nets {}
    foreach track [list [expr {min($lower, $upper) - 2}] [expr {min($lower, $upper) - 1}] \
                        [expr {max($lower, $upper) + 1}] [expr {max($lower, $upper) + 2}]] {
        set found ""
        dict for {key span} [dict get $::segments $channel] {
            if {[dict get $::track_of $channel $key] == $track && [regexp {^(vss|vdd):(full|rail\d+)$} $key -> net]} {
                set found $net
            }
        }
        if {$found eq ""} { error "channel $channel: the twist of $first lacks a rail on track $track" }
        lappend nets $found
    }
    if {[llength [lsort -unique $nets]] != 1} { error "channel $channel: the rails round $first differ" }
    return [lindex $nets 0]
}

set spine_spans {}
foreach {net x first last edge} $spines {
    set low [expr {[net_y $first $net $x] - $spine_half}]
    set high [expr {[net_y $last $net $x] + $spine_half}]
    if {$edge eq "bottom"} { set low $bottom_edge }
    if {$edge eq "top"} { set high $top_edge }
    lappend spine_spans [list $net $x $low $high $edge]
}
foreach edge {vss vdd} {
    foreach sign {-1 1} {
        lappend spine_spans [list $edge [expr {$sign * [dict get $power_x $edge]}] $bottom_edge $top_edge -]
    }
}

# met3 spines, bridges and rings keep 0.3 um apart
set metal3 {}
foreach span $spine_spans {
    lassign $span net x low high
    lappend metal3 [list $net [expr {$x - $spine_half}] $low [expr {$x + $spine_half}] $high]
}
dict for {channel pairs} $twisted {
    foreach pair $pairs {
        foreach shape [bridge_shapes $channel {*}[lreplace $pair 1 1]] {
            lappend metal3 [list [lindex $pair 1] {*}$shape]
        }
        set ring [ring_net $channel [lindex $pair 0]]
        foreach shape [ring_shapes $channel [lindex $pair 0]] {
            lappend metal3 [list $ring {*}$shape]
        }
    }
}
for {set i 0} {$i < [llength $metal3]} {incr i} {
    for {set j [expr {$i + 1}]} {$j < [llength $metal3]} {incr j} {
        lassign [lindex $metal3 $i] a ax1 ay1 ax2 ay2
        lassign [lindex $metal3 $j] b bx1 by1 bx2 by2
        if {$a ne $b && $ax1 < $bx2 + 0.30 && $bx1 < $ax2 + 0.30 && $ay1 < $by2 + 0.30 && $by1 < $ay2 + 0.30} {
            error "met3 of $a near ([format %.2f $ax1], [format %.2f $ay1]) and $b near ([format %.2f $bx1], [format %.2f $by1]) collide"
        }
    }
}

# fallp and falln: drawn centre-line length of stubs, tracks, jogs and spines
proc wire_length {net} {
    set total 0.0
    for {set channel 0} {$channel < $::channels} {incr channel} {
        if {[dict exists $::stubs $channel]} {
            foreach stub [dict get $::stubs $channel] {
                lassign $stub name x side entry
                if {$name ne $net} continue
                lassign [site_geometry $entry] origin row_base pad
                set target [net_y $channel $net $x]
                set total [expr {$total + ($side eq "above" ? $row_base - $target : $target - $pad)}]
            }
        }
        foreach key [list $net $net:left $net:right] {
            if {![dict exists $::segment_points $channel $key]} continue
            set xs [dict get $::segment_points $channel $key]
            set total [expr {$total + [lindex $xs end] - [lindex $xs 0]}]
        }
        foreach pair [lookup $::twisted $channel {}] {
            if {$net ni [lrange $pair 0 1]} continue
            set low  [net_y $channel $net -1]
            set high [net_y $channel $net 1]
            set total [expr {$total + abs($high - $low) + ($net eq [lindex $pair 1] ? 2 * $::bridge_x : 0)}]
        }
    }
    foreach span $::spine_spans {
        lassign $span name x low high
        if {$name eq $net} { set total [expr {$total + $high - $low}] }
    }
    return $total
}

set length_p [wire_length fallp]
set length_n [wire_length falln]
puts "fallp [format %.3f $length_p] um, falln [format %.3f $length_n] um"
if {abs($length_p - $length_n) > 0.001} {
    error "fallp and falln differ in length"
}

# ------------------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------------------
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag]
file delete -force ../latch.gds
drc off
load latch -force
box values 0 0 0 0

set cells [dict create]
set count 0
foreach entry $sites {
    lassign $entry name row x kind width length
    set size [list $kind $width $length]
    if {[dict exists $cells $size]} continue
    set instance probe[incr count]
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $instance w $width l $length nf 1 \
        guard 0 topc 1 botc 0
    dict set cells $size [lindex [instance list celldef $instance] 0]
    select cell $instance
    delete
}

set finger [dict create]
foreach entry $sites {
    lassign $entry name row x kind width length
    lassign [site_geometry $entry] origin
    getcell [dict get $cells [list $kind $width $length]] child 0 0 parent [on_grid $x]um [on_grid $origin]um
    dict incr finger $name
    identify ${name}_[dict get $finger $name]
}

# Dummy gates: met1 from the gate contact down onto the outer strip
foreach entry $sites {
    lassign $entry name row x kind width length gate left right dummy
    if {!$dummy} continue
    lassign [site_geometry $entry] origin row_base pad
    set sign [expr {$x < 0 ? -1 : 1}]
    set offset [expr {$length / 2.0 + 0.145}]
    rect metal1 [expr {$x + $sign * 0.035}] [expr {$row_base + $width - 0.15}] [expr {$x + $sign * ($offset + 0.115)}] $pad
}

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------
for {set channel 0} {$channel < $channels} {incr channel} {
    if {[dict exists $stubs $channel]} {
        foreach stub [dict get $stubs $channel] {
            lassign $stub net x side entry
            lassign [site_geometry $entry] origin row_base pad
            set target [net_y $channel $net $x]
            if {$side eq "above"} {
                rect metal1 [expr {$x - $stub_half}] [expr {$target - $via1_end}] [expr {$x + $stub_half}] [expr {$row_base + 0.10}]
            } else {
                rect metal1 [expr {$x - $stub_half}] [expr {$pad - 0.10}] [expr {$x + $stub_half}] [expr {$target + $via1_end}]
            }
            via1 $x $target
        }
    }
    dict for {key span} [dict get $segments $channel] {
        lassign $span low high
        set y [track_y $channel [dict get $track_of $channel $key]]
        rect metal2 [expr {$low + $via2_end}] [expr {$y - $track_half}] [expr {$high - $via2_end}] [expr {$y + $track_half}]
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
        set key [segment_of $channel $net $x]
        if {$key eq ""} continue
        lassign [dict get $segments $channel $key] low high
        if {$x < $low || $x > $high} continue
        via2 $x [net_y $channel $net $x]
    }
}

# Twisted pairs: the first net jogs on met2, the second bridges on met3, and
# the ring is tied to its rails at both bars
dict for {channel pairs} $twisted {
    foreach pair $pairs {
        lassign $pair first second hand
        set low  [track_y $channel [dict get $track_of $channel $first:left]]
        set high [track_y $channel [dict get $track_of $channel $first:right]]
        rect metal2 -$track_half [expr {$low - $track_half}] $track_half [expr {$high + $track_half}]
        via2 -$bridge_x $high
        via2 $bridge_x $low
        foreach shape [bridge_shapes $channel $first $hand] {
            rect metal3 {*}$shape
        }
        foreach shape [ring_shapes $channel $first] {
            rect metal3 {*}$shape
        }
        lassign [ring_shapes $channel $first] bottom top
        foreach bar [list $bottom $top] {
            set y [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
            foreach x [list -$ring_x 0 $ring_x] {
                via2 $x $y
            }
        }
    }
}

# Rail tracks onto the edge spines
for {set channel 0} {$channel < $channels} {incr channel} {
    dict for {key span} [dict get $segments $channel] {
        lassign [split $key :] net part
        if {![dict exists $power_x $net]} continue
        set y [track_y $channel [dict get $track_of $channel $key]]
        foreach sign {-1 1} {
            if {$part eq "left" && $sign > 0 || $part eq "right" && $sign < 0} continue
            via2 [expr {$sign * [dict get $power_x $net]}] $y
        }
    }
}

# ------------------------------------------------------------------------------
# Tap bands and the n-well
# ------------------------------------------------------------------------------
# Each band runs the full width of its channel and meets its rail's spines at
# both ends through a stack of contacts.
for {set channel 0} {$channel < $channels} {incr channel} {
    set y [tap_y $channel]
    if {[lindex $channel_taps $channel] eq "p"} {
        lassign {psd psc vss} diffusion contact rail
    } else {
        lassign {nsd nsc vdd} diffusion contact rail
    }
    set end_x [expr {[dict get $power_x $rail] + 0.35}]
    rect $diffusion [expr {-$end_x}] [expr {$y - $tap_half}] $end_x [expr {$y + $tap_half}]
    rect $contact [expr {0.15 - $end_x}] [expr {$y - 0.085}] [expr {$end_x - 0.15}] [expr {$y + 0.085}]
    rect li [expr {0.07 - $end_x}] [expr {$y - 0.085}] [expr {$end_x - 0.07}] [expr {$y + 0.085}]
    foreach sign {-1 1} {
        set x [expr {$sign * [dict get $power_x $rail]}]
        square li     $x $y 0.20
        square mcon   $x $y 0.085
        square metal1 $x $y 0.20
        square via1   $x $y $via1_half
        square metal2 $x $y 0.20
        via2 $x $y
    }
}

set well_x [expr {$vdd_x + 0.65}]
rect nwell [expr {-$well_x}] [expr {[tap_y 2] - $tap_half - 0.30}] $well_x [expr {[tap_y 4] - $tap_half - 0.20}]

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------
set index 0
foreach port $port_order {
    incr index
    if {[dict exists $power_x $port]} {
        set x [expr {-[dict get $power_x $port]}]
        set y $bottom_edge
    } else {
        foreach span $spine_spans {
            lassign $span net x low high edge
            if {$net eq $port && $edge ne "-"} break
        }
        set y [expr {$edge eq "top" ? $top_edge - 0.40 : $bottom_edge}]
    }
    box values [on_grid [expr {$x - $spine_half}]]um [on_grid $y]um \
               [on_grid [expr {$x + $spine_half}]]um [on_grid [expr {$y + 0.40}]]um
    label $port c metal3
    port make $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
save latch
foreach definition [dict values $cells] {
    load $definition
    save $definition
}
load latch
gds write ../latch.gds
cd $root
quit -noprompt
