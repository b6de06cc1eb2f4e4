drc off

# DEVICES
# Every transistor is drawn as lone-finger unit cells, so a ratioed device is a set of unit copies
# that the floorplan spreads over its row. w and l are one unit's. A resistor is one cell of series
# segments, each a unit of the schematic. MOS nets are drain gate source (the ring is the bulk),
# rppd nets a b. The dummies have every terminal on their rail, so they are off and LVS drops them.
#   name   model  w     l      units  nets
set devices {
    Mpdn   nmos   0.5   0.13   1  {pdb pd vss}
    Mpdp   pmos   1     0.13   1  {pdb pd vdd}
    Mwn1   nmos   0.5   0.13   1  {wideb range wn}
    Mwn2   nmos   0.5   0.13   1  {wn pdb vss}
    Mwp1   pmos   0.5   0.13   1  {wideb range vdd}
    Mwp2   pmos   0.5   0.13   1  {wideb pdb vdd}
    Rref   rppd   2     19.16  2  {iref rg}
    Mra    nmos   8     1      2  {rg iref rm}
    Mrb    nmos   2     4      1  {rm rg rs}
    Mrs    nmos   2     0.13   1  {rs vdd vss}
    Mna    nmos   8     1      4  {pb iref nm}
    Mnb    nmos   2     4      2  {nm rg ns}
    Mns    nmos   2     0.13   2  {ns pdb vss}
    Mpsc   pmos   2     0.13   1  {psc pd vdd}
    Mpc    pmos   4     0.35   1  {pct pct psc}
    Rcas   rppd   2     28.41  7  {pct pc}
    Mnbc   nmos   2     4      1  {pc rg nsc}
    Mnsc   nmos   2     0.13   1  {nsc pdb vss}
    Dlow   nmos   3     4      1  {pdb rg pdb}
    Dup    nmos   5     1      1  {pdb iref pdb}
    Mps0   pmos   2     0.13   2  {ps0 pd vdd}
    Mp10   pmos   4     0.35   2  {px0 pb ps0}
    Mp20   pmos   4     0.35   2  {pb pc px0}
    Mps1   pmos   2     0.13   1  {ps1 pd vdd}
    Mp11   pmos   4     0.35   1  {px1 pb ps1}
    Mp21   pmos   4     0.35   1  {ibias pc px1}
    Mps3   pmos   2     0.13   3  {ps3 wideb vdd}
    Mp13   pmos   4     0.35   3  {px3 pb ps3}
    Mp23   pmos   4     0.35   3  {ibias pc px3}
    Mpsv   pmos   2     0.13   3  {psv pd vdd}
    Mp1v   pmos   4     0.35   3  {pxv pb psv}
    Mp2v   pmos   4     0.35   3  {vcm pc pxv}
    Rcm    rppd   3     28.79  8  {vcm vss}
    Mcb    pmos   1     0.13   1  {pb pdb vdd}
    Mcc    pmos   1     0.13   1  {pc pdb vdd}
    Mci    nmos   1     0.13   1  {ibias pd vss}
    DP     pmos   4     0.35   0  {vdd vdd vdd}
    DN8    nmos   8     1      0  {vss vss vss}
    DN4    nmos   2     4      0  {vss vss vss}
}
set dummies {DP DN8 DN4}

set ports {vdd vss iref pd range ibias vcm}

# FLOORPLAN
# Rows from the bottom up: the pitch of the matched columns (0 packs them), whether the row is
# mirrored, the devices packed to the left, the matched columns centred on the block's axis ("-"
# leaves one empty) and the devices packed to the right. The PMOS rows share one column pitch, so
# each branch's switch, lower device and cascode stand in one column. The cascodes are mirrored,
# which puts each one's source above the drain of the lower device beneath it.
set rows {
    {7.82 0 {}     {Mpdn Mns  Mrs  Mns  Mnsc Mci}                              {Mwn1 Mwn2}}
    {7.82 0 {}     {DN4  Mnb  Mrb  Mnb  Mnbc DN4}                              {Dlow}}
    {4.82 0 {}     {DN8  Mna  Mra  Mna  Mna  Mra  Mna  DN8}                    {Dup}}
    {0    0 {}     {Rcm  Rcas Rref}                                            {}}
    {4.17 1 {Mpdp} {Mcb  Mpsc Mps3 Mpsv Mps0 Mps3 Mps1 Mpsv Mps0 Mpsv Mps3 Mcc} {Mwp1 Mwp2}}
    {4.17 0 {}     {DP   Mpc  Mp13 Mp1v Mp10 Mp13 Mp11 Mp1v Mp10 Mp1v Mp13 DP}  {}}
    {4.17 1 {}     {DP   DP   Mp23 Mp2v Mp20 Mp23 Mp21 Mp2v Mp20 Mp2v Mp23 DP}  {}}
}
set wide {vdd vss}

