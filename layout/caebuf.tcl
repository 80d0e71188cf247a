set top caebuf
drc off
snap internal
foreach block {caebuf_bias caebuf_rfc caebuf_classab caebuf_output caebuf_pd} {
    gds read build/layout/$block.gds
}
cellname create $top
load $top

proc um {value} { format %.3fum $value }

# coordinates may be given as expressions
proc rect {layer x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr $v}] x1 y1 x2 y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer $x-$half $y-$half $x+$half $y+$half
}

# manhattan path through x y pairs, square at the corners and flush at both ends
proc path {layer width args} {
    set points [lmap v $args {expr $v}]
    set half [expr {$width / 2.0}]
    set last [expr {[llength $points] - 2}]
    for {set i 0} {$i < $last} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        set head [expr {$i > 0 ? $half : 0}]
        set tail [expr {$i + 2 < $last ? $half : 0}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            rect $layer $x1-$half $y1-$sign*$head $x2+$half $y2+$sign*$tail
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            rect $layer $x1-$sign*$head $y1-$half $x2+$sign*$tail $y2+$half
        }
    }
}

# via stack between two metal levels
proc via {x y from to} {
    set x [expr $x]
    set y [expr $y]
    foreach {level pad} {1 0.32 2 0.38 3 0.4 4 0.4} {
        if {$level < $from || $level > $to} continue
        # a bare metal3 pad inside a stack would be under the metal3 minimum area
        if {$level == 3 && $from < 3 && $to > 3} { set pad 0.5 }
        square m$level $x $y $pad
    }
    foreach {level cut size} {1 via1 0.26 2 via2 0.28 3 via3 0.32} {
        if {$level >= $from && $level < $to} { square $cut $x $y $size }
    }
}

# from a bottom pin of caebuf_pd down to its track, along it in metal3 and down in
# metal4 onto the riser of caebuf_classab at x, ending on a via up from metal level
proc drop {pin track x riser {level 3}} {
    global px py ax ay
    path m2 0.3 $px+$pin $py+0.3 $px+$pin $track
    via $px+$pin $track 2 3
    path m3 0.3 $px+$pin $track $ax+$x $track
    via $ax+$x $track 3 4
    path m4 0.3 $ax+$x $track $ax+$x $ay+$riser
    via $ax+$x $ay+$riser $level 4
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
    port use $use
}

# placement
# caebuf_rfc and caebuf_output stand so that T, VGP and VGN leave them level with
# their tracks between caebuf_classab and caebuf_pd
set ax 40.4
set ay 12.4
set rx 9.4
set ry [expr {$ay + 0.69}]
set bx [expr {$rx - 6.9}]
set by [expr {$ry + 34.66}]
set px $ax
set py [expr {$ay + 24.2}]
set ox [expr {$ax + 45.6}]
set oy [expr {$ay - 8.2}]
set height 96.4
place caebuf_rfc xrfc $rx $ry
place caebuf_bias xbias $bx $by
place caebuf_classab xab $ax $ay
place caebuf_pd xpd $px $py
place caebuf_output xout $ox $oy

# tracks between caebuf_classab and caebuf_pd
set vgn [expr {$oy + 28.0}]
set vabn [expr {$vgn + 0.75}]
set vgp [expr {$oy + 29.45}]
set vabp [expr {$vgp + 0.8}]
set t [expr {$oy + 31.0}]
set b [expr {$t + 0.75}]

# bias verticals between caebuf_rfc and caebuf_classab
array set column {VBN 37.0 VBNC 37.9 VBP 38.8 VBPC 39.7}

# vss
rect m1 0 0 $ox+21.5 1
rect m1 0 0 1.2 $by+47.5
foreach dx {2 14} { rect m1 $rx+$dx 1 $rx+$dx+2 $ry-10.9 }
# the class-AB spurs lie wholly under its wide metal1, since an edge just short
# of one breaks the wide-metal spacing rule (met1.3a)
foreach dx {6 17 36} { rect m1 $ax+$dx 1 $ax+$dx+2 $ay-9.45 }
rect m1 $ox+19 1 $ox+21.5 $oy+0.4
rect m1 1.2 $ry+6 $rx-6.3 $ry+7
foreach dy {1 45} { rect m1 1.2 $by+$dy $bx+0.4 $by+$dy+1 }
rect m1 $bx+30.8 $py+23.5 $px+0.5 $py+24
rect m1 $px+43.5 $py+23.5 $ox+0.4 $py+24

# vdd
rect m1 $rx+24.1 $ay+18.65 $ax+0.5 $ay+19.15
foreach dx {0.2 42.5} { rect m1 $ax+$dx $ay+19 $ax+$dx+1.3 $py+0.4 }
via $ax+43.6 $ay+18.9 1 2
path m2 0.5 $ax+43.6 $ay+18.9 $ax+44.85 $ay+18.9 $ax+44.85 $oy+42.15 $ox+7 $oy+42.15
via $ox+7 $oy+42.15 1 2
via $rx+9 $ry+33.02 1 4
via $bx+15.9 $by+46.425 1 4
path m4 1.0 $rx+9 $ry+33.02 $rx+9 $height

# inp and inn, equal lengths to the array
path m2 0.3 1.5 0 1.5 $ry+3.45 $rx-6.75 $ry+3.45
path m2 0.3 36.0 0 36.0 $ry+2.75 $rx+24.75 $ry+2.75

