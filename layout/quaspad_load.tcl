# quaspad_load: passive quench load, drawn in internal units (5 nm)

load quaspad_load -force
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

set width 960
set height 816
set x 480
set y 431

place_device load_device sky130_fd_pr__nfet_g5v0d10v5 $x $y \
    w 0.42 l 2 nf 1 guard 1 topc 1 botc 0 viagb 100

# supply rails
box 0 0 $width 96
paint metal1
box 0 [expr {$height - 96}] $width $height
paint metal1

# source and guard down to vss
box [expr {$x - 252}] 0 [expr {$x - 206}] [expr {$y - 73}]
paint metal1

# gate up to vdd
box [expr {$x - 50}] [expr {$y + 43}] [expr {$x + 50}] [expr {$height - 96}]
paint metal1

# drain to the anode strip
box [expr {$x + 203}] [expr {$y - 73}] [expr {$x + 255}] [expr {$y + 11}]
paint metal1
box [expr {$x + 203}] 374 [expr {$x + 255}] 426
paint via1
box 0 370 $width 430
paint metal2

# ports
box 0 370 $width 430
label anode c metal2
port make
box 0 [expr {$height - 96}] $width $height
label vdd c metal1
port make
box 0 0 $width 96
label vss c metal1
port make

save quaspad_load
gds write quaspad_load.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
