# Comparator layout

drc off
units internal
cellname rename (UNNAMED) sar_comparator

# Paint one rectangle, corners in um in any order
# The box is set in internal units of 5 nm, which keeps Magic quiet.
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {round(200*min($x1,$x2))}]
    set xb [expr {round(200*max($x1,$x2))}]
    set ya [expr {round(200*min($y1,$y2))}]
    set yb [expr {round(200*max($y1,$y2))}]
    box values $xa $ya $xb $yb
    paint $layer
}

# Draw a wire through a list of points
proc wire {layer width points} {
    set half [expr {$width/2.0}]
    set n [expr {[llength $points]/2 - 1}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1,$x2)-$half}] [expr {min($y1,$y2)-$half}] \
            [expr {max($x1,$x2)+$half}] [expr {max($y1,$y2)+$half}]
    }
}

# Square of half size h around a point
proc pad {layer x y hx {hy ""}} {
    if {$hy eq ""} {set hy $hx}
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# Contacts between layers at one point
proc v0 {x y} {
    pad li $x $y 0.085
    pad mcon $x $y 0.085
    pad m1 $x $y 0.115 0.145
}
proc v1 {x y} {
    pad via1 $x $y 0.13
    pad m1 $x $y 0.13 0.16
    pad m2 $x $y 0.16 0.13
}
proc v2 {x y} {
    pad via2 $x $y 0.14
    pad m2 $x $y 0.185 0.14
    pad m3 $x $y 0.165
}

# Poly contact with its li pad
proc pcon {x y} {
    pad poly $x $y 0.165 0.135
    pad pc $x $y 0.085
    pad li $x $y 0.165 0.085
}

# Transistor with vertical fingers
# The strips of source and drain are 0.29 um long, each with a column of
# contacts and li. Fingers are laid out from x in the direction dir (1 or -1),
# and gates end 0.13 um past the diffusion. Returns the x centres of the strips
# and of the gates.
proc mos {kind x dir y w l nf} {
    set diff [dict get {n ndiff nlvt ndiff p pdiff} $kind]
    set contact [dict get {n ndc nlvt ndc p pdc} $kind]
    set pitch [expr {$l + 0.29}]
    rect $diff $x $y [expr {$x + $dir*($nf*$pitch + 0.29)}] [expr {$y+$w}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $dir*($i*$pitch + 0.145)}]
        rect $contact [expr {$sx-0.085}] [expr {$y+0.06}] [expr {$sx+0.085}] [expr {$y+$w-0.06}]
        rect li [expr {$sx-0.085}] [expr {$y-0.02}] [expr {$sx+0.085}] [expr {$y+$w+0.02}]
        lappend strips $sx
        if {$i < $nf} {
            set gx [expr {$sx + $dir*(0.145 + $l/2.0)}]
            rect poly [expr {$gx-$l/2.0}] [expr {$y-0.13}] [expr {$gx+$l/2.0}] [expr {$y+$w+0.13}]
            if {$kind eq "nlvt"} {
                rect nfetlvt [expr {$gx-$l/2.0}] $y [expr {$gx+$l/2.0}] [expr {$y+$w}]
            }
            lappend gates $gx
        }
    }
    return [list $strips $gates]
}

# Single gate contact below (side -1) or above (side 1) the diffusion edge ye
# Returns the y of the contact.
proc gatecon {x l ye side} {
    set yc [expr {$ye + $side*0.275}]
    rect poly [expr {$x-$l/2.0}] $ye [expr {$x+$l/2.0}] $yc
    pcon $x $yc
    v0 $x $yc
    return $yc
}

# Ring of p-tap with li and m1 around x1 y1 x2 y2 (inner edges)
proc ring {x1 y1 x2 y2} {
    set t 0.34
    set sides [list \
        [expr {$x1-$t}] [expr {$y1-$t}] [expr {$x2+$t}] $y1 \
        [expr {$x1-$t}] $y2 [expr {$x2+$t}] [expr {$y2+$t}] \
        [expr {$x1-$t}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2+$t}] $y2]
    foreach {a b c d} $sides {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }
    set h [expr {$t/2.0}]
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.2} {set x [expr {$x+0.5}]} {
        foreach y [list [expr {$y1-$h}] [expr {$y2+$h}]] {
            pad psc $x $y 0.085
            pad mcon $x $y 0.085
        }
    }
    for {set y [expr {$y1+0.2}]} {$y < $y2-0.2} {set y [expr {$y+0.5}]} {
        foreach x [list [expr {$x1-$h}] [expr {$x2+$h}]] {
            pad psc $x $y 0.085
            pad mcon $x $y 0.085
        }
    }
}


