# sampler bench: "Timestep too small" at a clock edge

- Seen: tb_sa_sampler stopped with "Timestep too small ... trouble with node vss#branch" (later vdd#branch),
  always at the start of a CLK falling edge, after a cycle whose small input (+-2 mV) had made the StrongARM
  resolve slowly. method=gear failed sooner; 10 mohm in series with VDD did not help.
- Cause: not found for certain. It followed the PULSE source's numbers (0.9585 ns delay, 83 ps edges,
  0.917 ns width); ngspice seems to have hit two breakpoints a rounding error apart.
- Fix: CLK as PULSE(0 vdd 0.96n 80p 80p 0.92n 2n) (48 ps 20-80 %, 50 % points unchanged), and the DUT's
  VSS tied to node 0 rather than through a 0 V source. It has run at tt, slow, fast and 4 mismatch samples since.
  A lane deck with its own clock edges may meet the same thing.
