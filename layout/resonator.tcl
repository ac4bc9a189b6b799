# Resonator layout

drc off
cellname create resonator
load resonator -silent
units microns
box 0um 0um 0um 0um

# Drawing primitives
proc g {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x0 y0 x1 y1} {
    box [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um \
        [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
    paint $layer
}

proc stack {x y lo hi} {
    set pads {1 {0.16 0.13} 2 {0.14 0.19} 3 {0.25 0.25} 4 {0.2 0.25}}
    for {set m $lo} {$m <= $hi} {incr m} {
        lassign [dict get $pads $m] hx hy
        rect metal$m [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set h [lindex {0 0.13 0.14 0.16} $m]
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Place a kit cell with its FIXED_BBOX lower left at (x, y) and return its origin and size
proc place {device name x y args} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    list [expr {$x - [lindex $fixed 0]}] [expr {$y - [lindex $fixed 1]}] \
        [expr {[lindex $fixed 2] - [lindex $fixed 0]}] [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
}

# A kit cell made once, for copies placed by their lower left corner
proc cellof {device args} {
    box -500um -500um -500um -500um
    magic::gencell sky130::$device scratch {*}$args
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}

proc copy {cell x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell
}

# Channels: horizontal metal3 tracks reached by vertical metal4 from exits above and
# below. Exits of one channel keep their x apart.
proc channel {name gap} {
    set ::exits($name) {}
    set ::used($name) {}
    set ::gap($name) $gap
}

proc free {name x} {
    for {set step 0} {$step < 4000} {incr step} {
        set clear 1
        foreach u $::used($name) {
            if {abs($u - $x) < $::gap($name)} { set clear 0; break }
        }
        if {$clear} { lappend ::used($name) $x; return $x }
        set x [g [expr {$x + 0.05}]]
    }
    error "no free exit near $x in $name"
}

proc reach {name net x y} {
    foreach u $::used($name) { if {abs($u - $x) < $::gap($name) - 1e-6 && abs($u - $x) > 1e-6} { error "exit of $net at $x crowds $u" } }
    if {[lsearch -exact $::used($name) $x] < 0} { lappend ::used($name) $x }
    lappend ::exits($name) [list $net $x $y]
}

# Exit at a free x near x, joined to (x, y) by a short metal4 jog
proc exitnear {name net x y} {
    set xf [free $name $x]
    if {$xf != $x} { rect metal4 [expr {min($x, $xf) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xf) + 0.2}] [expr {$y + 0.2}] }
    reach $name $net $xf $y
}

# Tracks from y0 on, 1.2 um apart in direction dir, nets in the order given. With pack, a
# net takes the first level that its span leaves free. A net with one exit gets a track
# only if keep names it. Returns the height of each net's track.
proc tracks {name y0 dir order {keep {}} {pack 0} {pitch 1.2}} {
    set span [dict create]
    foreach e $::exits($name) {
        lassign $e net x y
        dict lappend span $net $x
    }
    foreach net [dict keys $span] { if {[lsearch -exact $order $net] < 0} { set order [linsert $order 0 $net] } }
    set row [dict create]
    set levels {}
    foreach net $order {
        if {![dict exists $span $net]} continue
        set xs [dict get $span $net]
        if {[llength $xs] < 2 && [lsearch -exact $keep $net] < 0} continue
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        set level [llength $levels]
        if {$pack} {
            for {set i 0} {$i < [llength $levels]} {incr i} {
                set clear 1
                foreach taken [lindex $levels $i] {
                    if {$x0 < [lindex $taken 1] && $x1 > [lindex $taken 0]} { set clear 0; break }
                }
                if {$clear} { set level $i; break }
            }
        }
        if {$level == [llength $levels]} { lappend levels {} }
        lset levels $level [concat [lindex $levels $level] [list [list $x0 $x1]]]
        dict set row $net [expr {$y0 + $dir * $pitch * $level}]
    }
    foreach e $::exits($name) {
        lassign $e net xe ye
        if {![dict exists $row $net]} continue
        set yt [dict get $row $net]
        rect metal4 [expr {$xe - 0.2}] $ye [expr {$xe + 0.2}] $yt
        stack $xe $yt 3 4
    }
    dict for {net yt} $row {
        set xs [dict get $span $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yt - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yt + 0.25}]
    }
    puts "channel $name: [llength $levels] levels, [dict size $row] tracks, [llength $::exits($name)] exits"
    return $row
}

# Devices of a row stand on ::y from the cursor ::x, and their exits go to channel ::ch
proc advance {right} { set ::x [expr {$right + 2.0}] }

# MOSFET with its own guard ring. strips: nf+1 nets left to right; gates: nf nets, on the
# lower gate pads but for the net named top.
proc mos {name device w l nf strips gates body {top ""}} {
    set x $::x
    set ch $::ch
    set pmos [string match *pfet* $device]
    set narrow [expr {$w < 1.4}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set args [list w $w l $l nf $nf guard 1 topc 1 botc [expr {!$narrow}]]
    lappend args [expr {$narrow ? "viagt" : "viagb"}] 100
    lassign [place sky130_fd_pr__$device $name $x $::y {*}$args] ox oy width height
    set right [expr {$x + $width}]
    set gy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set half [expr {max($l, $nf > 1 ? 0.185 : 0) / 2.0}]
    set pitch [expr {2 * ceil($half / 0.005 - 1e-6) * 0.005 + 0.29}]
    set column {}
    for {set j 0} {$j <= $nf} {incr j} { lappend column [expr {$ox + ($j - $nf / 2.0) * $pitch}] }

    if {$narrow} {
        # Without bottom gate contacts the cell is centred above the diffusion, so work from
        # the top ring, whose metal1 takes the body.
        set ring [expr {$::y + $height}]
        set oy [expr {$ring - $w / 2.0 - ($pmos ? 0.83 : 0.785)}]
        set xb [free $ch [expr {$x + 0.3}]]
        rect metal1 [expr {$x + 0.2}] [expr {$ring - 0.115}] [expr {$xb + 0.2}] [expr {$ring + 0.115}]
        stack $xb $ring 1 4
        reach $ch $body $xb $ring

        # drain column down and out under the ring, source and gate out to the right in metal2
        lassign $column xd xs
        set low [expr {$::y - 0.6}]
        rect metal1 [expr {$xd - 0.115}] [expr {$low - 0.15}] [expr {$xd + 0.115}] $oy
        set xe [free $ch [expr {$xd + 0.5}]]
        rect metal1 [expr {$xd - 0.115}] [expr {$low - 0.15}] [expr {$xe + 0.2}] [expr {$low + 0.15}]
        stack $xe $low 1 4
        reach $ch [lindex $strips 0] $xe $low
        set ys [expr {$oy + $w / 2.0 - 0.26}]
        stack $xs $ys 1 2
        set xe2 [free $ch [expr {$xs + 0.6}]]
        rect metal2 $xs [expr {$ys - 0.16}] $xe2 [expr {$ys + 0.16}]
        stack $xe2 $ys 2 4
        reach $ch [lindex $strips 1] $xe2 $ys
        rect metal1 [expr {$ox - 0.18}] [expr {$oy + $gy - 0.13}] [expr {$ox + 0.18}] [expr {$oy + $gy + 0.13}]
        stack $ox [expr {$oy + $gy}] 1 2
        set xe3 [free $ch [expr {$xe2 + 0.5}]]
        rect metal2 $ox [expr {$oy + $gy - 0.16}] $xe3 [expr {$oy + $gy + 0.16}]
        stack $xe3 [expr {$oy + $gy}] 2 4
        reach $ch [lindex $gates 0] $xe3 [expr {$oy + $gy}]
        advance [expr {max($right, $xe, $xe2, $xe3) + 0.4}]
        return
    }

    # body tie from the lower side of the ring
    set xb [free $ch [expr {$x + 0.3}]]
    rect metal1 [expr {$x + 0.2}] [expr {$::y - 0.115}] [expr {$xb + 0.2}] [expr {$::y + 0.115}]
    stack $xb $::y 1 4
    reach $ch $body $xb $::y
    set right [expr {max($right, $xb + 0.3)}]

    # source and drain straps over the lower end of the fingers
    set order {}
    foreach net $strips { if {[lsearch -exact $order $net] < 0} { lappend order $net } }
    set k 0
    foreach net $order {
        set y [expr {$oy - $w / 2.0 + 0.25 + 0.6 * $k}]
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $strips $j] eq $net} {
                set xj [lindex $column $j]
                lappend xs $xj
                rect metal1 [expr {$xj - 0.16}] [expr {$y - 0.13}] [expr {$xj + 0.16}] [expr {$y + 0.13}]
                rect via1 [expr {$xj - 0.13}] [expr {$y - 0.13}] [expr {$xj + 0.13}] [expr {$y + 0.13}]
            }
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set xe [free $ch $x0]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $xe)}]
        rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
        stack $xe $y 2 4
        reach $ch $net $xe $y
        set right [expr {max($right, $x1 + 0.4)}]
        incr k
    }

    # Gate straps. An end finger's gate may join its outer strip in metal1 at the top, and a
    # short gate pad left unused gets a metal1 patch for its minimum area.
    set groups [dict create]
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        set xf [expr {$ox + ($f - ($nf - 1) / 2.0) * $pitch}]
        if {($f == 0 && $net eq [lindex $strips 0]) || ($f == $nf - 1 && $net eq [lindex $strips end])} {
            set xc [lindex $column [expr {$f == 0 ? 0 : $nf}]]
            rect metal1 [expr {$xc - 0.115 * ($f == 0 ? 1 : -1)}] [expr {$oy + $w / 2.0 - 0.3}] \
                $xf [expr {$oy + $gy + 0.115}]
            continue
        }
        if {$alternate} {
            set side [expr {$f % 2 ? 1 : -1}]
        } else {
            set side [expr {$net eq $top ? 1 : -1}]
        }
        dict lappend groups $net [list $xf $side]
    }
    dict for {net pads} $groups {
        set spans [dict create]
        foreach pad $pads {
            lassign $pad xf side
            set y [expr {$oy + $side * $gy}]
            rect metal1 [expr {$xf - 0.18}] [expr {$y - 0.13}] [expr {$xf + 0.18}] [expr {$y + 0.13}]
            rect via1 [expr {$xf - 0.13}] [expr {$y - 0.13}] [expr {$xf + 0.13}] [expr {$y + 0.13}]
            dict lappend spans $side $xf
        }
        set link [expr {[llength [dict keys $spans]] > 1}]
        set xl [expr {[lindex $column 0] - 0.6}]
        dict for {side xs} $spans {
            set y [expr {$oy + $side * $gy}]
            set x0 [expr {$link ? $xl : [tcl::mathfunc::min {*}$xs]}]
            set x1 [tcl::mathfunc::max {*}$xs]
            if {$side == [expr {[dict exists $spans -1] ? -1 : 1}]} {
                set xe [free $ch [tcl::mathfunc::min {*}$xs]]
                set x1 [expr {max($x1, $xe)}]
                stack $xe $y 2 4
                reach $ch $net $xe $y
                set right [expr {max($right, $x1 + 0.4)}]
            }
            rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
        }
        if {$link} {
            rect metal2 [expr {$xl - 0.13}] [expr {$oy - $gy - 0.16}] [expr {$xl + 0.13}] [expr {$oy + $gy + 0.16}]
        }
    }
    if {$l < 0.4} {
        for {set f 0} {$f < $nf} {incr f} {
            set xf [expr {$ox + ($f - ($nf - 1) / 2.0) * $pitch}]
            foreach side {-1 1} {
                rect metal1 [expr {$xf - 0.18}] [expr {$oy + $side * $gy - 0.13}] [expr {$xf + 0.18}] [expr {$oy + $side * $gy + 0.13}]
            }
        }
    }
    advance $right
}