# Tracks
# Every net that leaves a device runs on an m2 track of a channel between rows.
# track(CH,NET) holds the y of the track and trackx(CH,NET) the x of every via
# dropped on it, so that the track is drawn from the first via to the last.
proc track {ch net y} {
    set ::track($ch,$net) $y
    set ::trackx($ch,$net) {}
}
proc onto {ch net x} {
    if {![info exists ::track($ch,$net)]} { error "no track for $net in $ch" }
    lappend ::trackx($ch,$net) $x
    return $::track($ch,$net)
}

# Device with its connections
# Each strip of source or drain goes to the track of its net in channel sdch,
# and the gate to the track of its net in channel gch; "-" skips a strip or the
# gate, which is then wired by hand. A gate bar takes its contact at x = at, or
# in its middle.
proc dev {kind x dir y w l nf nets gate sdch gch {at ""}} {
    lassign [mos $kind $x $dir $y $w $l $nf] strips gates
    foreach sx $strips net $nets {
        if {$net eq "-"} continue
        set ty [onto $sdch $net $sx]
        set sy [expr {$ty > $y ? $y+$w-0.145 : $y+0.145}]
        v0 $sx $sy
        wire m1 0.23 [list $sx $sy $sx $ty]
        v1 $sx $ty
    }
    if {[llength $gate] > 1} {
        # One contact a finger, on two levels so that the pads keep their spacing
        set ty0 $::track($gch,[lindex $gate 0])
        set side [expr {$ty0 > $y ? 1 : -1}]
        set ye [expr {$side > 0 ? $y+$w : $y}]
        foreach gx $gates net $gate level {0 1 0 1 0 1} {
            if {$gx eq ""} break
            if {$net eq "-"} continue
            set gy [expr {$ye+$side*(0.385 + 0.54*$level)}]
            rect poly [expr {$gx-$l/2.0}] [expr {$ye+$side*0.13}] [expr {$gx+$l/2.0}] $gy
            pad poly $gx $gy 0.135 0.165
            pad pc $gx $gy 0.085
            pad li $gx $gy 0.085 0.165
            v0 $gx $gy
            set ty [onto $gch $net $gx]
            wire m1 0.23 [list $gx $gy $gx $ty]
            v1 $gx $ty
        }
    } elseif {$gate ne "-"} {
        set ty $::track($gch,$gate)
        set side [expr {$ty > $y ? 1 : -1}]
        set ye [expr {$side > 0 ? $y+$w : $y}]
        set g0 [lindex $gates 0]
        set g1 [lindex $gates end]
        set gx [expr {$at eq "" ? ($g0+$g1)/2.0 : $at}]
        set half [expr {max(abs($g1-$g0)/2.0 + $l/2.0, 0.165)}]
        set gm [expr {($g0+$g1)/2.0}]
        rect poly [expr {$gm-$half}] [expr {$ye+$side*0.13}] [expr {$gm+$half}] [expr {$ye+$side*0.55}]
        set gy [expr {$ye+$side*0.385}]
        pcon $gx $gy
        v0 $gx $gy
        onto $gch $gate $gx
        wire m1 0.23 [list $gx $gy $gx $ty]
        v1 $gx $ty
    }
    return [list $strips $gates]
}

# Vertical m3 spine of a net through the tracks of several channels
proc spine {net x chs} {
    set ys {}
    foreach ch $chs {
        lappend ys [onto $ch $net $x]
        v2 $x $::track($ch,$net)
    }
    wire m3 0.3 [list $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]]
}

# Draw every track from its first via to its last
proc tracks {} {
    foreach key [array names ::trackx] {
        set xs $::trackx($key)
        if {[llength $xs] < 2} continue
        set y $::track($key)
        wire m2 0.26 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    }
}

# Tap strip of psd (vss) or nsd (vdd) from x1 to x2, with its own li and a
# stub to the supply track
proc tap {kind x1 x2 y ch net} {
    set t [dict get {p psd n nsd} $kind]
    set c [dict get {p psc n nsc} $kind]
    rect $t $x1 $y $x2 [expr {$y+0.41}]
    rect li $x1 [expr {$y+0.12}] $x2 [expr {$y+0.29}]
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.15} {set x [expr {$x+0.5}]} {
        pad $c $x [expr {$y+0.205}] 0.085
    }
    set xm [expr {($x1+$x2)/2.0}]
    set ty [onto $ch $net $xm]
    v0 $xm [expr {$y+0.205}]
    wire m1 0.23 [list $xm [expr {$y+0.205}] $xm $ty]
    v1 $xm $ty
}

