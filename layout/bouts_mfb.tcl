drc off

# NETS
# Each p net with its n partner. The right half of the network is the left half mirrored, with every
# net swapped for its partner (the p half takes its feedback from outn).
set partners {
    dp dn r1p r1n r1pd r1nd r1px r1nx xp xn r2p r2n r2po r2no r2px r2nx r3p r3n
    inp inn outn outp c1p c1n c2p c2n
}

# DEVICES
# Sizes follow the schematic. w of a MOS is its total, split over its fingers; a capacitor is drawn
# as that many units of w by l. MOS nets are drain gate source (the ring is the bulk), cap_cmim nets
# top bottom, rppd nets a b with its fingers as series segments.
# The kit's generator draws a MIM of at most 30 um a side, so each capacitor is split into units
# whose total, perimeter included, stays within 0.1 % of the schematic's. The range switches have
# 15 um fingers, since the model gives narrow fingers a higher on-resistance (three 10 um fingers
# read a third more than one of 30 um).
#   name    model  w      l      fingers nets
set devices {
    S1p     nmos   30     1      2   {r1p wide xp}
    S1n     nmos   30     1      2   {r1n wide xn}
    S2p     nmos   30     1      2   {r2p wide xp}
    S2n     nmos   30     1      2   {r2n wide xn}
    S3p     nmos   60     1      4   {r3p wide inp}
    S3n     nmos   60     1      4   {r3n wide inn}
    T1p     nmos   100    1      10  {xp narrow c1p}
    T1n     nmos   100    1      10  {xn narrow c1n}
    T2p     nmos   40     1      4   {inp narrow c2p}
    T2n     nmos   40     1      4   {inn narrow c2n}
    J1p     nmos   0.5    0.13   1   {c1p wide vss}
    J1n     nmos   0.5    0.13   1   {c1n wide vss}
    J2p     nmos   0.5    0.13   1   {c2p wide vss}
    J2n     nmos   0.5    0.13   1   {c2n wide vss}
    Mkn     nmos   40     1      4   {xp clamp xn}
    Mkp     pmos   40     0.5    4   {xp clampb xn}
    Mk2pn   nmos   20     1      2   {outn clamp inp}
    Mk2pp   pmos   20     0.5    2   {outn clampb inp}
    Mk2nn   nmos   20     1      2   {outp clamp inn}
    Mk2np   pmos   20     0.5    2   {outp clampb inn}
    C2pa    cmim   24.98  24.98  3   {inp outn}
    C2pb    cmim   24.98  24.98  3   {c2p outn}
    C2na    cmim   24.98  24.98  3   {inn outp}
    C2nb    cmim   24.98  24.98  3   {c2n outp}
    C1a1    cmim   27.58  27.58  2   {xp xn}
    C1a2    cmim   27.58  27.58  2   {xn xp}
    C1b1    cmim   27.2   27.2   3   {c1p c1n}
    C1b2    cmim   27.2   27.2   3   {c1n c1p}
    Cpa     cmim   18.7   18.7   1   {r1p r1n}
    Cpb     cmim   18.7   18.7   1   {r1n r1p}
    Mrbn1   nmos   0.5    0.13   1   {narrow range vss}
    Mrbn2   nmos   0.5    0.13   1   {narrow pd vss}
    Mrbp1   pmos   2      0.13   1   {narrowpu range vdd}
    Mrbp2   pmos   2      0.13   1   {narrow pd narrowpu}
    Mrn     nmos   0.5    0.13   1   {rangeb range vss}
    Mrp     pmos   1      0.13   1   {rangeb range vdd}
    Mwn1    nmos   2      0.13   1   {wide rangeb vss}
    Mwn2    nmos   2      0.13   1   {wide pd vss}
    Mwp1    pmos   16     0.13   2   {widepu pd vdd}
    Mwp2    pmos   16     0.13   2   {wide rangeb widepu}
    Rdw     rppd   0.5    195    8   {pd delayw}
    Cdw     cmim   20     20     1   {delayw vss}
    Rdn     rppd   0.5    195    8   {pd delayn}
    Cdn     cmim   19.95  19.95  3   {delayn vss}
    Man1    nmos   1      0.13   1   {delayb range an1}
    Man2    nmos   1      0.13   1   {an1 delayw vss}
    Man3    nmos   1      0.13   1   {delayb rangeb an3}
    Man4    nmos   1      0.13   1   {an3 delayn vss}
    Map1    pmos   2      0.13   1   {ap1 range vdd}
    Map2    pmos   2      0.13   1   {ap1 delayw vdd}
    Map3    pmos   2      0.13   1   {delayb rangeb ap1}
    Map4    pmos   2      0.13   1   {delayb delayn ap1}
    Mn1     nmos   0.5    0.13   1   {clamp pd vss}
    Mn2     nmos   0.5    0.13   1   {clamp delayb vss}
    Mp1     pmos   4      0.13   1   {nor1 pd vdd}
    Mp2     pmos   4      0.13   1   {clamp delayb nor1}
    Mcn     nmos   1      0.13   1   {clampb clamp vss}
    Mcp     pmos   2      0.13   1   {clampb clamp vdd}
}
set device_partners {
    S1p S1n S2p S2n S3p S3n T1p T1n T2p T2n J1p J1n J2p J2n Mk2pn Mk2nn Mk2pp Mk2np Mkn Mkn Mkp Mkp
    C2pa C2na C2pb C2nb C1a1 C1a2 C1b1 C1b2 Cpa Cpb
}

