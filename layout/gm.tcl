# HELPERS
drc off
snap internal
load gm -silent
box values 0 0 0 0

# Magic's internal grid is 5 nm
proc grid {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of the given width centred on a horizontal or vertical line
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via from first to second metal. Each metal runs on 0.05 um past the cut on two
# opposite sides, along x (h) or along y (v).
proc via1 {x y {lower v} {upper h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer direction} [list m1 $lower m2 $upper] {
        if {$direction eq "h"} {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        }
    }
}

# Via from second to third metal, the second metal running along x
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack {x y {lower v}} {
    via1 $x $y $lower h
    via2 $x $y
}

# Kit device generator placed with its origin at (x, y)
array set generated {}
proc device {gencell x y args} {
    global generated
    set key [list $gencell {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [grid $x]i [grid $y]i
}

# First metal over the li of a long-gate poly contact
proc gatepad {x y} {
    rect mcon [expr {$x - 0.42}] [expr {$y - 0.085}] [expr {$x + 0.42}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.48}] [expr {$y - 0.115}] [expr {$x + 0.48}] [expr {$y + 0.115}]
}

# Tap ring on the centre line of a box: diffusion, contact, li, mcon and first metal
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        foreach {layer half} [list $diffusion 0.215 $contact 0.085 li 0.165 mcon 0.085 m1 0.175] {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        }
    }
}

set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make [incr port_index]
}

# Third-metal buses: each via2 on a bus widens the bus's span, and the buses are painted last
array set span {}
proc tobus {net x y {width 0.28}} {
    global bus
    wire m2 $width $x $y $bus($net) $y
    via2 $bus($net) $y
    extend $net $y
}

proc extend {net y} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set span($net) [list $y $y]
    }
}

# MIRROR ROWS
# A row is a list of strips {centre nf diffusion-nets gate-nets} of unit fingers (l = 1).
# Sources and dummies go down to the rail bar, a diode's drain up into the gate bar, and
# every other drain to its net's track. A dummy's gate net is "-".
# The tails run on third metal, away from the other tracks, to keep their load small.
set tails {ptail ntail}
set pitch 1.29
proc mirror_row {device w y strips rail gate track side} {
    global pitch ring_of tails bus
    set nearest [expr {$side eq "left" ? "min" : "max"}]
    set farthest [expr {$side eq "left" ? "max" : "min"}]
    set half [expr {$w / 2.0}]
    set pad [expr {$y + $half + ($device eq "pfet" ? 0.32 : 0.275)}]
    set fingers {}
    set vias {}
    foreach strip $strips {
        lassign $strip centre nf nets gates
        device sky130_fd_pr__${device}_01v8 $centre $y w $w l 1 nf $nf guard 0 viagate 0
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$centre + ($j - $nf / 2.0) * $pitch}]
            set net [lindex $nets $j]
            if {$net eq $rail} {
                rect m1 [expr {$x - 0.115}] [expr {$y - $half}] [expr {$x + 0.115}] [expr {$y - $half - 0.4}]
            } elseif {$net eq $gate} {
                rect m1 [expr {$x - 0.115}] [expr {$y + $half}] [expr {$x + 0.115}] $pad
            } else {
                set ytrack [expr {$y + [dict get $track $net]}]
                if {$net in $tails} { stack $x $ytrack } else { via1 $x $ytrack }
                dict lappend vias $net $x
            }
        }
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$centre + ($k + 0.5 - $nf / 2.0) * $pitch}]
            gatepad $x $pad
            set role [lindex $gates $k]
            lappend fingers [list $x $role]
            if {$role eq "-"} {
                # dummy gate to the rail diffusion on its outer side
                set outer [expr {$k < $nf / 2 ? -1 : 1}]
                set xs [expr {$x + $outer * $pitch / 2.0}]
                if {[lindex $nets [expr {$k + ($outer + 1) / 2}]] ne $rail} {
                    error "dummy finger without a rail diffusion beside it"
                }
                rect m1 [expr {$xs + $outer * 0.115}] [expr {$y + $half - 0.1}] \
                    [expr {$x + $outer * 0.2}] [expr {$pad + 0.115}]
            }
        }
    }

    # bars over runs of equal gates
    for {set k 1} {$k < [llength $fingers]} {incr k} {
        lassign [lindex $fingers [expr {$k - 1}]] x0 role0
        lassign [lindex $fingers $k] x1 role1
        if {$role0 eq $role1} {
            rect m1 $x0 [expr {$pad - 0.115}] $x1 [expr {$pad + 0.115}]
        }
    }

    # rail bar, from ring side to ring side
    lassign $ring_of($device) left right
    rect m1 $left [expr {$y - $half - 0.35}] $right [expr {$y - $half - 0.75}]

    # tracks to the buses on the cell's own side
    dict for {net xs} $vias {
        set ytrack [expr {$y + [dict get $track $net]}]
        set x [tcl::mathfunc::$farthest {*}$xs]
        if {$net in $tails} {
            wire m3 0.3 $x $ytrack $bus($net) $ytrack
            extend $net $ytrack
        } else {
            tobus $net $x $ytrack 0.3
        }
    }

    # gate bar to its bus from the finger nearest that side
    set real {}
    foreach finger $fingers {
        if {[lindex $finger 1] eq $gate} { lappend real [lindex $finger 0] }
    }
    set xg [tcl::mathfunc::$nearest {*}$real]
    via1 $xg $pad h h
    tobus $gate $xg $pad
}

