# ---------------------------------------------------------------------------
# r2r_classab.tcl  summing stage, class-AB output and Miller caps
# ---------------------------------------------------------------------------
# Devices are rows of the kit's generated FETs. Metal2 tracks run along each
# row over the diffusion, metal3 trunks join the rows, and the two MIM
# capacitors sit below the transistors.

cellname create r2r_classab
load r2r_classab
cellname delete (UNNAMED)
select top cell
edit
snap internal

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- drawing

proc u {value} {
    expr {int(round($value * 200.0))}
}

# Generated cells are symmetric about their origin, so centring the
# selection box centres the device at cx cy.
proc centred {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    select clear
}

# ---------------------------------------------------------------- rows

# A row of units from diffusion edge x, each unit given as its strip nets
# and its gate nets. A one-finger unit whose gate net is its strip net is a
# dummy and gets its gate tied to its strips on metal1. The generator puts
# the gate pads 0.205 um (pfet) or 0.16 um (nfet) beyond the diffusion.
proc group {name model w l x cy units} {
    set pitch [expr {$l + 0.29}]
    set pad   [expr {[string match pfet* $model] ? 0.205 : 0.16}]
    set ::geometry($name) [list $w $l $cy $pad]
    set ::strips($name) {}
    set ::gates($name) {}
    set count 0
    foreach {strip_nets gate_nets} $units {
        set nf    [llength $gate_nets]
        set width [expr {$nf * $pitch + 0.29}]
        set cx    [expr {$x + $width / 2.0}]
        centred ${name}_[incr count] $model $cx $cy w $w l $l nf $nf guard 0
        for {set k 0} {$k <= $nf} {incr k} {
            lappend ::strips($name) [list [expr {$cx + ($k - $nf / 2.0) * $pitch}] [lindex $strip_nets $k]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend ::gates($name) [list [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] [lindex $gate_nets $k]]
        }
        if {$nf == 1 && [lindex $gate_nets 0] eq [lindex $strip_nets 0]} {
            rect m1 [expr {$cx - $pitch / 2 - 0.115}] [expr {$cy + $w / 2.0 - 0.3}] \
                    [expr {$cx + $pitch / 2 + 0.115}] [expr {$cy + $w / 2.0 + $pad + 0.23}]
            # below 0.5 um the lower gate pad alone misses the metal1 area rule
            if {$l < 0.5} {
                rect m1 [expr {$cx - $pitch / 2 - 0.115}] [expr {$cy - $w / 2.0 - $pad - 0.23}] \
                        [expr {$cx + $pitch / 2 + 0.115}] [expr {$cy - $w / 2.0 + 0.3}]
            }
        }
        set x [expr {$x + $width + 0.6}]
    }
}

# Metal2 tracks over the diffusion of the first group, top to bottom, each
# given as {net x1 x2 extra}. Strips of that net in every listed group, and
# the extra x places (tap rings), get a via1.
proc tracks {groups specs} {
    lassign $::geometry([lindex $groups 0]) w l cy
    set count [llength $specs]
    set height [expr {($w - ($count - 1) * 0.2) / $count}]
    set top [expr {$cy + $w / 2.0}]
    foreach spec $specs {
        lassign $spec net x1 x2 extra
        set bottom [expr {$top - $height}]
        rect m2 $x1 $bottom $x2 $top
        set places $extra
        foreach group $groups {
            foreach strip $::strips($group) {
                if {[lindex $strip 1] eq $net} {lappend places [lindex $strip 0]}
            }
        }
        foreach x $places {
            rect m1 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] $top
            rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        }
        foreach group $groups {set ::landing($group,$net) [list $bottom $top]}
        set top [expr {$bottom - 0.2}]
    }
}

# Metal1 bars over both rows of gate pads, the top one doubled in metal2
proc gateline {group net} {
    lassign $::geometry($group) w l cy pad
    set xs {}
    foreach gate $::gates($group) {
        if {[lindex $gate 1] eq $net} {lappend xs [lindex $gate 0]}
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $l / 2.0 + 0.02}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $l / 2.0 - 0.02}]
    set y1 [expr {$cy + $w / 2.0 + $pad}]
    set y2 [expr {$y1 + 0.32}]
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
    rect m1 $x1 [expr {$cy - $w / 2.0 - $pad - 0.23}] $x2 [expr {$cy - $w / 2.0 - $pad}]
    set ::landing($group,$net) [list $y1 $y2]
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Metal3 trunk at x through the listed metal2 landings
proc trunk {x width landings {low {}} {high {}}} {
    set ys {}
    foreach landing $landings {
        lassign $::landing($landing) y1 y2
        lappend ys $y1 $y2
        rect via2 [expr {$x - $width / 2 + 0.05}] $y1 [expr {$x + $width / 2 - 0.05}] $y2
    }
    if {$low eq ""} {set low [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]}
    if {$high eq ""} {set high [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]}
    rect m3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
}

# ---------------------------------------------------------------- taps