# Input pair as D A A B B B B A A D on shared strips, gates contacted at both ends: the A
# gates reach metal2 straps over the finger ends along metal1 on the poly, the B gates a
# metal2 strap through their pads. Wide fingers contacted at one end only would add some
# 1.3 nV/rtHz of gate resistance noise at each input.
proc pair {name w l a b tail xp xn body} {
    set x $::x
    set ch $::ch
    lassign [place sky130_fd_pr__nfet_01v8_lvt $name $x $::y w $w l $l nf 10 guard 1 topc 1 botc 1 viagb 100] ox oy width height
    set pitch [expr {$l + 0.29}]
    set gy [expr {$w / 2.0 + 0.275}]
    set strips [list $tail $tail $xp $tail $xn $tail $xn $tail $xp $tail $tail]
    set gates [list $tail $a $a $b $b $b $b $a $a $tail]
    set column {}
    for {set j 0} {$j <= 10} {incr j} { lappend column [expr {$ox + ($j - 5) * $pitch}] }
    set right [expr {$x + $width}]

    # body tie from the lower side of the ring
    set xb [free $ch [expr {$x + 0.3}]]
    rect metal1 [expr {$x + 0.2}] [expr {$::y - 0.115}] [expr {$xb + 0.2}] [expr {$::y + 0.115}]
    stack $xb $::y 1 4
    reach $ch $body $xb $::y

    # source and drain straps across the middle of the fingers
    set k 0
    foreach net [list $tail $xp $xn] {
        set y [expr {$oy + 0.6 * ($k - 1)}]
        set xs {}
        foreach xj $column net2 $strips {
            if {$net2 ne $net} continue
            lappend xs $xj
            rect metal1 [expr {$xj - 0.16}] [expr {$y - 0.13}] [expr {$xj + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$xj - 0.13}] [expr {$y - 0.13}] [expr {$xj + 0.13}] [expr {$y + 0.13}]
        }
        set xe [free $ch [lindex $xs 0]]
        rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {max([lindex $xs end], $xe) + 0.13}] [expr {$y + 0.16}]
        stack $xe $y 2 4
        reach $ch $net $xe $y
        incr k
    }

    # dummy gates to their outer strips
    foreach f {0 9} j {0 10} {
        set xf [expr {$ox + ($f - 4.5) * $pitch}]
        set xc [lindex $column $j]
        rect metal1 [expr {min($xc, $xf) - 0.115}] [expr {$oy + $w / 2.0 - 0.3}] [expr {max($xc, $xf) + 0.115}] [expr {$oy + $gy + 0.115}]
    }

    # gate straps at both ends, joined beside the device
    set xl [expr {[lindex $column 0] - 0.7}]
    set xr [expr {[lindex $column end] + 0.7}]
    foreach side {-1 1} {
        set yp [expr {$oy + $side * $gy}]
        set yi [expr {$oy + $side * ($w / 2.0 - 0.3)}]
        set xas {}
        set xbs {}
        for {set f 1} {$f < 9} {incr f} {
            set xf [expr {$ox + ($f - 4.5) * $pitch}]
            if {[lindex $gates $f] eq $a} {
                rect metal1 [expr {$xf - 0.1}] [expr {min($yp, $yi)}] [expr {$xf + 0.1}] [expr {max($yp, $yi)}]
                rect metal1 [expr {$xf - 0.13}] [expr {$yi - 0.16}] [expr {$xf + 0.13}] [expr {$yi + 0.16}]
                rect via1 [expr {$xf - 0.13}] [expr {$yi - 0.13}] [expr {$xf + 0.13}] [expr {$yi + 0.13}]
                lappend xas $xf
            } else {
                rect metal1 [expr {$xf - 0.18}] [expr {$yp - 0.13}] [expr {$xf + 0.18}] [expr {$yp + 0.13}]
                rect via1 [expr {$xf - 0.13}] [expr {$yp - 0.13}] [expr {$xf + 0.13}] [expr {$yp + 0.13}]
                lappend xbs $xf
            }
        }
        rect metal2 [expr {$xl - 0.13}] [expr {$yi - 0.16}] [expr {[lindex $xas end] + 0.16}] [expr {$yi + 0.16}]
        rect metal2 [expr {[lindex $xbs 0] - 0.16}] [expr {$yp - 0.16}] [expr {$xr + 0.13}] [expr {$yp + 0.16}]
    }
    rect metal2 [expr {$xl - 0.13}] [expr {$oy - $w / 2.0 + 0.3 - 0.16}] [expr {$xl + 0.13}] [expr {$oy + $w / 2.0 - 0.3 + 0.16}]
    rect metal2 [expr {$xr - 0.13}] [expr {$oy - $gy - 0.16}] [expr {$xr + 0.13}] [expr {$oy + $gy + 0.16}]
    foreach net [list $a $b] xs [list $xl $xr] ys [list [expr {$oy - $w / 2.0 + 0.3}] [expr {$oy - $gy}]] {
        set xe [free $ch [expr {$xs + 0.6}]]
        rect metal2 $xs [expr {$ys - 0.16}] $xe [expr {$ys + 0.16}]
        stack $xe $ys 2 4
        reach $ch $net $xe $ys
        set right [expr {max($right, $xe + 0.4)}]
    }
    advance $right
}

