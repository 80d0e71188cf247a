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

# metal2 along a centre line, over the vias at both ends
proc wire {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - ($y1 == $y2 ? 0.16 : 0.15)}] [expr {min($y1, $y2) - ($x1 == $x2 ? 0.16 : 0.15)}] \
        [expr {max($x1, $x2) + ($y1 == $y2 ? 0.16 : 0.15)}] [expr {max($y1, $y2) + ($x1 == $x2 ? 0.16 : 0.15)}]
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
# the reference as its two fingers, the second lowered so that its gate contact is at the bottom
device $nfet XMR1A 6.4 $ya $finger
device $nfet XMR1B 8.69 [expr {$ya - 0.31}] {w 5 l 2 guard 0 topc 0}
device $nfet XMR2 13.235 $ya $unit
device $nfet XMR6 18.925 $ya $unit
device $nfet XDN2 23.47 $ya $finger
device $nfet XMR5 27.37 $ya {w 1 l 3 guard 0 botc 0}
device $nfet XMR5B 27.37 2.095 {w 0.5 l 3 guard 0 topc 0}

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
# the switched pair past the ring's right side, gate contacts level with the row's
device $pfet XMR4B 21.7 [expr {$yd - 0.29}] {w 0.42 l 1.6 guard 0 topc 0}
device $pfet XMR7B 24.2 [expr {$yd - 0.29}] {w 0.42 l 1.6 guard 0 topc 0}

# VSS sources and dummies
foreach x {1.855 4.145 5.255 10.945 15.525 16.635 21.215 22.325 24.615} {
    stripe $x 0.3 [expr {$ya - 2.6}]
}
stripe 25.725 2.0 [expr {$ya - 0.6}]
# XMR1B and XMR5B, gate contacts at the bottom, reach VSS beside them
rect metal1 9.72 1.6 11.06 1.9
rect metal1 24.5 2.0 25.84 2.5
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
stripe 29.015 2.5 3.7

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

# mode logic: a row of nfets gates up under a row of pfets gates down, in slots of 1.4 for
# the GR7 gate, XMSR7G over XMSR1G, XMSR1, the GR5 gate, XMSR5G and the FASTI inverter,
# FASTB and FASTI in metal2 along the channel between the rows
set yn 15.25
set yp 17.505
set yi 16.055
set yf 16.655
set slot {TG7 G71 SR1 TG5 SR5G FS2}
foreach name $slot x {21.05 22.45 23.85 25.25 26.65 28.05} {set sx($name) $x}
foreach {name n p w} {TG7 XMSR7N XMSR7P 0.42 G71 XMSR1G XMSR7G 0.42 SR1 XMSR1 {} 0
                      TG5 XMSR5N XMSR5P 0.42 SR5G XMSR5G {} 0 FS2 XMFS2N XMFS2P 1} {
    set x $sx($name)
    device $nfet $n $x $yn {w 0.42 l 0.5 guard 0 botc 0}
    if {$p ne {}} {
        device $pfet $p $x [expr {$yp + $w / 2.0 - 0.18}] [list w $w l 0.5 guard 0 topc 0]
    }
}
rect nwell 20.3 16.4 30.17 20.25
rect nwell 20.3 39.4 25.5 41.6
# gates: pfet over nfet where both share one, else a stub to the track
foreach name {G71 FS2} { rect metal1 [expr {$sx($name) - 0.23}] 15.465 [expr {$sx($name) + 0.23}] 17.3 }
foreach name {TG7 TG5} {
    set x $sx($name)
    rect metal1 [expr {$x - 0.23}] 16.465 [expr {$x + 0.23}] 17.3
    rect metal1 [expr {$x - 0.23}] 15.465 [expr {$x + 0.23}] 16.245
    via $x $yf
    via $x $yi
    # transmission gates, both sides joined
    rect metal1 [expr {$x - 0.605}] 14.885 [expr {$x - 0.375}] 17.7
    rect metal1 [expr {$x + 0.375}] 14.885 [expr {$x + 0.605}] 17.7
}
foreach name {SR1 SR5G} {
    rect metal1 [expr {$sx($name) - 0.23}] 15.465 [expr {$sx($name) + 0.23}] 16.845
    via $sx($name) $yf
}
via $sx(G71) $yi
via $sx(FS2) $yf
# inverter drains
rect metal1 [expr {$sx(FS2) - 0.665}] 15.0 [expr {$sx(FS2) - 0.375}] 17.7
via [expr {$sx(FS2) - 0.52}] $yi
wire $sx(TG7) $yf $sx(FS2) $yf
wire $sx(TG7) $yi [expr {$sx(FS2) - 0.52}] $yi
# VSS below the nfets, VDD above the pfets
rect metal1 [expr {$sx(G71) - 0.51}] 13.95 30.95 14.25
foreach x [list [expr {$sx(G71) - 0.395}] [expr {$sx(SR5G) + 0.395}] [expr {$sx(FS2) + 0.395}]] {
    stripe $x 14.1 15.0
}
rect metal1 20.0 19.7 29.96 20.0
foreach x [list [expr {$sx(G71) + 0.395}] [expr {$sx(FS2) + 0.395}]] {
    stripe $x 17.6 19.85
}
# GR1 down and along the bottom to XMR1B
rect metal1 [expr {$sx(G71) + 0.28}] 14.4 [expr {$sx(SR1) - 0.28}] 14.885
via [expr {$sx(G71) + 0.7}] 14.6
via 8.69 1.325
wire 8.69 1.325 [expr {$sx(G71) + 0.7}] 1.325
wire [expr {$sx(G71) + 0.7}] 1.325 [expr {$sx(G71) + 0.7}] 14.6
# GR5 down to XMR5B
rect metal1 [expr {$sx(TG5) + 0.28}] 14.4 [expr {$sx(SR5G) - 0.28}] 14.885
via [expr {$sx(TG5) + 0.7}] 14.6
via 26.3 1.725
wire [expr {$sx(TG5) + 0.7}] 1.725 26.3 1.725
wire [expr {$sx(TG5) + 0.7}] 1.725 [expr {$sx(TG5) + 0.7}] 14.6
# VBN from the end of its bar, VBNC up from its bar
via 20.3 [expr {$ya + 2.705}]
via [expr {$sx(SR1) + 0.395}] 15.095
wire 20.3 [expr {$ya + 2.705}] 20.3 15.095
wire 20.3 15.095 [expr {$sx(SR1) + 0.395}] 15.095
jumper [expr {$sx(TG5) - 0.395}] [expr {$yb - 4.205}] 15.095
# VBPC from its metal2 across the ring to the pmos of the transmission gate
via [expr {$sx(TG7) - 0.395}] 17.715
wire 18.925 17.715 [expr {$sx(TG7) - 0.395}] 17.715
# GR7 up to the switched pair, FAST down from its pin
rect metal1 [expr {$sx(TG7) + 0.28}] 17.6 [expr {$sx(G71) - 0.28}] 18.45
via [expr {$sx(TG7) + 0.7}] 18.2
wire [expr {$sx(TG7) + 0.7}] 18.2 [expr {$sx(TG7) + 0.7}] 21.0
wire [expr {$sx(TG7) + 0.7}] 21.0 26.0 21.0
wire 26.0 21.0 26.0 39.9
via 26.0 39.9
rect metal1 20.92 [expr {$yd - 0.755}] 26.2 [expr {$yd - 0.525}]

