# KIT GRID AND VIAS (um)
set grid 0.005
set via 0.2
set pad_length 0.75
set gate_reach 0.6

# SHAPES
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read back a generated cell from its .mag: rectangles by layer, in um
proc read_cell {name} {
    global env
    set file [open [file join $env(LAYOUT_WORK) $name.mag]]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split [read $file] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layer_rects {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {lappend found {*}[dict get $shapes $layer]}
    }
    return $found
}

# Group rectangles into columns by their x centre
proc columns {rects} {
    set centres [dict create]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set key [format %.3f [expr {($x1 + $x2) / 2.0}]]
        dict lappend centres $key $r
    }
    set result {}
    foreach key [lsort -real [dict keys $centres]] {
        lassign [bounds [dict get $centres $key]] x1 y1 x2 y2
        lappend result [list $key $y1 $y2]
    }
    return $result
}

# DEVICE TABLE
# A device's model, size, fingers and nets from the script's table
proc device {name} {
    global devices
    foreach {dname model w l fingers nets} $devices {
        if {$dname eq $name} {return [list $model $w $l $fingers $nets]}
    }
    error "no device $name in the table"
}

# CELL GENERATION
# A generated cell is saved in the work folder and read back as rectangles by layer
proc generated_shapes {name} {
    global env
    set here [pwd]
    cd $env(LAYOUT_WORK)
    load $name
    save $name
    cd $here
    set shapes [read_cell $name]
    dict unset shapes checkpaint
    return $shapes
}

# Each cell comes back as its outline and its pins {role x y layer shapes...}, in the cell's own
# frame. A pin's shapes are drawn with it in the top cell.
array set cell_cache {}

proc make_cell {model w l fingers} {
    global cell_cache
    set key "$model $w $l $fingers"
    if {[info exists cell_cache($key)]} {return $cell_cache($key)}
    switch $model {
        nmos - pmos - nmos_array - pmos_array {
            # Shorten the source and drain vias so that their Metal2 clears the gate contacts
            set cover [expr {max(20, int(100 * (1 - 0.3 / ($w - 0.15))))}]
            # A narrow lone finger leaves no room for Metal2 on its gate contacts
            set viagate [expr {$fingers == 1 && $w < 1 ? 0 : 100}]
            lassign [split $model _] type array
            set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $fingers guard 1 \
                conn_gates [expr {$array eq ""}] viasrc $cover viadrn $cover viagate $viagate]
        }
        rppd {
            set segment [expr {double($l) / $fingers}]
            if {abs($segment - [snap $segment]) > 1e-6} {error "rppd segment $segment um is off the grid"}
            set name [magic::gencell_makecell sg13g2::rppd w $w l [snap $segment] nx $fingers bar 0]
        }
        cmim {
            set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        }
    }
    set shapes [generated_shapes $name]
    set pins [${model}_pins $shapes $fingers $w]
    set outline [concat {*}[dict values $shapes]]
    foreach pin $pins {
        foreach extra [lrange $pin 4 end] {lappend outline [lrange $extra 1 4]}
    }
    set outline [bounds $outline]
    set cell_cache($key) [list $name $outline $pins]
    return $cell_cache($key)
}

