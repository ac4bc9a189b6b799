# Resonator layout

# Every connection runs through one channel of horizontal metal3 tracks, one track a net.
# Devices and MIM columns sit in one row below it, and each terminal reaches its track on
# its own vertical metal4 line, so two exits never share an x.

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

# Place a kit cell with its FIXED_BBOX lower left at (x, y) and return its origin
proc place {device name x y args} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    list [expr {$x - [lindex $fixed 0]}] [expr {$y - [lindex $fixed 1]}] \
        [expr {[lindex $fixed 2] - [lindex $fixed 0]}] [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
}

# Exit bookkeeping
set used {}
set exits {}
set nets {}

proc free {x} {
    for {set step 0} {$step < 4000} {incr step} {
        set clear 1
        foreach u $::used {
            if {abs($u - $x) < 1.0} { set clear 0; break }
        }
        if {$clear} { lappend ::used $x; return $x }
        set x [g [expr {$x + 0.05}]]
    }
    error "no free exit near $x"
}

proc track {net} {
    if {[lsearch -exact $::nets $net] < 0} { lappend ::nets $net }
}

# Record an exit that leaves metal4 at (x, y) for its track
proc reach {net x y} {
    track $net
    lappend ::exits [list $net $x $y]
}

# Everything is placed left to right from one cursor
set x 0
set gap 2.0
proc advance {right} { set ::x [expr {$right + $::gap}] }

# MOSFET with its own guard ring. strips: nf+1 nets left to right; gates: nf nets, the one
# named bottom goes to the lower gate pads.
proc mos {name device w l nf strips gates body {bottom ""}} {
    set x $::x
    puts "device $name $device at [format %.2f $x]"
    set pmos [string match *pfet* $device]
    set narrow [expr {$w < 1.4}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set args [list w $w l $l nf $nf guard 1 viagt 100 topc 1 botc [expr {$alternate || $bottom ne ""}]]
    lassign [place sky130_fd_pr__$device $name $x 0 {*}$args] ox oy width height
    set right [expr {$x + $width}]
    set ring [expr {$oy + $height / 2.0}]
    set gy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]

    # Without bottom gate contacts the cell is centred above the diffusion, so work from the ring.
    set oy [expr {$ring - $w / 2.0 - ($pmos ? 0.83 : 0.785)}]
    set half [expr {max($l, $nf > 1 ? 0.185 : 0) / 2.0}]
    set pitch [expr {2 * ceil($half / 0.005 - 1e-6) * 0.005 + 0.29}]
    set column {}
    for {set j 0} {$j <= $nf} {incr j} { lappend column [expr {$ox + ($j - $nf / 2.0) * $pitch}] }

    # body tie from the top side of the ring
    set xb [free [expr {$x + 0.3}]]
    rect metal1 [expr {$x + 0.2}] [expr {$ring - 0.115}] [expr {$xb + 0.2}] [expr {$ring + 0.115}]
    stack $xb $ring 1 4
    reach $body $xb $ring
    set right [expr {max($right, $xb + 0.3)}]

    if {$narrow} {
        # drain column down and out under the ring, source and gate out to the right in metal2
        lassign $column xd xs
        set low [expr {$ring - $height - 0.6}]
        rect metal1 [expr {$xd - 0.115}] [expr {$low - 0.15}] [expr {$xd + 0.115}] [expr {$oy}]
        set xe [free [expr {$xd + 0.5}]]
        rect metal1 [expr {$xd - 0.115}] [expr {$low - 0.15}] [expr {$xe + 0.2}] [expr {$low + 0.15}]
        stack $xe $low 1 4
        reach [lindex $strips 0] $xe $low
        set ys [expr {$oy + $w / 2.0 - 0.26}]
        stack $xs $ys 1 2
        set xe2 [free [expr {$xs + 0.6}]]
        rect metal2 $xs [expr {$ys - 0.16}] $xe2 [expr {$ys + 0.16}]
        stack $xe2 $ys 2 4
        reach [lindex $strips 1] $xe2 $ys
        rect metal1 [expr {$ox - 0.18}] [expr {$oy + $gy - 0.13}] [expr {$ox + 0.18}] [expr {$oy + $gy + 0.13}]
        stack $ox [expr {$oy + $gy}] 1 2
        set xe3 [free [expr {$xe2 + 0.5}]]
        rect metal2 $ox [expr {$oy + $gy - 0.16}] $xe3 [expr {$oy + $gy + 0.16}]
        stack $xe3 [expr {$oy + $gy}] 2 4
        reach [lindex $gates 0] $xe3 [expr {$oy + $gy}]
        advance [expr {max($right, $xe, $xe2, $xe3) + 0.4}]
        return
    }

    # source and drain straps over the body
    set order {}
    foreach net $strips { if {[lsearch -exact $order $net] < 0} { lappend order $net } }
    set k 0
    foreach net $order {
        set y [expr {$oy + $w / 2.0 - 0.25 - 0.6 * $k}]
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
        set xe [free $x0]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $xe)}]
        rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
        stack $xe $y 2 4
        reach $net $xe $y
        set right [expr {max($right, $x1 + 0.4)}]
        incr k
    }

    # gate straps, top and bottom pads; an end finger's gate may join its outer strip in metal1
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
            set side [expr {$net eq $bottom ? -1 : 1}]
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
            if {$side == [expr {[dict exists $spans 1] ? 1 : -1}]} {
                set xe [free [tcl::mathfunc::min {*}$xs]]
                set x1 [expr {max($x1, $xe)}]
                stack $xe $y 2 4
                reach $net $xe $y
                set right [expr {max($right, $x1 + 0.4)}]
            }
            rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
        }
        if {$link} {
            rect metal2 [expr {$xl - 0.13}] [expr {$oy - $gy - 0.16}] [expr {$xl + 0.13}] [expr {$oy + $gy + 0.16}]
        }
    }
    advance $right
}

