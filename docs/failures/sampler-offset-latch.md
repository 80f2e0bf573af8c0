# sampler: offset set by the cross-coupled NMOS, and larger than the area estimate

- Seen: with XM3/XM4 (cross-coupled NMOS) at 3/0.15, four mismatch samples at tt (tb_sa_sampler, --samples 4)
  gave trip points of -11.5, +10.5, -5.5 and +18.5 mV, where the input pair 8/0.3 alone had been estimated at
  3.7 mV (1 sigma).
- Cause: (1) a 10 mV source in series with one gate, in a scratch copy of the cell, moved the trip point by
  10 mV for XM1, 5.5 mV for XM3 (the same at 6/0.15 and 8/0.15; 8.5 mV at 4/0.3), 0.5 mV or less for XM5 and
  below the 1 mV step for the precharge devices and inverters: the NMOS latch pair carries the pair's current
  from the start of evaluation, so its Vt counts at 0.55. (2) The kit's mismatch is larger than the
  3.36 mV.um coefficient suggests: two diode-connected nfet_01v8 8/0.3 at 50 uA over 8 seeds differ by
  5.6 mV rms, not 3.7 mV.
- Fix (partial): XM3/XM4 8/0.15 (20 mV at tt 14 ps slower). The same four samples are now -9.5, +7.5, -3.5,
  +14 mV (about 9 mV rms). Halving it needs about four times the area in both XM1/2 and XM3/4, which gives
  about four times the input capacitance and is slower. Open: a decision for the system (eye margin against
  rx_inbuf load), or offset trim (not in this specification).