proc mos_pins {shapes fingers w} {
    global gate_reach via
    set strips [columns [layer_rects $shapes {ndiffc pdiffc}]]
    set vias [columns [layer_rects $shapes via1]]
    set pins {}
    set index 0
    set bottom 1e9
    foreach strip $strips {
        lassign $strip x ylo yhi
        set bottom [expr {min($bottom, $ylo)}]
        set via_low $ylo
        set via_high $yhi
        foreach column $vias {
            if {abs([lindex $column 0] - $x) < 0.01} {lassign $column - via_low via_high}
        }
        set py [expr {min($via_low + 0.15, ($via_low + $via_high) / 2.0)}]
        set role [expr {$index % 2 ? "s" : "d"}]
        if {$fingers == 1} {
            # A lone finger's strips are short: each grows outwards at its top for the Metal2 area
            set outward [expr {$index ? 0.7 : -0.7}]
            set ytop [expr {$via_high + 0.045}]
            lappend pins [list $role $x $py m2 \
                [list metal2 $x [expr {$ytop - 0.2}] [expr {$x + $outward}] $ytop]]
        } else {
            lappend pins [list $role $x $py m2]
        }
        incr index
    }
    # Gate rail: reach past the last strip, where no drop runs
    set gates {}
    set top_pads {}
    foreach r [layer_rects $shapes polycont] {
        if {[lindex $r 3] < $bottom} {lappend gates $r} else {lappend top_pads $r}
    }
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set gx [expr {[lindex $strips end 0] + $gate_reach}]
    set centre [expr {($gx1 + $gx2) / 2.0}]
    set rail [list [list metal2 $centre [expr {$gy - 0.1}] [expr {$gx + 0.16}] [expr {$gy + 0.1}]] \
        [list metal2 [expr {$gx - 0.1}] [expr {$gy - 0.4}] [expr {$gx + 0.1}] $gy]]
    lassign [bounds $top_pads] tx1 ty1 tx2 ty2
    set tx [expr {($tx1 + $tx2) / 2.0}]
    if {$fingers == 1 && $w < 1} {
        # Own via on the bottom contact, and a wider top contact for the Metal1 area
        lappend rail [list via1 [expr {$centre - 0.11}] [expr {$gy - 0.11}] [expr {$centre + 0.11}] [expr {$gy + 0.11}]] \
            [list metal1 [expr {$centre - 0.17}] [expr {$gy - 0.105}] [expr {$centre + 0.17}] [expr {$gy + 0.105}]] \
            [list metal2 [expr {$centre - 0.17}] [expr {$gy - 0.11}] $centre [expr {$gy + 0.11}]] \
            [list metal1 [expr {$tx - 0.4}] [expr {$ty1 - 0.025}] [expr {$tx + 0.4}] [expr {$ty2 + 0.025}]]
    } elseif {$fingers == 1} {
        # The top gate contact is too small on Metal2 by itself
        lappend rail [list metal2 [expr {$tx - 0.1}] $ty1 [expr {$tx + 0.1}] [expr {$ty2 + 0.5}]]
    }
    lappend pins [list g $gx $gy m2 {*}$rail]
    # Ring corner
    lassign [bounds [layer_rects $shapes {psubdiffcont nsubdiffcont}]] rx1 ry1
    lappend pins [list b [expr {$rx1 + 0.08}] [expr {$ry1 + 0.08}] m1]
    return $pins
}
proc nmos_pins {shapes fingers w} {return [mos_pins $shapes $fingers $w]}
proc pmos_pins {shapes fingers w} {return [mos_pins $shapes $fingers $w]}

# A pair array: strips and gates are numbered from the left and take their nets from the piece
proc array_pins {shapes fingers w} {
    set pins {}
    set strip 0
    set bottom 1e9
    foreach pin [mos_pins $shapes $fingers $w] {
        set role [lindex $pin 0]
        if {$role in {d s}} {
            lappend pins [lreplace $pin 0 0 s$strip]
            incr strip
        } elseif {$role eq "b"} {
            lappend pins $pin
        }
    }
    foreach r [layer_rects $shapes {ndiffc pdiffc}] {set bottom [expr {min($bottom, [lindex $r 1])}]}
    set pads {}
    foreach r [layer_rects $shapes polycont] {
        if {[lindex $r 3] < $bottom} {lappend pads $r}
    }
    set gate 0
    foreach column [columns $pads] {
        lassign $column x ylo yhi
        lappend pins [list g$gate $x [expr {($ylo + $yhi) / 2.0}] m2]
        incr gate
    }
    if {$gate != $fingers} {error "pair array: $gate gate contacts for $fingers fingers"}
    return $pins
}
proc nmos_array_pins {shapes fingers w} {return [array_pins $shapes $fingers $w]}
proc pmos_array_pins {shapes fingers w} {return [array_pins $shapes $fingers $w]}

