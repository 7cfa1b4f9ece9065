# ---------------------------------------------------------------------------
# r2r_bias.tcl  bias block drawn from the kit generators
# ---------------------------------------------------------------------------

cellname create r2r_bias
load r2r_bias
cellname delete (UNNAMED)
select top cell
edit
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- devices

# One generated transistor with gate pads on top only and the centre of
# its diffusion at x y. The generator centres the cell on its poly, which
# then reaches 0.155 um (nfet) or 0.18 um (pfet) further up than down.
proc device {name model x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 botc 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    set lift [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + $lift}]]
    identify $name
    select clear
}

# A row of units from diffusion edge x, centred on y or with their
# diffusion tops at y. A unit is {model w l strip-nets gate-net ?gap?}, its
# fingers lying between the strips, and gap (default 0.6 um) is the space
# before it. Each unit gets a metal1 bar over its gate pads, joined to the
# previous unit's bar when they share a gate, and every strip on the gate
# net is tied up to the bar (diodes and dummies).
proc row {name x y units {align centre}} {
    global strip bar
    set strip($name) {}
    set count 0
    set last {}
    foreach unit $units {
        lassign $unit model w l nets gate gap
        if {$gap ne ""} { set x [expr {$x + $gap - 0.6}] }
        set nf    [expr {[llength $nets] - 1}]
        set pitch [expr {$l + 0.29}]
        set cx    [expr {$x + ($nf * $pitch + 0.29) / 2.0}]
        set id    $name[incr count]
        set cy    [expr {$align eq "top" ? $y - $w / 2.0 : $y}]
        device $id $model $cx $cy $w $l $nf

        set top    [expr {$cy + $w / 2.0}]
        set bottom [expr {$cy - $w / 2.0}]
        set pad    [expr {$top + ([string match pfet* $model] ? 0.205 : 0.16)}]
        set x1     [expr {$cx - $nf * $pitch / 2.0 + 0.165}]
        set x2     [expr {$cx + $nf * $pitch / 2.0 - 0.165}]
        rect m1 $x1 $pad $x2 [expr {$pad + 0.32}]
        if {$last ne "" && [lindex $last 3] eq $gate} {
            set low  [expr {max([lindex $last 2], $pad + 0.16) - 0.16}]
            set high [expr {min([lindex $last 2], $pad + 0.16) + 0.16}]
            rect m1 [lindex $last 1] $low $x1 $high
        }
        set bar($id) [list $x1 $x2 [expr {$pad + 0.16}] $gate]
        set last $bar($id)

        for {set k 0} {$k <= $nf} {incr k} {
            set sx  [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $nets $k]
            lappend strip($name) [list $sx $net $bottom]
            if {$net eq $gate} {
                rect m1 [expr {$sx - 0.3}] [expr {$top - 0.1}] [expr {$sx + 0.3}] [expr {$pad + 0.32}]
            }
        }
        set x [expr {$x + $nf * $pitch + 0.89}]
    }
}

proc dummy {model w l net} { list $model $w $l [list $net $net] $net }

# centre line of a unit's gate bar
proc bary {id} { global bar; return [lindex $bar($id) 2] }

# ---------------------------------------------------------------- wiring

# Metal2 track of one net under a row at y: every strip of the net drops
# to it on metal1, and it reaches any further x given (trunks, taps).
proc track {name net y args} {
    global strip
    set xs $args
    foreach s $strip($name) {
        lassign $s sx strip_net bottom
        if {$strip_net ne $net} continue
        vrun m1 $sx $bottom $y 0.115
        cut 1 $sx $y
        lappend xs $sx
    }
    hrun m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
}

# strips of one net dropped on metal1 straight onto a tap line at y
proc drop {name net y} {
    global strip
    foreach s $strip($name) {
        lassign $s sx strip_net bottom
        if {$strip_net eq $net} { vrun m1 $sx $bottom $y 0.115 }
    }
}

# metal3 trunk at x from y1 to y2, with via2 at each metal2 landing
proc trunk {x y1 y2 args} {
    vrun m3 $x $y1 $y2
    foreach y $args { cut 2 $x $y }
}

