# quaspad_reset: active reset switch, drawn in internal units (5 nm)

load quaspad_reset -force
set saved_units [lindex [units] 0]
set saved_snap [snap]
units internal
snap internal

# Places a kit device with the centre of its fixed box at x y.
proc place_device {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    lassign [instance list abutment $name] x0 y0 x1 y1
    select cell $name
    move e [expr {$x - ($x0 + $x1) / 2}]
    move n [expr {$y - ($y0 + $y1) / 2}]
    select clear
}

set width 640
set height 1860
set x 320
set y 960

# Two 7 um fingers on one drain. The guard ring's metal1 strip sits on the vss
# rail, the outer sources drop to it and the gate pads join above the drain.
place_device reset_switch sky130_fd_pr__nfet_g5v0d10v5 $x $y \
    w 7 l 0.5 nf 2 guard 1 topc 1 botc 0 viagb 100

# vss rail and both sources
box 0 0 $width 96
paint metal1
foreach side {-1 1} {
    box [expr {$x + $side * 158 - 23}] 0 [expr {$x + $side * 158 + 23}] [expr {$y - 719}]
    paint metal1
}

# gate pads joined, up to the rearm pin
box [expr {$x - 125}] [expr {$y + 701}] [expr {$x + 125}] [expr {$y + 747}]
paint metal1
box [expr {$x - 40}] [expr {$y + 698}] [expr {$x + 40}] [expr {$y + 750}]
paint metal1
box [expr {$x - 26}] [expr {$y + 698}] [expr {$x + 26}] [expr {$y + 750}]
paint via1
box [expr {$x - 30}] [expr {$y + 692}] [expr {$x + 30}] $height
paint metal2

# drain to the anode strip
box [expr {$x - 26}] 360 [expr {$x + 26}] 440
paint metal1
box [expr {$x - 26}] 374 [expr {$x + 26}] 426
paint via1
box 0 370 $width 430
paint metal2

# ports
box 0 370 $width 430
label anode c metal2
port make
box [expr {$x - 30}] [expr {$y + 692}] [expr {$x + 30}] $height
label rearm c metal2
port make
box 0 0 $width 96
label vss c metal1
port make

save quaspad_reset
gds write quaspad_reset.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
