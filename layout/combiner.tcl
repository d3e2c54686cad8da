# PRIMITIVES
# Coordinates are those of the left half, with the axis at x = 0 and the devices at negative x.
# side -1 mirrors every shape and device into the right half.
set side 1

proc um {value} {format "%.3fum" $value}

proc rect {layer x0 y0 x1 y1} {
    set a [expr {$::side * $x0}]
    set b [expr {$::side * $x1}]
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

# The metal 3 of a via stack is padded out to the minimum area, upright or lying.
proc stack {x y upright} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    if {$upright} {pad metal3 $x $y 0.4 0.62} else {pad metal3 $x $y 0.62 0.4}
}

# A net written "left/right" is left in the left half and right in the right half.
proc net {token} {
    set names [split $token /]
    return [lindex $names [expr {$::side > 0 ? 0 : [llength $names] - 1}]]
}

# DEVICES
proc device {name args} {
    set key "$name $args"
    if {![info exists ::defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$name scratch {*}$args
        set def [instance list celldef scratch]
        cellname rename $def combiner_$def
        set ::defs($key) combiner_$def
        set ::cells($::defs($key)) 1
        select cell scratch
        delete
    }
    return $::defs($key)
}

proc place {def x y} {
    box position [um [expr {$::side * $x}]] [um $y]
    if {$::side < 0} {
        getcell $def h child 0 0
    } else {
        getcell $def child 0 0
    }
    select clear
}

# BUS
# Each net of a half runs on a vertical metal 3 line between the devices and the axis. Two nets
# whose lines never overlap in height share a track. A device reaches a line by a metal 2 wire
# (metal 4 from a capacitor or from the outer side) at a height that nothing else in that half uses.
# The drains and tails lie outermost, next to the pair units, each an empty track (-) from its
# neighbours. The near tail track holds net2 on the left and net5 on the right, so both tails
# carry the same wiring. The pair gates do not use the bus.
set tracks {vss vdd {ibc net10/net12} {net1/net4 net11/net13} {net3 sel} pair pairb selb a_i a_q b_i b_q vbmux
    - net5/net2 - net2/net5 - dp/dn}
set pitch 0.8
set index 0
foreach track $tracks {
    foreach side {1 -1} {
        foreach token $track {
            if {$token eq "-"} continue
            set name [net $token]
            set busx($side,$name) [expr {-1.0 - $pitch * $index}]
            lappend members($side,$index) $name
        }
    }
    incr index
}
set side 1
set edge [expr {-1.0 - $pitch * ([llength $tracks] - 1) - 2.5}]

# SIGNAL COLUMNS
# From the bus outward: the pair units, the gate lines of pair A and pair B with an empty track
# between them, the mux switches, and the tap lines with their capacitors and resistors.
set unitright [expr {$edge - 1.2}]
set unitleft [expr {$unitright - 1.92}]
set switchright [expr {$unitleft - 4.8}]
set switchleft [expr {$switchright - 0.44}]
set xtap [expr {$switchleft - 1.3}]
set xres [expr {$xtap - 4.2}]
foreach side {1 -1} {
    set busx($side,[net net6/net7]) [expr {$unitleft - 1.6}]
    set busx($side,[net net9/net8]) [expr {$unitleft - 3.2}]
    foreach token {tap_ip/tap_in tap_qp/tap_qn} {set busx($side,[net $token]) $xtap}
}
set side 1

proc hook {net x y} {
    set bx $::busx($::side,$net)
    rect metal2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
    lappend ::busy($::side,$net) $y
}

# A metal 4 lane from a via stack at a device to the net's line, over everything between.
proc lane {net x y {upright 1}} {
    stack $x $y $upright
    hook4 $net $x $y
}

proc hook4 {net x y} {
    set bx $::busx($::side,$net)
    rect metal4 $x [expr {$y - 0.25}] $bx [expr {$y + 0.25}]
    via3 $bx $y
    lappend ::busy($::side,$net) $y
}

# From metal 1 on the outer side up to metal 4, which crosses the devices to the net's line.
proc jump {net x y} {
    via1 $x $y
    rect metal2 $x [expr {$y - 0.13}] [expr {$x + 0.45}] [expr {$y + 0.13}]
    via2 [expr {$x + 0.45}] $y
    rect metal3 [expr {$x + 0.45}] [expr {$y - 0.16}] [expr {$x + 0.9}] [expr {$y + 0.16}]
    hook4 $net [expr {$x + 0.9}] $y
    via3 [expr {$x + 0.9}] $y
}

# the strap's start, farthest from the net's line
proc far {net xs} {
    set bx $::busx($::side,$net)
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $bx) > abs($best - $bx)} {set best $x}
    }
    return $best
}

