# DEVICE SIZES (xschem/csa.sch): model, total W, L, fingers
set size(MIN)   {nmos 6    0.13 2}
set size(MINC)  {nmos 10   0.5  2}
set size(MPS)   {pmos 46   1    10}
set size(MPC)   {pmos 6    0.5  2}
set size(MNC)   {nmos 3    2    2}
set size(MNS)   {nmos 4    2    2}    ;# MNS1, MNS2
set size(MKT)   {nmos 4.36 10   1}    ;# MKT1..4
set size(MK)    {nmos 0.2  10   1}    ;# MK1, MK2
set size(MKD)   {pmos 0.15 10   1}    ;# MKD, MKI
set size(MF1)   {nmos 0.15 40   1}
set size(MF2)   {nmos 0.15 39.2 1}
set size(MFP)   {pmos 0.15 20   1}    ;# MFP1, MFP2
set size(MFT)   {nmos 0.5  40   1}    ;# MFT1..8
set size(MKS)   {pmos 0.3  0.13 1}
set size(MKSD)  {pmos 0.15 0.13 1}
set size(MRN)   {nmos 0.3  0.13 1}
set size(MRP)   {pmos 0.6  0.13 1}

# MIM sides in um (cap_cmim)
set cf_side   1.826      ;# 5 fF unit, XCF1..4
set cap_side(XCBP) 25.82
set cap_side(XCK)  18.26
set cap_side(XCBN) 18.26
set cap_side(XCCN) 18.26
set cap_side(XCCP) 18.26

# PITCHES AND CLEARANCES (um)
set device_gap  0.6      ;# between devices of one group
set group_gap   1.6      ;# between groups
set track_pitch 1.0      ;# 0.7 um between tracks: at 0.3 um, OUT took 19 fF from each neighbour
set track_y0    1.0      ;# centre of track 0, above the gate bars at y = 0
set cf_pitch    3.6      ;# 1.64 um TopMetal1 space between units
set cap_gap     2.5

set root [pwd]
set work $root/build/layout/csa_cells
file mkdir $work

