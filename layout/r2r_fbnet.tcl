# ---------------------------------------------------------------------------
# r2r_fbnet.tcl  gain strings, switches and select drivers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

cellname create r2r_fbnet
load r2r_fbnet
select top cell
edit

# ---------------------------------------------------------------- floorplan
# The resistor columns stand on the band of switches and drivers. The band
# holds, from the south edge up, the gain-1 T, a pmos row on the vdd rail,
# a routing channel and an nmos row on the vss rail, which the columns'
# rings share.

set band    22.6
set rail    5.19
set colw    16.17
set rpitch  3.33
set padoff  6.1725

# ---------------------------------------------------------------- device helpers

proc height {model w} {
    expr {$w + ([string match pfet* $model] ? 2.19 : 2.1)}
}

proc prow {name model x w l nf args} {
    global rail
    fet $name $model $x $rail $w $l $nf {*}$args
}

proc nrow {name model x w l nf args} {
    global band
    fet $name $model $x [expr {$band - [height $model $w]}] $w $l $nf {*}$args
}

proc xc {name} { global cx; return $cx($name) }
proc yrel {name dy} { global cy; expr {$cy($name) + $dy} }

proc finger {name j} {
    global cx pitch fingers
    expr {$cx($name) + ($j + 0.5 - $fingers($name) / 2.0) * $pitch($name)}
}

proc strips {name indices} {
    set xs {}
    foreach i $indices { lappend xs [sx $name $i] }
    return $xs
}

# Metal1 over the gate pads of one side, stretched to the listed x. At
# l = 0.15 the pads of two or more fingers alternate, odd fingers on top.
proc gates {name side args} {
    global fingers pitch
    set xs $args
    for {set j 0} {$j < $fingers($name)} {incr j} {
        if {$fingers($name) > 1 && $pitch($name) < 0.6 && ($j % 2 == 1) != ($side == 1)} continue
        lappend xs [finger $name $j]
    }
    set y [gy $name $side]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.115}]
}

proc gatelift {name x side} {
    set y [expr {[gy $name $side] + 0.05 * $side}]
    viastack $x $y 1 4
    return $y
}

proc tiering {name i side} {
    global cy
    set x [sx $name $i]
    set r [ring $name $side]
    rect m1 [expr {min($x, $r) - 0.115}] [expr {$cy($name) - 0.25}] \
            [expr {max($x, $r) + 0.115}] [expr {$cy($name) + 0.25}]
}

# ---------------------------------------------------------------- wiring helpers

# metal2 bar at y with via1 on the listed x, stretched to the extra x
proc bar {y xs args} {
    set all [concat $xs $args]
    hrun m2 $y [expr {[tcl::mathfunc::min {*}$all] - 0.19}] [expr {[tcl::mathfunc::max {*}$all] + 0.19}]
    foreach x $xs { cut 1 $x $y }
}

proc thickbar {y xs} {
    hrun m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] 0.25
    foreach x $xs { cut 1 $x $y }
}

# metal2 to metal4; the metal3 between the cuts is grown to the area rule
proc up {x y} {
    cut 2 $x $y
    cut 3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
}

proc riser {x y1 y2} { vrun m4 $x $y1 $y2 }

# One-finger switch: strip 0 leaves on metal2 to x0 and strip 1 to x1,
# d above and below the centre, each up to metal4.
proc ends {name x0 x1 d} {
    global cy
    set y0 [expr {$cy($name) + $d}]
    set y1 [expr {$cy($name) - $d}]
    bar $y0 [list [sx $name 0]] $x0
    bar $y1 [list [sx $name 1]] $x1
    up $x0 $y0
    up $x1 $y1
}

# Channel tracks, metal2 low and metal3 high. Every vertical in the band is
# metal4, so a pmos gate rises to a low track and an nmos gate drops to a
# high one, and the two can share an x.
array set track {
    L1 {m2 10.75}  L2 {m2 11.35}  L3 {m2 11.95}  L4 {m2 12.55}
    H1 {m3 13.35}  H2 {m3 14.15}  H3 {m3 14.95}
}

proc trackY {name} { global track; lindex $track($name) 1 }

proc run {name x1 x2} {
    global track
    lassign $track($name) layer y
    hrun $layer $y $x1 $x2
}