# RESISTOR UNITS
# Every signal resistor is built from one unit, 2 by 38.4 um (5 kohm): R1 and R2 halves are two
# units in series, R3 halves one. The array holds the p units left of the centre line and the n
# units mirrored right of it, with a dummy at each end. Listed from the centre outwards as top and
# bottom nets; neighbours with a common net are joined on Metal2 at that end. Every other net rises
# to the channel above, except dp, which leaves downwards so that the driver's edges run nowhere
# near the X nodes and the op-amp inputs.
set unit_w 2
set unit_l 38.4
set units {
    {inp  r3p}
    {xp   r3p}
    {r1px xp}
    {r1px r1p}
    {r1pd r1p}
    {r1pd dp}
    {xp   r2px}
    {r2p  r2px}
    {r2p  r2po}
    {outn r2po}
}
set falling {dp dn}

set ports {vdd vss dp dn inp inn outp outn range pd}

# FLOORPLAN
# Rows from the bottom up. A mirrored row lists its left half from the centre outwards and gets
# each device's partner mirrored on the right; "Name:k" puts k fingers of a device that is its own
# partner on each side. A plain row is listed from left to right and centred, and the array row
# lists the devices on either side of the resistor array. The range switches stand over the units
# that they bypass. The wake clamp keeps away from the resistors: its delays and gates take the
# bottom row, with the gates at the two ends, and its transmission gates the outer ends of the
# switch row. The range decode is static, so it may stand in the array row a clearance away.
set rows {
    {plain    {Map1 Map2 Map3 Map4 Man2 Man1 Man3 Man4 Rdw Cdw Cdn Rdn Mn2 Mn1 Mp1 Mp2 Mcn Mcp}}
    {array    {{Mrn Mrp Mrbn1 Mrbn2 Mrbp1 Mrbp2} {Mwn1 Mwn2 Mwp1 Mwp2}}}
    {mirrored {S3p S1p S2p T1p J1p T2p J2p Mk2pn Mk2pp Mkn:2 Mkp:2}}
    {mirrored {Cpa C1a1}}
    {mirrored {C1b1}}
    {mirrored {C2pa}}
    {mirrored {C2pb}}
}
set wide {vdd vss}

# RULES (um)
set gap 1.5           ;# between device outlines
set clearance 25.0    ;# from the resistor array to the range decode beside it
set centre_half 0.75  ;# half the space between the two halves of a mirrored row
set track_width 0.3
set wide_width 0.6
set track_space 0.4
set row_margin 2.0    ;# between a row's cells and the nearest track
set trunk_pitch 0.8
set trunk_width 0.3
set gutter 3.0        ;# from the widest row to the first trunk
set drop_width 0.2
set drop_clear 0.45   ;# least centre distance of two Metal4 drops of different nets
set head_offset 0.5   ;# via stacks on a resistor head, off its centre so both heads can rise

# HELPERS
source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc partner_net {net} {
    global partners
    set position [lsearch -exact $partners $net]
    return [expr {$position < 0 ? "" : [lindex $partners [expr {$position ^ 1}]]}]
}

