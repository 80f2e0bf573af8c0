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
- The order of change (rtl/rot_ctrl.sv, rtl/README.md "Rotator controls"): a step inside an octant is the new
  code's word on the A edge (clk125 rising); a step across an octant boundary b (b mod 8 = 0) takes the A edge
  and the falling edge after it, up W first, down the selector first, and between them the rotator holds
  `between(b)` (the selectors of b - 1 with the cells of b), which gives code b's phase.
  `sequence(code, new_code) -> (word after A, word after B)`, `pack_sequenced(codes, new_codes, "A" | "B")`;
  `phase_code(se, so, w)` and `unpack_phase(...)` read settled and between words (the lane model's reading),
  `encode` and `unpack` settled words only; `is_settled`, `step_of`, `words_of`, `pack_words`.
- `CODES = 64`, `PERIOD_S = 2e-9`, `CODE_S = 31.25e-12`. A larger code is a later clock; 16 codes are a UI.

## The loop: `model.loop`

Exactly what the logic does (giquart specification, the logic; von Bueren et al., section III.B):

- A 125 MHz word is 16 data bits d[0..15] and 16 edge bits e[0..15] in time order (bit 0 the oldest), from
  two consecutive 250 MHz transfers of D0..D7 / E0..E7 (the first transfer the older). e[i] is the edge sample
  just before d[i]; d[-1] is the previous word's d[15].
- `votes(d_word, e_word, prev_d15) -> (early, late)`: for each i with d[i-1] != d[i], early if
  e[i] == d[i-1] (the clock is early: code + 1), late if e[i] == d[i] (code - 1). Words are 16-bit integers
  (bit i = d[i]) or sequences of 16 bits.
- `step(early, late, mode="qr") -> -1 / 0 / +1`: a word's decision, +1 if early - late passes the mode's
  threshold (`THRESHOLDS`: QR 3, the specification's rule; HR and FR 0, the word's majority), -1 if late -
  early does, else 0.
- `Loop(latency_words, code=0, offset=0, holdoff=False, mode="qr")`: `word(d, e, tracking=True)` takes a
  word and returns the step it decided; `cycle(d8, e8)` takes one 250 MHz transfer and pairs them (0-1, 2-3,
  ... as given); `code`, `codes()`, `controls()` (packed, for `LaneModel.cycle`; driven by `cycle()`, in the
  logic's order of change: a boundary step's between word after the A edge), `trajectory` (early, late,
  step, code after each word, engaged, released, F after it).
- `holdoff=True` is the logic's tracking mode (LOOP_CFG.HOLDOFF = 1, which the firmware sets after lock: the
  loop that ships; rtl/loop_track.sv, rtl/README.md), a second-order loop acting while `tracking` (the
  logic's sequencer in TRACK); the module docstring of model/loop.py has the whole statement:
  - phase path, engaged: the decisions accumulate (ACC, -1..1) and a step is taken when two have, ACC then
    clearing; after a step the next two words' decisions the same way are dropped (`blocked`). Why: a step
    reaches the rotators about three words after the first sample of the word that decided it, so the next
    two words still show the error it corrects; the specification's loop acts on them again, and that is
    most of its dither of about 7 codes peak to peak;
  - release: twelve decisions the same way in a row (a sustained error that the engaged path cannot follow)
    let the mode go for 120 words, renewed while such runs go on; each decision is then a step, as in the
    specification's loop (`released()`, LOOP_CFG.RELEASED);
  - frequency path: F (LOOP_CFG.FREQ, 1/1024 code a word) adds 6 for each phase step up and takes 6 off for
    each down, within +-300 (1,144 ppm); its phase PHI adds F every word and gives a step of a code at
    +-1024, at most one step a word in all. At +-1000 ppm F settles near -+264 (0.256 codes a word), so the
    phase path only corrects about the crossings;
  - out of TRACK (or with HOLDOFF 0) F, PHI, ACC, the hold-off, the run and the release clear. There is no
    rate gate (the mode's first form engaged only below a net slew of about 1,100 ppm over 256 words).
  At +-1000 ppm from the reference code the mode starts released (its first decisions run the same way while
  F is 0) and F learns the offset: on the tt params (build/co/m21_base_tt) in QR, HR and FR, seeds 1 and 2, the
  last released word was at most word 401 and F within 18 of its final level from word 520 on, so the
  bench's and the long runs' tracking-mode runs settle 600 words (bench/model/estimate.py `SETTLE_WORDS`).
  `holdoff=False` (the logic's reset state) is the specification's loop. `engaged()`, `released()`,
  `engaged_words`, `released_words`, `blocked` and `holdoff` (settable between words, as the register) are
  the mode's record.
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
  `ramp=(ppm_end, first_bit, bits)`: the offset moves linearly in the bit index from `ppm` to `ppm_end` over
  `bits` bits from `first_bit` (bit k starts at the integral of the bit period; `bit_start(k)`, `bit_at(t)`,
  `ppm_at(t)`); the logic bench's ramp case uses it.
- Frame: the transistor lane's (bench/lane.tcl): the transmitter's bit 0 starts at 2 ns, PH0 first rises at
  1 ns (bench/parts/phases.sp), so a code means the same in the model and on transistors.
- Each sampling instant is n 2 ns + PH0's crossing + the rotator's CK (or CKB) phase at its code (the rotator
  table deck's table: quantised code and INL) + the clock path (clk_buf and sampler clock, from the supply deck) +
  that sampler's own aperture (`apertures_s`, its mismatch sample's; `aperture_s` is their mean, printed) +
  supply-to-phase gain x droop(t) + random jitter (Gaussian, `rj_rms_s`, default the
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
- Speed (pure NumPy): a word of the closed loop (two calls and the loop's word; `model.track`, the tracking
  mode in QR on the tt case params, 4,000 words after 200, one core of a machine loaded to 7 of its 8 cores)
  took 0.94 to 1.36 ms, median 1.24, against 1.87 to 2.15, median 2.06, before the speed-up of 2026-12-21
  (three pairs of runs taken in turn, build/co/ref/speed_pairs.txt). Most of a call is the front end's sum
  at the 16 instants x 83 points of the buffer's kernel over the 25 nearest bits (FrontEnd.pads): the
  pulse's interval ends now come from two tables indexed with clipped indices (0 at both ends) in place of a
  mask, in work arrays that the front end keeps for such calls, about half the passes over the arrays; the
  controls' sequenced words come from a table of the code map, the loop takes its words as integers. The
  figures are the same to the last bit (tests/test_model_lane_exact.py: tau, records, codes, each call's bits
  and instants, typed in from the tree before).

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

## The data-rate modes: `model.modes`, `params.for_mode`

giquart runs at 2 Gb/s (QR, MODE 0), 1 Gb/s (HR, MODE 1) and 500 Mb/s (FR, MODE 2) on the same eight
samplers, four rotators and 500 MHz clocks; the modes differ in the roles the logic gives the samples
(model/modes.py has the whole statement):
- QR: 16 data/edge pairs a word, data D0..D3 (ROT1, ROT3), edges E0..E3 (ROT0, ROT2); the data offset on
  ROT1 and ROT3.
- HR: 8 pairs a word, data D1 and D3 (ROT3 CK and CKB), their edges D0 and D2 (ROT1 CK and CKB, one UI = 32
  codes); the offset on ROT3 alone, so that offset 0 puts the data half a UI after its edge.
- FR: 4 pairs a word, data D3 (ROT3 CKB), its edge D1 (ROT3 CK), one UI = 64 codes (the whole rotator
  period); no offset applies (both roles are ROT3's two outputs, half a UI apart by construction), and the
  early/late lead carries over words until a decision clears it (a word's own count would track only about
  244 ppm).
The votes and the step rule are QR's in every mode; `Loop(..., mode=)`, `track(..., mode=)` and
`LaneModel.reference_codes(mode=)` take the mode. `params.for_mode(p, mode)` gives a mode's parameters from
the quarter rate's: only the bit period changes, and the pads' pulse of a bit of n UI is
p_n(t) = p(t) + p(t - UI) + ... + p(t - (n - 1) UI) (exact for the pads' linear relation: the same step and
edges); the buffer's curve, pole and delay, the clocks and the noise do not depend on the rate.

## The front end: `model.frontend`

A Hammerstein-Wiener chain, each part from the front-end deck (bench/model/frontend.sp) at the corner:
the pads' linear response x(t) = c + sum_k a_k p(t - t_k) (the pulse from one transmitter step through the
channel, pads and termination, with rx_inbuf's input as load), rx_inbuf's static transfer curve u = f(x) (a
DC sweep with the real bias: the buffer limits on long runs), and one pole with a delay, fitted to the
buffer's output in a 64-bit PRBS7 transient of the same deck (55 bits compared, from 4 ns after its start
to 1 ns before its end). **Why:** rx_inbuf has about 1.7 of gain and
limits at about +-0.45 V while the pads swing about +-0.7 V, so a linear pulse at its output would get the long
runs wrong; but its zero crossings are those of the pads' linear waveform through a monotonic curve, delayed
by its output pole, and those set the eye's width. The deck prints how well the chain matches the transistor
run it was fitted to (fe_chain_crossing_mean_ps and _max_ps, fe_chain_rms_mv). Left out: the samplers'
kickback (in the transistor run, so in the fit's residual), and the die supply's effect on the buffer.

## The channel as a Network: `model.channel`

The pads' pulse at any bit period from the channel's S-parameters, without a transient (module docstring):
a 4-port scikit-rf Network (a Touchstone .s4p, ports 1 2 3 4 = IP IN OP ON, renormalised to 50 ohm a
port; or the bench ladder, `bench_ladder(workdir)`: four ngspice .ac runs of bench/parts/channel.sp as
bench/channel_ac.py makes them, 10 MHz to 30 GHz), its differential part SDD (mode conversion left out: a
differential drive and load), the transmitter of the front-end deck (an ideal source behind 50 ohm a side,
+-tx_vppd_v open circuit, 30 ps edges from each bit boundary) and the receiver's differential input
impedance Z_L(f) from the model bench's own short .ac deck (bench/model/rx_load.sp: rx_term, rx_inbuf
with its bias, wires and the eight samplers in precharge, as the front-end deck loads it; 100.06 ohm at DC
and 99.97 - j1.08 ohm at 1 GHz at tt, 127.0 and 82.4 ohm at DC at slow and fast):
H(f) = SDD21 (1 + G_L) / (2 (1 - SDD22 G_L)), G_L = (Z_L - 100) / (Z_L + 100); p = IFFT(H X) with X the
trapezoid of one bit, on a 10 MHz grid from DC (SDD21 by magnitude and unwrapped phase, SDD22 by real and
imaginary parts, monotonic cubics; zero above the data's end). `params_for_ui(p, ntw, load, ui)` puts that
pulse and bit period into the params; the front end after the pads (limiter, pole, delay, the pads'
balanced level), the clocks and the noise stay the params'. A missing or garbled Touchstone or load file, a
non-4-port, an active |S| > 1 or data that end below 10 GHz raise `ChannelError`.

The check at 2 Gb/s (bench/model/estimate.py `channel_check`, printed by the model bench as
`channel_check_*`): the bench ladder's Network against the front-end transient's pulse (params.pulse_in_v),
on the params of the last clean-clone CI run with rx_load runs at each corner (hand runs, 2026-12-20:
build/co/after_tt/spec/model/tt at tt, build/h/rx_load_slow and _fast with the corner's header; the
estimates build/h/final_CORNER.log):

| corner | peak (transient / Network, mV) | main cursor | first post-cursor | peak's time | eye at 1e-12, worst data sampler | first pre-cursor (printed, not judged) |
|---|---|---|---|---|---|---|
| tt | 570.42 / 571.82 (+0.25 %) | +0.16 % | 35.25 / 35.41 mV (+0.16) | +7.2 ps | -0.8 ps (0.21 %) | 1.25 / 0.25 mV |
| slow | 652.28 / 653.96 (+0.26 %) | +0.17 % | 40.31 / 40.53 (+0.22) | +7.6 ps | -0.7 ps (0.15 %) | 1.50 / 0.30 |
| fast | 506.22 / 507.43 (+0.24 %) | +0.17 % | 31.46 / 31.57 (+0.11) | +6.9 ps | -1.0 ps (0.23 %) | 1.12 / 0.22 |

It agrees within what it asks (peak and main cursor 1 %, first post-cursor 1 mV, the peak's time 6 ps,
each data sampler's eye opening 1 %), so the model bench's HR and FR estimates take the Network's pulses;
where a run's check does not agree they take `for_mode`'s, and the printout says which and why. The peak's
time and the pre-cursor in the table are the front-end deck's step then (gear at 4 ps), not the Network
(docs/failures/frontend-pulse-step.md). The deck converged (the trapezoidal rule at 1 ps) puts the peak 0.23 ps
(tt), 0.39 ps (slow) and 0.43 ps (fast) before the Network's; at its present 5 ps step 3.75, 4.34 and 3.46 ps
before it, under the 6 ps bar by 1.6 ps or more (hand runs, 2026-12-22; the front-end deck's header and bench/model/estimate.py's
comment on the check have the figures). The bar was 10 ps.

`bench/model/channel_eye.py FILE.s4p PARAMS.json` (or `--bench-ladder PARAMS.json`; `--rx-load`, by default
rx_load/rx_load.txt beside PARAMS.json, as a model bench run folder holds it; `--modes qr,hr,fr`, `--words`)
gives a user's channel's eye and margin estimate in each mode without a new transient: the pulse's figures,
SDD21 at 1 and 2 GHz, and the lower modes' estimate (below) on the Network's params at each mode's UI
(QR's here at offset 0 with the specification's loop, not the bench's firmware offsets). On the bench ladder
with build/co/after_tt's params and load (build/h/channel_eye_ladder_tt.log, 31 s of wall time on two
processes): SDD21 -4.10 dB at 1 GHz and -6.38 dB at 2 GHz (pads included), main cursors 571.8 / 606.8 /
630.7 mV (QR / HR / FR), margin_ui_qr 0.1331 (offset 0), margin_ui_hr 0.3301, margin_ui_fr 0.4207, every
rate floored at -30.
tests/test_model_channel.py holds its known answers on a tiny Touchstone file (tests/cases/thru_08_200ps.s4p:
SDD21 = 0.8 delayed 200 ps, into 100 ohm: a pulse of 0.58 V area x UI crossing half height at 215 ps) and
its failures.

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
- The random jitter's Gaussian is uncut over the eye's grid (it was cut at +-8 sigma, which left the rate at
  the eye's centre to the voltage noise alone: log10 -12,770 to -13,840; uncut the jitter's tail gives about
  -212 at tt). Neither number means anything: the bench floors what it prints at -30 ("below 1e-30").
- All in natural logs (`scipy.special.log_ndtr`, `logsumexp`): a rate far below 1e-300 is still a number, and
  means only "far below" (the Gaussian tails are assumed to hold that far).

## The sampling margin: `model.margin`

`margin_from_instants(instants, crossings, ui)`: each data sampler's instants (clock edge plus aperture)
folded on the UI about the eye's crossings (circular mean), the smaller distance to the crossing band's edges,
the worst of the four samplers (s and UI). `model_margin(params, code, offset)` gives it on the model (no noise,
no jitter, the lane's frame and window, droop on) at explicit codes.

`bench/model/margin.py` prints it for the model and, with `--raw`, for a transistor lane run, and
margin_error_pct = 100 |model - transistor| / transistor (the specification's model_agreement row). The
transistor lane (bench/lane.tcl) calls it as

    .venv/bin/python bench/model/margin.py PARAMS.json --code C --offset O --raw LANE.raw --vdd V --window W1 W2

- PARAMS.json: the params.json that the model bench wrote at the lane's corner (the lane's own model run);
- C, O: the edge code and data offset that the lane's rotators hold (`codemap.rotator_codes(C, O)`);
- LANE.raw: the lane's ngspice raw file (binary or ascii) with the vectors `v(xafe.sp)`, `v(xafe.sn)` (the
  sampler inputs) and `v(xafe.ckd0)`, `v(xafe.ckd1)`, `v(xafe.ckd2)`, `v(xafe.ckd3)` (the CLK pins of the data
  samplers Xsd0..Xsd3 of rx/giquart_afe.sp, D0..D3 in time order: ROT1 CK, ROT3 CK, ROT1 CKB, ROT3 CKB,
  each through its clk_buf);
- V: the corner's supply (a clock edge is its rising V/2 crossing; the sampler row deck times the aperture
  from the same crossing at the sampler's CLK pin); W1 W2: the compared window in seconds (the lane's).

On the transistor side the crossings are the zero crossings of v(xafe.sp) - v(xafe.sn) in the window and a
sampler's instants its clock's rising V/2 crossings in the window plus the params' aperture. It prints
`model_margin_ui`, `model_margin_ps`, `model_band_ps`, `model_dN_left_ps` / `_right_ps`, the same with
`transistor_`, then `margin_error_pct`; exit 1 with a `margin:` line on stderr for a missing or garbled
params or raw file, a missing vector, --raw without --vdd, a window with no samples or no clock edges, or a
transistor margin that is not positive. Without `--raw` it prints the model's lines alone.
tests/test_model_margin.py holds its known answers (a synthetic raw file: each sampler's two sides to
0.2 ps, the worst sampler in both orders; a raw file written from the model's own waveform and clocks, which
must agree with the model) and its failures.

## Parameters: `model.params`

`Params` (a dataclass; `FIELDS` lists each with its meaning and range), `load(path)`, `save(params, path,
generated)`. A params file is JSON with `generated` (how it was made), `format`, `values` and `sources` (for
each field: bench, corner, date, deck). A missing file, a missing, unknown or garbled field, a number out of
its range or a field with no source raises `ParamsError`. `tests/cases/model_params_tt.json` is written by
the model bench at tt (its `generated` field says how).

## The bench

`bench/model.tcl` (bench `model`) runs, at the bench's corner, its own short block decks (bench/model/; the
row benches' decks in bench/rows/ give the rows, not the model):
- `rotator`: bench/model/rot_table.sp, the rotator row deck's circuit swept once up through the 64 codes (72
  words, 359 ns, KLU, 10 ps steps, an `.ic` start), measured by bench/measure/rot_table.py: CK and CKB phase
  at each code, INL, DNL, the glitch count and the edge excursions at the octant boundaries
  (rotator_boundary_excursion_ps);
- `supply_m`, `supply_p`: bench/model/supply_gain.sp in two slices side by side, the die supply at vdd - 20 mV
  and vdd + 20 mV, the same eight codes (one an octant, its middle code) at the same times in both, measured
  together (bench/measure/supply.py --slices): rotator plus clock buffer delay from PH0, its gain against VDD
  (the central difference, where the settling after each jump cancels), the currents, and the clock path's
  delay from the slices' first code;
- `sampler_s1` .. `sampler_s8`: bench/model/sampler_trip.sp on eight fixed-seed mismatch samples (seeds 1..8,
  one for each sampler E0 D0 E1 D1 E2 D2 E3 D3): each sample's trip point and aperture by the row deck's
  searches without its resolve part (two-cycle trials);
- `sampler_noise`: bench/model/sampler_noise.sp, the sampler's input-referred noise (an impulse scan on a
  53-point grid, two runs a point, `.noise` at 25 points a decade);
- `frontend`: bench/model/frontend.sp, the pulse at the pads, rx_inbuf's transfer curve and output pole, the
  clock buffer's delay and the front-end noise (a 65 ns transient on KLU, 64 PRBS7 bits);
- `rx_load`: bench/model/rx_load.sp, the receiver's differential input impedance at the pads (an `.ac` of
  under a second, the last of the first wave), the load of the channel's Network;
- `droop`: bench/model/droop.sp (bench/parts/package.sp with the die's five decap units and its mean
  current), after the others;

then `bench/model/build_params.py` (params.json in the run folder), the lower modes' estimates started as
their own process (below), the firmware's bring-up on the logic and
the lane model (bench/bringup/bringup.py: lock_time_us and the data offset that the firmware centres on at
each ppm) and `bench/model/estimate.py` at those offsets (log10_ber, margin_ui, every parameter). What each
deck's length and step were checked against (the row decks' figures before, hand runs of 2026-12-20 on a
loaded machine) is in its header; docs/failures/model-block-runs-step.md records what the larger steps moved.
Plots from a run folder
(RUN = build/model/CORNER/spec/model/CORNER):

    .venv/bin/python bench/model/plot_bathtub.py RUN/estimate.json OUT.png --label "model bench, CORNER, ..."
    .venv/bin/python bench/model/plot_stateye.py RUN/params.json OUT.png --estimate RUN/estimate.json --label "..."

The bathtub: each data sampler's estimated error rate against a shift of all its tracked positions, at
+1000 and -1000 ppm. The statistical eye: BER contours against threshold and instant for one sampling
position, with the tracked positions of each data sampler at both offsets drawn as bars (earliest to
latest, a mark at the mean) on which the bench's error rate is averaged.

- What it prints: every parameter it used (`param_*`, lists by count and extremes, each sampler's trip point),
  the block figures behind them (front-end chain fit, rotator INL/DNL, supply sensitivity, offsets, aperture
  spread, droop), the bring-up's figures (lock_time_us, the firmware's centres fw_centre_offset_p1000 /
  _m1000 and its own margin), then the estimates for **both of the logic's loops**, each at +1000 and -1000
  ppm at the firmware's centred offset for that ppm:
  - `log10_ber`: **the specification's loop** (LOOP_CFG.HOLDOFF = 0), row tracking_ber (binding), floored at
    -30 (`log10_ber_floor`): -30 means "below 1e-30"; `log10_ber_holdoff` the tracking mode's, floored alike;
  - `margin_ui` (and `margin_ps`): **the tracking mode** (LOOP_CFG.HOLDOFF = 1, which the firmware sets after
    lock), the stretch row margin_1e12; `margin_ui_spec` / `margin_ps_spec`: the specification's loop;
    `margin_offset_p1000` / `_m1000` the offsets they were taken at;
  - `eye_centre_ps`: the centre of the eye's opening at 1e-12 at one sampling position (the mean of the data
    samplers' `eye_centre_dN_ps`; each opening `eye_opening_1e12_dN_ps`), after the decided bit's start at the
    transmitter; `eye_crossing_centre_ps` is the step response's crossing plus UI/2 (about 22 ps later at tt);
  with the line that calls them estimates and states the noise (rms of the front end's and the sampler's, at
  the sampler inputs) and the random jitter (2 ps rms, assumed) that they assume, and per loop (`track_` the
  specification's, `hold_` the mode's), ppm and data sampler the tracking record: the offset, steps up and
  down (the mode's engaged and released words and blocked steps), the code's drift against the data's
  (`_drift_codes_per_word`, `_drift_expected_`), the loop's dither (`_dither_rms_codes`, `_dither_pp_codes`:
  the tracked code less its least-squares line), each sampler's error rate (floored), its two sides at 1e-12,
  its positions' spread and their mean from `eye_centre_ps`. A firmware error (no centred offset) leaves
  lock_time_us and margin_ui without a figure; the specification's loop then runs at offset 0 alone. `run_NAME_s` is each block run's wall time
  and `model_bench_s` the whole bench's. A failed run, an unparsed figure or a missing file fails it (exit 1);
  no block result has a default.
- **The lower data-rate modes** (`estimate.py PARAMS --loop-latency-words L --modes hr,fr --jobs 2 --channel
  bench-ladder --rx-load RUN/rx_load/rx_load.txt --channel-dir RUN/channel_ac`): started right after
  params.json as their own process (two Python processes) beside the bring-up, which they do not need, and
  collected after QR's estimate. First the bench ladder's Network and its check at 2 Gb/s (`channel_check_*`,
  `channel_check_agrees`; above), then in each of HR and FR, on that mode's params (the Network's pulse at the
  mode's UI where the check agrees, else `for_mode`'s), the specification's loop (LOOP_CFG.HOLDOFF = 0) at data
  offset 0 (HR: the data half a UI after its edge; FR: no offset applies) tracking +1000 and -1000 ppm for
  2,000 words after 200 of settling, and the positions over the mode's statistical eye (each data sampler's
  own trip point; HR bits -6..+1, FR -3..+1, 2 ps):
  - `log10_ber_hr`, `log10_ber_fr`: the worse ppm's rate, the mean of the mode's data samplers' (HR D1 and
    D3, FR D3), floored at -30 as `log10_ber` (rows tracking_ber_hr and tracking_ber_fr, at most -12, every
    corner);
  - `margin_ui_hr`, `margin_ui_fr` (and `margin_ps_`): the smaller side at 1e-12, the worst data sampler, the
    worse ppm, in the mode's UI (printed: no row states a limit);
  - the estimate line with the noise and jitter, `eye_opening_1e12_MODE_dN_ps` / `_ui` (one position),
    `eye_centre_MODE_ps`, the eye's window and grid, and per run (`hr_p1000_`, `hr_m1000_`, `fr_p1000_`,
    `fr_m1000_`) the record as QR's (`_words`, `_bits`: 8 and 4 a word, `_margin_ps`, `_margin_ui`, steps,
    drift, dither, each sampler's rate, sides, spread and mean from the mode's eye centre).
  Why these counts: the loop decides once a 125 MHz word and the data drift 8 ps a word at 1000 ppm in every
  mode, so the words, not the bits, count; 2,000, 4,000 and 8,000 words gave the worst margins within 0.4 ps
  at tt. The eye's window: the pulse's span in time is the same at every rate, so 11 bits before the decided
  one at 500 ps are about 6 at 1 ns and 3 at 2 ns; 12 and 8 bits on a 1 ps grid moved every margin, side and
  opening by under 0.6 ps at tt, slow and fast (build/h/modes_CORNER.log against _bigeye.log). Wall time:
  `modes_estimate_s` (the process's own), beside `bringup_s`, `estimate_s`, `bringup_modes_s` (tt), `jtol_s`
  (slow) and `tail_s` (params.json to the end). After params.json these run as tasks of their own, started in
  that order as the bench's cores allow (`model_cores`, from nproc: a 2-core machine runs two processes of the
  bench at once), QR's estimate queued first once the bring-up has ended (bench/model.tcl, run_tasks).
