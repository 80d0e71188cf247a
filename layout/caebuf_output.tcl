set top caebuf_output
drc off
cellname create $top
load $top

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {gen name x y orient changes} {
    global top
    set params [sky130::${gen}_defaults]
    foreach {key value} $changes {
        dict set params $key $value
    }
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    load $top
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via1 to via3 staircase up or down from a resistor head
proc stack {x y step} {
    set y2 [expr {$y + $step}]
    set y3 [expr {$y + 2 * $step}]
    rect via1 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.05}] [expr {min($y, $y2) - 0.05}] [expr {$x + 0.45}] [expr {max($y, $y2) + 0.45}]
    rect via2 $x $y2 [expr {$x + 0.4}] [expr {$y2 + 0.4}]
    rect metal3 [expr {$x - 0.05}] [expr {min($y2, $y3) - 0.05}] [expr {$x + 0.45}] [expr {max($y2, $y3) + 0.45}]
    rect via3 $x $y3 [expr {$x + 0.4}] [expr {$y3 + 0.4}]
}

# via1 with both metals 0.06 past it at top and bottom
proc cut {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect metal2 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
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

# outline height, set by the top head of the ZP chain and its 0.48 um to the ring (poly.9)
set height 60.8

# ten-finger output devices, gates contacted on one side only
set xd 10.8
set yn 25.5
set yp 35.8
set fet {l 0.5 nf 10 botc 0 viagl 100 viagr 100}
device sky130_fd_pr__nfet_01v8 XMN $xd $yn {} [concat $fet {w 4}]
device sky130_fd_pr__pfet_01v8 XMP $xd $yp v [concat $fet {w 10}]

# miller resistors
# the halves share one head at the joint, so each chain is only 2 um longer than one
# l=24 resistor. the lower half is flipped because the generator's head contacts sit
# 5 nm off centre, and two unflipped heads would merge them into oversized mcons.
set resistor {w 0.69 l 12 guard 0}
device sky130_fd_pr__res_high_po_0p69 XRZN2 2.2 9.5 v $resistor
device sky130_fd_pr__res_high_po_0p69 XRZN1 2.2 23.5 {} $resistor
device sky130_fd_pr__res_high_po_0p69 XRZP1 4.4 37.5 v $resistor
device sky130_fd_pr__res_high_po_0p69 XRZP2 4.4 51.5 {} $resistor

# miller capacitors, left column mirrored so both bottom-plate contacts face outwards
set xa 32.93
set xb 65.93
set ycn 16.3
set ycp 42.8
set mim {w 30 l 25}
device sky130_fd_pr__cap_mim_m3_1 XCCP1 $xa $ycp h $mim
device sky130_fd_pr__cap_mim_m3_1 XCCP2 $xb $ycp {} $mim
device sky130_fd_pr__cap_mim_m3_1 XCCN1 $xa $ycn h $mim
device sky130_fd_pr__cap_mim_m3_1 XCCN2 $xb $ycn {} $mim

# gate bars
rect metal1 [expr {$xd - 3.785}] [expr {$yn + 2.005}] [expr {$xd + 3.785}] [expr {$yn + 2.235}]
rect metal1 [expr {$xd - 3.785}] [expr {$yp - 5.255}] [expr {$xd + 3.785}] [expr {$yp - 5.025}]

# sources on the outer stripes and every other one, drains between
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xd + ($k - 5) * 0.79}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] [expr {$yn - 2.85}] [expr {$x + 0.115}] [expr {$yn - 2.155}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp + 4.82}] [expr {$x + 0.115}] [expr {$yp + 5.9}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$yn - 0.515}] [expr {$x + 0.13}] [expr {$yn + 0.205}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp - 0.38}] [expr {$x + 0.13}] [expr {$yp + 0.74}]
        rect via1 [expr {$x - 0.13}] [expr {$yn - 0.455}] [expr {$x + 0.13}] [expr {$yn + 0.145}]
        rect via1 [expr {$x - 0.13}] [expr {$yp - 0.32}] [expr {$x + 0.13}] [expr {$yp + 0.68}]
    }
}

