# quaspad_sense: threshold sense stage, drawn in internal units (5 nm)

# device sizes in um, as in the circuit file (blank_w is one finger)
set clamp_w 4
set clamp_l 0.9
set load_w 0.84
set load_l 0.5
set native_w 2.2
set native_l 1
set switch_w 4
set switch_l 0.5
set th0p_w 0.42
set th0p_l 0.15
set th0n_w 0.42
set th0n_l 0.15
set outp_w 5
set outp_l 0.5
set outn_w 2.5
set outn_l 0.5
set blank_w 4
set blank_fingers 4
set blank_l 0.5
set blank_inv_p_w 4
set blank_inv_p_l 0.5
set blank_inv_n_w 2
set blank_inv_n_l 0.5
set dummy_w 5
set dummy_l 0.5

load quaspad_sense -force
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

# Half a size in um, in internal units.
proc half {size} {
    return [expr {round($size * 100)}]
}

# Metal1 half width of a generated gate contact strip.
proc gate_half {l} {
    return [expr {max([half $l] - 4, 29)}]
}

# Via1 with its lower left at x0 y0, metal1 clear of it by 6 in x and metal2 by 6 in y.
proc via_up {x0 y0} {
    paint_box metal1 [expr {$x0 - 6}] $y0 [expr {$x0 + 58}] [expr {$y0 + 52}]
    paint_box via1 $x0 $y0 [expr {$x0 + 52}] [expr {$y0 + 52}]
    paint_box metal2 [expr {$x0 - 4}] [expr {$y0 - 6}] [expr {$x0 + 56}] [expr {$y0 + 58}]
}

set rail 96
set anode_bottom 370
set anode_top 430

# Generated NMOS with the gate contact on top have their pads at y - 31 +- W
# and the gate strip 32 above the pads; PMOS with the gate contact below have
# their pads at y + 36 +- W and the gate strip 41 below.
set cW [half $clamp_w]
set cL [half $clamp_l]
set nW [half $native_w]
set nL [half $native_l]
set sW [half $switch_w]
set sL [half $switch_l]
set lW [half $load_w]
set lL [half $load_l]
set pW [half $outp_w]
set pL [half $outp_l]
set oW [half $outn_w]
set oL [half $outn_l]
set tpW [half $th0p_w]
set tpL [half $th0p_l]
set tnW [half $th0n_w]
set tnL [half $th0n_l]
set bW [half $blank_w]
set bL [half $blank_l]
set ipW [half $blank_inv_p_w]
set ipL [half $blank_inv_p_l]
set inW [half $blank_inv_n_w]
set inL [half $blank_inv_n_l]
set dW [half $dummy_w]
set dL [half $dummy_l]

# columns: dummy with the blanking inverter's NMOS above it, clamp, blanking
# PMOS pair, legs 0 1 3 4 2, output, th0
# The dummy sits where the anode strip enters, and the blanking inverter and
# PMOS stay beside it, so rearm_n never meets the input or first wiring. The
# PMOS pair's well keeps 1 um from the NMOS on either side.
set dummy_x [expr {$dL + 240}]
set clamp_x [expr {$dummy_x + $dL + $cL + 500}]
set vdd_x [expr {$dummy_x + $dL + 220}]
set blank_inv_p_x [expr {$dummy_x + $dL + $ipL + 621}]
set finger_pitch [expr {2 * $bL + 58}]
set blank_half [expr {$bL + 163 + ($blank_fingers - 1) * ($bL + 29)}]
set blank_x [expr {$blank_inv_p_x + $ipL + 163 + $blank_half}]
set pitch [expr {2 * max($cL, $nL, $sL) + 440}]
set legs {0 1 3 4 2}
foreach leg $legs position {0 1 2 3 4} {
    set leg_x($leg) [expr {$blank_x + $blank_half + 295 + $nL + 163 + $position * $pitch}]
}
# The output PMOS comes down beside the legs' top, and its well's diffusion
# keeps 0.76 um from leg 2's guard ring (diff/tap.20).
set out_x [expr {$leg_x(2) + $pitch / 2 + $pL + 330}]
# The thin th0 inverter sits 0.825 um clear of any thick diffusion.
set th0_x [expr {$out_x + $oL + 192 + 205 + $tpL + 196}]
set width [expr {$th0_x + $tpL + 396}]