# Diffusion nets of a run of pairs: each pair's drain, then the shared source
proc pairs {sequence rail} {
    set nets {}
    foreach net $sequence { lappend nets $net $rail }
    return $nets
}

# BUSES
# Third metal, the pfet mirror's nets on the left and the nfet mirror's on the right.
# ptail and ntail lie innermost, because they leave their bus towards the middle.
array set bus {
    ptail -23.0 pgate -23.7 pd1 -24.4 pd2 -25.1 pd3 -25.8
    ntail 22.5 ngate 23.2 nd1 23.9 nd2 24.6 nd3 25.3
}

# Tap rings of the two mirrors, by centre line
array set ring_of {pfet {-22.0 22.0} nfet {-20.7 20.7}}

# PFET MIRROR
# Three rows in point symmetry about the middle row's centre: the top row is the bottom row
# reversed, and the middle row is symmetric in itself. xpd0 and xpd1 are single fingers at
# the two breaks of the middle row, where xpd0's drain runs up into the gate bar.
set prow {pd3 pd3 ptail pd3 pd2 pd3 ptail pd3 pd3 pd2 pd3 ptail pd3 pd3}
set pa {pd3 ptail pd3}
set pb {pd2 ptail pd3}
set ptrack {pd3 -1.5 pd2 -0.9 pd1 -0.3 ptail 1.3}
set yp {28.0 33.6 39.2}

proc outer_pfet_row {sequence} {
    set nets [concat {vdd vdd vdd} [pairs $sequence vdd] {vdd vdd}]
    set gates [concat {- -} [lrepeat 28 pgate] {- -}]
    return [list [list 0 32 $nets $gates]]
}
set pmiddle [list \
    [list -15.48 8 [concat {vdd vdd} [pairs $pa vdd] pgate] [concat - [lrepeat 7 pgate]]] \
    [list 0 14 [concat {pd1 vdd} [pairs [concat $pb [lreverse $pb]] vdd] pd1] [lrepeat 14 pgate]] \
    [list 15.48 8 [concat {pgate vdd} [pairs [lreverse $pa] vdd] vdd] [concat [lrepeat 7 pgate] -]]]

mirror_row pfet 4 [lindex $yp 0] [outer_pfet_row $prow] vdd pgate $ptrack left
mirror_row pfet 4 [lindex $yp 1] $pmiddle vdd pgate $ptrack left
mirror_row pfet 4 [lindex $yp 2] [outer_pfet_row [lreverse $prow]] vdd pgate $ptrack left

rect nwell -22.5 24.2 22.5 42.7
ring nsubdiff nsubdiffcont -22.0 24.7 22.0 42.2

# NFET MIRROR
# Same scheme. xnsnk's odd pair sits at the centre of the middle row.
set nrow {nd3 nd3 ntail nd3 nd2 nd3 ntail nd3 nd3 nd2 nd3 ntail nd3 nd3}
set na {nd3 ntail nd3}
set nb {nd2 nd3}
set ntrack {nd3 -0.75 nd2 -0.3 nd1 0.15 ntail 0.65}
set yn {0.0 3.6 7.2}