# VSS under the nfet, down to the ring
rect metal1 [expr {$xd - 4.635}] [expr {$yn - 3.25}] [expr {$xd + 4.635}] [expr {$yn - 2.85}]
rect metal1 [expr {$xd - 4.635}] [expr {$yn - 2.85}] [expr {$xd - 4.405}] [expr {$yn - 2.6}]
rect metal1 [expr {$xd + 4.405}] [expr {$yn - 2.85}] [expr {$xd + 4.635}] [expr {$yn - 2.6}]
rect metal1 [expr {$xd - 2.8}] 0.1 [expr {$xd + 2.8}] [expr {$yn - 3.2}]

# VDD over the pfet
rect metal1 [expr {$xd - 4.635}] [expr {$yp + 5.9}] [expr {$xd + 4.635}] [expr {$yp + 6.8}]
rect metal1 [expr {$xd - 4.635}] [expr {$yp + 5.6}] [expr {$xd - 4.405}] [expr {$yp + 5.9}]
rect metal1 [expr {$xd + 4.405}] [expr {$yp + 5.6}] [expr {$xd + 4.635}] [expr {$yp + 5.9}]

# drain straps, lifted to the OUT plate on metal3
rect metal2 [expr {$xd - 3.4}] [expr {$yn - 0.555}] [expr {$xd + 4.3}] [expr {$yn + 0.245}]
rect metal2 [expr {$xd - 3.4}] [expr {$yp - 0.42}] [expr {$xd + 4.3}] [expr {$yp + 0.78}]
foreach offset {0.79 2.37 3.95} {
    set x [expr {$xd + $offset}]
    rect via2 [expr {$x - 0.2}] [expr {$yn - 0.405}] [expr {$x + 0.2}] [expr {$yn + 0.095}]
    rect via2 [expr {$x - 0.2}] [expr {$yp - 0.27}] [expr {$x + 0.2}] [expr {$yp + 0.63}]
}
rect metal3 [expr {$xd + 0.4}] [expr {$yn - 0.7}] [expr {$xa - 15.93}] [expr {$yp + 0.9}]
rect metal3 [expr {$xa - 15.93}] [expr {$ycn - 12.7}] [expr {$xb + 15.93}] [expr {$ycp + 12.7}]

# top plates joined across the columns
foreach y "$ycn $ycp" {
    rect metal4 [expr {$xa + 15}] [expr {$y - 5}] [expr {$xb - 15}] [expr {$y + 5}]
}

# ZP over the top edge to the resistor head
stack 4.2 57.55 0.65
rect metal4 4.0 58.5 21.5 59.5
rect metal4 19.5 [expr {$ycp + 12}] 21.5 59.5

# ZN under the bottom edge
stack 2.0 3.05 -0.65
rect metal4 1.8 1.6 21.5 2.6
rect metal4 19.5 1.6 21.5 [expr {$ycn - 12}]

# VGN from the nfet gate to its resistor
# the pin stays under the top cell's via, so its metal1 runs over the last 2 um of
# XRZN1 up to the head
rect metal1 [expr {$xd - 3.785}] [expr {$yn + 2.0}] [expr {$xd - 3.325}] [expr {$yn + 3.4}]
rect metal1 1.905 [expr {$yn + 3.0}] [expr {$xd - 3.325}] [expr {$yn + 3.4}]

# VGP out to the left edge on metal2
rect metal1 [expr {$xd - 2.995}] [expr {$yp - 6.65}] [expr {$xd - 2.535}] [expr {$yp - 5.0}]
rect via1 [expr {$xd - 2.965}] [expr {$yp - 6.55}] [expr {$xd - 2.565}] [expr {$yp - 6.15}]
rect metal2 1.0 [expr {$yp - 6.6}] [expr {$xd - 2.515}] [expr {$yp - 6.1}]

# fast mode switches
set xs 6.6
set ys 51.5
device sky130_fd_pr__pfet_01v8 XMSZP $xs $ys {} {w 10 l 0.15 botc 0 viagr 100}
device sky130_fd_pr__nfet_01v8 XMSZN 4.6 11.5 {} {w 4 l 0.15 topc 0 viagl 100}

