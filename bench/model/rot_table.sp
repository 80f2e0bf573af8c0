rot_table: the model's rotator table: CK and CKB phase at each of the 64 codes, one sweep up (bench model)
* Run by bench/model.tcl (run rotator, at the model bench's corner) and measured by
* bench/measure/rot_table.py, which reads rot_table.raw from the run folder, writes the per-code table to
* rot_table.csv there (read by bench/model/build_params.py) and prints inl_deg, dnl_deg, delay_c0_ps, the
* glitch count and the edge excursions at the octant boundaries.
*
* Circuit: the rotator row deck's (bench/rows/rotator.sp, between the circuit marks; a test keeps the two
* equal): the drawn rotator, extracted, on the bench phases, its controls driven through 1 kohm and 200 um of
* wire. That deck's header gives the reasons for each part. Its loads are ROT2's of giquart_afe (each output
* one clk_buf, the retiming trees behind E1's and E3's sampler clocks); the clock paths deck
* (bench/model/clk_paths.sp) measures, at one code, what CK and CKB move by under the other rotators' loads,
* and bench/model/build_params.py moves this table's phases by that (rot_ck_s, rot_ckb_s); the table keeps
* the code-to-code shape.
*
* Start: the converter (cml2cmos) is AC coupled (90 fF into 30 kohm to its replica threshold): from an
* operating point with the phases at rest its gates start 0.2 V off their running average and need some
* 30 ns to centre. Here the .control section first solves the operating point at code 0, then starts the
* transient with the interpolator's outputs (xrot.outp, xrot.outn, the converter's inputs) held by .ic at
* their mean plus a tenth of each one's offset from it, which leaves the coupling capacitors at about their
* running charge: CK's phase is then within 20 ps at the first edge and 0.2 ps by 20 ns (tt, hand runs),
* against 270 ps and 2 ps from the plain operating point. The .ic holds only the initial solution.
*
* Sweep: code 0 until the first word (at or after tfirst = 20 ns), then up through every code and the wrap
* 63 -> 0: 64 code steps in 72 control words. At an octant boundary b = 8k (steps 7 -> 8, ..., 63 -> 0)
* the step takes two words in the logic's order (the block list: a selector changes only while its pair
* has no cell; rtl/rot_ctrl.sv): the cells first (the selectors of b - 1 with the cells of b, b's
* phase), then the selectors, as the logic does on its clock's rising and falling edges. Each word comes
* tdw = 4 ns (two periods) after the one before, plus 31.25 ps when that one moved the phase by a code,
* plus tkick = 6 ns after a boundary's second word, so that every word falls at the same place against CK:
* 0.5 ns after the CK rising edge of the code it leaves, taken as tref + c x 31.25 ps + dguess (tref =
* PH0's mid-swing crossing, 1.075 ns; dguess = 0.6 ns, the code-0 delay at tt; 0.59 ns at tt and 0.76 ns
* at slow were measured). After each word CKB rises 0.5 ns later, CK 1.5 ns, CKB 2.5 ns, CK 3.5 ns, and
* the next word follows at 4.03 ns (10 ns after a boundary's second word).
*
* Why this length is enough: a code's settled phase is taken from the CK and CKB rising edges from 2 ns
* after each word into it to the next word: one of each, 2.5 and 3.5 ns after the step (a delay error of
* up to 0.5 ns still keeps them in that window). After a boundary's second word the selector's change
* kicks the next edge (up to 48 ps on CKB at 55 -> 56, docs/failures/rot-idle-selector.md) and its tail
* takes longer: there the window runs from 6 to 10 ns (two edges of each; 4 ps of tail was left at
* 2.4 ns). After a step the converter's AC coupling carries a small share of it (the half period that the
* step stretches): about 1 ps at the first CK edge, decaying with the coupling's time constant of about
* 2 ns, so these edges sit some 0.3 to 0.8 ps from fully settled, with the sign of the step; the row deck's
* two sweeps (8 ns a code, up and down) see it both ways and differ by up to 2.3 ps on CK and 5.6 ps on
* CKB. One sweep up is what the model's table needs (one phase per code); the wrap and a second dwell at
* code 0 give the DNL of the wrap, the excursion at that boundary and a check of the start (c0_repeat_ps:
* code 0 at the end less code 0 before the first word, 0.3 ps at tt, 1.0 ps at slow).
* Compared at tt and slow (hand runs of this deck in build/h1/tab2/tt and build/h1/tab2/slow against the
* row deck as the model bench ran it before this deck, 5 ps and SPARSE, in build/base/model_tt and
* build/base/model_slow; all on the extracted rotator): CK per code within 1.1 ps (tt) and 2.1 ps (slow)
* of the mean of the row deck's two sweeps (the table the model took from it), CKB within 3.5 and 3.6 ps;
* INL 1.91 and 1.61 degrees against that table's 2.05 and 1.64, DNL 1.63 and 1.28 against 1.66 and 1.38.
* The row deck's own inl_deg, the worse sweep, was 2.07 and 1.85 (at slow the down sweep's code 63, after
* the wrap crossed in one word).
*
* Simulation: KLU, the trapezoidal rule, a 20 ps maximum step. Gear (order 2) at 10 ps was this deck's
* integration before (against 5 ps it had moved codes by 0.6 ps at most, build/h1/tab/tt5 against
* build/h1/tab/tt; gear at 20 ps moved single codes by up to 2 ps and INL and DNL by 0.2 degrees at fast,
* gear's damping of the edges). The trapezoidal rule does not damp: at 20 ps it holds every code's CK and
* CKB phase within 0.27 ps (slow) and 0.40 ps (tt) of gear at 10 ps, INL and DNL within 0.02 degrees, the
* glitch count and excursions alike (hand runs build/co/x/tab_trap20_slow and build/co/x/tab_new_tt, the
* extracted rotator, against the model bench's runs build/base/model_slow and build/base/model_tt); at
* 40 ps codes moved by 2.7 ps (build/co/x/tab_trap40_slow). The bench phases are the row deck's,
* bench/parts/phases_fn.sp (phases.sp's waveforms without its breakpoints; that part's header gives the
* reason). Against gear at 10 ps on phases.sp (the model bench's runs build/base/model_tt and
* build/base/model_slow), this deck (hand runs build/co/x/tab_fn_tt and build/co/x/tab_fn_slow, the
* extracted rotator) holds every code's CK and CKB phase within 0.76 ps (tt) and 0.63 ps (slow), INL 2.075
* against 2.037 and 2.079 against 2.069 degrees, DNL 1.692 against 1.686 and 1.688 against 1.667, no
* glitch, boundary_excursion_ps 52.76 against 52.45 and 61.12 against 61.49; at fast (hand runs of both
* decks in build/co/x/fast) codes within 0.99 ps, INL 2.103 against 2.161, DNL 1.993 against 1.998. The
* run is about 359 ns:
* 70,353 Newton iterations at tt against 145,684 (18,542 time points against 44,899), 41 s (tt) and 38 s
* (slow) of CPU on a loaded machine against the reference runs' 110 s and 106 s on an idle one.
*
* Measurements (bench/measure/rot_table.py): as the row deck's (bench/measure/rotator.py), on this sweep:
* - ck/ckb per code: mean raw phase (edge less the latest rising zero crossing of v(ph0) - v(ph4)) of the
*   rising VDD/2 crossings in the windows above, unwrapped along the ideal ladder; code 0 from its dwell
*   after the wrap (reached by a +1 step like every other code); a boundary's intermediate word is a dwell
*   of its own, not its code's (the selector without a cell moves the phase by its choice:
*   idle_selector_shift_ps);
* - inl_deg, dnl_deg: against the ideal 5.625-degree ladder, the mean removed, the wrap step included;
* - boundary_excursion_ps: the largest excursion of a CK or CKB rising edge beyond the range from the
*   settled phase of the dwell before a boundary crossing's word to that of the dwell after it (per
*   crossing boundary_excursion_OLD_NEW_ps); step_excursion_ps for the other steps; each word falls 0.5 ns
*   after a CK edge, so this sweep sees one place in the period (the row deck spreads them);
* - code_step_glitches: the row deck's glitch detector from 10 ns on;
* - idd_rotator_ma: the deck's mean supply current from the first word to the end (rotator and its loads).
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' cells: listed cells in signoff/giquart.toml (the model bench serves them all)
* --- circuit (begin)
.include rx/clk_buf.sp
.include rx/sa_sampler.sp
.include rx/cmos_inv.sp
.include bench/parts/phases_fn.sp
.include bench/parts/ibias.sp