# High-resistance poly unit, ends out to the right in metal1
proc res {name model l top bottom} {
    set x $::x
    set w [dict get {0p35 0.35 0p69 0.69 1p41 1.41} $model]
    box [g $x]um [g $::y]um [g $x]um [g $::y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$model $name l $l nx 1 guard 0 vias 1
    set ox [expr {$x + $w / 2.0}]
    set oy [expr {$::y + $l / 2.0 + 2.08}]
    set right [expr {$x + $w}]
    foreach net [list $top $bottom] sign {1 -1} {
        set y [expr {$oy + $sign * ($l / 2.0 + 1.0)}]
        set xe [free $::ch [expr {$ox + 0.8}]]
        rect metal1 $ox [expr {$y - 0.15}] [expr {$xe + 0.2}] [expr {$y + 0.15}]
        stack $xe $y 1 4
        reach $::ch $net $xe $y
        set right [expr {max($right, $xe + 0.4)}]
    }
    advance $right
}

# Row of 0.35 um poly units sharing one net at the top; each lower end joins its net's
# metal2 bar
proc resrow {name l top bottoms} {
    set x $::x
    set n [llength $bottoms]
    box [g $x]um [g $::y]um [g $x]um [g $::y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $n guard 0 vias 1
    set oy [expr {$::y + $l / 2.0 + 2.08}]
    set yt [expr {$oy + $l / 2.0 + 1.0}]
    set yb [expr {$oy - $l / 2.0 - 1.0}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x + 0.175 + 0.83 * $i}] }
    set x1 [lindex $xs end]
    rect metal1 [lindex $xs 0] [expr {$yt - 0.15}] $x1 [expr {$yt + 0.15}]
    set xe [free $::ch [expr {$x1 + 0.8}]]
    rect metal1 $x1 [expr {$yt - 0.15}] [expr {$xe + 0.2}] [expr {$yt + 0.15}]
    stack $xe $yt 1 4
    reach $::ch $top $xe $yt
    set right [expr {$xe + 0.4}]
    set nets {}
    foreach net $bottoms { if {[lsearch -exact $nets $net] < 0} { lappend nets $net } }
    set k 0
    foreach net $nets {
        set y [expr {$yb - 0.6 + 0.6 * $k}]
        foreach xi $xs bottom $bottoms {
            if {$bottom ne $net} continue
            rect metal1 [expr {$xi - 0.16}] [expr {$y - 0.16}] [expr {$xi + 0.16}] [expr {$y + 0.16}]
            rect via1 [expr {$xi - 0.13}] [expr {$y - 0.13}] [expr {$xi + 0.13}] [expr {$y + 0.13}]
        }
        set xe [free $::ch [expr {$x1 + 0.8}]]
        rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {$xe + 0.13}] [expr {$y + 0.16}]
        stack $xe $y 2 4
        reach $::ch $net $xe $y
        set right [expr {max($right, $xe + 0.4)}]
        incr k
    }
    advance $right
}

