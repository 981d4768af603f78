# quaspad hold-off timer: resistor rows, MIM array, comparator and switches

namespace eval timer {

# charging unit length in um, which the circuit file repeats
variable charge_length 35.3

variable parking 0
variable written
variable cell quaspad_timer
variable origin
variable strips
variable top_pads
variable bottom_pads
variable ring

# geometry helpers, in um on the 5 nm grid
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 riser and metal1 track, both 0.32 wide
proc riser {x y1 y2} { rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 }
proc track {y x1 x2} { rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}] }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Each device is generated in a scratch cell, written once and read back,
# and only then placed here, so that no cell is written after its parent has
# taken its timestamp. It is placed at its own parking spot and then moved,
# because Magic refuses a cell on an exact copy of itself.
proc place {device name x y args} {
    variable parking
    variable origin
    variable written
    variable cell
    load timer_scratch
    box 0 0 0 0
    magic::gencell sky130::$device timer_$name {*}$args
    select cell timer_$name
    set def [instance list celldef]
    if {![info exists written($def)]} {
        writeall force $def
        set file [open $def.mag]
        set written($def) [read $file]
        close $file
    }
    delete
    load $cell
    incr parking
    box [expr {$parking * 40000}] -400000 [expr {$parking * 40000}] -400000
    getcell $def
    identify timer_$name
    select cell timer_$name
    set area [select bbox]
    if {![catch {instance list abutment} abutment] && [llength $abutment] == 4} { set area $abutment }
    move e [expr {round($x * 200) - ([lindex $area 0] + [lindex $area 2]) / 2}]
    move n [expr {round($y * 200) - ([lindex $area 1] + [lindex $area 3]) / 2}]
    select clear
    set origin($name) [list $x $y $def]
}

# merged shapes of one layer of a placed device, in um of this cell
proc shapes {name layer} {
    variable origin
    variable written
    lassign $origin($name) ox oy def
    set rects {}
    set inside 0
    foreach line [split $written($def) \n] {
        if {[string match "<< * >>" $line]} { set inside [expr {[lindex $line 1] eq $layer}]; continue }
        if {$inside && [lindex $line 0] eq "rect"} { lappend rects [lrange $line 1 4] }
    }
    set groups {}
    foreach r $rects {
        set merged $r
        set rest {}
        foreach g $groups {
            lassign $g gx1 gy1 gx2 gy2
            lassign $merged mx1 my1 mx2 my2
            if {$gx1 <= $mx2 && $mx1 <= $gx2 && $gy1 <= $my2 && $my1 <= $gy2} {
                set merged [list [expr {min($gx1, $mx1)}] [expr {min($gy1, $my1)}] [expr {max($gx2, $mx2)}] [expr {max($gy2, $my2)}]]
            } else {
                lappend rest $g
            }
        }
        set groups [concat $rest [list $merged]]
    }
    set out {}
    foreach g [lsort -real -index 0 $groups] {
        lassign $g gx1 gy1 gx2 gy2
        lappend out [list [expr {$ox + $gx1 / 200.0}] [expr {$oy + $gy1 / 200.0}] [expr {$ox + $gx2 / 200.0}] [expr {$oy + $gy2 / 200.0}]]
    }
    return $out
}

# MOSFET with its diffusion centred on yband. Its metal1 is sorted into
# source and drain strips, gate pads above and below, and the guard-ring strip.
proc mos {name device x yband args} {
    variable origin
    variable strips
    variable top_pads
    variable bottom_pads
    variable ring
    place $device $name $x $yband {*}$args
    set found {}
    set pads {}
    set ring($name) {}
    foreach s [shapes $name metal1] {
        lassign $s x1 y1 x2 y2
        if {$x2 - $x1 > 1.0 && $y2 - $y1 < 0.3} {
            set ring($name) $s
        } elseif {$y2 - $y1 > $x2 - $x1} {
            lappend found $s
        } else {
            lappend pads $s
        }
    }
    set low [tcl::mathfunc::min {*}[lmap s $found {lindex $s 1}]]
    set high [tcl::mathfunc::max {*}[lmap s $found {lindex $s 3}]]
    set dy [grid [expr {$yband - ($low + $high) / 2.0}]]
    select cell timer_$name
    move n [expr {round($dy * 200)}]
    select clear
    lset origin($name) 1 [expr {[lindex $origin($name) 1] + $dy}]
    set shift [list 0 $dy 0 $dy]
    set strips($name) [lmap s $found {lmap v $s d $shift {expr {$v + $d}}}]
    set top_pads($name) {}
    set bottom_pads($name) {}
    foreach s $pads {
        set s [lmap v $s d $shift {expr {$v + $d}}]
        if {[lindex $s 1] > $yband} { lappend top_pads($name) $s } else { lappend bottom_pads($name) $s }
    }
    if {$ring($name) ne ""} { set ring($name) [lmap v $ring($name) d $shift {expr {$v + $d}}] }
}

