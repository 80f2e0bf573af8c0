# The loop that ships: the tracking mode's second-order loop

The firmware sets LOOP_CFG.HOLDOFF after lock and leaves it on, so the tracking mode is the loop that carries
traffic; the specification's loop (HOLDOFF = 0, the reset value) stays as it was and its rows judge it. The
tracking mode is now a second-order loop, the same in the RTL (rtl/loop_track.sv, with rtl/loop_step.sv for the
word's decision) and the model (model.loop.Loop(holdoff=True), word for word):

- **One decision a word, in every mode** (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate
  Selection in 90 nm Bulk CMOS", section III.B: the edge detector "outputs a single early or late signal
  after majority voting", and the loop filter "accumulates the incoming early and late bits"): QR a lead
  (early - late) of more than three, the specification's rule; HR and FR the majority (model.loop.THRESHOLDS).
  Both loops take it: the specification's loop steps on each decision, the tracking mode accumulates them.
  HR's former rule (a lead of more than three of its eight pairs) threw away leads of 1 to 3 and slewed
  2,584 ppm; FR's count carried over words is gone (a blocked decision cleared it, the cause of FR's slips:
  docs/failures/fr-tracking-mode-slips.md).
- **Phase path, engaged**: the decisions accumulate; a phase step when two more one way than the other have
  come (ACC 2 in size), and after a step the next two words' decisions the same way are dropped (the step
  reaches the rotators about three words after the first sample of the word that decided it).
- **Release**: twelve decisions the same way in a row (words with no decision neither count nor break the
  run) release the mode for 120 words from the last word of such a run: each decision is then a step, as in
  the specification's loop, so the loop slews up to one code a word through the steep part of a large
  low-frequency jitter.
- **Frequency path**: F (1/1024 code a word) moves 6 with each phase step, within +-300 (1,144 ppm); PHI adds F
  every word and gives a code step at +-1024; at most one code a word in all (a frequency step meeting a
  phase step the same way waits a word, the other way cancels). At +-1000 ppm F settles near -+262, so the
  phase path corrects only about the crossings: no sustained slewing and no rate gate. LOOP_CFG.FREQ reads F,
  ENGAGED and RELEASED the mode's state.

Every figure below is the model's statistical estimate (the lane model and its eye on params from block
simulations; no transistor run), QR unless stated, at the slow corner unless stated.

## Runs behind the choice

- Params: the model bench's params.json of the clean-clone CI run of 5db4ced (slow, tt, fast; the slow file
  is byte for byte that of the run of e1d6441, on which docs/jtol.md's earlier sweep ran), read only.
- Scripts (not committed: build/co20/ship2.py, a configurable stand-in for the loop patched into model.track,
  and build/co20/ev2.py; outputs build/co20/g1.jsonl to g14.jsonl, each line a run with its configuration):
  - margin_ui as bench/model/estimate.py takes it (the worst data sampler's smaller side at 1e-12, the worse
    of +1000 and -1000 ppm, 4,000 words after 320, seed 1, data offset 0 at both ppm: the second-order loop
    leaves no lag to centre);
  - the jitter points at make jtol's runs (bench/model/jtol.py: seeds 1 and 2 at start phases 0 and pi, both
    ppm, 600 settling words, ten jitter periods a run from 1 MHz up, three below, the eye with moved
    neighbours from 20 MHz), each at the amplitude to beat (below), pass at log10 BER -12 or less.
