# quaspad_control: busy and recovery latches, rearm pulse and power-on clear, drawn in internal units (5 nm)

# device sizes in um as in the circuit file: kind, total width, length, fingers
set device(absent_p)        {pfet_g5v0d10v5 0.42 20 1}
set device(absent_n)        {nfet_g5v0d10v5 0.42 4 1}
set device(good_pv)         {pfet_g5v0d10v5 0.42 1 1}
set device(good_pk)         {pfet_g5v0d10v5 0.42 6 1}
set device(good_n1)         {nfet_g5v0d10v5 0.42 20 1}
set device(good_n2)         {nfet_g5v0d10v5 0.42 20 1}
set device(good_inv1_p)     {pfet_01v8 1.68 0.15 1}
set device(good_inv1_n)     {nfet_01v8 0.42 0.5 1}
set device(good_inv2_p)     {pfet_01v8 0.42 0.15 1}
set device(good_inv2_n)     {nfet_01v8 0.42 0.15 1}
set device(ok_p)            {pfet_g5v0d10v5 0.42 4 1}
set device(ok_n1)           {nfet_g5v0d10v5 0.42 0.5 1}
set device(ok_n2)           {nfet_g5v0d10v5 1 0.5 1}
set device(busy_n1)         {nfet_g5v0d10v5 8 0.5 1}
set device(busy_n2)         {nfet_g5v0d10v5 1 0.5 1}
set device(busy_n3)         {nfet_g5v0d10v5 8 0.5 1}
set device(busy_n4)         {nfet_g5v0d10v5 12 0.5 1}
set device(busy_p1)         {pfet_g5v0d10v5 1 0.5 1}
set device(busy_p2)         {pfet_g5v0d10v5 1 0.5 1}
set device(busy_p3)         {pfet_g5v0d10v5 4 0.5 1}
set device(busy_p4)         {pfet_g5v0d10v5 1 0.5 1}
set device(busy_inv_p)      {pfet_g5v0d10v5 1.5 0.5 1}
set device(busy_inv_n)      {nfet_g5v0d10v5 0.75 0.5 1}
set device(timeout_inv_p)   {pfet_01v8 0.84 0.18 1}
set device(timeout_inv_n)   {nfet_01v8 0.42 0.15 1}
set device(shift_n1)        {nfet_g5v0d10v5 4 0.5 1}
set device(shift_n2)        {nfet_g5v0d10v5 4 0.5 1}
set device(shift_p1)        {pfet_g5v0d10v5 0.84 0.5 1}
set device(shift_p2)        {pfet_g5v0d10v5 0.84 0.5 1}
set device(timeout_q_p)     {pfet_g5v0d10v5 3 0.5 1}
set device(timeout_q_n)     {nfet_g5v0d10v5 1.5 0.5 1}
set device(recovery_set1)   {nfet_g5v0d10v5 3 0.5 1}
set device(recovery_set2)   {nfet_g5v0d10v5 3 0.5 1}
set device(recovery_hold1)  {nfet_g5v0d10v5 1 0.5 1}
set device(recovery_hold2)  {nfet_g5v0d10v5 1 0.5 1}
set device(recovery_hold3)  {nfet_g5v0d10v5 1 0.5 1}
set device(recovery_hold4)  {nfet_g5v0d10v5 1 0.5 1}
set device(recovery_end1)   {pfet_g5v0d10v5 10 0.5 2}
set device(recovery_end2)   {pfet_g5v0d10v5 8 0.5 2}
set device(recovery_up1)    {pfet_g5v0d10v5 1 0.5 1}
set device(recovery_up2)    {pfet_g5v0d10v5 1 0.5 1}
set device(recovery_up3)    {pfet_g5v0d10v5 1 0.5 1}
set device(recovery_up4)    {pfet_g5v0d10v5 1 0.5 1}
set device(recovery_up5)    {pfet_g5v0d10v5 1 0.5 1}
set device(recovery_inv_p)  {pfet_g5v0d10v5 2 0.5 1}
set device(recovery_inv_n)  {nfet_g5v0d10v5 3 0.5 1}
set device(seen_p)          {pfet_g5v0d10v5 4 0.5 1}
set device(seen_n)          {nfet_g5v0d10v5 0.84 0.5 1}
set device(arm_p1)          {pfet_g5v0d10v5 4 0.5 1}
set device(arm_p2)          {pfet_g5v0d10v5 4 0.5 1}
set device(arm_n1)          {nfet_g5v0d10v5 0.5 0.5 1}
set device(arm_n2)          {nfet_g5v0d10v5 0.5 0.5 1}
set device(arm_inv_p)       {pfet_g5v0d10v5 1 0.5 1}
set device(arm_inv_n)       {nfet_g5v0d10v5 1 0.5 1}
set device(replica_pre)     {pfet_g5v0d10v5 1 0.5 1}
set device(replica)         {nfet_g5v0d10v5 0.7 0.5 1}
set device(replica_cap)     {nfet_g5v0d10v5 2 4 1}
set device(detect_p)        {pfet_g5v0d10v5 3.3 0.5 1}
set device(detect_boost)    {pfet_g5v0d10v5 2 0.5 1}
set device(detect_n)        {nfet_g5v0d10v5 16 0.5 2}
set device(detect_diode)    {nfet_g5v0d10v5 8 0.5 2}
set device(detect_idle)     {nfet_g5v0d10v5 0.42 0.5 1}
set device(done_inv_p)      {pfet_g5v0d10v5 8 0.5 1}
set device(done_inv_n)      {nfet_g5v0d10v5 8 0.5 1}
set device(rearm_nand_n1)   {nfet_g5v0d10v5 4 0.5 1}
set device(rearm_nand_n2)   {nfet_g5v0d10v5 4 0.5 1}
set device(rearm_nand_p1)   {pfet_g5v0d10v5 12 0.5 2}
set device(rearm_nand_p2)   {pfet_g5v0d10v5 2 0.5 1}
set device(rearm_p)         {pfet_g5v0d10v5 12 0.5 2}
set device(rearm_n)         {nfet_g5v0d10v5 12 0.5 2}
set device(out_inv_p)       {pfet_01v8 0.84 0.15 1}
set device(out_inv_n)       {nfet_01v8 0.42 0.15 1}
set device(hold_p1)         {pfet_01v8 1.68 0.15 1}
set device(hold_p2)         {pfet_01v8 1.68 0.15 1}
set device(hold_n1)         {nfet_01v8 1.26 0.15 1}
set device(hold_n2)         {nfet_01v8 0.42 0.15 1}
set device(hold_clear)      {nfet_g5v0d10v5 2 0.5 1}

