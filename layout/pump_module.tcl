#======================================================================
# pump_module.tcl  pump module layout from the kit's generators
#======================================================================
# Every device sits in its own guard ring with its gates facing a channel
# between an NMOS row and a PMOS row. Pins drop on metal 2 to metal 3
# tracks; metal 4 carries the trunks and the bucket straps. Coordinates
# are in um, and x is mirrored for half b.

file mkdir build/layout
cd build/layout
drc off
units internal
snap internal

#----------------------------------------------------------------------
# helpers
#----------------------------------------------------------------------
set M 1; set OX 0
proc u {v} { expr {int(round($v * 200.0))} }
proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$::M * $x0 + $::OX}]; set x1 [expr {$::M * $x1 + $::OX}]
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
               [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    rect via$n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc hw {layer y x0 x1 {w 0.4}} { rect $layer [expr {min($x0,$x1)-$w/2}] [expr {$y-$w/2}] [expr {max($x0,$x1)+$w/2}] [expr {$y+$w/2}] }
proc vw {layer x y0 y1 {w 0.4}} { rect $layer [expr {$x-$w/2}] [expr {min($y0,$y1)-$w/2}] [expr {$x+$w/2}] [expr {max($y0,$y1)+$w/2}] }

# MOS from the generator
# The generator's w is the finger width, so W = nf * wf. A device faces up
# with its gates above the fingers and its guard-ring strap (the rail)
# below, or down, mirrored.
array set KIND {n1 nfet_01v8 p1 pfet_01v8 n5 nfet_g5v0d10v5 p5 pfet_g5v0d10v5}
proc fet {name kind wf l nf x rail face} {
    global D M
    # offsets of fingers, gate pads and ring read off the generator's cells
    set hv [string match ?5 $kind]; set isn [string match n? $kind]
    set s  [expr {$face eq "up" ? 1 : -1}]
    set p  [expr {max($l + 0.29, 0.44)}]
    set ro [expr {$hv ? 0.655 : 0.475}]
    set go [expr {$isn ? 0.275 : 0.32}]
    set yc [expr {-$s * ($isn ? 0.155 : 0.18)}]
    set yo [expr {$rail - $yc + $s * ($wf/2.0 + $ro)}]
    set tb [expr {$s > 0 ? {topc 1 botc 0 viagb 100 viagt 0} : {topc 0 botc 1 viagb 0 viagt 100}}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$::KIND($kind) $name w $wf l $l nf $nf {*}$tb
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [u [expr {$M * $x + $::OX}]] [u $yo]
    identify $name
    select clear
    set D($name,cols) {}
    for {set k 0} {$k <= $nf} {incr k} { lappend D($name,cols) [expr {$x + ($k - $nf/2.0) * $p}] }
    set yin  [expr {$yo + $yc + $s * $wf/2.0}]
    set D($name,yout) [expr {$yo + $yc - $s * $wf/2.0}]
    set D($name,yv)   [expr {$yin - $s * 0.2}]
    set D($name,gy)   [expr {$yin + $s * $go}]
    set D($name,rail) $rail
    set D($name,gx)   [expr {[lindex $D($name,cols) 0] - 0.45}]
    # gate bar out to the gate pin
    set last [expr {$x + ($nf/2.0 - 0.5) * $p}]
    rect metal1 [expr {$D($name,gx) - 0.2}] [expr {$D($name,gy) - 0.115}] $last [expr {$D($name,gy) + 0.115}]
}
# MIM array from the generator
proc mim {name w l nx ny x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def {*}[expr {$::M < 0 ? "h" : ""}] child 0 0 parent [u [expr {$::M * $x + $::OX}]] [u $y]
    identify $name
    select clear
}
proc col {name k} { lindex $::D($name,cols) $k }
# finger columns to the rail
proc tie {name args} {
    foreach k $args {
        set x [col $name $k]
        rect metal1 [expr {$x-0.115}] $::D($name,yout) [expr {$x+0.115}] $::D($name,rail)
    }
}
# strap joining guard rings
proc rail {y x0 x1} { rect metal1 $x0 [expr {$y-0.115}] $x1 [expr {$y+0.115}] }

# metal 3 tracks, drawn over the pins landed on them
proc track {t net y} { set ::T($t) [list $net $y]; set ::TX($t) {} }
proc land {x y t {o v}} {
    set ty [lindex $::T($t) 1]
    if {$o eq "v"} { rect metal1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
    } else         { rect metal1 [expr {$x-0.2}] [expr {$y-0.13}] [expr {$x+0.2}] [expr {$y+0.13}] }
    rect metal2 [expr {$x-0.14}] [expr {$ty-0.21}] [expr {$x+0.14}] [expr {$ty+0.21}]
    via 1 $x $y
    rect metal2 [expr {$x-0.13}] [expr {min($y,$ty)-0.2}] [expr {$x+0.13}] [expr {max($y,$ty)+0.2}]
    via 2 $x $ty
    lappend ::TX($t) $x
    lappend ::DROPS [list [expr {$::M * $x + $::OX}] $y $ty [lindex $::T($t) 0]]
}
proc drop  {name k t} { land [col $name $k] $::D($name,yv) $t }
proc gdrop {name t}   { land $::D($name,gx) $::D($name,gy) $t h }
proc pins {name ties drops gate} {
    tie $name {*}$ties
    foreach {k t} $drops { drop $name $k $t }
    gdrop $name $gate
}
proc tx {t x} { lappend ::TX($t) $x }
proc tracks {} {
    foreach t [array names ::T] {
        lassign $::T($t) net y
        if {[llength $::TX($t)] == 0} continue
        hw metal3 $y [::tcl::mathfunc::min {*}$::TX($t)] [::tcl::mathfunc::max {*}$::TX($t)]
        set xs [lmap x $::TX($t) {expr {$::M * $x + $::OX}}]
        lappend ::SEGS [list $y [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs] $net]
    }
    array unset ::T; array unset ::TX
}
# via stack up to metal 3 or 4
proc stack {x y top} {
    rect metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    via 1 $x $y; rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; via 2 $x $y
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    if {$top > 2} { via 3 $x $y; rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
}
# labelled port
proc pin {net layer x y} {
    set x [expr {$::M * $x + $::OX}]
    box values [u [expr {$x-0.2}]] [u [expr {$y-0.2}]] [u [expr {$x+0.2}]] [u [expr {$y+0.2}]]
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}
# drops and tracks of different nets must not touch
proc check {cell} {
    set n 0
    foreach a $::DROPS {
        foreach b $::DROPS {
            lassign $a xa ya1 ya2 na; lassign $b xb yb1 yb2 nb
            if {$na eq $nb || abs($xa-$xb) >= 0.42} continue
            if {max($ya1,$ya2)+0.35 > min($yb1,$yb2) && max($yb1,$yb2)+0.35 > min($ya1,$ya2)} { puts "CLASH $cell drop $a / $b"; incr n }
        }
    }
    foreach a $::SEGS {
        foreach b $::SEGS {
            lassign $a ya xa1 xa2 na; lassign $b yb xb1 xb2 nb
            if {$na eq $nb || abs($ya-$yb) >= 0.7} continue
            if {$xa2+0.7 > $xb1 && $xb2+0.7 > $xa1} { puts "CLASH $cell track $a / $b"; incr n }
        }
    }
    set ::DROPS {}; set ::SEGS {}
    if {$n > 0} { error "$cell: $n clashes" }
}
set DROPS {}; set SEGS {}

#======================================================================
# level-shifting driver (lsdrv), ports on the left edge
#======================================================================
load lsdrv
set YP 14.2
#   name   kind wf    l     nf  x      rail  face
fet invn   n1   0.5   0.15  1   1.2    0     up
fet pdx    n5   3     0.5   1   4.4    0     up
fet keepx  n5   1     0.5   1   7.6    0     up
fet keepy  n5   1     0.5   1   10.8   0     up
fet pdy    n5   3     0.5   1   14.4   0     up
fet outn   n5   2     0.5   1   17.6   0     up
fet invp   p1   1     0.15  1   1.2    $YP   dn
fet latx   p5   0.42  1     1   6.6    $YP   dn
fet laty   p5   0.42  1     1   12.3   $YP   dn
fet outp   p5   2     0.5   2   18.2   $YP   dn
fet hold   p5   1     0.5   1   23.9   $YP   dn

#   track  net   y
track lo   lo    5.4
track y    y     6.2
track inb  inb   7.0
track in   in    7.8
track out  out   8.6
track x    x     9.4

#     device      ties      drops: column track        gate
pins  invn        0         {1 inb}                    in
pins  pdx         0         {1 x}                      in
pins  keepx       0         {1 x}                      y
pins  keepy       0         {1 y}                      x
pins  pdy         0         {1 y}                      inb
pins  outn        {}        {0 lo 1 out}               x
pins  invp        0         {1 inb}                    in
pins  latx        0         {1 x}                      y
pins  laty        0         {1 y}                      x
pins  outp        {0 2}     {1 out}                    x
pins  hold        1         {0 lo 1 out}               y

# rails: vss below, vdd and hi above, hold's well is out
rail 0    -0.5  19.5
rail $YP  -0.5  1.9
rail $YP  4.8   19.6
stack -0.5 0 2;    hw metal3 0 -1.2 -0.5
stack -0.5 $YP 2;  hw metal3 $YP -1.2 -0.5
stack 12.3 $YP 2;  vw metal3 12.3 $YP [expr {$YP+1.2}];  hw metal3 [expr {$YP+1.2}] -1.2 12.3
tx in -1.2; tx lo -1.2; tx out -1.2
tracks
pin vss metal3 -1.0 0
pin vdd metal3 -1.0 $YP
pin hi  metal3 -1.0 [expr {$YP+1.2}]
pin in  metal3 -1.0 7.8
pin lo  metal3 -1.0 5.4
pin out metal3 -1.0 8.6
check lsdrv
save lsdrv

#======================================================================
# phase generator (phasegen): chain 1 below, chain 2 above it mirrored
#======================================================================
load phasegen
#   name   kind wf    l     nf  x      rail  face
fet ckn    n1   0.5   0.15  1   1.1    0     up
fet n1na   n1   0.42  0.15  1   4.6    0     up
fet n1nb   n1   0.42  0.15  1   8.1    0     up
fet e11n   n1   0.42  2     1   13.1   0     up
fet e12n   n1   0.42  1     1   18.5   0     up
fet b1bn   n1   1     0.15  1   22.5   0     up
fet d11n   n1   0.42  3     1   27.5   0     up
fet d12n   n1   0.42  1     1   32.9   0     up
fet d13n   n1   0.5   0.15  1   36.9   0     up
fet b1n    n1   2     0.15  1   40.4   0     up
fet ckp    p1   1     0.15  1   1.1    11.5  dn
fet n1pa   p1   1     0.15  1   4.6    11.5  dn
fet n1pb   p1   1     0.15  1   8.1    11.5  dn
fet e11p   p1   0.42  3     1   13.1   11.5  dn
fet e12p   p1   0.42  1     1   18.5   11.5  dn
fet b1bp   p1   2     0.15  1   22.5   11.5  dn
fet d11p   p1   0.42  0.5   1   27.5   11.5  dn
fet d12p   p1   0.42  1     1   32.9   11.5  dn
fet d13p   p1   1     0.15  1   36.9   11.5  dn
fet b1p    p1   4     0.15  1   40.4   11.5  dn
#   name   w    l    nx  ny  x      y
mim e11c   6    6    1   1   16.9   -5.5
mim d11c   19.7 7.3  1   1   34.6   -6.15

#   track  net   y
track ckb  ckb   4.0
track n1   n1    4.0
track n1d  n1    3.2
track e12  e12   4.0
track d12  d12   4.0
track n1s  n1s   4.8
track e11  e11   4.8
track d11  d11   4.8
track d13  d13   4.8
track ck   ck    5.6
track p2   p2    5.6
track p1b  p1b   5.6
track p1   p1    5.6

#     device      ties      drops: column track        gate
pins  ckn         0         {1 ckb}                    ck
pins  n1na        0         {1 n1}                     ckb
pins  n1nb        0         {1 n1}                     p2
pins  e11n        0         {1 e11}                    n1
pins  e12n        0         {1 e12}                    e11
pins  b1bn        0         {1 p1b}                    e12
pins  d11n        0         {1 d11}                    n1d
pins  d12n        0         {1 d12}                    d11
pins  d13n        0         {1 d13}                    d12
pins  b1n         0         {1 p1}                     d13
pins  ckp         0         {1 ckb}                    ck
pins  n1pa        0         {1 n1s}                    ckb
pins  n1pb        {}        {0 n1s 1 n1}               p2
pins  e11p        0         {1 e11}                    n1
pins  e12p        0         {1 e12}                    e11
pins  b1bp        0         {1 p1b}                    e12
pins  d11p        0         {1 d11}                    n1d
pins  d12p        0         {1 d12}                    d11
pins  d13p        0         {1 d13}                    d12
pins  b1p         0         {1 p1}                     d13
rail 0     -0.8  41.9
rail 11.5  -0.3  41.9
tx ck -1.5; tx ck -1.0; tx p2 2.5; tx p1 42.5; tx p1b 23.5; tx e11 15.6; tx d11 30.6
# n1 steps down a track to reach the charge delay past e12
tx n1d 11.505;  vw metal3 11.505 3.2 4.0
tracks
check phasegen_1

#----------------------------------------------------------------------
# chain 2, mirrored about x = 20.75
#----------------------------------------------------------------------
set M -1; set OX 41.5
#   name   kind wf    l     nf  x      rail  face
fet n2na   n1   0.42  0.15  1   4.6    25.0  dn
fet n2nb   n1   0.42  0.15  1   8.1    25.0  dn
fet e21n   n1   0.42  2     1   13.1   25.0  dn
fet e22n   n1   0.42  1     1   18.5   25.0  dn
fet b2bn   n1   1     0.15  1   22.5   25.0  dn
fet d21n   n1   0.42  3     1   27.5   25.0  dn
fet d22n   n1   0.42  1     1   32.9   25.0  dn
fet d23n   n1   0.5   0.15  1   36.9   25.0  dn
fet b2n    n1   2     0.15  1   40.4   25.0  dn
fet n2pa   p1   1     0.15  1   4.6    13.4  up
fet n2pb   p1   1     0.15  1   8.1    13.4  up
fet e21p   p1   0.42  3     1   13.1   13.4  up
fet e22p   p1   0.42  1     1   18.5   13.4  up
fet b2bp   p1   2     0.15  1   22.5   13.4  up
fet d21p   p1   0.42  0.5   1   27.5   13.4  up
fet d22p   p1   0.42  1     1   32.9   13.4  up
fet d23p   p1   1     0.15  1   36.9   13.4  up
fet b2p    p1   4     0.15  1   40.4   13.4  up
#   name   w    l    nx  ny  x      y
mim e21c   6    6    1   1   16.9   30.5
mim d21c   19.7 7.3  1   1   34.6   31.15

#   track  net   y
track n2   n2    21.4
track n2d  n2    22.2
track e22  e22   21.4
track d22  d22   21.4
track n2s  n2s   20.6
track e21  e21   20.6
track d21  d21   20.6
track d23  d23   20.6
track ckx  ck    19.0
track p1x  p1    19.8
track p2b  p2b   19.8
track p2x  p2    19.8

#     device      ties      drops: column track        gate
pins  n2na        0         {1 n2}                     ckx
pins  n2nb        0         {1 n2}                     p1x
pins  e21n        0         {1 e21}                    n2
pins  e22n        0         {1 e22}                    e21
pins  b2bn        0         {1 p2b}                    e22
pins  d21n        0         {1 d21}                    n2d
pins  d22n        0         {1 d22}                    d21
pins  d23n        0         {1 d23}                    d22
pins  b2n         0         {1 p2x}                    d23
pins  n2pa        0         {1 n2s}                    ckx
pins  n2pb        {}        {0 n2s 1 n2}               p1x
pins  e21p        0         {1 e21}                    n2
pins  e22p        0         {1 e22}                    e21
pins  b2bp        0         {1 p2b}                    e22
pins  d21p        0         {1 d21}                    n2d
pins  d22p        0         {1 d22}                    d21
pins  d23p        0         {1 d23}                    d22
pins  b2p         0         {1 p2x}                    d23
rail 25.0  2.5   42.3
rail 13.4  -0.6  42.3
tx ckx 42.5; tx p1x -1.0; tx p2x 39.0; tx p2b 23.5; tx e21 15.6; tx d21 30.6
tx n2d 11.505;  vw metal3 11.505 21.4 22.2
tracks
check phasegen_2
# cap bottom plates down to the vss rail
vw metal3 13.5 25.0 27.3;  stack 13.5 25.0 2
vw metal3 28.5 25.0 27.3;  stack 28.5 25.0 2
set M 1; set OX 0
vw metal3 13.5 0 -2.3;     stack 13.5 0 2
vw metal3 28.5 0 -2.3;     stack 28.5 0 2

#----------------------------------------------------------------------
# links between the chains, cap top plates, rails and ports
#----------------------------------------------------------------------
#   net  x      y0     y1     vias at y0 y1
foreach {net x y0 y1 v0 v1} {
    ck   -1.0   5.6    19.0   1  1
    p1   42.5   5.6    19.8   1  1
    p2   2.5    5.6    19.8   1  1
    e11  15.6   -6.0   4.8    0  1
    d11  30.6   -5.0   4.8    0  1
    e21  25.9   31.0   20.6   0  1
    d21  10.9   30.0   20.6   0  1
    p1b  23.5   5.6    -12.0  1  0
    p2b  18.0   19.8   38.0   1  0
} {
    vw metal4 $x $y0 $y1 0.6
    if {$v0} { via 3 $x $y0 };  if {$v1} { via 3 $x $y1 }
}
vw metal1 0.0 11.5 13.4 0.3
vw metal2 -0.8 0 25.0
stack -0.8 0 2;  stack -0.8 25.0 2
stack 0.0 12.45 2
pin ck  metal3 -1.5  5.6
pin p1  metal4 42.5  12.0
pin p2  metal4 2.5   12.0
pin p1b metal4 23.5  -11.6
pin p2b metal4 18.0  37.6
pin vdd metal3 0.0   12.45
pin vss metal3 -0.8  0
save phasegen

#======================================================================
# pump module, top cell
#======================================================================
load pump_module
proc jog {x y0 y1} { vw metal4 $x $y0 $y1 0.6; via 3 $x $y0; via 3 $x $y1 }
proc lab {net layer x y} {
    box values [u [expr {$::M * $x + $::OX}]] [u $y] [u [expr {$::M * $x + $::OX}]] [u $y]
    label $net FreeSans 0.3 0 0 0 c $layer
}
proc cell {c name x y} {
    box values 0 0 0 0
    getcell $c {*}[expr {$::M < 0 ? "h" : ""}] child 0 0 parent [u [expr {$::M * $x + $::OX}]] [u $y]
    identify $name
    select clear
}
# trunks of each half, metal 4
#   net       x      width  y0     y1
set TRUNKS {
    vss       -42.0  2.0    -45.0  160.0
    vdd       -39.0  2.0    -44.0  166.7
    charge    -36.5  1.0    -38.2  147.8
    nstack    -35.0  1.0    -41.6  89.3
    cgate     -33.5  1.0    33.3   165.9
}

proc half {h m gt gto yc} {
    set ::M $m
    #------------------------------------------------------------------
    # buckets of half h
    #------------------------------------------------------------------
    #   name       w    l    nx  ny  x      y
    mim cap1_$h    30   30   4   2   -138   0
    mim cap2_$h    30   30   4   2   -138   67.5
    mim cap3_$h    30   30   4   2   -138   135

    # top plate straps above, bottom plate straps below
    foreach y {0 67.5 135} {
        foreach dx {-50.32 -17.26 15.80 48.86} { vw metal4 [expr {-138 + $dx}] [expr {$y + 31.76}] [expr {$y + 32.24}] 0.52 }
        foreach dx {-33.92 -0.86 32.20 65.26}  { vw metal4 [expr {-138 + $dx}] [expr {$y - 32.24}] [expr {$y - 31.76}] 0.52 }
        rect metal4 -188.58 [expr {$y + 32}] -70.7 [expr {$y + 33}]
        rect metal4 -172.18 [expr {$y - 33}] -69.5 [expr {$y - 32}]
    }

    #------------------------------------------------------------------
    # switches of half h, one group at each bucket edge
    #------------------------------------------------------------------
    #   name       kind wf    l     nf  x      rail    face
    fet bot1n_$h   n1   4     0.15  1   -64    -45.0   up
    fet bot1p_$h   p1   12    0.15  1   -64    -23.4   dn
    fet bot2_$h    n5   3     0.5   4   -66    25.0    up
    fet chg1_$h    n5   4     0.5   2   -60    25.0    up
    fet stk1_$h    p5   3     0.5   4   -64    40.4    dn
    fet bot3_$h    n5   3     0.5   4   -66    92.5    up
    fet chg2_$h    n5   4     0.5   2   -60    92.5    up
    fet stk2_$h    p5   3     0.5   4   -64    107.9   dn
    fet chg3_$h    n5   4     0.5   2   -60    160.0   up

    #------------------------------------------------------------------
    # drivers of half h, ports facing the trunks
    #------------------------------------------------------------------
    #      cell   name      x     y
    cell   lsdrv  drv1_$h   -28   14.0
    cell   lsdrv  drv2_$h   -28   81.5
    cell   lsdrv  drvc_$h   -28   140.0

    #------------------------------------------------------------------
    # rectifier and well switches of half h
    #------------------------------------------------------------------
    #   name       kind wf    l     nf  x      rail    face
    fet rect_$h    p5   3     0.5   4   -20    162.0   up
    fet well3_$h   p5   2     0.5   2   -12.5  162.0   up
    fet wello_$h   p5   1     0.5   1   -6.5   162.0   up

    #------------------------------------------------------------------
    # wiring of half h
    #------------------------------------------------------------------
    #     track      net            y
    track b1         b1_$h          -39.0
    track ch0        charge_$h      -38.2
    track ns0        nstack_$h      -37.4
    track ch1        charge_$h      31.6
    track t1         t1_$h          32.5
    track cg1        cgate_$h       33.3
    track vd1        vdd            34.1
    track b2         b2_$h          35.0
    track sg1        sg1_$h         35.8
    track ch2        charge_$h      99.1
    track t2         t2_$h          100.0
    track cg2        cgate_$h       100.8
    track vd2        vdd            101.6
    track b3         b3_$h          102.5
    track sg2        sg2_$h         103.3
    track cg3        cgate_$h       165.9
    track vd3        vdd            166.7
    track t3         t3_$h          167.5
    track out        out            168.3
    track t3x        t3x_$h         $gt

    #     device      ties      drops: column track        gate
    pins  bot1n_$h    0         {1 b1}                     ch0
    pins  bot1p_$h    0         {1 b1}                     ns0
    pins  bot2_$h     {0 2 4}   {1 b2 3 b2}                ch1
    pins  chg1_$h     {}        {0 t1 2 t1 1 vd1}          cg1
    pins  stk1_$h     {0 2 4}   {4 t1 1 b2 3 b2}           sg1
    pins  bot3_$h     {0 2 4}   {1 b3 3 b3}                ch2
    pins  chg2_$h     {}        {0 t2 2 t2 1 vd2}          cg2
    pins  stk2_$h     {0 2 4}   {4 t2 1 b3 3 b3}           sg2
    pins  chg3_$h     {}        {0 t3 2 t3 1 vd3}          cg3
    pins  rect_$h     {}        {0 t3 2 t3 4 t3 1 out 3 out} t3x
    pins  well3_$h    {0 2}     {1 t3}                     out
    pins  wello_$h    0         {1 out}                    t3

    # guard-ring rails and the rectifier well
    rail -45.0   -68    -41.5;   stack -42.0 -45.0 3
    rail -23.4   -68    -38.5;   stack -39.0 -23.4 3
    rail 25.0    -69    -41.5;   stack -42.0 25.0 3
    rail 92.5    -69    -41.5;   stack -42.0 92.5 3
    rail 160.0   -62    -41.5;   stack -42.0 160.0 3
    rail 162.0   -23    -4.5

    # bucket straps
    vw metal4 -70.0 -32.5 -39.0 0.6;  via 3 -70.0 -39.0;  tx b1 -70.0
    via 3 -71.0 32.5;                 tx t1 -71.0
    via 3 -70.0 35.0;                 tx b2 -70.0
    via 3 -71.0 100.0;                tx t2 -71.0
    via 3 -70.0 102.5;                tx b3 -70.0
    via 3 -71.0 167.5;                tx t3 -71.0

    # tracks into the trunks
    #        track  trunk x
    foreach {t      x} {
             ch0    -36.5
             ns0    -35.0
             ch1    -36.5
             cg1    -33.5
             vd1    -39.0
             ch2    -36.5
             cg2    -33.5
             vd2    -39.0
             cg3    -33.5
             vd3    -39.0
    } { tx $t $x; via 3 $x [lindex $::T($t) 1] }

    # driver rails and stack gates
    tx t1  -31.5;  jog -31.5 32.5  29.4
    tx sg1 -30.5;  jog -30.5 35.8  22.6
    tx t2  -31.5;  jog -31.5 100.0 96.9
    tx sg2 -30.5;  jog -30.5 103.3 90.1

    # t2 to the charge driver of the other half
    tx t2 -1.0;  jog -1.0 100.0 $yc;  jog 31.5 $yc 155.4
    hw metal3 $yc -1.0 31.5;  hw metal3 155.4 31.5 29.0

    # t3 to the other rectifier's gate, and out
    tx t3 -3.0;  jog -3.0 167.5 $gto;  tx t3x 3.0
    tx out 0.0;  via 3 0.0 168.3
    tracks

    # driver ports into the trunks
    #        port y  trunk x
    foreach {y       x} {
             14.0    -42.0
             19.4    -42.0
             21.8    -35.0
             28.2    -39.0
             81.5    -42.0
             86.9    -39.0
             89.3    -35.0
             95.7    -39.0
             140.0   -42.0
             145.4   -39.0
             147.8   -36.5
             148.6   -33.5
             154.2   -39.0
    } { hw metal3 $y $x -29.0; via 3 $x $y }
    hw metal3 29.4 -31.5 -29.0
    hw metal3 22.6 -30.5 -29.0
    hw metal3 96.9 -31.5 -29.0
    hw metal3 90.1 -30.5 -29.0

    # trunks
    foreach {net x w y0 y1} $::TRUNKS { vw metal4 $x $y0 $y1 $w }

    # bucket node labels
    #        net  x       y
    foreach {net  x       y} {
             b1   -69.5   -32.5
             b2   -69.5   35.0
             b3   -69.5   102.5
             t1   -72.5   32.5
             t2   -72.5   100.0
             t3   -72.5   167.5
    } { lab ${net}_$h metal4 $x $y }
    set ::M 1
}

#----------------------------------------------------------------------
# half a on the left, half b mirrored on the right
#----------------------------------------------------------------------
#     half  mirror  rect gate track  other's  t2 crossing
half  a     1       170.7            169.9    158.5
half  b     -1      169.9            170.7    157.5
lab well_a metal1 -22 162.0
lab well_b metal1 22 162.0

#----------------------------------------------------------------------
# phase generator, flipped so that charge_a leaves on the left
#----------------------------------------------------------------------
set M -1
cell phasegen xphase -20.75 -30.0
set M 1
#   net        y       x0      x1     vias at x0 x1
foreach {net y x0 x1 v0 v1} {
    charge_a   -14.0   -21.75  -36.5  1  1
    charge_b   -14.0   18.25   36.5   1  1
    nstack_a   7.6     2.75    -35.0  1  1
    nstack_b   -41.6   -2.75   35.0   1  1
    vdd        -17.55  20.75   39.0   0  1
    vss        -30.0   21.55   42.0   0  1
    vss        -45.0   -42.0   42.0   1  1
    vdd        -44.0   -39.0   39.0   1  1
    ck         -24.4   22.25   26.0   0  0
} {
    hw metal3 $y $x0 $x1
    if {$v0} { via 3 $x0 $y };  if {$v1} { via 3 $x1 $y }
}
vw metal4 0.0 168.3 175.5 0.6

#----------------------------------------------------------------------
# ports
#----------------------------------------------------------------------
pin vss metal4 -42.0 -45.0
pin vdd metal4 -39.0 -44.0
pin ck  metal3 26.0  -24.4
pin out metal4 0.0   175.0
check pump_module
save pump_module
cellname delete (UNNAMED)
writeall force
gds write pump_module.gds
cd ../..
if {![info exists keep_open]} { quit -noprompt }
