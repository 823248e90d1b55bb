# ==============================================================================
# preamp.tcl    preamplifier placement and fixed-track wiring
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl

set root    [pwd]
set netlist [file join $root cells preamp.sp]
set outdir  [file join $root build layout preamp]

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The block is mirrored about x = 0: first_p, second_p and outn run on the
# west half, first_n, second_n and outp on the east half. Bands from south to
# north: tail row, first pair, first-stage switch, first loads, second stage,
# second loads. The capacitors stand over the bands on met3 and met4, so
# devices are joined on met1 and met2 only, with met3 and met4 spines at the
# sides.
set edge          28.50
set vss_x         28.00   ;# met4 spines
set vdd_x         27.00
set tail2_x       16.00   ;# met3 spines
set tail1_x       15.00
set first_x       14.00   ;# met4 spines
set short_x       18.00   ;# met3 spines, east only
set short_n_x     17.00

# tail row
set tail_y        3.00
set tail_pitch    3.00
set tail_map      {D 1 1 1 1 1 1 2 2 1 2 2 1 1 1 1 1 1 D}
set tap_tail_y    1.40
set tail2_y       2.55
set tail1_y       3.25
set nbias_y       4.275

# first pair: two rows of w = 4 um, nf = 2 units, ABAB over BABA
set pair_pitch    2.20
set pair_dummy    9.50
set row_y         {7.90 14.10}
set row_map       {{A B A B A B A B} {B A B A B A B A}}
set row_tracks    {{first_n 6.50 tail1 7.90 first_p 9.30}
                   {first_n 12.70 tail1 14.10 first_p 15.50}}
set tap_row_y     5.10
set inp_y         10.70
set inn_y         11.20

# first-stage switch
set tap_pair_y    16.80
set s1n_y         18.40
set s1p_y         20.60
set short1_y      17.625
set first_y       20.60
set short_n1_y    21.92
set vdd1_y        22.45

# first loads: south edge of the generator cell
set r1_south      22.90

# second stage
set vdd2_y        32.00
set reset_y       36.30
set s2p_y         38.30
set autozero_n_y  32.98
set vref_y        35.00
set short_n2_y    36.98
set n2_bottom     40.00
set out_y         40.50
set tail2_row_y   42.00
set vss_n2_y      43.50
set second_y      44.275
set short2_y      44.90
set tap_n2_y      45.55
set vdd3_y        46.30

# second loads
set r2_south      46.90

# control inverters
set inv_x         {21.50 24.50}
set inv_n_y       33.30
set inv_p_y       35.32
set inv_in_y      {33.85 34.55}
set tap_inv_y     32.55
set autozero_n_x  19.50
set ntap_inv_y    36.30

# capacitors: centre height of each met3 plate, and the gap of a pair
set bias_cap_y    7.80
set band_cap_y    22.60
set store_cap_y   33.75
set load_cap_y    44.60
set cap_gap       0.60
set second_tab    9.00
set out_tab       3.00

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
# Square MIM sides by instance, and the segment length and count of each
# load chain
set mim [dict create]
set segment_l [dict create]
set segments [dict create]
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^(xc\w+) .* sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} $line -> name width length]} {
        if {$width != $length} { error "$name is not square" }
        dict set mim $name $width
    }
    if {[regexp {^(xr\d)p_\d+ .* l=(\S+)} $line -> chain length]} {
        dict set segment_l $chain $length
        dict incr segments $chain
    }
}
close $handle

# ------------------------------------------------------------------------------
# Drawing helpers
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

# met2 up to met4 through a met3 pad
proc landing {x y} {
    via2 $x $y
    via3 $x $y
}

proc track {y x1 x2} {
    hbar metal2 $y 0.13 $x1 $x2
}

