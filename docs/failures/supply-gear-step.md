# supply decks: gear at 10 ps moved the delays and spread the gain

- Seen: the supply gain deck (bench/model/supply_gain.sp, hand runs at tt in build/h2/run, 2026-12-20) with
  the row deck's gear integration and a 10 ps maximum step (for 5 ps): code delays +0.7 ps and the eight
  codes' gains spread over 3 % (0.376 to 0.388 ps/mV), where gear at 5 ps gave a 1.5 % spread (0.383 to
  0.389) and the row deck's baseline at tt (build/base/model_tt, gear 5 ps) 0.388 to 0.389 at those codes.
- Cause: gear's numerical damping of the CML and converter edges depends on the step; at 10 ps it is no
  longer negligible against the 0.2 ps a mV that the gain resolves.
- Fix: the trapezoidal rule (ngspice's default) at 10 ps with KLU: within 0.5 ps of the delays and 0.3 % of
  the gains of gear at 5 ps, at 60 % of its cost, on the model deck; the row deck bench/rows/supply.sp takes
  the same (its header gives its own comparison).
