# HELPERS
drc off
snap internal
load fbdac -silent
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

# Transistor with one gate contact (top or bottom), placed by the centre of its diffusion.
# The generator centres the cell on its box, which moves the diffusion 0.155 um (nfet) or
# 0.18 um (pfet) away from the contact.
proc mos {name type x y side args} {
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    if {$side eq "top"} {
        device $name sky130_fd_pr__${type}_01v8 $x [expr {$y + $shift}] 0 {*}$args nf 1 guard 0 botc 0
    } else {
        device $name sky130_fd_pr__${type}_01v8 $x [expr {$y - $shift}] 0 {*}$args nf 1 guard 0 topc 0
    }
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
# An nfet row at the bottom and a pfet row above it, with the gate buses in the channel between
# them. Each row holds five feed units, a dummy, the 27 mirror units and a dummy, and ends in the
# steering switches. Lengths in um.
set width 71.2
set height 12.0
set pitch 1.9
set first 2.2
set nrow 2.5
set prow 8.0
set steerp 67.8
set steern 69.0
proc unit {i} { global first pitch; return [expr {$first + $pitch * $i}] }

# Mirror units: 27 from index 6, with the stack at mirror positions 4, 10, 16 and 22, whose
# centroid is the array's middle
set stack {10 16 22 28}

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

# SINK ROW
# Sources on the left column, drains on the right, gate contacts on top
for {set i 0} {$i < 34} {incr i} {
    set x [unit $i]
    set chain [lsearch $stack $i]
    if {$i < 5} {
        set name xpfeed[expr {$i + 1}]
    } elseif {$i == 5 || $i == 33} {
        set name xndummy$i
    } elseif {$chain >= 0} {
        set name xns[expr {$chain + 1}]
    } else {
        set name xnd$i
    }
    mos $name nfet $x $nrow top w [expr {$i < 5 ? 2.03 : 2}] l [expr {$i < 5 ? 0.96 : 1}]
    set gate [expr {$nrow + 1.275}]
    if {$i == 5 || $i == 33} {
        rect m1 [expr {$x - 0.76}] [expr {$gate - 0.42}] [expr {$x - 0.2}] [expr {$gate + 0.115}]
        rect m1 [expr {$x + 0.53}] 0.6 [expr {$x + 0.76}] [expr {$nrow - 1.0}]
    } else {
        rect m1 [expr {$x - 0.48}] [expr {$gate - 0.115}] [expr {$x + 0.48}] [expr {$nrow + 2.05}]
    }
    if {$chain <= 0} {
        rect m1 [expr {$x - 0.76}] 0.6 [expr {$x - 0.53}] [expr {$nrow - 1.0}]
    }
    if {$i > 5 && $i < 33 && $chain < 0} {
        rect m1 [expr {$x + 0.2}] [expr {$gate - 0.42}] [expr {$x + 0.76}] [expr {$gate + 0.115}]
    }
}

# SOURCE ROW
# Sources on the left column, drains on the right, gate contacts below
for {set i 0} {$i < 34} {incr i} {
    set x [unit $i]
    set chain [lsearch $stack $i]
    if {$i < 5} {
        set name xnfeed[expr {$i + 1}]
    } elseif {$i == 5 || $i == 33} {
        set name xpdummy$i
    } elseif {$chain >= 0} {
        set name xps[expr {$chain + 1}]
    } else {
        set name xpd$i
    }
    mos $name pfet $x $prow bottom w [expr {$i < 5 ? 4.06 : 4}] l [expr {$i < 5 ? 0.96 : 1}]
    set gate [expr {$prow - 2.32}]
    if {$i == 5 || $i == 33} {
        rect m1 [expr {$x - 0.76}] [expr {$gate - 0.115}] [expr {$x - 0.2}] [expr {$gate + 0.42}]
        rect m1 [expr {$x + 0.53}] [expr {$prow + 2.0}] [expr {$x + 0.76}] 10.75
    } else {
        rect m1 [expr {$x - 0.48}] 4.95 [expr {$x + 0.48}] [expr {$gate + 0.115}]
    }
    if {$chain <= 0} {
        rect m1 [expr {$x - 0.76}] [expr {$prow + 2.0}] [expr {$x - 0.53}] 10.75
    }
    if {$i > 5 && $i < 33 && $chain < 0} {
        rect m1 [expr {$x + 0.2}] [expr {$gate - 0.115}] [expr {$x + 0.76}] [expr {$gate + 0.42}]
    }
}

# N-WELL AND TAPS
rect nwell 1.0 5.0 69.8 10.9
tap nsc nsd 1.6 10.515 69.2 10.685
strap 1.7 10.515 69.1 10.685

# GATE BUSES
set feedend [expr {[unit 4] + 0.48}]
wire m1 0.3 [expr {[unit 0] - 0.33}] 4.4 [expr {$feedend - 0.15}] 4.4
wire m1 0.3 [expr {[unit 0] - 0.33}] 5.1 [expr {$feedend - 0.15}] 5.1
wire m1 0.3 12.2 4.4 [expr {[unit 32] + 0.33}] 4.4
wire m1 0.3 11.2 5.1 [expr {[unit 32] + 0.33}] 5.1

# FEED DRAINS
# xpfeed pulls pg down from the sink row, xnfeed pushes ng up from the source row
for {set i 0} {$i < 5} {incr i} {
    stack [expr {[unit $i] + 0.645}] $nrow 1 2
    stack [expr {[unit $i] + 0.645}] $prow 1 2
}
wire m2 0.3 [expr {[unit 0] + 0.645}] $nrow 11.2 $nrow
wire m2 0.3 11.2 $nrow 11.2 5.1
stack 11.2 5.1 1 2
wire m2 0.3 [expr {[unit 0] + 0.645}] $prow 12.2 $prow
wire m2 0.3 12.2 $prow 12.2 4.4
stack 12.2 4.4 1 2

# STACKS
# n1 to n3 and p1 to p3 on second metal along each row, then ntail and ptail to the switches
foreach y [list $nrow $prow] {
    foreach {from to} [list 10 16 16 22 22 28] {
        set x1 [expr {[unit $from] + 0.645}]
        set x2 [expr {[unit $to] - 0.645}]
        stack $x1 $y 1 2
        stack $x2 $y 1 2
        wire m2 0.3 $x1 $y $x2 $y
    }
    stack [expr {[unit 28] + 0.645}] $y 1 2
    wire m2 0.3 [expr {[unit 28] + 0.645}] $y 66.8 $y
}
wire m2 0.3 66.8 $nrow 66.8 1.5
wire m2 0.3 66.8 1.5 68.4 1.5
wire m2 0.3 66.8 $prow 66.8 9.0
wire m2 0.3 66.8 9.0 68.4 9.0

# STEERING
# Sources face each other and share a bridge to the tail. Drains on the outer columns.
mos xnp nfet $steerp $nrow top w 0.42 l 0.15
mos xnn nfet $steern $nrow top w 0.42 l 0.15
mos xpp pfet $steerp $prow bottom w 0.42 l 0.15
mos xpn pfet $steern $prow bottom w 0.42 l 0.15
foreach {y tap} [list $nrow 1.5 $prow 9.0] {
    rect m1 [expr {$steerp + 0.105}] [expr {$y - 0.21}] [expr {$steern - 0.105}] [expr {$y + 0.21}]
    wire m1 0.3 68.4 $y 68.4 $tap
    stack 68.4 $tap 1 2
    stack [expr {$steerp - 0.22}] $y 1 2
    stack [expr {$steern + 0.22}] $y 1 2
}
wire m2 0.3 [expr {$steerp - 0.22}] $nrow [expr {$steerp - 0.22}] $prow
wire m2 0.3 [expr {$steern + 0.22}] $nrow [expr {$steern + 0.22}] $prow
foreach x [list $steerp $steern] {
    rect m1 [expr {$x - 0.145}] [expr {$nrow + 0.37}] [expr {$x + 0.145}] [expr {$prow - 0.415}]
}

# PORTS
port_label s m1 $steerp 5.2 1
port_label sb m1 $steern 5.2 2
port_label intp m2 [expr {$steerp - 0.22}] 5.2 3
port_label intn m2 [expr {$steern + 0.22}] 5.2 4
port_label nbias m1 [unit 2] 4.4 5
port_label pbias m1 [unit 2] 5.1 6
port_label vdd m1 35.0 10.6 7
port_label vss m1 35.0 0.6 8

select top cell
gds write fbdac.gds
quit -noprompt
