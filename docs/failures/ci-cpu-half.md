# CI's CPU not halved: 182 CPU minutes against the 150 aimed at, after three attempts

**Seen.** The review's clean-clone CI run of 65eabeb took 296 CPU minutes (2,812 s) on 8 cores. After the
benches' decks were cut (docs/lane-cost.md, the sections of 2026-12-21: the model's block runs about 300 CPU s
a corner, the rotator row 195, the supply row 77, the lane's deck 1.4 to 1.6 CPU s a bit alone, the flow and
the logic bench a third less), the clean-clone CI runs gave 196 CPU minutes in 29.95 minutes (5df1b7e) and
182 CPU minutes in 30.9 minutes (e1d6441).

**Cause.** What is left: the flow (2,261 CPU s of 10,937, detailed routing 1,697 of it on 8 threads), the three
lanes (2,792), the six model benches (3,367: three, and three for the converter fault, each making its own
block runs), the two sampler rows (1,064). And on this machine a process's CPU time grows with the number of
processes running at once: the lane's deck, 1.38 CPU s a bit in the side-by-side runs at a load of 2.5 to 13,
took 1.69 to 2.04 in CI; the model's block runs on four slots cost a fifth more than on one. Fewer slots (the
block runs on a quarter of the cores) saved CPU there but lengthened the faults check past the 30 minutes.

**Tried.** (1) The process counts from the cores: 196 CPU min, 29.95 min. (2) The block runs on a quarter of
the cores, the processes after params.json on half, OpenMP's waiting threads passive in the flow (global
placement 650 to 33 CPU s): 182 CPU min, 30.9 min. (3) The flow on 3 threads by hand (NUM_CORES=3 on cores 5 to 7 beside
the 2-core CI run, build/co/flow_t3 of the project's main tree): 1,716 CPU s in 12.4 minutes (detailed routing
1,292 CPU s, 8.3 minutes), every figure the same (0 violations, setup +0.0878 / +2.7285, hold +0.0746 / +0.0661
ns, 6,676 cells, 8.9162 mW), against 2,261 CPU s in 14.0 flow minutes on 8 threads in CI. (4) A cache of single
ngspice block runs keyed by their inputs, so that the lane's first step and the model bench would make a corner's
block runs once: written and tried by hand (two model benches at tt, the second reusing all 16 runs, the same
figures), then taken out before CI: benches share no results. (5) The third attempt in CI (f2a9349): the flow on
3 threads, the sampler decks saving only the vectors they read (7 to 20 % less CPU alone, the same figures), the
model bench's block runs onto idle cores (up to four while the machine has an idle core) at nice 10: 183 CPU
minutes (10,965 CPU s) in 28.45 minutes, every row's figure equal to e1d6441's. The flow saved 249 CPU s, the
lanes' decks 7 % a bit, the converter fault's model benches spent 370 CPU s more on their extra slots, the
sampler rows 62 more beside the rest.

**Left.** Missed after three attempts; the best figure 182 CPU minutes (e1d6441; 183 in f2a9349). The wall time
on 8 cores is met (28.45 minutes; 28.4 in 5db4ced), but the same benches took 32.8 minutes and 213 CPU minutes in the clean-clone CI run of 3b971e0, each about a fifth dearer on a slower host (123 s of steal time against 28), so the 30 minutes hold with no margin. On this machine the two aims pull against each other: the 30 minutes need
the cores busy, and a process's CPU time grows with the number running at once (the same 2-core commit took
9,132 CPU s under `taskset -c 0,1`, 10,937 on 8 cores). Not tried: the antenna repair's reruns with the global
routing step's pin access, fewer loop words in the estimates (they move the figures), faster code in the
model's estimates (scipy's logsumexp and the front end's pad sums are 30 of the QR estimate's 66 CPU s at tt).

**On 2 cores.** The same commit under `taskset -c 0,1` was green in 87.9 minutes (9,132 CPU s on the two cores),
within the 90 aimed at. Its last 21 minutes were the converter fault's three model benches one after another,
each on a quarter of the cores (one block-run slot, one process after params.json), one core mostly idle:
the quarter suits the spec check, where many benches run at once, not the faults check.