# rows, left to right: device and its left pad, gate and right pad nets
# (two-finger devices: outer pads, gate, middle pad)
# The 8 um done inverter halves sit at the two ends of the done and done_n
# tracks, where few other tracks pass: the PMOS first in row p1 over an empty
# stretch of row n1, the NMOS under the long absent_p. The 12 um busy_n4 sits
# under absent_p too, past the ends of done and done_n, where no track of the
# NMOS side passes over it. arm_p2 comes before arm_p1, so arm ends short of the set stack.
# hold_clear sits left of the 4 um shift NMOS, which the recovery track can't
# cross, and hold runs from it to the vdd side on a PMOS-side track over them.
# recovery_end1 and recovery_end2 are drawn as two fingers, which LVS merges
# into the circuit's single devices.
set rows(n1) {
    gap 430
    arm_inv_n       {vss arm arm_n}
    detect_idle     {vss arm_n done}
    rearm_nand_n2   {vss arm rearm_a}
    rearm_nand_n1   {rearm_a done_n rearm_n}
    arm_n2          {vss quench_seen_n arm}
    arm_n1          {arm recovery_n vss}
    busy_n3         {busy_b recovery_n busy_a}
    busy_n1         {busy_a detect quench_n}
    seen_n          {quench_seen_n quench_n vss}
    busy_n2         {busy_a busy quench_n}
    busy_inv_n      {vss quench_n busy}
    rearm_n         {vss rearm_n rearm}
    replica         {vss rearm replica}
    replica_cap     {vss replica vss}
    detect_n        {detect_mid replica done}
    done_inv_n      {vss done done_n}
    detect_diode    {vss detect_mid detect_mid}
    busy_n4         {vss supply_ok busy_b}
    ok_n1           {vss vdd_missing supply_ok}
    ok_n2           {supply_ok vq_low vss}
    absent_n        {vss vdd vdd_missing}
}
set rows(p1) {
    done_inv_p      {vq done done_n}
    rearm_nand_p1   {vq done_n rearm_n}
    detect_p        {vq arm_n done}
    arm_inv_p       {vq arm arm_n}
    rearm_p         {vq rearm_n rearm}
    rearm_nand_p2   {vq arm rearm_n}
    arm_p2          {arm quench_seen_n arm_a}
    arm_p1          {arm_a recovery_n vq}
    busy_p3         {vq recovery_n quench_n}
    seen_p          {vq quench_n quench_seen_n}
    busy_inv_p      {vq quench_n busy}
    busy_p2         {busy_c busy quench_n}
    busy_p4         {quench_n supply_ok vq}
    replica_pre     {vq recovery replica}
    busy_p1         {vq detect busy_c}
    detect_boost    {vq done_n done}
    absent_p        {vq vdd vdd_missing}
}
set rows(n2) {
    stack {good_n1 {vq_sense vq vq_drop} good_n2 {vss vq vq_drop}}
    recovery_inv_n  {vss recovery_n recovery}
    recovery_set2   {vss busy recovery_a}
    recovery_set1   {recovery_a timeout_q recovery_n}
    recovery_hold1  {recovery_n recovery recovery_b}
    recovery_hold2  {recovery_b supply_ok recovery_c}
    recovery_hold3  {recovery_c done_n vss}
    recovery_hold4  {vss shift_b recovery_c}
    timeout_q_n     {vss shift_a timeout_q}
    hold_clear      {vss recovery hold}
    shift_n1        {vss timeout shift_a}
    shift_n2        {vss timeout_n shift_b}
    gap 200
    good_inv2_n     {vss vq_good vq_low}
    good_inv1_n     {vss vq_sense vq_good}
    timeout_inv_n   {vss timeout timeout_n}
    out_inv_n       {vss out out_n}
    hold_n2         {vss vq_low hold}
    hold_n1         {hold out_n vss}
}
set rows(p2) {
    recovery_end1   {vq shift_b recovery_d}
    shift_p1        {vq shift_b shift_a}
    shift_p2        {vq shift_a shift_b}
    ok_p            {vq vdd_missing supply_ok}
    recovery_up2    {recovery_n supply_ok recovery_d}
    recovery_end2   {recovery_d done_n recovery_n}
    recovery_up1    {recovery_d recovery recovery_n}
    recovery_up4    {recovery_n recovery recovery_e}
    recovery_up5    {recovery_e supply_ok recovery_n}
    recovery_up3    {vq busy recovery_e}
    recovery_inv_p  {vq recovery_n recovery}
    timeout_q_p     {vq shift_a timeout_q}
    gap 1020
    good_pv         {vdd vq vq_sense}
    good_pk         {vq_sense vq_good vdd}
    gap 548
    good_inv1_p     {vdd vq_sense vq_good}
    timeout_inv_p   {vdd timeout timeout_n}
    good_inv2_p     {vdd vq_good vq_low}
    hold_p1         {vdd out_n hold_a}
    hold_p2         {hold_a vq_low hold}
    out_inv_p       {vdd out out_n}
}

