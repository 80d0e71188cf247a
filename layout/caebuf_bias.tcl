set top caebuf_bias
drc off
cellname create $top
load $top

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {gen name x y changes} {
    global top
    set params [sky130::${gen}_defaults]
    foreach {key value} $changes {
        dict set params $key $value
    }
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    load $top
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc stripe {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc jumper {x y1 y2} {
    via $x $y1
    via $x $y2
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
}

# gate pad joined to both stripes
proc dummy {x y1 y2 {half 0.76}} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one band of a ring, between two insets from its outer edge
proc band {layer x1 y1 x2 y2 from to sides {trim 0}} {
    foreach side $sides {
        switch $side {
            bottom {rect $layer [expr {$x1 + $trim}] [expr {$y1 + $from}] [expr {$x2 - $trim}] [expr {$y1 + $to}]}
            top {rect $layer [expr {$x1 + $trim}] [expr {$y2 - $to}] [expr {$x2 - $trim}] [expr {$y2 - $from}]}
            left {rect $layer [expr {$x1 + $from}] [expr {$y1 + $trim}] [expr {$x1 + $to}] [expr {$y2 - $trim}]}
            right {rect $layer [expr {$x2 - $to}] [expr {$y1 + $trim}] [expr {$x2 - $from}] [expr {$y2 - $trim}]}
        }
    }
}

# tap ring with contacts off the corners, metal1 only on the listed sides
proc ring {x1 y1 x2 y2 width diff contact sides} {
    set all {bottom top left right}
    set c1 [expr {($width - 0.17) / 2}]
    set c2 [expr {$c1 + 0.17}]
    band $diff $x1 $y1 $x2 $y2 0 $width $all
    band locali $x1 $y1 $x2 $y2 $c1 $c2 $all
    band $contact $x1 $y1 $x2 $y2 $c1 $c2 $all $width
    band metal1 $x1 $y1 $x2 $y2 [expr {$c1 - 0.065}] [expr {$c2 + 0.065}] $sides
    band viali $x1 $y1 $x2 $y2 $c1 $c2 $sides $width
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set ya 4.255
set yb 12.065
set yc 26.225
set yd 40.535

# nmos mirror row, gates up, sources down to the ring
# each unit is two fingers of W 5 L 2, drain on the middle strip, so that the row keeps
# the height of the cascodes' spacing above it; the dummies are one such finger
set unit {w 5 l 2 nf 2 guard 0 botc 0}
set finger {w 5 l 2 guard 0 botc 0}
device $nfet XDN1 3.0 $ya $finger
device $nfet XMR1 7.545 $ya $unit
device $nfet XMR2 13.235 $ya $unit
device $nfet XMR6 18.925 $ya $unit
device $nfet XDN2 23.47 $ya $finger
device $nfet XMR5 27.37 $ya {w 1 l 3 guard 0 botc 0}

# nmos cascodes, gates down, sources over the unit drains
device $nfet XMR1C 6.9 $yb {w 8 l 1 guard 0 topc 0}
device $nfet XMR2C 12.59 $yb {w 8 l 1 guard 0 topc 0}
device sky130_fd_pr__res_high_po_0p69 XRIREF 2.3 $yb {w 0.69 l 2 guard 0}

# pmos cascode, gate up
device $pfet XMR3C 8.35 $yc {w 16 l 0.5 guard 0 botc 0}

# pmos reference and the VBPC mirror pair, gates down, sources up to VDD
# the reference is two fingers of W 10 L 2 with its drain on the middle strip
device $pfet XMR3 8.745 $yd {w 10 l 2 nf 2 guard 0 topc 0}
# W 1.4, raised by 0.2 so that the gate contacts stay at the level of the W 1 row
set unit {w 1.4 l 1 guard 0 topc 0}
set ye [expr {$yd + 0.2}]
device $pfet XDP1 12.8 $ye $unit
device $pfet XMR4 14.7 $ye $unit
device $pfet XMR7 16.6 $ye $unit
device $pfet XDP2 18.5 $ye $unit

# VSS sources and dummies
foreach x {1.855 4.145 5.255 9.835 10.945 15.525 16.635 21.215 22.325 24.615} {
    stripe $x 0.3 [expr {$ya - 2.6}]
}
stripe 25.725 0.3 [expr {$ya - 0.6}]
dummy 3.0 [expr {$ya + 2.0}] [expr {$ya + 2.735}] 1.26
dummy 23.47 [expr {$ya + 2.0}] [expr {$ya + 2.735}] 1.26

# VDD sources and dummies
foreach x {6.455 11.035 12.155 13.445 14.055 15.955 17.855 19.145} {
    stripe $x [expr {$yd + 0.6}] 46.4
}
dummy 12.8 [expr {$yd - 0.755}] [expr {$yd - 0.2}]
dummy 18.5 [expr {$yd - 0.755}] [expr {$yd - 0.2}]

# VBN and VBNC gate bars
rect metal1 5.9 [expr {$ya + 2.505}] 20.57 [expr {$ya + 2.905}]
rect metal1 6.42 [expr {$yb - 4.405}] 27.67 [expr {$yb - 4.005}]

# XMR5 as a diode on VBNC
rect metal1 27.07 [expr {$ya + 0.5}] 27.67 [expr {$yb - 4.2}]
rect metal1 27.87 [expr {$ya + 0.2}] 29.13 [expr {$ya + 0.735}]

# VBPC and VBP gate bars
rect metal1 8.12 [expr {$yc + 8.005}] 19.1 [expr {$yc + 8.405}]
rect metal1 7.0 [expr {$yd - 5.405}] 10.5 [expr {$yd - 5.005}]

# XMR4 and XMR7 gates down to VBPC, XMR7 as a diode
rect metal1 14.4 [expr {$yc + 8.2}] 15.0 [expr {$yd - 0.525}]
rect metal1 16.3 [expr {$yc + 8.2}] 16.9 [expr {$yd - 0.525}]
rect metal1 16.6 [expr {$yd - 0.755}] 17.36 [expr {$yd - 0.2}]

# mirror drains up to their cascodes, VBPC to the pmos cascode gate
jumper 7.545 [expr {$ya + 1.9}] [expr {$yb - 3.4}]
jumper 13.235 [expr {$ya + 1.9}] [expr {$yb - 3.4}]
jumper 18.925 [expr {$ya + 1.9}] [expr {$yc + 8.205}]

# VBN from the reference cascode and the resistor
jumper 6.255 [expr {$yb - 3.4}] [expr {$ya + 2.705}]
rect metal1 2.005 [expr {$yb - 2.4}] 6.37 [expr {$yb - 2.0}]

# VBP from the nmos cascode to the pmos cascode and the pmos gates
stripe 11.945 [expr {$yb + 4.0}] [expr {$yb + 5.055}]
stripe 7.955 [expr {$yb + 4.655}] [expr {$yc - 8.0}]
rect metal1 7.84 [expr {$yb + 4.655}] 12.06 [expr {$yb + 5.055}]
jumper 7.955 [expr {$yc + 7.625}] [expr {$yd - 5.205}]

# pmos drains down to the cascode and to VBNC
jumper 8.745 [expr {$yd - 4.235}] [expr {$yc + 7.625}]
jumper 15.345 [expr {$yd + 0.18}] [expr {$yb - 4.205}]

# n-well with its VDD ring, left open in metal1 at the bottom where VBP crosses
rect nwell 3.7 16.82 20.44 46.85
ring 3.9 17.02 20.24 46.65 0.45 nsubdiff nsubdiffcont {top left right}
ring 0 0 31.1 48.45 0.6 psubdiff psubdiffcont {bottom top left right}

pin VDD metal1 5.0 46.275 14.0 46.575
pin VSS metal1 2.0 0.15 16.0 0.45
pin IREF metal1 2.005 [expr {$yb + 0.945}] 2.595 [expr {$yb + 3.05}]
pin VBN metal1 6.0 [expr {$ya + 2.505}] 7.0 [expr {$ya + 2.905}]
pin VBNC metal1 12.0 [expr {$yb - 4.405}] 14.0 [expr {$yb - 4.005}]
pin VBP metal1 8.2 [expr {$yd - 5.405}] 8.58 [expr {$yd - 5.005}]
pin VBPC metal1 8.9 [expr {$yc + 8.005}] 9.9 [expr {$yc + 8.405}]

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
