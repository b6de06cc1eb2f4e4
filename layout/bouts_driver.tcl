drc off

# DEVICES
# Sizes follow the driver schematic. MOS nets are drain gate source, and the ring is the bulk. The
# footers are drawn with five fingers of 3.8 um, since six fingers of 19 um total fall off the grid.
#   name   model  w     l     fingers nets
set devices {
    Mpdn   nmos   0.5   0.13  1   {pdb pd vss}
    Mpdp   pmos   1     0.13  1   {pdb pd vdd}
    Mgnp   nmos   6     0.13  2   {cp bs gmp}
    Mgep   nmos   16    0.13  4   {gmp pdb vss}
    Mgpp   pmos   14    0.13  2   {cp bs vdd}
    Mgfp   pmos   0.5   0.13  1   {cp pdb vdd}
    Mhp    pmos   60    0.13  12  {hp pd vdd}
    Mopp   pmos   30    0.13  6   {dp cp hp}
    Monp   nmos   9.6   0.13  3   {dp cp fp}
    Mfp    nmos   19    0.13  5   {fp pdb vss}
    Mgnn   nmos   6     0.13  2   {cn bsb gmn}
    Mgen   nmos   16    0.13  4   {gmn pdb vss}
    Mgpn   pmos   14    0.13  2   {cn bsb vdd}
    Mgfn   pmos   0.5   0.13  1   {cn pdb vdd}
    Mhn    pmos   60    0.13  12  {hn pd vdd}
    Mopn   pmos   30    0.13  6   {dn cn hn}
    Monn   nmos   9.6   0.13  3   {dn cn fn}
    Mfn    nmos   19    0.13  5   {fn pdb vss}
}

set ports {vdd vss bs bsb pd dp dn}

# FLOORPLAN
# Rows from the bottom up. The power-down inverter sits on the centre line, and the p side is listed
# from the centre outwards. The n side is its mirror image, each device swapped for its partner.
set rows {
    {Mpdn {Mgep Mgnp Monp Mfp}}
    {Mpdp {Mgfp Mgpp Mopp Mhp}}
}
set partners {Mgnp Mgnn Mgep Mgen Mgpp Mgpn Mgfp Mgfn Mhp Mhn Mopp Mopn Monp Monn Mfp Mfn}
set sided {bs bsb cp cn gmp gmn hp hn fp fn dp dn}
set wide {vdd vss}

# RULES (um)
set gap 1.5
set track_width 0.3
set wide_width 1.0
set track_space 0.4
set trunk_pitch 0.8
set trunk_width 0.3
set drop_width 0.2

# HELPERS
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Each finger's width, which the generator takes
proc finger_device {name} {
    lassign [device $name] model w l fingers nets
    return [list $model [expr {double($w) / $fingers}] $l $fingers $nets]
}

proc partner {name} {
    global partners
    set position [lsearch $partners $name]
    if {$position < 0} {error "$name has no partner"}
    return [lindex $partners [expr {$position ^ 1}]]
}

proc partner_net {net} {
    global sided
    set position [lsearch $sided $net]
    return [expr {$position < 0 ? "" : [lindex $sided [expr {$position ^ 1}]]}]
}

proc net_width {net} {
    global wide track_width wide_width
    return [expr {$net in $wide ? $wide_width : $track_width}]
}

proc terminal_net {model nets role} {
    set bulk [expr {$model eq "pmos" ? "vdd" : "vss"}]
    return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b $bulk] $role]
}