Vdd vdd 0 {vdd}

* --- bench phases, with the other three rotators' pins and 300 um of wire on each net
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases_fn
Cph0 ph0 0 60f
Cph1 ph1 0 60f
Cph2 ph2 0 60f
Cph3 ph3 0 60f
Cph4 ph4 0 60f
Cph5 ph5 0 60f
Cph6 ph6 0 60f
Cph7 ph7 0 60f

* --- bias: 69.4 uA from the bias block's mirror output (three w=2 l=0.5 diodes in the rotator share it)
Xib ib ibias_src i=69.4u rp=10Meg cp=0.2p

* --- the rotator
Xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0 se1 se2 se3 so0 so1 so2 so3
+ w0 w1 w2 w3 w4 w5 w6 w7 ck ckb ib vdd 0 rotator

* --- controls: PWL levels set by the .control section (code 0 until then), 1 kohm, 200 um of wire
Vse0 se0s 0 PWL(0 {vdd} 1 {vdd})
Vse1 se1s 0 PWL(0 0 1 0)
Vse2 se2s 0 PWL(0 0 1 0)
Vse3 se3s 0 PWL(0 0 1 0)
Vso0 so0s 0 PWL(0 {vdd} 1 {vdd})
Vso1 so1s 0 PWL(0 0 1 0)
Vso2 so2s 0 PWL(0 0 1 0)
Vso3 so3s 0 PWL(0 0 1 0)
Vw0 w0s 0 PWL(0 0 1 0)
Vw1 w1s 0 PWL(0 0 1 0)
Vw2 w2s 0 PWL(0 0 1 0)
Vw3 w3s 0 PWL(0 0 1 0)
Vw4 w4s 0 PWL(0 0 1 0)
Vw5 w5s 0 PWL(0 0 1 0)
Vw6 w6s 0 PWL(0 0 1 0)
Vw7 w7s 0 PWL(0 0 1 0)
Rse0 se0s se0 1k
Rse1 se1s se1 1k
Rse2 se2s se2 1k
Rse3 se3s se3 1k
Rso0 so0s so0 1k
Rso1 so1s so1 1k
Rso2 so2s so2 1k
Rso3 so3s so3 1k
Rw0 w0s w0 1k
Rw1 w1s w1 1k
Rw2 w2s w2 1k
Rw3 w3s w3 1k
Rw4 w4s w4 1k
Rw5 w5s w5 1k
Rw6 w6s w6 1k
Rw7 w7s w7 1k
Cwse0 se0 0 30f
Cwse1 se1 0 30f
Cwse2 se2 0 30f
Cwse3 se3 0 30f
Cwso0 so0 0 30f
Cwso1 so1 0 30f
Cwso2 so2 0 30f
Cwso3 so3 0 30f
Cww0 w0 0 30f
Cww1 w1 0 30f
Cww2 w2 0 30f
Cww3 w3 0 30f
Cww4 w4 0 30f
Cww5 w5 0 30f
Cww6 w6 0 30f
Cww7 w7 0 30f

