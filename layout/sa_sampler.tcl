# sa_sampler: the layout of the StrongARM sampler (rx/sa_sampler.sp), drawn by Magic from this script.
#
#   make layout   (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#                  layout/sa_sampler.tcl) writes build/gds/sa_sampler.gds, a build product never committed;
#   signoff extracts it, checks DRC (the kit's KLayout deck and Magic's full rules) and LVS against
#   rx/sa_sampler.sp, and simulates the extraction (capacitance) in every bench that holds the sampler.
#
# In Magic's own commands: every transistor comes from the kit's generator (magic::gencell
# sky130::sky130_fd_pr__*, one finger each, no guard ring); wires, vias and taps are painted by coordinates
# (um) below. One cell, sa_sampler.
#
# Floorplan (bottom up; mirror-symmetric about the cell's vertical centre line, the P half of the circuit left
# and its N twin right):
#   - the gate bars (met1) CLK, then INP and INN between two VSS shields; the input row: the tail's two fingers (XMT a, b) outside, the input
#     pair's four fingers ABBA (XM1a XM2a | XM2b XM1b), gate contacts below;
#   - the tail bar (met1); the xp and xn tracks (met3); the VSS rail (met1) over a ptap strip;
#   - one row of columns, each an nfet under a pfet (nfet gate contact on top, pfet's below, one met1 gate strip
#     between them; a met2 drain line joins their strips on one side, the other side's strips go straight to
#     the rails). Left to right in the left half: the NAND's holder (XLQNH/XLQPH, gate QB) and pull-up column
#     (XLQNS/XLQPS, gate SN), the second and the first inverter, the precharge pfets XMR3 and XMR1 (no nfet),
#     then the latch columns A (XM3a/XM5a, gate AP) and B (XM4a/XM6a, gate AN); the right half mirrors it,
#     its latch columns B (XM4b/XM6b) and A (XM3b/XM5b), so that both cross-coupled pairs are ABBA;
#   - the pfets in one n-well under the VDD rail (met1) over an ntap strip.
# The input pair's drains sit under the latch columns' sources (xp under A, xn under B), joined by met2 lines.
# Between the rows of devices, short met2/met1 jogs take each drain line to the next column's gate (an
# inverter to the next stage, A's AN to B's gate and B's AP to A's gate). What crosses the centre line runs
# on met3 tracks (AN, AP, Q, QB and CLK over the pfets, XP and XN under the nfet row), reached by met2
# risers; each pair of twin tracks changes places at the centre line (a met4 bridge), so that a net's
# risers are its twin's mirror image. Ports: INP, INN on their bars (met1), CLK on met3 at the bottom left
# (CLK's track runs down both edges to its bar), Q and QB on their tracks (met3), VDD and VSS on the rails.
# Sizes: the schematic's (rx/sa_sampler.sp), whose comment gives the reasons.
# =====================================================================================================
proc q {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
# A kit device from its generator, lower-left corner of its bounding box at (x, y); returns the box.
proc dev {name type x y args} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    return [lmap v [box values] {expr {round($v * [cif scale out] * 1000.0) / 1000.0}}]
}
proc pin {name layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
    label $name c $layer
    port make
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mcon {x y} { sq li $x $y 0.13; sq m1 $x $y 0.16; sq mcon $x $y 0.085 }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }
# via2 with its met2 pad cut back to the contact on one side (d = -1: the left, +1: the right), for two
# met2 lines 0.44 um apart
proc v2s {x y d} {
    set a [expr {$d < 0 ? $x - 0.14 : $x - 0.2}]; set b [expr {$d < 0 ? $x + 0.2 : $x + 0.14}]
    rect m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]; sq m3 $x $y 0.25; sq via2 $x $y 0.14
}
# a tap strip (diffusion, contact, li, mcon) along a track centred on yc, from x0 to x1
proc tap {diff cont x0 x1 yc} {
    rect $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    rect $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.02}] [expr {$yc - 0.085}] [expr {$x1 - 0.02}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
}

