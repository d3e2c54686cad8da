# PRIMITIVES
# The p half is drawn at negative x; side -1 mirrors every shape and device into the n half.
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

# DEVICES
# Each generator is called once per size, and its cell is then placed by name.
proc device {name args} {
    set key "$name $args"
    if {![info exists ::defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$name scratch {*}$args
        set ::defs($key) [instance list celldef scratch]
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
# Every net runs on a vertical metal 3 line beside the devices, reached by metal 2 (or metal 4 from
# the capacitors) at a height of its own, so no two horizontal wires share a height.
proc hook {net x y} {
    set bx $::busx($net)
    rect metal2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
    lappend ::busy($::side,$net) $y
}

proc hook4 {net x y} {
    set bx $::busx($net)
    rect metal4 $x [expr {$y - 0.25}] $bx [expr {$y + 0.25}]
    via3 $bx $y
    lappend ::busy($::side,$net) $y
}

# far end of a strap, seen from the net's line
proc far {net xs} {
    set bx $::busx($net)
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $bx) > abs($best - $bx)} {set best $x}
    }
    return $best
}

# MIM CAPACITOR
# The top plate leaves over the top edge (or the bottom edge, exit -1), the bottom plate from
# the strip on the bus side.
proc cap {w ny x y top bottom {exit 1}} {
    place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w ny $ny] $x $y
    set half [expr {$ny == 1 ? $w / 2.0 + 0.2 : $ny * ($w + 1.6) / 2.0}]
    set yt [expr {$y + $exit * ($half + 0.8)}]
    rect metal4 [expr {$x - 0.99}] [expr {$y + $exit * ($half - 1.0)}] [expr {$x - 0.47}] [expr {$yt + $exit * 0.25}]
    hook4 $top [expr {$x - 0.99}] $yt
    hook4 $bottom [expr {$x + $w / 2.0 + 0.67}] $y
}

# NFET
# Even diffusion strips are net_a, odd ones net_b; net "center" runs to the axis to meet its mirror.
proc nfet {width l nf x y net_a net_b gate} {
    set fw [expr {round(100.0 * $width / $nf) / 100.0}]
    place [device sky130_fd_pr__nfet_01v8 w $fw l $l nf $nf viasrc 20 viadrn 20] $x $y
    set pitch [expr {($nf > 1 && $l < 0.3) ? 0.48 : $l + 0.29}]
    set h [expr {$fw / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]

    # gate rails
    set gl [expr {$x0 + $pitch / 2.0 - 0.23}]
    rect metal1 $gl [expr {$y + $h + 0.16}] [expr {$xn + 1.0}] [expr {$y + $h + 0.39}]
    rect metal1 $gl [expr {$y - $h - 0.39}] [expr {$xn + 1.0}] [expr {$y - $h - 0.16}]
    rect metal1 [expr {$xn + 0.7}] [expr {$y - $h - 0.39}] [expr {$xn + 1.0}] [expr {$y + $h + 0.5}]
    via1 [expr {$xn + 0.85}] [expr {$y + $h + 0.33}]
    hook $gate [expr {$xn + 0.85}] [expr {$y + $h + 0.33}]

    # source and drain straps
    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.115}] [expr {$y - $h}] [expr {$xk + 0.115}] $y
            via1 $xk [expr {$y - $h + 0.16}]
            lappend even $xk
        } else {
            rect metal1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] [expr {$y + $h}]
            via1 $xk [expr {$y + $h - 0.16}]
            lappend odd $xk
        }
    }
    foreach net [list $net_a $net_b] xs [list $even $odd] ys [list [expr {$y - $h + 0.16}] [expr {$y + $h - 0.16}]] {
        if {$net eq "center"} {
            rect metal2 [lindex $xs 0] [expr {$ys - 0.13}] 0 [expr {$ys + 0.13}]
        } else {
            hook $net [far $net $xs] $ys
        }
    }

    # guard ring tie
    set tx [expr {$x0 - 0.57}]
    set ty [expr {$y + $h + 0.785}]
    mcon $tx $ty
    via1 $tx $ty
    hook vss $tx $ty
}

