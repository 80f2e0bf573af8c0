# Jitter tolerance of each data-rate mode (model)

How much sinusoidal jitter on the transmitter's timing the receiver's loop and eye take, at each jitter frequency,
in each data-rate mode (QR 2 Gb/s, HR 1 Gb/s, FR 500 Mb/s), at the slow corner. Every figure here is the model's
statistical estimate (model/jtol.py, bench/model/jtol.py), not a transistor run. No standard's mask is drawn or
claimed.

    make jtol [JTOL_PARAMS=FILE] [JTOL_JOBS=2]    # build/jtol/jtol.json, jtol.txt, docs/plots/jtol_slow.png
    .venv/bin/python bench/model/jtol.py --short PARAMS.json      # jtol_uipp_10mhz (QR, 10 MHz)

JTOL_PARAMS defaults to a slow model bench run's params.json (build/model/slow/spec/model/slow/params.json).

## Method

- **Jitter** (model/lane.py, `LaneModel(..., sj=(amplitude_ui_pp, freq_hz, phase_rad))`): bit k starts at its
  frame's time s_k (the ppm offset, or a ramp) plus J(s_k) = A/2 UI sin(2 pi f (s_k - t_first) + phase), A in UI
  peak to peak of the mode's UI. `bit_start`, `bit_at` (the inverse, by fixed point and Newton), `waveform`,
  `phase_errors_s` and the starting code all use the jittered frame. The bits must keep their order: pi A f UI < 1.
  The receiver's clocks carry no sinusoidal jitter.
- **Positions** (model/track.py): each data sampler's position tau is taken from the jittered start of the bit it
  decides, tau = t_s - bit_start(k), k = round(bit_at(t_s - tau_c)), with the jitter's phase psi at that bit.
- **Eye**: the base statistical eye (model/stateye.py, as the model bench's estimate uses it) has the decided bit's
  neighbours at k UI. Under jitter they sit at k UI + d_k(psi), d_k = A/2 UI (sin(psi + 2 pi f k UI) - sin psi),
  about A/2 UI 2 pi f k UI cos psi while 2 pi f k UI is small. `model.jtol.JitterEye` enumerates the window's bits
  (k = -10 .. 1) at those starts; the tail outside the window keeps its unjittered cursors. The positions are
  binned by psi (8 bins), each bin's positions on the eye at its bin's centre phase, spanning its positions and
  40 ps each side. This eye is used from 20 MHz up; at 10 and 50 MHz the other eye is searched as well.
- **Estimate at an amplitude** (`model.jtol.estimate_point`): the specification's loop (LOOP_CFG.HOLDOFF = 0;
  the tracking mode switches itself off above about 1,100 ppm anyway) with the logic's latency (1 word,
  rtl/giquart_logic.sv), tracking on the time-domain lane at +1000 and -1000 ppm; per run the lane's log10 BER
  is the mean over the mode's data samplers (QR D0..D3, HR D1 D3, FR D3), each with its own trip point, as
  bench/model/estimate.py takes it; the estimate is the worst run (ppm, seed and start phase).
- **Runs**: from 1 MHz up, seeds 1, 2, 3 at jitter start phases 0, 2 pi/3, 4 pi/3 (a phase to each seed), at both
  ppm: 6 runs a point. Below 1 MHz, where a run of three periods already passes every phase and the loop follows
  deterministically, seed 1 at phase 0 at both ppm: 2 runs a point. Each run tracks three jitter periods and at
  least 400 words after 200 words of settling (from the reference code at the jitter's position at cycle 0).
- **Search** (`model.jtol.search`): from the slew line's amplitude plus 0.25 UI, times or divided by 1.25 until the
  verdict (log10 BER <= -12) changes, then geometric bisection until the bracket is within 2 %; the tolerance is
  the largest amplitude that passed. A failing point's runs stop at the first run above 1e-12 (its value is then a
  lower bound), the last point's worst run first; with the moved neighbours every run is tracked first. After
  the search a check point at 0.95 x the tolerance is evaluated.
- **Monotonic check**: every pair of points where the estimate (floored at -30) falls as the amplitude rises is
  listed, a pass above a fail most of all. The bisection alone never meets a pass above a fail; the check point can.

## Assumptions

