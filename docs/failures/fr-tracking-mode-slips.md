# FR: the tracking mode slips at +-1000 ppm on the model

**Seen.** model.track in FR (500 Mb/s) at +1000 ppm, 40,000 words after 600, seed 1, the slow params of the
clean-clone CI run of e1d6441, the tracking mode (holdoff True; build/co/scratch/fr.log): log10 BER -3834,
-3.4, -47.2, -3.4, -3.4, -1331, -3.4 and -3.9 in the eight 5,000-word parts; the data sampler up to 32 FR codes
(half the UI) from the eye's centre; 74 steps up, 10,171 down, 6,972 blocked, engaged in all 40,000 words. The
specification's loop on the same run (build/co/scratch/fr_spec.log): below 1e-30 in every part (uncut about
-39,148), at most 3.9 codes from the centre, 1,173 up and 11,555 down. At -1000 ppm the tracking mode slipped
alike (build/co/scratch/fr_m1000_hold.log: -2130, -3.1, -3.2, -42.0, -3.0, -2.9, -2.7, -976; up to 32 codes);
in HR at +1000 ppm it held (build/co/scratch/hr_hold.log: below 1e-30 in every part, at most 2.5 codes).

**Cause.** The loop's, not the logic bench's edge measure (the run has no harness). In FR the count carries
over words, and a decision blocked by the hold-off clears the carried lead, so after each step the next
words' leads are thrown away; the net rate the offset needs (0.256 codes a word, 0.252 here) stays under the
rate gate's 1,099 ppm, so the gate keeps the mode engaged while it lags, and the phase slips by half a UI.

**Fix.** Not made: the tracking mode and FR's carry are as they were (docs/loop.md, "The data-rate modes").

**Fixed since** (rtl/loop_track.sv, rtl/loop_step.sv, rtl/vote_pipe.sv, model/loop.py; docs/loop.md): every
mode reduces a word to one decision (FR and HR the majority of the word's pairs), so no count is carried over
words any more and nothing can clear it, and the tracking mode became a second-order loop whose frequency path
takes the offset. FR's 40,000-word runs of the loop that ships at +-1000 ppm are the model bench's and the
logic bench's long runs (their READMEs); on a 2,000-word run of each ppm (slow, seed 1, build/co20/g12.jsonl)
the new FR tracking mode's positions spread 113 and 129 ps of FR's 2,000 ps UI, margin_ui 0.457.