# GEOMETRY HELPERS
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# a via of the given type, 0.2 um square, centred
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc extent {layers names} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach name $names {
        if {![dict exists $layers $name]} continue
        foreach r [dict get $layers $name] {
            set x0 [expr {min($x0, [lindex $r 0])}]
            set y0 [expr {min($y0, [lindex $r 1])}]
            set x1 [expr {max($x1, [lindex $r 2])}]
            set y1 [expr {max($y1, [lindex $r 3])}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# rectangles of a cell written by Magic, by layer, in um
proc read_mag {file} {
    set layers [dict create]
    set layer ""
    set bbox {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                                            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set bbox [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                           [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $handle
    if {$bbox eq ""} {
        set bbox [extent $layers [lsearch -all -inline -not [dict keys $layers] checkpaint]]
    }
    dict set layers FIXED_BBOX [list $bbox]
    return $layers
}

# contacts of one kind merged into columns (same x extent), sorted left to right
proc columns {rects} {
    set merged [dict create]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set key "$x0 $x1"
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] a b c d
            dict set merged $key [list $x0 [expr {min($b, $y0)}] $x1 [expr {max($d, $y1)}]]
        } else {
            dict set merged $key $r
        }
    }
    return [lsort -real -index 0 [dict values $merged]]
}

# GENERATED CELLS
# Each device is generated once in a scratch cell and read back, so that the row can be packed
# before anything is placed. gate_to_polycont is raised from 0.22 um because the generator's
# narrow devices (0.15 and 0.2 um) otherwise put the gate contact's Metal1 0.135 um from the
# drain's (M1.b), and the gate bar here is wider than the generator's to enclose its via.
set generated [dict create]
proc generate {key generator params} {
    global generated work
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    load csa_scratch -silent
    box values 0 0 0 0
    set instance scratch_[dict size $generated]
    magic::gencell $generator $instance {*}$params
    select cell $instance
    set cell [instance list celldef $instance]
    cd $work
    writeall force $cell
    set layers [read_mag $work/$cell.mag]
    dict set generated $key [list $cell $layers]
    load csa -silent
    return [list $cell $layers]
}

proc mos_cell {model w l nf split dummy} {
    set vias [expr {$dummy ? 0 : 100}]
    set params [list w $w l $l nf $nf topc 1 botc 0 guard 0 viagate 0 viasrc $vias viadrn $vias \
                    conn_gates [expr {!$split}] gate_to_polycont 0.34]
    return [generate "$model $w $l $nf $split $dummy" sg13g2::sg13_lv_$model $params]
}

proc cap_cell {side} {
    return [generate "cmim $side" sg13g2::cap_cmim [list w $side l $side wmin 1.14 lmin 1.14]]
}

# DEVICE ROW
# A device is {name size_key fingers strip_nets gate_nets dummy}: one net a source/drain strip,
# left to right, and one a gate. A group shares one tie strip and, for PMOS, one NWell.
proc device {name key strips gates {dummy 0}} {
    return [list $name $key $strips $gates $dummy]
}

set stubs {}          ;# {net x y_from} Metal2 up to the net's track
set drops {}          ;# {net x y_from} Metal4 down to the net's track
set row_x 0

proc place_group {tie_side devices} {
    global size device_gap group_gap row_x stubs
    set model [lindex $size([lindex $devices 0 1]) 0]
    set x [expr {$row_x + 0.5}]
    set group_x0 $x
    set core_y0 1e9
    set core_y1 -1e9
    set placed {}
    foreach dev $devices {
        lassign $dev name key strips gates dummy
        lassign $size($key) model w l nf
        set fingers [expr {[llength $strips] - 1}]
        set split [expr {[llength [lsort -unique $gates]] > 1}]
        lassign [mos_cell $model [expr {double($w) / $nf}] $l $fingers $split $dummy] cell layers
        set diff [string index $model 0]diff
        set contacts [columns [dict get $layers ${diff}c]]
        set polys [columns [dict get $layers polycont]]
        lassign [extent $layers "$diff ${diff}c poly polycont $model"] cx0 cy0 cx1 cy1
        # gate bar top at y = 0, first strip 0.8 um into the footprint
        set pc_top [lindex [extent $layers polycont] 3]
        set dx [expr {$x + 0.8 - [lindex $contacts 0 0]}]
        set dy [expr {-($pc_top + 0.035)}]
        lassign [lindex [dict get $layers FIXED_BBOX] 0] fx0 fy0
        box values [snap [expr {$fx0 + $dx}]] [snap [expr {$fy0 + $dy}]] \
                   [snap [expr {$fx0 + $dx}]] [snap [expr {$fy0 + $dy}]]
        getcell $cell
        identify $name
        select cell $name
        if {abs([lindex [box values] 0] - [snap [expr {$fx0 + $dx}]]) > 0.003} { error "$name placed off" }
        lappend placed [list $dev $model $dx $dy $contacts $polys]
        set core_y0 [expr {min($core_y0, $cy0 + $dy)}]
        set x [expr {[lindex $contacts end 2] + $dx + 0.8 + $device_gap}]
    }
    set group_x1 [expr {$x - $device_gap}]

    # tie strip below the group
    set tie_top [expr {$core_y0 - 0.45}]
    set tie_bottom [expr {$tie_top - 0.36}]
    set tie_x0 [expr {$group_x0 - 0.5}]
    set tie_x1 [expr {$group_x1 + 0.5}]
    set tie_net [expr {$model eq "nmos" ? "VSS" : "VDD"}]
    set tie_diff [expr {$model eq "nmos" ? "psubdiff" : "nsubdiff"}]
    rect $tie_diff $tie_x0 $tie_bottom $tie_x1 $tie_top
    rect ${tie_diff}cont [expr {$tie_x0 + 0.07}] [expr {$tie_bottom + 0.1}] \
                         [expr {$tie_x1 - 0.07}] [expr {$tie_top - 0.1}]
    rect metal1 $tie_x0 [expr {$tie_bottom + 0.03}] $tie_x1 [expr {$tie_top - 0.03}]
    set tie_y [expr {($tie_bottom + $tie_top) / 2}]
    set tie_stub_x [expr {$tie_side eq "left" ? $tie_x0 + 0.15 : $tie_x1 - 0.15}]
    via via1 $tie_stub_x $tie_y
    lappend stubs [list $tie_net $tie_stub_x [expr {$tie_y - 0.15}]]
    if {$model eq "pmos"} {
        rect nwell [expr {$tie_x0 - 0.35}] [expr {$tie_bottom - 0.35}] \
                   [expr {$tie_x1 + 0.35}] [expr {0.35}]
    }

    foreach item $placed {
        lassign $item dev model dx dy contacts polys
        lassign $dev name key strips gates dummy
        set first_x [expr {[lindex $contacts 0 0] + $dx}]
        set last_x [expr {[lindex $contacts end 2] + $dx}]
        set bar_y0 [expr {[lindex $polys 0 1] + $dy - 0.035}]
        set bar_y1 [expr {[lindex $polys 0 3] + $dy + 0.035}]
        set bar_y [expr {($bar_y0 + $bar_y1) / 2}]

        # strips: Metal1 down toward the tie (area, and the dummies' tie), Metal2 stub up
        foreach contact $contacts net $strips {
            lassign $contact sx0 sy0 sx1 sy1
            set sx0 [expr {$sx0 + $dx}]; set sx1 [expr {$sx1 + $dx}]
            set sy0 [expr {$sy0 + $dy}]; set sy1 [expr {$sy1 + $dy}]
            set mid [expr {($sx0 + $sx1) / 2}]
            if {$dummy || $net eq $tie_net} {
                rect metal1 [expr {$sx0 - 0.07}] $tie_y [expr {$sx1 + 0.07}] $sy1
                if {!$dummy} {
                    rect metal2 [expr {$mid - 0.1}] [expr {min($sy0 - 0.2, $sy1 - 0.8)}] [expr {$mid + 0.1}] $sy1
                }
            } else {
                rect metal1 [expr {$sx0 - 0.07}] [expr {$sy0 - 0.2}] [expr {$sx1 + 0.07}] $sy1
                rect metal2 [expr {$mid - 0.1}] [expr {$sy0 - 0.2}] [expr {$mid + 0.1}] $sy1
                lappend stubs [list $net $mid [expr {($sy0 + $sy1) / 2}]]
            }
        }

        # gates: Metal1 bar from the contacts to a via beside the outer strip
        set left_x [expr {$first_x - 0.45}]
        set right_x [expr {$last_x + 0.45}]
        if {$dummy} {
            rect metal1 [expr {$left_x - 0.1}] $bar_y0 [expr {[lindex $polys end 2] + $dx}] $bar_y1
            rect metal1 [expr {$left_x - 0.1}] $tie_y [expr {$left_x + 0.1}] $bar_y1
        } elseif {[llength [lsort -unique $gates]] > 1} {
            rect metal1 [expr {$left_x - 0.15}] $bar_y0 [expr {[lindex $polys 0 2] + $dx}] $bar_y1
            rect metal1 [expr {[lindex $polys 1 0] + $dx}] $bar_y0 [expr {$right_x + 0.15}] $bar_y1
            via via1 $left_x $bar_y
            via via1 $right_x $bar_y
            lappend stubs [list [lindex $gates 0] $left_x [expr {$bar_y - 0.15}]]
            lappend stubs [list [lindex $gates 1] $right_x [expr {$bar_y - 0.15}]]
        } else {
            rect metal1 [expr {[lindex $polys 0 0] + $dx}] $bar_y0 [expr {$right_x + 0.15}] $bar_y1
            via via1 $right_x $bar_y
            lappend stubs [list [lindex $gates 0] $right_x [expr {$bar_y - 0.15}]]
        }
    }
    set row_x [expr {$tie_x1 + $group_gap}]
    return [list $group_x0 $group_x1]
}

# Devices of 10 um and longer are turned a quarter, so that the gate runs along y and the device
# is a few um wide in the row. One strip is then on top and takes a stub; the others rise on
# Metal2 beside the device, on the side away from the gate contact. Turned clockwise, the gate
# contact, its vias and a tie column are on the right and the risers on the left. Turned the
# other way (gate left) the risers and tie columns go right, and a strip below joins the ties, so
# that the dummy nearest IN needs no VDD stub of its own.
proc place_turned {devices {gate_side right} {left_nets {}}} {
    global size device_gap group_gap row_x stubs
    set x [expr {$row_x + 0.5}]
    set group_x0 $x
    set group_y0 0
    set model ""
    set ccw [expr {$gate_side eq "left"}]
    set dummy_boxes {}
    set columns {}
    set first 1
    foreach dev $devices {
        lassign $dev name key strips gates dummy
        lassign $size($key) model w l nf
        set fingers [expr {[llength $strips] - 1}]
        set split [expr {[llength [lsort -unique $gates]] > 1}]
        set gate_count [expr {$split ? [llength $gates] : 1}]
        lassign [mos_cell $model [expr {double($w) / $nf}] $l $fingers $split $dummy] cell layers
        set diff [string index $model 0]diff
        lassign [extent $layers "$diff ${diff}c $model"] cx0 cy0 cx1 cy1
        lassign [extent $layers polycont] px0 py0 px1 py1
        lassign [lindex [dict get $layers FIXED_BBOX] 0] fx0 fy0 fx1 fy1
        set rise [expr {$dummy ? 0.3 : 0.4 + 0.5 * ($fingers - 1) + 0.3}]

        # clockwise, local (x, y) lands on (y + ox, oy - x); the other way on (ox - y, oy + x)
        set outer [expr {$dummy && $first}]    ;# a dummy ahead of the pair keeps its tie on the far side
        if {!$dummy} { set first 0 }
        if {$ccw} {
            set vias [expr {$dummy ? ($outer ? 1.1 : 0.3) : 0.45 + 0.5 * ($gate_count - 1) + 0.4}]
            if {!$dummy && [llength [lmap n $strips {if {$n in $left_nets} {set n} else continue}]]} {
                set vias [expr {$vias + 2.4}]
            }
            set ox [expr {$x + $vias + $py1}]
            set oy [expr {-0.5 - $cx1}]
            set bx [snap [expr {$ox - $fy1}]]
            set by [snap [expr {$oy + $fx0}]]
        } else {
            set ox [expr {$x + $rise - $cy0}]
            set oy [expr {-0.5 + $cx0}]
            set bx [snap [expr {$fy0 + $ox}]]
            set by [snap [expr {$oy - $fx1}]]
        }
        box values $bx $by $bx $by
        getcell $cell
        identify $name
        select cell $name
        clockwise [expr {$ccw ? 270 : 90}]
        select cell $name
        if {abs([lindex [box values] 0] - $bx) > 0.003 || abs([lindex [box values] 1] - $by) > 0.003} {
            error "$name turned off place"
        }
        set bars {}
        foreach c [columns [dict get $layers ${diff}c]] {
            lassign $c a b c2 d
            if {$ccw} {
                lappend bars [list [expr {$ox - $d}] [expr {$oy + $a}] [expr {$ox - $b}] [expr {$oy + $c2}]]
            } else {
                lappend bars [list [expr {$b + $ox}] [expr {$oy - $c2}] [expr {$d + $ox}] [expr {$oy - $a}]]
            }
        }
        set gate_bars {}
        foreach c [columns [dict get $layers polycont]] {
            lassign $c a b c2 d
            if {$ccw} {
                lappend gate_bars [list [expr {$ox - $d}] [expr {$oy + $a}] [expr {$ox - $b}] [expr {$oy + $c2}]]
            } else {
                lappend gate_bars [list [expr {$b + $ox}] [expr {$oy - $c2}] [expr {$d + $ox}] [expr {$oy - $a}]]
            }
        }
        # strips and gates from the top down
        set order [lsort -integer -decreasing -indices [lmap b $bars {expr {round([lindex $b 1] * 1000)}}]]
        set bars [lmap k $order {lindex $bars $k}]
        set nets [lmap k $order {lindex $strips $k}]
        set gate_order [lsort -integer -decreasing -indices [lmap b $gate_bars {expr {round([lindex $b 1] * 1000)}}]]
        set gate_bars [lmap k $gate_order {lindex $gate_bars $k}]
        set gate_nets [lmap k $gate_order {lindex $gates [expr {min($k, [llength $gates] - 1)}]}]
        if {$ccw} {
            set core_x0 [expr {$ox - $cy1}]
            set core_x1 [expr {$ox - $cy0}]
            set core_y0 [expr {$oy + $cx0}]
            set core_y1 [expr {$oy + $cx1}]
            set gate_edge [lindex [lsort -real -index 0 $gate_bars] 0 0]
        } else {
            set core_x0 [expr {$cy0 + $ox}]
            set core_x1 [expr {$cy1 + $ox}]
            set core_y0 [expr {$oy - $cx1}]
            set core_y1 [expr {$oy - $cx0}]
            set gate_edge [lindex [lsort -real -index 2 $gate_bars] end 2]
        }
        set group_y0 [expr {min($group_y0, $core_y0)}]
        set out [expr {$ccw ? -1 : 1}]   ;# toward the gate side

        # gates: Metal1 out of the contact to a via, stub up
        set via_x [expr {$gate_edge + $out * 0.45}]
        if {!$dummy} {
            for {set k 0} {$k < $gate_count} {incr k} {
                lassign [lindex $gate_bars $k] gx0 gy0 gx1 gy1
                set vx [expr {$via_x + $out * 0.5 * $k}]
                set vy [expr {$gy1 - 0.3}]
                set inner [expr {$ccw ? $gx1 : $gx0}]
                rect metal1 [expr {min($inner, $vx - 0.15)}] [expr {$vy - 0.115}] \
                            [expr {max($inner, $vx + 0.15)}] [expr {$vy + 0.115}]
                via via1 $vx $vy
                lappend stubs [list [lindex $gate_nets $k] $vx [expr {$vy - 0.15}]]
            }
        }
        set last_via_x [expr {$via_x + $out * 0.5 * ($gate_count - 1)}]

        # clockwise: the device's own tie column beyond the gate vias
        set tie_net [expr {$model eq "nmos" ? "VSS" : "VDD"}]
        set tie_diff [expr {$model eq "nmos" ? "psubdiff" : "nsubdiff"}]
        if {!$ccw} {
            set tie_x0 [expr {$last_via_x + 0.45}]
            set tie_x1 [expr {$tie_x0 + 0.36}]
            rect $tie_diff $tie_x0 $core_y0 $tie_x1 $core_y1
            rect ${tie_diff}cont [expr {$tie_x0 + 0.1}] [expr {$core_y0 + 0.1}] [expr {$tie_x1 - 0.1}] [expr {$core_y1 - 0.1}]
            rect metal1 [expr {$tie_x0 + 0.03}] $core_y0 [expr {$tie_x1 - 0.03}] $core_y1
            set tie_stub_x [expr {($tie_x0 + $tie_x1) / 2}]
            via via1 $tie_stub_x [expr {$core_y1 - 0.25}]
            lappend stubs [list $tie_net $tie_stub_x [expr {$core_y1 - 0.4}]]
        }

        # strips: the top one straight up, the others by risers on the far side from the gate
        if {$dummy} {
            if {$ccw} {
                set left_edge [expr {$outer ? $gate_edge - 0.72 : $gate_edge - 0.05}]
                set right_edge [expr {$outer ? $core_x1 + 0.05 : $core_x1 + 0.78}]
                lappend dummy_boxes [list $left_edge $core_y0 $right_edge $core_y1]
            } else {
                rect metal1 [expr {$core_x0 - 0.05}] $core_y0 $tie_x1 $core_y1
            }
        } else {
            set index 0
            foreach bar $bars net $nets {
                lassign $bar sx0 sy0 sx1 sy1
                set mid_y [expr {($sy0 + $sy1) / 2}]
                if {$index == 0} {
                    set mid_x [expr {($sx0 + $sx1) / 2}]
                    rect metal1 [expr {$sx0 - 0.05}] $sy0 [expr {$sx1 + 0.05}] [expr {$sy1 + 0.25}]
                    rect metal2 [expr {$mid_x - 0.1}] $sy0 [expr {$mid_x + 0.1}] $sy1
                    lappend stubs [list $net $mid_x $mid_y]
                } elseif {$ccw && $net in $left_nets} {
                    set riser_x [expr {$last_via_x - 1.2}]
                    rect metal1 $sx0 $sy0 [expr {$sx1 + 0.3}] $sy1
                    rect metal2 [expr {$riser_x - 0.1}] [expr {$mid_y - 0.1}] $sx1 [expr {$mid_y + 0.1}]
                    lappend stubs [list $net $riser_x [expr {$mid_y - 0.1}]]
                } elseif {$ccw} {
                    set riser_x [expr {$core_x1 + 0.4 + 0.5 * ($index - 1)}]
                    rect metal1 [expr {$sx0 - 0.05}] $sy0 [expr {$core_x1 + 0.3}] $sy1
                    rect metal2 $sx0 [expr {$mid_y - 0.1}] [expr {$riser_x + 0.1}] [expr {$mid_y + 0.1}]
                    lappend stubs [list $net $riser_x [expr {$mid_y - 0.1}]]
                } else {
                    set riser_x [expr {$core_x0 - 0.4 - 0.5 * ($index - 1)}]
                    rect metal1 [expr {$core_x0 - 0.3}] $sy0 [expr {$sx1 + 0.05}] $sy1
                    rect metal2 [expr {$riser_x - 0.1}] [expr {$mid_y - 0.1}] $sx1 [expr {$mid_y + 0.1}]
                    lappend stubs [list $net $riser_x [expr {$mid_y - 0.1}]]
                }
                incr index
            }
        }
        if {$ccw} {
            # tie column: beyond the risers, or for the outer dummy on its gate side
            set risers [llength [lmap n [lrange $nets 1 end] {if {$n in $left_nets} continue else {set n}}]]
            if {$outer} {
                set tie_x0 [expr {$gate_edge - 0.75}]
            } elseif {$dummy} {
                set tie_x0 [expr {$core_x1 + 0.45}]
            } else {
                set tie_x0 [expr {$core_x1 + 0.4 + 0.5 * ($risers - 1) + 0.45}]
            }
            set tie_x1 [expr {$tie_x0 + 0.36}]
            rect $tie_diff $tie_x0 $core_y0 $tie_x1 $core_y1
            rect ${tie_diff}cont [expr {$tie_x0 + 0.1}] [expr {$core_y0 + 0.1}] [expr {$tie_x1 - 0.1}] [expr {$core_y1 - 0.1}]
            rect metal1 [expr {$tie_x0 + 0.03}] $core_y0 [expr {$tie_x1 - 0.03}] $core_y1
            lappend columns [list [expr {$tie_x0 + 0.03}] $core_y0 [expr {$tie_x1 - 0.03}]]
            if {!$outer} {
                set tie_stub_x [expr {($tie_x0 + $tie_x1) / 2}]
                via via1 $tie_stub_x [expr {$core_y1 - 0.25}]
                lappend stubs [list $tie_net $tie_stub_x [expr {$core_y1 - 0.4}]]
            }
            set x [expr {max($tie_x1, $core_x1) + 0.3 + $device_gap}]
        } else {
            set x [expr {$tie_x1 + 0.3 + $device_gap}]
        }
    }
    set group_x1 [expr {$x - $device_gap}]

    # the other way: one tie strip under the group, its stub at the right end
    if {$ccw} {
        set tie_top [expr {$group_y0 - 0.45}]
        set tie_bottom [expr {$tie_top - 0.36}]
        set tie_y [expr {($tie_bottom + $tie_top) / 2}]
        rect $tie_diff $group_x0 $tie_bottom [expr {$group_x1 + 0.5}] $tie_top
        rect ${tie_diff}cont [expr {$group_x0 + 0.07}] [expr {$tie_bottom + 0.1}] \
                             [expr {$group_x1 + 0.43}] [expr {$tie_top - 0.1}]
        rect metal1 $group_x0 [expr {$tie_bottom + 0.03}] [expr {$group_x1 + 0.5}] [expr {$tie_top - 0.03}]
        foreach dummy_box $dummy_boxes {
            lassign $dummy_box a b c d
            rect metal1 $a $b $c $d
        }
        foreach column $columns {
            lassign $column a b c
            rect metal1 $a $tie_y $c $b
        }
        set group_y0 $tie_bottom
        set group_x1 [expr {$group_x1 + 0.5}]
    }
    if {$model eq "pmos"} {
        rect nwell [expr {$group_x0 - 0.35}] [expr {$group_y0 - 0.4}] [expr {$group_x1 + 0.35}] 0.1
    }
    set row_x [expr {$group_x1 + $group_gap}]
}

load csa -silent

# ROW, LEFT TO RIGHT
# One row of devices with their gate contacts up, under a channel of Metal3 tracks. Every IN
# terminal (MK1, MIN, MKI and Cf above) sits in one short stretch, and every device with a VDD
# terminal lies to its right, so that no VDD stub or track runs over or beside IN. MKI's own
# source and the VDD dummy beside it are the nearest VDD, about 1.5 um from the IN riser, which
# runs over MKI's NWell (1.1 fF to VDD in extraction).
# None of the pairs below is interdigitated: each device has one finger (or two of different
# nets), so matching comes from shared diffusion, one orientation and end dummies.

# Krummenacher tail
place_turned [list \
    [device XMKT4 MKT {VSS T3} {VBK}] \
    [device XMKT3 MKT {T3 T2} {VBK}] \
    [device XMKT2 MKT {T2 T1} {VBK}] \
    [device XMKT1 MKT {T1 TAIL} {VBK}]]

# Krummenacher pair: MK1 and MK2 are one two-finger device with split gates, sharing the TAIL
# strip and facing the same way, with a dummy of their size at each end; IN is the top strip
# and MK1 (VREF_CSA) the upper finger
place_turned [list \
    [device XDK1 MK {VSS VSS} {VSS} 1] \
    [device XMK MK {IN TAIL KD} {VREF_CSA OUT}] \
    [device XDK2 MK {VSS VSS} {VSS} 1]]

set min_span [place_group left [list [device XMIN MIN {VSS NI VSS} {IN}]]]

# room above the channel for Cf: the array is centred on MIN
set cf_centre [expr {([lindex $min_span 0] + [lindex $min_span 1]) / 2}]

# injector and its diode, shared VDD, turned with the gates toward IN: KD on top, VDD rising on
# the far side, and IN led left under the gate vias, well away from the VDD riser
place_turned [list \
    [device XDKI1 MKD {VDD VDD} {VDD} 1] \
    [device XMKI MKD {IN VDD KD} {KG KD}] \
    [device XDKI2 MKD {VDD VDD} {VDD} 1]] left IN

# folded cascode
place_group left [list [device XMINC MINC {NI FOLD NI} {VCN}]]
place_group left [list [device XMPS MPS {VDD FOLD VDD FOLD VDD FOLD VDD FOLD VDD FOLD VDD} {VBP}]]
place_group left [list [device XMPC MPC {FOLD OUT FOLD} {VCP}]]
place_group left [list \
    [device XMNC MNC {NS OUT NS} {VCN}] \
    [device XMNS1 MNS {NS2 NS NS2} {VBN}] \
    [device XMNS2 MNS {VSS NS2 VSS} {VBN}]]

# reset switches
place_group left [list [device XMRN MRN {RSTB VSS} {RST}]]
place_group left [list \
    [device XMRP MRP {RSTB VDD} {RST}] \
    [device XMKS MKS {KD KG} {RSTB}] \
    [device XMKSD MKSD {KG KG} {RST}]]

# slow follower: the PMOS load pair shares gate and source as one two-finger device. MF1 and
# MF2 differ in L (40 and 39.2 um), so they cannot be fingers of one device; they stand side by
# side, turned the same way, with a dummy of each L at the ends.
place_turned [list \
    [device XDFP1 MFP {VDD VDD} {VDD} 1] \
    [device XMFP MFP {FA VDD KG} {FA}] \
    [device XDFP2 MFP {VDD VDD} {VDD} 1]]
place_turned [list \
    [device XDF1 MF1 {VSS VSS} {VSS} 1] \
    [device XMF1 MF1 {FA FT} {KD}] \
    [device XMF2 MF2 {FT KG} {KG}] \
    [device XDF2 MF2 {VSS VSS} {VSS} 1]]
place_turned [list \
    [device XMFT1 MFT {FT FT1} {VBK}] \
    [device XMFT2 MFT {FT1 FT2} {VBK}] \
    [device XMFT3 MFT {FT2 FT3} {VBK}] \
    [device XMFT4 MFT {FT3 FT4} {VBK}] \
    [device XMFT5 MFT {FT4 FT5} {VBK}] \
    [device XMFT6 MFT {FT5 FT6} {VBK}] \
    [device XMFT7 MFT {FT6 FT7} {VBK}] \
    [device XMFT8 MFT {FT7 VSS} {VBK}]]

# MIM CAP PLAN
# The caps sit above the channel and drop to it on Metal4. Their x places are fixed here so
# that the tracks can be packed; they are drawn once the channel height is known.
set cf_half [expr {$cf_side / 2 + 0.6}]
set cf_x0 [expr {$cf_centre - 1.5 * $cf_pitch}]
set out_x [expr {$cf_x0 + 3 * $cf_pitch + $cf_half + 1.2}]
set planned [list [list IN [expr {$cf_x0 + $cf_pitch}]] [list VSS $cf_x0] [list OUT $out_x]]

# decaps right of the array, the VDD ones last so that they stay clear of the IN stretch
set cap_x [expr {$out_x + $cap_gap}]
set caps {}
foreach {name top bottom} {XCBN VBN VSS  XCCN VCN VSS  XCCP VDD VCP  XCBP VDD VBP  XCK KG VDD} {
    set plate [expr {$cap_side($name) + 1.2}]
    lappend caps [list $name $cap_x $plate $top $bottom]
    lappend planned [list $top [expr {$cap_x + 0.3 * $plate}]] [list $bottom [expr {$cap_x + 0.7 * $plate}]]
    set cap_x [expr {$cap_x + $plate + $cap_gap}]
}

# CHANNEL TRACKS
# VSS on track 0, IN on track 1, VSS again on track 2 along the IN stretch. OUT, FOLD and NI
# take the next tracks, so that their stubs are short; the other nets are packed first fit,
# left edge first.
proc net_xs {net} {
    global stubs planned
    set xs {}
    foreach item [concat $stubs $planned] {
        if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
    }
    return [lsort -real $xs]
}

set in_xs [net_xs IN]
set shield_x0 [expr {[lindex $in_xs 0] - 2.0}]
set shield_x1 [expr {[lindex $in_xs end] + 2.0}]
foreach item [concat $stubs $planned] {
    lassign $item net x
    if {$net eq "VDD" && $x > [lindex $in_xs 0] - 2 && $x < [lindex $in_xs end] + 2} {
        error "VDD at x = $x runs beside IN"
    }
}

set tracks [dict create VSS 0 IN 1]
set spans {}
foreach net [lsort -unique [lmap item [concat $stubs $planned] {lindex $item 0}]] {
    if {$net in {VSS IN}} continue
    set xs [net_xs $net]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.25}] \
                             [expr {max([lindex $xs end] + 0.25, [lindex $xs 0] + 0.55)}]]
}
set track_end {}
set first {OUT FOLD NI}
set ordered [concat [lsearch -all -inline -regexp $spans "^([join $first |]) "] \
                    [lsearch -all -inline -not -regexp [lsort -real -index 1 $spans] "^([join $first |]) "]]
