drc off

# DEVICES
# Sizes follow the op-amp and CMFB schematics. Fingers are the drawn ones: a footer that the
# schematic writes as one finger is split to keep it short, and parallel fingers merge in LVS.
# MOS nets are drain gate source (the ring is the bulk), rppd nets a b with its fingers as series
# segments, cap_cmim nets top bottom.
#   name          model  w     l     fingers nets
set devices {
    Mpdn          nmos   0.5   0.13  1   {pdb pd vss}
    Mpdp          pmos   1     0.13  1   {pdb pd vdd}
    Msleepn       nmos   2     0.13  1   {sleep pdb vss}
    Msleepp       pmos   4     0.13  1   {sleep pdb vdd}
    Mdiode        nmos   16    1     2   {ibias ibias diodefoot}
    Fdiode        nmos   4     0.13  2   {diodefoot pdb vss}
    Kbias         nmos   1     0.13  1   {ibias pd vss}
    Mtail         nmos   32    1     4   {tail ibias tailfoot}
    Ftail         nmos   8     0.13  2   {tailfoot pdb vss}
    Minp          nmos   80    1     8   {gatep inp tail}
    Minn          nmos   80    1     8   {gaten inn tail}
    Mcatchp       nmos   40    1     4   {gatep ibias tail}
    Mcatchn       nmos   40    1     4   {gaten ibias tail}
    Mloadp        pmos   80    0.2   4   {gatep loadgate outsupply}
    Mloadn        pmos   80    0.2   4   {gaten loadgate outsupply}
    Ravgp         rppd   0.5   193   8   {gatep loadgate}
    Ravgn         rppd   0.5   193   8   {gaten loadgate}
    Cavgp         cmim   14.1  14.1  1   {gatep loadgate}
    Cavgn         cmim   14.1  14.1  1   {gaten loadgate}
    Mtrimp        pmos   34    0.75  2   {gatep cmc vdd}
    Mtrimn        pmos   34    0.75  2   {gaten cmc vdd}
    Mbleedp       nmos   6.5   1     1   {gatep ibias bleedfootp}
    Fbleedp       nmos   1.6   0.13  1   {bleedfootp pdb vss}
    Mbleedn       nmos   6.5   1     1   {gaten ibias bleedfootn}
    Fbleedn       nmos   1.6   0.13  1   {bleedfootn pdb vss}
    Kgatep        pmos   1     0.13  1   {gatep pdb vdd}
    Kgaten        pmos   1     0.13  1   {gaten pdb vdd}
    Hout          pmos   1000  0.13  50  {outsupply sleep vdd}
    Moutp         pmos   2400  0.2   120 {outp gatep outsupply}
    Moutn         pmos   2400  0.2   120 {outn gaten outsupply}
    Msinkp        nmos   168   1     21  {outp ibias sinkfootp}
    Fsinkp        nmos   42    0.13  6   {sinkfootp pdb vss}
    Msinkn        nmos   168   1     21  {outn ibias sinkfootn}
    Fsinkn        nmos   42    0.13  6   {sinkfootn pdb vss}
    Rzp           rppd   2     12    1   {gatep millerp}
    Ccp           cmim   25.8  25.8  1   {millerp outp}
    Rzn           rppd   2     12    1   {gaten millern}
    Ccn           cmim   25.8  25.8  1   {millern outn}
    cmfb_Mpdn     nmos   0.5   0.13  1   {cmfb_pdb pd vss}
    cmfb_Mpdp     pmos   1     0.13  1   {cmfb_pdb pd vdd}
    Rsensep       rppd   0.5   96    4   {sensp cmfb_sensrp}
    Rsensen       rppd   0.5   96    4   {sensn cmfb_sensrn}
    Csensep       cmim   16.3  16.3  1   {sensp cmfb_sense}
    Csensen       cmim   16.3  16.3  1   {sensn cmfb_sense}
    Ssensep       pmos   12    0.25  2   {cmfb_sensrp pd cmfb_sense}
    Ssensen       pmos   12    0.25  2   {cmfb_sensrn pd cmfb_sense}
    cmfb_Mtail    nmos   32    1     4   {cmfb_tail ibias cmfb_tailfoot}
    cmfb_Ftail    nmos   8     0.13  2   {cmfb_tailfoot cmfb_pdb vss}
    Msense        nmos   40    1     4   {cmc cmfb_sense cmfb_tail}
    Mref          nmos   40    1     4   {cmfb_ref vcm cmfb_tail}
    cmfb_Mdiode   pmos   30    0.75  2   {cmc cmc vdd}
    Mdioderef     pmos   30    0.75  2   {cmfb_ref cmfb_ref vdd}
    Kcmc          pmos   1     0.13  1   {cmc cmfb_pdb vdd}
}

