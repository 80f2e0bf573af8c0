# samp-noise-deck-drawn: the sampler noise deck does not run on the matched or the drawn sampler

- Seen: bench sampler_noise at tt (2026-12-21). On the drawn sampler's extraction: first "RHS
  onoise_total.m.xnz.xmt.msky130_fd_pr__nfet_01v8 invalid" (build/co/model_tt, the model bench stopped
  there); with the per-device contributions no longer read (the extraction numbers its devices X0, X1 ...),
  noise_uv_rms = failed: "the impulse scan does not hold the window: |h| at its ends is 0.112 of the peak"
  and "the impulse response is not linear: ratio 0.339", isf_centre_ps -540.9, vx_v 1.8
  (build/co/noise2_tt; an earlier drawing, build/co/noise_tt: 0.021 and 0.346). On the matched schematic
  (--schematic, build/co/noise_sch_tt): "the precharge stretch is not flat", isf_flat_ratio 2.40 (the
  window itself held: isf_edge_share 5.3e-4, isf_linearity 1.000).
- Cause: the deck puts both inputs at the same common mode and reads h from 20 uV pulses about that point:
  it assumes the cell's trip point at 0 V, true of a symmetric schematic. The extraction's residual
  asymmetry (bench sampler's trip points average +2.28 mV, build/co/sFx_slow) leaves the latch deciding at
  zero input, so the pulses' effect is not small-signal. The schematic's failure is the flat-stretch check:
  h there is about 1e-5 of its peak, a ratio of two numerical residues (the deck's own comment).
- Tried: the deck now searches the cell's own trip point first (a bisection on INP's DC offset, 16 steps over
  +-20 mV) and reads the window and the noise about it: on the extraction it finds +2.07 mV
  (trip_offset_uv 2070), but the window still is not held (|h| at the scan's ends 0.208 of the peak,
  linearity 0.698, isf_centre_ps -531, build/co/noise3_tt): the drawn cell answers to its input through
  the whole precharge phase, where the schematic's h is about 1e-5 of its peak. Which wire does it (the
  floating tail node, or the inputs' coupling to XP/XN) is not found. Against a real memory: tb_sa_sampler
  on the same extraction decides +-2 and +-5 mV right after a -+200 mV cycle whose input changes 0.7 ns
  before the edge (wrong_small 0, build/co/tb_new_tt), which a fifth of the peak's sensitivity over the
  precharge would not allow; the flat stretch's offset of the null pulse's breakpoints (the deck's comment)
  is the likelier cause, larger on the extracted netlist.
- Fix: not done. The flat-stretch check wants a floor relative to the peak rather than a ratio; the drawn
  cell's sensitivity during precharge wants its cause found (it would be a memory of the previous bit).
  Until then the model bench and the lane (its first step) fail at this deck.
