# Jitter tolerance of both loops in each data-rate mode (model)

How much sinusoidal jitter on the transmitter's timing the receiver takes, at each jitter frequency, in each
data-rate mode (QR 2 Gb/s, HR 1 Gb/s, FR 500 Mb/s), at the slow corner, for both of the logic's loops:

- **the tracking mode**, the loop that ships: the firmware sets LOOP_CFG.HOLDOFF = 1 after lock (a step
  blocks a second step the same way for two words, engaged while the net slew over the last 256 words stays
  at or below 72 codes, 1,099 ppm; model.track(..., holdoff=True));
- **the specification's loop** (HOLDOFF = 0, the logic's reset value; model.track(..., holdoff=False)), which
  the binding rows take.

Every figure here is the model's statistical estimate (model/jtol.py, bench/model/jtol.py), not a transistor
run. No standard's mask is drawn or claimed.

    make jtol [JTOL_PARAMS=FILE] [JTOL_JOBS=2] [JTOL_OUT=build/jtol] [JTOL_LOOPS=ship,spec] [JTOL_MODES=qr,hr,fr]
    make jtol-plot JTOL_JSONS="A/jtol.json B/jtol.json" JTOL_LABEL="..."    # the plot of a sweep run in parts
    .venv/bin/python bench/model/jtol.py --short PARAMS.json [--loops ship,spec]   # jtol_uipp_10mhz (QR, 10 MHz)

JTOL_PARAMS defaults to a slow model bench run's params.json (build/model/slow/spec/model/slow/params.json).

## Method

- **Jitter** (model/lane.py, `LaneModel(..., sj=(amplitude_ui_pp, freq_hz, phase_rad))`): bit k starts at its
  frame's time s_k (the ppm offset) plus J(s_k) = A/2 UI sin(2 pi f (s_k - t_first) + phase), A in UI peak to
  peak of the mode's UI. The bits must keep their order: pi A f UI < 1 (the search's top is 0.9 of that, at
  most 50 UI). The receiver's clocks carry no sinusoidal jitter.
- **Loops**: `model.track(params, ppm, latency, words, tau_c, settle_words, seed, mode, holdoff, lane_kwargs)`,
  the logic's latency (1 word, rtl/giquart_logic.sv), holdoff True (the tracking mode) or False (the
  specification's loop). The measurement calls track with that keyword alone, so a changed loop in
  model/loop.py and model/track.py drops into it unchanged.
- **Positions** (model/track.py): each data sampler's position tau against the jittered start of the bit it
  decides, with the jitter's phase psi at that bit.
- **Eye**: the base statistical eye (model/stateye.py, as the model bench's estimate uses it); from 20 MHz up
  the eye's neighbours move with the jitter as well (`model.jtol.JitterEye`: bit k of the window at
  k UI + A/2 UI (sin(psi + 2 pi f k UI) - sin psi), 8 phase bins, each bin's eye over its positions and 40 ps
  each side). Below 20 MHz the neighbours hardly move against the decided bit (A f small along the curve).
  `bench/model/jtol.py --compare` adds searches with the other eye at 10 and 50 MHz; the sweep below did not
  run them (the sweep this one replaces found the two eyes within 1.4 % at 10 MHz and 2.8 % at 50 MHz, the
  specification's loop on the slow params of the clean-clone CI run of f942779).
- **Estimate at an amplitude** (`model.jtol.estimate_point`): per run the lane's log10 BER, the mean over the
  mode's data samplers (QR D0..D3, HR D1 D3, FR D3), each with its own trip point, as bench/model/estimate.py
  takes it; the estimate is the worst run.
- **Runs**: seed 1 at jitter start phase 0 and seed 2 at pi, each at +1000 and -1000 ppm: 4 runs a point, at
  every frequency. **Common random numbers**: every amplitude tried at a frequency takes the same four runs
  (the same seeds, the same start phases), and a run's noise and random jitter come from its seed alone
  (model.lane draws the same numbers a call whatever the amplitude), so two amplitudes differ by the jitter
  alone (and by what the loop then does with it); both start phases put the jitter's offset at bit 0 at
  zero, so every amplitude starts from the same reference code. Each run settles 600 words from the reference code (the tracking mode's rate gate judges the last
  256 words every 64 and opens after them, so that the measured words are the mode's; the record's
  engaged_words shows it), then tracks at least ten jitter periods from 1 MHz up, three below (a run of three
  periods already passes every phase of the jitter), and at least 400 words.
- **Search** (`model.jtol.search`): every amplitude tried has two significant figures (0.34, 0.35, 1.1, 18, ...).
  From a start (the specification's loop: its slew line below plus 0.25 UI; the tracking mode: a quarter of
  that, at least 0.3 UI pp; a start only), up by 1.25 while it passes or down while it fails, until the verdict
  changes; then bisection on the two-figure grid (the value nearest the bracket's geometric mean). **Stopping
  rule, by count**: the bracket's ends are adjacent two-figure values (no two-figure amplitude lies between
  them), or 14 amplitudes have been tried, whichever comes first; then a check at 0.95 x the passing end
  (rounded, skipped where tried already). A failing point's runs stop at the first run above 1e-12, the worst
  run of the last point first (its value then a lower bound).
- **Each point is its bracket**: the largest passing and the smallest failing amplitude tried, to two
  significant figures; the curve's point is the passing end. Where a fail lies below the passing end (the
  check, or a dip met on the way), the bracket is listed as inverted, with the largest pass below every fail
  beside it.