# High-resistance poly unit, ends out to the right in metal1
proc res {name model l top bottom} {
    set x $::x
    puts "device $name res_high_po_$model at [format %.2f $x]"
    set w [dict get {0p35 0.35 0p69 0.69 1p41 1.41} $model]
    box [g $x]um 0um [g $x]um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$model $name l $l nx 1 guard 0 vias 1
    set ox [expr {$x + $w / 2.0}]
    set oy [expr {$l / 2.0 + 2.08}]
    set right [expr {$x + $w}]
    foreach net [list $top $bottom] sign {1 -1} {
        set y [expr {$oy + $sign * ($l / 2.0 + 1.0)}]
        set xe [free [expr {$ox + 0.8}]]
        rect metal1 $ox [expr {$y - 0.15}] [expr {$xe + 0.2}] [expr {$y + 0.15}]
        stack $xe $y 1 4
        reach $net $xe $y
        set right [expr {max($right, $xe + 0.4)}]
    }
    advance $right
}

# MIM column of ny units; its exits start on the strap ends, or for a single unit, which has
# no straps, on the top plate and on the bottom pickup
proc column {top bottom size ny} {
    set half [expr {($size + 1.86) / 2.0}]
    set pitch [expr {$size + 1.6}]
    set xc [expr {$::x + $half}]
    set yc [expr {$ny * $pitch / 2.0}]
    puts "column $top $bottom $ny x $size at [format %.2f $::x]"
    lassign [place sky130_fd_pr__cap_mim_m3_1 cap[llength $::used] [expr {$xc - $half}] \
        [expr {$yc + ($ny - 1) * $pitch / 2.0 - ($size + 0.4) / 2.0}] \
        w $size l $size nx 1 ny $ny tconnect 1 bconnect 1] ox oy
    foreach net [list $top $bottom] dx [list [expr {-$half + 0.2 + $size / 2.0}] [expr {$half - 0.26}]] {
        set xs [g [expr {$ox + $dx}]]
        foreach u $::used { if {abs($u - $xs) < 1.0} { error "column exit at $xs blocked" } }
        lappend ::used $xs
        reach $net $xs [expr {$oy + ($ny > 1 ? $yc - 0.2 : $size / 2.0 - 0.3)}]
    }
    set ::x [expr {$::x + 2 * $half + 1.3}]
}

proc chunks {units} {
    set sizes [lrepeat [expr {$units / 60}] 60]
    if {$units % 60} { lappend sizes [expr {$units % 60}] }
    return $sizes
}

# Bank switch, one PMOS of 1 um a unit in fingers of at most 32 um
proc pswitch {name a b gate units} {
    set fingers [expr {($units + 31) / 32}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} { lappend strips [expr {$j % 2 ? $b : $a}] }
    mos $name pfet_01v8_lvt [expr {$units / $fingers}] 0.35 $fingers $strips [lrepeat $fingers $gate] VDD
}

proc inverter {name a y} {
    mos ${name}n nfet_01v8 0.42 0.15 1 [list $y VSS] [list $a] VSS
    mos ${name}p pfet_01v8 1 0.15 1 [list $y VDD] [list $a] VDD
}