# Segments in series through Metal2 links, alternately at the bottom and the top
proc rppd_pins {shapes fingers w} {
    global gate_reach
    set tops {}
    set bottoms {}
    foreach r [layer_rects $shapes polycont] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {($x2 - $x1) / 2.0}]]
        if {$y1 > 0} {lappend tops $pad} else {lappend bottoms $pad}
    }
    set tops [lsort -real -index 0 $tops]
    set bottoms [lsort -real -index 0 $bottoms]
    set links {}
    for {set i 0} {$i < $fingers - 1} {incr i} {
        set ends [expr {$i % 2 ? $tops : $bottoms}]
        lassign [lindex $ends $i] xa y
        lassign [lindex $ends [expr {$i + 1}]] xb
        lappend links [list metal2 $xa [expr {$y - 0.185}] $xb [expr {$y + 0.185}]]
    }
    lassign [lindex $tops 0] ax ay ahalf
    set last [expr {$fingers - 1}]
    lassign [lindex [expr {$last % 2 ? $tops : $bottoms}] $last] bx by
    # A terminal pad alone is short of the Metal2 area, so it grows along its segment
    set a_pad [list metal2 [expr {$ax - 0.1}] [expr {$ay - 0.4}] [expr {$ax + 0.1}] $ay]
    set b_pad [list metal2 [expr {$bx - 0.1}] [expr {$by > 0 ? $by - 0.4 : $by}] \
        [expr {$bx + 0.1}] [expr {$by > 0 ? $by : $by + 0.4}]]
    if {$fingers == 1} {
        # Both ends in one column: the top end leaves sideways
        set jx [expr {$ax + $ahalf + $gate_reach + 0.3}]
        set jog [list metal2 $ax [expr {$ay - 0.185}] [expr {$jx + 0.1}] [expr {$ay + 0.185}]]
        set pins [list [list a $jx $ay m2 $jog $a_pad {*}$links]]
    } else {
        set pins [list [list a $ax $ay m2 $a_pad {*}$links]]
    }
    lappend pins [list b $bx $by m2 $b_pad]
    lassign [bounds [layer_rects $shapes psubdiffcont]] rx1 ry1
    lappend pins [list bulk [expr {$rx1 + 0.08}] [expr {$ry1 + 0.08}] m1]
    return $pins
}

# Bottom plate through a Metal5 tab, top plate through a TopMetal1 tab down to a Metal5 pad
proc cmim_pins {shapes fingers w} {
    lassign [bounds [layer_rects $shapes metal5]] x1 y1 x2 y2
    set bx [expr {$x1 + 0.5}]
    set by [expr {$y1 - 1.0}]
    set tx [expr {($x1 + $x2) / 2.0}]
    set ty [expr {$y1 - 4.0}]
    return [list \
        [list a $tx $ty m5 [list metal6 [expr {$tx - 1.0}] [expr {$ty - 0.6}] [expr {$tx + 1.0}] [expr {$y1 + 3.0}]] \
            [list metal5 [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$tx + 0.6}] [expr {$ty + 1.6}]] \
            [list via5 [expr {$tx - 0.45}] [expr {$ty + 0.25}] [expr {$tx + 0.45}] [expr {$ty + 1.15}]]] \
        [list b $bx $by m5 [list metal5 $x1 [expr {$by - 0.5}] [expr {$x1 + 1.0}] [expr {$y1 + 0.3}]]]]
}

# Via stack from a pin up to Metal3, with the via to Metal4 on it
proc pin_stack {x y layer} {
    global via pad_length
    set top [expr {$y + 0.17}]
    if {$layer eq "m1"} {
        square via1 $x $y 0.22
        rect metal1 [expr {$x - 0.11}] [expr {$y - 0.17}] [expr {$x + 0.11}] $top
        rect metal2 [expr {$x - 0.11}] [expr {$y - $pad_length}] [expr {$x + 0.11}] $top
    }
    if {$layer in {m1 m2}} {
        square via2 $x $y $via
        rect metal3 [expr {$x - $via / 2}] [expr {$y - $pad_length}] [expr {$x + $via / 2}] $top
        square via3 $x $y $via
    } else {
        square via4 $x $y 0.3
    }
}