# rows: clamp and switches on the vss rail, natives and the output NMOS above,
# PMOS near vq
set pad_top [expr {198 + 2 * max($cW, $sW)}]
set gate_bottom [expr {$pad_top + 32}]
set switch_y [expr {$pad_top + 31 - $sW}]
set clamp_y [expr {$pad_top + 31 - $cW}]
set native_y [expr {$pad_top + 193 + 160 + $nW + 162}]
set native_bottom [expr {$native_y - 31 - $nW}]
set native_top [expr {$native_y - 31 + $nW}]
set input_bottom [expr {$native_top + 32}]
set first_bottom [expr {$input_bottom + 146}]
set well_bottom [expr {$native_y + $nW + 162 + 200}]
set load_y [expr {$well_bottom + $lW + 262}]
# The output inverter hangs from the switch row, not from the legs, so the
# 2.2 um legs leave the block's height as it was.
set outn_y [expr {$pad_top + 235 + $oW}]
set outp_y [expr {$outn_y + $oW + 624 + $pW}]
set th0n_y [expr {$tnW + 179}]
set th0p_y [expr {$th0n_y + $tnW + 226 + $tpW + 184}]
set vq_bottom [expr {max($outp_y + $pW, $load_y + $lW) + 36 + 108}]
set vdd_bottom [expr {$vq_bottom + $rail + 40}]
set height [expr {$vdd_bottom + $rail}]

# The dummy's pads start 2 um under the switch pads' top, clear above the anode
# strip, and the blanking NMOS abuts it, so their guard rings merge.
set dummy_y [expr {$pad_top + 31 - 400 + $dW}]
set blank_inv_n_y [expr {$dummy_y + $dW + $inW + 324}]
# The pair stays where a 3 um output PMOS put it, so the rearm and rearm_n
# wiring under it keeps its spacing; its sources reach up to the vq rail.
set pair_top [expr {min($vq_bottom, $well_bottom + 1006)}]
set blank_inv_p_y [expr {$pair_top - $ipW - 144}]
set blank_y [expr {$pair_top - $bW - 144}]

# devices
place_device sense_clamp sky130_fd_pr__nfet_05v0_nvt $clamp_x $clamp_y \
    w $clamp_w l $clamp_l nf 1 guard 1 topc 1 botc 0 viagb 100
foreach leg $legs {
    place_device sense_native$leg sky130_fd_pr__nfet_05v0_nvt $leg_x($leg) $native_y \
        w $native_w l $native_l nf 1 guard 1 topc 1 botc 0
    place_device sense_switch$leg sky130_fd_pr__nfet_g5v0d10v5 $leg_x($leg) $switch_y \
        w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 0 viagb 100
}
set load_x $leg_x(1)
place_device sense_dummy sky130_fd_pr__nfet_g5v0d10v5 $dummy_x $dummy_y \
    w $dummy_w l $dummy_l nf 1 guard 1 topc 1 botc 0 viagb 100
place_device sense_blank_inv_n sky130_fd_pr__nfet_g5v0d10v5 $dummy_x $blank_inv_n_y \
    w $blank_inv_n_w l $blank_inv_n_l nf 1 guard 1 topc 1 botc 0 viagb 100
place_device sense_blank_inv_p sky130_fd_pr__pfet_g5v0d10v5 $blank_inv_p_x $blank_inv_p_y \
    w $blank_inv_p_w l $blank_inv_p_l nf 1 guard 1 topc 0 botc 1 viagt 100
place_device sense_blank sky130_fd_pr__pfet_g5v0d10v5 $blank_x $blank_y \
    w $blank_w l $blank_l nf $blank_fingers guard 1 topc 0 botc 1 viagt 100
place_device sense_load sky130_fd_pr__pfet_g5v0d10v5 $load_x $load_y \
    w $load_w l $load_l nf 1 guard 1 topc 0 botc 1 viagt 100
place_device sense_outn sky130_fd_pr__nfet_g5v0d10v5 $out_x $outn_y \
    w $outn_w l $outn_l nf 1 guard 1 topc 1 botc 0 viagb 100
place_device sense_outp sky130_fd_pr__pfet_g5v0d10v5 $out_x $outp_y \
    w $outp_w l $outp_l nf 1 guard 1 topc 0 botc 1 viagt 100
place_device sense_th0n sky130_fd_pr__nfet_01v8 $th0_x $th0n_y \
    w $th0n_w l $th0n_l nf 1 guard 1 topc 1 botc 0 viagb 100
