# UNITS AND PAINT
proc i {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# A row's own y (vss rail at 0, vdd rail at H) to the cell's y; a flipped row has vss on top.
proc yy {y} { return [expr {$::rowY + $::rowS * $y}] }
proc rrect {layer x1 y1 x2 y2} { rect $layer $x1 [yy $y1] $x2 [yy $y2] }

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

# ROW GEOMETRY
set H 9.0         ;# vss rail to vdd rail
set nbot 0.7      ;# nfet diffusion bottom
set ptop 8.3      ;# pfet diffusion top
set band 3.8      ;# output lines and bars
set pitch 1.2     ;# device columns

proc padY {wn} { return [expr {$::nbot + $wn + 0.32}] }
proc nmid {wn} { return [expr {$::nbot + $wn / 2.0}] }
proc pmid {wp} { return [expr {$::ptop - $wp / 2.0}] }

# DEVICES
# The generator's cell is placed so that its diffusion centre lands on (x, y).
proc fet {type w x y contact} {
    if {$::rowS < 0} {
        set contact [dict get {top bot bot top none none} $contact]
    }
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bot"}]
    set key "$type $w $topc $botc"
    if {![info exists ::fetdef($key)]} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l 0.15 m 1 nf 1 guard 0 topc $topc botc $botc]
        load $def
        select top cell
        set outline [box values]
        select clear
        select area [expr {$type eq "nfet" ? "nmos" : "pmos"}]
        set gate [select bbox]
        select clear
        load pfd
        set ::fetdef($key) [list $def \
            [expr {([lindex $gate 0] + [lindex $gate 2]) / 2 - [lindex $outline 0]}] \
            [expr {([lindex $gate 1] + [lindex $gate 3]) / 2 - [lindex $outline 1]}]]
    }
    lassign $::fetdef($key) def dx dy
    set x0 [expr {[i $x] - $dx}]
    set y0 [expr {[i [yy $y]] - $dy}]
    box values $x0 $y0 $x0 $y0
    getcell $def
}

# A column: nfet below, pfet above, one gate. The nfet's gate contact is the pin and poly runs up
# to the pfet. Either device may be left out (width 0).
proc column {x wp wn} {
    if {$wn > 0} {
        fet nfet $wn $x [nmid $wn] top
    }
    if {$wp > 0} {
        fet pfet $wp $x [pmid $wp] [expr {$wn > 0 ? "none" : "bot"}]
    }
    if {$wn > 0 && $wp > 0} {
        rrect poly [expr {$x - 0.075}] [expr {$::nbot + $wn + 0.3}] \
            [expr {$x + 0.075}] [expr {$::ptop - $wp - 0.05}]
    }
}

# Source and drain strips sit 0.22 um either side of the gate (side -1 or 1).
proc nrail {x side wn} {
    set sx [expr {$x + $side * 0.22}]
    rrect m1 [expr {$sx - 0.115}] 0 [expr {$sx + 0.115}] [nmid $wn]
}
proc prail {x side wp} {
    set sx [expr {$x + $side * 0.22}]
    rrect m1 [expr {$sx - 0.115}] [pmid $wp] [expr {$sx + 0.115}] $::H
}

# Vertical metal1 beside a column, clear of its gate pad.
proc line {x side y1 y2} {
    set lx [expr {$x + $side * 0.36}]
    rrect m1 [expr {$lx - 0.07}] $y1 [expr {$lx + 0.07}] $y2
}
proc bar {y x1 x2} {
    rrect m1 [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.07}]
}
proc njoin {x wn} {
    rrect m1 [expr {$x + 0.105}] [expr {[nmid $wn] - 0.07}] \
        [expr {$x + $::pitch - 0.105}] [expr {[nmid $wn] + 0.07}]
}
proc pjoin {x wp} {
    rrect m1 [expr {$x + 0.105}] [expr {[pmid $wp] - 0.07}] \
        [expr {$x + $::pitch - 0.105}] [expr {[pmid $wp] + 0.07}]
}

# PINS
# A pin is a via1 where its net leaves the gate; connect draws the rest.
proc pin {net x y} {
    via1 $x [yy $y]
    lappend ::pins($net) [list $x [yy $y] $::row]
}
proc gpin {net x wn} {
    set y [padY $wn]
    rrect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    pin $net $x $y
}
proc ppin {net x wp} {
    set y [expr {$::ptop - $wp - 0.36}]
    rrect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    pin $net $x $y
}
proc rpin {net x rail} {
    pin $net $x [expr {$rail eq "vdd" ? $::H : 0}]
}