proc swapped {net} {
    set other [partner_net $net]
    return [expr {$other eq "" ? $net : $other}]
}

proc side_of_net {net} {
    global partners
    set position [lsearch -exact $partners $net]
    if {$position < 0} {return both}
    return [expr {$position % 2 ? "right" : "left"}]
}

proc partner_device {name} {
    global device_partners
    foreach {a b} $device_partners {
        if {$a eq $name} {return $b}
        if {$b eq $name} {return $a}
    }
    error "$name has no partner, so it cannot stand in a mirrored row"
}

proc terminal_net {model nets role} {
    switch $model {
        nmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vss] $role]}
        pmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vdd] $role]}
        rppd {return [dict get [list a [lindex $nets 0] b [lindex $nets 1] bulk vss] $role]}
        cmim {return [dict get [list a [lindex $nets 0] b [lindex $nets 1]] $role]}
    }
}

# The right copy takes the left device's nets swapped, so its partner must have exactly those
proc check_partner {name other} {
    lassign [device $name] model w l fingers nets
    lassign [device $other] other_model other_w other_l other_fingers other_nets
    if {[list $model $w $l $fingers] ne [list $other_model $other_w $other_l $other_fingers]} {
        error "$name and $other differ in size, so they cannot mirror each other"
    }
    set expected [lmap net $nets {swapped $net}]
    set reversed [list [lindex $expected 2] [lindex $expected 1] [lindex $expected 0]]
    if {$other_nets ne $expected && ($model eq "cmim" || $other_nets ne $reversed)} {
        error "$other is not $name with its nets swapped"
    }
}

# Cells of one device: {cell outline pins nets model} for each copy in the row
proc device_cells {name count} {
    lassign [device $name] model w l fingers nets
    if {$model eq "cmim"} {
        set cell [make_cell cmim $w $l 1]
        return [lrepeat $fingers [list {*}$cell $nets $model]]
    }
    if {$model eq "rppd"} {
        return [list [list {*}[make_cell rppd $w $l $fingers] $nets $model]]
    }
    if {$count eq ""} {set count $fingers}
    return [list [list {*}[make_cell $model [expr {double($w) / $fingers}] $l $count] $nets $model]]
}

# A placed pin: {net x y layer extras direction}, y from the row's base
proc placed_pins {cell_pins nets model x_origin y_origin side} {
    set found {}
    foreach pin $cell_pins {
        set extras [lassign $pin role px py layer]
        set shifted {}
        foreach extra $extras {
            lassign $extra elayer ex1 ey1 ex2 ey2
            lappend shifted [list $elayer [expr {$x_origin + $side * $ex1}] \
                [expr {$ey1 + $y_origin}] [expr {$x_origin + $side * $ex2}] [expr {$ey2 + $y_origin}]]
        }
        lappend found [list [terminal_net $model $nets $role] [expr {$x_origin + $side * $px}] \
            [expr {$py + $y_origin}] $layer $shifted down]
    }
    return $found
}

