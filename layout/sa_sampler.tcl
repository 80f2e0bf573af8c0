# sa_sampler: the layout of the StrongARM sampler (rx/sa_sampler.sp), drawn by Magic from this script.
#
#   make layout   (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#                  layout/sa_sampler.tcl) writes build/gds/sa_sampler.gds, a build product never committed;
#   signoff extracts it, checks DRC (the kit's KLayout deck and Magic's full rules) and LVS against
#   rx/sa_sampler.sp, and simulates the extraction (capacitance) in every bench that holds the sampler.
#
# In Magic's own commands: every transistor comes from the kit's generator (magic::gencell
# sky130::sky130_fd_pr__*, one finger each, no guard ring); wires, vias and taps are painted by coordinates (um)
# below. One cell, sa_sampler.
#
# Floorplan: five device rows, bottom up, each a line of single-finger devices mirror-symmetric about the
# cell's vertical centre line (the P half of the circuit left, the N half right):
#   R1 nfet  XMT(a) XM1(a) XM2(a) | XM2(b) XM1(b) XMT(b)   tail halves outside, the input pair ABBA
#   R2 nfet  XM3(a) XM4(a) | XM4(b) XM3(b)                 the cross-coupled NMOS, ABBA
#   R3 pfet  XMR3 XMR1 XM5(a) XM6(a) | XM6(b) XM5(b) XMR2 XMR4   precharge outside, cross-coupled PMOS ABBA
#   R4 pfet  first and second inverters and the NAND pull-ups, S path left, R path right (mirror images)
#   R5 nfet  the same for the pull-downs
# A device's fingers (a, b) are separate devices of half the schematic's width, which LVS merges. Each row has a
# channel below it for its sources and drains and one above it for its gates: horizontal met1 tracks, one a net,
# reached from each device terminal by its own met2 drop (drain and source strips extended on met1 beyond the
# diffusion, their vias staggered). A channel only takes drops from its own row, so no two drops meet. Nets
# that pass from channel to channel rise on met3 in two side lanes, the P net of each pair on the left and its
# N twin on the right at the mirror position, and the tracks of a pair are mirror images of each other
# (extended to the same span), so AN/AP, XP/XN, S/R, SN/RN and Q/QB see the same wiring.
# Substrate ties: a ptap strip under the VSS track of each nfet row's source channel; the pfet rows sit in one
# n-well with an ntap strip under the VDD track of each. Ports on met3 at the cell's edges: INP, CLK (both
# lanes), INN at the bottom, Q and QB at the top, VDD and VSS on the straps of both lanes.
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
# a tap strip (diffusion, contact, li, mcon) along a track centred on yc, from x0 to x1
proc tap {diff cont x0 x1 yc} {
    rect $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    rect $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.02}] [expr {$yc - 0.085}] [expr {$x1 - 0.02}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
}

# ---- sizes (um): W of the whole device (a paired device is drawn as two fingers of W/2) and L
array set S {
    MT {10 0.15}  M1 {8 0.3}  M3 {8 0.15}  M5 {4 0.15}  MR1 {2 0.15}  MR3 {1 0.15}
    IAP {2 0.15} IAN {3.75 0.15} I2AP {0.7 0.15} I2AN {3 0.15}
    LPS {4 0.15} LPH {0.6 0.15} LNH {2.5 0.15} LNS {2.5 0.15}
}
proc w {k {f 1}} { expr {[lindex $::S($k) 0] / double($f)} }
proc l {k} { lindex $::S($k) 1 }

