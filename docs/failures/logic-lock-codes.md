# Lock codes script: the cocotb runner under pytest

Seen: bench/logic/lock_codes.py ran from the command line (code 57 on the typical corner's model params,
lock in 129 words), but the same command started by its test (tests/test_logic_lock_codes.py, through
subprocess) stopped with `NotImplementedError: Relative result_xml paths aren't supported when using pytest`,
a traceback and no code file, for the known-answer run and for the lock time-out run alike.

Cause: cocotb's runner (cocotb_tools.runner, cocotb 2.1) sees pytest's environment variables, inherited by the
child process, and then refuses a relative `results_xml`. The script passed `"lock_results.xml"`.

Fix: the results file is given as an absolute path in the run folder (`DIR/lock_results.xml`), and any other
exception from the build or the run is caught and reported as "the build or simulation failed: ..." with exit
code 1, so that a failure of this kind is a clear message rather than a traceback. Both tests pass since.
