sampler: resolve time of one sa_sampler 20 mV beyond its own untrimmed trip point (row sampler_resolve)
*
* One run is one mismatch sample (signoff draws it; the row asks for 16 at the slow corner). Within the run
* the .control loop below searches the sampler's own trip point (alter keeps the sample's mismatch), then
* drives it 20 mV beyond that point in each direction and measures the resolve time. The sampling instant
* (aperture) is bench/model/sampler_trip.sp's, for the model: that deck is this one's circuit and searches
* with an aperture search after each trip point and no resolve part, and the model bench runs it at every
* corner on eight mismatch samples. (This deck searched the apertures too until 2026-12-22: 7 of a slow
* sample's 21 transients for figures that no row and no document read; they are left to the model deck.)
*
* Circuit (every block a listed cell, as transistors):
*  - Source: the real rx_inbuf, biased as in giquart_afe (bias from bench/parts/ibias.sp, 50 uA with
*    200 kohm and 1 pF; bias IBIN into rx_inbuf IB; IBR0..IBR3 each into three w=2 l=0.5 diodes, a rotator's IB).
*    Driving through the real block, not a Thevenin stand-in, gives the corner's own output resistance
*    (the res_generic_po loads with their corner), common mode (set by the tail current the bias gives at
*    the corner), the pair's drain capacitance and its Miller path, all of which shape kickback and the
*    input's settling. rx_inbuf's own mismatch moves only its output offset: every trip point here is read
*    at the sampler's pins (INP - INN in the DC operating point), never at the pads, so it does not enter.
*    The pads are driven by ideal sources at 1.2 V common mode through 50 ohm a side (the transmitter's
*    impedance); the channel and rx_term are left out, they change nothing at DC and the aperture is
*    timed at the pins.
*  - The shared input nets: 200 um of wire a side (Cwinp/Cwinn 30 fF, as giquart_afe) and the seven other
*    samplers as real sa_sampler cells, clocked 250 ps apart as in the lane (the DUT stands for D1; the
*    others for E2 D2 E3 D3 E0 D0 E1 at +250 .. +1750 ps), so their input capacitance (evaluating or
*    precharging) and kickback are the real ones. Their Q and QB each carry 6.5 fF (Cwq*: a tspc_dff D input,
*    2 fF by tb_tspc_dff, plus 30 um of wire): an estimate, they are loads here, not measured.
*  - Clocks: each sampler's CLK comes from its own clk_buf (the real cell) with 100 um of wire (15 fF) behind
*    it; each clk_buf is driven by a cmos_inv (a real CMOS source, standing for cml2cmos) over 50 um of wire
*    (7.5 fF), and the cmos_inv by an ideal 500 MHz pulse (100 ps 0-100 % edges) through 100 ohm.
*  - Outputs: the DUT's Q and QB each drive a real tspc_dff D input and 30 um of wire (4.5 fF); the two
*    flops are clocked 750 ps after the DUT (rank A's RCKB) from a clk_buf, as in giquart_afe.
*
* Each trial is one transient from the DC operating point: the DUT's CLK rises (50 % at its pin) near
* 1.08 ns (cycle 0) and 3.08 ns (cycle 1) at tt (its pulse source falls at 0.8 ns; the cmos_inv and clk_buf
* add the rest). The pads carry the test value (Vtest, DC) plus a preconditioning pulse (Vpre, 0.2 .. 1.7 ns)
* that sets the decision of cycle 0, plus a step (Vstep, held at 0 here; the model deck's aperture search
* steps it). A search's trial ends 320 ps
* after the DUT's cycle-1 edge (the first trial, which finds the edge, at 3.95 ns); a resolve run and a held
* trial (4. below) 2.03 ns after it, through the next precharge to the DUT's next edge.
* The preconditioning ends 1.4 ns before the DUT's test edge, so that every sampler clocked in between
* decides on the test value: the one clocked 1000 ps earlier (D3, on the complement of the DUT's clock)
* starts its precharge exactly at the DUT's edge, and its kick there follows its own decision; had it
* decided on the preconditioning, that kick would count as the DUT's hysteresis.
*
* Searches (every one in this run, so on this sample's mismatch, at this corner), each a secant search on the
* DUT's latch: a trial's readout is AP - AN at 14 times 20 ps apart from CLK's 50 % in cycle 1, its decision
* the sign of the last (1: AN fell, Q rises). After each trial the search extrapolates the readout to zero
* (the estimate) at the latest of those times, from the third on, at which it is small-signal (below 150 mV)
* both in this trial and in its partner: of the search's earlier trials the nearer of the previous one and the
* latest of the other decision; at trip_dn's first trial the slopes over the last pair of trip_up's stand in
* for a partner. An estimate must lie
* towards the other decision, and inside the bracket once both decisions are seen; the next trial goes a
* little past it (so that it closes the bracket within 0.9 of the search's resolution where this trial is
* within 0.7 of it, else by a twentieth of the step, at least 0.2 of the resolution). Without an estimate a
* search steps from its start by 4 mV at the pads (trip_up, from 0) or 1.5 mV (trip_dn, from trip_up),
* doubling, within +-100 mV at the pads (else it fails; the pads' trip point is the sampler's own less rx_inbuf's output offset, over its
* gain of about 2, and with the sampler's 3/0.15 input pair +-40 mV no longer held every sample), or, with
* both decisions seen, takes the bracket ends' interpolation. A search ends when the latest trials of the two
* decisions lie within its resolution of each other (0.15 mV at the pads, about 0.4 mV at the pins),
* or when a trial lies within a quarter of the resolution of its own estimate read where the readout's slope
* times the resolution exceeds 40 mV; its last estimate is its answer (after 12 trials at most). The slope
* rule is for the latch's own offset: near the trip point AP - AN sits at some -5 mV over the first readouts
* (slow sample 5, a trial 0.01 mV from its trip point: hand run build/co/h/rd_s5, schematic), which moves an
* estimate read there by tenths of a mV, and one read late (the readout grows about 1.8 times a step at slow)
* by a few uV.
* (Until the secant searches they were bisections: 11 steps over +-40 mV and 12 over 900 ps, each
* bracket's ends checked first, 56 transients of 3.95 ns a sample; then bracketed secant searches that
* ended when two successive estimates agreed within 0.025 mV at the pads or 0.1 ps, 18 to 25.)
*  1. trip_up: previous decision 0 (Vpre = -150 mV at the pads); trip_dn likewise after a decision 1. The
*     trip points are the pins' DC differential (an operating point) at the searches' answers; trip_mv is
*     their mean, hyst_mv = trip_up - trip_dn, trip_step_mv the larger of the two searches' resolutions
*     at the pins (the final bracket's width, or the last trial's distance from its estimate). The
*     preconditioning sets the other samplers' previous decisions
*     too, and hyst_mv holds their effect: without them the sampler's own is below the step (failure note
*     samp-neighbour-history, the sampler's trip point depends on the other samplers' previous decisions).
*  2. Resolve: the pads are set (two Newton steps on operating points) so that the pins' DC differential is
*     trip_up + 20 mV after a decision 0, and trip_dn - 20 mV after a decision 1 (20 mV beyond the trip point
*     of that history). resolve_rise_ps / resolve_fall_ps: from CLK's rising edge (50 % at the DUT's pin) to
*     the later of Q and QB crossing VDD/2 (both outputs have decided); resolve_ps is the worse direction.
*     overdrive_p_mv / overdrive_n_mv: the drive reached, beyond the trip point, in mV (20 within 0.05).
*  3. (Aperture: the model deck's, bench/model/sampler_trip.sp; not searched here.)
*  4. Runts: the worst excursion of Q or QB from its rail (runt_mv, the largest of the six trials below; at most
*     10 % of VDD, 171 mV at slow), in the window from the DUT's test edge to its next edge (2 ns: the whole
*     evaluation, where at 0.1 mV the StrongARM may hover near its metastable level for hundreds of ps or not
*     decide at all, and the whole precharge, where AN/AP return to VDD and the latch must hold). Four held
*     trials (runt_held_mv): after a decision 0, pins at trip_up - 0.1 mV and trip_up - 1 mV; after a decision 1,
*     trip_dn + 0.1 mV and trip_dn + 1 mV (the pads moved by m / inbuf_gain from the searches' answers), so Q
*     must hold its rail: the excursion is each output's largest distance from the rail it holds (above or
*     below it). A held trial that decides the other way (runt_flipped counts them; the trip points are known
*     to about 0.05 mV) counts as a switching trial. The two resolve runs (20 mV beyond, both outputs switch;
*     runt_resolve_mv): each output's largest distance from its new rail from 100 ps after the later 50 %
*     crossing to the window's end, and how far the higher of Q and QB falls below VDD/2 (both low) over the
*     whole window; the larger. The former SR stage (a driver pair and keeper behind first inverters that switch
*     at 0.92 V) gave runt_mv = 843 mV on slow sample 1 (held trials 789 and 843 mV at 0.1 mV, 165 and 100 mV at
*     1 mV; runt_resolve_mv 343 mV; a hand run of this deck with the former cell, build/co/oldchk), the present
*     cell 75.4 to 77.3 mV over the 16 samples at slow (build/co/new_slow16b; on 4 samples 80.1 to 82.2 mV at tt,
*     build/co/samp_tt4, and 82.1 to 85.7 mV at fast, build/co/samp_fast4): a held Q dips as SN falls and
*     couples into it through the NAND's pull-up. The four held trials and the longer resolve runs cost about
*     7 of the 22 to 39 transients' worth a sample (39 CPU s a sample at slow, against 23.5 without them and
*     with the former cell, build/co/base_slow).
* Against the former bracketed secant searches (ended on two successive estimates within 0.025 mV at the
* pads or 0.1 ps) on the same 16 samples at slow (signoff sim with two slots, one run after the other at a
* machine load of 10 to 11: build/co/row_old_slow, this deck build/co/row_new_slow; schematic): resolve_ps
* within 0.14 % (the worst 375.78 ps against 375.76), runt_mv 75.9 to 77.6 mV (75.6 to 77.1 mV; the held
* trials sit 0.1 mV from the trip points, which moved), kickback_mv within 0.07 mV, aperture_ps within
* 0.55 ps, trip points within 0.32 mV but on samples 11 and 12, where the former search had ended short of
* trip_up by 0.53 and 1.55 mV at the pins: this deck's trials there at 0.94 mV and at 5.78 and 6.18 mV at
* the pads, above the former answers (0.83 and 5.72 mV), decided 0 (failure note
* samp-search-stop-wide-bracket, the secant searches stopped on a wide bracket); 324 transients for the 16
* instead of 408, 596 CPU s instead of 706 (37 against 44 a sample). At tt, 4 samples (build/co/row_old_tt4,
* row_new_tt4): resolve_ps within 0.02 %, trip points within 0.16 mV, runt_mv within 0.8 mV, 72 transients
* instead of 94, 128 CPU s instead of 191. trip_step_mv is now the final bracket (about 0.35 mV at the pins)
* where it was the last change of the estimate. Solver: KLU.
* Also printed: kickback_mv (largest excursion of the pins' differential from its DC value from the DUT's
* CLK edge to 240 ps after it, in the resolve runs; it holds the other samplers' kicks as well as the DUT's),
* kick_cm_mv (the same for the common mode), cm_v (pins' DC common mode), inbuf_gain (rx_inbuf's small-signal
* DC gain, pins over pads, at the trip point), clk_rise_ps (20-80 % of the DUT's CLK), trials (transients).
* A search that finds no answer within its range prints resolve_ps = failed, which signoff counts as a
* failed figure.
* The blocks around the sampler (its input buffer and bias, its clock buffers, the retiming flops that load it)
* are included here as their schematics, as the rotator row's deck includes its loads: in signoff/sampler.toml
* the bench lists the sampler alone, the drawn block that its row judges, and signoff serves its extraction; in
* signoff/giquart.toml, whose bench lists them all, the same schematics are served as well.
.include rx/rx_inbuf.sp
.include rx/bias.sp
.include rx/clk_buf.sp
.include rx/tspc_dff.sp
.include rx/cmos_inv.sp
.include bench/parts/ibias.sp
.option noinit

Vdd vdd 0 {vdd}

* ---- bias and rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* only the vectors that the searches and the figures read are kept (the solution does not change: the model's
* trip deck, the same circuit and searches, gave the same figures to the last digit on slow samples 3, 5 and 8
* with 7 to 20 % less CPU, hand runs build/co/samp/s*_base, s*_save)
save v(clk) v(xdut.ap) v(xdut.an) v(inp) v(inn) v(q) v(qb) v(vdd)
set ok = 1
set trials = 0
op
let vdv = v(vdd)
set vdd = $&vdv
let vhv = v(vdd)/2
set vh = $&vhv
let c20v = 0.2*v(vdd)
set c20 = $&c20v
let c80v = 0.8*v(vdd)
set c80 = $&c80v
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
* searches: 1 trip_up, 3 trip_dn (the numbers of the model deck, whose searches 2 and 4 are the apertures)
foreach srch 1 3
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
    destroy all
    let te = $tck + 3.2e-10
    set tend = $&te
    let te = $tck + 2.03e-9
    set tfull = $&te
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
  * the slope of the last estimate's pair, where both were small-signal, for trip_dn's first trial
  if $srch = 1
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
    let slp1 = spv
    let slv1 = svt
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
    set dfup = $lastde
    * ---- rising: after a decision 0, pins at trip_up + 20 mV (two Newton steps on the pads)
    let target = $dup + 0.02
    set target = $&target
    let p = $pup + 0.02/$g
    set p = $&p
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let p = $p + ($target - d)/$g
    set p = $&p
    destroy all
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let p = $p + ($target - d)/$g
    set p = $&p
    destroy all
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let ovp = d - $dup
    set ovp = $&ovp
    set ddcp = $&d
    let cmp = (v(inp) + v(inn))/2
    set cmp = $&cmp
    destroy all
    alter @vpre[pulse] = [ 0 -0.15 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    tran 2p $tfull 0 10p
    let nt = $trials + 1
    set trials = $&nt
    meas tran tck WHEN v(clk)=$vh RISE=1 TD=2.5n > /dev/null
    meas tran tqr WHEN v(q)=$vh RISE=1 TD=2.5n > /dev/null
    meas tran tqbf WHEN v(qb)=$vh FALL=1 TD=2.5n > /dev/null
    let wto = tck + 2e-9 - 1e-12
    let tset = (tqr + tqbf + abs(tqr - tqbf))/2 + 1e-10
    let qhi = (v(q) + v(qb) + abs(v(q) - v(qb)))/2
    meas tran hmn MIN qhi FROM=$&tck TO=$&wto > /dev/null
    meas tran qmx MAX v(q) FROM=$&tset TO=$&wto > /dev/null
    meas tran qmn MIN v(q) FROM=$&tset TO=$&wto > /dev/null
    meas tran bmx MAX v(qb) FROM=$&tset TO=$&wto > /dev/null
    meas tran bmn MIN v(qb) FROM=$&tset TO=$&wto > /dev/null
    if qmx + qmn > $vdd
      let qr = $vdd
    else
      let qr = 0
    end
    let br = $vdd - qr
    let e1 = (abs(qmx - qr) + abs(qmn - qr) + abs(abs(qmx - qr) - abs(qmn - qr)))/2
    let e2 = (abs(bmx - br) + abs(bmn - br) + abs(abs(bmx - br) - abs(bmn - br)))/2
    let e3 = $vh - hmn
    let e = (e1 + e2 + abs(e1 - e2))/2
    let e = (e + e3 + abs(e - e3))/2
    set ru1 = $&e
    let resr = ((tqr + tqbf + abs(tqr - tqbf))/2 - tck)*1e12
    set resr = $&resr
    meas tran tc20 WHEN v(clk)=$c20 RISE=1 TD=2.5n > /dev/null
    meas tran tc80 WHEN v(clk)=$c80 RISE=1 TD=2.5n > /dev/null
    let ckr = (tc80 - tc20)*1e12
    set ckr = $&ckr
    let kfrom = tck
    let kto = tck + 240e-12
    let vdf = v(inp) - v(inn) - $ddcp
    let vcf = (v(inp) + v(inn))/2 - $cmp
    meas tran kxa MAX vdf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kxb MIN vdf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kca MAX vcf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kcb MIN vcf FROM=$&kfrom TO=$&kto > /dev/null
    let kd1 = (abs(kxa) + abs(kxb) + abs(abs(kxa) - abs(kxb)))/2
    set kd1 = $&kd1
    let kc1 = (abs(kca) + abs(kcb) + abs(abs(kca) - abs(kcb)))/2
    set kc1 = $&kc1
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
    set dfdn = $lastde
    * ---- falling: after a decision 1, pins at trip_dn - 20 mV
    let target = $ddn - 0.02
    set target = $&target
    let p = $pdn - 0.02/$g
    set p = $&p
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let p = $p + ($target - d)/$g
    set p = $&p
    destroy all
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let p = $p + ($target - d)/$g
    set p = $&p
    destroy all
    alter vtest dc = $p
    op
    let d = v(inp) - v(inn)
    let ovn = $ddn - d
    set ovn = $&ovn
    set ddcn = $&d
    let cmn = (v(inp) + v(inn))/2
    set cmn = $&cmn
    destroy all
    alter @vpre[pulse] = [ 0 0.15 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    tran 2p $tfull 0 10p
    let nt = $trials + 1
    set trials = $&nt
    meas tran tck WHEN v(clk)=$vh RISE=1 TD=2.5n > /dev/null
    meas tran tqf WHEN v(q)=$vh FALL=1 TD=2.5n > /dev/null
    meas tran tqbr WHEN v(qb)=$vh RISE=1 TD=2.5n > /dev/null
    let wto = tck + 2e-9 - 1e-12
    let tset = (tqf + tqbr + abs(tqf - tqbr))/2 + 1e-10
    let qhi = (v(q) + v(qb) + abs(v(q) - v(qb)))/2
    meas tran hmn MIN qhi FROM=$&tck TO=$&wto > /dev/null
    meas tran qmx MAX v(q) FROM=$&tset TO=$&wto > /dev/null
    meas tran qmn MIN v(q) FROM=$&tset TO=$&wto > /dev/null
    meas tran bmx MAX v(qb) FROM=$&tset TO=$&wto > /dev/null
    meas tran bmn MIN v(qb) FROM=$&tset TO=$&wto > /dev/null
    if qmx + qmn > $vdd
      let qr = $vdd
    else
      let qr = 0
    end
    let br = $vdd - qr
    let e1 = (abs(qmx - qr) + abs(qmn - qr) + abs(abs(qmx - qr) - abs(qmn - qr)))/2
    let e2 = (abs(bmx - br) + abs(bmn - br) + abs(abs(bmx - br) - abs(bmn - br)))/2
    let e3 = $vh - hmn
    let e = (e1 + e2 + abs(e1 - e2))/2
    let e = (e + e3 + abs(e - e3))/2
    set ru2 = $&e
    let resf = ((tqf + tqbr + abs(tqf - tqbr))/2 - tck)*1e12
    set resf = $&resf
    let kfrom = tck
    let kto = tck + 240e-12
    let vdf = v(inp) - v(inn) - $ddcn
    let vcf = (v(inp) + v(inn))/2 - $cmn
    meas tran kxa MAX vdf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kxb MIN vdf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kca MAX vcf FROM=$&kfrom TO=$&kto > /dev/null
    meas tran kcb MIN vcf FROM=$&kfrom TO=$&kto > /dev/null
    let kd2 = (abs(kxa) + abs(kxb) + abs(abs(kxa) - abs(kxb)))/2
    set kd2 = $&kd2
    let kc2 = (abs(kca) + abs(kcb) + abs(abs(kca) - abs(kcb)))/2
    set kc2 = $&kc2
    destroy all
  end
end
* ================= held outputs at 0.1 and 1 mV =================
* held 0: after a decision 0, pins at trip_up - m; held 1: after a decision 1, pins at trip_dn + m
* (pads moved by m / inbuf_gain from the searches' answers; rx_inbuf is linear over these 1 mV)
set rusm = 0
set nflip = 0
foreach hm 1e-4 1e-3
  foreach hd 0 1
    if $hd = 0
      let p = $pup - $hm/$g
      set hpre = -0.15
    else
      let p = $pdn + $hm/$g
      set hpre = 0.15
    end
    set p = $&p
    alter vtest dc = $p
    alter @vpre[pulse] = [ 0 $hpre 2e-10 2e-11 2e-11 1.46e-09 1e-07 ]
    alter @vstep[pulse] = [ 0 0 3e-09 1e-11 1e-11 1e-07 2e-07 ]
    tran 2p $tfull 0 10p
    let nt = $trials + 1
    set trials = $&nt
    meas tran tck WHEN v(clk)=$vh RISE=1 TD=2.5n > /dev/null
    let wto = tck + 2e-9 - 1e-12
    meas tran qmx MAX v(q) FROM=$&tck TO=$&wto > /dev/null
    meas tran qmn MIN v(q) FROM=$&tck TO=$&wto > /dev/null
    meas tran bmx MAX v(qb) FROM=$&tck TO=$&wto > /dev/null
    meas tran bmn MIN v(qb) FROM=$&tck TO=$&wto > /dev/null
    meas tran qend FIND v(q) AT=$&wto > /dev/null
    if qend > $vh
      set qdec = 1
    else
      set qdec = 0
    end
    if $qdec = $hd
      * held, as meant: each output's largest distance from the rail it holds
      let qr = $hd*$vdd
      let br = $vdd - qr
      let e1 = (abs(qmx - qr) + abs(qmn - qr) + abs(abs(qmx - qr) - abs(qmn - qr)))/2
      let e2 = (abs(bmx - br) + abs(bmn - br) + abs(abs(bmx - br) - abs(bmn - br)))/2
      let e = (e1 + e2 + abs(e1 - e2))/2
    else
      * the sample decided the other way (its trip point is known to about 0.05 mV): a switching
      * output leaves its rail by design, so the trial counts as a resolve run does
      meas tran tqx WHEN v(q)=$vh CROSS=1 TD=$&tck > /dev/null
      meas tran tbx WHEN v(qb)=$vh CROSS=1 TD=$&tck > /dev/null
      let tset = (tqx + tbx + abs(tqx - tbx))/2 + 1e-10
      let qhi = (v(q) + v(qb) + abs(v(q) - v(qb)))/2
      meas tran hmn MIN qhi FROM=$&tck TO=$&wto > /dev/null
      meas tran qmx MAX v(q) FROM=$&tset TO=$&wto > /dev/null
      meas tran qmn MIN v(q) FROM=$&tset TO=$&wto > /dev/null
      meas tran bmx MAX v(qb) FROM=$&tset TO=$&wto > /dev/null
      meas tran bmn MIN v(qb) FROM=$&tset TO=$&wto > /dev/null
      if qmx + qmn > $vdd
        let qr = $vdd
      else
        let qr = 0
      end
      let br = $vdd - qr
      let e1 = (abs(qmx - qr) + abs(qmn - qr) + abs(abs(qmx - qr) - abs(qmn - qr)))/2
      let e2 = (abs(bmx - br) + abs(bmn - br) + abs(abs(bmx - br) - abs(bmn - br)))/2
      let e3 = $vh - hmn
      let e = (e1 + e2 + abs(e1 - e2))/2
      let e = (e + e3 + abs(e - e3))/2
      set ex = $&e
      let e = $ex
      let nf = $nflip + 1
      set nflip = $&nf
    end
    echo "held trial $hd at $hm V beyond: decision $qdec, excursion $&e V"
    let e = (e + $rusm + abs(e - $rusm))/2
    set rusm = $&e
    destroy all
  end
end
* ================= figures =================
let trip_up_mv = $dup*1e3
let trip_dn_mv = $ddn*1e3
let trip_mv = ($dup + $ddn)*0.5e3
let hyst_mv = ($dup - $ddn)*1e3
let trip_step_mv = ($dfup + $dfdn + abs($dfup - $dfdn))*0.5e3*$g
let inbuf_gain = $g
let cm_v = $cm
let overdrive_p_mv = $ovp*1e3
let overdrive_n_mv = $ovn*1e3
let resolve_rise_ps = $resr
let resolve_fall_ps = $resf
let kickback_mv = ($kd1 + $kd2 + abs($kd1 - $kd2))*0.5e3
let kick_cm_mv = ($kc1 + $kc2 + abs($kc1 - $kc2))*0.5e3
let clk_rise_ps = $ckr
let trials = $trials
print trip_mv trip_up_mv trip_dn_mv hyst_mv trip_step_mv inbuf_gain cm_v
print overdrive_p_mv overdrive_n_mv resolve_rise_ps resolve_fall_ps
let runt_resolve_mv = ($ru1 + $ru2 + abs($ru1 - $ru2))*0.5e3
let runt_held_mv = $rusm*1e3
let runt_mv = (runt_resolve_mv + runt_held_mv + abs(runt_resolve_mv - runt_held_mv))/2
let runt_flipped = $nflip
print kickback_mv kick_cm_mv clk_rise_ps trials
print runt_mv runt_held_mv runt_resolve_mv runt_flipped
if $ok = 1
  let resolve_ps = ($resr + $resf + abs($resr - $resf))/2
  print resolve_ps
else
  echo "resolve_ps = failed"
end
.endc
.end
