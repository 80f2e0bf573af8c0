# lanecost: hand-run timing probes without signoff's ngspice start-up file

- Seen: the first timing probes of the lane deck (ngspice run by hand on a copy of the lane's lane.sp, 30 ns
  and one whole 172 ns run on KLU: 766 s CPU, eye_width 0.9594 UI, energy 6.991 pJ/bit) did not print
  "Compatibility modes selected: hs a", which every lane run under signoff prints; the first-cut settings
  under signoff took 1947 s CPU for the same 172 ns.
- Cause: signoff writes a `.spiceinit` (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10,
  ngbehavior=hsa, the source path) into the `spice/` folder of its output folder and points ngspice at it
  with SPICE_USERINIT_DIR; a deck run by hand without that variable gets ngspice's defaults. Without it the
  lane deck's subcircuit and parameter expansion took 39 to 57 s instead of 2 s (build/lane/probe_*,
  2026-12-19).
- Fix: every figure and CPU time a bit in docs/lane-cost.md comes from `signoff sim ... lane` runs; the
  64-bit hand probes kept there are compared by time points, iterations and ngspice's transient analysis
  time only. A hand run that should match the bench sets SPICE_USERINIT_DIR to a signoff output's
  `spice/` folder.