set ports {vdd vss inp inn outp outn sensp sensn vcm ibias range pd}
# Nets between the op-amp and the CMFB; the other inner nets are the op-amp's, or the CMFB's with cmfb_
set core_nets {cmc}

# FLOORPLAN
# Rows from the bottom up, each listed from the centre outwards as device:fingers. The right half is
# the left half mirrored, with every device swapped for its partner below; a device with no partner
# leaves only stubs of its drops on the right. "pair:A,B:ABBA" is one diffusion holding two devices
# with a common source, two fingers a letter (sharing their drain), between dummy fingers; mirrored,
# it gives both devices their centroid on the centre line. A second pattern ("pair:A,B:ABBA:BAAB")
# is the right copy's, read before mirroring. The input pair swaps its letters there, so that the
# mirror turns each Minp finger into a Minn finger and the wiring of inp and gatep is the mirror
# image of inn and gaten.
set rows {
    {Mdiode:1 Fdiode:1 Mbleedp:1 Fbleedp:1 Msinkp:21 Fsinkp:6 Kbias:1 Mpdn:1 Msleepn:1}
    {pair:Minp,Minn:ABBA:BAAB Mtail:2 Ftail:1 Mcatchp:4}
    {pair:Msense,Mref:AB cmfb_Mtail:2 cmfb_Ftail:1 cmfb_Mpdn:1}
    {Hout:25 Mloadp:4 Mtrimp:2 Kgatep:1 Moutp:120}
    {cmfb_Mdiode:2 Kcmc:1 Mpdp:1 Msleepp:1 cmfb_Mpdp:1}
    {Rzp:1 Ccp:1 Ravgp:8 Cavgp:1 Rsensep:4 Ssensep:2 Csensep:1}
}
set partners {
    Mcatchp Mcatchn Mloadp Mloadn Ravgp Ravgn Cavgp Cavgn Mtrimp Mtrimn Mbleedp Mbleedn Fbleedp Fbleedn
    Kgatep Kgaten Moutp Moutn Msinkp Msinkn Fsinkp Fsinkn Rzp Rzn Ccp Ccn
    Rsensep Rsensen Ssensep Ssensen Csensep Csensen cmfb_Mdiode Mdioderef
    Mtail Mtail Ftail Ftail Mdiode Mdiode Fdiode Fdiode Hout Hout
    cmfb_Mtail cmfb_Mtail cmfb_Ftail cmfb_Ftail
}
# Nets whose trunks run in the left gutter, mirrored by their partners in the right one
set sided {
    gatep gaten inp inn outp outn millerp millern sensp sensn cmfb_sensrp cmfb_sensrn
    bleedfootp bleedfootn sinkfootp sinkfootn
}
set wide {vdd vss outsupply outp outn}

# RULES (um)
set gap 1.5          ;# between device outlines
set centre_half 10.0 ;# half width of the centre gutter
set track_width 0.3
set wide_width 1.0
set track_space 0.4
set trunk_pitch 0.8
set trunk_width 0.3
set drop_width 0.2

