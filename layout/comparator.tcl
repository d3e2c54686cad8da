# PRIMITIVES
# Shapes are given in left-half coordinates. Side -1 mirrors them into the right half.
set side 1

proc ongrid {value} {expr {round($value * 200.0) / 200.0}}

proc um {value} {format "%.3fum" [ongrid $value]}

proc rect {layer x0 y0 x1 y1} {
    set a [expr {$::side * $x0}]
    set b [expr {$::side * $x1}]
    box [um [expr {min($a, $b)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($a, $b)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y width height} {
    set x [ongrid $x]
    set y [ongrid $y]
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
    getcell $def child 0 0
    select clear
}

# LINES
# Every net of a half runs on a vertical metal 3 line outside the pair, reached by a metal 2 hook.
# Lines are named by their role, so that the right half is the left half's mirror image. Left and
# right, mid is net1 and net2, out o1 and o2, cross o2 and o1, qown q and qb, qother qb and q,
# series net7 and net8, in inp and net4. The extra lines x0 to x4 hold each side's own nets.
set roles {mid out cross qown qother series clk vdd x0 x1 x2 x3 x4 vss in shield}
set index 0
foreach role $roles {
    set busx($role) [expr {-8.6 - 0.8 * $index}]
    incr index
}
array set extra {1 {net9 cmp} -1 {strobe strobeb net5 net6 inn}}
foreach s {1 -1} {
    set k 0
    foreach net $extra($s) {
        set busx($net) $busx(x$k)
        incr k
    }
}
proc hook {role x y} {
    set y [ongrid $y]
    set bx $::busx($role)
    rect metal2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
    lappend ::busy($::side,$role) $y
    lappend ::hooks($::side) $y
}

# Ring ties sit on the left side of the guard ring, which faces the line.
proc tie {x y supply} {
    mcon $x $y
    via1 $x $y
    hook $supply $x $y
}

# SINGLE-FINGER FET
# The generator draws the gate contact on top only. The near strip (toward the line) takes its
# via just below the channel and the far strip 0.45 um lower, so every hook has a height of its own.
proc geometry {model w} {
    set p [string match *pfet* $model]
    set dy [expr {$p ? -0.18 : -0.155}]
    set gate [expr {$dy + $w / 2.0 + ($p ? 0.32 : 0.275)}]
    set ring [expr {$w / 2.0 + ($p ? 0.74 : 0.715)}]
    set near [expr {$dy - $w / 2.0 - 0.05}]
    return [list $p $dy $gate $ring $near [expr {$near - 0.45}]]
}

proc extent {model w} {
    lassign [geometry $model $w] p dy gate ring near far
    return [list $ring [expr {min(-$ring, $far - 0.16)}]]
}

proc fet {model w l x y near gate far} {
    lassign [geometry $model $w] p dy gy ring yn yf
    place [device $model w $w l $l nf 1 botc 0] $x $y
    set half [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$y + $dy - $w / 2.0 + 0.1}]

    # gate
    set gy [expr {$y + $gy}]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.115}] [expr {$x + 0.13}] [expr {$gy + 0.36}]
    via1 $x [expr {$gy + 0.2}]
    hook $gate $x [expr {$gy + 0.2}]

    # strips
    foreach role [list $near $far] xs [list [expr {$x - $half}] [expr {$x + $half}]] ys [list $yn $yf] {
        set ys [expr {$y + $ys}]
        rect metal1 [expr {$xs - 0.115}] $ys [expr {$xs + 0.115}] $bottom
        via1 $xs $ys
        hook $role $xs $ys
    }

    # guard ring
    set low [expr {$y + $yn + 0.45}]
    set high [expr {$gy + 0.2 - 0.45}]
    tie [expr {$x - $l / 2.0 - 0.715}] [expr {($low + $high) / 2.0}] [expr {$p ? "vdd" : "vss"}]
}

# BANDS
# Devices are stacked downward from the cursor. A band holds one device on the left, its mirror
# image on the right, or one device on one side only.
proc band {top bottom} {
    set y [ongrid [expr {$::cursor - $top}]]
    set ::cursor [expr {$y + $bottom - $::gap}]
    return $y
}

proc fetband {sides model w l near gate far} {
    lassign [extent $model $w] top bottom
    set y [band $top $bottom]
    set x [expr {-($l / 2.0 + 0.8 + 0.6)}]
    foreach ::side $sides {
        fet $model $w $l $x $y $near $gate $far
        if {[string match *pfet* $model]} {lappend ::wells [expr {$y + $top + 0.18}] [expr {$y - $top - 0.18}]}
    }
    set ::side 1
}

