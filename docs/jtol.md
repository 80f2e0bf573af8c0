# Jitter tolerance of both loops in each data-rate mode (model)

How much sinusoidal jitter on the transmitter's timing the receiver takes, at each jitter frequency, in each
data-rate mode (QR 2 Gb/s, HR 1 Gb/s, FR 500 Mb/s), at the slow corner, for both of the logic's loops:

- **the tracking mode**, the loop that ships: the firmware sets LOOP_CFG.HOLDOFF = 1 after lock, a
  second-order loop (model/loop.py, rtl/loop_track.sv; model.track(..., holdoff=True)): a frequency path F
  that takes the steady offset (at most 1,144 ppm), a phase path that steps on two decisions and then drops
  the next two words' decisions the same way (the hold-off), and a release: twelve decisions the same way in
  a row let the mode go for 120 words, in which each decision is a step, as in the specification's loop;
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
  zero, so every amplitude starts from the same reference code. Each run settles 600 words from the
  reference code (the tracking mode's frequency path learns the +-1000 ppm offset in some 200 words, so that
  the measured words are the mode's; the record's engaged_words counts the measured words in which the mode
  was engaged, not released), then tracks at least ten jitter periods from 1 MHz up, three below (a run of
  three periods already passes every phase of the jitter), and at least 400 words.
- **Search** (`model.jtol.search`): every amplitude tried has two significant figures (0.34, 0.35, 1.1, 18, ...).
  From a start (both loops: the specification's slew line below plus 0.25 UI, at most the lane's largest
  amplitude; a start only: the tracking mode, released, slews as the specification's loop, and its old start
  at a quarter of that was for the old hold-off loop), up by 1.25 while it passes or down while it fails,
  until the verdict changes; then bisection on the two-figure grid (the value nearest the bracket's geometric
  mean). **Stopping rule, by count**: the bracket's ends are adjacent two-figure values (no two-figure
  amplitude lies between them), or 14 amplitudes have been tried, whichever comes first; then a check at
  0.95 x the passing end (rounded, skipped where tried already). A failing point's runs stop at the first run above 1e-12, the worst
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

The specification's loop steps at most one code (31.25 ps) a word (8 ns), 3,906 ppm. Each word is one
decision: in QR early or late must lead by more than three, in HR and FR the majority (any lead), so the
loop's fastest slew in a mode is 3,906 ppm times the fraction of words that can decide with every transition
voting alike (`model.jtol.slew_ppm`, on PRBS7): QR 124 of 127 words (more than three transitions), 3,814 ppm;
HR (8 pairs a word) every word has a transition, 3,906 ppm; FR (4 pairs a word) 0.945 of the words, 3,691 ppm.
(The loops of the sweep this one replaces decided HR's words on a lead of more than three too, 2,584 ppm, and
carried FR's count over words, 1,661 ppm: docs/failures/model-jtol-slew-per-mode.md.) Against +-1000 ppm the
loop follows the jitter while its largest slope, pi A f UI, stays below slew - 1000 ppm:

    A_pp(f) ~ (slew_ppm - 1000) 1e-6 / (pi f UI)      (-20 dB a decade; the dotted lines of the plot)

At high frequencies the loop no longer follows and the tolerance flattens to the eye's own margin. The
tracking mode takes the same line at low frequencies: engaged, its frequency path holds the offset and its
phase path steps at most once in four words of decisions the same way (a step on two decisions, then two
words' such decisions dropped), but a jitter slope it cannot follow gives twelve decisions the same way in a
row, which release it, and released it steps on every decision as the specification's loop does (F still
adding its frequency steps, a word stepping at most one code all the same). So at low frequencies its
tolerance is the specification's loop's (in the sweep below the same or up to 12 % above it, 3 % below in HR
at 2 MHz), and where the jitter's slope is small against what the engaged path follows, its own.

## Results: slow corner, model

The slow params.json of the clean-clone CI run of e1d6441 (its model bench:
build/signoff/giquart/spec/model/slow/params.json of that clone, the same file as the clean-clone CI run of
5db4ced's), on the code of eb086f6 (the second-order tracking mode, each mode's word one decision), in two
parts on two processes each:

    make jtol JTOL_PARAMS=that file JTOL_OUT=build/co/jtol_all JTOL_JOBS=2                                   # 2,779 s wall, 5,506 CPU s
    make jtol JTOL_PARAMS=that file JTOL_OUT=build/co/jtol_qr714 JTOL_MODES=qr JTOL_FREQS_MHZ=7,14 JTOL_JOBS=2 # 76 s wall, 137 CPU s

Both loops, the three modes, ten frequencies from 50 kHz to 50 MHz, and QR at 7 and 14 MHz: 64 searches, 441
amplitudes, 5,643 CPU s (2,855 s wall on two processes, one part after the other; the sweep this one replaces
took 5,752 CPU s for 414 amplitudes). Every search stopped with adjacent ends (none by count). The plot was
drawn from both parts with `make jtol-plot JTOL_JSONS="build/co/jtol_all/jtol.json
build/co/jtol_qr714/jtol.json"`. Each cell is the bracket, pass / fail, in UI pp of the mode's UI (QR 500 ps,
HR 1 ns, FR 2 ns); the curve's point is the passing end; N: the eye's neighbours moved by the jitter (20 MHz
up); !: an inverted bracket (a fail below the passing end).

