# Logic bench: two checks missed on the current design's parameters, each bound's derivation redone

Seen: bench `logic` (`signoff sim signoff/giquart.toml logic --corner tt`, run folder build/co/logic_p1 of a work
tree, 2026-12-22) on tests/cases/model_params_tt.json regenerated from the tt model bench of the clean-clone CI
run of d3cb5f4 (the rotator and the sampler extracted) gave failures = 2:
- lock_start_codes/centred_c16: the largest |E0| of the 64 words after lock 2.99 codes, that of the steady
  words (192 to 447) 2.99 too;
- offset_against_slew/offset_ramp_arrives: the ramp from OFFSET_MIN (-24) back to 0 in 27 words against
  |OFFSET_MIN| + 2 = 26 (the way down 43 words against 50).

Cause, from a replay of both cases with each word's codes and E0 error dumped (a scratch cocotb module beside
the bench's cases, build/co/dbg of the same work tree; not committed):
- centred_c16: both windows reach code 20, E0's extreme, whose error at 0 ppm is one number; the model gave it
  as 2.988748938119077 codes in the first 64 words and 2.988748938112142 in the steady words, 7e-12 codes apart,
  the floating-point rounding of the lane model's frame (values at one code spread over about 1e-10 codes in
  this run). The check compared two floats for equality in effect. Not a miss of the loop: the lock was called
  with the loop in its steady dither (codes 15 to 20 in both windows).
- offset_ramp_arrives: the RTL's rule (rtl/rot_ctrl.sv) is that the offset's ramp step waits on a word where the
  code steps the offset's way. The bound of the way back assumed the loop never steps up at +3500 ppm; while the
  offset sits at -24 the data samplers are off the eye and the loop takes no decision (E0 drifts through the
  UI), and as they come back it takes the crossings again, here with one step up, on the very word the offset
  waited (offset -1 held for a word). Each ramp took exactly |OFFSET_MIN| + 2 + n words, n the code's steps the
  offset's way during it (way back n = 1: 27; way down n = 17: 43). On the older rotator the loop happened to
  take the crossings again stepping down. Not a slower loop.

Fix (bench/logic/test_logic.py, test_loads.py; the derivations in their comments):
- centred_*: largest |E0| of the 64 words at most the steady words' + 1e-6 codes (0.03 fs: some 10,000 times the
  rounding seen, a millionth of the codes by which a lock called while slewing is off).
- offset_ramp_arrives: each ramp within |OFFSET_MIN| + 2 + n words (n counted from the ramp's first step to its
  arrival) and within 2 |OFFSET_MIN| + 2. The way back is bound as before where the loop does not step against
  its slew, and the way down is now bound tighter (43 against 50).
