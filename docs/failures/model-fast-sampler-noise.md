# Model bench at fast: no sampler noise figure

Seen: bench `model` at fast (build/model/fast_failed, 2026-12-19, schematic blocks) failed after its block
runs: "build_params: sampler_noise log: no figure noise_uv_rms". The sampler noise deck had printed
`noise_uv_rms = failed` with isf_linearity = 0.944, outside its 5 % check (tt and slow passed it).

Cause: the sampler noise deck's impulse pulse (0.1 mV) was large enough at fast that the latch, quicker
there, already compressed the response 300 ps after the edge, so the deck's own linearity check refused the
window. The model bench did what it must: a missing block result fails it, with no default.

Fix: the sampler noise deck's pulse is now 20 uV (isf_linearity 0.988 at fast, by that deck's own note); the
model bench was rerun at every corner with it (the runs named in model/README.md's results).
