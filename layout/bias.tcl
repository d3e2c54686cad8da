# PRIMITIVES
proc ongrid {value} {expr {round($value * 200.0) / 200.0}}

proc um {value} {format "%.3fum" [ongrid $value]}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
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
# Each generator is called once per size, and its cell is then placed by name at its centre.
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
    box position [um $x] [um $y]
    getcell $def child 0 0
    select clear
}

# BUS
# Every net runs on a vertical metal 3 line left of the devices. A device reaches its line by a
# metal 2 hook (metal 4 from the capacitors) at a height that no hook of another net uses.
proc hook {net x y} {
    set y [ongrid $y]
    rect metal2 $x [expr {$y - 0.13}] $::busx($net) [expr {$y + 0.13}]
    via2 $::busx($net) $y
    lappend ::busy($net) $y
    lappend ::hooks [list $y $net]
}

proc hook4 {net x y} {
    rect metal4 $x [expr {$y - 0.25}] $::busx($net) [expr {$y + 0.25}]
    via3 $::busx($net) $y
    lappend ::busy($net) $y
}

# lowest height from y down that clears the hooks of other nets
proc free {net y} {
    set y [ongrid $y]
    foreach entry [lsort -real -decreasing -index 0 $::hooks] {
        lassign $entry other hy
        if {$hy ne $net && abs($other - $y) < 0.42} {set y [ongrid [expr {$other - 0.42}]]}
    }
    return $y
}

proc tie {x y net} {
    mcon $x $y
    via1 $x $y
    hook $net $x $y
}

proc band {top bottom} {
    set y [ongrid [expr {$::cursor - $top}]]
    set ::cursor [expr {$y - $bottom - $::gap}]
    return $y
}

# SINGLE-FINGER FET
# Drawn with the gate contact on top only, so both strips can take their vias below the channel.
# The left strip hooks just below the channel, the right strip 0.45 um lower.
proc single {model w l left right gate} {
    set p [string match *pfet* $model]
    set dy [expr {$p ? -0.18 : -0.155}]
    set ring [expr {$w / 2.0 + ($p ? 0.74 : 0.715)}]
    set gy [expr {$dy + $w / 2.0 + ($p ? 0.32 : 0.275)}]
    set near [expr {$dy - $w / 2.0 - 0.05}]
    set far [expr {$near - 0.45}]
    set y [band [expr {max($dy + $ring, $gy + 0.36) + 0.35}] [expr {max($ring - $dy, 0.3 - $far) + 0.35}]]
    set x [expr {$l / 2.0 + 0.715 + 1.5}]
    place [device $model w $w l $l nf 1 botc 0] $x $y

    # gate
    set gy [expr {$y + $gy}]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.115}] [expr {$x + 0.13}] [expr {$gy + 0.36}]
    via1 $x [expr {$gy + 0.2}]
    hook $gate $x [expr {$gy + 0.2}]

    # strips
    set half [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$y + $dy - $w / 2.0 + 0.1}]
    foreach net [list $left $right] xs [list [expr {$x - $half}] [expr {$x + $half}]] ys [list $near $far] {
        set ys [expr {$y + $ys}]
        rect metal1 [expr {$xs - 0.115}] $ys [expr {$xs + 0.115}] $bottom
        via1 $xs $ys
        hook $net $xs $ys
    }

    # guard ring
    set low [expr {$y + $near + 0.45}]
    set high [expr {$gy + 0.2 - 0.45}]
    tie [expr {$x - $l / 2.0 - 0.715}] [expr {($low + $high) / 2.0}] [expr {$p ? "vdd" : "vss"}]
    if {$p} {lappend ::wells [expr {$y + $dy + $ring + 0.3}] [expr {$y + $dy - $ring - 0.3}]}
}