# RESISTOR ARRAY
# One rppd cell of all units and both dummies. Returns its outline, its pins and its own shapes (the
# Metal2 links and the straps that tie each dummy's heads to the ring), and the labels of the nets
# that only the links carry.
proc resistor_array {} {
    global unit_w unit_l units head_offset falling
    set count [expr {2 * [llength $units] + 2}]
    set name [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l nx $count bar 0]
    set shapes [generated_shapes $name]
    set outline [bounds [concat {*}[dict values $shapes]]]

    # Contact heads of the segments from the left, top and bottom, as {x y}
    set tops {}
    set bottoms {}
    foreach r [layer_rects $shapes polycont] {
        lassign $r x1 y1 x2 y2
        set head [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$y1 > 0} {lappend tops $head} else {lappend bottoms $head}
    }
    set tops [lsort -real -index 0 $tops]
    set bottoms [lsort -real -index 0 $bottoms]
    if {[llength $tops] != $count} {
        error "resistor array: [llength $tops] heads for $count segments"
    }

    # Nets of each segment from the left; the dummies carry none
    set half [expr {$count / 2}]
    set nets [lrepeat $count {}]
    set position 1
    foreach unit $units {
        lassign $unit top bottom
        lset nets [expr {$half - $position}] [list $top $bottom]
        lset nets [expr {$half - 1 + $position}] [list [swapped $top] [swapped $bottom]]
        incr position
    }

    set external $::ports
    foreach {dname model w l fingers dnets} $::devices {lappend external {*}$dnets}
    lassign [bounds [layer_rects $shapes psubdiffcont]] rx1 ry1 rx2 ry2
    set pins {}
    set drawn {}
    set labels {}
    set leftwards {}
    set rightwards {}
    for {set i 0} {$i < $half} {incr i} {
        lappend leftwards [expr {$half - 1 - $i}]
        lappend rightwards [expr {$half + $i}]
    }
    foreach end {0 1} heads [list $tops $bottoms] {
        # Each half from the centre outwards, so that the right half is the mirror of the left
        foreach order [list $leftwards $rightwards] side {1 -1} {
            set previous ""
            foreach i $order {
                lassign [lindex $heads $i] x y
                set net [lindex $nets $i $end]
                if {$net eq ""} {
                    # Dummy: both heads strapped on Metal1 to the ring, so LVS drops it as shorted
                    set ring [expr {$end ? $ry1 + 0.08 : $ry2 - 0.08}]
                    lappend drawn [list metal1 [expr {$x - 0.3}] [expr {min($y, $ring)}] \
                        [expr {$x + 0.3}] [expr {max($y, $ring)}]]
                    continue
                }
                if {$net eq $previous} {
                    lappend drawn [list metal2 [expr {min($x, $x_previous)}] [expr {$y - 0.185}] \
                        [expr {max($x, $x_previous)}] [expr {$y + 0.185}]]
                    if {$net ni $external} {
                        lappend labels [list $net [expr {($x + $x_previous) / 2.0}] $y]
                    }
                    set x_previous $x
                    continue
                }
                set previous $net
                set x_previous $x
                if {$net ni $external} continue
                # One via stack a group of joined heads, off centre: outwards on top, inwards below
                set offset [expr {($end ? 1 : -1) * $side * $head_offset}]
                set direction [expr {$net in $falling ? "down" : "up"}]
                lappend pins [list $net [expr {$x + $offset}] $y m2 {} $direction]
            }
        }
    }

    # Ring ties at both upper corners
    lappend pins [list vss [expr {$rx1 + 0.08}] [expr {$ry2 - 0.08}] m1 {} up]
    lappend pins [list vss [expr {$rx2 - 0.08}] [expr {$ry2 - 0.08}] m1 {} up]
    return [list $name $outline $pins $drawn $labels]
}

# Devices packed from left to right, starting at x_start: {cells pins x_end height}
proc pack {names x_start} {
    global gap
    set cells {}
    set pins {}
    set height 0
    set x $x_start
    foreach name $names {
        foreach copy [device_cells $name ""] {
            lassign $copy cell outline cell_pins nets model
            lassign $outline ox1 oy1 ox2 oy2
            set height [expr {max($height, $oy2 - $oy1)}]
            set x_origin [snap [expr {$x - $ox1}]]
            lappend cells [list $cell $x_origin [expr {-$oy1}] 0]
            lappend pins {*}[placed_pins $cell_pins $nets $model $x_origin [expr {-$oy1}] 1]
            set x [expr {$x + $ox2 - $ox1 + $gap}]
        }
    }
    return [list $cells $pins [expr {$x - $gap}] $height]
}

