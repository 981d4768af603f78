# quaspad_shifter: busy level shifter, drawn in internal units (5 nm)

load quaspad_shifter -force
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

proc paint_box {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# The input PMOS is 3 um wide, so its gate drive of only vdd still pulls
# busy_n up quickly; the block grows 2 um in height for it.
set input_w 3
set input_hw [expr {round($input_w * 100)}]
set input_y [expr {693 + $input_hw + 167}]
set width 1850
set height [expr {$input_y + $input_hw + 167 + 95}]
set thick 508
set thin 1430
set signal 556

# thick input inverter
place_device shifter_inputn sky130_fd_pr__nfet_g5v0d10v5 $thick 271 \
    w 0.42 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100
place_device shifter_inputp sky130_fd_pr__pfet_g5v0d10v5 $thick $input_y \
    w $input_w l 0.5 nf 1 guard 1 topc 0 botc 1 viagt 100

# thin output inverter
place_device shifter_outn sky130_fd_pr__nfet_01v8 $thin 229 \
    w 0.5 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
place_device shifter_outp sky130_fd_pr__pfet_01v8 $thin 1030 \
    w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100

# supply rails
paint_box metal1 0 0 $width 96
paint_box metal1 0 [expr {$height - 96}] $width $height

# sources and guards to the rails
paint_box metal1 [expr {$thick - 102}] 0 [expr {$thick - 56}] 198
paint_box metal1 [expr {$thick - 102}] [expr {$input_y + $input_hw + 36}] [expr {$thick - 56}] [expr {$height - 96}]
paint_box metal1 [expr {$thin - 67}] 0 [expr {$thin - 21}] 148
paint_box metal1 [expr {$thin - 67}] 1166 [expr {$thin - 21}] [expr {$height - 96}]

# gates joined, with a via to metal2 for the input
paint_box metal1 [expr {$thick - 46}] 314 [expr {$thick + 46}] [expr {$input_y - $input_hw - 5}]
paint_box via1 [expr {$thick - 26}] [expr {$signal + 4}] [expr {$thick + 26}] [expr {$signal + 56}]
paint_box metal1 [expr {$thin - 29}] 280 [expr {$thin + 29}] 925
paint_box via1 [expr {$thin - 26}] [expr {$signal + 4}] [expr {$thin + 26}] [expr {$signal + 56}]

# Drain vias sit to the right of the pads, clear of the gate's metal2.
paint_box metal1 [expr {$thick + 56}] 198 [expr {$thick + 124}] 282
paint_box via1 [expr {$thick + 66}] 214 [expr {$thick + 118}] 266
set pad_bottom [expr {$input_y - $input_hw + 36}]
paint_box metal1 [expr {$thick + 56}] $pad_bottom [expr {$thick + 124}] [expr {$input_y + $input_hw + 36}]
paint_box via1 [expr {$thick + 66}] [expr {$pad_bottom + 24}] [expr {$thick + 118}] [expr {$pad_bottom + 76}]
paint_box metal2 [expr {$thick + 62}] 208 [expr {$thick + 122}] [expr {$pad_bottom + 82}]
paint_box metal1 [expr {$thin + 21}] 148 [expr {$thin + 122}] 248
paint_box via1 [expr {$thin + 66}] 172 [expr {$thin + 118}] 224
paint_box metal1 [expr {$thin + 21}] 966 [expr {$thin + 122}] 1166
paint_box via1 [expr {$thin + 66}] 1000 [expr {$thin + 118}] 1052
paint_box metal2 [expr {$thin + 62}] 166 [expr {$thin + 122}] 1058

# busy in, busy_n across, out
paint_box metal2 0 $signal [expr {$thick + 32}] [expr {$signal + 60}]
paint_box metal2 [expr {$thick + 62}] $signal [expr {$thin + 32}] [expr {$signal + 60}]
paint_box metal2 [expr {$thin + 62}] $signal $width [expr {$signal + 60}]

# ports
box 0 $signal [expr {$thick + 32}] [expr {$signal + 60}]
label busy c metal2
port make
box [expr {$thin + 62}] $signal $width [expr {$signal + 60}]
label out c metal2
port make
box 0 [expr {$height - 96}] $width $height
label vdd c metal1
port make
box 0 0 $width 96
label vss c metal1
port make

save quaspad_shifter
gds write quaspad_shifter.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
