# CI at 35 minutes with the data-rate modes, and the converter fault's jitter run

**Seen.** The clean-clone CI run of 45efc81 (2026-12-20, nothing else on the machine) took 2,113 s: spec
21 of 21 in 1,728 s, faults 2 of 3 in 353 s. Minutes from CI's start: the lanes 0.5 to 22.0 / 22.5 / 24.0,
the model benches 8.8 to 17.3 / 18.0 / 19.2 (model_bench_s 513 / 544 / 585 against 379 / 386 / 409 in the
CI run of 8d38598), the logic bench 10.8 to 18.4, the flow 17.3 to 29.3 (11.6 flow minutes), then the
faults. The flow, the last bench to start, waited for a slot until the first model bench ended. And the
converter fault (c2c_ck_pullup_length) was not caught: at slow its model bench failed instead of printing
tracking_ber, because the jitter tolerance's short run (bench/model/jtol.py --short) found the estimate
above 1e-12 at every amplitude on the broken clock and exited 1, which the bench took for a failed run.

**Cause.** Each corner's block runs were made twice, by the lane's first step and by the model bench, with
the same inputs: some 750 CPU s a corner twice, while the lanes, the row benches and the model benches
shared the machine; the model benches, longer, held their slots until 17 minutes. The jitter run treated a
result (no amplitude passes) as an error.

**Tried.** The block runs made once a corner: whichever of the two benches gets there first keeps its
params.json in build/model_cache/KEY, KEY the SHA-256 of every input, and the other takes it (bench/model.tcl;
README, "The model bench's block runs"). On two model bench runs at tt one after the other (build/co/cacheB,
build/co/cacheC) the second took them from the first: params.json equal byte for byte, every row's figure
equal, model_bench_s 29.4 against 138.9. The clean-clone CI run of b5be0f1 with it took 1,671 s, green, the flow
starting at 9.2 minutes. It was taken out again: the model bench's figures then came from block runs made
in the lane bench's folder, and every bench's figures must come from its own simulations at its corner.
Without it the clean-clone CI run of b11c737 took 2,023 s (33.7 minutes), green: over the 30 minutes
aimed at, left as a miss. What would take CI back under 30 minutes without sharing runs (fewer block runs
in the model bench, a shorter flow) was not tried.

**Fix (kept).** The jitter run prints no figure and exits 2 where no amplitude
passes, and the bench prints that as it is (on the converter fault's slow parameters of that run:
"none ... down to 0.001 UI pp", exit 2).