# GATES
proc inv {x a y wp wn {gatepin 1}} {
    column $x $wp $wn
    nrail $x -1 $wn
    prail $x -1 $wp
    line $x 1 [nmid $wn] [pmid $wp]
    if {$gatepin} {
        gpin $a $x $wn
    }
    pin $y [expr {$x + 0.36}] $::band
}

proc nand2 {x a b y wp wn} {
    set xb [expr {$x + $::pitch}]
    column $x $wp $wn
    column $xb $wp $wn
    line $x -1 [nmid $wn] $::band
    njoin $x $wn
    nrail $xb 1 $wn
    prail $x -1 $wp
    line $x 1 $::band [pmid $wp]
    line $xb -1 $::band [pmid $wp]
    prail $xb 1 $wp
    bar $::band [expr {$x - 0.36}] [expr {$xb - 0.36}]
    gpin $a $x $wn
    gpin $b $xb $wn
    pin $y [expr {$x + 0.36}] $::band
}

# A pass gate: the nfet with its gate contact on top, the pfet with its gate contact below, and their
# diffusions joined on both sides. A side without a net gets no pin.
proc pass {x a y on onb} {
    column $x 0 1.68
    fet pfet 3.36 $x [pmid 3.36] bot
    line $x -1 [nmid 1.68] [pmid 3.36]
    line $x 1 [nmid 1.68] [pmid 3.36]
    gpin $on $x 1.68
    ppin $onb $x 3.36
    if {$a ne ""} {
        pin $a [expr {$x - 0.36}] $::band
    }
    if {$y ne ""} {
        pin $y [expr {$x + 0.36}] $::band
    }
}

# Columns: the select chain, the pass gates of a and b, and the two buffers. Each pass gate takes one
# select net on its nfet and the other on its pfet, so the nfet gates reach the select nets from below
# (the .lo pins) and the pfet gates from above.
proc mux {x a b sel y} {
    set x1 [expr {$x + $::pitch}]
    set xa [expr {$x + 2 * $::pitch}]
    set xb [expr {$x + 3 * $::pitch}]
    set xf1 [expr {$x + 4 * $::pitch}]
    set xf2 [expr {$x + 5 * $::pitch}]
    inv $x $sel $y.sel1 1.68 0.84
    pin $y.sel1.lo [expr {$x + 0.36}] 2.4
    inv $x1 $y.sel1.lo $y.sel2 1.68 0.84
    pin $y.sel2.lo [expr {$x1 + 0.36}] 2.4
    pass $xa $a "" $y.sel1.lo $y.sel2
    pass $xb "" $b $y.sel2.lo $y.sel1
    inv $xf1 $y.x $y.xb 1.68 0.84
    inv $xf2 $y.xb $y 1.68 0.84

    # The pass node reaches the first buffer on metal2 below the input levels, away from the wiring of
    # the unselected input, whose edges kick it.
    set xm [expr {$xa + 0.36}]
    set yw 3.1
    bar $::band [expr {$xa + 0.36}] [expr {$xb - 0.36}]
    via1 $xm [yy $::band]
    rrect m2 [expr {$xm - 0.07}] $yw [expr {$xm + 0.07}] $::band
    rrect m2 [expr {$xm - 0.07}] [expr {$yw - 0.07}] [expr {$xf1 + 0.07}] [expr {$yw + 0.07}]
    rrect m2 [expr {$xf1 - 0.07}] [padY 0.84] [expr {$xf1 + 0.07}] $yw
}

# Columns: reset (x discharge and precharge), clock (pulse start and precharge), x (pulse end).
proc edge {x clk rst y} {
    set xc [expr {$x + $::pitch}]
    set xx [expr {$x + 2 * $::pitch}]
    column $x 0.84 1.68
    column $xc 0.84 1.26
    column $xx 3 1.26
    line $x -1 [nmid 1.68] [pmid 0.84]
    nrail $x 1 1.68
    pjoin $x 0.84
    line $xc -1 [nmid 1.26] $::band
    prail $xc 1 0.84
    njoin $xc 1.26
    prail $xx -1 3
    nrail $xx 1 1.26
    line $xx 1 $::band [pmid 3]
    bar $::band [expr {$xc - 0.36}] [expr {$xx + 0.36}]
    gpin $rst $x 1.68
    gpin $clk $xc 1.26
    gpin $y.x $xx 1.26
    pin $y.x [expr {$x - 0.36}] $::band
}

