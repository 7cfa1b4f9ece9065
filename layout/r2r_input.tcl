# ---------------------------------------------------------------------------
# r2r_input.tcl  input pairs, replicas and tails in Magic
# ---------------------------------------------------------------------------
# Units are the kit's generated FETs with gate contacts on one side only.
# Each device is split into equal units, which LVS merges back in
# parallel. Units in a row share horizontal metal2 source and drain tracks
# and metal3 gate tracks; metal3 and metal2 verticals at the row ends join
# the rows.

cellname create r2r_input
load r2r_input
select top cell
edit

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- geometry

# offsets of the generated cells (um): stripe offset, diffusion start, gate
# pad start and end above the finger, cell width and height beyond nf*p and w
set geometry(nfet) {0.03 0.13 0.29 0.52 0.29 0.57}
set geometry(pfet) {0.21 0.31 0.515 0.745 0.65 0.81}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ---------------------------------------------------------------- units

set count 0

# One generated unit at x y, upside down when flip is 1. Returns its stripe
# centres, diffusion span, gate pad span and pad side (1 above, -1 below).
proc unit {kind model w l nf x y flip} {
    global geometry count
    lassign $geometry($kind) offset diffusion pad_low pad_high extra_x extra_y
    incr count
    set name u$count
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 botc 0
    select cell $name
    if {$flip} {upsidedown}
    move to ${x}um ${y}um
    select clear

    set pitch [expr {$l + 0.29}]
    set height [expr {$w + $extra_y}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + $offset + 0.115 + $k * $pitch}]
    }
    set pad_left [expr {$x + $offset + 0.28}]
    set pad_right [expr {$pad_left + ($nf - 1) * $pitch + $l - 0.04}]
    if {$flip} {
        set diff [list [expr {$y + $height - $w - $diffusion}] [expr {$y + $height - $diffusion}]]
        set pad [list [expr {$y + $height - $w - $pad_high}] [expr {$y + $height - $w - $pad_low}]]
        set side -1
    } else {
        set diff [list [expr {$y + $diffusion}] [expr {$y + $w + $diffusion}]]
        set pad [list [expr {$y + $w + $pad_low}] [expr {$y + $w + $pad_high}]]
        set side 1
    }
    return [dict create stripes $stripes diff $diff pad $pad side $side \
                left $pad_left right $pad_right width [expr {$nf * $pitch + $extra_x}]]
}

# gate pads joined, then a metal2 stub from their middle to a metal3 track
proc gate {u track} {
    lassign [dict get $u pad] low high
    set left [dict get $u left]
    set right [dict get $u right]
    rect m1 $left $low $right $high
    set x [expr {($left + $right) / 2}]
    if {[dict get $u side] > 0} {
        rect m1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] [expr {$low + 0.42}]
        set y [expr {$low + 0.26}]
        via1 $x $y
        rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$high - 0.42}] [expr {$x + 0.16}] $high
        set y [expr {$high - 0.26}]
        via1 $x $y
        rect m2 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $y
    }
    via2 $x $track
}

# dummy: stripes and gate pads tied on metal1 and run to the tap strip
proc dummy {u strip} {
    lassign [dict get $u diff] dlow dhigh
    lassign [dict get $u pad] plow phigh
    set left [expr {[lindex [dict get $u stripes] 0] - 0.115}]
    set right [expr {[lindex [dict get $u stripes] end] + 0.115}]
    set low [expr {min($dlow, $plow, $strip)}]
    set high [expr {max($dhigh, $phigh, $strip)}]
    rect m1 $left $low $right $high
}

# One row of units. pattern holds a class a unit (D for a dummy); nets maps
# a class to its gate, drain and source nets; tracks maps a net to the y of
# its track.
proc row {kind model w l nf pattern nets tracks x0 pitch y flip strip} {
    set x $x0
    foreach class $pattern {
        set u [unit $kind $model $w $l $nf $x $y $flip]
        if {$class eq "D"} {
            dummy $u $strip
        } else {
            lassign [dict get $nets $class] gate_net drain_net source_net
            gate $u [dict get $tracks $gate_net]
            set k 0
            foreach stripe [dict get $u stripes] {
                set net [expr {$k % 2 ? $drain_net : $source_net}]
                via1 $stripe [dict get $tracks $net]
                incr k
            }
        }
        set x [expr {$x + $pitch}]
    }
    return $x
}

proc track {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# tap strip across x1 x2 at y (0.5 um high), with its metal1
proc tap {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        rect psubdiff $x1 $y $x2 [expr {$y + 0.5}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.42}]
    } else {
        rect nsubdiff $x1 $y $x2 [expr {$y + 0.5}]
        rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.42}]
    }
    rect li $x1 $y $x2 [expr {$y + 0.5}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y + 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.4}]
    rect m1 $x1 $y $x2 [expr {$y + 0.5}]
}

