# ---------------------------------------------------------------------------
# r2r_gmloop.tcl  gm feedback loop drawn from the kit generators
# ---------------------------------------------------------------------------

cellname create r2r_gmloop
load r2r_gmloop
select top cell
edit

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- wiring helpers

# m2 bar at y with via1 on every listed strip, stretched to x1 and x2 if given
proc m2bar {y xs args} {
    set all [concat $xs $args]
    hrun m2 $y [expr {[tcl::mathfunc::min {*}$all] - 0.19}] [expr {[tcl::mathfunc::max {*}$all] + 0.19}]
    foreach x $xs { cut 1 $x $y }
}

# m3 spine from a terminal at y1 (on layer low) to an m4 bus at y2
proc spine {x y1 low y2} {
    viastack $x $y1 $low 3
    vrun m3 $x $y1 $y2
    cut 3 $x $y2
}

proc bus {y x1 x2} { hrun m4 $y $x1 $x2 0.21 }

# ---------------------------------------------------------------- device helpers
# Resistors are turned a quarter clockwise, so unit 0 lies on top and the
# local top end on the right.

# resistor array, turned (1) or upright (0)
proc resistor {name x y turn l nx args} {
    global length units
    place $name sky130_fd_pr__res_high_po_1p41 $x $y $turn l $l nx $nx {*}$args
    set length($name) $l
    set units($name) $nx
}

proc res {name x y l nx args} { resistor $name $x $y 1 $l $nx {*}$args }

proc strips {name indices} {
    set xs {}
    foreach i $indices { lappend xs [sx $name $i] }
    return $xs
}

proc xc {name} { global cx; return $cx($name) }
proc yc {name} { global cy; return $cy($name) }

proc yrel {name dy} { global cy; expr {$cy($name) + $dy} }

proc gatebar {first last {side 1}} {
    global fingers
    hrun m1 [gy $first $side] [expr {[sx $first 0] + 0.165}] [expr {[sx $last $fingers($last)] - 0.165}] 0.115
}

# via stack onto a gate row, set off from the diffusion
proc gatetap {name x high {side 1}} {
    set y [expr {[gy $name $side] + 0.05 * $side}]
    viastack $x $y 1 $high
    return $y
}

# gate row to an m4 bus
proc gatespine {name x ybus {side 1}} {
    set y [gatetap $name $x 3 $side]
    vrun m3 $x $y $ybus
    cut 3 $x $ybus
}

# resistor unit k: y of its axis, x of its left and right contacts
proc ry {name k} {
    global cy units
    expr {$cy($name) - ($k - ($units($name) - 1) / 2.0) * 1.89}
}

proc rx {name side} {
    global cx length
    expr {$cx($name) + $side * ($length($name) / 2.0 + 0.9975)}
}

# upright resistor: unit k's axis, and its contacts (side -1 bottom, 1 top)
proc vres {name x y l nx args} { resistor $name $x $y 0 $l $nx {*}$args }

proc vrx {name k} {
    global cx units
    expr {$cx($name) + ($k - ($units($name) - 1) / 2.0) * 1.89}
}

proc vry {name side} {
    global cy length
    expr {$cy($name) + $side * ($length($name) / 2.0 + 0.9975)}
}

# m1 joining the contacts of units k1 and k2 on one side
proc rjoin {name side k1 k2} {
    set x [rx $name $side]
    rect m1 [expr {$x - 1.05}] [ry $name $k2] [expr {$x + 1.05}] [ry $name $k1]
}

# shorted dummy: both contacts tied to the ring line beside it
proc rdummy {name k ringy} {
    foreach side {-1 1} {
        set x [rx $name $side]
        rect m1 [expr {$x - 1.05}] [ry $name $k] [expr {$x + 1.05}] $ringy
    }
}

# ---------------------------------------------------------------- placement
# Each call gives a name, the cell's lower-left corner, then w (one finger),
# l and nf, or l and units for resistors. The tail control mirrors take the
# bottom edge, which faces the input block's tails. Devices that share a
# source and gate share one diffusion, with their drains in ABBA order.

# tail control: xq24 and xq25, xq26
fet tail_n       nfet_01v8_lvt 0      0    8    4   16 viagl 100 viagr 100
fet tail_p       pfet_01v8_lvt 72.28  0    8    4   16 viagl 100 viagr 100

# xr22 as three units in series between dummies, then the p tail switch
# stacked at the right edge: xq27, xq28, xq29 and the floor xq23
res drop                       142.8  0    28.335 5    viagl 100 viagr 100
fet sw_ref       nfet_01v8_lvt 180.0  0    3.5  0.35 8 viagl 100 viagr 100
fet sw_sense     nfet_01v8_lvt 180.0  5.07 3.5  0.35 8 viagl 100 viagr 100
fet keeper       nfet_01v8_lvt 180.0  10.94 1   4   1
fet floor        pfet_01v8_lvt 180.0  14.34 0.88 2  1  viagr 100