# gate vias away from the device centre, in internal units
set offset(replica_cap) -258
set offset(absent_n) -350
set offset(absent_p) 1280
set offset(good_n1) 1950
set offset(good_n2) 1950
set offset(good_pk) 550

# Over the vq_low gate of hold_n2 below, clear of the hold column beside it.
set offset(hold_p2) -110

# Moved left, clear of the arm column from arm_p2 above.
set offset(arm_n1) -60

# Moved left between the two rearm_p columns that come down past it.
set offset(rearm_nand_n1) -39

# channel heights, from the NMOS row to the PMOS row it faces
# Tracks that cross the 8 um devices of row n1 (the set stack, detect_n and
# done_inv_n) start at level 19, and busy_b at level 29 just clears busy_n4.
# Channel a is as tall as level 29 needs under the 4 um PMOS of row p1, plus
# 20 nm that puts the PMOS side's levels on the NMOS side's grid.
set pair_height(a) 3755
set pair_height(b) 2675

# tracks: net, counted from the NMOS (n) or PMOS (p) side, level
set tracks(a) {
    vdd_missing     {n 2}
    arm             {n 9}
    arm_n           {n 11}
    quench_n        {n 16}
    done_n          {n 19}
    done            {n 20}
    detect          {n 21}
    rearm_n         {n 22}
    rearm           {n 24}
    busy_a          {n 25}
    recovery_n      {n 27}
    quench_seen_n   {n 28}
    detect_mid      {p 0}
    vdd             {p 0}
    vq_low          {p 0}
    busy_c          {p 2}
    recovery        {p 3}
    supply_ok       {p 4}
    busy            {p 5}
    replica         {p 5}
    busy_b          {p 9}
}
set tracks(b) {
    out_n           {n 5}
    hold            {p 8}
    recovery_c      {n 2}
    vq_low          {n 4}
    recovery_d      {n 6}
    supply_ok       {n 7}
    done_n          {n 8}
    recovery        {n 9}
    vq_sense        {n 10}
    shift_b         {n 11}
    timeout_n       {n 12}
    recovery_e      {p 2}
    busy            {p 4}
    out             {p 4}
    timeout         {p 4}
    vq_good         {p 6}
    vq              {p 7}
    timeout_q       {p 9}
    shift_a         {p 10}
    vdd_missing     {p 11}
    recovery_n      {p 12}
}

