# kanrex_rect: three stacked cross-coupled stages, A half left of the RF axis (x = 0), B half mirrored

# plan (um)
set pitch 15.5
set un 1.9
set up 12.1
set capm_in 16.8
set rfcap 14.14
set rescap 22.36
set res_bottom 44.0
set rails {GND -7.75 V1 7.75 V2 23.25}
set vout_rail {39.5 40.5}

# helpers
proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# device frame: x = cx + m * local x
proc dev {layer cx m cy x1 y1 x2 y2} {
    rect $layer [expr {$cx + $m * $x1}] [expr {$cy + $y1}] [expr {$cx + $m * $x2}] [expr {$cy + $y2}]
}

# via1 with met1 run on in y and met2 in x
proc v1 {cx m cy x1 y1 x2 y2} {
    dev via1 $cx $m $cy $x1 $y1 $x2 $y2
    dev metal1 $cx $m $cy $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    dev metal2 $cx $m $cy [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell name cx cy hw hh m args} {
    box [um [expr {$cx - $hw}]] [um [expr {$cy - $hh}]] [um [expr {$cx - $hw}]] [um [expr {$cy - $hh}]]
    magic::gencell sky130::$cell $name {*}$args
    if {$m < 0} {
        select cell $name
        sideways
        select clear
    }
}

# MIM at its bottom plate's lower left; the plate's met4 contact strip is on the right
# unless flipped
proc mim {name size llx lly flip} {
    set x [expr {$flip ? $llx - 1.46 : $llx}]
    box [um $x] [um $lly] [um $x] [um $lly]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

file mkdir build/layout
file delete -force build/layout/kanrex_rect.gds
drc off
load kanrex_rect
box 0 0 0 0

foreach k {1 2 3} {
    set yn [expr {($k - 1) * $pitch}]
    set yp [expr {$yn + 0.35}]
    set rail_above [expr {$k < 3 ? $yn + 0.5 * $pitch + 0.5 : [lindex $vout_rail 1]}]

    foreach side {A B} s {-1 1} {
        # NMOS: drain strap outward, source strap to the axis
        set cx [expr {$s * $un}]
        set m [expr {-$s}]
        place sky130_fd_pr__nfet_01v8_lvt XMN$side$k $cx $yn 1.53 1.785 $m \
            w 2 l 0.15 nf 4 viagr 100
        dev metal1 $cx $m $yn -1.75 1.16 0.865 1.39
        dev metal1 $cx $m $yn -1.75 -1.39 0.385 -1.16
        dev metal1 $cx $m $yn -1.75 -1.39 -1.35 1.39
        v1 $cx $m $yn -1.68 1.13 -1.42 1.39
        dev metal2 $cx $m $yn -1.70 1.10 -1.40 2.60
        box [um [expr {$cx + $m * -1.70}]] [um [expr {$yn + 2.2}]] [um [expr {$cx + $m * -1.40}]] [um [expr {$yn + 2.5}]]
        label GN$side$k c metal2
        port make
        foreach x {-0.48 0.48} {
            v1 $cx $m $yn [expr {$x - 0.13}] 0.42 [expr {$x + 0.13}] 0.68
        }
        dev metal2 $cx $m $yn -2.10 0.42 0.61 0.68
        foreach x {-0.96 0 0.96 1.53} {
            v1 $cx $m $yn [expr {$x - 0.13}] -0.68 [expr {$x + 0.13}] -0.42
        }
        dev metal2 $cx $m $yn -1.09 -0.68 [expr {$un + 0.3}] -0.42

        # PMOS: drain strap inward, source strap outward
        set cx [expr {$s * $up}]
        set m $s
        place sky130_fd_pr__pfet_01v8 XMP$side$k $cx $yp 2.49 1.33 $m \
            w 1 l 0.15 nf 8 viagr 100
        dev metal1 $cx $m $yp -2.65 0.705 1.825 0.935
        dev metal1 $cx $m $yp -2.65 -0.935 1.345 -0.705
        dev metal1 $cx $m $yp -2.65 -0.935 -2.33 0.935
        v1 $cx $m $yp -2.62 0.675 -2.36 0.935
        dev metal2 $cx $m $yp -2.64 0.60 -2.34 2.40
        box [um [expr {$cx + $m * -2.64}]] [um [expr {$yp + 2.0}]] [um [expr {$cx + $m * -2.34}]] [um [expr {$yp + 2.3}]]
        label GP$side$k c metal2
        port make
        foreach x {-1.44 -0.48 0.48 1.44} {
            v1 $cx $m $yp [expr {$x - 0.13}] 0.07 [expr {$x + 0.13}] 0.33
        }
        dev metal2 $cx $m $yp -3.00 0.07 1.57 0.33
        foreach x {-1.92 -0.96 0 0.96 1.92 2.49} {
            v1 $cx $m $yp [expr {$x - 0.13}] -0.33 [expr {$x + 0.13}] -0.07
        }
        dev metal2 $cx $m $yp -2.05 -0.33 3.20 -0.07
        dev via2 $cx $m $yp 2.75 -0.45 3.15 -0.05
        dev metal3 $cx $m $yp 2.70 -0.50 3.20 [expr {$rail_above - $yp}]

        # drain node: NMOS to PMOS bridge, then up to the coupling capacitor's top plate
        rect metal2 [expr {$s * 3.8}] [expr {$yn + 0.2}] [expr {$s * 9.2}] [expr {$yn + 0.9}]
        rect via2 [expr {$s * 5.0}] [expr {$yn + 0.2}] [expr {$s * 5.7}] [expr {$yn + 0.9}]
        rect metal3 [expr {$s * 4.9}] [expr {$yn + 0.15}] [expr {$s * 7.4}] [expr {$yn + 0.95}]
        rect via3 [expr {$s * 6.5}] [expr {$yn + 0.2}] [expr {$s * 7.3}] [expr {$yn + 0.9}]
        rect metal4 [expr {$s * 6.4}] [expr {$yn + 0.1}] [expr {$s * ($capm_in + 1.0)}] [expr {$yn + 1.0}]

        # RF coupling capacitor, bottom plate on the RF pin
        set llx [expr {$side eq "A" ? -$capm_in - $rfcap - 0.2 : $capm_in - 0.2}]
        mim XC$side$k $rfcap $llx [expr {$yn - $rfcap / 2 - 0.2}] [expr {$side eq "A"}]
        if {$k < 3} {
            rect metal3 [expr {$s * ($capm_in - 0.2)}] [expr {$yn + $rfcap / 2 + 0.2}] [expr {$s * ($capm_in + $rfcap + 1.66)}] [expr {$yn + $pitch - $rfcap / 2 - 0.2}]
        }
    }

    # sources of both NMOS down to the rail below
    rect via2 -0.2 [expr {$yn - 0.75}] 0.2 [expr {$yn - 0.35}]
    rect metal3 -0.25 [expr {$yn - 0.3}] 0.25 [expr {$yn - 0.5 * $pitch}]
}

# deep n-well with its n-well ring and strips, tied to VOUT at the top
set top [expr {2 * $pitch}]
rect nwell -5.3 -3.7 5.3 [expr {$top + 3.7}]
foreach k {1 2 3} {
    set yn [expr {($k - 1) * $pitch}]
    rect pwell -3.695 [expr {$yn - 2.05}] 3.695 [expr {$yn + 2.05}]
}
rect dnwell -4.8 -3.2 4.8 [expr {$top + 3.2}]
rect nsd -2.5 [expr {$top + 2.5}] 2.5 [expr {$top + 3.1}]
rect nsc -2.3 [expr {$top + 2.715}] 2.3 [expr {$top + 2.885}]
rect locali -2.4 [expr {$top + 2.6}] 2.4 [expr {$top + 3.0}]
rect mcon -0.8 [expr {$top + 2.715}] 0.8 [expr {$top + 2.885}]
rect metal1 -1.0 [expr {$top + 2.55}] 1.0 [expr {$top + 3.05}]
rect via1 -0.9 [expr {$top + 2.62}] -0.4 [expr {$top + 2.98}]
rect metal2 -1.0 [expr {$top + 2.55}] 1.0 [expr {$top + 3.05}]
rect via2 0.2 [expr {$top + 2.6}] 0.7 [expr {$top + 3.0}]
rect metal3 0.1 [expr {$top + 2.55}] 0.8 [lindex $vout_rail 1]

# substrate tap on GND
rect psd -2.5 -5.3 2.5 -4.7
rect psc -2.3 -5.085 2.3 -4.915
rect locali -2.4 -5.2 2.4 -4.8
rect mcon -0.8 -5.085 0.8 -4.915
rect metal1 -1.0 -5.25 1.0 -4.75
rect via1 -0.9 -5.18 -0.4 -4.82
rect metal2 -1.0 -5.25 0.3 -4.75
rect via2 -0.2 -5.2 0.2 -4.8

# rails
foreach {name y} $rails {
    pin $name metal3 -15.3 [expr {$y - 0.5}] 15.3 [expr {$y + 0.5}]
}
pin VOUT metal3 -34.0 [lindex $vout_rail 0] 34.0 [lindex $vout_rail 1]

# RF pins on tabs of the merged bottom plates
set rfx [expr {$capm_in + $rfcap + 0.2}]
pin RFP metal3 [expr {-$rfx - 1.5}] [expr {$pitch - 1.0}] [expr {-$rfx + 0.1}] [expr {$pitch + 1.0}]
pin RFN metal3 [expr {$rfx - 0.1}] [expr {$pitch - 1.0}] [expr {$rfx + 1.5}] [expr {$pitch + 1.0}]

# stage reservoirs above the VOUT rail, contact strips to the left
set cs_gap 3.2
set cs_x [list [expr {-1.5 * $rescap - $cs_gap}] [expr {-0.5 * $rescap}] [expr {0.5 * $rescap + $cs_gap}]]
foreach name {XCS1 XCS2 XCS3} x $cs_x {
    mim $name $rescap [expr {$x - 0.2}] $res_bottom 1
}
set cs_mid [expr {$res_bottom + 0.2 + $rescap / 2}]

# top plate of each reservoir to the bottom plate strip of the next (V1, V2)
foreach i {0 1} {
    set edge [expr {[lindex $cs_x $i] + $rescap}]
    set strip [expr {[lindex $cs_x [expr {$i + 1}]] - 0.2 - 0.96}]
    rect metal4 [expr {$edge - 1.0}] [expr {$cs_mid - 3.0}] [expr {$strip - 0.1}] [expr {$cs_mid + 3.0}]
}

# trunks down the axis: GND from the XCS1 strip, V1 from XCS2, V2 from XCS3
set route {41.3 42.3}
set gnd_strip [expr {[lindex $cs_x 0] - 0.2 - 1.44}]
rect metal4 $gnd_strip [lindex $route 0] [expr {$gnd_strip + 0.48}] [expr {$res_bottom + 1.0}]
rect metal4 $gnd_strip [lindex $route 0] -1.0 [lindex $route 1]
rect metal4 -1.3 -8.25 -0.7 [lindex $route 1]
rect via3 -1.3 -8.15 -0.7 -7.35

rect metal3 -1.0 41.3 1.0 [expr {$res_bottom + 0.1}]
rect via3 -0.3 42.8 0.3 43.6
rect metal4 -0.3 7.25 0.3 43.7
rect via3 -0.3 7.35 0.3 8.15

set v2_tab [expr {[lindex $cs_x 2] + 0.5 * $rescap}]
rect metal3 [expr {$v2_tab - 1.0}] 41.3 [expr {$v2_tab + 1.0}] [expr {$res_bottom + 0.1}]
rect via3 [expr {$v2_tab - 0.8}] 41.4 [expr {$v2_tab + 0.8}] 42.2
rect metal4 1.0 [lindex $route 0] $v2_tab [lindex $route 1]
rect metal4 0.7 22.75 1.3 [lindex $route 1]
rect via3 0.7 22.85 1.3 23.65

# XCS3 top plate down to the VOUT rail
set x3 [expr {[lindex $cs_x 2] + $rescap - 6.0}]
rect metal4 $x3 [lindex $vout_rail 0] [expr {$x3 + 3.0}] [expr {$res_bottom + 1.5}]
rect via3 [expr {$x3 + 0.2}] [expr {[lindex $vout_rail 0] + 0.1}] [expr {$x3 + 2.8}] [expr {[lindex $vout_rail 1] - 0.1}]

select top cell
gds write build/layout/kanrex_rect.gds
quit -noprompt