# The edge cell's output times the reset, so it reaches the tap's gate on metal1 and the driver's gate
# by a short metal2 jump, with no metal3 level.
proc ystrap {xy xtap xdrive wdrive} {
    set yv [expr {[padY $wdrive] + 0.1}]
    bar $::band $xy $xtap
    rrect m1 [expr {$xtap - 0.07}] [expr {[padY 0.84] - 0.1}] [expr {$xtap + 0.07}] $::band
    via1 $xtap [yy $yv]
    rrect m2 [expr {$xtap - 0.07}] [expr {$yv - 0.07}] [expr {$xdrive + 0.07}] [expr {$yv + 0.07}]
    rrect m2 [expr {$xdrive - 0.07}] [padY $wdrive] [expr {$xdrive + 0.07}] $yv
}

# The pass gate's gates are tied through pins to the rails beside it.
proc drive {x y out outb} {
    set x2 [expr {$x + $::pitch}]
    set xp [expr {$x + 2.5 * $::pitch}]
    set x3 [expr {$x + 3.5 * $::pitch}]
    set x4 [expr {$x + 4.5 * $::pitch}]
    inv $x $y $out.s1 3.36 1.68
    inv $x2 $out.s1 $out.s2 1.68 0.84
    column $xp 0 0.84
    fet pfet 1.68 $xp [pmid 1.68] bot
    line $xp -1 [nmid 0.84] [pmid 1.68]
    line $xp 1 [nmid 0.84] [pmid 1.68]
    gpin $out.vdd $xp 0.84
    ppin $out.vss $xp 1.68
    pin $out.s1 [expr {$xp - 0.36}] $::band
    pin $out.s2b [expr {$xp + 0.36}] $::band
    rpin $out.vdd [expr {$xp - 0.9}] vdd
    rpin $out.vss [expr {$xp + 0.8}] vss
    inv $x3 $out.s2 $out 3 1.5
    inv $x4 $out.s2b $outb 3 1.5
}

# ROWS
# Taps under both rails, licon and mcon alternating along the shared local interconnect.
proc rails {x1 x2 xv1 xv2 wpmax} {
    foreach {y tap cont from to} [list 0 psd psc $x1 $x2 $::H nsd nsc $xv1 $xv2] {
        rrect $tap $from [expr {$y - 0.2}] $to [expr {$y + 0.2}]
        rrect li $from [expr {$y - 0.085}] $to [expr {$y + 0.085}]
        rrect m1 $from [expr {$y - 0.24}] $to [expr {$y + 0.24}]
        for {set x [expr {$from + 0.3}]} {$x + 1.0 < $to - 0.3} {set x [expr {$x + 1.4}]} {
            rrect $cont $x [expr {$y - 0.085}] [expr {$x + 0.6}] [expr {$y + 0.085}]
            rrect viali [expr {$x + 0.8}] [expr {$y - 0.085}] [expr {$x + 1.1}] [expr {$y + 0.085}]
        }
    }
    rrect nwell [expr {$xv1 - 0.25}] [expr {$::ptop - $wpmax - 0.5}] [expr {$xv2 + 0.25}] [expr {$::H + 0.6}]
}

proc row {name y flip} {
    set ::row $name
    set ::rowY $y
    set ::rowS [expr {$flip ? -1 : 1}]
}

# A net's pins rise on metal2 to its metal3 level in each row (row-relative y); a trunk on metal2
# at x joins the rows' levels.
proc connect {net levels {trunk ""} {ends {}}} {
    set ys {}
    foreach {r level} $levels {
        set ::rowY $::rowYof($r)
        set ::rowS $::rowSof($r)
        set Y [yy $level]
        lappend ys $Y
        set xs $ends
        foreach p $::pins($net) {
            lassign $p x y pr
            if {$pr ne $r} continue
            rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $Y
            via2 $x $Y
            lappend xs $x
        }
        if {$trunk ne ""} {
            via2 $trunk $Y
            lappend xs $trunk
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$Y - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$Y + 0.17}]
    }
    if {$trunk ne ""} {
        rect m2 [expr {$trunk - 0.07}] [tcl::mathfunc::min {*}$ys] \
            [expr {$trunk + 0.07}] [tcl::mathfunc::max {*}$ys]
    }
}

# DRAWING
load pfd
units internal
snap internal
drc off
box values 0 0 0 0