# metal2 columns past the rows: net, kind, x as device and offset. Pins and
# edge columns rise from the bottom edge into channel a or b, risers join the
# two channels, top pins come down from the top edge, and vdd and vq columns
# bring a supply rail into a channel.
set columns {
    quench_n     pin   {seen_n 213}
    rearm        pin   {busy_n2 213}
    detect       pin   {busy_inv_n -92}
    busy         pin   {busy_inv_n 92}
    recovery_n   riser {busy_p3 0}
    busy         riser {busy_inv_p 213}
    supply_ok    riser {busy_p4 133}
    done_n       riser {arm_p1 208}
    recovery     riser {busy_inv_p -180}
    vdd_missing  riser {absent_p 1519}
    vq_low       riser {absent_p 887}
    vdd          vdd   {right -65}
    hold         top   {hold_p2 92}
    timeout      top   {good_inv1_p -92}
    vq           vq    {recovery_inv_p 213}
    out          edge  {right -153}
}

load quaspad_control -force
set saved_units [lindex [units] 0]
set saved_snap [snap]
units internal
snap internal
unset -nocomplain placed sequence span base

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

# Generator geometry, measured on the kit's cells: half sizes of the fixed
# box, pad and gate strip offsets, all in internal units.
proc geometry {name} {
    global device
    lassign $device($name) kind w l fingers
    set thick [string match *g5v0d10v5 $kind]
    set pmos [string match pfet* $kind]
    set hl [expr {round($l * 100)}]
    set hw [expr {round(double($w) / $fingers * 100)}]
    set pitch [expr {2 * $hl + 58}]
    set half_x [expr {$hl + ($thick ? 163 : 143) + ($fingers - 1) * ($hl + 29)}]
    set half_y [expr {$hw + ($thick ? ($pmos ? 167 : 162) : ($pmos ? 131 : 126))}]
    dict create kind $kind w [expr {double($w) / $fingers}] l $l fingers $fingers thick $thick pmos $pmos \
        hl $hl hw $hw pitch $pitch half_x $half_x half_y $half_y \
        pad [expr {$pmos ? 36 : 31}] gate [expr {$pmos ? 5 : 1}] \
        gate_half [expr {max($hl - 4, 29)}] stub [expr {max($hl + 12, 62) + 30}]
}

# Devices are placed left to right in four rows. Rows 1 and 3 have their
# gates up and their sources on a vss rail below, rows 2 and 4 their gates
# down and their sources on a rail above, so each pair of rows faces one
# routing channel. Abutting devices share their guard ring edge.
proc add_device {name row xc yc dir nets role {left_shared 0}} {
    global placed sequence
    set g [geometry $name]
    dict set g row $row
    dict set g xc $xc
    dict set g yc $yc
    dict set g dir $dir
    dict set g nets $nets
    dict set g role $role
    set placed($name) $g
    if {$role ne "rail"} {
        lappend sequence($row) $name
    }
    if {$dir > 0} {
        set contacts {topc 1 botc 0}
        set guard viagb
    } else {
        set contacts {topc 0 botc 1}
        set guard viagt
    }
    # A guard ring edge shared with the left neighbour, or with the partner
    # of a stack, keeps the neighbour's contacts only.
    set rings {}
    if {$left_shared} {
        lappend rings glc 0
    }
    if {$role eq "stacked"} {
        lappend rings [expr {$dir > 0 ? "gbc" : "gtc"}] 0 $guard 0
    } else {
        lappend rings $guard 100
    }
    place_device control_$name sky130_fd_pr__[dict get $g kind] $xc $yc \
        w [format %g [dict get $g w]] l [dict get $g l] nf [dict get $g fingers] \
        guard 1 {*}$contacts {*}$rings
}

# Thick NMOS sit 20 nm further apart than their rings, because the kit's
# tip implant around their drains needs 0.7 um where the rings would give 0.68.
proc place_row {row x align dir} {
    global rows sequence
    set sequence($row) {}
    set previous ""
    foreach {name nets} $rows($row) {
        if {$name eq "gap"} {
            incr x $nets
            set previous ""
            continue
        }
        set shared [expr {$previous ne ""}]
        set this [expr {$name eq "stack" ? [lindex $nets 2] : $name}]
        if {$shared && [thick_nmos $previous] && [thick_nmos $this]} {
            incr x 4
        }
        set previous $this
        if {$name eq "stack"} {
            lassign $nets channel channel_nets rail rail_nets
            set g [geometry $rail]
            set xc [expr {$x + [dict get $g half_x]}]
            set edge [expr {$align + 2 * $dir * [dict get $g half_y]}]
            add_device $rail $row $xc [expr {$align + $dir * [dict get $g half_y]}] $dir $rail_nets rail $shared
            set g [geometry $channel]
            add_device $channel $row $xc [expr {$edge + $dir * [dict get $g half_y]}] $dir $channel_nets stacked $shared
            incr x [expr {2 * [dict get $g half_x]}]
            continue
        }
        set g [geometry $name]
        set xc [expr {$x + [dict get $g half_x]}]
        add_device $name $row $xc [expr {$align + $dir * [dict get $g half_y]}] $dir $nets single $shared
        incr x [expr {2 * [dict get $g half_x]}]
    }
    return $x
}