proc strip {name index} { variable strips; return [lindex $strips($name) $index] }
proc centre {name index} { lassign [strip $name $index] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }

# Gate pads on one side joined by metal1, with a via at xvia; where the
# generator alternates the contacts, a poly bar on that side joins the fingers.
proc gate {name side xvia {bar 0}} {
    variable strips
    variable top_pads
    variable bottom_pads
    set pads [expr {$side eq "top" ? $top_pads($name) : $bottom_pads($name)}]
    set x1 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}] [expr {$xvia - 0.16}]]
    set x2 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 2}] [expr {$xvia + 0.16}]]
    set y1 [lindex $pads 0 1]
    set y2 [lindex $pads 0 3]
    rect metal1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 $xvia $y
    if {$bar} {
        set first [lindex $strips($name) 0]
        set last [lindex $strips($name) end]
        if {$side eq "top"} {
            rect poly [lindex $first 2] [expr {[lindex $first 3] + 0.1}] [lindex $last 0] [expr {$y2 + 0.05}]
        } else {
            rect poly [lindex $first 2] [expr {$y1 - 0.05}] [lindex $last 0] [expr {[lindex $first 1] - 0.1}]
        }
    }
    return $y
}

# strips joined by a metal2 line at height y
proc tier {name indices y} {
    set xs [lmap index $indices {centre $name $index}]
    foreach x $xs { via1 $x $y }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

# strips run straight to the guard-ring strip, and an outer strip can be
# shifted (shift -1 or 1) to clear the gate pad beside it
proc to_ring {name indices {shift 0}} {
    variable ring
    lassign $ring($name) rx1 ry1 rx2 ry2
    foreach index $indices {
        lassign [strip $name $index] x1 y1 x2 y2
        if {$shift < 0} { set x2 [expr {$x1 + 0.07}]; set x1 [expr {$x1 - 0.14}] }
        if {$shift > 0} { set x1 [expr {$x2 - 0.07}]; set x2 [expr {$x2 + 0.14}] }
        if {$ry2 < $y1} { rect metal1 $x1 $ry1 $x2 [expr {$y1 + ($shift != 0 ? 0.2 : 0.05)}] } \
        else { rect metal1 $x1 [expr {$y2 - ($shift != 0 ? 0.2 : 0.05)}] $x2 $ry2 }
    }
}
proc ring_to_rail {name rail_y} {
    variable ring
    lassign $ring($name) x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y1, $rail_y)}] $x2 [expr {max($y2, $rail_y)}]
}

# MIM unit with its capm centred on (cx, cy), sized width by height, and its
# bottom-plate contact strip on side e, w, n or s
proc mim {name cx cy width height side args} {
    array set turn {e 0 s 90 w 180 n 270}
    if {$side in {e w}} { set size [list w $width l $height] } else { set size [list w $height l $width] }
    place sky130_fd_pr__cap_mim_m3_1 $name 0 0 {*}$size {*}$args
    select cell timer_$name
    if {$turn($side) > 0} { clockwise $turn($side) }
    lassign [select bbox] x1 y1 x2 y2
    set x [expr {$side eq "w" ? $x2 / 200.0 - 0.2 - $width / 2.0 : $x1 / 200.0 + 0.2 + $width / 2.0}]
    set y [expr {$side eq "s" ? $y2 / 200.0 - 0.2 - $height / 2.0 : $y1 / 200.0 + 0.2 + $height / 2.0}]
    move e [expr {round(($cx - $x) * 200)}]
    move n [expr {round(($cy - $y) * 200)}]
    select clear
}

}