# A shared net's two lines are joined across the axis by a metal 2 bridge in a gap between rows.
proc bridge {args} {
    foreach token $args {
        set y [expr {$::cursor - 0.4}]
        set ::side 1
        set left [net $token]
        set ::side -1
        set right [net $token]
        set ::side 1
        rect metal2 $::busx(1,$left) [expr {$y - 0.13}] [expr {-$::busx(-1,$right)}] [expr {$y + 0.13}]
        foreach ::side {1 -1} name [list $left $right] {
            via2 $::busx($::side,$name) $y
            lappend ::busy($::side,$name) $y
        }
        set ::side 1
        set ::cursor [expr {$y - 0.4}]
    }
}

# TRANSISTORS
# Even diffusion strips are net a, odd ones net b, and every strip of a net is joined by one metal 2
# strap at its own height. A single finger has its gate contact on top only, so that the far strip
# can be taken out below the diffusion, clear of the near strip's via on narrow devices. Without
# the bottom contact the generator centres the cell on its outline, so the diffusion sits lower.
proc fet {type fw l nf x y a b gate body} {
    set name [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__pfet_01v8_lvt} $type]
    set single [expr {$nf == 1}]
    set shift [expr {$single ? ($type eq "nfet" ? 0.155 : 0.18) : 0.0}]
    place [device $name w $fw l $l nf $nf botc [expr {!$single}]] $x [expr {$y + $shift}]
    set pitch [expr {($nf > 1 && $l < 0.3) ? 0.48 : $l + 0.29}]
    set h [expr {$fw / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]

    # gate
    set gl [expr {$x0 + $pitch / 2.0 - 0.23}]
    rect metal1 $gl [expr {$y + $h + 0.16}] [expr {$xn + 1.0}] [expr {$y + $h + 0.39}]
    if {!$single} {
        rect metal1 $gl [expr {$y - $h - 0.39}] [expr {$xn + 1.0}] [expr {$y - $h - 0.16}]
        rect metal1 [expr {$xn + 0.7}] [expr {$y - $h - 0.39}] [expr {$xn + 1.0}] [expr {$y + $h + 0.5}]
    }
    via1 [expr {$xn + 0.85}] [expr {$y + $h + 0.33}]
    hook [net $gate] [expr {$xn + 0.85}] [expr {$y + $h + 0.33}]

    # source and drain
    set low [expr {$single ? $y - $h - 0.35 : $y - $h + 0.16}]
    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.115}] [expr {$low - 0.16}] [expr {$xk + 0.115}] $y
            via1 $xk $low
            lappend even $xk
        } else {
            rect metal1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] [expr {$y + $h}]
            via1 $xk [expr {$y + $h - 0.16}]
            lappend odd $xk
        }
    }
    hook [net $a] [far [net $a] $even] $low
    hook [net $b] [far [net $b] $odd] [expr {$y + $h - 0.16}]

    # guard ring tie
    # A body on net a is tied to the first strip in metal 1, which keeps a strap off the gate.
    set tx [expr {$x0 - 0.57}]
    if {$body eq $a} {
        mcon $tx $y
        rect metal1 $tx [expr {$y - 0.115}] $x0 [expr {$y + 0.115}]
    } else {
        set ty [expr {$y + $h + 0.785}]
        mcon $tx $ty
        via1 $tx $ty
        hook [net $body] $tx $ty
    }
}

