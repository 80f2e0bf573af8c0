# The loop after lock (model): a second-order candidate, its figures, and the latency

The logic's tracking mode (LOOP_CFG.HOLDOFF = 1, which the firmware sets after lock: rtl/loop_holdoff.sv,
model.loop.Loop(holdoff=True)) is still the loop that ships: **nothing here changes the RTL, the firmware or a
bench.** This section puts on record a candidate that would replace it, `model.loop.SecondOrderLoop` (a model
option, `model.track.track(..., holdoff=True, candidate="second")`, which the RTL does not follow), the model
figures that made the choice, where it falls short, and the loop latency by its parts. Every figure here is the
model's statistical estimate (the QR lane model and eye on params from block simulations; no transistor run),
QR (2 Gb/s) unless stated.

## Runs behind the figures

- Params: the slow corner's of the clean-clone CI run of e1d6441
  (`build/signoff/giquart/spec/model/slow/params.json` of that clone), read only.
- Jitter tolerance: `model.jtol.estimate_point` as it stands, with `model.track.track` given `holdoff` (and
  `candidate`); runs at +1000 and -1000 ppm for seed 1 at jitter start phase 0 and seed 2 at 2 pi/3 (4 runs a
  point), 600 settling words, three jitter periods and at least 400 words tracked; the base eye below 20 MHz, the
  eye with moved neighbours (8 phase bins) from 20 MHz. A tolerance is `model.jtol.search` from a start
  amplitude, a factor of 1.25 to a bracket and geometric bisection to 5 %; a point is one estimate at one
  amplitude (pass: log10 BER at most -12). Scripts build/co/scratch/cand.py, tolc.py, lat.py, ev.py (not
  committed); outputs build/co/cand300_a/out.jsonl, build/co/cand300_b/out.jsonl, build/co/rows_hi/*.jsonl,
  build/co/scratch/lat_spec.log, build/co/scratch/tolc_320.log, and build/co/scratch/attempts.txt (the
  exploration's printed lines).
- margin_ui: as bench/model/estimate.py takes it (the smaller side at 1e-12 of the worst data sampler, the
  worse ppm; 4,000 words after 320, seed 1), at data offset 0 for the candidate (its frequency path leaves no
  lag to centre, and offsets -1 / +1 give 0.246 / 0.235 UI) and at the firmware's offsets -1 / +1 for today's
  tracking mode (0.3274 UI, the CI run's figure, which build/co/scratch/ev.py gave again). **The firmware's own centring
  was not run with the candidate** (the bring-up runs on the RTL).

## The candidate (model.loop.SecondOrderLoop)

- **Decision**: each word gives one decision, the specification's (early leads late by more than three: +1; the
  other way: -1).
- **Phase path**: the tracking mode's hold-off (a step blocks a step the same way for the next 2 words) while
  engaged; it lets go after 8 decisions the same way in a row (words without a decision neither count nor
  break the run) and stays let go for 80 words after the last such run, every decision stepping as in the
  specification's loop.
- **Frequency path**: F (1/1024 code a word) adds 4 for each phase step up and takes 4 off for each step down,
  within +-300 (1,144 ppm); PHI adds F every word and gives a code step at +-1024; at most one code a word in
  all (a frequency step that would make two waits; one that meets a phase step the other way cancels it). At
  +-1000 ppm F settles at about -+262 (0.256 codes a word), so the phase path only dithers about the
  crossings: no lag, no sustained slewing, and the hold-off engaged at +-1000 ppm in all 4,000 words of both margin runs (1,649 and 1,619 blocked steps).

### Jitter tolerance (UI pp, slow, QR)

| f (MHz) | 0.05 | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 | 7 | 10 | 20 | 50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| specification's loop (HOLDOFF 0) | 33.8 | 18.4 | 9.21 | 3.79 | 2.18 | 0.95 | 0.44 | 0.272 | 0.21 | 0.413 | 0.380 |
| tracking mode today (HOLDOFF 1) | - | 4.02 | 1.47 | 0.80 | 0.52 | 0.41 | 0.34 | 0.331 | 0.34 | 0.34 | 0.375 |
| candidate: a point (log10 BER) | 36.8 (-162.6) | 18.4 (-104.9) | 9.21 (-153.2) | 3.79 (-107.3) | | 0.95 (-44.8) | | | | | |
| candidate: tolerance (first fail) | | | | | 2.18 (2.24) | | 0.44 (0.452) | 0.331 (0.340) | 0.502 (0.517) | 0.531 (0.546) | 0.469 (0.482) |

The first two rows at 0.1 to 10 MHz are the figures of an earlier clean-clone CI run's slow params with the same
runs and a 5 % bisection; on these params the specification's loop gave 0.438, 0.272 and 0.206 at 5, 7 and
10 MHz (build/co/scratch/lat_spec.log, latency_words 1), the tracking mode's at 7, 20 and 50 MHz
build/co/rows_hi/hold.jsonl, the specification's at 20 and 50 MHz build/co/rows_hi/spec.jsonl and at 0.05 MHz
build/co/low005/spec.jsonl (the tracking mode was not run at 0.05 MHz; at 0.1 MHz it gives 4.02 against 18.4). The candidate's points are build/co/cand300_a and _b. The candidate's
10 MHz and 50 MHz searches each list monotonic violations, all among failing points (the estimate fell as the
amplitude rose: 10 MHz -9.94 at 0.517 and -11.49 at 0.531; 50 MHz -3.54 at 0.482, -11.92 at 0.496 and -7.42 at
0.524); the tolerance given is the largest amplitude that passed.

Against the aim (at every frequency at least the larger of the two loops, and at least 0.3 UI pp from 1 MHz up):
met at the eleven frequencies measured, but **only to the bisection's 5 % at 1 MHz (2.18 against 2.18) and 5 MHz (0.44
against 0.44), and equal to the tracking mode at 7 MHz (0.331)**: there the candidate is the specification's loop
(or the tracking mode) and no better. At 10, 20 and 50 MHz it is 0.502, 0.531 and 0.469 against the larger
loop's 0.34, 0.413 and 0.380. The frequencies in between were not run, and each point rests on 4 runs (2
seeds). With a third seed (seed 3 at start phase 4 pi/3, both ppm; build/co/seed3) both loops fail the 1 MHz
figure alike (2.18 UI pp: the candidate -2.73, the specification's loop -2.59), and 5 MHz (0.44) and, for the
candidate, 7 MHz (0.331) still pass (-34.1 and -23.5 for the two loops at 5 MHz, -13.1 at 7 MHz): the
specification's 1 MHz figure is itself that of two seeds.

### margin_ui (slow, +-1000 ppm, 4,000 words after 320, seed 1)

| loop | offsets (+1000 / -1000) | margin_ui | sides +1000 (left / right) | sides -1000 | dither p-p (codes) |
|---|---|---|---|---|---|
| tracking mode today | -1 / +1 | 0.3274 | | | 2.93 / 2.94 |
| candidate | 0 / 0 | **0.2999** | 0.3096 / 0.3161 | 0.3056 / 0.2999 | 3.78 / 3.84 |
| candidate | -1 / +1 | 0.2354 | 0.246 / 0.3759 | 0.3824 / 0.2354 | |

The candidate misses margin_ui >= 0.3 by 0.0001 UI (docs/failures/loop-candidate-margin.md): its dither is 3.8
codes peak to peak against the tracking mode's 2.9, the frequency path's steps coming between the phase path's
and F's own wander (4/1024 a step).

### Why this loop, from the attempts (build/co/scratch/attempts.txt)

- **A second-order loop alone** (the hold-off phase path and F, no release): with a word's majority decision
  taken in pairs, margin 0.310 / 0.321 UI at offset 0, 10 MHz at 0.34 UI pp -288, 5 MHz at 0.44 -83; with the
  specification's decision (a release after 17 words, which never came at +-1000 ppm) 0.306 / 0.306, 10 MHz
  -175, 5 MHz -153; both failed 0.5, 1 and 2 MHz at the specification's figures (-1.7 to -2.1).
  F cannot follow there: the slope at the specification's 1 MHz figure swings 0.88 codes a word in a quarter
  period of 31 words, and F moves at most 4/1024 a phase step (at most one step in three words engaged); the
  gain that would follow (about 0.15 codes a word a step) is the phase path's own.
- **A release at the first sign of a sustained error** (5 to 8 same-direction decisions, back at the first
  decision the other way): at +-1000 ppm without F the decisions run that long anyway (margin 0.17 to 0.20
  UI, half the words released); with F the release and the engaged hold-off's slow return made a relaxation
  oscillation of some 25 words, and 0.5 to 5 MHz failed (-1.3 to -2.8). At the specification's figures the
  loop is at its slew limit (3,812 ppm of the 3,906 that one code a word gives): any words at the hold-off's
  third of a code a word while the error builds are lost for good.
- **A hold-off on the first K steps of a run only**: K = 1 slews as the specification's loop (0.5, 1, 2 MHz
  pass) but dithers as it (margin 0.19 UI) and fails 5 MHz (-2.8); K = 2 keeps the margin (0.30) and loses the
  slews (1 MHz -2.0, 2 MHz -3.2).
- **A release that lasts** (80 words after the last run of 8): the slews start a run's 8 words late and then
  go at the specification's rate through the jitter's reversals; at +-1000 ppm F leaves no long runs, so the
  hold-off stays engaged. This is the candidate.
- **The decision**: a word's majority (early against late, any lead) instead of a lead beyond three dithered
  more: always released, the majority gave 1 MHz at 2.18 UI pp -3.1 and 0.5 MHz at 3.79 -10.0 against -15.2 and
  -103.7 with the specification's decision. A step on the majority only where the lead is short and agrees with the run (released) passed 1 MHz (-27.3) but
  failed 5 MHz (-10.9) and left 0.20 UI of margin.
- **F's gain and limit** sit at an edge: KI 4 with F_MAX 280 failed 5 MHz (0.44, -3.5), 320 failed 1 MHz
  (tolerance 2.06), 300 and 340 passed both; KI 2 and 3 learnt the offset too slowly (margin 0.18 to 0.23), 6
  gave margin 0.3008 but failed 1 MHz (-2.6) and 5 MHz (-3.5), 8 failed 5 MHz. A hold-off of 3 words with KI 6
  reached 0.3015 UI of margin and failed 1 MHz at every F_MAX tried (-2.6 to -4.0).

## The data-rate modes

- **FR's wander is the loop's, not the logic bench's edge measure.** On model.track alone (no harness), FR at
  +1000 ppm, 40,000 words after 600, seed 1, slow params (build/co/scratch/fr.log, fr_spec.log): the tracking
  mode gave, in its eight 5,000-word parts, log10 BER -3834, -3.4, -47.2, -3.4, -3.4, -1331, -3.4 and -3.9, the
  data sampler up to 32 FR codes (half the FR UI) from the eye's centre, 74 steps up, 10,171 down and 6,972
  blocked, engaged throughout (its net rate, 0.252 codes a word, is under the rate gate's 1,099 ppm); the
  specification's loop on the same run stayed within 3.9 codes and below 1e-30 in every part. In FR a step
  blocked by the hold-off also clears the carried lead, so the engaged loop's slew falls to about the offset's
  need and the phase slips. The harness's edge measure (bench/logic/harness.py, model.lane.phase_errors_s of
  the mode's edge sampler at the call's second cycle, folded on the mode's UI) was read, not run against it.
  At -1000 ppm the tracking mode slipped alike (build/co/scratch/fr_m1000_hold.log: parts -2130, -3.1, -3.2,
  -42.0, -3.0, -2.9, -2.7, -976; up to 32 codes). HR's tracking mode at +1000 ppm, the same run's length
  (build/co/scratch/hr_hold.log), held: every part below 1e-30 (uncut -8,099 to -8,544), at most 2.5 HR codes
  from the centre, 12,381 steps blocked.
- **Not done**: the modes' votes as von Bueren et al. have them (section III.B: each word's pairs reduced to one
  early or late decision, the decisions accumulated over words in every mode), the rework of HR's rule and of
  FR's carry, and the 40,000-word runs of each mode in a new loop. The candidate is QR's alone (it refuses HR
  and FR).

## The loop latency (model.loop.latency_ns)

From a word's mean sampling instant to the rotators' new code, in the lane model's frame (model/lane.py) and
the logic's pipeline (rtl/giquart_logic.sv, rtl/vote_pipe.sv):

| part | ns | words (8 ns) |
|---|---|---|
| the word's mean sampling instant to clk250 edge 2n - 1 (the word's sixteen pairs over cycles 4n - 4 .. 4n - 1) | 2.125 | 0.27 |
| the AFE's two retiming cycles (a transfer sampled by call k reaches the logic on edge k + 2) | 8.0 | 1.0 |
| the logic: the newer transfer on B edge 2n + 1 to the code and every control on A edge 2n + 4 (vote_pipe's counts on A edge 2n + 2, then loop_step, code_counter, rot_ctrl) | 12.0 | 1.5 |
| the launch: the controls after edge 2n + 4 set the codes from cycle 4n + 9, which starts there | 0 | 0 |
| **total** | **22.125** | **2.77** |
| across an octant boundary: the interpolator's cells on the next B edge | +4.0 | +0.5 (3.27) |

In model.loop.Loop's terms the logic's latency_words = 1 is the 125 MHz cycle from A edge 2n + 2 (where the
counts are ready) to A edge 2n + 4; the lane model's call timing and Loop's pairing of transfers give the rest.

**What each word does** (the specification's loop, slow, the runs above, latency_words 0 / 1 / 2;
build/co/scratch/lat_spec.log): at 5 MHz 0.547 / 0.438 / 0.288 UI pp, at 7 MHz 0.425 / 0.272 / 0.118, at
10 MHz 0.340 / 0.206 / 0.160. A word less would lift the specification's loop to the tracking mode's 10 MHz
figure (0.340) and move its limit-cycle dip up in frequency.

**A shorter latency in the logic**: not found here. The word's count and comparison in the half period after
the B edge (latency_words 0) was tried before and missed by 2.8 to 5.8 ns on a rough slow-corner timing run
(docs/failures/logic-loop-latency.md), and the routed logic's slow setup slack is +0.0878 ns today (the
clean-clone CI run of e1d6441), so nothing was moved and no timing run was made.

## Not done

The RTL to equal a new loop word for word (rtl/loop_holdoff.sv or its replacement, loop_step, vote_pipe,
mode_votes, code_counter, reg_block and the register map), the logic bench's cases and the model/RTL
equivalence check for it, and the flow's rows: none was started, so the candidate stays a model option.
