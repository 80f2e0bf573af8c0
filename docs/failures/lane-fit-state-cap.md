# lane: the vector-fitted channel doubled the lane's time points

- Seen: the lane deck on the first vector fit of the channel (bench/parts/channel_fit.sp with 1 pF state
  nodes; KLU, gear order 2, 2 ps / 10 ps; 64 bits at tt, hand probe in build/lane/probe_klu_fit, 2026-12-19)
  took 8104 time points (1049 rejected) and 199 s CPU, against 4578 points and 146 s on the RLGC ladder
  (build/lane/probe_klu_ladder). The channel alone behind the bench transmitter (34 ns, a 100 ohm load)
  took 7490 points with 1151 rejected on the fit and 3756 on the ladder.
- Cause: ngspice's truncation-error control bounds each capacitor's charge error by
  max(reltol x charge, chgtol = 1e-14 C). A 1 pF state swinging like its wave (about 0.5 V) holds 0.5 pC,
  so each state was held to about 10 mV, far tighter than the circuit's own femtofarad nodes (whose
  charge is below chgtol). Not the T lines: with rel = 10 their slope breakpoints never fire (the test is
  |d1 - d2| >= rel x max(|d1|, |d2|)), and the fit without them (delay left out) still took 6978 points.
  The fit's poles were not the cause either (a fit with its fastest pole at 32 GHz instead of 1.7 THz took
  as many).
- Fix: the state capacitance is 10 fF (bench/channel_fit.py --cstate, default 1e-14; conductances and
  controlled sources scale with it, the S-matrix does not change). Channel alone: 3634 points, 28 rejected;
  its output within 18 mV of the ladder run at a 0.5 ps step (the ladder at 10 ps is within 55 mV). The lane
  deck at 64 bits: 4397 points, transient analysis 98 s against 130 s on the ladder
  (build/lane/probe_fit14_ms10). tests/test_channel_fit.py holds the file against the ladder (.ac, and the
  pulse at 1 ps and 10 ps maximum step against the FFT of the ladder's SDD21).
- Also seen: with rel = 1 (the T line's default) the channel-only run stopped at 0.37 ns and ngspice still
  exited 0; the lane's driver reads the log and the raw file for that reason.