# via1 onto a gate bar at x; returns the landing's y
proc tap {id x} {
    set y [bary $id]
    cut 1 $x $y
    return $y
}

# metal4 strap at y between two trunks
proc strap {y x1 x2} {
    hrun m4 $y $x1 $x2 0.21
    cut 3 $x1 $y
    cut 3 $x2 $y
}

# ---------------------------------------------------------------- taps and wells

# n-well over the box, with a tap ring 0.41 um wide 0.2 um inside its edge
proc well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
    set x1 [expr {$x1 + 0.2}]
    set y1 [expr {$y1 + 0.2}]
    set x2 [expr {$x2 - 0.2}]
    set y2 [expr {$y2 - 0.2}]
    tapring n $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- resistors

# An array of res_high_po_0p35 units turned a quarter, so that unit k runs
# east-west at y + (k - (nx - 1) / 2) 0.83 um, with its contacts at rx.
proc resistors {name x y l nx} {
    global resistor
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set resistor($name) [list $x $y $l $nx]
}

proc ry {name k} {
    global resistor
    lassign $resistor($name) x y l nx
    expr {$y + ($k - ($nx - 1) / 2.0) * 0.83}
}

# contact x, side -1 west and 1 east
proc rx {name side} {
    global resistor
    lassign $resistor($name) x y l nx
    expr {$x + $side * ($l / 2.0 + 0.9975)}
}

# metal1 joining the contacts of units k and k + 1
proc rjoin {name side k} {
    set x [rx $name $side]
    rect m1 [expr {$x - 1.05}] [ry $name $k] [expr {$x + 1.05}] [ry $name [expr {$k + 1}]]
}

# metal2 jump between the contacts of units k1 and k2, dx along the contact
proc rjump {name side k1 k2 dx} {
    set x [expr {[rx $name $side] + $dx}]
    cut 1 $x [ry $name $k1]
    cut 1 $x [ry $name $k2]
    vrun m2 $x [ry $name $k1] [ry $name $k2] 0.19
}

# metal1 from a contact out to the vss line 1.6 um beyond it
proc rtie {name side k} {
    set x [rx $name $side]
    set y [ry $name $k]
    rect m1 $x [expr {$y - 0.125}] [expr {$x + $side * 1.75}] [expr {$y + 0.125}]
}

# ---------------------------------------------------------------- floorplan
# Bands from the bottom: the dV sink and the divider, the vbn_lo mirror,
# the ibias mirror with the nmos stacks and the own-well pmos, the vbp
# mirror beside the upper clamp's resistor, and the vdd well with the
# vbp_lo mirror and the dV pair. Tracks run under their devices, trunks run
# north-south to the ports on the bottom edge, and the nmos bands tie their
# sources to p tap lines.

set right 87.3

# ---------------------------------------------------------------- band 1: xmb22, divider, lower clamp resistor

tapline p 0 0 $right 0.41

row sink 1.2 5.0 {
    {nfet_01v8 8 8 {vss vbn_dv vss vbn_dv vss} vbn_dv}
}
drop sink vss 0.2

# xrb13 (A) and xrb14 (B) as four 27 um units each, A B A B between dummies
resistors divider 51.7 4.935 27 10
foreach k {0 9} { rtie divider -1 $k; rtie divider 1 $k }
rtie divider -1 2
rjoin divider -1 7
foreach {k1 k2} {1 3 5 7} { rjump divider 1 $k1 $k2 -0.55 }
foreach {k1 k2} {2 4 6 8} { rjump divider 1 $k1 $k2 0.55 }
rjump divider -1 3 5 -0.55
rjump divider -1 4 6 0.55

# xrb16 between dummies
resistors lower 76.2 2.03 10 3
foreach k {0 2} { rtie lower -1 $k; rtie lower 1 $k }
rtie lower 1 1

set y_feed_vss 9.85
foreach x [list [expr {[rx divider -1] - 1.6}] [expr {[rx divider 1] + 1.6}] \
               [expr {[rx lower -1] - 1.6}] [expr {[rx lower 1] + 1.6}]] {
    vrun m1 $x 0.2 $y_feed_vss 0.16
}

