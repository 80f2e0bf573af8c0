# giquart's model

Python (NumPy, SciPy, scikit-rf) for giquart's loop, its time-domain lane and its statistical eye. Every
parameter comes from block simulations at the corner (`bench/model.tcl`, bench `model`), written as a JSON
params file with the run of each value. Import it from the project's root (`import model.lane`).

Error rates from this model are **estimates**: they assume Gaussian noise at the sampler inputs (the
termination's, channel's, transmitter resistors' and rx_inbuf's, by `.noise` at the balanced point, and the
sampler's own input-referred noise, by the sampler noise deck), an assumed Gaussian random jitter of 2 ps rms
on each sampling instant, and random data. ngspice's devices are silent in transient, so no transistor run
gives an error rate. The bench prints the noise and jitter beside each rate.

## The code map: `model.codemap`

One code map for the model, the benches (`bench/codes.py` imports it) and the logic's bench (giquart block
list, the rotator code map).

- `decode(code) -> (se, so, w)`: one-hot SE0..3 and SO0..3, thermometer W0..7, each a list of 0/1.
- `encode(se, so, w) -> code`: the inverse; a control word that no code has raises `ValueError`.
- `rotator_codes(code, offset) -> [c0, c1, c2, c3]`: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at
  c+16, ROT3 data at c+24+offset, mod 64.
- `pack(codes) -> (rot_se, rot_so, rot_w)` and `unpack(rot_se, rot_so, rot_w) -> codes`: the logic's packed
  ports (rot_se[15:0] bit 4r+i is SE i of rotator r, rot_so likewise, rot_w[31:0] bit 8r+i is W i of rotator
  r). `unpack` raises `ValueError` on an invalid rotator's controls, naming the rotator.
- `CODES = 64`, `PERIOD_S = 2e-9`, `CODE_S = 31.25e-12`. A larger code is a later clock; 16 codes are a UI.

## The loop: `model.loop`

Exactly what the logic does (giquart specification, the logic; von Bueren et al., section III.B):

- A 125 MHz word is 16 data bits d[0..15] and 16 edge bits e[0..15] in time order (bit 0 the oldest), from
  two consecutive 250 MHz transfers of D0..D7 / E0..E7 (the first transfer the older). e[i] is the edge sample
  just before d[i]; d[-1] is the previous word's d[15].
- `votes(d_word, e_word, prev_d15) -> (early, late)`: for each i with d[i-1] != d[i], early if
  e[i] == d[i-1] (the clock is early: code + 1), late if e[i] == d[i] (code - 1). Words are 16-bit integers
  (bit i = d[i]) or sequences of 16 bits.
- `step(early, late) -> -1 / 0 / +1`: +1 if early - late > 3, -1 if late - early > 3, else 0.
- `Loop(latency_words, code=0, offset=0)`: `word(d, e)` takes a word and returns the step it decided;
  `cycle(d8, e8)` takes one 250 MHz transfer and pairs them (0-1, 2-3, ... as given); `code`, `codes()`,
  `controls()` (packed, for `LaneModel.cycle`), `trajectory` (early, late, step, code after each word).
  `latency_words` (no default) is the whole words from a word's arrival to its step reaching the rotator
  controls: the code after word n holds the steps of words 0 .. n - latency_words. The code is mod 64.
  The RTL states its own value in rtl/giquart_logic.sv (`latency_words = 1`); the model bench reads it there.

## The time-domain lane: `model.lane`

`LaneModel(params, ppm=0.0, seed=1, pattern="prbs7", noise=True, rj_rms_s=None, start_phase_s=0.0, droop=True)`

- `cycle(rot_se, rot_so, rot_w) -> (d8, e8)`: one CLK250 edge. In: the logic's outputs at that edge (integers
  as above; an invalid control word raises `ValueError`). Out: 8-bit integers, bit i = D_i / E_i, bit 0 the
  oldest, as the AFE presents them to the logic at that edge.
