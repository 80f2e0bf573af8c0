# Model: the sampling margin at 1e-12 misses 0.3 UI (stretch row margin_1e12)

Seen: bench `model` (the statistical model, schematic blocks, 2026-12-19) gave margin_ui = 0.1226 UI
(61.3 ps) at slow (run folder build/model/slow), 0.1109 UI (55.4 ps) at tt (build/model/tt) and 0.0794 UI
(39.7 ps) at fast (build/model/fast), against at least 0.3 UI at slow. The error rate itself is far below
its row: log10_ber = -11490 at slow, -10950 at tt, -4607 at fast (estimates: the noise and random jitter
that the bench prints, random data).

Cause: the loop's own dither, not the eye. The statistical eye at one sampling position is about 440 ps wide
at 1e-12 at every corner (each data sampler's bathtub at the eye's centre, noise and 2 ps rms random jitter
on, D0..D3, from the runs above: 440.7, 439.2, 440.7, 441.5 ps at tt; 442.6, 440.9, 442.2, 442.9 ps at
slow; 439.5, 437.9, 439.4, 440.5 ps at fast), that is about 0.44 UI each side. The loop as the logic does it steps a whole code (31.25 ps) in any word whose votes lead by more
than three; with PRBS7 nearly every word has enough transitions, so it acts as a bang-bang loop at one code
a word. Its delay from a word's first sample to the step reaching the rotators is about three words (the
AFE's two CLK250 cycles, the word's assembly, the logic's latency_words = 1), so it swings about +-3 codes
about its lock point: the tracked code, less its drift, has 7.1 to 7.5 codes peak to peak at +-1000 ppm
(track_*_dither_pp_codes; 7.8 to 7.9 at fast) and the data samplers' tracked positions spread about 270 ps
(track_*_spread_ps; about 300 ps at fast, where the rotator's INL is the largest, 4.8 degrees),
of which the rotator's INL, supply-to-phase gain x droop and the drift within a word are the smaller part.
Under +-1000 ppm the loop also lags its lock point by about +-20 ps, opposite at the two offsets. What is
left of 440 ps is some 2 x 60 ps.

Attempts (model runs by hand on the slow run's params.json, build/model/slow/spec/model/slow, with
bench/model/estimate.py's estimate() and 4,000 words; the loop variants were written for the run and not
kept; no product file changed, no limit eased):
1. The bench as it stands (latency_words = 1, a step a word): margin_ui 0.1226, dither 7.1 / 7.4 codes
   peak to peak at +1000 / -1000 ppm.
2. The same loop with latency_words = 0 (a what-if: the logic states that 0 does not meet timing at slow):
   margin_ui 0.208, dither 5.2 / 5.5 codes (at tt, 2,000 words: 0.208).
3. A what-if loop that sums the votes of two words and decides one step every second word (same threshold):
   margin_ui 0.183, dither 5.1 / 5.2 codes (at tt, 2,000 words: 0.181; three words a step: 0.168).
None reaches 0.3 UI. Quantised whole-code steps with a loop delay of two to three words leave at least
some 5 codes (160 ps) peak to peak; 0.3 UI each side needs the positions within about 440 - 300 = 140 ps
including the lag, so the loop itself would have to change (a finer step than a code, or a loop whose step
is a fraction of a code on average, such as a proportional path that steps at most every few words with an
integral path that carries the frequency offset). That is a change to the logic; the model can evaluate
such a loop once it is specified.

Fix: none yet; the stretch row gates nothing and stays open (signoff/pending).

With the rotator drawn and extracted (clean-clone CI of 64513c7, 2026-12-19, bench model): margin_ui 0.123
/ 0.133 / 0.130 UI at tt / slow / fast, the row's corner slow at 0.133 UI. The drawn rotator's slower CML
edges make its steps more even (INL 1.85 against 3.60 degrees at slow) but leave the dither as it was; it
is not a fourth attempt at the row, which is still out of reach by the loop's structure.

## The tracking mode (2026-12-20)

Cause, more closely: after a step, the next two words were sampled before that step reached the rotators,
and the specification's loop acts on them again; that is most of its dither of about 7 codes. The logic now
has a register-selected tracking mode (LOOP_CFG.HOLDOFF, off at reset, which is the specification's loop;
rtl/loop_holdoff.sv, model.loop.Loop(holdoff=True)): no second step in the same direction for two words after
a step (a step the other way allowed), engaged only while the sequencer tracks and the net step rate over the
last 256 words stays below 1,099 ppm (so the loop still slews to 3,906 ppm where it has to). The firmware sets
it after lock. The model bench now takes margin_ui from the mode and margin_ui_spec from the specification's
loop, both at the data offset that the firmware centred on at each ppm (bench/model/estimate.py). The binding
rows keep the specification's loop (log10_ber) and the firmware's bring-up (lock_time_us).

Attempts with the mode (model runs of bench/model/estimate.py's one_run, 4,000 words after settling, seed 1;
build/h6/proto/offsets.py, a what-if script of the run folder, not a product file; no limit eased):
Params: slow, build/h6/slowp/params.json (block runs of a model bench started from the committed benches:
its frontend, rotator, supply and samplers 1 to 4; samplers 5 to 8, the sampler noise and the droop run to
its decks by hand after it passed its time-out; build_params.py as committed; apertures_s from each sample's
aperture_ps). The specification's loop on them at offset 0: margin_ui_spec 0.1334 (+1000 ppm 0.1516), as
the CI figure 0.133 (build/h6/proto/slow_spec_off0.log).
4. The mode, the margin taken at offset 0 at both ppm (as the bench took it before): 0.2705 at +1000 ppm,
   0.2400 at -1000 ppm, so 0.240 (dither 3.13 / 3.05 codes peak to peak; build/h6/proto/slow_h2_off0.log).
   Under +-1000 ppm the loop lags its lock point by about a code, opposite at the two offsets, so the data
   samplers sit a code late at +1000 ppm and a code early at -1000 ppm.
5. The mode at the firmware's centres as the firmware first had them (an even clean run's middle rounded to
   the low end): the bring-up at slow found -8..+5 at +1000 ppm (centre -2) and -5..+8 at -1000 ppm (+1);
   at -2 the mode gives 0.2309 (115.5 ps, build/h6/proto/slow_h2_pm2.log), so 0.231. A hold-off of three
   words was tried at tt (tests/cases/model_params_tt.json): it slews at most 977 ppm, less than the 1,000 it
   must follow, and lost the eye (margin 0, dither 10.7 codes).
