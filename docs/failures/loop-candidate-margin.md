# The second-order candidate after lock: margin_ui 0.2999 against 0.3

**Seen.** model.loop.SecondOrderLoop (docs/loop.md), the model's margin_ui at the slow corner (the slow params
of the clean-clone CI run of e1d6441, QR, 4,000 words after 320 at +1000 and -1000 ppm, seed 1, data offset 0,
build/co/cand300_a/out.jsonl): 0.3096 UI at +1000 ppm, **0.2999 UI** at -1000 ppm (its right side; left 0.3056),
so 0.2999 against the aim of 0.3 for the loop after lock (today's tracking mode: 0.3274 at the firmware's
offsets -1 / +1). Offsets -1 / +1 give 0.2354; a code is 0.0625 UI, so no whole-code offset centres it better.
The code dithers 3.78 / 3.84 codes peak to peak against the tracking mode's 2.93 / 2.94.

**Cause.** The frequency path's code steps come between the phase path's (the hold-off does not see them) and F
wanders by 4/1024 codes a word with each phase step; both add to the phase path's dither of about three codes.

**Attempts** (the same runs; the jitter points are the specification's figures at 1 MHz, 2.18 UI pp, and
5 MHz, 0.44 UI pp, log10 BER, pass at -12; build/co/scratch/ev.py's printed lines in
build/co/scratch/attempts.txt; attempt 1 also build/co/cand300_a):
1. KI 4, F_MAX 300 (the candidate): margin 0.2999; 1 MHz tolerance 2.18, 5 MHz 0.44 (both pass).
2. KI 6: margin 0.3008 (0.3008 / 0.3024); 1 MHz -2.61, 5 MHz -3.51 (both fail).
3. KI 8: margin 0.2847; 1 MHz -20.3, 5 MHz -3.51 (fails).
4. KI 2 and 3: margin 0.1798 and 0.2048 (the offset learnt too slowly, the release engaged at +-1000 ppm in
   some 250 words of each run); KI 2 fails 1 MHz (-3.53).
5. F_MAX 320 with KI 4: margin 0.2999, 1 MHz tolerance 2.06 (fails the 2.18 figure).
6. A hold-off of 3 words: with KI 6 margin 0.3015 (dither 3.34 / 3.38 codes) at F_MAX 280, 300 and 340, but 1 MHz
   -2.6 to -4.0 each time and 5 MHz -2.8 and -3.5 at 280 and 300; with KI 4 or 5 the release engaged at
   +-1000 ppm (margin 0.19 to 0.24).
7. Frequency steps held back while the hold-off blocks their direction: the runs grew and the release engaged
   (margin 0.17 to 0.19, 10 MHz -3.2).

**Best figure:** 0.2999 UI with every jitter point met (attempt 1). Not eased; the candidate is not the loop
that ships (the RTL does not follow it).

**Fixed since**: the loop as built steps its phase path on two accumulated decisions instead of every one
(dither 3.1 to 3.4 codes), with a release after 12 decisions for 120 words and F_KI 6: margin_ui 0.3242 at
offset 0 on the row's run (slow params of the clean-clone CI run of 5db4ced, seed 1, 4,000 words;
build/co20/g13.jsonl), every jitter point of the aim passed (docs/loop.md).
