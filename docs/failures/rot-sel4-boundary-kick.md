# Rotator: the 4 kohm selectors kick harder at their own boundary change

**Seen.** With cml_sel4 at 100 uA into 4 kohm loads (it was 200 uA into 2 kohm), the rotator row bench at
slow on the extracted rotator (IB at 69.4 uA; run folder build/co/rot_s1) still met its row (INL 2.18
degrees, no code-step glitch), but the even selector's own change at the 39 | 40 boundary moved one CKB
edge further beyond the step's range: boundary_excursion_ps 82.2 ps going down (40 -> 39) and 34.2 ps going
up, against 47.2 and 20.4 ps with the 200 uA selectors; 55 -> 56 gave 43.1 ps on CK. The idle selector's
shift (idle_selector_shift_ps) was 18.1 ps (about 13 before). On the design of c40abdb: 81.58 ps at slow
(signoff sim, build/co/base_rot_slow, 2026-12-21); the boundary bench (bench/rows/boundary.sp, every
boundary both ways at four or more landings, CMOS-driven controls) gave 69.3 ps at slow
(build/co/bnd_base_slow, its first version), the worst at 55 -> 56 and 40 -> 39.

**First guesses that did not explain it.** The shaping capacitor: the same bench at slow with the
selector's capacitor changed gave 73.2 ps with none (build/co/rot_x0), 82.2 ps with the two 2 x 2 um MIMs
in series (4.8 fF) and 101.8 ps with two crossed 2 x 2 um MIMs in parallel (19 fF, build/co/rot_x); INL
2.22, 2.18 and 2.15 degrees. The tail switches' size: MS0..3 at 2 x w=2 instead of 2 x w=4 gave 86.5 ps
(build/co/rot_ms2).

**Cause (isolated, 2026-12-21).** Three things, found on the extraction of c40abdb by hand runs of the
boundary bench's first version at slow with that netlist edited (build/co/scr_x1 to scr_x8, scr_s0 and
scr_s1; the edits by build/co/xform.py and short.py, screening scripts, not project code):
1. The worst of it was wiring, not the selector: in the rotator's left control channel IB's met3 line ran
   beside SE3's, 0.8 um apart over some 90 um, 9.4 fF (and the W3 turn 1.6 fF beside IB's turn; both in
   the extraction). SE3 swinging 1.71 V stepped IB by some 20 mV (v(ib) 0.84 -> 0.82 V in a short hand run
   of the 40 -> 39 crossing): every tail of the rotator (both selectors and the interpolator) lost current
   for about a nanosecond, the interpolator's output common mode rose, and the pseudo-differential
   converter moved its edges; the odd selector's own output crossing moved by 27 ps though nothing of it
   had changed (scr_s0). S3 is the only select beside IB, hence 39 | 40 and 55 | 56. Those two capacitors
   moved to VSS in the netlist: 16.7 ps (scr_x4; the worst now 24 -> 23).
2. The selector's switching: S3 falling and S2 rising together left both switches near VDD/2 with their
   sources at 0.61 to 0.71 V, neither conducting; the tail fell to 0.18 V and the new pair's floated source
   (1.25 V) met it (scr_s0). Make-before-break drivers (added to that netlist) took most boundaries from 4
   to 9 ps down to 1 to 3 ps (69.3 -> 59.8 ps with the coupling left in, scr_x1; 16.7 -> 17.1 with it out,
   scr_x3, the worst there being the interpolator's).
3. The interpolator's weight switches break before they make when W falls (its header's known weakness):
   the B word of 24 -> 23 (W7 falling) landing about 220 ps before a CKB edge moved it 16.7 ps. The W
   inverter's pfet at w=2 (its threshold above mid-rail, so the even switch closes before the odd one
   opens) took that to 7.6 ps (scr_x7; with the inverter's nfet at l=1 as well 8.3 ps, scr_x6, at l=0.3
   7.6 ps, scr_x8; with l=1 and the drivers 8.7 ps, scr_x5).

**Fix (the design of this note's revision).** The layout shields IB: a VSS met3 line between IB and SE3 in
the channel and a VSS met4 row under each of IB's turns (IB's coupling to any control line is now under
0.6 fF in the extraction); cml_sel4 drives each steering switch through a make-before-break driver (two
inverters: fast rise, slow fall), drawn as the cell rot_drv4 under each selector; cml_pi8's W inverter has
a w=2 pfet. No IB decoupling capacitor and no keep-alive current were added: with the coupling gone the
figure is a fifth of the limit, and a keep-alive current in an idle pair would put its phase into the
output. Figures (boundary bench, extracted rotator loaded as ROT2, 2026-12-21): 5.36 / 5.64 / 4.10 ps at
slow / tt / fast (signoff sim build/co/bnd_fin_CORNER), against 68.21 / 68.44 / 66.56 ps for the rotator
of c40abdb in the same deck (hand runs build/co/bnd_old_CORNER); the rotator row bench at slow 2.92 ps
(build/co/rot_fin_slow). Steps on the way, boundary bench at slow: the shield alone 16.8 ps
(build/co/bnd_shield_slow), with the drivers 17.6 ps (build/co/bnd_mbb_slow, the worst the
interpolator's 24 -> 23), with the interpolator's inverters too 7.1 ps (build/co/bou_all_slow); those on
the bench's first version.

**Left.** The idle selector still moves the settled phase by its choice (idle_selector_shift_ps about
17.6 ps at slow, docs/failures/rot-idle-selector.md); it lies between the two codes' phases and so is no
excursion. The model bench's rotator table deck holds the row deck's circuit (IB 69.4 uA, the 100 uA
selectors); no model bench run of this revision is recorded here.