# Pins of a cell placed with its origin at x0 (side 1) or mirrored about x = 0 with its origin at
# -x0 (side -1), at y = 0
proc placed_pins {name x0 side} {
    lassign [finger_device $name] model w l fingers nets
    lassign [make_cell $model $w $l $fingers] cell outline cell_pins
    set oy [lindex $outline 1]
    set cx [expr {$side * $x0}]
    set pins {}
    foreach pin $cell_pins {
        set extras [lassign $pin role px py layer]
        set shifted {}
        foreach extra $extras {
            lassign $extra elayer ex1 ey1 ex2 ey2
            lappend shifted [list $elayer [expr {$cx + $side * $ex1}] [expr {$ey1 - $oy}] \
                [expr {$cx + $side * $ex2}] [expr {$ey2 - $oy}]]
        }
        lappend pins [list [terminal_net $model $nets $role] [expr {$cx + $side * $px}] [expr {$py - $oy}] \
            $layer $shifted]
    }
    return [list [list $cell $cx [expr {-$oy}] [expr {$side > 0 ? 0 : "h"}]] $pins]
}

proc outline_of {name} {
    lassign [finger_device $name] model w l fingers
    return [lindex [make_cell $model $w $l $fingers] 1]
}

# PLACE ROWS
# Each row is laid out at y = 0 first, since channel heights are known only once every pin is. A
# place on the p side is as wide as the wider of the pair, so that a slip in one side's size still
# leaves both copies mirrored about the centre line.
set layout_rows {}
set used {}
set centre_half 0
foreach row $rows {
    lassign [outline_of [lindex $row 0]] x1 - x2
    set centre_half [expr {max($centre_half, ($x2 - $x1) / 2.0 + $gap)}]
}
foreach row $rows {
    lassign $row centre side_devices
    set row_cells {}
    set row_pins {}
    lassign [outline_of $centre] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    lassign [placed_pins $centre [snap [expr {-($x1 + $x2) / 2.0}]] 1] cell pins
    lappend row_cells $cell
    lappend row_pins {*}$pins
    lappend used $centre
    set x_left [expr {-$centre_half}]
    foreach name $side_devices {
        set other [partner $name]
        lappend used $name $other
        set width 0
        foreach item [list $name $other] side {1 -1} {
            lassign [outline_of $item] ox1 oy1 ox2 oy2
            set width [expr {max($width, $ox2 - $ox1)}]
            set height [expr {max($height, $oy2 - $oy1)}]
            lassign [placed_pins $item [snap [expr {$x_left - $ox2}]] $side] cell pins
            lappend row_cells $cell
            lappend row_pins {*}$pins
        }
        set x_left [expr {$x_left - $width - $gap}]
    }
    lappend layout_rows [list $row_cells $row_pins $height [expr {-$x_left}]]
}
foreach {name model w l fingers nets} $devices {
    if {$name ni $used} {error "$name is in no row of the floorplan"}
}

# TRUNKS
# Nets found in more than one channel get Metal4 trunks beyond the rows. A p net's trunk is at the
# left edge and its partner's at the mirrored place on the right; a shared net has one at each edge.
set half_width 0
foreach row $layout_rows {set half_width [expr {max($half_width, [lindex $row 3])}]}

set channel_of [dict create]
set index 0
foreach row $layout_rows {
    foreach pin [lindex $row 1] {dict lappend channel_of [lindex $pin 0] $index}
    incr index
}
dict for {net found} $channel_of {dict set channel_of $net [lsort -unique -integer $found]}

set trunk_x [dict create]
set i 0
foreach net [lsort [dict keys $channel_of]] {
    if {[llength [dict get $channel_of $net]] < 2} continue
    set position [lsearch $sided $net]
    if {$position >= 0 && $position % 2} continue
    set x [snap [expr {$half_width + 2.0 + $i * $trunk_pitch}]]
    if {$position < 0} {
        dict set trunk_x $net [list [expr {-$x}] $x]
    } else {
        dict set trunk_x $net [list [expr {-$x}]]
        dict set trunk_x [partner_net $net] [list $x]
    }
    incr i
}