foreach span $ordered {
    lassign $span net x0 x1
    set slot 0
    while {$slot < [llength $track_end] && [lindex $track_end $slot] + 0.4 > $x0} { incr slot }
    if {$slot == [llength $track_end]} { lappend track_end $x1 } else { lset track_end $slot $x1 }
    dict set tracks $net [expr {$slot + 3}]
}
set track_count [expr {3 + [llength $track_end]}]

proc track_y {net {x ""}} {
    global tracks track_y0 track_pitch shield_x0 shield_x1
    set index [dict get $tracks $net]
    # VSS drops from above stop on the shield track where there is one
    if {$net eq "VSS" && $x ne "" && $x > $shield_x0 && $x < $shield_x1} { set index 2 }
    return [expr {$track_y0 + $index * $track_pitch}]
}

# stubs and tracks
set all_x [lsort -real [lmap item [concat $stubs $planned] {lindex $item 1}]]
foreach net [dict keys $tracks] {
    set xs [net_xs $net]
    if {$net eq "VSS"} { set xs [list [lindex $all_x 0] [lindex $all_x end]] }
    set y [track_y $net]
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
                [expr {max([lindex $xs end] + 0.25, [lindex $xs 0] + 0.55)}] [expr {$y + 0.15}]
}
set y2 [expr {$track_y0 + 2 * $track_pitch}]
proc stub {net x y_from} {
    set y [track_y $net]
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via2 $x $y
}
foreach item $stubs { stub {*}$item }

