# quaspad_channel: the seven blocks placed and joined with straight wires

set layout_dir [file dirname [file normalize [info script]]]
set blocks {load pullup reset sense shifter control timer}
foreach block $blocks {
    source [file join $layout_dir quaspad_$block.tcl]
}

units internal
snap internal

# All sizes below are in um and drawn on the 5 nm grid.
proc grid {value} { return [expr {round($value * 200)}] }
proc um {value} { return [expr {$value / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# block outlines and pins, read from the block cells
set pins [dict create]
set size [dict create]
foreach block $blocks {
    load quaspad_$block
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set size $block [list [um $x1] [um $y1] [um $x2] [um $y2]]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set port [port $index name]
        select top cell
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        dict set pins $block $port [list [um $x1] [um $y1] [um $x2] [um $y2]]
    }
}
proc width {block} { lassign [dict get $::size $block] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc height {block} { lassign [dict get $::size $block] x1 y1 x2 y2; return [expr {$y2 - $y1}] }

load quaspad_channel -force
units internal
snap internal

# placement, lower-left corners
set origin [dict create]
proc place {block x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell quaspad_$block child 0 0 parent [grid $x] [grid $y]
    identify x$block
    dict set ::origin $block [list $x $y]
}

# Pin of a placed block in channel coordinates: x1 y1 x2 y2, or its centre.
proc pin {block port} {
    lassign [dict get $::origin $block] ox oy
    lassign [dict get $::pins $block $port] x1 y1 x2 y2
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}
proc pin_x {block port} { lassign [pin $block $port] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2}] }
proc pin_y {block port} { lassign [pin $block $port] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2}] }
proc top_of {block} { lassign [dict get $::origin $block] ox oy; return [expr {$oy + [height $block]}] }
proc right_of {block} { lassign [dict get $::origin $block] ox oy; return [expr {$ox + [width $block]}] }

# The supply column on the left holds the three metal3 straps; every block
# rail runs left on metal1 and drops a via stack on its own strap only.
set strap_x [dict create vss 0.6 vq 1.6 vdd 2.6]
set strap_half 0.3
set column 4.0
set gap 1.0

# anode-side row, one um above the vss strip
set row_y 1.0
set x $column
foreach block {load pullup reset sense} {
    place $block $x $row_y
    set x [expr {[right_of $block] + $gap}]
}
place shifter [expr {$x + 2.0}] $row_y
set row_top 0
foreach block {load pullup reset sense shifter} {
    set row_top [expr {max($row_top, [top_of $block])}]
}

# control and timer above, with room for the jogs between them
set lower_tracks {quench_n rearm detect busy out}
set upper_tracks {hold timeout}
set track_pitch 0.8
set control_y [expr {$row_top + 1.0 + [llength $lower_tracks] * $track_pitch + 0.6}]
place control $column $control_y
set timer_y [expr {[top_of control] + 1.0 + [llength $upper_tracks] * $track_pitch + 0.6}]
place timer $column $timer_y

set channel_top [top_of timer]
set channel_right 0
foreach block $blocks {
    set channel_right [expr {max($channel_right, [right_of $block])}]
}

# via stacks, centred on x y
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# The metal2 pad is only as wide as a block pin; the pin's own length gives the
# via its wider end enclosure.
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3_at {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}
proc horizontal {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# supplies
foreach net {vss vq vdd} {
    set x [dict get $strap_x $net]
    rect metal3 [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] $channel_top
}
proc to_strap {net y1 y2 x_end} {
    set x [dict get $::strap_x $net]
    rect metal1 [expr {$x - 0.3}] $y1 $x_end $y2
    set y [expr {($y1 + $y2) / 2}]
    via1_at $x $y
    via2_at $x $y
}

# The vss strip runs under the whole row, and each block's vss rail drops to it.
rect metal1 0.3 0 $channel_right 0.48
to_strap vss 0 0.48 0.9
foreach block {load reset sense shifter} {
    lassign [pin $block vss] x1 y1 x2 y2
    rect metal1 $x1 0.4 $x2 $y1
}

# rails of the other blocks, each run left to its strap
foreach {block net} {load vdd pullup vq sense vq sense vdd control vss control vq control vdd timer vss timer vdd} {
    lassign [pin $block $net] x1 y1 x2 y2
    to_strap $net $y1 $y2 $x1
}

# The shifter's vdd rail rises through the gap beside the sense to the sense's vdd rail.
lassign [pin shifter vdd] x1 y1 x2 y2
lassign [pin sense vdd] sx1 sy1 sx2 sy2
set riser [expr {[right_of sense] + 0.8}]
rect metal1 $sx2 $sy1 [expr {$riser + 0.25}] $sy2
rect metal1 [expr {$riser - 0.25}] $y1 [expr {$riser + 0.25}] $sy2
rect metal1 [expr {$riser - 0.25}] $y1 $x1 $y2

# anode: the blocks' strips are bridged across the gaps
lassign [pin load anode] x1 y1 x2 y2
lassign [pin sense anode] sx1 sy1 sx2 sy2
rect metal2 $x1 $y1 $sx2 $y2

# Each signal leaves its lower pin on metal3, jogs on a metal4 track and
# climbs on metal3 to the upper pin.
proc join_pins {net lower_block upper_block track_y} {
    set x_low [pin_x $lower_block $net]
    set x_high [pin_x $upper_block $net]
    lassign [pin $lower_block $net] x1 y1 x2 y2
    set y_low [expr {$y2 - 0.25}]
    lassign [pin $upper_block $net] x1 y1 x2 y2
    set y_high [expr {$y1 + 0.25}]
    via2_at $x_low $y_low
    vertical metal3 $x_low $y_low $track_y
    via3_at $x_low $track_y
    horizontal metal4 $track_y $x_low $x_high
    via3_at $x_high $track_y
    vertical metal3 $x_high $track_y $y_high
    via2_at $x_high $y_high
    box [grid [expr {$x_high - 0.2}]] [grid [expr {$track_y - 0.2}]] [grid [expr {$x_high + 0.2}]] [grid [expr {$track_y + 0.2}]]
    label $net c metal4
}

set track_y [expr {$row_top + 1.0}]
foreach {net block} {quench_n pullup rearm reset detect sense busy shifter out shifter} {
    join_pins $net $block control $track_y
    set track_y [expr {$track_y + $track_pitch}]
}
set track_y [expr {[top_of control] + 1.0}]
foreach net $upper_tracks {
    join_pins $net control timer $track_y
    set track_y [expr {$track_y + $track_pitch}]
}

# ports, labelled on the blocks' own pins
proc port_on {net block layer} {
    lassign [pin $block $net] x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
port_on anode load metal2
port_on out shifter metal2
port_on th0 sense metal2
port_on th1 sense metal2
foreach net {dt0 dt1 dt2} {
    port_on $net timer metal2
}
foreach net {vss vq vdd} {
    set x [dict get $strap_x $net]
    box [grid [expr {$x - $strap_half}]] 0 [grid [expr {$x + $strap_half}]] [grid $channel_top]
    label $net c metal3
    port make
}

save quaspad_channel
gds write quaspad_channel.gds
quit -noprompt