# ---- sizes (um): W of the whole device (a paired device is drawn as two fingers of W/2) and L
array set S {
    MT {14 0.15}  M1 {8 0.3}  M3 {8 0.15}  M5 {3 0.15}  MR1 {2 0.15}  MR3 {1 0.15}
    IAP {3.5 0.15} IAN {3 0.15} I2AP {0.7 0.15} I2AN {4.5 0.15}
    LPS {10 0.15} LPH {0.6 0.15} LNH {4 0.15} LNS {4 0.15}
}
proc w {k {f 1}} { expr {[lindex $::S($k) 0] / double($f)} }
proc l {k} { lindex $::S($k) 1 }
set twin [dict create an ap xp xn s r sn rn Q QB mq mb INP INN]
foreach {a b} [dict get $twin] { dict set twin $b $a }
proc tw {n} { expr {[dict exists $::twin $n] ? [dict get $::twin $n] : $n} }

# ---- columns of the left half, from the cell's edge to the centre line: {nfet pfet gate side} where a
# device is {name W L left-net right-net} or {} and side is the strip (L or R) that the column's drain line
# joins (- for none). The right half is their mirror image, its nets the twins' (but in the latch columns
# and the input pair, which are common-centroid: the same devices on both sides).
set cols [list \
    [list [list XLQNH [w LNH] [l LNH] Q mq] [list XLQPH [w LPH] [l LPH] Q VDD] QB L] \
    [list [list XLQNS [w LNS] [l LNS] mq VSS] [list XLQPS [w LPS] [l LPS] Q VDD] sn -] \
    [list [list XI2AN [w I2AN] [l I2AN] sn VSS] [list XI2AP [w I2AP] [l I2AP] sn VDD] s L] \
    [list [list XIAN [w IAN] [l IAN] s VSS] [list XIAP [w IAP] [l IAP] s VDD] an L] \
    [list {} [list XMR3 [w MR3] [l MR3] VDD xp] CLK -] \
    [list {} [list XMR1 [w MR1] [l MR1] VDD an] CLK -] \
    [list [list XM3a [w M3 2] [l M3] xp an] [list XM5a [w M5 2] [l M5] VDD an] ap R] \
    [list [list XM4a [w M3 2] [l M3] ap xn] [list XM6a [w M5 2] [l M5] ap VDD] an L]]
set P 1.44        ;# column pitch
set gapc 2.4      ;# the two inner columns' distance across the centre line
set ncol [llength $cols]

