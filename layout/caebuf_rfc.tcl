load caebuf_rfc

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    set c [lmap v [list $x1 $y1 $x2 $y2] {format %.3f [expr $v]}]
    box [lindex $c 0]um [lindex $c 1]um [lindex $c 2]um [lindex $c 3]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.32}} {
    set y [expr $y]
    rect $layer "min($x1,$x2)" $y-$w/2 "max($x1,$x2)" $y+$w/2
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set x [expr $x]
    rect $layer $x-$w/2 "min($y1,$y2)" $x+$w/2 "max($y1,$y2)"
}

# via1 pads stretch along the m1 below: v on strips and drops, h on gate bars
proc via1 {x y {along v}} {
    set dx [dict get {v 0.13 h 0.16} $along]
    rect m1 $x-$dx $y-0.29+$dx $x+$dx $y+0.29-$dx
    rect m2 $x-0.16 $y-0.13 $x+0.16 $y+0.13
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}
proc via2 {x y} { rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14 }

# tap ring 0.6 wide outside the given box
proc ring {tap x1 y1 x2 y2} {
    set cut [dict get {psd psc nsd nsc} $tap]
    foreach side [list "$x1-0.6 $y1-0.6 $x2+0.6 $y1" "$x1-0.6 $y2 $x2+0.6 $y2+0.6" \
                       "$x1-0.6 $y1-0.6 $x1 $y2+0.6" "$x2 $y1-0.6 $x2+0.6 $y2+0.6"] {
        lassign [lmap v $side {expr $v}] a b c d
        rect $tap $a $b $c $d
        foreach {layer inset} {li 0.1 m1 0.1} {
            rect $layer $a+$inset $b+$inset $c-$inset $d-$inset
        }
        foreach layer [list $cut mcon] {
            rect $layer $a+0.215 $b+0.215 $c-0.215 $d-0.215
        }
    }
}

# kit device with its origin at x y; one generated cell per parameter set
proc place {inst x y kind args} {
    global made
    if {![info exists made($kind,$args)]} {
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        dict set p guard 0
        foreach {k v} $args { dict set p $k $v }
        set made($kind,$args) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$p]
    }
    load caebuf_rfc
    box 0 0 0 0
    getcell $made($kind,$args) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $inst
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# row tracks: via1 from m1 at x onto the m2 track of net, via2 up to its m3 riser
set riserx {F1 5 P1 7 P1g 7 S 9 P2 11 P2g 11 F2 13}

proc track {net x} {
    global ty span
    via1 $x $ty($net)
    lappend span($net) [expr $x]
}

proc riser {net} {
    global ty span rise riserx
    set x [dict get $riserx $net]
    via2 $x $ty($net)
    lappend span($net) $x
    lappend rise($x) $ty($net)
}

proc tracks {args} {
    global ty span
    foreach net $args {
        set xs $span($net)
        hwire m2 $ty($net) [tcl::mathfunc::min {*}$xs]-0.2 [tcl::mathfunc::max {*}$xs]+0.2
        unset span($net)
    }
}

# input pair array
# columns every 2 um, dummies in columns 0 and 9, centre at x = 9
set nfinger {A {INP F2 XM1A} B {INP P1 XM1B} C {INN F1 XM2A} D {INN P2 XM2B}}
array set ty {INN 2.75 INP 3.45}
foreach {row y0 dir cell pattern} {
    a 0   1  {nfet_01v8 w 4 l 1 topc 1 botc 0} {D C B A A B C D}
    b 6.2 -1 {nfet_01v8 w 4 l 1 topc 0 botc 1} {A B C D D C B A}
} {
    foreach k {0 1 2 3 4} net {F1 P1 S P2 F2} {
        set ty($net) [expr {$y0 + $dir * (1.15 - 0.7 * $k)}]
    }
    set pad [expr {$y0 + $dir * 2.12}]
    for {set i 0} {$i < 10} {incr i} {
        set c [expr {2 * $i}]
        if {$i == 0 || $i == 9} {
            # dummy, tied whole to the ring
            place XD$row$i $c $y0 {*}$cell
            set x1 [expr {$i ? $c - 0.76 : -1.6}]
            set x2 [expr {$i ? 19.6 : $c + 0.76}]
            rect m1 $x1 "min($y0+$dir*1.7,$y0+$dir*2.235)" $x2 "max($y0+$dir*1.7,$y0+$dir*2.235)"
            continue
        }
        lassign [dict get $nfinger [lindex $pattern [expr {$i - 1}]]] gate drain name
        place ${name}_$row$i $c $y0 {*}$cell
        track S $c-0.645
        track $drain $c+0.645
        vwire m1 $c+$dir*0.33 $pad $ty($gate)+$dir*0.16 0.3
        track $gate $c+$dir*0.33
    }
    foreach net {F1 P1 S P2 F2} { riser $net }
    tracks F1 P1 S P2 F2
}
lappend span(INP) -6.7
lappend span(INN) 24.7
tracks INP INN
ring psd -1.4 -2.9 19.4 9.1