- The clock path: one `clk_delay_s` stands for the eight samplers' (the supply gain deck's rotator, clk_buf
  and sampler CLK pin less the rotator table's CK at the same code): in rx/giquart_afe.sp every sampler's clock
  is the same clk_buf with the same 15 fF of wire. CK and CKB have their own per-code tables.
- Order and wall time (the runs of 2026-12-20, before the block runs took a quarter of the cores the bench may use: bench/model.tcl): four ngspice runs at a time, each on one thread (rotator, the two supply slices,
  frontend, the eight sampler samples, sampler noise, in that order), then the droop deck (under a second), build_params
  (about 10 s), the lower modes' estimates beside the bring-up (two Python processes, some 27 CPU s at tt:
  the ladder's four .ac runs, the check's two eyes, four loop runs of 2,000 words; through signoff at tt,
  build/co/after_tt and build/co/after2_tt, 17.8 s (from its files' times) and 25.5 s of wall time, both done
  before QR's estimate ended: modes_wait_s 0.0 in after2_tt), the firmware's bring-up (bench/bringup: 58 CPU s at tt, two ppm runs of about 2,230 words)
  and the estimate (both loops at two ppm, 4,000 words each after 200 words of settling for the specification's loop and 600 for the tracking mode, its four loop runs in four Python processes
  side by side: 88 s of wall time against 142 s one after another at tt, the same figures; 147 CPU s;
  2,000 words would save 58 s but left single samplers' sides up to 6.4 ps wider, so the count stays).
  CPU seconds a run, hand runs of 2026-12-20 on a loaded machine (load 7 to 13 on 8 cores, which inflated
  the same deck's CPU time about 2.5 to 3 times against the earlier figures): rotator table 236 to 256 s (the row deck it replaces, about
  1,830 s), supply slices 60 to 64 s each (the row deck, 1,340 to 1,380 s), a sampler sample 56 to 91 s (the
  row deck, 284 to 324 s), front end 236 to 260 s (408 to 434 s), sampler noise 90 to 91 s (220 to 224 s)
  (run folders build/h1/tab2, build/h2/run, build/h7/fe_new_tt, fe_k4_slow, sn_new_tt, sn_new_slow); the
  tail (bring-up and estimate) 198 s at tt and 226 s at slow (build/h6/tail2_tt_case, build/h6/tail_slow).
  With these decks the bench ran through signoff once, at tt with GIQUART_MODEL_PARAMS_ONLY=1 (build/h2/model_tt,
  on a tree with some of them: 1,028 s of wall time to params.json, loaded); in the clean-clone CI run of
  45ec432 (2026-12-20) it ran whole at every corner, model_bench_s 1,118 / 1,099 / 1,195 s at tt / slow / fast
  (build/signoff/giquart/spec/model/CORNER of that clone; beside the three lanes, the flow and the logic bench
  on 8 cores, a machine loaded by other runs for part of it), within its 24 minutes; in that of 8d38598
  (2026-12-20, nothing else on the machine) 379 / 386 / 409 s, 583 / 573 / 706 CPU s (docs/lane-cost.md). Two slots were used while the block runs were the row decks (about 2,300 s of
  ngspice at tt): four then made the lanes, which run this script three at a time beside the model bench,
  pass their time-out in CI (docs/failures/ci-wall-time.md).
- The lane bench (bench/lane.tcl) runs this script first with SIGNOFF_DIR set to a folder of its own run and
  GIQUART_MODEL_PARAMS_ONLY=1, so that it stops after params.json, which the lane reads.
- `bench/model/case_params.py RUN/params.json tests/cases/model_params_tt.json --run TEXT` copies a tt run's
  parameters to the logic bench's case file; its `generated` field names the run (TEXT, and the commit of the
  run's work tree) and which blocks the run simulated extracted (from the run's cells.spice).

## The long runs: `make model-long`

The tracking mode that ships (LOOP_CFG.HOLDOFF = 1) in every mode, at +1000 and -1000 ppm, 40,000 words
after its 600 of settling on the time-domain lane model (noise, 2 ps rms of random jitter and droop on, seed
1), each mode on model.params.for_mode's params (`bench/model/estimate.py PARAMS --long`; the Makefile's
comment has the knobs). QR takes the firmware's centred offsets from the run folder's bring-up, HR and FR
offset 0. What each run gives, and how:
- **slips**: the positions are folded about the eye's centre, so a slip would show there only as a spread of
  about a UI; the run counts them directly (model.track.slip_record): at each 500 MHz cycle each data
  sampler must decide the bit after its previous cycle's by the bits a cycle (QR 4, HR 2, FR 1), and a cycle
  at which one does not is a slip (a bit decided twice or left out). Beside it the positions' spread (the
  worst data sampler's max - min) and their farthest distance from the eye's centre at 1e-12, in the mode's
  UI, and the estimated log10 BER over all of the run's positions (the statistical eye, as the bench's
  estimates, floored at -30) with its margin at 1e-12;