# dV chains: xq2 and xq6, xq1 and xq5, the twelve-unit array, xrc, clamps
fet chain_sink   nfet_01v8     0      13.0 8    8   8  viagl 100 viagr 100
fet chain_source pfet_01v8_lvt 0      25.6 16   8   8  viagl 100 viagr 100
res chain                      69.5   13.0 37   12     viagl 100 viagr 100
res centre                     114.0  14.2 43   1      viagr 100
fet clamp_lo     nfet_01v8     164.5  14.2 0.42 1   1  viagb 100
fet clamp_hi     pfet_01v8     169.0  13.75 2.5 1   4  viagl 100 viagr 100
res rref                       113.25 19.0 68   4      viagl 100 viagr 100

# T2 as ABBA (A xq7, B xq8) and its sinks beside it (A xq9, B xq10)
for {set k 0} {$k < 4} {incr k} {
    fet t2_$k nfet_01v8_lvt [expr {113.25 + 7.46 * $k}] 29.0 5 0.5 8 viagb 100
}
for {set k 0} {$k < 4} {incr k} {
    fet sink_$k nfet_01v8 [expr {145.5 + 3.43 * $k}] 29.5 4 2 1 viagb 100
}

# bottom fold: xq15 and xq16, cascodes as ABBA (A xq17, B xq18), xq19a/b
fet mirror_n     nfet_01v8_lvt 116.76 37.5 4    4   16 viagb 100
for {set k 0} {$k < 4} {incr k} {
    fet cascn_$k nfet_01v8_lvt [expr {104.6 + 2.72 * $k}] 37.5 5 0.5 2 viagb 100
}
fet float_n      nfet_01v8_lvt 96.0   38.0 2.8  0.5 4  viagb 100

# xq20a/b sit in a well of their own on rtl, like the steering pair on xs
fet float_p      pfet_01v8_lvt 90.0   37.3 5.6  0.5 4  viagl 100 viagr 100

# top fold: cascodes as ABBAABBA (A xq13, B xq14), four rows of xq11 and xq12
for {set k 0} {$k < 8} {incr k} {
    fet cascp_$k pfet_01v8_lvt [expr {76.3 + 13.78 * $k}] 46.57 5 0.5 16 viagt 100
}
for {set r 0} {$r < 4} {incr r} {
    fet mirror_p_$r pfet_01v8_lvt 78.21 [expr {54.03 + 9.66 * $r}] 8 3 32 viagl 100 viagr 100 viagb 100
}

# integrator: the generator stops at 30 um, so four 29.5 um squares
place cint sky130_fd_pr__cap_mim_m3_1 0 45.0 0 w 29.5 l 29.5 nx 2 ny 2

# V-to-I steering pair in one column left of the mirror rows, bottom to top
# D B A B B A B D (A xq22a, B xq22b, D dummies on xs), with xq33 above it
set pair_kind {d b a b b a b d}
for {set k 0} {$k < 8} {incr k} {
    fet pair_$k pfet_01v8_lvt 63.92 [expr {45.1 + 6.66 * $k}] 5 1 4 viagl 100 viagr 100
}
fet copy_b       pfet_01v8_lvt 63.92  100.2 4   1   8  viagl 100 viagr 100

# beside the column: xq30 and xq32, xr21 between dummies
fet vbias_t      nfet_01v8     72.5   54.2  4   2   1  viagl 100
fet vbias_r      nfet_01v8     72.5   59.77 4   2   1  viagl 100
vres degen                     71.05  66.17 26  3      viagt 100 viagb 100

# tail row above the mirror rows: dummy, half of xq31, xq21, half of xq31,
# dummy. The w = 8 and w = 9 cells keep 0.27 um apart, since their rings
# differ in height.
fet tail_dl      pfet_01v8_lvt 78.21  93.47 8   2   1  viagl 100
fet tail_ref_a   pfet_01v8_lvt 82.44  93.47 8   2   4
fet tail_v       pfet_01v8_lvt 93.54  93.47 9   2   32
fet tail_ref_b   pfet_01v8_lvt 168.76 93.47 8   2   4
fet tail_dr      pfet_01v8_lvt 179.86 93.47 8   2   1  viagr 100

# ---------------------------------------------------------------- m4 buses
# Buses run east-west in m4 over the devices, and m3 spines drop to them.

set y_vss    2.65
set y_vdd    3.895
set y_vbp    7.345
set y_split  5.6
set y_vctlp  7.45
set y_vctlp2 10.5
set y_vt2    13.3
set y_vsense [yc centre]
set y_vctln  9.0
set y_vc     12.0
set y_vb     17.0
set y_t2m    19.0
set y_va     34.0
set y_t2p    36.3
set y_rbl    37.3
set y_vint   44.21
set y_rtl    45.6

