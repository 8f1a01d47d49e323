# hb_cbias: cascode bias generator of Housebias

units internal
snap internal
load hb_cbias

proc i {um} { expr {round($um * 200)} }
proc um {internal} { expr {$internal / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layers x y half} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via1 {x y} { square {m1 m2} $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square {m2 m3} $x $y 0.185; square via2 $x $y 0.14 }
proc via3 {x y} { square {m3 m4} $x $y 0.19; square via3 $x $y 0.16 }

# generated apart, since two equal cells may not share a place; keeps the well box in um
proc generate {name device args} {
    global well spare
    box values [i [incr spare 40]] [i -200] [i $spare] [i -200]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set well($name) [lmap value [box values] {um $value}]
}

proc width {name} { global well; expr {[lindex $well($name) 2] - [lindex $well($name) 0]} }
proc height {name} { global well; expr {[lindex $well($name) 3] - [lindex $well($name) 1]} }

proc place {name x y} {
    global well
    select cell $name
    move to [i $x] [i $y]
    set well($name) [list $x $y [expr {$x + [width $name]}] [expr {$y + [height $name]}]]
}

# metal2 from a terminal's via to the net's channel track
proc column {net x y} {
    global track columns
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $track($net)
    via2 $x $track($net)
    lappend columns $net $x
}

# name: model w l nf source drain gate
set devices {
    XS1 {sky130_fd_pr__nfet_01v8 5 0.5 1 VSS VBP VBT}
    XQ1 {sky130_fd_pr__nfet_01v8 10 0.5 1 VSS TR VBT}
    XB1 {sky130_fd_pr__nfet_01v8 10 0.5 1 VSS TB IREF}
    XB2 {sky130_fd_pr__nfet_01v8 6 0.25 1 TB IREF VCMI}
    XQ2 {sky130_fd_pr__nfet_01v8 6 0.25 1 TR VBPL VCMI}
    XK3 {sky130_fd_pr__nfet_01v8 6 0.25 1 X VCMI VCMI}
    XL1 {sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 X G G}
    XV1 {sky130_fd_pr__nfet_01v8 4 0.5 1 VSS X G}
    XT4 {sky130_fd_pr__nfet_01v8 0.5 1.1 1 X D4 VBN}
    XN4 {sky130_fd_pr__nfet_01v8 3 0.75 1 D4 VBN VBN}
    XP1 {sky130_fd_pr__pfet_01v8 0.5 0.82 1 VDD PB VBP}
    XP2 {sky130_fd_pr__pfet_01v8 5 0.5 1 PB VBP VBP}
    XP7 {sky130_fd_pr__pfet_01v8 0.5 0.82 1 VDD PG VBP}
    XP8 {sky130_fd_pr__pfet_01v8 5 0.5 1 PG G VBP}
    XP3 {sky130_fd_pr__pfet_01v8 0.5 0.82 2 VDD PC VBP}
    XP4 {sky130_fd_pr__pfet_01v8 5 0.5 2 PC VCMI VBP}
    XP5 {sky130_fd_pr__pfet_01v8 0.5 0.82 1 VDD PN VBP}
    XP6 {sky130_fd_pr__pfet_01v8 5 0.5 1 PN VBN VBP}
    XQ7 {sky130_fd_pr__pfet_01v8 10 1 1 VDD PR VBPL}
    XQ5 {sky130_fd_pr__pfet_01v8 10 0.5 1 PR VBPL VBP}
}

# rows and channel tracks; XP3 and XP4 are two fingers of XP1 and XP2, so every composite copy
# is built of the same unit
set nrow {XS1 XQ1 XB1 XB2 XQ2 XK3 XL1 XV1 XT4 XN4}
set prow {{XP1 XP2} {XP7 XP8} {XP3 XP4} {XP5 XP6} XQ7 XQ5}
set order {PR VBP G VBN VBPL VCMI IREF X VBT {TB D4} TR}
set pitch 0.8

# generate
set spare 0
dict for {name device} $devices {
    lassign $device model w l nf
    generate $name $model w $w l $l nf $nf viagl 100 viagr [expr {$nf == 2 ? 100 : 0}]
}
generate XRF sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 viagl 100
generate XC1 sky130_fd_pr__cap_mim_m3_1 w 30 l 30

# floorplan
set nbottom 0.0
set nheight [tcl::mathfunc::max {*}[lmap name $nrow {height $name}]]
set pheight [tcl::mathfunc::max {*}[lmap slot $prow {
    expr {[llength $slot] == 1 ? [height $slot] : [height [lindex $slot 0]] + 1.4 + [height [lindex $slot 1]]}
}]]
set count [llength $order]
set ylow [expr {$nbottom + $nheight + 1.05}]
for {set k 0} {$k < $count} {incr k} {
    foreach net [lindex $order $k] {
        set track($net) [expr {$ylow + ($count - 1 - $k) * $pitch}]
    }
}
set ptop [expr {$ylow + ($count - 1) * $pitch + 1.05 + $pheight}]
set columns {}

# one device: source and ring tied, gate and drain brought to vias on the channel side
proc draw {name x y {xg {}}} {
    global devices nbottom ptop
    lassign [dict get $devices $name] model w l nf source drain gate
    place $name $x $y
    set sign [expr {[string match *nfet* $model] ? 1 : -1}]
    set cx [expr {$x + 0.5 * [width $name]}]
    set cy [expr {$y + 0.5 * [height $name]}]
    set ring [expr {0.5 * [width $name] - 0.265}]
    set pitchx [expr {$l + 0.29}]
    set pad [expr {max(0.5 * $l - 0.02, 0.145)}]
    set xs [expr {$cx - 0.5 * $nf * $pitchx}]
    set xd [expr {$xs + $pitchx}]
    if {$xg eq ""} { set xg [expr {$xd + 0.5}] }
    set yv [expr {$cy + $sign * (0.5 * $w - 0.2)}]
    set yg [expr {$cy + $sign * (0.5 * $w + 0.275)}]
    set yj [expr {$cy + $sign * (0.5 * [height $name] + 0.185)}]

    if {$sign < 0 || $source eq "VSS"} {
        rect m1 [expr {$cx - $ring}] [expr {$cy - 0.115}] $xs [expr {$cy + 0.115}]
        if {$nf == 2} {
            rect m1 [expr {$cx + $ring}] [expr {$cy - 0.115}] [expr {$xs + 2 * $pitchx}] [expr {$cy + 0.115}]
        }
    }
    set xr [expr {$cx - $ring}]
    if {$sign > 0} {
        rect m1 [expr {$xr - 0.3}] $cy [expr {$xr + 0.115}] [expr {$nbottom - 0.3}]
    } elseif {$source eq "VDD"} {
        rect m1 [expr {$xr - 0.3}] $cy [expr {$xr + 0.115}] [expr {$ptop + 0.3}]
    }

    # the far gate pads alone are under the least metal1 area at L = 0.25 um: grow them
    set left [expr {$xs + 0.5 * $pitchx - $pad}]
    set right [expr {$left + 2 * $pad + ($nf - 1) * $pitchx}]
    set far [expr {$cy - $sign * (0.5 * $w + 0.16)}]
    rect m1 $left $far $right [expr {$far - $sign * 0.34}]
    rect m1 $left [expr {$yg - 0.115}] [expr {$xg + 0.115}] [expr {$yg + 0.115}]
    rect m1 [expr {$xg - 0.115}] $yg [expr {$xg + 0.115}] $yj
    via1 $xg $yj
    via1 $xd $yv
    dict create cx $cx cy $cy xs $xs xd $xd xg $xg yv $yv yj $yj w $w
}

proc terminals {name at} {
    global devices
    lassign [dict get $devices $name] model w l nf source drain gate
    column $gate [dict get $at xg] [dict get $at yj]
    column $drain [dict get $at xd] [dict get $at yv]
    if {$source ni {VDD VSS}} {
        via1 [dict get $at xs] [dict get $at yv]
        column $source [dict get $at xs] [dict get $at yv]
    }
}

# resistor at the left, across the channel: IREF end above, VBT end below
place XRF 0.0 [expr {$ylow + 0.5 * ($count - 1) * $pitch - 0.5 * [height XRF]}]
lassign $well(XRF) x1 y1 x2 y2
set cx [expr {0.5 * ($x1 + $x2)}]
set cy [expr {0.5 * ($y1 + $y2)}]
via1 $cx [expr {$cy + 11.0}]
column IREF $cx [expr {$cy + 11.0}]
via1 $cx [expr {$cy - 11.0}]
column VBT $cx [expr {$cy - 11.0}]
rect m1 [expr {$x1 - 0.035}] $cy [expr {$x1 + 0.38}] [expr {$nbottom - 0.3}]

# NMOS row
set x [expr {$x2 + 0.8}]
foreach name $nrow {
    terminals $name [draw $name $x $nbottom]
    set x [expr {$x + [width $name] + 0.4}]
}
set xend [expr {$x - 0.4}]

# PMOS row: each composite copy stacked, triode over its cascode; wells 1.4 um apart
set x [expr {$x2 + 0.4}]
foreach slot $prow {
    if {[llength $slot] == 1} {
        terminals $slot [draw $slot $x [expr {$ptop - [height $slot]}]]
        set x [expr {$x + [width $slot] + 1.4}]
        continue
    }
    lassign $slot triode cascode
    set span [expr {max([width $triode], [width $cascode])}]
    set ytriode [expr {$ptop - [height $triode]}]
    set c [draw $cascode [expr {$x + 0.5 * ($span - [width $cascode])}] [expr {$ytriode - 1.4 - [height $cascode]}]]
    set t [draw $triode [expr {$x + 0.5 * ($span - [width $triode])}] $ytriode [dict get $c xg]]
    column VBP [dict get $c xg] [dict get $c yj]
    column [lindex [dict get $devices $cascode] 5] [dict get $c xd] [dict get $c yv]

    # triode gate down onto the cascode's gate via; triode drain to the top of the cascode's source
    rect m2 [expr {[dict get $c xg] - 0.1}] [dict get $t yj] [expr {[dict get $c xg] + 0.1}] [dict get $c yj]
    set ysource [expr {[dict get $c cy] + 0.5 * [dict get $c w] - 0.2}]
    via1 [dict get $c xs] $ysource
    rect m2 [dict get $t xd] [expr {[dict get $t yv] - 0.1}] [dict get $c xs] [expr {[dict get $t yv] + 0.1}]
    rect m2 [expr {[dict get $c xs] - 0.1}] [dict get $t yv] [expr {[dict get $c xs] + 0.1}] $ysource
    set x [expr {$x + $span + 1.4}]
}
set xend [expr {max($xend, $x - 1.4)}]

# tracks; via pads of one net closer than a pad apart are joined on metal2
foreach {net x} $columns {
    lappend stops($net) $x
}
foreach net [array names stops] {
    set stops($net) [lsort -real $stops($net)]
    set low($net) [lindex $stops($net) 0]
    set high($net) [lindex $stops($net) end]
    set y $track($net)
    rect m3 [expr {$low($net) - 0.2}] [expr {$y - 0.2}] [expr {$high($net) + 0.2}] [expr {$y + 0.2}]
    foreach a [lrange $stops($net) 0 end-1] b [lrange $stops($net) 1 end] {
        if {$b - $a < 0.8} {
            rect m2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}]
        }
    }
}