# ROWS
# A row holds one device in each half, at the same height; "-" leaves a half empty. A row given
# one device mirrors it into the right half. Wells of different nets need 1.27 um between them.
# The height of the row's centre is returned.
proc row {left {right same}} {
    if {$right eq "same"} {set right $left}
    set h 0.0
    set well 0
    foreach spec [list $left $right] {
        if {$spec eq "-"} continue
        lassign $spec type width l nf
        set h [expr {max($h, double($width) / $nf / 2.0)}]
        if {$type ne "nfet"} {set well 1}
    }
    set gap [expr {$well && $::lastwell ? 1.4 : ($well || $::lastwell ? 0.8 : 0.3)}]
    set y [expr {$::cursor - $gap - $h - 1.1}]
    foreach ::side {1 -1} spec [list $left $right] {
        if {$spec eq "-"} continue
        lassign $spec type width l nf a b gate body
        set pitch [expr {($nf > 1 && $l < 0.3) ? 0.48 : $l + 0.29}]
        set x [expr {$::edge - $nf * $pitch / 2.0 - 1.2}]
        fet $type [expr {round(100.0 * $width / $nf) / 100.0}] $l $nf $x $y $a $b $gate $body
    }
    set ::side 1
    set ::cursor [expr {$y - $h - 1.1}]
    set ::lastwell $well
    return $y
}

# MIM CAPACITORS
# The bottom plate leaves from its metal 4 strip on the bus side, the top plate over its top edge.
# A MIM needs 1.34 um to any other metal 3.
proc capacitor {w top bottom sides} {
    set half [expr {$w / 2.0 + 0.2}]
    set y [expr {$::cursor - 1.6 - $half - 1.25}]
    set x [expr {$::edge - $w / 2.0 - 1.0}]
    foreach ::side $sides {
        place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $x $y
        hook4 [net $bottom] [expr {$x + $w / 2.0 + 0.67}] $y
        set yt [expr {$y + $half + 0.8}]
        rect metal4 [expr {$x - 0.99}] [expr {$y + $half - 1.0}] [expr {$x - 0.47}] [expr {$yt + 0.25}]
        hook4 [net $top] [expr {$x - 0.99}] $yt
    }
    set ::side 1
    set ::cursor [expr {$y - $half}]
    set ::lastwell 0
}

# A tap capacitor sits beyond its tap line, its strip facing the line. The top plate leaves
# sideways to the port on the cell's outer edge.
proc tap {w y top bottom} {
    set x [expr {$::xtap - 3.2}]
    place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $x $y
    hook4 [net $bottom] [expr {$x + $w / 2.0 + 0.67}] $y
    lappend ::stubs $::side [net $top] [expr {$x - $w / 2.0 - 0.2}] $y
}

# TAP RESISTORS
# One generator array per resistor, with a dummy on each side whose ends are tied to the guard
# ring. A unit is {top bottom}. The tap end is strapped to the tap line; the vbmux end and the
# guard ring cross over the devices in metal 4.
proc resistor {l y units} {
    set n [llength $units]
    set x $::xres
    place [device sky130_fd_pr__res_high_po_0p35 l $l nx $n] $x $y
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
        foreach end {1 -1} col {0 1} {
            set token [lindex $units $k $col]
            if {$token eq "-"} {
                set dx [expr {$k == 0 ? -0.74 : 0.74}]
                rect locali [expr {$xk + $dx}] [expr {$y + $end * ($l / 2.0 + 0.3)}] $xk [expr {$y + $end * ($l / 2.0 + 1.5)}]
                continue
            }
            set track [expr {$y + $end * ($l / 2.0 + 3.3)}]
            rect metal1 [expr {$xk - 0.125}] [expr {$y + $end * ($l / 2.0 + 1.9)}] \
                [expr {$xk + 0.125}] [expr {$track + $end * 0.16}]
            if {[net $token] eq "vbmux"} {
                jump vbmux $xk $track
            } else {
                via1 $xk $track
                hook [net $token] $xk $track
            }
        }
    }

    # guard ring tie
    set tx [expr {$x - ($n - 1) / 2.0 * 0.83 - 0.74}]
    mcon $tx $y
    jump vss $tx $y
    return [expr {$y - $l / 2.0 - 3.6}]
}

# TOP
load combiner
drc off
set cursor -1.2
set lastwell 0
bridge ibc