# AXIS FET
# Two fingers about the axis with the drain in the middle. The generator puts the left gate
# contact at the bottom and the right one on top, so each half takes the gate on its own side.
proc axisfet {model w supply} {
    set p [string match *pfet* $model]
    set ring [expr {$w / 2.0 + ($p ? 0.915 : 0.87)}]
    set gy [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    set reach [expr {max($ring, $gy + 0.36)}]
    set y [band $reach -$reach]
    set ::side 1
    place [device $model w $w l 0.15 nf 2 botc 0] 0 $y
    via1 0 $y
    via2 0 $y
    lappend ::axis $y
    foreach ::side {1 -1} sign {1 -1} {
        # outer strip
        set ys [expr {$y + $sign * 0.45}]
        rect metal1 -0.595 $y -0.365 [expr {$ys + $sign * 0.16}]
        via1 -0.48 $ys
        hook $supply -0.48 $ys

        # gate, below on the left and on top on the right
        set yg [expr {$y - $sign * $gy}]
        rect metal1 -0.37 [expr {$yg + $sign * 0.115}] -0.11 [expr {$yg - $sign * 0.36}]
        via1 -0.24 [expr {$yg - $sign * 0.2}]
        hook clk -0.24 [expr {$yg - $sign * 0.2}]

        tie -1.05 [expr {$y - $sign * 0.5 * ($w > 1)}] $supply
        if {$p} {lappend ::wells [expr {$y + $ring + 0.18}] [expr {$y - $ring - 0.18}]}
    }
    set ::side 1
}

# INPUT PAIR
# Two rows of four two-finger units, ABBA over BAAB, with a dummy finger at each end tied to
# the tail. A gates (inp) leave upward to a bar above the row, B gates (net4) downward.
proc pairrow {order} {
    set y [band 1.87 -1.87]
    set ::side 1
    place [device sky130_fd_pr__nfet_01v8 w 2 l 1 nf 10] 0 $y
    set t1 [expr {[lindex $order 0] eq "a" ? 0.6 : -0.6}]
    set t2 [expr {-$t1}]
    for {set k 0} {$k <= 10} {incr k} {lappend sx [expr {-6.45 + 1.29 * $k}]}
    for {set k 0} {$k < 10} {incr k} {lappend gx [expr {-5.805 + 1.29 * $k}]}

    # dummy gates to the outer strips
    rect metal1 [expr {[lindex $sx 0] - 0.115}] [expr {$y + 0.9}] [expr {[lindex $gx 0] + 0.3}] [expr {$y + 1.39}]
    rect metal1 [expr {[lindex $gx 9] - 0.3}] [expr {$y + 0.9}] [expr {[lindex $sx 10] + 0.115}] [expr {$y + 1.39}]

    # gates
    set ups {}
    set downs {}
    foreach unit $order u {0 1 2 3} {
        foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set g [lindex $gx $k]
            if {$unit eq "a"} {
                rect metal1 [expr {$g - 0.3}] [expr {$y + 1.16}] [expr {$g + 0.3}] [expr {$y + 1.79}]
                lappend ups $g
            } else {
                rect metal1 [expr {$g - 0.3}] [expr {$y - 1.79}] [expr {$g + 0.3}] [expr {$y - 1.16}]
                lappend downs $g
            }
        }
    }
    rect metal1 -7.83 [expr {$y + 1.56}] [expr {[tcl::mathfunc::max {*}$ups] + 0.3}] [expr {$y + 1.79}]
    rect metal1 [expr {[tcl::mathfunc::min {*}$downs] - 0.3}] [expr {$y - 1.79}] 7.83 [expr {$y - 1.56}]
    via1 -7.7 [expr {$y + 1.675}]
    via1 7.7 [expr {$y - 1.675}]
    hook in -7.7 [expr {$y + 1.675}]
    set ::side -1
    hook in -7.7 [expr {$y - 1.675}]
    set ::side 1

    # tail strips
    foreach k {0 1 3 5 7 9 10} {via1 [lindex $sx $k] $y}
    rect metal2 [lindex $sx 0] [expr {$y - 0.13}] [lindex $sx 10] [expr {$y + 0.13}]
    via2 0 $y
    lappend ::axis $y

    # drain strips
    set first {}
    set last {}
    foreach unit $order u {0 1 2 3} {
        set xs [lindex $sx [expr {2 * $u + 2}]]
        via1 $xs [expr {$y + ($unit eq "a" ? $t1 : $t2)}]
        if {$unit eq "a"} {lappend first $xs} else {lappend last $xs}
    }
    hook mid [tcl::mathfunc::max {*}$first] [expr {$y + $t1}]
    tie -7.02 [expr {$y + $t2}] vss
    set ::side -1
    hook mid [expr {-[tcl::mathfunc::min {*}$last]}] [expr {$y + $t2}]
    tie -7.02 [expr {$y + $t1}] vss
    set ::side 1
}

