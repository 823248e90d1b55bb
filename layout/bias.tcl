# ==============================================================================
# bias.tcl    constant-gm bias core, source resistor and start-up
# ==============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl

set root    [pwd]
set netlist [file join $root cells bias.sp]
set workdir [file join $root build layout bias]
set gds     [file join $root build layout bias.gds]

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
set sizes [dict create]
set segment_count 0
set handle [open $netlist]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt bias (.*)$} $line -> ports]} {
        set port_order $ports
    }
    if {[regexp {^x(\w+)\s.*?(sky130_fd_pr__\w+)((?:\s+\w+=\S+)+)} $line -> name model parameters]} {
        set values [dict create model $model]
        foreach pair $parameters {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        dict set sizes $name $values
        if {[string match rsource_* $name]} { incr segment_count }
    }
}
close $handle

proc size {name key} {
    return [dict get $::sizes $name $key]
}

# ------------------------------------------------------------------------------
# Finger plan
# ------------------------------------------------------------------------------
# xmp1 and xmp2 share one diffusion as A B B A: outer drains pgate, inner
# drain nbias, vdd between. xmn2's unit fingers form two halves either side of
# xmn1, on diffusions of their own because their sources differ.
foreach pair {{mp1 mp2} {mn1 mns1} {mps0 mps1}} {
    lassign $pair first second
    foreach key {model w l} {
        if {[size $first $key] ne [size $second $key]} { error "x$first and x$second differ in $key" }
    }
}
set unit_w [size mn1 w]
set mirror_fingers 2
set mirror_w [expr {double([size mp1 w]) / $mirror_fingers}]
set mn2_fingers [llength [lsearch -all -glob [dict keys $sizes] mn2_*]]
for {set k 0} {$k < $mn2_fingers} {incr k} {
    foreach key {model w l} {
        if {[size mn2_$k $key] ne [size mn1 $key]} { error "xmn2_$k and xmn1 differ in $key" }
    }
}
if {$mn2_fingers == 0 || $mn2_fingers % 2} { error "xmn2 has $mn2_fingers fingers, not an even number" }
set half_fingers [expr {$mn2_fingers / 2}]