if {[cellname list exists timer_scratch] eq 0} { cellname create timer_scratch }
load quaspad_timer -force
set timer::saved_units [lindex [units] 0]
set timer::saved_snap [snap]
units internal
snap internal
namespace eval timer {

# floorplan heights
set nband 2.9
lassign {5.3 5.9 6.5 7.1} t0 t1 t2 t3
# The ramp has a track of its own, away from the hold and hold_b tracks and
# spaced off the comparator output below it.
set t4 8.2
set pband 10.2
set vdd_low 11.9
set vdd_high 12.7
set vss_line 13.3
set ramp_line 13.9
set exits 14.4
set row_centre 34.9
set ax 23.5
set ay 16.1
set right 94.6
set top_low 55.8
set top_high 56.6
set lo_n [expr {$nband - 0.55}]
set hi_n [expr {$nband + 0.55}]
set lo_p [expr {$pband - 0.55}]
set hi_p [expr {$pband + 0.55}]

# supply rails, with vdd carried up the left edge
pin vss metal1 0 0 $right 0.8
rect metal1 0 $vdd_low $right $vdd_high
pin vdd metal1 0 $top_low $right $top_high
riser 0.2 [expr {$vdd_low + 0.2}] [expr {$top_high - 0.2}]
via1 0.2 [expr {$vdd_low + 0.4}]
via1 0.2 [expr {$top_high - 0.4}]
# The well stays 1 um inside the side edges, so that blocks abut without well spacing faults.
rect nwell 1.0 [expr {$pband - 2.15}] [expr {$right - 1.0}] [expr {$pband + 2.15}]

# NMOS row
set nfet sky130_fd_pr__nfet_01v8
set short {l 0.15 guard 1 viagb 100}
set long {l 0.5 guard 1 botc 0 viagb 100}
mos bias_off $nfet 1.4 $nband w 0.42 nf 1 botc 0 {*}$short
mos tail $nfet 5.7 $nband w 2 nf 5 {*}$long
mos bias_diode $nfet 10.09 $nband w 2 nf 1 {*}$long
mos pair_tap ${nfet}_lvt 14.085 $nband w 2 nf 2 {*}$long
mos pair_ramp ${nfet}_lvt 19.265 $nband w 2 nf 2 {*}$long
mos hold_n $nfet 23.4 $nband w 2 nf 1 botc 0 {*}$short
mos discharge $nfet 27.5 $nband w 2 nf 6 {*}$short
mos dt2_n $nfet 41.47 $nband w 0.42 nf 1 botc 0 {*}$short
foreach {name width x} {sharpen_n 0.42 32.3 gate_n2 0.84 51.5 gate_n1 0.84 54.5 drive_n 0.84 63.0} {
    mos $name $nfet $x $nband w $width nf 1 botc 0 {*}$short
}

# bottom-plate switches: unit, column, row and the x of its wire
set switches {
    8 1 1 35.2   9 1 2 38.2
    5 2 1 45.74   3 2 2 48.74
    2 3 1 57.28   1 3 2 60.28
    6 4 1 68.82   4 4 2 71.82
    7 5 2 83.36
}
foreach {unit column row x} $switches {
    mos bottom$unit $nfet $x $nband w 2 nf 2 {*}$short
}

# PMOS row
set pfet sky130_fd_pr__pfet_01v8
set short {l 0.18 guard 1 viagt 100}
set long {l 0.5 guard 1 topc 0 viagt 100}
mos bias_switch $pfet 2.1 $pband w 1 nf 1 topc 0 {*}$short
mos divider_switch $pfet 6.15 $pband w 2 nf 4 {*}$short
mos charge_switch $pfet 12.69 $pband w 2 nf 10 {*}$short
mos load_mirror $pfet 17.5 $pband w 1 nf 1 {*}$long
mos load_out $pfet 22.3 $pband w 1 nf 1 {*}$long
mos precharge $pfet 24.95 $pband w 0.42 nf 1 topc 0 {*}$short
mos hold_p $pfet 27.7 $pband w 2 nf 2 {*}$short
mos dt2_p $pfet 41.47 $pband w 0.84 nf 1 topc 0 {*}$short
foreach {name width x} {sharpen_p 0.84 32.3 gate_p2 0.84 51.5 gate_p1 0.84 54.5 drive_p 1.68 63.0} {
    mos $name $pfet $x $pband w $width nf 1 topc 0 {*}$short
}

# guard rings to the rails
foreach name [array names ring] {
    if {[lindex $origin($name) 1] < $t0} { ring_to_rail $name 0.4 } else { ring_to_rail $name [expr {$vdd_low + 0.4}] }
}

# Unused gate pads of the alternating devices are stretched away from the
# diffusion, because alone they are under the metal1 minimum area.
foreach name {discharge bottom1 bottom2 bottom3 bottom4 bottom5 bottom6 bottom7 bottom8 bottom9} {
    foreach p $bottom_pads($name) { lassign $p x1 y1 x2 y2; rect metal1 $x1 [expr {$y1 - 0.07}] $x2 $y2 }
}
foreach name {divider_switch charge_switch hold_p} {
    foreach p $top_pads($name) { lassign $p x1 y1 x2 y2; rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.07}] }
}