set xport 0.3     ;# left edge of the input levels
set xout 26.0     ;# right edge of the output levels
set trunk(vdd) 0.6
set trunk(ref) 1.2
set trunk(fb) 1.8
set trunk(rst) 11.7
set trunk(set) 17.9

# The up row is the dn row upside down, mirrored about the shared row between them. Inputs enter on
# the left and the outputs leave on the right.
array set rowYof {dn 0 mid 11 up 30}
array set rowSof {dn 1 mid 1 up -1}

# The ref mux's select chain starts from vss, so that it holds the mux on ref with the same drive on
# its pass gates as cal's chain gives the fb mux.
foreach {path a b sel mux out outb} {dn fb ref cal fbm dn dnb up ref fb refm.tie refm up upb} {
    row $path $rowYof($path) [expr {$path eq "up"}]
    mux 3.0 $a $b $sel $mux
    edge 12.6 $mux rst y$path
    inv 16.8 y$path set$path 1.68 0.84 0
    drive 18.8 y$path $out $outb
    ystrap 15.36 16.8 18.8 1.68
    rails -0.6 26.6 0.45 25.55 3.36
    rpin vdd $trunk(vdd) vdd
}
row up $rowYof(up) 1
rpin refm.tie 2.4 vss

row mid $rowYof(mid) 0
inv 12.6 hold holdb 0.84 0.42
nand2 13.8 setup setdn bothb 0.84 1.26
nand2 16.2 setdn setup bothb 0.84 1.26
nand2 18.8 bothb holdb rst 3.5 0.84
rails -0.6 26.6 0.45 25.55 3.5
rpin vdd $trunk(vdd) vdd

# The mid and up rows face each other with their vdd rails, so they share one well.
rect nwell 0.2 20.0 25.8 21.0

# ROUTING
# Levels (row-relative y) are chosen clear of the pins of other nets nearby.
set La 4.4
set Lb 5.1
set Lc 5.8
set Ld 6.9
set Le 7.6
set Lf 8.3
set Lg 1.2
set Lh 0.5

connect ref [list up $Lc dn $Lc] $trunk(ref) $xport
connect fb [list dn $Lb up $Lb] $trunk(fb) $xport
connect cal [list dn $Lh] "" $xport
connect refm.tie [list up $Lh]
connect hold [list mid $Ld] "" $xport
connect rst [list up $Lb mid $La dn $Lb] $trunk(rst)
connect setup [list up $Le mid $Lf] $trunk(set)
connect setdn [list dn $Le mid $Le] $trunk(set)
connect holdb [list mid $Lb]
connect bothb [list mid $Lc]
rect m2 [expr {$trunk(vdd) - 0.13}] $H [expr {$trunk(vdd) + 0.13}] [expr {$rowYof(up) - $H}]

foreach {path mux out outb} {dn fbm dn dnb up refm up upb} {
    connect $mux.sel1.lo [list $path $Lg]
    connect $mux.sel1 [list $path $Ld]
    connect $mux.sel2.lo [list $path $Lh]
    connect $mux.sel2 [list $path $Le]
    connect $mux.xb [list $path $Lf]
    connect $mux [list $path $La]
    connect y$path.x [list $path $Lc]
    connect $out.s1 [list $path $La]
    connect $out.s2 [list $path $Lb]
    connect $out.s2b [list $path $Lc]
    connect $out.vdd [list $path $Lg]
    connect $out.vss [list $path $Ld]
    connect $out [list $path $Le] "" $xout
    connect $outb [list $path $Lf] "" $xout
}

# GUARD RING
# A p+ ring tied to vss through the vss rails, which run into it.
box values [i -0.6] [i -1.2] [i 26.6] [i 31.2]
sky130::subconn_guard_draw

# PORTS
set order {ref fb cal hold up upb dn dnb vdd vss}
set where [list \
    ref [list $xport [expr {$rowYof(up) - $Lc}] m3] fb [list $xport $Lb m3] \
    cal [list $xport $Lh m3] hold [list $xport [expr {$rowYof(mid) + $Ld}] m3] \
    up [list $xout [expr {$rowYof(up) - $Le}] m3] upb [list $xout [expr {$rowYof(up) - $Lf}] m3] \
    dn [list $xout $Le m3] dnb [list $xout $Lf m3] \
    vdd [list $trunk(vdd) 15.0 m2] vss [list 13.0 0 m1]]
set index 1
foreach name $order {
    lassign [dict get $where $name] x y layer
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "pfd size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write pfd.gds
quit -noprompt