# TAILS
# MT2 and MT3 mirror each other. MT1 sits beside MD1, the dump. MS1 and MS3 take the last row,
# next to the pairs, which keeps the tail lines short.
row {lvt 40 0.5 10 vdd net1/net4 ibc vdd}
row {lvt 32 0.5 8 vdd ibc ibc vdd} {pfet 20 0.15 4 net3 vss vbmux net3}
row {pfet 8 0.15 2 net1/net4 net3 pairb/pair vdd}
row {pfet 2 0.15 1 net3 net2/net5 pairb/pair net3}
row {pfet 8 0.15 2 net1/net4 net2/net5 pair/pairb vdd}
bridge net2 net5 net3

# PAIR UNITS
# A pair unit has four 1.25 um fingers in a well of its own, the source strips outermost and the
# drains inside. Its gate leaves on the outer side toward the gate lines, over the top of the
# unit (exit 1) or under it (exit -1), and its well is tied to the last source strip.
proc unit {x y tail drain gate exit} {
    place [device sky130_fd_pr__pfet_01v8 w 1.25 l 0.15 nf 4 botc 1] $x $y
    set pitch 0.48
    set h 0.625
    set x0 [expr {$x - 0.96}]
    set xn [expr {$x + 0.96}]

    # gate
    set gr [expr {$xn - $pitch / 2.0 + 0.23}]
    rect metal1 [expr {$x0 - 1.0}] [expr {$y + $h + 0.16}] $gr [expr {$y + $h + 0.39}]
    rect metal1 [expr {$x0 - 1.0}] [expr {$y - $h - 0.39}] $gr [expr {$y - $h - 0.16}]
    rect metal1 [expr {$x0 - 1.0}] [expr {$y - $h - 0.5}] [expr {$x0 - 0.7}] [expr {$y + $h + 0.5}]
    set yg [expr {$y + $exit * ($h + 0.33)}]
    via1 [expr {$x0 - 0.85}] $yg
    hook [net $gate] [expr {$x0 - 0.85}] $yg

    # source and drain
    set sources {}
    set drains {}
    for {set k 0} {$k <= 4} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.115}] [expr {$y - $h}] [expr {$xk + 0.115}] $y
            via1 $xk [expr {$y - $h + 0.16}]
            lappend sources $xk
        } else {
            rect metal1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] [expr {$y + $h}]
            via1 $xk [expr {$y + $h - 0.16}]
            lappend drains $xk
        }
    }
    hook [net $tail] [far [net $tail] $sources] [expr {$y - $h + 0.16}]
    hook [net $drain] [far [net $drain] $drains] [expr {$y + $h - 0.16}]

    # well tie
    mcon [expr {$xn + 0.57}] $y
    rect metal1 $xn [expr {$y - 0.115}] [expr {$xn + 0.57}] [expr {$y + 0.115}]
}

# MUX SWITCHES
# The switch body, the select and a vbmux source cross to the bus in metal 4 lanes, so that
# nothing but the gate lines lies between a switch and its pair units.
proc mux {y node gate select} {
    set x [expr {$::switchleft + 0.22}]
    place [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0] $x [expr {$y + 0.155}]
    set x0 $::switchleft
    set xn $::switchright
    set h 0.5

    # gate
    rect metal1 [expr {$x0 - 0.01}] [expr {$y + $h + 0.16}] [expr {$xn + 1.0}] [expr {$y + $h + 0.39}]
    lane [net $select] [expr {$xn + 0.85}] [expr {$y + $h + 0.33}]

    # source and drain
    set low [expr {$y - $h - 0.35}]
    rect metal1 [expr {$x0 - 0.115}] [expr {$low - 0.16}] [expr {$x0 + 0.115}] $y
    if {[net $node] eq "vbmux"} {
        lane vbmux $x0 $low 0
    } else {
        via1 $x0 $low
        hook [net $node] $x0 $low
    }
    rect metal1 [expr {$xn - 0.115}] $y [expr {$xn + 0.115}] [expr {$y + $h}]
    via1 $xn [expr {$y + $h - 0.16}]
    hook [net $gate] $xn [expr {$y + $h - 0.16}]

    # body tie
    mcon [expr {$x0 - 0.57}] $y
    lane vss [expr {$x0 - 0.57}] $y
}