# bias
to_ring bias_off 0
via1 [centre bias_off 1] $nband
riser [centre bias_off 1] $nband $t1
via1 [centre bias_off 1] $t1
track $t1 [centre bias_off 1] 3.29
via1 3.29 $t1
set y [gate bias_off top 0.715]
riser 0.715 $y $t0
via1 0.715 $t0
to_ring tail {0 2 4}
to_ring bias_diode 0
lassign [strip bias_diode 1] x1 y1 x2 y2
set bar_y [gate tail top 3.29]
rect metal1 [lindex $top_pads(tail) 0 0] [lindex $top_pads(tail) 0 1] $x2 [lindex $top_pads(tail) 0 3]
rect metal1 $x1 $y2 $x2 [lindex $top_pads(tail) 0 3]
riser 3.29 $bar_y $exits
to_ring bias_switch 0
via1 [centre bias_switch 1] $pband
set jog [expr {$vss_line + 0.3}]
riser [centre bias_switch 1] $pband $jog
rect metal2 0.64 [expr {$jog - 0.16}] [expr {[centre bias_switch 1] + 0.16}] [expr {$jog + 0.16}]
riser 0.8 [expr {$jog - 0.16}] $exits
set y [gate bias_switch bottom 0.6]
riser 0.6 $t0 $y
via1 0.6 $t0

# tail, input pair and mirror
tier tail {1 3 5} $lo_n
tier pair_tap {0 2} $lo_n
tier pair_ramp {0 2} $lo_n
rect metal2 [centre tail 1] [expr {$lo_n - 0.16}] [centre pair_ramp 2] [expr {$lo_n + 0.16}]
tier pair_tap {1} $hi_n
riser [centre pair_tap 1] $hi_n $t2
via1 [centre pair_tap 1] $t2
set y [gate pair_tap top 12.04]
riser 12.04 $y $t1
via1 12.04 $t1
tier pair_ramp {1} $hi_n
riser [centre pair_ramp 1] $hi_n $t3
via1 [centre pair_ramp 1] $t3
set y [gate pair_ramp top 22.0]
riser 22.0 $y $t4
via1 22.0 $t4
to_ring load_mirror 0
lassign [strip load_mirror 1] x1 y1 x2 y2
set y [gate load_mirror bottom 16.64]
rect metal1 [lindex $bottom_pads(load_mirror) 0 2] [lindex $bottom_pads(load_mirror) 0 1] $x2 [lindex $bottom_pads(load_mirror) 0 3]
rect metal1 $x1 [lindex $bottom_pads(load_mirror) 0 1] $x2 $y1
riser 16.64 $t2 $y
via1 16.64 $t2
to_ring load_out 0
via1 [centre load_out 1] $pband
riser [centre load_out 1] $t3 $pband
via1 [centre load_out 1] $t3
set y [gate load_out bottom 21.44]
riser 21.44 $t2 $y
via1 21.44 $t2
to_ring precharge 0
via1 [centre precharge 1] $pband
riser [centre precharge 1] $t3 $pband
via1 [centre precharge 1] $t3
set y [gate precharge bottom 24.25]
riser 24.25 $t2 $y
via1 24.25 $t2
track $t1 12.04 20.88
track $t2 [centre pair_tap 1] 21.44
track $t3 [centre pair_ramp 1] 31.615

