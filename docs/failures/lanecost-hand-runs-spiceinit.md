# lanecost: hand-run timing probes without signoff's ngspice start-up file

- Seen: the first timing probes of the lane deck (ngspice run by hand on a copy of the lane's lane.sp, 30 ns
  and one whole 172 ns run on KLU: 766 s CPU, eye_width 0.9594 UI, energy 6.991 pJ/bit) did not print
  "Compatibility modes selected: hs a", which every lane run under signoff prints; the first-cut settings
  under signoff took 1947 s CPU for the same 172 ns.
- Cause: signoff writes a `.spiceinit` (set ngbehavior=hsa, numdgt, the source path) into its run folder
  and ngspice reads it from there; a deck run by hand in another folder gets ngspice's defaults.
- Fix: every figure and time in docs/lane-cost.md comes from `signoff sim ... lane` runs (or, for the
  30 ns probes kept there, from decks run with signoff's `.spiceinit` copied beside them); the earlier
  hand runs are not used.
