rotator: one giquart rotator stepped through all 64 codes up and down while it runs (INL, DNL, code-0 delay, code-step glitches)
* Bench of the specification's row rotator_inl (schematic until the rotator is drawn). Measured by
* bench/measure/rotator.py (the bench's post script), which reads rotator.raw from the run folder and writes
* the per-code phases to rotator_phases.csv there.
*
* Circuit
* - One rotator (the drawn block, extracted: two cml_sel4, cml_pi8, cml2cmos) on the bench phases (bench/parts/phases.sp:
*   500 MHz, 45 degrees apart, VDD to VDD - 0.4 V, 150 ps edges, each through 50 ohm). Each phase net also
*   carries what it has in giquart_afe: 300 um of wire (45 fF) and the selector pins of the three other
*   rotators (about 5 fF each, the cml_sel4 input figure), 60 fF in all.
* - IB: 200 uA from the bias block's PMOS mirror output, modelled as bench/parts/ibias.sp with rp = 10 Meg
*   (the mirror's output resistance, w=8 l=2 devices) and cp = 0.2 pF (its 40 drain fingers and the route).
* - Controls SE0..3 SO0..3 W0..7: CMOS 0 / VDD from ideal PWL sources with 100 ps (0-100 %) ramps through
*   1 kohm (a small standard-cell output) and 200 um of wire (30 fF) each, all changing together, as the
*   logic's registered decode (one rank of flops on the 125 MHz logic clock) drives them.
* - Loads: the rotator is loaded as ROT2 of giquart_afe, the heaviest (the edge rotator that also makes the
*   retiming clocks, where a glitch would break the divide-by-2 and the retiming): CK drives three clk_buf
*   (the E1 sampler clock and the two RCK trees), CKB two (the E3 sampler clock and the RCKB tree), each net
*   with 50 um of wire (7.5 fF, the interface's estimate). Behind the buffers, as in giquart_afe: a real
*   sa_sampler and 100 um of wire (15 fF) on each sampler clock; the clock gates of 8, 8 and 5 tspc_dff (per
*   flop pfet w=0.8 and w=0.5, nfet w=0.7 and w=0.5, L=0.15, as in rx/tspc_dff.sp) and 100 um of wire on
*   the RCK0, RCK1 and RCKB trees. The samplers' inputs sit at a DC 20 mV apart about VDD - 0.25 V through
*   500 ohm and 200 um of wire.
*
* Sweep (built in the .control section below; nothing is generated)
* - Code 0 from t = 0; the converter's AC coupling centres in about 30 ns, so the first change comes after
*   tstart = 40 ns. Then 128 changes, one a logic cycle (8 ns, the 125 MHz logic clock): up 0 -> 1 -> ... ->
*   63 -> 0 (changes 0..63, the last one the wrap), then down 0 -> 63 -> ... -> 1 -> 0 (changes 64..127).
*   Every octant boundary is crossed both ways, the wrap included. Each code dwells 6 to 10 ns.
* - Timing of the changes: the logic and the bench phases come from one reference, so a change keeps its
*   place relative to the phases; the bench therefore places each change deliberately. Change i falls in
*   logic cycle i (at or after tstart + i x 8 ns) at the first instant whose offset from the ideal CK edge
*   of the code it leaves, tref + cold x 31.25 ps (tref = PH0's mid-swing crossing), is r_i modulo 2 ns:
*     octant boundaries going up (changes 7, 15, ..., 63):      r = 0, 250, 500, ..., 1750 ps
*     octant boundaries going down (changes 64, 72, ..., 120):  r = 125, 375, ..., 1875 ps
*     every other change:                                        r = ((13 i) mod 64) x 31.25 ps
*   So the sixteen boundary crossings sit every 125 ps around the CK period (every 62.5 ps from the nearest
*   CK or CKB edge), whatever the code-0 delay of the corner adds to all of them alike, and the other
*   changes cover the period in 31.25 ps steps. The post script measures where each change really fell
*   (first control pin through VDD/2, against the nearest CK and CKB edges) and prints the closest.
*
* Measurements (bench/measure/rotator.py, run as post)
* - Settled phase of a code: the CK (and CKB) rising crossings of VDD/2 that fall 4 ns or more after the
*   change into the code and before the next change, averaged, less the reference: the rising zero crossing
*   of v(ph0) - v(ph4) at the rotator's pins. Up values: codes reached by a +1 step (1..63, and 0 after the
*   wrap); down values: codes reached by a -1 step. The codes in force are decoded from the control pins
*   and must follow the sweep above, or the run fails.
* - inl_deg: worst |phase - (c x 5.625 degrees) - mean| over the 128 values of both sweeps, the mean offset
*   being the only thing removed (no gain fitted); 2 ns = 360 degrees. dnl_deg: worst |step - 5.625 degrees|
*   over each sweep's 64 steps, the wrap 63 -> 0 included. delay_c0_ps: code 0's CK phase (mean of its up
*   and down values), from PH0's differential zero crossing at the rotator's pin to CK's rising VDD/2
*   crossing, modulo the 2 ns period.
* - code_step_glitches: glitch events on CK and CKB from 30 ns (before the first change) to the end,
*   thresholds 10 %, 25 %, 50 % and 90 % of VDD:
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
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' cells: listed cells in signoff/giquart.toml (signoff serves them there and drops these copies),
* but not in signoff/rotator.toml, whose one cell is the rotator
.include rx/clk_buf.sp
.include rx/sa_sampler.sp
.include bench/parts/phases.sp
.include bench/parts/ibias.sp

.param tstart=40n tlog=8n tedge=100p nchg=128
.param tstop={tstart + (nchg + 1)*tlog + 2n}
.csparam vddc={vdd}
.csparam tstartc={tstart}
.csparam tlogc={tlog}
.csparam tedgec={tedge}
.csparam nchgc={nchg}
.csparam tstopc={tstop}

Vdd vdd 0 {vdd}

* --- bench phases, with the other three rotators' pins and 300 um of wire on each net
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases
Cph0 ph0 0 60f
Cph1 ph1 0 60f
Cph2 ph2 0 60f
Cph3 ph3 0 60f
Cph4 ph4 0 60f
Cph5 ph5 0 60f
Cph6 ph6 0 60f
Cph7 ph7 0 60f

* --- bias: 200 uA from the bias block's mirror output
Xib ib ibias_src i=200u rp=10Meg cp=0.2p

* --- the rotator
Xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0 se1 se2 se3 so0 so1 so2 so3
+ w0 w1 w2 w3 w4 w5 w6 w7 ck ckb ib vdd 0 rotator

* --- controls: PWL levels set by the .control section, 1 kohm, 200 um of wire
Vse0 se0s 0 PWL(0 0 1 0)
Vse1 se1s 0 PWL(0 0 1 0)
Vse2 se2s 0 PWL(0 0 1 0)
Vse3 se3s 0 PWL(0 0 1 0)
Vso0 so0s 0 PWL(0 0 1 0)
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

* --- CK and CKB loads (ROT2 of giquart_afe), 50 um of wire each
Cwck ck 0 7.5f
Cwckb ckb 0 7.5f
Xbe1 ck cke1 vdd 0 clk_buf
Xbr0 ck rck0 vdd 0 clk_buf
Xbr1 ck rck1 vdd 0 clk_buf
Xbe3 ckb cke3 vdd 0 clk_buf
Xbrb ckb rckb vdd 0 clk_buf
* 100 um of wire on each buffered clock
Cwcke1 cke1 0 15f
Cwcke3 cke3 0 15f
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

.options method=gear maxord=2

.control
set num_threads=1
set filetype=binary
* --- the schedule: old and new code and time of each change (see the header)
let per = 2e-9
let lsb = per/64
let tref = 1e-9 + 75e-12
let tchg = vector(nchgc)
let cold = vector(nchgc)
let cnew = vector(nchgc)
let i = 0
while i < nchgc
  let r = ((13*i) % 64)*lsb
  if i < 64
    let cold[i] = i
    let cnew[i] = (i + 1) % 64
    if (i % 8) eq 7
      let r = floor(i/8)*per/8
    end
  else
    let cold[i] = (128 - i) % 64
    let cnew[i] = (127 - i) % 64
    if ((i - 64) % 8) eq 0
      let r = ((i - 64)/8)*per/8 + per/16
    end
  end
  let base = tstartc + i*tlogc
  let target = tref + cold[i]*lsb + r
  let d = target - base
  let tchg[i] = base + d - per*floor(d/per)
  let i = i + 1
end
* --- the code map (docs/interfaces.md): k = c div 8, m = c mod 8; even select k/2 (k even) or
* ((k+1)/2) mod 4 (k odd); odd select floor(k/2); cells on the odd pair m (k even) or 8 - m (k odd)
let ko = floor(cold/8)
let kn = floor(cnew/8)
let po = ko % 2
let pn = kn % 2
let evo = (1 - po)*(ko/2) + po*(((ko + 1)/2) % 4)
let evn = (1 - pn)*(kn/2) + pn*(((kn + 1)/2) % 4)
let odo = floor(ko/2)
let odn = floor(kn/2)
let nwo = (cold - 8*ko) + po*(8 - 2*(cold - 8*ko))
let nwn = (cnew - 8*kn) + pn*(8 - 2*(cnew - 8*kn))
* --- one PWL a control: its level before the first change, then two points at each change
let q = 0
foreach nm se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7
  let isse = q lt 4
  let isso = (q ge 4)*(q lt 8)
  let isw = q ge 8
  let bo = isse*(evo eq q) + isso*(odo eq (q - 4)) + isw*((q - 8) lt nwo)
  let bn = isse*(evn eq q) + isso*(odn eq (q - 4)) + isw*((q - 8) lt nwn)
  let p = vector(2 + 4*nchgc)
  let p[0] = 0
  let p[1] = vddc*bo[0]
  let i = 0
  while i < nchgc
    let p[2 + 4*i] = tchg[i]
    let p[3 + 4*i] = vddc*bo[i]
    let p[4 + 4*i] = tchg[i] + tedgec
    let p[5 + 4*i] = vddc*bn[i]
    let i = i + 1
  end
  alter v$nm pwl = p
  let q = q + 1
end
save v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vdd)
tran 2p $&tstopc 0 5p
write rotator.raw v(ck) v(ckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vdd)
quit
.endc
.end