# RULES (um)
set gap 1.5          ;# between device outlines
set track_width 0.3
set wide_width 1.0
set track_space 0.4
set row_margin 2.0   ;# between a row's cells and the nearest track
set drop_width 0.2
set drop_clear 0.45  ;# least centre distance of two Metal4 drops of different nets side by side

# HELPERS
source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc terminal_net {model nets role} {
    switch $model {
        nmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vss] $role]}
        pmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vdd] $role]}
        rppd {return [dict get [list a [lindex $nets 0] b [lindex $nets 1] bulk vss] $role]}
    }
}

proc unit_cell {name} {
    lassign [device $name] model w l units
    if {$model eq "rppd"} {return [make_cell rppd $w [expr {$l * $units}] $units]}
    return [make_cell $model $w $l 1]
}

proc key_before {a b} {
    foreach x $a y $b {
        if {$x == $y} continue
        return [expr {[string is double $x] ? $x < $y : [string compare $x $y] < 0}]
    }
    return 0
}

proc net_width {net} {
    global wide track_width wide_width
    return [expr {$net in $wide ? $wide_width : $track_width}]
}

# PLACE ROWS
# Rows are laid out at y = 0 first, as the channel heights are known only once every pin is.
# Each placed cell is {device cell x flip outline pins}, with x the position of its origin.
set layout_rows {}
set used [dict create]
foreach row $rows {
    lassign $row pitch flip before matched after
    set side [expr {$flip ? -1 : 1}]
    set placed {}

    # Matched columns
    set slots {}
    foreach name $matched {
        if {$name eq "-"} {
            lappend slots {}
            continue
        }
        lassign [unit_cell $name] cell outline pins
        lappend slots [list $name $cell $outline $pins]
    }
    if {$pitch > 0} {
        set centres {}
        set count [llength $slots]
        for {set i 0} {$i < $count} {incr i} {lappend centres [expr {($i - ($count - 1) / 2.0) * $pitch}]}
        set left [expr {-($count - 1) / 2.0 * $pitch}]
        set right [expr {-$left}]
    } else {
        set total [expr {-$gap}]
        foreach slot $slots {
            lassign [lindex $slot 2] ox1 - ox2
            set total [expr {$total + $ox2 - $ox1 + $gap}]
        }
        set x [expr {-$total / 2.0}]
        set centres {}
        foreach slot $slots {
            lassign [lindex $slot 2] ox1 - ox2
            lappend centres [expr {$x + ($ox2 - $ox1) / 2.0}]
            set x [expr {$x + $ox2 - $ox1 + $gap}]
        }
        set left 0
        set right 0
    }
    foreach slot $slots centre $centres {
        if {$slot eq ""} continue
        lassign $slot name cell outline pins
        lassign $outline ox1 - ox2
        set x [snap [expr {$centre - $side * ($ox1 + $ox2) / 2.0}]]
        lappend placed [list $name $cell $x $flip $outline $pins]
        set left [expr {min($left, $x + min($side * $ox1, $side * $ox2))}]
        set right [expr {max($right, $x + max($side * $ox1, $side * $ox2))}]
    }

    # Packed devices
    foreach name [lreverse $before] {
        lassign [unit_cell $name] cell outline pins
        lassign $outline ox1 - ox2
        set x [snap [expr {$left - $gap - max($side * $ox1, $side * $ox2)}]]
        lappend placed [list $name $cell $x $flip $outline $pins]
        set left [expr {$x + min($side * $ox1, $side * $ox2)}]
    }
    foreach name $after {
        lassign [unit_cell $name] cell outline pins
        lassign $outline ox1 - ox2
        set x [snap [expr {$right + $gap - min($side * $ox1, $side * $ox2)}]]
        lappend placed [list $name $cell $x $flip $outline $pins]
        set right [expr {$x + max($side * $ox1, $side * $ox2)}]
    }

    foreach item $placed {dict incr used [lindex $item 0]}
    lappend layout_rows $placed
}
foreach {name model w l units nets} $devices {
    set count [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
    if {$name in $dummies} continue
    set expected [expr {$model eq "rppd" ? 1 : $units}]
    if {$count != $expected} {error "$name is placed $count times for $expected units"}
}

# PINS
# Each pin is {net x y layer extras row device role}, in the row's frame; extras are drawn with it
set pins {}
set row_heights {}
set index 0
foreach placed $layout_rows {
    set height 0
    foreach item $placed {
        lassign $item name cell x flip outline cell_pins
        lassign [device $name] model - - - nets
        lassign $outline ox1 oy1 ox2 oy2
        set height [expr {max($height, $oy2 - $oy1)}]
        set side [expr {$flip ? -1 : 1}]
        foreach pin $cell_pins {
            set extras [lassign $pin role px py layer]
            set net [terminal_net $model $nets $role]
            set shifted {}
            foreach extra $extras {
                lassign $extra elayer ex1 ey1 ex2 ey2
                lappend shifted [list $elayer [expr {$x + $side * $ex1}] [expr {$ey1 - $oy1}] \
                    [expr {$x + $side * $ex2}] [expr {$ey2 - $oy1}]]
            }
            lappend pins [list $net [expr {$x + $side * $px}] [expr {$py - $oy1}] $layer $shifted $index $name $role]
        }
    }
    lappend row_heights $height
    incr index
}
set row_count [llength $layout_rows]

# CHANNELS
# Channel c lies under row c, and channel row_count over the top row. A pin drops to the channel
# under its row or rises to the one over it. Each net takes the fewest channels that reach all its
# pins, then the fewest rising pins; a net left in more than one channel gets a trunk.
set rows_of [dict create]
foreach pin $pins {
    lassign $pin net - - - - row
    dict lappend rows_of $net $row
}
set channels_of [dict create]
dict for {net found} $rows_of {
    set found [lsort -unique -integer $found]
    set weight [dict create]
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {dict incr weight [lindex $pin 5]}
    }
    set candidates {}
    foreach row $found {lappend candidates $row [expr {$row + 1}]}
    set candidates [lsort -unique -integer $candidates]
    set best {}
    set best_cost 1e9
    for {set mask 1} {$mask < (1 << [llength $candidates])} {incr mask} {
        set chosen {}
        for {set bit 0} {$bit < [llength $candidates]} {incr bit} {
            if {$mask & (1 << $bit)} {lappend chosen [lindex $candidates $bit]}
        }
        set rises 0
        set covered 1
        foreach row $found {
            if {$row in $chosen} continue
            if {[expr {$row + 1}] in $chosen} {
                incr rises [dict get $weight $row]
            } else {
                set covered 0
            }
        }
        if {!$covered} continue
        set cost [expr {[llength $chosen] * 1000 + $rises}]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $chosen
        }
    }
    dict set channels_of $net $best
}