# PLACE ROWS
# Rows are laid out at y = 0 first, since channel heights are known only once every pin is
set layout_rows {}
set used {}
foreach row $rows {
    lassign $row kind items
    set row_cells {}
    set row_pins {}
    set row_shapes {}
    set row_labels {}
    set height 0
    set extent 0
    if {$kind eq "array"} {
        lassign [resistor_array] cell outline pins drawn labels
        lassign $outline ox1 oy1 ox2 oy2
        lappend row_cells [list $cell 0 [expr {-$oy1}] 0]
        foreach pin $pins {
            lassign $pin net x y layer extras direction
            lappend row_pins [list $net $x [expr {$y - $oy1}] $layer $extras $direction]
        }
        foreach shape $drawn {
            lassign $shape layer x1 y1 x2 y2
            lappend row_shapes [list $layer $x1 [expr {$y1 - $oy1}] $x2 [expr {$y2 - $oy1}]]
        }
        foreach label $labels {
            lassign $label net x y
            lappend row_labels [list $net $x [expr {$y - $oy1}] metal2]
        }
        set height [expr {$oy2 - $oy1}]
        set extent $ox2

        # Logic beside the array, kept a clearance away from its units
        lassign $items left right
        lappend used {*}$left {*}$right
        lassign [pack $left 0] - - width
        lassign [pack $left [expr {-$ox2 - $clearance - $width}]] cells pins - left_height
        lappend row_cells {*}$cells
        lappend row_pins {*}$pins
        lassign [pack $right [expr {$ox2 + $clearance}]] cells pins x_end right_height
        lappend row_cells {*}$cells
        lappend row_pins {*}$pins
        set height [tcl::mathfunc::max $height $left_height $right_height]
        set extent [tcl::mathfunc::max $extent [expr {$ox2 + $clearance + $width}] $x_end]
    } elseif {$kind eq "mirrored"} {
        set x_left [expr {-$centre_half}]
        foreach item $items {
            lassign [split $item :] name count
            set other [partner_device $name]
            lappend used $name $other
            check_partner $name $other
            set left [device_cells $name $count]
            foreach copy $left {
                lassign $copy cell outline cell_pins nets model
                lassign $outline ox1 oy1 ox2 oy2
                set height [expr {max($height, $oy2 - $oy1)}]
                set x_origin [snap [expr {$x_left - $ox2}]]
                lappend row_cells [list $cell $x_origin [expr {-$oy1}] 0]
                lappend row_cells [list $cell [expr {-$x_origin}] [expr {-$oy1}] h]
                lappend row_pins {*}[placed_pins $cell_pins $nets $model $x_origin [expr {-$oy1}] 1]
                lappend row_pins {*}[placed_pins $cell_pins [lmap net $nets {swapped $net}] $model \
                    [expr {-$x_origin}] [expr {-$oy1}] -1]
                set x_left [expr {$x_left - ($ox2 - $ox1) - $gap}]
            }
        }
        set extent [expr {-$x_left}]
    } else {
        lappend used {*}$items
        lassign [pack $items 0] - - width
        lassign [pack $items [expr {-$width / 2.0}]] row_cells row_pins - height
        set extent [expr {$width / 2.0}]
    }
    lappend layout_rows [list $row_cells $row_pins $height $extent $row_shapes $row_labels]
}
foreach {name model w l fingers nets} $devices {
    if {$name ni $used} {error "$name is in no row of the floorplan"}
}

# CHANNELS
# Channel k lies under row k and takes that row's falling pins and the rising pins of the row below
set half_width 0
foreach row $layout_rows {set half_width [expr {max($half_width, [lindex $row 3])}]}
set row_count [llength $layout_rows]
set channel_pins [lrepeat [expr {$row_count + 1}] {}]
set index 0
foreach row $layout_rows {
    foreach pin [lindex $row 1] {
        set channel [expr {[lindex $pin 5] eq "up" ? $index + 1 : $index}]
        lset channel_pins $channel [concat [lindex $channel_pins $channel] [list $pin]]
    }
    incr index
}

set channels_of [dict create]
set index 0
foreach pins $channel_pins {
    foreach pin $pins {dict lappend channels_of [lindex $pin 0] $index}
    incr index
}
dict for {net found} $channels_of {dict set channels_of $net [lsort -unique -integer $found]}

# TRUNKS
# A net in more than one channel, and every port, gets a Metal4 trunk in a gutter: a p net on the
# left, its n partner at the mirrored place on the right, and a net of both halves on both sides
set trunk_x [dict create]
set count 0
foreach net [lsort [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] < 2 && $net ni $ports} continue
    if {[side_of_net $net] eq "right"} continue
    set x [snap [expr {$half_width + $gutter + $count * $trunk_pitch}]]
    if {[side_of_net $net] eq "left"} {
        dict set trunk_x $net [list [expr {-$x}]]
        dict set trunk_x [partner_net $net] [list $x]
    } else {
        dict set trunk_x $net [list [expr {-$x}] $x]
    }
    incr count
}