# MIM column of ny units at the cursor, exits at the lower ends of its straps; a single
# unit has no straps, so its exits start on the top plate and on the bottom pickup
proc mimcol {top bottom size ny} {
    set hx [expr {($size + 1.86) / 2.0}]
    set pitch [expr {$size + 1.6}]
    set yc [expr {$::y + ($ny * $pitch - 1.2) / 2.0 + ($ny > 1 ? 0.6 : 0)}]
    lassign [place sky130_fd_pr__cap_mim_m3_1 mim[incr ::count] $::x \
        [expr {$yc + ($ny - 1) * $pitch / 2.0 - ($size + 0.4) / 2.0}] \
        w $size l $size nx 1 ny $ny tconnect 1 bconnect 1] ox oy
    set ox [expr {$::x + $hx}]
    set low [expr {$ny > 1 ? $::y : $oy - $size / 2.0 + 0.3}]
    foreach net [list $top $bottom] dx [list -0.73 [expr {$hx - 0.26}]] {
        reach $::ch $net [g [expr {$ox + $dx}]] $low
    }
    set ::x [expr {$::x + 2 * $hx + 1.3}]
}

proc inverter {name a y} {
    mos ${name}n nfet_01v8 0.42 0.15 1 [list $y VSS] [list $a] VSS
    mos ${name}p pfet_01v8 1 0.15 1 [list $y VDD] [list $a] VDD
}

# Bank column of unit w centred on xc, first unit centred on y0. segments: {top bottom
# count} from the bottom up, all on one top net; spare dummy slots follow at the top.
# Each segment's bottom plate leaves on a metal2 lane of its own under the column, the
# top plates on one metal5 line from the topmost unit.
proc bankcol {w xc y0 segments spare} {
    set hx [expr {($w + 1.86) / 2.0}]
    set py [expr {$w + 1.6}]
    set hy [expr {($w + 0.4) / 2.0}]
    set cell $::unit($w)
    set r 0
    set i 0
    foreach segment $segments {
        lassign $segment top bottom count
        set ya [expr {$y0 + $r * $py}]
        set yb [expr {$ya + ($count - 1) * $py}]
        for {set k 0} {$k < $count} {incr k} {
            copy $cell [expr {$xc - $hx}] [expr {$ya + $k * $py - $hy}]
        }
        rect metal4 [expr {$xc + $hx - 0.5}] $ya [expr {$xc + $hx - 0.02}] $yb

        # pickup via down to the lane, staggered exits so that neighbouring pads keep apart
        set xv [expr {$xc + $hx - 0.7}]
        set xl [expr {$xv - 0.7 * $i}]
        set ye [expr {$::lanes - 0.9 * ($i % 2)}]
        rect via2 [expr {$xv - 0.14}] [expr {$ya - 0.14}] [expr {$xv + 0.14}] [expr {$ya + 0.14}]
        rect metal2 [expr {$xv - 0.14}] [expr {$ya - 0.19}] [expr {$xv + 0.14}] [expr {$ya + 0.19}]
        rect metal2 [expr {$xl - 0.1}] [expr {$ya - 0.1}] $xv [expr {$ya + 0.1}]
        rect metal2 [expr {$xl - 0.1}] $ye [expr {$xl + 0.1}] $ya
        stack $xl $ye 2 4
        reach bar $bottom $xl $ye
        incr r $count
        incr i
    }
    set ytop [expr {$y0 + ($r - 1) * $py}]
    rect metal4 [expr {$xc - 0.99}] $y0 [expr {$xc - 0.47}] $ytop
    lappend ::tops [list $top [expr {$xc - 0.73}] $ytop]

    # Shield the column in metal1 on the virtual ground that its switches join, so that
    # the bottom plates of groups that are off load a virtual ground and not the midpoints.
    # Cp shields join below the array, Cn shields above it.
    lassign [dict get {MP {VGP low} OUTP {VGN high} MN {VGN low} OUTN {VGP high}} $top] vg end
    set y1 [expr {$y0 + ($r + $spare - 1) * $py + $hy + 0.6}]
    set y2 [expr {$y0 - $hy - 0.6}]
    if {$end eq "low"} { set y2 [expr {$::shield(low) - 0.5}] } else { set y1 [expr {$::shield(high) + 0.5}] }
    rect metal1 [expr {$xc - $hx + 0.2}] $y2 [expr {$xc + $hx - 0.2}] $y1
    lappend ::comb($vg,$end) [expr {$xc - $hx + 0.2}] [expr {$xc + $hx - 0.2}]

    # spare slots hold dummies tied to the one above
    for {set k 0} {$k < $spare} {incr k} {
        set yd [expr {$y0 + ($r + $k) * $py}]
        copy $cell [expr {$xc - $hx}] [expr {$yd - $hy}]
        dummytie $w $xc $yd
        rect metal4 [expr {$xc - $hx + 0.6}] $yd [expr {$xc - $hx + 1.1}] [expr {$yd + $py}]
    }
}

# Join a dummy's top plate to its bottom plate pickup
proc dummytie {w xc yc} {
    set hx [expr {($w + 1.86) / 2.0}]
    rect metal4 [expr {$xc - $hx + 0.6}] [expr {$yc - 0.25}] [expr {$xc + $hx - 0.02}] [expr {$yc + 0.25}]
}

# Q bank dummy unit centred on (xc, yc), tied in itself
proc qdummy {xc yc} {
    copy $::unit(3.39) [expr {$xc - 2.625}] [expr {$yc - 1.895}]
    dummytie 3.39 $xc $yc
}

# Dummy strip of w by l with its lower left m3 corner at (x, y), tied in itself
proc strip {w l x y} {
    set key $w,$l
    if {![info exists ::strips($key)]} { set ::strips($key) [cellof sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1] }
    copy $::strips($key) $x $y
    set yc [expr {$y + ($l + 0.4) / 2.0}]
    rect metal4 [expr {$x + 0.6}] [expr {$yc - 0.25}] [expr {$x + $w + 1.84}] [expr {$yc + 0.25}]
}

