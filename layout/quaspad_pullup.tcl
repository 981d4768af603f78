# quaspad_pullup: active quench switch, drawn in internal units (5 nm)

load quaspad_pullup -force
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

set width 1180
set height 1396
set x 590
set y 700

# Both fingers share the middle diffusion as drain, so the anode sees one
# drain area. Gate contacts only at the bottom to leave the top to vq.
place_device pullup_switch sky130_fd_pr__pfet_g5v0d10v5 $x $y \
    w 4.2 l 0.5 nf 2 guard 1 topc 0 botc 1 viagt 100

# vq rail
box 0 [expr {$height - 96}] $width $height
paint metal1

# sources and well tap up to vq
foreach side {-1 1} {
    box [expr {$x + $side * 158 - 23}] [expr {$y + 456}] [expr {$x + $side * 158 + 23}] [expr {$height - 96}]
    paint metal1
}

# gates joined and down to the quench_n pin
box [expr {$x - 125}] [expr {$y - 477}] [expr {$x + 125}] [expr {$y - 425}]
paint metal1
box [expr {$x - 26}] [expr {$y - 477}] [expr {$x + 26}] [expr {$y - 425}]
paint via1
box [expr {$x - 30}] 0 [expr {$x + 30}] [expr {$y - 419}]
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
box [expr {$x - 30}] 0 [expr {$x + 30}] [expr {$y - 419}]
label quench_n c metal2
port make
box 0 [expr {$height - 96}] $width $height
label vq c metal1
port make

save quaspad_pullup
gds write quaspad_pullup.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