# Channel and direction of every pin
set routed {}
foreach pin $pins {
    lassign $pin net x y layer extras row
    set chosen [dict get $channels_of $net]
    set channel [expr {$row in $chosen ? $row : $row + 1}]
    lappend routed [list {*}$pin $channel [expr {$channel == $row ? "drop" : "rise"}]]
}

# TRACK ORDER
# Bottom up in each channel: nets that only rise to it, nets that rise and drop, nets that only
# drop. A rise and a drop of two nets that pass close by must not overlap, so the rising net's
# track goes under the dropping net's; those pairs are ordered first.
set order_of [dict create]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set kinds [dict create]
    set counts [dict create]
    set rises {}
    set drops {}
    foreach pin $routed {
        lassign $pin net x - - - - - - pin_channel direction
        if {$pin_channel != $channel} continue
        dict lappend kinds $net $direction
        dict incr counts $net
        lappend [expr {$direction eq "rise" ? "rises" : "drops"}] [list $net $x]
    }
    set nets [dict keys $kinds]
    if {![llength $nets]} {
        dict set order_of $channel {}
        continue
    }
    set below [dict create]
    foreach net $nets {dict set below $net {}}
    foreach rise $rises {
        lassign $rise a xa
        foreach drop $drops {
            lassign $drop b xb
            if {$a ne $b && abs($xa - $xb) < $drop_clear} {
                set found [dict get $below $b]
                if {$a ni $found} {dict lappend below $b $a}
            }
        }
    }
    foreach list {rises drops} {
        set items [set $list]
        for {set i 0} {$i < [llength $items]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
                lassign [lindex $items $i] a xa
                lassign [lindex $items $j] b xb
                if {$a ne $b && abs($xa - $xb) < $drop_clear} {
                    error "channel $channel: $a and $b both $list at x = $xa and $xb"
                }
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set best ""
        foreach net $nets {
            if {$net in $order} continue
            set ready 1
            foreach other [dict get $below $net] {
                if {$other ni $order} {set ready 0}
            }
            if {!$ready} continue
            set directions [lsort -unique [dict get $kinds $net]]
            set group [expr {$directions eq "rise" ? 0 : ($directions eq "drop" ? 2 : 1)}]
            set pins_here [dict get $counts $net]
            set key [list $group [expr {$group == 0 ? -$pins_here : $pins_here}] $net]
            if {$best eq "" || [key_before $key $best_key]} {
                set best $net
                set best_key $key
            }
        }
        if {$best eq ""} {error "channel $channel: no track order keeps the rises under the drops"}
        lappend order $best
    }
    dict set order_of $channel $order
}

