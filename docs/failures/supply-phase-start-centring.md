# supply decks: the bench phases' 1 ns hold charged the converter's coupling capacitors

- Seen: both supply decks (bench/rows/supply.sp, bench/model/supply_gain.sp) needed 20 ns of their first code
  before its delay settled: at slow (extracted rotator) the delay of code 4 rose by 35 ps over that time and
  the slope between the two slices by 3 % (0.506 to 0.521 ps/mV on the row's code 0, build/co/base_slow),
  although the operating point holds the phase nets at their mid level (.ic) so that the converter's gates
  start at their running average. A hand run saving the converter's nodes (build/co/probe_slow) showed both
  gates' period averages 17 mV off the replica's threshold, opposite ways, at 2 ns, decaying with the
  coupling's time constant (about 4.6 ns at slow); the interpolator's outputs and the bias nodes were at
  their running values from the start.
- Cause: bench/parts/phases.sp starts its edges at t0 = 1 ns. Until then the phases sit at their static
  levels (PH0..PH3 low, PH4..PH7 high), so the selected pair holds the interpolator's outputs about 175 mV
  off balance for a nanosecond, and the 30 kohm bias resistors move the coupling capacitors' charge by that
  much of a time constant before the clock starts.
- Fix: the decks give the phases t0 = tph, where the first code's output would cross (the gates then start
  within 1 mV: 0.7 mV for code 4 at tph = 0.3 ns, -6.8 mV at 0, +4.9 mV at 0.5 ns; build/co/probe0_slow,
  probe0.3_slow, probe0.5_slow); 0.45 ns for the row's code 0, 0.33 ns for the model deck's code 4 (the best
  start moves with the code's delay through the selectors and the interpolator, about 31 ps a code, and a
  little with the corner). Both decks' first codes then settle in under 10 ns.
- Also seen on the way: a hand variant of the model deck with ncodes = 2 left every control pin flat: with
  one change, `let tchg = tstartc + tdwellc*vector(nchg)` is a scalar, `tchg[i]` fails ("indexing a
  scalar"), the PWL stays at its placeholder and ngspice still exits 0. The decks keep seven or fifteen
  changes; bench/measure/supply.py rejects a run whose codes are not the deck's.
