# The flow's global placement: 188 s on the modes' logic

**Seen.** With the data-rate modes and the register bus's repair (build/co/flowrb2, 2026-12-20: 6,671 cells,
setup +0.0264 ns at slow), the routability-driven global placement (3_3_place_gp) ran 1,597 iterations and
took 188 s (710 CPU s), against 9 to 12 s in every run before; the flow took 12.5 minutes on 6 threads
against 9.0. The flow is CI's last bench to start, so those minutes add to CI's wall time, which had under two
minutes to spare.

**Cause.** At 40 % core utilisation and a placement density of 0.55, the larger netlist left the placer's
routing congestion above its target (1.01) for 16 routability rounds, each inflating cells and placing
again.

**Tried.**
1. The routability mode off (GPL_ROUTABILITY_DRIVEN=0, the floorplan as it was; build/co/flowA, 4 threads
   beside the next run): placement 11 s, 0 route violations, but setup -0.0882 ns at slow (hold +0.0525 ns).
   Not taken.
2. 35 % core utilisation and a placement density of 0.50 (build/co/flowB, 4 threads beside the run above):
   placement 17 s in routability mode, 0 route violations, setup +0.0878 ns at slow and +2.7285 ns at fast,
   hold +0.0661 ns, 6,676 cells, core 147,490 um^2 (was 128,175), 8.92 mW (was 8.81), 10.6 flow minutes with
   the other flow beside it. Taken (flow/config.mk).