bus $y_vss    3.0      178.0
bus $y_vdd    5.0      181.7
bus $y_vbp    178.5    183.0
bus $y_split  55.0     182.6
bus $y_vctlp  60.0     137.0
bus $y_vctlp2 137.0    185.6
bus $y_vctln  64.0     185.2
bus $y_vt2    68.8     183.6
bus $y_vsense [rx centre -1] 184.6
bus $y_vc     72.1125  173.0
bus $y_vb     58.0     110.9075
bus $y_t2m    40.0     132.165
bus $y_va     58.0     110.9075
bus $y_t2p    42.0     139.625
bus $y_rbl    92.4     116.4
bus $y_vint   14.69    110.3
bus $y_rtl    91.0     123.0

# ---------------------------------------------------------------- tail control

set evens16 {0 2 4 6 8 10 12 14 16}
m2bar [yrel tail_n -2.4] [concat [strips tail_n $evens16] [ring tail_n -2] [ring tail_n 2]]
m2bar [yrel tail_n 0]    [strips tail_n {1 7 9 15}]
m2bar [yrel tail_n 2.4]  [strips tail_n {3 5 11 13}]
gatebar tail_n tail_n
viastack 3.0 $y_vss 2 4
vrun m3 3.0 $y_vss [yrel chain_sink -2.4]
spine 64.0 [yrel tail_n 0] 2 $y_vctln
gatetap tail_n 64.0 3
vrun m3 64.0 $y_vctln [gy tail_n]
spine 55.0 $y_vctlp 2 $y_split

m2bar [yrel tail_p -1.2] [concat [strips tail_p $evens16] [ring tail_p -2] [ring tail_p 2]]
m2bar [yrel tail_p 1.2]  [strips tail_p {1 3 5 7 9 11 13 15}]
gatebar tail_p tail_p
viastack 75.0 $y_vdd 2 4
spine 137.0 [yrel tail_p 1.2] 2 $y_vctlp
gatetap tail_p 137.0 3
vrun m3 137.0 $y_vctlp $y_vctlp2
cut 3 137.0 $y_vctlp2

# ---------------------------------------------------------------- dV chains

set evens8 {0 2 4 6 8}
set odds8 {1 3 5 7}
m2bar [yrel chain_sink -2.4] [concat [strips chain_sink $evens8] [ring chain_sink -2] [ring chain_sink 2]]
m2bar [yrel chain_sink 0]    [strips chain_sink {1 7}]
m2bar [yrel chain_sink 2.4]  [strips chain_sink {3 5}]
gatebar chain_sink chain_sink
cut 2 3.0 [yrel chain_sink -2.4]
spine 58.0 [yrel chain_sink 0] 2 $y_vb
spine 40.0 [yrel chain_sink 2.4] 2 $y_t2m

m2bar [yrel chain_source -4] [concat [strips chain_source $evens8] [ring chain_source -2] [ring chain_source 2]]
m2bar [yrel chain_source 0]  [strips chain_source {1 7}]
m2bar [yrel chain_source 4]  [strips chain_source {3 5}]
gatebar chain_source chain_source
cut 3 5.0 $y_vdd
vrun m3 5.0 $y_vdd 46.0
cut 2 5.0 [yrel chain_source -4]
spine 58.0 [yrel chain_source 0] 2 $y_va
spine 42.0 [yrel chain_source 4] 2 $y_t2p

# array units, top to bottom: dummy, xr3 xr4 xr5 xr1 xr6 xr7 xr2 xr8 xr9
# xr10, dummy; the comparator and replica chains share one centroid
set west [rx chain -1]
set east [rx chain 1]
rdummy chain 0 [ring chain 1]
rdummy chain 11 [ring chain -1]
rjoin chain 1 1 2
rjoin chain 1 9 10
rjoin chain -1 2 3
rjoin chain -1 5 6
rjoin chain -1 8 9
foreach {k1 k2} {3 5 6 8} {
    cut 1 [expr {$east - 0.7}] [ry chain $k1]
    cut 1 [expr {$east - 0.7}] [ry chain $k2]
    vrun m2 [expr {$east - 0.7}] [ry chain $k1] [ry chain $k2] 0.19
}
cut 1 [expr {$west + 0.7}] [ry chain 4]
cut 1 [expr {$west + 0.7}] [ry chain 7]
vrun m2 [expr {$west + 0.7}] [ry chain 4] [ry chain 7] 0.19
spine [expr {$east + 0.5}] [ry chain 4] 1 $y_va
spine [expr {$east + 0.5}] [ry chain 7] 1 $y_vb
spine [expr {$west - 0.7}] [ry chain 1] 1 $y_t2p
spine [expr {$west - 0.7}] [ry chain 10] 1 $y_t2m
spine [expr {$west + 0.7}] [ry chain 7] 2 $y_vc
spine 100.0 [ring chain -1] 1 $y_vss

# centre feed and its clamps
spine [rx centre 1] [yc centre] 1 $y_vc
spine [sx clamp_lo 0] [yc clamp_lo] 1 $y_vdd
spine [sx clamp_lo 1] [yc clamp_lo] 1 $y_vc