# RESISTOR ROW
# One generator array per row. A unit is {top bottom}: a net, a link ".name" to its neighbour's
# same end, or "-" for a dummy, whose ends are tied to the guard ring.
proc ends {units col} {
    set nets {}
    foreach unit $units {
        set net [lindex $unit $col]
        if {[string match {[a-z]*} $net] && [lsearch $nets $net] < 0} {lappend nets $net}
    }
    return [order $nets]
}

# Tracks of I nets and of Q nets are kept apart by a grounded track, because any coupling
# between the two channels shows up as phase error.
proc order {nets} {
    set first {}
    set second {}
    foreach net $nets {
        switch -regexp -- $net {
            {^vss$} {}
            {^g?i$} {set first [linsert $first 0 $net]}
            {^g?q$} {set second [linsert $second 0 $net]}
            {^(q|vcm)} {lappend second $net}
            default {lappend first $net}
        }
    }
    if {[llength $first] && [llength $second] || [lsearch $nets vss] >= 0} {
        return [concat $first vss [lreverse $second]]
    }
    return [concat $first $second]
}

# Bank rows put a grounded track between every two nets, because coupling between leg
# nodes, or from a leg node to a, bypasses the off switches.
proc shield {nets} {
    set out {}
    foreach net $nets {
        if {$net ne "vss"} {lappend out $net vss}
    }
    return $out
}

proc resrow {l units {shielded 0}} {
    set n [llength $units]
    set top [ends $units 0]
    set bottom [ends [concat $units {{vss vss}}] 1]
    if {$shielded} {
        set top [shield $top]
        set bottom [shield $bottom]
    }
    set y [expr {$::cursor - $l / 2.0 - 3.5 - 0.8 * [llength $top]}]
    set x [expr {$::edge - $n * 0.415 - 1.0}]
    place [device sky130_fd_pr__res_high_po_0p35 l $l nx $n] $x $y
    set xs {}
    for {set k 0} {$k < $n} {incr k} {lappend xs [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]}

    foreach end {1 -1} col {0 1} nets [list $top $bottom] {
        set reach {}
        for {set k 0} {$k < $n} {incr k} {
            set net [lindex $units $k $col]
            set xk [lindex $xs $k]
            if {$net eq "-"} {
                set dx [expr {$k == 0 ? -0.74 : 0.74}]
                rect locali [expr {$xk + $dx}] [expr {$y + $end * ($l / 2.0 + 0.3)}] $xk [expr {$y + $end * ($l / 2.0 + 1.5)}]
            } elseif {[string index $net 0] eq "."} {
                if {$k + 1 < $n && [lindex $units [expr {$k + 1}] $col] eq $net} {
                    rect metal1 [expr {$xk - 0.125}] [expr {$y + $end * ($l / 2.0 + 0.8)}] \
                        [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$y + $end * ($l / 2.0 + 1.2)}]
                }
            } else {
                set track [expr {$y + $end * ($l / 2.0 + 3.3 + 0.8 * [lsearch -exact $nets $net])}]
                rect metal1 [expr {$xk - 0.125}] [expr {$y + $end * ($l / 2.0 + 1.9)}] \
                    [expr {$xk + 0.125}] [expr {$track + $end * 0.16}]
                via1 $xk $track
                dict lappend reach $net $xk
            }
        }
        set k 0
        foreach net $nets {
            set track [expr {$y + $end * ($l / 2.0 + 3.3 + 0.8 * $k)}]
            if {$net eq "vss"} {
                hook vss [lindex $xs 0] $track
            } else {
                hook $net [far $net [dict get $reach $net]] $track
            }
            incr k
        }
    }

    # guard ring tie
    set tx [expr {[lindex $xs 0] - 0.74}]
    mcon $tx $y
    via1 $tx $y
    hook vss $tx $y
    set ::cursor [expr {$y - $l / 2.0 - 3.5 - 0.8 * [llength $bottom] - 1.0}]
}

# BANDS
# Devices are stacked downward from the cursor, right-aligned at the edge of the bus.
proc capband {w ny top bottom {exit 1}} {
    set half [expr {$ny == 1 ? $w / 2.0 + 0.2 : $ny * ($w + 1.6) / 2.0}]
    set y [expr {$::cursor - $half - 1.4}]
    cap $w $ny [expr {$::edge - $w / 2.0 - 1.0}] $y $top $bottom $exit
    set ::cursor [expr {$y - $half - 1.5}]
}

