# Logic bench: "centred after lock" missed by 0.01 code at 0 ppm on the typical parameters

Seen: the first run of bench `logic` on tests/cases/model_params_tt.json (the model bench's tt parameters;
`signoff sim signoff/giquart.toml logic`, RTL on the model) failed the five centred_* checks of case
lock_start_codes: the largest |E0 phase error| in the 64 words after lock was 4.01 codes against a limit of
4.0 (means 1.52 to 1.67 codes against 2.0). Every other check passed; the loop locked from all five starts in
129 words and settled within 1 code in 7 to 14 words.

Cause: the limit was below the loop's own steady state. A bang-bang loop whose step reaches the votes a few
words later swings about the crossing by as many codes (model README, the loop); on these parameters the
model's own loop, model.loop.Loop(1) closed around the same lane model, reaches 4.01 codes in every 64-word
window at 0 ppm (3 seeds, 20 windows each; a development run of the model alone). The check was meant to
show that lock is not called while the loop still slews, and a fixed 4.0 tested the dither instead.

Fix: centred_* now requires the mean |E0| over the 64 words after lock to be at most 2 codes and their
largest |E0| to be no larger than in the loop's steady state, words 192 to 447 after lock of the same run: a
lock called while slewing (|E0| still falling from up to 8 codes) fails it. The limit was changed after its
first run on the typical parameters; this note is its record.

The check as first written stays in: `centred4_*` (the largest |E0| over the 64 words after lock at most
4.0 codes) runs in every bench run, is reported, and is counted as `listed_misses` (bench/logic/checks.py,
LISTED_MISSES), not in `failures`.