# ---- rows: {name type w l left-net gate-net right-net}, left to right; each row mirror-symmetric, its two
# halves apart by the centre gap, where the risers of the core's pairs pass
set rows [list \
  [list \
    [list XMTa nfet [w MT 2] [l MT] VSS CLK tail] [list XM1a nfet [w M1 2] [l M1] tail INP xp] \
    [list XM2a nfet [w M1 2] [l M1] xn INN tail] [list XM2b nfet [w M1 2] [l M1] tail INN xn] \
    [list XM1b nfet [w M1 2] [l M1] xp INP tail] [list XMTb nfet [w MT 2] [l MT] tail CLK VSS]] \
  [list \
    [list XIAN nfet [w IAN] [l IAN] s an VSS] \
    [list XM3a nfet [w M3 2] [l M3] xp ap an 1.2] [list XM4a nfet [w M3 2] [l M3] ap an xn] \
    [list XM4b nfet [w M3 2] [l M3] xn an ap] [list XM3b nfet [w M3 2] [l M3] an ap xp] \
    [list XIBN nfet [w IAN] [l IAN] VSS ap r 1.2]] \
  [list \
    [list XIAP pfet [w IAP] [l IAP] VDD an s] \
    [list XMR3 pfet [w MR3] [l MR3] VDD CLK xp] [list XMR1 pfet [w MR1] [l MR1] VDD CLK an] \
    [list XM5a pfet [w M5 2] [l M5] VDD ap an] [list XM6a pfet [w M5 2] [l M5] ap an VDD] \
    [list XM6b pfet [w M5 2] [l M5] VDD an ap] [list XM5b pfet [w M5 2] [l M5] an ap VDD] \
    [list XMR2 pfet [w MR1] [l MR1] ap CLK VDD] [list XMR4 pfet [w MR3] [l MR3] xn CLK VDD] \
    [list XIBP pfet [w IAP] [l IAP] r ap VDD]] \
  [list \
    [list XI2AP pfet [w I2AP] [l I2AP] VDD s sn] \
    [list XLQPS pfet [w LPS] [l LPS] VDD sn Q] [list XLQPH pfet [w LPH] [l LPH] Q QB VDD] \
    [list XLBPH pfet [w LPH] [l LPH] VDD Q QB] [list XLBPS pfet [w LPS] [l LPS] QB rn VDD] \
    [list XI2BP pfet [w I2AP] [l I2AP] rn r VDD]] \
  [list \
    [list XI2AN nfet [w I2AN] [l I2AN] VSS s sn] \
    [list XLQNS nfet [w LNS] [l LNS] VSS sn mq] [list XLQNH nfet [w LNH] [l LNH] mq QB Q] \
    [list XLBNH nfet [w LNH] [l LNH] QB Q mb] [list XLBNS nfet [w LNS] [l LNS] mb rn VSS] \
    [list XI2BN nfet [w I2AN] [l I2AN] rn r VSS]]]
# tracks of each row's source/drain channel (bottom up; the first carries the tap) and gate channel. A twin
# pair's tracks lie side by side between two supply tracks (NET:k, shields on the same supply), so that both
# have the same neighbours.
set sdtracks {
    {VSS tail VSS:1 xp xn VSS:2}
    {VSS s r VSS:1 xp xn VSS:2 an + ap VSS:3}
    {VDD s r VDD:1 xp xn VDD:2 an + ap VDD:3}
    {VDD sn rn VDD:1 Q QB VDD:2}
    {VSS mq mb VSS:1 sn rn VSS:2 Q QB VSS:3}}
set gtracks {
    {CLK VSS:1 INP INN VSS:2}
    {an + ap}
    {CLK VDD:1 an + ap VDD:2}
    {VDD:1 s r VDD:2 sn rn VDD:3 Q QB VDD:4}
    {VSS:1 s r VSS:2 sn rn VSS:3 Q QB VSS:4}}
# pairs drawn as mirror images
set twin [dict create an ap xp xn s r sn rn Q QB INP INN mq mb]
foreach {a b} [dict get $twin] { dict set twin $b $a }
# side-lane risers (met3), from the device area outwards; the left lane's, the right lane's the twins
set lane {INP s CLK VDD VSS}
# risers in the centre gap (x from the centre line; the twin at the mirror position)
set centre {an -0.4 xp -1.2 sn -0.4 Q -1.2}
set gapc 3.2

# device geometry from the generator (nf 1, guard 0, gate contact on top), relative to the box's corner:
# width L + 0.58 (nfet) or L + 0.94 (pfet); diffusion from 0.13 (0.31) to that plus W; strips at the centre
# -+ (L/2 + 0.145); gate contact at W + 0.405 (W + 0.63)
proc geom {type wd ln} {
    if {$type eq "nfet"} { return [list [expr {$ln + 0.58}] 0.13 0.405 [expr {$wd + 0.57}]] }
    return [list [expr {$ln + 0.94}] 0.31 0.63 [expr {$wd + 0.81}]]
}

# a track's net: its name up to a colon (VSS:1 is a second VSS track)
proc tnet {name} { lindex [split $name :] 0 }
proc rowwidth {row} {
    set tot $::gapc
    foreach d $row {
        lassign $d n t wd ln nl ng nr pre
        set tot [expr {$tot + [lindex [geom $t $wd $ln] 0] + ($t eq "nfet" ? 0.45 : 0.15)}]
        if {$pre ne ""} { set tot [expr {$tot + $pre}] }
    }
    return $tot
}