- Gaussian noise at the sampler inputs of 1.366 mV rms (termination, buffer and sampler noise) and Gaussian random
  jitter of 2 ps rms on each sampling instant (the slow params' stated assumption), random data in the eye
  (every window pattern equally likely), PRBS7 in the tracking lane (its transitions set the loop's votes).
- Sinusoidal jitter on the transmitter only; no other jitter on the transmitter; the eye's tail unjittered.
- The slow corner only: the slow params.json of the clean-clone CI run of f942779 (its model bench) (the present design's slow-corner parameters from the last
  clean-clone CI run; each mode's from it by model.params.for_mode).

## Expected slope

The specification's loop steps at most one code (31.25 ps) a word (8 ns), 3,906 ppm. A word steps only where
early or late lead by more than three, so the loop's fastest slew in a mode is 3,906 ppm times the fraction of
words that can step with every transition voting alike (`model.jtol.slew_ppm`, on PRBS7): QR 124 of 127 words,
3,814 ppm; HR (8 pairs a word) 0.661, 2,584 ppm; FR (4 bits a word, its count carried over words, a step each
four transitions) 0.425, 1,661 ppm (docs/failures/model-jtol-slew-per-mode.md). Against +-1000 ppm the loop
follows the jitter while its largest slope, pi A f UI, stays below slew - 1000 ppm:

    A_pp(f) ~ (slew_ppm - 1000) 1e-6 / (pi f UI)      (-20 dB a decade; the dashed lines)

At high frequencies the loop no longer follows and the tolerance flattens to the eye's own margin. Between the
two, the error that builds while the slope is over the slew can reach the eye's margin E before it turns back:
A = A_slew (1 + e) with E = (slew - 1000) 1e-6 / (2 pi f) 2 (sqrt(2 e + e^2) - arccos(1 / (1 + e)))
(`model.jtol.margin_factor`; r_m below, E taken as half the mode's tolerance at 50 MHz: QR 95.8 ps, HR 230 ps,
FR 499 ps). A first-order picture: the loop at its slew, a fixed margin, the recovery and the dither aside.

## Results: slow corner, model

Run folder build/jtol (make jtol JTOL_PARAMS=the slow params.json of the clean-clone CI run of f942779 (its model bench) on the code of d98acfa, 2 processes): wall
1,609 s, CPU 3,163 s (user and system of both processes). UI pp of each mode's UI (QR 500 ps, HR 1 ns, FR 2 ns); N:
the eye's neighbours moved by the jitter; ratio: tolerance / slew line; r_m: tolerance / (slew line x margin
factor). The results do not depend on the processes: QR and FR at 2 and 7 MHz rerun in one process
(build/jtol_jobs1, --jobs 1) gave every point's amplitude and estimate as the sweep did.

| f (MHz) | QR UI pp | QR ratio | QR r_m | HR UI pp | HR ratio | HR r_m | FR UI pp | FR ratio | FR r_m |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.05 | 36.59 | 1.021 | 0.989 | 11.08 | 1.099 | 1.012 | 2.901 | 1.379 | 1.086 |
| 0.1 | 18.94 | 1.057 | 1.006 | 5.915 | 1.173 | 1.031 | 1.745 | 1.659 | 1.147 |
| 0.2 | 9.336 | 1.042 | 0.963 | 3.230 | 1.281 | 1.047 | 1.131 | 2.150 | 1.228 |
| 0.5 | 3.887 | 1.085 | 0.940 | 1.595 | 1.582 | 1.103 | 0.7193 | 3.419 | 1.336 |
| 1 | 2.013 | 1.124 | 0.899 | 0.9426 | 1.870 | 1.081 | 0.5628 | 5.350 | 1.403 |
| 2 | 0.9166 | 1.023 | 0.724 | 0.5935 | 2.355 | 1.042 | 0.4930 | 9.374 | 1.503 |
| 5 | 0.4003 (see below) | 1.117 | 0.613 | 0.4033 | 4.000 | 1.075 | 0.4735 | 22.5 | 1.680 |
| 7 | 0.2739 | 1.070 | 0.516 | 0.3651 | 5.070 | 1.087 | 0.4761 | 31.7 | 1.745 |
| 10 | 0.1993 | 1.112 | 0.458 | 0.4140 | 8.213 | 1.356 | 0.4880 | 46.4 | 1.835 |
| 14 | 0.2630 | 2.055 | 0.710 | 0.4407 | 12.24 | 1.548 | 0.4960 | 66.0 | 1.898 |
| 20 | 0.4071 N | 4.545 | 1.274 | 0.4675 N | 18.55 | 1.740 | 0.4986 N | 94.8 | 1.933 |
| 50 | 0.3831 N | 10.69 | 1.562 | 0.4607 N | 45.70 | 1.873 | 0.4993 N | 237 | 1.974 |

The slew lines (UI pp at 1 MHz): QR 1.791, HR 0.5041, FR 0.1052, each falling as 1/f.

- **QR** follows its slew line within 2 to 12 % from 50 kHz to 10 MHz (ratio 1.02 to 1.12), so the slope is
  -20 dB a decade there; the loop holds the jitter up to its slew and little beyond: the specification's loop's
  dither leaves about 96 ps of margin each way (half its 50 MHz tolerance; the model bench's margin_ui_spec is
  0.191 UI at slow), a small part of the slewing error at low frequencies. From 14 MHz the tolerance rises to the
  eye's own 0.38 to 0.41 UI pp; at 7 to 14 MHz it stays on the slew line, below the eye's margin (0.20 UI pp at
  10 MHz). Why the loop does worse there than at 20 MHz, where it no longer follows at all, was not established:
  a likely cause, not measured here, is that the loop's corrections, a word late and dithering, add to the
  jitter near the loop's own dither period.
- **HR and FR** lie above their slew lines, the more the larger the eye's margin (230 ps, 499 ps) against their
  headroom: it absorbs the error that builds over each period. With the margin factor (r_m) HR follows within 1 to
  10 % up to 7 MHz; FR, whose headroom over 1000 ppm is only 661 ppm, within 9 to 50 % up to 2 MHz (r_m 1.09 at
  50 kHz, rising), and its -20 dB a decade part lies below 50 kHz: from 50 to 100 kHz its tolerance falls by 1.66,
  not 2. They flatten from about 2 MHz (FR) and 5 MHz (HR) to 0.37 to 0.50 UI pp (HR's lowest 0.365 at 7 MHz).
- In time, at 100 kHz: QR 9.47 ns pp, HR 5.92 ns, FR 3.49 ns (slew lines 8.96, 5.04, 2.10 ns).

**The eye's neighbours** (tolerances in UI pp, without / with the neighbours moved): at 10 MHz QR 0.1993 / 0.2021,
HR 0.4140 / 0.4198, FR 0.4880 / 0.4812 (+-1.4 %, within the search's resolution and the estimate's scatter); at
50 MHz QR 0.3831 / 0.3831, HR 0.4738 / 0.4607 (-2.8 %), FR 0.5063 / 0.4993 (-1.4 %). So the neighbours start to
matter, by a few per cent, at about 50 MHz. Below 10 MHz the base eye alone is searched: along the slew line A f,
and with it the neighbours' first-order shift, stays about as at 10 MHz (QR) or smaller (HR and FR, whose
tolerances there are flat or falling with f more slowly than 1/f).

**Non-monotonic points** (all listed in build/jtol/jtol.txt; 11 searches have at least one): most are pairs both
below or both above the target (an estimate of -29 at 3.83 UI pp and -93 at 3.89, QR 0.5 MHz: the runs at
different amplitudes are different realisations of the loop's dither and noise). One is a pass above a fail:
**QR at 5 MHz**, where 0.4003 and 0.3893 UI pp passed and the check point 0.3803 failed (-6.9, seed 1 at +1000
ppm). A further check (build/jtol_check5, the same runs at 0.95^k x 0.3803): 0.3613 fails (-3.3, seed 2 at
-1000 ppm), 0.3432, 0.3261 and 0.3098 pass (-54.9, -74.6, -76.4). QR's tolerance at 5 MHz is so about 0.34 UI
pp, not 0.40: where the slew line meets the eye's margin, single runs there lose or keep lock by chance, and
the estimate's scatter between amplitudes (about 15 %) exceeds the search's 2 % resolution.

**Bits simulated per point** (after settling, summed over the runs): QR 240,000 at 50 kHz, 120,000 at 100 kHz,
60,000 at 200 kHz, 24,000 at 500 kHz, 38,400 from 1 MHz up (6 runs of 400 words); HR and FR a half and a
quarter of QR's (8 and 4 bits a word). 6 to 10 points a search.

## The short run

`bench/model/jtol.py --short PARAMS.json` searches QR at 10 MHz alone with the sweep's own runs there (seeds 1, 2
and 3 at start phases 0, 120 and 240 degrees, at +-1000 ppm: 6 runs a point, 38,400 bits), to the same 2 % and
the same check point, and prints `jtol_uipp_10mhz`; the model bench runs it at the slow corner as a process of
its own beside the bring-up and QR's estimate. On the slow corner's parameters of the clean-clone CI run of
f942779 (a hand run, 2026-12-20): jtol_uipp_10mhz = 0.1993 (fail at 0.2021, 10 points, monotonic), the sweep's
figure, in 49 s wall and 44 CPU s in one process. Its first version took seed 1 at phase 0 alone (2 runs a
point, 12,800 bits): 0.2259, 13 % above the sweep's, in 24 s; it was dropped for the sweep's runs, so that the
bench's figure is the curve's.

## Figure

![Jitter tolerance, slow corner, model](plots/jtol_slow.png)

docs/plots/jtol_slow.png: made by bench/model/plot_jtol.py from build/jtol/jtol.json (make jtol on
the slow params.json of the clean-clone CI run of f942779 (its model bench)); model, slow corner, each mode's tolerance, hollow markers where the eye's neighbours
moved, crosses the other eye's searches at 10 and 50 MHz, the slew lines dashed.