place_device sense_th0p sky130_fd_pr__pfet_01v8 $th0_x $th0p_y \
    w $th0p_w l $th0p_l nf 1 guard 1 topc 0 botc 1 viagt 100

# supply rails
paint_box metal1 0 0 $width $rail
paint_box metal1 0 $vq_bottom $width [expr {$vq_bottom + $rail}]
paint_box metal1 0 $vdd_bottom $width $height

# clamp: drain to the anode pin, guard to vss, source up to the input bus
# The drain pad must reach the anode strip at 1.85 to 2.15 um, so a clamp
# under 1.25 um wide needs the strip moved in every anode-side block.
set x $clamp_x
set y [expr {$clamp_y - 31 - $cW}]
paint_box metal1 [expr {$x - $cL - 55}] [expr {$anode_bottom - 10}] [expr {$x - $cL - 3}] [expr {$anode_top + 10}]
paint_box via1 [expr {$x - $cL - 55}] [expr {$anode_bottom + 4}] [expr {$x - $cL - 3}] [expr {$anode_top - 4}]
paint_box metal2 0 $anode_bottom [expr {$x - $cL + 3}] $anode_top
paint_box metal1 [expr {$x - $cL - 158}] 0 [expr {$x - $cL - 100}] [expr {$y - 108}]
paint_box metal1 [expr {$x + $cL + 6}] [expr {$pad_top - 76}] [expr {$x + $cL + 74}] $pad_top
via_up [expr {$x + $cL + 16}] [expr {$pad_top - 60}]
paint_box metal2 [expr {$x + $cL + 12}] [expr {$pad_top - 66}] [expr {$x + $cL + 72}] [expr {$input_bottom + 58}]
paint_box metal1 [expr {$x + $cL + 6}] $input_bottom [expr {$x + $cL + 78}] [expr {$input_bottom + 58}]
via_up [expr {$x + $cL + 16}] $input_bottom

# legs: switch source to vss, switch drain up to the native source
foreach leg $legs {
    set x $leg_x($leg)
    paint_box metal1 [expr {$x - $sL - 52}] 0 [expr {$x - $sL - 6}] [expr {$pad_top - 2 * $sW}]
    paint_box metal1 [expr {$x + $sL + 6}] [expr {$pad_top - 76}] [expr {$x + $sL + 74}] $pad_top
    via_up [expr {$x + $sL + 16}] [expr {$pad_top - 60}]
    paint_box metal1 [expr {$x + $nL + 6}] $native_bottom [expr {$x + $nL + 74}] [expr {$native_bottom + 84}]
    via_up [expr {$x + $nL + 16}] [expr {$native_bottom + 16}]
    paint_box metal2 [expr {$x + min($sL, $nL) + 12}] [expr {$pad_top - 66}] [expr {$x + max($sL, $nL) + 72}] [expr {$pad_top - 2}]
    paint_box metal2 [expr {$x + $nL + 12}] [expr {$pad_top - 66}] [expr {$x + $nL + 72}] [expr {$native_bottom + 74}]
    paint_box metal1 [expr {$x - $nL - 74}] [expr {$native_top - 84}] [expr {$x - $nL - 6}] $native_top
    via_up [expr {$x - $nL - 68}] [expr {$native_top - 68}]
    paint_box metal2 [expr {$x - $nL - 72}] [expr {$native_top - 74}] [expr {$x - $nL - 12}] [expr {$first_bottom + 64}]
}

# First runs 0.5 um above the input bus to keep their coupling small.
paint_box metal2 [expr {$blank_x + $blank_half - 30}] $first_bottom [expr {$out_x + 32}] [expr {$first_bottom + 64}]
paint_box metal1 [expr {$clamp_x + $cL + 6}] $input_bottom [expr {$leg_x(2) + [gate_half $native_l]}] [expr {$input_bottom + 46}]

# switch gates: 0 and 1 with the clamp on vdd, 3 and 4 on th1, 2 on th0_n
set gate_top [expr {$gate_bottom + 46}]
paint_box metal1 [expr {$vdd_x - 4}] $gate_bottom [expr {$leg_x(1) + [gate_half $switch_l]}] $gate_top
paint_box metal1 [expr {$leg_x(3) - [gate_half $switch_l]}] $gate_bottom [expr {$leg_x(4) + [gate_half $switch_l]}] $gate_top