# HELPERS
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# PLACEMENT
proc partner {name} {
    global partners
    foreach {a b} $partners {
        if {$a eq $name} {return $b}
        if {$b eq $name} {return $a}
    }
    return ""
}

proc piece {spec {side left}} {
    set parts [split $spec :]
    if {[lindex $parts 0] eq "pair"} {
        lassign $parts - names pattern right_pattern
        if {$side eq "right" && $right_pattern ne ""} {set pattern $right_pattern}
        lassign [split $names ,] first second
        lassign [device $first] model w l fingers a
        lassign [device $second] - - - - b
        if {[lrange [device $first] 0 3] ne [lrange [device $second] 0 3] || [lindex $a 2] ne [lindex $b 2]} {
            error "$first and $second differ in size or source, so they cannot share a diffusion"
        }
        # Dummy fingers at both ends have every terminal on the source, so they are off
        set source [lindex $a 2]
        set strips [list $source $source]
        set gates [list $source]
        foreach letter [split $pattern ""] {
            set nets [expr {$letter eq "A" ? $a : $b}]
            lappend strips [lindex $nets 0] $source
            lappend gates [lindex $nets 1] [lindex $nets 1]
        }
        lappend strips $source
        lappend gates $source
        return [list $names ${model}_array [expr {double($w) / $fingers}] $l [llength $gates] [list $strips $gates]]
    }
    lassign $parts name count
    lassign [device $name] model w l fingers nets
    if {$model in {nmos pmos}} {
        return [list $name $model [expr {double($w) / $fingers}] $l $count $nets]
    }
    return [list $name $model $w $l $fingers $nets]
}

proc terminal_net {model nets role} {
    if {[regexp {^([sg])(\d+)$} $role -> kind number]} {
        return [lindex $nets [expr {$kind eq "s" ? 0 : 1}] $number]
    }
    switch $model {
        nmos_array {return vss}
        pmos_array {return vdd}
        nmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vss] $role]}
        pmos {return [dict get [list d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b vdd] $role]}
        rppd {return [dict get [list a [lindex $nets 0] b [lindex $nets 1] bulk vss] $role]}
        cmim {return [dict get [list a [lindex $nets 0] b [lindex $nets 1]] $role]}
    }
}

# Left and right pieces of a row; the right ones are mirrored when placed
proc row_pieces {row} {
    set left {}
    set right {}
    foreach spec $row {
        set item [piece $spec]
        lappend left $item
        set name [lindex $item 0]
        if {[string match pair:* $spec]} {
            lappend right [piece $spec right]
        } else {
            set other [partner $name]
            if {$other eq ""} {
                lappend right [list empty {*}[lrange $item 1 end]]
            } else {
                set mirrored [piece [join [list $other {*}[lrange [split $spec :] 1 end]] :]]
                lappend right $mirrored
            }
        }
    }
    return [list $left $right]
}