# Bank switch, one low-threshold PMOS of 1 um a unit, hanging from the row top ::ytop
# with its lower left at x; the drain goes up to the bar channel, the gate and the
# source down to the code channel
proc bankswitch {x w nf vg cf gate} {
    lassign [place sky130_fd_pr__pfet_01v8_lvt sw[incr ::count] $x [expr {$::ytop - $w - 1.31}] \
        w $w l 0.35 nf $nf guard 1 topc 0 botc 1 viagt 100] ox oy width height
    set top [expr {$::ytop - 0.475}]
    set bottom [expr {$top - $w}]
    set yg [expr {$bottom - 0.32}]
    set yd [expr {$top - 0.2}]
    set ys [expr {$bottom + 0.2}]
    if {$nf == 1} {
        set xd [expr {$ox + 0.32}]
        set sources [list [expr {$ox - 0.32}]]
        set pads [list $ox]
    } else {
        set xd $ox
        set sources [list [expr {$ox - 0.64}] [expr {$ox + 0.64}]]
        set pads [list [expr {$ox - 0.32}] [expr {$ox + 0.32}]]
    }
    foreach xv [concat [list $xd] $sources] yv [concat [list $yd] [lrepeat [llength $sources] $ys]] {
        stack $xv $yv 1 2
    }
    rect metal2 [expr {$xd - 0.1}] $yd [expr {$xd + 0.1}] [expr {$::ytop + 1.0}]
    stack $xd [expr {$::ytop + 1.0}] 2 4
    reach bar $cf $xd [expr {$::ytop + 1.0}]

    rect metal1 [expr {[lindex $pads 0] - 0.18}] [expr {$yg - 0.13}] [expr {[lindex $pads end] + 0.18}] [expr {$yg + 0.13}]
    stack $ox $yg 1 2
    rect metal2 [expr {$ox - 0.1}] $::ybottom [expr {$ox + 0.1}] $yg
    stack $ox $::ybottom 2 4
    reach code $gate $ox $::ybottom

    set xs [expr {$x}]
    rect metal2 $xs [expr {$ys - 0.16}] [lindex $sources end] [expr {$ys + 0.16}]
    rect metal2 [expr {$xs - 0.1}] $::ybottom [expr {$xs + 0.1}] $ys
    stack $xs $::ybottom 2 4
    reach code $vg $xs $::ybottom
    return [expr {$x + $width}]
}

set count 0
set tops {}

# Amplifier, Rn Rp and limiter in one row above the top channel
channel top 1.0
set ch top
set x 0
set y 0
mos ota_b nfet_01v8 8 2 1 {IB VSS} {IB} VSS
mos ota_t nfet_01v8 136 2 1 {TAIL VSS} {IB} VSS
pair ota_pair 48 0.5 VGP VGN TAIL XP XN VSS
mos ota_7 nfet_01v8 96 2 1 {OAP VSS} {IB} VSS
mos ota_8 nfet_01v8 96 2 1 {OAN VSS} {IB} VSS
mos ota_3 pfet_01v8_lvt 68 0.5 1 {XP SP} {CMC} VDD
mos ota_4 pfet_01v8_lvt 68 0.5 1 {XN SN} {CMC} VDD
resrow ota_rs 58 VDD [concat {*}[lrepeat 17 {SP SN}]]
mos ota_5 pfet_01v8 90 0.25 1 {OAP VDD} {XP} VDD
mos ota_6 pfet_01v8 90 0.25 1 {OAN VDD} {XN} VDD

# common-mode pair as ABBA between dummies
mos ota_9a nfet_01v8_lvt 8 2 2 {S9 S9 CMC} {S9 CMS} VSS
mos ota_10 nfet_01v8_lvt 8 2 2 {S10 CMR S10} {VCM VCM} VSS
mos ota_9b nfet_01v8_lvt 8 2 2 {CMC S9 S9} {CMS S9} VSS
mos ota_t9 nfet_01v8 8 2 1 {S9 VSS} {IB} VSS
mos ota_t10 nfet_01v8 8 2 1 {S10 VSS} {IB} VSS
mos ota_12 pfet_01v8_lvt 8 0.5 1 {CMC S12} {CMC} VDD
mos ota_13 pfet_01v8_lvt 8 0.5 1 {CMR S13} {CMR} VDD
resrow ota_rsd 58 VDD {S12 S13 S13 S12}
mos ota_det pfet_01v8_lvt 1 4 1 {DET VDD} {CMC} VDD
mos ota_ds nfet_01v8 0.42 8 1 {DET VSS} {IB} VSS
mos ota_sp pfet_01v8 1 0.5 1 {KICK VDD} {DET} VDD
mos ota_sn nfet_01v8 0.42 8 1 {KICK VSS} {IB} VSS
mos ota_kp nfet_01v8 0.42 2 1 {XP VSS} {KICK} VSS
mos ota_kn nfet_01v8 0.42 2 1 {XN VSS} {KICK} VSS
res ota_rzp 1p41 4.5 XP ZP
res ota_rzn 1p41 4.5 XN ZN
res ota_rsp 0p35 100 OUTP CMS
res ota_rsn 0p35 100 OUTN CMS
res ota_rdeg 0p35 110 S9 S10
mimcol OAP ZP 30 2
mimcol OAN ZN 30 2
mimcol OUTP CMS 22 1
mimcol OUTN CMS 22 1

# Rn and Rp, six units of one resistor interleaved between two dummies; the P and N
# halves of the cell meet at the middle of this group
foreach {name top bottom} {rdum0 VSS VSS rn1p OUTP RNP rn2n RNN VGP rpp OUTP MP rpn OUTN MN rn2p RNP VGN
    rn1n OUTN RNN rdum1 VSS VSS} {
    if {$name eq "rpn"} { set centre [expr {$x - 1.0}] }
    res $name 0p69 12.36 $top $bottom
}

# Test-mode limiter
mos lim_p pfet_01v8_lvt 60 1 1 {OUTP MN} {LGL} VDD
mos lim_n pfet_01v8_lvt 60 1 1 {OUTN MP} {LGL} VDD
mos lim_r pfet_01v8_lvt 200 1 2 {LCM LGL LCM} {LGL LGL} VDD
res lim_rcp 0p35 220 OUTP LCP
res lim_rcn 0p35 220 OUTN LCN
mos lim_scp pfet_01v8_lvt 1 0.35 1 {LCP LCM} {TESTB} VDD
mos lim_scn pfet_01v8_lvt 1 0.35 1 {LCN LCM} {TESTB} VDD
mos lim_s nfet_01v8 0.42 0.15 1 {LGL LSK} {TEST} VSS
mos lim_k nfet_01v8 0.42 8 1 {LSK VSS} {IB} VSS
mos lim_off pfet_01v8 1 0.15 1 {LGL VDD} {TEST} VDD