- **edge_max_codes**: the edge samplers' largest distance from the crossings (the front end's mean crossing
  after each bit's start, as `LaneModel.phase_errors_s` takes it), in rotator codes, at most 8 (half of QR's
  UI); the ps early and late beside it;
- **released words**: the words of the measured part in which the mode was released (twelve decisions the
  same way in a row).

Run 2026-12-21 (model; `make model-long MODEL_LONG_DIR=build/co/m21_after_%/spec/model/%
MODEL_LONG_OUT=build/co/m21_long` on the tree of 9fd5811, one process a corner; the logs
build/co/m21_long/CORNER.log): the
params and QR's offsets from this tree's model bench runs at each corner (build/co/m21_after_tt, _slow and
_fast, the tree of 5e74f4d, each corner's own block runs; QR's offsets 0 / 0 at tt and fast, 0 / -1 at
slow). Estimates with Gaussian noise of 1.19 / 1.37 / 1.06 mV rms (tt / slow / fast) at the sampler inputs
and 2 ps rms of assumed random jitter, random data:

| corner | mode | ppm | QR offset | slips | spread / farthest from the eye's centre (UI) | log10_ber | margin_ui | edge_max_codes (early / late ps) | released words | dither p-p (codes) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | QR | +1000 | 0 | 0 | 0.2504 / 0.1504 | -30 | 0.2976 | 2.204 (68.87 / 59.93) | 0 | 3.369 | 89.1 |
| tt | QR | -1000 | 0 | 0 | 0.2444 / 0.1247 | -30 | 0.3215 | 2.097 (57.02 / 65.53) | 0 | 3.526 | 91.2 |
| tt | HR | +1000 | 0 | 0 | 0.1324 / 0.07627 | -30 | 0.4024 | 2.332 (72.88 / 59.28) | 0 | 3.541 | 82.0 |
| tt | HR | -1000 | 0 | 0 | 0.1477 / 0.08481 | -30 | 0.3897 | 2.734 (62.42 / 85.44) | 0 | 3.846 | 67.7 |
| tt | FR | +1000 | 0 | 0 | 0.07031 / 0.04156 | -30 | 0.4484 | 2.43 (75.93 / 56.59) | 0 | 3.957 | 64.6 |
| tt | FR | -1000 | 0 | 0 | 0.07226 / 0.03842 | -30 | 0.4515 | 2.615 (64.17 / 81.71) | 0 | 4.145 | 70.8 |
| tt | all | | | 0 | 0.2504 | -30 | | 2.734 | 0 | | 465.4 |
| slow | QR | +1000 | 0 | 0 | 0.2608 / 0.1471 | -30 | 0.3041 | 2.298 (71.8 / 58.84) | 0 | 3.299 | 70.9 |
| slow | QR | -1000 | -1 | 0 | 0.262 / 0.2016 | -30 | 0.2531 | 2.213 (65.48 / 69.14) | 0 | 3.229 | 88.9 |
| slow | HR | +1000 | 0 | 0 | 0.1285 / 0.06523 | -30 | 0.4104 | 2.152 (67.24 / 64.09) | 0 | 3.443 | 83.6 |
| slow | HR | -1000 | 0 | 0 | 0.145 / 0.07596 | -30 | 0.3999 | 2.433 (69.97 / 76.02) | 0 | 3.843 | 76.1 |
| slow | FR | +1000 | 0 | 0 | 0.06687 / 0.03849 | -30 | 0.4518 | 2.174 (67.94 / 61.61) | 0 | 3.783 | 66.0 |
| slow | FR | -1000 | 0 | 0 | 0.07506 / 0.03803 | -30 | 0.4524 | 2.63 (65.01 / 82.19) | 0 | 4.144 | 78.5 |
| slow | all | | | 0 | 0.262 | -30 | | 2.63 | 0 | | 463.9 |
| fast | QR | +1000 | 0 | 0 | 0.2383 / 0.1454 | -30 | 0.3023 | 2.227 (69.59 / 52.38) | 0 | 3.522 | 88.5 |
| fast | QR | -1000 | 0 | 0 | 0.2439 / 0.1382 | -30 | 0.3063 | 2.295 (53.5 / 71.73) | 0 | 3.75 | 83.1 |
| fast | HR | +1000 | 0 | 0 | 0.1951 / 0.1081 | -30 | 0.3696 | 3.401 (106.3 / 92.33) | 120 | 5.914 | 64.1 |
| fast | HR | -1000 | 0 | 0 | 0.1455 / 0.08496 | -30 | 0.3886 | 2.73 (62.87 / 85.3) | 0 | 4.221 | 62.3 |
| fast | FR | +1000 | 0 | 0 | 0.07186 / 0.04255 | -30 | 0.447 | 2.515 (78.59 / 62.77) | 0 | 4.292 | 72.8 |
| fast | FR | -1000 | 0 | 0 | 0.1209 / 0.06895 | -30 | 0.4206 | 4.264 (133.2 / 105) | 361 | 6.94 | 68.6 |
| fast | all | | | 0 | 0.2439 | -30 | | 4.264 | 481 | | 439.5 |