proc land {name x} {
    global track
    lassign $track($name) layer y
    cut 3 $x $y
    if {$layer eq "m2"} {
        cut 2 $x $y
        square m3 $x $y 0.25
    }
}

# a metal1 gate line crossing the channel
proc gateland {name x} {
    global track
    lassign $track($name) layer y
    viastack $x $y 1 [expr {$layer eq "m2" ? 2 : 3}]
}

proc nswitch {name x0 x1 d xg line} {
    ends $name $x0 $x1 $d
    gates $name 1
    gates $name -1 $xg
    set y [gatelift $name $xg -1]
    riser $xg [trackY $line] $y
    land $line $xg
}

proc pswitch {name x0 x1 d xg line} {
    ends $name $x0 $x1 $d
    gates $name -1
    gates $name 1 $xg
    set y [gatelift $name $xg 1]
    riser $xg $y [trackY $line]
    land $line $xg
}

# p over n driver slot: gate line on metal1, output riser over the drains
proc slot {name} {
    global cy
    set p ${name}_p
    set n ${name}_n
    vrun m1 [xc $p] [gy $p 1] [gy $n -1] 0.115
    gates $p -1
    gates $n 1
    tiering $p 0 -2
    tiering $n 0 -2
    set x [sx $p 1]
    viastack $x $cy($p) 1 4
    viastack $x $cy($n) 1 4
    riser $x $cy($p) $cy($n)
    return $x
}

# ---------------------------------------------------------------- strings
# Five columns of 18 segments of 2.85 by 10.35 um lie on their side,
# segment 0 at the bottom and 17 on top, both dummies. Unit p of a column
# is the segment pair 9 - p and 8 + p, mirrored about the centre row. Pairs
# cross on the east ends over nested metal2 tracks, and unit ends are
# joined, tapped and jumped on the west ends. The feedback column F stands
# between the sense columns S0 S1 and S2 S3. The sense string has units 17
# to 24 in S0 and 25 to 32 in S3, and units 1 to 8 and 9 to 16 four each in
# S1 and S2, so both strings and every tap share one centroid.

proc colx {j} { global colw; expr {$j * $colw} }
proc segy {i} { global band rpitch; expr {$band + 0.59 + ($i + 0.5) * $rpitch} }
proc westpad {j} { global colw padoff; expr {$j * $colw + $colw / 2.0 - $padoff} }
proc eastpad {j} { global colw padoff; expr {$j * $colw + $colw / 2.0 + $padoff} }

proc crossings {j} {
    set xe [eastpad $j]
    for {set p 1} {$p <= 8} {incr p} {
        set xt [expr {[colx $j] + 13.43 - 0.6 * $p}]
        foreach i [list [expr {9 - $p}] [expr {8 + $p}]] {
            cut 1 $xe [segy $i]
            hrun m2 [segy $i] $xe $xt
        }
        vrun m2 $xt [segy [expr {9 - $p}]] [segy [expr {8 + $p}]]
    }
}

proc tie {j a b} {
    set x [westpad $j]
    rect m1 [expr {$x - 1.0}] [segy $a] [expr {$x + 1.0}] [segy $b]
}

proc dummies {name j} {
    foreach x [list [westpad $j] [eastpad $j]] {
        rect m1 [expr {$x - 1.0}] [ring $name -1] [expr {$x + 1.0}] [segy 0]
        rect m1 [expr {$x - 1.0}] [segy 17] [expr {$x + 1.0}] [ring $name 1]
    }
}

# Jump from segment a of column j1 to segment b of column j2. The lane runs
# on metal3 dy off segment a and drops onto the east half of the far pad.
proc jump {j1 a j2 b dy} {
    set x1 [expr {[westpad $j1] - 0.5}]
    set x2 [expr {[westpad $j2] + 0.5}]
    set y [expr {[segy $a] + $dy}]
    viastack $x1 $y 1 3
    hrun m3 $y $x1 $x2
    if {$a == $b} {
        viastack $x2 $y 1 3
    } else {
        cut 2 $x2 $y
        vrun m2 $x2 $y [segy $b]
        cut 1 $x2 [segy $b]
    }
}