# Growth path from each output to its own positive-feedback virtual ground
foreach side {P N} {
    set chain [list OUT$side LG${side}1 LG${side}2 LG${side}3 LG${side}4]
    for {set k 1} {$k <= 4} {incr k} { res lim_g[string tolower $side]$k 0p35 220 [lindex $chain [expr {$k - 1}]] [lindex $chain $k] }
    mos lim_sg[string tolower $side] pfet_01v8_lvt 1 0.35 1 [list LG${side}4 VG$side] {TESTB} VDD
}

inverter tinv TEST TESTB

# Fixed Cn and Cp from large units below the top channel: per half, Cp twice Cn's units
# and interleaved with them, and one smaller Cp unit that sets the damping offset
set fixsize 28.33
set offsize 19.41
set nets {}
foreach e $exits(top) { if {[lsearch -exact $nets [lindex $e 0]] < 0} { lappend nets [lindex $e 0] } }
foreach net {VGP VGN OUTP OUTN MP MN VDD VSS} { if {[lsearch -exact $nets $net] < 0} { lappend nets $net } }
set channelbottom [expr {-3.0 - 1.2 * [llength $nets]}]
set fixpitch [expr {$fixsize + 1.6}]
set yfix [expr {$channelbottom - 3.0 - 2 * $fixpitch}]
set ymp [expr {$yfix - 2.0}]
set yop [expr {$ymp - 3.0}]
set bus(MP) $ymp
set bus(MN) $ymp
set bus(OUTP) $yop
set bus(OUTN) $yop
set fixcn {}
set hx [expr {($fixsize + 1.86) / 2.0}]
set colw [expr {2 * $hx + 1.3}]
set offw [expr {$offsize + 1.86 + 1.3}]
set halfw [expr {12 * $colw + $offw}]
foreach side {P N} {
    if {$side eq "P"} {
        lassign {OUTP VGN MP VGP} cnt cnb cpt cpb
        set order [concat [lrepeat 4 Cp Cn Cp] E]
        set x [expr {$centre - 1.5 - $halfw}]
    } else {
        lassign {OUTN VGP MN VGN} cnt cnb cpt cpb
        set order [concat E [lrepeat 4 Cp Cn Cp]]
        set x [expr {$centre + 1.5}]
    }
    foreach kind $order {
        if {$kind eq "E"} {
            set h [expr {($offsize + 1.86) / 2.0}]
            lassign [place sky130_fd_pr__cap_mim_m3_1 fix[incr count] $x [expr {$yfix + 0.6}] \
                w $offsize l $offsize nx 1 ny 1] ox oy
            set ox [expr {$x + $h}]
            rect metal4 [expr {$ox - 0.99}] [expr {$ymp}] [expr {$ox - 0.47}] [expr {$oy - $offsize / 2.0 + 0.5}]
            exitnear top $cpb [g [expr {$ox + $h - 0.26}]] [expr {$oy + $offsize / 2.0}]
            lappend fixed($cpt) [expr {$ox - 0.73}]
            set x [expr {$x + $offw}]
            continue
        }
        set top [expr {$kind eq "Cn" ? $cnt : $cpt}]
        set bottom [expr {$kind eq "Cn" ? $cnb : $cpb}]
        set yc [expr {$yfix + $fixpitch}]
        place sky130_fd_pr__cap_mim_m3_1 fix[incr count] $x [expr {$yc + $fixpitch / 2.0 - ($fixsize + 0.4) / 2.0}] \
            w $fixsize l $fixsize nx 1 ny 2 tconnect 1 bconnect 1
        set ox [expr {$x + $hx}]
        set xt [g [expr {$ox - 0.73}]]
        exitnear top $bottom [g [expr {$ox + $hx - 0.26}]] [expr {$yfix + 2 * $fixpitch}]
        if {$kind eq "Cp"} {
            rect metal4 [expr {$xt - 0.26}] $ymp [expr {$xt + 0.26}] $yfix
        } else {
            lappend fixcn [list $top $ox [expr {$yc - $fixpitch / 2.0}]]
            set fixcnx($bottom) $ox
        }
        lappend fixed($top) $xt
        set x [expr {$x + $colw}]
        set last($top) $xt
    }
}

# Midpoints and network outputs reach the top channel on the innermost plate straps
foreach net {MP OUTP MN OUTN} { exitnear top $net $last($net) [expr {$yfix + 2 * $fixpitch}] }

# Bank array below the buses: 48 columns a half between dummy columns, 32 rows, a ring of
# dummy strips; Q banks of their own unit outside the ring
set unit(4.46) [cellof sky130_fd_pr__cap_mim_m3_1 w 4.46 l 4.46 nx 1 ny 1]
set unit(3.39) [cellof sky130_fd_pr__cap_mim_m3_1 w 3.39 l 3.39 nx 1 ny 1]
set px 7.52
set py 6.06
set rows 32
set yarr [expr {$yop - 0.8 - 1.5 - 4.86 - 1.2 - 2.43 - ($rows - 1) * $py}]
set xarr [expr {$centre - 48.5 * $px}]
set lanes [expr {$yarr - $py - 2.43 - 1.5}]
set shield(low) [expr {$yarr - $py}]
set shield(high) [expr {$yarr + $rows * $py}]
channel bar 0.7

# Triplets of bits 8 to 5 in ruler order, so that the four bits share one centroid
proc halfcolumns {cnt cnb cpt cpb reverse} {
    set cols {}
    foreach bit {8 7 8 6 8 7 8 5 8 7 8 6 8 7 8} {
        lappend cols [list [list [list $cpt $cpb$bit 32]] 0] [list [list [list $cnt $cnb$bit 32]] 0] \
            [list [list [list $cpt $cpb$bit 32]] 0]
    }
    return [concat $cols [smallcolumns $cnt $cnb $cpt $cpb 1 2 $reverse]]
}

# Small groups stacked in three columns; reverse puts the highest bit at the bottom, whose lane
# lies outermost on the N side
proc smallcolumns {cnt cnb cpt cpb cnspare cpspare reverse} {
    set cn {}
    set cp {}
    for {set k 0} {$k < 4} {incr k} {
        lappend cn [list $cnt $cnb$k [expr {1 << $k}]]
        lappend cp [list $cpt $cpb$k [expr {2 << $k}]]
    }
    lappend cn [list $cnt ${cnb}4 16]
    if {$reverse} {
        set cn [lreverse $cn]
        set cp [lreverse $cp]
    }
    list [list [list [list $cpt ${cpb}4 32]] 0] [list $cn $cnspare] [list $cp $cpspare]
}

