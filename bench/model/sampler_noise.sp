* sampler_noise: input-referred rms noise voltage of sa_sampler for the statistical model (.noise)
*
* A plain deck: signoff (bench sampler_noise) or the model's driver puts the corner's models and the cells in
* front of it. The title line is a comment, so the deck reads the same with or without that header.
*
* What stands for what:
*  - Input common mode: the real rx_inbuf at the corner, pads at 1.2 V, its IB from the real bias block
*    (fed 50 uA with 200 kohm and 1 pF across it, as bench/parts/ibias.sp; bias IBR0..IBR3 each into three
*    w=2 l=0.5 diodes, as a rotator's IB). An operating point gives cm_v = (OUTP + OUTN) / 2; the samplers below are driven at the
*    pins by ideal sources at that level, so that only the sampler's own noise is counted (rx_inbuf's noise is
*    the model's separate input term) and the pins' voltage is exactly the input the window is defined on.
*  - XT (transient, for the window): the real sa_sampler, CLK from a real clk_buf (100 um of wire behind it,
*    15 fF) driven by a cmos_inv over 50 um (7.5 fF) from an ideal 500 MHz pulse through 100 ohm; Q and QB
*    each into a tspc_dff D input (clock held low: a load only) and 30 um of wire (4.5 fF).
*  - XNZ (.noise): the same cell and loads with CLK held at VDD through 100 ohm (evaluating), INP on the
*    noise input source Vnp, INN on Vnn, both at cm_v.
*
* Method:
*  1. Integration window, from the input's impulse sensitivity (XT, transients): a pulse of +20 uV and one
*     of -20 uV, each of 4 ps area-width (2 ps edges, 2 ps top), are put on INP at tau from CLK's 50 % rise
*     at the pin, about the trip point (below), in two runs with the same breakpoints, and h(tau) = the
*     difference they make in AN - AP 200 ps after the edge (in regeneration, where a decision is formed),
*     per volt-second of pulse: h = (y(+) - y(-)) / (2 * 20 uV * 4 ps). tau runs over the whole precharge
*     phase before the edge and the evaluation, -1120 .. +198 ps, on a grid as fine as h's shape needs; 53
*     points, each weighted by its step:
*       -1120 .. -320 ps (1 point, at -420 ps): h is near zero there (5.6e-7 of its peak on the matched
*         schematic at tt, 1.2e-4 on the drawn cell's extraction), so one point at the stretch's late end
*         stands for all of it (weight 800 ps, at its mean tau of -720 ps for the centroid). The four runs
*         at -1020 .. -420 ps in 200 ps steps that this replaced read h within 1.0 % (tt) and 0.3 % (slow)
*         of each other (build/co/sn_e_tt and sn_e_slow, hand runs, the former cell's schematic).
*         isf_flat_share bounds what the one point can miss: the larger |h| of -420 and -380 ps over all
*         800 ps, against the window's integral; over 1 % fails (teff could then move by 2 % and
*         noise_uv_rms by 1 %: the stretch would want more points). Before the edge the cell's sensitivity
*         falls off with the distance from it, and it keeps no memory of an earlier input: a differential
*         +-100 mV held until 600 / 300 / 150 ps before a second CLK edge (one evaluation and a whole
*         precharge before it) moved the trip point by -+19 uV / 0.29 mV / 1.57 mV on the extraction and
*         -+0.9 uV / 42 uV / 0.70 mV on the schematic (tt, hand runs of this deck's circuit, build/scr/e3_x
*         and e3_s, 2026-12-21).
*         Why two runs a point: a run with a pulse and a run with none, whose breakpoints lie elsewhere,
*         differ by a numerical residue in AN - AP that the latch's regeneration amplifies like a signal.
*         The former deck took every h against one run with a null pulse about 0.1 ns before the edge: on
*         the drawn cell's extraction at tt a null pulse at another place moved AN - AP by up to 1.7e-4 V
*         against that run, 1.5 times the 20 uV pulse's effect at the window's peak (1.13e-4 V), so that h
*         over the precharge read 0.21 of the peak (the pulse's own effect there, +-20 uV at -420 ps, is
*         -+1.3e-8 V) and the linearity 0.70 (1.000 against a null pulse at the peak pulse's own place);
*         on the matched schematic the residue was some 4e-6 of the peak, and its ratio at -380 and -420 ps
*         read 1.14 (build/scr/e1_x and e1_s, hand runs; bench sampler_noise, build/co/nz_x_tt and
*         nz_s_tt; 2026-12-21). The central difference cancels the residue and the response's even part;
*       -380 .. -60 ps in 40 ps steps (9): h rises through 1e-4 .. 1e-2 of its peak as the precharge ends
*         (80 ps steps here moved teff by 1.3 % at tt);
*       -38 .. -14 ps in 8 ps steps (4), then -6 .. +90 ps in 4 ps steps (25): the window's main lobe, which
*         at tt runs from +10 to +58 ps (12 ps steps there moved teff by 7 %), with room for a slower corner;
*       +94 .. +198 ps in 8 ps steps (14): the tail, under 1.2 % of the peak and smooth.
*     On the 85-run grid of 40 ps and 4 ps steps that the 56-run grid replaced (tt, 2 ps steps), that grid
*     gave teff within 0.06 % and the centroid within 0.01 ps.
*     Timing: CLK's source falls at 0.25 ns (0.8 ns in the former deck), so that CLK's edge at the pin
*     comes some 0.53 ns (tt) after the start and the earliest pulse (-420 ps) starts about 0.1 ns into the
*     run, from the operating point (precharge, the latches decided); the runs without a pulse (the trip
*     point's bisection and the bias point's run) hold a null pulse 0.2 ns after the source's fall, as
*     before. Each run ends 20 ps after the observation instant (the first, which finds the edge, at 1 ns).
*     Against the deck before that (56 runs to 1.45 ns, the edge at 1.08 ns at tt;
*     build/co/sn_p_tt and sn_p_slow, hand runs, schematic): teff -0.009 % (tt) and -0.001 % (slow), the
*     centroid +0.011 and +0.008 ps, noise_uv_rms +0.08 % and +0.001 %, at 52 % (tt) and 55 % (slow) of its
*     time points and 58 % and 68 % of its CPU time (the two decks side by side on a loaded machine:
*     build/co/t_sn_old_tt, t_sn_new_tt, t_sn_old_slow, t_sn_new_slow).
*     Tried: a 3 ps maximum step in the window's runs (noise_uv_rms +0.6 % at tt, the centroid 11 ps late
*     at slow); KLU for the transients (more CPU than SPARSE here); three copies of XT's circuit in one run,
*     each with its own pulse (the other copies' pulses near the edge put an offset of the flat stretch's
*     size on every h).
*     A StrongARM integrates its input with this weight and then amplifies the result, so for a white input
*     noise density S (V^2/Hz, one-sided) the decision sees sigma^2 = S * ENBW with
*     ENBW = integral(h^2) / (2 * integral(h)^2) = 1 / (2 * teff) (Parseval; teff_ps is the equivalent boxcar).
*     isf_centre_ps, the centroid of h, is the sampling instant (compare the sampler bench's aperture_ps),
*     isf_peak_ps where |h| peaks; isf_edge_share (|h| at either end of the scan against its peak) shows that
*     the scan holds the window; isf_linearity (the central difference of +-40 uV at the peak against that of
*     +-20 uV, / 2; the response's odd part, as h reads it) that h is linear in the input (at fast a 0.1 mV
*     pulse gave 0.944: the latch, quicker there, already compresses
*     it 300 ps after the edge; 20 uV gave 0.988 at fast with the former cell). With the sampler's faster
*     latch (XM5/6 and XM3/4 4/0.15) 20 uV read 300 ps after the edge gave 0.518 at fast, and 1 uV 0.860;
*     read 200 ps after it, 20 uV gives 0.991 at fast, and at tt and slow teff within 0.1 % and
*     noise_uv_rms within 1.1 % of the 300 ps reading (hand runs, build/co/nz, 2026-12-20).
*     The NAND latches of XT and XNZ start in a decided state (.ic, .nodeset Q = 0, QB = VDD): a NAND latch
*     is bistable, and the operating point otherwise put it at its metastable point (Q = QB = 0.77 V at
*     fast), where the sampler never is while it evaluates.
*  2. Bias point, standing for the evaluation: CLK high, inputs at cm_v, and the StrongARM's nodes where the
*     zero-input transient of XT has them at the window's centroid: XP/XN and AN/AP of XNZ are held there
*     (vx_v, van_v) through 1 GH inductors (a DC short, open above a few hundred Hz; noiseless; 1 nH during
*     the transients, which a 1 GH inductor stalls), so the input
*     pair carries its evaluating current (ipair_ua, the current the inductors carry) with its drains
*     otherwise free. The noise of every device at that point is referred to INP by .noise (output v(AN, AP),
*     the decision nodes): S(f) = inoise_spectrum^2.
*  3. sigma^2 = integral of S(f) * sinc^2(pi f teff) from 1 kHz to 1 THz: the boxcar of the same ENBW as h,
*     which carries the white part exactly (step 1) and weights flicker noise and the high-frequency
*     roll-off with a window of the right width; noise slower than 1 kHz (over 1e5 decisions of one
*     sampler) is a drifting offset, not noise of one decision, and would add little (flicker is printed
*     apart: noise_flicker_share, its share of sigma^2 from below 100 MHz). Printed: noise_uv_rms (the
*     figure), noise_white_uv_rms (S at 1 GHz * ENBW), density_nv_1ghz, teff_ps, enbw_ghz.
*     The boxcar's side lobes fall as 1/f^2, the measured h's spectrum faster: where S rises at high
*     frequencies the figure leans on them. On the drawn cell's extraction at tt S rises from 5.6 nV/rtHz at
*     1 and 3 GHz to 8.5 at 10 GHz and 26 at 100 GHz (the latch's own devices, referred through a gain that
*     falls there), and 72 % of sigma^2 comes from above 10 GHz; a Gaussian window of the same teff in place
*     of the boxcar gives 990 uV against 1185.5 uV (hand run of this deck's noise step, build/scr/spec2_x_tt,
*     2026-12-21): read noise_uv_rms there as the boxcar's, high by up to some 20 %. (On the former cell's
*     schematic the figure was 0.92 of noise_white_uv_rms, on the extraction 1.88.)
*  Figures, bench sampler_noise on the drawn, matched cell's extraction (2026-12-21): noise_uv_rms 1185.3 /
*  958.2 / 1112.9 uV at tt / slow / fast (noise_white_uv_rms 630.9 / 638.5 / 696.7), teff_ps 38.83 / 62.05 /
*  27.58, isf_centre_ps 26.94 / 41.37 / 15.12, isf_edge_share 0.0017 / 0.0053 / 0.0003, isf_linearity
*  1.000 / 1.000 / 1.000, isf_flat_share 0.0032 / 0.0046 / 0.0016, trip_offset_uv 2070 / 1739 / 2531
*  (build/co/nz4_x_tt, nz3_x_slow, nz3_x_fast). The matched cell's schematic at tt: 679.0 uV (white
*  681.5), teff_ps 27.65, isf_centre_ps 20.33, isf_flat_share 0.0004 (build/co/nz4_s_tt). The former cell's
*  schematic at tt: 870.9 uV (901.5 uV with the deck's former one-sided h; build/scr/oc_new_tt and
*  oc_old_tt, hand runs).
*  Steps (maximum step / output step): the window's transients run at 2 ps / 1 ps (each h is the difference of
*  two runs on the same settings, so the step's own error cancels to first order); the bias point's transient
*  (step 2) at 1 ps / 0.5 ps. Against the 85-run deck at 1 ps / 0.5 ps throughout: teff -0.17 % (tt) and
*  +0.02 % (slow), the centroid +0.28 and +0.22 ps, noise_uv_rms -0.58 % and -0.64 %. The noise moves with
*  the centroid, not with teff: XP/XN fall fast there, so the bias point's vx_v moved 17 mV (tt) and 8 mV
*  (slow), and the flicker share with it (15.1 to 13.8 % at tt). The centroid is not converging in the step:
*  1.5 ps / 0.5 ps put it at +0.35 ps (tt); read the noise figure as +-1 %.
*  The noise analysis runs at 25 points a decade (on the spectrum of 100 a decade at tt, the integral moved
*  by under 0.01 %; 20 a decade, whose points alias the sinc's lobes, by 0.25 %).
*  The pulses, the bias point and the noise input sit at the cell's own trip point (trip_offset_uv, INP's
*  DC offset against INN, by a 16-step bisection over +-20 mV before the window's runs; 0 for a symmetric
*  schematic, +2.07 mV on the drawn cell's extraction at tt, 2026-12-21).
*  Checks: the integrated output and input noise must be positive numbers; noise_parts_ok = 1 says they are
*  (a device's contribution that is not a number, the kit's .noise trap for the tail switch fully on while
*  CLK is high, makes them none). The contributions of XMT and XM1..XM6 one by one are no longer read: the
*  drawn sampler's extraction, which the bench simulates, numbers its devices (X0, X1 ...) (2026-12-21). Any failed check prints
*  noise_uv_rms = failed. KLU is off (the linear solver is SPARSE, the log says so): KLU breaks .noise.
.option sparse noinit

Vdd vdd 0 {vdd}

* ---- the input common mode from the real rx_inbuf
Ib 0 ibias DC 50u
Rib ibias 0 200k
Cib ibias 0 1p
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
XDr0 ibr0 ibr0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr1 ibr1 ibr1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr2 ibr2 ibr2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDr3 ibr3 ibr3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpad pad 0 1.2
Rpp pad rxp 50
Rpn pad rxn 50
Xinbuf rxp rxn sp sn ibin vdd 0 rx_inbuf
* 200 um of input wire a side
Cwsp sp 0 30f
Cwsn sn 0 30f

* ---- XT: the window (transients)
Vcmt cmt 0 dc 1.6
Vimp inpt cmt PULSE(0 0 0.45n 2p 2p 2p 1u)
Vck cks 0 PULSE({vdd} 0 0.25n 100p 100p 0.9n 2n)
Rck cks cka 100
Xiv cka ckb vdd 0 cmos_inv
Cwckb ckb 0 7.5f
Xcb ckb clkt vdd 0 clk_buf
Cwclkt clkt 0 15f
XT inpt cmt clkt qt qbt vdd 0 sa_sampler
XLQT qt 0 lqt vdd 0 tspc_dff
XLBT qbt 0 lqbt vdd 0 tspc_dff
CwQT qt 0 4.5f
CwQBT qbt 0 4.5f
Cwlqt lqt 0 4.5f
Cwlqbt lqbt 0 4.5f

* ---- XNZ: the noise analysis at the evaluation bias point
Vnp inpn 0 dc 1.6 ac 1
Vnn innn 0 dc 1.6
Vckn ckns 0 {vdd}
Rckn ckns clkn 100
XNZ inpn innn clkn qn qbn vdd 0 sa_sampler
XLQN qn 0 lqn vdd 0 tspc_dff
XLBN qbn 0 lqbn vdd 0 tspc_dff
CwQN qn 0 4.5f
CwQBN qbn 0 4.5f
Cwlqn lqn 0 4.5f
Cwlqbn lqbn 0 4.5f
Vxh xh 0 dc 1.2
Vah ah 0 dc 1.8
Lxp xnz.xp xh 1n
Lxn xnz.xn xh 1n
Lan xnz.an ah 1n
Lap xnz.ap ah 1n
* the latches in a decided state (header, step 1)
.ic v(qt)=0 v(qbt)={vdd}
.nodeset v(qn)=0 v(qbn)={vdd}

.control
set num_threads=1
set ok = 1
* ---- common mode at the corner
op
let cm = (v(sp) + v(sn))/2
set cm = $&cm
let vh = v(vdd)/2
set vh = $&vh
destroy all
alter vcmt dc = $cm
alter vnp dc = $cm
alter vnn dc = $cm
* ---- zero-input transient: the CLK edge and the observation instant, then again to the window runs' end
tran 1p 1n 0 2p
meas tran tck WHEN v(clkt)=$vh RISE=1 > /dev/null
set tck = $&tck
let tobs = tck + 200e-12
set tobs = $&tobs
let tend = tobs + 20e-12
set tend = $&tend
destroy all
* ---- the cell's own trip point: a bisection on INP's DC offset against INN (16 steps over +-20 mV, 0.6 uV),
* read by the sign of AN - AP at the observation instant (AN falls when INP is above the trip point); the
* window and the noise are taken about it (a drawn cell's residual asymmetry moves it off 0 V)
set vlo = -0.02
set vhi = 0.02
let nb = 0
while nb < 16
  let vm = ($vlo + $vhi)/2
  set vm = $&vm
  alter @vimp[pulse] = [ $vm $vm 0.45e-09 2e-12 2e-12 2e-12 1e-06 ]
  tran 1p $tend 0 2p
  let yb = v(xt.an) - v(xt.ap)
  meas tran ytr FIND yb AT=$tobs > /dev/null
  if ytr > 0
    set vlo = $vm
  else
    set vhi = $vm
  end
  destroy all
  let nb = nb + 1
end
let vt = ($vlo + $vhi)/2
set vtrip = $&vt
if abs($vtrip) > 0.0199
  set ok = 0
  echo "no trip point within +-20 mV"
end
* ---- impulse sensitivity: tau = -1120 .. +198 ps on the grid of the header (53 points); each point weighs its
* step (the first, at -420 ps, the flat stretch's 800 ps at its mean tau, -720 ps). h at each point is the
* central difference of two runs with the same breakpoints, pulses of +amp and -amp about the trip point:
* h = (y(+amp) - y(-amp)) / (2 area). Each run is a block "run: ... end run" that leaves yk, AN - AP at the
* observation instant for a pulse to vtop at td (1e99 if the run gave none), as a vector of the const plot
* (full precision; a variable keeps 6 digits)
set amp = 2e-5
let area = $amp*4e-12
let s0 = 0
let s1 = 0
let s2 = 0
let hmax = 0
let tmax = 0
let hfirst = 0
let hlast = 0
let hflat = 0
let ynone = 0
let k = 0
while k < 53
  let tau = 94e-12 + (k - 39)*8e-12
  let wt = 8e-12
  if k < 39
    let tau = -6e-12 + (k - 14)*4e-12
    let wt = 4e-12
  end
  if k < 14
    let tau = -38e-12 + (k - 10)*8e-12
    let wt = 8e-12
  end
  if k < 10
    let tau = -380e-12 + (k - 1)*40e-12
    let wt = 40e-12
  end
  let tauc = tau
  if k < 1
    let tau = -420e-12
    let tauc = -720e-12
    let wt = 800e-12
  end
  let td = $tck + tau - 3e-12
  set td = $&td
  if $td < 20e-12
    set ok = 0
    echo "the CLK edge comes too early for the scan: the pulse at tau = $&tau would start at $td s"
  end
  let vt = $vtrip + $amp
  set vtop = $&vt
* run: yk for a pulse to vtop at td
  alter @vimp[pulse] = [ $vtrip $vtop $td 2e-12 2e-12 2e-12 1e-06 ]
  tran 1p $tend 0 2p
  let yy = v(xt.an) - v(xt.ap)
  let yk = 1e99
  meas tran yk FIND yy AT=$tobs > /dev/null
  set pl = $curplot
  setplot const
  let yk = {$pl}.yk
  destroy all
* end run
  let yp = yk
  let vt = $vtrip - $amp
  set vtop = $&vt
* run: yk for a pulse to vtop at td
  alter @vimp[pulse] = [ $vtrip $vtop $td 2e-12 2e-12 2e-12 1e-06 ]
  tran 1p $tend 0 2p
  let yy = v(xt.an) - v(xt.ap)
  let yk = 1e99
  meas tran yk FIND yy AT=$tobs > /dev/null
  set pl = $curplot
  setplot const
  let yk = {$pl}.yk
  destroy all
* end run
  let ym = yk
  if abs(yp) > 1e90
    let ynone = 1
  end
  if abs(ym) > 1e90
    let ynone = 1
  end
  let h = (yp - ym)/(2*area)
  let s0 = s0 + h*wt
  let s1 = s1 + h*tauc*wt
  let s2 = s2 + h*h*wt
  if abs(h) > abs(hmax)
    let hmax = h
    let tmax = tau
  end
  if k = 0
    let hfirst = h
  end
  if k = 1
    let hflat = h
  end
  if k = 52
    let hlast = h
  end
  let k = k + 1
end
set tmax = $&tmax
* linearity: twice the pulse at the peak, central difference as above
let td = $tck + tmax - 3e-12
set td = $&td
let vt = $vtrip + 2*$amp
set vtop = $&vt
* run: yk for a pulse to vtop at td
alter @vimp[pulse] = [ $vtrip $vtop $td 2e-12 2e-12 2e-12 1e-06 ]
tran 1p $tend 0 2p
let yy = v(xt.an) - v(xt.ap)
let yk = 1e99
meas tran yk FIND yy AT=$tobs > /dev/null
set pl = $curplot
setplot const
let yk = {$pl}.yk
destroy all
* end run
let y2p = yk
let vt = $vtrip - 2*$amp
set vtop = $&vt
* run: yk for a pulse to vtop at td
alter @vimp[pulse] = [ $vtrip $vtop $td 2e-12 2e-12 2e-12 1e-06 ]
tran 1p $tend 0 2p
let yy = v(xt.an) - v(xt.ap)
let yk = 1e99
meas tran yk FIND yy AT=$tobs > /dev/null
set pl = $curplot
setplot const
let yk = {$pl}.yk
destroy all
* end run
let y2m = yk
if abs(y2p) > 1e90
  let ynone = 1
end
if abs(y2m) > 1e90
  let ynone = 1
end
let lin = (y2p - y2m)/(4*area*hmax)
set lin = $&lin
* window figures and checks
if ynone = 1
  set ok = 0
  echo "a run of the impulse scan gave no response at the observation instant"
end
let teff = s0*s0/s2
set teff = $&teff
let tcen = s1/s0
set tcen = $&tcen
let e1 = abs(hfirst/hmax)
let e2 = abs(hlast/hmax)
let eshare = (e1 + e2 + abs(e1 - e2))/2
set eshare = $&eshare
if $eshare > 0.02
  set ok = 0
  echo "the impulse scan does not hold the window: |h| at its ends is $eshare of the peak"
end
if abs($lin - 1) > 0.05
  set ok = 0
  echo "the impulse response is not linear: ratio $lin"
end
* the precharge stretch (-1120 .. -320 ps, one run at -420 ps weighing 800 ps): at most the larger |h| of its
* late end (-420 and -380 ps) over all of it, against the window's integral; over 1 % fails (teff could move
* by 2 %, noise_uv_rms by 1 %: the stretch would want more runs)
let f1 = abs(hfirst)
let f2 = abs(hflat)
let fm = (f1 + f2 + abs(f1 - f2))/2
let fsh = 800e-12*fm/abs(s0)
set fshare = $&fsh
if $fshare > 0.01
  set ok = 0
  echo "the precharge stretch may carry $fshare of the window's integral (over 0.01)"
end
* end window
* ---- the bias point: XP/XN and AN/AP common mode of the zero-input run at the window's centroid (this run at
* 1 ps / 0.5 ps, its own CLK edge)
alter @vimp[pulse] = [ $vtrip $vtrip 0.45e-09 2e-12 2e-12 2e-12 1e-06 ]
tran 0.5p $tend 0 1p
meas tran tckb WHEN v(clkt)=$vh RISE=1 > /dev/null
let tc = tckb + $tcen
set tc = $&tc
let cx = (v(xt.xp) + v(xt.xn))/2
let ca = (v(xt.an) + v(xt.ap))/2
meas tran vxc FIND cx AT=$tc > /dev/null
meas tran vac FIND ca AT=$tc > /dev/null
set vxc = $&vxc
set vac = $&vac
destroy all
alter vxh dc = $vxc
* the holding inductors: 1 nH (a short) through the transients above, 1 GH for the noise analysis
alter lxp = 1e9
alter lxn = 1e9
alter lan = 1e9
alter lap = 1e9
alter vah dc = $vac
op
let ipair = -(i(vxh))*1e6
set ipair = $&ipair
destroy all
* ---- the noise analysis (25 points a decade, 1 kHz to 1 THz)
let vnpd = $cm + $vtrip
alter vnp dc = $&vnpd
noise v(xnz.an, xnz.ap) vnp dec 25 1e3 1e12 1
* the integrated output and input noise: positive numbers (a device's contribution that is not a number makes
* them none); the drawn sampler's extraction numbers its devices (X0, X1 ...), so they are not named one by one
setplot noise2
let pk = (onoise_total gt 0)*(inoise_total gt 0)
set parts = $&pk
if $parts = 0
  set ok = 0
  echo "the integrated noise is not a positive number"
end
setplot noise1
let f = frequency
let s = inoise_spectrum*inoise_spectrum
let x = pi*f*$teff
let w = (sin(x)/x)*(sin(x)/x)
let y = s*w
let nf = length(f)
let nm1 = nf - 1
let nm2 = nf - 2
let df = f[1,$&nm1] - f[0,$&nm2]
let ya = (y[1,$&nm1] + y[0,$&nm2])/2
let var = mean(df*ya)*nm1
let lo = f lt 1e8
let yl = y*lo
let yla = (yl[1,$&nm1] + yl[0,$&nm2])/2
let varl = mean(df*yla)*nm1
* white density at 1 GHz (the 151st point: 1 kHz * 10^(150/25))
let s1g = s[150]
let enbw = 1/(2*$teff)
let noise_white_uv_rms = sqrt(s1g*enbw)*1e6
let density_nv_1ghz = sqrt(s1g)*1e9
let f1g_hz = f[150]
let noise_flicker_share = varl/var
let enbw_ghz = enbw/1e9
let teff_ps = $teff*1e12
let isf_centre_ps = $tcen*1e12
let isf_peak_ps = $tmax*1e12
let isf_edge_share = $eshare
let isf_linearity = $lin
let isf_flat_share = $fshare
let cm_v = $cm
let vx_v = $vxc
let van_v = $vac
let ipair_ua = $ipair
let noise_parts_ok = $parts
let nu = sqrt(var)*1e6
let trip_offset_uv = $vtrip*1e6
print trip_offset_uv
print cm_v vx_v van_v ipair_ua teff_ps enbw_ghz isf_centre_ps isf_peak_ps isf_edge_share isf_linearity isf_flat_share
print density_nv_1ghz f1g_hz noise_white_uv_rms noise_flicker_share noise_parts_ok
if $ok = 1
  let noise_uv_rms = nu
  print noise_uv_rms
else
  echo "noise_uv_rms = failed"
end
.endc
.end