# PAIRS AND MUX
# Each half holds its units in the order A B B A between two dummies, so pair A and pair B share
# one centroid on the axis. The lower units take their gates out below, which keeps each gate
# hook clear of the other pair's switch hooks. Beside them the switches run, from the top, I for B and A, park for
# B and A, and Q for A and B, so both pairs take their switches in the same order and the I taps
# mirror the Q taps about the middle.
set unitpitch 4.85
set switchpitch 3.2
set y0 [expr {$cursor - 1.4 - 0.625 - 1.1}]
set unitx [expr {$unitright - 0.96}]
set pairy {}
foreach part {dummy a b b a dummy} {
    set y [expr {$y0 - [llength $pairy] * $unitpitch}]
    set exit [expr {[llength $pairy] < 3 ? 1 : -1}]
    lappend pairy $y
    foreach side {1 -1} {
        switch -- $part {
            dummy {fet pfet 1.25 0.15 4 $unitx $y vdd vdd vdd vdd}
            a {unit $unitx $y net2 dp/dn net6/net7 $exit}
            b {unit $unitx $y net5 dp/dn net9/net8 $exit}
        }
    }
}
set side 1
set cursor [expr {[lindex $pairy end] - 0.625 - 1.1}]
set lastwell 1
set middle [expr {([lindex $pairy 1] + [lindex $pairy 4]) / 2.0}]

set muxy {}
foreach {node gate select} {tap_ip/tap_in net9/net8 b_i tap_ip/tap_in net6/net7 a_i vbmux net9/net8 pairb
        vbmux net6/net7 pair tap_qp/tap_qn net6/net7 a_q tap_qp/tap_qn net9/net8 b_q} {
    set k [llength $muxy]
    set y [expr {$middle + (2.5 - $k) * $switchpitch + ($k < 3 ? 0.5 : -0.5)}]
    lappend muxy $y
    foreach side {1 -1} {mux $y $node $gate $select}
}
set side 1
set yi [expr {([lindex $muxy 0] + [lindex $muxy 1]) / 2.0}]
set yq [expr {([lindex $muxy 4] + [lindex $muxy 5]) / 2.0}]

# Both gate lines span the same height, and both tail lines reach as low as the lower A unit,
# so the two pairs carry the same wiring.
foreach side {1 -1} {
    set gates [list [net net6/net7] [net net9/net8]]
    set ys {}
    foreach name $gates {set ys [concat $ys $busy($side,$name)]}
    foreach name $gates {lappend busy($side,$name) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]}
    set low [expr {[lindex $pairy 4] - 0.625 + 0.16}]
    foreach name {net2 net5} {lappend busy($side,$name) $low}
}
set side 1

# dp and dn leave in metal 4 to the cell's outer edges, level with the middle of the pairs,
# between the lanes of the two park switches.
set ydrain $middle
foreach side {1 -1} {
    set name [net dp/dn]
    via3 $busx($side,$name) $ydrain
    lappend busy($side,$name) $ydrain
    lappend stubs $side $name $busx($side,$name) $ydrain
}
set side 1

# TAPS
# The resistors run upward (I) or downward (Q) beside the other rows.
foreach side {1 -1} {
    tap 3.2 $yi ip/in tap_ip/tap_in
    tap 3.2 $yq qp/qn tap_qp/tap_qn
    resistor 35 [expr {$yi + 2.6 + 17.5 + 3.3}] {{- -} {vbmux tap_ip/tap_in} {- -}}
    set lowest [resistor 35 [expr {$yq - 2.6 - 17.5 - 3.3}] {{- -} {tap_qp/tap_qn vbmux} {- -}}]
}
set side 1
bridge pair pairb a_i a_q b_i b_q sel selb vbmux

# DECODE
# The left half decodes pair A's selects and selb, the right half pair B's and pairb.
row {pfet 0.84 0.15 1 vdd selb/pairb sel/pair vdd}
row {nfet 0.42 0.15 1 vss selb/pairb sel/pair vss}
row {pfet 0.84 0.15 1 vdd net10/net12 pair/pairb vdd}
row {nfet 0.42 0.15 1 vss a_i/b_i pair/pairb vss}
row {pfet 0.84 0.15 1 net10/net12 a_i/b_i sel/selb vdd}
row {nfet 0.42 0.15 1 vss a_i/b_i sel/selb vss}
row {pfet 0.84 0.15 1 vdd net11/net13 pair/pairb vdd}
row {nfet 0.42 0.15 1 vss a_q/b_q pair/pairb vss}
row {pfet 0.84 0.15 1 net11/net13 a_q/b_q selb/sel vdd}
row {nfet 0.42 0.15 1 vss a_q/b_q selb/sel vss}