set joins {{15 16} {2 3} {13 14} {11 12} {6 7} {9 10}}
foreach name {S0 S1 F S2 S3} j {0 1 2 3 4} {
    place $name sky130_fd_pr__res_high_po_2p85 [colx $j] $band 1 l 10.35 nx 18 viagl 100 viagr 100
    crossings $j
    dummies $name $j
    foreach pair $joins { tie $j {*}$pair }
    if {$name ne "S1"} { tie $j 4 5 }
}

# sense_4, sense_12, sense_half, sense_24 and out
jump 1 4 3 1 0
jump 3 8 1 5 -0.8
jump 1 8 0 1 -0.8
jump 0 8 4 1 0
jump 4 8 2 8 0.8

# ---------------------------------------------------------------- band placement
# Each call gives the cell's lower-left x, then w (one finger), l and nf.
# Ring sides that meet a second via side get contacts on half their length,
# which keeps the corners clear.

# gain-1 T, vinn half on the west
fet    fb1_pi pfet_01v8_lvt 16.07 [expr {$rail - 5.19}] 3 0.35 40 viagt 100
fet    fb1_p  pfet_01v8_lvt 43.34 [expr {$rail - 5.19}] 3 0.35 56 viagt 100

# sel1 and sel2 drivers and the foot NAND
foreach {name x} {inv1 0.3 buf1 2.41 inv2 4.52 buf2 6.63} {
    prow ${name}_p pfet_01v8 $x 1.3  0.15 1 viagl 50 viagb 100
    nrow ${name}_n nfet_01v8 $x 0.65 0.15 1 viagl 50 viagt 100
}
prow foot_p1 pfet_01v8     8.74  2.6  0.15 1 viagl 50 viagb 100
prow foot_p2 pfet_01v8     10.85 2.6  0.15 1 viagl 50 viagb 100
nrow foot_n1 nfet_01v8     8.74  2.6  0.15 1 viagt 100
nrow foot_n2 nfet_01v8     10.85 2.6  0.15 1 viagt 100 viagr 50

# under S1
nrow sn_foot nfet_01v8     16.4  5    0.15 2 viagl 50 viagt 100
nrow sn2_n   nfet_01v8_lvt 19.9  4    0.15 1 viagt 100
prow sn2_p   pfet_01v8_lvt 18.5  2    0.35 4 viagb 100

# under F, the feedback foot turned
place fb_foot sky130_fd_pr__nfet_01v8 22.45 [expr {$band - 6.47}] 1 w 10 l 0.15 nf 10 viagl 100
nrow fb4_n   nfet_01v8     34.85 4    0.15 1 viagt 100
prow fb4_p   pfet_01v8     34.85 1    0.15 1 viagb 100
nrow fb2_n   nfet_01v8_lvt 37.25 2    0.15 6 viagt 100
prow fb2_p   pfet_01v8_lvt 36.96 3    0.35 8 viagb 100

# under S2
nrow fb1_n   nfet_01v8_lvt 41.9  2    0.15 7 viagt 100
nrow fb1_sh  nfet_01v8     47.2  1    0.15 1 viagt 100 viagr 50
nrow sn4_n   nfet_01v8     49.6  1    0.15 1 viagt 100
prow sn4_p   pfet_01v8     49.6  1    0.15 1 viagb 100
nrow sn1_n   nfet_01v8_lvt 52.8  2    0.15 1 viagt 100
prow sn1_p   pfet_01v8_lvt 51.71 3    0.35 4 viagb 100

# sel0 driver
prow inv0_p  pfet_01v8     55.94 2    0.15 4 viagb 100
nrow inv0_n  nfet_01v8     56.5  2    0.15 2 viagt 100
prow buf0_p  pfet_01v8     59.53 1.3  0.15 1 viagl 50 viagb 100
nrow buf0_n  nfet_01v8     59.53 0.65 0.15 1 viagl 50 viagt 100

# ---------------------------------------------------------------- rails

hrun m1 $rail 0 [expr {5 * $colw}] 0.38
hrun m1 $band 0 [expr {5 * $colw}] 0.38

# ---------------------------------------------------------------- drivers

