# DRAWING HELPERS
# Coordinates below are in um from the first column (x) and the middle of the ring's bottom side (y).
set origin {2.45 0.25}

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
load retime
set rails [dict create vss 0.0 vdd 9.5]
set stubs {}
set track {}

# guard ring, vss
tap p -2.2 0.0 30.2 0.0
tap p -2.2 10.7 30.2 10.7
tap p -2.2 -0.2 -2.2 10.9
tap p 30.2 -0.2 30.2 10.9

# vdd tap and n-well over the pfet row
tap n -1.2 9.5 29.2 9.5
rect nwell -1.5 6.6 29.5 10.0

# NFETS
# Diffusion bottoms at 0.8. A transmission gate's nfet takes ck where its pfet takes ckb, and the reverse
# (then the pfet's gate is on ck_high, the upper track of ck).

# strobe delay and clock buffers
fet n 0.42 1.2 0.0 1.01 vss clk s1
fet n 0.42 0.15 2.2 1.01 vss s1 strobe
fet n 0.84 0.15 4.0 1.22 vss strobe ckb
fet n 0.84 0.15 5.6 1.22 vss ckb ck

# set-reset latch
fet n 0.84 0.15 7.2 1.22 vss outn q
fet n 0.84 0.15 8.8 1.22 q qb vss
fet n 0.84 0.15 10.4 1.22 vss outp qb
fet n 0.84 0.15 12.0 1.22 qb q vss

# master
fet n 0.84 0.15 13.6 1.22 q ck m
fet n 0.84 0.15 15.2 1.22 vss m mb
fet n 0.42 0.15 16.8 1.01 vss mb mk
fet n 0.42 0.15 18.4 1.01 mk ckb m

# slave
fet n 0.84 0.15 20.0 1.22 mb ckb s
fet n 0.42 0.15 21.6 1.01 vss s sb
fet n 0.42 0.15 23.2 1.01 vss sb sk
fet n 0.42 0.15 24.8 1.01 sk ck s

# output drivers
fet n 0.84 0.15 26.4 1.22 vss s b
fet n 0.84 0.15 28.0 1.22 vss sb bb

# PFETS
# Diffusion tops at 8.8, each above its nfet.
fet p 0.5 1.2 0.0 8.55 vdd clk s1
fet p 0.84 0.15 2.2 8.38 vdd s1 strobe
fet p 1.68 0.15 4.0 7.96 vdd strobe ckb
fet p 1.68 0.15 5.6 7.96 vdd ckb ck_high

fet p 1.68 0.15 7.2 7.96 vdd outn mid1
fet p 1.68 0.15 8.8 7.96 mid1 qb q
fet p 1.68 0.15 10.4 7.96 vdd outp mid2
fet p 1.68 0.15 12.0 7.96 mid2 q qb

fet p 1.68 0.15 13.6 7.96 q ckb m
fet p 1.68 0.15 15.2 7.96 vdd m mb
fet p 0.84 0.15 16.8 8.38 vdd mb mk
fet p 0.84 0.15 18.4 8.38 mk ck_high m

fet p 1.68 0.15 20.0 7.96 mb ck_high s
fet p 0.84 0.15 21.6 8.38 vdd s sb
fet p 0.84 0.15 23.2 8.38 vdd sb sk
fet p 0.84 0.15 24.8 8.38 sk ckb s

fet p 1.68 0.15 26.4 7.96 vdd s b
fet p 1.68 0.15 28.0 7.96 vdd sb bb

# CHANNEL
# Nets that share a row have spans apart. The two tracks of ck meet in the output column of xck.
foreach net {clk outn outp b bb} {
    column $net
}
tracks {
    2.6 ck
    3.3 {s1 ckb}
    4.0 {strobe ck_high}
    4.7 {q mk sk}
    5.4 {qb m s}
    6.1 {mid1 mid2 mb sb}
}
link 6.1 ck ck_high

# PORTS
pin outp m2
pin outn m2
pin clk m2
pin b m2
pin bb m2
pin vdd m1 14.0 9.5
pin vss m1 14.0 0.0

gds write retime.gds
quit -noprompt