# FINGER ROW
# One generator device of nf fingers with both gate contacts. strips lists each diffusion strip's
# net and tracks the metal 2 track height of each net over the channel. The fingers from the
# first to the last of active share a metal 1 bar over their top gate contacts. A dummy finger
# (index, strip) has its bottom gate contact tied to that strip.
proc fingers {model w l nf x y strips tracks active dummies} {
    place [device $model w $w l $l nf $nf] $x $y
    set p [string match *pfet* $model]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set h [expr {$w / 2.0}]
    set pad0 [expr {$h + ($p ? 0.205 : 0.16)}]
    set pad1 [expr {$pad0 + 0.23}]

    # strips
    set reach {}
    set k 0
    foreach net $strips {
        set xs [expr {$x0 + $k * $pitch}]
        if {[dict exists $tracks $net]} {
            via1 $xs [expr {$y + [dict get $tracks $net]}]
            dict lappend reach $net $xs
        }
        incr k
    }
    foreach net [dict keys $reach] {
        hook $net [tcl::mathfunc::max {*}[dict get $reach $net]] [expr {$y + [dict get $tracks $net]}]
    }

    # gate bar
    if {[llength $active]} {
        set first [expr {$x0 + ([lindex $active 0] + 0.5) * $pitch - $l / 2.0 + 0.02}]
        set last [expr {$x0 + ([lindex $active end] + 0.5) * $pitch + $l / 2.0 - 0.02}]
        rect metal1 $first [expr {$y + $pad0}] $last [expr {$y + $pad1}]
    }

    # dummy gates
    foreach {finger strip} $dummies {
        set xs [expr {$x0 + $strip * $pitch}]
        set xg [expr {$x0 + ($finger + 0.5) * $pitch}]
        set edge [expr {$xg + ($strip > $finger ? -1 : 1) * ($l / 2.0 - 0.02)}]
        rect metal1 [expr {$xs - ($strip > $finger ? -0.115 : 0.115)}] [expr {$y - $pad1}] $edge [expr {$y - $pad0}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y - $pad1}] [expr {$xs + 0.115}] [expr {$y - $h}]
    }
    return [list $x0 $pitch [expr {$y + ($pad0 + $pad1) / 2.0}]]
}

# RESISTORS
# One generator array per resistor. A long resistor is a chain of equal segments joined by metal
# 1 links at alternate ends, so its two terminals are the first segment's top and the last one's
# free end. Terminals rise on metal 1 to a track of their own net above or below the band.
proc resistor {l n x yc first last} {
    place [device sky130_fd_pr__res_high_po_0p35 l $l nx $n] $x $yc
    set xs {}
    for {set k 0} {$k < $n} {incr k} {lappend xs [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]}
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 ? 1 : -1}]
        rect metal1 [expr {[lindex $xs $k] - 0.125}] [expr {$yc + $end * ($l / 2.0 + 0.8)}] \
            [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$yc + $end * ($l / 2.0 + 1.2)}]
    }
    set lastend [expr {$n % 2 ? -1 : 1}]
    foreach net [list $first $last] xk [list [lindex $xs 0] [lindex $xs end]] end [list 1 $lastend] {
        set track [expr {$yc + $end * [dict get $::restracks [expr {$end > 0 ? "top" : "bottom"}] $net]}]
        rect metal1 [expr {$xk - 0.125}] [expr {$yc + $end * ($l / 2.0 + 1.9)}] [expr {$xk + 0.125}] [expr {$track + $end * 0.16}]
        via1 $xk $track
        dict set ::resreach $net $track $xk
    }
    tie [expr {[lindex $xs 0] - 0.74}] $yc vss
}

# MIM CAPACITORS
# The top plate rises on metal 4 over the upper edge to its track, and the tracks climb from
# left to right, so no track crosses another capacitor's riser. The bottom plate is on vss.
proc cap {w x yb top} {
    set yc [expr {$yb + $w / 2.0 + 0.2}]
    place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $x $yc
    set track [expr {$::captrack + 0.9 * $::capcount}]
    incr ::capcount
    rect metal4 [expr {$x - 0.99}] [expr {$yc + $w / 2.0 - 1.0}] [expr {$x - 0.47}] [expr {$track + 0.25}]
    hook4 $top [expr {$x - 0.99}] $track
    rect metal3 [expr {$x - 3.0}] [expr {$::strap - 0.9}] [expr {$x + 3.0}] [expr {$yb + 0.2}]
    foreach dx {-2.5 -1.5 -0.5 0.5 1.5 2.5} {via2 [expr {$x + $dx}] [expr {$::strap - 0.5}]}
}

# NET LINES
# From the devices outward. The filtered mirror gate line (net1) has a grounded shield line on
# each side, and pd and its inverter output (net2) take the far lines, away from the sensitive ones.
set lines {shield1 net1 shield2 net7 vbn ibias vref vbmux vcm vbsf net5 net6 net3 ibs ibi ibc net2 pd vdd vss}
set index 0
foreach net $lines {
    set busx($net) [expr {-1.5 - 0.8 * $index}]
    incr index
}
set left [expr {$busx(vss) - 0.8}]
set hooks {}
set wells {}

# TOP
load bias
drc off
set cursor -1.8
set gap 0.5

# INVERTER PMOS AND PMOS ARRAY
# Nine units of two 4/0.5 fingers, drain in the middle, with XM3 in the centre and XM6's five
# units on both sides. A dummy finger at each end is tied to vdd.
single sky130_fd_pr__pfet_01v8 1 0.15 vdd net2 pd
set units {vbsf vbsf vcm net7 net5 vbmux vbsf vbsf vbsf}
set strips {vdd vdd}
foreach net $units {lappend strips $net vdd}
lappend strips vdd
set y [band 3.3 3.3]
set pmosx 10.3
lassign [fingers sky130_fd_pr__pfet_01v8 4 0.5 20 $pmosx $y $strips \
    {vdd -1.5 vbsf -0.9 vcm -0.3 net7 0.3 net5 0.9 vbmux 1.5} \
    {1 18} {0 0 19 20}] x0 pitch gatey
