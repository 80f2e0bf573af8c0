# tspc-meas-sign: setup and hold came out with the wrong sign (bench failure, not the circuit)

- Seen: the first tb_tspc_dff printed setup_r_ps = 10, setup_f_ps = -80, while the per-point captures showed a
  rising D captured up to 10 ps after the clock and a falling D only from 80 ps before it.
- Cause: ngspice drops a unary minus right after the `?` of a ternary in a `.meas ... param=` expression:
  `param='k > 0 ? -(5 + 2) : 999'` gives 7; `param='-(5 + 2)'` alone gives -7 (checked by hand on ngspice).
- Fix: written as `(0 - (...))`. Also the first cut printed times in seconds under names ending in _ps:
  raw measures now have their own names and the _ps figures are params scaled by 1e12.
