# Run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shaper.tcl
# Writes build/layout/shaper.gds, which the rhigh fix-up (layout/fixup.py) completes.

# SIZES (xschem/shaper.sch)
set pair_w 12;  set pair_l 0.5;  set pair_nf 4     ;# XM1, XM2, two fingers per half
set tail_w 5;   set tail_l 1;    set tail_nf 5
set fold_w 8;   set fold_l 2
set casp_w 4;   set casp_l 1
set casn_w 4;   set casn_l 2
set mir_w 1.5;  set mir_l 1
set ref_w 1;    set ref_l 1
set rdeg_w 1;   set rdeg_l 9
set rrep_w 0.5; set rrep_l 36
set unit_c 1.826                                  ;# 5 fF cap_cmim unit
set load_c 3.16                                   ;# 15 fF load

# holder amplifier: another pass may resize these, and the rows reflow around them
set ha_w 0.5;   set ha_l 2                        ;# XMHA1, XMHA2
set hl_w 1;     set hl_l 4                        ;# XMHL1, XMHL2
set hp_w 1;     set hp_l 2                        ;# XMHPA, XMHPB
set ht_w 1;     set ht_l 10                       ;# XMHT

# GRID
set pitch 0.7           ;# routing track pitch
set trackw 0.3
set strapw 0.2
set gap 1.6             ;# between devices in a row
set trunkx 1.0          ;# first trunk
set vsize 0.3           ;# via1 to via4 landing
set narrow 0.5          ;# fingers narrower than this get their vias from here, not from the generator

random seed 1
load shaper
box values 0 0 0 0

