# tb_cml2cmos variant: "Timestep too small" in the unit IB diode

- Seen: a hand-run variant of tb_cml2cmos at slow (0.6 Vppd input, 415 ps 0-100 % edges) stopped at 15.9 ns
  with "Timestep too small ... trouble with node m.xhm.xc.xmib.msky130_fd_pr__nfet_01v8#dbody" (the body
  node of cml2cmos's unit diode, nfet W=4 L=0.5), in the vdd-20 mV copy. With 410 ps edges it ran clean.
- Cause: not found; the diode carries only IB (then fed through 10 kohm from VDD) and no signal, so it looks
  like a numerical fluke of the kit's body network.
- Fix: the bench now feeds IB as docs/interfaces.md says (50 uA with 200 kohm and 1 pF across); the standard
  bench ran clean at tt, slow and fast. If it recurs, perturb the edge time or tighten the maximum step.
