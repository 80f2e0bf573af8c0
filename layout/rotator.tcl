# rotator: the layout of one giquart CML phase rotator (rx/rotator.sp), drawn by Magic from this script.
#
#   make layout   (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#                  layout/rotator.tcl) writes build/gds/rotator.gds, a build product that is never committed;
#   signoff extracts it, checks DRC (the kit's KLayout deck and Magic's full rules) and LVS against
#   signoff/rotator_schematic.sp, and simulates the extraction (capacitance) in every bench that holds it.
#
# In Magic's own commands: every transistor, resistor and MIM capacitor comes from the kit's device
# generators (magic::gencell sky130::sky130_fd_pr__*); wires, vias, taps and rings are painted by
# coordinates (um) below. Five cells: rot_sel4 (cml_sel4, drawn once, placed twice, the odd copy mirrored),
# rot_drv4 (cml_sel4's four steering-switch drivers, placed right under each selector, mirrored with it),
# rot_pi8 (cml_pi8), rot_c2c (cml2cmos) and the top cell rotator.
#
# Floorplan (top cell, bottom up; x across the block):
#   - VSS rail (met1, 3 um) along the bottom edge; ports CK/CKB (met2) and the controls SE0..3, SO0..3,
#     W0..7 and IB (met3) on that edge, towards the samplers and the logic below;
#   - the converter rot_c2c in its own ptap guard ring (the CMOS part);
#   - six met4 rows that turn W0..7 (four a side), a VSS shield and IB from the side channels onto the
#     interpolator's pins (the converter has no IB);
#   - one ptap guard ring around the CML part: the interpolator rot_pi8, the rows that turn SE/SO (onto the
#     drivers' inputs), a VSS shield and IB, the selectors' drivers rot_drv4, and the two selectors side by
#     side, mirror images about the block's centre line, so that the even and odd phases meet the
#     interpolator by mirror-equal wires;
#   - VDD rail (met1, 3 um) along the top edge; the phase inputs PH0..PH7 (met2) on that edge, towards
#     the phase bus above.
#   Side channels, 8 um each: the supply straps (met2, VSS outermost, VDD inside it) joining the rails to
#   every leaf's rails, under the control lines (met3, 0.4 um at 0.8 um pitch); in the left one a VSS line
#   between IB and SE3 (IB's shield, with the met4 rows under IB's turns).
# Pitch: four rotators sit in a row between the phase bus and the samplers at the block's width plus 2 um
#   (printed at the end of the run); all ports on the top and bottom edges, none on the sides.
# Supply: the block draws 0.76 mA from VDD at slow (bench supply on this extraction, build/co/sup_fin_slow), constant
#   with the code: the selectors' and the interpolator's tails (0.1 + 0.1 + 0.4 mA) and the converter's
#   class-A and switching current; IB's 69 uA comes in on its own pin. Rails: met1,
#   3 um wide; straps: met2, 1.5 um on each side, each carrying about half: about 0.3 mA per um of width.
#   Each leaf's own met1 rails are 2 um wide and carry at most its 0.4 mA of tails.
# Sizes: the schematic's (rx/cml_sel4.sp, rx/cml_pi8.sp, rx/cml2cmos.sp), whose comments give the reasons.
# =====================================================================================================
# Common drawing procs: coordinates in um on the 0.005 um grid.
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# A kit device from its generator, lower-left corner at (x, y); returns its bbox {x0 y0 x1 y1} in um.
proc dev {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    return [lmap v [box values] {expr {round($v * [cif scale out] * 1000.0) / 1000.0}}]
}
# A port: a label on metal, made a port (Magic's own order follows the calls).
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
    port make
}
# Vias centred at (x, y), with their metal pads. Magic draws a contact as its whole enclosed area: mcon
# 0.17, via1 0.26, via2 0.28, via3 0.32 um squares; the pads meet each metal's minimum area.
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mcon {x y} { sq li $x $y 0.13; sq m1 $x $y 0.16; sq mcon $x $y 0.085 }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }

# A ptap or ntap ring (diffusion, contact, li, mcon, met1) of width w centred on a rectangle's edges.
proc ring {ctype dtype x0 y0 x1 y1 {w 0.5}} {
    # a tap ring of width w centred on the rectangle's edges: diffusion, its contact row, li, mcon row, met1
    set h [expr {$w / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $dtype [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect li [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect m1 [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $ctype [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect mcon [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    }
}

# =====================================================================================================
# rot_sel4: cml_sel4 (rx/cml_sel4.sp)
# rot_sel4: layout of cml_sel4 (4:1 CML selector), drawn with the common procs above.
# Rows, bottom to top: VSS rail with a ptap row; switches MS0..3 under their pairs, then the diode MD and
# the tail mirror MT; the eight input devices (four pairs); the output then input buses (met3); the two
# two MIMs (bottom plates on VDD) over the pairs and the loads RLP/RLN beside them; VDD rail.  All sizes in um.
proc draw_sel4 {} {
    cellname create rot_sel4              ;# a new cell in memory (never read from disk)
    load rot_sel4
    set W 24.0; set H 24.0
    set X0 5.6; set P 2.4                 ;# left edge and pitch of the four pair/switch columns
    set yA 2.7; set yB 7.6                ;# row A (switches, MD, MT), row B (input pairs)
    set yON 12.7; set yOP 13.5            ;# output tracks OUTN, OUTP (met3)
    # input tracks (met3) and pin x: each pin comes down on met2 to its own track; the left pin of a
    # pair goes to the upper track, so that vertical plus horizontal length is equal within a pair
    set trk [dict create AN 15.1 AP 15.9 BN 16.7 BP 17.5]
    set ySH {11.9 14.3}                 ;# VSS shield tracks (met3) below OUTN and between OUTP and AN
    set px  [dict create AP 0.6 AN 1.6 BP 2.8 BN 3.8]
    set xM 4.6; set yM 18.9               ;# MIMs: CSHA at xM, CSHB at xM+6.1 (capm.11: 1.34 um to other met3)
    set xR 16.6; set yR 12.2              ;# loads: RLP at xR, RLN at xR+2.7 (rpm.2: 0.84 um between implants)
    set xMD 15.9; set xMT 17.4            ;# diode and tail mirror
    set xOP 22.0; set xON 23.0            ;# output pins (met2 down to the bottom edge)

    # Rails (met1, full width) and the substrate ties under VSS: a ptap row along the whole bottom edge,
    # plus ptap columns at both ends of the pair/switch block (every n-diffusion within 5 um of a tap).
    rect m1 0 0 $W 2.0
    rect m1 0 [expr {$H-2.0}] $W $H
    sel4_ptap 0.3 0.795 [expr {$W-0.3}] 1.205
    foreach xt [list 4.6 15.1 21.2] {
        sel4_ptap $xt $yA [expr {$xt+0.41}] 11.0
        rect m1 [expr {$xt+0.045}] 1.0 [expr {$xt+0.365}] 11.0
    }

    # Columns k = 0..3: pair k in row B, its switch MSk right below.  Both are two alike nfets, the right
    # one mirrored, so their sources meet in the middle: pair = [MkP drain|source][source|drain MkN],
    # switch = [tail|src][src|tail].  The pair's sources drop straight onto the switch's inner strips.
    # Gate nets of the pairs (left, right): pair 2 and 3 take their inputs crossed (inverted phase).
    set gates {{AP AN} {BP BN} {AN AP} {BN BP}}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$X0 + $k*$P}]
        set xr [expr {$x + 1.23}]
        lassign [lindex $gates $k] gl gr
        # input pair: gate contacts on top (li only), source/drain strips free below and above
        dev M${k}P nfet_01v8 $x  $yB w 3 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0
        dev M${k}N nfet_01v8 $xr $yB w 3 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0
        sel4_flip M${k}N
        # switch (m=2 as two alike nf=1 devices): gate contacts below (li only), strips free above
        dev MS${k}a nfet_01v8 $x  $yA w 4 l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0
        dev MS${k}b nfet_01v8 $xr $yA w 4 l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0
        sel4_flip MS${k}b
        # src_k: one met1 block joins the pair's two sources to the switch's two inner strips
        rect m1 [expr {$x+0.47}] [expr {$yA+4.3}] [expr {$x+1.49}] [expr {$yB+0.3}]
        # switch gate: li bar under both gates, via down to the S pin on met2
        set xc [expr {$x + 0.98}]
        rect li [expr {$x+0.2}] [expr {$yA+0.08}] [expr {$x+1.76}] [expr {$yA+0.25}]
        rect li [expr {$xc-0.13}] [expr {$yA-0.38}] [expr {$xc+0.13}] [expr {$yA+0.25}]
        mcon $xc [expr {$yA-0.25}]; v1 $xc [expr {$yA-0.25}]   ;# via1 stacked on mcon (DRC clean)
        rect m2 [expr {$xc-0.2}] 0 [expr {$xc+0.2}] [expr {$yA-0.25}]
        pin S$k m2 [expr {$xc-0.2}] 0 [expr {$xc+0.2}] 1.0
        # switch outer strips (tail): via to the met2 tail bus over row A
        foreach xs [list [expr {$x+0.145}] [expr {$x+1.815}]] { v1 $xs [expr {$yA+4.2}] }
        # pair gates: li tab up from each gate contact to a via stack, met2 up to the input track
        foreach {xg g} [list [expr {$x+0.65}] $gl [expr {$x+1.31}] $gr] {
            set yg [expr {$yB+3.85}]
            set xp [expr {$xg < $x+0.98 ? $x+0.2 : $x+1.76}]
            rect li [expr {min($xp,$xg-0.13)}] [expr {$yB+3.32}] [expr {max($xp,$xg+0.13)}] [expr {$yB+3.49}]
            rect li [expr {$xg-0.13}] [expr {$yB+3.32}] [expr {$xg+0.13}] [expr {$yg+0.13}]
            mcon $xg $yg; v1 $xg $yg
            set yt [dict get $trk $g]
            rect m2 [expr {$xg-0.15}] $yg [expr {$xg+0.15}] $yt
            v2 $xg $yt
        }
        # pair drains: met1 strip up, via to met2, up to its output track (P device -> OUTN, N -> OUTP)
        foreach {xd yt} [list [expr {$x+0.145}] $yON [expr {$x+1.815}] $yOP] {
            set yd [expr {$yB+4.5}]
            rect m1 [expr {$xd-0.115}] [expr {$yB+3.0}] [expr {$xd+0.115}] $yd
            v1 $xd $yd
            rect m2 [expr {$xd-0.15}] $yd [expr {$xd+0.15}] $yt
            v2 $xd $yt
        }
    }

    # Diode MD (w=2) beside the tail mirror MT (nf=2, w=4 a finger), same l, gates joined by one li bar
    # below. MT strips 0,2 and MD's source go down to VSS; MT strip 1 is the tail; MD's drain is IB.
    dev MD nfet_01v8 $xMD $yA w 2 l 0.5 nf 1 guard 0 topc 0 botc 1 viagate 0
    dev MT nfet_01v8 $xMT $yA w 4 l 0.5 nf 2 guard 0 topc 0 botc 1 viagate 0
    set xd [expr {$xMD+0.145}]
    rect li [expr {$xd-0.13}] [expr {$yA+0.08}] [expr {$xMT+1.58}] [expr {$yA+0.25}]
    rect li [expr {$xd-0.13}] [expr {$yA-0.38}] [expr {$xd+0.13}] [expr {$yA+0.25}]
    rect m1 [expr {$xd-0.115}] [expr {$yA-0.25}] [expr {$xd+0.115}] [expr {$yA+1.0}]
    mcon $xd [expr {$yA-0.25}]
    v1 $xd [expr {$yA+1.2}]
    rect m2 [expr {$xd-0.2}] 0 [expr {$xd+0.2}] [expr {$yA+1.2}]
    pin IB m2 [expr {$xd-0.2}] 0 [expr {$xd+0.2}] 1.0
    foreach xs [list [expr {$xMD+0.935}] [expr {$xMT+0.145}] [expr {$xMT+1.725}]] {
        rect m1 [expr {$xs-0.115}] 1.0 [expr {$xs+0.115}] [expr {$yA+0.6}]
    }
    v1 [expr {$xMT+0.935}] [expr {$yA+4.2}]
    # tail bus (met2) over row A: switches' outer strips to MT's drain
    rect m2 [expr {$X0}] [expr {$yA+4.05}] [expr {$xMT+1.1}] [expr {$yA+4.35}]

    # Output tracks OUTN, OUTP (met3) side by side, same length, along the pairs to the loads and pins.
    foreach yt [list $yON $yOP] { rect m3 5.4 [expr {$yt-0.25}] [expr {$xON+0.3}] [expr {$yt+0.25}] }
    # VSS shields (met3) on both sides of the output pair, tied down to the left ptap column: they keep
    # the inputs off the outputs and load OUTP and OUTN alike.
    rect m1 4.645 11.0 4.965 [lindex $ySH 1]
    foreach yt $ySH {
        rect m3 4.55 [expr {$yt-0.25}] [expr {$xON+0.3}] [expr {$yt+0.25}]
        v1 4.805 $yt; v2 4.805 $yt
    }
    # Input tracks (met3) and their met2 verticals from the top-edge pins.
    foreach n {AP AN BP BN} {
        set x [dict get $px $n]; set yt [dict get $trk $n]
        rect m3 [expr {$x-0.25}] [expr {$yt-0.25}] 14.4 [expr {$yt+0.25}]
        v2 $x $yt
        rect m2 [expr {$x-0.2}] $yt [expr {$x+0.2}] $H
        pin $n m2 [expr {$x-0.2}] [expr {$H-1.0}] [expr {$x+0.2}] $H
    }

    # Two MIMs (w = l = 2, the kit's smallest), drawn alike: CSHA's top plate on OUTP, CSHB's on OUTN,
    # their bottom plates joined by a met4 bar above them and tied to VDD (below), so that each
    # output carries one top plate and neither a bottom plate's substrate capacitance.  Each top plate drops
    # on met4 (centred 1.2 um in from the generator's left edge) to a via3 on its output track; the bottom
    # plates' contact strips (centred 3.6 um in) rise to the bar.
    set mims [list CSHA $xM $yOP CSHB [expr {$xM+6.1}] $yON]
    foreach {c x ytop} $mims {
        dev $c cap_mim_m3_1 $x $yM w 2 l 2
        rect m4 [expr {$x+0.95}] $ytop [expr {$x+1.45}] [expr {$yM+0.6}]
        v3 [expr {$x+1.2}] $ytop
        rect m4 [expr {$x+3.36}] [expr {$yM+2.0}] [expr {$x+3.84}] [expr {$yM+2.65}]
    }
    rect m4 [expr {$xM+3.36}] [expr {$yM+2.35}] [expr {$xM+6.1+3.84}] [expr {$yM+2.65}]
    # The joined bottom plates go to VDD: a met4 stub up from the bar between the two MIMs and a via stack
    # down to the VDD rail (met1), so that no node of the cell floats at DC (the outputs' differential load
    # is the same; each output now also carries its MIM to VDD for common mode).
    set xs [expr {$xM+5.05}]
    rect m4 [expr {$xs-0.25}] [expr {$yM+2.35}] [expr {$xs+0.25}] [expr {$H-1.0+0.25}]
    v3 $xs [expr {$H-1.0}]
    v2 $xs [expr {$H-1.0}]
    v1 $xs [expr {$H-1.0}]

    # Loads RLP (OUTP) and RLN (OUTN) side by side beside the MIMs: top heads sit on the VDD rail, bottom
    # heads right over the output tracks.
    foreach {r x yt} [list RLP $xR $yOP RLN [expr {$xR+2.7}] $yON] {
        dev $r res_high_po_0p69 $x $yR l 7.4 guard 0
        set xc [expr {$x+0.345}]
        v1 $xc [expr {$yR+1.0}]
        rect m2 [expr {$xc-0.2}] $yt [expr {$xc+0.2}] [expr {$yR+1.0}]
        v2 $xc $yt
    }

    # Output pins on the bottom edge, OUTP left of OUTN at 1 um pitch.
    foreach {n x yt} [list OUTP $xOP $yOP OUTN $xON $yON] {
        v2 $x $yt
        rect m2 [expr {$x-0.2}] 0 [expr {$x+0.2}] $yt
        pin $n m2 [expr {$x-0.2}] 0 [expr {$x+0.2}] 1.0
    }
    pin VSS m1 0 0 $W 2.0
    pin VDD m1 0 [expr {$H-2.0}] $W $H

    # Pin rectangles (um, rounded to the grid) and the cell size for the top level.
    set pins [dict create]
    foreach n {AP AN BP BN} {
        set x [dict get $px $n]
        dict set pins $n [list m2 [expr {$x-0.2}] [expr {$H-1.0}] [expr {$x+0.2}] $H]
    }
    for {set k 0} {$k < 4} {incr k} {
        set xc [expr {$X0 + $k*$P + 0.98}]
        dict set pins S$k [list m2 [expr {$xc-0.2}] 0 [expr {$xc+0.2}] 1.0]
    }
    foreach {n x} [list IB [expr {$xMD+0.145}] OUTP $xOP OUTN $xON] {
        dict set pins $n [list m2 [expr {$x-0.2}] 0 [expr {$x+0.2}] 1.0]
    }
    dict set pins VSS [list m1 0 0 $W 2.0]
    dict set pins VDD [list m1 0 [expr {$H-2.0}] $W $H]
    set ::pins(rot_sel4) [dict map {n r} $pins {
        list [lindex $r 0] {*}[lmap v [lrange $r 1 end] {expr {round($v*1000)/1000.0}}]
    }]
    set ::size(rot_sel4) [list $W $H]
}

# Mirror a placed device left-to-right in place (its bounding box stays where it is).
proc sel4_flip {name} {
    select cell $name
    sideways
    select clear
}

# A ptap strip (p+ tap, licon, li, mcon, met1) filling the rectangle; the long side sets the direction.
proc sel4_ptap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    set a [expr {$x0+0.12}]; set b [expr {$y0+0.12}]; set c [expr {$x1-0.12}]; set d [expr {$y1-0.12}]
    rect psc $a $b $c $d
    rect li [expr {$a-0.08}] [expr {$b-0.08}] [expr {$c+0.08}] [expr {$d+0.08}]
    rect mcon $a $b $c $d
    rect m1 [expr {$a-0.06}] [expr {$b-0.06}] [expr {$c+0.06}] [expr {$d+0.06}]
}

# =====================================================================================================
# rot_drv4: the four steering-switch drivers of one cml_sel4 (rx/cml_sel4.sp, XDA..XDD), drawn as a cell of
# their own under each selector, 24 um wide as rot_sel4 (the odd copy mirrored with it), 10 um high.
# One driver k is two inverter columns (nfet below, pfet above, gates joined by a met1 strip, drains by a
# met2 line): stage 1 at c1 = 1.8 + 3k (XDAk nfet w=1 l=0.15, XDBk pfet w=0.42 l=0.5), stage 2 at c2 = c1 + 1.5
# (XDCk pfet w=2 l=0.15, XDDk nfet w=0.42 l=0.5). Sources on each column's left strip, drains on its right.
# Bottom to top: VSS rail (met1, 1 um) on a ptap strip; the nfet row; the gate band (the input Sk comes up
# on met2 at c1 - 0.45 and turns onto stage 1's gate strip on met1 at y 3.2; the stage-1 drain line (met2,
# c1 + 0.45) turns onto stage 2's gate strip on met1 at y 3.65); the pfet row in one n-well; the VDD strap
# (met1) on an ntap strip; then each stage-2 drain line (met2, c2 + 0.33) rises to a met3 jog (y 8.3 for odd
# k, 9.2 for even k) over to the selector's Sk pin x (rot_sel4: 6.58 + 2.4k) and on met2 up to 10.5, where it
# overlaps the selector's Sk pin. x 15.5 to 24 stays free of met2: the selector's IB drop (16.045) and its
# outputs (22, 23) pass through on the top level's met2.
proc drv_fet {name type c yd w l pmos topc} {
    set x0 [expr {$c - $l / 2.0 - 0.29 - ($pmos ? 0.18 : 0.0)}]
    set y0 [expr {$yd - ($pmos ? 0.5 : 0.13)}]
    dev $name $type [pi8_q $x0] [pi8_q $y0] w $w l $l nf 1 m 1 guard 0 topc $topc botc [expr {!$topc}]
}
proc draw_drv4 {} {
    cellname create rot_drv4
    load rot_drv4
    set W 24.0; set H 10.0
    set yn 1.6; set yp 4.5            ;# diffusion bottoms of the nfet and pfet rows
    set yvs 6.9; set yve 7.7          ;# VDD strap
    set pins [dict create]
    # VSS rail and its ptap strip; VDD strap and its ntap strip in the n-well
    pi8_r m1 0 0 $W 1.0
    pi8_tap psd psc 0.3 15.2 0.5
    pi8_r m1 0 $yvs 15.4 $yve
    pi8_r nwell 0.7 [expr {$yp - 0.5}] 13.4 [expr {$yve + 0.3}]
    pi8_tap nsd nsc 1.0 13.1 [expr {($yvs + $yve) / 2.0}]
    for {set k 0} {$k < 4} {incr k} {
        set c1 [expr {1.8 + 3.0 * $k}]; set c2 [expr {$c1 + 1.5}]
        set xS [expr {6.58 + 2.4 * $k}]
        # stage 1: XDAk (nfet w=1 l=0.15) and XDBk (pfet w=0.42 l=0.5), gate contacts facing the gate band
        drv_fet XDA$k nfet_01v8 $c1 $yn 1 0.15 0 1
        drv_fet XDB$k pfet_01v8 $c1 $yp 0.42 0.5 1 0
        # stage 2: XDDk (nfet w=0.42 l=0.5) and XDCk (pfet w=2 l=0.15)
        drv_fet XDD$k nfet_01v8 $c2 $yn 0.42 0.5 0 1
        drv_fet XDC$k pfet_01v8 $c2 $yp 2 0.15 1 0
        # gate strips (met1) from each nfet's top contact to its pfet's bottom contact
        pi8_r m1 [expr {$c1 - 0.145}] [expr {$yn + 1.0 + 0.16}] [expr {$c1 + 0.145}] [expr {$yp - 0.205}]
        pi8_r m1 [expr {$c2 - 0.145}] [expr {$yn + 0.42 + 0.16}] [expr {$c2 + 0.145}] [expr {$yp - 0.205}]
        # sources: nfets down to the VSS rail, pfets up to the VDD strap
        pi8_r m1 [expr {$c1 - 0.335}] 0.9 [expr {$c1 - 0.105}] [expr {$yn + 0.1}]
        pi8_r m1 [expr {$c2 - 0.51}] 0.9 [expr {$c2 - 0.28}] [expr {$yn + 0.1}]
        pi8_r m1 [expr {$c1 - 0.51}] [expr {$yp + 0.32}] [expr {$c1 - 0.28}] [expr {$yvs + 0.1}]
        pi8_r m1 [expr {$c2 - 0.335}] [expr {$yp + 1.9}] [expr {$c2 - 0.105}] [expr {$yvs + 0.1}]
        # input Sk: met2 from the bottom edge at c1 - 0.45, via, met1 onto stage 1's gate strip
        set xi [expr {$c1 - 0.45}]
        pi8_m2 $xi 0 3.2; pi8_v1 $xi 3.2
        pi8_r m1 $xi 3.085 $c1 3.315
        pi8_pin I$k m2 [expr {$xi - 0.15}] 0 [expr {$xi + 0.15}] 0.8
        # stage 1's drains (met2 at c1 + 0.45), and onto stage 2's gate strip on met1 at y 3.65
        set xd [expr {$c1 + 0.45}]
        pi8_v1 $xd [expr {$yn + 0.5}]; pi8_v1 $xd [expr {$yp + 0.21}]; pi8_v1 $xd 3.65
        pi8_m2 $xd [expr {$yn + 0.5}] [expr {$yp + 0.21}]
        pi8_r m1 $xd 3.535 $c2 3.765
        # stage 2's drains (met2 at c2 + 0.33) up to the jog, met3 over to the Sk pin x, met2 up to 10.5
        set xg [expr {$c2 + 0.33}]
        set yj [expr {$k % 2 ? 8.3 : 9.2}]
        pi8_v1 $xg [expr {$yn + 0.21}]; pi8_v1 $xg [expr {$yp + 1.0}]
        pi8_m2 $xg [expr {$yn + 0.21}] $yj
        pi8_v2 $xg $yj; pi8_v2 $xS $yj
        pi8_r m3 [expr {$xg - 0.25}] [expr {$yj - 0.25}] [expr {$xS + 0.25}] [expr {$yj + 0.25}]
        pi8_r m2 [expr {$xS - 0.2}] $yj [expr {$xS + 0.2}] 10.5
        dict set pins G$k [list m2 [pi8_q [expr {$xS - 0.2}]] 9.5 [pi8_q [expr {$xS + 0.2}]] 10.5]
    }
    pi8_pin VSS m1 0 0 $W 1.0
    pi8_pin VDD m1 0 $yvs 15.4 $yve
    set ::pins(rot_drv4) $pins
    set ::size(rot_drv4) [list $W $H]
}

# =====================================================================================================
# rot_pi8: cml_pi8 (rx/cml_pi8.sp)
# rot_pi8: layout of cml_pi8, the eight-cell thermometer CML phase interpolator (um, lower-left at 0,0).
# Floorplan, bottom to top: VSS rail with p-taps (W routing tracks in met3 under it); the row of unit tails MT
# sourced straight on the rail (diode MD in the middle); the row of switch pairs MSE/MSO; the row of input pairs;
# the met3 buses (OUTP OUTN between two VSS shields, then OP ON EN EP); the inverters (nfets on a VSS strap
# with p-taps, pfets in an n-well tied to the VDD rail by n-taps under it); the VDD rail. The inverters sit at
# the top, not by the W pins, so that the tails keep the VSS rail to themselves and the n-well its tie under
# the VDD rail; W is static, so its longer wire costs nothing. The loads RLP/RLN hang from the VDD rail in the
# middle gap, mirrored about the centre line, where OUTP/OUTN also drop to the bottom pins.
# The eight cells are one column each, drawn by one loop, in the common-centroid order 6 4 2 0 | 1 3 5 7, so
# that a linear gradient cancels in every thermometer code; a dummy tail and a dummy pair device (all terminals
# on VSS) close each end of the tail and pair rows, where the next unit of the row would be.

proc pi8_q {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc pi8_r {layer x0 y0 x1 y1} { rect $layer [pi8_q $x0] [pi8_q $y0] [pi8_q $x1] [pi8_q $y1] }
# vertical met2 wire 0.3 wide, and vias on the 0.005 grid
proc pi8_m2 {x y0 y1} { pi8_r m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }
proc pi8_v1 {x y} { v1 [pi8_q $x] [pi8_q $y] }
proc pi8_v2 {x y} { v2 [pi8_q $x] [pi8_q $y] }
# a port rectangle, also entered in the caller's pins dict
proc pi8_pin {net layer x0 y0 x1 y1} {
    upvar pins pins
    set r [lmap v [list $x0 $y0 $x1 $y1] {pi8_q $v}]
    pin $net $layer {*}$r; dict set pins $net [list $layer {*}$r]
}
# a kit device at (x, y), mirrored left-right in place when flip is 1 (drain on the right)
proc pi8_dev {name type x y flip args} {
    dev $name $type [pi8_q $x] [pi8_q $y] {*}$args
    if {$flip} { sideways }
}
# a substrate / n-well tap strip 0.5 um high centred on yc, contacted up to met1 (the rail or strap above it)
proc pi8_tap {diff cont x0 x1 yc} {
    pi8_r $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    pi8_r $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    pi8_r li [expr {$x0 + 0.02}] [expr {$yc - 0.085}] [expr {$x1 - 0.02}] [expr {$yc + 0.085}]
    pi8_r mcon [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
}

proc draw_pi8 {} {
    cellname create rot_pi8
    load rot_pi8
    # ---- floorplan: column pitch P, end zones E (dummies, VSS end straps), middle gap G (MD, loads, outputs)
    set P 6.2; set E 3.84; set G 4.6; set H 25.0
    set W [expr {2 * $E + 8 * $P + $G}]; set xc [expr {$W / 2.0}]
    set order {6 4 2 0 1 3 5 7}
    set nf {nf 1 guard 0}
    # row origins (device bbox bottoms): tails, switches, pairs, inverter nfet, inverter pfet
    set yT 2.4; set yS 7.6; set yP 11.1; set yI [expr {$H - 5.75}]; set yIP [expr {$H - 4.76}]
    # met3 bus centre lines: the output pair nearest the pair row between two VSS shields (so that OUTP and
    # OUTN see the same neighbours), then the odd and the even input pairs
    set bus [dict create OUTP 13.35 OUTN 14.25 OP 16.05 ON 16.95 EN 17.85 EP 18.75]
    set shields {12.45 15.15}
    set yIB 6.84   ;# IB line (met1) over the tails' gate contacts
    set pins [dict create]

    # ---- rails, taps, straps
    # VSS rail with a p-tap row under it; VDD rail; the inverters' VSS strap with p-taps (low current only),
    # tied to the VSS rail by met1 straps at both ends; n-wells (left and right of the loads) with n-taps.
    pi8_pin VSS m1 0 0 $W 2
    pi8_pin VDD m1 0 [expr {$H - 2}] $W $H
    pi8_tap psd psc 0.3 [expr {$W - 0.3}] 1.0
    set xh [expr {$E + 4 * $P - 0.3}]   ;# inner end of each half's strap, n-well and taps
    foreach {a b} [list 0.15 $xh [expr {$W - $xh}] [expr {$W - 0.15}]] {
        pi8_r m1 $a [expr {$yI - 0.71}] $b [expr {$yI - 0.11}]
        pi8_tap psd psc [expr {$a + 0.15}] $b [expr {$yI - 0.41}]
    }
    foreach x [list 0.15 [expr {$W - 0.65}]] { pi8_r m1 $x 1.9 [expr {$x + 0.5}] [expr {$yI - 0.11}] }
    foreach {a b} [list [expr {$E + 0.5}] $xh [expr {$W - $xh}] [expr {$W - $E - 0.5}]] {
        pi8_r nwell $a $yIP $b [expr {$H - 0.3}]
        pi8_tap nsd nsc [expr {$a + 0.3}] [expr {$b - 0.3}] [expr {$H - 1.0}]
    }

    # ---- the eight cells, one column each, identical (translated). In a column, X is the left edge, xm the
    # centre line and XR the right edge: the even half is drawn from X, the odd half mirrored from XR.
    foreach s {0 1 2 3 4 5 6 7} {
        set i [lindex $order $s]
        set X [expr {$E + $s * $P + ($s >= 4 ? $G : 0)}]; set xm [expr {$X + $P / 2.0}]; set XR [expr {$X + $P}]
        set xW [expr {$XR - 0.25}]; set xWB [expr {$X + 0.25}]   ;# Wi and WiB verticals (met2)
        # tail MT (w=4 l=0.5) centred on xm: drain (left strip) = t, source down to the VSS rail, gate under
        # the IB line
        pi8_dev XMT$i nfet_01v8 [expr {$xm - 0.54}] $yT 0 w 4 l 0.5 {*}$nf botc 0
        pi8_r m1 [expr {$xm + 0.28}] 1.9 [expr {$xm + 0.51}] [expr {$yT + 0.2}]
        set x [expr {$xm - 0.395}]; pi8_v1 $x 5.9; pi8_m2 $x 5.9 8.73; pi8_v1 $x 8.73
        # switches MSE (gate WiB) and MSO (gate Wi), mirror images, sharing the tail node on a met1 bridge
        pi8_dev XMSE$i nfet_01v8 [expr {$X + 1.63}] $yS 0 w 2 l 0.15 {*}$nf botc 0
        pi8_dev XMSO$i nfet_01v8 [expr {$XR - 2.36}] $yS 1 w 2 l 0.15 {*}$nf botc 0
        pi8_r m1 [expr {$X + 2.1}] 8.5 [expr {$XR - 2.1}] 8.96
        pi8_r m1 [expr {$X + 0.09}] [expr {$yS + 2.29}] [expr {$X + 2.14}] [expr {$yS + 2.52}]
        pi8_v1 $xWB [expr {$yS + 2.405}]
        pi8_r m1 [expr {$XR - 2.14}] [expr {$yS + 2.29}] [expr {$XR - 0.09}] [expr {$yS + 2.52}]
        pi8_v1 $xW [expr {$yS + 2.405}]
        # se / so: switch drains up to the pairs' shared sources
        foreach x [list [expr {$X + 1.775}] [expr {$XR - 1.775}]] {
            pi8_v1 $x 8.73; pi8_m2 $x 8.73 [expr {$yP - 0.35}]; pi8_v1 $x [expr {$yP - 0.35}]
        }
        # input pairs, drains inwards and sources outwards: MEP MEN (even) drawn from X, MON MOP (odd) their
        # mirror image from XR. Drains OUTN OUTP | OUTP OUTN; each output drain has one input gate wire
        # beside it (OUTN: EP, OP; OUTP: EN, ON), so the feedthrough is balanced; Wi/WiB pass beside gates.
        # Offsets: device corner, gate via, drain via, source strip (from X even, from XR odd).
        foreach {dn o x0 flip gx net dx dnet sx} {
            XMEP X 0.735 1 0.75 EP 1.32 OUTN 0.88      XMEN X 2.085 0 2.8 EN 2.23 OUTP 2.67
            XMON XR -2.815 1 -2.8 ON -2.23 OUTP -2.67 XMOP XR -1.465 0 -0.75 OP -1.32 OUTN -0.88
        } {
            set o [set $o]; foreach v {x0 gx dx sx} { set $v [expr {$o + [set $v]}] }
            pi8_dev $dn$i nfet_01v8_lvt $x0 $yP $flip w 0.42 l 0.15 {*}$nf botc 0
            # gate: contact pad widened to a via offset outwards, met2 up to its bus (pins: on to the top)
            set a [expr {min($x0 + 0.22, $gx - 0.16)}]; set b [expr {max($x0 + 0.51, $gx + 0.16)}]
            pi8_r m1 $a [expr {$yP + 0.71}] $b [expr {$yP + 0.94}]
            pi8_v1 $gx [expr {$yP + 1.05}]
            set ytop [dict get $bus $net]; pi8_v2 $gx $ytop
            if {($s == 2 && $net eq "EP") || ($s == 5 && $net eq "OP")} { set ytop $H }
            pi8_m2 $gx [expr {$yP + 1.05}] $ytop
            # drain: via on the strip, met2 up to the output bus; all four drain wires run up to the upper
            # (OUTN) bus so that OUTP and OUTN wires cross the same buses
            pi8_v1 $dx [expr {$yP + 0.34}]; pi8_m2 $dx [expr {$yP + 0.34}] [dict get $bus OUTN]
            pi8_v2 $dx [dict get $bus $dnet]
            # source: down to the met1 strap under the pair that the switch drain comes up to
            pi8_r m1 [expr {$sx - 0.115}] [expr {$yP - 0.5}] [expr {$sx + 0.115}] [expr {$yP + 0.3}]
        }
        pi8_r m1 [expr {$X + 0.765}] [expr {$yP - 0.5}] [expr {$X + 2.785}] [expr {$yP - 0.2}]
        pi8_r m1 [expr {$XR - 2.785}] [expr {$yP - 0.5}] [expr {$XR - 0.765}] [expr {$yP - 0.2}]
        # EN and ON pins: own drops from the top edge to their buses, 0.9 um from EP / OP
        if {$s == 2 || $s == 5} {
            set net [expr {$s == 2 ? "EN" : "ON"}]
            set gx [expr {$s == 2 ? $X + 1.65 : $XR - 1.65}]
            pi8_m2 $gx [dict get $bus $net] $H; pi8_v2 $gx [dict get $bus $net]
        }
        # inverter Wi -> WiB on xm: MIN on the VSS strap, MIP above it in the n-well, one poly gate; W comes in
        # on the gate contact from Wi (right), WiB leaves by a jog joining the two drains, to WiB (left)
        pi8_dev XMIN$i nfet_01v8 [expr {$xm - 0.365}] $yI 0 w 0.42 l 0.15 {*}$nf botc 0
        pi8_dev XMIP$i pfet_01v8 [expr {$xm - 0.545}] $yIP 0 w 2 l 0.15 {*}$nf botc 0 topc 0
        pi8_r poly [expr {$xm - 0.075}] [expr {$yI + 0.9}] [expr {$xm + 0.075}] [expr {$yIP + 0.3}]
        pi8_r m1 [expr {$xm + 0.105}] [expr {$yI - 0.2}] [expr {$xm + 0.335}] [expr {$yI + 0.3}]
        pi8_r m1 [expr {$xm + 0.105}] [expr {$yIP + 0.5}] [expr {$xm + 0.335}] [expr {$H - 1.9}]
        pi8_r m1 [expr {$xm - 0.145}] [expr {$yI + 0.71}] [expr {$XR - 0.09}] [expr {$yI + 0.94}]
        pi8_v1 $xW [expr {$yI + 0.825}]
        pi8_r m1 [expr {$X + 0.09}] [expr {$yI + 0.13}] [expr {$xm - 0.105}] [expr {$yI + 0.55}]
        pi8_r m1 [expr {$xm - 0.9}] [expr {$yI + 0.13}] [expr {$xm - 0.64}] [expr {$yIP + 0.9}]
        pi8_r m1 [expr {$xm - 0.9}] [expr {$yIP + 0.5}] [expr {$xm - 0.105}] [expr {$yIP + 0.9}]
        pi8_v1 $xWB [expr {$yI + 0.34}]
        pi8_m2 $xWB [expr {$yS + 2.405}] [expr {$yI + 0.34}]
        dict set xWi $i $xW
    }

    # input pins on the top edge: EP EN in cell column 2, ON OP at their mirror positions in column 5
    foreach {net x} [list EP [expr {$E + 2 * $P + 0.75}] EN [expr {$E + 2 * $P + 1.65}] \
                         ON [expr {$W - $E - 2 * $P - 1.65}] OP [expr {$W - $E - 2 * $P - 0.75}]] {
        pi8_pin $net m2 [expr {$x - 0.15}] [expr {$H - 0.8}] [expr {$x + 0.15}] $H
    }

    # ---- bias: diode MD in the middle of the tail row; IB line over all tail gates; IB pin in the left part
    # (w=2, drawn 2 um higher than a tail so that its gate contact meets the IB line as the tails' do)
    pi8_dev XMD nfet_01v8 [expr {$xc - 0.54}] [expr {$yT + 2.0}] 0 w 2 l 0.5 {*}$nf botc 0
    pi8_r m1 [expr {$xc - 0.51}] [expr {$yT + 4.0}] [expr {$xc - 0.28}] [expr {$yIB + 0.15}]
    pi8_r m1 [expr {$xc + 0.28}] 1.9 [expr {$xc + 0.51}] [expr {$yT + 2.2}]
    pi8_r m1 [expr {$E + $P / 2.0 - 0.3}] [expr {$yIB - 0.15}] [expr {$W - $E - $P / 2.0 + 0.3}] [expr {$yIB + 0.15}]
    set x [expr {$E + $P + 1.5}]
    pi8_pin IB m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
    pi8_m2 $x 0.8 $yIB; pi8_v1 $x $yIB

    # ---- dummies at both ends of the tail row and of the pair row, every terminal on VSS (met1 over all),
    # each where the next unit of its row would be (one column pitch out for a tail, 2 um for a pair device)
    set x [expr {$E - $P / 2.0 - 0.54}]
    foreach {x flip} [list $x 0 [expr {$W - $x - 1.08}] 1] {
        pi8_dev XDT$flip nfet_01v8 $x $yT $flip w 4 l 0.5 {*}$nf botc 0
        pi8_r m1 [expr {$x + 0.03}] 1.9 [expr {$x + 1.05}] [expr {$yT + 4.52}]
    }
    set x [expr {$E - 1.465}]
    foreach {x flip a b} [list $x 0 0.15 [expr {$x + 0.7}] [expr {$W - $x - 0.73}] 1 [expr {$W - $x - 0.7}] [expr {$W - 0.15}]] {
        pi8_dev XDP$flip nfet_01v8_lvt $x $yP $flip w 0.42 l 0.15 {*}$nf botc 0
        pi8_r m1 $a [expr {$yP + 0.13}] $b [expr {$yP + 0.94}]
    }

    # ---- loads RLP / RLN (res_high_po_1p41 l=3.58) hanging from the VDD rail, mirrored about the centre;
    # OUTP / OUTN drop from their lower heads, side by side, to the bottom pins, tapping their buses
    set yR [expr {$H - 9.41}]
    foreach {rn sgn net} {XRLP -1 OUTP XRLN 1 OUTN} {
        pi8_dev $rn res_high_po_1p41 [expr {$xc + $sgn * 1.25 - 0.705}] $yR 0 l 3.58 guard 0
        set x [expr {$xc + $sgn * 0.55}]
        pi8_v1 $x [expr {$yR + 0.5}]; pi8_m2 $x 0 [expr {$yR + 0.5}]; pi8_v2 $x [dict get $bus $net]
        pi8_pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
    }

    # ---- the six buses along the row (met3), each differential pair side by side, all of one length
    dict for {net y} $bus {
        pi8_r m3 [expr {$E + 0.5}] [expr {$y - 0.25}] [expr {$W - $E - 0.5}] [expr {$y + 0.25}]
    }
    # the two VSS shields beside the output pair, tied to the VSS end straps
    foreach y $shields {
        pi8_r m3 0.15 [expr {$y - 0.25}] [expr {$W - 0.15}] [expr {$y + 0.25}]
        foreach x [list 0.4 [expr {$W - 0.4}]] { pi8_v1 $x $y; pi8_v2 $x $y }
    }

    # ---- W pins on the bottom edge: W0..W3 in the left half, W4..W7 in the right half, none in the middle
    # 8 um, in order (W3 W2 W1 W0 | W4 W5 W6 W7). Cells 2, 5, 7 drop straight from their column; the others run
    # on met3 tracks under the tail row.
    set route {0 -5.0 0.6  1 -6.0 1.5  3 -9.75 2.4  6 23.06 3.3  4 5.0 4.2}   ;# cell, pin x - xc, track y
    foreach i {0 1 2 3 4 5 6 7} {
        set xW [dict get $xWi $i]; set x $xW; set y0 0
        foreach {j xp yt} $route {
            if {$j == $i} {
                set x [expr {$xc + $xp}]; set y0 $yt
                pi8_v2 $x $yt; pi8_v2 $xW $yt; pi8_m2 $x 0 $yt
                pi8_r m3 [expr {min($x, $xW) - 0.25}] [expr {$yt - 0.25}] [expr {max($x, $xW) + 0.25}] [expr {$yt + 0.25}]
            }
        }
        pi8_m2 $xW $y0 [expr {$yI + 0.825}]
        pi8_pin W$i m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
    }

    set ::pins(rot_pi8) $pins
    set ::size(rot_pi8) [list [pi8_q $W] [pi8_q $H]]
}

# =====================================================================================================
# rot_c2c: cml2cmos (rx/cml2cmos.sp)
# rot_c2c: layout of cml2cmos (rx/cml2cmos.sp), the CML-to-CMOS clock converter.
# 40 x 25 um, lower-left at (0, 0). Centre line x = 20: the P path (INP -> gp -> ap -> bp -> CKB) is drawn
# on the left, the N path (INN -> gn -> an -> bn -> CK) as its mirror image on the right; the replica
# (Mrn, Mrc, Mrp) sits on the centre line. Bottom to top: VSS rail with ptaps, nfet row, gap band with the
# stage wiring (met1/met2) and the crossing tracks (met3), pfet row in one n-well with an ntap/VDD strap,
# the two bias resistors, the two coupling MIMs next to INP/INN, VDD rail.
# Every transistor is a single-finger kit device (m=2/3 drawn as 2/3 columns). Inverter column: nfet below,
# pfet above, gates joined by a met1 strip through the gap band, source to its rail, drain on the side
# facing the centre, joined by a met2 line.

# Mirror helpers: d is the distance from the centre line, s = -1 (P path, left) or +1 (N path, right).
proc c2c_g {v} { expr {round($v * 200.0) / 200.0} }
proc c2c_x {s d} { c2c_g [expr {$::c2c_cx + $s * $d}] }
proc c2c_r {s layer d0 y0 d1 y1} {
    set a [c2c_x $s $d0]; set b [c2c_x $s $d1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}
# A single-finger fet with its gate centre at distance d and its diffusion bottom at yd. The nfets have
# their poly contact on top only, the pfets at the bottom only, so both face the gap band and the
# source/drain met1 columns are free towards the rails. (Offsets from the generator's bbox: nfet diff at
# +0.13 above it; pfet bbox is its n-well, diff 0.18 in from the side and 0.5 above the bottom.)
proc c2c_fet {name type s d yd w l pmos} {
    set x0 [expr {[c2c_x $s $d] - $l / 2.0 - 0.29 - ($pmos ? 0.18 : 0.0)}]
    set y0 [expr {$yd - ($pmos ? 0.5 : 0.13)}]
    dev $name $type [c2c_g $x0] [c2c_g $y0] w $w l $l nf 1 m 1 guard 0 topc [expr {!$pmos}] botc $pmos
}
# One inverter column at d: nfet (lvt, width wn) on the nfet row, pfet (width wp) on the pfet row.
proc c2c_col {s name d wn wp} {
    set yn $::c2c_yn; set yp $::c2c_yp
    c2c_fet ${name}n nfet_01v8_lvt $s $d $yn $wn 0.15 0
    c2c_fet ${name}p pfet_01v8 $s $d $yp $wp 0.15 1
    # gate strip from the nfet's top poly contact to the pfet's bottom one
    c2c_r $s m1 [expr {$d - 0.145}] [expr {$yn + $wn + 0.16}] [expr {$d + 0.145}] [expr {$yp - 0.205}]
    # sources (outer column) straight to the VSS rail and to the VDD strap
    c2c_r $s m1 [expr {$d + 0.105}] 1.9 [expr {$d + 0.335}] [expr {$yn + 0.1}]
    c2c_r $s m1 [expr {$d + 0.105}] [expr {$yp + $wp - 0.1}] [expr {$d + 0.335}] [expr {$::c2c_vs + 0.1}]
    # drains (inner column): via1 on each, one met2 line (the stage output)
    set dd [expr {$d - 0.22}]
    v1 [c2c_x $s $dd] [expr {$yn + $wn / 2.0}]
    v1 [c2c_x $s $dd] [expr {$yp + $wp / 2.0}]
    c2c_r $s m2 [expr {$dd - 0.16}] [expr {$yn + $wn / 2.0}] [expr {$dd + 0.16}] [expr {$yp + $wp / 2.0}]
}

# One signal path. s = -1: P path (gp, ap, bp, CKB); s = +1: N path (gn, an, bn, CK).
proc c2c_path {s} {
    set t [expr {$s < 0 ? "p" : "n"}]
    # columns, outer to inner: inv1 (3 fingers), inv2, cross-coupled inverter, inv3 (2 fingers), 1.2 um pitch
    set d1 {9.25 8.05 6.85}; set d2 5.65; set dx 4.45; set d3 {3.25 2.05}
    foreach d $d1 k {a b c} { c2c_col $s M1$t$k $d 0.5 1 }
    c2c_col $s M2$t $d2 1 2
    c2c_col $s Mx$t $dx 0.42 0.84
    foreach d $d3 k {a b} { c2c_col $s M3$t$k $d 1 2 }
    # input: gate met1 bar of the three inv1 columns at y 4.4, via to the gate net's met2 line at d 10.75
    c2c_r $s m1 6.705 4.25 10.91 4.55
    v1 [c2c_x $s 10.75] 4.4
    # inv1 outputs (ap/an): met2 bar at y 5.1, via and met1 stub into the inv2 gate
    c2c_r $s m2 6.25 4.94 9.19 5.26
    v1 [c2c_x $s 6.25] 5.1
    c2c_r $s m1 5.505 4.955 6.25 5.245
    # inv2 output (bp/bn): met2 stub, via, met1 bar at y 5.8 into the cross and both inv3 gates
    c2c_r $s m2 5.05 5.64 5.43 5.96
    v1 [c2c_x $s 5.05] 5.8
    c2c_r $s m1 1.905 5.655 5.05 5.945
    # cross-coupling: this path's cross output goes on met3 to the other path's inv2 output
    # (y 6.7 from the P side, 7.5 from the N side; both tracks 9.66 um long, mirror images)
    set yc [expr {$s < 0 ? 6.7 : 7.5}]
    v2 [c2c_x $s 4.23] $yc
    v2 [c2c_x $s -5.43] $yc
    c2c_r $s m3 4.23 [expr {$yc - 0.15}] -5.43 [expr {$yc + 0.15}]
    # inv3 outputs: met2 bar at y 5.1, met3 track across the centre line to the output pin's met2 drop
    # (CKB from the P path lands right of centre, CK from the N path left of it: CK left of CKB)
    c2c_r $s m2 1.67 4.94 3.19 5.26
    set yo [expr {$s < 0 ? 3.5 : 4.3}]
    v2 [c2c_x $s 1.83] $yo
    v2 [c2c_x $s -0.75] $yo
    c2c_r $s m3 1.83 [expr {$yo - 0.15}] -0.75 [expr {$yo + 0.15}]
    c2c_r $s m2 -0.9 0 -0.6 $yo
    # coupling MIM (6.5 x 6.5) next to the input pin: bottom plate (met3) tabbed to the input's met2,
    # top plate (met4) tabbed out on the outer side, via3/via2 to the gate net's met2 line
    set ym [expr {$::c2c_ym + 3.45}]
    if {$s < 0} {
        dev CCp cap_mim_m3_1 [c2c_x $s 9.26] $::c2c_ym w 6.5 l 6.5
    } else {
        dev CCn cap_mim_m3_1 [c2c_x $s 0.9] $::c2c_ym w 6.5 l 6.5
        sideways
    }
    c2c_r $s m3 0.25 [expr {$ym - 0.25}] 1.1 [expr {$ym + 0.25}]
    v2 [c2c_x $s 0.5] $ym
    c2c_r $s m2 0.35 $ym 0.65 $::c2c_h
    # (via pads 1.34 um from the capm edge: capm.11)
    c2c_r $s m4 8.66 [expr {$ym - 0.3}] 11.0 [expr {$ym + 0.3}]
    v3 [c2c_x $s 10.75] $ym
    v2 [c2c_x $s 10.75] $ym
    # gate net (gp/gn): met2 line from the MIM down to the inv1 gate bar, branch to its bias resistor end;
    # the vb bus reaches the other resistor's end on this side
    c2c_r $s m2 10.59 4.4 10.91 $ym
    set yr [expr {$s < 0 ? 12.4 : 13.6}]; set yv [expr {$s < 0 ? 13.6 : 12.4}]
    c2c_r $s m2 10.59 [expr {$yr - 0.16}] 16.66 [expr {$yr + 0.16}]
    v1 [c2c_x $s 16.5] $yr
    c2c_r $s m1 16.35 [expr {min($yv, 13.0)}] 16.65 [expr {max($yv, 13.0)}]
}

proc draw_c2c {} {
    set W 40.0; set H 25.0
    set ::c2c_cx 20.0; set ::c2c_h $H
    set ::c2c_yn 2.6; set ::c2c_yp 7.4; set ::c2c_vs 9.8; set ::c2c_ym 15.2
    set cx $::c2c_cx
    # a new, empty cell even if a rot_c2c.mag lies in the working directory
    cellname create rot_c2c
    load rot_c2c

    # rails (met1, full width): VSS at the bottom over a ptap strip (substrate tie for every nfet),
    # VDD at the top, tied by met1 straps at both edges to the VDD strap over the n-well's ntaps
    rect m1 0 0 $W 2.0
    rect psubdiff 0.4 0.6 [expr {$W - 0.4}] 1.4
    rect psubdiffcont 0.6 0.915 [expr {$W - 0.6}] 1.085
    rect li 0.5 0.83 [expr {$W - 0.5}] 1.17
    rect mcon 0.6 0.915 [expr {$W - 0.6}] 1.085
    rect m1 0 [expr {$H - 2.0}] $W $H
    rect m1 0 9.8 $W 10.6
    rect m1 0 9.8 1.0 $H
    rect m1 [expr {$W - 1.0}] 9.8 $W $H
    # one n-well for all pfets, tied to VDD by an ntap strip under the VDD strap
    rect nwell [expr {$cx - 10.3}] 6.9 [expr {$cx + 10.3}] 10.9
    rect nsubdiff [expr {$cx - 10.0}] 9.95 [expr {$cx + 10.0}] 10.45
    rect nsubdiffcont [expr {$cx - 9.8}] 10.115 [expr {$cx + 9.8}] 10.285
    rect li [expr {$cx - 9.9}] 10.03 [expr {$cx + 9.9}] 10.37
    rect mcon [expr {$cx - 9.8}] 10.115 [expr {$cx + 9.8}] 10.285

    # the two paths, mirror images about the centre line
    c2c_path -1
    c2c_path 1

    # replica on the centre line: Mrn (nfet_lvt 0.5) and Mrp (pfet 1), each diode-connected by li from
    # drain to gate contact, and Mrc (2 x 1 nfet, drain and source on VSS) decoupling vb between them;
    # one met1 strip joins the three gates (vb), a met2 line takes vb up to the resistors' bus
    c2c_fet Mrn nfet_01v8_lvt 1 0 2.6 0.5 0.15 0
    c2c_fet Mrc nfet_01v8 1 0 3.9 2 1 0
    c2c_fet Mrp pfet_01v8 1 0 7.4 1 0.15 1
    rect m1 [expr {$cx - 0.335}] 1.9 [expr {$cx - 0.105}] 2.7
    rect li [expr {$cx + 0.135}] 3.0 [expr {$cx + 0.305}] 3.46
    foreach e {-1 1} {
        rect m1 [expr {$cx + $e * 0.53}] 1.9 [expr {$cx + $e * 0.76}] 4.0
    }
    rect m1 [expr {$cx - 0.335}] 8.3 [expr {$cx - 0.105}] 9.9
    rect li [expr {$cx + 0.135}] 6.995 [expr {$cx + 0.305}] 7.5
    rect m1 [expr {$cx - 0.145}] 3.26 [expr {$cx + 0.145}] 7.195
    v1 $cx 6.63
    rect m2 [expr {$cx - 0.15}] 6.63 [expr {$cx + 0.15}] 13.0
    v1 $cx 13.0

    # bias resistors (res_high_po_0p35, l = 31), horizontal, side by side across the centre line:
    # Rbp (y 12.4) from gp (left end) to vb (right end), Rbn (y 13.6) from vb (left) to gn (right);
    # the vb bus (met1, y 13.0) between them reaches both vb ends
    foreach {r y} {Rbp 12.4 Rbn 13.6} {
        dev $r res_high_po_0p35 [expr {$cx - 17.58}] [expr {$y - 0.175}] l 31 guard 0
        rotate 90
    }
    rect m1 [expr {$cx - 16.65}] 12.85 [expr {$cx + 16.65}] 13.15

    # (no IB: the converter takes no bias current, its replica sets its own bias)

    # ports in the schematic's order: met2 pins on the top/bottom edges, the rails on met1; the pins dict
    set ::pins(rot_c2c) [dict create]
    foreach {p l x0 y0 x1 y1} [list \
        INP m2 [expr {$cx - 0.65}] [expr {$H - 1.0}] [expr {$cx - 0.35}] $H \
        INN m2 [expr {$cx + 0.35}] [expr {$H - 1.0}] [expr {$cx + 0.65}] $H \
        CK  m2 [expr {$cx - 0.9}] 0 [expr {$cx - 0.6}] 1.0 \
        CKB m2 [expr {$cx + 0.6}] 0 [expr {$cx + 0.9}] 1.0 \
        VDD m1 0 [expr {$H - 2.0}] $W $H \
        VSS m1 0 0 $W 2.0] {
        set r [lmap v [list $x0 $y0 $x1 $y1] {c2c_g $v}]
        pin $p $l {*}$r
        dict set ::pins(rot_c2c) $p [list $l {*}$r]
    }
    set ::size(rot_c2c) [list $W $H]
}

# =====================================================================================================
# The top cell rotator (rx/rotator.sp)
#
# Inputs: ::size(rot_*) {W H} and ::pins(rot_*) dicts (NAME {layer x0 y0 x1 y1}) set by the leaf procs.
# Layers at this level: met1 rails and rings; met2 supply straps (outer edges), vertical signal drops and
# pin stubs; met3 vertical control channels (inside the straps' span); met4 horizontal control turns.

# centre of a leaf pin in the leaf's own coordinates
proc pc {cell name} {
    lassign [dict get $::pins($cell) $name] layer x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}
# a placed leaf's pin centre in top coordinates; mirror = 1 flips the leaf about its own vertical axis
proc tp {inst name} {
    lassign $::place($inst) cell x y mirror
    lassign [pc $cell $name] px py
    lassign $::size($cell) w h
    if {$mirror} { set px [expr {$w - $px}] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}
proc place {inst cell x y {mirror 0}} {
    set ::place($inst) [list $cell $x $y $mirror]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    # sideways flips the selection in place, about its own box
    if {$mirror} { sideways }
    identify $inst
}
# a wire of width w from (x0, y0) to (x1, y1), horizontal or vertical
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}
# a stack of vias from met2 up to met4 (or met3) at (x, y)
proc up24 {x y} { v2 $x $y; v3 $x $y }

# the height of the met4 turn that reaches a leaf's control pin (rows set in draw_top)
# (IB's turns sit one row above a VSS shield row, row 4, that keeps them off the W3 and S3 turns below)
proc turn_y {inst pinn port} {
    switch -glob -- "$inst $pinn" {
        "Xpi IB"  { return [expr {$::row(w) + 5 * 0.8}] }
        "Xpi W*"  { return [expr {$::row(w) + ([string index $pinn 1] % 4) * 0.8}] }
        "Xdrv* I*" { return [expr {$::row(s) + [string index $pinn 1] * 0.8}] }
        "Xse* IB" { return [expr {$::row(s) + 5 * 0.8}] }
    }
    error "turn_y: no row for $inst $pinn"
}

proc draw_top {} {
    cellname rename (UNNAMED) rotator
    load rotator
    lassign $::size(rot_sel4) ws hs
    lassign $::size(rot_pi8) wp hp
    lassign $::size(rot_c2c) wc hc
    # --- floorplan numbers (um)
    set chan 8.0          ;# each side: supply straps (met2) under the control channel (met3)
    set gr 1.6            ;# guard ring centre line to the widest leaf
    set gap_s 1.0         ;# between the two selectors
    set core [expr {max(2 * $ws + $gap_s, $wp, $wc)}]
    set wb [expr {2 * $chan + 2 * $gr + $core}]
    set xm [expr {$wb / 2.0}]
    set rail 3.0
    # rows, bottom up: VSS rail, converter ring, W turns, CML ring (interpolator, S turns, selectors), VDD rail
    set yc0 [expr {$rail + 1.0}]                      ;# converter ring, bottom centre line
    set yc  [expr {$yc0 + $gr}]                       ;# converter leaf
    set yc1 [expr {$yc + $hc + $gr}]                  ;# converter ring, top centre line
    set yw  [expr {$yc1 + 1.2}]                       ;# first W turn
    set yr0 [expr {$yw + 6 * 0.8 + 0.8}]              ;# CML ring, bottom
    set yp  [expr {$yr0 + $gr}]                       ;# interpolator
    set ys0 [expr {$yp + $hp + 1.0}]                  ;# first S turn
    set ydr [expr {$ys0 + 6 * 0.8 + 0.6}]             ;# the selectors' drivers (rot_drv4)
    set ysl [expr {$ydr + [lindex $::size(rot_drv4) 1]}]  ;# selectors, right on their drivers
    set yr1 [expr {$ysl + $hs + $gr}]                 ;# CML ring, top
    set hb  [expr {$yr1 + 1.0 + $rail}]
    set ::wb $wb; set ::hb $hb
    set ::row(w) $yw
    set ::row(s) $ys0

    # --- the leaves: converter and interpolator centred; selectors mirror-symmetric about the centre line
    place Xc2c rot_c2c [expr {$xm - $wc / 2.0}] $yc
    place Xpi rot_pi8 [expr {$xm - $wp / 2.0}] $yp
    place Xsele rot_sel4 [expr {$xm - $gap_s / 2.0 - $ws}] $ysl
    place Xselo rot_sel4 [expr {$xm + $gap_s / 2.0}] $ysl 1
    place Xdrve rot_drv4 [expr {$xm - $gap_s / 2.0 - $ws}] $ydr
    place Xdrvo rot_drv4 [expr {$xm + $gap_s / 2.0}] $ydr 1

    # --- guard rings (ptap, VSS): one around the CML part, one around the converter
    set rx0 $chan
    set rx1 [expr {$wb - $chan}]
    ring psc psd $rx0 $yr0 $rx1 $yr1
    ring psc psd $rx0 $yc0 $rx1 $yc1

    # --- block rails and supply straps (met2 at the outer edges, VSS outermost)
    rect m1 0 0 $wb $rail
    rect m1 0 [expr {$hb - $rail}] $wb $hb
    foreach {x0 x1 net} [list 0 1.5 VSS 1.8 3.3 VDD [expr {$wb - 1.5}] $wb VSS [expr {$wb - 3.3}] [expr {$wb - 1.8}] VDD] {
        rect m2 $x0 0.3 $x1 [expr {$hb - 0.3}]
        set xv [expr {($x0 + $x1) / 2.0}]
        set yv [expr {$net eq "VSS" ? $rail / 2.0 : $hb - $rail / 2.0}]
        foreach dy {-0.9 -0.3 0.3 0.9} { v1 $xv [expr {$yv + $dy}] }
        set ::strap($net,[expr {$x0 < $xm ? "l" : "r"}]) $xv
    }
    # rings to the VSS straps: met1 bridges under the VDD straps
    foreach y [list $yc0 $yc1 $yr0 $yr1] {
        wire m1 0.6 $::strap(VSS,l) $y $rx0 $y
        wire m1 0.6 $rx1 $y $::strap(VSS,r) $y
        v1 $::strap(VSS,l) $y; v1 $::strap(VSS,r) $y
    }
    # each leaf's VSS rail to its ring (met1), its VDD rail to the VDD strap (met2 across the ring); the
    # selectors on their outer sides, their VSS rails joined across the gap between them
    foreach {inst sides} {Xc2c {l r} Xpi {l r} Xsele l Xselo r} {
        lassign $::place($inst) cell x y mirror
        lassign $::size($cell) w h
        set yv [expr {$y + $h - 1.0}]
        foreach side $sides {
            if {$side eq "l"} {
                rect m1 [expr {$rx0 + 0.2}] $y [expr {$x + 0.01}] [expr {$y + 2.0}]
                set xa [expr {$rx0 + 0.8}]; set xe $x; set xs $::strap(VDD,l)
            } else {
                rect m1 [expr {$x + $w - 0.01}] $y [expr {$rx1 - 0.2}] [expr {$y + 2.0}]
                set xa [expr {$rx1 - 0.8}]; set xe [expr {$x + $w}]; set xs $::strap(VDD,r)
            }
            rect m1 [expr {min($xa, $xe) - 0.3}] [expr {$yv - 0.6}] [expr {max($xa, $xe) + 0.01}] [expr {$yv + 0.6}]
            wire m2 1.0 $xa $yv $xs $yv
            foreach xv [list $xa $xs] { v1 $xv [expr {$yv - 0.25}]; v1 $xv [expr {$yv + 0.25}] }
        }
    }
    rect m1 [expr {$xm - $gap_s / 2.0 - 0.01}] $ysl [expr {$xm + $gap_s / 2.0 + 0.01}] [expr {$ysl + 2.0}]
    # the drivers (rot_drv4): VSS rail (1 um) to the ring and across the gap, VDD strap (y 6.9 to 7.7 in the
    # cell) to the VDD strap on the outer side, as the leaves' rails
    foreach {inst side} {Xdrve l Xdrvo r} {
        lassign $::place($inst) cell x y mirror
        set yv [expr {$y + 7.3}]
        if {$side eq "l"} {
            rect m1 [expr {$rx0 + 0.2}] $y [expr {$x + 0.01}] [expr {$y + 1.0}]
            set xa [expr {$rx0 + 0.8}]; set xe $x; set xs $::strap(VDD,l)
        } else {
            rect m1 [expr {$x + $ws - 0.01}] $y [expr {$rx1 - 0.2}] [expr {$y + 1.0}]
            set xa [expr {$rx1 - 0.8}]; set xe [expr {$x + $ws}]; set xs $::strap(VDD,r)
        }
        rect m1 [expr {min($xa, $xe) - 0.3}] [expr {$yv - 0.4}] [expr {max($xa, $xe) + 0.01}] [expr {$yv + 0.4}]
        wire m2 1.0 $xa $yv $xs $yv
        foreach xv [list $xa $xs] { v1 $xv [expr {$yv - 0.25}]; v1 $xv [expr {$yv + 0.25}] }
    }
    rect m1 [expr {$xm - $gap_s / 2.0 - 0.01}] $ydr [expr {$xm + $gap_s / 2.0 + 0.01}] [expr {$ydr + 1.0}]

    # --- phase inputs: the selectors' input pins straight up to the top edge
    foreach {inst pin port} {Xsele AP PH0 Xsele AN PH4 Xsele BP PH2 Xsele BN PH6
                             Xselo AP PH1 Xselo AN PH5 Xselo BP PH3 Xselo BN PH7} {
        lassign [tp $inst $pin] x y
        wire m2 0.4 $x $y $x [expr {$hb - 0.3}]
        pin $port m2 [expr {$x - 0.2}] [expr {$hb - 0.6}] [expr {$x + 0.2}] $hb
    }
    # --- selector outputs to the interpolator inputs, interpolator outputs to the converter: met2, one
    # horizontal jog each, the pairs side by side and the odd side the mirror image of the even side. Of two
    # wires moving left the left one jogs higher, moving right the right one, so that they never cross.
    foreach {a pa b pb a2 pa2 y0} [list \
            Xsele OUTP Xpi EP Xsele OUTN [expr {$yp + $hp + 0.3}] Xsele OUTN Xpi EN Xsele OUTP [expr {$yp + $hp + 0.3}] \
            Xselo OUTP Xpi OP Xselo OUTN [expr {$yp + $hp + 0.3}] Xselo OUTN Xpi ON Xselo OUTP [expr {$yp + $hp + 0.3}] \
            Xpi OUTP Xc2c INP Xpi OUTN [expr {$yc1 + 0.5}] Xpi OUTN Xc2c INN Xpi OUTP [expr {$yc1 + 0.5}]] {
        lassign [tp $a $pa] xa ya
        lassign [tp $b $pb] xb yb
        lassign [tp $a2 $pa2] xa2 ya2
        set high [expr {($xb < $xa) == ($xa < $xa2)}]
        set yjj [expr {$y0 + ($high ? 0.6 : 0)}]
        wire m2 0.4 $xa $ya $xa $yjj
        wire m2 0.4 $xa $yjj $xb $yjj
        wire m2 0.4 $xb $yjj $xb $yb
    }
    # --- clock outputs straight down to the bottom edge
    foreach {pinn port} {CK CK CKB CKB} {
        lassign [tp Xc2c $pinn] x y
        wire m2 0.4 $x $y $x 0.3
        pin $port m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
    }

    # --- control channels: met3 verticals from the bottom edge, met4 turns (each pin its own row), via stacks
    # down onto the leaf pins' met2.
    # IB, the tails' common gate line, has a VSS shield (SHIELD) between it and the controls: its met3 vertical
    # beside IB's, and a met4 row under each of IB's turns (row 4 of the W and the S rows). Unshielded, SE3's
    # vertical beside IB's coupled 9.4 fF onto IB (and the W3 turn 1.6 fF): a selector change stepped every
    # tail of the rotator (docs/failures/rot-sel4-boundary-kick.md).
    set left  [list IB {Xsele IB Xselo IB Xpi IB} SHIELD {} SE3 {Xdrve I3} SE2 {Xdrve I2} SE1 {Xdrve I1} \
                    SE0 {Xdrve I0} W0 {Xpi W0} W1 {Xpi W1} W2 {Xpi W2} W3 {Xpi W3}]
    set right [list SO3 {Xdrvo I3} SO2 {Xdrvo I2} SO1 {Xdrvo I1} SO0 {Xdrvo I0} \
                    W7 {Xpi W7} W6 {Xpi W6} W5 {Xpi W5} W4 {Xpi W4}]
    set pitch 0.8
    foreach side {left right} {
        set k 0
        foreach {port targets} [set $side] {
            set xl [expr {$side eq "left" ? 0.6 + $k * $pitch : $wb - 0.6 - $k * $pitch}]
            if {$port eq "SHIELD"} {
                # the VSS shield: met3 up beside IB to its shield rows, met4 along each row past IB's last drop,
                # via2 down onto the VSS strap (met2) under it every 10 um
                set yws [expr {$::row(w) + 4 * $pitch}]; set yss [expr {$::row(s) + 4 * $pitch}]
                wire m3 0.4 $xl 0.3 $xl $yss
                foreach {y xe} [list $yws [expr {[lindex [tp Xpi IB] 0] + 0.8}] \
                                     $yss [expr {[lindex [tp Xselo IB] 0] + 0.8}]] {
                    wire m4 0.4 $xl $y $xe $y
                    v3 $xl $y
                }
                for {set y 1.5} {$y < $yss} {set y [expr {$y + 10.0}]} { v2 $xl $y }
                incr k
                continue
            }
            set ytop 0
            foreach {inst pinn} $targets {
                lassign [tp $inst $pinn] xp yp0
                # the turn: below the pin's leaf (W and the interpolator's IB) or above it (S and selector IB)
                set yt [turn_y $inst $pinn $port]
                set ytop [expr {max($ytop, $yt)}]
                wire m4 0.4 $xl $yt $xp $yt
                v3 $xl $yt
                up24 $xp $yt
                wire m2 0.4 $xp $yt $xp $yp0
            }
            wire m3 0.4 $xl 0.3 $xl $ytop
            pin $port m3 [expr {$xl - 0.2}] 0 [expr {$xl + 0.2}] 0.6
            incr k
        }
    }
    # --- supply ports on the block rails
    pin VDD m1 0 [expr {$hb - $rail}] $wb $hb
    pin VSS m1 0 0 $wb $rail
}

# =====================================================================================================
# The run: the three leaves, the top cell, the GDS (make layout runs this from the project's root).
draw_sel4
draw_drv4
draw_pi8
draw_c2c
draw_top
select top cell
file mkdir build/gds
gds write build/gds/rotator.gds
puts [format "rotator: %.2f x %.2f um (%.0f um2), pitch in a row of four %.2f um; wrote build/gds/rotator.gds" \
    $::wb $::hb [expr {$::wb * $::hb}] [expr {$::wb + 2.0}]]
quit -noprompt