# xq3's ring to xr22's ring
rect m1 166.1 [expr {[ring drop 1] - 0.1}] 166.43 [expr {[ring clamp_lo -1] + 0.08}]

# xq4: source and well on vc, gate row below
m2bar [yrel clamp_hi 0.6]  [concat [strips clamp_hi {0 2 4}] [ring clamp_hi -2] [ring clamp_hi 2]]
m2bar [yrel clamp_hi -0.6] [strips clamp_hi {1 3}] 177.8
gatebar clamp_hi clamp_hi -1
spine [sx clamp_hi 2] [yrel clamp_hi 0.6] 2 $y_vc

# ---------------------------------------------------------------- xr22 and the p tail switch
# Spines of the switch column, west to east: vss, vbp, vctl_n, vdd, split,
# vt2, vsense, vctl_p.

set x_vss    177.8
set x_vbp    178.7
set x_vctln  179.6
set x_vdd    181.5
set x_split  182.4
set x_vt2    183.4
set x_vsense 184.4
set x_vctlp  185.4

# xr22: vsh leaves the west end for xq33 above the mirror rows
rdummy drop 0 [ring drop 1]
rdummy drop 4 [ring drop -1]
rjoin drop 1 1 2
rjoin drop -1 2 3
viastack [rx drop 1] [ry drop 3] 1 3
vrun m3 [rx drop 1] [ry drop 3] $y_vdd
cut 3 [rx drop 1] $y_vdd
viastack 150.0 [ring drop 1] 1 3

# xq27 and xq28 share the ring between them and the split spine
m2bar [yrel sw_ref -0.8]   [strips sw_ref $evens8] $x_split
m2bar [yrel sw_ref 0.8]    [strips sw_ref $odds8] $x_vctlp
m2bar [yrel sw_sense -0.8] [strips sw_sense $evens8] $x_split
m2bar [yrel sw_sense 0.8]  [strips sw_sense $odds8] $x_vdd

# Both gate rows are barred: at l = 0.35 the generator puts metal on the
# contacts at each end, which alone would be under the minimum area.
foreach side {1 -1} {
    gatebar sw_ref sw_ref $side
    gatebar sw_sense sw_sense $side
}
foreach side {-2 2} {
    vrun m1 [ring sw_ref $side] [ring sw_ref -1] [ring sw_sense 1] 0.115
}
m2bar [yc sw_ref] [list [ring sw_ref -2]] $x_vss
cut 2 $x_vss [yc sw_ref]

# keeper xq29 and floor xq23
m2bar [yc keeper] [list [sx keeper 0]] $x_vss
m2bar [yc keeper] [list [sx keeper 1]] $x_vctlp
gatebar keeper keeper
viastack [xc keeper] [expr {[gy keeper] + 0.05}] 1 2
hrun m2 [expr {[gy keeper] + 0.05}] $x_vctln [xc keeper]

m2bar [yc floor] [list [sx floor 0]] $x_vctln
m2bar [yc floor] [list [sx floor 1] [ring floor 2]] $x_vdd
gatebar floor floor
viastack [xc floor] [expr {[gy floor] + 0.05}] 1 2
hrun m2 [expr {[gy floor] + 0.05}] $x_vbp [xc floor]

# spines
vrun m3 $x_vss $y_vss [yrel clamp_hi -0.6]
foreach y [list [yc sw_ref] [yc keeper] [yrel clamp_hi -0.6]] { cut 2 $x_vss $y }
cut 3 $x_vss $y_vss

vrun m3 $x_vbp $y_vbp [expr {[gy floor] + 0.05}]
cut 2 $x_vbp [expr {[gy floor] + 0.05}]
cut 3 $x_vbp $y_vbp

vrun m3 $x_vctln $y_vctln [yc floor]
cut 2 $x_vctln [expr {[gy keeper] + 0.05}]
cut 2 $x_vctln [yc floor]
cut 3 $x_vctln $y_vctln

vrun m3 $x_vdd $y_vdd [yc floor]
cut 2 $x_vdd [yrel sw_sense 0.8]
cut 2 $x_vdd [yc floor]
cut 3 $x_vdd $y_vdd

vrun m3 $x_split [yrel sw_ref -0.8] [yrel sw_sense -0.8]
cut 2 $x_split [yrel sw_ref -0.8]
cut 2 $x_split [yrel sw_sense -0.8]
cut 3 $x_split $y_split

gatespine sw_ref $x_vt2 $y_vt2
gatespine sw_sense $x_vsense $y_vsense

vrun m3 $x_vctlp [yrel sw_ref 0.8] [yc keeper]
cut 2 $x_vctlp [yrel sw_ref 0.8]
cut 2 $x_vctlp [yc keeper]
cut 3 $x_vctlp $y_vctlp2

# vt2 and vsense taps
cut 1 [expr {$west - 0.7}] 24.4
hrun m2 24.4 68.8 [expr {$west - 0.7}]
spine 68.8 24.4 2 $y_vt2
viastack [rx centre -1] $y_vsense 1 4