# ---------------------------------------------------------------- band 2: vbn_lo mirror and class-AB nmos stack

set y_feed_vabp 10.695
set y_feed_vfcp 11.355
set y_feed_vcn  12.015
tapline p 0 [expr {$y_feed_vss - 0.205}] $right [expr {$y_feed_vss + 0.205}]

# drains of xmb26 (vfcp), xmb32 (vbn_lo) and xmb10 (vabp) on one centroid
set feed_n {vss}
foreach drain {vfcp vbn_lo vabp vbn_lo vfcp vabp vfcp vbn_lo vabp vbn_lo vfcp} {
    lappend feed_n $drain vss
}
row feed_n 1.2 15.095 [list \
    [dummy nfet_01v8 5 2 vss] \
    [list nfet_01v8 5 2 $feed_n vbn_lo] \
    [dummy nfet_01v8 5 2 vss] \
    {nfet_01v8_lvt 0.5 2.5 {vss vcn} vcn 1.2} \
    {nfet_01v8_lvt 1.6 0.35 {vss xabn} xabn} \
    {nfet_01v8_lvt 0.84 3 {xabn vabn xabn vabn xabn vabn} vabn}]
drop  feed_n vss  $y_feed_vss
track feed_n vabp $y_feed_vabp
track feed_n xabn $y_feed_vabp
track feed_n vfcp $y_feed_vfcp 68.0
track feed_n vcn  $y_feed_vcn 10.795

# ---------------------------------------------------------------- band 3: ibias mirror, nmos stacks, own-well pmos

set y_ref_vss    18.6
set y_ref_low    19.445
set y_ref_mid    20.105
set y_ref_vcl_hi 20.765
tapline p 0 [expr {$y_ref_vss - 0.205}] $right [expr {$y_ref_vss + 0.205}]

# Single fingers, as drawn in the schematic, about xmb0: xmb3 and xmb17,
# xmb1 and xmb29 in mirrored pairs, then xmb19. The gm loop's ibias copies
# are single 4 um fingers, and narrower fingers here would move their
# current by 8 to 30 %.
row reference 1.2 25.195 [list \
    [dummy nfet_01v8 4 2 vss] \
    {nfet_01v8 2 2 {vss vcp} ibias} \
    {nfet_01v8 4 2 {vss vbp} ibias} \
    {nfet_01v8 4 2 {vss ibias} ibias} \
    {nfet_01v8 4 2 {vbp_lo vss} ibias} \
    {nfet_01v8 2 2 {vcl_hi vss} ibias} \
    {nfet_01v8 0.8 2 {vbp_dv vss} ibias} \
    [dummy nfet_01v8 4 2 vss]] top
drop  reference vss    $y_ref_vss
track reference vcp    $y_ref_low
track reference vbp    $y_ref_low
track reference vbp_lo $y_ref_low
track reference vbp_dv $y_ref_low
track reference vcl_hi $y_ref_vcl_hi 60.8

# xmb11 in a well on xabp, its source
well 26.6 19.195 49.65 26.805
set classab_p {xabp}
for {set k 0} {$k < 13} {incr k} { lappend classab_p vabp xabp }
row classab_p 27.71 22.295 [list [list pfet_01v8_lvt 4 0.5 $classab_p vabp]]
drop classab_p xabp 19.595

row stack_n 50.1 22.695 {
    {nfet_01v8_lvt 4 0.5 {xfcn vfcn xfcn} vfcn}
    {nfet_01v8_lvt 2.4 2 {vss xfcn} xfcn}
    {nfet_01v8 5 1 {xlo vcl_lo} vcl_lo 1.2}
}
drop  stack_n vss  $y_ref_vss
track stack_n xfcn $y_ref_low
track stack_n xlo  $y_ref_mid 56.5

# xmb18 on xhi and xmb27 on xfcp, each in a well tied to its sources
well 58.4 19.195 63.49 26.805
row clamp 59.51 22.795 {
    {pfet_01v8 5 1 {xhi vcl_hi xhi} vcl_hi}
}
drop clamp xhi 19.595

