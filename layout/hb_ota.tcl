# hb_ota: telescopic OTA of Housebias, drawn from the kit's device generators

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box [format %.3fum $left] [format %.3fum $y1] [format %.3fum $right] [format %.3fum $y2]
    paint $layer
}

# metal1 runs on past a via1 along the wire it lands on: v for a stripe, h for a gate strip
proc via {layer x y {run v}} {
    set half [expr {$layer eq "via2" ? 0.14 : 0.13}]
    if {$layer eq "via1"} {
        set along [expr {$run eq "v" ? 0.16 : 0.13}]
        set across [expr {$run eq "v" ? 0.13 : 0.16}]
        rect m1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# p+ tap ring on its centre line, with li and metal1 all round
proc ring {x1 y1 x2 y2} {
    foreach {layer half inset} {psd 0.085 0 li 0.085 0 m1 0.115 0 psc 0.085 0.5 mcon 0.085 0.6} {
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y1 - $half}] [expr {$x2 + $half - $inset}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y2 - $half}] [expr {$x2 + $half - $inset}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half + $inset}] [expr {$x1 + $half}] [expr {$y2 + $half - $inset}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half + $inset}] [expr {$x2 + $half}] [expr {$y2 + $half - $inset}]
    }
}

# source/drain stripes of a generated device: even ones at one height, odd ones at another
proc stripes {center fingers pitch even odd} {
    set first [expr {$center - $fingers * $pitch / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        via via1 [expr {$first + $pitch * $k}] [expr {$k % 2 == 0 ? $even : $odd}]
    }
}

load hb_ota

# device cells
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8
set nring {guard 1 botc 0 viagl 100 viagr 100}
set unit [magic::gencell_makecell $nfet w 6 l 0.25 nf 2 guard 0]
set ncascode [magic::gencell_makecell $nfet w 8 l 0.75 nf 6 guard 0 botc 0]
set tail [magic::gencell_makecell $nfet w 10 l 0.5 nf 16 guard 0 botc 0]
set pcascode [magic::gencell_makecell $pfet w 10 l 0.5 nf 8 {*}$nring]
set load [magic::gencell_makecell $pfet w 10 l 1 nf 8 {*}$nring]
load hb_ota

# row heights
set tail_y 0
set pair_y {9.5 19.3}
set cascode_y 30.1
set ring_top [expr {$cascode_y + 5.2}]
set pcascode_y [expr {$ring_top + 7.2}]
set load_y [expr {$pcascode_y + 13.2}]

# tail: 16 units of 10/0.5
place XM9 $tail 0 $tail_y
stripes 0 16 0.79 [expr {$tail_y - 4.1}] [expr {$tail_y + 3.3}]
rect m2 -8.6 [expr {$tail_y - 4.6}] 6.5 [expr {$tail_y - 3.6}]
rect m2 -6.5 [expr {$tail_y + 2.8}] 6.5 [expr {$tail_y + 3.8}]
via via2 0 [expr {$tail_y + 3.3}]
rect m1 -6.2 [expr {$tail_y + 5.005}] 6.2 [expr {$tail_y + 5.235}]
via via1 -6.0 [expr {$tail_y + 5.12}] h
rect m2 -8.6 [expr {$tail_y + 4.93}] -5.8 [expr {$tail_y + 5.31}]

# input pair, two common-centroid rows with dummies at the ends
set lines(1) {INP 4.1 INN 5.2}
set lines(2) {INN 4.1 INP 5.2}
set half(A) INP
set half(B) INN
set drain(A) -0.9
set drain(B) 0.5
# the input joins sit over the dummies, inside the drain trunks: short gate lines that cross no drain wire
set join(INP) -3.9
set join(INN) 4.44
set trunk(D1) -6.2
set trunk(D2) 6.74
set count 0
foreach row {1 2} y $pair_y order {{D A B B A D} {D B A A B D}} {
    set level [dict create {*}$lines($row)]
    set reach(INP) $join(INP)
    set reach(INN) $join(INN)
    foreach kind $order position {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        set x [expr {1.64 * $position}]
        if {$kind eq "D"} {
            place XD[incr count] $unit $x $y
        } else {
            place [expr {$kind eq "A" ? "XM1" : "XM2"}]_[incr count] $unit $x $y
        }
        # the generator contacts alternate gates top and bottom at this length: join them over the top
        rect poly [expr {$x - 0.395}] [expr {$y + 3.11}] [expr {$x - 0.145}] [expr {$y + 3.44}]
        rect poly [expr {$x - 0.395}] [expr {$y + 3.29}] [expr {$x + 0.435}] [expr {$y + 3.44}]
        # the bottom gate pad, left unused, is grown to the metal1 minimum area
        rect m1 [expr {$x - 0.415}] [expr {$y - 3.5}] [expr {$x - 0.125}] [expr {$y - 3.16}]
        set stub [expr {$x + 0.27}]
        if {$kind eq "D"} {
            # gate, source and drain all on the VSS ring, so that LVS drops the dummy
            stripes $x 2 0.54 [expr {$y + 2.4}] [expr {$y + 2.4}]
            rect m1 [expr {$stub - 0.115}] [expr {$y + 3.16}] [expr {$stub + 0.115}] [expr {$y + 3.7}]
            via via1 $stub [expr {$y + 3.4}]
            set edge [expr {$x < 0 ? -7.8 : 7.8}]
            rect m2 [expr {$x - 0.8}] [expr {$y + 2.1}] [expr {$x + 0.8}] [expr {$y + 3.65}]
            rect m2 [expr {$edge + ($x < 0 ? -0.13 : 0.13)}] [expr {$y + 2.1}] $x [expr {$y + 2.7}]
            via via1 $edge [expr {$y + 2.4}]
            continue
        }
        stripes $x 2 0.54 [expr {$y - 2.3}] [expr {$y + $drain($kind)}]
        set height [dict get $level $half($kind)]
        rect m1 [expr {$stub - 0.115}] [expr {$y + 3.16}] [expr {$stub + 0.115}] [expr {$y + $height + 0.2}]
        via via1 $stub [expr {$y + $height}]
        lappend reach($half($kind)) $stub
    }
    rect m2 -3.2 [expr {$y - 2.7}] 3.2 [expr {$y - 1.9}]
    rect m2 [expr {$trunk(D1) - 0.2}] [expr {$y - 1.3}] 3.2 [expr {$y - 0.5}]
    rect m2 -3.2 [expr {$y + 0.1}] [expr {$trunk(D2) + 0.2}] [expr {$y + 0.9}]
    via via2 0 [expr {$y - 2.3}]
    via via2 $trunk(D1) [expr {$y - 0.9}]
    via via2 $trunk(D2) [expr {$y + 0.5}]
    dict for {name height} $level {
        set left [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.2}]
        rect m2 $left [expr {$y + $height - 0.15}] $right [expr {$y + $height + 0.15}]
        via via2 $join($name) [expr {$y + $height}]
        lappend levels($name) [expr {$y + $height}]
    }
}
rect m3 -0.3 [expr {$tail_y + 2.9}] 0.3 [expr {[lindex $pair_y 1] - 1.9}]
foreach name {INP INN} {
    set low [expr {[tcl::mathfunc::min {*}$levels($name)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$levels($name)] + 0.2}]
    rect m3 [expr {$join($name) - 0.2}] $low [expr {$join($name) + 0.2}] $high
}