proc outer_nfet_row {sequence} {
    set nets [concat {vss vss} [pairs $sequence vss] vss]
    set gates [concat - [lrepeat 28 ngate] -]
    return [list [list 0 30 $nets $gates]]
}
set nmiddle [list \
    [list -14.19 8 [concat {vss vss} [pairs $na vss] ngate] [concat - [lrepeat 7 ngate]]] \
    [list 0 12 [concat {nd1 vss} [pairs [concat $nb ntail [lreverse $nb]] vss] nd1] [lrepeat 12 ngate]] \
    [list 14.19 8 [concat {ngate vss} [pairs [lreverse $na] vss] vss] [concat [lrepeat 7 ngate] -]]]

mirror_row nfet 2 [lindex $yn 0] [outer_nfet_row $nrow] vss ngate $ntrack right
mirror_row nfet 2 [lindex $yn 1] $nmiddle vss ngate $ntrack right
mirror_row nfet 2 [lindex $yn 2] [outer_nfet_row [lreverse $nrow]] vss ngate $ntrack right

ring psubdiff psubdiffcont -20.7 -2.3 20.7 9.15

# RANGE SWITCHES
# Every short-gate strip has r1 on its lower poly contacts and r0 on its upper ones, which
# meet first-metal lines below and above the middle band.
set yc 16.8
set r1_line 10.85
set r0_line 22.7

# xps3a, xps3b: pd3 | ps3 | pgate
device sky130_fd_pr__nfet_01v8 -19.5 $yc w 10 l 0.15 nf 2 guard 0
via1 -19.98 14.0
tobus pd3 -19.98 14.0
via1 -19.02 $yc
# xps1a, xps1b, xps2: pgate | pd1 | pgate | pd2
device sky130_fd_pr__nfet_01v8 -16.5 $yc w 4 l 0.15 nf 3 guard 0
via1 -17.22 $yc
via1 -16.26 $yc
via1 -16.74 18.2
tobus pd1 -16.74 18.2
via1 -15.78 15.4
tobus pd2 -15.78 15.4

foreach {x pad} {-19.74 -5.275 -16.98 -2.275 -16.02 -2.275} {
    wire m1 0.23 $x [expr {$yc + $pad}] $x $r1_line
}
foreach {x pad} {-19.26 5.275 -16.5 2.275} {
    wire m1 0.23 $x [expr {$yc + $pad}] $x $r0_line
}

# xns3a, xns3b, xns1a, xns1b, xns2: nd3 | ns3 | ngate | nd1 | ngate | nd2
# The drains leave on second-metal stubs: ngate upwards, the others down to their lines.
device sky130_fd_pr__nfet_01v8 8.0 $yc w 1 l 0.15 nf 5 guard 0
foreach x {6.8 7.76 8.24 8.72 9.2} { via1 $x $yc v v }
wire m2 0.26 7.76 $yc 7.76 19.45
wire m2 0.26 8.72 $yc 8.72 19.45
tobus ngate 7.76 19.45
foreach {x net y} {6.8 nd3 12.6 8.24 nd1 13.3 9.2 nd2 14.0} {
    wire m2 0.26 $x $yc $x $y
    tobus $net $x $y
}
foreach x {7.04 8.0 8.96} { wire m1 0.23 $x [expr {$yc - 0.775}] $x $r1_line }
foreach x {7.52 8.48} { wire m1 0.23 $x [expr {$yc + 0.775}] $x $r0_line }

wire m1 0.3 -19.74 $r1_line 8.96 $r1_line
wire m1 0.3 -19.26 $r0_line 8.48 $r0_line

# SOURCE FEED
# xpfeed: vss | pgate | vss, its sources down to the nfet mirror's ring
device sky130_fd_pr__nfet_01v8 -12.5 $yc w 2 l 1 nf 2 guard 0 viagate 0
foreach x {-13.145 -11.855} { gatepad $x [expr {$yc + 1.275}] }
rect m1 -13.145 [expr {$yc + 1.16}] -11.855 [expr {$yc + 1.39}]
via1 -12.5 $yc
tobus pgate -12.5 $yc
foreach x {-13.79 -11.21} {
    via1 $x 16.3 v v
    wire m2 0.26 $x 16.3 $x 9.15
    via1 $x 9.15 h v
}