# hold inverter
to_ring hold_n 0
via1 [centre hold_n 1] $nband
riser [centre hold_n 1] $nband $t0
via1 [centre hold_n 1] $t0
set y [gate hold_n top 22.715]
riser 22.715 $y $t2
via1 22.715 $t2
to_ring hold_p 0
to_ring hold_p 2 1
via1 [centre hold_p 1] $pband
riser [centre hold_p 1] $t0 $pband
via1 [centre hold_p 1] $t0
set y [gate hold_p bottom 26.755 1]
riser 26.755 $t2 $y
via1 26.755 $t2
pin hold metal2 43.34 0 43.66 0.5
riser 43.5 0 $t2
via1 43.5 $t2

# discharge and the two supply switches
set y [gate discharge top 25.565 1]
riser 25.565 $y $t0
via1 25.565 $t0
tier discharge {0 2 4 6} $lo_n
via1 25.565 $lo_n
rect metal2 25.565 [expr {$lo_n - 0.16}] [centre discharge 0] [expr {$lo_n + 0.16}]
rect metal1 25.405 [lindex $ring(discharge) 1] 25.725 $lo_n
tier discharge {1 3 5} $hi_n
rect metal2 [centre discharge 5] [expr {$hi_n - 0.16}] 30.11 [expr {$hi_n + 0.16}]
foreach {name x drain} {divider_switch 4.725 1 charge_switch 9.825 5} {
    set y [gate $name bottom $x 1]
    riser $x $t0 $y
    via1 $x $t0
    set count [llength $strips($name)]
    set sources {}
    set drains {}
    for {set k 0} {$k < $count} {incr k} { if {$k % 2} { lappend drains $k } else { lappend sources $k } }
    tier $name $sources $lo_p
    set exit [expr {[lindex [strip $name end] 2] + 0.35}]
    via1 $exit $lo_p
    rect metal2 [centre $name end] [expr {$lo_p - 0.16}] $exit [expr {$lo_p + 0.16}]
    rect metal1 [expr {$exit - 0.16}] $lo_p [expr {$exit + 0.16}] $vdd_low
    tier $name $drains $hi_p
    riser [centre $name $drain] $hi_p $exits
}
track $t0 0.6 [centre hold_p 1]

# ramp from the array down to the discharge drains and the pair
riser 29.95 $hi_n [expr {$ay - 1.5}]
via1 29.95 $t4
track $t4 22.0 29.95
via1 29.95 $ramp_line

# trim inverter
to_ring dt2_n 0
via1 [centre dt2_n 1] $nband
riser [centre dt2_n 1] $nband $t1
set y [gate dt2_n top 40.785]
riser 40.785 $y $t1
to_ring dt2_p 0
via1 [centre dt2_p 1] $pband
riser [centre dt2_p 1] $t1 $pband
set y [gate dt2_p bottom 40.77]
riser 40.77 $t1 $y
via1 40.785 $t1
via1 [centre dt2_n 1] $t1
pin dt2 metal2 39.94 0 40.26 0.5
riser 40.1 0 $t1
via1 40.1 $t1
track $t1 40.1 40.785