* --- CK and CKB loads, as ROT2 of giquart_afe (rx/giquart_afe.sp): each output 50 um of wire (7.5 fF) and one
* clk_buf, its sampler's clock (E1 on CK, E3 on CKB); behind them 100 um of wire (15 fF) and a real
* sa_sampler on each sampler clock, the retiming trees' clk_buf (two on E1's clock for RCK0 and RCK1, one on
* E3's for RCKB) and E3's three balancing cmos_inv
Cwck ck 0 7.5f
Cwckb ckb 0 7.5f
Xbe1 ck cke1 vdd 0 clk_buf
Xbe3 ckb cke3 vdd 0 clk_buf
Cwcke1 cke1 0 15f
Cwcke3 cke3 0 15f
Xbr0 cke1 rck0 vdd 0 clk_buf
Xbr1 cke1 rck1 vdd 0 clk_buf
Xbrb cke3 rckb vdd 0 clk_buf
Xbal0 cke3 bal0 vdd 0 cmos_inv
Xbal1 cke3 bal1 vdd 0 cmos_inv
Xbal2 cke3 bal2 vdd 0 cmos_inv
* 100 um of wire on each retiming clock
Cwrck0 rck0 0 15f
Cwrck1 rck1 0 15f
Cwrckb rckb 0 15f
* sampler clocks: real samplers, inputs 20 mV apart about VDD - 0.25 V through 500 ohm and 200 um of wire
Vsp spx 0 {vdd-0.24}
Vsn snx 0 {vdd-0.26}
Rsp spx sp 500
Rsn snx sn 500
Cwsp sp 0 30f
Cwsn sn 0 30f
Xse1 sp sn cke1 qe1 qbe1 vdd 0 sa_sampler
Xse3 sp sn cke3 qe3 qbe3 vdd 0 sa_sampler
Cwqe1 qe1 0 4.5f
Cwqbe1 qbe1 0 4.5f
Cwqe3 qe3 0 4.5f
Cwqbe3 qbe3 0 4.5f
* TSPC clock gates: RCK0 and RCK1 eight flops each, RCKB four flops and the divide-by-2
XLr0p1 vdd rck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr0p2 vdd rck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr0n1 0 rck0 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr0n2 0 rck0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1p1 vdd rck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLr1p2 vdd rck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLr1n1 0 rck1 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLr1n2 0 rck1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrbp1 vdd rckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 m=5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XLrbp2 vdd rckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLrbn1 0 rckb 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLrbn2 0 rckb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- circuit (end)