# Channels
# ch0 lies beside the ring, ch1 between the pair and the second row, ch2 under
# the PMOS of the latch, ch3 above it, ch4 between the logic rows and ch5 at the
# top. In ch2 the two latch tracks cross the axis between VSS shields, so that
# neither sees a clock track.
track ch0 cgb -0.9
track ch0 cg -1.4
track ch1 vss 3.07
foreach net {first_p first_n tail} { track ch1 $net 3.55 }
foreach net {latch_p latch_n latch_tail} { track ch1 $net 4.0 }
foreach net {first_p first_n} { track ch2 $net 7.1 }
track ch2 cg 7.6
track ch2 cgb 8.1
track ch2 clk_late_b 8.6
track ch2 vss 9.1
track ch2 latch_n 9.6
track ch2 latch_p 10.1
track ch2b vss 10.6

# Input pair
# Eight fingers of 2 um in the order A A B B B B A A (A is MINP, B is MINN), so
# both devices share one centroid on the axis x = 0. A dummy finger at each end
# has its gate, source and drain on the tail.
set pl 0.5
set pw 2.0
set px [expr {-(10*($pl+0.29) + 0.29)/2.0}]
lassign [mos nlvt $px 1 0 $pw $pl 10] ps pg
proc strip {i} { lindex $::ps $i }
proc finger {i} { lindex $::pg $i }

# Join the A gates below and the B gates above
foreach {a b} {1 2 7 8} {
    rect poly [expr {[finger $a]-0.25}] -0.55 [expr {[finger $b]+0.25}] -0.13
}
rect poly [expr {[finger 3]-0.25}] [expr {$pw+0.13}] [expr {[finger 6]+0.25}] [expr {$pw+0.55}]
pcon [strip 2] -0.415
pcon [strip 8] -0.415
pcon 0 [expr {$pw+0.415}]

# Tie each dummy gate to its own outer strip, so the dummy is shorted
foreach i {0 9} j {0 10} {
    rect poly [expr {[finger $i]-0.25}] -0.55 [expr {[finger $i]+0.25}] -0.13
    pcon [finger $i] -0.415
    wire li 0.17 [list [finger $i] -0.415 [strip $j] -0.415 [strip $j] 0]
}
set rx [expr {-$px + 0.5}]
ring -$rx -0.9 $rx 2.9

# Tail, drain_p and drain_n on m2 over the pair
foreach i {0 1 3 5 7 9 10} {
    v0 [strip $i] 0.35
    v1 [strip $i] 0.35
}
wire m2 0.26 [list [strip 0] 0.35 [strip 10] 0.35]
foreach i {2 8} {
    v0 [strip $i] 1.0
    v1 [strip $i] 1.0
}
foreach i {4 6} {
    v0 [strip $i] 1.65
    v1 [strip $i] 1.65
}

# Tail up the axis on m3 to the tail switch
v2 0 0.35
spine tail 0 ch1
wire m3 0.3 {0 0.35 0 3.55}

# Inputs on m3 at equal distances from the axis, out through the bottom edge
set ybot -2.2
v0 [strip 2] -0.415
v0 [strip 8] -0.415
wire m1 0.17 [list [strip 2] -0.415 [strip 8] -0.415]
v1 -1.2 -0.415
v2 -1.2 -0.415
v0 0 [expr {$pw+0.415}]
wire m1 0.17 [list 0 [expr {$pw+0.415}] 1.2 [expr {$pw+0.415}]]
v1 1.2 [expr {$pw+0.415}]
v2 1.2 [expr {$pw+0.415}]
foreach x {-1.2 1.2} {
    wire m3 0.3 [list $x $ybot $x [expr {$pw+0.415}]]
}

# Cascodes and clear switches beside the ring, mirrored
# MCLR has its VSS strip on the ring's side and ties to it with li.
set xclr [expr {$rx + 0.34 + 0.3}]
set xcas [expr {$xclr + 0.73 + 0.33}]
foreach s {-1 1} side {p n} {
    lassign [dev n [expr {$s*$xclr}] $s 0.79 0.42 0.15 1 [list - -] cgb - ch0] clr
    rect li [expr {$s*($rx+0.1)}] 0.91 [lindex $clr 0] 1.09
    lassign [dev n [expr {$s*$xcas}] $s 0.5 1.0 0.15 1 [list - first_$side] cg ch1 ch0] cas
    foreach x [list [lindex $clr 1] [lindex $cas 0]] {
        v0 $x 1.0
        v1 $x 1.0
    }
}
set xd [lindex $cas 0]
wire m2 0.26 [list [strip 8] 1.0 -$xd 1.0]
wire m2 0.26 [list [strip 4] 1.65 [expr {[strip 8]+0.5}] 1.65 [expr {[strip 8]+0.5}] 1.0 $xd 1.0]