# bottom-plate switches and their gates
set gate_net {1 vdd 2 vdd 3 dt2_b 4 dt2_b 5 dt2_b 6 dt2_b 7 dt1 8 dt1 9 dt0}
array set gate_track [list dt2_b $t1 dt1 $t3 dt0 $t1]
foreach {unit column row x} $switches {
    set name bottom$unit
    to_ring $name 0 -1
    to_ring $name 2
    via1 $x $nband
    set xg [expr {$x - 0.945}]
    set y [gate $name top $xg 1]
    set net [dict get $gate_net $unit]
    if {$net eq "vdd"} {
        riser $xg $y [expr {$vdd_low + 0.4}]
        via1 $xg [expr {$vdd_low + 0.4}]
    } else {
        riser $xg $y $gate_track($net)
        via1 $xg $gate_track($net)
    }
}
track $t1 [centre dt2_n 1] [expr {71.82 - 0.945}]
track $t3 [expr {35.2 - 0.945}] [expr {83.36 - 0.945}]
pin dt1 metal2 75.84 0 76.16 0.5
riser 76.0 0 $t3
via1 76.0 $t3
pin dt0 metal2 36.04 0 36.36 0.5
riser 36.2 0 $t1
via1 36.2 $t1
track $t1 36.2 [expr {38.2 - 0.945}]

# sharpening inverter, gated NAND and output inverter
foreach name {sharpen_n gate_n2 drive_n} { to_ring $name 0 }
foreach name {sharpen_p gate_p2 gate_p1 drive_p} { to_ring $name 0 }
foreach {nname pname xg gate_y} [list sharpen_n sharpen_p 31.615 $t3 gate_n2 gate_p2 50.815 $t2 gate_n1 gate_p1 53.815 $t0 drive_n drive_p 62.315 $t2] {
    set y [gate $nname top $xg]
    riser $xg $y $gate_y
    set y [gate $pname bottom [expr {$xg - 0.015}] ]
    riser [expr {$xg - 0.015}] $gate_y $y
    via1 $xg $gate_y
}
# gate_mid sits low and gate_n high, so that the two vias on gate_n1 clear each other
set mid [expr {$nband - 0.22}]
tier gate_n2 {1} $mid
tier gate_n1 {0} $mid
rect metal2 [centre gate_n2 1] [expr {$mid - 0.16}] [centre gate_n1 0] [expr {$mid + 0.16}]
foreach {name target y} [list sharpen_n t0 $nband gate_n1 t2 [expr {$nband + 0.22}]] {
    via1 [centre $name 1] $y
    riser [centre $name 1] $y [set $target]
    via1 [centre $name 1] [set $target]
}
foreach {name target} {sharpen_p t0 gate_p2 t2 gate_p1 t2} {
    via1 [centre $name 1] $pband
    riser [centre $name 1] [set $target] $pband
    via1 [centre $name 1] [set $target]
}
track $t0 [centre sharpen_n 1] 53.815
track $t2 [centre gate_p2 1] 62.315
track $t2 22.715 50.815
via1 [centre drive_n 1] $nband
via1 [centre drive_p 1] $pband
rect metal2 [expr {[centre drive_n 1] - 0.16}] 0 [expr {[centre drive_p 1] + 0.16}] $pband
pin timeout metal2 [expr {[centre drive_n 1] - 0.16}] 0 [expr {[centre drive_n 1] + 0.16}] 0.5

