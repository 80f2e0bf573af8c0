# samp-retime-bench: the retiming bench's first forms (bench failures, not the circuit)

- Seen: (1) the first retiming deck (the whole giquart_afe with its four rotators, 14 ns a transient for each
  offset, every offset from 0 outward) was budgeted at 300 minutes a corner and had not been run. (2) Its
  replacement's first run (bench retime, tt) logged "measure xq when(WHEN): out of interval" for D2's hold
  window at offset 0, and signoff voided the run for the failed measure, though the search itself had ended.
- Cause: (1) the rotators, their eight phases and the CML bias make each transient several times longer than
  the sampling and retiming level the offset acts on; the offset only moves the data samplers' edges
  against every other clock. (2) The transient ended at 6.5 ns, before D2's decision of cycle 2 (about
  6.7 ns), which the hold window at offset 0 measures.
- Fix: (1) the bench keeps giquart_afe's sampling and retiming level as transistors (rx_inbuf and bias, all
  eight samplers, the clk_bufs, both ranks, the previous word, the divide-by-2 and the output flops that
  rank B feeds) and stands each rotator output in by four cmos_inv (cml2cmos's output inverter's size)
  driven by the bench's pulses, the data rotators' pulses later by offset x 31.25 ps; the rotators' INL is
  compared with the margins printed instead. (2) The trials run to 7.2 ns. Run since: bench retime, slow
  and fast (build/samp/retime_slow, build/samp/retime_fast).