# schmitt trigger on FAST above the pfet row, pfets gates up on its VDD rail and nfets gates
# down under a VSS rail of their own. each series pair is one two-finger device with NFSN or
# NFSP on its middle strip, and the feedback devices stand on the FASTB side of the pairs
set xs 27.2
set xf 29.195
set ys 21.73
set yt 23.85
device $pfet XMFS1P $xs $ys {w 2 l 0.5 nf 2 guard 0 botc 0}
device $pfet XMFS1PF $xf [expr {$ys + 0.79}] {w 0.42 l 1 guard 0 botc 0}
device $nfet XMFS1N $xs $yt {w 0.42 l 0.5 nf 2 guard 0 topc 0}
device $nfet XMFS1NF $xf $yt {w 0.42 l 0.5 guard 0 topc 0}
rect nwell [expr {$xs - 1.115}] 20.2 30.17 23.05
# gates, kept apart in poly so that the contacts of the two rows clear each other's npc
rect metal1 [expr {$xs - 0.625}] 22.755 [expr {$xs + 0.625}] 23.635
rect metal1 [expr {$xf - 0.48}] 22.755 [expr {$xf + 0.23}] 23.635
# NFSP under the pfets, NFSN over the nfets
rect metal1 [expr {$xs - 0.115}] 20.15 [expr {$xf - 0.53}] 20.4
stripe $xs 20.15 20.55
rect metal1 [expr {$xf - 0.76}] 20.15 [expr {$xf - 0.53}] 22.55
rect metal1 [expr {$xs - 0.115}] 24.36 [expr {$xf - 0.28}] 24.59
stripe $xs 24.215 24.36
stripe [expr {$xf - 0.395}] 24.215 24.36
# pair sources to the rails, feedback drains across to the other rail
stripe [expr {$xs - 0.79}] 19.85 20.55
stripe [expr {$xs - 0.79}] 24.215 24.9
rect metal1 [expr {$xs - 0.905}] 24.75 30.95 25.05
rect metal1 [expr {$xf + 0.53}] 22.13 30.95 22.43
jumper [expr {$xf + 0.395}] 19.85 24.005
# FASTB from the pair drains to the feedback gates and down onto its track
via [expr {$xs + 0.79}] 21.55
via [expr {$xs + 0.79}] 24.005
via [expr {$xf - 0.095}] 23.195
wire [expr {$xs + 0.79}] $yf [expr {$xs + 0.79}] 24.005
wire [expr {$xs + 0.79}] 23.195 [expr {$xf - 0.095}] 23.195
# FAST down from its pin to the pair gates
set fast 29.45
via $xs 23.195
wire $xs 23.195 $xs 25.4
wire $xs 25.4 $fast 25.4
wire $fast 25.4 $fast 48.29

# XMR4B and XMR7B: sources up to VDD, drains to VBNC and VBPC
foreach x {20.755 23.255} { stripe $x [expr {$yd - 0.2}] 41.2 }
rect metal1 19.865 40.9 23.37 41.2
via 22.645 [expr {$yd - 0.11}]
via 25.145 [expr {$yd - 0.11}]
wire 15.345 38.6 22.645 38.6
wire 22.645 38.6 22.645 [expr {$yd - 0.11}]
wire 18.925 34.43 25.145 34.43
wire 25.145 34.43 25.145 [expr {$yd - 0.11}]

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
pin FAST metal2 [expr {$fast - 0.15}] 47.85 [expr {$fast + 0.15}] 48.45

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
