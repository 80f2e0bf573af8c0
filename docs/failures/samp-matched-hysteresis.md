# samp-matched-hysteresis: the matched sampler's trip point follows its neighbours' decisions

- Seen: bench sampler, slow, 16 mismatch samples, schematic (2026-12-21, build/co/sC_slow): with the matched
  sizes (8/0.3 input pair, 8/0.15 XM3/4, 10/0.15 tail) hyst_mv runs from -8.53 to +3.15 mV (three samples
  beyond -2.5 mV), where the former cell (3/0.15 pair) gave -0.36 to +0.25 mV (build/co/new_slow16b). An
  earlier attempt with 8/0.3 and 6/0.15 XM3/4 gave -0.62 to +2.18 mV (its files are lost). Attempts:
  (1) 5/0.3 pair, 8/0.15 XM3/4: -1.55 to +0.08 mV on the first 4 samples (build/co/sB_slow, stopped for its
  resolve time); (2) 8/0.3 pair: the figures above; (3) the same sampler with rx_inbuf at the first cut's
  current (twice the tail current, half the load resistance, a scratch copy of sample 10's deck,
  build/co/scr/h10): sample 10's hyst_mv -3.79 mV against -8.53 mV (trip_up -2.35 to +2.28 mV, trip_dn
  6.18 to 6.07 mV); (4) the drawn cell as it stands (extracted, the sizes re-chosen on the extraction,
  3/0.15 XM5/6, build/co/sFx_slow): -2.56 to +0.06 mV, nine of the 16 samples within +-1 mV.
  The present drawing (INP/INN bars between shields, build/co/sGx_slow): -2.58 to +1.51 mV, six within +-1 mV.
- Cause: not the cell's own memory (the two-inverter isolation keeps its nodes the same before every edge);
  the other samplers on the shared input nets (failure note samp-neighbour-history). The 8/0.3 pair's
  larger gate and overlap charge makes each sampler's decision-dependent kick on the inputs larger, and
  rx_inbuf's output resistance turns it into a voltage at the other samplers' instants (the one clocked
  1000 ps earlier starts its precharge exactly at the DUT's edge). A neighbour whose own trip point lies
  near the DUT's flips with the test value, so the DUT's trip point depends on where the search comes from.
  Halving rx_inbuf's output resistance halved it on sample 10.
- Fix: none within the sampler that keeps the offset: a smaller pair brings the offset back (5/0.3 was
  slower than the 360 ps aim and still at -1.55 mV). The front end's output resistance is rx_inbuf's
  (another block). The model carries hyst_mv / 2 as a data-dependent input error of each sampler.
- Attempt (5), 2026-12-21: rx_inbuf at three times its current and a third of its load resistance (222 ohm,
  pair m=8; the drawn sampler unchanged, extracted; build/co/sp3_slow16): hyst_mv -1.36 to +0.49 mV, 11 of
  16 within +-1 mV (samples 4, 5, 7, 15, 16 at -1.36, -1.21, -1.07, -1.02, -1.19 mV); a third of R took the
  worst only from -2.58 to -1.36 mV: the neighbour's kick that lands at the DUT's own edge is divided by the
  nets' capacitance first, which the output resistance does not reduce. Still open: a smaller kick from the
  sampler itself, or more capacitance or lower impedance on the shared nets at the kick's frequency.