proc net_width {net} {
    global wide track_width wide_width
    return [expr {$net in $wide ? $wide_width : $track_width}]
}

# SLOTS
# Falling pins take the upper tracks and rising pins the lower ones, so that a drop meets only its
# own track. A p net and its n partner share a slot where their spans do not meet, so both halves
# see the same wiring. Where they meet (a net with pins in both halves, such as xp at the
# antiparallel C1 units) the two tracks lie side by side between vss shields that run across both
# halves, so each sees the same neighbours. Within a group the nets with the most pins lie nearest
# the row above.
proc channel_slots {pins} {
    global trunk_x
    set span [dict create]
    set directions [dict create]
    set counts [dict create]
    foreach pin $pins {
        lassign $pin net x - - - direction
        dict lappend span $net $x
        dict lappend directions $net $direction
        dict incr counts $net
    }
    dict for {net xs} $span {
        if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set items {}
    set taken {}
    foreach net [dict keys $span] {
        if {$net in $taken} continue
        lappend taken $net
        set group [lsort -unique [dict get $directions $net]]
        set rank [expr {$group eq "down" ? 0 : $group eq "up" ? 2 : 1}]
        set other [partner_net $net]
        if {$other eq "" || ![dict exists $span $other]} {
            lappend items [list $rank [dict get $counts $net] $net [list $net]]
            continue
        }
        lappend taken $other
        if {[side_of_net $net] eq "right"} {lassign [list $other $net] net other}
        lassign [dict get $span $net] a1 a2
        lassign [dict get $span $other] b1 b2
        if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} {
            lappend items [list $rank [dict get $counts $net] $net [list $net $other]]
        } else {
            lappend items [list $rank [dict get $counts $net] $net \
                shield [list $net] [list $other] shield]
        }
    }

    # A rising drop beside a falling one of another net needs its track below the other's
    set slot_of [dict create]
    foreach item $items {
        foreach slot [lrange $item 3 end] {
            foreach net $slot {if {$net ne "shield"} {dict set slot_of $net [lindex $item 2]}}
        }
    }
    set above [dict create]
    foreach a $pins {
        lassign $a net_a xa - - - dir_a
        foreach b $pins {
            lassign $b net_b xb - - - dir_b
            if {$dir_a eq "up" && $dir_b eq "down" && abs($xa - $xb) < $::drop_clear} {
                set lower [dict get $slot_of $net_a]
                set upper [dict get $slot_of $net_b]
                if {$lower ne $upper} {dict lappend above $lower $upper}
            }
        }
    }
    set waiting [lsort -index 2 $items]
    set waiting [lsort -integer -index 0 [lsort -integer -decreasing -index 1 $waiting]]
    set placed {}
    set slots {}
    while {[llength $waiting]} {
        set next ""
        foreach item $waiting {
            set key [lindex $item 2]
            set ready 1
            if {[dict exists $above $key]} {
                foreach upper [dict get $above $key] {
                    if {$upper ni $placed} {set ready 0}
                }
            }
            if {$ready} {set next $item; break}
        }
        if {$next eq ""} {
            error "no track order keeps the drops of [lmap item $waiting {lindex $item 2}] apart"
        }
        lappend placed [lindex $next 2]
        foreach slot [lrange $next 3 end] {
            if {$slot ne "shield" || [lindex $slots end] ne "shield"} {lappend slots $slot}
        }
        set waiting [lsearch -all -inline -not -exact $waiting $next]
    }
    return $slots
}

# Drops of different nets must not meet: two falling or two rising drops side by side, or a rising
# drop that passes the track of a falling one at the same place
proc check_drops {index pins track_y} {
    global drop_clear
    foreach a $pins {
        lassign $a net_a xa - - - dir_a
        foreach b $pins {
            lassign $b net_b xb - - - dir_b
            if {$net_a eq $net_b || abs($xa - $xb) >= $drop_clear} continue
            set above_b [expr {[dict get $track_y $net_a] > [dict get $track_y $net_b]}]
            set passes [expr {$dir_a eq "up" && $above_b}]
            if {$dir_a eq $dir_b || $passes} {
                error "channel $index: drops of $net_a and $net_b meet at x = $xa"
            }
        }
    }
}