No run slips, at any corner; the positions spread at most 0.262 UI (QR at slow) and the edge samplers
stay within 4.26 codes of the crossings (FR at fast, -1000 ppm), inside the 8 asked for; every rate is below
1e-30 (floored). The mode was released in two runs, both at fast: HR at +1000 ppm once (120 words) and FR at
-1000 ppm for 361 words in all (each release 120 words, renewed while such runs go on), runs of twelve
decisions the same way after the mode had settled; those runs have the largest edge distances (3.40 and 4.26 codes) and dither (5.9 and
6.9 codes p-p against 3.2 to 4.3 elsewhere), and no slip. QR's margin_ui over 40,000 words is 0.2976 /
0.2531 / 0.3023 (tt / slow / fast, the worse ppm), against the model bench's 4,000-word margin_ui of the
same runs 0.2972 / 0.2677 / 0.305 (slow at the firmware's offsets then, 0 / -1; at 0 / 0, which the firmware
has chosen since, 0.3242): the longer run meets more of the loop's extremes.
**Cost**: six runs take 440 to 465 CPU s a corner here (long_cpu_s, on a machine loaded to 7 of its 8 cores;
the figure includes each run's statistical eye over its 160,000 to 640,000 positions, some half of it: a QR
run of 8,000 words at tt took 18.6 CPU s, 10.6 of them the closed loop, build/co/ref/split.txt), where the model bench
could take on about 120 CPU s a corner (it runs at three corners in CI and again at three in the faults
check): so they are a make target and not in the bench. With the lane model's speed-up of 2026-12-21 (above)
a word of the closed loop costs about 1.2 ms against 2.1 before on this machine.

