set top caebuf_classab
snap internal

# select bbox answers in internal units
set grid 0.005
load $top

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer width x1 x2 y} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# the pads are 0.03 um larger than the cut's own metal on every side
proc via1 {x y} {
    foreach layer {m1 m2} { rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    foreach layer {m2 m3} { rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} { via1 $x $y; via2 $x $y }

# gate stubs and metal3 drops across the channel
proc pstub {x track} {
    vwire m1 0.26 $x [expr {$::pedge + 0.58}] $track
    via1 $x $track
}

proc nstub {x track} {
    vwire m1 0.26 $x [expr {$::nedge - 0.58}] $track
    via1 $x $track
}

proc drop {x track ydevice} {
    via2 $x $track
    vwire m3 0.3 $x $track $ydevice
    stack $x $ydevice
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# device geometry

# short fingers side by side need room for gate contacts that alternate bottom and top
proc pitch {l nf} { expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29} }
proc halfwidth {l nf} { expr {$nf * [pitch $l $nf] / 2.0 + 0.655} }

proc sd {inst k} {
    global dev
    expr {$dev($inst,x) + ($k - $dev($inst,nf) / 2.0) * [pitch $dev($inst,l) $dev($inst,nf)]}
}

proc gate {inst i} {
    global dev
    expr {$dev($inst,x) + ($i + 0.5 - $dev($inst,nf) / 2.0) * [pitch $dev($inst,l) $dev($inst,nf)]}
}

# gate contact row just outside the diffusion
proc pady {inst side} {
    global dev
    set near [expr {$dev($inst,kind) eq "pfet" ? 0.205 : 0.16}]
    if {$side eq "top"} { return [expr {$dev($inst,top) + $near + 0.115}] }
    return [expr {$dev($inst,bottom) - $near - 0.115}]
}

proc bar {inst side xa xb} {
    set y [pady $inst $side]
    rect m1 [expr {$xa - 0.115}] [expr {$y - 0.115}] [expr {$xb + 0.115}] [expr {$y + 0.115}]
}

proc riser {inst k y} {
    global dev
    set edge [expr {$y > $dev($inst,top) ? $dev($inst,top) : $dev($inst,bottom)}]
    set x [sd $inst $k]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
}

# place a kit device so that its guard ring's edge lies on edge
proc device {inst kind w l nf x edge options} {
    global top dev grid
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    foreach {key value} $options { dict set params $key $value }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$params]

    load $cell
    box -50um -50um 50um 50um
    set tap [expr {$kind eq "pfet" ? "nsubdiff" : "psubdiff"}]
    set diff [expr {$kind eq "pfet" ? "pdiff" : "ndiff"}]
    select clear
    select area $tap
    lassign [select bbox] rx1 ry1 rx2 ry2
    select clear
    select area $diff
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear

    set y [expr {$kind eq "pfet" ? $edge - $ry1 * $grid : $edge - $ry2 * $grid}]
    load $top
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $inst
    array set dev [list $inst,kind $kind $inst,l $l $inst,nf $nf $inst,x $x \
        $inst,bottom [expr {$y + $dy1 * $grid}] $inst,top [expr {$y + $dy2 * $grid}] \
        $inst,left [expr {$x + $rx1 * $grid}] $inst,right [expr {$x + $rx2 * $grid}] \
        $inst,ringbottom [expr {$y + $ry1 * $grid}] $inst,ringtop [expr {$y + $ry2 * $grid}]]
}

# place a row from a ring edge, with the gap before each device
proc row {kind edge x direction devices} {
    foreach {inst w l nf gap options} $devices {
        set half [halfwidth $l $nf]
        set x [expr {$x + $direction * ($gap + $half)}]
        device $inst $kind $w $l $nf $x $edge $options
        set x [expr {$x + $direction * $half}]
    }
}

# rows and channel tracks
set pedge 3.4
set nedge 0.0
set upper1 2.7
set upper2 2.0
set lower1 1.3
set lower2 0.6

# pmos row
# the rings of one well stand 0.3 um apart: their wells merge, while the tap cuts
# of two cells never overlap. Gaps of 1.7 um keep the T and H wells clear of VDD.
# XMLSC takes two 8 um fingers instead of one 16 um one to stay as tall as XMD;
# LVS merges them back to W=16.
set vddtop {topc 0 viagt 100}
row pfet $pedge 0.0 1 [list \
    XD1 14 0.5 1 0.0 $vddtop \
    XMH 10 2 4 0.3 $vddtop \
    XMDR 8 0.15 1 1.7 {viagl 100} \
    XMD 8 0.15 1 1.7 {viagl 100} \
    XMAN 10 2 2 1.7 $vddtop \
    XD2 8 0.5 1 0.3 $vddtop \
    XMABP 6 0.5 1 0.3 $vddtop \
    XMFP 14 0.5 1 0.3 $vddtop \
    XMLSC 8 0.5 2 0.3 $vddtop \
    XMLS 10 2 2 0.3 $vddtop]

# nmos row, the replicas straight under their pmos partners
set vssbottom {botc 0 viagb 100}
row nfet $nedge $dev(XD2,left) 1 [list \
    XD4 2 0.5 1 0.0 $vssbottom \
    XMABN 1.5 0.5 1 0.3 $vssbottom \
    XMFN 0.75 0.5 1 0.3 $vssbottom \
    XMAP 5 2 2 0.3 $vssbottom]
row nfet $nedge $dev(XD4,left) -1 [list \
    XD3 4 0.5 1 0.3 $vssbottom \
    XMLKC 8 1 1 0.3 $vssbottom \
    XMLK 5 2 2 0.3 $vssbottom \
    XMG1 5 2 4 0.3 $vssbottom]

# slew-recovery clamp at the right end of the nmos row, under XMLS
row nfet $nedge $dev(XMAP,right) 1 [list XMCA 1 0.5 1 0.3 $vssbottom]

set left 0.0
set right $dev(XMLS,right)

# supply rails
set ytop [tcl::mathfunc::max $dev(XD1,ringtop) $dev(XMLS,ringtop)]
rect m1 $left [expr {$ytop - 0.23}] $right [expr {$ytop + 0.27}]
foreach inst {XD1 XMH XMLS} {
    for {set k 0} {$k <= $dev($inst,nf)} {incr k 2} { riser $inst $k $ytop }
}
riser XMAN 1 $ytop

# ring ties of the pmos below the rail
foreach inst {XD1 XMH XMAN XD2 XMABP XMFP XMLSC XMLS} {
    rect m1 $dev($inst,left) [expr {$dev($inst,ringtop) - 0.2}] $dev($inst,right) $ytop
}

set ybottom [tcl::mathfunc::min $dev(XMLKC,ringbottom) $dev(XMLK,ringbottom) $dev(XMG1,ringbottom) $dev(XMAP,ringbottom)]
rect m1 $dev(XMG1,left) [expr {$ybottom - 0.27}] $dev(XMCA,right) [expr {$ybottom + 0.23}]
foreach inst {XMG1 XMLK XMLKC XD3 XD4 XMABN XMFN XMAP XMCA} {
    rect m1 $dev($inst,left) $ybottom $dev($inst,right) [expr {$dev($inst,ringbottom) + 0.17}]
}
foreach {inst k} {XMG1 0 XMG1 2 XMG1 4 XMLK 0 XMLK 2 XD3 0 XMAP 1} {
    riser $inst $k $dev($inst,ringbottom)
}

# pmos row tracks
set yt [expr {$pedge + 1.6}]
set ypstack [expr {$pedge + 3.0}]
set yh [expr {$pedge + 4.3}]
set ynls [expr {$pedge + 6.0}]

# T: level-shift source and well, class-ab source, cascode drain
set tring [expr {$dev(XMD,left) + 0.085}]
hwire m2 0.3 $tring [sd XMLSC 1] $yt
via1 $tring $yt
foreach {inst k} {XMD 0 XMLSC 1} { via1 [sd $inst $k] $yt }

# H: replica chain head and its well
set hring [expr {$dev(XMDR,left) + 0.085}]
hwire m2 0.3 [sd XMH 1] [sd XD2 0] $yh
foreach x [list [sd XMH 1] [sd XMH 3] $hring [sd XMDR 0] [sd XD2 0]] { via1 $x $yh }

# NLS
hwire m2 0.3 [sd XMLSC 0] [sd XMLS 1] $ynls
foreach {inst k} {XMLSC 0 XMLSC 2 XMLS 1} { via1 [sd $inst $k] $ynls }

# diode-connected level shifts, drains on the odd strips
foreach inst {XMD XMDR} {
    set nf $dev($inst,nf)
    foreach side {bottom top} parity {0 1} {
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            if {$nf == 1 || $i % 2 == $parity} { lappend xs [gate $inst $i] }
        }
        for {set k 1} {$k <= $nf} {incr k 2} {
            lappend xs [sd $inst $k]
            riser $inst $k [pady $inst $side]
        }
        bar $inst $side [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}
bar XD1 bottom [gate XD1 0] [sd XD1 1]
riser XD1 1 [pady XD1 bottom]

# VABP: class-ab and floating pmos gates, replica diode
bar XD2 bottom [gate XD2 0] [gate XMFP 0]
riser XD2 1 [pady XD2 bottom]

# pmos gate bars
foreach inst {XMH XMLS XMLSC} { bar $inst bottom [gate $inst 0] [gate $inst [expr {$dev($inst,nf) - 1}]] }
bar XMAN bottom [gate XMAN 0] [gate XMAN 1]

# nmos gate bars and diodes
bar XMG1 top [gate XMG1 0] [gate XMG1 3]
bar XMLK top [gate XMLK 0] [gate XMLK 1]
bar XMLKC top [gate XMLKC 0] [gate XMLKC 0]
bar XMAP top [gate XMAP 0] [gate XMAP 1]
bar XD3 top [gate XD3 0] [sd XD3 1]
riser XD3 1 [pady XD3 top]
bar XD4 top [gate XD4 0] [gate XMFN 0]
riser XD4 1 [pady XD4 top]

# G3
set ynstack [expr {$nedge - 1.62}]
hwire m2 0.3 [sd XD3 1] [sd XD4 0] $ynstack
via1 [sd XD3 1] $ynstack
via1 [sd XD4 0] $ynstack

# NLK
set ynlk [expr {$nedge - 2.0}]
hwire m2 0.3 [sd XMLK 1] [sd XMLKC 0] $ynlk
foreach {inst k} {XMLK 1 XMLKC 0} { via1 [sd $inst $k] $ynlk }

# class-ab pair and floating source straight down in metal3
foreach {inst k y} [list XMABP 0 $yt XMABP 1 $ypstack XMFP 0 $ypstack XMFP 1 $ypstack] {
    set x [sd $inst $k]
    stack $x $y
    vwire m3 0.3 $x $y $ynstack
    stack $x $ynstack
}

# slew-recovery clamp: VDD down from the top rail in metal3 onto its drain, T along lower1
# onto its gate, A from the floating source's metal3 along the nmos ring tops
set ycamid [expr {($dev(XMCA,top) + $dev(XMCA,bottom)) / 2.0}]
set yca [expr {$nedge - 0.3}]
stack [sd XMCA 1] $ytop
vwire m3 0.3 [sd XMCA 1] $ytop $ycamid
stack [sd XMCA 1] $ycamid
bar XMCA top [gate XMCA 0] [gate XMCA 0]
hwire m2 0.3 [sd XMABP 0] [gate XMCA 0] $lower1
via2 [sd XMABP 0] $lower1
nstub [gate XMCA 0] $lower1
hwire m2 0.32 [sd XMFP 0] [sd XMCA 0] $yca
via2 [sd XMFP 0] $yca
vwire m2 0.32 [sd XMCA 0] $yca $ycamid
via1 [sd XMCA 0] $ycamid

# channel
# VBP and VBPC
hwire m2 0.3 $left $dev(XMLS,x) $upper1
foreach x [list $dev(XMH,x) $dev(XMAN,x) $dev(XMLS,x)] { pstub $x $upper1 }
hwire m2 0.3 [gate XMLSC 1] $right $upper2
pstub [gate XMLSC 1] $upper2

# G1
hwire m2 0.3 $dev(XD1,x) [gate XMDR 0] $upper2
pstub $dev(XD1,x) $upper2
pstub [gate XMDR 0] $upper2
drop [sd XMG1 1] $upper2 $ynlk
drop [sd XMG1 3] $upper2 $ynlk

# VGP
hwire m2 0.3 $dev(XMD,x) [sd XMLKC 1] $upper2
pstub $dev(XMD,x) $upper2
drop [sd XMLKC 1] $upper2 [expr {$nedge - 3.0}]

# VABP, on the outer strips of XMAP so that the track ends short of VBPC
hwire m2 0.3 $dev(XD2,x) [sd XMAP 0] $upper2
pstub $dev(XD2,x) $upper2
drop [sd XMAP 0] $upper2 $ynlk
hwire m2 0.3 [sd XMAP 0] [sd XMAP 2] $ynlk
via1 [sd XMAP 2] $ynlk

# VABN, on the outer strips of XMAN so that its drop clears the VGP drop
hwire m2 0.3 [sd XMAN 2] $dev(XD4,x) $lower1
nstub $dev(XD4,x) $lower1
drop [sd XMAN 2] $lower1 $ypstack
hwire m2 0.3 [sd XMAN 0] [sd XMAN 2] $ypstack
via1 [sd XMAN 0] $ypstack

# VBN and VBNC
hwire m2 0.3 $left $dev(XMAP,x) $lower2
foreach inst {XMG1 XMLK XMAP} { nstub $dev($inst,x) $lower2 }
hwire m2 0.3 $left $dev(XMLKC,x) $lower1
nstub $dev(XMLKC,x) $lower1

# ports in the schematic's order
set ychannel [expr {($upper1 + $lower2) / 2.0}]
pin VDD m1 [expr {$left + 0.5}] [expr {$ytop + 0.02}]
pin VSS m1 [expr {$dev(XMG1,left) + 0.5}] [expr {$ybottom - 0.02}]
pin VBN m2 [expr {$left + 0.2}] $lower2
pin VBNC m2 [expr {$left + 0.2}] $lower1
pin VBP m2 [expr {$left + 0.2}] $upper1
pin VBPC m2 [expr {$right - 0.2}] $upper2
pin A m3 [sd XMFP 0] $ychannel
pin B m3 [sd XMFP 1] $ychannel
pin T m3 [sd XMABP 0] $ychannel
pin VGP m2 [expr {($dev(XMD,x) + [sd XMLKC 1]) / 2.0}] $upper2
pin VGN m3 [sd XMABP 1] $ychannel
pin VABP m2 [expr {($dev(XD2,x) + [sd XMAP 0]) / 2.0}] $upper2
pin VABN m2 [expr {([sd XMAN 2] + $dev(XD4,x)) / 2.0}] $lower1

select top cell
puts "bounding box [lmap value [box values] { format %.3f [expr {$value * $grid}] }] um"
file mkdir build/layout
gds write build/layout/caebuf_classab.gds
quit -noprompt
