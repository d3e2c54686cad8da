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

# Signal widths: metal 2 and metal 4 runs 0.3 um and 0.4 um, metal 3 lines 0.4 um.
proc across {layer y x0 x1} {
    set half [expr {$layer eq "metal2" ? 0.15 : 0.2}]
    rect $layer [expr {min($x0, $x1) - 0.2}] [expr {$y - $half}] [expr {max($x0, $x1) + 0.2}] [expr {$y + $half}]
}

proc upright {layer x y0 y1} {
    rect $layer [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

# LEAF PORTS
# Port labels are read from each leaf's saved .mag, so the wiring follows a leaf whose ports move.
# A .mag counts in the kit's lambda (10 nm) times the ratio on its magscale line.
proc labels {cell} {
    set file [open build/layout/$cell.mag]
    set scale 0.01
    set found {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        } elseif {[lindex $line 0] in {rlabel flabel}} {
            lassign [lrange $line 2 5] x0 y0 x1 y1
            dict set found [lindex $line end] [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
        }
    }
    close $file
    return $found
}

proc extent {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    return [lmap value [box values] {expr {$value * $scale}}]
}

# A leaf is placed with its own origin at (x, y), mirrored left to right (h) or upside down (v).
proc place {name cell orientation x y} {
    set ::leaf($name) [list $cell $orientation $x $y]
    set ::ports($name) [labels $cell]
    box position [um $x] [um $y]
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    select clear
}

proc toparent {name x y} {
    lassign $::leaf($name) cell orientation ox oy
    set sx [expr {$orientation eq "h" ? -1 : 1}]
    set sy [expr {$orientation eq "v" ? -1 : 1}]
    return [list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]]
}

proc bounds {name x0 y0 x1 y1} {
    lassign [toparent $name $x0 $y0] a b
    lassign [toparent $name $x1 $y1] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc outline {name} {
    bounds $name {*}$::extent([lindex $::leaf($name) 0])
}

proc portbox {name port} {
    if {![dict exists $::ports($name) $port]} {error "$name has no port $port"}
    bounds $name {*}[dict get $::ports($name) $port]
}

proc px {name port} {
    lassign [portbox $name $port] x0 y0 x1 y1
    expr {($x0 + $x1) / 2.0}
}

proc py {name port} {
    lassign [portbox $name $port] x0 y0 x1 y1
    expr {($y0 + $y1) / 2.0}
}

# A metal 3 line from a port at a leaf's top or bottom edge to height y.
proc riser {name port y} {
    upright metal3 [px $name $port] [py $name $port] $y
}

# A metal 3 stub from a port on a leaf's side edge out to x.
proc stub {name port x} {
    across metal3 [py $name $port] [px $name $port] $x
}

# SIZES
addpath build/layout
foreach cell {combiner squarer integrator comparator} {
    set extent($cell) [extent $cell]
}
load detector
drc off
box 0 0 0 0
set gap 3.0
set channel 13.0

# FLOORPLAN
# The squarer and the mirrored integrator stand side by side with their port edges level. The
# combiner stands upside down over the squarer, its axis on the pair drains, and the comparator
# over the integrator with its inp line on sample. All four face a channel of height $channel.
place xsq squarer 0 0.0 0.0
lassign [outline xsq] sqleft - sqright ytop
set ycb [expr {$ytop + $channel}]

lassign $extent(integrator) x0 y0 x1 y1
place xint integrator h [expr {$sqright + $gap + $x1}] [expr {$ytop - $y1}]

set axis [expr {([px xsq inp] + [px xsq inn]) / 2.0}]
set childaxis [expr {([lindex [dict get [labels combiner] dp] 0] + [lindex [dict get [labels combiner] dn] 2]) / 2.0}]
place xcomb combiner v [expr {$axis - $childaxis}] [expr {$ycb + [lindex $extent(combiner) 3]}]

set inp [dict get [labels comparator] inp]
place xcmp comparator 0 [expr {[px xint sample] - ([lindex $inp 0] + [lindex $inp 2]) / 2.0}] \
    [expr {$ycb - [lindex $extent(comparator) 1]}]

lassign [outline xcomb] cleft - cright ctop
lassign [outline xcmp] - - kright ktop
lassign [outline xint] - - iright -

# The combiner's side ports must lie in the order ip, dp, qp upward once it is upside down.
foreach s {p n} {
    if {!([py xcomb i$s] < [py xcomb d$s] && [py xcomb d$s] < [py xcomb q$s])} {
        error "combiner side ports i$s, d$s, q$s are no longer in the order this floorplan wires"
    }
}

# CHANNEL TRACKS
# Heights above the squarer's and integrator's port edge. isq runs lowest, and ibs and pd keep
# rst away from it. pd, which is static and driven, also lies between ibs and rst. rst leaves the
# integrator at the top of the channel. dp and dn run on metal 4 3 um above pd, and ibc lies
# between them and the combiner's vdd strap.
set t(isq) [expr {$ytop + 1.5}]
set t(ibs) [expr {$ytop + 3.0}]
set t(pd) [expr {$ytop + 4.5}]
set t(store) [expr {$ytop + 6.0}]
set t(pair) [expr {$ytop + 9.0}]
set t(ibc) [expr {$ytop + 11.0}]
set t(vref) $t(isq)
set t(shield) $t(ibs)
set t(cf) $t(pd)
set t(strobe) $t(store)
set t(vout) $t(pair)
set t(rst) $t(ibc)

# TOP EDGE
set ytopedge [expr {max($ctop, $ktop) + 6.5}]
set reach [expr {$ytopedge - 0.2}]
set left [expr {$sqleft - 2.0}]
set right [expr {$iright + 2.0}]

# PAIR DRAINS
# Each leaves the combiner's side on metal 3, rises to metal 4 1.2 um out and runs down and
# along the channel to the squarer's line. Only ip or in crosses it, at right angles.
foreach s {p n} port {inp inn} edge [list $cleft $cright] out {-1 1} {
    set x [expr {$edge + $out * 1.2}]
    stub xcomb d$s $x
    via3 $x [py xcomb d$s]
    upright metal4 $x [py xcomb d$s] $t(pair)
    across metal4 $t(pair) $x [px xsq $port]
    via3 [px xsq $port] $t(pair)
    riser xsq $port $t(pair)
}

# LO INPUTS
# ip and in pass under the drain's metal 4 and rise outside qp and qn to the top edge, with a
# vss line between the two. Without it ip and qp share 1.65 fF, which through the followers'
# 150 ohm moves the I to Q balance by about 0.02 dB.
foreach s {p n} edge [list $cleft $cright] out {-1 1} {
    foreach port [list i$s q$s] offset {6.0 2.5} {
        set x [expr {$edge + $out * $offset}]
        stub xcomb $port $x
        upright metal3 $x [py xcomb $port] $reach
        set edgex($port) $x
    }
    set shieldx($s) [expr {$edge + $out * 4.25}]
    set shieldy($s) [expr {[py xcomb i$s] + 1.0}]
}

# COMBINER CONTROLS
foreach port {vbmux sel pair} {
    riser xcomb $port $reach
    set edgex($port) [px xcomb $port]
}
riser xcomb ibc $t(ibc)
via2 [px xcomb ibc] $t(ibc)
across metal2 $t(ibc) [px xcomb ibc] [expr {$left + 0.2}]

# SQUARER OUTPUT AND CONTROLS
# isq runs lowest, so that the squarer's controls cross it and never run beside dn.
riser xsq out $t(isq)
via2 [px xsq out] $t(isq)
across metal2 $t(isq) [px xsq out] [px xint in]
via2 [px xint in] $t(isq)
riser xint in $t(isq)

set corridor [expr {$cright + 20.0}]
foreach port {ibs pd} x [list $corridor [expr {$corridor + 2.0}]] {
    riser xsq $port $t($port)
    via2 [px xsq $port] $t($port)
    across metal2 $t($port) [px xsq $port] $x
    via2 $x $t($port)
    upright metal3 $x $t($port) $reach
    set edgex($port) $x
}

# RESET
# The integrator's rst crosses sample on its way out. rst never moves while sample is held, so
# the crossing does no harm.
set x [expr {$corridor + 4.0}]
riser xsq store $t(store)
via2 [px xsq store] $t(store)
across metal2 $t(store) [px xsq store] $x
via2 $x $t(store)
riser xint rst $t(rst)
via2 [px xint rst] $t(rst)
across metal2 $t(rst) $x [px xint rst]
via2 $x $t(rst)
upright metal3 $x $t(store) $reach
set edgex(rst) $x

# INTEGRATOR
# A vss line separates the ibi bias from smp.
foreach port {hold smp ibi} {
    riser xint $port $reach
    set edgex($port) [px xint $port]
}
set shieldx(ibi) [expr {([px xint smp] + [px xint ibi]) / 2.0}]
set shieldy(ibi) [expr {$ytop + 0.5}]

# vg and inm meet on metal 3 just above the integrator.
set a [px xint vg]
set b [px xint inm]
rect metal3 [expr {min($a, $b) - 0.2}] [expr {$ytop - 0.2}] [expr {max($a, $b) + 0.2}] [expr {$ytop + 0.8}]

# COMPARATOR INPUTS
# sample rises straight into inp. out jogs along the channel to inn, and the controls that lie
# between the two cross out, which the integrator drives, rather than the held sample.
upright metal3 [px xint sample] [py xint sample] [py xcmp inp]
riser xint out $t(vout)
via2 [px xint out] $t(vout)
across metal2 $t(vout) [px xint out] [px xcmp inn]
via2 [px xcmp inn] $t(vout)
riser xcmp inn $t(vout)

foreach name {xint xint xcmp} port {vref cf strobe} offset {8.5 3.5 2.0} {
    set x [expr {$kright + $offset}]
    riser $name $port $t($port)
    via2 [px $name $port] $t($port)
    across metal2 $t($port) [px $name $port] $x
    via2 $x $t($port)
    upright metal3 $x $t($port) $reach
    set edgex($port) $x
}

# vref feeds the integrator's reference input, so a vss line keeps cf's edges off it.
set shieldx(vref) [expr {$kright + 6.0}]
set shieldy(vref) $t(shield)
across metal2 $t(shield) [expr {[px xint vref] + 1.0}] $shieldx(vref)
via2 $shieldx(vref) $t(shield)

riser xcmp cmp $reach
set edgex(cmp) [px xcmp cmp]

# SUPPLIES
# The squarer's and integrator's outer spines rise to two metal 4 straps along the top edge,
# vss outermost. The combiner and comparator straps reach the spines on metal 2.
set vssstrap [list [expr {$ytopedge - 2.0}] $ytopedge]
set vddstrap [list [expr {$ytopedge - 4.5}] [expr {$ytopedge - 2.5}]]
foreach strap [list $vssstrap $vddstrap] {
    rect metal4 $left [lindex $strap 0] $right [lindex $strap 1]
}

foreach name {xsq xint} {
    foreach net {vdd vss} {
        set x [px $name $net]
        set strap [set ${net}strap]
        set high [expr {[lindex $strap 1] - 0.3}]
        rect metal3 [expr {$x - 0.5}] [expr {[py $name $net] - 0.2}] [expr {$x + 0.5}] $high
        foreach dy {0.5 1.3} {via3 $x [expr {[lindex $strap 0] + $dy}]}
        set spine($name,$net) $x
    }
}

foreach s {p n vref ibi} {
    upright metal3 $shieldx($s) $shieldy($s) [expr {[lindex $vssstrap 1] - 0.5}]
    foreach dy {0.5 1.3} {via3 $shieldx($s) [expr {[lindex $vssstrap 0] + $dy}]}
}

foreach name {xcomb xcmp} side {xsq xint} {
    foreach net {vdd vss} {
        lassign [portbox $name $net] x0 y0 x1 y1
        set x $spine($side,$net)
        if {$side eq "xsq"} {
            rect metal2 [expr {$x - 0.5}] $y0 $x1 $y1
        } else {
            rect metal2 $x0 $y0 [expr {$x + 0.5}] $y1
        }
        via2 $x [expr {($y0 + $y1) / 2.0}]
    }
}

# PORTS
foreach port [array names edgex] {
    set x $edgex($port)
    rect metal3 [expr {$x - 0.2}] [expr {$ytopedge - 0.2}] [expr {$x + 0.2}] $ytopedge
    label $port c metal3
    port make
}
rect metal2 $left [expr {$t(ibc) - 0.15}] [expr {$left + 0.4}] [expr {$t(ibc) + 0.15}]
label ibc c metal2
port make
foreach net {vdd vss} {
    set strap [set ${net}strap]
    rect metal4 $left [lindex $strap 0] [expr {$left + 1.0}] [lindex $strap 1]
    label $net c metal4
    port make
}

# OUTPUT
# Only the GDS is written. Saving the .mag would rewrite the leaves' cells in build/layout.
select top cell
file mkdir build/layout
gds write build/layout/detector.gds
quit -noprompt