# vdd down from the top rail beside the clamp, th1 up from the bottom edge
set x [expr {$vdd_x - 2}]
paint_box metal1 $x $gate_bottom [expr {$x + 64}] [expr {$gate_bottom + 58}]
paint_box via1 [expr {$x + 6}] $gate_bottom [expr {$x + 58}] [expr {$gate_bottom + 52}]
paint_box metal2 [expr {$x + 2}] [expr {$gate_bottom - 6}] [expr {$x + 62}] $height
paint_box via1 [expr {$x + 6}] [expr {$vdd_bottom + 22}] [expr {$x + 58}] [expr {$vdd_bottom + 74}]
via_up [expr {$leg_x(3) - 26}] $gate_bottom
paint_box metal2 [expr {$leg_x(3) - 30}] 0 [expr {$leg_x(3) + 30}] [expr {$gate_bottom + 58}]

# dummy: both pads up from the anode strip
# The pads start above the strip, and metal1 down to it would meet the guard
# bar below them, so metal2 rises from the strip to a via on each pad.
set x $dummy_x
set pad_bottom [expr {$dummy_y - 31 - $dW}]
foreach side {-1 1} {
    set pad [expr {$x + $side * ($dL + 29)}]
    paint_box metal2 [expr {$pad - 30}] $anode_bottom [expr {$pad + 30}] [expr {$pad_bottom + 118}]
    paint_box metal1 [expr {$pad - 26}] [expr {$pad_bottom + 44}] [expr {$pad + 26}] [expr {$pad_bottom + 128}]
    paint_box via1 [expr {$pad - 26}] [expr {$pad_bottom + 60}] [expr {$pad + 26}] [expr {$pad_bottom + 112}]
}

# The blanking NMOS source reaches vss through its guard bar and a strip down
# the left edge, which crosses under the anode pin and nothing else.
set nmos_pad_bottom [expr {$blank_inv_n_y - 31 - $inW}]
set guard_bottom [expr {$blank_inv_n_y - $inW - 185}]
paint_box metal1 [expr {$x - $inL - 52}] $guard_bottom [expr {$x - $inL - 6}] $nmos_pad_bottom
paint_box metal1 0 $guard_bottom $x [expr {$guard_bottom + 46}]
paint_box metal1 0 0 46 [expr {$guard_bottom + 46}]

# rearm_n from the blanking NMOS drain down to the dummy gate
set dummy_gate [expr {$dummy_y - 31 + $dW + 32}]
via_up [expr {$x - 26}] $dummy_gate
via_up [expr {$x + $inL + 3}] [expr {$nmos_pad_bottom + 8}]
paint_box metal2 [expr {$x - 30}] [expr {$dummy_gate - 6}] [expr {$x + $inL + 59}] [expr {$dummy_gate + 58}]
paint_box metal2 [expr {$x + $inL - 1}] [expr {$dummy_gate - 6}] [expr {$x + $inL + 59}] [expr {$nmos_pad_bottom + 66}]

# rearm from the top edge to both blanking gates
set nmos_gate [expr {$nmos_pad_bottom + 2 * $inW + 32}]
set pmos_gate [expr {$blank_inv_p_y - $ipW - 51}]
set pmos_pad_bottom [expr {$blank_inv_p_y + 36 - $ipW}]
set rearm_x [expr {$blank_inv_p_x - $ipL - 126}]
via_up [expr {$x - 26}] $nmos_gate
paint_box metal2 [expr {$x - 30}] [expr {$nmos_gate - 6}] [expr {$x + 30}] $height
paint_box metal1 [expr {$x - 46}] $nmos_gate [expr {$rearm_x + 46}] [expr {$nmos_gate + 46}]
paint_box metal1 $rearm_x $pmos_gate [expr {$rearm_x + 46}] [expr {$nmos_gate + 46}]
paint_box metal1 $rearm_x $pmos_gate [expr {$blank_inv_p_x + 46}] [expr {$pmos_gate + 46}]

# rearm_n along the bottom of the PMOS pair, under their gate contacts
set lane [expr {$pmos_gate - 96}]
set gates [expr {$blank_y - $bW - 51}]
set finger [expr {($blank_fingers - 1) * $finger_pitch / 2}]
paint_box metal1 [expr {$dummy_x + $inL + 6}] $lane [expr {$blank_x - $finger}] [expr {$lane + 46}]
paint_box metal1 [expr {$blank_x - $finger - 46}] $lane [expr {$blank_x - $finger}] [expr {$gates + 46}]
paint_box metal1 [expr {$blank_x - $finger - 46}] $gates [expr {$blank_x + $finger + 46}] [expr {$gates + 46}]