# schmitt trigger and second inverter, one column each of a pfet under an nfet
# the pfet cells all end at y 43.38 and sit 2.4 or 2.65 um apart, so their wells merge while
# the guard taps keep 0.3 um between them
set yn1 48.95
set pfet {botc 0 viagb 100}
set nfet {w 0.42 l 0.5 topc 0 viagt 100}
set xi 10.2
set xm 12.6
set xf 15.25
set xo 17.9
foreach {p n x y w l} [list XMFO1P1 XMFO1N1 $xi 45.3 2 0.5 XMFO1P2 XMFO1N2 $xm 45.3 2 0.5 \
                           XMFO1PF XMFO1NF $xf 44.51 0.42 1 XMFO2P XMFO2N $xo 44.8 1 0.5] {
    device sky130_fd_pr__pfet_01v8 $p $x $y {} [concat $pfet [list w $w l $l]]
    device sky130_fd_pr__nfet_01v8 $n $x $yn1 {} $nfet
    rect metal1 [expr {$x - 0.23}] [expr {$y + $w / 2.0 + 0.025}] [expr {$x + 0.23}] [expr {$yn1 - 0.215}]
}

# sources of the input pair and the inverter on the rails
foreach {x y w} [list $xi 45.3 2 $xo 44.8 1] {
    rect metal1 [expr {$x - 0.51}] 42.5 [expr {$x - 0.28}] [expr {$y - $w / 2.0}]
    rect metal1 [expr {$x - 0.51}] [expr {$yn1 + 0.1}] [expr {$x - 0.28}] [expr {$height - 0.3}]
}
rect metal1 [expr {$xd + 4.635}] 41.7 [expr {$xo - 0.2}] 42.6

# guard bars of the series and feedback columns to the rails
foreach x [list $xm $xf] {
    rect metal1 [expr {$x - 0.115}] 42.5 [expr {$x + 0.115}] 43.6
    rect metal1 [expr {$x - 0.115}] 49.8 [expr {$x + 0.115}] [expr {$height - 0.3}]
}

# FAST down to the input pair
rect metal2 9.79 47.4 10.09 $height
cut [expr {$xi - 0.39}] 47.4 [expr {$xi - 0.13}] 47.66
rect metal1 [expr {$xi - 0.39}] 47.37 [expr {$xm + 0.23}] 47.69

# NFOP and NFON from the joint of the stacks to the feedback sources
# they pass under the pfet row and over the nfet row because the FASTB strap of the series
# pair takes the metal2 between the rows
rect metal1 [expr {$xi + 0.28}] 44.12 [expr {$xm - 0.28}] 44.5
cut 11.27 44.18 11.53 44.44
rect metal2 11.27 42.8 11.53 44.5
rect metal2 11.27 42.8 [expr {$xf - 0.53}] 43.1
cut [expr {$xf - 0.79}] 44.2 [expr {$xf - 0.53}] 44.46
rect metal2 [expr {$xf - 0.79}] 42.8 [expr {$xf - 0.53}] 44.52
rect metal1 [expr {$xi + 0.28}] 48.895 [expr {$xm - 0.28}] 49.315
cut 11.27 48.975 11.53 49.235
rect metal2 11.27 48.915 11.53 50.5
rect metal2 11.27 50.2 [expr {$xf - 0.28}] 50.5
cut [expr {$xf - 0.54}] 48.975 [expr {$xf - 0.28}] 49.235
rect metal2 [expr {$xf - 0.54}] 48.915 [expr {$xf - 0.28}] 50.5

# feedback drains, XMFO1NF down to the VDD guard bar of XMFO1PF and XMFO1PF round to the
# VSS guard bar of XMFO1NF
cut [expr {$xf + 0.28}] [expr {$yn1 + 0.025}] [expr {$xf + 0.54}] [expr {$yn1 + 0.285}]
rect metal2 [expr {$xf + 0.28}] 43.46 [expr {$xf + 0.54}] [expr {$yn1 + 0.345}]
cut [expr {$xf + 0.28}] 43.52 [expr {$xf + 0.54}] 43.78
rect metal1 [expr {$xf + 0.53}] 44.14 [expr {$xf + 1.11}] 44.52
cut [expr {$xf + 0.85}] 44.2 [expr {$xf + 1.11}] 44.46
rect metal2 [expr {$xf + 0.85}] 44.14 [expr {$xf + 1.11}] 49.98
cut [expr {$xf + 0.85}] 49.66 [expr {$xf + 1.11}] 49.92