# shield track tied to track 0 just outside the IN stretch, where the row has no stub
proc free_x {x step} {
    global stubs
    while 1 {
        set clear 1
        foreach item $stubs {
            if {abs([lindex $item 1] - $x) < 0.55} { set clear 0; break }
        }
        if {$clear} { return $x }
        set x [expr {$x + $step}]
    }
}
set tie_left [free_x [expr {$shield_x0 + 0.25}] -0.05]
set tie_right [free_x [expr {$shield_x1 - 0.25}] 0.05]
foreach x [list $tie_left $tie_right] {
    rect metal2 [expr {$x - 0.1}] [expr {$track_y0 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    via via2 $x $track_y0
    via via2 $x $y2
}
rect metal3 [expr {$tie_left - 0.25}] [expr {$y2 - 0.15}] [expr {$tie_right + 0.25}] [expr {$y2 + 0.15}]

# MIM CAPS
set cap_y [expr {$track_y0 + $track_count * $track_pitch + 0.6}]
set plate_y [expr {$cap_y + 3.0}]

proc drop {net x y_top} {
    set y [track_y $net $x]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $y_top
    via via3 $x $y
}

# top plate: TopMetal1 strip, TopVia1 onto a Metal5 pad, Via4
proc top_drop {net x plate_mid} {
    global cap_y
    rect metal6 [expr {$x - 0.82}] [expr {$cap_y + 0.58}] [expr {$x + 0.82}] $plate_mid
    rect metal5 [expr {$x - 0.31}] [expr {$cap_y + 0.2}] [expr {$x + 0.31}] [expr {$cap_y + 1.52}]
    rect via5 [expr {$x - 0.31}] [expr {$cap_y + 0.9}] [expr {$x + 0.31}] [expr {$cap_y + 1.52}]
    via via4 $x [expr {$cap_y + 0.4}]
    drop $net $x [expr {$cap_y + 0.55}]
}

# bottom plate: Metal5 tab, Via4
proc bottom_drop {net x plate_bottom} {
    global cap_y
    rect metal5 [expr {$x - 0.31}] [expr {$cap_y + 0.2}] [expr {$x + 0.31}] [expr {$plate_bottom + 0.1}]
    via via4 $x [expr {$cap_y + 0.4}]
    drop $net $x [expr {$cap_y + 0.55}]
}

# a generated cap with its bottom plate's lower-left corner at (x, y)
proc place_cap {name side x y} {
    lassign [cap_cell $side] cell layers
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $name
}

# Cf: a 4 x 4 array of equal units, the four active ones in the centre and a ring of dummies.
# The two dummies below the centre have both plates on IN and carry the top plate out of the
# ring; the other ten have both plates on VSS. Shorted either way, LVS drops them.
proc cf_x {i} { global cf_x0 cf_pitch; return [expr {$cf_x0 + $i * $cf_pitch}] }
proc cf_y {j} { global plate_y cf_pitch cf_half; return [expr {$plate_y + $cf_half + $j * $cf_pitch}] }
set active {1,1 XCF1 2,1 XCF2 1,2 XCF3 2,2 XCF4}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set name [expr {[dict exists $active $i,$j] ? [dict get $active $i,$j] : "XCFD${i}$j"}]
        place_cap $name $cf_side [expr {[cf_x $i] - $cf_half}] [expr {[cf_y $j] - $cf_half}]
    }
}
set h $cf_half
set t 0.82
# IN on the centre top plates and on both plates of the two units below them, OUT on the centre
# bottom plates. Both are joined by narrow links that do not cross, so that IN's TopMetal1 lies
# over OUT's Metal5 only at the plates' rims (a full TopMetal1 sheet gave 1.9 fF more Cf).
foreach i {1 2} {
    rect metal6 [expr {[cf_x $i] - $t}] [expr {[cf_y 0] - $t}] [expr {[cf_x $i] + $t}] [expr {[cf_y 2] + $t}]
}
rect metal6 [expr {[cf_x 1] - $t}] [expr {[cf_y 0] - $t}] [expr {[cf_x 2] + $t}] [expr {[cf_y 0] + $t}]
rect metal5 [expr {[cf_x 1] - $h}] [expr {[cf_y 0] - $h}] [expr {[cf_x 2] + $h}] [expr {[cf_y 0] + $h}]
foreach j {1 2} {
    rect metal5 [expr {[cf_x 1] + $h - 0.05}] [expr {[cf_y $j] - 0.3}] [expr {[cf_x 2] - $h + 0.05}] [expr {[cf_y $j] + 0.3}]
    via via4 $cf_centre [cf_y $j]
}
# VSS dummies: left column, top row and right column, both plates
foreach layer {metal5 metal6} half [list $h $t] {
    rect $layer [expr {[cf_x 0] - $half}] [expr {[cf_y 0] - $half}] [expr {[cf_x 0] + $half}] [expr {[cf_y 3] + $half}]
    rect $layer [expr {[cf_x 0] - $half}] [expr {[cf_y 3] - $half}] [expr {[cf_x 3] + $half}] [expr {[cf_y 3] + $half}]
    rect $layer [expr {[cf_x 3] - $half}] [expr {[cf_y 0] - $half}] [expr {[cf_x 3] + $half}] [expr {[cf_y 3] + $half}]
}
foreach {net x} [list IN [cf_x 1] VSS [cf_x 0]] {
    top_drop $net $x [cf_y 0]
    bottom_drop $net $x [expr {[cf_y 0] - $h}]
}
# OUT leaves the centre on Metal4, under the right column of dummies
set out_y [expr {([cf_y 1] + [cf_y 2]) / 2}]
rect metal4 [expr {$cf_centre - 0.15}] [expr {[cf_y 1] - 0.15}] [expr {$cf_centre + 0.15}] [expr {[cf_y 2] + 0.15}]
rect metal4 [expr {$cf_centre - 0.15}] [expr {$out_y - 0.15}] [expr {$out_x + 0.15}] [expr {$out_y + 0.15}]
drop OUT $out_x [expr {$out_y + 0.15}]

# decaps
foreach item $caps {
    lassign $item name x plate top bottom
    place_cap $name $cap_side($name) $x $plate_y
    top_drop $top [expr {$x + 0.3 * $plate}] [expr {$plate_y + $plate / 2}]
    bottom_drop $bottom [expr {$x + 0.7 * $plate}] $plate_y
}

# PORTS
# labels on the left end of each port's track, in the schematic's order
set index 0
foreach net {VDD VSS IN OUT VREF_CSA RST VBP VCP VBN VCN VBK} {
    set x [lindex [net_xs $net] 0]
    if {$net eq "VSS"} { set x [lindex $all_x 0] }
    set y [track_y $net]
    box values [snap [expr {$x - 0.25}]] [snap [expr {$y - 0.15}]] [snap [expr {$x + 0.25}]] [snap [expr {$y + 0.15}]]
    label $net c metal3
    port make [incr index]
}

# OUTPUT
cd $root
select top cell
gds write build/layout/csa.gds
quit -noprompt