## Results

The model bench at tt on the second-order tracking mode, before and after the lane model's speed-up and the
mode's settling of 600 words (2026-12-21; model, schematic blocks, each run its own block runs; the two run
at the same time, each on one core of a machine then loaded to about 5 of its 8: build/co/m21_pair_before_tt,
the tree of d0ceebe, and build/co/m21_pair_after_tt, the tree of 9fd5811): every printed figure the same but
the tracking mode's per-run records (its 4,000 words now taken from word 600 on, not 320): log10_ber -30,
margin_ui 0.2972 (the stretch row margin_1e12, missed at tt), margin_ui_spec 0.1345, log10_ber_holdoff -30,
margin_ui_hr 0.3047, margin_ui_fr 0.398, log10_ber_hr and _fr -30, lock_time_us 17.718, lock_time_us_hr
31.19, lock_time_us_fr 2.326, the firmware's offsets 0 / 0; hold_p1000_margin_ps 148.6 and hold_m1000 162.5
in both. The whole bench's CPU (tools/cpu_monitor.py over the run's processes): 386.2 s before, 378.1 s after
(tail_s 116.0 and 107.3 s, estimate_s 39.1 and 33.0 s: the block runs' ngspice, some 270 s, are most of
it). At slow and fast (build/co/m21_after_slow and _fast, the tree of 5e74f4d, the same code for every
figure): margin_ui 0.2677 and 0.305, margin_ui_spec 0.09531 and 0.1427, margin_ui_hr 0.31 and 0.3132,
margin_ui_fr 0.413 and 0.4019, every rate -30, lock_time_us 17.718; jtol_uipp_10mhz 0.56 at slow. The slow
corner's 0.2677 was at the firmware's offsets 0 / -1: its sweep at -1000 ppm found the even clean run -6..5 and
rounded the middle towards the edge with fewer errors; with the firmware's rounding towards 0 since (the loop
has no lag to centre; docs/failures/fw-centre-even-run.md) the model bench at slow gave offsets 0 / 0 and
margin_ui 0.3242, tt 0.2972 as before (its runs odd; the code of c7f252a, fwc runs m_slow and m_tt).