# OTA, with the input pair and the output sinks interleaved ABBA on shared sources
mos ota_b nfet_01v8 8 2 1 {IB VSS} {IB} VSS
mos ota_t nfet_01v8 8 2 17 [lrepeat 9 TAIL VSS] [lrepeat 17 IB] VSS
mos ota_pair nfet_01v8_lvt 16 0.5 50 \
    {TAIL TAIL XP TAIL XN TAIL XN TAIL XP TAIL XP TAIL XN TAIL XN TAIL XP TAIL XP TAIL XN TAIL XN \
    TAIL XP TAIL XP TAIL XN TAIL XN TAIL XP TAIL XP TAIL XN TAIL XN TAIL XP TAIL XP TAIL XN TAIL \
    XN TAIL XP TAIL TAIL} \
    {TAIL VGP VGP VGN VGN VGN VGN VGP VGP VGP VGP VGN VGN VGN VGN VGP VGP VGP VGP VGN VGN VGN VGN \
    VGP VGP VGP VGP VGN VGN VGN VGN VGP VGP VGP VGP VGN VGN VGN VGN VGP VGP VGP VGP VGN VGN VGN \
    VGN VGP VGP TAIL} VSS VGN
mos ota_3 pfet_01v8_lvt 4 0.5 17 [lrepeat 9 XP SP] [lrepeat 17 CMC] VDD
mos ota_4 pfet_01v8_lvt 4 0.5 17 [lrepeat 9 XN SN] [lrepeat 17 CMC] VDD
for {set i 0} {$i < 17} {incr i} {
    res ota_rsp3_$i 0p35 58 VDD SP
    res ota_rsn4_$i 0p35 58 VDD SN
}
mos ota_5 pfet_01v8 5 0.25 18 [concat [lrepeat 9 OUTP VDD] OUTP] [lrepeat 18 XP] VDD
mos ota_6 pfet_01v8 5 0.25 18 [concat [lrepeat 9 OUTN VDD] OUTN] [lrepeat 18 XN] VDD
mos ota_78 nfet_01v8 8 2 24 [lrange [lrepeat 7 OUTP VSS OUTN VSS] 0 24] [lrepeat 24 IB] VSS
mos ota_9 nfet_01v8_lvt 16 2 1 {CMC S9} {CMS} VSS
mos ota_10 nfet_01v8_lvt 16 2 1 {CMR S10} {VCM} VSS
mos ota_t9 nfet_01v8 8 2 1 {S9 VSS} {IB} VSS
mos ota_t10 nfet_01v8 8 2 1 {S10 VSS} {IB} VSS
mos ota_12 pfet_01v8_lvt 4 0.5 2 {S12 CMC S12} {CMC CMC} VDD
mos ota_13 pfet_01v8_lvt 4 0.5 2 {S13 CMR S13} {CMR CMR} VDD
for {set i 0} {$i < 2} {incr i} {
    res ota_rs12_$i 0p35 58 VDD S12
    res ota_rs13_$i 0p35 58 VDD S13
}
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
column OUTP ZP 30 2
column OUTN ZN 30 2
column OUTP CMS 22 1
column OUTN CMS 22 1

# Rn and Rp, six units of one resistor interleaved between two dummies
foreach {name top bottom} {rdum0 VSS VSS rn1p OUTP RNP rn2n RNN VGP rpp OUTP MP rpn OUTN MN rn2p RNP VGN
    rn1n OUTN RNN rdum1 VSS VSS} {
    res $name 0p69 12.36 $top $bottom
}

# Fixed capacitors, each Cn column between two Cp columns of the other side, so a midpoint's
# top plates face bottom plates on their own virtual ground
set cn [chunks 343]
set cp [chunks 704]
for {set i 0} {$i < [llength $cn]} {incr i} {
    foreach top {OUTN OUTP} ptop {MP MN} vn {VGP VGN} vp {VGP VGN} {
        column $ptop $vp 4.46 [lindex $cp [expr {2 * $i}]]
        column $top $vn 4.46 [lindex $cn $i]
        if {2 * $i + 1 < [llength $cp]} { column $ptop $vp 4.46 [lindex $cp [expr {2 * $i + 1}]] }
    }
}

