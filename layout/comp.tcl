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
    if {$kind eq "n"} {set type nfet; set side top} else {set type pfet; set side bottom}
    if {$gatecontact ne ""} {set side $gatecontact}
    if {$side eq "top"} {lassign {1 0} topc botc} else {lassign {0 1} topc botc}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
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
    fet n $w 0.15 $x $y vss vss vss bottom
}

# TRACKS
# Each row (a height and its nets) holds the metal3 tracks of nets whose spans do not overlap. Where an
# nfet and a pfet use the same column for different nets, the nfet's net must sit in the lower row.
proc tracks {rows} {
    global stubs track
    foreach {y row} $rows {
        set spans {}
        foreach net $row {
            set xs {}
            foreach {name x yv} $stubs {
                if {$name ne $net} continue
                rect m2 [expr {$x - 0.1}] [expr {min($yv, $y)}] [expr {$x + 0.1}] [expr {max($yv, $y)}]
                via23 $x $y
                lappend xs $x
            }
            if {[llength $xs] == 0} {error "net $net has no terminal"}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
            foreach {a b} $spans {
                if {$x1 < $b + 0.3 && $x2 > $a - 0.3} {error "track of $net overlaps another in its row"}
            }
            lappend spans $x1 $x2
            rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
            dict set track $net [list [expr {($x1 + $x2) / 2.0}] $y]
        }
    }

    # stubs sharing a column must not meet
    foreach {name x yv} $stubs {
        if {![dict exists $track $name]} {error "net $name has no track"}
        set span($name,$x,$yv) [lsort -real [list $yv [lindex [dict get $track $name] 1]]]
    }
    foreach {name x yv} $stubs {
        foreach {other xo yo} $stubs {
            if {$other eq $name || abs($x - $xo) > 0.45} continue
            lassign $span($name,$x,$yv) a1 a2
            lassign $span($other,$xo,$yo) b1 b2
            if {$a1 < $b2 + 0.55 && $b1 < $a2 + 0.55} {error "stubs of $name and $other meet at x = $x"}
        }
    }
}

# Joins two tracks of one net in a column that no other stub uses.
proc link {x from to} {
    set y1 [lindex [dict get $::track $from] 1]
    set y2 [lindex [dict get $::track $to] 1]
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via23 $x $y1
    via23 $x $y2
}

# Lengthens a track to a given span, so that it matches its twin.
proc extend {net x1 x2} {
    set y [lindex [dict get $::track $net] 1]
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# A net whose terminals all lie in one column is joined in that column, with no track.
proc column {net} {
    global stubs track
    set ys {}
    foreach {name xv yv} $stubs {
        if {$name ne $net} continue
        set x $xv
        lappend ys $yv
    }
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
set rails [dict create vss 0.0 vdd 11.1]
set stubs {}
set track {}

# guard ring, vss
tap p -12.0 0.0 12.0 0.0
tap p -12.0 12.3 12.0 12.3
tap p -12.0 -0.2 -12.0 12.5
tap p 12.0 -0.2 12.0 12.5

# NFET ROW
# Diffusion bottoms at 3.1. The clock inverter and the tail are split in two halves, one each side of the
# axis. The input pair takes its gate contacts at the bottom, next to its own channel.
fet n 0.5 0.15 -10.4 3.35 vss clk ck
fet n 0.42 0.15 -8.8 3.31 vss latp outp
fet n 1 0.15 -7.2 3.6 sidep latn latp
fet n 1 0.15 -5.6 3.6 tail ck vss
dummy 2 -4.0 4.1
fet n 2 0.15 -2.4 4.1 tail inp sidep bottom
fet n 2 0.15 -0.8 4.1 tail inn siden bottom
fet n 2 0.15 0.8 4.1 siden inn tail bottom
fet n 2 0.15 2.4 4.1 sidep inp tail bottom
dummy 2 4.0 4.1
fet n 1 0.15 5.6 3.6 vss ck tail
fet n 1 0.15 7.2 3.6 latn latp siden
fet n 0.42 0.15 8.8 3.31 outn latn vss
fet n 0.5 0.15 10.4 3.35 ck clk vss

# PFET ROW
# Under the vdd tap, diffusion tops at 10.4.
tap n -9.6 11.1 9.6 11.1
rect nwell -9.9 8.8 9.9 11.6
fet p 0.84 0.15 -8.8 9.98 vdd latp outp
fet p 1 0.15 -7.2 9.9 vdd latn latp
fet p 0.84 0.15 -5.6 9.98 vdd ck latp
fet p 1 0.15 -4.0 9.9 vdd clk_upper ck
fet p 0.84 0.15 -2.4 9.98 vdd ck sidep
fet p 0.84 0.15 2.4 9.98 siden ck vdd
fet p 1 0.15 4.0 9.9 ck clk_upper vdd
fet p 0.84 0.15 5.6 9.98 latn ck vdd
fet p 1 0.15 7.2 9.9 latn latp vdd
fet p 0.84 0.15 8.8 9.98 outn latn vdd

# CHANNELS
# Only nets that join the two rows use the channel between them, so the latch nodes stay short. The
# input pair's nets run under the nfets, between two tracks of clk. Both orders mirror about the pair's
# axis, so each net of a pair has the twin of the other's neighbours.
column outp
column outn
tracks {
    0.1 clk
    0.8 inp
    1.5 tail
    2.2 inn
    2.9 clk_upper
    5.5 latp
    6.2 sidep
    6.9 ck
    7.6 siden
    8.3 latn
}
link -4.0 clk_upper clk
link 4.0 clk_upper clk
extend inn -2.9 2.9

# PORTS
pin inp m3
pin inn m3
pin clk m3
pin outp m2
pin outn m2
pin vdd m1 0.0 11.1
pin vss m1 0.0 0.0

gds write comp.gds
quit -noprompt