# STACK CHANNELS AND ROWS
load bouts_bias
set y 0.0
set track_y [dict create]
set row_base {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set order [dict get $order_of $channel]
    if {[llength $order]} {
        if {$channel > 0} {set y [expr {$y + $row_margin}]}
        foreach net $order {
            set width [net_width $net]
            set y [expr {$y + $track_space}]
            dict set track_y "$channel $net" [snap [expr {$y + $width / 2.0}]]
            set y [expr {$y + $width}]
        }
        set y [expr {$y + $track_space}]
    }
    if {$channel == $row_count} break
    set y [snap [expr {$y + $row_margin}]]
    lappend row_base $y
    foreach item [lindex $layout_rows $channel] {
        lassign $item name cell x flip outline
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um [expr {$y - [lindex $outline 1]}]um [expr {$flip ? "h" : 0}]
    }
    set y [expr {$y + [lindex $row_heights $channel]}]
}
set top $y

# PINS, DROPS AND RISES
set segments {}
set extent [dict create]
foreach pin $routed {
    lassign $pin net x py layer extras row name role channel direction
    set base [lindex $row_base $row]
    set py [expr {$py + $base}]
    foreach extra $extras {
        lassign $extra elayer ex1 ey1 ex2 ey2
        rect $elayer $ex1 [expr {$ey1 + $base}] $ex2 [expr {$ey2 + $base}]
    }
    pin_stack $x $py $layer
    set ty [dict get $track_y "$channel $net"]
    set y1 [expr {min($ty, $py) - 0.17}]
    set y2 [expr {max($ty, $py) + 0.17}]
    rect metal4 [expr {$x - $drop_width / 2}] $y1 [expr {$x + $drop_width / 2}] $y2
    lappend segments [list $net $x $y1 $y2]

    # A rise and a drop of one net that meet on their track share a via and are joined there
    set near ""
    if {[dict exists $extent "$channel $net"]} {
        foreach other [dict get $extent "$channel $net"] {
            if {abs($other - $x) < $drop_clear} {set near $other}
        }
    }
    if {$near eq ""} {
        square via3 $x $ty $via
    } else {
        rect metal4 [expr {min($x, $near) - $drop_width / 2}] [expr {$ty - 0.17}] \
            [expr {max($x, $near) + $drop_width / 2}] [expr {$ty + 0.17}]
    }
    dict lappend extent "$channel $net" $x
}

