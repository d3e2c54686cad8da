# PRIMITIVES
# The right column is drawn in a mirrored frame (side -1, x maps to axis - x), so both columns
# are written with their bus to the right of the devices.
set side 1
set origin 0.0

proc um {value} {format "%.3fum" [expr {round($value * 200.0) / 200.0}]}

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

# GENERATOR CELLS
# One generator call per size, placed by name afterwards.
proc device {name args} {
    set key [list $name {*}$args]
    if {![info exists ::defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$name scratch {*}$args
        set ::defs($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $::defs($key)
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

# HOOKS
# A signal leaves on metal 2 (metal 4 from a capacitor) at a height of its own and meets its
# metal 3 line in the bus. Supplies leave the other way, to spines placed once the column's
# width is known.
proc note {y} {lappend ::heights($::side) $y}

proc hook {net x y} {
    set bx $::busx($::side,$net)
    rect metal2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
    lappend ::busy($::side,$net) $y
    note $y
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
# Items are stacked downward from the cursor and right-aligned at the column edge (x = 0).
# Neighbouring p bands on the same body share one n-well, since two wells need 1.27 um apart.
proc band {kind body left up down} {
    set gap 0.4
    if {$kind eq "p" && $::last(kind) eq "p" && $body ne $::last(body)} {set gap 1.4}
    if {$kind in {cap res} || $::last(kind) in {cap res}} {set gap 0.6}
    set y [expr {$::cursor - $gap - $up}]
    if {$kind eq "p" && $::last(kind) eq "p" && $body eq $::last(body)} {
        rect nwell [expr {max($left, $::last(left))}] [expr {$y + $up - 0.01}] -0.165 [expr {$::cursor + 0.01}]
    }
    set ::cursor [expr {$y - $down}]
    set ::minx($::side) [expr {min($::minx($::side), $left)}]
    array set ::last [list kind $kind body $body left $left]
    return $y
}

proc pitch {l nf} {expr {($nf > 1 && $l < 0.3) ? 0.48 : $l + 0.29}}

# SIMPLE MOSFET
# Even strips are net_a, odd strips net_b. Under 0.8 um of width a strip has room for one via,
# so both sit at mid-height and net_a must be a supply.
proc fet {model fw l nf net_a net_b gate {body ""}} {
    set p [string match p* $model]
    if {$body eq ""} {set body [expr {$p ? "vdd" : "vss"}]}
    set pitch [pitch $l $nf]
    set h [expr {$fw / 2.0}]
    set go [expr {$p ? 0.205 : 0.16}]
    set well [expr {$p ? 1.095 : 1.05}]
    set x [expr {-1.0 - $nf * $pitch / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set y [band [expr {$p ? "p" : "n"}] $body [expr {$x0 - 0.835}] [expr {$h + $well}] [expr {$h + $well}]]
    place [device $model w $fw l $l nf $nf] $x $y

    # gate rails
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set gl [expr {$x0 + $pitch / 2.0 - $half}]
    foreach s {1 -1} {
        rect metal1 $gl [expr {$y + $s * ($h + $go)}] [expr {$xn + 1.0}] [expr {$y + $s * ($h + $go + 0.23)}]
    }
    rect metal1 [expr {$xn + 0.7}] [expr {$y - $h - $go - 0.23}] [expr {$xn + 1.0}] [expr {$y + $h + $go + 0.34}]
    set gy [expr {$y + $h + $go + 0.17}]
    via1 [expr {$xn + 0.85}] $gy
    hook $gate [expr {$xn + 0.85}] $gy

    # strips
    set small [expr {$h < 0.4}]
    foreach net [list $net_a $net_b] parity {0 1} {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} {lappend xs [expr {$x0 + $k * $pitch}]}
        set sy [expr {$small ? $y : $y + ($parity ? $h - 0.16 : 0.16 - $h)}]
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

    # guard ring, tied on the source strap when the source is the body
    if {$body eq $net_a && !$small} {
        tie $body [expr {$x0 - 0.57}] [expr {$y + 0.16 - $h}]
    } else {
        tie $body [expr {$x0 - 0.57}] $y
    }
}

# INTERDIGITATED ROW
# One generator device whose strips carry the nets listed, left to right. The first strip's
# net is the source, strapped at the bottom of the diffusion; every other net gets a strap of
# its own from the top down. Fingers of the first gate net are joined by rail segments on top,
# those of a second gate net at the bottom.
proc row {model fw l strips gates {order {}}} {
    set p [string match p* $model]
    set nf [llength $gates]
    set source [lindex $strips 0]
    set pitch [pitch $l $nf]
    set h [expr {$fw / 2.0}]
    set go [expr {$p ? 0.205 : 0.16}]
    set well [expr {$p ? 1.095 : 1.05}]
    set x [expr {-1.0 - $nf * $pitch / 2.0}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set y [band [expr {$p ? "p" : "n"}] $source [expr {$x0 - 0.835}] [expr {$h + $well}] [expr {$h + $well}]]
    place [device $model w $fw l $l nf $nf] $x $y

    # strips
    set level [expr {$h - 0.16}]
    foreach net [lsort -unique $strips] {set xs($net) {}}
    set k 0
    foreach net $strips {
        lappend xs($net) [expr {$x0 + $k * $pitch}]
        incr k
    }
    if {$order eq ""} {set order [lsearch -all -inline -not -exact [lsort -unique $strips] $source]}
    foreach net [concat [list $source] $order] {
        if {$net eq $source} {
            set sy [expr {$y + 0.16 - $h}]
        } else {
            set sy [expr {$y + $level}]
            set level [expr {$level - 0.6}]
        }
        foreach xk $xs($net) {via1 $xk $sy}
        rect metal2 [lindex $xs($net) 0] [expr {$sy - 0.13}] [lindex $xs($net) end] [expr {$sy + 0.13}]
        if {$net eq $source} {
            # guard ring on the source strap
            mcon [expr {$x0 - 0.57}] $sy
            via1 [expr {$x0 - 0.57}] $sy
            if {$net in {vdd vss}} {
                supply $net [lindex $xs($net) end] $sy
            } else {
                hook $net [expr {$x0 - 0.57}] $sy
            }
        } else {
            hook $net [lindex $xs($net) 0] $sy
        }
    }

    # gate rails
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set nets [lsort -unique $gates]
    set nets [concat [list [lindex $gates 0]] [lsearch -all -inline -not -exact $nets [lindex $gates 0]]]
    foreach net $nets s {1 -1} {
        if {$net eq ""} continue
        set ends {}
        set start -1
        for {set k 0} {$k <= $nf} {incr k} {
            set on [expr {$k < $nf && [lindex $gates $k] eq $net}]
            if {$on && $start < 0} {set start $k}
            if {!$on && $start >= 0} {
                set xa [expr {$x0 + ($start + 0.5) * $pitch}]
                set xb [expr {$x0 + ($k - 0.5) * $pitch}]
                rect metal1 [expr {$xa - $half}] [expr {$y + $s * ($h + $go)}] [expr {$xb + $half}] [expr {$y + $s * ($h + $go + 0.23)}]
                lappend ends $xa $xb
                set start -1
            }
        }

        # metal 2 only across the gaps and from the last segment to the bus, to keep it off the drain straps
        set gy [expr {$y + $s * ($h + $go + 0.115)}]
        foreach xv [lrange $ends 1 end] {via1 $xv $gy}
        foreach {xa xb} [lrange $ends 1 end-1] {
            rect metal2 $xa [expr {$gy - 0.13}] $xb [expr {$gy + 0.13}]
        }
        hook $net [lindex $ends end] $gy
    }
}

# CORE ARRAY
# Two rows of single-finger units (w 1, l 0.5), each unit with its own guard ring, the rings
# overlapping on their shared sides. Every strip and gate goes up through stacked vias to a
# metal 3 stub, and the stubs meet metal 2 tracks: the gate tracks outside the rows and the
# strip tracks between them, one set per row. A unit is {left right gate}, or "-" for a dummy,
# whose terminals are strapped to its ring.
proc corerow {y s units} {
    set model nfet_01v8_lvt
    set step 1.93
    set n [llength $units]
    set xlast -2.5
    set xfirst [expr {$xlast - ($n - 1) * $step}]
    set def [device $model w 1 l 0.5 nf 1 topc [expr {$s > 0}] botc [expr {$s < 0}]]
    set strip {}
    set gate {}
    set k 0
    foreach unit $units {
        set xc [expr {$xfirst + $k * $step}]
        place $def $xc $y
        if {$unit eq "-"} {
            rect metal1 [expr {$xc - 0.51}] [expr {$y + $s * 0.25}] [expr {$xc + 0.51}] [expr {$y + $s * 0.62}]
            rect metal1 [expr {$xc - 0.175}] [expr {$y + $s * 0.6}] [expr {$xc + 0.175}] [expr {$y + $s * 1.13}]
            mcon $xc [expr {$y + $s * 1.13}]
        } else {
            lassign $unit left right g
            foreach net [list $left $right] dx {-0.395 0.395} {
                set xs [expr {$xc + $dx}]
                via1 $xs [expr {$y - $s * 0.155}]
                via2 $xs [expr {$y - $s * 0.155}]
                dict lappend strip $net $xs
            }
            rect metal1 [expr {$xc - 0.13}] [expr {$y + $s * 0.62}] [expr {$xc + 0.13}] [expr {$y + $s * 0.98}]
            via1 $xc [expr {$y + $s * 0.82}]
            via2 $xc [expr {$y + $s * 0.82}]
            dict lappend gate $g $xc
        }
        incr k
    }
    tie vss [expr {$xfirst - 0.965}] $y
    set ::minx($::side) [expr {min($::minx($::side), $xfirst - 1.5)}]
    return [list $strip $gate]
}

proc tracks {stubs from y0 s} {
    set k 0
    dict for {net xs} $stubs {
        set yt [expr {$y0 + $s * 0.9 * $k}]
        set xs [lsort -real $xs]
        foreach xk $xs {
            rect metal3 [expr {$xk - 0.15}] $from [expr {$xk + 0.15}] $yt
            via2 $xk $yt
        }
        rect metal2 [lindex $xs 0] [expr {$yt - 0.13}] [lindex $xs end] [expr {$yt + 0.13}]
        if {$net eq "vss"} {
            supply vss [lindex $xs end] $yt
        } else {
            hook $net [lindex $xs 0] $yt
        }
        incr k
    }
}

proc core {upper lower} {
    set yA [band n vss -25 4.5 17.3]
    set yB [expr {$yA - 12.8}]
    lassign [corerow $yA 1 $upper] strip gate
    tracks $gate [expr {$yA + 0.82}] [expr {$yA + 1.5}] 1
    tracks $strip [expr {$yA - 0.155}] [expr {$yA - 1.5}] -1
    lassign [corerow $yB -1 $lower] strip gate
    tracks $gate [expr {$yB - 0.82}] [expr {$yB - 1.5}] -1
    tracks $strip [expr {$yB + 0.155}] [expr {$yB + 1.5}] 1
}

# RESISTOR CHAINS
# Each resistor is one generator array of equal segments joined by metal 1 links at
# alternate ends, so with an even count both terminals are on top. The terminals rise on
# metal 1 to tracks of their own above the band.
proc chains {l n pairs} {
    set count [llength $pairs]
    set span [expr {($n - 1) * 0.83 + 1.65}]
    set up [expr {$l / 2.0 + 3.3 + 0.6 * 2 * $count}]
    set left [expr {-1.0 - $count * ($span + 0.5)}]
    set y [band res vss $left $up [expr {$l / 2.0 + 3.0}]]
    set j 0
    set k 0
    foreach pair $pairs {
        set x [expr {-1.0 - ($count - $k - 0.5) * ($span + 0.5)}]
        place [device res_high_po_0p35 l $l nx $n] $x $y
        set xs {}
        for {set m 0} {$m < $n} {incr m} {lappend xs [expr {$x + ($m - ($n - 1) / 2.0) * 0.83}]}
        for {set m 0} {$m < $n - 1} {incr m} {
            set end [expr {$m % 2 ? 1 : -1}]
            rect metal1 [expr {[lindex $xs $m] - 0.125}] [expr {$y + $end * ($l / 2.0 + 0.8)}] \
                [expr {[lindex $xs [expr {$m + 1}]] + 0.125}] [expr {$y + $end * ($l / 2.0 + 1.2)}]
        }
        foreach net $pair xk [list [lindex $xs 0] [lindex $xs end]] {
            set yt [expr {$y + $l / 2.0 + 3.3 + 0.6 * $j}]
            rect metal1 [expr {$xk - 0.125}] [expr {$y + $l / 2.0 + 1.9}] [expr {$xk + 0.125}] [expr {$yt + 0.16}]
            via1 $xk $yt
            hook $net $xk $yt
            incr j
        }
        tie vss [expr {[lindex $xs 0] - 0.74}] [expr {$y - $k}]
        incr k
    }
}

# MIM CAPACITOR
# One generator array of w x w units (nx columns, ny rows). The top plates leave by metal 4
# risers over the upper edge, the bottom plates by the metal 4 strip beside each column, which
# faces the bus, or the spine when the bottom plate is a supply. The generator joins the units
# of a column but not the columns, so two columns are joined by metal 4 bars above and below
# the array, clear of the other plate's strips.
proc cap {w top bottom {nx 1} {ny 1}} {
    set flip [expr {$bottom in {vdd vss}}]
    set sign [expr {$flip ? -1 : 1}]
    set pitch [expr {$w + 3.06}]
    set reach [expr {($nx - 1) / 2.0 * $pitch + $w / 2.0 + 0.93}]
    set half [expr {$nx == 1 && $ny == 1 ? $w / 2.0 : $ny * ($w + 1.6) / 2.0}]
    set x [expr {-0.2 - $reach}]
    set y [band cap "" [expr {$x - $reach}] [expr {$half + 1.35}] [expr {$half + ($nx > 1 ? 1.35 : 0.2)}]]
    place [device cap_mim_m3_1 w $w l $w nx $nx ny $ny] $x $y $flip
    set risers {}
    set strips {}
    for {set i 0} {$i < $nx} {incr i} {
        set column [expr {($i - ($nx - 1) / 2.0) * $pitch}]
        lappend risers [expr {$x + $sign * ($column - 0.73)}]
        lappend strips [expr {$x + $sign * ($column + $w / 2.0 + 0.68)}]
    }
    set risers [lsort -real $risers]
    set strips [lsort -real $strips]

    set yt [expr {$y + $half + 1.0}]
    foreach xr $risers {
        rect metal4 [expr {$xr - 0.26}] [expr {$y + $half - 1.0}] [expr {$xr + 0.26}] [expr {$yt + 0.25}]
    }
    if {$top in {vdd vss}} {
        supply $top [expr {[lindex $risers end] + 0.26}] $yt metal4
    } else {
        hook4 $top [expr {[lindex $risers 0] - 0.26}] $yt
    }

    set yb $y
    if {$nx > 1} {
        set yb [expr {$y - $half - 1.0}]
        foreach xs $strips {
            rect metal4 [expr {$xs - 0.24}] [expr {$y - $half + 1.0}] [expr {$xs + 0.24}] [expr {$yb - 0.25}]
        }
    }
    if {$flip} {
        supply $bottom [expr {[lindex $strips end] + 0.24}] $yb metal4
    } else {
        hook4 $bottom [expr {[lindex $strips 0] - 0.24}] $yb
    }
}

# BUS LINES
# An S is a grounded shield line, drawn beside its two neighbours over their whole length.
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
    set ::heights($::side) {}
    array set ::last {kind none body "" left 0}
}

# TOP
set axis 0.0
load squarer
drc off

# LEFT COLUMN
# Core, sinks, bias mirrors and the gate-line filters. The pair drains take the lines next to
# the devices, since every femtofarad on them costs squarer gain at 868 MHz. The filtered lines
# sit between shields.
set left {vcp inp nb inn net3 S ibsf S nbf S net2 S vcn S ibs net1}
lines $left

# core: the inp cell left of centre in the upper row and right of it in the lower row, the inn cell opposite
core {- {vss inp inp} {vss net1 inp} {inp net1 net2} {net3 net2 net2} {net3 vss net3}
        {net1 inn net2} {net1 vss inn} {inn vss inn} -} \
     {- {vss inn inn} {vss net1 inn} {inn net1 net2} {vss net3 net3} {net2 net3 net2}
        {net1 inp net2} {net1 vss inp} {inp vss inp} -}

# sinks around their diode, in a common centroid: MN2 (inp) and MN3 (inn) five strips each
set strips {}
set gates {}
foreach drain {inp inn inn inp inn nb inp inp inn inp inn} {
    lappend strips vss $drain
    set gate [expr {$drain eq "nb" ? "nb" : "nbf"}]
    lappend gates $gate $gate
}
lappend strips vss
row nfet_01v8 2 2 $strips $gates {inp nb inn}

fet nfet_01v8 2 1 2 vss vcp nb
fet nfet_01v8 1 2 1 vss vcn vcn
fet pfet_01v8_lvt 1 1 1 vdd vcp vcp
fet pfet_01v8_lvt 4 1 1 vdd ibs ibs
fet pfet_01v8_lvt 4 1 1 vdd nb ibsf
fet pfet_01v8_lvt 4 1 1 vdd net2 ibsf
fet pfet_01v8_lvt 4 1 1 vdd vcn ibsf

chains 25 8 {{ibs ibsf} {nb nbf}}
cap 30 ibsf vdd
cap 30 nbf vss 1 2
set bottom(1) $cursor

# RIGHT COLUMN
# Power-down switch and store switch at the top, where their lines end, then the memory, the
# output mirror, and the two stack capacitors at the bottom.
set right {pd store net6 S mem S out net5 vsp net4 net1 vcp S vcn S net2}
set axis [expr {4.0 + 0.8 * ([llength $left] + [llength $right] - 2) + 1.6}]
frame -1
lines $right

fet pfet_01v8 5 0.15 4 vdd vsp pd
fet pfet_01v8 0.84 0.15 1 vdd net6 store
fet pfet_01v8_lvt 1 0.35 1 mem out net6
fet nfet_01v8 0.42 0.15 1 vss net6 store
fet nfet_01v8_lvt 1 0.15 1 mem out store
cap 15.6 mem vss
fet nfet_01v8 2 1 5 vss net5 mem
fet nfet_01v8_lvt 5 0.5 4 net5 out vcn
fet pfet_01v8_lvt 4 0.5 8 net4 out vcp

# output mirror in its own n-well on vsp, drains in the order MP4 MP5 MP5 MP4
row pfet_01v8_lvt 4 0.5 {vsp net1 vsp net4 vsp net4 vsp net1 vsp} {net1 net1 net1 net1 net1 net1 net1 net1}

cap 15.6 vdd net1
cap 30 net2 vss 2 2
cap 30 vcn vss 2 2
set bottom(-1) $cursor

# SPINES
# vdd and vss run the full height at both outer edges on metal 3, 1 um wide.
set ybottom [expr {min($bottom(1), $bottom(-1)) - 4.6}]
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

# BRIDGES
# Supplies are joined across the top and the bottom, net1 and vcp above the columns, and
# the stack and cascode gate lines below them, where no switching line runs.
proc bridge {net y} {
    frame 1
    rect metal2 $::busx(1,$net) [expr {$y - 0.13}] [expr {$::axis - $::busx(-1,$net)}] [expr {$y + 0.13}]
    foreach s {1 -1} {
        frame $s
        via2 $::busx($s,$net) $y
        lappend ::busy($s,$net) $y
    }
}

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
foreach net {net1 vcp} {
    bridge $net $y
    set y [expr {$y + 0.8}]
}
set ytop [expr {$y + 1.0}]
bridge vcn [expr {$ybottom + 2.6}]
bridge net2 [expr {$ybottom + 3.4}]

foreach s {1 -1} {
    frame $s
    foreach item $shields($s) {
        lassign $item net prev next
        set ys {}
        foreach neighbour [list $prev $next] {
            if {[info exists busy($s,$neighbour)]} {lappend ys {*}$busy($s,$neighbour)}
        }
        set busy($s,$net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $bridgey(vss)]
        via2 $busx($s,$net) $bridgey(vss)
    }
}

# HOOK CHECK
foreach s {1 -1} {
    set ys [lsort -real $heights($s)]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.399} {puts "HOOK CLASH side $s at $a and $b"}
    }
}

# PORTS
# Every port's line runs up to the top edge, where it is labelled.
set ports {vdd 1 vss 1 ibs 1 inp 1 inn 1 store -1 pd -1 out -1}
foreach {net s} $ports {
    if {$net ni {vdd vss}} {lappend busy($s,$net) $ytop}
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
foreach {net s} $ports {
    frame $s
    set bx [expr {$net in {vdd vss} ? $spine($s,$net) : $busx($s,$net)}]
    rect metal3 [expr {$bx - 0.2}] [expr {$ytop + 0.1}] [expr {$bx + 0.2}] [expr {$ytop + 0.3}]
    label $net c metal3
    port make
}
frame 1

# OUTPUT
# The generator cells take the block's name, so that they never meet another block's cells
# in build/layout.
set k 0
foreach key [lsort [array names defs]] {
    cellname rename $defs($key) squarer_[incr k]
}
select top cell
file mkdir build/layout
gds write build/layout/squarer.gds
cd build/layout
save squarer
# Magic's empty startup cell would stop writeall at a prompt.
cellname delete (UNNAMED)
writeall force
quit -noprompt