.param tfirst=20n tdw=4n tkick=6n tedge=100p dguess=0.6n roff=0.5n tmaxstep=20p
.csparam vddc={vdd}
.csparam tfirstc={tfirst}
.csparam tdwc={tdw}
.csparam tkickc={tkick}
.csparam tedgec={tedge}
.csparam dguessc={dguess}
.csparam roffc={roff}
.csparam tmaxc={tmaxstep}
* the interpolator's outputs at the start of the transient (set by the .control section from the
* operating point)
.param vicp=0 vicn=0
.ic v(xrot.outp)={vicp} v(xrot.outn)={vicn}

.options method=trap klu

.control
set num_threads=1
set filetype=binary
* --- the start: the operating point at code 0 (the sources' levels before any word), then the .ic
op
let vcm = (v(xrot.outp) + v(xrot.outn))/2
let vp = vcm + 0.1*(vcm - v(xrot.outp))
let vn = vcm + 0.1*(vcm - v(xrot.outn))
echo "start: interpolator outputs $&vp $&vn V (operating point mean $&vcm V)"
alterparam vicp = $&vp
alterparam vicn = $&vn
reset
* --- the words (see the header): word w drives the selectors of code wsel[w] and the cells of code
* wcel[w] from time wt[w]
let per = 2e-9
let lsb = per/64
let tref = 1e-9 + 75e-12
let nw = 72
let wt = vector(nw)
let wsel = vector(nw)
let wcel = vector(nw)
let d = tref + dguessc + roffc - tfirstc
let tw = tfirstc + d - per*floor(d/per)
let w = 0
let i = 0
while i < 64
  let cnew = (i + 1) % 64
  if (cnew % 8) eq 0
* an octant boundary going up: the cells of the new code first, the selectors a word later
    let wsel[w] = i
    let wcel[w] = cnew
    let wt[w] = tw
    let w = w + 1
    let tw = tw + tdwc + lsb
    let wsel[w] = cnew
    let wcel[w] = cnew
    let wt[w] = tw
    let w = w + 1
    let tw = tw + tdwc + tkickc
  else
    let wsel[w] = cnew
    let wcel[w] = cnew
    let wt[w] = tw
    let w = w + 1
    let tw = tw + tdwc + lsb
  end
  let i = i + 1
end
if w ne nw
  echo "rot_table schedule: $&w words, expected 72"
  quit 1
end
* the last dwell: its CK edge 3.5 ns after the last word, with 0.5 ns for the corner's delay
let tstopv = tw + 0.6e-9
* --- the code map (docs/interfaces.md): k = c div 8, m = c mod 8; even select k/2 (k even) or
* ((k+1)/2) mod 4 (k odd); odd select floor(k/2); cells on the odd pair m (k even) or 8 - m (k odd)
let ks = floor(wsel/8)
let kc = floor(wcel/8)
let ps = ks % 2
let pc = kc % 2
let ev = (1 - ps)*(ks/2) + ps*(((ks + 1)/2) % 4)
let od = floor(ks/2)
let nc = (wcel - 8*kc) + pc*(8 - 2*(wcel - 8*kc))
* --- one PWL a control: code 0's level before the first word, then two points at each word
let q = 0
foreach nm se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7
  let isse = q lt 4
  let isso = (q ge 4)*(q lt 8)
  let isw = q ge 8
  let bn = isse*(ev eq q) + isso*(od eq (q - 4)) + isw*((q - 8) lt nc)
  let lv = vddc*(isse*(q eq 0) + isso*(q eq 4))
  let p = vector(2 + 4*nw)
  let p[0] = 0
  let p[1] = lv
  let w = 0
  while w < nw
    let p[2 + 4*w] = wt[w]
    let p[3 + 4*w] = lv
    let p[4 + 4*w] = wt[w] + tedgec
    let lv = vddc*bn[w]
    let p[5 + 4*w] = lv
    let w = w + 1
  end
  alter v$nm pwl = p
  let q = q + 1
end
save v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vdd)
tran 2p $&tstopv 0 $&tmaxc
write rot_table.raw v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vdd)
rusage all
quit
.endc
.end