Bench `model` (`signoff sim signoff/giquart.toml model --corner C --out build/model/C -j 1`), schematic
blocks, 2026-12-19; run folders build/model/tt, build/model/slow, build/model/fast (each corner's own
block runs; the figures are the model's **estimates**, random data, Gaussian noise of the stated rms at the
sampler inputs, 2 ps rms of assumed random jitter):

| corner | log10_ber (worse offset) | margin_ui (each side at 1e-12) | noise rms | loop dither, p-p | wall time |
|---|---|---|---|---|---|
| tt | -10950 (-1000 ppm; +1000: -32180) | 0.1109 (55.4 ps) | 0.841 mV | 7.5 / 7.1 codes | 819 s |
| slow | -11490 (-1000 ppm; +1000: -35170) | 0.1226 (61.3 ps) | 0.979 mV | 7.1 / 7.4 codes | 765 s |
| fast | -4607 (-1000 ppm; +1000: -24810) | 0.0794 (39.7 ps) | 0.750 mV | 7.8 / 7.9 codes | 854 s |

(dither at +1000 / -1000 ppm; wall time is the bench's own `model_bench_s`, with other work on the machine.)
tracking_ber (at most -12) is met at every corner. margin_1e12 (at least 0.3 UI at slow, a stretch row)
is missed: the loop's own dither takes most of the eye (docs/failures/model-margin-1e12.md: the eye at one
position is about 440 ps wide at 1e-12; the tracked positions spread about 270 to 300 ps). Plots from these
runs: docs/plots/model_bathtub_tt.png, docs/plots/model_bathtub_slow.png, docs/plots/model_stateye_slow.png.

