# PRIMITIVES
# The right column is drawn in its own mirrored frame: side -1 maps x to origin - x, so both
# columns are written as if their bus lay to the right of the devices.
set side 1
set origin 0.0

proc um {value} {format "%.3fum" $value}

proc gx {x} {expr {$::origin + $::side * $x}}

proc frame {s} {
    set ::side $s
    set ::origin [expr {$s > 0 ? 0.0 : $::axis}]
}

proc rect {layer x0 y0 x1 y1} {
    set a [gx $x0]
    set b [gx $x1]
    box [um [expr {min($a, $b)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($a, $b)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc mcon {x y} {
    pad locali $x $y 0.33 0.33
    pad metal1 $x $y 0.35 0.35
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

# narrow in x, for two strips of a minimum device side by side
proc via1v {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.37 0.28
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.38 0.32
    pad metal4 $x $y 0.34 0.34
    pad via3 $x $y 0.32 0.32
}

# DEVICES
proc cell {name args} {
    set key [list $name {*}$args]
    if {![info exists ::cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$name scratch {*}$args
        set ::cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $::cells($key)
}

proc place {def x y {mirror 0}} {
    box position [um [gx $x]] [um $y]
    if {$mirror != ($::side < 0)} {
        getcell $def h child 0 0
    } else {
        getcell $def child 0 0
    }
    select clear
}

# WIRES
# A signal leaves its device on metal 2 at a height no other wire of the column uses and
# meets its vertical metal 3 line in the bus. Supplies and guard rings go the other way, to
# the spines at the outer edge, which are placed once the column's width is known.
proc hook {net x y} {
    set bx $::busx($::side,$net)
    rect metal2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
    lappend ::busy($::side,$net) $y
}

proc hook4 {net x y} {
    set bx $::busx($::side,$net)
    rect metal4 $x [expr {$y - 0.25}] $bx [expr {$y + 0.25}]
    via3 $bx $y
    lappend ::busy($::side,$net) $y
}

proc supply {net x y {layer metal2}} {
    lappend ::spinehooks($::side) [list $net $x $y $layer]
}

proc route {net x y} {
    if {$net in {vdd vss}} {
        supply $net $x $y
    } else {
        hook $net $x $y
    }
}

proc tie {net x y} {
    mcon $x $y
    via1 $x $y
    route $net $x $y
}

# BANDS
# Items are stacked downward from the cursor, right-aligned at the column edge (x = 0).
# Two p bands with the same body share one well, because separate wells would need 1.27 um.
proc band {kind body left up down} {
    set gap 0.4
    if {$kind eq "p" && $::last(kind) eq "p" && $body ne $::last(body)} {set gap 1.4}
    if {$kind eq "cap" || $::last(kind) eq "cap"} {set gap 0.6}
    set y [expr {$::cursor - $gap - $up}]
    if {$kind eq "p" && $::last(kind) eq "p" && $body eq $::last(body)} {
        rect nwell [expr {max($left, $::last(left))}] [expr {$y + $up - 0.01}] -0.165 [expr {$::cursor + 0.01}]
    }
    set ::cursor [expr {$y - $down}]
    set ::minx($::side) [expr {min($::minx($::side), $left)}]
    array set ::last [list kind $kind body $body left $left]
    return $y
}

# MOSFET
# Even strips are net_a, odd strips net_b. A minimum-width device (under 0.8 um) has room for
# one via per strip, so both sit at mid-height and net_a must be a supply leaving to the left.
proc fet {model fw l nf net_a net_b gate {flip 1} {body ""}} {
    set p [string match p* $model]
    if {$body eq ""} {set body [expr {$p ? "vdd" : "vss"}]}
    set pitch [expr {$l + 0.29}]
    set h [expr {$fw / 2.0}]
    set go [expr {$p ? 0.205 : 0.16}]
    set ring [expr {$p ? 0.83 : 0.785}]
    set well [expr {$p ? 1.095 : 1.05}]
    set x [expr {-1.0 - $nf * $pitch / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set y [band [expr {$p ? "p" : "n"}] $body [expr {$x0 - 0.835}] [expr {$h + $well}] [expr {$h + $well}]]
    place [cell $model w $fw l $l nf $nf] $x $y

    # gate rails
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set gl [expr {$x0 + $pitch / 2.0 - $half}]
    foreach s {1 -1} {
        rect metal1 $gl [expr {$y + $s * ($h + $go)}] [expr {$xn + 1.0}] [expr {$y + $s * ($h + $go + 0.23)}]
    }
    rect metal1 [expr {$xn + 0.7}] [expr {$y - $flip * ($h + $go + 0.23)}] [expr {$xn + 1.0}] [expr {$y + $flip * ($h + $go + 0.34)}]
    set gy [expr {$y + $flip * ($h + $go + 0.17)}]
    via1 [expr {$xn + 0.85}] $gy
    hook $gate [expr {$xn + 0.85}] $gy

    # source and drain
    set small [expr {$h < 0.4}]
    foreach net [list $net_a $net_b] parity {0 1} {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {lappend xs [expr {$x0 + $k * $pitch}]}
        if {$small} {
            set sy $y
        } else {
            set sy [expr {$y + $flip * ($parity ? $h - 0.16 : 0.16 - $h)}]
        }
        foreach xk $xs {
            if {$small} {via1v $xk $sy} else {via1 $xk $sy}
        }
        if {$net in {vdd vss}} {
            rect metal2 [lindex $xs 0] [expr {$sy - 0.13}] [lindex $xs end] [expr {$sy + 0.13}]
            supply $net [lindex $xs end] $sy
        } else {
            if {$small && !$parity} {error "$model $fw: net_a must be a supply"}
            hook $net [lindex $xs 0] $sy
        }
    }

    # guard ring, tied on the source strap's height when the source is the body
    if {$body eq $net_a && !$small} {
        tie $body [expr {$x0 - 0.57}] [expr {$y + $flip * (0.16 - $h)}]
    } elseif {$body in {vdd vss}} {
        tie $body [expr {$x0 - 0.57}] $y
    } else {
        tie $body [expr {$x0 - 0.57}] [expr {$y + $flip * ($h + $ring)}]
    }
}

# MATCHED ROW
# Units of two strips each, in the order given, one generator device per unit with its own
# guard ring. A unit is {drain gate}, or "-" for a dummy, whose strips and gate are strapped
# to its ring. Gates of the first gate net are contacted on top, of the second at the bottom.
# The generator centres a device with a single gate contact on its ring, not on its
# diffusion, so each unit is shifted back by the offset (shift) to keep the channels in line.
proc matched {model fw l source units} {
    set p [string match p* $model]
    set body [expr {$p ? "vdd" : "vss"}]
    set pitch [expr {$l + 0.29}]
    set h [expr {$fw / 2.0}]
    set go [expr {$p ? 0.205 : 0.16}]
    set ring [expr {$p ? 0.83 : 0.785}]
    set well [expr {$p ? 1.15 : 1.1}]
    set shift [expr {$p ? 0.18 : 0.155}]
    set step [expr {2 * ($pitch + 0.655) + 0.3}]
    set n [llength $units]
    set xlast [expr {-0.165 - 0.835 - $pitch}]
    set xfirst [expr {$xlast - ($n - 1) * $step}]
    set left [expr {$xfirst - $pitch - 0.835}]
    set y [band [expr {$p ? "p" : "n"}] $body $left [expr {$h + $well}] [expr {$h + $well}]]
    if {$p} {
        rect nwell $left [expr {$y - $h - $well}] -0.165 [expr {$y + $h + $well}]
    }

    set gates {}
    set drains {}
    foreach unit $units {
        if {$unit eq "-"} continue
        lassign $unit drain gate
        if {$gate ni $gates} {lappend gates $gate}
        if {$drain ni $drains} {lappend drains $drain}
    }

    set k 0
    set sources {}
    foreach unit $units {
        set xc [expr {$xfirst + $k * $step}]
        set xu($k) $xc
        if {$unit eq "-"} {
            place [cell $model w $fw l $l nf 2 topc 0 botc 1] $xc [expr {$y - $shift}]
            rect metal1 [expr {$xc - $pitch - 0.115}] [expr {$y - $h - $go - 0.23}] [expr {$xc + $pitch + 0.115}] [expr {$y - $h + 0.3}]
            rect metal1 [expr {$xc - 0.175}] [expr {$y - $h - $ring}] [expr {$xc + 0.175}] [expr {$y - $h}]
            mcon $xc [expr {$y - $h - $ring}]
        } else {
            set top [expr {[lindex $unit 1] eq [lindex $gates 0]}]
            place [cell $model w $fw l $l nf 2 topc $top botc [expr {!$top}]] $xc [expr {$y + ($top ? $shift : -$shift)}]
            foreach xs [list [expr {$xc - $pitch}] [expr {$xc + $pitch}]] {
                via1 $xs [expr {$y - $h + 0.16}]
                lappend sources $xs
            }
            set level [expr {$h - 0.16 - 0.6 * [lsearch $drains [lindex $unit 0]]}]
            via1 $xc [expr {$y + $level}]
            lappend reach([lindex $unit 0]) $xc
            lappend gatex([lindex $unit 1]) $xc
        }
        incr k
    }

    # rings joined at mid-height
    for {set k 1} {$k < $n} {incr k} {
        rect locali [expr {$xu([expr {$k - 1}]) + $pitch + 0.655}] [expr {$y - 0.085}] \
            [expr {$xu($k) - $pitch - 0.655}] [expr {$y + 0.085}]
    }
    tie $body [expr {$xfirst - $pitch - 0.57}] $y

    # sources
    set sy [expr {$y - $h + 0.16}]
    rect metal2 [lindex $sources 0] [expr {$sy - 0.13}] [lindex $sources end] [expr {$sy + 0.13}]
    if {$source in {vdd vss}} {
        supply $source [lindex $sources end] $sy
    } else {
        hook $source [lindex $sources 0] $sy
    }

    # drains
    foreach drain $drains {
        set dy [expr {$y + $h - 0.16 - 0.6 * [lsearch $drains $drain]}]
        hook $drain [lindex $reach($drain) 0] $dy
    }

    # gates
    foreach gate $gates s [lrange {1 -1} 0 [expr {[llength $gates] - 1}]] {
        set xs [lsort -real $gatex($gate)]
        set xa [expr {[lindex $xs 0] - $pitch / 2.0 - 0.23}]
        set xb [expr {[lindex $xs end] + $pitch / 2.0}]
        rect metal1 $xa [expr {$y + $s * ($h + $go)}] [expr {$xb + 0.23}] [expr {$y + $s * ($h + $go + 0.23)}]
        set gy [expr {$y + $s * ($h + $go + 0.17)}]
        via1 $xb $gy
        hook $gate $xb $gy
    }
}

# RESISTOR
proc res {l net_a net_b} {
    set y [band res vss -1.74 [expr {$l / 2.0 + 2.95}] [expr {$l / 2.0 + 2.95}]]
    place [cell res_high_po_0p35 l $l] -1.0 $y
    set e [expr {$l / 2.0 + 1.0}]
    via1 -1.0 [expr {$y + $e}]
    hook $net_a -1.0 [expr {$y + $e}]
    via1 -1.0 [expr {$y - $e}]
    hook $net_b -1.0 [expr {$y - $e}]
    tie vss -1.74 $y
}

# MIM CAPACITOR
# The top plate leaves by a metal 4 strip over its upper edge (lower edge for exit -1). The
# bottom plate's contact strip faces the bus, or the spine when the bottom plate is a supply.
proc mimstrip {w x y top exit} {
    set yt [expr {$y + $exit * ($w / 2.0 + 1.0)}]
    rect metal4 [expr {$x - 0.99}] [expr {$y + $exit * ($w / 2.0 - 1.0)}] [expr {$x - 0.47}] [expr {$yt + $exit * 0.25}]
    hook4 $top [expr {$x - 0.99}] $yt
}

proc cap {w top bottom} {
    set half [expr {$w / 2.0 + 0.2}]
    set flip [expr {$bottom in {vdd vss}}]
    set x [expr {-$w / 2.0 - 1.13}]
    set y [band cap "" [expr {$x - $w / 2.0 - 0.93}] [expr {$half + 1.1}] $half]
    place [cell cap_mim_m3_1 w $w l $w] $x $y $flip
    if {$flip} {
        mimstrip $w [expr {$x + 1.46}] $y $top 1
        supply $bottom [expr {$x - $w / 2.0 - 0.67}] $y metal4
    } else {
        mimstrip $w $x $y $top 1
        hook4 $bottom [expr {$x + $w / 2.0 + 0.67}] $y
    }
}

# FEEDBACK CAPACITOR
# CF1 above CF2 in one array. Each bridge node takes one top plate and one bottom plate, and
# every wire of the upper half has its mirror image in the lower half.
proc cfpair {w} {
    set pitch [expr {$w + 1.6}]
    set x [expr {-$w / 2.0 - 1.13}]
    set y [band cap "" [expr {$x - $w / 2.0 - 0.93}] [expr {$pitch + 1.3}] [expr {$pitch + 1.3}]]
    place [cell cap_mim_m3_1 w $w l $w ny 2 bconnect 0 tconnect 0] $x $y
    foreach s {1 -1} top {net6 net7} bottom {net7 net6} {
        set yc [expr {$y + $s * $pitch / 2.0}]
        mimstrip $w $x $yc $top $s
        hook4 $bottom [expr {$x + $w / 2.0 + 0.67}] $yc
    }
}

# BUS LINES
# An S in the list is a grounded shield line. It runs beside its two neighbours over their
# full length and up to the vss bridge above the columns.
proc lines {nets} {
    set k 0
    foreach net $nets {
        if {$net eq "S"} {
            set net shield$k
            lappend ::shields($::side) [list $net [lindex $nets [expr {$k - 1}]] [lindex $nets [expr {$k + 1}]]]
        }
        set ::busx($::side,$net) [expr {2.0 + 0.8 * $k}]
        incr k
    }
    set ::minx($::side) -1.0
    set ::cursor 0.0
    array set ::last {kind none body "" left 0}
}

# TOP
set axis 0.0
load integrator
drc off

# LEFT COLUMN
# OTA, Miller network, reset switch, feedback bridge and the bridge's own logic.
set left {nb net3 net1 net2 net4 out S net6 S net7 S vg inm S vref rst rstb cf net11 net12 net13 net14
    net15 S p0b p0 S p1 p1b S}
lines $left

# input pair and mirror in common centroid, dummies at the row ends
matched pfet_01v8_lvt 3 0.5 vdd {- {net1 net1} {net2 net1} {net2 net1} {net1 net1} -}
matched nfet_01v8_lvt 4 0.5 net3 {- {net1 inm} {net2 vref} {net2 vref} {net1 inm} -}

fet nfet_01v8 2 1 12 vss net3 nb
fet pfet_01v8_lvt 4 0.5 8 vdd out net2
fet nfet_01v8 2 1 16 vss out nb
res 2.04 out net4
cap 28.2 net2 net4

fet nfet_01v8_lvt 4 0.15 1 vg out rst
fet pfet_01v8_lvt 4 0.35 1 vg out rstb

# bridge, mirrored about the feedback array
fet nfet_01v8_lvt 4 0.15 1 net6 out p1
fet pfet_01v8_lvt 4 0.35 1 net6 out p1b
fet pfet_01v8_lvt 4 0.35 1 net6 vg p0b
fet nfet_01v8_lvt 4 0.15 1 net6 vg p0
cfpair 15.6
fet nfet_01v8_lvt 4 0.15 1 net7 vg p1 -1
fet pfet_01v8_lvt 4 0.35 1 net7 vg p1b -1
fet pfet_01v8_lvt 4 0.35 1 net7 out p0b -1
fet nfet_01v8_lvt 4 0.15 1 net7 out p0 -1

# bridge phases, p devices in one well
foreach {fw net_a net_b gate} {
    0.84 vdd net11 cf  0.84 vdd net12 net11  0.84 net12 net13 p0  2 vdd p1b net13  2 vdd p1 p1b
    0.84 vdd net14 cf  0.84 net14 net15 p1  2 vdd p0b net15  2 vdd p0 p0b} {
    fet pfet_01v8 $fw 0.15 1 $net_a $net_b $gate
}
foreach {fw net_a net_b gate} {
    0.42 vss net11 cf  0.42 vss net13 net11  0.42 vss net13 p0  1 vss p1b net13  1 vss p1 p1b
    0.42 vss net15 cf  0.42 vss net15 p1  1 vss p0b net15  1 vss p0 p0b} {
    fet nfet_01v8 $fw 0.15 1 $net_a $net_b $gate
}
set bottom(1) $cursor

# RIGHT COLUMN
# Reset and hold logic beside the hold and dump switches, clamps, dump replica, sample switch
# and bias mirror.
set right {in net5 net8 net9 net10 holdb hold dmp dmpb smpb smp rst rstb ibi nb vref S sample S out S vg S}
set axis [expr {4.0 + 0.8 * ([llength $left] + [llength $right] - 2) + 1.6}]
frame -1
lines $right

foreach {fw net_a net_b gate} {
    0.84 vdd rstb rst  0.84 vdd holdb hold  0.84 vdd dmpb hold  0.84 vdd dmpb rstb  0.84 vdd dmp dmpb} {
    fet pfet_01v8 $fw 0.15 1 $net_a $net_b $gate
}
foreach {fw net_a net_b gate} {
    0.42 vss rstb rst  0.42 vss holdb hold  0.84 net10 dmpb hold  0.84 vss net10 rstb  0.42 vss dmp dmpb} {
    fet nfet_01v8 $fw 0.15 1 $net_a $net_b $gate
}

fet nfet_01v8_lvt 2 0.15 1 in vg holdb
fet pfet_01v8_lvt 2 0.35 1 in vg hold
fet pfet_01v8_lvt 2 0.35 1 in net5 dmpb
fet nfet_01v8_lvt 2 0.15 1 in net5 dmp

# clamps, each in a well of its own at its source
fet pfet_01v8 2 0.5 1 out vg vg 1 out
fet pfet_01v8 2 0.5 1 vg out out 1 vg

fet pfet_01v8_lvt 4 0.5 1 vdd net5 net8
fet pfet_01v8_lvt 4 0.5 1 vdd net8 net8
fet nfet_01v8_lvt 4 0.5 2 net9 net5 net5
fet nfet_01v8_lvt 4 0.5 2 net9 net8 vref
fet nfet_01v8 2 1 4 vss net9 nb
cap 10 net5 vss

fet nfet_01v8 0.42 0.15 1 vss smpb smp
fet pfet_01v8 0.84 0.15 1 vdd smpb smp
fet nfet_01v8_lvt 4 0.15 1 out sample smp
fet pfet_01v8_lvt 4 0.35 1 out sample smpb
cap 22.2 sample vss

fet pfet_01v8_lvt 4 1 1 vdd ibi ibi
fet pfet_01v8_lvt 4 1 1 vdd nb ibi
fet nfet_01v8 2 1 1 vss nb nb
cap 10 vref vss
set bottom(-1) $cursor

# SPINES
# vss and vdd run the full height at both outer edges, as metal 3 straps 1 um wide.
set ybottom [expr {min($bottom(1), $bottom(-1)) - 3.0}]
foreach s {1 -1} {
    frame $s
    set spine($s,vss) [expr {$minx($s) - 2.5}]
    set spine($s,vdd) [expr {$minx($s) - 4.0}]
    foreach item $spinehooks($s) {
        lassign $item net x y layer
        set sx $spine($s,$net)
        if {$layer eq "metal4"} {
            rect metal4 $x [expr {$y - 0.25}] $sx [expr {$y + 0.25}]
            via3 $sx $y
        } else {
            rect metal2 $x [expr {$y - 0.13}] $sx [expr {$y + 0.13}]
            via2 $sx $y
        }
    }
}

# SHARED NETS
# Nets used by both columns are joined by metal 2 above the columns, one height each.
set y 1.0
foreach net {vdd vss} {
    set bridgey($net) $y
    foreach yb [list $y [expr {$ybottom + 1.0 + 0.8 * [lsearch {vdd vss} $net]}]] {
        frame 1
        rect metal2 $spine(1,$net) [expr {$yb - 0.13}] [expr {$axis - $spine(-1,$net)}] [expr {$yb + 0.13}]
        via2 $spine(1,$net) $yb
        frame -1
        via2 $spine(-1,$net) $yb
    }
    set y [expr {$y + 0.8}]
}
foreach net {nb vref out vg rst rstb} {
    frame 1
    rect metal2 $busx(1,$net) [expr {$y - 0.13}] [expr {$axis - $busx(-1,$net)}] [expr {$y + 0.13}]
    foreach s {1 -1} {
        frame $s
        via2 $busx($s,$net) $y
        lappend busy($s,$net) $y
    }
    set y [expr {$y + 0.8}]
}
set ytop [expr {$y + 1.0}]

# The four bridge phase lines are drawn equally long, so each phase sees the same load.
set ys {}
foreach net {p0 p0b p1 p1b} {lappend ys {*}$busy(1,$net)}
foreach net {p0 p0b p1 p1b} {
    set busy(1,$net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

foreach s {1 -1} {
    frame $s
    foreach item $shields($s) {
        lassign $item net prev next
        set ys {}
        foreach neighbour [list $prev $next] {
            if {[info exists busy($s,$neighbour)]} {lappend ys {*}$busy($s,$neighbour)}
        }
        set busy($s,$net) [list [tcl::mathfunc::min {*}$ys] $bridgey(vss)]
        via2 $busx($s,$net) $bridgey(vss)
    }
}

# PORTS
# Every port's line runs up to the top edge, where it is labelled.
foreach {net s} {inm 1 vref 1 vg 1 out 1 rst 1 cf 1 ibi -1 in -1 hold -1 smp -1 sample -1} {
    lappend busy($s,$net) $ytop
}
foreach key [array names busy] {
    lassign [split $key ,] s net
    frame $s
    set ys [lsort -real $busy($key)]
    set bx $busx($key)
    rect metal3 [expr {$bx - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$bx + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
foreach s {1 -1} {
    frame $s
    foreach net {vss vdd} {
        set sx $spine($s,$net)
        rect metal3 [expr {$sx - 0.5}] $ybottom [expr {$sx + 0.5}] [expr {$ytop + 0.3}]
    }
}

foreach {net s} {vdd 1 vss 1 inm 1 vref 1 vg 1 out 1 rst 1 cf 1 ibi -1 in -1 hold -1 smp -1 sample -1} {
    frame $s
    if {$net in {vdd vss}} {
        set bx $spine($s,$net)
    } else {
        set bx $busx($s,$net)
    }
    rect metal3 [expr {$bx - 0.2}] [expr {$ytop + 0.1}] [expr {$bx + 0.2}] [expr {$ytop + 0.3}]
    label $net c metal3
    port make
}
frame 1

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/integrator.gds
cd build/layout
save integrator
cellname delete (UNNAMED)
writeall force
quit -noprompt