# CHANNELS
# Slots are ordered by the p side's pins, most pins nearest the row. A p net and its partner share
# a slot, one in each half; a shared net's track runs across both halves.
set channels {}
foreach row $layout_rows {
    set count [dict create]
    foreach pin [lindex $row 1] {
        set position [lsearch $sided [lindex $pin 0]]
        if {$position >= 0 && $position % 2} continue
        dict incr count [lindex $pin 0]
    }
    set order {}
    foreach net [lsort [dict keys $count]] {lappend order [list [dict get $count $net] $net]}
    set slots {}
    foreach item [lsort -integer -decreasing -index 0 $order] {
        set net [lindex $item 1]
        set other [partner_net $net]
        lappend slots [expr {$other eq "" ? [list $net] : [list $net $other]}]
    }
    lappend channels $slots
}

# STACK ROWS AND CHANNELS
load bouts_driver
set y 0.0
set track_y [dict create]
set rows_drawn {}
set index 0
foreach row $layout_rows slots $channels {
    lassign $row row_cells row_pins height
    set y [expr {$y + $track_space}]
    foreach slot [lreverse $slots] {
        set width [net_width [lindex $slot 0]]
        set ty [snap [expr {$y + $width / 2.0}]]
        foreach net $slot {dict set track_y "$index $net" $ty}
        set y [expr {$y + $width + $track_space}]
    }
    set y [snap [expr {$y + 2.0}]]
    foreach c $row_cells {
        lassign $c cell cx cy orient
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um [expr {$cy + $y}]um $orient
    }
    lappend rows_drawn [list $index $y $row_pins]
    set y [expr {$y + $height + 2.0}]
    incr index
}

# PINS AND DROPS
set extent [dict create]
foreach row $rows_drawn {
    lassign $row index base row_pins
    foreach pin $row_pins {
        lassign $pin net x py layer extras
        set py [expr {$py + $base}]
        foreach extra $extras {
            lassign $extra elayer ex1 ey1 ex2 ey2
            rect $elayer $ex1 [expr {$ey1 + $base}] $ex2 [expr {$ey2 + $base}]
        }
        pin_stack $x $py $layer
        set ty [dict get $track_y "$index $net"]
        rect metal4 [expr {$x - $drop_width / 2}] [expr {$ty - 0.17}] [expr {$x + $drop_width / 2}] [expr {$py + 0.17}]
        square via3 $x $ty $via
        dict lappend extent "$index $net" $x
    }
}

# TRACKS
# A shared net's track is the same in both halves, so that every p track has the neighbours of
# its n partner
dict for {key xs} $extent {
    lassign $key index net
    if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
    if {[partner_net $net] eq ""} {
        foreach x $xs {lappend xs [expr {-$x}]}
    }
    set ty [dict get $track_y "$index $net"]
    set half [expr {[net_width $net] / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
}
dict for {net xs} $trunk_x {
    set ys [lmap index [dict get $channel_of $net] {dict get $track_y "$index $net"}]
    foreach x $xs {
        foreach ty $ys {square via3 $x $ty $via}
        rect metal4 [expr {$x - $trunk_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
            [expr {$x + $trunk_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    }
}

# LABELS
# Every net is labelled on the outer end of its track in its first channel, beyond the last via: a p
# net or a shared net at the left end, an n net at the right end, the mirror image of its partner's
proc label_at {net} {
    global channel_of track_y extent trunk_x
    set index [lindex [dict get $channel_of $net] 0]
    set xs [dict get $extent "$index $net"]
    if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
    set position [lsearch $::sided $net]
    if {$position >= 0 && $position % 2} {
        set x [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    } else {
        set x [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    }
    set ty [dict get $track_y "$index $net"]
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$ty - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$ty + 0.05}]]um
    label $net c metal3
}

set number 1
foreach port $ports {
    label_at $port
    select area label
    port make $number
    select clear
    incr number
}
foreach net [lsort [dict keys $channel_of]] {
    if {$net ni $ports} {label_at $net}
}

# OUTPUT
select top cell
cd $env(LAYOUT_WORK)
save bouts_driver
gds write $env(LAYOUT_GDS)
quit -noprompt
