# CI's CPU not halved: 182 CPU minutes against the 150 aimed at, 30.9 minutes on 8 cores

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
ns, 6,676 cells, 8.9162 mW), against 2,261 CPU s in 14.0 flow minutes on 8 threads in CI: a cap of some 3 or 4
threads would save about 500 CPU s a CI at no cost in wall time there, not yet run in CI. Left as missed, with its figures; not tried: the antenna repair's reruns with the global
routing step's pin access, fewer loop words in the estimates (they move the figures), any result shared
between benches (each bench simulates what it needs).

**On 2 cores.** The same commit under `taskset -c 0,1` was green in 87.9 minutes (9,132 CPU s on the two cores),
within the 90 aimed at. Its last 21 minutes were the converter fault's three model benches one after another,
each on a quarter of the cores (one block-run slot, one process after params.json), one core mostly idle:
the quarter suits the spec check, where many benches run at once, not the faults check.
