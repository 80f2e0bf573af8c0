# FR: a word's own count cannot track +-1000 ppm

**Seen.** With the quarter rate's step rule applied to each word's own votes, the full-rate mode (500 Mb/s,
four data/edge pairs a word) did not follow a frequency offset. Model run by hand (2026-12-20,
tests/cases/model_params_tt.json through model.params.for_mode('fr'), model.track, 600 words after 200 of
settling, seed 1): at +1000 ppm the code drifted -0.019 codes a word against the -0.256 that the offset needs
(17 steps up, 31 down); at -1000 ppm +0.014 against +0.256. At +200 ppm (-0.051 needed) it followed (-0.052).

**Cause.** A step needs early to lead late, or late early, by more than three. With four pairs a word that
happens only when all four data bits change and all four vote alike: about one PRBS7 word in sixteen. So the
loop slews at most about a sixteenth of a code a word (some 244 ppm), and +-1000 ppm needs 0.256 codes a
word. QR (16 pairs) and HR (8 pairs) reach a lead of four on most words that hold a transition.

**Fix.** In FR the count carries over words, as the paper's loop filter "accumulates the incoming early and
late bits" (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk
CMOS", section III.B): the lead of the words since the last decision adds up, and a decision (a lead beyond
three) clears it (model/modes.py, model/loop.py). The same run then drifted -0.256 at +1000 ppm and +0.257 at
-1000 ppm, the code's dither 4.7 and 5.5 codes peak to peak (a tenth of a UI at 500 Mb/s). QR and HR keep each
word's own count.

**Replaced since**: FR and HR now take each word's majority as its decision (model.loop.THRESHOLDS, the
paper's "single early or late signal after majority voting"), and the loops accumulate decisions, not votes
(docs/loop.md). The specification's loop in FR then slews up to about 3,691 ppm on PRBS7 (model.jtol.slew_ppm).