**The tracking mode (LOOP_CFG.HOLDOFF = 1, the loop that ships)**; engaged: the share of the measured words
in which the mode was engaged, not released, at the passing end (the least of its four runs):

| f (MHz) | QR | HR | FR | engaged (QR, HR, FR) |
|---:|---:|---:|---:|---:|
| 0.05 | 38 / 39 | 19 / 20 | 10 / 11 | 0.10, 0.12, 0.10 |
| 0.1 | 19 / 20 | 10 / 11 | 5.6 / 5.7 | 0.08, 0.06, 0.05 |
| 0.2 | 9.8 / 9.9 | 5.4 / 5.5 | 3.0 / 3.1 | 0.04, 0.02, 0.01 |
| 0.5 | 4.1 / 4.2 | 2.4 / 2.5 | 1.5 / 1.6 | 0.00, 0.00, 0.00 |
| 1 | 2.0 / 2.1 | 1.4 / 1.5 | 0.96 / 0.97 | 0.00, 0.00, 0.00 |
| 2 | 1.1 / 1.2 | 0.84 / 0.85 | 0.72 / 0.73 | 0.00, 0.00, 0.00 |
| 5 | 0.45 / 0.46 | 0.58 / 0.59 | 0.66 / 0.67 | 0.00, 0.00, 0.00 |
| 7 | 0.48 / 0.49 | | | 1.00 |
| 10 | 0.56 / 0.53 ! | 0.54 / 0.55 | 0.54 / 0.55 | 1.00, 1.00, 1.00 |
| 14 | 0.50 / 0.51 | | | 1.00 |
| 20 | 0.52 / 0.53 N | 0.53 / 0.54 N | 0.55 / 0.56 N | 1.00, 1.00, 1.00 |
| 50 | 0.58 / 0.59 N | 0.61 / 0.62 N | 0.64 / 0.65 N | 1.00, 1.00, 1.00 |

**The specification's loop (HOLDOFF = 0)**; ratio: the passing end over the slew line:

| f (MHz) | QR | HR | FR | ratio (QR, HR, FR) |
|---:|---:|---:|---:|---:|
| 0.05 | 36 / 37 | 19 / 20 | 9.7 / 9.8 | 1.00, 1.03, 1.13 |
| 0.1 | 18 / 19 | 10 / 11 | 5.2 / 5.3 | 1.00, 1.08, 1.21 |
| 0.2 | 9.3 / 8.8 ! | 5.4 / 5.5 | 2.9 / 3.0 | 1.04, 1.17, 1.35 |
| 0.5 | 3.8 / 3.9 | 2.4 / 2.5 | 1.5 / 1.6 | 1.06, 1.30, 1.75 |
| 1 | 1.8 / 1.9 | 1.4 / 1.5 | 0.96 / 0.97 | 1.00, 1.51, 2.24 |
| 2 | 0.98 / 0.99 | 0.87 / 0.88 | 0.70 / 0.71 | 1.09, 1.88, 3.27 |
| 5 | 0.45 / 0.46 | 0.52 / 0.53 | 0.56 / 0.57 | 1.26, 2.81, 6.54 |
| 7 | 0.27 / 0.28 | | | 1.06 |
| 10 | 0.20 / 0.21 | 0.46 / 0.47 | 0.56 / 0.57 | 1.12, 4.97, 13.1 |
| 14 | 0.30 / 0.31 | | | 2.34 |
| 20 | 0.43 / 0.44 N | 0.54 / 0.55 N | 0.58 / 0.59 N | 4.80, 11.7, 27.1 |
| 50 | 0.36 / 0.37 N | 0.46 / 0.47 N | 0.53 / 0.54 N | 10.0, 24.9, 61.9 |