via1 [expr {$x0 + 1.5 * $pitch}] $gatey
hook net5 [expr {$x0 + 1.5 * $pitch}] $gatey
tie [expr {$pmosx - 8.47}] [expr {$y - 1.5}] vdd
lappend wells [expr {$y + 3.1}] [expr {$y - 3.1}]
set ys [lsort -real $wells]
rect nwell 0.6 [lindex $ys 0] [expr {$pmosx + 8.75}] [lindex $ys end]
set cursor [expr {$cursor - 0.8}]

# INVERTER NMOS AND DETECTOR SWITCHES
# Each power-down switch sits under the drain switch that shares its source.
single sky130_fd_pr__nfet_01v8 0.5 0.15 vss net2 pd
single sky130_fd_pr__nfet_01v8 1 0.15 net3 ibc net2
single sky130_fd_pr__nfet_01v8 2 0.15 net3 vdd pd
set cursor [expr {$cursor - 1.0}]

# FOLLOWER REPLICA
single sky130_fd_pr__nfet_01v8 2 0.15 net6 vbsf vbsf

# REFERENCE PAIR
# XM1 and XM2 share a source strip. The end dummies are tied to the neighbouring drain net.
set y [band 1.6 1.6]
set refx 4.5
lassign [fingers sky130_fd_pr__nfet_01v8 1 0.5 4 $refx $y {ibias ibias vss net5 net5} \
    {vss -0.3 net5 0.3} {0 2} {3 4}] x0 pitch gatey
foreach k {0 1} {
    set xs [expr {$x0 + $k * $pitch}]
    rect metal1 [expr {$xs - 0.115}] [expr {$y + 0.4}] [expr {$xs + 0.115}] $gatey
}
rect metal1 [expr {$x0 - 0.115}] [expr {$gatey - 0.115}] [expr {$x0 + $pitch}] [expr {$gatey + 0.115}]
via1 [expr {$x0 + 1.5 * $pitch}] $gatey
hook ibias [expr {$x0 + 1.5 * $pitch}] $gatey
tie [expr {$refx - 2.15}] [expr {$y - 0.3}] vss

# DETECTOR MIRROR ROW
# XM16 sits alone in the centre, because its one finger can share a drain strip with no other
# device. Each side holds four XM12 fingers and one of XM13 (left) or XM14 (right) next to XM16,
# with a dummy finger at the outer end. The three guard rings share their inner sides.
set cursor [expr {$cursor - 0.8}]
set y [band 5.2 5.2]
set tracks {vss -0.84 net3 -0.42 ibs 0.0 ibi 0.42 net7 0.84}
set leftx 15.2
set diodex [expr {$leftx + 16.155}]
set rightx [expr {$diodex + 16.155}]
lassign [fingers sky130_fd_pr__nfet_01v8 8 4 6 $leftx $y {vss vss net3 vss net3 vss ibs} $tracks {1 5} {0 0}] x0 pitch gatey
set bar0 [expr {$x0 + 1.5 * $pitch}]
lassign [fingers sky130_fd_pr__nfet_01v8 8 4 1 $diodex $y {vss net7} $tracks {} {0 1}] x0 pitch gatey
lassign [fingers sky130_fd_pr__nfet_01v8 8 4 6 $rightx $y {ibi vss net3 vss net3 vss vss} $tracks {0 4} {5 6}] x0 pitch gatey
set bar1 [expr {$x0 + 0.5 * $pitch}]
via1 $bar0 $gatey
via1 $bar1 $gatey
hook net1 $bar1 $gatey
tie [expr {$leftx - 13.44}] [expr {$y - 0.84}] vss

# RESISTOR BAND
set restracks {top {vbn 0 net7 1 net1 2 vcm 3 vbmux 4 net6 5 vdd 6 vref 7} bottom {ibias 0 vss 1 vref 2}}
set lmax 34.16
foreach side {top bottom} {
    foreach {net k} [dict get $restracks $side] {dict set restracks $side $net [expr {$lmax / 2.0 + 3.3 + 0.6 * $k}]}
}
set cursor [expr {$cursor - 0.5}]
set yc [band [expr {$lmax / 2.0 + 3.3 + 0.6 * 7 + 0.5}] [expr {$lmax / 2.0 + 3.3 + 0.6 * 2 + 0.5}]]
set resreach {}
set x 1.5
foreach {l n first last} {19.1 1 vbn ibias 33.335 6 net7 net1 19.1 1 vcm vss 34.16 1 vbmux vss
        9.07 1 net6 vss 29.785 3 vdd vref 29.785 3 vref vss} {
    set half [expr {$n * 0.415 + 0.535}]
    set x [expr {$x + $half}]
    resistor $l $n $x $yc $first $last
    set x [expr {$x + $half + 1.5}]
}
set resright $x
dict for {net places} $resreach {
    dict for {track xs} $places {hook $net $xs $track}
}

