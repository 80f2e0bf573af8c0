# lanecost: the tight reference on KLU stopped at its first time step

- Seen: the first reference lane run (bench lane, tt, 308 bits, KLU, gear order 2, reltol = 1e-4, the RLGC
  ladder; `signoff sim ... lane --corner tt` with GIQUART_SIM=reference) stopped at 4.0e-14 s with
  "Timestep too small ... trouble with node se00". The same deck by hand with signoff's start-up file
  (ngbehavior=hsa) stopped at the same point; without that file, or with tstop = 1 ns, it ran on. Earlier
  hand-run timing probes on KLU with gear order 2 and another channel (a 10-section coarse ladder; two
  lossless T lines) stopped the same way at 1.0 ns and 0.5 ns, "trouble with node se01".
- Cause: not found for certain. The node named is the first rotator control node of the deck (a 0 or vdd
  source through 1 kohm into a switch gate), which ngspice names when every node fails at once; KLU and
  this deck (cml_sel4's unselected pairs' source nodes are held only by off devices) seem to meet a
  near-singular matrix at a breakpoint. The same decks on SPARSE, or with trap, or with rshunt = 1e12, ran
  past the point.
- Fix: the reference runs on SPARSE, which is the first-cut lane's settings with reltol tightened to 1e-4
  (a direct solver's choice does not change the solution it converges to). The fast settings keep KLU on
  the RLGC ladder, the deck on which KLU ran clean at tt, slow and fast (docs/lane-cost.md); a failed start
  shows as a lane failure ("ngspice: ... Timestep too small"), never as a figure.