proc fetband {width l nf net_a net_b gate {x ""}} {
    set fw [expr {round(100.0 * $width / $nf) / 100.0}]
    set pitch [expr {($nf > 1 && $l < 0.3) ? 0.48 : $l + 0.29}]
    set y [expr {$::cursor - $fw / 2.0 - 1.2}]
    if {$x eq ""} {set x [expr {$::edge - $nf * $pitch / 2.0 - 1.2}]}
    nfet $width $l $nf $x $y $net_a $net_b $gate
    set ::cursor [expr {$y - $fw / 2.0 - 1.5}]
}

# NET LINES
# From the axis outward. Every signal line has a grounded shield line on each side (S).
set lines {}
set count 0
foreach net {vss S qlegh S qleg0 S qleg1 S qleg2 S qleg3 S qleg4 S qleg5 S
        qlegh_g qleg0_g qleg1_g qleg2_g qleg3_g qleg4_g qleg5_g
        igate5 igate4 igate3 igate2 igate1 igate0 igateh half t0 t1 t2 t3 t4 t5 vbn vbsf vdd
        S ip S qp S gq S gi S ileg5 S ileg4 S ileg3 S ileg2 S ileg1 S ileg0 S ilegh S i S q S a vcm lo} {
    if {$net eq "S"} {set net shield[incr count]}
    lappend lines $net
}
set index 0
foreach net $lines {
    set busx($net) [expr {-12.0 - 0.8 * $index}]
    incr index
}
set edge [expr {$busx(lo) - 2.5}]
set capshield [lindex $lines [expr {[lsearch $lines a] - 1}]]

# HALF
# The I and Q units take separate rows in the order I Q Q I, so the two banks share a centroid
# and no I unit sits beside a Q unit. Each row is a list of legs, with a dummy at each end.
# Two neighbouring units whose far ends lie on different leg nodes (or one on a) get a grounded
# dummy between them, because that coupling bypasses the off switches and costs quadrature phase.
proc unit {kind bank} {
    set i [expr {$bank eq "i"}]
    set node [expr {$i ? "i" : "q"}]
    switch -- $kind {
        base {return [list [list $node [expr {$i ? "a" : "vcm"}]]]}
        basechain {return [list [list $node .b] [list [expr {$i ? "a" : "vcm"}] .b]]}
        0 {return [list [list $node .0] [list ${bank}leg0 .0]]}
        h {return [list [list $node .h3] [list .h2 .h3] [list .h2 .h1] [list ${bank}legh .h1]]}
        default {return [list [list $node ${bank}leg$kind]]}
    }
}

proc safe {left right node} {
    foreach a $left b $right {
        if {$a ne $b && $a ne $node && $b ne $node && $a ni {- vss} && $b ni {- vss}} {return 0}
    }
    return 1
}

proc unitrow {bank kinds} {
    set node [expr {$bank eq "i" ? "i" : "q"}]
    set units [list {- -}]
    foreach kind $kinds {
        set pairs [unit $kind $bank]
        if {![safe [lindex $units end] [lindex $pairs 0] $node]} {lappend units {vss vss}}
        set units [concat $units $pairs]
    }
    lappend units {- -}
    resrow 6.56 $units 1
}