- AFE pipeline (from rx/giquart_afe.sp's ranks): call k samples the 500 MHz cycles 2k and 2k+1; the controls
  given at call k set the codes from cycle 2k+1 on (the CLK250 edge falls between a transfer's two cycles);
  the value returned at call k is the pair sampled at call k-2. **The AFE's latency is 2 CLK250 cycles**: a
  control change at call k first shows in bits 4..7 of the value returned at call k+2. The first two calls
  return the pair sampled with the first call's codes before the run (bit 0 of the pattern held).
- `pattern`: `"prbs7"` (PRBS7 from seed 0x7F, x^7 + x^6 + 1, as bench/tx.py), `"constant"` (all ones: a lane
  with no transitions), or a list of 0/1 repeated. Bits before bit 0 hold bit 0's level.
- `ppm`: the transmitter's bit period is UI / (1 + ppm 1e-6), UI = 500 ps; ppm > 0 is a faster transmitter:
  the data drift earlier and the loop lowers the code. `start_phase_s` delays the transmitter's bit 0.
- Frame: the transistor lane's (bench/lane.tcl): the transmitter's bit 0 starts at 2 ns, PH0 first rises at
  1 ns (bench/parts/phases.sp), so a code means the same in the model and on transistors.
- Each sampling instant is n 2 ns + PH0's crossing + the rotator's CK (or CKB) phase at its code (the rotator
  deck's table: quantised code and INL) + the clock path (clk_buf and sampler clock, from the supply deck) +
  the sampler's aperture + supply-to-phase gain x droop(t) + random jitter (Gaussian, `rj_rms_s`, default the
  params' figure; 0 turns it off). The waveform at the sampler inputs is the front end's (`model.frontend`);
  each sampler decides y + n > its own trip point (its mismatch sample's), n Gaussian (front-end and sampler
  noise; `noise=False` turns it off). `droop=False` holds the supply at its level before the neighbours' step.
- Helpers for the logic's bench (noise and jitter aside):
  - `edge_code(cycle=0)`: the fractional ROT0 code that puts E0 on the data crossings at 500 MHz cycle
    `cycle` (the smallest of the four, 16 codes = 1 UI apart); `reference_codes(cycle=0) -> (code, 0)`.
  - `phase_errors_s(codes, cycle=0)`: each sampler's signed distance (E0 D0 E1 D1 E2 D2 E3 D3) from where it
    should be: edge samplers from the crossing, data samplers from the eye's centre; positive is late. The
    codes are unwrapped next to the model's own latest code: ask right after the call they belong to.
  - `crossing_delay_s()`, `sent(k)` (the bits sent), `cycles_done()`, `last_instants` / `last_nominal` (the
    16 instants of the last pair sampled, with and without the random jitter), `waveform(t)`.
- Speed: about 1.2 ms a call with a corner's parameters (pure NumPy), so 20,000 calls take some 25 s.

### Closed loop, as the logic's bench and the model bench run it

    lane = LaneModel(params, ppm=1000, seed=1)
    loop = Loop(latency_words=1, code=lane.reference_codes()[0], offset=0)
    for k in range(calls):
        d8, e8 = lane.cycle(*loop.controls())
        loop.cycle(d8, e8)

With `latency_words = 0` the controls change at the call after the word's second transfer, and the loop's
whole delay is then about 2 words (the AFE's 2 CLK250 cycles, the word's assembly); each word of latency
adds one. A bang-bang loop with a delay of D words swings about +-D codes about its lock point (31.25 ps a
code), so the RTL's latency sets the dither that the statistical eye sees.

## The front end: `model.frontend`

A Hammerstein-Wiener chain, each part from the front-end deck (bench/model/frontend.sp) at the corner:
the pads' linear response x(t) = c + sum_k a_k p(t - t_k) (the pulse from one transmitter step through the
channel, pads and termination, with rx_inbuf's input as load), rx_inbuf's static transfer curve u = f(x) (a
DC sweep with the real bias: the buffer limits on long runs), and one pole with a delay, fitted to the
buffer's output in a 135-bit PRBS7 transient of the same deck. **Why:** rx_inbuf has about 1.7 of gain and
limits at about +-0.45 V while the pads swing about +-0.7 V, so a linear pulse at its output would get the long
runs wrong; but its zero crossings are those of the pads' linear waveform through a monotonic curve, delayed
by its output pole, and those set the eye's width. The deck prints how well the chain matches the transistor
run it was fitted to (fe_chain_crossing_mean_ps and _max_ps, fe_chain_rms_mv). Left out: the samplers'
kickback (in the transistor run, so in the fit's residual), and the die supply's effect on the buffer.

## The statistical eye: `model.stateye`

- Bits -10..+1 around the decided bit are enumerated (4096 patterns); the cursors beyond them (the pulse's slow
  tail, to 24 ns) enter as a discrete distribution of their sum at the pads (exact convolution on a 0.25 mV
  grid, 21 levels), added before the limiter.
- BER_v(tau) = 2^-W sum_p sum_r w_r Q(a_0 (y_{p,r}(tau) - v_os) / sigma), each data sampler with its own trip
  point v_os, sigma the rms of front-end and sampler noise; then convolved with the random jitter's Gaussian.
- The sampling positions come from the lane model's closed loop at +1000 and -1000 ppm (`model.track`): the
  data samplers' instants without the random jitter, which hold the quantised code, the rotator's INL, the
  loop's dither and latency, and supply-to-phase gain x droop (the neighbours' 20 mA step, repeating every
  200 ns in the droop record). BER = the mean of BER(tau) over them; the bathtub shifts them all by delta.
- All in natural logs (`scipy.special.log_ndtr`, `logsumexp`): a rate far below 1e-300 is still a number, and
  means only "far below" (the Gaussian tails are assumed to hold that far).

## The sampling margin: `model.margin`

`margin_from_instants(instants, crossings, ui)`: each data sampler's instants (clock edge plus aperture)
folded on the UI about the eye's crossings (circular mean), the smaller distance to the crossing band's edges,
the worst of the four samplers (s and UI). `model_margin(params, code, offset)` gives it on the model (no noise,
no jitter, the lane's frame and window, droop on) at explicit codes. `bench/model/margin.py` prints it for the
model and, with `--raw`, for a transistor lane run (crossings of v(xafe.sp) - v(xafe.sn), rising edges of
v(xafe.ckd0..3) plus the aperture), and margin_error_pct (the specification's model_agreement row).

## Parameters: `model.params`

`Params` (a dataclass; `FIELDS` lists each with its meaning and range), `load(path)`, `save(params, path,
generated)`. A params file is JSON with `generated` (how it was made), `format`, `values` and `sources` (for
each field: bench, corner, date, deck). A missing file, a missing, unknown or garbled field, a number out of
its range or a field with no source raises `ParamsError`. `tests/cases/model_params_tt.json` is written by
the model bench at tt (its `generated` field says how).

## The bench

`bench/model.tcl` (bench `model`) runs, at the bench's corner: the rotator row deck (CK/CKB phase at each
code), the supply row deck (rotator plus clock buffer delay at sixteen codes and its sensitivity to VDD),
the sampler row deck on eight fixed-seed mismatch samples (seeds 1..8, one for each sampler: trip point,
aperture), the sampler noise deck, the front-end deck and the droop deck (bench/parts/package.sp with the
die's five decap units and its mean current); then `bench/model/build_params.py` (params.json in the run
folder) and `bench/model/estimate.py` (log10_ber, margin_ui, every parameter). Plots:
`bench/model/plot_bathtub.py` and `bench/model/plot_stateye.py` from a run folder's estimate.json and
params.json.