proc island {x1 y1 x2 y2} {
    tapring n $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# ---------------------------------------------------------------- floorplan

set left      0.2
set right     63.06
set start     1.41
set row1      71.02
set row2      63.22
set row3      52.0
set row4      43.2
set row5      36.4
set cap_w     27.0
set cap_l     28.2
set cap1_x    18.2
set cap2_x    48.23
# The plates' metal3 tops out at 29.6, 1.45 um under the ends of the dna
# and dpa trunks; the capacitors grow downwards from there, and the out bar
# lies 3.5 um under their metal3.
set cap_y     [expr {29.6 - $cap_l / 2 - 0.2}]
set bar_y     [expr {$cap_y - $cap_l / 2 - 0.2 - 3.5}]

# ---------------------------------------------------------------- miller caps

# Both capacitors keep the generator orientation, so the bottom plate tap
# (metal4 strip on the right, out) and the top plate tap sit at the same
# place in each. The generated cell's metal3 is centred on cx, 0.93 um
# wider each side than half the plate. No metal3 of this cell comes within
# 1.34 um of a MIM (capm.11): cap1 clears the out trunk on its left and cap2
# clears cap1's metal3. out reaches the plates on metal4, and the dna and
# dpa trunks stop above them at the same x as before the plates grew.
set half [expr {$cap_w / 2 + 0.93}]
foreach {name cx net tap} [list xcc1 $cap1_x dna 25.8 xcc2 $cap2_x dpa 54.76] {
    centred $name cap_mim_m3_1 $cx $cap_y w $cap_w l $cap_l
    rect m4 [expr {$cx + $half - 0.78}] [expr {$bar_y + 0.4}] [expr {$cx + $half + 0.22}] [expr {$cap_y - $cap_l / 2 + 0.85}]
    rect via3 [expr {$cx + $half - 0.58}] [expr {$bar_y + 0.6}] [expr {$cx + $half + 0.02}] [expr {$bar_y + 1.4}]
    set top_x($net) $tap
    rect m4 [expr {$tap - 0.8}] 28.5 [expr {$tap + 0.8}] 31.7
    rect via3 [expr {$tap - 0.2}] 31.15 [expr {$tap + 0.2}] 31.55
}
rect m3 1.0 $bar_y [expr {$cap2_x + $half + 0.42}] [expr {$bar_y + 2.0}]

# ---------------------------------------------------------------- rails and wells

rect nwell 0 58.76 63.26 76.98
tapring n $left 58.96 $right 76.78
tapring p $left 32.6 $right 57.76

foreach layer {m1 m2 m3} {rect $layer $left 76.37 $right 78.4}
rect via1 0.3 76.47 62.96 78.3
rect via2 0.3 76.47 62.96 78.3
foreach layer {m1 m2} {rect $layer $left 31.0 $right 33.01}
rect via1 0.3 31.1 62.96 32.91

# ---------------------------------------------------------------- pmos at vdd

set mirror [list dnb dna dna dnb dnb dna]
set mirror_strips vdd
foreach net $mirror {lappend mirror_strips $net vdd}
set mirror_gates [lrepeat 12 tl]

set strips_17 {}
for {set k 0} {$k < 18} {incr k} {lappend strips_17 vdd out}
lappend strips_17 vdd
group xm17 pfet_01v8_lvt 4 0.6 $start $row1 [list $strips_17 [lrepeat 36 gp]]
group mirror pfet_01v8_lvt 7.4 1 35.0 $row1 [list \
    {vdd vdd} vdd $mirror_strips $mirror_gates {vdd vdd} vdd]

set unit_a {}
set unit_b {}
for {set k 0} {$k < 4} {incr k} {
    lappend unit_a dnb tl
    lappend unit_b dna gp
}
lappend unit_a dnb
lappend unit_b dna
set cascode [list {vdd vdd} vdd]
foreach unit {a b b a a b b a} {
    if {$unit eq "a"} {
        lappend cascode $unit_a [lrepeat 8 vcp]
    } else {
        lappend cascode $unit_b [lrepeat 8 vcp]
    }
}
lappend cascode {vdd vdd} vdd
group cascode pfet_01v8_lvt 5 0.5 $start $row2 $cascode

tracks xm17 [list [list vdd $left 33.84 0.405] {out 0.9 33.84}]
tracks mirror {{vdd 34.9 55.23} {dnb 34.9 55.23} {dna 34.9 55.23}}
tracks cascode [list [list vdd $left $right {0.405 62.855}] \
    {dnb 1.3 61.95} {dna 1.3 61.95} {tl 1.3 61.95} {gp 1.3 61.95}]
gateline xm17 gp
gateline mirror tl
set vcp_pin [gateline cascode vcp]

# ---------------------------------------------------------------- floating source and class-AB control

set strips_16 {}
for {set k 0} {$k < 24} {incr k} {lappend strips_16 gp gn}
lappend strips_16 gp
group xm15 nfet_01v8_lvt 0.84 3 1.5 $row3 {{gn gp} vabn}
group xm16 pfet_01v8_lvt 4 0.5 9.01 $row3 [list $strips_16 [lrepeat 48 vabp]]
island 7.8 48.49 48.43 55.51
group xm13 nfet_01v8_lvt 4.2 0.5 49.2 $row3 {{bl tl} vfcn}
group xm14 pfet_01v8_lvt 2.8 0.5 52.06 $row3 {{tl bl tl bl tl} {vfcp vfcp vfcp vfcp}}
island 50.85 48.74 56.72 55.26

tracks xm16 {{gp 7.6 48.43 {8.005 48.225}} {gn 5.6 47.4}}
# xm15 is too narrow for xm16's tracks, so it has two of its own that
# reach the gp and gn trunks from the left
tracks xm15 {{gp 1.0 8.3} {gn 1.0 6.3}}
tracks {xm14 xm13} {{tl 48.7 56.72 {51.055 56.515}} {bl 49.1 55.7}}
set vabn_pin [gateline xm15 vabn]
set vabp_pin [gateline xm16 vabp]
set vfcn_pin [gateline xm13 vfcn]
set vfcp_pin [gateline xm14 vfcp]

# ---------------------------------------------------------------- nmos at vss

group bottom_cascode nfet_01v8_lvt 4 0.35 27.3 $row4 {
    {vss vss} vss
    {dpb bl} vcn
    {dpa gn dpa} {vcn vcn}
    {bl dpb} vcn
    {vss vss} vss
}
tracks bottom_cascode [list {dpb 27.2 52.4} {bl 27.2 50.4} {dpa 27.2 55.16} {gn 5.6 36.0} \
    [list vss $left $right {0.405 62.855}]]
set vcn_pin [gateline bottom_cascode vcn]

set strips_18 {}
for {set k 0} {$k < 18} {incr k} {lappend strips_18 vss out}
lappend strips_18 vss
group xm18 nfet_01v8_lvt 1.6 0.35 $start $row5 [list $strips_18 [lrepeat 36 gn]]
group bottom_mirror nfet_01v8_lvt 2.4 1.6 46.04 $row5 {
    {vss vss} vss
    {dpb vss dpa vss dpb} {bl bl bl bl}
    {vss vss} vss
}
tracks xm18 [list [list vss $left 25.0 0.405] {out 0.9 25.0}]
tracks bottom_mirror [list {dpb 45.94 61.95} [list vss 45.94 $right 62.855] {dpa 45.94 61.95}]
gateline xm18 gn
gateline bottom_mirror bl

# ---------------------------------------------------------------- trunks

trunk 1.8   1.6 {xm17,out xm18,out} $bar_y
trunk 6.0   0.6 {xm16,gn bottom_cascode,gn xm18,gn}
trunk 8.0   0.6 {xm17,gp cascode,gp xm16,gp}
trunk 37.0  0.6 {mirror,dnb cascode,dnb}
trunk 39.0  0.6 {mirror,dna cascode,dna}
trunk $top_x(dna) 0.6 {cascode,dna} 31.05
trunk 49.0  0.6 {mirror,tl cascode,tl xm14,tl}
trunk 50.0  0.6 {xm14,bl bottom_cascode,bl bottom_mirror,bl}
trunk 52.0  0.6 {bottom_cascode,dpb bottom_mirror,dpb}
trunk $top_x(dpa) 0.6 {bottom_cascode,dpa bottom_mirror,dpa} 31.05

# supply straps
set ::landing(vdd_rail) {76.47 78.3}
set ::landing(vss_rail) {31.1 32.91}
trunk 12.0  1.5 {xm17,vdd vdd_rail}
trunk 24.0  1.5 {xm17,vdd vdd_rail}
trunk 53.0  1.5 {mirror,vdd vdd_rail}
trunk 4.5   1.5 {xm18,vss vss_rail}
trunk 58.0  1.5 {bottom_mirror,vss vss_rail}

# ---------------------------------------------------------------- ports

pin vdd  m3 5.0 77.4
pin vss  m2 10.0 32.0
pin dna  m3 $top_x(dna) 58.2
pin dnb  m3 37.0 66.9
pin dpa  m3 $top_x(dpa) 39.6
pin dpb  m3 52.0 39.6
pin out  m3 30.0 [expr {$bar_y + 1.0}]
pin vcp  m2 {*}$vcp_pin
pin vcn  m2 {*}$vcn_pin
pin vabn m2 {*}$vabn_pin
pin vabp m2 {*}$vabp_pin
pin vfcn m2 {*}$vfcn_pin
pin vfcp m2 {*}$vfcp_pin

pin tl   m3 49.0 58.2 0
pin gp   m3 8.0 58.2 0
pin gn   m3 6.0 47.0 0
pin bl   m3 50.0 47.0 0

# ---------------------------------------------------------------- output

select top cell
writeall force
gds write r2r_classab
quit -noprompt