# resistor rows: bias bars, then the string and charging bars interleaved
# (dummy, U L L U U L C C L U U L L U, dummy), so that the charging segment
# and both halves of the string share one centroid
set bias_x {0.8 1.63 2.46 3.29}
foreach x $bias_x k {1 2 3 4} {
    place sky130_fd_pr__res_high_po_0p35 bias_res$k $x $row_centre w 0.35 l 33 guard 0
}
for {set i 0} {$i < 16} {incr i} {
    set length [expr {$i == 7 || $i == 8 ? $charge_length : 34.0}]
    place sky130_fd_pr__res_high_po_0p69 bar$i [expr {4.5 + 1.17 * $i}] $row_centre w 0.69 l $length guard 0
}
proc ends {name} {
    set pads [lsort -real -index 1 [shapes $name metal1]]
    return [list [lindex $pads 0] [lindex $pads end]]
}
set top_track [expr {$row_centre + 19.5}]
set bottom_track [expr {$row_centre - 19.5}]
proc link {side track a b} {
    foreach name [list $a $b] {
        lassign [ends $name] bottom top
        set x [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}]
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.16}] [lindex $top 1] [expr {$x + 0.16}] $track
        } else {
            rect metal1 [expr {$x - 0.16}] $track [expr {$x + 0.16}] [lindex $bottom 3]
        }
        via1 $x $track
        lappend xs $x
    }
    rect metal2 [lindex $xs 0] [expr {$track - 0.16}] [lindex $xs 1] [expr {$track + 0.16}]
}
proc exit_down {name y} {
    lassign [ends $name] bottom top
    set x [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}]
    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [lindex $bottom 3]
    via1 $x $y
    return $x
}
foreach {a b step} {1 4 2  2 3 1  5 10 3  6 9 2  7 8 1  12 13 1  11 14 2} {
    link top [expr {$top_track + 0.5 * ($step - 1)}] bar$a bar$b
}
foreach {a b step} {4 5 1  10 11 1  13 14 1  3 6 2  9 12 2} {
    link bottom [expr {$bottom_track - 0.5 * ($step - 1)}] bar$a bar$b
}
link top $top_track bias_res1 bias_res2
link top $top_track bias_res3 bias_res4
link bottom $bottom_track bias_res2 bias_res3
exit_down bias_res1 $exits
exit_down bias_res4 $exits

# dummies shorted to vss along their outer sides
foreach {name side} {bar0 -1 bar15 1} {
    lassign [ends $name] bottom top
    set edge [expr {$side < 0 ? [lindex $bottom 0] - 0.145 : [lindex $bottom 2] + 0.145}]
    set outer [expr {$edge + 0.14 * $side}]
    rect metal1 $edge [lindex $bottom 1] $outer [lindex $top 3]
    rect metal1 $edge [lindex $top 1] [expr {$side < 0 ? [lindex $top 0] : [lindex $top 2]}] [lindex $top 3]
    rect metal1 $edge [lindex $bottom 1] [expr {$side < 0 ? [lindex $bottom 0] : [lindex $bottom 2]}] [lindex $bottom 3]
}

# string and charging ends down to the switches and the vss line
foreach name {bar0 bar2 bar15} {
    set x [exit_down $name $exits]
    riser $x $vss_line $exits
    via1 $x $vss_line
}
set x [exit_down bar1 $exits]
set x [exit_down bar7 $exits]
set x [exit_down bar8 $exits]
riser $x $ramp_line $exits
via1 $x $ramp_line
track $ramp_line $x 29.95
set x [exit_down bar14 $exits]
riser $x $t1 $exits
via1 $x $t1

# MIM array: seven columns by four rows, the nine units and one dummy in the
# middle two rows with the two fixed ones at the centre, and a ring of dummies.
# The top-plate contact of a unit is a band across its middle, a fifth of its
# height, because Magic also counts metal4 over metal3 inside the capm, which
# the MIM model already holds (about 8 fF a unit at full cover).
set columns {3.66 12.2 23.74 35.28 46.82 58.36 66.9}
set rows {3.66 13.66 25.2 35.2}
set units {1 1 8  2 1 5  3 1 2  4 1 6  1 2 9  2 2 3  3 2 1  4 2 4  5 2 7}
foreach {column row unit} $units {
    mim unit$unit [expr {$ax + [lindex $columns $column]}] [expr {$ay + [lindex $rows $row]}] 10 10 [expr {$row == 1 ? "s" : "n"}] ccov 20
}