proc draw {} {
    cellname rename (UNNAMED) sa_sampler
    load sa_sampler
    set gapn 0.45; set gapp 0.15
    set half 0
    foreach row $::rows { set half [expr {max($half, [rowwidth $row] / 2.0)}] }
    set nl [llength $::lane]
    set lw [expr {0.8 * $nl + 0.8}]         ;# lane width
    set xc [expr {$lw + $half + 0.8}]       ;# centre line
    set xa0 [expr {$xc - $half - 0.4}]; set xa1 [expr {$xc + $half + 0.4}]   ;# device area (tap extent)
    # risers: x of each net's riser, per side (L, R lanes; C the centre gap, either half)
    set rx [dict create L {} R {} C {}]
    set k 0
    foreach n $::lane {
        set x [expr {$xa0 - 0.8 - 0.8 * $k}]
        set m [expr {[dict exists $::twin $n] ? [dict get $::twin $n] : $n}]
        dict set rx L $n $x
        dict set rx R $m [expr {2 * $xc - $x}]
        incr k
    }
    foreach {n dx} $::centre {
        dict set rx C $n [expr {$xc + $dx}]
        dict set rx C [dict get $::twin $n] [expr {$xc - $dx}]
    }
    set y 1.0
    set conns [dict create]    ;# net -> list of {side x y}: the track points that a riser must reach
    set r 0
    foreach row $::rows sdt $::sdtracks gt $::gtracks {
        incr r
        set type [lindex $row 0 1]
        set gap [expr {$type eq "nfet" ? $gapn : $gapp}]
        # source/drain channel
        set ysd [dict create]
        foreach n $sdt { if {$n ne "+"} { dict set ysd $n $y }; set y [expr {$y + 0.5}] }
        set ytap [dict get $ysd [lindex $sdt 0]]
        set y0 [expr {$y - 0.5 + 1.35}]       ;# diffusion bottom of the row
        set wmax 0
        foreach d $row { set wmax [expr {max($wmax, [lindex $d 2])}] }
        # devices, centred, the two halves apart by the centre gap
        set x [expr {$xc - [rowwidth $row] / 2.0 + $gap / 2.0}]
        set term [dict create sd {} g {}]
        set gpads {}
        set nd [llength $row]
        set i 0
        foreach d $row {
            if {$i == $nd / 2} { set x [expr {$x + $::gapc}] }
            incr i
            lassign $d n t wd ln nl ng nr pre
            if {$pre ne ""} { set x [expr {$x + $pre}] }
            lassign [geom $t $wd $ln] bw dy gy bh
            set bb [dev $n ${t}_01v8 $x [expr {$y0 - $dy}] w $wd l $ln nf 1 guard 0 topc 1 botc 0 viagate 0]
            lassign $bb b0 b1 b2 b3
            if {abs(($b2 - $b0) - $bw) > 0.01 || abs(($b3 - $b1) - $bh) > 0.01} {
                error "sa_sampler: $n drawn $bb, expected $bw x $bh"
            }
            set xo [expr {$x + $bw / 2.0}]
            set dx [expr {$ln / 2.0 + 0.145}]
            # strips: the outer one's via 0.35 below the diffusion, the inner one's 0.85 below (the halves
            # mirror images)
            set dl [expr {$i <= $nd / 2 ? 0.35 : 0.85}]; set dr [expr {1.2 - $dl}]
            foreach {xs net dv} [list [expr {$xo - $dx}] $nl $dl [expr {$xo + $dx}] $nr $dr] {
                set yv [expr {$y0 - $dv}]
                rect m1 [expr {$xs - 0.115}] $yv [expr {$xs + 0.115}] [expr {$y0 + 0.1}]
                v1 $xs $yv
                set yt [dict get $ysd $net]
                rect m2 [expr {$xs - 0.13}] $yt [expr {$xs + 0.13}] $yv
                v1 $xs $yt
                dict lappend term sd [list $net $xs]
            }
            # gate: li tab up from the contact, mcon and via1 above it
            set yg [expr {$y0 - $dy + $wd + $gy}]
            set yp [expr {$y0 + $wd + ($t eq "nfet" ? 0.75 : 0.8)}]
            rect li [expr {$xo - 0.085}] $yg [expr {$xo + 0.085}] $yp
            mcon $xo $yp; v1 $xo $yp
            lappend gpads [list $ng $xo $yp]
            set x [expr {$x + $bw + $gap}]
        }
        set ytop [expr {$y0 + $wmax + 0.8 + 0.16}]
        # gate channel
        set y [expr {$ytop + 0.5}]
        set yg [dict create]
        foreach n $gt { if {$n ne "+"} { dict set yg $n $y }; set y [expr {$y + 0.5}] }
        foreach p $gpads {
            lassign $p net xo yp
            set yt [dict get $yg $net]
            rect m2 [expr {$xo - 0.13}] $yp [expr {$xo + 0.13}] $yt
            v1 $xo $yt
            dict lappend term g [list $net $xo]
        }
        # tracks: span the terminals and the risers; a twin pair's spans mirrored to one another
        foreach {ch ys} [list sd $ysd g $yg] {
            set span [dict create]
            foreach tn [dict get $term $ch] {
                lassign $tn net xs
                if {![dict exists $span $net]} { dict set span $net [list $xs $xs] }
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $xs)}] [expr {max($b, $xs)}]]
            }
            foreach tr [dict keys $ys] {
                set net [tnet $tr]
                if {$tr ne $net || ![dict exists $span $net]} {
                    # a shield, or the tap's track with no terminal: it spans the device area
                    if {$tr eq $net && ($ch ne "sd" || $net ne [lindex $sdt 0])} {
                        error "sa_sampler: track $net of row $r has no terminal"
                    }
                    set ab [list $xa0 $xa1]
                } else {
                    set ab [dict get $span $net]
                }
                lassign $ab a b
                set any 0
                foreach side {L R C} {
                    if {[dict exists $rx $side $net]} {
                        set xr [dict get $rx $side $net]
                        set a [expr {min($a, $xr)}]; set b [expr {max($b, $xr)}]
                        dict lappend conns $net [list $side $xr [dict get $ys $tr]]
                        set any 1
                    }
                }
                if {!$any && $tr ne $net} { error "sa_sampler: shield $tr of row $r reaches no riser" }
                dict set span $tr [list $a $b]
            }
            foreach tr [dict keys $ys] {
                lassign [dict get $span $tr] a b
                set net [tnet $tr]
                if {$tr eq $net && [dict exists $::twin $net] && [dict exists $span [dict get $::twin $net]]} {
                    lassign [dict get $span [dict get $::twin $net]] c d
                    set a [expr {min($a, 2 * $xc - $d)}]; set b [expr {max($b, 2 * $xc - $c)}]
                }
                set yt [dict get $ys $tr]
                rect m1 [expr {$a - 0.16}] [expr {$yt - 0.15}] [expr {$b + 0.16}] [expr {$yt + 0.15}]
            }
        }
        # taps under the first source/drain track
        if {$type eq "nfet"} { tap psd psc $xa0 $xa1 $ytap } else { tap nsd nsc $xa0 $xa1 $ytap }
        if {$r == 3} { set nw0 [expr {$ytap - 0.6}] }
        if {$r == 4} { set nw1 [expr {$ytop + 0.3}] }
        set y [expr {$y + 0.3}]
    }
    set H [expr {$y + 0.7}]
    # one n-well over both pfet rows and their source/drain channels
    rect nwell [expr {$xa0 - 0.3}] $nw0 [expr {$xa1 + 0.3}] $nw1
    # risers: met3 from the lowest to the highest track they reach (ports to the cell's edge), via stacks
    foreach side {L R C} {
        dict for {net xr} [dict get $rx $side] {
            set ys {}
            foreach c [expr {[dict exists $conns $net] ? [dict get $conns $net] : {}}] {
                lassign $c s x yy
                if {$s eq $side} { lappend ys $yy; v1 $x $yy; v2 $x $yy }
            }
            if {$ys eq {}} { error "sa_sampler: riser $net ($side) reaches no track" }
            set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
            set lo [expr {$lo - 0.25}]; set hi [expr {$hi + 0.25}]
            if {$net in {INP INN CLK VDD VSS}} { set lo 0 }
            if {$net in {Q QB VDD VSS}} { set hi $H }
            rect m3 [expr {$xr - 0.2}] $lo [expr {$xr + 0.2}] $hi
        }
    }
    # ports, in the schematic's order, on their risers at the cell's edges
    foreach {net side end} {INP L 0 INN R 0 CLK L 0 Q C 1 QB C 1 VDD L 0 VSS L 0} {
        set xr [dict get $rx $side $net]
        set yy [expr {$end ? $H - 0.6 : 0}]
        pin $net m3 [expr {$xr - 0.2}] $yy [expr {$xr + 0.2}] [expr {$yy + 0.6}]
    }
    # the right lane's CLK, VDD and VSS carry the same labels
    foreach net {CLK VDD VSS} {
        set xr [dict get $rx R $net]
        box [q [expr {$xr - 0.2}]]um 0um [q [expr {$xr + 0.2}]]um 0.6um
        label $net c m3
    }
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
