# CI and its faults check

How giquart's CI runs, what it needs, and the deliberate test bugs that signoff's faults check plants. The
figures of CI's latest clean-clone run are in [the README](../README.md), "Results", and in [the
datasheet](datasheet.md); earlier runs in [the CI history](ci-history.md); CI's cost bench by bench, on 8
cores and on 2, in [lane cost](lane-cost.md).

## What `bash .ci/run` does

From a clean clone: installs what is used (`make venv` makes `.venv` from `requirements.txt`: NumPy, SciPy,
scikit-rf, Matplotlib, pytest, cocotb; every package named by the specification was served, so nothing
stands in for one), builds (`make build`: the venv, the RTL check, the layouts), then starts `signoff run`
on each configuration at once, side by side with `make test`: signoff/giquart.toml on every core the process
may use, signoff/rotator.toml and signoff/sampler.toml on a quarter of them each, at least one (`signoff run
-j`). Each has its own log in build/ci/, printed when it ends; a failed test ends CI and the signoff runs
with it. Last it prints the pending list and CI's wall time.

CI is green when no signoff run fails; a green run whose last line is SIGNOFF OPEN is not signed off. Only
SIGNOFF PASS is, and what is open is listed in signoff/pending.

- CI needs the shared lock folder `../shared/lock` beside the clone for signoff's lock check, and fails at
  once without it; it also needs ngspice, signoff, Icarus (iverilog, vvp), Yosys, Magic, netgen, g++ and
  OpenROAD on the PATH, `$PDK_ROOT` naming the kit and `$FLOW_HOME` the stock OpenROAD flow.
- Before the signoff runs it unsets every `GIQUART_` variable (the benches' knobs: GIQUART_SIM,
  GIQUART_BITS, GIQUART_CODES, GIQUART_MODE, GIQUART_PARAMS, GIQUART_MODEL_PARAMS_ONLY and any other),
  printing each name it unsets, so that no knob reaches a sign-off figure; a bench run by hand with a knob
  set prints it (`# knob NAME = 'VALUE' is set`) in its report and on stderr ([the lane bench](lane.md),
  "Knobs").
- A test that can't run (a missing tool or file) fails; none is skipped.

## The faults check

Signoff's faults check plants each deliberate test bug of `tests/faults/` in a copy of the project and needs
its check to fail there (`[[fault]]` in the configurations). Figures from the clean-clone CI run of d3cb5f4
(2026-12-22), which caught all five.

In signoff/giquart.toml:
- `clkbuf_pullup_length.patch`: clk_buf's output pull-up ten times too long; row supply_sensitivity, 1.591
  ps/mV at slow against 0.534 clean.
- `c2c_ck_pullup_length.patch`: cml2cmos's CK pull-up w=0.42 for w=2, in its schematic and the rotator's
  layout alike, so that they still match; CK late against CKB. Aimed at the project's row ck_ckb_skew on the
  rotator row (at most 31.25 ps at slow): 149.556 ps in `signoff run signoff/giquart.toml --only faults` on
  db122f2 (2026-12-22), against 9.38 clean. In the run of d3cb5f4 it was aimed at the model bench's
  tracking_ber, which caught it too: -1.721 at slow and -3.961 at tt, where the firmware's centring cannot
  take up the skew, at the cost of three model benches (3,184 CPU s).
- `logic_step_threshold.patch`: the loop steps when a count leads by three or more; row logic_bench, 8
  failed checks with the second-order loop.

In signoff/rotator.toml, the layout fault `pi8_tail_width.patch`: one of the interpolator's unit tails drawn
3.8 um wide for 4 um in the layout script; signoff's LVS reports "Xpi/XMT3 is nfet_01v8 W=4 L=0.5 in the
schematic and W=3.8 L=0.5 in the layout".

In signoff/sampler.toml, the layout fault `sa_sampler_pair_finger.patch`: one finger of the input pair drawn
3.8 um wide for 4 um in the layout script, which signoff's LVS reports.