- **The tracking mode now follows the specification's slew line at low frequencies**: QR 38 / 39 UI pp at
  50 kHz and 19 / 20 at 0.1 MHz (the line 35.8 and 17.9), HR 19 and 10, FR 10 and 5.6. There the jitter's
  slope gives runs of twelve decisions the same way, and the mode is released most of the time: in the run
  with the fewest engaged words it was engaged in 0 to 12 % of the measured words from 50 kHz to 5 MHz (in
  none from 0.5 to 5 MHz), released in the rest. So it is the specification's loop with the frequency path
  beside it: its brackets equal the specification's loop's in HR from 50 kHz to 1 MHz, in FR at 0.5 and
  1 MHz and in QR at 5 MHz, lie 3 to 12 % above them elsewhere up to 2 MHz (QR 2.0 / 2.1 against 1.8 / 1.9 at
  1 MHz, 1.1 / 1.2 against 0.98 / 0.99 at 2 MHz), and 3 % below in HR at 2 MHz (0.84 against 0.87); at 5 MHz
  HR and FR lie above (0.58 against 0.52, 0.66 against 0.56).
- **From 7 MHz up the tracking mode stays engaged** in every measured word at the passing end. In QR it is
  the better loop there: 0.48 to 0.58 UI pp (0.43 at 10 MHz on its safe end, below) against the
  specification's loop's 0.20 to 0.43, whose dip at 7 to 14 MHz it does not have. In HR and FR at 10, 20 and
  50 MHz: HR 0.54, 0.53, 0.61 against 0.46, 0.54, 0.46; FR 0.54, 0.55, 0.64 against 0.56, 0.58, 0.53 (the
  tracking mode a grid step or three below in HR at 20 MHz and FR at 10 and 20 MHz).
- **The specification's loop in QR is unchanged** (its rule is the same) and gives the very brackets of the
  sweep this one replaces at all twelve frequencies, the same runs on the same params: the common random
  numbers make the sweep repeat. In HR and FR the word's majority (the old loops: a lead of more than three,
  FR's lead carried over words) raises its slew line to 3,906 and 3,691 ppm, and its tolerance with it: HR
  19 against 11 UI pp at 50 kHz, 1.4 against 0.93 at 1 MHz; FR 9.7 against 2.9 at 50 kHz, 0.96 against 0.56
  at 1 MHz; from 5 MHz up HR 0.46 to 0.54 (0.37 to 0.48 before) and FR 0.53 to 0.58 (0.47 to 0.51).
- **FR's tracking mode holds +-1000 ppm**: every FR search passed (the old mode's at 50 kHz passed nowhere
  down to 0.032 UI pp: docs/failures/jtol-tracking-mode.md); its frequency path takes the offset.
