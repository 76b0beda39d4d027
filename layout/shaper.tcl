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
set vsize 0.3           ;# via1 to via4 landing
set narrow 0.5          ;# fingers narrower than this get their vias from here, not from the generator

# generated cells get random names: a fixed seed keeps the GDS the same from run to run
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

# findlabel only warns when the label is missing, so the box starts far away to catch that
proc labelxy {inst lab} {
    box values -9999um -9999um -9999um -9999um
    findlabel $inst/$lab
    set b [box values]
    if {[lindex $b 0] < -9000} {error "no label $lab in $inst"}
    return [list [grid [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]] [grid [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]]
}

# DEVICES
# MOS: inst type w_finger l nf drain gate source, fingers alternating D S D ...
# rhigh: inst rhigh w l - top bottom body
proc mos {inst type w l nf d g s} {
    return [list $inst $type $w $l $nf $d $g $s]
}

set pw [expr {$pair_w / $pair_nf}]

# The resistors and the sink bank stand in the top band, left of the caps. The bank keeps the
# schematic's single 32u finger: four 8u fingers sit 90 mV lower in the model at pA (ff_hot).
set resistors [list \
    [list RD1 rhigh $rdeg_w $rdeg_l - VDD S1 VSS] \
    [list RD2 rhigh $rdeg_w $rdeg_l - VDD S2 VSS] \
    [list RDD rhigh $rrep_w $rrep_l - VDD SD VSS]]
set bank [mos MHG sg13_lv_pmos 32 2 1 VGL VGL VREF_SH]

# name kind {devices} {device right offset}: that device's right edge goes to SUM's trunk plus
# the offset, which lines the devices on SUM up under the trunk
set rows {}
lappend rows [list P pmos [list \
    [mos MIP  sg13_lv_pmos 0.3 0.13 1 RSTB RST VDD] \
    [mos MHM  sg13_lv_pmos 4 1 1 HM HM VDD] \
    [mos MHS  sg13_lv_pmos 0.15 13 1 VDD HM SUM] \
    [mos MHK1 sg13_lv_pmos 0.15 2 1 SUM VGL NK1] \
    [mos MC1  sg13_lv_pmos $casp_w $casp_l 1 OUT VCPL F1] \
    [mos MP1  sg13_lv_pmos $fold_w $fold_l 1 F1 VBPL S1] \
    [mos MP2  sg13_lv_pmos $fold_w $fold_l 1 F2 VBPL S2] \
    [mos MC2  sg13_lv_pmos $casp_w $casp_l 1 X2 VCPL F2] \
    [mos MCD  sg13_lv_pmos 4 1 1 VBPL VCPL FD] \
    [mos MPD  sg13_lv_pmos 1 2 1 FD VBPL SD] \
    [mos MDP  sg13_lv_pmos 0.5 4 1 VCPL VCPL VDD] \
    [mos MSP  sg13_lv_pmos 0.5 2 1 VCNL VBPL VDD] \
    [mos MHL1 sg13_lv_pmos $hl_w $hl_l 1 HD HD VDD] \
    [mos MHL2 sg13_lv_pmos $hl_w $hl_l 1 HO HD VDD] \
    [mos MHK2 sg13_lv_pmos 0.15 80 1 NK1 VGL VSS]] \
    {MHS right -0.8}]

# input pair interdigitated A B B A, two fingers per part
lappend rows [list NA nmos [list \
    [mos MIN  sg13_lv_nmos 0.15 0.13 1 RSTB RST VSS] \
    [mos MGD  sg13_lv_nmos 1 0.5 1 GB RSTB VSS] \
    [mos MGP  sg13_lv_nmos 1 0.5 1 VBN RST GB] \
    [mos MSF1 sg13_lv_nmos $ref_w $ref_l 1 VBPL VBN SF1] \
    [mos MSF2 sg13_lv_nmos $ref_w $ref_l 1 SF1 VBN VSS] \
    [mos MSN1 sg13_lv_nmos $ref_w $ref_l 1 VCPL VBN SN1] \
    [mos MSN2 sg13_lv_nmos $ref_w $ref_l 1 SN1 VBN VSS] \
    [mos MT   sg13_lv_nmos [expr {$tail_w / $tail_nf}] $tail_l $tail_nf TAIL VBN VSS] \
    [mos M1a  sg13_lv_nmos $pw $pair_l 2 F1 SUM TAIL] \
    [mos M2a  sg13_lv_nmos $pw $pair_l 2 F2 VREF_SH TAIL] \
    [mos M2b  sg13_lv_nmos $pw $pair_l 2 F2 VREF_SH TAIL] \
    [mos M1b  sg13_lv_nmos $pw $pair_l 2 F1 SUM TAIL] \
    [mos MNC1 sg13_lv_nmos $casn_w $casn_l 1 OUT VCNL B1] \
    [mos MNC2 sg13_lv_nmos $casn_w $casn_l 1 X2 VCNL B2] \
    [mos MN1  sg13_lv_nmos $mir_w $mir_l 1 B1 X2 VSS] \
    [mos MN2  sg13_lv_nmos $mir_w $mir_l 1 B2 X2 VSS] \
    [mos MDN  sg13_lv_nmos 0.25 4 1 VCNL VCNL VSS] \
    [mos MHA1 sg13_lv_nmos $ha_w $ha_l 1 HD VREF_SH HT] \
    [mos MHA2 sg13_lv_nmos $ha_w $ha_l 1 HO OUT HT] \
    [mos MHT  sg13_lv_nmos $ht_w $ht_l 1 HT VBN VSS] \
    [mos MHPA sg13_lv_nmos $hp_w $hp_l 1 VDD HO HTN] \
    [mos MHPB sg13_lv_nmos $hp_w $hp_l 1 HM HD HTN]] \
    [list M2a right [expr {-$gap / 2.0}]]]

# sink reference stack
set stack {}
set prev VGL
for {set i 1} {$i <= 12} {incr i} {
    set next [expr {$i == 12 ? "VSS" : "NG$i"}]
    lappend stack [mos MHQ$i sg13_lv_nmos 0.15 40 1 $prev VBN $next]
    set prev $next
}
lappend rows [list NB nmos [lrange $stack 0 4] {}]
lappend rows [list NC nmos [lrange $stack 5 9] {}]
lappend rows [list ND nmos [concat [lrange $stack 10 11] [list \
    [mos MHN1 sg13_lv_nmos 0.15 40 1 HTN VBN VSS] \
    [mos MHNB sg13_lv_nmos 0.15 10 1 HTN GB VSS]]] {}]
lappend rows [list NE nmos [list [mos MHQB sg13_lv_nmos 0.15 200 1 VGL GB VSS]] {}]

# CHANNELS AND TRUNKS
# every row has a gate channel above it (gates, resistor tops) and one below it (sources,
# drains, resistor bottoms, taps); the top band holds the caps and the resistors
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

proc collect {name devs extra} {
    global chnets channels
    set up {}
    set down $extra
    foreach dev $devs {
        foreach {side net} [terminals $dev] {
            if {$side eq "up"} {lappend up $net} else {lappend down $net}
        }
    }
    set chnets(g$name) [lsort -unique $up]
    set chnets(s$name) [lsort -unique $down]
    lappend channels g$name s$name
}

set channels {}
collect C [concat $resistors [list $bank]] {OUT VSS VDD}
foreach row $rows {
    lassign $row name kind devs
    collect $name $devs [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
}

# The holder's own nets keep their trunks 12 um from SUM's, and in SUM's channels their
# tracks come first: 0.29 fF from HM's trunk into SUM tripled the holder's noise below 100 kHz.
set holder {HM HD HO HT HTN VGL NK1}
proc holderfirst {a b} {
    return [expr {($b in $::holder) - ($a in $::holder)}]
}

# Track order: SUM between VSS shields on the track nearest the devices, so that no other
# net's strap crosses it, and the digital reset lines far from it.
set order {VSS VREF_SH OUT VDD}
set last {RSTB RST}
foreach ch $channels {
    set nets $chnets($ch)
    set tracks {}
    foreach net $order {
        if {$net in $nets && !($net eq "VSS" && "SUM" in $nets)} {lappend tracks $net}
    }
    foreach net [lsort $nets] {
        if {$net ni $order && $net ni $last && $net ne "SUM"} {lappend tracks $net}
    }
    if {[string index $ch 0] eq "g"} {
        set tracks [concat $last $tracks]
    } else {
        lappend tracks {*}$last
    }
    set tracks [lmap net $tracks {expr {$net in $nets ? $net : [continue]}}]
    if {"SUM" in $nets} {
        if {[string index $ch 0] eq "g"} {
            lappend tracks VSS SUM VSS
        } else {
            set tracks [concat VSS SUM VSS [lsort -command holderfirst $tracks]]
        }
    }
    set chtracks($ch) $tracks
}

# A net in several channels runs on a vertical Metal4 trunk placed among its own pins, so that
# its tracks stay short. VDD and VSS trunks stand at the left, by the taps.
set ports {VDD VSS IN OUT VREF_SH RST VBP VCP VBN VCN}
set count [dict create]
foreach ch $channels {
    foreach net [lsort -unique $chtracks($ch)] {dict incr count $net}
}
set trunknets {}
dict for {net n} $count {
    if {$n > 1 && $net ni {SUM VDD VSS}} {lappend trunknets $net}
}
set unused {VBP VCP VCN}
set x0 6.0
set trunk(VSS) [expr {$x0 - 2.1}]
set trunk(VDD) [expr {$x0 - 2.8}]
set xsum [expr {$x0 + 40.0}]

# CAP BLOCK
# 5 x 2 units, A B A B A in each row (A: Cin, IN to SUM; B: Cfsh, OUT to SUM), and a ring of
# dummy units. The top row and left column of dummies are shorted to IN, the bottom row and
# right column to OUT, so every dummy drops out of LVS and no extra net reaches SUM.
set upitch 3.3                  ;# TopMetal1 pads 1.64 wide need 1.64 between them
set ring 1.2                    ;# extra gap between the SUM plate and the ring's Metal5
set ph [expr {$unit_c / 2.0 + 0.6}]
set tm 0.82
proc ux {c} {
    set x [expr {$::xsum + ($c - 1.5) * $::upitch}]
    if {$c < 0} {set x [expr {$x - $::ring}]}
    if {$c > 4} {set x [expr {$x + $::ring}]}
    return $x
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
name_net IN m6 [expr {($xl + $xr) / 2.0}] [expr {($inbus_y1 + $inbus_y2) / 2.0}] 1

# pins of the block on Metal2 at its bottom edge: OUT through the bus's Metal5, VSS from the load cap
set pin_y [expr {$cap_bottom + 0.5}]
set pins {}
set px [ux 3]
rect m5 [expr {$px - 0.3}] $pin_y [expr {$px + 0.3}] $outbus_y1
stack $px $pin_y {via4 via3 via2}
lappend pins [list sC OUT $px $pin_y]
stack $clx $pin_y {via4 via3 via2}
lappend pins [list sC VSS $clx $pin_y]

# SUM leaves the plate between columns 1 and 2, between its two rows
set sumy [expr {([uy 0] + [uy 1]) / 2.0}]
via via4 $xsum $sumy

# DEVICE PINS
# Narrow fingers get their own vias, since the generator's crowd the gate contact there.
proc devpins {name dev} {
    global pins narrow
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
    } elseif {$nf == 1 && $w < $narrow} {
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

proc params {type w l nf} {
    if {$type eq "rhigh"} {
        return [list w $w l $l bar 0]
    } elseif {$w < $::narrow} {
        return [list w $w l $l nf $nf topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
    }
    return [list w $w l $l nf $nf topc 1 botc 0]
}

proc channel {ch ytop} {
    global chtracks chy pitch
    set y [expr {$ytop - 0.6}]
    foreach net $chtracks($ch) {
        lappend chy($ch) $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$y - 0.1}]
}

# RESISTORS
set x $x0
set bandtop [expr {$inbus_y2 + 0.5}]
foreach dev $resistors {
    lassign $dev inst type w l
    set b [place $inst $type $x [expr {$cap_bottom + 1.5}] [params $type $w $l 1]]
    set x [expr {[lindex $b 2] + $gap}]
    set bandtop [expr {max($bandtop, [lindex $b 3])}]
    devpins C $dev
}
set ntap_y1 [expr {$cap_bottom + 0.6}]
set b [place MHG sg13_lv_pmos [expr {$x + 2.0}] [expr {$ntap_y1 + 1.9}] [params sg13_lv_pmos 32 2 1]]
set bandtop [expr {max($bandtop, [lindex $b 3])}]
lassign $b bx1 by1 bx2 by2

# its well tie runs under it and up both sides, since the finger is longer than the latch-up reach
rect nwell [expr {$bx1 - 1.4}] [expr {$ntap_y1 - 0.4}] [expr {$bx2 + 1.4}] [expr {$by2 + 0.5}]
foreach {x1 y1 x2 y2} [list [expr {$bx1 - 0.9}] $ntap_y1 [expr {$bx2 + 0.9}] [expr {$ntap_y1 + 0.5}] \
        [expr {$bx1 - 0.9}] $ntap_y1 [expr {$bx1 - 0.4}] $by2 \
        [expr {$bx2 + 0.4}] $ntap_y1 [expr {$bx2 + 0.9}] $by2] {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set tx [expr {($bx1 + $bx2) / 2.0}]
via via1 $tx [expr {$ntap_y1 + 0.25}]
lappend pins [list sC VDD $tx [expr {$ntap_y1 + 0.25}]]
devpins C $bank
if {$bx2 > $xl - 8.0} {error "the top band's devices reach the caps"}
channel gC [expr {$bandtop + 1.4 + ([llength $chtracks(gC)] - 1) * $pitch}]

# ROWS
# placed from the top band downwards; y falls
set y [channel sC [expr {$cap_bottom - 0.2}]]
foreach row $rows {
    lassign $row name kind devs align
    set y [channel g$name $y]

    # first pass: sizes
    set boxes {}
    set height 0
    set x $x0
    foreach dev $devs {
        lassign $dev inst type w l nf
        set b [place $inst $type $x 0 [params $type $w $l $nf]]
        lappend boxes $b
        set height [expr {max($height, [lindex $b 3] - [lindex $b 1])}]
        set x [expr {[lindex $b 2] + $gap}]
    }
    set shift 0
    if {[llength $align]} {
        lassign $align ainst edge offset
        set b [lindex $boxes [lsearch -index 0 $devs $ainst]]
        set shift [expr {$xsum + $offset - [lindex $b 2]}]
        if {$shift < 0} {error "row $name: the devices left of $ainst are too wide for the SUM trunk"}
    }
    set right [expr {$x - $gap + $shift}]
    set top [expr {$y - 0.6}]
    set bottom [expr {$top - $height}]
    foreach dev $devs b $boxes {
        set h [expr {[lindex $b 3] - [lindex $b 1]}]
        moveto [lindex $dev 0] [expr {[lindex $b 0] + $shift}] [expr {($bottom + $top - $h) / 2.0}]
    }

    # taps under the row
    set ty2 [expr {$bottom - 1.4}]
    set ty1 [expr {$ty2 - 0.5}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$ty1 - 0.4}] [expr {$right + 1.0}] [expr {$top + 0.5}]
        rect nsd [expr {$x0 - 1.2}] $ty1 $right $ty2
        rect nsc [expr {$x0 - 1.1}] [expr {$ty1 + 0.1}] [expr {$right - 0.1}] [expr {$ty2 - 0.1}]
        set tapnet VDD
    } else {
        rect psd [expr {$x0 - 1.2}] $ty1 $right $ty2
        rect psc [expr {$x0 - 1.1}] [expr {$ty1 + 0.1}] [expr {$right - 0.1}] [expr {$ty2 - 0.1}]
        set tapnet VSS
    }
    set tx [expr {$x0 - 0.8}]
    set tyc [expr {($ty1 + $ty2) / 2.0}]
    via via1 $tx $tyc
    lappend pins [list s$name $tapnet $tx $tyc]

    foreach dev $devs {devpins $name $dev}
    set y [channel s$name [expr {$ty1 - 0.6}]]
}
set ybottom $y

# WIRING
# straps from every pin to its track, tracks to the trunks
foreach pin $pins {
    lassign $pin ch net px py
    set i [lsearch -exact $chtracks($ch) $net]
    set ty [lindex $chy($ch) $i]
    vstrap $px $py $ty
    via via2 $px $ty
    lappend span($ch,$i) $px
    lappend pinx($net) $px
}

# each trunk as near the middle of its pins as the trunks already placed allow
# no trunk runs within 3 um of SUM's
set taken [list [list $xsum -1e9 1e9 3.0] [list $trunk(VSS) -1e9 1e9 $pitch] [list $trunk(VDD) -1e9 1e9 $pitch]]
foreach ch $channels {
    foreach net $chtracks($ch) y $chy($ch) {lappend treach($net) $y}
}
foreach net [lsort $trunknets] {
    set xs [lsort -real $pinx($net)]
    set mid [lindex $xs [expr {[llength $xs] / 2}]]
    set y1 [tcl::mathfunc::min {*}$treach($net)]
    set y2 [tcl::mathfunc::max {*}$treach($net)]
    for {set k 0} {$k < 400} {incr k} {
        set x [grid [expr {$mid + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch}]]
        if {$x < $x0} continue
        set free [expr {$net ni $holder || abs($x - $xsum) >= 12.0}]
        foreach t $taken {
            lassign $t tx ta tb clear
            if {abs($x - $tx) < $clear - 0.001 && $y1 < $tb + 1.0 && $y2 > $ta - 1.0} {set free 0; break}
        }
        if {$free} break
    }
    set trunk($net) $x
    lappend taken [list $x $y1 $y2 $pitch]
}

# the VSS tracks either side of SUM run as far as it does
foreach ch $channels {
    set i [lsearch -exact $chtracks($ch) SUM]
    if {$i < 0} continue
    lappend span($ch,$i) $xsum
    set sum $span($ch,$i)
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        lappend span($ch,$j) [expr {[tcl::mathfunc::min {*}$sum] - 0.5}] [expr {[tcl::mathfunc::max {*}$sum] + 0.5}]
    }
}

foreach ch $channels {
    set i 0
    foreach net $chtracks($ch) {
        set xs {}
        if {[info exists span($ch,$i)]} {set xs $span($ch,$i)}
        if {[info exists trunk($net)]} {lappend xs $trunk($net)}
        if {![llength $xs]} {error "channel $ch: track $net reaches nothing"}
        set ty [lindex $chy($ch) $i]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$xb - $xa < 0.6} {
            set xa [expr {($xa + $xb) / 2.0 - 0.3}]
            set xb [expr {$xa + 0.6}]
        }
        rect m3 $xa [expr {$ty - $trackw / 2.0}] $xb [expr {$ty + $trackw / 2.0}]
        if {[info exists trunk($net)]} {
            via via3 $trunk($net) $ty
            lappend reach($net) $ty
        }
        if {$net eq "SUM"} {
            via via3 $xsum $ty
            lappend reach(SUM) $ty
        }
        incr i
    }
}

foreach net [concat VSS VDD $trunknets] {
    set x $trunk($net)
    set y1 [tcl::mathfunc::min {*}$reach($net)]
    set y2 [tcl::mathfunc::max {*}$reach($net)]
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    name_net $net m4 $x $y1 [expr {$net in $ports}]
}

# the schematic leaves these ports open
set x 0.8
foreach net $unused {
    rect m2 [expr {$x - 0.15}] [expr {$ybottom - 0.5}] [expr {$x + 0.15}] [expr {$ybottom + 1.0}]
    name_net $net m2 $x $ybottom 1
    set x [expr {$x + $pitch}]
}

set y1 [tcl::mathfunc::min {*}$reach(SUM)]
rect m4 [expr {$xsum - 0.15}] [expr {$y1 - 0.15}] [expr {$xsum + 0.15}] $sumy
name_net SUM m4 $xsum $y1

# names of inner nets, for probes
foreach ch $channels {
    set i 0
    foreach net $chtracks($ch) {
        if {![info exists named($net)] && ![info exists trunk($net)] && $net ne "SUM" && [info exists span($ch,$i)]} {
            set named($net) 1
            name_net $net m3 [lindex $span($ch,$i) 0] [lindex $chy($ch) $i] [expr {$net in $ports}]
        }
        incr i
    }
}

select top cell
puts "shaper: [box values]"
file mkdir build/layout
gds write build/layout/shaper.gds
quit -noprompt
