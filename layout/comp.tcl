# DRAWING HELPERS
# Coordinates below are in um from the cell's axis (x) and the middle of the ring's bottom side (y).
set origin {12.25 0.25}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin dx dy
    box values [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]] [um [expr {$x2 + $dx}]] [um [expr {$y2 + $dy}]]
    paint $layer
}

proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A tap strip along x or y: diffusion 0.4 wide, metal1 0.5 wide, contacts kept 0.5 from the ends.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {lassign {psd psc} diffusion contact} else {lassign {nsd nsc} diffusion contact}
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$horizontal} {
        rect $diffusion $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
        rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rect m1 $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
        rect $contact [expr {$x1 + 0.5}] [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.5}] [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
    } else {
        rect $diffusion [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect m1 [expr {$xc - 0.25}] $y1 [expr {$xc + 0.25}] $y2
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.5}] [expr {$xc + 0.085}] [expr {$y2 - 0.5}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.5}] [expr {$xc + 0.085}] [expr {$y2 - 0.5}]
    }
}

# DEVICES
# fet places one generator device by the centre of its diffusion and wires its three terminals: a rail net
# gets a metal1 strap to the row's rail, any other net a via to metal2 and an entry in ::stubs for its track.
# The generator's origin sits 0.155 um (nfet) or 0.18 um (pfet) off the diffusion centre, towards the gate
# contact, because only one gate contact is drawn.
proc fet {kind w l x y left gate right {gatecontact ""}} {
    global rails stubs
    switch $kind {
        n {set type nfet_01v8; set side top}
        nlvt {set type nfet_01v8_lvt; set side top}
        p {set type pfet_01v8; set side bottom}
    }
    if {$gatecontact ne ""} {set side $gatecontact}
    if {$side eq "top"} {lassign {1 0} topc botc} else {lassign {0 1} topc botc}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    set yorigin [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    lassign $::origin dx dy
    box values [um [expr {$x + $dx}]] [um [expr {$yorigin + $dy}]] [um [expr {$x + $dx}]] [um [expr {$yorigin + $dy}]]
    getcell $cell child 0 0

    set strip [expr {$l / 2.0 + 0.145}]
    set column [expr {$strip + 0.28}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    foreach net [list $left $right] sign {-1 1} {
        set xs [expr {$x + $sign * $strip}]
        if {[dict exists $rails $net]} {
            set rail [dict get $rails $net]
            set ya [expr {min($rail, $y)}]
            set yb [expr {max($rail, $y)}]
            rect m1 [expr {$xs - 0.115}] $ya [expr {$xs + 0.115}] $yb
        } else {
            set xv [expr {$x + $sign * $column}]
            rect m1 [expr {min($xs, $xv)}] [expr {$y - 0.16}] [expr {max($xs, $xv)}] [expr {$y + 0.16}]
            via12 $xv $y
            lappend stubs $net $xv $y
        }
    }
    set yg [expr {$side eq "top" ? $top + 0.36 : $bottom - 0.36}]
    if {[dict exists $rails $gate]} {
        set rail [dict get $rails $gate]
        rect m1 [expr {$x - $strip - 0.115}] [expr {min($rail, $y)}] [expr {$x + $strip + 0.115}] $y
    } else {
        via12 $x $yg
        lappend stubs $gate $x $yg
    }
}

# A dummy keeps the outer input devices in the same surroundings as the inner ones; every terminal is on
# vss, so LVS drops it.
proc dummy {w x y} {
    fet nlvt $w 0.15 $x $y vss vss vss bottom
}

# TRACKS
# Each entry of route is a metal3 track: net, height and span. A terminal joins the track of its net that
# spans its x and lies nearest in height, through a metal2 stub in its own column.
proc route {entries} {
    global stubs
    set tracks {}
    foreach {net y x1 x2} $entries {
        foreach {other yo a b} $tracks {
            if {abs($y - $yo) < 0.01 && $x1 < $b + 0.3 - 1e-6 && $x2 > $a - 0.3 + 1e-6} {
                error "track of $net overlaps $other's at y = $y"
            }
        }
        lappend tracks $net $y $x1 $x2
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }

    foreach {name x yv} $stubs {
        set best ""
        foreach {net y x1 x2} $tracks {
            if {$net ne $name || $x < $x1 + 0.17 || $x > $x2 - 0.17} continue
            if {$best eq "" || abs($y - $yv) < abs($best - $yv)} {set best $y}
        }
        if {$best eq ""} {error "terminal of $name at x = $x has no track"}
        rect m2 [expr {$x - 0.1}] [expr {min($yv, $best)}] [expr {$x + 0.1}] [expr {max($yv, $best)}]
        via23 $x $best
        set span($name,$x,$yv) [lsort -real [list $yv $best]]
    }

    # stubs sharing a column must not meet
    foreach {name x yv} $stubs {
        foreach {other xo yo} $stubs {
            if {$other eq $name || abs($x - $xo) > 0.45} continue
            lassign $span($name,$x,$yv) a1 a2
            lassign $span($other,$xo,$yo) b1 b2
            if {$a1 < $b2 + 0.55 && $b1 < $a2 + 0.55} {error "stubs of $name and $other meet at x = $x"}
        }
    }
}

# A twist swaps two nets between the rows low and high. The straight net turns between the rows in a
# metal3 column at x = middle. The bridged net goes down to metal2 at (from, low), passes under the straight
# one and comes back up at (to, high), running along the row named by run.
proc twist {low high middle from to run} {
    rect m3 [expr {$middle - 0.17}] [expr {$low - 0.17}] [expr {$middle + 0.17}] [expr {$high + 0.17}]
    via23 $from $low
    via23 $to $high
    set y [expr {$run eq "low" ? $low : $high}]
    set x [expr {$run eq "low" ? $to : $from}]
    rect m2 [expr {min($from, $to) - 0.1}] [expr {$y - 0.1}] [expr {max($from, $to) + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Joins two tracks of one net in a column that no other stub uses.
proc link {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via23 $x $y1
    via23 $x $y2
}

# A net whose terminals all lie in one column is joined in that column, with no track.
proc column {net} {
    global stubs track
    set ys {}
    set kept {}
    foreach {name xv yv} $stubs {
        if {$name ne $net} {
            lappend kept $name $xv $yv
            continue
        }
        set x $xv
        lappend ys $yv
    }
    set stubs $kept
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    dict set track $net [list $x [expr {($y1 + $y2) / 2.0}]]
}

proc pin {name layer {x ""} {y ""}} {
    if {$x eq ""} {lassign [dict get $::track $name] x y}
    lassign $::origin dx dy
    box values [um [expr {$x + $dx - 0.1}]] [um [expr {$y + $dy - 0.1}]] [um [expr {$x + $dx + 0.1}]] [um [expr {$y + $dy + 0.1}]]
    label $name c $layer
    port make
}

# CELL
load comp
set rails [dict create vss 0.0 vdd 13.1]
set stubs {}
set track {}

# guard ring, vss
tap p -12.0 0.0 12.0 0.0
tap p -12.0 14.3 12.0 14.3
tap p -12.0 -0.2 -12.0 14.5
tap p 12.0 -0.2 12.0 14.5

# NFET ROW
# Diffusion bottoms at 3.1. The clock inverter and the tail are split in two halves, one each side of the
# axis. The input pair takes its gate contacts at the bottom, next to its own channel. Each half of the pair
# has its drains on the inside, so sidep and siden face each other and the tails face the dummy and the
# other half. The pair, its dummies, the tail and the latch nfets are low-Vt devices, because at ss, 1.71 V,
# -40 C the regular ones have too little overdrive at an input common mode of vdd/2.
fet n 1 0.15 -10.4 3.6 vss clk ck
fet n 0.42 0.15 -8.8 3.31 vss latp outp
fet nlvt 2 0.15 -7.2 4.1 sidep latn latp
fet nlvt 4 0.15 -5.6 5.1 tail ck vss
dummy 4 -4.0 5.1
fet nlvt 4 0.15 -2.4 5.1 tail inp sidep bottom
fet nlvt 4 0.15 -0.8 5.1 siden inn tail bottom
fet nlvt 4 0.15 0.8 5.1 tail inn siden bottom
fet nlvt 4 0.15 2.4 5.1 sidep inp tail bottom
dummy 4 4.0 5.1
fet nlvt 4 0.15 5.6 5.1 vss ck tail
fet nlvt 2 0.15 7.2 4.1 latn latp siden
fet n 0.42 0.15 8.8 3.31 outn latn vss
fet n 1 0.15 10.4 3.6 ck clk vss

# PFET ROW
# Under the vdd tap, diffusion tops at 12.4. The clock inverter's pfet halves stand over its nfet halves, so
# clk and ck each join them in one column at the ends of the cell. The side resets stand over the dummies
# with their drains on the inside. The output pfets sit lower, with their gate vias on the latch tracks,
# because a via 0.38 um off the track leaves a metal2 notch.
tap n -11.0 13.1 11.0 13.1
rect nwell -11.3 10.0 11.3 13.6
fet p 2 0.15 -10.4 11.4 vdd clk ck
fet p 1.26 0.15 -8.8 11.39 vdd latp outp
fet p 2 0.15 -7.2 11.4 vdd latn latp
fet p 0.84 0.15 -5.6 11.98 vdd ck latp
fet p 0.84 0.15 -4.0 11.98 vdd ck sidep
fet p 0.84 0.15 4.0 11.98 siden ck vdd
fet p 0.84 0.15 5.6 11.98 latn ck vdd
fet p 2 0.15 7.2 11.4 latn latp vdd
fet p 1.26 0.15 8.8 11.39 outn latn vdd
fet p 2 0.15 10.4 11.4 ck clk vdd

# CHANNELS
# The cell is the mirror image of itself about the axis, with each p net in the place of its n twin. Each
# net of the side and latch pairs runs on one row over its own half and on the next row over the other
# half, and the two nets of a pair change rows in a twist near the axis. ck runs between the side nodes and
# the latch nodes, and the twists sit off the axis so that the rows next to ck stay mirror images. The
# input pair's nets run under the nfets between two tracks of tail, and clk runs along the bottom and up
# the end columns.
column outp
column outn
route {
    clk   0.1 -10.9 10.9
    tail  0.8  -6.6  6.6
    inn   1.5  -2.9  2.9
    inp   2.2  -2.9  2.9
    tail  2.9  -6.6  6.6
    siden 6.5  -2.4 -0.79
    sidep 6.5 -0.49  2.07
    sidep 7.4  -8.2 -0.15
    siden 7.4  0.15  8.2
    ck    8.4 -10.4 10.4
    latn  9.4  -7.7 -0.15
    latp  9.4  0.15  7.7
    latp  10.4 -9.3  0.49
    latn  10.4 0.79  9.3
}
link -6.1 0.8 2.9
link 6.1 0.8 2.9

# twists
# Both bridged nets are n nets, so that the bridges' coupling falls between latn and siden and not
# across the pairs.
twist 6.5 7.4 -0.32 -1.3 0.32 low
twist 9.4 10.4 0.32 -0.32 0.96 high

# The reset drains reach down beside the pair, so that the pair's outer drain columns face a side node on
# both sides and not the ck columns of the tail.
rect m2 -3.6 5.1 -3.4 7.4
rect m2 3.4 5.1 3.6 7.4

# PORTS
pin inp m3 0.0 2.2
pin inn m3 0.0 1.5
pin clk m3 0.0 0.1
pin outp m2
pin outn m2
pin vdd m1 0.0 13.1
pin vss m1 0.0 0.0

gds write comp.gds
quit -noprompt