# The tenth unit is drawn like the others but kept off the ramp: its contact
# band is strapped to its own bottom plate, which goes to vss below.
set inner_x [expr {$ax + [lindex $columns 5]}]
set inner_y [expr {$ay + [lindex $rows 1]}]
mim dummy_inner $inner_x $inner_y 10 10 s ccov 20
rect metal4 [expr {$inner_x - 0.5}] [expr {$inner_y - 6.64}] [expr {$inner_x + 0.5}] $inner_y
for {set column 0} {$column < 7} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        if {$column >= 1 && $column <= 5 && ($row == 1 || $row == 2)} continue
        set width [expr {$column == 0 || $column == 6 ? 4 : 10}]
        set height [expr {$row == 0 || $row == 3 ? 4 : 10}]
        if {$row == 0} { set side s } elseif {$row == 3} { set side n } elseif {$column == 0} { set side w } else { set side e }
        set cx [expr {$ax + [lindex $columns $column]}]
        set cy [expr {$ay + [lindex $rows $row]}]
        mim dummy${column}_$row $cx $cy $width $height $side
        set hw [expr {$width / 2.0}]
        set hh [expr {$height / 2.0}]
        switch $side {
            s { rect metal4 [expr {$cx - 0.5}] [expr {$cy - $hh - 1.64}] [expr {$cx + 0.5}] [expr {$cy - $hh + 0.5}] }
            n { rect metal4 [expr {$cx - 0.5}] [expr {$cy + $hh - 0.5}] [expr {$cx + 0.5}] [expr {$cy + $hh + 1.64}] }
            w { rect metal4 [expr {$cx - $hw - 1.64}] [expr {$cy - 0.5}] [expr {$cx - $hw + 0.5}] [expr {$cy + 0.5}] }
            e { rect metal4 [expr {$cx + $hw - 0.5}] [expr {$cy - 0.5}] [expr {$cx + $hw + 1.64}] [expr {$cy + 0.5}] }
        }
    }
}

# The dummy bottom plates are joined into one ring, kept 1.34 um from every
# active unit's capm as the capm.11 rule asks of unrelated metal3.
rect metal3 $ax $ay [expr {$ax + 70.56}] [expr {$ay + 5.86}]
rect metal3 $ax [expr {$ay + 33.0}] [expr {$ax + 70.56}] [expr {$ay + 38.86}]
rect metal3 $ax $ay [expr {$ax + 5.86}] [expr {$ay + 38.86}]
rect metal3 [expr {$ax + 64.7}] $ay [expr {$ax + 70.56}] [expr {$ay + 38.86}]
via2 [expr {$ax + 0.7}] [expr {$ay + 0.7}]
riser [expr {$ax + 0.7}] $vss_line [expr {$ay + 0.7}]
via1 [expr {$ax + 0.7}] $vss_line
track $vss_line [lindex $bias_x end] 30.475
riser 30.475 0.4 $vss_line
via1 30.475 0.4
via1 30.475 $vss_line

# ramp: the contact bands joined along each row and between the rows in two
# column gaps, brought out between the lower-left dummies and down through metal3
foreach row {1 2} {
    set y [expr {$ay + [lindex $rows $row]}]
    rect metal4 [expr {$ax + ($row == 1 ? 6.25 : 7.395)}] [expr {$y - 0.965}] [expr {$ax + ($row == 1 ? 51.625 : 63.165)}] [expr {$y + 0.965}]
}
foreach x {29.51 41.05} {
    rect metal4 [expr {$ax + $x - 0.3}] [expr {$ay + [lindex $rows 1]}] [expr {$ax + $x + 0.3}] [expr {$ay + [lindex $rows 2]}]
}
rect metal4 [expr {$ax + 6.25}] [expr {$ay - 1.2}] [expr {$ax + 6.65}] [expr {$ay + [lindex $rows 1]}]
rect metal3 [expr {$ax + 6.1}] [expr {$ay - 1.9}] [expr {$ax + 6.8}] [expr {$ay - 0.4}]
via3 [expr {$ax + 6.45}] [expr {$ay - 0.7}]
via2 [expr {$ax + 6.45}] [expr {$ay - 1.5}]

# bottom plates: a via in each unit's contact strip, clear of its capm, and a
# straight metal2 wire down to the switch
foreach {unit column row x} $switches {
    set y [expr {$row == 1 ? $ay + 8.66 - 0.57 : $ay + 30.2 + 0.57}]
    via2 $x $y
    riser $x $nband $y
}
# inner dummy's bottom plate to the vss rail
via2 80.36 [expr {$ay + 8.66 - 0.57}]
riser 80.36 0.4 [expr {$ay + 8.66 - 0.57}]
via1 80.36 0.4

}

cellname delete timer_scratch
save quaspad_timer
gds write quaspad_timer.gds

# Units and snap go back for the scripts sourced after this one.
snap $timer::saved_snap
units $timer::saved_units