proc thick_nmos {name} {
    global device
    return [string match nfet_g5v0d10v5 [lindex $device($name) 0]]
}

# Channel-side edge of a device's metal1 (the gate contacts and their vias).
proc metal_edge {name} {
    global placed
    set g $placed($name)
    dict with g {
        return [expr {$yc + $dir * ($hw + $gate + 52)}]
    }
}

proc row_devices {row} {
    global placed
    set names {}
    foreach name [array names placed] {
        if {[dict get $placed($name) row] eq $row} {
            lappend names $name
        }
    }
    return $names
}

proc rail_net {name} {
    global placed
    set g $placed($name)
    if {![dict get $g pmos]} {
        return vss
    }
    lassign [dict get $g nets] left gate right
    if {![dict get $g thick] || $left eq "vdd" || $right eq "vdd"} {
        return vdd
    }
    return vq
}

# Tracks are metal1 at 0.4 um pitch, counted up from the lowest NMOS contact
# and down from the highest PMOS contact of the channel.
proc track_y {channel net} {
    global tracks base
    lassign [dict get $tracks($channel) $net] side level
    if {$side eq "n"} {
        return [expr {$base($channel,n) + 80 * $level}]
    }
    return [expr {$base($channel,p) - 80 * $level}]
}

# Metal2 from y to the net's track, with the via onto the track. A column
# closer than 0.44 um to another of the same net shares its via and is
# bridged to it on metal2, to keep the via and metal2 spacing.
proc connect {channel net x y {reach ""}} {
    global span
    set track [track_y $channel $net]

    # A pad via above its track (or below, facing down) is covered from its
    # far end, because the near end would leave the via without metal2.
    if {$reach ne "" && ($reach - $y) * ($track - $y) < 0} {
        set y $reach
    }
    set near ""
    if {[info exists span($channel,$net)]} {
        foreach other $span($channel,$net) {
            if {abs($other - $x) < 88} {
                set near $other
            }
        }
    }
    if {$near eq ""} {
        paint_box via1 [expr {$x - 26}] $track [expr {$x + 26}] [expr {$track + 52}]
    } else {
        paint_box metal2 [expr {min($x, $near) - 30}] [expr {$track - 6}] [expr {max($x, $near) + 30}] [expr {$track + 58}]
    }
    if {$y < $track} {
        paint_box metal2 [expr {$x - 30}] $y [expr {$x + 30}] [expr {$track + 58}]
    } else {
        paint_box metal2 [expr {$x - 30}] [expr {$track - 6}] [expr {$x + 30}] $y
    }
    lappend span($channel,$net) $x
}

# Via from a pad onto metal2 at its channel end, returns the metal2 column
# and where it starts. which is left, right, middle, outer or outer_left.
proc pad_via {name which} {
    global placed
    set g $placed($name)
    dict with g {}
    switch $which {
        left {
            set x [expr {$xc - $stub}]
            set x0 [expr {$x - 32}]
            set x1 [expr {$xc - $hl - 6}]
        }
        right {
            set x [expr {$xc + $stub}]
            set x0 [expr {$xc + $hl + 6}]
            set x1 [expr {$x + 32}]
        }
        middle {
            set x $xc
            set x0 [expr {$x - 32}]
            set x1 [expr {$x + 32}]
        }
        outer {
            set x [expr {$xc + $pitch + 13}]
            set x0 [expr {$xc + $pitch - 23}]
            set x1 [expr {$x + 32}]
        }
        outer_left {
            set x [expr {$xc - $pitch - 13}]
            set x0 [expr {$x - 32}]
            set x1 [expr {$xc - $pitch + 23}]
        }
    }
    if {$dir > 0} {
        set top [expr {$yc + $hw - $pad}]
        paint_box metal1 $x0 [expr {$top - 76}] $x1 $top
        paint_box via1 [expr {$x - 26}] [expr {$top - 60}] [expr {$x + 26}] [expr {$top - 8}]
        return [list $x [expr {$top - 66}] [expr {$top - 2}]]
    }
    set bottom [expr {$yc - $hw + $pad}]
    paint_box metal1 $x0 $bottom $x1 [expr {$bottom + 76}]
    paint_box via1 [expr {$x - 26}] [expr {$bottom + 8}] [expr {$x + 26}] [expr {$bottom + 60}]
    return [list $x [expr {$bottom + 66}] [expr {$bottom + 2}]]
}

