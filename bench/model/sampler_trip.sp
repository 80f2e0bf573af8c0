sampler_trip: one sa_sampler's own trip point and aperture, for the model (one mismatch sample a run)
* A model deck (bench/model.tcl runs it once a mismatch sample, with the corner's header switched to the
* kit's mismatch models and seed N; sample N stands for the sampler E0 D0 E1 D1 E2 D2 E3 D3, N-1). It prints
* trip_mv (the mean of the trip points after a decision 0 and after a decision 1, at the DUT's pins) and
* aperture_ps (the mean of the rising and falling steps' sampling instants from CLK's 50 % at the DUT's pin),
* each with its two parts; bench/model/build_params.py takes each sample's trip_mv and aperture_ps. It has no
* resolve or kickback part: the row deck bench/rows/sampler.sp (row sampler_resolve) measures those, with
* the same circuit, trials and searches.
*
* Circuit: the row deck's (bench/rows/sampler.sp says why each part is there): the real rx_inbuf and bias
* block driving the shared input nets (200 um of wire a side), the DUT (D1) and the seven other samplers on
* them, each clocked by its own clk_buf from a cmos_inv and an ideal 500 MHz pulse through 100 ohm, 250 ps
* apart as in the lane; the DUT's Q and QB into real tspc_dff inputs clocked 750 ps after it. The pads are
* driven by ideal sources at 1.2 V common mode through 50 ohm a side.
*
* Trials: as the row deck, one transient from the DC operating point: a preconditioning pulse at the pads
* (Vpre, 0.2 .. 1.7 ns, -150 mV for a previous decision 0, +150 mV for a 1) sets every sampler's decision in
* cycle 0, the DUT decides on the test value in cycle 1 (CLK's 50 % near 3.08 ns at tt). The transient ends
* 320 ps after that edge (the first trial, which finds it, at 3.95 ns): the latch's differential AP - AN is
* at a rail by then for any input 0.01 mV or more from the trip point, and the search reads no later.
* (A trial of a single cycle from an operating point that holds the preconditioned states, 1.75 ns long,
* was tried and left: its trip points after a decision 1 came out up to 0.9 mV off the two-cycle trial's,
* hand runs build/h2/run/st3_*.)
*
* Searches (in this run, so on this sample's mismatch, at this corner), each a secant search on the DUT's
* latch: a trial's readout is AP - AN at 14 times 20 ps apart from CLK's 50 % in cycle 1, its decision the
* sign of the last (1: AN fell, Q rises). After each trial the search extrapolates the readout to zero (the
* estimate) at the latest of those times, from the third on, at which it is small-signal (below 150 mV) both
* in this trial and in its partner: of the search's earlier trials the nearer of the previous one and the
* latest of the other decision; at trip_dn's and the falling aperture's first trial the slopes over the last
* pair of the search before it (trip_up's, the rising aperture's) stand in for a partner. An estimate must lie
* towards the other decision, and inside the bracket once both decisions are seen; the next trial goes a
* little past it (so that it closes the bracket within 0.9 of the search's resolution where this trial is
* within 0.7 of it, else by a twentieth of the step, at least 0.2 of the resolution). Without an estimate a
* search steps from its start by 4 mV at the pads (trip_up, from 0), 1.5 mV (trip_dn, from trip_up), 3 ps (the
* rising step's aperture, from 14.5 ps before CLK's 50 %: the answers lie 11 to 18 ps before it at tt and
* slow) or 4 ps (the falling step's, from the rising one's answer), doubling, within +-100 mV at the pads or
* +-300 ps (else it fails; the pads' trip point is the sampler's own less rx_inbuf's output offset, over its
* gain of about 2, and with the sampler's 3/0.15 input pair +-40 mV no longer held every sample), or, with
* both decisions seen, takes the bracket ends' interpolation. A search ends when the latest trials of the two
* decisions lie within its resolution of each other (0.15 mV at the pads, about 0.4 mV at the pins; 0.5 ps),
* or when a trial lies within a quarter of the resolution of its own estimate read where the readout's slope
* times the resolution exceeds 40 mV; its last estimate is its answer (after 12 trials at most). The slope
* rule is for the latch's own offset: near the trip point AP - AN sits at some -5 mV over the first readouts
* (slow sample 5, a trial 0.01 mV from its trip point: hand run build/co/h/rd_s5, schematic), which moves an
* estimate read there by tenths of a mV, and one read late (the readout grows about 1.8 times a step at slow)
* by a few uV.
*  1. trip_up after a decision 0, trip_dn after a decision 1: the pins' DC differential (an operating point)
*     at the searches' answers; trip_mv is their mean, hyst_mv = trip_up - trip_dn.
*  2. Apertures: the pins go from trip - 50 mV to trip + 50 mV (rising, about trip_up; falling likewise
*     about trip_dn) by a pad step with 10 ps edges (rx_inbuf's local gain, inbuf_gain, sets its size at
*     the pads); the step's time is searched for the decision's flip. aperture_*_ps is the time at which the
*     pins' differential crosses the trip point (in the last trial; its delay from the step does not depend
*     on the step's time) less the time of CLK's 50 % rise.
* Why this is enough for the model: it needs each trip point to about 0.1 mV and each aperture to about
* 0.5 ps. Against the former bracketed secant searches (ended on two successive estimates within 0.025 mV at
* the pads or 0.1 ps; the model bench's runs build/base/model_tt and model_slow, sampler_s1..8), this deck's
* hand runs on the same samples (build/co/h/vt_s1..8 at tt, vs_s1..8 at slow; schematic): each trip point
* within 0.32 mV (trip_mv within 0.17 mV), each step's aperture within 0.49 ps (aperture_ps within 0.25 ps),
* in 98 and 111 transients for the eight at tt and slow (153 and 150 before). Where the two differ by more
* than 0.15 mV or 0.2 ps (tt samples 2 and 5, slow samples 3 and 6), searches run down to 0.01 mV and
* 0.02 ps (hand runs build/co/h/tt_s2, tt_s5, ts_s3, ts_s6) lie within 0.08 mV and 0.21 ps of this deck's
* figures and up to 0.36 mV and 0.54 ps from the former's, which could end on a bracket 3 to 5 ps wide
* (failure note samp-search-stop-wide-bracket, the secant searches stopped on a wide bracket). At fast
* (samples 1 to 5 on the headers switched to fast, hand runs build/co/h/fnew_s*, fnew2_s*): 75 transients
* against 98, and fine searches (build/co/h/tf_s2, tf_s4) within 0.005 mV and 0.16 ps of this deck's
* figures, up to 0.45 mV and 1.9 ps from the former's. Solver: KLU.
* A search that finds no answer within its range prints trip_mv and aperture_ps as failed, which
* fails the bench.
* Also printed: inbuf_gain, cm_v (pins' DC common mode), clk_ps (CLK's 50 % in cycle 1), trials (the
* transients this run took).
.include bench/parts/ibias.sp
.option noinit

Vdd vdd 0 {vdd}

* ---- bias and rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pad differential = Vtest + Vpre + Vstep (set by alter in the .control loop)
Vtest vd1 0 dc 0
Vpre vd2 vd1 PULSE(0 0 0.2n 20p 20p 1.46n 100n)
Vstep vdiff vd2 PULSE(0 0 3n 10p 10p 100n 200n)
Vpcm pcm 0 1.2
Epp padp_s pcm vdiff 0 0.5
Epn padn_s pcm vdiff 0 -0.5
Rpp padp_s rxp 50
Rpn padn_s rxn 50
Xinbuf rxp rxn inp inn ibin vdd 0 rx_inbuf
* 200 um of shared input wire a side
Cwinp inp 0 30f
Cwinn inn 0 30f

* ---- the DUT (D1), its clock and its loads
Vck0 cks0 0 PULSE({vdd} 0 0.8n 100p 100p 0.9n 2n)
Rck0 cks0 cka0 100
Xiv0 cka0 ckb0 vdd 0 cmos_inv
Cwckb0 ckb0 0 7.5f
Xcb0 ckb0 clk vdd 0 clk_buf
Cwclk clk 0 15f
XDUT inp inn clk q qb vdd 0 sa_sampler
XLQ q rck lq vdd 0 tspc_dff
XLB qb rck lqb vdd 0 tspc_dff
CwQ q 0 4.5f
CwQB qb 0 4.5f
Cwlq lq 0 4.5f
Cwlqb lqb 0 4.5f
* the load flops' clock, 750 ps after the DUT's (rank A's RCKB)
Vckr cksr 0 PULSE({vdd} 0 1.55n 100p 100p 0.9n 2n)
Rckr cksr ckar 100
Xivr ckar ckbr vdd 0 cmos_inv
Cwckbr ckbr 0 7.5f
Xcbr ckbr rck vdd 0 clk_buf
Cwrck rck 0 15f

* ---- the seven other samplers on the same inputs, 250 ps apart
Vck1 cks1 0 PULSE({vdd} 0 1.05n 100p 100p 0.9n 2n)
Rck1 cks1 cka1 100
Xiv1 cka1 ckb1 vdd 0 cmos_inv
Cwckb1 ckb1 0 7.5f
Xcb1 ckb1 ck1 vdd 0 clk_buf
Cwck1 ck1 0 15f
Xs1 inp inn ck1 q1 qb1 vdd 0 sa_sampler
Cwq1 q1 0 6.5f
Cwqb1 qb1 0 6.5f
Vck2 cks2 0 PULSE({vdd} 0 1.3n 100p 100p 0.9n 2n)
Rck2 cks2 cka2 100
Xiv2 cka2 ckb2 vdd 0 cmos_inv
Cwckb2 ckb2 0 7.5f
Xcb2 ckb2 ck2 vdd 0 clk_buf
Cwck2 ck2 0 15f
Xs2 inp inn ck2 q2 qb2 vdd 0 sa_sampler
Cwq2 q2 0 6.5f
Cwqb2 qb2 0 6.5f
Vck3 cks3 0 PULSE({vdd} 0 1.55n 100p 100p 0.9n 2n)
Rck3 cks3 cka3 100
Xiv3 cka3 ckb3 vdd 0 cmos_inv
Cwckb3 ckb3 0 7.5f
Xcb3 ckb3 ck3 vdd 0 clk_buf
Cwck3 ck3 0 15f
Xs3 inp inn ck3 q3 qb3 vdd 0 sa_sampler
Cwq3 q3 0 6.5f
Cwqb3 qb3 0 6.5f
Vck4 cks4 0 PULSE({vdd} 0 1.8n 100p 100p 0.9n 2n)
Rck4 cks4 cka4 100
Xiv4 cka4 ckb4 vdd 0 cmos_inv
Cwckb4 ckb4 0 7.5f
Xcb4 ckb4 ck4 vdd 0 clk_buf
Cwck4 ck4 0 15f
Xs4 inp inn ck4 q4 qb4 vdd 0 sa_sampler
Cwq4 q4 0 6.5f
Cwqb4 qb4 0 6.5f
Vck5 cks5 0 PULSE({vdd} 0 0.05n 100p 100p 0.9n 2n)
Rck5 cks5 cka5 100
Xiv5 cka5 ckb5 vdd 0 cmos_inv
Cwckb5 ckb5 0 7.5f
Xcb5 ckb5 ck5 vdd 0 clk_buf
Cwck5 ck5 0 15f
Xs5 inp inn ck5 q5 qb5 vdd 0 sa_sampler
Cwq5 q5 0 6.5f
Cwqb5 qb5 0 6.5f
Vck6 cks6 0 PULSE({vdd} 0 0.3n 100p 100p 0.9n 2n)
Rck6 cks6 cka6 100
Xiv6 cka6 ckb6 vdd 0 cmos_inv
Cwckb6 ckb6 0 7.5f
Xcb6 ckb6 ck6 vdd 0 clk_buf
Cwck6 ck6 0 15f
Xs6 inp inn ck6 q6 qb6 vdd 0 sa_sampler
Cwq6 q6 0 6.5f
Cwqb6 qb6 0 6.5f
Vck7 cks7 0 PULSE({vdd} 0 0.55n 100p 100p 0.9n 2n)
Rck7 cks7 cka7 100
Xiv7 cka7 ckb7 vdd 0 cmos_inv
Cwckb7 ckb7 0 7.5f
Xcb7 ckb7 ck7 vdd 0 clk_buf
Cwck7 ck7 0 15f
Xs7 inp inn ck7 q7 qb7 vdd 0 sa_sampler
Cwq7 q7 0 6.5f
Cwqb7 qb7 0 6.5f

.options klu

.control
set num_threads=1
* only the vectors that the searches read are kept (the solution does not change: on slow samples 3, 5 and 8
* the same figures to the last digit, 7 to 20 % less CPU; hand runs build/co/samp/s*_base, s*_save)
save v(clk) v(xdut.ap) v(xdut.an) v(inp) v(inn) v(vdd)
set ok = 1
set trials = 0
op
let vhv = v(vdd)/2
set vh = $&vhv
destroy all
set tend = 3.95e-9
set tck = 0
* the current trial's readouts and the bracket ends' (in the const plot, which destroy keeps)
let rdc = vector(14)
let rd0 = vector(14)
let rd1 = vector(14)
let rdp = vector(14)
let rpt = vector(14)
let spv = vector(14)
let slp = vector(14)
let slv = vector(14)
let slp1 = vector(14)
let slv1 = vector(14)
let slp2 = vector(14)
let slv2 = vector(14)
* searches: 1 trip_up, 2 the rising step's aperture, 3 trip_dn, 4 the falling step's aperture
foreach srch 1 2 3 4
  * ---- the search's setup
  if $srch = 1
    set sdir = 1
    set x = 0
    set delta = 0.004
    set xmin = -0.1
    set xmax = 0.1
    set tol = 1.5e-4
    set haveslp = 0
    alter @vpre[pulse] = [ 0 -0.15 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    alter @vstep[pulse] = [ 0 0 3e-09 1e-11 1e-11 1e-07 2e-07 ]
  end
  if $srch = 3
    set sdir = 1
    set x = $pup
    set delta = 0.0015
    set xmin = -0.1
    set xmax = 0.1
    set tol = 1.5e-4
    set haveslp = 1
    let slp = slp1
    let slv = slv1
    alter @vpre[pulse] = [ 0 0.15 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    alter @vstep[pulse] = [ 0 0 3e-09 1e-11 1e-11 1e-07 2e-07 ]
  end
  if $srch = 2
    set sdir = -1
    let xv = $tck - 1.45e-11
    set x = $&xv
    set delta = 3e-12
    set haveslp = 0
    let xv = $tck - 3e-10
    set xmin = $&xv
    let xv = $tck + 3e-10
    set xmax = $&xv
    set tol = 5e-13
    alter @vpre[pulse] = [ 0 0 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    let pb = $pup - 0.05/$g
    alter vtest dc = $&pb
    let pstep = 0.1/$g
    set pstep = $&pstep
    set plev = $dup
  end
  if $srch = 4
    set sdir = 1
    set x = $xa2
    set delta = 4e-12
    set haveslp = 1
    let slp = slp2
    let slv = slv2
    let xv = $tck - 3e-10
    set xmin = $&xv
    let xv = $tck + 3e-10
    set xmax = $&xv
    set tol = 5e-13
    alter @vpre[pulse] = [ 0 0 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    let pb = $pdn + 0.05/$g
    alter vtest dc = $&pb
    let pstep = -0.1/$g
    set pstep = $&pstep
    set plev = $ddn
  end
  set have0 = 0
  set have1 = 0
  set havep = 0
  set est = 1e9
  set lastde = 1
  set going = 1
  let it = 0
  while $going = 1
    * ---- one trial at x
    if $srch = 1
      alter vtest dc = $x
    end
    if $srch = 3
      alter vtest dc = $x
    end
    if $srch = 2
      alter @vstep[pulse] = [ 0 $pstep $x 1e-11 1e-11 1e-07 2e-07 ]
    end
    if $srch = 4
      alter @vstep[pulse] = [ 0 $pstep $x 1e-11 1e-11 1e-07 2e-07 ]
    end
    tran 2p $tend 0 10p
    let nt = $trials + 1
    set trials = $&nt
    meas tran tckm WHEN v(clk)=$vh RISE=2 > /dev/null
    set tck = $&tckm
    let dvx = v(xdut.ap) - v(xdut.an)
    let k = 0
    while k < 14
      let tr = tckm + (k + 1)*2e-11
      meas tran m FIND dvx AT=$&tr > /dev/null
      let const.rdc[k] = m
      let k = k + 1
    end
    if $srch = 2
      let tfrom = $x - 2e-11
      let vdf = v(inp) - v(inn)
      meas tran tpx WHEN vdf=$plev RISE=1 TD=$&tfrom > /dev/null
      let dsp = tpx - $x
      set dsp = $&dsp
    end
    if $srch = 4
      let tfrom = $x - 2e-11
      let vdf = v(inp) - v(inn)
      meas tran tpx WHEN vdf=$plev FALL=1 TD=$&tfrom > /dev/null
      let dsp = tpx - $x
      set dsp = $&dsp
    end
    destroy all
    let te = $tck + 3.2e-10
    set tend = $&te
    * ---- its decision (1: AN fell)
    if rdc[13] > 0
      set dlast = 1
      let dirn = 0 - ($sdir)
    else
      set dlast = 0
      let dirn = $sdir
    end
    let it = it + 1
    * ---- the slope's partner: of this search's earlier trials, the latest of the other decision or the
    * previous one, whichever is nearer; at a search's first trial the slope of the search before it
    set haspt = 0
    if $havep = 1
      set haspt = 1
      set xpt = $xp
      let rpt = rdp
    end
    if $dlast = 1
      if $have0 = 1
        let dda = abs($x - $x0)
        let ddb = abs($x - $xpt)
        if dda < ddb
          set xpt = $x0
          let rpt = rd0
        end
      end
    else
      if $have1 = 1
        let dda = abs($x - $x1)
        let ddb = abs($x - $xpt)
        if dda < ddb
          set xpt = $x1
          let rpt = rd1
        end
      end
    end
    * ---- the estimate: the latest readout from the third on that is small-signal (below 150 mV) in this
    * trial and in the partner, extrapolated to zero
    let kk = -1
    let xs = $x
    let k = 2
    if $haspt = 1
      while k < 14
        if abs(rdc[k]) < 0.15
          if abs(rpt[k]) < 0.15
            if abs(rdc[k] - rpt[k]) > 1e-4
              let kk = k
            end
          end
        end
        let k = k + 1
      end
      if kk >= 0
        let sl = (rdc[kk] - rpt[kk])/($x - $xpt)
      end
    else
      if $haveslp = 1
        while k < 14
          if abs(rdc[k]) < 0.15
            if slv[k] > 0
              let kk = k
            end
          end
          let k = k + 1
        end
        if kk >= 0
          let sl = slp[kk]
        end
      end
    end
    if kk >= 0
      * the slope's sign is the search's (sdir 1: a higher level or a later falling step gives decision 1)
      if sl*$sdir > 0
        let xs = $x - rdc[kk]/sl
        let spv = (rdc - rpt)/($x - $xpt + 1e-30)
      else
        let kk = -1
      end
    end
    * ---- this trial kept as its decision's end and as the previous trial
    if $dlast = 1
      set have1 = 1
      set x1 = $x
      let rd1 = rdc
    else
      set have0 = 1
      set x0 = $x
      let rd0 = rdc
    end
    set xpr = $x
    set xp = $x
    let rdp = rdc
    set havep = 1
    let both = $have0 * $have1
    * ---- an estimate that moves by the resolution or more must lie towards the other decision, and within
    * the bracket once there is one
    let cr = abs(xs - $x)
    if kk >= 0
      let ds = (xs - $x)*dirn
      if ds <= 0
        if cr >= $tol
          let kk = -1
        end
      end
    end
    if kk >= 0
      if cr >= $tol
        if both = 1
        let lo = ($x0 + $x1 - abs($x1 - $x0))/2
        let hi = ($x0 + $x1 + abs($x1 - $x0))/2
          if xs <= lo
            let kk = -1
          end
          if xs >= hi
            let kk = -1
          end
        end
      end
    end
    let w = 1
    if both = 1
      let w = abs($x1 - $x0)
    end
    if kk >= 0
      set est = $&xs
      echo "trial $&it of search $srch at $xpr: decision $dlast, estimate $est from readout $&kk"
    else
      echo "trial $&it of search $srch at $xpr: decision $dlast"
      if both = 1
        * the bracket ends' interpolation (latest readout small-signal in both), else its middle
        let kb = -1
        let k = 2
        while k < 14
          if rd0[k] < 0
            if rd1[k] > 0
              if abs(rd0[k]) < 0.15
                if abs(rd1[k]) < 0.15
                  let kb = k
                end
              end
            end
          end
          let k = k + 1
        end
        if kb < 0
          let xs = ($x0 + $x1)/2
        else
          let xs = $x0 + ($x1 - $x0)*(0 - rd0[kb])/(rd1[kb] - rd0[kb])
        end
        set est = $&xs
      end
    end
    * the end: both decisions seen, their latest trials within the search's resolution of each other (the
    * estimate then lies between them)
    if both = 1
      if w <= $tol
        set going = 0
        set lastde = $&w
      end
    end
    * or: this trial within a quarter of the resolution of its estimate, from a readout steep enough that
    * the latch's own offset there (under 10 mV of AP - AN) moves the estimate by less than that
    if kk >= 0
      if cr < 0.25*$tol
        let ssl = abs(sl)*$tol
        if ssl > 0.04
          set going = 0
          set lastde = $&cr
        end
      end
    end
    if $going = 1
      if kk >= 0
        * a little past the estimate: so that the next trial closes the bracket about it at 0.9 of the
        * resolution where this trial is within 0.7 of it, else by a twentieth of the step (at least 0.2 of
        * the resolution), inside the bracket
        let st = 0.9*$tol - cr
        if cr > 0.7*$tol
          let st = 0.05*cr
          if st < 0.2*$tol
            let st = 0.2*$tol
          end
        end
        let xn = xs + dirn*st
        if both = 1
          let lo = ($x0 + $x1 - abs($x1 - $x0))/2
          let hi = ($x0 + $x1 + abs($x1 - $x0))/2
          if xn <= lo
            let xn = (xs + lo)/2
          end
          if xn >= hi
            let xn = (xs + hi)/2
          end
        end
      else
        if both = 1
          let xn = xs
        else
          let xn = $x + dirn*$delta
          let dn = 2*$delta
          set delta = $&dn
        end
      end
    end
    if $going = 1
      if xn < $xmin
        let xn = $xmin
      end
      if xn > $xmax
        let xn = $xmax
      end
      let ax = abs(xn - $x)
      if ax < 1e-15
        set going = 0
        set ok = 0
        echo "search $srch: no answer within $xmin .. $xmax"
      end
      set x = $&xn
    end
    if it >= 12
      if $going = 1
        echo "search $srch: 12 trials, the last estimate taken"
      end
      set going = 0
    end
  end
  * ---- the search's answer
  * the slope of the last estimate's pair, where both were small-signal, for the next search
  if $srch < 3
    let svt = vector(14)
    let k = 0
    while k < 14
      let svt[k] = 0
      if abs(rdp[k]) < 0.15
        if abs(rpt[k]) < 0.15
          let svt[k] = 1
        end
      end
      let k = k + 1
    end
    if $srch = 1
      let slp1 = spv
      let slv1 = svt
    else
      let slp2 = 0 - spv
      let slv2 = svt
      set xa2 = $est
    end
  end
  if $srch = 1
    set pup = $est
    alter @vpre[pulse] = [ 0 0 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    alter vtest dc = $pup
    op
    let d = v(inp) - v(inn)
    set dup = $&d
    let cm = (v(inp) + v(inn))/2
    set cm = $&cm
    let pa = $pup + 0.005
    alter vtest dc = $&pa
    op
    let da = v(inp) - v(inn)
    set da = $&da
    let pb = $pup - 0.005
    alter vtest dc = $&pb
    op
    let db = v(inp) - v(inn)
    let g = ($da - db)/0.01
    set g = $&g
    destroy all
  end
  if $srch = 3
    set pdn = $est
    alter @vpre[pulse] = [ 0 0 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    alter vtest dc = $pdn
    op
    let d = v(inp) - v(inn)
    set ddn = $&d
    destroy all
  end
  if $srch = 2
    let a = ($est + $dsp - $tck)*1e12
    set apr = $&a
  end
  if $srch = 4
    let a = ($est + $dsp - $tck)*1e12
    set apf = $&a
  end
end
* ================= figures =================
let trip_up_mv = $dup*1e3
let trip_dn_mv = $ddn*1e3
let hyst_mv = ($dup - $ddn)*1e3
let inbuf_gain = $g
let cm_v = $cm
let aperture_rise_ps = $apr
let aperture_fall_ps = $apf
let clk_ps = $tck*1e12
let trials = $trials
print trip_up_mv trip_dn_mv hyst_mv inbuf_gain cm_v aperture_rise_ps aperture_fall_ps clk_ps trials
if $ok = 1
  let trip_mv = ($dup + $ddn)*0.5e3
  let aperture_ps = ($apr + $apf)/2
  print trip_mv aperture_ps
else
  echo "trip_mv = failed"
  echo "aperture_ps = failed"
end
rusage all
.endc
.end