Both loops, 2026-12-20, with the tracking mode as it then was (the hold-off alone behind its 256-word rate
gate, settled 320 words; since replaced by the second-order loop, model.loop; the tail of bench/model.tcl,
bring-up then estimate, run by hand; model): at slow
on params from the block runs of a model bench started from the committed benches (its frontend, rotator,
supply and samplers 1 to 4; samplers 5 to 8, sampler noise and droop run to its decks by hand after that
bench passed its time-out, build_params.py as committed, apertures_s from each sample's aperture_ps;
build/h6/slowp/params.json, the tail in build/h6/tail_slow); at tt on tests/cases/model_params_tt.json
(schematic blocks, apertures_s copies of their mean; build/h6/tail2_tt_case). 4,000 words a run, seed 1.

| corner | loop | log10_ber (printed) | margin_ui | at offsets (+1000 / -1000 ppm) | dither p-p (+1000 / -1000) |
|---|---|---|---|---|---|
| slow | specification's (HOLDOFF 0): log10_ber, row tracking_ber | -30 (uncut -432.5) | 0.1689 (margin_ui_spec) | -1 / +1 | 6.94 / 7.37 codes |
| slow | tracking mode (HOLDOFF 1): margin_ui, stretch row margin_1e12 | -30 (uncut -1308) | **0.302** | -1 / +1 | 3.13 / 3.05 codes |
| tt | specification's | -30 (uncut -327.2) | 0.1464 (margin_ui_spec) | -1 / +1 | 7.63 / 7.41 codes |
| tt | tracking mode | -30 (uncut -1214) | 0.2922 | -1 / +1 | 3.38 / 3.15 codes |