proc gate_via {name} {
    global placed offset
    set g $placed($name)
    dict with g {}
    if {$fingers > 1 && ![info exists offset($name)]} {
        set x [expr {$xc - ($pitch / 2 + $hl + 75)}]
    } else {
        set x [expr {$xc + ([info exists offset($name)] ? $offset($name) : 0)}]
    }
    set y [expr {$yc + $dir * ($hw + $gate)}]
    set y1 [expr {$y + 52 * $dir}]
    paint_box metal1 [expr {$x - 32}] [expr {min($y, $y1)}] [expr {$x + 32}] [expr {max($y, $y1)}]
    paint_box via1 [expr {$x - 26}] [expr {min($y, $y1)}] [expr {$x + 26}] [expr {max($y, $y1)}]
    if {$fingers > 1} {
        set y1 [expr {$y + 46 * $dir}]
        paint_box metal1 [expr {min($x - 32, $xc - $pitch / 2 - $gate_half)}] [expr {min($y, $y1)}] \
            [expr {max($x + 32, $xc + $pitch / 2 + $gate_half)}] [expr {max($y, $y1)}]
    } elseif {abs($x - $xc) + 32 > $gate_half} {
        # via moved past the end of a short gate strip, which is extended to it
        set y1 [expr {$y + 46 * $dir}]
        paint_box metal1 [expr {min($x - 32, $xc - $gate_half)}] [expr {min($y, $y1)}] \
            [expr {max($x + 32, $xc + $gate_half)}] [expr {max($y, $y1)}]
    }
    return [list $x [expr {$y - 6 * $dir}] [expr {$y + 58 * $dir}]]
}

# Pad centres, left to right.
proc pad_x {name} {
    global placed
    set g $placed($name)
    dict with g {}
    set list {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend list [expr {$xc + round(($i - $fingers / 2.0) * $pitch)}]
    }
    return $list
}

proc rail_pad {name x} {
    global placed
    set g $placed($name)
    dict with g {}
    if {$dir > 0} {
        paint_box metal1 [expr {$x - 23}] [expr {$yc - $half_y}] [expr {$x + 23}] [expr {$yc - $hw - $pad + 10}]
    } else {
        paint_box metal1 [expr {$x - 23}] [expr {$yc + $hw + $pad - 10}] [expr {$x + 23}] [expr {$yc + $half_y}]
    }
}

proc wire_row {row channel} {
    global placed sequence tracks
    set previous ""
    foreach name $sequence($row) {
        set g $placed($name)
        lassign [dict get $g nets] left gate right
        set rail [rail_net $name]
        set pads [pad_x $name]
        set dir [dict get $g dir]
        set routed [dict keys $tracks($channel)]

        # strap to the left neighbour
        set strapped 0
        if {$previous ne ""} {
            set p $placed($previous)
            # a two-finger neighbour ends on its outer net
            set joined [lindex [dict get $p nets] [expr {[dict get $p fingers] % 2 ? 2 : 0}]]
            set gap [expr {[dict get $g xc] - [dict get $g half_x] - [dict get $p xc] - [dict get $p half_x]}]
            set touching [expr {$gap >= 0 && $gap <= 4}]
            if {$touching && $joined eq $left && $left ne $rail} {
                set strapped 1
                set x0 [expr {[lindex [pad_x $previous] end] - 23}]
                set x1 [expr {[lindex $pads 0] + 23}]
                if {$dir > 0} {
                    set y [expr {max([dict get $p yc] - [dict get $p hw] - [dict get $p pad], \
                        [dict get $g yc] - [dict get $g hw] - [dict get $g pad])}]
                    paint_box metal1 $x0 $y $x1 [expr {$y + 46}]
                } else {
                    set y [expr {min([dict get $p yc] + [dict get $p hw] + [dict get $p pad], \
                        [dict get $g yc] + [dict get $g hw] + [dict get $g pad])}]
                    paint_box metal1 $x0 [expr {$y - 46}] $x1 $y
                }
            }
        }
        set previous $name

        # gate
        set via [gate_via $name]
        if {$gate in $routed} {
            connect $channel $gate [lindex $via 0] [lindex $via 1]
        }

        # pads
        if {[dict get $g fingers] == 1} {
            foreach which {left right} net [list $left $right] x $pads {
                if {$net eq $rail} {
                    rail_pad $name $x
                } elseif {$net in $routed && !($which eq "left" && $strapped)} {
                    lassign [pad_via $name $which] column y reach
                    connect $channel $net $column $y $reach
                }
            }
        } else {
            # two fingers: outer pads share the left net, the middle one the right net
            if {$left eq $rail} {
                rail_pad $name [lindex $pads 0]
                rail_pad $name [lindex $pads end]
            } elseif {$dir > 0} {
                set yc [dict get $g yc]
                set hw [dict get $g hw]
                set y [expr {$yc - $dir * ($hw + [dict get $g pad])}]
                foreach x [list [lindex $pads 0] [lindex $pads end]] {
                    paint_box metal1 [expr {$x - 23}] [expr {min($y - 58 * $dir, $y + 10 * $dir)}] \
                        [expr {$x + 23}] [expr {max($y - 58 * $dir, $y + 10 * $dir)}]
                }
                paint_box metal1 [expr {[lindex $pads 0] - 23}] [expr {min($y - 58 * $dir, $y - 28 * $dir)}] \
                    [expr {[lindex $pads end] + 23}] [expr {max($y - 58 * $dir, $y - 28 * $dir)}]
                if {$left in $routed} {
                    lassign [pad_via $name outer] column y reach
                    connect $channel $left $column $y $reach
                }
            } else {
                # A PMOS row has no room for the bar under its rail, so the
                # outer pads meet on their track, or through a strap on the left.
                set outer [list outer]
                if {!$strapped} {
                    lappend outer outer_left
                }
                foreach which $outer {
                    lassign [pad_via $name $which] column y reach
                    connect $channel $left $column $y $reach
                }
            }
            if {$right in $routed} {
                lassign [pad_via $name middle] column y reach
                connect $channel $right $column $y $reach
            }
        }
    }
}