# R_ref: dummy, xrrefa, xrrefb, dummy
rdummy rref 0 [ring rref 1]
rdummy rref 3 [ring rref -1]
rjoin rref -1 1 2
rjoin rref 1 1 2

# substrate ties of xrc, R_ref and T2
vrun m3 143.0 $y_vss [ring t2_0 -1]
cut 3 143.0 $y_vss
foreach y [list [ring centre -1] [ring rref -1] [ring t2_0 -1]] { viastack 143.0 $y 1 3 }

# ---------------------------------------------------------------- T2 and sinks

set y_s2p [yrel t2_0 -1.8]
set y_s2m [yrel t2_0 -0.6]
set y_rnb [yrel t2_0 0.6]
set y_rna [yrel t2_0 1.8]
set y_sinks [yrel sink_0 0.6]
m2bar $y_s2p [concat [strips t2_0 $evens8] [strips t2_3 $evens8] [sx sink_0 0] [sx sink_3 0]]
m2bar $y_s2m [concat [strips t2_1 $evens8] [strips t2_2 $evens8] [sx sink_1 0] [sx sink_2 0]] [rx rref 1]
m2bar $y_rnb [concat [strips t2_0 $odds8] [strips t2_3 $odds8]]
m2bar $y_rna [concat [strips t2_1 $odds8] [strips t2_2 $odds8]] 120.0
m2bar $y_sinks [concat [sx sink_0 1] [sx sink_1 1] [sx sink_2 1] [sx sink_3 1]]
foreach k {0 3} { gatebar t2_$k t2_$k }
foreach k {1 2} { gatebar t2_$k t2_$k -1 }
gatebar sink_0 sink_3
hrun m1 [ring t2_0 -1] [ring t2_0 -2] [ring t2_3 2] 0.115
hrun m1 [ring sink_0 -1] [ring sink_0 -2] [ring sink_3 2] 0.115
gatespine t2_0 [xc t2_0] $y_t2p
gatespine t2_3 [xc t2_3] $y_t2p
gatespine t2_1 [xc t2_1] $y_t2m -1
gatespine t2_2 [xc t2_2] $y_t2m -1

# R_ref ends up to the source rails
viastack [rx rref -1] [yc rref] 1 3
vrun m3 [rx rref -1] [yc rref] $y_s2p
cut 2 [rx rref -1] $y_s2p
viastack [rx rref 1] [yc rref] 1 3
vrun m3 [rx rref 1] [yc rref] $y_s2m
cut 2 [rx rref 1] $y_s2m

# ---------------------------------------------------------------- folding

set y_rpa [yrel mirror_n -1.3]
set y_rpb [yrel mirror_n -0.1]
set y_cbl [yrel cascn_0 0.6]
set y_cin [yrel cascn_0 1.8]
m2bar [yrel mirror_n 1.2] [strips mirror_n $evens16]
m2bar $y_rpa [concat [strips mirror_n {1 7 9 15}] [strips cascn_0 {0 2}] [strips cascn_3 {0 2}]]
m2bar $y_rpb [concat [strips mirror_n {3 5 11 13}] [strips cascn_1 {0 2}] [strips cascn_2 {0 2}]]
m2bar $y_cbl [list [sx cascn_0 1] [sx cascn_3 1]] 116.4
m2bar $y_cin [list [sx cascn_1 1] [sx cascn_2 1]]
gatebar cascn_0 cascn_3
hrun m1 [gy mirror_n] 116.21 [expr {[sx mirror_n 16] - 0.165}] 0.115
hrun m1 [ring cascn_0 -1] [ring cascn_0 -2] [ring cascn_3 2] 0.115
rect m1 115.6 [expr {[ring mirror_n -1] - 0.115}] 117.2 [expr {[ring mirror_n -1] + 0.115}]
rect m1 100.3 [expr {[ring cascn_0 -1] - 0.115}] 105.1 [expr {[ring float_n -1] + 0.115}]
vrun m3 150.0 $y_vss [yrel mirror_n 1.2]
cut 3 150.0 $y_vss
viastack 150.0 [ring sink_0 -1] 1 3
cut 2 150.0 $y_sinks
viastack 150.0 [ring mirror_n -1] 1 3
cut 2 150.0 [yrel mirror_n 1.2]

# rbl: bottom mirror gates, xq17 drains, floating source
viastack 116.4 [expr {[gy mirror_n] + 0.05}] 1 3
vrun m3 116.4 $y_rbl [expr {[gy mirror_n] + 0.05}]
cut 2 116.4 $y_cbl
cut 3 116.4 $y_rbl

m2bar [yrel float_n -0.7] [strips float_n {0 2 4}]
m2bar [yrel float_n 0.7]  [strips float_n {1 3}]
gatebar float_n float_n
spine 99.6 [yrel float_n -0.7] 2 $y_rbl
spine 98.2 [yrel float_n 0.7] 2 $y_rtl