foreach name {inv1 buf1 inv2 buf2 buf0} { set drain($name) [slot $name] }
gateland L2 [xc inv1_p]
land L1 $drain(inv1)
gateland L1 [xc buf1_p]
land H1 $drain(buf1)
gateland H2 [xc inv2_p]
land L2 $drain(inv2)
gateland L2 [xc buf2_p]
land H2 $drain(buf2)

# foot NAND
foreach {p n line} {foot_p1 foot_n1 L1 foot_p2 foot_n2 L2} {
    vrun m1 [xc $p] [gy $p 1] [gy $n -1] 0.115
    gates $p -1
    gates $n 1
    gateland $line [xc $p]
    tiering $p 0 -2
    viastack [sx $p 1] $cy($p) 1 4
    riser [sx $p 1] $cy($p) [trackY H3]
    land H3 [sx $p 1]
}
rect m1 [sx foot_n1 1] [yrel foot_n1 -0.25] [sx foot_n2 0] [yrel foot_n1 0.25]
tiering foot_n2 1 2
set x_nfoot 9.0
bar [yrel foot_n1 0.8] [list [sx foot_n1 0]] $x_nfoot
up $x_nfoot [yrel foot_n1 0.8]
riser $x_nfoot [trackY H3] [yrel foot_n1 0.8]
land H3 $x_nfoot

# sel0 inverter: both gate rows of each device run west to one riser, and
# the sources reach the rings on metal2
set x_g0 57.015
set x_o0 58.215
foreach name {inv0_p inv0_n} {
    gates $name 1 $x_g0
    gates $name -1 $x_g0
}
set ylo [gatelift inv0_p $x_g0 -1]
gatelift inv0_p $x_g0 1
gatelift inv0_n $x_g0 -1
set yhi [gatelift inv0_n $x_g0 1]
riser $x_g0 $ylo $yhi
land L3 $x_g0
bar [yrel inv0_p -0.5] [strips inv0_p {0 2 4}]
vrun m2 [sx inv0_p 4] [ring inv0_p -1] [yrel inv0_p -0.5]
cut 1 [sx inv0_p 4] [ring inv0_p -1]
bar [yrel inv0_p 0.5] [strips inv0_p {1 3}]
up $x_o0 [yrel inv0_p 0.5]
bar [yrel inv0_n 0.5] [strips inv0_n {0 2}]
vrun m2 [sx inv0_n 2] [yrel inv0_n 0.5] [ring inv0_n 1]
cut 1 [sx inv0_n 2] [ring inv0_n 1]
bar [yrel inv0_n -0.5] [list [sx inv0_n 1]] $x_o0
up $x_o0 [yrel inv0_n -0.5]
riser $x_o0 [yrel inv0_p 0.5] [yrel inv0_n -0.5]
land L1 $x_o0
gateland L1 [xc buf0_p]
land H1 $drain(buf0)

# ---------------------------------------------------------------- gain-1 T
# fb1_mid takes the upper bar of both cells, vinn and out the lower bar.

set y_mid [yrel fb1_p 0.8]
set y_low [yrel fb1_p -0.8]
foreach {name count} {fb1_pi 40 fb1_p 56} {
    set even($name) {}
    set odd($name) {}
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2} { lappend odd($name) $i } else { lappend even($name) $i }
    }
}
thickbar $y_mid [concat [strips fb1_pi $even(fb1_pi)] [strips fb1_p $odd(fb1_p)]]
thickbar $y_low [strips fb1_pi $odd(fb1_pi)]
thickbar $y_low [strips fb1_p $even(fb1_p)]
foreach side {1 -1} {
    rect m1 [expr {[finger fb1_pi 0] - 0.2}] [expr {[gy fb1_pi $side] - 0.115}] \
            [expr {[finger fb1_p 55] + 0.2}] [expr {[gy fb1_p $side] + 0.115}]
}

# straps and ports
set x_vinn_port 40.0
set x_out_port  46.0
hrun m3 $y_low 17.3 41.9 0.3
hrun m3 $y_low 44.0 80.2 0.3
foreach x {18.0 24.0 30.0 36.0 41.6 44.3 50.0 56.0 62.0 68.0 74.0 80.0} { cut 2 $x $y_low }
foreach x [list $x_vinn_port $x_out_port] { vrun m3 $x 0 $y_low 0.5 }