# A device stacked on the rail side of its channel-side partner joins it
# on metal2 where their nets agree.
proc wire_stack {rail channel} {
    global placed
    lassign [dict get $placed($rail) nets] left gate right
    lassign [dict get $placed($channel) nets] channel_left channel_gate channel_right
    set dir [dict get $placed($rail) dir]
    if {$gate eq $channel_gate} {
        lassign [gate_via $rail] x y
        set end [expr {[dict get $placed($channel) yc] + $dir * ([dict get $placed($channel) hw] + [dict get $placed($channel) gate])}]
        paint_box metal2 [expr {$x - 30}] [expr {min($y, $end)}] [expr {$x + 30}] [expr {max($y, $end)}]
    }
    foreach which {left right} net [list $left $right] other [list $channel_left $channel_right] x [pad_x $rail] {
        if {$net eq "vss"} {
            rail_pad $rail $x
        } elseif {$net eq $other} {
            lassign [pad_via $rail $which] column y0
            lassign [pad_via $channel $which] column y1 y2
            paint_box metal2 [expr {$column - 30}] [expr {min($y0, $y2)}] [expr {$column + 30}] [expr {max($y0, $y2)}]
        }
    }
}

proc draw_tracks {channel} {
    global span tracks
    foreach net [dict keys $tracks($channel)] {
        if {![info exists span($channel,$net)]} {
            error "no column reaches track $net of channel $channel"
        }
        set xs [lsort -integer $span($channel,$net)]
        set y [track_y $channel $net]
        paint_box metal1 [expr {[lindex $xs 0] - 32}] $y [expr {[lindex $xs end] + 32}] [expr {$y + 52}]
    }
}

proc column_x {reference} {
    global placed width
    lassign $reference name dx
    if {$name eq "x"} {
        return $dx
    }
    if {$name eq "right"} {
        return [expr {$width + $dx}]
    }
    return [expr {[dict get $placed($name) xc] + $dx}]
}

# rows
# Rows 2 and 3 sit 1.05 um apart, because the vq guard ring of row 2 must
# keep 0.76 um from the vss guard ring of row 3 (diff/tap.20). The right
# margin keeps the vdd well 1 um inside the edge and holds the out and vdd
# columns.
set rail 96
set margin 300

# Row p2 starts 1.58 um left of the others, because its two-finger release
# PMOS are that much wider than one finger, and the devices after them must
# stay over the recovery latch's columns in row n2. Row p1 starts 0.79 um left
# of row n1, because rearm_nand_p1 (two fingers) is that much wider than the
# device below it, and the rest of the row must stay over the columns of row n1.
set start [expr {$margin + 316}]
set p1_start [expr {$start - 158}]
set bottom 66
set p1 [expr {$bottom + $pair_height(a)}]
set n2 [expr {$p1 + 210}]
set p2 [expr {$n2 + $pair_height(b)}]
set end [expr {max([place_row n1 $start $bottom 1], [place_row p1 $p1_start $p1 -1], \
    [place_row n2 $start $n2 1], [place_row p2 $margin $p2 -1])}]
set width [expr {$end + 253}]
set vdd_bottom [expr {$p2 + 76}]
set height [expr {$vdd_bottom + $rail}]

# channel bases
foreach {channel nrow prow} {a n1 p1 b n2 p2} {
    set low {}
    foreach name [row_devices $nrow] {
        lappend low [metal_edge $name]
    }
    set base($channel,n) [expr {[tcl::mathfunc::min {*}$low] + 28}]
    set high {}
    foreach name [row_devices $prow] {
        lappend high [metal_edge $name]
    }
    set base($channel,p) [expr {[tcl::mathfunc::max {*}$high] - 80}]
}