# PLACE ROWS
# Channel heights are known only once every pin is, so rows are laid out at y = 0 first
set layout_rows {}
set used {}
foreach row $rows {
    lassign [row_pieces $row] left right
    set row_pins {}
    set row_cells {}
    set height 0
    set x_left [expr {-$centre_half}]
    foreach a $left b $right {
        lassign $a name model w l fingers nets
        lappend used {*}[split $name ,] {*}[split [lindex $b 0] ,]
        lassign [make_cell $model $w $l $fingers] cell outline cell_pins
        if {[lindex $b 0] ne "empty" && [lrange $b 1 4] ne [lrange $a 1 4]} {
            error "[lindex $a 0] and [lindex $b 0] differ in size, so they cannot mirror each other"
        }
        lassign $outline ox1 oy1 ox2 oy2
        set width [expr {$ox2 - $ox1}]
        set height [expr {max($height, $oy2 - $oy1)}]
        # Left copy as drawn, right copy mirrored about the centre line
        set x_origin [snap [expr {$x_left - $ox2}]]
        foreach item [list $a $b] side {1 -1} {
            lassign $item iname imodel iw il ifingers inets
            set cx [expr {$side * $x_origin}]
            set kind pin
            if {$iname eq "empty"} {
                # The stubs make the tracks below cross the same drops in both halves
                lassign $a iname imodel iw il ifingers inets
                set kind stub
            } else {
                lappend row_cells [list $cell $cx [expr {-$oy1}] [expr {$side > 0 ? 0 : "h"}]]
            }
            foreach pin $cell_pins {
                set extras [lassign $pin role px py layer]
                set net [terminal_net $imodel $inets $role]
                set shifted {}
                foreach extra $extras {
                    lassign $extra elayer ex1 ey1 ex2 ey2
                    lappend shifted [list $elayer [expr {$cx + $side * $ex1}] [expr {$ey1 - $oy1}] \
                        [expr {$cx + $side * $ex2}] [expr {$ey2 - $oy1}]]
                }
                lappend row_pins [list $net [expr {$cx + $side * $px}] [expr {$py - $oy1}] $layer $shifted $kind]
            }
        }
        set x_left [expr {$x_left - $width - $::gap}]
    }
    lappend layout_rows [list $row_cells $row_pins $height [expr {-$x_left}]]
}
foreach {name model w l fingers nets} $devices {
    if {$name ni $used} {error "$name is in no row of the floorplan"}
}

# CHANNELS AND GUTTERS
set half_width 0
foreach row $layout_rows {set half_width [expr {max($half_width, [lindex $row 3])}]}

proc net_width {net} {
    global wide track_width wide_width
    return [expr {$net in $wide ? $wide_width : $track_width}]
}

proc partner_net {net} {
    global sided
    set position [lsearch $sided $net]
    return [expr {$position < 0 ? "" : [lindex $sided [expr {$position ^ 1}]]}]
}

set channel_of [dict create]
set index 0
foreach row $layout_rows {
    foreach pin [lindex $row 1] {dict lappend channel_of [lindex $pin 0] $index}
    incr index
}
dict for {net found} $channel_of {dict set channel_of $net [lsort -unique -integer $found]}

# Nets on more than one channel get a Metal4 trunk in a gutter
set centre_trunks {}
set side_trunks {}
foreach net [lsort [dict keys $channel_of]] {
    if {[llength [dict get $channel_of $net]] < 2} continue
    set position [lsearch $sided $net]
    if {$position < 0} {
        lappend centre_trunks $net
    } elseif {$position % 2 == 0} {
        lappend side_trunks $net
    }
}
set trunk_x [dict create]
set count [llength $centre_trunks]
set i 0
foreach net $centre_trunks {
    dict set trunk_x $net [snap [expr {($i - ($count - 1) / 2.0) * $trunk_pitch}]]
    incr i
}
set i 0
foreach net $side_trunks {
    set x [snap [expr {$half_width + 2.0 + $i * $trunk_pitch}]]
    dict set trunk_x $net [expr {-$x}]
    dict set trunk_x [partner_net $net] $x
    incr i
}

# Crossings take the gutter between the centre trunks and the rows
set cross_inner [snap [expr {$count * $trunk_pitch / 2.0 + 1.0}]]
set cross_outer [expr {$cross_inner + $trunk_pitch}]
if {$cross_outer + 1.0 > $centre_half} {
    error "centre gutter too narrow for $count trunks and the crossings"
}

proc side_of {x} {return [expr {$x < 0 ? "left" : "right"}]}

