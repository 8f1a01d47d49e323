# hb_cmfb layout: the P half left of x = 0, the N half its mirror image

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box values ${left}um ${y1}um ${right}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal pads first, then the cuts, so that painting a pad never erases a contact
proc stack13 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.4
    square via1 $x $y 0.26
    square via2 $x $y 0.28
}

proc via34 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc generate {device overrides} {
    set defaults [sky130::${device}_defaults]
    return [magic::gencell_makecell sky130::$device {*}[dict merge $defaults $overrides]]
}

proc place {cell name x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# transmission gates
# Each column is one TG: its n and p device, x of its centre, phase, left and right nets, the
# widths of the n and p device, and the p device's kind and length. The N half is the mirror
# image: its columns run D B A C outwards.
set columns {
    {XM9 XM10 7.7 2 OUT T 3 6 pfet_01v8_lvt 0.35}
    {XM1 XM2 5.5 1 T VCM 3 6 pfet_01v8_lvt 0.35}
    {XM3 XM4 3.3 1 VBPL B 0.5 1 pfet_01v8 0.15}
    {XM11 XM12 1.1 2 B VCMFB 0.5 1 pfet_01v8 0.15}
}
set mirror {XM9 XM13 XM10 XM14 XM1 XM5 XM2 XM6 XM3 XM7 XM4 XM8 XM11 XM15 XM12 XM16}

# device cells
# All of them are made before the top cell is loaded: the generator leaves its own cell as the
# edit cell when run with no window.
set nmos {}
set pmos {}
foreach column $columns {
    lassign $column nname pname offset phase left right wn wp pkind lp
    dict set nmos $wn [generate sky130_fd_pr__nfet_01v8 [list w $wn l 0.15 nf 1 guard 0 topc 0 botc 1]]
    dict set pmos "$pkind $wp" [generate sky130_fd_pr__$pkind [list w $wp l $lp nf 1 guard 0 topc 1 botc 0]]
}
set cc [generate sky130_fd_pr__cap_mim_m3_1 {w 7.07 l 7.07}]
set cr [generate sky130_fd_pr__cap_mim_m3_1 {w 3.54 l 3.54}]

load hb_cmfb
box values 0 0 0 0

# rows and tracks
# Every n device has its diffusion's lower edge at y = -0.345 and every p device its upper edge
# at ypmos + 0.32, so the gate contacts line up; the gap between the rows follows the widest.
set ntop [expr {-0.345 + [tcl::mathfunc::max {*}[dict keys $nmos]]}]
set widest 0
foreach column $columns {
    set widest [expr {max($widest, [lindex $column 7])}]
}
set ypmos [expr {$ntop + 1.845 + $widest}]
set edge 9.53
set ring 8.7
set nmos_gate {P1 -1.7 P2 -1.1}
set pmos_gate [list P1B [expr {$ypmos + 1.8}] P2B [expr {$ypmos + 1.2}]]
set ytrack_vbpl [expr {$ntop + 0.395}]
set ytrack_vcm [expr {$ntop + 0.995}]
set yjumper [expr {$ntop + 1.595}]
set ycr [expr {$ypmos + 4.97}]
set ycc [expr {$ycr + 6.905}]

foreach side {-1 1} {
    foreach column $columns {
        lassign $column nname pname offset phase left right wn wp pkind lp
        if {$side > 0} {
            set nname [dict get $mirror $nname]
            set pname [dict get $mirror $pname]
        }
        set x [expr {$side * $offset}]
        place [dict get $nmos $wn] $nname $x [expr {$wn / 2.0 - 0.5}]
        place [dict get $pmos "$pkind $wp"] $pname $x [expr {$ypmos + 0.5 - $wp / 2.0}]

        # source and drain straps from the n to the p device
        # A longer p gate puts its contacts further out: the strap steps out below the p row.
        set dp [expr {$lp / 2.0 + 0.145}]
        set ystep [expr {$ntop + 2.0}]
        foreach sign {-1 1} {
            set xn [expr {$x + $sign * 0.22}]
            set xp [expr {$x + $sign * $dp}]
            rect m1 [expr {$xn - 0.13}] -0.345 [expr {$xn + 0.13}] [expr {$ystep + 0.13}]
            rect m1 [expr {$xp - 0.13}] [expr {$ystep - 0.13}] [expr {$xp + 0.13}] [expr {$ypmos + 0.32}]
            rect m1 [expr {min($xn, $xp) - 0.13}] [expr {$ystep - 0.13}] [expr {max($xn, $xp) + 0.13}] [expr {$ystep + 0.13}]
        }

        # gates down to P1 or P2, up to P1B or P2B
        set ygate [dict get $nmos_gate P$phase]
        rect m1 [expr {$x - 0.13}] [expr {$ygate - 0.18}] [expr {$x + 0.13}] -0.6
        rect via1 [expr {$x - 0.13}] [expr {$ygate - 0.13}] [expr {$x + 0.13}] [expr {$ygate + 0.13}]
        set ygate [dict get $pmos_gate P${phase}B]
        rect m1 [expr {$x - 0.13}] [expr {$ypmos + 0.6}] [expr {$x + 0.13}] [expr {$ygate + 0.18}]
        rect via1 [expr {$x - 0.13}] [expr {$ygate - 0.13}] [expr {$x + 0.13}] [expr {$ygate + 0.13}]
    }
}

# gate buses
foreach {name y} [concat $nmos_gate $pmos_gate] {
    rect m2 -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

# guard rings
set yvdd [expr {$ypmos + 2.4}]
box values -${ring}um -2.3um ${ring}um [expr {$ntop + 0.445}]um
sky130::subconn_guard_draw
box values -${ring}um [expr {$ntop + 1.245}]um ${ring}um ${yvdd}um
sky130::nwell_draw
rect m1 -$edge -2.5 $edge -2.1
rect mcon -8.4 -2.385 8.4 -2.215
rect m1 -$edge [expr {$yvdd - 0.2}] $edge [expr {$yvdd + 0.2}]
rect mcon -8.4 [expr {$yvdd - 0.085}] 8.4 [expr {$yvdd + 0.085}]

# shared inputs VCM and VBPL
foreach {y xstrap} [list $ytrack_vcm 5.28 $ytrack_vbpl 3.52] {
    rect m2 -$edge [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    foreach side {-1 1} {
        square via1 [expr {$side * $xstrap}] $y 0.26
    }
}

# refresh and sense nodes
# Wires of other nets keep 1.2 um from a capacitor's bottom plate (capm.2b), so T and VCMFB climb
# to metal 4 at the jumper row and cross the capacitor rows on metal 4 only.
foreach side {-1 1} {
    # T: column C to column A, up to the top plate of Cr from the outer side
    set x [expr {$side * 6.6}]
    rect m1 [expr {$side * 7.61}] [expr {$yjumper - 0.13}] [expr {$side * 5.59}] [expr {$yjumper + 0.13}]
    stack13 $x $yjumper
    via34 $x $yjumper
    rect m4 [expr {$x - 0.25}] $yjumper [expr {$x + 0.25}] [expr {$ycr + 0.25}]
    rect m4 $x [expr {$ycr - 0.25}] [expr {$side * 5.4}] [expr {$ycr + 0.25}]

    # B: column B to column D, up into the bottom plate of Cr
    set x [expr {$side * 2.2}]
    rect m1 [expr {$side * 3.21}] [expr {$yjumper - 0.13}] [expr {$side * 1.19}] [expr {$yjumper + 0.13}]
    stack13 $x $yjumper
    rect m3 [expr {$x - 0.2}] $yjumper [expr {$x + 0.2}] [expr {$ycr - 1.67}]

    # OUT: outer strap of column C up into the bottom plate of Cc
    set x [expr {$side * 7.92}]
    stack13 $x $yjumper
    rect m3 [expr {$x - 0.2}] $yjumper [expr {$x + 0.2}] [expr {$ycc - 3.375}]
}

# VCMFB: the two D columns, up the axis to both top plates of Cc
rect m1 -1.01 [expr {$yjumper - 0.13}] 1.01 [expr {$yjumper + 0.13}]
stack13 0 $yjumper
via34 0 $yjumper
rect m4 -0.25 $yjumper 0.25 $ycc
rect m4 -1.2 [expr {$ycc - 0.5}] 1.2 [expr {$ycc + 0.5}]

# capacitors
# Each bottom-plate strip of the generator faces away from VCMFB's bar for Cc, and towards the
# axis for Cr, where the T node reaches the top plate from outside.
place $cc XCCP -5.065 $ycc h
place $cc XCCN 5.065 $ycc
place $cr XCRP -3.3 $ycr
place $cr XCRN 3.3 $ycr h

# ports in the schematic's order
pin OUTP m3 -8.12 [expr {$yjumper + 0.35}] -7.72 [expr {$yjumper + 0.75}] 1
pin OUTN m3 7.72 [expr {$yjumper + 0.35}] 8.12 [expr {$yjumper + 0.75}] 2
pin VCM m2 -$edge [expr {$ytrack_vcm - 0.15}] -9.23 [expr {$ytrack_vcm + 0.15}] 3
pin VBPL m2 -$edge [expr {$ytrack_vbpl - 0.15}] -9.23 [expr {$ytrack_vbpl + 0.15}] 4
pin VCMFB m4 -0.25 [expr {$ycc - 0.5}] 0.25 [expr {$ycc + 0.5}] 5
set index 6
foreach name {P1 P1B P2 P2B} {
    set y [dict get [concat $nmos_gate $pmos_gate] $name]
    pin $name m2 -$edge [expr {$y - 0.15}] -9.23 [expr {$y + 0.15}] $index
    incr index
}
pin VDD m1 -$edge [expr {$yvdd - 0.2}] -9.23 [expr {$yvdd + 0.2}] 10
pin VSS m1 -$edge -2.5 -9.23 -2.1 11

save hb_cmfb
gds write hb_cmfb
quit -noprompt