# DECOUPLING
set cursor [expr {min($cursor, $lowest)}]
capacitor 15.6 vbmux vss 1
set bottom [expr {$cursor - 1.5}]
set outer [expr {-$edge + 15.6 + 2.5}]

# PORT LINES
# ibc leaves at the top edge, vbmux, sel and pair at the bottom edge.
set top 0.0
foreach {token side edgey} {ibc 1 top vbmux 1 bottom sel 1 bottom pair 1 bottom} {
    lappend busy($side,[net $token]) [set $edgey]
    lappend edgeports $side [net $token] [set $edgey]
}
set side 1

# The Q tap line is drawn as the mirror image of the I tap line.
foreach side {1 -1} {
    set ys $busy($side,[net tap_ip/tap_in])
    set top_i [tcl::mathfunc::max {*}$ys]
    set bottom_i [tcl::mathfunc::min {*}$ys]
    foreach y $busy($side,[net tap_qp/tap_qn]) {
        if {$y > 2 * $middle - $bottom_i || $y < 2 * $middle - $top_i} {puts "ERROR: Q tap wire at $y is outside the mirror"}
    }
    set busy($side,[net tap_qp/tap_qn]) [list [expr {2 * $middle - $top_i}] [expr {2 * $middle - $bottom_i}]]
}
set side 1

# SUPPLY STRAPS
rect metal2 -$outer [expr {$top - 1.2}] $outer $top
rect metal2 -$outer $bottom $outer [expr {$bottom + 1.2}]
foreach side {1 -1} {
    lappend busy($side,vdd) [expr {$top - 0.6}]
    via2 $busx($side,vdd) [expr {$top - 0.6}]
    lappend busy($side,vss) [expr {$bottom + 0.6}]
    via2 $busx($side,vss) [expr {$bottom + 0.6}]
}

# LINES
# Nets that share a track must leave 0.3 um of metal 3 between their ends.
foreach key [array names busy] {
    lassign [split $key ,] side name
    set ys [lsort -real $busy($key)]
    set y0 [expr {[lindex $ys 0] - 0.3}]
    set y1 [expr {[lindex $ys end] + 0.3}]
    if {$y1 > $top} {set y1 $top}
    if {$y0 < $bottom} {set y0 $bottom}
    rect metal3 [expr {$busx($key) - 0.2}] $y0 [expr {$busx($key) + 0.2}] $y1
    lappend spans($side,$busx($key)) [list $y0 $y1 $name]
}
set side 1
foreach key [array names spans] {
    set previous ""
    foreach span [lsort -real -index 0 $spans($key)] {
        if {$previous ne "" && [lindex $span 0] < [lindex $previous 1] + 0.3} {
            puts "ERROR: lines [lindex $previous 2] and [lindex $span 2] collide at $key"
        }
        set previous $span
    }
}

# PORTS
proc pin {name layer x y width height} {
    pad $layer $x $y $width $height
    label $name c $layer
    port make
}

foreach {side name edgey} $edgeports {
    set y [expr {$edgey eq $top ? $top - 0.1 : $bottom + 0.1}]
    pin $name metal3 $busx($side,$name) $y 0.4 0.2
}
foreach {side name x y} $stubs {
    rect metal4 $x [expr {$y - 0.25}] [expr {-$outer + 0.5}] [expr {$y + 0.25}]
    via3 [expr {-$outer + 0.5}] $y
    rect metal3 -$outer [expr {$y - 0.2}] [expr {-$outer + 0.7}] [expr {$y + 0.2}]
    pin $name metal3 [expr {-$outer + 0.1}] $y 0.2 0.4
}
set side 1
pin vdd metal2 0.0 [expr {$top - 0.6}] 1.0 1.0
pin vss metal2 0.0 [expr {$bottom + 0.6}] 1.0 1.0

# OUTPUT
# The detector places this cell by name, so the .mag and its device cells are kept with the GDS.
select top cell
file mkdir build/layout
gds write build/layout/combiner.gds
cd build/layout
save combiner
writeall force {*}[lsort -unique [array names cells]]
quit -noprompt