# Track order: the nets with the most pins lie nearest the row, and a net shares its track with
# its partner where their spans do not meet, so both halves see the same wiring. Where the spans
# meet, the pair takes four tracks: the p net's left half with the n net's right half, the p net's
# crossing, the n net's crossing, and the n net's left half with the p net's right half.
proc channel_slots {pins_of span} {
    global sided
    set order {}
    foreach net [lsort [dict keys $pins_of]] {lappend order [list [dict get $pins_of $net] $net]}
    set items {}
    set taken {}
    foreach item [lsort -integer -decreasing -index 0 $order] {
        set net [lindex $item 1]
        if {$net in $taken} continue
        lappend taken $net
        set other [partner_net $net]
        if {$other eq ""} {
            lappend items [list shared [list "$net both"]]
        } elseif {![dict exists $pins_of $other]} {
            lappend items [list single [list "$net both"]]
        } else {
            lappend taken $other
            lassign [dict get $span $net] a1 a2
            lassign [dict get $span $other] b1 b2
            if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} {
                lappend items [list single [list "$net both" "$other both"]]
            } else {
                if {[lsearch $sided $net] % 2} {lassign [list $other $net] net other}
                lappend items [list crossing [list "$net left" "$other right"] [list "$net cross"] \
                    [list "$other cross"] [list "$other left" "$net right"]]
            }
        }
    }

    # A crossing faces the tracks beyond its pair's through the gap at the centre line. Each group of
    # four therefore goes between tracks of nets with no partner, which run across both halves, or at
    # an edge of the channel, where the gutter is empty, as near as it can to its place by pin count.
    set plain {}
    set crossings {}
    foreach item $items {
        if {[lindex $item 0] eq "crossing"} {
            lappend crossings [list [llength $plain] [lrange $item 1 end]]
        } else {
            lappend plain $item
        }
    }
    set count [llength $plain]
    set free {}
    for {set p 0} {$p <= $count} {incr p} {
        if {($p == 0 || [lindex $plain $p-1 0] eq "shared") && ($p == $count || [lindex $plain $p 0] eq "shared")} {
            lappend free $p
        }
    }
    set placed [dict create]
    foreach crossing $crossings {
        lassign $crossing rank group
        if {![llength $free]} {error "no place between tracks of nets without a partner for a crossing"}
        set best [lindex $free 0]
        foreach p $free {
            if {abs($p - $rank) <= abs($best - $rank)} {set best $p}
        }
        dict set placed $best $group
        set free [lsearch -all -inline -not -exact $free $best]
    }
    set slots {}
    for {set p 0} {$p <= $count} {incr p} {
        if {[dict exists $placed $p]} {lappend slots {*}[dict get $placed $p]}
        if {$p < $count} {lappend slots {*}[lrange [lindex $plain $p] 1 end]}
    }
    return $slots
}