# Second row: tail switch, latch reset, second-stage inputs and integration caps
# Sources and drains go down to ch1, gates up to ch2.
set y2 4.4
dev n -0.735 1 $y2 0.5 0.3 2 {vss tail vss} cg ch1 ch2
dev n -1.785 1 $y2 0.42 0.15 1 {vss tail} cgb ch1 ch2
dev n 1.785 -1 $y2 0.42 0.15 1 {vss latch_tail} clk_late_b ch1 ch2
foreach s {-1 1} side {p n} other {n p} {
    dev n [expr {$s*3.0}] [expr {-$s}] $y2 0.6 0.15 1 [list latch_$side vss] latch_$other ch1 ch2
    dev n [expr {$s*4.0}] [expr {-$s}] $y2 0.42 0.15 1 [list vss latch_$side] first_$side ch1 ch2
    lassign [dev n [expr {$s*7.1}] [expr {-$s}] $y2 1.1 1.0 1 {- vss} first_$side ch1 ch2] cap
    rect li [lindex $cap 0] [expr {$y2-0.19}] [lindex $cap 1] [expr {$y2-0.02}]
    rect li [expr {[lindex $cap 0]-0.085}] [expr {$y2-0.19}] [expr {[lindex $cap 0]+0.085}] $y2
    rect li [expr {[lindex $cap 1]-0.085}] [expr {$y2-0.19}] [expr {[lindex $cap 1]+0.085}] $y2
}

# Third row in its n-well: latch supply, latch PMOS and precharge
# Gates go down to ch2, sources and drains up to ch3.
set y3 11.5
track ch3 latch_tail 13.9
foreach net {latch_p latch_n} { track ch3 $net 14.4 }
track ch3 vdd 14.9
foreach net {first_p first_n} { track ch3 $net 15.4 }
dev p -0.585 1 $y3 1.25 0.15 2 {vdd latch_tail vdd} clk_late_b ch3 ch2
foreach s {-1 1} side {p n} other {n p} {
    dev p [expr {$s*2.355}] [expr {-$s}] $y3 2.0 0.3 2 [list latch_tail latch_$side latch_tail] latch_$other ch3 ch2
    dev p [expr {$s*3.385}] [expr {-$s}] $y3 0.5 0.15 1 [list vdd first_$side] cg ch3 ch2
    tap n [expr {$s*4.55}] [expr {$s*3.75}] $y3 ch3 vdd
}
rect nwell -4.73 [expr {$y3-0.18}] 4.73 [expr {$y3+2.0+0.18}]

# Logic: clock gate, power-down inverter, SR latch and output
# The NMOS row sends sources and drains down to ch3 and gates up to ch4, the
# PMOS row gates down to ch4 and sources and drains up to ch5, so every input
# has one track in ch4 and every output a spine from ch3 to ch5. A VSS track
# keeps the latch tracks of ch4 apart from the others.
track ch3 vss 15.9
foreach net {cgb pd_b set_b reset_b hold hold_b out} { track ch3 $net 16.4 }
foreach net {cg clk_late_b} { track ch3 $net 16.9 }
foreach net {clk latch_p latch_n} { track ch4 $net 19.8 }
track ch4 en 20.3
track ch4 vss 20.3
foreach net {pd set_b} { track ch4 $net 20.8 }
track ch4 reset_b 21.3
foreach net {cgb hold} { track ch4 $net 21.8 }
track ch4 cg 21.3
track ch4 pd_b 22.3
track ch4 hold_b 22.8
track ch5 vdd 26.7
foreach net {cgb pd_b set_b reset_b hold hold_b clk_late_b} { track ch5 $net 27.2 }
foreach net {cg out} { track ch5 $net 27.7 }