# NMOS cascodes side by side
place XM3 $ncascode -3.6 $cascode_y
place XM4 $ncascode 3.6 $cascode_y
foreach center {-3.6 3.6} {
    stripes $center 6 1.04 [expr {$cascode_y - 2.3}] [expr {$cascode_y + 1.6}]
}
rect m2 -6.9 [expr {$cascode_y - 2.7}] -0.3 [expr {$cascode_y - 1.9}]
rect m2 0.3 [expr {$cascode_y - 2.7}] 6.94 [expr {$cascode_y - 1.9}]
rect m2 -6.15 [expr {$cascode_y + 1.2}] -1.05 [expr {$cascode_y + 2.0}]
rect m2 1.05 [expr {$cascode_y + 1.2}] 6.15 [expr {$cascode_y + 2.0}]
foreach net {D1 D2} {
    set x $trunk($net)
    via via2 $x [expr {$cascode_y - 2.3}]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $pair_y 0] - 1.3}] [expr {$x + 0.2}] [expr {$cascode_y - 1.9}]
}
rect m1 -6.8 [expr {$cascode_y + 4.005}] 6.8 [expr {$cascode_y + 4.235}]
via via1 -6.6 [expr {$cascode_y + 4.12}] h
rect m2 -8.6 [expr {$cascode_y + 3.93}] -6.4 [expr {$cascode_y + 4.31}]

ring -7.8 [expr {$tail_y - 6.2}] 7.8 $ring_top