6. The mode at the firmware's centres with the firmware's even-run middle rounded towards the edge that
   counted fewer errors (errors + 16 a sync loss): -1 at +1000 ppm (edges +6 with 3 errors, -9 with 19 and
   2 sync losses) and +1 at -1000 ppm: **margin_ui 0.302** (151.0 / 152.9 ps at +1000 / -1000 ppm;
   margin_ui_spec 0.1689 there; build/h6/tail_slow, the tail of bench/model.tcl by hand). At tt on the
   case params the same gives 0.2922 (build/h6/tail2_tt_case).

Fix: the tracking mode (logic, model and firmware) and the firmware's rounding of an even run's middle. The
stretch row reaches 0.302 UI at slow on the model, 0.002 above its limit: a code of centring error (31 ps)
or a few ps more of loop extremes would take it below again, and the figure rests on block runs of the
committed benches, not yet on a model bench of the present tree at slow.

The model bench of the present tree at slow (`signoff sim signoff/giquart.toml model --corner slow`,
build/co/model_slow1, 2026-12-20: the new short block decks, the firmware's bring-up first, the estimates at
its centred offsets -1 / +1): margin_ui 0.2985 UI, margin_ui_spec 0.1752, log10_ber below 1e-30: the stretch
row missed by 0.0015 UI on its own block runs. The same estimate on the old and the new block runs, the
specification's loop at offset 0, gave 0.1334 and 0.1336 UI (build/co/cmp): the decks do not move it; the
0.004 UI between 0.302 and 0.2985 is the firmware's sweep on the new parameters (its clean run and so its
centre; lock_time 18.75 us at -1000 ppm there against 17.81). Best figure so far 0.302 (hand run above);
the row stays printed as missed where its run misses it.

With the firmware's even-run middle rounded towards 0, the loop's own centre, where both sides have an
edge (failure note "Firmware: an even clean run's middle rounded away from the loop's own centre"; the
second-order tracking mode that ships has no lag at +-1000 ppm): the model bench at slow on the code of
c7f252a (build/co/m_slow; the model, the firmware on the RTL) centred both ppm runs on 0 and gave
margin_ui 0.3242 UI, against 0.2677 at the offsets 0 / -1 of the run before: the stretch row met at slow on
the model, by 0.024 UI. At tt (build/co/m_tt) it is 0.2972 as before (centres 0 / 0), not judged there.
