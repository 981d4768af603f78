# quaspad_channel: the seven blocks placed and joined with straight wires

# Each block script runs in a Magic process of its own and writes its GDS
# (make layout); here the GDS files are read back as they are, so the top cell
# carries exactly the shapes that each block wrote.
set blocks {load pullup reset sense shifter control timer}
set ports [dict create \
    load {anode vdd vss} \
    pullup {anode quench_n vq} \
    reset {anode rearm vss} \
    sense {anode detect rearm th0 th1 vq vdd vss} \
    shifter {busy out vdd vss} \
    control {detect timeout out quench_n busy hold rearm vq vdd vss} \
    timer {hold timeout dt0 dt1 dt2 vdd vss}]

units internal
snap internal
gds readonly true
foreach block $blocks {
    gds read quaspad_$block.gds
}

# All sizes below are in um. Reading a block whose labels sit off the 5 nm
# grid makes Magic refine its internal grid, so the scale is measured here.
box 0 0 0 0
box 0um 0um 1um 1um
set per_um [lindex [box values] 2]
proc grid {value} { return [expr {round($value * $::per_um)}] }
proc um {value} { return [expr {double($value) / $::per_um}] }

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
    foreach port [dict get $ports $block] {
        box 0 0 0 0
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        if {$x1 == $x2 && $y1 == $y2} {
            error "quaspad_$block has no label $port"
        }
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

# via stacks, centred on x y; Magic's contact area holds the cut and its border
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# The metal2 pad is no wider than a block pin and runs along it (direction
# v or h), to give the via its wider enclosure on two opposite edges.
proc via2_at {x y {direction v}} {
    if {$direction eq "v"} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
    } else {
        rect metal2 [expr {$x - 0.23}] [expr {$y - 0.14}] [expr {$x + 0.23}] [expr {$y + 0.14}]
    }
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3_at {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# Each signal runs from its pin to its own metal4 track in the gap between two
# rows, either on metal2 straight off a pin that faces the gap, or on metal3
# from a via on a pin that faces away from it, over its own block.
proc via_stack {x y} {
    via2_at $x $y
    via3_at $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc to_track {block net track_y riser} {
    set x [pin_x $block $net]
    lassign [pin $block $net] x1 y1 x2 y2
    if {$riser eq "metal2"} {
        set y [expr {$track_y > $y2 ? $y1 : $y2}]
        rect metal2 $x1 [expr {min($y, $track_y)}] $x2 [expr {max($y, $track_y)}]
    } else {
        set y [expr {$track_y > $y2 ? $y2 - 0.25 : $y1 + 0.25}]
        set direction [expr {$x2 - $x1 > $y2 - $y1 ? "h" : "v"}]
        if {$direction eq "h"} {
            set y [expr {($y1 + $y2) / 2}]
        }
        via2_at $x $y $direction
        vertical metal3 $x $y $track_y
    }
    via_stack $x $track_y
    return $x
}
proc join_pins {net lower_block lower_riser upper_block upper_riser track_y} {
    set x_low [to_track $lower_block $net $track_y $lower_riser]
    set x_high [to_track $upper_block $net $track_y $upper_riser]
    horizontal metal4 $track_y $x_low $x_high
    box [grid [expr {$x_high - 0.2}]] [grid [expr {$track_y - 0.2}]] [grid [expr {$x_high + 0.2}]] [grid [expr {$track_y + 0.2}]]
    label $net c metal4
}

set track_y [expr {$row_top + 1.0}]
foreach {net block riser} {quench_n pullup metal3 rearm reset metal2 detect sense metal2 busy shifter metal3 out shifter metal3} {
    join_pins $net $block $riser control metal2 $track_y
    set track_of($net) $track_y
    set track_y [expr {$track_y + $track_pitch}]
}

# The sense's blanking input taps the rearm track between the reset and the control.
set x [to_track sense rearm $track_of(rearm) metal2]
horizontal metal4 $track_of(rearm) [pin_x reset rearm] $x
set track_y [expr {[top_of control] + 1.0}]
foreach net $upper_tracks {
    join_pins $net control metal2 timer metal2 $track_y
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