set channels {}
foreach row $layout_rows {
    set pins_of [dict create]
    set span [dict create]
    foreach pin [lindex $row 1] {
        lassign $pin net x
        dict incr pins_of $net
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    lappend channels [channel_slots $pins_of $span]
}

# STACK ROWS AND CHANNELS
load bouts_ota
set y 0.0
set track_y [dict create]
set rows_drawn {}
set index 0
foreach row $layout_rows slots $channels {
    lassign $row row_cells row_pins height
    set y [expr {$y + $track_space}]
    foreach slot [lreverse $slots] {
        set width [tcl::mathfunc::max {*}[lmap item $slot {net_width [lindex $item 0]}]]
        set ty [snap [expr {$y + $width / 2.0}]]
        foreach item $slot {
            lassign $item net side
            if {$side eq "both"} {
                dict set track_y "$index $net left" $ty
                dict set track_y "$index $net right" $ty
            } else {
                dict set track_y "$index $net $side" $ty
            }
        }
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

proc track_at {index net x} {
    global track_y
    return [dict get $track_y "$index $net [side_of $x]"]
}

# PINS AND DROPS
set extent [dict create]
foreach row $rows_drawn {
    lassign $row index base row_pins
    foreach pin $row_pins {
        lassign $pin net x py layer extras kind
        set py [expr {$py + $base}]
        if {$kind eq "pin"} {
            foreach extra $extras {
                lassign $extra elayer ex1 ey1 ex2 ey2
                rect $elayer $ex1 [expr {$ey1 + $base}] $ex2 [expr {$ey2 + $base}]
            }
            pin_stack $x $py $layer
        }
        set ty [track_at $index $net $x]
        rect metal4 [expr {$x - $drop_width / 2}] [expr {$ty - 0.17}] [expr {$x + $drop_width / 2}] [expr {$py + 0.17}]
        square via3 $x $ty $via
        dict lappend extent "$index $net" $x
    }
}

# TRACKS
proc track {net y xs} {
    set half [expr {[net_width $net] / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
}

proc vertical {x y1 y2} {
    global trunk_width via
    rect metal4 [expr {$x - $trunk_width / 2}] [expr {min($y1, $y2) - 0.17}] \
        [expr {$x + $trunk_width / 2}] [expr {max($y1, $y2) + 0.17}]
    square via3 $x $y1 $via
    square via3 $x $y2 $via
}

# The p net leaves its left track at -inner and joins its right track at +outer; the n net leaves
# at -outer and joins at +inner, so both take the same length of each layer.
proc crossing {index net xs} {
    global track_y sided cross_inner cross_outer
    if {[lsearch $sided $net] % 2} {
        set ends [list [expr {-$cross_outer}] $cross_inner]
    } else {
        set ends [list [expr {-$cross_inner}] $cross_outer]
    }
    lassign $ends x_left x_right
    set y_cross [dict get $track_y "$index $net cross"]
    set halves [dict create left $x_left right $x_right]
    foreach x $xs {dict lappend halves [side_of $x] $x}
    foreach side {left right} x_end $ends {
        set y [dict get $track_y "$index $net $side"]
        track $net $y [dict get $halves $side]
        vertical $x_end $y $y_cross
    }
    track $net $y_cross $ends
}

# Tracks reach the trunks where there are any. A net with no partner runs across both halves, so
# that a p track has the same neighbours as its n partner.
dict for {key xs} $extent {
    lassign $key index net
    if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
    if {[dict exists $track_y "$index $net cross"]} {
        crossing $index $net $xs
        continue
    }
    if {[partner_net $net] eq ""} {
        foreach x $xs {lappend xs [expr {-$x}]}
    }
    track $net [dict get $track_y "$index $net left"] $xs
}
dict for {net x} $trunk_x {
    set ys [lmap index [dict get $channel_of $net] {track_at $index $net $x}]
    foreach ty $ys {square via3 $x $ty $via}
    rect metal4 [expr {$x - $trunk_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x + $trunk_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# PORTS
proc label_box {index net} {
    global extent
    set x [tcl::mathfunc::min {*}[dict get $extent "$index $net"]]
    set ty [track_at $index $net $x]
    box values [snap $x]um [expr {$ty - 0.1}]um [snap [expr {$x + 0.2}]]um [expr {$ty + 0.1}]um
}

set number 1
foreach port $ports {
    if {[dict exists $channel_of $port]} {
        label_box [lindex [dict get $channel_of $port] 0] $port
    } else {
        # No device uses this port: a lone stub carries its label
        set x [snap [expr {-$half_width - 4.0 - [llength $side_trunks] * $trunk_pitch}]]
        rect metal3 $x 0 [expr {$x + 0.6}] 0.6
        box values [expr {$x + 0.2}]um 0.2um [expr {$x + 0.4}]um 0.4um
    }
    label $port c metal3
    select area label
    port make $number
    select clear
    incr number
}

# INNER NETS
# Every other net is labelled with its name in the flattened schematic, so that a bench can still
# probe it on a layout that no longer matches the schematic (a planted fault)
foreach net [lsort [dict keys $channel_of]] {
    if {$net in $ports} continue
    if {$net in $core_nets} {
        set name $net
    } elseif {![regsub {^cmfb_} $net xcmfb_ name]} {
        set name xopamp_$net
    }
    label_box [lindex [dict get $channel_of $net] 0] $net
    label $name c metal3
}

# OUTPUT
select top cell
cd $env(LAYOUT_WORK)
save bouts_ota
gds write $env(LAYOUT_GDS)
quit -noprompt
