# kanrex_vbias layout: the rectifier's gate bias network, three stages stacked upwards

file mkdir build/layout
load kanrex_vbias -silent
snap internal
drc off

# coordinates are in um, Magic works on its 5 nm internal grid
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
        [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

proc rectc {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# contact stacks
proc via1 {x y} {
    rectc m1 $x $y 0.26 0.34
    rectc m2 $x $y 0.28 0.32
    rectc via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    rectc m2 $x $y 0.28 0.37
    rectc m3 $x $y 0.38 0.35
    rectc via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    rectc m3 $x $y 0.44 0.35
    rectc m4 $x $y 0.40 0.40
    rectc via3 $x $y 0.32 0.32
}

# move the last placed instance so that its bounding box centre lands on (x, y)
proc centre_on {name x y} {
    select cell $name
    set b [box values]
    set dx [expr {[u $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# MOS placement and pin geometry
#
# With one finger, a top gate contact and a guard ring, the generator draws
# source and drain strips at +-(l/2 + 0.145) that sit 0.155 (n) or 0.18 (p) below
# the device centre, and the gate pad 0.16 (n) or 0.205 (p) above the strip top.
proc mos {name model w l x y {extra {}}} {
    global pin
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l botc 0 $extra
    centre_on $name $x $y
    set p [string match p* $model]
    set off [expr {$p ? 0.18 : 0.155}]
    set sy [expr {$y - $off}]
    set stop [expr {$sy + $w / 2.0}]
    set pin($name,sd) [expr {$l / 2.0 + 0.145}]
    set pin($name,sy) $sy
    set pin($name,gy) [expr {$stop + ($p ? 0.635 : 0.59)}]
    set pin($name,pad) [expr {$stop + ($p ? 0.205 : 0.16)}]
    set pin($name,ring) [expr {$l / 2.0 + 0.715}]
    set pin($name,ringy) [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]
    set pin($name,well) [list [expr {$l / 2.0 + 0.98}] [expr {$w / 2.0 + ($p ? 0.92 : 0.895)}]]
    set pin($name,x) $x
    set pin($name,y) $y
}

# gate: m1 riser from the pad, via1, m2 up to the track
proc gate_stub {name ytrack} {
    global pin
    set x $pin($name,x)
    set gy $pin($name,gy)
    rect m1 [expr {$x - 0.13}] $pin($name,pad) [expr {$x + 0.13}] [expr {$gy + 0.16}]
    via1 $x $gy
    rect m2 [expr {$x - 0.14}] $gy [expr {$x + 0.14}] $ytrack
    via2 $x $ytrack
}

# source or drain strip (side -1 left, +1 right): via1, m2 down to the track
proc sd_stub {name side ytrack} {
    global pin
    set x [expr {$pin($name,x) + $side * $pin($name,sd)}]
    set sy $pin($name,sy)
    via1 $x $sy
    rect m2 [expr {$x - 0.14}] $sy [expr {$x + 0.14}] $ytrack
    via2 $x $ytrack
    return $x
}

# a source that is also the body: bonded to the guard ring with local
# interconnect, its stub leaves from the ring, clear of the drain's
proc body_stub {name side ytrack} {
    global pin
    set x [expr {$pin($name,x) + $side * $pin($name,ring)}]
    set sy $pin($name,sy)
    rect li [expr {$pin($name,x) + $side * ($pin($name,sd) - 0.085)}] [expr {$sy - 0.1}] $x [expr {$sy + 0.1}]
    rectc li $x $sy 0.33 0.33
    rectc mcon $x $sy 0.17 0.17
    via1 $x $sy
    rect m2 [expr {$x - 0.14}] $sy [expr {$x + 0.14}] $ytrack
    via2 $x $ytrack
    return $x
}

# MIM centred on its m3 plate; flipping moves the bottom-plate via3 strip to the left
proc mim {name w x y flip {l {}}} {
    if {$l eq ""} { set l $w }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    centre_on $name $x $y
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# Stage rows, bottom up, one body net a row. Every pair is mirrored about the
# stage axis (x = 0), the RFN side left. Each device reads: name model w l x
# gate left right tie, where L and H are the stage's low and high rails and tie
# names the source strip bonded to the guard ring (the body), if any. Gates stub
# up and sources and drains down to m3 tracks in the channels between rows.
#
# The 9 um bleed BU is drawn as three 3 um devices in parallel, which keeps its
# row low and the pump nets short.
set rows {
    sub  {DNA nfet_01v8 0.42 4 -3.5 L L GNA none
          DNB nfet_01v8 0.42 4 3.5 L GNB L none}
    nrefp {MUPB pfet_01v8_lvt 1 0.35 -1.5 XUP NREF XUN left
          MUPA pfet_01v8_lvt 1 0.35 1.5 XUN XUP NREF right}
    low  {BGNA nfet_01v8 0.42 1 -7.1 GNA L NREF left
          MUNB nfet_01v8_lvt 1 0.15 -4.4 XUP L XUN left
          BUa nfet_01v8_lvt 3 0.15 -2.2 NREF L NREF left
          BUb nfet_01v8_lvt 3 0.15 0 NREF L NREF left
          BUc nfet_01v8_lvt 3 0.15 2.2 NREF NREF L right
          MUNA nfet_01v8_lvt 1 0.15 4.4 XUN XUP L right
          BGNB nfet_01v8 0.42 1 7.1 GNB NREF L right}
    nref {KNA nfet_01v8_lvt 0.42 0.5 -1.5 GNB NREF GNA left
          KNB nfet_01v8_lvt 0.42 0.5 1.5 GNA GNB NREF right}
    pref {MDNB nfet_01v8_lvt 1 0.15 -1.5 XDP PREF XDN left
          MDNA nfet_01v8_lvt 1 0.15 1.5 XDN XDP PREF right}
    high {DPA pfet_01v8 0.42 4 -9.5 GPA H GPA left
          BGPA pfet_01v8 2 0.5 -5.0 GPA H PREF left
          MDPB pfet_01v8_lvt 1 0.35 -2.5 XDP H XDN left
          BD pfet_01v8_lvt 0.42 0.5 0 PREF H PREF left
          MDPA pfet_01v8_lvt 1 0.35 2.5 XDN XDP H right
          BGPB pfet_01v8 2 0.5 5.0 GPB PREF H right
          DPB pfet_01v8 0.42 4 9.5 GPB GPB H right}
    prefp {KPA pfet_01v8_lvt 0.42 0.35 -1.5 GPB PREF GPA left
          KPB pfet_01v8_lvt 0.42 0.35 1.5 GPA GPB PREF right}
}

# extra space below each row (well spacing rules)
array set space_below {sub 0 nrefp 0.6 low 0.6 nref 0.6 pref 0 high 0.6 prefp 0.6}

# m4 spines join a net's tracks within the stage: RFN-side nets left, their twins
# right. XU and XD never share a height, so they share a column through their caps.
# NREF and H run just outside the pump caps' bottom-plate strips, where they still
# land on the hold caps' top plates.
array set spine_x {
    L -1.0 GNA -2.6 XUN -4.6 XDN -4.6 GPA -6.2 NREF -11.8
    PREF 1.0 GNB 2.6 XUP 4.6 XDP 4.6 GPB 6.2 H 11.8
}
array set twin {GNA GNB GPA GPB XUN XUP XDN XDP NREF H L PREF}
foreach {a b} [array get twin] { set twin($b) $a }

# supply rails, full height
array set rail_x {GND -13.7 V1 -12.9 V2 12.9 VOUT 13.7}

# inner edge of the RF coupling caps and the via3 that feeds each one
set cap_edge 16.1
set feed_x [expr {$cap_edge - 1.6}]

# gate coupling caps: rows whose centre carries each feed
set couplers {
    nref  GNA GNB 6.32
    prefp GPA GPB 7.07
}

# The RF bus runs down the outer edge of the coupling caps' plates. It is kept
# narrow because every um2 of it loads the RF pins and detunes the match.
set rf_bus [expr {$cap_edge + 0.73 + max([lindex $couplers 3], [lindex $couplers 7]) + 0.5}]

# pump caps sit in their row, across their own spine, with the bottom plate
# run out on m3 to the RF bus; the pump nodes carry no feed at all
set pumps {
    nrefp XUN XUP 6 7.5
    pref  XDN XDP 6 8.34
}
set pump_edge 3.2

# rows that hold a pump cap are tall enough to keep the channels 1.34 um off it
foreach {row left right w l} $pumps { set min_half($row) [expr {$l / 2.0 + 0.9}] }

# hold caps are 10 um wide, so that they reach across the NREF and H spines
set hold_l 10

set pitch 0.7
set dnw_half 11.0

# row plan: stage-relative row centres and channel tracks, the same for every stage
proc well_half {model w} {
    if {[string match p* $model]} { return [expr {$w / 2.0 + 0.92}] }
    return [expr {$w / 2.0 + 0.895}]
}

# Track slots of one channel: a gate or pump net whose twin lies wholly on the
# other side of the axis shares the twin's slot, so the pair is mirrored exactly.
proc slots {spans} {
    global twin
    set slot {}
    set count 0
    dict for {n xs} $spans {
        if {[lsearch {GNA GNB GPA GPB XUN XUP XDN XDP} $n] >= 0 && [dict exists $slot $twin($n)]} {
            set other [dict get $spans $twin($n)]
            set a [tcl::mathfunc::max {*}$xs]
            set b [tcl::mathfunc::min {*}$other]
            set c [tcl::mathfunc::min {*}$xs]
            set d [tcl::mathfunc::max {*}$other]
            if {$a < $b - 1.0 || $c > $d + 1.0} {
                dict set slot $n [dict get $slot $twin($n)]
                continue
            }
        }
        dict set slot $n $count
        incr count
    }
    return [list $slot $count]
}

set y 0.0
set plan {}
foreach {row devices} $rows {
    set down {}
    set up {}
    set half 0.0
    foreach {name model w l x g left right tie} $devices {
        set sd [expr {$l / 2.0 + ($tie eq "left" ? 0.715 : 0.145)}]
        dict lappend down $left [expr {$x - $sd}]
        set sd [expr {$l / 2.0 + ($tie eq "right" ? 0.715 : 0.145)}]
        dict lappend down $right [expr {$x + $sd}]
        dict lappend up $g $x
        set half [expr {max($half, [well_half $model $w])}]
    }
    foreach c {down up} {
        dict for {n xs} [set $c] {
            if {[info exists spine_x($n)]} { dict lappend $c $n $spine_x($n) }
        }
    }
    if {[info exists min_half($row)]} { set half [expr {max($half, $min_half($row))}] }
    if {$row eq "sub"} { dict lappend down GND 0 }
    if {$row eq "nref"} { dict lappend up VOUT 0 }
    set y [expr {$y + $space_below($row)}]
    lassign [slots $down] slot count
    set downy {}
    dict for {n i} $slot { dict set downy $n [expr {$y + 0.55 + $i * $pitch}] }
    set y [expr {$y + 0.4 + $count * $pitch + 0.6 + $half}]
    set centre $y
    set y [expr {$y + $half + 0.6}]
    lassign [slots $up] slot count
    set upy {}
    dict for {n i} $slot { dict set upy $n [expr {$y + 0.35 + $i * $pitch}] }
    set y [expr {$y + 0.4 + $count * $pitch}]
    dict set plan $row [list $centre $half $downy $upy]
}
set cap_row_y [expr {$y + $hold_l / 2.0 + 2.0}]
set band [expr {$cap_row_y + $hold_l / 2.0 + 1.5}]
puts "stage band height $band"

proc net_of {n k} {
    set low {GND V1 V2}
    set high {V1 V2 VOUT}
    switch -- $n {
        L { return [lindex $low [expr {$k - 1}]] }
        H { return [lindex $high [expr {$k - 1}]] }
        GND - VOUT { return $n }
        default {
            if {[string match X* $n]} { return "[string index $n 0][string index $n 1]$k[string index $n 2]" }
            return "$n$k"
        }
    }
}

# one stage
proc stage {k y0} {
    global rows plan spine_x twin rail_x couplers pumps pump_edge rf_bus cap_edge feed_x pin dnw_half cap_row_y hold_l
    set tracks {}
    set spans {}

    foreach {row devices} $rows {
        lassign [dict get $plan $row] yc half downy upy
        set yc [expr {$y0 + $yc}]
        set wmin 1e9
        set wmax -1e9
        foreach {name model w l x g left right tie} $devices {
            set inst "X$name$k"
            if {$row eq "sub"} {
                mos $inst $model $w $l $x $yc {viagb 100}
            } else {
                mos $inst $model $w $l $x $yc
            }
            lassign $pin($inst,well) wx wy
            set wmin [expr {min($wmin, $x - $wx)}]
            set wmax [expr {max($wmax, $x + $wx)}]

            set ty [expr {$y0 + [dict get $upy $g]}]
            gate_stub $inst $ty
            lappend tracks [list $g $ty $x]
            foreach n [list $left $right] side {-1 1} where {left right} {
                set ty [expr {$y0 + [dict get $downy $n]}]
                if {$tie eq $where} {
                    lappend tracks [list $n $ty [body_stub $inst $side $ty]]
                } else {
                    lappend tracks [list $n $ty [sd_stub $inst $side $ty]]
                }
            }
            if {$row eq "sub"} {
                set ry [expr {$pin($inst,y) - $pin($inst,ringy)}]
                set ty [expr {$y0 + [dict get $downy GND]}]
                via1 $x $ry
                rect m2 [expr {$x - 0.14}] $ry [expr {$x + 0.14}] $ty
                via2 $x $ty
                lappend tracks [list GND $ty $x]
            }
        }
        dict set spans $row [list $yc $half $wmin $wmax]
    }

    # isolated p-wells in deep n-well at VOUT; stage 1's low row is substrate
    set iso [expr {$k == 1 ? {nref pref} : {low nref pref}}]
    lassign [dict get $spans [lindex $iso 0]] yb hb
    lassign [dict get $spans pref] yt ht
    set d0 [expr {$yb - $hb - 0.3 - 1.3}]
    set d1 [expr {$yt + $ht + 0.3 + 1.3}]
    rect nwell [expr {-$dnw_half - 0.4}] [expr {$d0 - 0.4}] [expr {$dnw_half + 0.4}] [expr {$d1 + 0.4}]
    rect dnwell -$dnw_half $d0 $dnw_half $d1
    foreach row $iso {
        lassign [dict get $spans $row] yc half x0 x1
        rect pwell [expr {$x0 - 0.3}] [expr {$yc - $half - 0.3}] [expr {$x1 + 0.3}] [expr {$yc + $half + 0.3}]
    }

    # n-well tap of the deep n-well, under its VOUT track
    set ty [expr {$y0 + [dict get [lindex [dict get $plan nref] 3] VOUT]}]
    set tx 8.2
    rectc nsd $tx $ty 0.41 0.41
    rectc nsc $tx $ty 0.17 0.17
    rectc li $tx $ty 0.33 0.33
    rectc mcon $tx $ty 0.17 0.17
    via1 $tx $ty
    via2 $tx $ty
    lappend tracks [list VOUT $ty $tx]

    # one n-well for each PMOS row
    foreach row {nrefp prefp high} {
        lassign [dict get $spans $row] yc half x0 x1
        rect nwell $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
    }

    # gate coupling caps on the RF plates, fed on m3 across their row
    foreach {row left right w} $couplers {
        set yc [expr {$y0 + [lindex [dict get $plan $row] 0]}]
        foreach n [list $left $right] side {-1 1} {
            set cx [expr {$side * ($cap_edge + $w / 2.0 + 0.73)}]
            mim "XC$n$k" $w $cx $yc [expr {$side < 0}]
            set fx [expr {$side * $feed_x}]
            rect m4 [expr {$side * ($cap_edge + 0.3)}] [expr {$yc - 0.2}] $fx [expr {$yc + 0.2}]
            via3 $fx $yc
            rect m3 $fx [expr {$yc - 0.175}] $spine_x($n) [expr {$yc + 0.175}]
            lappend tracks [list $n $yc $spine_x($n) feed]
        }
    }

    # pump caps
    foreach {row left right w l} $pumps {
        set yc [expr {$y0 + [lindex [dict get $plan $row] 0]}]
        foreach n [list $left $right] side {-1 1} {
            set cx [expr {$side * ($pump_edge + $w / 2.0 + 0.73)}]
            mim "XC[string range $n 1 end]$k" $w $cx $yc [expr {$side < 0}] $l
            rect m3 [expr {$side * ($pump_edge + $w + 1.5)}] [expr {$yc - 0.5}] [expr {$side * $rf_bus}] [expr {$yc + 0.5}]
            lappend tracks [list $n $yc $spine_x($n) cap]
        }
    }

    # hold caps above the rows, bottom-plate strips facing the axis:
    # CHU (NREF over L) left, CHD (H over PREF) right
    set cy [expr {$y0 + $cap_row_y}]
    mim "XCHU$k" 10 -6.67 $cy 0 $hold_l
    mim "XCHD$k" 10 6.67 $cy 1 $hold_l
    foreach n {NREF L H PREF} { lappend tracks [list $n $cy $spine_x($n) cap] }

    # tracks: a net's stubs in one channel joined on m3, then to its spine and rail
    set bynet {}
    foreach t $tracks {
        lassign $t n ty x kind
        if {$kind ne ""} { continue }
        dict lappend bynet "$n $ty" $x
    }
    set spine_pts {}
    dict for {key xs} $bynet {
        lassign $key n ty
        set net [net_of $n $k]
        if {[info exists spine_x($n)]} {
            lappend xs $spine_x($n)
            dict lappend spine_pts $n $ty
            via3 $spine_x($n) $ty
        }
        if {[info exists rail_x($net)]} {
            lappend xs $rail_x($net)
            via3 $rail_x($net) $ty
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        # stay above the m3 minimum area (0.24 um2)
        if {$x1 - $x0 < 0.8} {
            set xm [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$xm - 0.4}]
            set x1 [expr {$xm + 0.4}]
        }
        rect m3 $x0 [expr {$ty - 0.175}] $x1 [expr {$ty + 0.175}]
    }
    foreach t $tracks {
        lassign $t n ty x kind
        if {$kind eq "feed"} {
            dict lappend spine_pts $n $ty
            via3 $spine_x($n) $ty
        } elseif {$kind eq "cap"} {
            dict lappend spine_pts $n $ty
        }
    }
    # a spine spans its twin's height too, so both see the same neighbours
    dict for {n ys} $spine_pts {
        set x $spine_x($n)
        set all [concat $ys [dict get $spine_pts $twin($n)]]
        set ya [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
        set yb [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        rect m4 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] $yb
        set net [net_of $n $k]
        if {[lsearch {GND V1 V2 VOUT} $net] < 0} {
            box [u [expr {$x - 0.2}]] [u [expr {$yb - 0.4}]] [u [expr {$x + 0.2}]] [u $yb]
            label $net c metal4
            if {[regexp {^G[NP][AB][1-3]$} $net]} { port make }
        }
    }
}

set stages 3
for {set k 1} {$k <= $stages} {incr k} {
    stage $k [expr {($k - 1) * $band}]
}

# RF buses, one each side, with the pins at their foot
set top [expr {$stages * $band}]
set ybot [expr {[lindex [dict get $plan nrefp] 0] - 1.0}]
set ytop [expr {($stages - 1) * $band + [lindex [dict get $plan prefp] 0] + 1.0}]
foreach net {RFN RFP} side {-1 1} {
    set x [expr {$side * $rf_bus}]
    rect m3 [expr {$x - 0.45}] $ybot [expr {$x + 0.45}] $ytop
    box [u [expr {$x - 0.45}]] [u $ybot] [u [expr {$x + 0.45}]] [u [expr {$ybot + 0.9}]]
    label $net c metal3
    port make
}

# supply rails
foreach {net x} [array get rail_x] {
    rect m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $top
    box [u [expr {$x - 0.2}]] [u [expr {$top - 0.6}]] [u [expr {$x + 0.2}]] [u $top]
    label $net c metal4
    port make
}

select top cell
gds write build/layout/kanrex_vbias.gds
quit -noprompt