# ---------------------------------------------------------------- switches
# One-finger switches take strip 0 to a riser 1.2 um west of the centre and
# strip 1 to one 1.2 um east, the nmos gate 0.4 um west and the pmos gate
# 0.4 um east.

# sense foot
set x_sfg 17.955
bar [yrel sn_foot 1.5] [strips sn_foot {0 2}] [ring sn_foot -2]
cut 1 [ring sn_foot -2] [yrel sn_foot 1.5]
bar [yrel sn_foot -1.0] [strips sn_foot {1}] 17.2
up 17.2 [yrel sn_foot -1.0]
gates sn_foot 1 $x_sfg
gates sn_foot -1 $x_sfg
gatelift sn_foot $x_sfg -1
riser $x_sfg [trackY H3] [gatelift sn_foot $x_sfg 1]
land H3 $x_sfg

# gain-2 sense switch
nswitch sn2_n 19.755 22.155 1.0 20.555 H1
bar [yrel sn2_p 0.5] [strips sn2_p {0 2 4}] 22.155
bar [yrel sn2_p -0.5] [strips sn2_p {1 3}] 19.755
up 22.155 [yrel sn2_p 0.5]
up 19.755 [yrel sn2_p -0.5]
gates sn2_p -1
gates sn2_p 1
riser 20.555 [gatelift sn2_p 20.555 1] [trackY L1]
land L1 20.555
riser 19.755 [yrel sn2_p -0.5] [yrel sn2_n 1.0]
land L4 19.755

# feedback foot: turned, so its strips run east-west, odd rows on vss
set x_ffv [expr {$cx(fb_foot) - 3.0}]
set x_fff 32.0
for {set m -5} {$m <= 5} {incr m} {
    cut 1 [expr {$m % 2 ? $x_ffv : $x_fff}] [yrel fb_foot [expr {$m * 0.48}]]
}
vrun m2 $x_ffv [yrel fb_foot -2.4] [ring fb_foot 1] 0.19
cut 1 $x_ffv [ring fb_foot 1]
vrun m2 $x_fff [yrel fb_foot -1.92] [yrel fb_foot 1.92] 0.19
up $x_fff $cy(fb_foot)
foreach side {-1 1} {
    set x [expr {$cx(fb_foot) + $side * 5.275}]
    vrun m1 $x [yrel fb_foot -2.305] [yrel fb_foot 2.305] 0.115
    set x [expr {$x + $side * 0.05}]
    viastack $x [yrel fb_foot -2.0] 1 4
    riser $x [trackY H3] [yrel fb_foot -2.0]
    land H3 $x
}

# gain-4 feedback switch
nswitch fb4_n 34.705 37.105 1.0 35.505 H2
pswitch fb4_p 34.705 37.105 0.3 36.305 L2
riser 34.705 $y_low [yrel fb4_n 1.0]
up 34.705 $y_low

# gain-2 feedback switch
bar [yrel fb2_n 0.5] [strips fb2_n {0 2 4 6}] 38.3
bar [yrel fb2_n -0.5] [strips fb2_n {1 3 5}] 41.85
bar [yrel fb2_p 0.8] [strips fb2_p {0 2 4 6 8}]
bar [yrel fb2_p -0.8] [strips fb2_p {1 3 5 7}] 41.85
up 38.3 [yrel fb2_n 0.5]
up 38.3 [yrel fb2_p 0.8]
gates fb2_n 1 39.5
gates fb2_n -1 39.5
gatelift fb2_n 39.5 -1
riser 39.5 [trackY H1] [gatelift fb2_n 39.5 1]
land H1 39.5
gates fb2_p -1
gates fb2_p 1
riser 39.5 [gatelift fb2_p 39.5 1] [trackY L1]
land L1 39.5

# gain-1 nmos, its vinn bar joined to the gain-2 one
bar [yrel fb1_n -0.5] [strips fb1_n {0 2 4 6}] 41.85
bar [yrel fb1_n 0.5] [strips fb1_n {1 3 5 7}] 46.3
foreach y [list [yrel fb1_n -0.5] [yrel fb2_p -0.8] $y_low] { up 41.85 $y }
riser 41.85 $y_low [yrel fb1_n -0.5]
up 46.3 [yrel fb1_n 0.5]
up 46.3 $y_low
riser 46.3 $y_low [yrel fb1_n 0.5]
gates fb1_n 1 44.4
gates fb1_n -1 44.4
gatelift fb1_n 44.4 -1
riser 44.4 [trackY H1] [gatelift fb1_n 44.4 1]
land H1 44.4