# recycling mirror array
set pfinger {a {P1 F1 XM3A} b {P1 P1 XM3B} c {P2 F2 XM4A} d {P2 P2 XM4B}}
foreach {row y0 dir cell pattern} {
    c 17.5  -1 {pfet_01v8 w 8 l 0.35 topc 0 botc 1} {c a c d b a c a}
    d 26.72 1  {pfet_01v8 w 8 l 0.35 topc 1 botc 0} {a c a b d c a c}
} {
    set mid [expr {$y0 - $dir * 0.18}]
    foreach k {0 1 2 3 4} net {F1 P1 VDD P2 F2} {
        set ty($net) [expr {$mid + $dir * (2 - $k)}]
    }
    set ty(P1g) [expr {$y0 + $dir * 4.7}]
    set ty(P2g) [expr {$y0 + $dir * 5.4}]
    set pad [expr {$y0 + $dir * 4.14}]
    for {set i 0} {$i < 10} {incr i} {
        set c [expr {2 * $i}]
        if {$i == 0 || $i == 9} {
            # dummy, tied whole to the ring
            place XD$row$i $c $y0 {*}$cell
            set x1 [expr {$i ? $c - 0.435 : -1.6}]
            set x2 [expr {$i ? 19.6 : $c + 0.435}]
            rect m1 $x1 "min($y0+$dir*3.6,$y0+$dir*4.255)" $x2 "max($y0+$dir*3.6,$y0+$dir*4.255)"
            continue
        }
        lassign [dict get $pfinger [lindex $pattern [expr {$i - 1}]]] gate drain name
        place ${name}_$row$i $c $y0 {*}$cell
        track VDD $c-0.32
        track $drain $c+0.32
        vwire m1 $c $pad $ty(${gate}g)+$dir*0.16 0.3
        track ${gate}g $c
    }
    foreach x {-1.7 19.7} { track VDD $x }
    if {$row eq "c"} {
        foreach x {-4.79 -3.21} { track F1 $x }
        foreach x {21.21 22.79} { track F2 $x }
    }
    foreach net {P1 F1 F2 P2 P1g P2g} { riser $net }
    tracks F1 P1 VDD P2 F2 P1g P2g
}
ring nsd -1.4 11.5 19.4 32.72

# folding cascodes, XM5 left and XM6 right
foreach {name x} {XM5 -4 XM6 22} {
    place $name $x 22.29 pfet_01v8 w 16 l 0.5 nf 2 topc 1 botc 0
    rect m1 $x-0.625 30.315 $x+0.625 30.545
    via1 $x 30.43 h
    vwire m2 $x 30.3 34.16 0.32
    via1 $x 22.11
    set edge [expr {$x < 0 ? -6.9 : 24.9}]
    hwire m2 22.11 $x $edge
}
ring nsd -6 11.5 -2 32.72
ring nsd 20 11.5 24 32.72
rect nwell -6.9 10.6 24.9 33.6
hwire m2 34 -6.9 22.16

# summing cascodes, XM7 left and XM8 right
foreach {name x dir} {XM7 -4 1 XM8 22 -1} {
    place $name $x 3.255 nfet_01v8 w 8 l 1 nf 2 topc 1 botc 0
    hwire m2 6 $x-1.45 $x+1.45
    via1 $x-1.29 6
    via1 $x+1.29 6
    via2 $x-$dir*0.65 6
    vwire m3 $x-$dir*0.65 6.2 -6.2
    rect m1 $x-1.125 7.26 $x+1.125 7.49
    via1 $x 7.375 h
    vwire m2 $x 7.2 10.36 0.32
    via1 $x 0
}
ring psd -6 -2.9 -2 9.1
ring psd 20 -2.9 24 9.1
hwire m2 10.2 -6.9 22.16

# B and VGN out to the sides
hwire m2 0 -6.9 -3.1
vwire m3 -3.35 0.2 -4.4
via2 -3.35 0
hwire m2 0 21.84 24.9

# summing mirror, XM9 left and XM10 right, drain on the strip next to the N1 or N2 riser
foreach {name x dir} {XM9 -4 1 XM10 22 -1} {
    place $name $x -6.82 nfet_01v8 w 5 l 1.5 nf 1 topc 1 botc 0
    rect m1 $x-0.625 -4.315 $x+0.625 -4.085
    via1 $x -4.2 h
    set drain [expr {$x - $dir * 0.895}]
    via2 $x-$dir*0.65 -6
    hwire m2 -6 $drain-$dir*0.16 $x-$dir*0.45
    via1 $drain -6
    vwire m1 $x+$dir*0.895 -9.4 -10.85 0.23
}
hwire m2 -4.2 -4.16 22.16
via2 -3.35 -4.2

# tail, four units of two W 5 L 2 fingers
place XMT 9 -7.255 nfet_01v8 w 5 l 2 nf 8 topc 0 botc 1
foreach x {-0.16 4.42 9 13.58 18.16} { vwire m1 $x -4.7 -3.1 0.23 }
set ty(S) -7.1
foreach x {2.13 6.71 11.29 15.87} { track S $x }
riser S
tracks S
rect m1 0.505 -9.99 17.495 -9.76
via1 9 -9.875 h
vwire m2 9 -9.875 -11.3 0.32
ring psd -6 -10.7 24 -3.5

# risers between the arrays and down to the tail
foreach x [array names rise] {
    vwire m3 $x [tcl::mathfunc::min {*}$rise($x)]-0.2 [tcl::mathfunc::max {*}$rise($x)]+0.2
}

# ports in the schematic's order
pin VDD m1 8.8 32.82 9.2 33.22
pin VSS m1 8.8 -11.2 9.2 -10.8
pin INP m2 -6.9 3.29 -6.6 3.61
pin INN m2 24.6 2.59 24.9 2.91
pin VBN m2 8.84 -11.3 9.16 -11
pin VBNC m2 -6.9 10.04 -6.6 10.36
pin VBPC m2 -6.9 33.84 -6.6 34.16
pin A m2 -6.9 21.95 -6.6 22.27
pin B m2 -6.9 -0.16 -6.6 0.16
pin T m2 24.6 21.95 24.9 22.27
pin VGN m2 24.6 -0.16 24.9 0.16

select top cell
puts "caebuf_rfc bbox [box values]"
file mkdir build/layout
gds write build/layout/caebuf_rfc.gds
quit -noprompt