# Frequency bank, every bit from the one 4.46 um unit, each group beside its switch. The
# Cp groups come first, so the midpoints' tracks stay short.
foreach groups {{fpp fpn} {fnp fnn}} {
    for {set k 0} {$k < 9} {incr k} {
        foreach group $groups {
            lassign [dict get {fnp {OUTP VGN 1} fnn {OUTN VGP 1} fpp {MP VGP 2} fpn {MN VGN 2}} $group] top vg scale
            set node [string toupper C$group$k]
            pswitch s$group$k $node $vg FTB$k [expr {$scale << $k}]
            foreach ny [chunks [expr {$scale << $k}]] { column $top $node 4.46 $ny }
        }
    }
}

# Q bank from its own 3.39 um unit; the Cn half switches on the inverted code
foreach groups {{qpp qpn} {qnp qnn}} {
    for {set k 0} {$k < 5} {incr k} {
        foreach group $groups {
            lassign [dict get {qnp {OUTP VGN 1 QT} qnn {OUTN VGP 1 QT} qpp {MP VGP 2 QTB}
                qpn {MN VGN 2 QTB}} $group] top vg scale gate
            set node [string toupper C$group$k]
            pswitch s$group$k $node $vg $gate$k [expr {$scale << $k}]
            foreach ny [chunks [expr {$scale << $k}]] { column $top $node 3.39 $ny }
        }
    }
}

# Code inverters
for {set k 0} {$k < 9} {incr k} { inverter ftinv$k FT$k FTB$k }
for {set k 0} {$k < 5} {incr k} { inverter qtinv$k QT$k QTB$k }

# Test-mode limiter
inverter tinv TEST TESTB
mos lim_p pfet_01v8_lvt 10 1 6 [concat [lrepeat 3 OUTP MN] OUTP] [lrepeat 6 LGL] VDD
mos lim_n pfet_01v8_lvt 10 1 6 [concat [lrepeat 3 OUTN MP] OUTN] [lrepeat 6 LGL] VDD
mos lim_r pfet_01v8_lvt 10 1 40 [concat [lrepeat 20 LGL LCM] LGL] [lrepeat 40 LGL] VDD
res lim_rcp 0p35 220 OUTP LCP
res lim_rcn 0p35 220 OUTN LCN
mos lim_scp pfet_01v8_lvt 1 0.35 1 {LCP LCM} {TESTB} VDD
mos lim_scn pfet_01v8_lvt 1 0.35 1 {LCN LCM} {TESTB} VDD
mos lim_s nfet_01v8 0.42 0.15 1 {LGL LSK} {TEST} VSS
mos lim_k nfet_01v8 0.42 8 1 {LSK VSS} {IB} VSS
mos lim_off pfet_01v8 1 0.15 1 {LGL VDD} {TEST} VDD
set right $x

# Channel of metal3 tracks above everything
set top 0
foreach e $exits { set top [expr {max($top, [lindex $e 2])}] }
set base [g [expr {$top + 3.0}]]

# Each Rp-Cp midpoint's track lies between its own virtual ground and a static code line,
# because capacitance from a midpoint to anything else costs Q.
set order {VGP MP FT8 MN VGN}
foreach net $nets { if {[lsearch -exact $order $net] < 0} { lappend order $net } }
set nets $order
set row [dict create]
set i 0
foreach net $nets { dict set row $net [expr {$base + 1.2 * $i}]; incr i }

# Exits up to their tracks
set span [dict create]
foreach e $exits {
    lassign $e net xe ye
    set yt [dict get $row $net]
    rect metal4 [expr {$xe - 0.2}] $ye [expr {$xe + 0.2}] [expr {$yt + 0.25}]
    stack $xe $yt 3 4
    dict lappend span $net $xe
}

# Tracks, each port's reaching out to a label at the left end
set ports {VGP VGN OUTP OUTN FT8 FT7 FT6 FT5 FT4 FT3 FT2 FT1 FT0 QT4 QT3 QT2 QT1 QT0 TEST VCM IB VDD VSS}
foreach net $nets {
    set yt [dict get $row $net]
    set xs [dict get $span $net]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[lsearch -exact $ports $net] >= 0} { set x0 -3.0 }
    rect metal3 [expr {$x0 - 0.25}] [expr {$yt - 0.2}] [expr {$x1 + 0.25}] [expr {$yt + 0.2}]
}
foreach net $ports {
    set yt [dict get $row $net]
    box [g -2.8]um [g $yt]um [g -2.8]um [g $yt]um
    label $net c metal3
    port make
}

# Write the layout
puts "resonator: [llength $exits] exits, [llength $nets] tracks, [format %.1f $right] x [format %.1f [expr {$base + 1.2 * [llength $nets]}]] um"
gds write build/resonator.gds
quit -noprompt