# TRUNKS
# A net left in more than one channel joins its tracks by a Metal4 trunk, placed as near the middle
# of its pins as the drops and rises allow. The longest trunks take their places first.
set half_left 0
set half_right 0
foreach placed $layout_rows {
    foreach item $placed {
        lassign $item - - x flip outline
        lassign $outline ox1 - ox2
        set side [expr {$flip ? -1 : 1}]
        set half_left [expr {min($half_left, $x + min($side * $ox1, $side * $ox2))}]
        set half_right [expr {max($half_right, $x + max($side * $ox1, $side * $ox2))}]
    }
}
set spans {}
foreach net [dict keys $channels_of] {
    if {[llength [dict get $channels_of $net]] < 2} continue
    set ys [lmap channel [dict get $channels_of $net] {dict get $track_y "$channel $net"}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
    }
    set middle [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$xs]] / [llength $xs]}]
    lappend spans [list $net $y1 $y2 $middle]
}
set trunk_x [dict create]
foreach span [lsort -real -decreasing -index 0 [lmap item $spans {list [expr {[lindex $item 2] - [lindex $item 1]}] {*}$item}]] {
    lassign $span - net y1 y2 middle
    set found ""
    for {set step 0} {$step < 4000 && $found eq ""} {incr step} {
        foreach sign {1 -1} {
            set x [snap [expr {$middle + $sign * $step * 0.05}]]
            if {$x < $half_left - 1.0 || $x > $half_right + 1.0} continue
            set free 1
            foreach segment $segments {
                lassign $segment - sx s1 s2
                if {abs($sx - $x) < $drop_clear && $s1 < $y2 + 0.21 && $y1 < $s2 + 0.21} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set found $x
                break
            }
        }
    }
    if {$found eq ""} {error "no place for the trunk of $net"}
    dict set trunk_x $net $found
    lappend segments [list $net $found $y1 $y2]
}

# TRACKS AND TRUNKS
dict for {key xs} $extent {
    lassign $key channel net
    if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
    set half [expr {[net_width $net] / 2.0}]
    set ty [dict get $track_y $key]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
}
dict for {net x} $trunk_x {
    set ys [lmap channel [dict get $channels_of $net] {dict get $track_y "$channel $net"}]
    foreach ty $ys {square via3 $x $ty $via}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    rect metal4 [expr {$x - $drop_width / 2}] $y1 [expr {$x + $drop_width / 2}] $y2
}

# Metal4 of two nets must never meet, and two strips of one net side by side must not run further
# together than the joint on their track. The track order keeps each channel's own pairs apart, and
# this catches a pin that passes another row's drop.
foreach a $segments {
    lassign $a net_a xa a1 a2
    foreach b $segments {
        lassign $b net_b xb b1 b2
        if {abs($xa - $xb) >= $drop_clear || abs($xa - $xb) < 0.001} continue
        if {$net_a ne $net_b && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {
            error "Metal4 of $net_a at x = $xa meets $net_b at x = $xb"
        }
        if {$net_a eq $net_b && min($a2, $b2) - max($a1, $b1) > 0.35} {
            error "Metal4 of $net_a runs side by side at x = $xa and $xb"
        }
    }
}

# PORTS AND INNER NETS
# Every net is labelled on its first track. The inner nets keep their schematic names, and each
# resistor's links carry the names of the nodes between its units.
proc label_box {net} {
    global extent channels_of track_y
    set channel [lindex [dict get $channels_of $net] 0]
    set x [snap [tcl::mathfunc::min {*}[dict get $extent "$channel $net"]]]
    set ty [dict get $track_y "$channel $net"]
    box values ${x}um [expr {$ty - 0.1}]um [snap [expr {$x + 0.2}]]um [expr {$ty + 0.1}]um
}

set number 1
foreach port $ports {
    label_box $port
    label $port c metal3
    select area label
    port make $number
    select clear
    incr number
}
foreach net [lsort [dict keys $channels_of]] {
    if {$net in $ports} continue
    label_box $net
    label $net c metal3
}
foreach pin $routed {
    lassign $pin net - - - extras row name role
    if {[lindex [device $name] 0] ne "rppd" || $role ne "a"} continue
    set base [lindex $row_base $row]
    set node 1
    foreach link [lrange $extras 1 end] {
        lassign $link - x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0 + $base}]
        box values [snap [expr {$xc - 0.1}]]um [snap [expr {$yc - 0.1}]]um [snap [expr {$xc + 0.1}]]um [snap [expr {$yc + 0.1}]]um
        label [string tolower $name]$node c metal2
        incr node
    }
}

# OUTPUT
select top cell
cd $env(LAYOUT_WORK)
save bouts_bias
gds write $env(LAYOUT_GDS)
quit -noprompt