# HELPERS
proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {layer x y} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$::vsize / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias, with landings on Metal3 and Metal4 large enough for their minimum area
proc stack {x y vias} {
    foreach v $vias {via $v $x $y}
    foreach layer {m3 m4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc vstrap {x y1 y2} {
    set x [grid $x]
    set h [expr {$::strapw / 2.0}]
    rect m2 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc name_net {name layer x y {port 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# instance box moved to start at (x, y)
proc moveto {inst x y} {
    select cell $inst
    set b [box values]
    set dx [grid [expr {$x - [lindex $b 0]}]]
    set dy [grid [expr {$y - [lindex $b 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc place {inst dev x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$dev $inst {*}$params
    return [moveto $inst $x $y]
}

# instance centred on (x, y)
proc center {inst dev x y params} {
    set b [place $inst $dev 0 0 $params]
    set hx [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hy [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    return [moveto $inst [expr {$x - $hx}] [expr {$y - $hy}]]
}

proc labelxy {inst lab} {
    findlabel $inst/$lab
    set b [box values]
    return [list [grid [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]] [grid [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]]
}

# DEVICES
# MOS: inst type w_finger l nf drain gate source; fingers alternate D S D ...
# rhigh: inst rhigh w l - top bottom VSS
set rows {}

proc mos {inst type w l nf d g s} {
    return [list $inst $type $w $l $nf $d $g $s]
}

set pw [expr {$pair_w / $pair_nf}]
set cap_row [list]

lappend rows [list P pmos [list \
    [mos MHS  sg13_lv_pmos 0.15 13 1 SUM HM VDD] \
    [mos MHK1 sg13_lv_pmos 0.15 2 1 NK1 VGL SUM] \
    [mos MHK2 sg13_lv_pmos 0.15 80 1 VSS VGL NK1] \
    [mos MHG  sg13_lv_pmos 8 2 4 VGL VGL VREF_SH] \
    [mos MHM  sg13_lv_pmos 4 1 1 HM HM VDD] \
    [mos MHL1 sg13_lv_pmos $hl_w $hl_l 1 HD HD VDD] \
    [mos MHL2 sg13_lv_pmos $hl_w $hl_l 1 HO HD VDD] \
    [mos MP1  sg13_lv_pmos $fold_w $fold_l 1 F1 VBPL S1] \
    [mos MP2  sg13_lv_pmos $fold_w $fold_l 1 F2 VBPL S2] \
    [mos MC1  sg13_lv_pmos $casp_w $casp_l 1 OUT VCPL F1] \
    [mos MC2  sg13_lv_pmos $casp_w $casp_l 1 X2 VCPL F2] \
    [mos MCD  sg13_lv_pmos 4 1 1 VBPL VCPL FD] \
    [mos MPD  sg13_lv_pmos 1 2 1 FD VBPL SD] \
    [mos MDP  sg13_lv_pmos 0.5 4 1 VCPL VCPL VDD] \
    [mos MSP  sg13_lv_pmos 0.5 2 1 VCNL VBPL VDD] \
    [mos MIP  sg13_lv_pmos 0.3 0.13 1 RSTB RST VDD]]]

# input pair interdigitated A B B A, two fingers per part
lappend rows [list NA nmos [list \
    [mos M1a  sg13_lv_nmos $pw $pair_l 2 F1 SUM TAIL] \
    [mos M2a  sg13_lv_nmos $pw $pair_l 2 F2 VREF_SH TAIL] \
    [mos M2b  sg13_lv_nmos $pw $pair_l 2 F2 VREF_SH TAIL] \
    [mos M1b  sg13_lv_nmos $pw $pair_l 2 F1 SUM TAIL] \
    [mos MT   sg13_lv_nmos [expr {$tail_w / $tail_nf}] $tail_l $tail_nf TAIL VBN VSS] \
    [mos MNC1 sg13_lv_nmos $casn_w $casn_l 1 OUT VCNL B1] \
    [mos MNC2 sg13_lv_nmos $casn_w $casn_l 1 X2 VCNL B2] \
    [mos MN1  sg13_lv_nmos $mir_w $mir_l 1 B1 X2 VSS] \
    [mos MN2  sg13_lv_nmos $mir_w $mir_l 1 B2 X2 VSS] \
    [mos MSF1 sg13_lv_nmos $ref_w $ref_l 1 VBPL VBN SF1] \
    [mos MSF2 sg13_lv_nmos $ref_w $ref_l 1 SF1 VBN VSS] \
    [mos MSN1 sg13_lv_nmos $ref_w $ref_l 1 VCPL VBN SN1] \
    [mos MSN2 sg13_lv_nmos $ref_w $ref_l 1 SN1 VBN VSS] \
    [mos MDN  sg13_lv_nmos 0.25 4 1 VCNL VCNL VSS] \
    [mos MHA1 sg13_lv_nmos $ha_w $ha_l 1 HD VREF_SH HT] \
    [mos MHA2 sg13_lv_nmos $ha_w $ha_l 1 HO OUT HT] \
    [mos MHT  sg13_lv_nmos $ht_w $ht_l 1 HT VBN VSS] \
    [mos MHPA sg13_lv_nmos $hp_w $hp_l 1 VDD HO HTN] \
    [mos MHPB sg13_lv_nmos $hp_w $hp_l 1 HM HD HTN] \
    [mos MGP  sg13_lv_nmos 1 0.5 1 VBN RST GB] \
    [mos MGD  sg13_lv_nmos 1 0.5 1 GB RSTB VSS] \
    [mos MIN  sg13_lv_nmos 0.15 0.13 1 RSTB RST VSS]]]

# sink reference stack
set stack {}
set prev VGL
for {set i 1} {$i <= 12} {incr i} {
    set next [expr {$i == 12 ? "VSS" : "NG$i"}]
    lappend stack [mos MHQ$i sg13_lv_nmos 0.15 40 1 $prev VBN $next]
    set prev $next
}
lappend rows [list NB nmos [lrange $stack 0 4]]
lappend rows [list NC nmos [lrange $stack 5 9]]
lappend rows [list ND nmos [concat [lrange $stack 10 11] [list \
    [mos MHN1 sg13_lv_nmos 0.15 40 1 HTN VBN VSS] \
    [mos MHNB sg13_lv_nmos 0.15 10 1 HTN GB VSS]]]]
lappend rows [list NE nmos [list [mos MHQB sg13_lv_nmos 0.15 200 1 VGL GB VSS]]]
lappend rows [list R res [list \
    [list RD1 rhigh $rdeg_w $rdeg_l - VDD S1 VSS] \
    [list RD2 rhigh $rdeg_w $rdeg_l - VDD S2 VSS] \
    [list RDD rhigh $rrep_w $rrep_l - VDD SD VSS]]]

# CHANNELS AND TRUNKS
# every row has a gate channel above it (gates, resistor tops) and one below it
# (sources, drains, resistor bottoms, taps); the cap block has one below it
proc terminals {dev} {
    lassign $dev inst type w l nf a b c
    if {$type eq "rhigh"} {
        return [list up $a down $b down $c]
    }
    set out [list up $b]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend out down [expr {$i % 2 ? $c : $a}]
    }
    return $out
}

set channels [list sC]
set chnets(sC) {OUT SUM VSS}
foreach row $rows {
    lassign $row name kind devs
    set up {}; set down [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    foreach dev $devs {
        foreach {side net} [terminals $dev] {
            if {$side eq "up"} {lappend up $net} else {lappend down $net}
        }
    }
    set chnets(g$name) [lsort -unique $up]
    set chnets(s$name) [lsort -unique $down]
    lappend channels g$name s$name
}

# track order: SUM between VSS shields, the digital reset lines at the far end
set order {VSS SUM VREF_SH OUT VDD}
set last {RSTB RST}
foreach ch $channels {
    set nets $chnets($ch)
    set tracks {}
    foreach net $order {
        if {$net in $nets} {lappend tracks $net}
    }
    if {"SUM" in $nets} {
        set tracks [linsert $tracks [expr {[lsearch $tracks SUM] + 1}] VSS]
        if {[lindex $tracks 0] ne "VSS"} {set tracks [linsert $tracks 0 VSS]}
    }
    foreach net [lsort $nets] {
        if {$net ni $order && $net ni $last} {lappend tracks $net}
    }
    foreach net $last {
        if {$net in $nets} {lappend tracks $net}
    }
    set chtracks($ch) $tracks
}

# a net in several channels, or a port, runs on a vertical trunk at the left
set ports {VDD VSS IN OUT VREF_SH RST VBP VCP VBN VCN}
set count [dict create]
foreach ch $channels {
    foreach net [lsort -unique $chtracks($ch)] {dict incr count $net}
}
set trunkorder {VSS SUM VREF_SH OUT VDD}
dict for {net n} $count {
    if {($n > 1 || $net in $ports) && $net ni $trunkorder} {lappend trunkorder $net}
}
foreach net {RSTB RST} {
    set i [lsearch $trunkorder $net]
    if {$i >= 0} {set trunkorder [concat [lreplace $trunkorder $i $i] $net]}
}
set unused {VBP VCP VCN}
set x $trunkx
foreach net [concat $trunkorder $unused] {
    set trunk($net) $x
    set x [expr {$x + $pitch}]
}
set x0 [expr {$x + 2.0}]

# CAP BLOCK
# 5 x 2 units, A B A B A in each row (A: Cin, IN to SUM; B: Cfsh, OUT to SUM), and a ring of
# dummy units. The top row and left column of dummies are shorted to IN, the bottom row and
# right column to OUT, so every dummy drops out of LVS and no extra net reaches SUM.
set upitch 3.3                  ;# TopMetal1 pads 1.64 wide need 1.64 between them
set ring 1.2                    ;# extra gap between the SUM plate and the ring's Metal5
set ph [expr {$unit_c / 2.0 + 0.6}]
set tm 0.82
proc ux {c} {
    set x [expr {$::x0 + 2.0 + $::ph + ($c + 1) * $::upitch}]
    if {$c < 0} {set x [expr {$x - $::ring}]}
    if {$c > 4} {set x [expr {$x + $::ring}]}
    return [expr {$x + $::ring}]
}
set cap_bottom 0.0
set outbus_y1 [expr {$cap_bottom + 3.0}]
set outbus_y2 [expr {$outbus_y1 + 1.64}]
proc uy {r} {
    set y [expr {$::outbus_y2 + 1.2 + $::ph + $::ring + ($r + 1) * $::upitch}]
    if {$r > 1} {set y [expr {$y + $::ring}]}
    if {$r < 0} {set y [expr {$y - $::ring}]}
    return $y
}
set params [list w $unit_c l $unit_c lmin $unit_c wmin $unit_c]
set n 0
for {set r -1} {$r <= 2} {incr r} {
    for {set c -1} {$c <= 5} {incr c} {
        incr n
        center XC$n cap_cmim [ux $c] [uy $r] $params
    }
}
set xl [expr {[ux -1] - $ph}]
set xr [expr {[ux 5] + $ph}]
set inbus_y1 [expr {[uy 2] + $ph + 1.0}]
set inbus_y2 [expr {$inbus_y1 + 1.64}]

# SUM: one Metal5 plate under the ten units
rect m5 [expr {[ux 0] - $ph}] [expr {[uy 0] - $ph}] [expr {[ux 4] + $ph}] [expr {[uy 1] + $ph}]

# IN: top row, left column, A columns, the bus above, and its Metal5 tied up through TopVia1
rect m5 $xl [expr {[uy 2] - $ph}] $xr $inbus_y2
rect m5 $xl [expr {[uy 0] - $ph}] [expr {[ux -1] + $ph}] [expr {[uy 2] + $ph}]
rect m6 [expr {[ux -1] - $tm}] [expr {[uy 2] - $tm}] [expr {[ux 5] + $tm}] $inbus_y2
rect m6 $xl $inbus_y1 $xr $inbus_y2
foreach c {-1 0 2 4} {
    rect m6 [expr {[ux $c] - $tm}] [expr {[uy 0] - $tm}] [expr {[ux $c] + $tm}] [expr {[uy 2] + $tm}]
}
set ym [expr {($inbus_y1 + $inbus_y2) / 2.0}]
for {set c -1} {$c <= 5} {incr c 2} {
    rect via5 [expr {[ux $c] - 0.31}] [expr {$ym - 0.31}] [expr {[ux $c] + 0.31}] [expr {$ym + 0.31}]
}

# OUT: bottom row, right column, B columns, the bus below
rect m5 $xl $outbus_y1 $xr [expr {[uy -1] + $ph}]
rect m5 [expr {[ux 5] - $ph}] [expr {[uy -1]}] $xr [expr {[uy 1] + $ph}]
rect m6 [expr {[ux -1] - $tm}] $outbus_y1 [expr {[ux 5] + $tm}] [expr {[uy -1] + $tm}]
rect m6 $xl $outbus_y1 $xr $outbus_y2
foreach c {1 3 5} {
    rect m6 [expr {[ux $c] - $tm}] [expr {[uy -1]}] [expr {[ux $c] + $tm}] [expr {[uy 1] + $tm}]
}
set ym [expr {($outbus_y1 + $outbus_y2) / 2.0}]
for {set c -1} {$c <= 5} {incr c 2} {
    rect via5 [expr {[ux $c] - 0.31}] [expr {$ym - 0.31}] [expr {[ux $c] + 0.31}] [expr {$ym + 0.31}]
}

# load cap, top plate to OUT, bottom plate to VSS
set lh [expr {$load_c / 2.0 + 0.6}]
set clx [expr {$xr + 0.6 + $lh}]
set cly [uy 0]
center XCL cap_cmim $clx $cly [list w $load_c l $load_c]
rect m6 [expr {$clx - $tm}] $outbus_y1 [expr {$clx + $tm}] $cly
rect m6 $xr $outbus_y1 [expr {$clx + $tm}] $outbus_y2
rect m5 [expr {$clx - $lh}] $cap_bottom [expr {$clx + $lh}] $inbus_y2

# grounded Metal4 under the IN bus, tied to the load cap's bottom plate
rect m4 $xl $inbus_y1 [expr {$clx + $lh}] $inbus_y2
via via4 $clx [expr {($inbus_y1 + $inbus_y2) / 2.0}]

# pins of the block: Metal2 at its bottom edge
set pin_y [expr {$cap_bottom + 0.5}]
set capins {}
# OUT through the bus's Metal5
set px [expr {[ux -1]}]
rect m5 [expr {$px - 0.3}] $pin_y [expr {$px + 0.3}] $outbus_y1
stack $px $pin_y {via4 via3 via2}
lappend capins OUT $px $pin_y
# SUM from the gap between units 0 and 1 of the lower row, down under the ring in Metal4
set sx [expr {([ux 0] + [ux 1]) / 2.0}]
set sy [expr {([uy 0] + [uy 1]) / 2.0}]
via via4 $sx $sy
rect m4 [expr {$sx - 0.15}] $pin_y [expr {$sx + 0.15}] $sy
stack $sx $pin_y {via3 via2}
lappend capins SUM $sx $pin_y
# VSS from the load cap
stack $clx $pin_y {via4 via3 via2}
lappend capins VSS $clx $pin_y
name_net IN m6 [expr {($xl + $xr) / 2.0}] [expr {($inbus_y1 + $inbus_y2) / 2.0}] 1

# ROWS
# placed from the cap block downwards; y falls
set pins {}
foreach {net x y} $capins {lappend pins [list sC $net $x $y]}

proc channel {ch ytop} {
    global chtracks chy pitch
    set y [expr {$ytop - 0.6}]
    foreach net $chtracks($ch) {
        lappend chy($ch) $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$y - 0.1}]
}

set y [channel sC [expr {$cap_bottom - 0.2}]]
set rowright $x0
foreach row $rows {
    lassign $row name kind devs
    set y [channel g$name $y]

    # first pass: sizes
    set boxes {}
    set height 0
    set x $x0
    foreach dev $devs {
        lassign $dev inst type w l nf
        if {$type eq "rhigh"} {
            set p [list w $w l $l bar 0]
        } elseif {$w < $narrow} {
            set p [list w $w l $l nf $nf topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
        } else {
            set p [list w $w l $l nf $nf topc 1 botc 0]
        }
        set b [place $inst $type $x 0 $p]
        lappend boxes $b
        set height [expr {max($height, [lindex $b 3] - [lindex $b 1])}]
        set x [expr {[lindex $b 2] + $gap}]
    }
    set right [expr {$x - $gap}]
    set rowright [expr {max($rowright, $right)}]
    set top [expr {$y - 0.6}]
    set bottom [expr {$top - $height}]
    foreach dev $devs b $boxes {
        set h [expr {[lindex $b 3] - [lindex $b 1]}]
        set inst [lindex $dev 0]
        moveto $inst [lindex $b 0] [expr {($bottom + $top - $h) / 2.0}]
    }

    # taps under the row
    set ty2 [expr {$bottom - 1.4}]
    set ty1 [expr {$ty2 - 0.5}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$ty1 - 0.4}] [expr {$right + 1.0}] [expr {$top + 0.5}]
        rect nsd [expr {$x0 - 1.2}] $ty1 $right $ty2
        rect nsc [expr {$x0 - 1.1}] [expr {$ty1 + 0.1}] [expr {$right - 0.1}] [expr {$ty2 - 0.1}]
        set tapnet VDD
    } elseif {$kind eq "nmos"} {
        rect psd [expr {$x0 - 1.2}] $ty1 $right $ty2
        rect psc [expr {$x0 - 1.1}] [expr {$ty1 + 0.1}] [expr {$right - 0.1}] [expr {$ty2 - 0.1}]
        set tapnet VSS
    }
    if {$kind ne "res"} {
        set tx [expr {$x0 - 0.8}]
        set tyc [expr {($ty1 + $ty2) / 2.0}]
        via via1 $tx $tyc
        lappend pins [list s$name $tapnet $tx $tyc]
    }

    # terminals
    foreach dev $devs {
        lassign $dev inst type w l nf a b c
        if {$type eq "rhigh"} {
            lassign [labelxy $inst R1] px py
            lappend pins [list g$name $a $px $py]
            lassign [labelxy $inst R2] px py
            lappend pins [list s$name $b $px $py]
            lassign [labelxy $inst B] bx by
            set bx [expr {$bx - 0.55}]
            rect m1 [expr {$bx - 0.15}] [expr {$by - 0.45}] [expr {$bx + 0.15}] [expr {$by + 0.07}]
            via via1 $bx [expr {$by - 0.25}]
            lappend pins [list s$name $c $bx [expr {$by - 0.25}]]
            continue
        }
        if {$nf == 1 && $w < $narrow} {
            lassign [labelxy $inst G] px py
            rect m1 [expr {$px - 0.15}] [expr {$py + 0.06}] [expr {$px + 0.15}] [expr {$py + 0.47}]
            via via1 $px [expr {$py + 0.32}]
            lappend pins [list g$name $b $px [expr {$py + 0.32}]]
            # drain and source vias staggered, since a short gate leaves less than two landings between them
            foreach lab {D S} net [list $a $c] drop {0.47 0.87} {
                lassign [labelxy $inst $lab] px py
                rect m1 [expr {$px - 0.15}] [expr {$py - $drop - 0.15}] [expr {$px + 0.15}] [expr {$py - 0.06}]
                via via1 $px [expr {$py - $drop}]
                lappend pins [list s$name $net $px [expr {$py - $drop}]]
            }
        } elseif {$nf == 1} {
            lassign [labelxy $inst G] px py
            lappend pins [list g$name $b $px $py]
            lassign [labelxy $inst D] px py
            lappend pins [list s$name $a $px $py]
            lassign [labelxy $inst S] px py
            lappend pins [list s$name $c $px $py]
        } else {
            for {set i 0} {$i < $nf} {incr i} {
                lassign [labelxy $inst G$i] px py
                lappend pins [list g$name $b $px $py]
            }
            # the generator labels every strip but the last one
            for {set i 0} {$i < $nf} {incr i} {
                set lab [expr {$i % 2 ? "S$i" : "D$i"}]
                lassign [labelxy $inst $lab] px py
                lappend pins [list s$name [expr {$i % 2 ? $c : $a}] $px $py]
                set strip($i) $px
            }
            set px [expr {2 * $strip([expr {$nf - 1}]) - $strip([expr {$nf - 2}])}]
            lappend pins [list s$name [expr {$nf % 2 ? $c : $a}] $px $py]
        }
    }
    set y [channel s$name [expr {$ty1 - 0.6}]]
}
set ybottom $y

# WIRING
# straps from every pin to its track, tracks out to the trunks, trunks down the left side
foreach pin $pins {
    lassign $pin ch net px py
    set i [lsearch -exact $chtracks($ch) $net]
    set ty [lindex $chy($ch) $i]
    vstrap $px $py $ty
    via via2 $px $ty
    lappend span($ch,$i) $px
}

# the VSS tracks either side of SUM run as far as it does
foreach ch $channels {
    set i [lsearch -exact $chtracks($ch) SUM]
    if {$i < 0 || ![info exists span($ch,$i)]} continue
    set sum $span($ch,$i)
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        lappend span($ch,$j) [tcl::mathfunc::min {*}$sum] [tcl::mathfunc::max {*}$sum]
    }
}

foreach ch $channels {
    set i 0
    foreach net $chtracks($ch) {
        set xs {}
        if {[info exists span($ch,$i)]} {set xs $span($ch,$i)}
        if {[info exists trunk($net)]} {lappend xs $trunk($net)}
        if {[llength $xs] == 0} {incr i; continue}
        set ty [lindex $chy($ch) $i]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        if {[info exists trunk($net)]} {set xa [expr {$trunk($net) - 0.15}]}
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        rect m3 $xa [expr {$ty - $trackw / 2.0}] $xb [expr {$ty + $trackw / 2.0}]
        if {[info exists trunk($net)]} {
            via via2 $trunk($net) $ty
            lappend reach($net) $ty
        }
        incr i
    }
}

foreach net [concat $trunkorder $unused] {
    set x $trunk($net)
    set ys [list [expr {$ybottom - 0.5}]]
    if {[info exists reach($net)]} {set ys [concat $ys $reach($net)]} else {lappend ys [expr {$ybottom + 1.5}]}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    name_net $net m2 $x [expr {$y1 + 0.1}] [expr {$net in $ports}]
}

# names of inner nets, for probes
foreach ch $channels {
    set i 0
    foreach net $chtracks($ch) {
        if {![info exists named($net)] && ![info exists trunk($net)] && [info exists span($ch,$i)]} {
            set named($net) 1
            name_net $net m3 [lindex $span($ch,$i) 0] [lindex $chy($ch) $i]
        }
        incr i
    }
}

select top cell
puts "shaper: [box values]"
file mkdir build/layout
gds write build/layout/shaper.gds
quit -noprompt