m2bar [yrel float_p -1.2] [concat [strips float_p {0 2 4}] [ring float_p -2] [ring float_p 2]]
m2bar [yrel float_p 1.2]  [strips float_p {1 3}]
gatebar float_p float_p
spine 92.4 [yrel float_p 1.2] 2 $y_rbl
spine 91.0 [yrel float_p -1.2] 2 $y_rtl

# ---------------------------------------------------------------- top mirror and cascodes

set odds16 {1 3 5 7 9 11 13 15}
set ca {}; set cb {}; set da {}; set db {}
foreach k {0 3 4 7} {
    lappend ca {*}[strips cascp_$k $evens16]
    lappend da {*}[strips cascp_$k $odds16]
}
foreach k {1 2 5 6} {
    lappend cb {*}[strips cascp_$k $evens16]
    lappend db {*}[strips cascp_$k $odds16]
}
m2bar [yrel cascp_0 -1.8] $ca
m2bar [yrel cascp_0 -0.6] $cb
m2bar [yrel cascp_0 0.6]  $da
m2bar [yrel cascp_0 1.8]  $db
gatebar cascp_0 cascp_7
hrun m1 [ring cascp_0 1] [ring cascp_0 -2] [ring cascp_7 2] 0.115

# top mirror rows: drains in ABBA groups (A xq11, B xq12), mirrored row to row
set evens32 {}
for {set i 0} {$i <= 32} {incr i 2} { lappend evens32 $i }
for {set r 0} {$r < 4} {incr r} {
    set ma {}; set mb {}
    for {set m 0} {$m < 16} {incr m} {
        if {(($m % 4 == 0) || ($m % 4 == 3)) != ($r % 2)} {
            lappend ma [sx mirror_p_$r [expr {2 * $m + 1}]]
        } else {
            lappend mb [sx mirror_p_$r [expr {2 * $m + 1}]]
        }
    }
    m2bar [yrel mirror_p_$r -2.4] [concat [strips mirror_p_$r $evens32] [ring mirror_p_$r -2] [ring mirror_p_$r 2]]
    m2bar [yrel mirror_p_$r 0]   $ma
    m2bar [yrel mirror_p_$r 2.4] $mb
    gatebar mirror_p_$r mirror_p_$r
    cut 2 120.0 [yrel mirror_p_$r 0]
    cut 2 121.0 [yrel mirror_p_$r 2.4]
    gatetap mirror_p_$r 123.0 3
}
set top [ring mirror_p_3 1]
set bottom [ring mirror_p_0 -1]
vrun m1 [ring mirror_p_0 -2] $bottom [ring tail_dl 1] 0.115
vrun m1 [ring mirror_p_0 2] $bottom $top 0.115
hrun m1 $bottom [ring mirror_p_0 -2] [ring mirror_p_0 2] 0.115

# The cascode row and the mirror rows share one well. Their rings are bridged
# in m1 rather than abutted, because unequal ring sides would leave
# overlapping contact cuts.
rect nwell 78.21 53.7 185.16 54.1
foreach x {80.0 105.0 131.0 160.0 183.0} {
    rect m1 $x [expr {[ring cascp_0 1] - 0.115}] [expr {$x + 1.0}] [expr {$bottom + 0.115}]
}

# rna, rnb and rtl spines through the cascodes, the mirror rows and T2
vrun m3 120.0 $y_rna [yrel mirror_p_3 0]
cut 2 120.0 $y_rna
cut 2 120.0 [yrel cascp_0 -1.8]
vrun m3 121.0 $y_rnb [yrel mirror_p_3 2.4]
cut 2 121.0 $y_rnb
cut 2 121.0 [yrel cascp_0 -0.6]
vrun m3 123.0 $y_rtl [expr {[gy mirror_p_3] + 0.05}]
cut 3 123.0 $y_rtl
cut 2 123.0 [yrel cascp_0 0.6]

# vint: cascode drains, xq18 drains, integrator top plate
vrun m3 110.3 $y_cin [yrel cascp_0 1.8]
cut 2 110.3 $y_cin
cut 2 110.3 [yrel cascp_0 1.8]
cut 3 110.3 $y_vint

# ---------------------------------------------------------------- V-to-I
# Vertical m3 lines run along the pair column, one a net. vctl_n and vss
# carry on down to their buses, west of the chain.

set x_pair [xc pair_0]
foreach {net dx} {vctl_n -2.5 vgate -1.5 xsa -0.5 xs 0.5 vrv 1.5 vss 2.5} {
    set px($net) [expr {$x_pair + $dx}]
}

set y_xs   99.0
set y_vbpv 96.9
set y_vsh  104.9
set y_vrv  [yc vbias_r]
set y_xsa  [vry degen -1]
set y_ibias 56.5

# source, drain and gate net of each kind of pair unit, and whether its
# source is tied to the well ring beside it
array set pair_nets {
    a {xsa vctl_n vgate 0}
    b {xs  vss    vrv   1}
    d {xs  xs     xs    1}
}