# vertical at x over the tracks that it joins, with a via2 on each
proc vertical {layer x ys} {
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect $layer [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    foreach y $ys {via2 $x $y}
}

# ---------------------------------------------------------------- nmos section
# Pairs: main devices A (inp) and B (vinn), replica halves R1 (va) and R2
# (vb), four 40/1 units each of A and B and eight of R1 and R2, in two
# palindromic rows, so every class has its centroid at the array centre.

set nmos sky130_fd_pr__nfet_01v8_lvt
set n_nets [dict create A {inp dna tn} B {vinn dnb tn} R1 {va rna trn} R2 {vb rnb trn}]
set n_left 9.5
set n_pitch 5.95
set n_sd {dna dnb rna rnb tn trn}
set n_sd_x {6.8 8.0 4.4 5.6 2.0 3.2}
set n_gate {inp vinn va vb}
set n_gate_x {94.0 95.0 96.0 97.0}

# array, lower row upside down with its gate tracks below
set lower [dict create dna 31.5 dnb 33.0 rna 34.5 rnb 36.0 tn 37.5 trn 39.0 inp 25.5 vinn 26.5 va 27.5 vb 28.5]
set upper [dict create dna 43.2 dnb 44.7 rna 46.2 rnb 47.7 tn 49.2 trn 50.7 inp 54.0 vinn 55.0 va 56.0 vb 57.0]
set n_right [row nfet $nmos 10 1 4 {D R2 B R1 A R2 R1 R1 R2 A R1 B R2 D} $n_nets $lower $n_left $n_pitch 30.0 1 41.0]
row nfet $nmos 10 1 4 {D R1 A R2 B R1 R2 R2 R1 B R2 A R1 D} $n_nets $upper $n_left $n_pitch 42.0 0 41.5
tap ptap 1.0 $n_right 41.0
tap ptap 1.0 $n_right 23.5

# tails: xmtn (T, tn) and the replica tails (S, trn), 32/4 units
set n_tail_nets [dict create T {vctl_n tn vss} S {vctl_n trn vss}]
set tail_lower [dict create tn 4.5 trn 6.5 vss 8.5 vctl_n 1.0]
set tail_upper [dict create tn 14.5 trn 16.5 vss 18.5 vctl_n 22.0]
row nfet $nmos 8 4 4 {S S T} $n_tail_nets $tail_lower $n_left 18.0 2.5 1 11.5
set tail_right [row nfet $nmos 8 4 4 {T S S} $n_tail_nets $tail_upper $n_left 18.0 12.5 0 12.0]
tap ptap 1.0 $tail_right 11.5

# source and drain tracks to their verticals, gate tracks to theirs
foreach table [list $lower $upper $tail_lower $tail_upper] {
    dict for {net y} $table {
        set at [lsearch $n_sd $net]
        if {$at >= 0} {
            track m2 $y [expr {[lindex $n_sd_x $at] - 0.2}] $n_right
        }
    }
}
foreach table [list $lower $upper] {
    foreach net $n_gate x $n_gate_x {
        track m3 [dict get $table $net] $n_left [expr {$x + 0.2}]
    }
}
foreach net $n_sd x $n_sd_x {
    set ys {}
    foreach table [list $lower $upper $tail_lower $tail_upper] {
        if {[dict exists $table $net]} {lappend ys [dict get $table $net]}
    }
    vertical m3 $x $ys
}
foreach net $n_gate x $n_gate_x {
    vertical m2 $x [list [dict get $lower $net] [dict get $upper $net]]
}

# tail gate and sources
track m3 1.0 $n_left 98.2
track m3 22.0 $n_left 98.2
vertical m2 98.0 {1.0 22.0}
foreach y {8.5 18.5} {
    track m2 $y 0.5 $tail_right
    via1 0.5 $y
}

# ground rail joining the strips
rect m1 0 0 1.0 58.0

# ---------------------------------------------------------------- pmos section
# Pairs in four rows of 80/2 units, point-symmetric about the array centre.

set pmos sky130_fd_pr__pfet_01v8_lvt
set p_nets [dict create A {inp dpa tp} B {vinn dpb tp} R1 {va rpa trp} R2 {vb rpb trp}]
set p_left 110.5
set p_pitch 19.5
set p_sd {dpa dpb rpa rpb tp trp}
set p_sd_x {272.8 274.0 270.4 271.6 268.0 269.2}
set p_gate {inp vinn va vb}
set p_gate_x {106.0 107.0 108.0 109.0}

set rows {}
lappend rows [list {D R2 R1 B R2 A R1 D} 30.0 1 [dict create dpa 31.6 dpb 33.1 rpa 34.6 rpb 36.1 tp 37.6 trp 39.1 inp 25.8 vinn 26.8 va 27.8 vb 28.8] 41.1]
lappend rows [list {D R1 R2 A R1 B R2 D} 42.2 0 [dict create dpa 43.7 dpb 45.2 rpa 46.7 rpb 48.2 tp 49.7 trp 51.2 inp 54.0 vinn 55.0 va 56.0 vb 57.0] 41.6]
lappend rows [list {D R2 B R1 A R2 R1 D} 64.0 1 [dict create dpa 65.6 dpb 67.1 rpa 68.6 rpb 70.1 tp 71.6 trp 73.1 inp 59.5 vinn 60.5 va 61.5 vb 62.5] 75.1]
lappend rows [list {D R1 A R2 B R1 R2 D} 76.2 0 [dict create dpa 77.7 dpb 79.2 rpa 80.7 rpb 82.2 tp 83.7 trp 85.2 inp 88.0 vinn 89.0 va 90.0 vb 91.0] 75.6]
foreach r $rows {
    lassign $r pattern y flip table strip
    set p_right [row pfet $pmos 10 2 8 $pattern $p_nets $table $p_left $p_pitch $y $flip $strip]
}
tap ntap $p_left $p_right 41.1
tap ntap $p_left $p_right 75.1
tap ntap $p_left $p_right 24.3

# tails: xmtp (T, tp) and the replica tails (S, trp), 64/4 units
set p_tail_nets [dict create T {vctl_p tp vdd} S {vctl_p trp vdd}]
set ptail_lower [dict create tp 4.5 trp 6.5 vdd 8.5 vctl_p 1.0]
set ptail_upper [dict create tp 15.0 trp 17.0 vdd 19.0 vctl_p 23.0]
row pfet $pmos 8 4 8 {S S T} $p_tail_nets $ptail_lower $p_left 35.5 2.5 1 11.8
row pfet $pmos 8 4 8 {T S S} $p_tail_nets $ptail_upper $p_left 35.5 13.0 0 12.3
tap ntap $p_left $p_right 11.8

foreach r $rows {
    set table [lindex $r 3]
    dict for {net y} $table {
        set at [lsearch $p_sd $net]
        if {$at >= 0} {
            track m2 $y $p_left [expr {[lindex $p_sd_x $at] + 0.2}]
        }
    }
    foreach net $p_gate x $p_gate_x {
        track m3 [dict get $table $net] [expr {$x - 0.2}] $p_right
    }
}
foreach table [list $ptail_lower $ptail_upper] {
    foreach net {tp trp} {
        track m2 [dict get $table $net] $p_left [expr {[lindex $p_sd_x [lsearch $p_sd $net]] + 0.2}]
    }
}
foreach net $p_sd x $p_sd_x {
    set ys {}
    foreach r $rows {lappend ys [dict get [lindex $r 3] $net]}
    foreach table [list $ptail_lower $ptail_upper] {
        if {[dict exists $table $net]} {lappend ys [dict get $table $net]}
    }
    vertical m3 $x $ys
}
foreach net $p_gate x $p_gate_x {
    set ys {}
    foreach r $rows {lappend ys [dict get [lindex $r 3] $net]}
    vertical m2 $x $ys
}

# tail gate and sources
track m3 1.0 104.8 $p_right
track m3 23.0 104.8 $p_right
vertical m2 105.0 {1.0 23.0}
foreach y {8.5 19.0} {
    track m2 $y $p_left 276.0
    via1 276.0 $y
}

# supply rail joining the strips, and the well over the whole section
rect m1 275.5 0 276.5 92.0
foreach y {11.8 24.3 41.1 75.1} {rect m1 $p_right $y 276.5 [expr {$y + 0.5}]}
rect nwell [expr {$p_left - 1.0}] 0 [expr {$p_right + 0.6}] 92.0

# ---------------------------------------------------------------- gate jumpers
# metal3 between the two sections' gate verticals, clear of every gate track

foreach net $n_gate nx $n_gate_x px $p_gate_x y {40.0 41.5 43.0 44.5} {
    rect m3 [expr {$nx - 0.2}] [expr {$y - 0.2}] [expr {$px + 0.2}] [expr {$y + 0.2}]
    via2 $nx $y
    via2 $px $y
}

# ---------------------------------------------------------------- ports

pin vss m1 0.5 0.5
pin vdd m1 276.0 0.5
foreach net $n_gate x $n_gate_x {
    pin $net m2 $x 30.2
}
foreach net {dna dnb rna rnb} {
    set x [lindex $n_sd_x [lsearch $n_sd $net]]
    set y [dict get $upper $net]
    pin $net m3 $x $y
}
foreach net {dpa dpb rpa rpb} {
    set x [lindex $p_sd_x [lsearch $p_sd $net]]
    set y [dict get [lindex $rows 1 3] $net]
    pin $net m3 $x $y
}
pin vctl_n m2 98.0 10.2
pin vctl_p m2 105.0 10.2

select top cell
save r2r_input
gds write r2r_input.gds
quit -noprompt