The offsets are the firmware's centres (lock_time_us 17.81 at both corners; the clean runs 14 offsets
wide). eye_centre_ps 600.2 at slow (eye_crossing_centre_ps 622.0) and 584.1 at tt (606.8); the eye's
opening at 1e-12 at one position 440.9 to 442.9 ps at slow. These are estimates with the noise (0.979 mV rms
at slow) and the 2 ps rms of random jitter stated above; the slow figure rests on block runs of the
committed benches, not of the tree's later rotator table deck.

The lower data-rate modes, 2026-12-20 (model; schematic blocks). tt: the model bench through signoff
(build/co/after_tt, its own block runs); slow and fast: bench/model/estimate.py --modes hr,fr as the bench
runs it, by hand, on the params of the last clean-clone CI run with rx_load runs of that corner's header
(build/h/final_CORNER.log, build/h/rx_load_CORNER). The specification's loop at data offset 0, 2,000 words
a run after 200, seed 1; the pads' pulse from the bench ladder's Network (its check agreed at every
corner); estimates with Gaussian noise of 1.189 / 1.366 / 1.065 mV rms (tt / slow / fast) at the sampler
inputs and 2 ps rms of assumed random jitter, random data:

| corner | log10_ber_hr (printed; worse ppm, uncut) | margin_ui_hr (ps) | log10_ber_fr (printed; uncut) | margin_ui_fr (ps) | eye at 1e-12, one position: HR D1 / D3, FR D3 (ps) | dither p-p HR / FR (codes, +1000 / -1000) |
|---|---|---|---|---|---|---|
| tt | -30 (-1000 ppm, -6105) | 0.3301 (330.1) | -30 (-1000 ppm, -31051) | 0.4207 (841.4) | 938.0 / 945.8, 1949.5 | 6.70 / 6.77, 5.09 / 5.04 |
| slow | -30 (+1000 ppm, -6085) | 0.3286 (328.6) | -30 (-1000 ppm, -38856) | 0.4206 (841.3) | 940.5 / 948.2, 1952.2 | 6.52 / 6.73, 5.40 / 5.42 |
| fast | -30 (-1000 ppm, -5916) | 0.3250 (325.0) | -30 (-1000 ppm, -25685) | 0.4210 (841.9) | 935.7 / 943.7, 1947.8 | 6.85 / 7.00, 5.19 / 5.02 |

tracking_ber_hr and tracking_ber_fr (at most -12) are met at every corner. With for_mode's pulses instead
(build/h/modes_tt_w2000.log, build/h/formode2000_slow.log, _fast.log) margin_ui_hr is 0.3248 / 0.3284 /
0.3236 and margin_ui_fr 0.4159 / 0.4210 / 0.4215, the rates floored alike: the two pulses differ by under
1 ps in the eye's opening, and the tracking runs' own spread (their noise draws follow the waveform)
moves the worst side by a few ps. As in QR, the margin is the eye's opening less the loop's dither and lag:
the data samplers sit 18 to 29 ps from the eye's centre, late at +1000 ppm and early at -1000, and spread
220 to 236 ps (HR) and 173 to 186 ps (FR).

The margin comparison (bench/model/margin.py) on transistor lane runs at tt with the tt run's params:
codes 58/0 on a hand run of the lane deck (build/lane/klu_tt, KLU settings), model 187.6 ps, transistor
190.5 ps, margin_error_pct 1.53; the lane bench's own run (build/lane/int_tt, its own model run, the
logic's code 57/0) printed model 213.6 ps, transistor 228.6 ps, margin_error_pct 6.55.