for {set k 0} {$k < 8} {incr k} {
    set u pair_$k
    set ys [yrel $u -1.2]
    set yd [yrel $u 1.2]
    set sources [strips $u {0 2 4}]
    set drains [strips $u {1 3}]
    gatebar $u $u
    lassign $pair_nets([lindex $pair_kind $k]) source drain gate tied
    if {$tied} {
        lappend sources [ring $u -2] [ring $u 2]
    }
    m2bar $ys $sources
    m2bar $yd $drains $px($drain)
    cut 2 $px($source) $ys
    cut 2 $px($drain) $yd
    gatetap $u $px($gate) 3
}

# The stacked units' ring sides stop short of each shared corner, so m1
# runs the full height on both sides.
foreach side {-2 2} {
    vrun m1 [ring pair_0 $side] [ring pair_0 -1] [ring pair_7 1] 0.115
}

vrun m3 $px(vctl_n) $y_vctln [yrel pair_5 1.2]
cut 3 $px(vctl_n) $y_vctln
vrun m3 $px(vgate) [expr {[gy pair_2] + 0.05}] [expr {[gy pair_5] + 0.05}]
vrun m3 $px(xsa) [yrel pair_2 -1.2] [yrel pair_5 -1.2]
vrun m3 $px(xs) [yrel pair_0 -1.2] $y_xs
cut 3 $px(xs) $y_xs
vrun m3 $px(vrv) [expr {[gy pair_1] + 0.05}] [yrel copy_b 1.0]
vrun m3 $px(vss) $y_vss [yrel pair_6 1.2]
cut 3 $px(vss) $y_vss

# xq33: source and well on vsh, diode on vrv, gate row below
m2bar [yrel copy_b -1.0] [concat [strips copy_b {0 2 4 6 8}] [ring copy_b -2] [ring copy_b 2]]
m2bar [yrel copy_b 1.0]  [strips copy_b {1 3 5 7}]
gatebar copy_b copy_b -1
gatetap copy_b $px(vrv) 3 -1
cut 2 $px(vrv) [yrel copy_b 1.0]
viastack 72.5 [yrel copy_b -1.0] 2 3
vrun m3 72.5 [yrel copy_b -1.0] $y_vsh
cut 3 72.5 $y_vsh
hrun m4 $y_vsh 72.5 [rx drop -1] 0.21
viastack [rx drop -1] [ry drop 1] 1 3
vrun m3 [rx drop -1] [ry drop 1] $y_vsh
cut 3 [rx drop -1] $y_vsh

# xq30 and xq32: sources to the column's vss line, drains on vbpv and vrv
m2bar [yc vbias_t] [list [sx vbias_t 0] [ring vbias_t -2]] $px(vss)
cut 2 $px(vss) [yc vbias_t]
m2bar [yc vbias_r] [list [sx vbias_r 0] [ring vbias_r -2]]
vrun m1 [ring vbias_t -2] [ring vbias_t -1] [ring vbias_r 1] 0.115
gatebar vbias_t vbias_t
gatebar vbias_r vbias_r -1
vrun m3 [xc vbias_t] $y_ibias [gatetap vbias_r [xc vbias_t] 3 -1]
gatetap vbias_t [xc vbias_t] 3
cut 3 [xc vbias_t] $y_ibias

viastack [sx vbias_r 1] $y_vrv 1 4
hrun m4 $y_vrv $px(vrv) [sx vbias_r 1] 0.21
cut 3 $px(vrv) $y_vrv

set x_vbpv 77.45
viastack [sx vbias_t 1] [yc vbias_t] 1 2
hrun m2 [yc vbias_t] [sx vbias_t 1] $x_vbpv
cut 2 $x_vbpv [yc vbias_t]
vrun m3 $x_vbpv [yc vbias_t] $y_vbpv
cut 3 $x_vbpv $y_vbpv

# xr21: xs at the top, xsa at the bottom; its ring joins xq32's
foreach k {0 2} {
    rect m1 [expr {[vrx degen $k] - 0.5}] [ring degen -1] [expr {[vrx degen $k] + 0.5}] [vry degen -1]
    rect m1 [expr {[vrx degen $k] - 0.5}] [vry degen 1] [expr {[vrx degen $k] + 0.5}] [ring degen 1]
}
viastack [vrx degen 1] [vry degen 1] 1 3
vrun m3 [vrx degen 1] [vry degen 1] $y_xs
cut 3 [vrx degen 1] $y_xs
viastack [vrx degen 1] $y_xsa 1 4
hrun m4 $y_xsa $px(xsa) [vrx degen 1] 0.21
cut 3 $px(xsa) $y_xsa
rect m1 [expr {[ring vbias_r -2] - 0.115}] [expr {[ring vbias_r 1] - 0.1}] [expr {[ring vbias_r -2] + 0.115}] [expr {[ring degen -1] + 0.1}]