# device wiring
foreach {row channel} {n1 a p1 a n2 b p2 b} {
    wire_row $row $channel
}
foreach name [array names placed] {
    if {[dict get $placed($name) role] eq "rail"} {
        foreach partner $sequence([dict get $placed($name) row]) {
            if {[dict get $placed($partner) xc] == [dict get $placed($name) xc]} {
                wire_stack $name $partner
            }
        }
    }
}

# columns past the rows
foreach {net kind reference} $columns {
    set x [column_x $reference]
    switch $kind {
        pin {
            connect a $net $x 0
        }
        riser {
            connect a $net $x [expr {[track_y b $net] + 58}]
            connect b $net $x [expr {[track_y a $net] - 6}]
        }
        top {
            connect b $net $x $height
        }
        edge {
            connect b $net $x 0
        }
        vdd {
            connect a $net $x [expr {$vdd_bottom + 80}]
            paint_box via1 [expr {$x - 26}] [expr {$vdd_bottom + 22}] [expr {$x + 26}] [expr {$vdd_bottom + 74}]
        }
        vq {
            connect b $net $x [expr {$p2 + 32}]
            paint_box via1 [expr {$x - 26}] [expr {$p2 - 26}] [expr {$x + 26}] [expr {$p2 + 26}]
        }
    }
}
draw_tracks a
draw_tracks b

# supply rails
# The top vq rail stops short of the vdd wells, whose guard rings and sources
# run straight up to the vdd rail instead.
set first_vdd [lindex $sequence(p2) [lsearch -exact [lmap name $sequence(p2) {rail_net $name}] vdd]]
set vdd_left [expr {[dict get $placed($first_vdd) xc] - [dict get $placed($first_vdd) half_x] - 100}]
paint_box metal1 0 0 $width $rail
paint_box metal1 0 [expr {$p1 - 48}] $width [expr {$p1 + 48}]
paint_box metal1 0 [expr {$n2 - 48}] $width [expr {$n2 + 48}]
paint_box metal1 0 [expr {$p2 - 48}] [expr {$vdd_left - 100}] [expr {$p2 + 48}]
paint_box metal1 $vdd_left [expr {$p2 - 48}] $width $vdd_bottom
paint_box metal1 0 $vdd_bottom $width $height

# Wells closer than 2 um to another of the same supply are filled across.
foreach row {p1 p2} {
    set wells {}
    foreach name [row_devices $row] {
        set g $placed($name)
        set reach [expr {[dict get $g thick] ? 95 : 53}]
        set x0 [expr {[dict get $g xc] - [dict get $g half_x] - $reach}]
        set x1 [expr {[dict get $g xc] + [dict get $g half_x] + $reach}]
        set edge [expr {[dict get $g yc] - [dict get $g half_y] - $reach}]
        set rim [expr {[dict get $g yc] + [dict get $g half_y]}]
        lappend wells [list $x0 $x1 $edge $rim [rail_net $name]]
    }
    foreach a $wells {
        foreach b $wells {
            lassign $a ax0 ax1 aedge rim anet
            lassign $b bx0 bx1 bedge brim bnet
            if {$bx0 - $ax1 > 0 && $bx0 - $ax1 < 400 && $anet eq $bnet} {
                paint_box nwell $ax1 [expr {max($aedge, $bedge)}] $bx0 $rim
            }
        }
    }
}

# vss and vq joined along the left edge
paint_box metal2 20 16 80 [expr {$n2 + 32}]
paint_box via1 24 22 76 74
paint_box via1 24 [expr {$n2 - 26}] 76 [expr {$n2 + 26}]
paint_box metal2 108 [expr {$p1 - 32}] 168 [expr {$p2 + 32}]
paint_box via1 112 [expr {$p1 - 26}] 164 [expr {$p1 + 26}]
paint_box via1 112 [expr {$p2 - 26}] 164 [expr {$p2 + 26}]

# ports
foreach {net kind reference} $columns {
    set x [column_x $reference]
    if {$kind in {pin edge}} {
        box [expr {$x - 30}] 0 [expr {$x + 30}] $rail
    } elseif {$kind eq "top"} {
        box [expr {$x - 30}] [expr {$height - $rail}] [expr {$x + 30}] $height
    } else {
        continue
    }
    label $net c metal2
    port make
}
box 0 0 $width $rail
label vss c metal1
port make
box 0 [expr {$p2 - 48}] [expr {$vdd_left - 100}] [expr {$p2 + 48}]
label vq c metal1
port make
box 0 $vdd_bottom $width $height
label vdd c metal1
port make

save quaspad_control
gds write quaspad_control.gds

# Units and snap go back for the scripts sourced after this one.
snap $saved_snap
units $saved_units