# Substrate or well tap along x: contacts to local interconnect and to met1
# alternate every micron, so that no licon sits under an mcon.
proc tap {kind x1 x2 y} {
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

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# The generator draws each distinct device once; every use is a getcell of
# that cell, placed by the centre of its channel. With topc only, a gate pad
# sits beyond the drain edge of the channel, and flip v turns it south.
set kinds {
    pair     {nfet_01v8 w 4    l 0.5  nf 2}
    dummy    {nfet_01v8 w 4    l 0.5  nf 1}
    tail     {nfet_01v8 w 2    l 2    nf 1}
    switch_n {nfet_01v8 w 1    l 0.15 nf 1}
    switch_p {pfet_01v8 w 2    l 0.15 nf 1}
    reset    {pfet_01v8 w 6    l 0.35 nf 1}
    inv_n    {nfet_01v8 w 0.42 l 0.15 nf 1}
    inv_p    {pfet_01v8 w 0.84 l 0.15 nf 1}
}

proc param {kind key} {
    set spec [dict get $::kinds $kind]
    return [dict get [lrange $spec 1 end] $key]
}

# Drain and source columns, k = 0 .. nf
proc sd_x {kind k} {
    set l [param $kind l]
    return [expr {($k - [param $kind nf] / 2.0) * ($l + 0.29)}]
}

# Gate pad of a device at y, flipped or not: {low high}
proc pad_y {kind y flip} {
    set half [expr {[param $kind w] / 2.0}]
    if {[string match pfet* [lindex [dict get $::kinds $kind] 0]]} {
        set near 0.205; set far 0.435
    } else {
        set near 0.16; set far 0.39
    }
    if {$flip eq "v"} {
        return [list [expr {$y - $half - $far}] [expr {$y - $half - $near}]]
    }
    return [list [expr {$y + $half + $near}] [expr {$y + $half + $far}]]
}

proc pad_half {kind} {
    return [expr {max([param $kind l] - 0.04, 0.29) / 2.0}]
}

proc place {name kind x y {flip ""}} {
    global cells
    set spec [dict get $::kinds $kind]
    if {![dict exists $cells $kind]} {
        set device [lindex $spec 0]
        magic::gencell sky130::sky130_fd_pr__$device probe_$kind {*}[lrange $spec 1 end] \
            guard 0 topc 1 botc 0
        select cell probe_$kind
        dict set cells $kind [lindex [instance list celldef probe_$kind] 0]
        delete
    }
    set offset [expr {[string match pfet* [lindex $spec 0]] ? 0.18 : 0.155}]
    if {$flip eq "v"} {
        set origin [expr {$y - $offset}]
        getcell [dict get $cells $kind] v child 0 0 parent [on_grid $x]um [on_grid $origin]um
    } else {
        set origin [expr {$y + $offset}]
        getcell [dict get $cells $kind] child 0 0 parent [on_grid $x]um [on_grid $origin]um
    }
    identify $name
}

# Gate pads of one unit joined, and a met1 run from them to a track
proc gate_to {kind x y flip track_y {column 0}} {
    lassign [pad_y $kind $y $flip] low high
    set half [pad_half $kind]
    set first [expr {$x - ([param $kind nf] - 1) * ([param $kind l] + 0.29) / 2.0}]
    set last  [expr {$x + ([param $kind nf] - 1) * ([param $kind l] + 0.29) / 2.0}]
    rect metal1 [expr {$first - $half}] $low [expr {$last + $half}] $high
    set column_x [expr {$x + $column}]
    if {$track_y > $high} {
        rect metal1 [expr {$column_x - $half}] $low [expr {$column_x + $half}] [expr {$track_y + 0.16}]
    } elseif {$track_y < $low} {
        rect metal1 [expr {$column_x - $half}] [expr {$track_y - 0.16}] [expr {$column_x + $half}] $high
    } else {
        via1 $column_x $track_y x
        return
    }
    via1 $column_x $track_y
}

# A dummy: its gate pad tied to its west column, and every column on vss,
# through a via to a track or run on to a tap
proc dummy_to {kind x y flip vss_y {reach via}} {
    lassign [pad_y $kind $y $flip] low high
    set west [expr {$x + [sd_x $kind 0]}]
    if {$flip eq "v"} {
        rect metal1 [expr {$west - 0.115}] $low [expr {$x - [pad_half $kind] + 0.03}] [expr {$y - [param $kind w] / 2.0 + 0.10}]
    } else {
        rect metal1 [expr {$west - 0.115}] [expr {$y + [param $kind w] / 2.0 - 0.10}] [expr {$x - [pad_half $kind] + 0.03}] $high
    }
    set half [expr {[param $kind w] / 2.0}]
    for {set k 0} {$k <= [param $kind nf]} {incr k} {
        set column [expr {$x + [sd_x $kind $k]}]
        if {$reach eq "via"} {
            via1 $column $vss_y
        } elseif {$vss_y < $y} {
            vbar metal1 $column 0.115 $vss_y [expr {$y - $half + 0.05}]
        } else {
            vbar metal1 $column 0.115 [expr {$y + $half - 0.05}] $vss_y
        }
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag]
drc off
load preamp -force
box values 0 0 0 0
set cells [dict create]

# ------------------------------------------------------------------------------
# Tail row: thirteen first-stage and four second-stage units, a dummy at each end
# ------------------------------------------------------------------------------
# Sources sit on the west column and drop to the substrate tap below the row.
tap p [expr {-$edge}] $edge $tap_tail_y
set unit_count {1 0 2 0}
set slots [llength $tail_map]
for {set k 0} {$k < $slots} {incr k} {
    set x [expr {($k - ($slots - 1) / 2.0) * $tail_pitch}]
    set unit [lindex $tail_map $k]
    set west [expr {$x + [sd_x tail 0]}]
    set east [expr {$x + [sd_x tail 1]}]
    if {$unit eq "D"} {
        place tail_dummy_$k tail $x $tail_y
        dummy_to tail $x $tail_y "" $tap_tail_y stripe
        continue
    }
    set index [dict get $unit_count $unit]
    dict set unit_count $unit [expr {$index + 1}]
    place xt${unit}_$index tail $x $tail_y
    vbar metal1 $west 0.115 $tap_tail_y [expr {$tail_y - 0.95}]
    via1 $east [expr {$unit eq "1" ? $tail1_y : $tail2_y}]
    via1 $x $nbias_y
}
set last_unit [expr {(($slots - 1) / 2.0 - 1) * $tail_pitch}]
track $tail2_y [expr {-$tail2_x}] $tail2_x
track $tail1_y [expr {-$last_unit - 1.30}] [expr {$last_unit + 1.30}]
track $nbias_y [expr {-$last_unit - 0.13}] [expr {$last_unit + 0.13}]

# ------------------------------------------------------------------------------
# First pair: A = xm1top (inp, first_n), B = xm1ref (inn, first_p)
# ------------------------------------------------------------------------------
# Row 0 has its gate pads north, row 1 south, so both reach the input tracks
# between them: row 0 from the west pad of a unit, row 1 from the east pad.
tap p -10.50 10.50 $tap_row_y
foreach x {-9.50 -5.50 -1.50 1.50 5.50 9.50} {
    via1 $x $tap_row_y
}
track $tap_row_y [expr {-$vss_x}] $vss_x

set units [llength [lindex $row_map 0]]
foreach y $row_y map $row_map tracks $row_tracks flip {"" v} row {0 1} tap_y [list $tap_row_y $tap_pair_y] {
    set column [expr {$row == 0 ? -0.395 : 0.395}]
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {($i - ($units - 1) / 2.0) * $pair_pitch}]
        set unit [lindex $map $i]
        if {$unit eq "A"} {
            set drain first_n; set gate $inp_y; set name xm1top
        } else {
            set drain first_p; set gate $inn_y; set name xm1ref
        }
        place ${name}_${row}_$i pair $x $y $flip
        via1 $x [dict get $tracks $drain]
        via1 [expr {$x + [sd_x pair 0]}] [dict get $tracks tail1]
        via1 [expr {$x + [sd_x pair 2]}] [dict get $tracks tail1]
        gate_to pair $x $y $flip $gate $column
    }
    foreach side {-1 1} {
        set x [expr {$side * $pair_dummy}]
        place pair_dummy_${row}_$side dummy $x $y $flip
        dummy_to dummy $x $y $flip $tap_y stripe
    }
    set span [expr {($units - 1) / 2.0 * $pair_pitch}]
    track [dict get $tracks first_n] [expr {-$span}] $first_x
    track [dict get $tracks first_p] [expr {-$first_x}] $span
    track [dict get $tracks tail1]   [expr {-$tail1_x}] $tail1_x
}
track $inp_y [expr {-$pair_dummy - 1.00}] [expr {$span + 0.395 + 0.13}]
track $inn_y [expr {-$span + 0.395 - 0.13}] [expr {$pair_dummy + 1.00}]