- **Inverted brackets** (listed in build/co/jtol_all/jtol.txt with every non-monotonic pair): the
  specification's loop in QR at 0.2 MHz, as before (8.8 fails at 10^-11.0, seed 1 at -1000 ppm, where 9.2
  and 9.3 pass; none was tried below 8.8), and the tracking mode in QR at 10 MHz: 0.53 UI pp fails at
  10^-1.7 (seed 2 at +1000 ppm, phase pi: the mode engaged in 149 of the 400 measured words, released in the
  rest, the data samplers' positions spread from 355 to 856 ps, a whole UI), where 0.54, 0.55 and 0.56
  pass with the mode engaged in every word of every run (10^-32 to 10^-47) and 0.43 passes at 10^-155; the
  largest pass below every fail is 0.43. A run of twelve decisions the same way at 10 MHz released the mode into the
  specification's loop for 120 words (ten jitter periods) where that loop takes only 0.20 UI pp, and the run
  slipped. Non-monotonic pairs with both on the same side of the target (no effect on the bracket): the
  tracking mode in QR at 0.2 and 20 MHz, HR at 50 MHz, FR at 2 and 20 MHz (jtol.txt).
- The eye's own margin at the high frequencies (0.36 to 0.64 UI pp at 50 MHz) is where a loop that does not
  follow ends: tests/test_model_jtol.py checks on a synthetic eye that a loop that cannot track gives a
  bracket at twice the eye's own margin.

## The loop that ships against the aim

The aim at each frequency: at least the larger of the two old loops' passing ends (the old specification's
loop and the old tracking mode, from the sweep this one replaces, on the same params, the code of 6ce4b0a and
762c1f7: this page as of d0ceebe), and in QR at least 0.3 UI pp from 1 MHz up. The figure judged is the
tracking mode's passing end here, or where its bracket is inverted the largest pass below every fail; met
where it is at least the aim. UI pp of the mode's UI:

| f (MHz) | QR aim | QR here | HR aim | HR here | FR aim | FR here |
|---:|---:|---:|---:|---:|---:|---:|
| 0.05 | 36 (spec.) | 38, met | 11 (spec.) | 19, met | 2.9 (spec.) | 10, met |
| 0.1 | 18 (spec.) | 19, met | 5.9 (spec.) | 10, met | 1.7 (spec.) | 5.6, met |
| 0.2 | 9.3 (spec.) | 9.8, met | 3.2 (spec.) | 5.4, met | 1.1 (spec.) | 3.0, met |
| 0.5 | 3.8 (spec.) | 4.1, met | 1.5 (spec.) | 2.4, met | 0.71 (spec.) | 1.5, met |
| 1 | 1.8 (spec.) | 2.0, met | 0.93 (spec.) | 1.4, met | 0.56 (spec.) | 0.96, met |
| 2 | 0.98 (spec.) | 1.1, met | 0.60 (spec.) | 0.84, met | 0.51 (spec.) | 0.72, met |
| 5 | 0.45 (spec.) | 0.45, met (at the aim; 0.46 fails) | 0.40 (mode) | 0.58, met | 0.47 (spec.) | 0.66, met |
| 7 | 0.34 (mode) | 0.48, met | | | | |
| 10 | 0.34 (mode) | 0.43, met (0.56 is the passing end, 0.53 fails) | 0.40 (mode) | 0.54, met | 0.48 (spec.) | 0.54, met |
| 14 | 0.30 (both, and the 0.3 floor) | 0.50, met | | | | |
| 20 | 0.43 (spec.) | 0.52, met | 0.48 (spec.) | 0.53, met | 0.49 (spec.) | 0.55, met |
| 50 | 0.37 (mode) | 0.58, met | 0.47 (spec.) | 0.61, met | 0.51 (spec.) | 0.64, met |

(spec.: the old specification's loop set the aim; mode: the old tracking mode; the 0.3 UI pp floor in QR from
1 MHz up is below the old loops' larger figure at every frequency but 14 MHz, where both old loops and the
floor give 0.30.) The aim is met in every mode at every frequency of the sweep, on the model at slow. The
closest: QR at 5 MHz, where the tracking mode is released in every word of its worst run at the passing end
and equals the specification's loop (0.45 / 0.46 both, the aim 0.45: met with no margin on this two-figure
grid); QR from 50 kHz to 0.5 MHz, 5 to 8 % above the aim (the specification's slew line sets both); HR at
20 MHz 10 %, FR at 10 and 20 MHz 12 to 13 %; QR at 10 MHz on its safe end, 0.43 against 0.34 (the passing end
0.56 lies above a fail at 0.53). Not shown here: any corner but slow, any offset but +-1000 ppm,
the transistors.

Against today's specification's loop, not the old loops: a review's run of this method with other settings
(slow, QR, +-1000 ppm, seeds 1 and 2, 600 settling words, four runs a point; its figures, not repeated here)
put the tracking mode below the specification's loop at 1 MHz (2.06 against 2.18 UI pp) and at 5 MHz (0.419
against 0.436); while the mode is released its frequency path F keeps integrating and swings to its rail, and
the same run with F held while released passed 0.431 UI pp at 5 MHz. So "at least as good at every frequency"
holds against the loops this sweep compared with, not against the specification's loop run alongside it; the
repair (F held while released) is not built yet (signoff/pending, jtol_tracking_mode).