# vbn vbnc vbp vbpc
foreach {net dy} {VBN 0.6 VBNC 1.3 VBP 2.7} {
    path m2 0.32 $ax+0.1 $ay+$dy $column($net) $ay+$dy
    via $column($net) $ay+$dy 2 4
}
via $ax+38 $ay+2 2 3
path m3 0.3 $ax+38 $ay+2 $ax+38 $ay+11 $column(VBPC) $ay+11
via $column(VBPC) $ay+11 3 4
foreach {net dy} {VBN 4.15 VBNC 6.15 VBP 8.15 VBPC 10.15} {
    path m2 0.3 $px+0.3 $py+$dy $column($net) $py+$dy
}
foreach {net dy} {VBN 4.15 VBNC 6.15 VBP 8.15} { via $column($net) $py+$dy 2 4 }
path m2 0.32 $rx+22 $ry+10.2 $column(VBNC) $ry+10.2
via $column(VBNC) $ry+10.2 2 4
path m2 0.32 $rx+22 $ry+34 $column(VBPC) $ry+34
via $column(VBPC) ($py+10.15+$ry+34)/2 2 4
via $rx+9 $ry-10.5 2 3
path m3 0.3 $rx+9 $ry-10.5 $column(VBN) $ry-10.5 $column(VBN) $ay+0.6
foreach {net dx dy} {VBN 10.0 6.96 VBNC 16.5 7.86 VBPC 12.0 34.43 VBP 9.8 35.33} {
    via $bx+$dx $by+$dy 1 3
    path m3 0.3 $bx+$dx $by+$dy $column($net) $by+$dy
    via $column($net) $by+$dy 3 4
}
path m4 0.3 $column(VBN) $ay+0.6 $column(VBN) $by+6.96
path m4 0.3 $column(VBNC) $ay+1.3 $column(VBNC) $by+7.86
path m4 0.3 $column(VBP) $ay+2.7 $column(VBP) $by+35.33
path m4 0.3 $column(VBPC) $ay+11 $column(VBPC) $by+34.43

# a
via $rx-5.4 $ry+22.11 2 4
path m4 0.3 $rx-5.4 $ry+22.11 $rx-5.4 $ay+7.6 $rx+23.8 $ay+7.6
via $rx+23.8 $ay+7.6 3 4
path m3 0.3 $rx+23.8 $ay+7.6 $ax+33.115 $ay+7.6 $ax+33.115 $ay+6.4

# b
via $rx-3.35 $ay-2.31 3 4
path m4 0.3 $rx-3.35 $ay-2.31 $ax+33.905 $ay-2.31 $ax+33.905 $b
# the B riser of caebuf_classab is lengthened down to the metal4 from caebuf_rfc
rect m3 $ax+33.715 $ay-2.5 $ax+34.095 $ay-1.7
via $ax+33.905 $ay-2.31 3 4
path m2 0.3 $px+28.15 $py+0.3 $px+28.15 $b
via $px+28.15 $b 2 3
path m3 0.3 $px+28.15 $b $ax+33.905 $b
via $ax+33.905 $b 3 4

# t
via $rx+24.3 $t 2 3
path m3 0.3 $rx+24.3 $t $ox+4.4 $t
via $ox+4.4 $t 1 3
drop 16.15 $t 30.715 4.8

# vgn
via $rx+24.3 $ry 2 3
path m3 0.3 $rx+24.3 $ry $rx+24.3 $ay-0.81
via $rx+24.3 $ay-0.81 3 4
path m4 0.3 $rx+24.3 $ay-0.81 $ax+31.505 $ay-0.81 $ax+31.505 $vgn
via $ax+31.505 $ay-0.81 3 4
via $ax+31.505 $vgn 3 4
path m2 0.3 $px+20.15 $py+0.3 $px+20.15 $vgn
via $px+20.15 $vgn 2 3
path m3 0.3 $px+20.15 $vgn $ox+2.2 $vgn
via $ox+2.2 $vgn 1 3

# vgp
drop 8.15 $vgp 24.305 1.8
path m3 0.3 $ax+24.305 $vgp $ox+1.3 $vgp
via $ox+1.3 $vgp 2 3

# vabn and vabp
drop 12.15 $vabn 26.705 4.0
drop 24.15 $vabp 32.31 2.0 2

# en, iref, out
path m2 0.3 $px+22.15 $py+23.7 $px+22.15 $height
via $bx+2.3 $by+14.06 1 2
path m2 0.32 0 $by+14.06 $bx+2.3 $by+14.06
rect m3 $ox+12.8 0 $ox+15.8 $oy+25.2

# fast, down onto caebuf_bias and along the top edge to caebuf_output
set fast [expr {$height - 0.5}]
path m2 0.3 $ox+9.94 $oy+60.5 $ox+9.94 $fast
via $ox+9.94 $fast 2 3
path m3 0.3 $bx+29.45 $fast $ox+9.94 $fast
via $bx+29.45 $fast 2 3

# ports in the schematic's order
pin VDD m4 $rx+8.5 $height-0.6 $rx+9.5 $height inout power
pin VSS m2 44 0 50 1 inout ground
pin INP m2 1.35 0 1.65 0.6 input signal
pin INN m2 35.85 0 36.15 0.6 input signal
pin OUT m3 $ox+12.8 0 $ox+15.8 0.6 output signal
pin EN m2 $px+22.0 $height-0.6 $px+22.3 $height input signal
pin IREF m2 0 $by+13.9 0.6 $by+14.22 input signal
pin FAST m2 $bx+29.3 $height-0.6 $bx+29.6 $height input signal
rect via1 44.1 0.1 49.9 0.9

select top cell
puts "caebuf bbox [lmap value [box values] { format %.3f [expr {$value * 0.005}] }] um"
file mkdir build/layout
gds write build/layout/$top.gds
lef write build/layout/$top.lef -hide
quit -noprompt