# The pair's guard bars are joined to the vq rail above them.
paint_box metal1 [expr {$blank_inv_p_x - $ipL - 163}] [expr {$blank_y + $bW + 144}] [expr {$blank_x + $blank_half + 163}] $vq_bottom

# blanking inverter PMOS: source up to vq, drain down to the rearm_n lane
set x $blank_inv_p_x
paint_box metal1 [expr {$x - $ipL - 52}] [expr {$pmos_pad_bottom + 2 * $ipW}] [expr {$x - $ipL - 6}] $vq_bottom
paint_box metal1 [expr {$x + $ipL + 6}] $pmos_pad_bottom [expr {$x + $ipL + 76}] [expr {$pmos_pad_bottom + 60}]
paint_box metal1 [expr {$x + $ipL + 30}] $lane [expr {$x + $ipL + 76}] [expr {$pmos_pad_bottom + 60}]

# blanking PMOS: sources up to vq, drains out sideways to the first bus
# The drains are tapped at the foot of their pads, which keeps the drop to
# the first bus short.
set x $blank_x
set source_top [expr {$blank_y + 36 + $bW}]
set drain_via [expr {$blank_y + 36 - $bW + 8}]
set drains {}
for {set pad 0} {$pad <= $blank_fingers} {incr pad} {
    set pad_x [expr {$x + round(($pad - $blank_fingers / 2.0) * $finger_pitch)}]
    if {$pad % 2 == 0} {
        paint_box metal1 [expr {$pad_x - 23}] $source_top [expr {$pad_x + 23}] $vq_bottom
    } else {
        via_up [expr {$pad_x - 26}] $drain_via
        lappend drains $pad_x
    }
}
paint_box metal2 [expr {[lindex $drains 0] - 30}] [expr {$drain_via - 6}] [expr {$x + $blank_half + 30}] [expr {$drain_via + 58}]
paint_box metal2 [expr {$x + $blank_half - 30}] $first_bottom [expr {$x + $blank_half + 30}] [expr {$drain_via + 58}]

# load PMOS: gate down to the input bus, drain down to the first bus
set x $load_x
set y [expr {$load_y + 36 - $lW}]
paint_box metal1 [expr {$x - [gate_half $load_l]}] $input_bottom [expr {$x + [gate_half $load_l]}] [expr {$y - 41}]
paint_box metal1 [expr {$x - $lL - 52}] [expr {$y + 2 * $lW}] [expr {$x - $lL - 6}] $vq_bottom
paint_box metal1 [expr {$x + $lL + 6}] $y [expr {$x + $lL + 74}] [expr {$y + 76}]
via_up [expr {$x + $lL + 16}] [expr {$y + 8}]
paint_box metal2 [expr {$x + $lL + 12}] $first_bottom [expr {$x + $lL + 72}] [expr {$y + 66}]

# output inverter, detect out through the top edge
set x $out_x
set outn_top [expr {$outn_y - 31 + $oW}]
set outp_bottom [expr {$outp_y + 36 - $pW}]
set link [expr {min([gate_half $outn_l], [gate_half $outp_l])}]
paint_box metal1 [expr {$x - $oL - 52}] 0 [expr {$x - $oL - 6}] [expr {$outn_top - 2 * $oW}]
paint_box metal1 [expr {$x - $pL - 52}] [expr {$outp_bottom + 2 * $pW}] [expr {$x - $pL - 6}] $vq_bottom
paint_box metal1 [expr {$x - $link}] [expr {$outn_top + 32}] [expr {$x + $link}] [expr {$outp_bottom - 41}]
via_up [expr {$x - 26}] [expr {$first_bottom + 6}]
paint_box metal1 [expr {$x + $oL + 6}] [expr {$outn_top - 76}] [expr {$x + $oL + 74}] $outn_top
via_up [expr {$x + $oL + 16}] [expr {$outn_top - 60}]
paint_box metal1 [expr {$x + $pL + 6}] $outp_bottom [expr {$x + $pL + 74}] [expr {$outp_bottom + 76}]
via_up [expr {$x + $pL + 16}] [expr {$outp_bottom + 8}]
set detect_x0 [expr {$x + min($oL, $pL) + 12}]
set detect_x1 [expr {$x + max($oL, $pL) + 72}]
paint_box metal2 $detect_x0 [expr {$outn_top - 66}] $detect_x1 $height

