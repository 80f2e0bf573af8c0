boundary: one giquart rotator across its eight octant boundaries, up and down, in the logic's order, at four or more places in the clock period (boundary excursion)
* Bench of the project's row boundary_excursion (the drawn rotator, extracted). Measured by
* bench/measure/boundary.py (the bench's post script, which takes the excursion measurement of
* bench/measure/rotator.py), reading boundary.raw from the run folder; each crossing's place against the
* clock edges and its excursions go to boundary_changes.csv there.
*
* Circuit (between the circuit marks)
* - One rotator (the drawn block, extracted) on the bench phases and IB as in the rotator row deck
*   (bench/rows/rotator.sp: bench/parts/phases_fn.sp, 50 ohm each, 60 fF a phase net for its wire and the
*   other rotators' pins; 69.4 uA from bench/parts/ibias.sp, rp = 10 Meg, cp = 0.2 pF).
* - Controls SE0..3 SO0..3 W0..7 as the logic drives them: each from a PWL level (the pin's complement, 100 ps
*   ramps, 0-100 %) through one cmos_inv (pfet w=1, nfet w=0.5, the size of a standard cell's output
*   inverter, so each pin gets a real CMOS edge from a real output resistance) and 200 um of wire (30 fF).
* - Loads: as ROT2 of giquart_afe (rx/giquart_afe.sp), the rotator whose outputs carry the most behind their
*   one clk_buf each: CK drives E1's clk_buf, CKB E3's, each through 50 um of wire (7.5 fF); behind them, as in
*   giquart_afe, a real sa_sampler and 100 um of wire on each sampler clock, the retiming trees' clk_buf (two
*   on E1's clock, RCK0 and RCK1, one on E3's, RCKB), E3's three balancing cmos_inv, and on RCK0, RCK1 and
*   RCKB the clock gates of 8, 8 and 5 tspc_dff and 100 um of wire. The samplers' inputs sit 20 mV apart
*   about VDD - 0.25 V through 500 ohm and 200 um of wire.
*
* Schedule (built in the .control section; nothing is generated)
* - Code 63 from t = 0 (boundary 0's lower code), started as the rotator row deck starts: the operating
*   point, then the interpolator's outputs held by .ic at their mean plus a tenth of each one's offset from
*   it. First word after tstart = 20 ns.
* - The boundaries b = 0, 8, ..., 56 in turn, each between its codes b - 1 and b: four round trips, each a
*   crossing up (b - 1 -> b) then down (b -> b - 1); then one more crossing up and a move inside the octant,
*   b -> b + 4 -> b + 7 (the cells alone, two words a logic cycle apart; not judged), to the next boundary's
*   lower code (none after b = 56): 71 crossings, nine of each boundary but the last (eight), 156 words.
* - Every crossing is two words in the logic's order (rtl/rot_ctrl.sv; the block list: a selector changes
*   only while its pair has no cell): going up, the cells of b on the logic clock's rising edge (A), the
*   selectors of b on its falling edge (B) 4 ns later; going down, the selectors of b - 1 on A, the cells of
*   b - 1 on B. The word between is the selectors of b - 1 with the cells of b.
* - Landing: a crossing's A word lands at the first instant, 6.5 ns or more after the previous crossing's B
*   word (so that its dwell holds 2.5 ns of settled edges or more; 14 ns after a move's second word, the
*   move's first word 8 ns after a crossing's second), whose offset from the old code's ideal CK edge (tref + old x 31.25 ps, tref
*   PH0's mid-swing crossing) is r modulo 2 ns; its B word comes 4 ns (two periods) later, at the same offset.
*   Boundary j = b/8, round trip p = 0..3: up at r = p x 500 + j x 62.5 ps, down at r = p x 500 + 250 +
*   j x 62.5 ps, the extra crossing up at 125 + j x 62.5 ps. So each boundary and direction lands at four
*   places 500 ps apart across the period (five going up), and the eight boundaries together every 62.5 ps.
*
* Measurement (bench/measure/boundary.py): a crossing's excursion is rotator.py's: how far the CK (CKB)
* rising edges from its first word to the next word after its second lie beyond the range from the old
* code's settled phase (the dwell before its first word) to the new code's (the dwell after its second),
* each settled phase the mean of the edges from 4 ns after the word into the dwell (8 ns after a move's word).
* boundary_excursion_ps is the worst over all crossings, CK and CKB.
*
* Simulation: as the rotator row deck (KLU, the trapezoidal rule, a 20 ps maximum step, the .ic start).
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' and the drivers' cells: listed cells in signoff/giquart.toml (signoff serves them there and
* drops these copies)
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

* --- controls: PWL levels set by the .control section (code 63 until then, inverted), each through one
* cmos_inv (the logic's output stage) and 200 um of wire
Vse0 se0s 0 PWL(0 0 1 0)
Vse1 se1s 0 PWL(0 {vdd} 1 {vdd})
Vse2 se2s 0 PWL(0 {vdd} 1 {vdd})
Vse3 se3s 0 PWL(0 {vdd} 1 {vdd})
Vso0 so0s 0 PWL(0 {vdd} 1 {vdd})
Vso1 so1s 0 PWL(0 {vdd} 1 {vdd})
Vso2 so2s 0 PWL(0 {vdd} 1 {vdd})
Vso3 so3s 0 PWL(0 0 1 0)
Vw0 w0s 0 PWL(0 0 1 0)
Vw1 w1s 0 PWL(0 {vdd} 1 {vdd})
Vw2 w2s 0 PWL(0 {vdd} 1 {vdd})
Vw3 w3s 0 PWL(0 {vdd} 1 {vdd})
Vw4 w4s 0 PWL(0 {vdd} 1 {vdd})
Vw5 w5s 0 PWL(0 {vdd} 1 {vdd})
Vw6 w6s 0 PWL(0 {vdd} 1 {vdd})
Vw7 w7s 0 PWL(0 {vdd} 1 {vdd})
Xdse0 se0s se0 vdd 0 cmos_inv
Xdse1 se1s se1 vdd 0 cmos_inv
Xdse2 se2s se2 vdd 0 cmos_inv
Xdse3 se3s se3 vdd 0 cmos_inv
Xdso0 so0s so0 vdd 0 cmos_inv
Xdso1 so1s so1 vdd 0 cmos_inv
Xdso2 so2s so2 vdd 0 cmos_inv
Xdso3 so3s so3 vdd 0 cmos_inv
Xdw0 w0s w0 vdd 0 cmos_inv
Xdw1 w1s w1 vdd 0 cmos_inv
Xdw2 w2s w2 vdd 0 cmos_inv
Xdw3 w3s w3 vdd 0 cmos_inv
Xdw4 w4s w4 vdd 0 cmos_inv
Xdw5 w5s w5 vdd 0 cmos_inv
Xdw6 w6s w6 vdd 0 cmos_inv
Xdw7 w7s w7 vdd 0 cmos_inv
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
* --- the start: the operating point at code 63, then the .ic (see the header)
op
let vcm = (v(xrot.outp) + v(xrot.outn))/2
let vp = vcm + 0.1*(vcm - v(xrot.outp))
let vn = vcm + 0.1*(vcm - v(xrot.outn))
echo "start: interpolator outputs $&vp $&vn V (operating point mean $&vcm V)"
alterparam vicp = $&vp
alterparam vicn = $&vn
reset
* --- the schedule (see the header): word w drives the selectors of code wsel[w] and the cells of code
* wcel[w] from time wt[w]
let per = 2e-9
let lsb = per/64
let tref = 1e-9 + 75e-12
let nw = 156
let wt = vector(nw)
let wsel = vector(nw)
let wcel = vector(nw)
let w = 0
let tnext = tstartc
let j = 0
while j < 8
  let b = 8*j
  let lo = (b + 63) % 64
  let k = 0
* crossings of this boundary: 0..7 the round trips (even up, odd down), 8 the extra one up (not after b = 56)
  let nk = 9 - (j eq 7)
  while k < nk
    let up = (k % 2) eq 0
    let p = floor(k/2)
    let r = p*per/4 + (1 - up)*per/8 + j*per/32
    if k eq 8
      let r = per/16 + j*per/32
    end
    let r = r - per*floor(r/per)
    let cold = up*lo + (1 - up)*b
    let cnew = up*b + (1 - up)*lo
    let d = tref + cold*lsb + r - tnext
    let tw = tnext + d - per*floor(d/per)
* A: the intermediate word (the selectors of b - 1, the cells of b); B: the new code, 4 ns later
    let wsel[w] = lo
    let wcel[w] = b
    let wt[w] = tw
    let w = w + 1
    let wsel[w] = cnew
    let wcel[w] = cnew
    let wt[w] = tw + tlogc/2
    let w = w + 1
    let tnext = tw + tlogc/2 + 6.5e-9
    let k = k + 1
  end
  if j < 7
* the move inside the octant, b -> b + 4 -> b + 7, the cells alone, one logic cycle apart, from 8 ns
* after the last crossing's second word
    let wsel[w] = b + 4
    let wcel[w] = b + 4
    let wt[w] = tnext + 1.5e-9
    let w = w + 1
    let wsel[w] = b + 7
    let wcel[w] = b + 7
    let wt[w] = tnext + 1.5e-9 + tlogc
    let w = w + 1
    let tnext = tnext + 1.5e-9 + tlogc + 14e-9
  end
  let j = j + 1
end
if w ne nw
  echo "boundary schedule: $&w words, expected 156"
  quit 1
end
let tstopv = tnext + per
* --- the code map (docs/interfaces.md): k = c div 8, m = c mod 8; even select k/2 (k even) or
* ((k+1)/2) mod 4 (k odd); odd select floor(k/2); cells on the odd pair m (k even) or 8 - m (k odd)
let ks = floor(wsel/8)
let kc = floor(wcel/8)
let ps = ks % 2
let pc = kc % 2
let ev = (1 - ps)*(ks/2) + ps*(((ks + 1)/2) % 4)
let od = floor(ks/2)
let nc = (wcel - 8*kc) + pc*(8 - 2*(wcel - 8*kc))
* --- one PWL a control, the complement of its pin (the driver inverts): code 63's level before the first
* word (SE0, SO3, W0 high at the pins), then two points a word
let q = 0
foreach nm se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7
  let isse = q lt 4
  let isso = (q ge 4)*(q lt 8)
  let isw = q ge 8
  let bn = isse*(ev eq q) + isso*(od eq (q - 4)) + isw*((q - 8) lt nc)
  let lv = vddc*(1 - (q eq 0) - (q eq 7) - (q eq 8))
  let pv = vector(2 + 4*nw)
  let pv[0] = 0
  let pv[1] = lv
  let w = 0
  while w < nw
    let pv[2 + 4*w] = wt[w]
    let pv[3 + 4*w] = lv
    let pv[4 + 4*w] = wt[w] + tedgec
    let lv = vddc*(1 - bn[w])
    let pv[5 + 4*w] = lv
    let w = w + 1
  end
  alter v$nm pwl = pv
  let q = q + 1
end
save v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
tran 2p $&tstopv 0 $&tmaxc
write boundary.raw v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
rusage all
quit
.endc
.end