- The amplitude to beat at each frequency: the larger of the two old loops' passing ends in docs/jtol.md's
  earlier sweep (the specification's loop and the old tracking mode, the same runs), in UI pp: QR 36, 18, 9.3,
  3.8, 1.8, 0.98, 0.45, 0.34, 0.34, 0.30, 0.43, 0.37 at 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 7, 10, 14, 20 and
  50 MHz; HR 11, 5.9, 3.2, 1.5, 0.93, 0.60, 0.40, 0.40, 0.48, 0.47 and FR 2.9, 1.7, 1.1, 0.71, 0.56, 0.51,
  0.47, 0.48, 0.49, 0.51 at 0.05 to 50 MHz without 7 and 14.
- The whole sweep of the loop as built (brackets, every mode, both loops) is docs/jtol.md's.

## The loop as built (model.loop.Loop(holdoff=True), build/co20/g13.jsonl to g16.jsonl, g7.jsonl, g12.jsonl)

margin_ui, QR, data offset 0 at both ppm (the firmware's centre at every corner in the clean-clone CI run of
bf05f69), 4,000 words after the model bench's 600 of settling unless stated:

| run | margin_ui | sides +1000 (left / right) | sides -1000 | dither p-p (codes) | words released |
|---|---|---|---|---|---|
| slow, seed 1 (the row's run) | **0.3242** | 0.3262 / 0.3339 | 0.3323 / 0.3242 | 3.19 / 3.14 | 0 / 0 |
| slow, seed 1, 40,000 words | 0.3041 | 0.3041 / 0.3317 | 0.3089 / 0.3130 | 3.30 / 3.23 | 0 / 0 |
| slow, seed 2 | 0.3087 | 0.3087 / 0.3339 | 0.3313 / 0.3107 | 3.23 / 3.13 | 0 / 0 |
| slow, seed 3 | 0.3156 | 0.3156 / 0.3332 | 0.3311 / 0.3173 | 3.20 / 3.14 | 0 / 0 |
| tt, seed 1 | 0.2972 | 0.2972 / 0.3311 | 0.3322 / 0.3250 | 3.22 / 3.14 | 0 / 0 |
| fast, seed 1 | 0.305 | 0.305 / 0.3409 | 0.3354 / 0.3145 | 3.28 / 3.39 | 0 / 0 |

The old tracking mode gave 0.3274 at slow, 0.318 at tt and 0.305 at fast (the model bench of the clean-clone
CI run of 5db4ced, at the firmware's offsets -1 / +1). The margin row (slow, seed 1) has 0.024 UI to spare.
**The start**: from reset the frequency path learns the offset, and the mode is released while it does (the
twelve decisions the same way come from the offset itself); measured from word 320 instead of 600, seed 3 at
slow and seed 1 at fast still held 100 and 60 such words, whose dither (6 to 7 codes peak to peak, as the
specification's loop) took those runs' margin to 0.201 and 0.2425 (g13.jsonl, g14.jsonl). In QR no release came
after the start in these runs. In HR and FR, whose majority decides on nearly every word, the mode releases
again and again at +-1000 ppm (the model's 40,000-word runs at fast, model/README.md; the RTL's long runs,
bench/logic/README.md), with no error.

Jitter (QR, slow; g7.jsonl, the configuration as built): every one of the twelve amplitudes to beat passed,
the closest 5 MHz at 0.45 UI pp (log10 BER -12.19), then 0.2 MHz at 9.3 (-21.4) and 0.5 MHz at 3.8 (-45.5);
at tt (the same amplitudes, g12.jsonl) every one passed too, the closest 5 MHz at -18.6. HR and FR (slow,
g12.jsonl, the same loop with each mode's decision): every amplitude to beat passed in both modes, each at
log10 BER -300 or below; their margins at slow (2,000 words a ppm) 0.409 (HR) and 0.457 (FR) UI, against 0.310 and 0.407 for
the specification's loop with the majority decision.

## Why this loop: the attempts (the same runs; margins slow seed 1 unless stated)

- **The earlier candidate**, the phase path on every decision (ACC 1) with the two-word hold-off, a release
  after 8 decisions for 80 words, F_KI 4: margin 0.2999 (docs/failures/loop-candidate-margin.md), and the
  7 MHz point (0.34 UI pp) failed at -11.57 with ten periods a run. Its dither was 3.8 codes peak to peak.
- **The phase path on two decisions** (ACC 2) cut the dither to 3.1 to 3.4 codes: without a release, 0.3065.
  With a release after 8 decisions the release came in that dither at +-1000 ppm at every F_KI tried (4 to 6:
  0.17 to 0.19 UI); after 10 at F_KI 4 and 6 (0.23, 0.18) but not 5 (0.3207); after 12 to 16 at F_KI 5 and 6
  not at seed 1 (0.3172 to 0.3242) and at F_KI 4 after 12 and 16 (0.25, 0.24). The majority decision in QR
  (ACC 2 to 4) gave 0.306 to 0.317 without a release; with a release after 8 to 14 it released at
  +-1000 ppm at F_KI 4 (0.15 to 0.27), and at F_KI 6 after 12 or 14 it held (0.316, 0.313) but failed the
  jitter at 0.2 to 1 MHz (-2.5 to -3.0).
  (The margins of the attempts were taken from word 320 on, the settling of the runs then.)
- **The release's length**: after 14 decisions for 80 words, or 12 for 48 or 80, the jitter at 0.1 to 1 MHz
  failed (the specification's amplitudes, log10 BER -2.4 to -9.3); 12 for 120 passed every point. 10 for 80
  passed all but 7 MHz (-3.3). F_MAX 340 failed 0.5, 1 and 5 MHz.
- **Releases of another kind**, each failing: a run of decisions in consecutive words (a word without a
  decision breaks it) released more often, not less (slow seeds 1 to 3, tt and fast: with 6 or 8 every run
  released, margin 0.15 to 0.18; with 10 four of the five, 0.18 to 0.26); a gate on the loop's
  own step rate (an average over 16 or 32 words above 400 to 520 / 1024 codes a word) released too late for
  every point from 0.1 to 2 MHz and most at 0.05 MHz (-1.7 to -5.4); a phase path that steps on every decision after a run of 3
  to 5 (a gear) released at +-1000 ppm (0.18 to 0.30 over the five runs); a frequency path held below the
  offset (F_MAX 150 to 260, so that the phase path keeps stepping one way) released (0.10 to 0.29).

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

**Not cut.** The latency stays as stated (22.125 ns, 2.77 words). The routed logic's slow setup slack was
+0.0151 ns before this loop (the clean-clone CI run of 5db4ced), and the step decided from the newer transfer's
votes in the half period after the B edge missed by 2.8 to 5.8 ns on a rough slow timing run before
(docs/failures/logic-loop-latency.md), so nothing was moved. The table counts the logic's clocks at their
nominal edges; on the routed logic at slow the 125 MHz flops clock some 4 ns after the 250 MHz ones
(rtl/vote_pipe.sv's note), so the controls change that much later than the table's 22.125 ns, and the lane
model, which applies the controls at the call after the edge, does not include it. The loop that ships
passed QR's amplitudes to beat at 7, 10 and 14 MHz (0.34, 0.34, 0.30 UI pp) without the cut.

## Which loop each row takes

The logic has two loops: the specification's (LOOP_CFG.HOLDOFF = 0, its reset value) and a tracking mode
(HOLDOFF = 1, which the firmware sets after lock and leaves on: the loop that ships), a second-order loop
while the sequencer tracks: a frequency path that takes a steady offset, a phase path on two accumulated
decisions with a two-word hold-off, and a release to the specification's stepping after twelve decisions the
same way (above). The binding rows take the
specification's loop (HOLDOFF = 0): tracking_ber is the model's log10_ber with HOLDOFF = 0 at the firmware's
centred offsets; the lane's rows hold the rotators at the code that the logic locks to in that loop (no loop
runs on transistors); logic_bench checks the specification's loop in its cases and the tracking mode in its
own (word for word against model.loop in both). reset_to_centred is the firmware's whole bring-up, which
sets HOLDOFF after lock. The stretch row margin_1e12 takes the tracking mode at the firmware's
centred offsets (the model's margin_ui); the model bench prints the specification's loop's margin beside it
(margin_ui_spec) and the mode's error rate (log10_ber_holdoff).

## The tracking mode on the current rotator, and the DNL at which it starts to release (2026-12-22)

The test case's parameters (tests/cases/model_params_tt.json, read by the logic bench and the tests) are now
the tt model bench's of the clean-clone CI run of d3cb5f4 (rotator and sampler extracted), written by
bench/model/case_params.py. Its rotator table: CK's INL 18.9 ps peak to peak and largest |DNL| 9.3 ps
(steps up to 36.5 ps), CKB's 19.8 and 8.5 ps; the file it replaced (2026-12-19, a rotator two revisions old)
had 36.8 ps and 15.7 ps (steps up to 45.9 ps).

**The RTL's long runs on it** (bench/logic/run_long.py --jobs 1, the command of `make logic-long` on one
core; run folder build/co/long_new of a work tree at 22a3c95): 42 of 42 checks passed, long_failures 0,
1,040 CPU s in all (154 to 207 a case). 40,001 words a case, counted from lock (the start, where the
frequency path learns the offset from F = 0, included):

| case | released words | largest edge error (codes) | F mean | bits checked, errors |
|---|---|---|---|---|
| long_qr_p1000 | 245 | 4.02 | -263.2 | 640,000, 0 |
| long_qr_m1000 | 125 | 3.92 | +263.6 | 640,000, 0 |
| long_hr_p1000 | 242 | 4.17 | -263.3 | 320,000, 0 |
| long_hr_m1000 | 368 | 3.91 | +264.1 | 320,000, 0 |
| long_fr_p1000 | 247 | 4.07 | -263.3 | 160,000, 0 |
| long_fr_m1000 | 121 | 3.19 | +263.8 | 160,000, 0 |

On the former file the same runs released 964 to 4,790 words (the run of de926ac, bench/logic/README.md,
"Long runs"). A release lasts 120 words, so these are one to three releases a run.

**In steady state, against the table's DNL** (bench/model/dnl_scan.py, on the model: model.track with
Loop(holdoff=True), which the long runs' codes_equal holds word for word to the RTL; 20,000 words after
600 of settling, seed 1, noise, jitter and droop on; each table's deviation from the line of the ideal step
scaled by s, so that its INL and DNL scale by s and nothing else changes; output build/co/dnl/scan.jsonl of
the same work tree). Released words of 20,000 at +1000 / -1000 ppm:

| table | CK's largest DNL / INL p-p (ps) | CKB's (ps) | QR | HR | FR |
|---|---|---|---|---|---|
| the former file (2026-12-19), as it is | 15.7 / 36.8 | 15.6 / 36.8 | 188 / 0 | 1,682 / 1,926 | 965 / 1,209 |
| the current file, s = 1 | 9.3 / 18.9 | 8.5 / 19.8 | 0 / 0 | 0 / 0 | 0 / 0 |
| s = 1.5 | 14.0 / 28.3 | 12.8 / 29.7 | 0 / 0 | 0 / 0 | 0 / 0 |
| s = 1.625 | 15.1 / 30.7 | 13.9 / 32.2 | (not run) | (not run) | 0 / 0 |
| s = 1.75 | 16.3 / 33.0 | 14.9 / 34.7 | 0 / 0 | 0 / 0 | 120 / 121 |
| s = 1.875 | 17.5 / 35.4 | 16.0 / 37.1 | (not run) | 240 / 240 | (not run) |
| s = 2 | 18.6 / 37.7 | 17.1 / 39.6 | 0 / 0 | 360 / 240 | 483 / 120 |
| s = 2.125 | 19.8 / 40.1 | 18.1 / 42.1 | 121 / 0 | (not run) | (not run) |
| s = 2.25 | 21.0 / 42.5 | 19.2 / 44.6 | 0 / 433 | (not run) | (not run) |
| s = 2.5 | 23.3 / 47.2 | 21.3 / 49.5 | 1,095 / 483 | 2,771 / 2,526 | 1,927 / 1,207 |

So on this table's shape the tracking mode starts to release at a largest DNL (CK's) between 15.1 and
16.3 ps in FR (1.625 to 1.75 times the current table's; about 2.8 degrees), between 16.3 and 17.5 ps in HR
and between 18.6 and 19.8 ps in QR (one release at +1000 ppm at 19.8 ps, none at 21.0, 433 words at
-1000 ppm there: near the onset a run releases or not by chance): the current table (9.3 ps) is 1.6 times
below the first. The former table released at a DNL of 15.7 ps, at or
just above that onset, with more releases than the scaled table of the same DNL (its INL was larger for its
DNL). The scan counts releases only, not errors.

**On the rotator-mismatch samples** (2026-12-22). `make rotator-mismatch` on the clean clone of e241179 (the
rotator row at slow, no mismatch and eight samples: INL 2.32 to 3.25 degrees, DNL 1.89 to 3.05, the same as in
docs/rotator-layout.md) gave each sample's rotator_phases.csv. bench/model/mismatch_table.py put each sample's
deviation from the run without mismatch (the mean of each code's up and down phase, sample less clean) onto the
rotator table of the slow model bench of the clean-clone CI run of e241179, nothing else changed, and
bench/model/dnl_scan.py ran the tracking mode on each at scale 1 (QR, HR and FR at +1000 and -1000 ppm, 20,000
words after 600 of settling, seed 1; by hand, then again by `make rotator-mismatch-track`, with the same figures; the runs were not kept).
Released words of 20,000:

| table | CK / CKB DNL (ps, the model's measure) | CK / CKB INL p-p (ps) | QR +1000 / -1000 | HR +1000 / -1000 | FR +1000 / -1000 |
|---|---|---|---|---|---|
| slow, no mismatch | 8.74 / 6.87 | 17.4 / 15.2 | 0 / 0 | 0 / 0 | 0 / 0 |
| sample 1 | 9.17 / 9.05 | 18.7 / 23.3 | 0 / 0 | 121 / 120 | 0 / 0 |
| sample 2 | 8.79 / 10.94 | 22.6 / 21.2 | 0 / 0 | 0 / 0 | 0 / 0 |
| sample 3 | 10.55 / 11.05 | 24.2 / 20.6 | 0 / 0 | 0 / 242 | 0 / 0 |
| sample 4 | 10.73 / 9.18 | 24.4 / 19.0 | 0 / 0 | 0 / 0 | 0 / 0 |
| sample 5 | 11.64 / 7.53 | 26.6 / 20.1 | 0 / 0 | 120 / 241 | 0 / 0 |
| sample 6 | 8.80 / 9.07 | 22.2 / 19.3 | 0 / 0 | 0 / 0 | 0 / 0 |
| sample 7 | 13.47 / 10.78 | 21.2 / 18.7 | 0 / 0 | 0 / 0 | 0 / 0 |
| sample 8 | 13.40 / 9.26 | 22.1 / 18.9 | 0 / 0 | 0 / 0 | 0 / 0 |

In QR (the rate that ships) and FR no sample releases. In HR three of eight release, 120 to 242 words of
20,000, on tables whose DNL (9.2 to 11.6 ps) lies below the scaled tt table's onset and below samples 7 and
8's, which do not release: the onset is not the DNL alone but where along the table the large steps fall
against the mode's decisions (HR's two samples a bit). A release hands the words to the specification's loop
and the lane keeps tracking; these are estimates of the model, not transistor runs.
