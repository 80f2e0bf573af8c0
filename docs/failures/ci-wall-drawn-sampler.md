# CI past its 30 minutes on 8 cores with the drawn sampler: 48.6, 53.1 and 42.0 minutes

- Seen: the clean-clone CI run of 8ef0b1b (the matched sampler drawn and extracted in all eight positions, the
  boundary bench, the sampler noise deck's central differences) took 2,913 s on 8 cores, against 1,743 s for that
  of bf05f69 before them; its CPU was not recorded (tools/cpu_monitor.py wrote nothing). The run of d3cb5f4 took
  3,184 s and 22,025 CPU s (367 CPU minutes), every figure the same.
- Cause: CPU. The spec check keeps the machine busy to its end (docs/lane-cost.md, "CI with the drawn sampler,
  bench by bench"): the sampler decks (each of eight extracted samplers on the shared inputs), the lanes' decks
  (2.19 to 2.78 CPU s a bit, 1.6 to 1.9 before the extracted samplers), the rotator rows with ROT2's real loads
  and the new boundary bench cost more, and the corners' block runs (the rotator table, the front end, the
  sampler noise deck, eight sampler trip runs) are made three times a corner: by the lane's first step, the model
  bench and the converter fault's model bench. The lane at fast is the last bench of the spec check: its block
  runs go one at a time on the busy machine (1,488 s), then its deck (839 s).
- Tried: (1) the sampler row's deck without its aperture searches, which no row or document read and which the
  model deck makes at every corner (bench/rows/sampler.sp: 13 to 18 transients a sample at slow against about
  21, every figure of the 16 samples of both configurations the same): 2,569 CPU s for the two sampler rows in
  the run of d3cb5f4; the CI took 3,184 s there (2,913 in that of 8ef0b1b: the same lane decks took 2.19 / 2.04
  / 2.78 CPU s a bit against 2.21 / 2.09 / 2.53, the flow 3,230 CPU s against 2,012 to 2,261 in earlier runs of
  the same RTL: each bench took more CPU than in the earlier runs, the cause not traced). One attempt so far.
- Left: the aim needs about half the CPU. What would give that was not done: making a corner's block runs once
  for the lane and the model bench (taken out before: docs/failures/ci-modes-wall-time.md, every bench's figures
  from its own simulations), a cheaper converter fault (its three model benches, 3,184 CPU s and most of the
  faults check's 756 s: no shorter bench's row catches it; with the fault planted in a copy, hand runs of
  2026-12-22, the supply row gave 0.756 ps/mV at slow (at most 0.8), the rotator row 2.170 degrees at slow and the
  boundary bench 5.20 ps at tt, all met, though the rotator row printed CK 149.6 ps off CKB + 180 degrees against
  9.4 clean, a figure with no row), fewer or shorter sampler trip runs (the model's offsets and apertures, eight a corner),
  a lane deck at less CPU a bit. On 2 cores the run was not measured; by estimate (the commit e1d6441 took 0.83
  times its 8-core CPU under `taskset -c 0,1`) some 18,000 CPU s, about 150 minutes on two cores: past the 90
  aimed at and the 120 that such a machine allows.

- Tried: (2) the converter fault (c2c_ck_pullup_length) aimed at a row that its own symptom sets: the project's
  row ck_ckb_skew on the rotator row (CKB within one code, 31.25 ps, of CK + half a period at slow; 9.38 ps
  clean, 149.556 ps with the fault planted), so the faults check plants it in one rotator row at slow instead
  of three model benches. The clean-clone CI run of e241179 (the same machine, 8 cores, nothing else running;
  with it the logic's data output, the firmware's exit state, the regenerated test case and the front end's
  model deck at 5 ps) was green in 2,521 s (42.0 minutes) and 17,322 CPU s (/proc/stat, from CI's start to some
  5 minutes after its end): the faults check 328 s against 756, the converter fault 317 CPU s against 3,184;
  the spec check 2,134 s against 2,359 (the flow 3,325 CPU s against 3,230, the lanes 1,557 / 1,570 / 1,939
  against 1,606 / 1,606 / 2,057, the model benches 1,080 / 1,113 / 1,272 against 1,241 / 1,336 / 1,580: the
  same benches about a tenth cheaper, the cause not traced). Still past the 30 minutes: the spec check alone is
  35.6 minutes, CPU-bound to the end of the lane at fast (2,096 s: its block runs one at a time, 1,336 s, then
  its deck, 745 s).
- Left: the 30 minutes need about 70 % of this CPU, the 150 CPU minutes about 52 %. Two attempts on this
  design; the third is open. What is left to try: fewer or shorter sampler trip runs (eight a corner in each of
  the lane's first step and the model bench, some 60 CPU s each alone), the sampler rows' 16 samples twice (the
  locked rows of two configurations), the flow's second detailed route after its post-route antenna repair
  (some 690 CPU s of its 3,325 in this run, 990 in that of d3cb5f4), a lane deck at less CPU a bit.
- On a faster host (2026-12-22): the clean-clone CI runs of 3cb710b, the same benches, took 1,107 s on 8 cores
  and 3,886 s (64.8 minutes, 7,377 CPU s) on 2 cores under `taskset -c 0,1`, within the aims; the lanes' decks
  ran at 1.05 to 1.19 CPU s a bit against 2.15 to 2.48. That is the host, not a fix: the design's CPU is as above,
  and on a host like e241179's the aims are missed as before (docs/lane-cost.md, "CI on a faster host").