# PMOS cascodes, each in its own well on its source
place XM5 $pcascode -4.63 $pcascode_y
place XM6 $pcascode 4.63 $pcascode_y
foreach center {-4.63 4.63} sign {-1 1} {
    stripes $center 8 0.79 [expr {$pcascode_y + 3.5}] [expr {$pcascode_y - 4.1}]
    via via1 [expr {$center + 3.73 * $sign}] [expr {$pcascode_y + 3.5}]
    rect m1 [expr {$center - 3.0}] [expr {$pcascode_y + 5.025}] [expr {$center + 3.0}] [expr {$pcascode_y + 5.255}]
    via via1 $center [expr {$pcascode_y + 5.14}] h
}
rect m2 -7.15 [expr {$pcascode_y - 4.6}] -2.1 [expr {$pcascode_y - 3.6}]
rect m2 2.1 [expr {$pcascode_y - 4.6}] 7.15 [expr {$pcascode_y - 3.6}]
rect m2 -8.55 [expr {$pcascode_y + 3.0}] -1.3 [expr {$pcascode_y + 4.0}]
rect m2 1.3 [expr {$pcascode_y + 3.0}] 8.55 [expr {$pcascode_y + 4.0}]
rect m2 -9.0 [expr {$pcascode_y + 4.95}] 9.0 [expr {$pcascode_y + 5.33}]
foreach x {-3.6 3.6} {
    via via2 $x [expr {$cascode_y + 1.6}]
    via via2 $x [expr {$pcascode_y - 4.1}]
    rect m3 [expr {$x - 0.2}] [expr {$cascode_y + 1.2}] [expr {$x + 0.2}] [expr {$pcascode_y - 3.6}]
}

# loads, one well on VDDA, rings sharing the middle side
place XM7 $load -5.73 $load_y
place XM8 $load 5.73 $load_y
foreach center {-5.73 5.73} {
    stripes $center 8 1.29 [expr {$load_y + 3.5}] [expr {$load_y - 4.1}]
    rect m1 [expr {$center - 5.0}] [expr {$load_y + 5.025}] [expr {$center + 5.0}] [expr {$load_y + 5.255}]
    via via1 $center [expr {$load_y + 5.14}] h
}
foreach x {-11.46 0 11.46} {via via1 $x [expr {$load_y + 3.5}]}
rect m2 -9.8 [expr {$load_y - 4.6}] -1.7 [expr {$load_y - 3.6}]
rect m2 1.7 [expr {$load_y - 4.6}] 9.8 [expr {$load_y - 3.6}]
rect m2 -11.7 [expr {$load_y + 3.0}] 11.7 [expr {$load_y + 4.0}]
rect m2 -12.2 [expr {$load_y + 4.95}] 12.2 [expr {$load_y + 5.33}]
foreach x {-5.5 5.5} {
    via via2 $x [expr {$pcascode_y + 3.5}]
    via via2 $x [expr {$load_y - 4.1}]
    rect m3 [expr {$x - 0.2}] [expr {$pcascode_y + 3.0}] [expr {$x + 0.2}] [expr {$load_y - 3.6}]
}

# ports in the schematic's order
set middle [expr {[lindex $pair_y 1] - 1.2}]
pin INP 1 m3 [expr {$join(INP) - 0.2}] $middle [expr {$join(INP) + 0.2}] [expr {$middle + 0.4}]
pin INN 2 m3 [expr {$join(INN) - 0.2}] $middle [expr {$join(INN) + 0.2}] [expr {$middle + 0.4}]
pin OUTP 3 m3 3.4 $ring_top 3.8 [expr {$ring_top + 0.4}]
pin OUTN 4 m3 -3.8 $ring_top -3.4 [expr {$ring_top + 0.4}]
pin VCMFB 5 m2 -12.2 [expr {$load_y + 4.95}] -11.8 [expr {$load_y + 5.33}]
pin VBT 6 m2 -8.6 [expr {$tail_y + 4.93}] -8.2 [expr {$tail_y + 5.31}]
pin VBN 7 m2 -8.6 [expr {$cascode_y + 3.93}] -8.2 [expr {$cascode_y + 4.31}]
pin VBP 8 m2 -9.0 [expr {$pcascode_y + 4.95}] -8.6 [expr {$pcascode_y + 5.33}]
pin VDDA 9 m2 -11.7 [expr {$load_y + 3.0}] -11.3 [expr {$load_y + 4.0}]
pin VSST 10 m2 -8.6 [expr {$tail_y - 4.6}] -8.2 [expr {$tail_y - 3.6}]
pin VSS 11 m1 -7.915 $tail_y -7.685 [expr {$tail_y + 1}]

gds write hb_ota
quit -noprompt