foreach side {P N} {
    if {$side eq "P"} {
        set cols [halfcolumns OUTP CFNP MP CFPP 0]
        set qcols [smallcolumns OUTP CQNP MP CQPP 1 2 0]
        set j 1
        set step 1
        set qx [expr {$xarr - 3.16 - 3.0 - 2.625 - 2 * 6.45}]
        set qstep 6.45
    } else {
        set cols [halfcolumns OUTN CFNN MN CFPN 1]
        set qcols [smallcolumns OUTN CQNN MN CQPN 1 2 1]
        set j 96
        set step -1
        set qx [expr {$xarr + 97 * $px + 3.16 + 3.0 + 2.625 + 2 * 6.45}]
        set qstep -6.45
    }
    foreach col $cols {
        bankcol 4.46 [expr {$xarr + $j * $px}] $yarr {*}$col
        incr j $step
    }
    set yq [expr {$yarr + ($rows - 1) * $py + 2.43 - 1.895 - ($rows - 1) * 4.99}]
    set qfirst $qx
    foreach col $qcols {
        bankcol 3.39 $qx $yq {*}$col
        set qx [expr {$qx + $qstep}]
    }

    # Q bank ring: a dummy column outside and a dummy row above and below, joined in metal4
    set qouter [expr {$qfirst - $qstep}]
    set qinner [expr {$qfirst + 2 * $qstep}]
    set ylow [expr {$yq - 4.99}]
    set yhigh [expr {$yq + $rows * 4.99}]
    for {set k -1} {$k <= $rows} {incr k} { qdummy $qouter [expr {$yq + $k * 4.99}] }
    foreach yd [list $ylow $yhigh] {
        foreach xd [list $qfirst [expr {$qfirst + $qstep}] $qinner] { qdummy $xd $yd }
        rect metal4 [expr {min($qouter, $qinner) - 2.025}] [expr {$yd - 0.25}] [expr {max($qouter, $qinner) + 2.605}] [expr {$yd + 0.25}]
    }
    rect metal4 [expr {$qouter + 2.125}] $ylow [expr {$qouter + 2.605}] $yhigh

    # tie it to the main ring's end column, which is on VSS
    set xring [expr {$side eq "P" ? $xarr - 2.31 : $xarr + 97 * $px - 2.31}]
    rect metal4 [expr {min($xring, $qinner)}] [expr {$ylow - 0.25}] [expr {max($xring, $qinner)}] [expr {$ylow + 0.25}]
}

# Dummy ring: strips along the top and bottom rows and down both end columns, tied in metal4
set span [expr {97 * $px + 6.32}]
set n 23
set stripw [expr {floor((($span - ($n - 1) * 1.2) / $n - 1.86) * 100) / 100.0}]
set gapx [expr {($span - $n * ($stripw + 1.86)) / ($n - 1)}]
foreach yrow [list [expr {$yarr - $py}] [expr {$yarr + $rows * $py}]] {
    for {set i 0} {$i < $n} {incr i} {
        strip $stripw 4.46 [expr {$xarr - 3.16 + $i * ($stripw + 1.86 + $gapx)}] [expr {$yrow - 2.43}]
    }
    rect metal4 [expr {$xarr - 2.56}] [expr {$yrow - 0.25}] [expr {$xarr + 97 * $px + 3.14}] [expr {$yrow + 0.25}]
}
set stripl [expr {floor((($rows * $py - 1.2 - 6 * 1.2) / 7 - 0.4) * 100) / 100.0}]
set gapy [expr {($rows * $py - 1.2 - 7 * ($stripl + 0.4)) / 6}]
foreach xcol [list $xarr [expr {$xarr + 97 * $px}]] {
    for {set i 0} {$i < 7} {incr i} {
        strip 4.46 $stripl [expr {$xcol - 3.16}] [expr {$yarr - 2.43 + $i * ($stripl + 0.4 + $gapy)}]
    }
    rect metal4 [expr {$xcol - 2.56}] [expr {$yarr - $py}] [expr {$xcol - 2.06}] [expr {$yarr + $rows * $py}]
}

# Shield combs: the Cp ones to the side verticals, the Cn ones up to a fixed Cn bottom plate
foreach key [array names comb] {
    lassign [split $key ,] vg end
    set x0 [tcl::mathfunc::min {*}$comb($key)]
    set x1 [tcl::mathfunc::max {*}$comb($key)]
    set yb $shield($end)
    rect metal1 $x0 [expr {$yb - 0.5}] $x1 [expr {$yb + 0.5}]
    if {$end eq "high"} {
        set xf [expr {$fixcnx($vg) + $hx - 1.1}]
        set x0 [expr {min($x0, $xf - 0.5)}]
        set x1 [expr {max($x1, $xf + 0.5)}]
        rect metal1 $x0 [expr {$yb - 0.5}] $x1 [expr {$yb + 0.5}]
        rect metal1 [expr {$xf - 0.3}] $yb [expr {$xf + 0.3}] [expr {$yfix + 1.2}]
        stack $xf [expr {$yfix + 1.2}] 1 3
    } else {
        set lowcomb($vg) [list $x0 $x1 $yb]
    }
}

# Top plates up to the buses on metal5
proc via4 {x y} { rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}] }
foreach t $tops {
    lassign $t net xt yt
    via4 $xt $yt
    via4 $xt $bus($net)
    rect metal5 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$xt + 0.8}] [expr {$bus($net) + 0.8}]
    lappend fixed($net) $xt
}

# Fixed Cn plates down to their buses, clear of the midpoint lines that pass between the buses
foreach f $fixcn {
    lassign $f net ox yb
    set xv ""
    for {set k 0} {$k < 260 && $xv eq ""} {incr k} {
        set xtry [g [expr {$ox - 0.73 + ($k % 2 ? 1 : -1) * ($k / 2) * 0.1}]]
        set clear 1
        foreach t $tops { if {abs([lindex $t 1] - $xtry) < 3.3} { set clear 0; break } }
        if {$clear} { set xv $xtry }
    }
    via4 $xv $yb
    via4 $xv $bus($net)
    rect metal5 [expr {$xv - 0.8}] [expr {$bus($net) - 0.8}] [expr {$xv + 0.8}] [expr {$yb + 0.8}]
    lappend fixed($net) $xv
}
foreach net {OUTP MP OUTN MN} {
    rect metal4 [expr {[tcl::mathfunc::min {*}$fixed($net)] - 0.8}] [expr {$bus($net) - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$fixed($net)] + 0.8}] [expr {$bus($net) + 0.8}]
}

