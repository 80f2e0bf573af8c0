supply: delay of one giquart rotator plus its sampler clk_buf at VDD -+ 20 mV, sixteen codes (supply sensitivity)
* Bench of the specification's row supply_sensitivity (schematic). Measured by bench/measure/supply.py (the
* bench's post script), which reads supply_-1.raw and supply_1.raw from the run folder.
*
* Circuit
* - One rotator (the drawn block, extracted) on the bench phases (bench/parts/phases.sp, each through 50 ohm, with 60 fF
*   on each phase net: 300 um of wire and the three other rotators' selector pins), IB 69.4 uA from the bias
*   block's mirror output (bench/parts/ibias.sp, rp = 10 Meg, cp = 0.2 pF), controls CMOS through 1 kohm with
*   100 ps ramps and 200 um of wire, as in bench/rows/rotator.sp.
* - Loads as a sampler-clock rotator of giquart_afe (ROT0, ROT1, ROT3): CK and CKB each drive one clk_buf
*   over 50 um of wire (7.5 fF), and each clk_buf drives one real sa_sampler CLK, 100 um of wire (15 fF)
*   and the seven balancing cmos_inv that giquart_afe hangs on those sampler clocks (outputs unloaded).
*   The delay is measured to both buffer outputs (ycka from CK, yckb from CKB).
* - Supplies: the rotator (Vddr), the two clk_buf (Vddb) and the samplers (Vdds) are one die supply, split
*   only to measure each current; the three move together. The controls' high level is the same die supply
*   (the logic that drives them sits on it). The sampler inputs sit 20 mV apart about VDD - 0.25 V, as the
*   input buffer's CML outputs below the supply.
* - The bench phases do not move with VDD: they stand for clock sources off the die (or off this supply),
*   whose levels are set against the board's ground, so a step of the die's VDD also moves the selectors'
*   input common mode against their own supply, as it would in the chip. The IB source does not move either
*   (the bias block's PMOS mirror keeps its current when VDD steps, within its 10 Meg).
*
* Sweep (.control below; nothing is generated): the model deck's method (bench/model/supply_gain.sp) on the
* row's sixteen codes
* - Two transients (two slices), at vdd - 20 mV and vdd + 20 mV (steady supplies), the same codes at the
*   same times in both; the row's figure is their central difference. 20 mV: large enough that the delay
*   change (about 10 ps at 0.52 ps/mV) stands far above the crossing-time error of the transient (10 ps
*   maximum step, linear interpolation: well under 0.1 ps), small enough (1.2 % of VDD) that the delay stays
*   linear in VDD (the former third transient at vdd gave one-sided slopes of 0.541 and 0.507 ps/mV at slow,
*   whose mean is the central one), and about the size of the die's first dip (25 mV) that
*   bench/parts/package.sp's note gives for the neighbouring lanes' 20 mA step.
* - In each, code 0 from t = 0 (tstart = 10 ns), then codes 4, 8, ..., 60, one every tdwell = 6 ns (two octant
*   positions in every octant: its first code and its middle one), the last held tlast = 0.2 ns longer so
*   that its window holds a whole period.
* - Start-up: the operating point holds the eight phase nets at their mid level (.ic), and the bench phases
*   start at tph = 0.45 ns instead of phases.sp's 1 ns. With the phases held still until 1 ns, the
*   interpolator's outputs sat off balance for that long and charged the converter's coupling capacitors:
*   its AC-coupled gates started some 17 mV off their running average, opposite ways (hand run
*   build/co/probe_slow, extracted rotator, slow), which moved the delay by 35 ps and took 20 ns to settle
*   (the former start-up of 30 ns). Phases that start where the first code's output would cross leave the
*   gates within 1 mV (code 4: 0.7 mV at tph = 0.3 ns, -6.8 mV at 0, +4.9 mV at 0.5 ns; hand runs
*   build/co/probe0_slow, probe0.3_slow, probe0.5_slow); that start moves with the first code's delay
*   through the selectors and interpolator, about 31 ps a code, so code 0 takes 0.45 ns where the model
*   deck's code 4 takes 0.33 ns.
* - Reading (bench/measure/supply.py measure): an edge's phase is the buffer output rising through half of
*   its own supply, less the latest rising zero crossing of v(ph0) - v(ph4) at the rotator's pins, modulo the
*   2 ns period and unwrapped along the ideal 31.25 ps-a-code ladder. A code's slope is its last edge from
*   4 ns after the change into it to the next change (a window of one period: one edge wherever the code's
*   edge falls), (phase(-20 mV) - phase(+20 mV)) / 40 mV; code 0's from its last three edges, which also give
*   its delay (their geometric limit, the mean of the two slices). After a jump the delay settles with the
*   converter's AC coupling (about 4.6 ns at slow), and so, less, does the slope: in this deck's former runs
*   (16 ns a code, build/co/base_slow, extracted rotator, slow) single codes read from the edge 4 to 6 ns
*   after the change came out up to 1.3 % below their 10 to 16 ns window, and the worst code over both
*   outputs 0.5239 against 0.5232 ps/mV.
* - delay_ps_per_mv: worst over the sixteen codes and the two outputs of |slope|. Also per code (CK side)
*   sens_cN_ps_per_mv, delay_c0_ps at vdd, and the currents over the whole periods of code 0 from 2 ns.
* - Solver and step: KLU, the trapezoidal rule, at most 10 ps (at 20 ps single codes moved by up to 2 %;
*   gear at 10 ps shifted delays: the failure note "supply decks: gear at 10 ps moved the delays and spread
*   the gain").
* - Against the former deck (three transients, 30 ns start-up, 16 ns a code; 810 ns of transient against
*   200 ns now), both run by signoff side by side, extracted rotator: delay_ps_per_mv 0.5247 against 0.5232
*   at slow (+0.3 %; build/co/new_slow, old_slow), 0.4031 against 0.4026 at tt (+0.15 %; new_tt, old_tt),
*   single codes within 1.3 %; 77 against 252 CPU s at slow, 54 against 224 at tt (a loaded machine). The
*   clk_buf fault (tests/faults/clkbuf_pullup_length.patch) reads 1.394 ps/mV at slow (build/co/fault_slow;
*   1.393 on the former deck): caught.
* the rotator: a listed cell (the drawn block, extracted), served by signoff
* the loads' cells (listed cells in signoff/giquart.toml: signoff serves them and drops these copies)
.include rx/clk_buf.sp
.include rx/sa_sampler.sp
.include rx/cmos_inv.sp
.include bench/parts/phases.sp
.include bench/parts/ibias.sp

.param tstart=10n tdwell=6n ncodes=16 tedge=100p dv=20m tmax=10p tlast=0.2n tph=0.45n
.param tstop={tstart + (ncodes - 1)*tdwell + tlast}
.csparam vddc={vdd}
.csparam tstartc={tstart}
.csparam tdwellc={tdwell}
.csparam tedgec={tedge}
.csparam ncodesc={ncodes}
.csparam tstopc={tstop}
.csparam dvc={dv}
.csparam tmaxc={tmax}

* --- the die supply, split for the currents (each is altered to the same value)
Vddr vddr 0 {vdd}
Vddb vddb 0 {vdd}
Vdds vdds 0 {vdd}

* --- bench phases (off-die: fixed at the nominal vdd), from tph (the start-up above), loads of the phase nets
Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases t0={tph}
Cph0 ph0 0 60f
Cph1 ph1 0 60f
Cph2 ph2 0 60f
Cph3 ph3 0 60f
Cph4 ph4 0 60f
Cph5 ph5 0 60f
Cph6 ph6 0 60f
Cph7 ph7 0 60f
* start-up: every phase net at the middle of its swing (vdd - 0.4 to vdd) in the operating point
.ic v(ph0)={vdd-0.2} v(ph1)={vdd-0.2} v(ph2)={vdd-0.2} v(ph3)={vdd-0.2}
+ v(ph4)={vdd-0.2} v(ph5)={vdd-0.2} v(ph6)={vdd-0.2} v(ph7)={vdd-0.2}

Xib ib ibias_src i=69.4u rp=10Meg cp=0.2p

Xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0 se1 se2 se3 so0 so1 so2 so3
+ w0 w1 w2 w3 w4 w5 w6 w7 ck ckb ib vddr 0 rotator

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

* --- one sampler clk_buf on CK and one on CKB, 50 um of wire before each, 100 um, a sampler and seven
* balancing cmos_inv after (their outputs unloaded, as in giquart_afe)
Cwck ck 0 7.5f
Cwckb ckb 0 7.5f
Xbck ck ycka vddb 0 clk_buf
Xbckb ckb yckb vddb 0 clk_buf
Cwycka ycka 0 15f
Cwyckb yckb 0 15f
Vsp vdds spx 0.24
Vsn vdds snx 0.26
Rsp spx sp 500
Rsn snx sn 500
Cwsp sp 0 30f
Cwsn sn 0 30f
Xsa sp sn ycka qa qba vdds 0 sa_sampler
Xsb sp sn yckb qb qbb vdds 0 sa_sampler
Cwqa qa 0 4.5f
Cwqba qba 0 4.5f
Cwqb qb 0 4.5f
Cwqbb qbb 0 4.5f
Xbala0 ycka bala0 vdds 0 cmos_inv
Xbala1 ycka bala1 vdds 0 cmos_inv
Xbala2 ycka bala2 vdds 0 cmos_inv
Xbala3 ycka bala3 vdds 0 cmos_inv
Xbala4 ycka bala4 vdds 0 cmos_inv
Xbala5 ycka bala5 vdds 0 cmos_inv
Xbala6 ycka bala6 vdds 0 cmos_inv
Xbalb0 yckb balb0 vdds 0 cmos_inv
Xbalb1 yckb balb1 vdds 0 cmos_inv
Xbalb2 yckb balb2 vdds 0 cmos_inv
Xbalb3 yckb balb3 vdds 0 cmos_inv
Xbalb4 yckb balb4 vdds 0 cmos_inv
Xbalb5 yckb balb5 vdds 0 cmos_inv
Xbalb6 yckb balb6 vdds 0 cmos_inv

.options klu

.control
set num_threads=1
set filetype=binary
* --- the codes, one every tdwell from tstart: 0 (from t = 0), 4, 8, ..., 60
let nchg = ncodesc - 1
let tchg = tstartc + tdwellc*vector(nchg)
let cold = 4*vector(nchg)
let cnew = cold + 4
* --- the code map (docs/interfaces.md), as in bench/rows/rotator.sp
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
* --- two supplies: vdd - dv, vdd + dv (raw files supply_-1.raw, supply_1.raw)
foreach s -1 1
  let vrun = vddc + $s*dvc
  alter vddr dc = $&vrun
  alter vddb dc = $&vrun
  alter vdds dc = $&vrun
  let q = 0
  foreach nm se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7
    let isse = q lt 4
    let isso = (q ge 4)*(q lt 8)
    let isw = q ge 8
    let bo = isse*(evo eq q) + isso*(odo eq (q - 4)) + isw*((q - 8) lt nwo)
    let bn = isse*(evn eq q) + isso*(odn eq (q - 4)) + isw*((q - 8) lt nwn)
    let p = vector(2 + 4*nchg)
    let p[0] = 0
    let p[1] = vrun*bo[0]
    let i = 0
    while i < nchg
      let p[2 + 4*i] = tchg[i]
      let p[3 + 4*i] = vrun*bo[i]
      let p[4 + 4*i] = tchg[i] + tedgec
      let p[5 + 4*i] = vrun*bn[i]
      let i = i + 1
    end
    alter v$nm pwl = p
    let q = q + 1
  end
  save v(ycka) v(yckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vddr) i(vddb) i(vdds)
  tran 2p $&tstopc 0 $&tmaxc
  write supply_{$s}.raw v(ycka) v(yckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vddr) i(vddb) i(vdds)
  echo supply_{$s}.raw at vdd $&vrun
end
quit
.endc
.end