- **Monotonic check**: every pair of points where the estimate (floored at -30) falls as the amplitude rises is
  listed (build folder's jtol.txt), a pass above a fail most of all.

## Assumptions

- Gaussian noise at the sampler inputs (termination, buffer and sampler noise, the slow params') and Gaussian
  random jitter of 2 ps rms on each sampling instant (the params' stated assumption), random data in the eye
  (every window pattern equally likely), PRBS7 in the tracking lane (its transitions set the loop's votes).
- Sinusoidal jitter on the transmitter only; no other jitter on the transmitter; the eye's tail unjittered.
- The slow corner only; each mode's parameters from the quarter rate's by model.params.for_mode.

## Expected slope (the specification's loop)

The specification's loop steps at most one code (31.25 ps) a word (8 ns), 3,906 ppm. A word steps only where
early or late lead by more than three, so the loop's fastest slew in a mode is 3,906 ppm times the fraction of
words that can step with every transition voting alike (`model.jtol.slew_ppm`, on PRBS7): QR 124 of 127 words,
3,814 ppm; HR (8 pairs a word) 0.661, 2,584 ppm; FR (4 bits a word, its count carried over words, a step each
four transitions) 0.425, 1,661 ppm (docs/failures/model-jtol-slew-per-mode.md). Against +-1000 ppm the loop
follows the jitter while its largest slope, pi A f UI, stays below slew - 1000 ppm:

    A_pp(f) ~ (slew_ppm - 1000) 1e-6 / (pi f UI)      (-20 dB a decade; the dotted lines of the plot)

At high frequencies the loop no longer follows and the tolerance flattens to the eye's own margin. The
tracking mode has no such line of its own: engaged, it slews at most one code in three words (1,302 ppm; less
on PRBS7, and in FR below the 1,000 ppm offset: docs/failures/jtol-tracking-mode.md), and
its rate gate hands a net slew above 1,099 ppm over 256 words back to the specification's loop, judged every
64 words; so at low frequencies the mode holds while the jitter's slope and the offset stay within the gate,
and beyond it the specification's loop takes over a gate's lag late.

## Results: slow corner, model

The slow params.json of the clean-clone CI run of e1d6441 (its model bench:
build/signoff/giquart/spec/model/slow/params.json of that clone), on the code of 6ce4b0a,
in two parts on two processes each:

    make jtol JTOL_PARAMS=that file JTOL_OUT=build/co/jtol_qr JTOL_MODES=qr JTOL_JOBS=2      # 1,127 s wall, 2,129 CPU s
    make jtol JTOL_PARAMS=that file JTOL_OUT=build/co/jtol_hrfr JTOL_MODES=hr,fr JTOL_JOBS=2 # 1,942 s wall, 3,623 CPU s

Both loops, the three modes, ten frequencies from 50 kHz to 50 MHz: 60 searches, 414 amplitudes, 5,752 CPU s
(3,069 s wall on two processes, one part after the other). The plot was drawn from both parts with
`make jtol-plot JTOL_JSONS="build/co/jtol_qr/jtol.json build/co/jtol_hrfr/jtol.json build/co/jtol_qr714/jtol.json"`,
the last a third part, QR at 7 and 14 MHz on one process (`bench/model/jtol.py ... --modes qr --freqs-mhz
7,14 --jobs 1`: 134 s wall, 133 CPU s, on the code of 762c1f7), whose rows are in the tables below. Every search stopped
with adjacent ends but one (FR's tracking mode at 50 kHz, by count: no amplitude passed). Each cell is the
bracket, pass / fail, in UI pp of the mode's UI (QR 500 ps, HR 1 ns, FR 2 ns); the curve's point is the
passing end; N: the eye's neighbours moved by the jitter (20 MHz up).

**The tracking mode (LOOP_CFG.HOLDOFF = 1, the loop that ships)**; engaged: the share of the measured words
with the hold-off engaged at the passing end (the least of its four runs; FR 1.00 wherever it passed):

| f (MHz) | QR | HR | FR | engaged (QR, HR) |
|---:|---:|---:|---:|---:|
| 0.05 | 13 / 14 | 8.8 / 8.4 (inverted) | none passed / 0.032 | 0.54, 0.53 |
| 0.1 | 3.6 / 3.7 | 2.2 / 2.3 | 0.23 / 0.24 | 0.56, 0.56 |
| 0.2 | 1.4 / 1.5 | 0.91 / 0.92 | 0.34 / 0.35 | 0.58, 0.59 |
| 0.5 | 0.79 / 0.80 | 0.60 / 0.61 | 0.40 / 0.41 | 1.00, 1.00 |
| 1 | 0.52 / 0.53 | 0.49 / 0.50 | 0.34 / 0.35 | 1.00, 1.00 |
| 2 | 0.45 / 0.46 | 0.41 / 0.42 | 0.39 / 0.40 | 1.00, 1.00 |
| 5 | 0.31 / 0.32 | 0.40 / 0.41 | 0.40 / 0.41 | 1.00, 1.00 |
| 7 | 0.34 / 0.35 | | | 1.00 |
| 10 | 0.34 / 0.35 | 0.40 / 0.41 | 0.41 / 0.42 | 1.00, 1.00 |
| 14 | 0.30 / 0.31 | | | 1.00 |
| 20 | 0.35 / 0.36 N | 0.41 / 0.42 N | 0.41 / 0.42 N | 1.00, 1.00 |
| 50 | 0.37 / 0.38 N | 0.41 / 0.42 N | 0.42 / 0.43 N | 1.00, 1.00 |

**The specification's loop (HOLDOFF = 0)**; ratio: the passing end over the slew line:

| f (MHz) | QR | HR | FR | ratio (QR, HR, FR) |
|---:|---:|---:|---:|---:|
| 0.05 | 36 / 37 | 11 / 12 | 2.9 / 3.0 | 1.00, 1.09, 1.38 |
| 0.1 | 18 / 19 | 5.9 / 6.0 | 1.7 / 1.8 | 1.00, 1.17, 1.62 |
| 0.2 | 9.3 / 8.8 (inverted) | 3.2 / 3.3 | 1.1 / 1.2 | 1.04, 1.27, 2.09 |
| 0.5 | 3.8 / 3.9 | 1.5 / 1.6 | 0.71 / 0.72 | 1.06, 1.49, 3.37 |
| 1 | 1.8 / 1.9 | 0.93 / 0.94 | 0.56 / 0.57 | 1.00, 1.84, 5.32 |
| 2 | 0.98 / 0.99 | 0.60 / 0.61 | 0.51 / 0.52 | 1.09, 2.38, 9.70 |
| 5 | 0.45 / 0.46 | 0.39 / 0.40 | 0.47 / 0.48 | 1.26, 3.87, 22.3 |
| 7 | 0.27 / 0.28 | | | 1.06 |
| 10 | 0.20 / 0.21 | 0.37 / 0.38 | 0.48 / 0.49 | 1.12, 7.34, 45.6 |
| 14 | 0.30 / 0.31 | | | 2.34 |
| 20 | 0.43 / 0.44 N | 0.48 / 0.49 N | 0.49 / 0.50 N | 4.80, 19.0, 93.2 |
| 50 | 0.36 / 0.37 N | 0.47 / 0.48 N | 0.51 / 0.52 N | 10.0, 46.6, 242 |

- **The specification's loop** follows its slew line in QR from 50 kHz to 2 MHz (ratio 1.00 to 1.09) and
  lies above it by up to 26 % at 5 to 10 MHz; QR's dip at 7 to 14 MHz (0.20 UI pp at 10 MHz, below the 0.36
  to 0.43 at 20 and 50 MHz) is there as in the sweep this one replaces (the specification's loop alone, on
  the slow params of the clean-clone CI run of f942779: 0.20 UI pp at 10 MHz). HR and FR lie above their
  lines, the more the wider their eye's margin, and flatten to 0.37 to 0.51 UI pp from 5 MHz up.
- **The tracking mode** is far below the specification's loop at low frequencies: QR 3.6 against 18 UI pp
  at 0.1 MHz (a fifth), 0.79 against 3.8 at 0.5 MHz; HR 2.2 against 5.9 at 0.1 MHz. At 50 to 200 kHz its
  hold-off was engaged in only 53 to 59 % of the measured words at the passing end: its rate gate hands the
  steepest part of each jitter period to the specification's loop. From 5 MHz up both loops flatten near the
  eye's own margin; the tracking mode is better in QR at 10 MHz (0.34 against 0.20) and in HR at 5 and
  10 MHz (0.40 against 0.39 and 0.37), about level in QR at 50 MHz, and worse by 0.06 to 0.14 UI pp in QR
  at 5 and 20 MHz, HR at 20 and 50 MHz and FR from 2 MHz up.
- **FR's tracking mode cannot hold +-1000 ppm**: its search at 50 kHz passed nowhere down to 0.032 UI pp, and
  without any jitter its positions drift by about 88 ps each 6 us until it slips (build/co/fr_nojitter);
  its figures at 0.1 to 1 MHz are bounded by the run's length as much as by the jitter: with ten periods
  at 0.1 MHz (12,500 words) nothing passed down to 0.018 UI pp (build/co/repro fr_ship01_p10)
  (docs/failures/jtol-tracking-mode.md).
- **Inverted brackets** (a fail below the passing end; listed in the parts' jtol.txt with every
  non-monotonic pair): the specification's loop in QR at 0.2 MHz (8.8 fails at 10^-11.0, seed 1 at -1000 ppm,
  where 9.2 and 9.3 pass at 10^-90 and 10^-50; the largest pass below every fail is not known: none was tried
  below 8.8) and the tracking mode in HR at 50 kHz (8.4 fails at 10^-3.0, a slip of seed 1 at +1000 ppm,
  where 8.7 and 8.8 pass). Near the slew limit single runs lose or keep lock by the alignment of the pattern,
  the dither and the jitter; the common random numbers make each point's runs the same, not the estimate
  monotonic in the amplitude. Non-monotonic pairs with both on the same side of the target (no effect on
  the bracket): QR's specification's loop at 2, 5 and 50 MHz, FR's tracking mode at 2 MHz, HR's
  specification's loop at 20 MHz (jtol.txt).
- The eye's own margin at the high frequencies (both loops 0.36 to 0.51 UI pp at 50 MHz) is where a
  loop that does not follow ends: tests/test_model_jtol.py checks on a synthetic eye that a loop that cannot
  track gives a bracket at twice the eye's own margin.

## Against the earlier hand figures (QR)

An earlier hand run of the model (model.track with holdoff True / False on the slow params of a clean-clone CI
run of an earlier commit, +-1000 ppm, seeds 1 and 2, 600 settling words, the amplitude bisected to 5 %; its
run folder is not in this tree) gave, UI pp, against this sweep's brackets (build/co/jtol_qr; the slow
params of e1d6441):

| f (MHz) | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 | 10 |
|---|---:|---:|---:|---:|---:|---:|---:|
| specification's loop, earlier | 18.4 | 9.21 | 3.79 | 2.18 | 0.95 | 0.44 | 0.21 |
| specification's loop, here | 18 / 19 | 9.3 / 8.8 | 3.8 / 3.9 | 1.8 / 1.9 | 0.98 / 0.99 | 0.45 / 0.46 | 0.20 / 0.21 |
| tracking mode, earlier | 4.02 | 1.47 | 0.80 | 0.52 | 0.41 | 0.34 | 0.34 |
| tracking mode, here | 3.6 / 3.7 | 1.4 / 1.5 | 0.79 / 0.80 | 0.52 / 0.53 | 0.45 / 0.46 | 0.31 / 0.32 | 0.34 / 0.35 |

Ten of the fourteen agree within the earlier figure's 5 % and this grid's step. Where they differ, each
was rerun with one or two settings changed (build/co/repro, run.py there: the sweep's search_task with the
changes named):

- **The specification's loop at 1 MHz (2.18 against 1.8 / 1.9)**: the run's length. With three jitter
  periods (400 words) instead of ten, the same search gives 2.2 / 2.3 (build/co/repro spec1_p3). With ten,
  a late period fails: at 2.0 UI pp, seed 1 at -1000 ppm, the first 400 measured words give 10^-205 and the
  ninth of the ten periods 10^-2 (build/co/diag_1mhz: each period's estimate and worst position; 1.9 UI pp
  fails in the tenth, 1.8 holds in all ten). The worst of ten periods sets the figure, so the longer run is
  the stricter, and at 1 MHz the specification's loop ends on its slew line (ratio 1.00) rather than 22 %
  above it.
- **The tracking mode at 5 MHz (0.34 against 0.31 / 0.32)**: seed 2's start phase of the jitter. With phase
  0 for both seeds the search gives 0.33 / 0.34 (build/co/repro ship5_ph00): another realisation of the
  loop's dither against the jitter moves the bracket by about 6 %, the whole difference.
- **The tracking mode at 2 MHz (0.41 against 0.45 / 0.46)**: not traced to one setting. With phase 0 for
  both seeds 0.43 / 0.44 (ship2_ph00), and with three periods as well 0.43 / 0.44 (ship2_ph00_p3); 0.41
  passes in both (10^-15.3, 10^-15.1; the sweep did not try it and passed 0.43 and 0.45), so the earlier
  figure lies below these passing ends, within the earlier run's 5 % of 0.43; the earlier run's own start
  phases and amplitudes tried are not known here.
- **The tracking mode at 0.1 MHz (4.02 against 3.6 / 3.7)**: where the search lands on a run that is not
  monotonic in the amplitude. Here 3.7 fails by a hair (10^-11.9, seed 1 at -1000 ppm, phase 0) and the
  bisection stops; with phase 0 for both seeds the search tries 3.9, 4.0 and 4.1, which pass (10^-37 to
  10^-24, the same seed 1 run among them), and gives 4.1 / 4.2 (build/co/repro ship01_ph00), the earlier
  figure. The failing run at 3.7 (seed 1 at -1000 ppm, phase 0) is in both sets of runs and fails there
  whichever set it is in (the same run at the same amplitude), so 4.1 has a fail below it that its search
  did not try; 3.6 is the safe end.
- The specification's loop at 0.2 MHz agrees at its passing end (9.2 and 9.3 pass) but has a fail at 8.8
  below it (10^-11.0), the same with phase 0 for both seeds (build/co/repro spec02_ph00): a bisection to 5 %
  that never tries 8.8 does not meet it.

## The model bench's figures

The model bench (bench/model.tcl, at slow) runs `bench/model/jtol.py --short --loops ship` as a side
process beside the bring-up and the estimates: **jtol_uipp_10mhz**, the tracking mode that ships, QR at
10 MHz with the sweep's runs there (seeds 1 and 2 at start phases 0 and pi, +-1000 ppm, 400 words after
600), printed as the bracket's passing end with jtol_fail_uipp_10mhz its failing end and jtol_engaged_10mhz
the share of words with the hold-off engaged. `--loops ship,spec` (by hand) adds jtol_uipp_10mhz_spec.

What was chosen, and why: the one search it replaces (the specification's loop, three seeds and start
phases, 2 % bisection) cost about 60 CPU s (the clean-clone CI run of e1d6441: jtol_cpu_s 61.0). Both loops
were tried: by hand in one process on that run's slow params (build/co/short_both) 0.34 / 0.35 (6
amplitudes) and 0.20 / 0.21 (8 amplitudes) in 89 CPU s, and in a run of the model bench at slow as two side
processes (build/co/model_slow_two, the tree of dd5c888; the machine loaded, the bench's tail on one core)
the same figures in 56.7 and 56.1 CPU s, 113 in all, about twice the budget. So the bench keeps the
tracking mode's figure alone, near the cost it had, and the specification's loop's at 10 MHz (0.20 / 0.21)
is make jtol's with the rest of both curves. At 10 MHz the tracking mode is the better of the two (0.34
against 0.20); its shortfall is at low frequencies and in FR, which the bench's one figure does not show.
The bench as it is now, run at slow (`signoff sim signoff/giquart.toml model --corner slow
--out build/co/model_slow -j 1` on two cores, the tree of 762c1f7): jtol_uipp_10mhz = 0.34
(jtol_fail_uipp_10mhz = 0.35, 6 amplitudes, jtol_engaged_10mhz = 1.000), jtol_cpu_s 47.6, jtol_s 48.4,
the bench's tail 171.1 s (175.7 in the clean-clone CI run of e1d6441).

## Figure

![Jitter tolerance, slow corner, model, both loops](plots/jtol_slow.png)

docs/plots/jtol_slow.png: made by bench/model/plot_jtol.py from build/co/jtol_qr/jtol.json,
build/co/jtol_hrfr/jtol.json and build/co/jtol_qr714/jtol.json (the sweep above, on the slow params.json of the clean-clone CI run of e1d6441);
model, slow corner; one panel a mode, the tracking mode solid, the specification's loop dashed, each point's
bracket as a bar, hollow markers where the eye's neighbours moved, red rings at inverted brackets, a hollow
triangle at the smallest failing amplitude where none passed, the specification's loop's slew line dotted.