set y4 17.4
set y5 24.2
# Clock NAND3, clock inverter, power-down inverter
dev n -6.6 1 $y4 1.0 0.15 3 {cgb - - vss} {clk en pd_b} ch3 ch4
dev p -6.6 1 $y5 0.84 0.15 3 {vdd cgb vdd cgb} {clk en pd_b} ch5 ch4
dev n -4.6 1 $y4 1.0 0.15 1 {cg vss} cgb ch3 ch4
dev p -4.6 1 $y5 2.0 0.15 1 {cg vdd} cgb ch5 ch4
dev n -3.45 1 $y4 0.42 0.15 1 {pd_b vss} pd ch3 ch4
dev p -3.45 1 $y5 0.42 0.15 1 {pd_b vdd} pd ch5 ch4
# Equal inverters on both latch outputs, mirrored
foreach s {-1 1} side {p n} out {set_b reset_b} {
    dev n [expr {$s*1.3}] [expr {-$s}] $y4 0.42 0.15 1 [list $out vss] latch_$side ch3 ch4
    dev p [expr {$s*1.3}] [expr {-$s}] $y5 0.84 0.15 1 [list $out vdd] latch_$side ch5 ch4
}
# Latch clock delay, a slow inverter from clk_gated
dev n -10.35 1 $y4 0.46 0.7 1 {clk_late_b vss} cg ch3 ch4
dev p -10.35 1 $y5 0.92 0.7 1 {clk_late_b vdd} cg ch5 ch4
# NAND2 and NAND3 of the SR latch, output inverter
dev n 2.0 1 $y4 0.64 0.15 2 {hold - vss} {set_b hold_b} ch3 ch4
dev p 2.0 1 $y5 0.42 0.15 2 {vdd hold vdd} {set_b hold_b} ch5 ch4
dev n 3.6 1 $y4 0.64 0.15 3 {hold_b - - vss} {reset_b hold pd_b} ch3 ch4
dev p 3.6 1 $y5 0.42 0.15 3 {vdd hold_b vdd hold_b} {reset_b hold pd_b} ch5 ch4
dev n 5.65 1 $y4 0.65 0.15 1 {out vss} hold_b ch3 ch4
dev p 5.65 1 $y5 1.0 0.15 1 {out vdd} hold_b ch5 ch4

# Taps and wells of the logic
foreach x {-7.45 7.0} {
    tap p $x [expr {$x+0.5}] $y4 ch3 vss
    tap n $x [expr {$x+0.5}] $y5 ch5 vdd
}
rect nwell -10.53 [expr {$y5-0.18}] 7.68 [expr {$y5+2.0+0.18}]

# Spines
# The clock spines run the full height on both sides, so first_p and first_n
# see the same clock coupling.
foreach s {-1 1} side {p n} {
    spine first_$side [expr {$s*7.35}] {ch1 ch2 ch3}
    spine latch_$side [expr {$s*3.7}] {ch1 ch2 ch3 ch4}
    spine vss [expr {$s*4.6}] {ch1 ch2 ch2b ch3 ch4}
    spine vdd [expr {$s*6.7}] {ch3 ch5}
    wire m3 0.3 [list [expr {$s*8.15}] $::track(ch0,cg) [expr {$s*8.15}] $::track(ch5,cg)]
    wire m3 0.3 [list [expr {$s*8.8}] $::track(ch0,cgb) [expr {$s*8.8}] $::track(ch5,cgb)]
}
spine latch_tail 0.8 {ch1 ch3}
spine cg -8.15 {ch0 ch2 ch3 ch4 ch5}
spine clk_late_b -9.45 {ch2 ch3 ch5}
spine cgb -8.8 {ch0 ch2 ch3 ch4 ch5}
spine cg 8.15 {ch0 ch2}
spine cgb 8.8 {ch0 ch2}
spine pd_b -2.4 {ch3 ch4 ch5}
spine set_b -1.6 {ch3 ch4 ch5}
spine reset_b 1.6 {ch3 ch4 ch5}
spine hold 2.4 {ch3 ch4 ch5}
spine hold_b 5.25 {ch3 ch4 ch5}
spine out 5.95 {ch3 ch5}

# Ports at the cell edges, inputs on m3 and the rest on m2
set edge 9.4
set left -10.6
foreach {net ch} {clk ch4 en ch4 pd ch4 vdd ch5} { onto $ch $net $left }
foreach {net ch} {out ch3 vss ch3} { onto $ch $net $edge }
tracks
proc pin {net layer x y} {
    set a [expr {round(200*($x-0.1))}]
    set b [expr {round(200*($y-0.1))}]
    box values $a $b [expr {$a+40}] [expr {$b+40}]
    label $net c $layer
    port make
}
pin inp m3 -1.2 [expr {$ybot+0.2}]
pin inn m3 1.2 [expr {$ybot+0.2}]
foreach {net ch} {clk ch4 en ch4 pd ch4 vdd ch5} { pin $net m2 [expr {$left+0.2}] $::track($ch,$net) }
foreach {net ch} {out ch3 vss ch3} { pin $net m2 [expr {$edge-0.2}] $::track($ch,$net) }

# Write the layout
select top cell
gds write sar_comparator.gds
quit -noprompt