# ------------------------------------------------------------------------------
# First-stage switch: xs1n under xs1p, both across first_p and first_n
# ------------------------------------------------------------------------------
tap p -10.50 10.50 $tap_pair_y
foreach x {-9.50 -5.50 -1.50 1.50 5.50 9.50} {
    via1 $x $tap_pair_y
}
track $tap_pair_y [expr {-$vss_x}] $vss_x

place xs1n switch_n 0 $s1n_y v
place xs1p switch_p 0 $s1p_y
foreach k {0 1} {
    set x [sd_x switch_n $k]
    vbar metal1 $x 0.115 [expr {$s1n_y + 0.40}] [expr {$s1p_y - 0.90}]
    via1 $x $first_y
}
via1 0 $short1_y x
via1 0 $short_n1_y x
track $short1_y [expr {-$first_x - 0.60}] $short_x
track $short_n1_y [expr {-$short_n_x}] $short_n_x
track $first_y [expr {-$first_x}] [sd_x switch_p 0]
track $first_y [sd_x switch_p 1] $first_x

# well of xs1p with a tap on each side
rect nwell -2.05 [expr {$s1p_y - 1.31}] 2.05 [expr {$s1p_y + 1.50}]
foreach x {-1.60 1.60} {
    box_at nsd $x $s1p_y 0.25 0.50
    vbar locali $x 0.085 [expr {$s1p_y - 0.42}] [expr {$s1p_y + 0.42}]
    box_at nsc $x [expr {$s1p_y - 0.25}] 0.085 0.085
    box_at mcon $x [expr {$s1p_y + 0.25}] 0.085 0.085
    vbar metal1 $x 0.16 [expr {$s1p_y + 0.05}] [expr {$vdd1_y + 0.16}]
    via1 $x $vdd1_y
}
hbar metal2 $vdd1_y 0.15 [expr {-$vdd_x}] $vdd_x

