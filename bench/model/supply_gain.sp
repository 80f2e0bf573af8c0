supply_gain: delay of one giquart rotator plus its sampler clk_buf at one of VDD -+ 20 mV, one code an octant (the model's supply-to-phase gain)
* A model deck (bench/model.tcl runs it), not a row bench: the row supply_sensitivity has its own deck,
* bench/rows/supply.sp, with sixteen codes by the same method. This deck is one slice of the model's
* measurement: bench/model.tcl runs it twice side by side, in run folders supply_m and supply_p, each with a
* slice.sp that sets .param sstep = -1 or +1 (the die supply at vdd + sstep x 20 mV). bench/measure/supply.py
* --slices reads both raw files (supply_gain.raw) and prints, per code, the gain |delay(-20 mV) -
* delay(+20 mV)| / 40 mV and the delay at vdd (the mean of the two), which bench/model/build_params.py turns
* into supply_gain_s_per_v (the worst code's, on the CK side) and into clk_delay_supply_ps, its check of the
* clock paths of bench/model/clk_paths.sp (which give clk_delay_s).
*
* Circuit: the row deck's (bench/rows/supply.sp says why each part is there), and on each sampler clock the
* seven balancing cmos_inv that giquart_afe hangs on every sampler clock but E1's and E3's (rx/giquart_afe.sp):
* - one rotator (the listed cell: the drawn block, extracted) on the bench phases (bench/parts/phases.sp,
*   50 ohm each, 60 fF on each phase net), IB 69.4 uA from bench/parts/ibias.sp (rp = 10 Meg, cp = 0.2 pF),
*   controls CMOS through 1 kohm with 100 ps ramps and 200 um of wire (30 fF);
* - CK and CKB each drive one clk_buf over 50 um of wire (7.5 fF), each clk_buf one real sa_sampler CLK,
*   seven cmos_inv inputs and 100 um of wire (15 fF), as ROT0, ROT1 and ROT3 of giquart_afe; the delay is
*   measured at both buffer outputs (ycka from CK, yckb from CKB);
* - the rotator (Vddr), the clk_buf (Vddb) and the samplers with the balancing gates (Vdds) on one die
*   supply, split only to measure each current; the controls' high level is the same supply; the bench phases and IB do not move
*   with it (off-die sources).
*
* Why one code an octant, and which: the row deck's sixteen codes (the first and the middle code of every
* octant; central slopes over -+20 mV) in this project's baseline runs of it (build/base/model_tt and
* model_slow, extracted rotator) agree between octants: at tt 0.3880 to 0.3889 ps/mV at ycka and 0.3879 to
* 0.3916 at yckb, at slow 0.5196 to 0.5231 at both outputs but for two codes, 4 (0.5281, ycka) and 36
* (0.5286, yckb), both middle codes. The middle codes are the higher at slow (the row's corner), the first
* codes at tt (by 0.8 % at yckb); so each octant's middle code, 4, 12, ..., 60, stands for its octant.
* Why two supplies: the gain is the central difference, which needs vdd -+ dv only; the delay at vdd is
* their mean (the row deck's one-sided slopes, 0.403 and 0.374 ps/mV at tt, 0.541 and 0.519 at slow, put
* the mean 0.3 ps and 0.2 ps above the delay at vdd itself).
*
* Sweep: code 4 from t = 0 (tstart = 10 ns), then 12, 20, ..., 60, one every tdwell = 4 ns, and the last code
* held tlast = 0.2 ns longer (38.2 ns in all), so that its window too holds a whole period.
* Start-up: the operating point holds the eight phase nets at their mid level (.ic below), and the bench
* phases start at tph = 0.33 ns instead of phases.sp's 1 ns (bench/rows/supply.sp's note: phases held still
* until 1 ns left the converter's AC-coupled gates some 17 mV off their running average, 35 ps of delay that
* took 20 ns to settle; phases that start where code 4's output would cross leave them within 1 mV).
* How a code is read (bench/measure/supply.py measure_slices): a code's last CK (CKB) buffer edge from 2 ns
* after the change into it to the next change (the change is read at the controls' mid-swing, about 0.1 ns
* into the ramp; the window is one period wide, so it holds one edge wherever the code's edge falls; edges
* within about 1.2 ns of the change still move with the interpolator). A jump of eight codes leaves the delay
* settling for longer than the dwell (at tt up to 10 ps off 4 ns after the jump, at slow up to 20 ps 3 ns
* after it), but the tail is nearly the same in both slices (the same codes at the same times), so a code's
* gain, the difference of its edge between the slices, holds: single codes read 2 to 4 ns after the jump
* differ from their 2 to 8 ns reading by up to 1.3 %, and the worst of the eight by 0.3 % at slow and 0.7 % at tt
* (this deck's former runs with 8 ns a code, build/base/model_slow and model_tt, extracted rotator). The first
* code's delay at vdd, for clk_delay_s, is the geometric limit of its last three edges (Aitken's
* extrapolation; three edges after a jump do not follow one pole, so the other codes give no delay). With
* code 4 held 8 ns, that limit held within 0.05 ps at slow with tph = 0.3 ns and at tt with 0.33 ns, but
* missed by 0.3 ps at the other corner (hand runs build/co/sa_slow, sa_tt, sc_slow, sc_tt); held 10 ns with
* tph = 0.33 ns it holds at both (build/co/sd_slow, sd_tt: 972.16 and 795.94 ps against 972.18 and 795.92
* from the former 20 ns start).
* Against the former deck (20 ns start-up, 8 ns a code, 77 ns; hand runs side by side, extracted rotator,
* build/co/sl_new_* and sl_old_*): the worst gain 0.4036 against 0.3991 ps/mV at tt (+1.1 %) and 0.5266
* against 0.5254 at slow (+0.2 %), the delay 795.94 against 795.92 ps and 972.16 against 972.18; the two
* slices 18.8 against 34.7 CPU s at tt and 18.7 against 36.4 at slow.
* Earlier, against the row deck's baselines (sixteen codes, three supplies, gear at 5 ps), the former deck's
* hand runs, before the balancing gates (build/h2/run/sg3_tt_*, sg3_slow_*, extracted rotator), gave the worst
* gain 0.3900 against 0.3916 ps/mV at tt and 0.5262 against 0.5286 at slow.
* Time step: at most 10 ps, the trapezoidal rule, KLU. On this deck at tt (hand runs in build/h2/run,
* sg_*), gear at 10 ps moved the code delays by +0.7 ps and spread the codes' gains by 3 %, against gear at
* 5 ps (the row deck's setting until now); the trapezoidal rule at 10 ps agreed with gear at 5 ps within
* 0.5 ps and 0.3 %, at 60 % of its cost.
.include rx/clk_buf.sp
.include rx/sa_sampler.sp
.include rx/cmos_inv.sp
.include bench/parts/phases.sp
.include bench/parts/ibias.sp
* the slice: .param sstep = -1 or 1, written by bench/model.tcl into the run folder
.include slice.sp

.param tstart=10n tdwell=4n ncodes=8 tedge=100p dv=20m tmax=10p tlast=0.2n tph=0.33n
.param tstop={tstart + (ncodes - 1)*tdwell + tlast}
.param vrun={vdd + sstep*dv}
.csparam vrunc={vrun}
.csparam tstartc={tstart}
.csparam tdwellc={tdwell}
.csparam tedgec={tedge}
.csparam ncodesc={ncodes}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}

* --- the die supply, split for the currents
Vddr vddr 0 {vrun}
Vddb vddb 0 {vrun}
Vdds vdds 0 {vrun}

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
* start-up: every phase net at the middle of its swing (phases.sp: vdd - 0.4 to vdd) in the operating point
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
* --- the codes: 4 from t = 0, then 12, 20, ..., 60, one every tdwell from tstart
let nchg = ncodesc - 1
let tchg = tstartc + tdwellc*vector(nchg)
let cold = 8*vector(nchg) + 4
let cnew = cold + 8
* --- the code map (docs/interfaces.md), as in bench/rows/supply.sp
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
* --- the controls' PWL levels at this slice's supply
let q = 0
foreach nm se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7
  let isse = q lt 4
  let isso = (q ge 4)*(q lt 8)
  let isw = q ge 8
  let bo = isse*(evo eq q) + isso*(odo eq (q - 4)) + isw*((q - 8) lt nwo)
  let bn = isse*(evn eq q) + isso*(odn eq (q - 4)) + isw*((q - 8) lt nwn)
  let p = vector(2 + 4*nchg)
  let p[0] = 0
  let p[1] = vrunc*bo[0]
  let i = 0
  while i < nchg
    let p[2 + 4*i] = tchg[i]
    let p[3 + 4*i] = vrunc*bo[i]
    let p[4 + 4*i] = tchg[i] + tedgec
    let p[5 + 4*i] = vrunc*bn[i]
    let i = i + 1
  end
  alter v$nm pwl = p
  let q = q + 1
end
save v(ycka) v(yckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vddr) i(vddb) i(vdds)
tran 2p $&tstopc 0 $&tmaxc
write supply_gain.raw v(ycka) v(yckb) v(ph0) v(ph4) v(se0) v(se1) v(se2) v(se3) v(so0) v(so1) v(so2) v(so3) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vddr) i(vddb) i(vdds)
echo supply_gain.raw at vdd $&vrunc
rusage all
quit
.endc
.end