proc half {} {
    set ::cursor 0.0

    # FOLLOWERS
    fetband 24 0.15 12 ip vdd gi
    fetband 60 0.5 60 vss ip vbn
    fetband 24 0.15 12 qp vdd gq
    fetband 60 0.5 60 vss qp vbn
    resrow 49.21 {{- -} {gi vbsf} {vss vss} {gq vbsf} {- -}}

    # CAPACITORS
    capband 15.66 1 i gi
    capband 15.66 1 i vss

    # A grounded metal 4 strip lies between the I shunt and Q series top plates, because
    # their facing edges couple i to q.
    hook4 $::capshield [expr {$::edge - 15.66 - 1.5}] [expr {$::cursor - 0.7}]

    # The series Q capacitor's top plate (q) leaves downward, toward the Q coupling
    # capacitor, because over its top edge it would face the I shunt capacitor's top plate.
    capband 15.66 1 q a -1
    capband 15.66 1 q gq

    # UNIT ROWS
    set first {5 5 5 5 4 4 3 base 2 1 basechain 0 base 3 4 4 5 5 5 5}
    set second {5 5 5 5 4 4 3 2 base base base h 3 4 4 5 5 5 5}
    unitrow i $first
    unitrow q $second
    unitrow q $first
    unitrow i $second

    # SWITCHES
    # The Q bank has two switches in series across q_p and q_n, mirrored about the axis, so its
    # middle node is a short strap.
    foreach bit {5 4 3 2 1 0 h} width {41.6 20.8 10.4 5.2 2.6 1.3 0.75} nf {12 6 3 2 1 1 1} {
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
        fetband $width 0.15 $nf center qleg$bit qleg${bit}_g [expr {-1.5 - $nf * $pitch / 2.0}]
        fetband $width 0.15 $nf a ileg$bit igate$bit
    }

    # COMMON-MODE RESISTOR AND INPUT CAPACITOR
    resrow 9.07 {{a vcm}}
    capband 22.21 4 lo a

    # GATE RESISTORS
    set units [list {- -}]
    foreach bit {5 4 3 2 1 0 h} {
        lappend units [list igate$bit [expr {$bit eq "h" ? "half" : "t$bit"}]]
    }
    foreach bit {h 0 1 2 3 4 5} {
        lappend units [list qleg${bit}_g [expr {$bit eq "h" ? "half" : "t$bit"}]]
    }
    lappend units {- -}
    resrow 49.21 $units
}

# TOP
load iq_core
drc off
half
set bridge [expr {$cursor - 1.0}]
set side -1
half

# SHIELDS
# Grounded lines between the signal lines, tied to vss below the bridges.
foreach side {1 -1} {
    set y $bridge
    foreach net $lines {
        if {![string match shield* $net]} continue
        rect metal2 $busx($net) [expr {$y - 0.13}] $busx(vss) [expr {$y + 0.13}]
        via2 $busx($net) $y
        via2 $busx(vss) $y
        lappend busy($side,$net) 0.0 $y
        lappend busy($side,vss) $y
        set y [expr {$y - 0.8}]
    }
}
set bridge [expr {$y - 0.5}]

# SHARED NETS
# Each half's line of a shared net is joined to its mirror across the axis, the follower
# supplies above the core and the rest below it.
proc bridge {net y} {
    set ::side 1
    rect metal2 $::busx($net) [expr {$y - 0.13}] [expr {-$::busx($net)}] [expr {$y + 0.13}]
    foreach ::side {1 -1} {
        via2 $::busx($net) $y
        lappend ::busy($::side,$net) $y
    }
    set ::side 1
}

set y 1.0
foreach net {vdd vbn vbsf} {
    bridge $net $y
    set y [expr {$y + 0.8}]
}
foreach net {vss vcm t0 t1 t2 t3 t4 t5 half} {
    bridge $net $bridge
    set bridge [expr {$bridge - 0.8}]
}

foreach key [array names busy] {
    lassign [split $key ,] side net
    set ys [lsort -real $busy($key)]
    rect metal3 [expr {$busx($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$busx($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# PORTS
set ports {vdd vdd 1 vss vss 1 vcm vcm 1 vbsf vbsf 1 vbn vbn 1 lo_p lo 1 lo_n lo -1
    ip ip 1 in ip -1 qp qp 1 qn qp -1 t0 t0 1 t1 t1 1 t2 t2 1 t3 t3 1 t4 t4 1 t5 t5 1 half half 1}
foreach {port net side} $ports {
    set y [lindex [lsort -real $busy($side,$net)] 0]
    rect metal3 [expr {$busx($net) - 0.2}] [expr {$y - 0.3}] [expr {$busx($net) + 0.2}] [expr {$y - 0.1}]
    label $port c metal3
    port make
}
set side 1

select top cell
file mkdir build/layout
gds write build/layout/iq_core.gds
quit -noprompt