The sweep this one replaces (the old loops; this page as of d0ceebe) also set its QR brackets against earlier
hand figures and traced each difference (the run's length at 1 MHz, the jitter's start phase, a
non-monotonic run at 0.1 MHz); its figures for the specification's loop in QR stand, as the same brackets
came out here.

## The model bench's figures

The model bench (bench/model.tcl, at slow) runs `bench/model/jtol.py --short --loops ship` as a side
process beside the bring-up and the estimates: **jtol_uipp_10mhz**, the tracking mode that ships, QR at
10 MHz with the sweep's runs there (seeds 1 and 2 at start phases 0 and pi, +-1000 ppm, 400 words after
600), printed as the bracket's passing end with jtol_fail_uipp_10mhz its failing end, jtol_monotonic_10mhz
(0 where a fail lies below the passing end or the estimate falls as the amplitude rises) and jtol_engaged_10mhz
the share of words with the mode engaged, not released. `--loops ship,spec` (by hand) adds
jtol_uipp_10mhz_spec.

**On the second-order loop** (`.venv/bin/python bench/model/jtol.py --short PARAMS.json`, the slow params of
the clean-clone CI run of e1d6441, the code of eb086f6, one process; build/co/jtol_short.log):
jtol_uipp_10mhz = 0.56, jtol_fail_uipp_10mhz = 0.53, jtol_points_10mhz = 8, jtol_monotonic_10mhz = 0,
jtol_engaged_10mhz = 1.000, jtol_cpu_s 55.3 (55.9 s wall). It is the sweep's QR point at 10 MHz (the same
search, the same runs): the passing end 0.56 lies above a fail at 0.53, where one run released the mode and
slipped (Results, inverted brackets); the largest pass below every fail is 0.43, which the bench does not
print. The model bench itself was not run at slow on this code here; its figure is this script's.

The figures below are the old tracking mode's (the hold-off loop with a rate gate), for the record:

What was chosen, and why: the one search it replaces (the specification's loop, three seeds and start
phases, 2 % bisection) cost about 60 CPU s (the clean-clone CI run of e1d6441: jtol_cpu_s 61.0). Both loops
were tried: by hand in one process on that run's slow params (build/co/short_both) 0.34 / 0.35 (6
amplitudes) and 0.20 / 0.21 (8 amplitudes) in 89 CPU s, and in a run of the model bench at slow as two side
processes (build/co/model_slow_two, the tree of dd5c888; the machine loaded, the bench's tail on one core)
the same figures in 56.7 and 56.1 CPU s, 113 in all, about twice the budget. So the bench keeps the
tracking mode's figure alone, near the cost it had, and the specification's loop's at 10 MHz (0.20 / 0.21)
is make jtol's with the rest of both curves. At 10 MHz the old tracking mode was the better of the two (0.34
against 0.20); its shortfall was at low frequencies and in FR, which the bench's one figure did not show.
The bench then, run at slow (`signoff sim signoff/giquart.toml model --corner slow
--out build/co/model_slow -j 1` on two cores, the tree of 762c1f7): jtol_uipp_10mhz = 0.34
(jtol_fail_uipp_10mhz = 0.35, 6 amplitudes, jtol_engaged_10mhz = 1.000), jtol_cpu_s 47.6, jtol_s 48.4,
the bench's tail 171.1 s (175.7 in the clean-clone CI run of e1d6441).

## Figure

![Jitter tolerance, slow corner, model, both loops](plots/jtol_slow.png)

docs/plots/jtol_slow.png: made by bench/model/plot_jtol.py (`make jtol-plot`) from build/co/jtol_all/jtol.json
and build/co/jtol_qr714/jtol.json (the sweep above, on the code of eb086f6 and the slow params.json of the
clean-clone CI run of e1d6441);
model, slow corner; one panel a mode, the tracking mode solid, the specification's loop dashed, each point's
bracket as a bar, hollow markers where the eye's neighbours moved, red rings at inverted brackets, a hollow
triangle at the smallest failing amplitude where none passed (none here), the specification's loop's slew
line dotted.