# decoupling capacitor: top plate on VCMI by metal4, bottom plate down to the VSS rail
# metal3 stays 1.34 um off the plate (capm.11)
set xcap [expr {max($xend, $high(VCMI)) + 2.5}]
place XC1 $xcap [expr {$nbottom + 0.5}]
set xright [expr {$xcap + [width XC1]}]
set y $track(VCMI)
rect m3 [expr {$high(VCMI) - 0.2}] [expr {$y - 0.2}] [expr {$xcap - 1.7}] [expr {$y + 0.2}]
via3 [expr {$xcap - 1.9}] $y
rect m4 [expr {$xcap - 2.1}] [expr {$y - 0.3}] [expr {$xcap + 2.0}] [expr {$y + 0.3}]
for {set k 1} {$k < 6} {incr k} {
    set x [expr {$xcap + 5.0 * $k}]
    via1 $x [expr {$nbottom - 0.8}]
    via2 $x [expr {$nbottom - 0.8}]
    rect m3 [expr {$x - 0.5}] [expr {$nbottom - 0.8}] [expr {$x + 0.5}] [expr {$nbottom + 1.5}]
}

# rails
set xleft [lindex $well(XRF) 0]
rect m1 $xleft [expr {$nbottom - 1.3}] $xright [expr {$nbottom - 0.3}]
rect m1 $xleft [expr {$ptop + 0.3}] $xend [expr {$ptop + 1.3}]

# ports in the schematic's order
set index 0
foreach net {IREF VBT VBN VBP VBPL VCMI VDD VSS} {
    switch $net {
        VDD { set at [list $xleft [expr {$ptop + 0.8}] m1] }
        VSS { set at [list $xleft [expr {$nbottom - 0.8}] m1] }
        default { set at [list $low($net) $track($net) m3] }
    }
    lassign $at x y layer
    box values [i $x] [i $y] [i [expr {$x + 0.2}]] [i [expr {$y + 0.1}]]
    label $net c $layer
    port make [incr index]
}

select clear
gds write hb_cbias
quit -noprompt
