# HELPERS
drc off
snap internal
load integ -silent
box values 0 0 0 0

# Magic's internal grid is 5 nm
proc grid {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# A wire of the given width centred on a horizontal or vertical line
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
}

# Vias from one metal up to another, centred on (x, y). A third-metal pad meets the
# minimum area of that layer.
proc stack {x y from to} {
    foreach {level size draw} {1 0.26 via1_draw 2 0.28 via2_draw 3 0.32 via3_draw} {
        if {$level >= $from && $level < $to} {
            centred $x $y $size
            sky130::$draw
        }
    }
    if {$from <= 3 && $to >= 3} {
        centred $x $y 0.5
        paint m3
    }
}

# Kit device generator placed with its origin at (x, y)
array set generated {}
proc device {name gencell x y orient args} {
    global generated
    set key [list $gencell {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box values 0 0 0 0
    getcell $generated($key) $orient child 0 0 parent [grid $x]i [grid $y]i
    identify $name
}

# Transistor with its gate contact on top only, placed by the centre of its diffusion.
# The generator centres the cell on its box, which puts the diffusion 0.155 um (nfet) or
# 0.18 um (pfet) below the origin once the lower gate contact is left out.
proc mos {name type x y args} {
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    device $name sky130_fd_pr__${type}_01v8 $x [expr {$y + $shift}] 0 {*}$args nf 1 guard 0 botc 0
}

# Tap strip: contact over a box, its li and its diffusion running on past the ends
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect $diffusion $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
}

# First metal over an li strip, joined by a row of mcon
proc strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc port_label {name layer x y index} {
    centred $x $y 0.1
    label $name c $layer
    port make $index
}

# FLOORPLAN
# Capacitors and clamp block in the top row, mirrored about the middle. Resistors, sense pair
# and loads in the bottom row. Lengths in um.
set width 44.0
set height 24.3
set middle 22.0
set row 17.0

# GUARD RING
box values [grid 0.6] [grid 0.6] [grid [expr {$width - 0.6}]] [grid [expr {$height - 0.6}]]
sky130::subconn_guard_draw
set top [expr {$height - 0.6}]
set right [expr {$width - 0.6}]
strap 0.9 0.515 [expr {$right - 0.3}] 0.685
strap 0.9 [expr {$top - 0.085}] [expr {$right - 0.3}] [expr {$top + 0.085}]
strap 0.515 0.9 0.685 [expr {$top - 0.3}]
strap [expr {$right - 0.085}] 0.9 [expr {$right + 0.085}] [expr {$top - 0.3}]
rect m1 0.4 0.4 [expr {$width - 0.4}] 0.8
rect m1 0.4 [expr {$height - 0.8}] [expr {$width - 0.4}] [expr {$height - 0.4}]
rect m1 0.4 0.4 0.8 [expr {$height - 0.4}]
rect m1 [expr {$width - 0.8}] 0.4 [expr {$width - 0.4}] [expr {$height - 0.4}]

# INTEGRATOR CAPACITORS
# Mirror images, so that each has the clamp block on its inner side, its bottom-plate
# contact on its outer side and the same distance to the ring.
set capx 13.195
device xcp sky130_fd_pr__cap_mim_m3_1 [expr {$middle - $capx}] $row h w 11.03 l 11.03
device xcn sky130_fd_pr__cap_mim_m3_1 [expr {$middle + $capx}] $row 0 w 11.03 l 11.03
foreach {x edge} [list 2.62 0.6 [expr {$width - 2.62}] [expr {$width - 0.6}]] {
    stack $x $row 1 3
    wire m1 0.3 $edge $row $x $row
}

# CLAMP BLOCK
# One deep n-well with an n-well ring and a middle n-well strip, which leave two isolated
# p-wells: intp is the body of xclp on the left, intn the body of xcln on the right.
box values [grid [expr {$middle - 5.35}]] [grid [expr {$row - 5.35}]] [grid [expr {$middle + 5.35}]] [grid [expr {$row + 5.35}]]
sky130::deep_nwell_draw
rect nwell [expr {$middle - 0.715}] [expr {$row - 5.35}] [expr {$middle + 0.715}] [expr {$row + 5.35}]
strap [expr {$middle - 4.8}] [expr {$row - 5.465}] [expr {$middle + 4.8}] [expr {$row - 5.295}]

foreach {name gate side} [list xclp [expr {$middle - 2.2}] -1 xcln [expr {$middle + 2.2}] 1] {
    mos $name nfet $gate $row w 6 l 0.15
    set drain [expr {$gate + 0.22 * $side}]
    set body [expr {$gate + 1.0 * $side}]
    tap psc psd [expr {$body - 0.085}] [expr {$row - 3.0}] [expr {$body + 0.085}] [expr {$row + 3.0}]
    strap [expr {$body - 0.085}] [expr {$row - 2.9}] [expr {$body + 0.085}] [expr {$row + 2.9}]
    # drain, gate and body joined over the top gate contact
    rect m1 [expr {min($body, $gate) - 0.145}] [expr {$row + 3.16}] [expr {max($body, $gate) + 0.145}] [expr {$row + 3.39}]
    rect m1 [expr {$body - 0.145}] [expr {$row + 2.9}] [expr {$body + 0.145}] [expr {$row + 3.39}]
    rect m1 [expr {$drain - 0.115}] [expr {$row + 2.9}] [expr {$drain + 0.115}] [expr {$row + 3.2}]
}

# intp on the lower strap, intn on the upper one
set left [expr {$middle - 2.2}]
set rightgate [expr {$middle + 2.2}]
stack [expr {$left - 0.22}] [expr {$row - 1.0}] 1 2
stack [expr {$rightgate - 0.22}] [expr {$row - 1.0}] 1 2
stack [expr {$left + 0.22}] [expr {$row + 1.0}] 1 2
stack [expr {$rightgate + 0.22}] [expr {$row + 1.0}] 1 2
wire m2 0.3 [expr {$left - 0.4}] [expr {$row - 1.0}] 24.0 [expr {$row - 1.0}]
wire m2 0.3 [expr {$left + 0.05}] [expr {$row + 1.0}] [expr {$rightgate + 0.4}] [expr {$row + 1.0}]

# plate leads on fourth metal
rect m4 14.5 [expr {$row - 1.5}] [expr {$middle - 0.3}] [expr {$row - 0.5}]
rect m4 [expr {$middle + 0.3}] [expr {$row + 0.5}] 29.5 [expr {$row + 1.5}]
stack [expr {$middle - 0.5}] [expr {$row - 1.0}] 2 4
stack [expr {$middle + 0.5}] [expr {$row + 1.0}] 2 4

# RESISTORS
# Bars across the cell, top to bottom: xrtop in four bars, xrbot in four, then xrtail in three.
device rdiv sky130_fd_pr__res_high_po_0p35 10.25 7.065 90 l 13.5 nx 8 guard 0
device rtail sky130_fd_pr__res_high_po_0p35 7.0 2.33 90 l 7 nx 3 guard 0
set bars {9.97 9.14 8.31 7.48 6.65 5.82 4.99 4.16}
proc jumper {x y1 y2} { rect m1 $x [expr {$y2 - 0.125}] [expr {$x + 0.3}] [expr {$y1 + 0.125}] }
foreach {upper lower} {0 1 2 3 4 5 6 7} {
    jumper 1.5 [lindex $bars $upper] [lindex $bars $lower]
}
foreach {upper lower} {1 2 3 4 5 6} {
    jumper 18.755 [lindex $bars $upper] [lindex $bars $lower]
}
jumper 1.5 3.16 2.33
jumper 12.2 2.33 1.5
rect m1 0.6 1.375 1.8 1.625
rect m1 18.7 0.6 19.0 4.285

# SENSE PAIR
# Dummy, xsbr, xsap, xsan, xsbr, dummy: side a in the middle, side b around it.
set sense {dummy xsbr1 xsap xsan xsbr2 dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {20.8 + 1.6 * $k}]
    set name [lindex $sense $k]
    if {$name eq "dummy"} { set name xsdummy$k }
    mos $name nfet $x 2.6 w 1 l 0.5
    if {$k == 0 || $k == 5} {
        rect m1 [expr {$x - 0.51}] 3.0 $x 3.49
        rect m1 [expr {$x - 0.51}] 0.6 [expr {$x - 0.28}] 2.1
        rect m1 [expr {$x + 0.28}] 0.6 [expr {$x + 0.51}] 2.1
    } else {
        rect m1 [expr {$x - 0.51}] 1.25 [expr {$x - 0.28}] 2.1
    }
}
wire m1 0.3 21.89 1.4 26.92 1.4
foreach {x y} {22.795 2.25 24.395 2.85 25.995 2.85 27.595 2.25} { stack $x $y 1 2 }
wire m2 0.3 22.795 2.25 29.95 2.25
wire m2 0.3 24.395 2.85 29.35 2.85