# ------------------------------------------------------------------------------
# Interdigitated loads
# ------------------------------------------------------------------------------
# One generator cell of stripes with a vss dummy at each end. The west chain
# takes the odd stripes from stripe 1, the east chain the even ones from the
# last active stripe back, so the two are mirror images. Jumpers of the west
# chain run on the inner met2 level of each head, the east chain's on the
# outer one. A chain starts on the south head, where its signal end is.
proc loads {name l count south} {
    global cells
    set stripes [expr {2 * $count + 2}]
    set y [expr {$south + ($l + 4.16) / 2.0}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 probe_$name l $l nx $stripes guard 0
    select cell probe_$name
    set definition [lindex [instance list celldef probe_$name] 0]
    delete
    dict set cells $name $definition
    getcell $definition child 0 0 parent 0um [on_grid $y]um
    identify $name

    set body [expr {$l / 2.0 - 0.08}]
    set south [list [expr {$y - $body - 2.13}] [expr {$y - $body - 0.025}]]
    set north [list [expr {$y + $body + 0.025}] [expr {$y + $body + 2.13}]]
    set south_west [expr {[lindex $south 0] + 0.62}]
    set south_east [expr {[lindex $south 0] + 1.42}]
    set north_west [expr {[lindex $north 0] + 0.62}]
    set north_east [expr {[lindex $north 0] + 1.42}]
    set active [expr {$stripes - 2}]
    set west {}
    set east {}
    for {set i 1} {$i <= $active} {incr i 2} {
        lappend west $i
        lappend east [expr {$active + 1 - $i}]
    }
    # signal and supply ends of each chain
    set ends {}
    foreach chain [list $west $east] levels [list [list $north_west $south_west] [list $north_east $south_east]] {
        for {set j 0} {$j < [llength $chain] - 1} {incr j} {
            set x1 [expr {([lindex $chain $j] - ($stripes - 1) / 2.0) * 0.83}]
            set x2 [expr {([lindex $chain [expr {$j + 1}]] - ($stripes - 1) / 2.0) * 0.83}]
            set level [lindex $levels [expr {$j % 2}]]
            via1 $x1 $level
            via1 $x2 $level
            track $level $x1 $x2
        }
        set last [expr {([lindex $chain end] - ($stripes - 1) / 2.0) * 0.83}]
        set first [expr {([lindex $chain 0] - ($stripes - 1) / 2.0) * 0.83}]
        lappend ends $first $last
    }
    foreach i [list 0 [expr {$stripes - 1}]] {
        set x [expr {($i - ($stripes - 1) / 2.0) * 0.83}]
        vbar metal1 $x 0.125 [lindex $south 1] [lindex $north 0]
        via1 $x $y
    }
    track $y [expr {-$::vss_x}] $::vss_x
    return [list $south $north $ends $y]
}

# run from a head down or up to a track
proc head_to {x head track_y} {
    lassign $head low high
    if {$track_y < $low} {
        vbar metal1 $x 0.13 [expr {$track_y - 0.16}] [expr {$low + 0.05}]
    } else {
        vbar metal1 $x 0.13 [expr {$high - 0.05}] [expr {$track_y + 0.16}]
    }
    via1 $x $track_y
}

lassign [loads xr1 [dict get $segment_l xr1] [dict get $segments xr1] $r1_south] south north ends vss_r1_y
if {[lindex $north 1] > $vdd2_y - 0.50} { error "first loads too long for the second stage above them" }
lassign $ends west_signal west_supply east_signal east_supply
head_to $west_signal $south $first_y
head_to $east_signal $south $first_y
head_to $west_supply $north $vdd2_y
head_to $east_supply $north $vdd2_y

# ------------------------------------------------------------------------------
# Second stage, PMOS row: resets and xs2p, gate pads south
# ------------------------------------------------------------------------------
hbar metal2 $vdd2_y 0.15 [expr {-$vdd_x}] $vdd_x
tap n -7.00 7.00 $vdd2_y
foreach x {-6.20 -4.20 4.20 6.20} {
    via1 $x $vdd2_y
}
rect nwell -7.20 [expr {$vdd2_y - 0.48}] 7.20 [expr {$s2p_y + 1.31}]

# The control lines run east to the inverters. Each also runs west as far
# as it passes under the east storage plate, or beside the east first track,
# so that first_p and first_n see the same coupling to it.
set reset_x   5.52
set balance_x 12.60
foreach side {-1 1} name {xresetp xresetn} {
    set x [expr {$side * $reset_x}]
    place $name reset $x $reset_y v
    set inner [expr {$x - $side * [sd_x reset 1]}]
    set outer [expr {$x + $side * [sd_x reset 1]}]
    via1 $outer $vref_y
    via1 $x $autozero_n_y x
    vbar metal1 $inner 0.13 [expr {$reset_y + 2.90}] [expr {$second_y + 0.16}]
    via1 $inner $second_y
}
track $vref_y [expr {-$reset_x - [sd_x reset 1] - 0.13}] [expr {$reset_x + [sd_x reset 1]}]
track $autozero_n_y [expr {-$balance_x}] [expr {$autozero_n_x + 0.13}]

place xs2p switch_p 0 $s2p_y v
via1 0 $short_n2_y x
track $short_n2_y [expr {-$balance_x}] $short_n_x

# ------------------------------------------------------------------------------
# Second stage, NMOS row: dummy, xm2p, xs2n, xm2n, dummy, gate pads north
# ------------------------------------------------------------------------------
set n2_y [expr {$n2_bottom + 2.00}]
set s2n_y [expr {$n2_bottom + 0.50}]
set second_x 2.40
set out_reach [expr {([dict get $segments xr2] - 0.5) * 0.83 + 0.13}]
foreach side {-1 1} name {xm2p xm2n} {
    set x [expr {$side * $second_x}]
    place $name pair $x $n2_y
    via1 $x $out_y
    via1 [expr {$x + [sd_x pair 0]}] $tail2_row_y
    via1 [expr {$x + [sd_x pair 2]}] $tail2_row_y
    gate_to pair $x $n2_y "" $second_y
    track $second_y [expr {$side * $second_tab}] $x
    set x [expr {$side * 4.20}]
    place second_dummy_$side dummy $x $n2_y
    dummy_to dummy $x $n2_y "" $vss_n2_y
}
place xs2n switch_n 0 $s2n_y
foreach k {0 1} {
    set x [sd_x switch_n $k]
    vbar metal1 $x 0.115 [expr {$s2p_y + 0.90}] [expr {$s2n_y - 0.40}]
    via1 $x $out_y
}
lassign [pad_y switch_n $s2n_y ""] low high
vbar metal1 0 0.145 $low [expr {$short2_y + 0.16}]
via1 0 $short2_y
track $short2_y [expr {-$second_tab - 0.60}] $short_x
track $out_y [expr {-$out_reach}] [sd_x switch_n 0]
track $out_y [sd_x switch_n 1] $out_reach
track $tail2_row_y [expr {-$tail2_x}] $tail2_x
track $vss_n2_y [expr {-$vss_x}] $vss_x

tap p -4.60 4.60 $tap_n2_y
foreach x {-3.60 -1.60 1.60 3.60} {
    via1 $x $tap_n2_y
}
track $tap_n2_y [expr {-$vss_x}] $vss_x
hbar metal2 $vdd3_y 0.15 [expr {-$vdd_x}] $vdd_x

lassign [loads xr2 [dict get $segment_l xr2] [dict get $segments xr2] $r2_south] south north ends vss_r2_y
lassign $ends west_signal west_supply east_signal east_supply
head_to $west_signal $south $out_y
head_to $east_signal $south $out_y
head_to $west_supply $south $vdd3_y
head_to $east_supply $south $vdd3_y

# ------------------------------------------------------------------------------
# Control inverters: autozero west, short east
# ------------------------------------------------------------------------------
# Drains are the west columns, joined by a met1 loop west of the gates.
tap p 20.60 25.80 $tap_inv_y
hbar metal1 $tap_inv_y 0.16 25.80 $vss_x
tap n 20.60 25.80 $ntap_inv_y
hbar metal1 $ntap_inv_y 0.16 25.80 $vdd_x
rect nwell 20.30 [expr {$inv_p_y - 0.92}] 26.10 [expr {$ntap_inv_y + 0.45}]

foreach x $inv_x name {autozero short} in_y $inv_in_y {
    place xinv${name}n inv_n $x $inv_n_y
    place xinv${name}p inv_p $x $inv_p_y v
    set west [expr {$x + [sd_x inv_n 0]}]
    set east [expr {$x + [sd_x inv_n 1]}]
    lassign [pad_y inv_n $inv_n_y ""] low -
    lassign [pad_y inv_p $inv_p_y v] - high
    vbar metal1 $x 0.145 $low $high
    rect metal1 $x [expr {$in_y - 0.15}] [expr {$x + 0.96}] [expr {$in_y + 0.15}]
    via1 [expr {$x + 0.80}] $in_y x
    rect metal1 [expr {$x - 0.95}] [expr {$inv_n_y - 0.15}] [expr {$west + 0.115}] [expr {$inv_n_y + 0.15}]
    rect metal1 [expr {$x - 0.95}] [expr {$inv_p_y - 0.12}] [expr {$west + 0.115}] [expr {$inv_p_y + 0.18}]
    vbar metal1 [expr {$x - 0.80}] 0.15 [expr {$inv_n_y - 0.15}] [expr {$inv_p_y + 0.18}]
    via1 [expr {$x - 0.80}] $in_y
    vbar metal1 $east 0.115 $tap_inv_y [expr {$inv_n_y - 0.15}]
    vbar metal1 $east 0.115 [expr {$inv_p_y + 0.30}] $ntap_inv_y
}
lassign $inv_x autozero_x short_inv_x
lassign $inv_in_y autozero_in_y short_in_y

# autozero_n west to the reset gates' track
track $autozero_in_y [expr {$autozero_n_x - 0.13}] [expr {$autozero_x - 0.67}]
vbar metal2 $autozero_n_x 0.13 [expr {$autozero_n_y - 0.13}] [expr {$autozero_in_y + 0.13}]
track $autozero_in_y [expr {$autozero_x + 0.67}] $edge

# short_n west to its spine; short on met3 from the east edge to its spine
track $short_in_y $short_n_x [expr {$short_inv_x - 0.67}]
via2 $short_n_x $short_in_y
via2 [expr {$short_inv_x + 0.80}] $short_in_y
hbar metal3 $short_in_y 0.165 $short_x $edge

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The generator's unit of side w has its met3 plate w/2 + 0.93 um either side
# of its origin, its capm from -(w/2 + 0.73) to w/2 - 0.73, and a met4 strip
# on the met3 plate from w/2 + 0.43 to w/2 + 0.91. Each pair is mirrored
# about x = 0. The band-limit pair keeps its strips inside and drops them
# onto the vss line over the first loads; its top plates leave outwards to
# the first_p and first_n spines. The storage and load pairs keep their
# strips outside.
proc capacitor {name x y flip} {
    global cells
    set size [dict get $::mim $name]
    set key cap_$size
    if {![dict exists $cells $key]} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe_$key w $size l $size
        select cell probe_$key
        dict set cells $key [lindex [instance list celldef probe_$key] 0]
        delete
    }
    if {$flip eq "h"} {
        getcell [dict get $cells $key] h child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell [dict get $cells $key] child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
    return $size
}

# a mirrored pair; returns the distance of each origin from x = 0
proc capacitor_pair {west east y strips} {
    set half [expr {[dict get $::mim $west] / 2.0}]
    set x [expr {$half + 0.93 + $::cap_gap}]
    if {$strips eq "inside"} {
        capacitor $west [expr {-$x}] $y ""
        capacitor $east $x $y h
    } else {
        capacitor $west [expr {-$x}] $y h
        capacitor $east $x $y ""
    }
    return $x
}

# bias filter, capm centred on x = 0 over the tail row and the pair
set half [expr {[capacitor xcbias 0.73 $bias_cap_y ""] / 2.0}]
via2 [expr {0.73 + $half - 0.07}] $tap_row_y
rect metal4 -10.30 [expr {$nbias_y - 0.15}] [expr {-$half + 0.50}] [expr {$nbias_y + 0.15}]
landing -10.00 $nbias_y

# band limit
set x [capacitor_pair xc1p xc1n $band_cap_y inside]
set half [expr {[dict get $mim xc1p] / 2.0}]
foreach side {-1 1} {
    via2 [expr {$side * ($x - $half + 0.07)}] $vss_r1_y
    rect metal4 [expr {$side * ($first_x + 0.30)}] [expr {$first_y - 0.15}] \
                [expr {$side * ($x + $half + 0.23)}] [expr {$first_y + 0.15}]
}

# offset storage: met3 plates on the first_p and first_n spines, capm on the
# second-stage gates
set x [capacitor_pair xccp xccn $store_cap_y outside]
set half [expr {[dict get $mim xccp] / 2.0}]
if {$second_tab < $x - $half - 0.23 || $second_tab > $x + $half - 1.23} { error "second_p tab misses the storage capm" }
set strip_y [expr {$store_cap_y - $half}]
foreach side {-1 1} {
    vbar metal4 [expr {$side * $first_x}] 0.30 [expr {[dict get [lindex $row_tracks 0] first_n] - 0.30}] [expr {$strip_y + 0.50}]
    rect metal4 [expr {$side * ($first_x + 0.30)}] [expr {$strip_y - 0.10}] [expr {$side * ($x + $half + 0.50)}] [expr {$strip_y + 0.50}]
    vbar metal4 [expr {$side * $second_tab}] 0.30 [expr {$store_cap_y + $half - 0.40}] [expr {$second_y + 0.30}]
    landing [expr {$side * $second_tab}] $second_y
}
# first_p and first_n tracks onto their spines
foreach track_y [list [dict get [lindex $row_tracks 0] first_p] [dict get [lindex $row_tracks 1] first_p] $first_y] {
    landing [expr {-$first_x}] $track_y
}
foreach track_y [list [dict get [lindex $row_tracks 0] first_n] [dict get [lindex $row_tracks 1] first_n] $first_y] {
    landing $first_x $track_y
}

# second-stage load
set x [capacitor_pair xc2n xc2p $load_cap_y outside]
set half [expr {[dict get $mim xc2p] / 2.0}]
if {$out_tab < $x - $half - 0.23 || $out_tab > $x + $half - 1.23} { error "out tab misses the load capm" }
foreach side {-1 1} {
    via2 [expr {$side * ($x + $half - 0.07)}] $vss_n2_y
    rect metal2 [expr {$side * ($x + $half - 0.57)}] [expr {$vss_n2_y - 0.185}] \
                [expr {$side * ($x + $half - 0.07)}] [expr {$vss_n2_y + 0.185}]
    vbar metal4 [expr {$side * $out_tab}] 0.30 [expr {$out_y - 0.30}] [expr {$load_cap_y - $half + 0.40}]
    landing [expr {$side * $out_tab}] $out_y
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# tails, mirrored
foreach side {-1 1} {
    set x [expr {$side * $tail1_x}]
    vbar metal3 $x 0.30 [expr {$tail1_y - 0.30}] [expr {[dict get [lindex $row_tracks 1] tail1] + 0.30}]
    foreach track_y [list $tail1_y [dict get [lindex $row_tracks 0] tail1] [dict get [lindex $row_tracks 1] tail1]] {
        via2 $x $track_y
    }
    set x [expr {$side * $tail2_x}]
    vbar metal3 $x 0.30 [expr {$tail2_y - 0.30}] [expr {$tail2_row_y + 0.30}]
    via2 $x $tail2_y
    via2 $x $tail2_row_y
}

# switch controls, east only
vbar metal3 $short_n_x 0.30 [expr {$short_n1_y - 0.30}] [expr {$short_n2_y + 0.30}]
via2 $short_n_x $short_n1_y
via2 $short_n_x $short_n2_y
vbar metal3 $short_x 0.30 [expr {$short1_y - 0.30}] [expr {$short2_y + 0.30}]
via2 $short_x $short1_y
via2 $short_x $short2_y

# supplies: met4 spines on both sides, met2 rails landing on them
set vss_rails [list $tap_tail_y $tap_row_y $tap_pair_y $vss_r1_y $vss_n2_y $tap_n2_y $vss_r2_y]
set vdd_rails [list $vdd1_y $vdd2_y $vdd3_y]
foreach side {-1 1} {
    vbar metal4 [expr {$side * $vss_x}] 0.30 [expr {$tap_tail_y - 0.30}] [expr {$vss_r2_y + 0.30}]
    vbar metal4 [expr {$side * $vdd_x}] 0.30 [expr {$vdd1_y - 0.30}] [expr {$vdd3_y + 0.30}]
    foreach rail_y $vss_rails {
        landing [expr {$side * $vss_x}] $rail_y
    }
    foreach rail_y $vdd_rails {
        landing [expr {$side * $vdd_x}] $rail_y
    }
}
# taps on met1
foreach side {-1 1} {
    via1 [expr {$side * $vss_x}] $tap_tail_y
}
via1 $vss_x $tap_inv_y
landing $vss_x $tap_inv_y
via1 $vdd_x $ntap_inv_y
landing $vdd_x $ntap_inv_y

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------
set pins [dict create \
    inp      [list metal2 [expr {-$pair_dummy - 1.00}] $inp_y] \
    inn      [list metal2 [expr {$pair_dummy + 0.60}] $inn_y] \
    vref     [list metal2 [expr {-$reset_x - 0.60}] $vref_y] \
    outp     [list metal2 [expr {$out_reach - 0.60}] $out_y] \
    outn     [list metal2 [expr {-$out_reach + 0.20}] $out_y] \
    autozero [list metal2 [expr {$edge - 0.40}] $autozero_in_y] \
    short    [list metal3 [expr {$edge - 0.40}] $short_in_y] \
    nbias    [list metal2 [expr {-$last_unit - 0.13}] $nbias_y] \
    vdd      [list metal4 [expr {-$vdd_x - 0.20}] 30.00] \
    vss      [list metal4 [expr {-$vss_x - 0.20}] 30.00]]
set index 0
foreach port {inp inn vref outp outn autozero short nbias vdd vss} {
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
save preamp
dict for {kind definition} $cells {
    load $definition
    save $definition
}
load preamp
gds write [file join $root build layout preamp.gds]
cd $root
quit -noprompt
