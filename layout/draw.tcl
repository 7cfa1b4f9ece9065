# ---------------------------------------------------------------------------
# draw.tcl  drawing procedures that the block scripts source
# ---------------------------------------------------------------------------
# Rectangles, via stacks, metal runs, tap lines and port labels on the
# 5 nm grid, and the placing of one of the kit's generated devices with the
# few offsets of its cell that wiring needs. Every length is in um. Each
# block script places and wires its own devices; nothing here places or
# routes.

proc ongrid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [ongrid $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via n joins metal n to metal n+1 (the generators draw licon and mcon)
proc cut {n x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    switch $n {
        1 { square m1 $x $y 0.16; square m2 $x $y 0.19; square via1 $x $y 0.13 }
        2 { square m2 $x $y 0.19; square m3 $x $y 0.21; square via2 $x $y 0.14 }
        3 { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }
    }
}

proc viastack {x y low high} {
    for {set n $low} {$n < $high} {incr n} { cut $n $x $y }
    if {$low <= 2 && $high >= 4} { square m3 [ongrid $x] [ongrid $y] 0.25 }
}

proc hrun {layer y x1 x2 {half 0.19}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vrun {layer x y1 y2 {half 0.21}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a label on metal at x y; a port unless port is 0 (a bench probe)
proc pin {name layer x y {port 1}} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port} { port make }
}

# One generated device with the lower-left corner of its cell at x y,
# turned a quarter when turn is 1; its centre goes to cx and cy.
proc place {name type x y turn args} {
    global cx cy
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$turn} { rotate 90 }
    move to [um $x] [um $y]
    lassign [box values] x1 y1 x2 y2
    set cx($name) [expr {($x1 + $x2) * 0.0025}]
    set cy($name) [expr {($y1 + $y2) * 0.0025}]
    select clear
}

# A transistor of nf fingers of w each: its strips sit l + 0.29 apart, and
# its gate contact row 0.32 (pfet) or 0.275 um (nfet) beyond the diffusion.
# At l = 0.15 the generator spaces the fingers of nf >= 2 by 0.48 um.
proc fet {name model x y w l nf args} {
    global pitch fingers width gateoff
    place $name sky130_fd_pr__$model $x $y 0 w $w l $l nf $nf {*}$args
    set pitch($name)   [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
    set fingers($name) $nf
    set width($name)   $w
    set gateoff($name) [expr {[string match pfet* $model] ? 0.32 : 0.275}]
}

# strip (source or drain contact) i of a transistor, 0 at the left
proc sx {name i} {
    global cx pitch fingers
    expr {$cx($name) + ($i - $fingers($name) / 2.0) * $pitch($name)}
}

# gate contact row, side 1 on top and -1 below
proc gy {name {side 1}} {
    global cy width gateoff
    expr {$cy($name) + $side * ($width($name) / 2.0 + $gateoff($name))}
}

# ring line of a cell: 1 top, -1 bottom, 2 right, -2 left
proc ring {name side} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set inset 0.265
    switch -- $side {
         1 { expr {$y2 * 0.005 - $inset} }
        -1 { expr {$y1 * 0.005 + $inset} }
         2 { expr {$x2 * 0.005 - $inset} }
        -2 { expr {$x1 * 0.005 + $inset} }
    }
}

# tap line of kind n or p filling the box, contacted along its length
proc tapline {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set m [expr {($y1 + $y2) / 2.0}]
        rect li $x1 [expr {$m - 0.165}] $x2 [expr {$m + 0.165}]
        set line [list [expr {$x1 + 0.51}] [expr {$m - 0.085}] [expr {$x2 - 0.51}] [expr {$m + 0.085}]]
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$m - 0.165}] $y1 [expr {$m + 0.165}] $y2
        set line [list [expr {$m - 0.085}] [expr {$y1 + 0.51}] [expr {$m + 0.085}] [expr {$y2 - 0.51}]]
    }
    rect $contact {*}$line
    rect mcon {*}$line
}

# tap ring of kind n or p, 0.41 um wide inside the box
proc tapring {kind x1 y1 x2 y2} {
    set band 0.41
    tapline $kind $x1 $y1 $x2 [expr {$y1 + $band}]
    tapline $kind $x1 [expr {$y2 - $band}] $x2 $y2
    tapline $kind $x1 $y1 [expr {$x1 + $band}] $y2
    tapline $kind [expr {$x2 - $band}] $y1 $x2 $y2
}