well 64.76 19.195 70.43 26.805
row float_p 65.87 22.295 {
    {pfet_01v8_lvt 4 0.5 {xfcp vfcp xfcp vfcp xfcp} vfcp}
}
drop float_p xfcp 19.595

# ---------------------------------------------------------------- band 4: vbp mirror, upper clamp resistor

# xmb31 (vbn_lo), xmb2 (vbp), xmb5 (vcn), xmb15 (vcl_lo), xmb2, xmb31,
# 4 um fingers as in the schematic
well 0 26.095 25.28 34.055
row mirror_p 2.0 30.545 [list \
    [dummy pfet_01v8_lvt 4 2 vdd] \
    {pfet_01v8_lvt 4 2 {vbn_lo vdd vbp} vbp} \
    {pfet_01v8_lvt 4 2 {vcn vdd vcl_lo} vbp} \
    {pfet_01v8_lvt 4 2 {vbp vdd vbn_lo} vbp} \
    [dummy pfet_01v8_lvt 4 2 vdd]]
drop  mirror_p vdd    26.495
track mirror_p vbn_lo 27.295 23.5
track mirror_p vcn    27.955
track mirror_p vcl_lo 27.955

# xrb18 as four 17 um units between dummies, its vss lines tied to the
# east tap column under the array
resistors upper 72.0 30.4 17 6
foreach k {0 5} { rtie upper -1 $k; rtie upper 1 $k }
rjoin upper 1 1
rjoin upper -1 2
rjoin upper 1 3
set y_upper_vss 27.75
foreach x [list [expr {[rx upper -1] - 1.6}] [expr {[rx upper 1] + 1.6}]] {
    vrun m1 $x [expr {$y_upper_vss - 0.15}] [expr {[ry upper 5] + 0.125}] 0.16
}
hrun m1 $y_upper_vss [expr {[rx upper -1] - 1.76}] $right 0.15

# ---------------------------------------------------------------- band 5: vdd well, vbp_lo mirror and dV pair

set y_well_vdd 35.745
set y_vabn     36.545
set y_vfcn     37.205
set y_pair_vdd 46.945
set y_vbn_dv   47.605
well 0 35.345 $right 65.705

# drains of xmb23 (vfcn), xmb30 (vbp_lo) and xmb7 (vabn) on one centroid,
# then xmb4, xmb12 and xmb28 over the trunks that reach them
set feed_p {vdd}
foreach drain {vfcn vbp_lo vabn vbp_lo vfcn vabn vfcn vbp_lo vabn vbp_lo vfcn} {
    lappend feed_p $drain vdd
}
row feed_p 1.2 41.795 [list \
    [dummy pfet_01v8_lvt 8 2 vdd] \
    [list pfet_01v8_lvt 8 2 $feed_p vbp_lo] \
    [dummy pfet_01v8_lvt 8 2 vdd] \
    {pfet_01v8_lvt 5.5 1 {vdd vcp} vcp 0.77} \
    {pfet_01v8_lvt 4 0.6 {vdd xabp} xabp 2.92} \
    {pfet_01v8_lvt 5 1 {vdd xfcp vdd xfcp} xfcp 1.28}]
drop  feed_p vdd  $y_well_vdd
track feed_p vabn $y_vabn 75.0
track feed_p vfcn $y_vfcn

# xmb20 (vbp_dv) and xmb21 (vbn_dv) as A B B A
row pair 1.2 56.195 [list \
    [dummy pfet_01v8_lvt 16 8 vdd] \
    {pfet_01v8_lvt 16 8 {vdd vbp_dv vdd vbn_dv vdd vbn_dv vdd vbp_dv vdd} vbp_dv} \
    [dummy pfet_01v8_lvt 16 8 vdd]]
track pair vdd    $y_pair_vdd 0.405 [expr {$right - 0.405}]
track pair vbn_dv $y_vbn_dv 2.2
cut 1 0.405 $y_pair_vdd
cut 1 [expr {$right - 0.405}] $y_pair_vdd

# ---------------------------------------------------------------- p tap columns

