# rotcore: bench measurements that came out void or wrong

**Seen.** (1) Every `.meas` on `v(ep,en)` failed under signoff's ngspice with "no such vector as
'v(ep,en)'". (2) At slow, tb_cml_sel4 gave negative 20-80 % edge times for two of the four selects.

**Cause.** (1) The measure code looks the expression up as a vector name, and a two-node difference is
not a vector. (2) The search windows (rise=1 after td) began where the slower output was already partway
through an edge, so the trigger found the next period's edge while the target found this one.

**Fix.** (1) Differences and common modes come from bench-only controlled sources (`Edsel dsel 0 ep en 1`,
and a 0.5-gain pair for the common mode), measured as single nodes. (2) Each edge and delay search starts
0.4 ns before the selected input's rising edge, far from any output edge at every corner. The 64-code
bench searches each crossing from 1 ns before its expected time, so a delay error under 1 ns is found
without ambiguity.