# FASTB from the series drains to XMSZP, to the feedback gates and on metal1 to the inverter
cut [expr {$xm + 0.28}] 44.99 [expr {$xm + 0.54}] 45.25
cut [expr {$xm + 0.28}] [expr {$yn1 + 0.025}] [expr {$xm + 0.54}] [expr {$yn1 + 0.285}]
rect metal2 [expr {$xm + 0.28}] 44.93 [expr {$xm + 0.58}] [expr {$yn1 + 0.345}]
rect metal2 7.9 44.93 [expr {$xm + 0.58}] 45.23
rect metal2 [expr {$xm + 0.28}] 47.38 [expr {$xf - 0.13}] 47.68
cut [expr {$xf - 0.39}] 47.4 [expr {$xf - 0.13}] 47.66
rect metal1 [expr {$xf - 0.39}] 47.37 [expr {$xo + 0.23}] 47.69
rect metal2 7.9 44.93 8.2 57.28
rect metal2 [expr {$xs - 0.13}] 56.98 8.2 57.28
rect metal1 [expr {$xs - 0.13}] [expr {$ys + 5.025}] [expr {$xs + 0.13}] 57.0
cut [expr {$xs - 0.13}] 57.0 [expr {$xs + 0.13}] 57.26

# XMSZP across ZPM and ZP, ring to VDD
rect metal1 [expr {$xs - 0.335}] 44.3 [expr {$xs - 0.105}] [expr {$ys - 5.0}]
rect metal1 4.105 44.3 [expr {$xs - 0.105}] 44.6
cut [expr {$xs + 0.09}] 55.7 [expr {$xs + 0.35}] 55.96
rect metal2 4.15 55.68 [expr {$xs + 0.35}] 55.98
rect metal2 4.15 55.68 4.65 57.5
rect metal1 [expr {$xs + 0.675}] 42.5 [expr {$xs + 0.905}] [expr {$ys - 5.6}]

# FASTI from the inverter drains down to XMSZN
# the inverter sits under the OUT plate, so FASTI stays on metal2 until it is clear of it
cut [expr {$xo + 0.28}] 44.49 [expr {$xo + 0.54}] 44.75
cut [expr {$xo + 0.28}] [expr {$yn1 + 0.025}] [expr {$xo + 0.54}] [expr {$yn1 + 0.285}]
rect metal2 [expr {$xo + 0.28}] 42.76 [expr {$xo + 0.58}] [expr {$yn1 + 0.345}]
rect metal2 16.2 42.76 [expr {$xo + 0.58}] 43.14
rect via2 16.25 42.81 16.53 43.09
rect metal3 5.8 42.75 16.58 43.15
rect metal3 5.8 8.24 6.1 43.15
rect metal3 4.4 8.19 6.1 8.59
rect via2 4.46 8.25 4.74 8.53
rect metal2 4.41 8.2 4.79 9.0
cut 4.47 8.7 4.73 8.96
rect metal1 4.47 8.96 4.73 9.495

# XMSZN across ZNM and ZN, ring to VSS
rect metal1 4.265 13.4 4.495 16.1
rect metal1 1.905 15.8 4.495 16.1
cut 4.69 13.1 4.95 13.36
rect metal2 4.69 13.08 5.6 13.38
rect metal2 5.3 3.0 5.6 13.38
rect metal2 1.95 3.0 5.6 3.3
rect metal1 3.695 0.15 3.925 9.0

ring 0 0 83.2 $height 0.6 psubdiff psubdiffcont {bottom top left right}

pin VDD metal1 [expr {$xd - 4.6}] [expr {$yp + 5.9}] [expr {$xd + 4.6}] [expr {$yp + 6.8}]
pin VSS metal1 [expr {$xd - 2.8}] 0.15 [expr {$xd + 2.8}] 0.45
pin T metal1 4.105 29.45 4.695 31.55
pin VGP metal2 1.0 [expr {$yp - 6.6}] 1.6 [expr {$yp - 6.1}]
pin VGN metal1 1.905 27.45 2.495 29.55
pin OUT metal3 [expr {$xd + 0.4}] [expr {$yn - 0.7}] [expr {$xa - 15.93}] [expr {$yp + 0.9}]
pin FAST metal2 9.79 [expr {$height - 0.6}] 10.09 $height

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