# Bank switches in one row below the bar channel, from the middle outwards in bit order, each
# one outward of the lanes of every lower bit. With the bar tracks ordered by bit, no lane or
# drain then crosses another group's track. Switches, and the code inverters that sit in the
# row on the N side, keep 8 um apart, the reach of Magic's coupling.
set barpitch 8.5
set codepitch 8.5
set barlevels 20
set ytop [expr {$lanes - 0.9 - 2.0 - ($barlevels - 1) * $barpitch - 9.0}]
set ybottom [expr {$ytop - 256 - 1.31 - 1.5}]
channel code 0.85
set ch code
set y [expr {$ybottom + 4.0}]
foreach {side dir cn cp vgn vgp} [list P -1 NP PP VGN VGP N 1 NN PN VGP VGN] {
    set plan {}
    for {set k 0} {$k < 9} {incr k} {
        lappend plan [list CF$cn$k $vgn FTB$k [expr {1 << $k}] $k] [list CF$cp$k $vgp FTB$k [expr {2 << $k}] $k]
    }
    for {set k 0} {$k < 5} {incr k} {
        lappend plan [list CQ$cn$k $vgn QT$k [expr {1 << $k}] [expr {10 + $k}]] [list CQ$cp$k $vgp QTB$k [expr {2 << $k}] [expr {10 + $k}]]
    }
    set u 2.0
    foreach p $plan {
        lassign $p cf vg gate units rank
        set nf [expr {$units > 256 ? 2 : 1}]
        set width [expr {$nf == 1 ? 1.78 : 2.42}]

        # outward of every lane of a lower bit
        foreach e $exits(bar) {
            lassign $e net xe
            if {![regexp {^C([FQ])[NP][NP](\d)$} $net -> bank bit]} continue
            if {$dir * ($xe - $centre) < 0} continue
            set r [expr {$bank eq "Q" ? 10 + $bit : $bit}]
            if {$r < $rank && ($bank eq "Q") == ($rank >= 10)} { set u [expr {max($u, $dir * ($xe - $centre) + 3.0)}] }
        }

        # and clear of the lanes at its drain
        while 1 {
            set xs [expr {$dir < 0 ? $centre - $u - $width : $centre + $u}]
            set xd [expr {$xs + $width / 2.0 + ($nf == 1 ? 0.32 : 0)}]
            set clear 1
            foreach e $exits(bar) { if {abs([lindex $e 1] - $xd) < 0.7} { set clear 0; break } }
            if {$clear} break
            set u [g [expr {$u + 0.05}]]
        }
        bankswitch $xs [expr {$units / $nf}] $nf $vg $cf $gate
        lappend switches($side) $xs [expr {$xs + $width}]
        set u [expr {$u + $width + 8.5}]

        # the code inverter of this bit in the gap after its Cp switch
        if {$side eq "N" && [string match CF$cp* $cf] || $side eq "N" && [string match CQ$cp* $cf]} {
            set x [expr {$centre + $u}]
            set k [expr {$rank % 10}]
            if {$rank < 10} { inverter ftinv$k FT$k FTB$k } else { inverter qtinv$k QT$k QTB$k }
            set u [expr {$x - $centre + 8.5}]
        }
    }
}
set switchleft [tcl::mathfunc::min {*}$switches(P)]
set switchright [tcl::mathfunc::max {*}$switches(N) $x]

# The inverters take VDD from the switch rail above them
set kept {}
foreach e $exits(code) {
    lassign $e net xe ye
    if {$net eq "VDD"} {
        rect metal4 [expr {$xe - 0.2}] $ye [expr {$xe + 0.2}] $ytop
        stack $xe $ytop 1 4
    } else {
        lappend kept $e
    }
}
set exits(code) $kept

# Supplies and virtual grounds down both sides
set left [expr {min($switchleft, $xarr - 30, $centre - 1.5 - $halfw) - 6.0}]
set right [expr {max($switchright, $xarr + 97 * $px + 30, $centre + 1.5 + $halfw) + 6.0}]
set ymid [expr {$yarr}]
foreach {net xs} [list VGP $left VDD [expr {$left + 2.0}] VSS [expr {$right - 2.0}] VGN $right] {
    exitnear top $net $xs $ymid
    if {$net ne "VDD"} { exitnear code $net $xs $ymid }
    set vertical($net) $xs
}
rect metal4 [expr {$vertical(VDD) - 0.2}] $ytop [expr {$vertical(VDD) + 0.2}] $ymid
foreach vg {VGP VGN} {
    lassign $lowcomb($vg) x0 x1 yb
    rect metal1 [expr {min($x0, $vertical($vg))}] [expr {$yb - 0.5}] [expr {max($x1, $vertical($vg))}] [expr {$yb + 0.5}]
    stack $vertical($vg) $yb 1 4
}
rect metal1 $vertical(VDD) [expr {$ytop - 0.115}] $switchright [expr {$ytop + 0.115}]
stack $vertical(VDD) $ytop 1 4
rect metal4 [expr {$xarr + 97 * $px}] [expr {$yarr - $py - 0.25}] [expr {$vertical(VSS) + 0.2}] [expr {$yarr - $py + 0.25}]

# Channels
set rowtop [tracks top -3.0 -1 {VDD VSS IB TEST TESTB VCM OAP OAN OUTP MP VGP VGN MN OUTN} \
    {VGP VGN OAP OAN OUTP OUTN TEST VCM IB VDD VSS}]
set order {}
foreach bit {8 7 6 5 4 3 2 1 0} { lappend order CFPP$bit CFPN$bit CFNP$bit CFNN$bit }
foreach bit {4 3 2 1 0} { lappend order CQPP$bit CQPN$bit CQNP$bit CQNN$bit }
set rowbar [tracks bar [expr {$lanes - 2.9}] -1 $order {} 1 $barpitch]
set order {}
for {set k 0} {$k < 9} {incr k} { lappend order FT$k FTB$k }
for {set k 0} {$k < 5} {incr k} { lappend order QT$k QTB$k }
lappend order VGP VGN VSS
set rowcode [tracks code [expr {$ybottom - 9.0}] -1 $order {} 1 $codepitch]

# Ports, labelled on their tracks
set ports {VGP VGN OAP OAN OUTP OUTN FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 QT4 QT3 QT2 QT1 QT0 TEST VCM IB VDD VSS}
foreach net $ports {
    set where [expr {[dict exists $rowtop $net] ? "top" : "code"}]
    set yt [dict get [expr {$where eq "top" ? $rowtop : $rowcode}] $net]
    set xs {}
    foreach e $exits($where) { if {[lindex $e 0] eq $net} { lappend xs [lindex $e 1] } }
    set xl [expr {[tcl::mathfunc::min {*}$xs] + 0.1}]
    box [g $xl]um [g $yt]um [g $xl]um [g $yt]um
    label $net c metal3
    port make
}

# Write the layout
puts "resonator: [llength $exits(top)] + [llength $exits(bar)] + [llength $exits(code)] exits"
gds write build/resonator.gds
quit -noprompt