# BRIDGES
# A net with a line in each half is joined across the axis by a metal 2 bridge.
proc bridge {left right} {
    set y [ongrid [expr {$::cursor - 0.3}]]
    set ::side 1
    rect metal2 $::busx($left) [expr {$y - 0.13}] [expr {-$::busx($right)}] [expr {$y + 0.13}]
    foreach ::side {1 -1} role [list $left $right] {
        via2 $::busx($role) $y
        lappend ::busy($::side,$role) $y
        lappend ::hooks($::side) $y
    }
    set ::side 1
    set ::cursor [expr {$y - 0.3}]
}

proc well {} {
    set ys [lsort -real $::wells]
    rect nwell -3.0 [lindex $ys 0] 3.0 [lindex $ys end]
    set ::wells {}
}

# TOP
load comparator
drc off
set cursor -1.5
set gap 0.4
set axis {}
set wells {}
set top 0.0

# OUTPUT BUFFER AND SR LATCH, N SIDE
fetband 1 sky130_fd_pr__nfet_01v8 1 0.15 vss net9 cmp
fetband 1 sky130_fd_pr__nfet_01v8 0.42 0.15 vss qown net9
fetband {1 -1} sky130_fd_pr__nfet_01v8 0.84 0.15 vss qother series
fetband {1 -1} sky130_fd_pr__nfet_01v8 0.84 0.15 series out qown

set cursor [expr {$cursor - 0.6}]
bridge qown qother
bridge qother qown
set cursor [expr {$cursor - 0.6}]

# SR LATCH AND OUTPUT BUFFER, P SIDE
fetband {1 -1} sky130_fd_pr__pfet_01v8 0.84 0.15 vdd out qown
fetband {1 -1} sky130_fd_pr__pfet_01v8 0.84 0.15 vdd qother qown
fetband 1 sky130_fd_pr__pfet_01v8 0.84 0.15 vdd qown net9
fetband 1 sky130_fd_pr__pfet_01v8 2 0.15 vdd net9 cmp

# LATCH PMOS
# Reset devices M8/M9 on the outputs, cross-coupled M6/M7, reset M10/M11 on the pair drains, M12 on the tail.
fetband {1 -1} sky130_fd_pr__pfet_01v8 1 0.15 vdd clk out
fetband {1 -1} sky130_fd_pr__pfet_01v8 2 0.15 vdd cross out
fetband {1 -1} sky130_fd_pr__pfet_01v8 1 0.15 vdd clk mid
axisfet sky130_fd_pr__pfet_01v8 0.5 vdd
well

set cursor [expr {$cursor - 0.8}]
bridge out cross
bridge cross out
bridge clk clk
set cursor [expr {$cursor - 0.8}]

# LATCH NMOS
fetband {1 -1} sky130_fd_pr__nfet_01v8 2 0.3 mid cross out
set gap 0.36
pairrow {a b b a}
pairrow {b a a b}
set gap 0.4
axisfet sky130_fd_pr__nfet_01v8 2 vss

# STROBE CHAIN AND TRACK SWITCH, N SIDE
fetband -1 sky130_fd_pr__nfet_01v8 0.42 0.15 vss strobe strobeb
fetband -1 sky130_fd_pr__nfet_01v8 0.42 0.15 vss strobeb net5
fetband -1 sky130_fd_pr__nfet_01v8 0.42 0.15 vss net5 net6
fetband -1 sky130_fd_pr__nfet_01v8 1 0.15 vss net6 clk
fetband -1 sky130_fd_pr__nfet_01v8_lvt 4 0.15 inn strobeb in
set cursor [expr {$cursor - 1.0}]

# STROBE CHAIN AND TRACK SWITCH, P SIDE
fetband -1 sky130_fd_pr__pfet_01v8_lvt 4 0.35 inn strobe in
fetband -1 sky130_fd_pr__pfet_01v8 0.84 0.15 vdd strobe strobeb
fetband -1 sky130_fd_pr__pfet_01v8 0.84 0.15 vdd strobeb net5
fetband -1 sky130_fd_pr__pfet_01v8 0.84 0.15 vdd net5 net6
fetband -1 sky130_fd_pr__pfet_01v8 2 0.15 vdd net6 clk
well