tapline p 0 0 0.41 [expr {$y_ref_vss + 0.205}]
tapline p [expr {$right - 0.41}] 0 $right 33.0

# ---------------------------------------------------------------- trunks

# ports, from the bottom edge
trunk 2.2    0 $y_vbn_dv [tap sink1 2.2] $y_vbn_dv
trunk 6.815  0 [bary feed_p4] $y_ref_low
trunk 9.995  0 [bary mirror_p2] $y_ref_low [tap mirror_p2 9.995]
trunk 10.795 0 27.955 $y_feed_vcn 27.955
trunk 15.375 0 27.955 27.955
trunk 17.245 0 $y_ref_vcl_hi $y_ref_vcl_hi
trunk 20.425 0 [bary pair2] $y_ref_low [tap pair2 20.425]
trunk 40.0   0 [bary classab_p1] $y_feed_vabp [tap classab_p1 40.0]
trunk 51.0   0 $y_vfcn [tap stack_n1 51.0] $y_vfcn
trunk 68.0   0 [bary float_p1] $y_feed_vfcp [tap float_p1 68.0]
trunk 75.0   0 $y_vabn [tap feed_n6 75.0] $y_vabn

set y_vt2 [expr {([ry divider 7] + [ry divider 8]) / 2.0}]
viastack 37.9 $y_vt2 1 3
vrun m3 37.9 0 $y_vt2

# vcp to xmb4, vcl_lo to xmb16, vcl_hi to xmb18
viastack 59.8 [bary feed_p4] 1 4
strap [bary feed_p4] 6.815 59.8
viastack 57.3 [bary stack_n3] 1 4
strap [bary stack_n3] 15.375 57.3
trunk 60.8 $y_ref_vcl_hi [bary clamp1] $y_ref_vcl_hi [tap clamp1 60.8]

# vbp_lo, vbn_lo, xabp and xfcp
trunk 14.065 $y_ref_low [bary feed_p2] $y_ref_low [tap feed_p2 14.065]
trunk 23.5   [bary feed_n2] 27.295 [tap feed_n2 23.5] 27.295
viastack 45.0 26.4 1 3
vrun m3 45.0 26.4 31.0
strap 31.0 45.0 64.1
trunk 64.1   31.0 [bary feed_p5] [tap feed_p5 64.1]
viastack 69.5 26.4 1 3
trunk 69.5   26.4 [bary feed_p6] [tap feed_p6 69.5]

# xlo from xrb16 to xmb16, xhi from xrb18 to the xmb18 well
viastack 70.6 [ry lower 1] 1 4
strap [ry lower 1] 56.5 70.6
trunk 56.5 [ry lower 1] $y_ref_mid $y_ref_mid
viastack 62.9 [ry upper 4] 1 3
viastack 62.9 26.4 1 3
vrun m3 62.9 26.4 [ry upper 4]

# vdd from the well down to the vbp mirror's well, xrb13 and xrb18
viastack 36.5 [ry divider 1] 1 3
vrun m3 36.5 [ry divider 1] $y_well_vdd
viastack 36.5 $y_well_vdd 1 3
viastack 24.875 29.8 1 2
hrun m2 29.8 24.875 36.5
cut 2 36.5 29.8
viastack 61.9 [ry upper 1] 1 3
viastack 61.9 $y_well_vdd 1 3
vrun m3 61.9 [ry upper 1] $y_well_vdd

# ibias to the west edge
viastack 11.6 [bary reference4] 1 4
hrun m4 [bary reference4] 0 11.6 0.21

# ---------------------------------------------------------------- ports

foreach {net x} {vbn_dv 2.2 vcp 6.815 vbp 9.995 vcn 10.795 vcl_lo 15.375 vcl_hi 17.245
                 vbp_dv 20.425 vt2 37.9 vabp 40.0 vfcn 51.0 vfcp 68.0 vabn 75.0} {
    pin $net m3 $x 0.25
}
pin ibias m4 0.25 [bary reference4]
pin vdd   m1 0.4 50.0
pin vss   m1 0.2 8.0

# ---------------------------------------------------------------- output

select top cell
writeall force
gds write r2r_bias
quit -noprompt