# vref to both xsbr gates
rect m1 22.17 3.26 22.63 3.9
rect m1 26.97 3.26 27.43 3.9
wire m1 0.23 19.17 7.065 19.9 7.065
wire m1 0.3 19.9 7.065 19.9 3.9
wire m1 0.3 19.9 3.9 27.43 3.9

# tail from xrtail to the sources
stack 11.0 3.16 1 2
stack 22.0 1.4 1 2
wire m2 0.3 11.0 3.16 22.0 3.16
wire m2 0.3 22.0 3.16 22.0 1.4

# integrator nodes down to the gates
stack 24.0 3.375 1 2
wire m2 0.3 24.0 3.375 24.0 [expr {$row - 1.0}]
stack 25.6 3.375 1 4
wire m4 0.4 25.6 3.375 25.6 [expr {$row + 1.5}]

# LOADS
# Dummy, xlb, xla, xla, xlb, dummy in one n-well, with an n-tap row tied to vdd below them.
rect nwell 29.9 1.3 42.6 6.75
tap nsc nsd 30.3 1.515 42.2 1.685
strap 30.4 1.515 42.1 1.685
set loads {dummy xlb1 xla1 xla2 xlb2 dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {31.0 + 2.1 * $k}]
    set name [lindex $loads $k]
    if {$name eq "dummy"} { set name xldummy$k }
    mos $name pfet $x 4.2 w 4 l 1
    rect m1 [expr {$x - 0.76}] 1.45 [expr {$x - 0.53}] 2.2
    if {$k == 0 || $k == 5} {
        rect m1 [expr {$x - 0.76}] 6.1 [expr {$x - 0.2}] 6.635
        rect m1 [expr {$x + 0.53}] 1.45 [expr {$x + 0.76}] 2.2
    } else {
        rect m1 [expr {$x + 0.2}] 6.1 [expr {$x + 0.76}] 6.635
    }
}
foreach {x y} {33.745 3.9 35.845 4.5 37.945 4.5 40.045 3.9} { stack $x $y 1 2 }
wire m2 0.3 29.95 3.9 40.2 3.9
wire m2 0.3 29.35 4.5 38.1 4.5
wire m2 0.3 29.95 3.9 29.95 2.25
wire m2 0.3 29.35 4.5 29.35 2.85

# SUPPLY
# vdd on third metal to the loads, the top of the divider and the deep n-well ring
stack 42.0 1.6 1 3
stack 18.3 9.97 1 3
stack $middle [expr {$row - 5.38}] 1 3
# The rail keeps 1.2 um from the capacitors' bottom plates.
wire m3 0.5 42.0 1.6 42.0 9.8
wire m3 0.5 18.3 9.8 42.0 9.8
wire m3 0.5 $middle 9.8 $middle [expr {$row - 5.38}]

# PORTS
port_label intp m4 17.0 [expr {$row - 1.0}] 1
port_label intn m4 27.0 [expr {$row + 1.0}] 2
port_label cmfb m2 29.35 3.6 3
port_label vdd m3 30.0 9.8 4
port_label vss m1 $middle 0.6 5

select top cell
gds write integ.gds
quit -noprompt