# T shunt; its gate riser carries on down to the gate row of the T
bar [yrel fb1_sh 0.3] [list [sx fb1_sh 0]] 47.055
up 47.055 [yrel fb1_sh 0.3]
up 47.055 $y_mid
riser 47.055 $y_mid [yrel fb1_sh 0.3]
tiering fb1_sh 1 2
gates fb1_sh 1
gates fb1_sh -1 47.855
set y_gate [expr {[gy fb1_p 1] + 0.05}]
viastack 47.855 $y_gate 1 4
riser 47.855 $y_gate [gatelift fb1_sh 47.855 -1]
land L1 47.855

# gain-4 sense switch
nswitch sn4_n 49.455 51.855 0.3 50.255 H2
pswitch sn4_p 49.455 51.855 0.3 51.055 L2
riser 49.455 [yrel sn4_p 0.3] [yrel sn4_n 0.3]
land L4 49.455

# gain-1 sense switch
nswitch sn1_n 52.655 55.055 0.5 53.455 H1
bar [yrel sn1_p 0.8] [strips sn1_p {0 2 4}] 55.055
bar [yrel sn1_p -0.8] [strips sn1_p {1 3}] 52.655
up 55.055 [yrel sn1_p 0.8]
up 52.655 [yrel sn1_p -0.8]
gates sn1_p -1
gates sn1_p 1 54.255
riser 54.255 [gatelift sn1_p 54.255 1] [trackY L1]
land L1 54.255
riser 52.655 [yrel sn1_p -0.8] [yrel sn1_n 0.5]
land L4 52.655

# ---------------------------------------------------------------- tracks
# The west ends at 0 are the sel ports.

run L2 0 [xc inv1_p]
run L1 $drain(inv1) 39.5
run H1 $drain(buf1) 39.5
run H2 0 [xc inv2_p]
run L2 $drain(inv2) 51.055
run H2 $drain(buf2) 50.255
run H3 $x_nfoot 33.775
run L3 0 $x_g0
run L4 15.0 52.655
run L1 47.855 [xc buf0_p]
run H1 44.4 $drain(buf0)

# vsense to the south edge
land L4 15.0
riser 15.0 0 [trackY L4]

# ---------------------------------------------------------------- taps
# A tap is a stack on its west pad, a metal4 jog and a riser into the band.
# Higher taps of a column jog further east, so that no riser crosses the
# jog of a lower one.

proc tap {x y xr ybottom} {
    viastack $x $y 1 4
    set reach [expr {$xr > $x ? 0.21 : -0.21}]
    hrun m4 $y $x [expr {$xr + $reach}] 0.21
    riser $xr $ybottom [expr {$y + 0.21}]
}

tap 17.2  [segy 1] 17.2 [yrel sn_foot -1.0]
tap 18.8  [expr {[segy 8] + 0.8}] 22.155 [yrel sn2_p 0.5]
tap 33.75 [segy 1] $x_fff $cy(fb_foot)
tap 33.75 [segy 3] 37.105 [yrel fb4_p -0.3]
tap 33.75 [segy 5] 38.3 [yrel fb2_p 0.8]
tap 51.2  [segy 5] 51.855 [yrel sn4_p -0.3]

# out, from the S3 to F lane down through sn1 to the T
cut 3 55.055 [expr {[segy 8] + 0.8}]
riser 55.055 $y_low [expr {[segy 8] + 0.8}]
up 55.055 $y_low

# ---------------------------------------------------------------- ports

pin vdd    m1 0.3 $rail
pin vss    m1 0.3 $band
pin sel1   m2 0.3 [trackY L2]
pin sel0   m2 0.3 [trackY L3]
pin sel2   m3 0.3 [trackY H2]
pin vinn   m3 $x_vinn_port 0.3
pin out    m3 $x_out_port 0.3
pin vsense m4 15.0 0.3

# ---------------------------------------------------------------- output

select top cell
writeall force
gds write r2r_fbnet
quit -noprompt