if {$segment_count != 4} { error "the resistor plan is drawn for four segments, not $segment_count" }
set segment_l [size rsource_0 l]
for {set k 1} {$k < $segment_count} {incr k} {
    if {[size rsource_$k l] != $segment_l} { error "xrsource_$k differs from xrsource_0" }
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Core NMOS row on y = 0 with its gates north, core PMOS row above it with its
# gates south, so that both gate bars face the channel between them. The
# resistor stands west of the core, the start-up devices north of the core
# well with the pull-up stack in a well of its own along the top.
set n_y             0.00
set p_y             3.40
set pair_gap        0.40   ;# diffusion gap either side of xmn1
set tap_half        0.25

# met2 tracks under the core, on the resistor's south heads
set source_y       -0.50
set vss_y          -1.65

# taps: core substrate, core well, start-up substrate, stack well
set tap_core_y     -1.65
set tap_well_y      5.05
set tap_start_y     6.05
set tap_stack_y    12.61
set tap_core_west  -7.00
set tap_start_west -2.00
set tap_stack_span {-10.30 6.80}
set core_east       7.30

set resistor_x     -8.98
set resistor_pitch  0.83

set start_n_y       7.70
set kick_y          8.20
set channel_y       9.80
set stack_x        -1.60
set stack_y        11.75

# supply risers
set vss_x           7.00
set vdd_x          -6.50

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

proc track {y x1 x2} {
    hbar metal2 $y 0.13 $x1 $x2
}

proc riser {x y1 y2} {
    vbar metal2 $x 0.13 $y1 $y2
}

# Horizontal tap: contacts to local interconnect and to met1 alternate every
# micron, so that no licon sits under an mcon.
proc htap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut  [expr {$kind eq "p" ? "psc" : "nsc"}]
    hbar $diff $y $::tap_half $x1 $x2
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
# Each kind is generated once and placed by the centre of its diffusion. The
# generator's gate pads sit w/2 + near to w/2 + far beyond the drain edge,
# one pad of width l - 0.04 per finger; flip v turns them south.
set kinds [dict create \
    mirror   [list [size mp1 model]  $mirror_w    [size mp1 l]  [expr {2 * $mirror_fingers}]] \
    half     [list [size mn1 model]  $unit_w      [size mn1 l]  $half_fingers] \
    unit     [list [size mn1 model]  $unit_w      [size mn1 l]  1] \
    injector [list [size mns2 model] [size mns2 w] [size mns2 l] 1] \
    stack    [list [size mps0 model] [size mps0 w] [size mps0 l] 2]]

proc kind_of {kind} {
    lassign [dict get $::kinds $kind] model w l nf
    return [list $model $w $l $nf [string match *pfet* $model]]
}

proc place {name kind x y {flip ""}} {
    global cells
    lassign [kind_of $kind] model w l nf pmos
    if {![dict exists $cells $kind]} {
        magic::gencell sky130::$model probe_$kind w $w l $l nf $nf guard 0 topc 1 botc 0
        select cell probe_$kind
        dict set cells $kind [lindex [instance list celldef probe_$kind] 0]
        delete
    }
    set offset [expr {$pmos ? 0.18 : 0.155}]
    if {$flip eq "v"} {
        getcell [dict get $cells $kind] v child 0 0 parent [on_grid $x]um [on_grid [expr {$y - $offset}]]um
    } else {
        getcell [dict get $cells $kind] child 0 0 parent [on_grid $x]um [on_grid [expr {$y + $offset}]]um
    }
    identify $name
}

# source and drain column k = 0 .. nf of a device centred on x
proc column {kind x k} {
    lassign [kind_of $kind] - - l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# gate pad rows of a device centred on y: {low high}
proc pad_y {kind y flip} {
    lassign [kind_of $kind] - w - - pmos
    if {$pmos} { set near 0.205; set far 0.435 } else { set near 0.16; set far 0.39 }
    set half [expr {$w / 2.0}]
    if {$flip eq "v"} {
        return [list [expr {$y - $half - $far}] [expr {$y - $half - $near}]]
    }
    return [list [expr {$y + $half + $near}] [expr {$y + $half + $far}]]
}

# west and east ends of the gate pads of a device centred on x
proc pad_x {kind x} {
    lassign [kind_of $kind] - - l nf
    set half [expr {($l - 0.04) / 2.0}]
    return [list [expr {[column $kind $x 0] + ($l + 0.29) / 2.0 - $half}] \
                 [expr {[column $kind $x $nf] - ($l + 0.29) / 2.0 + $half}]]
}

proc diff_half {kind} {
    lassign [kind_of $kind] - w l nf
    return [list [expr {$nf * ($l + 0.29) / 2.0 + 0.145}] [expr {$w / 2.0}]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
file mkdir $workdir
cd $workdir
file delete {*}[glob -nocomplain *.mag] $gds
drc off
load bias -force
box values 0 0 0 0
set cells [dict create]

# ------------------------------------------------------------------------------
# Core NMOS row: xmn2 halves around xmn1
# ------------------------------------------------------------------------------
# xmn1 has vss on its west column and nbias on its east one. Each half of
# xmn2 has pgate in the middle and source on its outer columns.
lassign [diff_half unit] unit_half
lassign [diff_half half] half_half
set half_x [expr {$unit_half + $pair_gap + $half_half}]
place xmn1 unit 0 $n_y
place xmn2_west half [expr {-$half_x}] $n_y
place xmn2_east half $half_x $n_y

lassign [pad_y unit $n_y ""] n_bar_low n_bar_high
set n_bar_y [expr {($n_bar_low + $n_bar_high) / 2.0}]
lassign [pad_x half [expr {-$half_x}]] n_bar_west
lassign [pad_x half $half_x] - n_bar_east
rect metal1 $n_bar_west $n_bar_low $n_bar_east $n_bar_high

# xmn1 diode: east column up into the bar; west column down to the tap
set unit_w_half [expr {$unit_w / 2.0}]
vbar metal1 [column unit 0 1] 0.115 [expr {$n_y + $unit_w_half - 0.10}] $n_bar_high
vbar metal1 [column unit 0 0] 0.115 $tap_core_y [expr {$n_y - $unit_w_half + 0.10}]

set source_columns {}
set pgate_columns {}
foreach x [list [expr {-$half_x}] $half_x] {
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set column_x [column half $x $k]
        if {$k % 2} {
            lappend pgate_columns $column_x
        } else {
            lappend source_columns $column_x
            via1 $column_x $source_y
        }
    }
}

# ------------------------------------------------------------------------------
# Core PMOS row: A B B A, gates south
# ------------------------------------------------------------------------------
place xmp mirror 0 $p_y v
lassign [pad_y mirror $p_y v] p_bar_low p_bar_high
set p_bar_y [expr {($p_bar_low + $p_bar_high) / 2.0}]
set mirror_nf [expr {2 * $mirror_fingers}]
set mirror_w_half [expr {$mirror_w / 2.0}]
set p_west [column mirror 0 0]
set p_east [column mirror 0 $mirror_nf]
rect metal1 [expr {$p_west - 0.115}] $p_bar_low [expr {$p_east + 0.115}] $p_bar_high

# xmp1 diode: outer columns down into the bar
foreach x [list $p_west $p_east] {
    vbar metal1 $x 0.115 $p_bar_low [expr {$p_y - $mirror_w_half + 0.10}]
}

# vdd columns up to the well tap
for {set k 1} {$k < $mirror_nf} {incr k 2} {
    vbar metal1 [column mirror 0 $k] 0.115 [expr {$p_y + $mirror_w_half - 0.10}] $tap_well_y
}

# ------------------------------------------------------------------------------
# Core wiring
# ------------------------------------------------------------------------------
# nbias rises on met2 at x = 0: from the NMOS gate bar through the inner PMOS
# drain to the start-up gates. pgate rises at the east half's middle column,
# through the PMOS gate bar to the injector; the west half joins at the bar.
set nbias_x [column mirror 0 [expr {$mirror_nf / 2}]]
via1 $nbias_x $n_bar_y x
via1 $nbias_x $p_y
foreach x $pgate_columns {
    via1 $x [expr {$n_y + 0.45}]
    via1 $x $p_bar_y x
}
set pgate_x [lindex $pgate_columns end]
riser [lindex $pgate_columns 0] [expr {$n_y + 0.29}] [expr {$p_bar_y + 0.13}]

set source_west [expr {$resistor_x + 1.5 * $resistor_pitch}]
track $source_y [expr {$source_west - 0.13}] [expr {[lindex $source_columns end] + 0.13}]

# ------------------------------------------------------------------------------
# Wells and taps of the core
# ------------------------------------------------------------------------------
htap p $tap_core_west $core_east $tap_core_y
htap n [expr {$p_west - 0.12}] [expr {$p_east + 0.12}] $tap_well_y
hbar metal1 $tap_well_y 0.16 $vdd_x [expr {$p_west - 0.12}]
lassign [diff_half mirror] mirror_half_x
rect nwell [expr {-$mirror_half_x - 0.18}] [expr {$p_y - $mirror_w_half - 0.50}] \
           [expr {$mirror_half_x + 0.18}] [expr {$tap_well_y + $tap_half + 0.18}]

# ------------------------------------------------------------------------------
# Source resistor
# ------------------------------------------------------------------------------
# Four stripes in one generator cell, chained from the east stripe's south
# head (source) to the west stripe's south head (vss); neighbours are joined
# on met1 across their heads.
set body [expr {$segment_l / 2.0 - 0.08}]
set resistor_y [expr {($source_y + $vss_y) / 2.0 + $body + 1.08}]
magic::gencell sky130::[size rsource_0 model] probe_resistor l $segment_l nx $segment_count guard 0
select cell probe_resistor
dict set cells resistor [lindex [instance list celldef probe_resistor] 0]
delete
getcell [dict get $cells resistor] child 0 0 parent [on_grid $resistor_x]um [on_grid $resistor_y]um
identify xrsource

set south_head [expr {$resistor_y - $body - 1.08}]
set north_head [expr {$resistor_y + $body + 1.08}]
set stripes {}
for {set k 0} {$k < $segment_count} {incr k} {
    lappend stripes [expr {$resistor_x + ($k - ($segment_count - 1) / 2.0) * $resistor_pitch}]
}
lassign $stripes west_stripe second_stripe third_stripe east_stripe
foreach {from to head} [list $east_stripe $third_stripe $north_head \
                             $third_stripe $second_stripe $south_head \
                             $second_stripe $west_stripe $north_head] {
    rect metal1 [expr {$from + 0.125}] [expr {$head - 0.15}] [expr {$to - 0.125}] [expr {$head + 0.15}]
}
if {$source_y < $resistor_y - $body - 1.95 || $source_y > $resistor_y - $body - 0.21} { error "source track misses the resistor head" }
if {$vss_y < $resistor_y - $body - 1.95 || $vss_y > $resistor_y - $body - 0.21} { error "vss track misses the resistor head" }
via1 $east_stripe $source_y
via1 $west_stripe $vss_y
via1 [expr {$tap_core_west + 0.30}] $vss_y x
track $vss_y [expr {$west_stripe - 0.13}] [expr {$tap_core_west + 0.46}]

# ------------------------------------------------------------------------------
# Start-up NMOS: xmns1 under the nbias riser, xmns2 on the pgate riser
# ------------------------------------------------------------------------------
# xmns1: vss west, kick east. xmns2: vss west, pgate east, its gate pad on
# kick.
set injector_x [expr {$pgate_x - ([size mns2 l] + 0.29) / 2.0}]
place xmns1 unit 0 $start_n_y
place xmns2 injector $injector_x $start_n_y
set injector_w_half [expr {[size mns2 w] / 2.0}]

htap p $tap_start_west $core_east $tap_start_y
vbar metal1 [column unit 0 0] 0.115 $tap_start_y [expr {$start_n_y - $unit_w_half + 0.10}]
vbar metal1 [column injector $injector_x 0] 0.115 $tap_start_y [expr {$start_n_y - $injector_w_half + 0.10}]

lassign [pad_y unit $start_n_y ""] low high
set start_pad_y [expr {($low + $high) / 2.0}]
via1 $nbias_x $start_pad_y x
lassign [pad_y injector $start_n_y ""] low high
set injector_pad_y [expr {($low + $high) / 2.0}]
via1 $injector_x $injector_pad_y x

set pgate_top [expr {$start_n_y - 0.25}]
via1 $pgate_x $pgate_top
riser $pgate_x [expr {$n_y + 0.29}] [expr {$pgate_top + 0.16}]

# kick: xmns1 drain, xmns2 gate, then the channel east to the stack
set kick_column [column unit 0 1]
via1 $kick_column $kick_y
track $kick_y [expr {$kick_column - 0.13}] [expr {$injector_x + 0.13}]
riser $injector_x [expr {$kick_y - 0.13}] [expr {$channel_y + 0.13}]

# ------------------------------------------------------------------------------
# Start-up pull-up stack: xmps0 west, xmps1 east, gates south
# ------------------------------------------------------------------------------
place xmps stack $stack_x $stack_y v
lassign [pad_y stack $stack_y v] low high
set stack_bar_y [expr {($low + $high) / 2.0}]
lassign [pad_x stack $stack_x] west east
rect metal1 $west $low $east $high
set stack_vdd  [column stack $stack_x 0]
set stack_kick [column stack $stack_x 2]
set stack_w_half [expr {[size mps0 w] / 2.0}]
via1 $nbias_x $stack_bar_y x
riser $nbias_x [expr {$n_bar_y - 0.13}] [expr {$stack_bar_y + 0.13}]

via1 $stack_kick $stack_y
track $channel_y [expr {$injector_x - 0.13}] [expr {$stack_kick + 0.13}]
riser $stack_kick [expr {$channel_y - 0.13}] [expr {$stack_y + 0.16}]

lassign $tap_stack_span tap_west tap_east
htap n $tap_west $tap_east $tap_stack_y
vbar metal1 $stack_vdd 0.115 [expr {$stack_y + $stack_w_half - 0.10}] $tap_stack_y
lassign [diff_half stack] stack_half_x
rect nwell [expr {min($stack_x - $stack_half_x, $tap_west) - 0.20}] [expr {$stack_y - $stack_w_half - 0.70}] \
           [expr {$stack_x + $stack_half_x + 0.20}] [expr {$tap_stack_y + $tap_half + 0.18}]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# vdd joins the two well taps on met2 west of the core; vss joins the two
# substrate taps on met2 east of it.
via1 $vdd_x $tap_well_y x
via1 $vdd_x $tap_stack_y x
riser $vdd_x [expr {$tap_well_y - 0.13}] [expr {$tap_stack_y + 0.13}]
via1 $vss_x $tap_core_y x
via1 $vss_x $tap_start_y x
riser $vss_x [expr {$tap_core_y - 0.13}] [expr {$tap_start_y + 0.13}]

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------
set mid_channel [expr {($n_bar_y + $p_bar_y) / 2.0}]
set pins [dict create \
    nbias [list metal2 $nbias_x $mid_channel] \
    vdd   [list metal2 $vdd_x [expr {($tap_well_y + $tap_stack_y) / 2.0}]] \
    vss   [list metal2 $vss_x [expr {($tap_core_y + $tap_start_y) / 2.0}]]]
set index 0
foreach port $port_order {
    incr index
    lassign [dict get $pins $port] layer x y
    box values [on_grid [expr {$x - 0.10}]]um [on_grid [expr {$y - 0.10}]]um [on_grid [expr {$x + 0.10}]]um [on_grid [expr {$y + 0.10}]]um
    label $port c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
select top cell
save bias
dict for {kind definition} $cells {
    load $definition
    save $definition
}
load bias
gds write $gds

# The full rule deck switches Magic's CIF output style, so it runs after the
# GDS is written.
select top cell
puts "bias: [lmap value [box values] {format %.3f [expr {$value * 0.005}]}] um"
drc style drc(full)
drc on
drc check
drc catchup
puts "bias: [drc list count total] Magic DRC errors"
cd $root
quit -noprompt
