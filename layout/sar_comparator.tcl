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

# Poly contact narrow enough for gate fingers at the smallest pitch
proc fingercon {x y} {
    pad poly $x $y 0.135 0.165
    pad pc $x $y 0.085
    pad li $x $y 0.085 0.165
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
            fingercon $gx $gy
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

# Tap strip of psd (vss) or nsd (vdd) between x1 and x2, with its own li and
# a stub to the supply track
proc tap {kind x1 x2 y ch net} {
    set t [dict get {p psd n nsd} $kind]
    set c [dict get {p psc n nsc} $kind]
    set xa [expr {min($x1,$x2)}]
    set xb [expr {max($x1,$x2)}]
    rect $t $xa $y $xb [expr {$y+0.41}]
    rect li $xa [expr {$y+0.12}] $xb [expr {$y+0.29}]
    for {set x [expr {$xa+0.2}]} {$x < $xb-0.15} {set x [expr {$x+0.5}]} {
        pad $c $x [expr {$y+0.205}] 0.085
    }
    set xm [expr {($xa+$xb)/2.0}]
    set ty [onto $ch $net $xm]
    v0 $xm [expr {$y+0.205}]
    wire m1 0.23 [list $xm [expr {$y+0.205}] $xm $ty]
    v1 $xm $ty
}

# Width and length of the second-stage inputs MRSP and MRSN in um
# Up to the 2 um of the cascodes they stand level with the cascodes' tops;
# wider, they grow upward and everything above follows.
set rsw 1.0
set rsl 0.4

# Rows and edges
set y2 5.6
set ynmos [expr {$y2 + max(2.0, $rsw)}]
set yrs [expr {$ynmos-$rsw}]
set ypocket [expr {$ynmos+0.7}]
set y3 [expr {$ypocket+1.3}]
set ytop [expr {$y3+2.0}]
set y4 [expr {$ytop+3.4}]
set y5 [expr {$y4+6.8}]
set xclock 7.4
set edge [expr {$xclock+1.15}]

# Channels
# pair runs over the input pair, ch1 lies between the pair and the NMOS row,
# ch2 between the NMOS row and the PMOS row, ch3 above the PMOS row, ch4
# between the logic rows and ch5 at the top. In ch2 the latch tracks cross the
# axis between VSS shields, and first_p and first_n have no track at all. The
# cascode gates take VDD on short tracks of their own, level with the VSS track
# of ch1 and outside its ends. latch_tail has a track of its own in ch3, since
# its strips alternate with those of the latch outputs in the latch PMOS.
track pair drain_p 0.45
track pair tail 1.0
track pair drain_n 1.55
track ch1 vss 3.6
foreach side {p n} { track cascode_$side vdd 3.6 }
track ch1 clk_gated 4.1
track ch1 pd 4.6
foreach net {drain_p drain_n latch_p latch_n tail latch_tail} { track ch1 $net 5.1 }
track ch2 clk_gated_b 7.0
track ch2 vss 7.5
track ch2 latch_n 8.0
track ch2 latch_p 8.5
track ch2b vss 9.0
track ch3 latch_tail [expr {$ytop+0.4}]
foreach net {latch_p latch_n} { track ch3 $net [expr {$ytop+0.9}] }
track ch3 vdd [expr {$ytop+1.4}]
track ch3 clk_gated [expr {$ytop+1.9}]
track ch3 vss [expr {$ytop+2.4}]
foreach net {clk_gated_b pd_b set_b reset_b hold hold_b out} { track ch3 $net [expr {$ytop+2.9}] }
foreach net {clk latch_p latch_n} { track ch4 $net [expr {$y4+2.4}] }
foreach net {en vss} { track ch4 $net [expr {$y4+2.9}] }
foreach net {pd set_b} { track ch4 $net [expr {$y4+3.4}] }
track ch4 reset_b [expr {$y4+3.9}]
foreach net {clk_gated_b hold} { track ch4 $net [expr {$y4+4.4}] }
track ch4 pd_b [expr {$y4+4.9}]
track ch4 hold_b [expr {$y4+5.4}]
track ch5 vdd [expr {$y5+2.5}]
foreach net {clk_gated_b pd_b set_b reset_b hold hold_b} { track ch5 $net [expr {$y5+3.0}] }
foreach net {clk_gated out} { track ch5 $net [expr {$y5+3.5}] }

# Input pair
# Sixteen fingers of 2 um in the order A A B B B B A A B B A A A A B B (A is
# MINP, B is MINN), so both devices share one centroid at the centre of the
# pair. Turned half a revolution about that centre, the pair maps onto itself
# with A and B swapped, and so do its gate bars, contacts and tracks: drain_p
# and drain_n, inp and inn see the same wiring. A dummy finger at each end has
# its gate, source and drain on the tail.
set pl 0.15
set pw 2.0
set px [expr {-(18*($pl+0.29) + 0.29)/2.0}]
lassign [mos nlvt $px 1 0 $pw $pl 18] ps pg
proc strip {i} { lindex $::ps $i }
proc finger {i} { lindex $::pg $i }

# Join the A gates below and the B gates above, one contact a group
foreach {a b c} {1 2 2 7 8 8 11 14 13} {
    rect poly [expr {[finger $a]-$pl/2}] -0.55 [expr {[finger $b]+$pl/2}] -0.13
    pcon [strip $c] -0.415
    v0 [strip $c] -0.415
}
foreach {a b c} {3 6 5 9 10 10 15 16 16} {
    rect poly [expr {[finger $a]-$pl/2}] [expr {$pw+0.13}] [expr {[finger $b]+$pl/2}] [expr {$pw+0.55}]
    pcon [strip $c] [expr {$pw+0.415}]
    v0 [strip $c] [expr {$pw+0.415}]
}

# Tie each dummy gate to its own outer strip, so the dummy is shorted
foreach i {0 17} j {0 18} side {-1 1} {
    set ye [expr {$side > 0 ? $pw : 0}]
    set yc [expr {$ye + $side*0.5}]
    rect poly [expr {[finger $i]-$pl/2}] [expr {$ye+$side*0.13}] [expr {[finger $i]+$pl/2}] [expr {$ye+$side*0.335}]
    fingercon [finger $i] $yc
    wire li 0.33 [list [finger $i] $yc [strip $j] $yc]
    wire li 0.17 [list [strip $j] $yc [strip $j] $ye]
}
set rx [expr {-$px + 0.5}]
ring -$rx -0.9 $rx 2.9

# Tail, drain_p and drain_n on m2 over the pair
# The tail track between the drain tracks keeps them from coupling.
foreach {net strips} {tail {0 1 3 5 7 9 11 13 15 17 18} drain_p {2 8 12 14} drain_n {4 6 10 16}} {
    foreach i $strips {
        set y [onto pair $net [strip $i]]
        v0 [strip $i] $y
        v1 [strip $i] $y
    }
}

# Inputs on m3 at equal distances from the axis, out through the bottom edge
set ybot -1.6
wire m1 0.17 [list [strip 2] -0.415 [strip 13] -0.415]
wire m1 0.17 [list [strip 5] [expr {$pw+0.415}] [strip 16] [expr {$pw+0.415}]]
foreach x {-1.2 1.2} y [list -0.415 [expr {$pw+0.415}]] {
    v1 $x $y
    v2 $x $y
    wire m3 0.3 [list $x $ybot $x [expr {$pw+0.415}]]
}

# NMOS row: tail switch, tail clamp, latch supply, latch NMOS, second-stage
# inputs and cascodes
# Sources and drains go down to ch1. The tail clamp and the cascodes take their
# gates down too, below the strip that does not.
# The gate of the latch supply switches beside one latch NMOS only, and at ff
# and 85 C each fF more of its coupling on one latch output than on the other
# moves the trip point about 50 mV. So it stands as close to the tail switch as
# it may, and the latch NMOS take their gates up at their outer strips.
lassign [dev n -0.64 1 $y2 0.42 0.7 1 {tail vss} clk_gated ch1 ch1] tailswitch
lassign [dev n -0.92 -1 $y2 0.42 0.15 1 {- vss} pd ch1 ch1 -1.065] clamp
dev n 0.92 1 $y2 0.42 0.15 1 {latch_tail vss} clk_gated_b ch1 ch2 1.065

# Join the tail clamp to the tail switch in li
rect li [lindex $clamp 0] [expr {$y2+0.06}] [lindex $tailswitch 0] [expr {$y2+0.23}]

foreach s {-1 1} side {p n} other {n p} {
    dev n [expr {$s*2.05}] $s $y2 0.6 0.15 1 [list latch_$side vss] latch_$other ch1 ch2 [expr {$s*2.635}]
    lassign [dev n [expr {$s*3.06}] $s $yrs $rsw $rsl 1 [list latch_$side vss] - ch1 -] rs rsgate
    lassign [dev n [expr {$s*4.41}] $s $y2 2.0 0.3 1 [list - drain_$side] vdd ch1 cascode_$side [expr {$s*4.555}]] cas
    spine drain_$side [lindex $cas 1] {pair ch1}

    # Start both drain spines at the lower drain track, so they match
    wire m3 0.3 [list [lindex $cas 1] $::track(pair,drain_p) [lindex $cas 1] $::track(pair,drain_n)]

    # Tie the substrate ring to the VSS strip of the second-stage input
    wire m1 0.23 [list [lindex $rs 1] 3.07 [lindex $rs 1] $::track(ch1,vss)]

    # PMOS pocket: precharge
    # Its VDD strip and its gate go up to ch3.
    dev p [expr {$s*4.41}] $s $ypocket 0.5 0.15 1 {- vdd} clk_gated ch3 ch3 [expr {$s*4.555}]

    # Wire the first-stage output in li alone
    # The cascode drain runs straight up into the precharge drain, and one li
    # bar takes the gate of MRS, which comes up to it in poly. No track or spine
    # of any other net comes near.
    set yfirst [expr {$ynmos+0.35}]
    set xr [lindex $rsgate 0]
    rect poly [expr {$xr-$rsl/2.0}] $ynmos [expr {$xr+$rsl/2.0}] [expr {$yfirst+0.135}]
    pcon $xr $yfirst
    wire li 0.17 [list [lindex $cas 0] $yfirst $xr $yfirst]
    wire li 0.17 [list [lindex $cas 0] [expr {$y2+2.0}] [lindex $cas 0] $ypocket]
}

# PMOS row: latch supply and latch PMOS
# Gates go down to ch2, sources and drains up to ch3.
dev p -0.585 1 $y3 1.25 0.15 2 {latch_tail vdd latch_tail} clk_gated_b ch3 ch2
foreach s {-1 1} side {p n} other {n p} {
    dev p [expr {$s*0.87}] $s $y3 2.0 0.3 2 [list latch_tail latch_$side latch_tail] latch_$other ch3 ch2
    tap n [expr {$s*3.85}] [expr {$s*4.35}] $y3 ch3 vdd
}
rect nwell -5.32 [expr {$ypocket-0.18}] 5.32 [expr {$ytop+0.18}]

# Logic: clock gate, power-down inverter, SR latch and output
# The NMOS row sends sources and drains down to ch3 and gates up to ch4, the
# PMOS row gates down to ch4 and sources and drains up to ch5, so every input
# has one track in ch4 and every output a spine from ch3 to ch5. A VSS track
# keeps the latch tracks of ch4 apart from the others.

# Clock NAND3, clock inverter, power-down inverter
dev n -6.6 1 $y4 1.0 0.15 3 {clk_gated_b - - vss} {clk en pd_b} ch3 ch4
dev p -6.6 1 $y5 0.84 0.15 3 {vdd clk_gated_b vdd clk_gated_b} {clk en pd_b} ch5 ch4
dev n -4.6 1 $y4 1.0 0.15 1 {clk_gated vss} clk_gated_b ch3 ch4
dev p -4.6 1 $y5 2.0 0.15 1 {clk_gated vdd} clk_gated_b ch5 ch4
dev n -3.45 1 $y4 0.42 0.15 1 {pd_b vss} pd ch3 ch4
dev p -3.45 1 $y5 0.42 0.15 1 {pd_b vdd} pd ch5 ch4

# Equal inverters on both latch outputs, mirrored
foreach s {-1 1} side {p n} out {set_b reset_b} {
    dev n [expr {$s*1.3}] [expr {-$s}] $y4 0.42 0.15 1 [list $out vss] latch_$side ch3 ch4
    dev p [expr {$s*1.3}] [expr {-$s}] $y5 0.84 0.15 1 [list $out vdd] latch_$side ch5 ch4
}

# NAND2 and NAND3 of the SR latch, output inverter
# The NAND2 mirrors the power-down inverter about the axis, so the gates beside
# the two latch spines lie at the same distance.
dev n 2.72 1 $y4 0.64 0.15 2 {hold - vss} {set_b hold_b} ch3 ch4
dev p 2.72 1 $y5 0.42 0.15 2 {vdd hold vdd} {set_b hold_b} ch5 ch4
dev n 4.17 1 $y4 0.64 0.15 3 {hold_b - - vss} {reset_b hold pd_b} ch3 ch4
dev p 4.17 1 $y5 0.42 0.15 3 {vdd hold_b vdd hold_b} {reset_b hold pd_b} ch5 ch4
dev n 6.05 1 $y4 0.65 0.15 1 {out vss} hold_b ch3 ch4
dev p 6.05 1 $y5 1.0 0.15 1 {out vdd} hold_b ch5 ch4

# Taps and wells of the logic
foreach x {-7.45 7.05} {
    tap p $x [expr {$x+0.5}] $y4 ch3 vss
    tap n $x [expr {$x+0.5}] $y5 ch5 vdd
}
rect nwell -7.63 [expr {$y5-0.18}] 7.73 [expr {$y5+2.18}]

# Spines
# The latch outputs climb straight from the latch NMOS to their inverters, and
# only mirrored wiring comes near them. clk_gated_b reaches the latch supply on
# the axis.
foreach s {-1 1} side {p n} {
    spine latch_$side [expr {$s*2.195}] {ch1 ch2 ch3 ch4}
    spine vss [expr {$s*2.9}] {ch1 ch2 ch2b ch3 ch4}
    spine vdd [expr {$s*6.7}] [list cascode_$side ch3 ch5]
}
spine tail 0 {pair ch1}
spine latch_tail 1.065 {ch1 ch3}
spine clk_gated_b 0 {ch2 ch4}
spine pd_b -3.7 {ch3 ch4 ch5}
spine set_b -1.5 {ch3 ch4 ch5}
spine reset_b 1.5 {ch3 ch4 ch5}
spine hold 3.65 {ch3 ch4 ch5}
spine hold_b 5.25 {ch3 ch4 ch5}
spine out 5.95 {ch3 ch5}

# Mirror the one-sided wiring
# The tail spine runs on across both drain tracks, latch_tail gets a twin spine
# that ends in a via on the level of ch1 with no track, and the clk_gated_b
# track of ch4 runs on past the axis over the latch_n track as it runs over the
# latch_p track, so both drains and both latch outputs see the same coupling.
wire m3 0.3 [list 0 $::track(pair,drain_p) 0 $::track(pair,tail)]
spine latch_tail -1.065 {ch3}
v2 -1.065 $::track(ch1,latch_tail)
wire m3 0.3 [list -1.065 $::track(ch1,latch_tail) -1.065 $::track(ch3,latch_tail)]
onto ch4 clk_gated_b 2.6

# Clock and power-down spines
# They run the full height on both sides, so first_p and first_n see the same
# coupling. The logic side takes the rest of their tracks, and clk_gated_b
# climbs through the logic alone.
foreach s {-1 1} {
    set xa [expr {$s*$xclock}]
    set xb [expr {$s*($xclock+0.7)}]
    spine clk_gated $xa {ch1 ch3}
    spine pd $xb {ch1}
    foreach x [list $xa $xb] {
        wire m3 0.3 [list $x $::track(ch1,clk_gated) $x $::track(ch5,clk_gated)]
    }
}
spine clk_gated -$xclock {ch5}
spine pd [expr {-$xclock-0.7}] {ch4}
spine clk_gated_b -5.6 {ch3 ch4 ch5}

# Ports at the cell edges, inputs on m3 and the rest on m2
foreach {net ch} {clk ch4 en ch4 pd ch4 vdd ch5} { onto $ch $net -$edge }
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
foreach {net ch} {clk ch4 en ch4 pd ch4 vdd ch5} { pin $net m2 [expr {-$edge+0.2}] $::track($ch,$net) }
foreach {net ch} {out ch3 vss ch3} { pin $net m2 [expr {$edge-0.2}] $::track($ch,$net) }

# Write the layout
select top cell
gds write sar_comparator.gds
quit -noprompt