proc draw {} {
    global P gapc ncol cols
    cellname rename (UNNAMED) sa_sampler
    load sa_sampler
    # ---- x: column centres, left half then its mirror
    set x0 2.0
    set xc [expr {$x0 + ($ncol - 1) * $P + $gapc / 2.0}]
    set W [expr {2 * $xc}]
    set X {}
    for {set k 0} {$k < $ncol} {incr k} { lappend X [expr {$x0 + $k * $P}] }
    # ---- y, bottom up
    # gate bars under the input row (m1): INP and INN between two VSS shields, so that each has one shield
    # and its twin beside it (CLK's bar below the lower shield)
    set yb(CLK) 0.5; set ysh1 1.1; set yb(INP) 1.7; set yb(INN) 2.3; set ysh2 2.9
    set yr1 4.4                                            ;# input row: diffusion bottom
    set yt [expr {$yr1 + [w MT 2] + 0.6}]                  ;# tail bar (m1)
    set ym(xp) [expr {$yt + 0.9}]; set ym(xn) [expr {$yt + 1.8}]   ;# xp, xn tracks (m3)
    set yv [expr {$yt + 2.7}]                              ;# VSS rail (m1, 0.6) with its ptap
    set wn 0
    foreach c $cols { if {[lindex $c 0] ne {}} { set wn [expr {max($wn, [lindex $c 0 1])}] } }
    set ynt [expr {$yv + 0.3 + 0.45 + $wn}]                ;# nfet row: diffusion top (the tallest nfet)
    set yg1 [expr {$ynt + 1.5}]; set yg2 [expr {$ynt + 0.9}]   ;# gap levels
    set ypb [expr {$ynt + 2.0}]                            ;# pfet row: diffusion bottom
    set yd [expr {$ypb + [w LPS] + 0.75}]                  ;# VDD rail (m1, 0.6) with its ntap
    set k 0
    # the upper tracks (m3): the twins apart, each beside a net that holds still while it moves
    foreach n {an ap Q QB CLK} { set ym($n) [expr {$ypb + 1.6 + 1.5 * $k}]; incr k }
    # a twin pair's tracks change places at the centre line (the P net low on the left, high on the right),
    # so that each net's risers are the mirror image of its twin's
    array set ::ym [array get ym]; set ::xc $xc
    set H [expr {max($ym(CLK), $yd) + 0.8}]
    set ::W $W; set ::H $H
    # rails and taps
    rect m1 0.3 [expr {$yv - 0.3}] [expr {$W - 0.3}] [expr {$yv + 0.3}]
    tap psd psc 1.0 [expr {$W - 1.0}] $yv
    rect m1 0.3 [expr {$yd - 0.3}] [expr {$W - 0.3}] [expr {$yd + 0.3}]
    tap nsd nsc 1.0 [expr {$W - 1.0}] $yd
    rect nwell 0.6 [expr {$ypb - 0.5}] [expr {$W - 0.6}] [expr {$yd + 0.55}]
    # points on the m3 tracks, per net: x of each via stack
    set st [dict create]
    # ---- the two rows of columns (nfet under pfet), both halves
    foreach half {0 1} {
        for {set k 0} {$k < $ncol} {incr k} {
            lassign [lindex $cols $k] nd pd g side
            set xo [lindex $X $k]
            set latch [expr {$k >= $ncol - 2}]
            if {$half} {
                set xo [expr {2 * $xc - $xo}]
                set side [expr {$side eq "L" ? "R" : ($side eq "R" ? "L" : "-")}]
                foreach v {nd pd} {
                    if {[set $v] ne {}} {
                        lassign [set $v] n wd ln a b
                        if {$latch} { set n [string map {a b} $n]; set $v [list $n $wd $ln $b $a] } \
                        else { set $v [list [mirname $n] $wd $ln [tw $b] [tw $a]] }
                    }
                }
                if {!$latch} { set g [tw $g] }
            }
            set yn0 {}; set yp0 {}
            if {$nd ne {}} {
                lassign $nd n wd ln a b
                set bw [expr {$ln + 0.58}]
                set yb0 [expr {$ynt - $wd}]
                dev $n nfet_01v8 [expr {$xo - $bw / 2.0}] [expr {$yb0 - 0.13}] w $wd l $ln nf 1 m 1 guard 0 topc 1 botc 0
                set dx [expr {$ln / 2.0 + 0.145}]
                set yn0 [expr {$ynt - $wd / 2.0}]
                foreach {sd net} [list L $a R $b] {
                    set xs [expr {$sd eq "L" ? $xo - $dx : $xo + $dx}]
                    if {$net eq "VSS"} { rect m1 [expr {$xs - 0.115}] $yv [expr {$xs + 0.115}] [expr {$yb0 + 0.1}] }
                    dict set term n$sd [list $xs $net]
                }
            }
            if {$pd ne {}} {
                lassign $pd n wd ln a b
                set bw [expr {$ln + 0.94}]
                dev $n pfet_01v8 [expr {$xo - $bw / 2.0}] [expr {$ypb - 0.5}] w $wd l $ln nf 1 m 1 guard 0 topc 0 botc 1
                set dx [expr {$ln / 2.0 + 0.145}]
                set yp0 [expr {$ypb + $wd / 2.0}]
                foreach {sd net} [list L $a R $b] {
                    set xs [expr {$sd eq "L" ? $xo - $dx : $xo + $dx}]
                    if {$net eq "VDD"} { rect m1 [expr {$xs - 0.115}] [expr {$ypb + $wd - 0.1}] [expr {$xs + 0.115}] $yd }
                    dict set term p$sd [list $xs $net]
                }
            }
            set ::col($half,$k) [list $xo $g $side [expr {$nd ne {} ? [lindex $nd 3] : ""}] [expr {$nd ne {} ? [lindex $nd 4] : ""}] \
                [expr {$pd ne {} ? [lindex $pd 3] : ""}] [expr {$pd ne {} ? [lindex $pd 4] : ""}] $yn0 $yp0]
            # gate strip from the nfet's contact to the pfet's (or the pfet's pad alone)
            if {$nd ne {} && $pd ne {}} {
                rect m1 [expr {$xo - 0.145}] [expr {$ynt + 0.16}] [expr {$xo + 0.145}] [expr {$ypb - 0.205}]
            }
            # the drain line (m2) joining the two devices' strips on its side
            if {$side ne "-"} {
                set xs [expr {$side eq "L" ? $xo - 0.22 : $xo + 0.22}]
                v1 $xs $yn0; v1 $xs $yp0
                rect m2 [expr {$xs - 0.13}] $yn0 [expr {$xs + 0.13}] $yp0
            }
        }
    }
    # ---- connections, per half (the right half mirrored: s = -1)
    foreach half {0 1} {
        set s [expr {$half ? -1 : 1}]
        foreach v {xA xB xC xD xE xF a1 b1} k {0 1 2 3 4 5 6 7} { set $v [lindex $::col($half,$k) 0] }
        set t [expr {$half ? "tw" : "list"}]
        # jogs in the gap: a column's drain line to the next column's gate (outwards), m2 then m1
        foreach {from to} [list $xD $xC $xC $xB] {
            set xs [expr {$from - $s * 0.22}]; set xj [expr {$from - $s * 0.6}]
            rect m2 [expr {min($xs, $xj) - 0.16}] [expr {$yg1 - 0.16}] [expr {max($xs, $xj) + 0.16}] [expr {$yg1 + 0.16}]
            v1 $xj $yg1
            rect m1 [expr {min($xj, $to) - 0.13}] [expr {$yg1 - 0.13}] [expr {max($xj, $to) + 0.13}] [expr {$yg1 + 0.13}]
        }
        # mq: the two NAND nfets' inner strips
        set ym0 [expr {$ynt - [w LNH] / 2.0}]
        rect m1 [expr {min($xA + $s * 0.22, $xB - $s * 0.22) - 0.115}] [expr {$ym0 - 0.115}] \
            [expr {max($xA + $s * 0.22, $xB - $s * 0.22) + 0.115}] [expr {$ym0 + 0.115}]
        # the latch: A's drain line (an) to B's gate at yg1; B's drain line (ap) to A's gate at yg2
        set xs [expr {$a1 + $s * 0.22}]; set xj [expr {$a1 + $s * 0.6}]
        rect m2 [expr {min($xs, $xj) - 0.16}] [expr {$yg1 - 0.16}] [expr {max($xs, $xj) + 0.16}] [expr {$yg1 + 0.16}]
        v1 $xj $yg1
        rect m1 [expr {min($xj, $b1) - 0.13}] [expr {$yg1 - 0.13}] [expr {max($xj, $b1) + 0.13}] [expr {$yg1 + 0.13}]
        set xs [expr {$b1 - $s * 0.22}]; set xj [expr {$b1 - $s * 0.6}]
        rect m2 [expr {min($xs, $xj) - 0.16}] [expr {$yg2 - 0.16}] [expr {max($xs, $xj) + 0.16}] [expr {$yg2 + 0.16}]
        v1 $xj $yg2
        rect m1 [expr {min($xj, $a1) - 0.13}] [expr {$yg2 - 0.13}] [expr {max($xj, $a1) + 0.13}] [expr {$yg2 + 0.13}]
        # risers to the upper tracks (m2 up from a point, via2 on the track)
        set up {}
        lappend up [list [expr {$xA - $s * 0.22}] [lindex $::col($half,0) 8] [expr {$half ? "QB" : "Q"}] $s]   ;# NAND output line
        lappend up [list [expr {$xA + $s * 0.22}] $yg1 [expr {$half ? "Q" : "QB"}] [expr {-$s}]]            ;# NAND holder's gate
        lappend up [list [expr {$xB - $s * 0.22}] [expr {$ypb + 0.6}] [expr {$half ? "QB" : "Q"}]]   ;# NAND pull-up's drain
        lappend up [list [expr {$xD + $s * 0.22}] $yg2 [expr {$half ? "ap" : "an"}] [expr {-$s}]]                      ;# first inverter's gate
        lappend up [list [expr {$xE - $s * 0.22}] [expr {$ypb - 0.32}] CLK]                               ;# precharge gates
        lappend up [list [expr {$xF - $s * 0.22}] [expr {$ypb - 0.32}] CLK $s]
        lappend up [list [expr {$xF + $s * 0.22}] [lindex $::col($half,5) 8] [expr {$half ? "ap" : "an"}] [expr {-$s}]] ;# XMR1/2 drain
        lappend up [list [expr {$a1 + $s * 0.22}] [lindex $::col($half,6) 8] an]                         ;# latch A's line
        lappend up [list [expr {$b1 - $s * 0.22}] [lindex $::col($half,7) 8] ap]                         ;# latch B's line
        foreach u $up {
            lassign $u x y0 net cut
            if {$y0 < $ypb} { v1 $x $y0 }
            set yy [ty $net $x]
            rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $yy
            if {$cut eq ""} { v2 $x $yy } else { v2s $x $yy $cut }
            dict lappend st $net $x
        }
        # vias on the strips that start a riser there (pfet strip middles not on a drain line)
        v1 [expr {$xB - $s * 0.22}] [expr {$ypb + 0.6}]
        v1 [expr {$xF + $s * 0.22}] [lindex $::col($half,5) 8]
        # down to the xp / xn tracks (m3, under the nfet row): XMR3/4's drain, and the latch's sources to the
        # input pair's drains
        set xq [expr {$half ? "xn" : "xp"}]
        set x [expr {$xE + $s * 0.22}]
        v1 $x [lindex $::col($half,4) 8]
        rect m2 [expr {$x - 0.13}] [ty $xq $x] [expr {$x + 0.13}] [lindex $::col($half,4) 8]
        v2 $x [ty $xq $x]; dict lappend st $xq $x
        foreach {xs net} [list [expr {$a1 - $s * 0.22}] xp [expr {$b1 + $s * 0.22}] xn] {
            set yn [expr {$ynt - [w M3 2] + 0.45}]
            v1 $xs $yn
            lappend ::pairline($half) [list $xs $net $yn]
        }
    }
    # ---- the input row: tail halves outside, the pair ABBA under the latch columns (xp under A, xn under B)
    set r1 {}
    foreach half {0 1} {
        set s [expr {$half ? -1 : 1}]
        set a1 [lindex $::col($half,6) 0]; set b1 [lindex $::col($half,7) 0]
        set dp [expr {[l M1] / 2.0 + 0.145}]
        set sf [expr {$half ? "b" : "a"}]
        lappend r1 [list XM1$sf [expr {$a1 - $s * (0.22 + $dp)}] [w M1 2] [l M1] INP [expr {$half ? "xp" : "tail"}] [expr {$half ? "tail" : "xp"}]]
        lappend r1 [list XM2$sf [expr {$b1 + $s * (0.22 + $dp)}] [w M1 2] [l M1] INN [expr {$half ? "tail" : "xn"}] [expr {$half ? "xn" : "tail"}]]
        set xm [expr {$a1 - $s * (0.22 + 2 * $dp + [l M1] / 2.0 + 0.29 + 0.45 + ([l MT] + 0.58) / 2.0)}]
        lappend r1 [list XMT$sf $xm [w MT 2] [l MT] CLK [expr {$half ? "VSS" : "tail"}] [expr {$half ? "tail" : "VSS"}]]
    }
    set tx {}
    foreach d $r1 {
        lassign $d n xo wd ln g a b
        set bw [expr {$ln + 0.58}]
        dev $n nfet_01v8 [expr {$xo - $bw / 2.0}] [expr {$yr1 - 0.44}] w $wd l $ln nf 1 m 1 guard 0 topc 0 botc 1
        set dx [expr {$ln / 2.0 + 0.145}]
        set ymid [expr {$yr1 + $wd / 2.0}]
        foreach {xs net} [list [expr {$xo - $dx}] $a [expr {$xo + $dx}] $b] {
            switch $net {
                tail { rect m1 [expr {$xs - 0.115}] [expr {$yr1 + $wd - 0.1}] [expr {$xs + 0.115}] $yt; lappend tx $xs }
                VSS { v1 $xs $ymid; rect m2 [expr {$xs - 0.13}] $ymid [expr {$xs + 0.13}] $yv; v1 $xs $yv }
                default {
                    # the pair's drain: up to the latch column's source strip, a via stack on its track
                    v1 $xs $ymid
                    set top {}
                    foreach h {0 1} { foreach pl $::pairline($h) { lassign $pl x nt y; if {abs($x - $xs) < 0.01} { set top $y } } }
                    if {$top eq {}} { error "sa_sampler: $n's $net strip has no latch strip above it" }
                    rect m2 [expr {$xs - 0.13}] $ymid [expr {$xs + 0.13}] $top
                    v2 $xs [ty $net $xs]; dict lappend st $net $xs
                }
            }
        }
        # gate: pad under the diffusion, via, met2 down to its bar
        set ygp [expr {$yr1 - 0.6}]
        rect m1 [expr {$xo - 0.145}] $ygp [expr {$xo + 0.145}] [expr {$yr1 - 0.275}]
        v1 $xo $ygp
        rect m2 [expr {$xo - 0.13}] $yb($g) [expr {$xo + 0.13}] $ygp
        v1 $xo $yb($g)
        lappend gx($g) $xo
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$tx] - 0.115}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$tx] + 0.115}] [expr {$yt + 0.15}]
    # a VSS line (m2) on the centre line from the tail bar up through the nfet row, between the two xn lines:
    # the xp lines, outside, pass the VSS lines of the tail and the nfet row; this gives xn as much (extraction)
    rect m2 [expr {$xc - 0.3}] [expr {$yt + 0.4}] [expr {$xc + 0.3}] $ynt
    v1 $xc $yv
    # gate bars (m1); CLK's reaches both edges, INP's and INN's a pin stub
    # INP's fingers are the outer ones (ABBA): INN's bar is drawn as long, so that both inputs carry the same
    set a [tcl::mathfunc::min {*}$gx(INP) {*}$gx(INN)]; set a [expr {min($a, 2 * $xc - [tcl::mathfunc::max {*}$gx(INP) {*}$gx(INN)])}]
    set b [expr {2 * $xc - $a}]
    foreach g {INP INN} {
        rect m1 [expr {$a - 0.16}] [expr {$yb($g) - 0.15}] [expr {$b + 0.16}] [expr {$yb($g) + 0.15}]
    }
    rect m1 0.35 [expr {$yb(CLK) - 0.15}] [expr {$W - 0.35}] [expr {$yb(CLK) + 0.15}]
    foreach y [list $ysh1 $ysh2] { rect m1 0.9 [expr {$y - 0.15}] [expr {$W - 0.9}] [expr {$y + 0.15}] }
    foreach x [list 1.2 [expr {$W - 1.2}]] {
        rect m2 [expr {$x - 0.13}] $ysh1 [expr {$x + 0.13}] $yv
        v1 $x $ysh1; v1 $x $ysh2; v1 $x $yv
    }
    # ---- the m3 tracks: span their via stacks, a twin pair's spans mirrored to one another
    foreach n [dict keys $st] {
        set xs [dict get $st $n]
        dict set span $n [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    dict set span CLK [list 0.5 [expr {$W - 0.5}]]
    foreach n {CLK} {
        lassign [dict get $span $n] a b
        set m [tw $n]
        if {$m ne $n && [dict exists $span $m]} {
            lassign [dict get $span $m] c d
            set a [expr {min($a, 2 * $xc - $d)}]; set b [expr {max($b, 2 * $xc - $c)}]
        }
        rect m3 [expr {$a - 0.25}] [expr {$ym($n) - 0.2}] [expr {$b + 0.25}] [expr {$ym($n) + 0.2}]
    }
    # the pairs that change places: P on m3 low to xc - 0.9, a met4 bridge to xc + 0.9 high; N on m3 high to
    # the centre line, down it, low to the right
    foreach {p n} {an ap Q QB xp xn} {
        set lo $ym($p); set hi $ym($n)
        foreach v {p n} {
            set xl {}; set xr {}
            foreach x [dict get $st [set $v]] { if {$x < $xc} { lappend xl $x } else { lappend xr $x } }
            set L($v) [tcl::mathfunc::min {*}$xl]; set R($v) [tcl::mathfunc::max {*}$xr]
        }
        set L(p) [expr {min($L(p), 2 * $xc - $R(n))}]; set R(n) [expr {2 * $xc - $L(p)}]
        set R(p) [expr {max($R(p), 2 * $xc - $L(n))}]; set L(n) [expr {2 * $xc - $R(p)}]
        rect m3 [expr {$L(p) - 0.25}] [expr {$lo - 0.2}] [expr {$xc - 0.65}] [expr {$lo + 0.2}]
        rect m3 [expr {$xc + 0.65}] [expr {$hi - 0.2}] [expr {$R(p) + 0.25}] [expr {$hi + 0.2}]
        v3 [expr {$xc - 0.9}] $lo; v3 [expr {$xc + 0.9}] $hi
        rect m4 [expr {$xc - 1.1}] [expr {$lo - 0.2}] [expr {$xc + 1.1}] [expr {$lo + 0.2}]
        rect m4 [expr {$xc + 0.7}] [expr {$lo - 0.2}] [expr {$xc + 1.1}] [expr {$hi + 0.2}]
        rect m3 [expr {$L(n) - 0.25}] [expr {$hi - 0.2}] [expr {$xc + 0.2}] [expr {$hi + 0.2}]
        rect m3 [expr {$xc - 0.2}] [expr {$lo - 0.2}] [expr {$xc + 0.2}] [expr {$hi + 0.2}]
        rect m3 [expr {$xc - 0.2}] [expr {$lo - 0.2}] [expr {$R(n) + 0.25}] [expr {$lo + 0.2}]
        set ::tr($p) [list $L(p) $R(p)]; set ::tr($n) [list $L(n) $R(n)]
    }
    # CLK: the upper track down each edge to the gate bar (m3, via stack on the bar)
    foreach x [list 0.5 [expr {$W - 0.5}]] {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$ym(CLK) + 0.2}]
        v1 $x $yb(CLK); v2 $x $yb(CLK)
    }
    # ---- ports, in the schematic's order
    set a [lindex [lsort -real $gx(INP)] 0]
    pin INP m1 [expr {$a - 0.16}] [expr {$yb(INP) - 0.15}] [expr {$a + 0.16}] [expr {$yb(INP) + 0.15}]
    set b [lindex [lsort -real $gx(INN)] end]
    pin INN m1 [expr {$b - 0.16}] [expr {$yb(INN) - 0.15}] [expr {$b + 0.16}] [expr {$yb(INN) + 0.15}]
    pin CLK m3 0.3 0 0.7 0.6
    lassign $::tr(Q) a b
    pin Q m3 [expr {$a - 0.25}] [expr {$ym(Q) - 0.2}] [expr {$a + 0.35}] [expr {$ym(Q) + 0.2}]
    lassign $::tr(QB) a b
    pin QB m3 [expr {$b - 0.35}] [expr {$ym(Q) - 0.2}] [expr {$b + 0.25}] [expr {$ym(Q) + 0.2}]
    pin VDD m1 0.3 [expr {$yd - 0.3}] 1.5 [expr {$yd + 0.3}]
    pin VSS m1 0.3 [expr {$yv - 0.3}] 1.5 [expr {$yv + 0.3}]
}
# the track height of a net at x: the pairs that change places at the centre line, the others level
proc ty {net x} {
    set l [expr {$x < $::xc}]
    switch $net {
        an { return [expr {$l ? $::ym(an) : $::ym(ap)}] }
        ap { return [expr {$l ? $::ym(ap) : $::ym(an)}] }
        Q  { return [expr {$l ? $::ym(Q) : $::ym(QB)}] }
        xp { return [expr {$l ? $::ym(xp) : $::ym(xn)}] }
        xn { return [expr {$l ? $::ym(xn) : $::ym(xp)}] }
        QB { return [expr {$l ? $::ym(QB) : $::ym(Q)}] }
    }
    return $::ym($net)
}
# the right half's name of a left-half device (S path -> R path)
proc mirname {n} {
    return [string map {XLQ XLB XI2A XI2B XIA XIB XMR3 XMR4 XMR1 XMR2} $n]
}


draw
select top cell
# the cell's size from its drawn bounding box (um)
lassign [lmap v [box values] {expr {$v * [cif scale out]}}] bx0 by0 bx1 by1
set ::W [expr {$bx1 - $bx0}]; set ::H [expr {$by1 - $by0}]
file mkdir build/gds
gds write build/gds/sa_sampler.gds
puts [format "sa_sampler: %.2f x %.2f um (%.0f um2); wrote build/gds/sa_sampler.gds" $::W $::H [expr {$::W * $::H}]]
quit -noprompt