# th0 inverter, drawn with its drains on the left
set x $th0_x
set th0n_bottom [expr {$th0n_y - 31 - $tnW}]
set th0p_bottom [expr {$th0p_y + 36 - $tpW}]
set tL [expr {max($tnL, $tpL)}]
set via_right [expr {min($x - 68, $x - $tL - 16)}]
set link [expr {min([gate_half $th0n_l], [gate_half $th0p_l])}]

# sources, gates and the th0 pin
paint_box metal1 [expr {$x + $tnL + 6}] 0 [expr {$x + $tnL + 52}] $th0n_bottom
paint_box metal1 [expr {$x + $tpL + 6}] [expr {$th0p_bottom + 2 * $tpW}] [expr {$x + $tpL + 52}] [expr {$th0p_bottom + 2 * $tpW + 72}]
paint_box metal1 [expr {$x - $link}] [expr {$th0n_bottom + 2 * $tnW + 32}] [expr {$x + $link}] [expr {$th0p_bottom - 41}]
set pin_bottom [expr {($th0n_bottom + 2 * $tnW + $th0p_bottom) / 2 - 32}]
paint_box via1 [expr {$x - 26}] [expr {$pin_bottom + 6}] [expr {$x + 26}] [expr {$pin_bottom + 58}]
paint_box metal2 [expr {$x - 32}] $pin_bottom $width [expr {$pin_bottom + 64}]

# drains
set low [expr {$th0n_bottom + $tnW - 26}]
set high [expr {$th0p_bottom + $tpW - 26}]
paint_box metal1 [expr {$via_right - 58}] $th0n_bottom [expr {$x - $tnL - 6}] [expr {$th0n_bottom + 2 * $tnW}]
paint_box via1 [expr {$via_right - 52}] $low $via_right [expr {$low + 52}]
paint_box metal1 [expr {$via_right - 58}] $th0p_bottom [expr {$x - $tpL - 6}] [expr {$th0p_bottom + 2 * $tpW}]
paint_box via1 [expr {$via_right - 52}] $high $via_right [expr {$high + 52}]
paint_box metal2 [expr {$via_right - 56}] [expr {$low - 6}] [expr {$via_right + 4}] [expr {$high + 58}]

# th0 PMOS source and well up to vdd
set guard [expr {$th0p_bottom + 2 * $tpW + 72}]
set riser [expr {$x + $tpL + 80}]
paint_box metal1 [expr {$riser - 6}] $guard [expr {$riser + 58}] [expr {$guard + 58}]
paint_box via1 $riser $guard [expr {$riser + 52}] [expr {$guard + 52}]
paint_box metal2 [expr {$riser - 2}] [expr {$guard - 6}] [expr {$riser + 54}] $height
paint_box via1 $riser [expr {$vdd_bottom + 22}] [expr {$riser + 52}] [expr {$vdd_bottom + 74}]

# th0_n back to switch 2 under the output stage
via_up [expr {$leg_x(2) - 26}] $gate_bottom
paint_box metal2 [expr {$leg_x(2) - 30}] [expr {$low - 6}] [expr {$leg_x(2) + 30}] [expr {$gate_bottom + 58}]
paint_box metal2 [expr {$leg_x(2) - 30}] [expr {$low - 6}] [expr {$via_right + 4}] [expr {$low + 58}]

# ports
box 0 $anode_bottom [expr {$clamp_x - $cL + 3}] $anode_top
label anode c metal2
port make
box $detect_x0 [expr {$height - $rail}] $detect_x1 $height
label detect c metal2
port make
box [expr {$dummy_x - 30}] [expr {$height - $rail}] [expr {$dummy_x + 30}] $height
label rearm c metal2
port make
box [expr {$th0_x - 32}] $pin_bottom $width [expr {$pin_bottom + 64}]
label th0 c metal2
port make
box [expr {$leg_x(3) - 30}] 0 [expr {$leg_x(3) + 30}] $rail
label th1 c metal2
port make
box 0 $vq_bottom $width [expr {$vq_bottom + $rail}]
label vq c metal1
port make
box 0 $vdd_bottom $width $height
label vdd c metal1
port make
box 0 0 $width $rail
label vss c metal1
port make

save quaspad_sense
gds write quaspad_sense.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