# STACK ROWS AND CHANNELS
load bouts_mfb
set y 0.0
set track_y [lrepeat [expr {$row_count + 1}] {}]
set row_base {}
set shields {}
for {set index 0} {$index <= $row_count} {incr index} {
    set pins [lindex $channel_pins $index]
    set slot_y [dict create]
    set y [expr {$y + $track_space}]
    foreach slot [lreverse [channel_slots $pins]] {
        if {$slot eq "shield"} {
            set ty [snap [expr {$y + $track_width / 2.0}]]
            lappend shields $ty
            set y [expr {$y + $track_width + $track_space}]
            continue
        }
        set width [tcl::mathfunc::max {*}[lmap net $slot {net_width $net}]]
        set ty [snap [expr {$y + $width / 2.0}]]
        foreach net $slot {dict set slot_y $net $ty}
        set y [expr {$y + $width + $track_space}]
    }
    check_drops $index $pins $slot_y
    lset track_y $index $slot_y
    if {$index == $row_count} break
    set y [snap [expr {$y + $row_margin}]]
    lassign [lindex $layout_rows $index] row_cells - height
    foreach c $row_cells {
        lassign $c cell cx cy orient
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um [expr {$cy + $y}]um $orient
    }
    lappend row_base $y
    set y [expr {$y + $height + $row_margin}]
}

# PINS AND DROPS
set extent [dict create]
set index 0
foreach row $layout_rows base $row_base {
    lassign $row - row_pins - - row_shapes
    foreach shape $row_shapes {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]
    }
    foreach pin $row_pins {
        lassign $pin net x py layer extras direction
        set py [expr {$py + $base}]
        foreach extra $extras {
            lassign $extra elayer ex1 ey1 ex2 ey2
            rect $elayer $ex1 [expr {$ey1 + $base}] $ex2 [expr {$ey2 + $base}]
        }
        pin_stack $x $py $layer
        set channel [expr {$direction eq "up" ? $index + 1 : $index}]
        set ty [dict get [lindex $track_y $channel] $net]
        rect metal4 [expr {$x - $drop_width / 2}] [expr {min($ty, $py) - 0.17}] \
            [expr {$x + $drop_width / 2}] [expr {max($ty, $py) + 0.17}]
        square via3 $x $ty $via
        dict lappend extent "$channel $net" $x
    }
    incr index
}

# TRACKS
dict for {key xs} $extent {
    lassign $key channel net
    if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
    set ty [dict get [lindex $track_y $channel] $net]
    set half [expr {[net_width $net] / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
}

foreach ty $shields {
    lassign [dict get $trunk_x vss] x1 x2
    rect metal3 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] \
        [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
}

dict for {net xs} $trunk_x {
    set ys [lmap channel [dict get $channels_of $net] {dict get [lindex $track_y $channel] $net}]
    if {$net eq "vss"} {lappend ys {*}$shields}
    # A port's trunk may meet one track only, so its ends reach far enough for the Metal4 area
    foreach x $xs {
        foreach ty $ys {square via3 $x $ty $via}
        rect metal4 [expr {$x - $trunk_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $trunk_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

# PORTS
# Each port is labelled at its trunk, on the track of its lowest channel
proc label_box {x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
}

set number 1
foreach port $ports {
    set channel [lindex [dict get $channels_of $port] 0]
    label_box [lindex [dict get $trunk_x $port] 0] [dict get [lindex $track_y $channel] $port]
    label $port c metal3
    select area label
    port make $number
    select clear
    incr number
}

# INNER NETS
# Every other net is labelled with its schematic name, so that the extraction keeps it
foreach net [lsort [dict keys $channels_of]] {
    if {$net in $ports} continue
    set channel [lindex [dict get $channels_of $net] 0]
    set x [tcl::mathfunc::min {*}[dict get $extent "$channel $net"]]
    label_box $x [dict get [lindex $track_y $channel] $net]
    label $net c metal3
}
foreach row $layout_rows base $row_base {
    foreach found [lindex $row 5] {
        lassign $found net x y layer
        label_box $x [expr {$y + $base}]
        label $net c $layer
    }
}

# OUTPUT
select top cell
cd $env(LAYOUT_WORK)
save bouts_mfb
gds write $env(LAYOUT_GDS)
quit -noprompt
