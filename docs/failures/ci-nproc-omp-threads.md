# Every bench counted one core: nproc obeys signoff's OMP_NUM_THREADS=1

**Seen.** In the clean-clone CI run of 33782ca (2026-12-21, 8 cores) the model benches printed
`model_cores = 1` and ran their block runs one at a time, and the flow printed "ORFS ... with 1 cores": at
19.7 minutes the flow, on one thread since 4.1 minutes, was still routing, with the machine at a load of 1.
The run was ended by hand (its spec check not finished).

**Cause.** signoff starts every bench with OMP_NUM_THREADS=1 (and OPENBLAS_NUM_THREADS=1), for the numeric
libraries' threads; GNU nproc honours OMP_NUM_THREADS before the affinity, so `exec nproc` in bench/model.tcl
and bench/flow/flow.tcl gave 1 although the process's affinity was all 8 cores (/proc/PID/status,
Cpus_allowed_list 0-7). Under `taskset -c 0,1` by hand, without signoff, nproc had given 2, as meant.

**Fix.** Both benches count the affinity with `env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc`, and so does
.ci/run for its share of cores (commit b10d4ef); flow/flow.mk's default NUM_CORES likewise. The next run
(5df1b7e) printed `model_cores = 8` and ran the flow on 8 threads.
