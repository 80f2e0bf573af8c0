rotator: one giquart rotator through all 64 codes up and down and a restart ramp while it runs (INL, DNL, code-0 delay, glitches, excursions)
* Bench of the specification's row rotator_inl (the drawn rotator, extracted). Measured by
* bench/measure/rotator.py (the bench's post script), which reads rotator.raw from the run folder and writes
* the per-code phases to rotator_phases.csv and each control word's place and excursions to
* rotator_changes.csv there. The model's per-code phase table is a shorter deck of its own
* (bench/model/rot_table.sp, on this deck's circuit).
*
* Circuit (between the circuit marks below; bench/model/rot_table.sp holds the same lines, a test keeps
* them equal)
* - One rotator (the drawn block, extracted: two cml_sel4, cml_pi8, cml2cmos) on the bench phases
*   (bench/parts/phases_fn.sp, the waveforms of bench/parts/phases.sp without its breakpoints: 500 MHz,
*   45 degrees apart, VDD to VDD - 0.4 V, 150 ps edges, each through 50 ohm). Each phase net also carries
*   what it has in giquart_afe: 300 um of wire (45 fF) and the selector pins of the three other rotators
*   (about 5 fF each, the cml_sel4 input figure), 60 fF in all.
* - IB: 69.4 uA from the bias block's PMOS mirror output (bias.sp's IBRr, 14 fingers: 69.3 uA at tt, tb_bias),
*   modelled as bench/parts/ibias.sp with rp = 10 Meg (the mirror's output resistance, w=8 l=2 devices) and
*   cp = 0.2 pF (its drain fingers and the route).
* - Controls SE0..3 SO0..3 W0..7: CMOS 0 / VDD from ideal PWL sources with 100 ps (0-100 %) ramps through
*   1 kohm (a small standard-cell output) and 200 um of wire (30 fF) each, as the logic's registered decode
*   (one rank of flops on the 125 MHz logic clock) drives them: all the pins of one word change together.
* - Loads: the rotator is loaded as ROT2 of giquart_afe (rx/giquart_afe.sp), the edge rotator that also makes
*   the retiming clocks, where a glitch would break the divide-by-2 and the retiming: CK drives one clk_buf
*   (E1's sampler clock), CKB one (E3's), each through 50 um of wire (7.5 fF, the interface's estimate), as
*   every rotator output of giquart_afe does. Behind the buffers, as in giquart_afe: a real sa_sampler and
*   100 um of wire (15 fF) on each sampler clock; on E1's clock the two RCK trees' clk_buf, on E3's the RCKB
*   tree's clk_buf and three balancing cmos_inv; the clock gates of 8, 8 and 5 tspc_dff (per flop pfet w=0.8
*   and w=0.5, nfet w=0.7 and w=0.5, L=0.15, as in rx/tspc_dff.sp) and 100 um of wire on the RCK0, RCK1 and
*   RCKB trees. The samplers' inputs sit at a DC 20 mV apart about VDD - 0.25 V through 500 ohm and 200 um
*   of wire. (Until this revision CK drove three clk_buf, the sampler clock's and the two trees', and CKB
*   two, a load that no rotator has since giquart_afe hung the trees on the sampler clocks.)
*
* Schedule (built in the .control section below; nothing is generated)
* - Code 0 from t = 0, started as the table deck starts (bench/model/rot_table.sp, its header gives the
*   reason): the operating point at code 0, then the interpolator's outputs (xrot.outp, xrot.outn, the
*   converter's inputs) held by .ic at their mean plus a tenth of each one's offset from it, which leaves the
*   converter's AC coupling capacitors at about their running charge (from the plain operating point they
*   needed some 30 ns to centre, and the first word came at 40 ns). The first word comes after tstart =
*   20 ns, ten periods earlier, so every word keeps its place against the phases. Then 160 code steps:
*   up 0 -> 1 -> ... -> 63 -> 0 (steps 0..63, the last one the wrap),
*   down 0 -> 63 -> ... -> 1 -> 0 (steps 64..127), and a restart's ramp 0 -> 1 -> ... -> 32 (steps
*   128..159), as the logic now loads a code (a START_CODE restart, a forced code, the sequencer's restart,
*   a data-offset change): one code a logic word instead of a jump of up to 32 codes on one edge, here the
*   longest such ramp. Every octant boundary is crossed both ways in the sweeps, the wrap included; the
*   ramp crosses 7/8, 15/16, 23/24 and 31/32 going up.
* - Words: each step is one control word on the logic clock's rising edge, one step a logic cycle (8 ns,
*   the 125 MHz logic clock), except at an octant boundary b = 8k, which takes two words in the logic's
*   order (the block list: a selector changes its choice only while its pair has no cell; rtl/rot_ctrl.sv):
*   the first on the rising edge, the second on the falling edge 4 ns later. Going up, b - 1 -> b, the
*   cells first (the pair whose selector is left keeps no cell), then the selector; going down, b -> b - 1,
*   the selector first (while its pair still has no cell), then the cells. The word between is the
*   selectors of b - 1 with the cells of b: b's phase (but for what the selector without a cell adds). In
*   the sweeps the step after a boundary waits one cycle more, so that every code keeps a settled dwell;
*   the ramp steps every cycle. 180 words in 176 logic cycles: 128 + 16 for the sweeps, 32 + 4 for the
*   ramp.
* - Timing of the words: the logic and the bench phases come from one reference, so a word keeps its place
*   relative to the phases; the bench therefore places each sweep step deliberately. The first word of
*   sweep step i falls in its logic cycle (the next free one, at or after tstart + n x 8 ns) at the first
*   instant whose offset from the ideal CK edge of the code it leaves, tref + cold x 31.25 ps (tref =
*   PH0's mid-swing crossing), is r_i modulo 2 ns; a boundary's second word follows 4 ns later:
*     octant boundaries going up (steps 7, 15, ..., 63):      r = 0, 250, 500, ..., 1750 ps
*     octant boundaries going down (steps 64, 72, ..., 120):  r = 125, 375, ..., 1875 ps
*     every other step:                                        r = ((13 i) mod 64) x 31.25 ps
*   So the sixteen boundary crossings sit every 125 ps around the CK period (every 62.5 ps from the nearest
*   CK or CKB edge), whatever the code-0 delay of the corner adds to all of them alike, and the other steps
*   cover the period in 31.25 ps steps. Each sweep code dwells 6 to 10 ns (a boundary's code 10 to 14 ns
*   after its second word). The ramp's steps come exactly 8 ns apart from the first (at r = 0 from code
*   0's ideal edge; its boundaries' second words 4 ns after their first), as the logic makes them on its own
*   clock: against CK they move 31.25 ps a code, over half a period. The post script measures where each word
*   really fell (first control pin through VDD/2, against the nearest CK and CKB edges) and prints the
*   closest.
*
* Simulation: KLU, the trapezoidal rule, a 20 ps maximum step; the run is 1.43 us. Gear (order 2) at 10 ps
* was this deck's integration before; gear at 20 ps had moved INL and DNL by 0.22 and 0.21 degrees at fast
* (signoff sim, build/h1/row20_* against build/h1/row_*), but gear's damping is what moved them: the
* trapezoidal rule does not damp, and at 20 ps it held the model's rotator table within 0.27 ps a code of
* gear at 10 ps (hand run build/co/x/tab_trap20_slow against build/base/model_slow; 40 ps moved codes by
* 2.7 ps, build/co/x/tab_trap40_slow). The bench phases are bench/parts/phases_fn.sp, phases.sp's waveforms
* without its breakpoints (16 a period, each followed by a few short steps): 72,839 time points and
* 265,940 Newton iterations at slow, against 104,733 and 357,852 with phases.sp (same deck otherwise,
* build/co/new_slow) and 181,115 time points for gear at 10 ps. This deck, the extracted rotator, against
* gear at 10 ps from the plain operating point on phases.sp (signoff sim, build/co/fn_slow and
* build/co/fn_tt against build/co/old_slow and the hand run build/co/old_tt): at slow INL 2.159 against
* 2.164 degrees (CKB 2.070 against 2.091), DNL 1.710 against 1.754, single codes within 0.55 ps, no
* glitch, boundary_excursion_ps 81.58 against 81.77; at tt INL 2.270 against 2.212 (CKB's; CK 2.093
* against 2.070), DNL 1.973 against 1.969, single codes within 0.80 ps, no glitch, boundary_excursion_ps
* 83.64 against 83.47. CPU on a loaded machine (load 9 to 11 on 8 cores): 195 s at slow and 203 s at tt
* (the two run together), against 465 s and 460 s for the old deck (run beside this deck's earlier
* versions); 269 and 290 s with phases.sp.
* What the dwells need (the old deck's raw file at slow, build/co/old_slow): a CK or CKB edge 2 to 4 ns after
* a word still lies up to 2 to 7 ps from the code's last edge, 4 to 8 ns after it 0.2 to 0.8 ps rms, so the
* 4 ns settle and the logic's 8 ns step stay; only the start is shorter. The deck saves only the nodes that
* the post script reads.
*
* Measurements (bench/measure/rotator.py, run as post)
* - Settled phase of a code: the CK (and CKB) rising crossings of VDD/2 that fall 4 ns or more after the word
*   into the code and before the next word, averaged, less the reference: the rising zero crossing of
*   v(ph0) - v(ph4) at the rotator's pins. A boundary's intermediate word is a dwell of its own (its
*   selector without a cell still moves the phase by its choice: idle_selector_shift_ps, the largest such
*   move); the code's value is its own dwell's. Up values: codes reached by a +1 step of the up sweep (1..63,
*   and 0 after the wrap); down values: codes reached by a -1 step. The ramp's codes are measured alike and
*   compared with the up values (ramp_phase_diff_ps; the three codes that dwell only 4 ns after a boundary's
*   second word have no settled edge there and are left out: ramp_codes_settled = 29). The words in force
*   are decoded from the control pins and must follow the schedule above, boundary words in the logic's
*   order, or the run fails.
* - inl_deg: the worse of CK's and CKB's INL (ck_inl_deg, ckb_inl_deg, both printed: the two outputs clock
*   different samplers, E0 D0 E1 D1 and E2 D2 E3 D3), each the worst |phase - (c x 5.625 degrees) - mean|
*   over the 128 values of both sweeps of that output, the mean offset being the only thing removed (no gain
*   fitted); 2 ns = 360 degrees. dnl_deg: the worse of ck_dnl_deg and ckb_dnl_deg, each the worst |step -
*   5.625 degrees| over each sweep's 64 steps, the wrap 63 -> 0 included. delay_c0_ps: code 0's CK phase (mean of its up
*   and down values), from PH0's differential zero crossing at the rotator's pin to CK's rising VDD/2
*   crossing, modulo the 2 ns period.
* - boundary_excursion_ps: the largest excursion of a CK or CKB rising edge, from the first word of a
*   boundary crossing to the next step, beyond the range from the old code's settled phase to the new
*   code's (the ramp's codes take the up sweep's values); per sweep crossing
*   boundary_excursion_OLD_NEW_ps, and step_excursion_ps for every other step, ramp_excursion_ps for the
*   ramp. Seen (docs/failures/rot-idle-selector.md): 41 to 42 ps with each boundary in one word and 46 to
*   47 ps in the logic's order (tt, slow, fast), both at 40 -> 39, the even selector's own change kicking
*   a CKB edge; the order removes those of the selector changed under a cell (0 -> 63, 32 -> 31: 13 to 19
*   ps down to 1 to 3 ps). With the selectors' drivers, the interpolator's make-before-break inverters and
*   IB shielded in the layout (rx/rotator.sp), at slow on this deck (loads of ROT2): 2.92 ps, step_excursion_ps
*   5.92, INL 2.159 degrees, DNL 1.783, no glitch (signoff sim build/co/rot_fin_slow, 2026-12-21).
* - code_step_glitches: glitch events on CK and CKB from 10 ns (before the first word) to the end (the
*   ramp included; ramp_glitches counts those from the ramp's first word), thresholds 10 %, 25 %, 50 % and
*   90 % of VDD:
*   1. an edge is a full swing, from below 10 % to above 90 % (or back), timed at its last 50 % crossing;
*      an edge that crosses 50 % more than once is non-monotonic (a glitch);
*   2. a runt: an excursion from a rail beyond 25 % of VDD that returns to the same rail without a full
*      swing (one that crosses 50 % is always a runt);
*   3. missing or extra edges: each rising (falling) edge must follow the previous one by 2 ns +- 250 ps,
*      and each high and low pulse must last 1 ns +- 250 ps (a code step moves an edge by 31.25 ps; a
*      missing edge gives 4 ns, an extra pulse at least one interval or width under 1 ns);
*   4. each CKB rising edge must follow a CK rising edge by 1 ns +- 250 ps.
*   Violations less than one period (2 ns) apart are one event; the figure counts events. The detector is
*   tested on synthetic waveforms (tests/test_measure_rotator.py): clean, runt, missing and extra edges.
* - Length: 8 ns a step is the logic's own rate, and each sweep code keeps 2 to 6 ns of edges from 4 ns after
*   its step (the AC coupling's share of a code step, about 1 ps at the first edge, is some 0.2 ps by then,
*   of opposite sign up and down, which the mean of the two sweeps cancels); the two sweeps are what INL,
*   DNL and hysteresis need, and the ramp is one restart's worst case (32 codes).
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' cells: listed cells in signoff/giquart.toml (signoff serves them there and drops these copies),
* but not in signoff/rotator.toml, whose one cell is the rotator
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

.param tstart=20n tlog=8n tedge=100p tmaxstep=20p
.csparam vddc={vdd}
.csparam tstartc={tstart}
.csparam tlogc={tlog}
.csparam tedgec={tedge}
.csparam tmaxc={tmaxstep}

.param vicp=0 vicn=0
.ic v(xrot.outp)={vicp} v(xrot.outn)={vicn}

.options method=trap klu

.control
set num_threads=1
set filetype=binary
* --- the start: the operating point at code 0, then the .ic (see the header)
op
let vcm = (v(xrot.outp) + v(xrot.outn))/2
let vp = vcm + 0.1*(vcm - v(xrot.outp))
let vn = vcm + 0.1*(vcm - v(xrot.outn))
echo "start: interpolator outputs $&vp $&vn V (operating point mean $&vcm V)"
alterparam vicp = $&vp
alterparam vicn = $&vn
reset
* --- the schedule (see the header): 160 steps, 180 words in 176 logic cycles; step i starts in cycle n;
* word w drives the selectors of code wsel[w] and the cells of code wcel[w] from time wt[w]
let per = 2e-9
let lsb = per/64
let tref = 1e-9 + 75e-12
let nstep = 160
let nw = 180
let wt = vector(nw)
let wsel = vector(nw)
let wcel = vector(nw)
let w = 0
let n = 0
let i = 0
let tramp = 0
while i < nstep
  if i < 64
    let cold = i
    let cnew = (i + 1) % 64
  else
    if i < 128
      let cold = (128 - i) % 64
      let cnew = (127 - i) % 64
    else
      let cold = i - 128
      let cnew = i - 127
    end
  end
  let base = tstartc + n*tlogc
  if i < 128
    let r = ((13*i) % 64)*lsb
    if (i < 64) & ((i % 8) eq 7)
      let r = floor(i/8)*per/8
    end
    if (i ge 64) & (((i - 64) % 8) eq 0)
      let r = ((i - 64)/8)*per/8 + per/16
    end
    let d = tref + cold*lsb + r - base
    let tw = base + d - per*floor(d/per)
  else
    if i eq 128
      let d = tref - base
      let tramp = base + d - per*floor(d/per) - n*tlogc
    end
    let tw = tramp + n*tlogc
  end
  if floor(cold/8) ne floor(cnew/8)
* an octant boundary: first the intermediate word (selectors of b - 1, cells of b) on the logic clock's
* rising edge, then the new code on its falling edge, 4 ns later
    if (cnew % 8) eq 0
      let wsel[w] = cold
      let wcel[w] = cnew
    else
      let wsel[w] = cnew
      let wcel[w] = cold
    end
    let wt[w] = tw
    let w = w + 1
    let tw = tw + tlogc/2
* a sweep's next step waits a cycle more, so that the code keeps a settled dwell after the falling edge
    if i < 128
      let n = n + 1
    end
  end
  let wsel[w] = cnew
  let wcel[w] = cnew
  let wt[w] = tw
  let w = w + 1
  let n = n + 1
  let i = i + 1
end
if w ne nw
  echo "rotator schedule: $&w words, expected 180"
  quit 1
end
let tstopv = wt[nw - 1] + tlogc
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
save v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
tran 2p $&tstopv 0 $&tmaxc
write rotator.raw v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
rusage all
quit
.endc
.end
