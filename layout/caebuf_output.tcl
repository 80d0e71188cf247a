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

# ten-finger output devices, gates contacted on one side only
set xd 10.8
set yn 25.5
set yp 35.8
set fet {l 0.5 nf 10 botc 0 viagl 100 viagr 100}
device sky130_fd_pr__nfet_01v8 XMN $xd $yn {} [concat $fet {w 4}]
device sky130_fd_pr__pfet_01v8 XMP $xd $yp v [concat $fet {w 10}]

# miller resistors
set resistor {w 0.69 l 24 guard 0}
device sky130_fd_pr__res_high_po_0p69 XRZN 2.2 15.5 {} $resistor
device sky130_fd_pr__res_high_po_0p69 XRZP 4.4 43.5 {} $resistor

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
stack 4.2 55.55 0.65
rect metal4 4.0 56.5 21.5 57.5
rect metal4 19.5 [expr {$ycp + 12}] 21.5 57.5

# ZN under the bottom edge
stack 2.0 3.05 -0.65
rect metal4 1.8 1.6 21.5 2.6
rect metal4 19.5 1.6 21.5 [expr {$ycn - 12}]

# VGN from the nfet gate to its resistor
rect metal1 [expr {$xd - 3.785}] [expr {$yn + 2.0}] [expr {$xd - 3.325}] [expr {$yn + 3.4}]
rect metal1 1.905 [expr {$yn + 3.0}] [expr {$xd - 3.325}] [expr {$yn + 3.4}]

# VGP out to the left edge on metal2
rect metal1 [expr {$xd - 2.995}] [expr {$yp - 6.65}] [expr {$xd - 2.535}] [expr {$yp - 5.0}]
rect via1 [expr {$xd - 2.965}] [expr {$yp - 6.55}] [expr {$xd - 2.565}] [expr {$yp - 6.15}]
rect metal2 1.0 [expr {$yp - 6.6}] [expr {$xd - 2.515}] [expr {$yp - 6.1}]

ring 0 0 83.2 59.2 0.6 psubdiff psubdiffcont {bottom top left right}

pin VDD metal1 [expr {$xd - 4.6}] [expr {$yp + 5.9}] [expr {$xd + 4.6}] [expr {$yp + 6.8}]
pin VSS metal1 [expr {$xd - 2.8}] 0.15 [expr {$xd + 2.8}] 0.45
pin T metal1 4.105 29.45 4.695 31.55
pin VGP metal2 1.0 [expr {$yp - 6.6}] 1.6 [expr {$yp - 6.1}]
pin VGN metal1 1.905 27.45 2.495 29.55
pin OUT metal3 [expr {$xd + 0.4}] [expr {$yn - 0.7}] [expr {$xa - 15.93}] [expr {$yp + 0.9}]

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