# CAPACITOR BAND
# Bottom plates on vss reach the vss strap on metal 3.
set captrack [expr {$cursor - 0.5}]
set capcount 0
set capbottom [expr {$captrack - 31.4}]
set strap [expr {$capbottom - 1.5}]
set x 1.5
foreach {w top} {30 net1 22.21 vcm 30 vbmux 30 vbmux 30 vbmux 30 vbmux} {
    set x [expr {$x + $w / 2.0 + 0.93}]
    cap $w $x [expr {$capbottom + 30.0 - $w}] $top
    set x [expr {$x + $w / 2.0 + 0.93 + 1.5}]
}
set right [expr {max($x, $resright) - 1.0}]

# CAPACITOR COLUMN
# XC4, XC5 and XC3 stand right of the mirror row, top plates hooked on metal 4 across the
# devices. XC4's bottom plate is on vref, so it leaves by the generator's metal 4 strap on its
# right edge and returns above the capacitor.
set x [expr {$rightx + 13.65 + 1.5 + 22.21 / 2.0 + 0.93}]
set top -3.0
foreach {w net bottom} {15.66 vdd vref 15.66 vref vss 22.21 vbsf vss} {
    set yc [expr {$top - $w / 2.0 - 0.2}]
    place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $x $yc
    hook4 $net [expr {$x - $w / 2.0}] $yc
    set yb [expr {$yc - $w / 2.0 - 0.2}]
    if {$bottom eq "vss"} {
        set y [free vss [expr {$yb - 0.6}]]
        rect metal3 [expr {$x - 3.0}] [expr {$y - 0.4}] [expr {$x + 3.0}] [expr {$yb + 0.2}]
        foreach dx {-2.5 -1.5 -0.5 0.5 1.5 2.5} {via2 [expr {$x + $dx}] $y}
        hook vss [expr {$x + 2.5}] $y
        set top [expr {$y - 2.0}]
    } else {
        set xs [expr {$x + $w / 2.0 + 0.43}]
        rect metal4 $xs [expr {$yc + $w / 2.0 - 1.0}] [expr {$xs + 0.48}] [expr {$top + 0.95}]
        hook4 $bottom [expr {$xs + 0.48}] [expr {$top + 0.7}]
        set top [expr {$yb - 1.5}]
    }
}
set right [expr {max($right, $x + 22.21 / 2.0 + 0.93 + 0.5)}]

# SUPPLY STRAPS
rect metal2 $left -1.0 $right 0.0
rect metal2 $left [expr {$strap - 1.0}] $right $strap
via2 $busx(vdd) -0.5
lappend busy(vdd) -0.5
foreach net {vss shield1 shield2} {
    via2 $busx($net) [expr {$strap - 0.5}]
    lappend busy($net) [expr {$strap - 0.5}]
}
lappend busy(shield1) {*}$busy(net1)
lappend busy(shield2) {*}$busy(net1)

# Port lines run up to the top edge, so the level above can reach them from there.
set ports {ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi}
foreach net $ports {lappend busy($net) -0.3}
foreach net [array names busy] {
    set ys [lsort -real $busy($net)]
    rect metal3 [expr {$busx($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$busx($net) + 0.2}] [expr {min([lindex $ys end] + 0.3, 0.0)}]
}

# HOOK CHECK
set hooks [lsort -real -index 0 $hooks]
foreach a [lrange $hooks 0 end-1] b [lrange $hooks 1 end] {
    if {[lindex $b 0] - [lindex $a 0] < 0.419 && [lindex $a 1] ne [lindex $b 1]} {puts "HOOK CLASH $a $b"}
}

# PORTS
box [um $left] [um -1.0] [um $right] [um 0.0]
label vdd c metal2
port make
box [um $left] [um [expr {$strap - 1.0}]] [um $right] [um $strap]
label vss c metal2
port make
foreach net $ports {
    box [um [expr {$busx($net) - 0.2}]] [um -0.4] [um [expr {$busx($net) + 0.2}]] [um 0.0]
    label $net c metal3
    port make
}

# OUTPUT
# Generator cells take the block's name, since other blocks' cells share build/layout.
set k 0
foreach key [lsort [array names defs]] {
    cellname rename $defs($key) bias_[incr k]
}
select top cell
puts "CELL [box values]"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