# ibias from the sinks' gate row
gatetap sink_0 153.5 3
vrun m3 153.5 [expr {[gy sink_0] + 0.05}] $y_ibias
cut 3 153.5 $y_ibias
hrun m4 $y_ibias [xc vbias_t] 153.5 0.21

# tail row: sources on one bar, drains of xq21 on xs, of xq31 on vbpv
set y_src [yrel tail_v -3.095]
set y_drn [yrel tail_v -0.595]
set odds32 {}
for {set i 1} {$i < 32} {incr i 2} { lappend odds32 $i }
m2bar $y_src [concat [strips tail_dl {0 1}] [strips tail_ref_a {0 2 4}] [strips tail_v $evens32] \
    [strips tail_ref_b {0 2 4}] [strips tail_dr {0 1}] [ring tail_dl -2] [ring tail_dr 2]]
m2bar $y_drn [strips tail_v $odds32]
m2bar $y_drn [strips tail_ref_a {1 3}]
m2bar $y_drn [strips tail_ref_b {1 3}]
gatebar tail_ref_a tail_ref_b -1
rect nwell 78.21 93.1 [expr {[xc tail_dr] + 1.98}] [expr {[yc tail_v] + 5.595}]

# dummy gates to vdd
foreach d {tail_dl tail_dr} {
    gatebar $d $d -1
    cut 1 [xc $d] [gy $d -1]
    vrun m2 [xc $d] [gy $d -1] $y_src 0.19
}

# xq31 halves as diodes, fed from xq30
foreach h {tail_ref_a tail_ref_b} {
    vrun m3 [xc $h] [gatetap $h [xc $h] 3 -1] $y_drn
    cut 2 [xc $h] $y_drn
}
hrun m4 $y_vbpv $x_vbpv [xc tail_ref_a] 0.21
cut 3 [xc tail_ref_a] $y_vbpv

# xs from the first drain of xq21 to the pair column and xr21
cut 2 [sx tail_v 1] $y_drn
vrun m3 [sx tail_v 1] $y_drn $y_xs
cut 3 [sx tail_v 1] $y_xs
hrun m4 $y_xs $px(xs) [sx tail_v 1] 0.21

# vdd from the integrator's bottom plate to the tail row, whose left ring
# joins the mirror rows'
set x_vddtop 80.0
hrun m3 106.3 62.5 [expr {$x_vddtop + 0.21}] 0.21
vrun m3 $x_vddtop $y_src [expr {106.3 + 0.21}]
cut 2 $x_vddtop $y_src

# ---------------------------------------------------------------- integrator
# The generator joins only each column of the 2 x 2 array. The m3 gaps are
# filled so that the bottom plates form one, and the top plates are tied
# below the array.

rect m3 31.36 45.6 32.56 106.6
rect m3 0 75.5 63.92 76.7
rect m4 14.69 44.0 15.21 45.0
rect m4 47.25 44.0 47.77 45.0

# ---------------------------------------------------------------- labels
# vabn and vabp reach no device in this block and get pads of their own

square m2 150.0 100.0 0.5
square m2 155.0 100.0 0.5

pin vdd    m4 10.0 $y_vdd
pin vss    m4 10.0 $y_vss
pin vsense m1 [rx centre -1] [yc centre]
pin va     m4 80.0 $y_va
pin vb     m4 80.0 $y_vb
pin rna    m3 120.0 45.0
pin rnb    m3 121.0 45.0
pin rpa    m2 145.0 $y_rpa
pin rpb    m2 145.0 $y_rpb
pin vctl_n m4 100.0 $y_vctln
pin vctl_p m4 100.0 $y_vctlp
pin vcp    m1 131.0 [gy cascp_0]
pin vcn    m1 110.0 [gy cascn_0]
pin vabn   m2 150.0 100.0
pin vabp   m2 155.0 100.0
pin ibias  m1 152.0 [gy sink_0]
pin vbp    m4 182.0 $y_vbp
pin vt2    m1 $west [expr {([ry chain 5] + [ry chain 6]) / 2.0}]
pin vcl_lo m1 [xc clamp_lo] [gy clamp_lo]
pin vcl_hi m1 [xc clamp_hi] [gy clamp_hi -1]
pin vbp_dv m1 [xc chain_source] [gy chain_source]
pin vbn_dv m1 [xc chain_sink] [gy chain_sink]
pin vint   m4 80.0 $y_vint
pin vgate  m1 [xc pair_2] [gy pair_2]
pin vfcn   m1 [xc float_n] [gy float_n]
pin vfcp   m1 [xc float_p] [gy float_p]

# bench probes, not ports
pin t2p m4 80.0 $y_t2p 0
pin t2m m4 80.0 $y_t2m 0
pin s2p m2 130.0 $y_s2p 0
pin s2m m2 130.0 $y_s2m 0

# ---------------------------------------------------------------- output

select top cell
writeall force
gds write r2r_gmloop
quit -noprompt
