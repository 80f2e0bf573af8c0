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
- Cause, found (2026-12-21, hand runs of the deck's circuit on the extraction and the schematic at tt,
  build/scr/e1_x, e1_s, e3_x, e3_s): the deck's, not the cell's. Each h was taken against one run with a
  null pulse about 0.1 ns before the edge; a null pulse at another place (no signal, only its breakpoints)
  moved the extraction's AN - AP at the observation instant by up to 1.7e-4 V against that run, where the
  20 uV pulse at the window's peak moves it by 1.13e-4 V: the latch amplifies the step sequence's residue
  like a signal, and on the extraction, whose latch has regenerated less by the observation instant (its
  peak response a tenth of the schematic's), it is ten times larger against the peak. Against a null pulse at its own place, +-20 uV
  at -420 ps gave -+1.3e-8 V (1.2e-4 of the peak: linear, odd in the pulse), and the peak pulse's
  linearity read 1.000 where the deck read 0.70. No memory: a differential +-100 mV held until 600 ps
  before a second CLK edge (after a whole evaluation and precharge) moved the extraction's trip point by
  -+19 uV (schematic -+0.9 uV); until 300 ps before, 0.29 mV (schematic 42 uV); until 150 ps before,
  1.57 mV (0.70 mV), the window's lead-in rather than a memory. The node list agrees: the extracted
  netlist's devices and nets are the schematic's (XMR1..4 precharge AN, AP, XP, XN; the tail is left to
  the input pair while CLK is low, as in the schematic), and its input wires couple to XP/XN and the
  tail alike on both sides (0.22/0.23 fF and 0.20/0.20 fF).
- Fix: the deck takes each h as the central difference of two runs with the same breakpoints, pulses of
  +20 uV and -20 uV about the trip point, which cancels the residue and the response's even part; the
  linearity check compares the central differences at +-40 and +-20 uV. The flat-stretch ratio (two
  residues) is replaced by isf_flat_share, the most of the window's integral that the precharge stretch's
  one point could miss (the larger |h| of -420 and -380 ps over its 800 ps); over 1 % fails. pytest:
  tests/test_sampler_noise_window.py runs the deck's own scan and checks on synthetic responses.
  Figures on the drawn cell's extraction: see the deck's comment (bench sampler_noise, build/co/nz4_x_tt,
  nz3_x_slow, nz3_x_fast). On the former cell's schematic at tt (hand runs, build/scr/oc_old_tt and
  oc_new_tt, the deck before and after) noise_uv_rms moved from 901.5 to 870.9 uV (-3.4 %), the
  centroid from 22.49 to 22.10 ps, teff +0.25 %: a one-sided difference against a null pulse at each
  point's own place gave the central difference's figures (870.95 uV, 22.097 ps, build/scr/oc_var1_tt),
  so the change is the residue's, which the former deck kept (the failure note on the flat tail of the
  sampler noise window). The window costs two transients a point (108 for 55).
