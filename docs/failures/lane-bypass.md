# lane: device bypass lost the rotator's clocks

- Seen: the lane at tt with `.options bypass=1` added to KLU, gear order 2, 2 ps / 10 ps on the vector-fitted
  channel (bench lane, 308 bits, code file, `signoff sim ... lane --corner tt`, run folder
  build/lane/fastA_tt, 2026-12-19) ran in 370 s CPU (1.20 CPU s a bit) but lane_report received 40 bits:
  E0's sampler clock v(xafe.cke0) had 10 rising edges in 156 ns instead of about 78, CLK250 six. A 64-bit
  probe with the same options (build/lane/probe_fit14_bypass) had kept its clocks, with 13 % less load time
  an iteration and its sampler-input crossings within 0.34 ps of the run without bypass.
- Cause: bypass skips a device's evaluation while its terminal voltages move less than the tolerances
  since its last evaluation; on the rotator's CML-to-CMOS stages and the TSPC dividers, whose nodes
  move slowly until they switch, that froze the stages. Which run it hits depends on the step history
  (here on tstop alone).
- Fix: no bypass in any of the lane's settings. The failure showed as a lane failure ("40 bits received,
  need at least 254"), never as a figure.