# TRACK CAPACITOR
# CH lies over MT2 and the PMOS of the strobe chain, between the line groups, clear of the
# latch. The top plate leaves over the upper edge, since the generator's metal 4 strap to the
# bottom plate lines the right edge. The bottom plate reaches the vss strap below.
set capx -2.8
set capy [ongrid [expr {$cursor - 0.5 + 11.3}]]
set bottom [expr {$capy - 11.3 - 1.0}]
place [device sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2] $capx $capy
rect metal3 [expr {$capx - 2.0}] [expr {$bottom - 0.8}] [expr {$capx + 2.0}] [expr {$capy - 11.0}]
foreach dx {-1.5 -0.5 0.5 1.5} {via2 [expr {$capx + $dx}] [expr {$bottom - 0.5}]}
set side -1
set exit [expr {$capy + 12.2}]
rect metal4 [expr {-$capx - 5.5}] [expr {$capy + 9.9}] [expr {-$capx - 5.0}] [expr {$exit + 0.25}]
rect metal4 $busx(in) [expr {$exit - 0.25}] [expr {-$capx - 5.5}] [expr {$exit + 0.25}]
via3 $busx(in) $exit
lappend busy(-1,in) $exit
set side 1

# AXIS LINE
# The tail node runs down the axis on metal 3, from M12 through both pair rows to M1.
set ys [lsort -real $axis]
rect metal3 -0.2 [expr {[lindex $ys 0] - 0.3}] 0.2 [expr {[lindex $ys end] + 0.3}]

# SUPPLY STRAPS
set left [expr {$busx(shield) - 0.7}]
set right [expr {-$left}]
rect metal2 $left [expr {$top - 1.0}] $right $top
rect metal2 $left [expr {$bottom - 1.0}] $right $bottom
foreach side {1 -1} {
    via2 $busx(vdd) [expr {$top - 0.5}]
    lappend busy($side,vdd) [expr {$top - 0.5}]
    foreach role {vss shield} {
        via2 $busx($role) [expr {$bottom - 0.5}]
        lappend busy($side,$role) [expr {$bottom - 0.5}]
    }
}
set side 1

# The shield lines run beside the input lines over their whole length.
set low [expr {$bottom - 0.7}]
lappend busy(1,in) $low
lappend busy(1,shield) {*}$busy(1,in)
lappend busy(-1,shield) {*}$busy(-1,in)
lappend busy(1,cmp) [expr {$top - 0.3}]
lappend busy(-1,inn) $low
lappend busy(-1,strobe) $low

foreach key [array names busy] {
    lassign [split $key ,] side role
    set ys [lsort -real $busy($key)]
    set y0 [expr {max([lindex $ys 0] - 0.3, $bottom - 1.0)}]
    set y1 [expr {min([lindex $ys end] + 0.3, $top)}]
    rect metal3 [expr {$busx($role) - 0.2}] $y0 [expr {$busx($role) + 0.2}] $y1
}

# HOOK CHECK
foreach side {1 -1} {
    set ys [lsort -real $hooks($side)]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.399} {puts "HOOK CLASH side $side at $a and $b"}
    }
}

# PORTS
set side 1
box [um $left] [um [expr {$top - 1.0}]] [um $right] [um $top]
label vdd c metal2
port make
box [um $left] [um [expr {$bottom - 1.0}]] [um $right] [um $bottom]
label vss c metal2
port make
foreach {port side role y} [list strobe -1 strobe [expr {$bottom - 0.8}] inp 1 in [expr {$bottom - 0.8}] \
        inn -1 inn [expr {$bottom - 0.8}] cmp 1 cmp [expr {$top - 0.2}]] {
    rect metal3 [expr {$busx($role) - 0.2}] [expr {$y - 0.2}] [expr {$busx($role) + 0.2}] [expr {$y + 0.2}]
    label $port c metal3
    port make
}
set side 1

# OUTPUT
# The generator cells take the block's name, so that they never meet another block's cells in build/layout.
set k 0
foreach key [lsort [array names defs]] {
    cellname rename $defs($key) comparator_[incr k]
}
select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
cd build/layout
# Magic's empty startup cell would stop writeall at a prompt.
cellname delete (UNNAMED)
writeall force
quit -noprompt