# SINK FEED AND TRIM
# xnfeed, xnfeed, xntrim: vdd | ngate | vdd | ngate, in a vdd n-well of their own
device sky130_fd_pr__pfet_01v8 15.5 $yc w 4 l 1 nf 3 guard 0 viagate 0
rect nwell 11.8 13.1 19.2 20.5
ring nsubdiff nsubdiffcont 12.3 13.6 18.7 20.0
foreach x {14.21 15.5 16.79} { gatepad $x [expr {$yc + 2.32}] }
rect m1 14.21 [expr {$yc + 2.205}] 15.5 [expr {$yc + 2.435}]
foreach x {13.565 16.145} { rect m1 [expr {$x - 0.115}] 14.8 [expr {$x + 0.115}] 13.6 }
via1 14.855 $yc
via1 17.435 $yc
tobus ngate 14.855 $yc
via1 15.5 20.0 h v
wire m2 0.26 15.5 20.0 15.5 24.7
via1 15.5 24.7 h v

# STEERING
# xpout and xpdum in an n-well of their own, whose ring and sources are ptail:
# outp | ptail | dummy, enb on the lower contact and en on the upper one.
device sky130_fd_pr__pfet_01v8 -6.0 $yc w 8 l 0.15 nf 2 guard 0
rect nwell -8.3 11.1 -3.7 22.5
ring nsubdiff nsubdiffcont -7.8 11.6 -4.2 22.0
stack -6.0 19.6
stack -7.8 19.6 h
wire m3 0.4 $bus(ptail) 19.6 -6.0 19.6
extend ptail 19.6

# xndum and xnout: dummy | ntail | outn, enb below and en above
device sky130_fd_pr__nfet_01v8 0.0 $yc w 3 l 0.15 nf 2 guard 0
stack 0.0 17.9
wire m3 0.4 0.0 17.9 $bus(ntail) 17.9
extend ntail 17.9

via1 -5.76 21.12 h h
via1 0.24 18.575 h h
wire m2 0.26 -5.76 21.12 0.24 21.12
wire m2 0.26 0.24 21.12 0.24 18.575
via1 -6.24 12.48 h h
via1 -0.24 15.025 h h
wire m2 0.26 -6.24 12.48 -0.24 12.48
wire m2 0.26 -0.24 12.48 -0.24 15.025

# DUMMY LEVEL
# xrdu and xrdd stand side by side on the right, their lower ends joined at the dummy net.
device sky130_fd_pr__res_high_po_0p35 27.0 23.0 w 0.35 l 21 guard 0
device sky130_fd_pr__res_high_po_0p35 28.4 23.0 w 0.35 l 21 guard 0
stack -5.52 13.5
stack -0.48 15.8
wire m3 0.4 -5.52 13.5 -5.52 11.5
wire m3 0.4 -0.48 15.8 -0.48 11.5
wire m3 0.4 -5.52 11.5 21.7 11.5
via2 21.7 11.5
wire m2 0.28 21.7 11.5 28.4 11.5
via1 27.0 11.5
via1 28.4 11.5

# xrdu's top to the pfet mirror's ring, xrdd's top to the guard ring
via1 27.0 34.5
via1 22.0 34.5
wire m2 0.28 22.0 34.5 27.0 34.5
wire m1 0.3 28.4 34.5 29.8 34.5

# GUARD RING
ring psubdiff psubdiffcont -27.0 -3.5 29.8 43.6
wire m1 0.4 0.0 -2.3 0.0 -3.5

# BUSES
foreach net [array names span] {
    lassign $span($net) low high
    wire m3 0.4 $bus($net) $low $bus($net) $high
}

# PORTS
port_label en m2 -3.0 20.99 -2.6 21.25
port_label enb m2 -3.0 12.35 -2.6 12.61
port_label r1 m1 -10.0 10.7 -9.6 11.0
port_label r0 m1 -10.0 22.55 -9.6 22.85
via1 -6.48 20.3
wire m2 0.26 -6.48 20.3 -6.48 23.3
port_label outp m2 -6.61 23.0 -6.35 23.3
via1 0.48 16.0
port_label outn m2 0.35 15.87 0.61 16.13
port_label cmfb m1 16.6 19.005 17.0 19.235
port_label nbias m1 -12.7 17.96 -12.3 18.19
port_label pbias m1 14.7 19.005 15.1 19.235
port_label vdd m1 -0.2 42.025 0.2 42.375
port_label vss m1 -0.2 43.425 0.2 43.775

select top cell
gds write gm.gds
quit -noprompt
