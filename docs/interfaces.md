# giquart: the electrical interfaces between blocks

This page fixes what each block may assume of its neighbours, so that blocks designed side by side fit
together in the lane. Ports are those of the project's block list; where this page adds a port or a leaf it
says so. Sizes and currents in a block are its own designer's, written in its file's comments.

## Supplies and corners
- VDD = 1.8 V (1.71 V at the slow corner, 1.89 V at the fast one), VSS = 0. Benches feed VDD from `{vdd}`.
- Corners: tt (tt, 1.8 V, 25 C); slow (ss, 1.71 V, 125 C, resistors and capacitors high); fast (ff, 1.89 V,
  -40 C, resistors and capacitors low). A first cut is sized at tt, with headroom noted for the others.
- Units: the kit's SPICE uses `.option scale=1u`, so W, L are in um, AD/AS in um^2, PD/PS in um.

## Devices
- Transistors: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__nfet_01v8_lvt` (W >= 0.42 um, L >= 0.15 um; low
  threshold where speed needs it), `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__pfet_01v8_lvt`.
- Every transistor carries junction areas and perimeters. For one finger of width W:
  `ad=as=W*0.29 pd=ps=2*(W+0.29)`. Wide devices are parallel fingers with `m=`, each with the one-finger
  figures (shared diffusion would give less; the single-finger figure errs on the slow side).
- Resistors: `sky130_fd_pr__res_generic_po` (about 48 ohm/sq, `w`, `l` in um) or
  `sky130_fd_pr__res_high_po` (about 320 ohm/sq plus heads, `w`, `l`, third pin to VSS) for high values.
  Count the heads: the kit adds a head resistance to each end. `sky130_fd_pr__res_xhigh_po` (about
  2000 ohm/sq plus two heads of 188.2 / (w - 0.056 + 1.41) ohm, third pin to VSS) for the highest values
  (rx_term's common-mode divider).
- Capacitors: `sky130_fd_pr__cap_mim_m3_1` (about 2 fF/um^2, `w`, `l` in um) or MOS gate capacitance.
- Estimated wire loads: plain capacitors named `Cw...`, each with a comment giving the wire length and layer
  they stand for (0.15 fF/um for met1/met2 over substrate with neighbours is a fair first estimate).
- No ideal source, switch, delay, B-source, XSPICE element or amplifier in a block. Benches may hold ideal
  sources, but feed the block through a real source impedance with real edges, and load it with its next stage.

## Bias (a current, distributed as currents)
- The bench sources 50 uA into `IBIAS` of `bias` through a real source (a current source with 200 kohm and
  1 pF across it). `bias` is sized for that reference: it receives 45.8 uA, and the mirror ratios put the
  loss back; a stiff 50 uA reference would give outputs about 9 % high (rx/bias.sp, tb_bias).
- Every block with an `IB` port sinks its reference current into exactly one diode-connected nfet_01v8
  to VSS, and mirrors its tails from that gate. rx_inbuf's diode is `w=4 l=0.5` (m=1) and takes 50 uA.
  In a rotator the IB pins of the three CML leaves (two cml_sel4 and cml_pi8) are tied, and each ends IB
  in one `w=2 l=0.5` diode: they share IBRr equally, about 23 uA each, the gate voltage at which each
  `w=4 l=0.5` tail finger carries 50 uA (a w=4 finger carries 2.17 times a w=2 diode's current at every
  corner). cml2cmos has no IB: its replica sets its own bias.
- `bias` ports (added order): `IBIAS IBIN IBR0 IBR1 IBR2 IBR3 VDD VSS`. IBIN sources 50 uA into rx_inbuf's IB
  (49.5 uA at tt); IBRr sources 69.3 uA into rotator r's IB (three w=2 diodes, about 23 uA each). Outputs are
  PMOS mirror drains: compliance from VSS + 1.2 V down to about VSS + 0.5 V at every corner.
- No replica bias for the CML swing (the block list names one): the tails follow the bias current and the
  swings follow the resistor corner by 10 to 20 %, which every CML reader takes (0.6 to 1.0 Vppd inputs,
  AC-coupled cml2cmos); the reason is in rx/bias.sp's comments.

## CML signals (bench phases, cml_sel4 in and out, cml_pi8 in and out, cml2cmos in)
- Resistor-loaded NMOS pairs. Single-ended high about VDD, low about VDD - 0.4 V (0.8 Vppd), common mode about
  VDD - 0.2 V. Inputs must work with a common mode from VDD - 0.3 V to VDD - 0.1 V and 0.6 to 1.0 Vppd.
- The bench phases PH0..PH7: 500 MHz, 45 degrees apart (PHk rises at k x 250 ps), PHk and PH(k+4) complementary,
  trapezoids between VDD and VDD - 0.4 V with 150 ps rise and fall (0-100%), each through 50 ohm.
  Each phase net reaches four rotators (eight NMOS gates of the cml_sel4 inputs) over an estimated 300 um of
  wire.

## Rotator
- Levels and code map as in the project's block list: even cml_sel4 on (PH0,PH4),(PH2,PH6), odd cml_sel4 on
  (PH1,PH5),(PH3,PH7); cml_pi8 with Wi = 1 steering cell i to the odd pair; cml2cmos gives CK/CKB.
- Code c (0..63): k = c div 8, m = c mod 8. k even: even select index k/2, odd select index k/2, W0..W(m-1) = 1.
  k odd: odd select index (k-1)/2, even select index ((k+1)/2) mod 4, W0..W(7-m) = 1. S and W are CMOS
  levels 0 / VDD, S one-hot.
- Changes (the logic's order, rtl/rot_ctrl.sv): a rotator's code moves by at most one code a word (8 ns), loads
  included (they ramp), and no clk125 edge changes both its selectors and its cells. A step inside an octant is
  one W bit on clk125's rising edge. At an octant boundary b (b mod 8 = 0, codes b - 1 | b; b = 0 is 63 | 0),
  where the selector that changes has no cell at code b, a step takes two edges 4 ns apart: up (b - 1 -> b),
  W on the rising edge (W7 set at b = 16p + 8, W0 cleared at b = 16p + 16), then the selector on the falling
  edge (SE p -> p + 1, or SO p -> (p + 1) mod 4); down (b -> b - 1), the selector on the rising edge, then W on
  the falling edge. Between them the rotator holds the selectors of b - 1 with the cells of b, code b's
  phase by the code map (the selector that differs has no cell). On the drawn rotator (extracted, the rotator
  row bench's sequenced boundaries with the rotator's IB at 69.4 uA, runs build/co/rot_t1, rot_s1 and rot_f1,
  2026-12-20) the between word settles 18.1 to 18.7 ps of CK from code b's own word (idle_selector_shift_ps:
  the unselected pair still feeds through), and the even selector's own change at 39 | 40 still moves one
  CKB edge beyond the step's range, going down by 83.9 / 82.2 / 83.8 ps at tt / slow / fast
  (boundary_excursion_ps) and going up by 29 to 34 ps; 55 -> 56 moves a CK edge by 34 to 43 ps. With the
  200 uA selectors (2 kohm loads) these were 9.8 to 13.0, 47.1 / 47.2 / 45.6 and 17 to 21 ps
  (docs/failures/rot-sel4-boundary-kick.md); no glitch in any run (docs/failures/rot-idle-selector.md). A rotator may assume a selector never changes while its pair has a cell, and at least 4 ns
  between any two changes of its controls.
- cml2cmos CK/CKB: rail to rail, complementary, duty cycle 50% +- 2% at tt; each drives one clk_buf input
  (its sampler's clock) and 50 um of wire, the same on all four rotators, so that every rotator's pins carry
  the same load.

## Clocks
- clk_buf: non-inverting CMOS buffer, input capacitance at most 10 fF, drives 80 fF (loads and wire) with
  20-80% edges of 60 ps or less at tt.
- Sampler clocks: each clk_buf output drives one sa_sampler CLK, 100 um of wire and the load of two clk_buf
  inputs: on E1's clock the two RCK trees' clk_buf, on E3's the RCKB tree's clk_buf and three cmos_inv
  inputs, on each of the six others seven cmos_inv inputs (balancing gates, outputs unloaded), so that every
  sampler clock net carries the same load and the eight clocks keep the same delay behind their rotator.
- Retiming clocks are the edge rotator ROT2's sampler clocks, each through one more clk_buf: RCK (two trees)
  from E1's clock (ROT2 CK), RCKB from E3's (ROT2 CKB); two clk_buf behind the rotator pins, about 100 ps
  behind the sampler clocks.

## Data path
- RX pads: the far-end transmitter's common mode is 1.2 V; rx_term's centre tap VTT is decoupled and held
  at 2/3 VDD by a divider of three equal res_xhigh_po (60.6 kohm each, rx_term's added VDD port) whose
  40 kohm is far above the transmitter's 25 ohm, so while the transmitter drives the pads sit at its common
  mode (at most 0.21 mV from it for 1.0 to 1.4 V), and with it off (high impedance) they settle to 2/3 VDD,
  rx_inbuf's input common mode, instead of floating. Bench tb_rx_vtt (schematic, 2026-12-21, runs
  build/co/vtt_tt, vtt_slow, vtt_fast), tt / slow / fast: transmitter off, pads at 1.2002 / 1.1402 /
  1.2602 V; differential impedance 100.06 / 127.02 / 82.42 ohm at DC and at 1 GHz, as without the divider
  (100.06 ohm at tt, build/co/vtt_old_tt); common-mode impedance at DC 40.40 / 46.44 / 34.34 kohm (open
  before); divider current 9.91 / 8.19 / 12.24 uA; settling to within 1 mV on both pads after the
  transmitter turns off (its 50 ohm rising to 1 Gohm over 1 ns), the worst of a 1.0, 1.2 or 1.4 V common
  mode before: 3.07 / 3.82 / 2.66 us. The lane at tt with it (bench lane, schematic
  leaves, extracted rotators, build/co/lane_vtt, 2026-12-21, with tspc_dff's and giquart_afe's added wire
  estimates): 0 errors in 264 bits, eye_width_ui 0.952, margin_error_pct 1.12 %, 5.48 pJ/bit (the clean-clone
  CI run of bf05f69: 0 in 264, 0.952 UI, 1.08 %, 5.44 pJ/bit); at slow (build/co/lane_vtt_slow) 0 in 264,
  0.954 UI, 2.95 %, 5.07 pJ/bit (0 in 264, 0.954 UI, 2.97 %, 5.03 pJ/bit); at fast (build/co/lane_vtt_fast)
  0 in 264, 0.949 UI, 0.23 %, 6.11 pJ/bit (0 in 264, 0.949 UI, 0.21 %, 6.07 pJ/bit).
  The transmitter's 1.45 Vppd is its swing into a matched 100 ohm load, so each pad swings up to +-0.36 V
  and the difference up to +-0.72 V, less the channel's loss (4 dB at 1 GHz).
- rx_inbuf OUTP/OUTN: CML, common mode VDD - 0.15 to VDD - 0.35 V, drives eight sa_sampler inputs (each side:
  eight sampler input gates) and 200 um of wire per side; bandwidth for 2 Gb/s NRZ.
- sa_sampler: evaluates while CLK is high (StrongARM), SR latch holds Q/QB (rail to rail) through precharge;
  Q = 1 when INP > INN at the rising edge. Q settles within about 280 ps of CLK's rise at tt (tb_sa_sampler 271.7 ps; the sampler bench at tt,
  four mismatch samples, 275.9 to 284.2 ps for 20 mV beyond the trip point), Q and QB never both low (a NAND
  SR latch), and Q drives one tspc_dff D
  and 30 um of wire.
- tspc_dff: rising edge, D to Q non-inverting, Q rail to rail; drives one tspc_dff D and 30 um of wire, or a
  logic input (10 fF).
- cmos_inv (added leaf, ports `A Y VDD VSS`): static inverter, the feedback of the divide-by-2.
- decap (added leaf, ports `VDD VSS`): on-die decoupling from kit capacitors, part of them behind a kit
  poly resistor that damps the package resonance (rx/decap.sp); the die has several.

## Logic data output (giquart_logic, rtl/data_gather.sv)
The logic's outputs to the user's logic, all flops on clk125's rising edge (the register bus's clock, which
leaves the block on port clk125), timed like the bus outputs: valid 4.0 ns after clk125's rising edge at that
port, held to the next rising edge (flow/giquart_logic.sdc; rtl/README.md, "Data output"):
- data_word[15:0]: 16 recovered bits, bit 0 the oldest, a word where data_valid is 1;
- data_valid: 1 on every 125 MHz word in QR (2 Gb/s), every second in HR, every fourth in FR;
- data_flag: with data_valid, the word's bits may not follow the last valid word's bit for bit: the first
  word after reset, the first after a change of the mode in effect (the old mode's partial word dropped),
  and every word from the start of a data offset ramp to four words after its end (a ramp across half a UI
  from the eye's centre loses or repeats one bit there). While the lane tracks at a held offset inside the
  eye no bit is lost or repeated and no word is flagged;
- data_locked: the sequencer in TRACK (STATUS.LOCKED's state), a word after the state.
CTRL.CHK_OFF (mission mode) stops the PRBS7 checker only; these outputs run on.

## Timing of the eight samples (t = 0 at E0's clock edge)
E0 0, D0 250, E1 500, D1 750, E2 1000, D2 1250, E3 1500, D3 1750 ps; period 2000 ps.
Retiming in two ranks: E0 D0 E1 D1 on RCKB (1500), then on RCK (2500); E2 D2 E3 D3 on RCK (2500). The 8-bit
word then moves on RCK; a second RCK rank holds the previous word; the divide-by-2 runs on RCKB and its output,
buffered, is CLK250, which loads both words into the 16 output flops. D0..D3 of the outputs are the older
word's D0..D3 and D4..D7 the newer's; E likewise. So D0..D7 and E0..E7 are in time order.

## What giquart needs from its surroundings (by simulation)
What the clock inputs, the far-end transmitter and the board see of giquart, and what they must give it, from
the project's own benches and model. Each figure names its run folder (under build/, not kept) and date, and
whether it is the model's, a schematic's or the extracted layout's. The targets that make them again are in
bench/interfaces/interfaces.mk (`make clk-jitter clk-skew clk-duty ph-load sens-scaled sens-frontend lane-sens
return-loss`; not in CI). The requirements hold the model's margin in the loop that ships at or above the
stretch row margin_1e12's 0.3 UI at slow; no figure claims compliance with any standard.

The model's figures. The margin is margin_1e12's: the model bench's estimate (bench/model/estimate.py) in the
tracking mode that the firmware sets after lock (LOOP_CFG.HOLDOFF = 1, the second-order loop, the loop that
ships), tracking +1000 and -1000 ppm for 4,000 words after 600 of settling on the time-domain lane model
(noise, random jitter and droop on, seed 1), each data sampler's positions averaged over the statistical eye;
the smaller side at 1e-12, the worst data sampler and the worse ppm. bench/interfaces/ship_margin.py runs that
estimate alone (that loop, both ppm, the data offsets 0 / 0 at which the firmware centred in the run the
parameters came from), and prints the lane's log10 BER in that loop beside it (the worse ppm, floored at -30 as
the model bench prints it). The starting point is the parameters of the model bench at slow in the clean-clone
CI run of d3cb5f4 (2026-12-22; extracted rotator and sampler, the other blocks their schematics), copied into
build/iface/ci_slow: on them ship_margin.py gives margin_ui 0.306 (153.0 ps at +1000 ppm, 161.6 at -1000),
log10 BER below -30, as that run's margin_ui (build/iface/ci_slow, 2026-12-22). Where a change needs a block run
again (the rotator table on moved phases, the front end at another swing), bench/interfaces/clk_table.py does
that one run on that run's header and netlist (its cells.spice: the extraction as signoff served it) and builds
the parameters from it and that run's other block runs (bench/model/build_params.py). Done with no change it
gave the run's rotator table and every parameter exactly (INL 2.170 degrees, DNL 1.573, 107 s of analysis;
build/iface/tab_none, 2026-12-22). The tree's rotator and sampler layouts, decks and model are those of d3cb5f4
(no change in layout/, rx/, bench/model/, bench/parts/ or model/ since, but for bench/model/frontend_tx.py's
--vppd option, whose default writes the same transmitter). The firmware's centred offsets were
kept at that run's 0 / 0 for every point; the firmware might centre one code away on a moved table, which the
margin alone does not include.

### The clock inputs PH0..PH7
The benches' phases (bench/parts/phases_fn.sp and phases.sp): 500 MHz, 45 degrees apart, trapezoids between
VDD and VDD - 0.4 V with linear 150 ps edges 0 to 100 % (120 ps 10 to 90 %, 2.67 mV/ps), each through 50 ohm.

Load. Each PH net reaches the same pin of the four rotators (rx/giquart_afe.sp, Xrot0..Xrot3) and giquart_afe's
estimated 300 um of wire on it (Cwph*, 45 fF). In the extracted rotator each PH pin is the gate of two
sky130_fd_pr__nfet_01v8, w = 3, l = 0.15 um (one in each of two branches of its cml_sel4), so eight gates a
net; the extraction puts 7.86 to 8.40 fF of wire capacitance on the pin (to VSS, VDD and the other phases).
The pin's whole capacitance, from an .ac at 500 MHz of one extracted rotator at code 0 (69.4 uA into IB, each
pin at a CML level and its complement at the other, 1 mV on the pin measured, every other pin held;
bench/interfaces/ph_load.py, slow, build/iface/ph_load, 2026-12-22, extracted): 12.12 to 13.34 fF, mean 12.62
(PH0, its pair selected: 12.67 high / 13.34 low; PH2, its pair not selected: 12.37 / 12.12; PH1, PH3 as PH0,
PH2). Each PH net's load is then about 4 x 12.6 + 45 = 95.5 fF (98.4 fF at the largest pin figure). Behind the
benches' 50 ohm that is a 4.8 ps time constant on a 150 ps edge. (The rotator table deck and the rotator row
deck put 60 fF on each net for the other three rotators and the wire; by these figures they are 83 fF.)

Random jitter of the sampling instants (the model's rj_rms_s, Gaussian on each instant; 2 ps rms the model's
own assumption), model at slow on the CI run's parameters (build/iface/jitter, 2026-12-22):

| rj (ps rms) | margin_ui | margin_ps | log10 BER |
|---|---|---|---|
| 2 | 0.306 | 153 | < -30 |
| 2.5 | 0.303 | 151.5 | < -30 |
| 2.75 | 0.2996 | 149.8 | < -30 |
| 3 | 0.2975 | 148.7 | < -30 |
| 4 | 0.2905 | 145.3 | < -30 |
| 5 | 0.2816 | 140.8 | < -30 |
| 6 | 0.2661 | 133 | < -30 |

Static skew of one phase (PH2 alone delayed, both of its edges; PH6 where it was), the rotator table deck
(bench/model/rot_table.sp, extracted rotator) at slow with the moved phase, then the model
(build/iface/tab_delay_PH2_D, 2026-12-22; INL and DNL of CK, the rotator table's measurement):

| PH2 delay (ps) | INL (deg) | DNL (deg) | CKB INL (deg) | CK-CKB skew (ps) | margin_ui | log10 BER |
|---|---|---|---|---|---|---|
| 0 | 2.170 | 1.573 | 1.500 | 7.57 | 0.306 | < -30 |
| 5 | 2.284 | 1.584 | 1.612 | 8.70 | 0.3015 | < -30 |
| 10 | 2.396 | 1.601 | 1.723 | 9.63 | 0.3015 | < -30 |
| 20 | 2.619 | 1.678 | 1.988 | 11.54 | 0.3016 | < -30 |
| 40 | 3.143 | 1.834 | 3.228 | 15.91 | 0.3000 | < -30 |
| 60 | 4.601 | 1.995 | 4.561 | 19.71 | 0.261 | < -30 |

Duty-cycle error of one complementary pair (PH0 high for half a period plus D and low for half a period less D,
PH4 its exact complement: PH4 rises D later than half a period after PH0; the rising crossing of PH0 - PH4,
the table's reference, where it was), likewise (build/iface/tab_duty_PH0_D, 2026-12-22):

| PH0/PH4 error (ps) | INL (deg) | DNL (deg) | CKB INL (deg) | CK-CKB skew (ps) | margin_ui | log10 BER |
|---|---|---|---|---|---|---|
| 0 | 2.170 | 1.573 | 1.500 | 7.57 | 0.306 | < -30 |
| 5 | 2.331 | 1.631 | 1.638 | 8.91 | 0.3059 | < -30 |
| 10 | 2.490 | 1.697 | 1.812 | 9.95 | 0.3065 | < -30 |
| 15 | 2.649 | 1.772 | 1.988 | 10.99 | 0.3053 | < -30 |
| 17.5 | 2.730 | 1.811 | 2.089 | 11.56 | 0.3028 | < -30 |
| 20 | 2.810 | 1.851 | 2.303 | 12.37 | 0.2982 | < -30 |

What the clock inputs must give, each alone with the others as the benches have them (model at slow, the
extracted rotator's table, the loop that ships, margin_1e12 at least 0.3 UI):
- Random jitter at the sampling instants: at most 2.5 ps rms (margin 0.3030 UI; 0.2996 at 2.75 ps and 0.2975
  at 3 ps, under the row). The model's figure is the whole jitter at the sampler's instant, the rotator's,
  converter's and clock buffers' own included; ngspice runs no transient noise, so their share is not
  simulated (the model's own 2 ps is an assumption, bench/model/build_params.py). What PH0..PH7 may add is
  what that share leaves of 2.5 ps rms: with the blocks' own taken as the model's 2 ps and the two
  uncorrelated, about 1.5 ps rms (an estimate, not a simulation).
- Static skew of one phase: at most 40 ps. PH2 delayed by 40 ps keeps the margin at 0.3000 UI (150.0 ps;
  0.3015 to 0.3016 from 5 to 20 ps, against 0.306 with none), with the rotator's INL at 3.14 degrees and CK-CKB
  skew at 15.9 ps; at 60 ps it is 0.261 UI (INL 4.60 degrees), so the limit is near 40 ps and 20 ps keeps
  0.0016 UI to spare. Not bisected between 40 and 60 ps.
- Duty-cycle error of one complementary pair: at most 17.5 ps (0.3028 UI; 20 ps gives 0.2982, under the row).
  At 40 ps the parameters could not be built: bench/model/build_params.py's check of the supply deck's clock
  path (the CI run's, on the bench's own phases) against the moved table's fails by more than its 5 ps
  (144.1 against 154.0 ps, build/iface/tab_duty_PH0_40), as it should when runs on different phases are mixed.
- Load and edges: each PH net carries about 95.5 fF (four rotator pins and the wire estimate, above), and the
  figures above are for the benches' 150 ps (0 to 100 %) edges of 0.4 V through 50 ohm. No edge rate other
  than that was simulated.

### Input sensitivity
The model takes the transmitter's swing as tx_vppd_v (1.45 Vppd into a matched load, bench/tx.py), through the
front-end run's pulse response at the pads (bench/model/frontend.sp with bench/model/frontend_tx.py's
transmitter): the pads' pulse (pulse_in_v) is the channel's and the termination's, linear, and rx_inbuf's
limiting is in its static curve (buf_in_v, buf_out_v) and its fitted output pole and delay (buf_tau_s,
buf_delay_s). Scaling the pads' pulse to a lower swing keeps the pole and delay of the 1.45 Vppd run; the
front-end run at the lower swing (bench/model/frontend_tx.py --vppd, the deck's DC sweep moved so that the pads
cover the same range) is the honest figure. At 40 mVppd it gave the scaled pulse within 0.05 mV (peak 17.99
mV), the static curve unchanged, but the pole at 48 ps and the delay at +8.3 ps against 62 ps and -5.8 ps at
1.45 Vppd (rx_inbuf small-signal, not slewing): so the front-end block run must be done again at the swing,
and it gives a little more than the scaled pulse.

Model at slow, the loop that ships (margin_ui and log10 BER as above):

| swing (Vppd) | pads' pulse scaled: margin_ui | log10 BER | front end run at the swing: margin_ui | log10 BER |
|---|---|---|---|---|
| 1.45 | 0.306 | < -30 | - | - |
| 1.0 | 0.3078 | < -30 | - | - |
| 0.7 | 0.309 | < -30 | - | - |
| 0.4 | 0.2938 | < -30 | - | - |
| 0.3 | 0.3000 | < -30 | - | - |
| 0.2 | 0.2793 | < -30 | - | - |
| 0.15 | 0.2779 | < -30 | - | - |
| 0.1 | 0.2497 | < -30 | - | - |
| 0.05 | 0.157 | < -30 | - | - |
| 0.04 | 0.08845 | -22.61 | 0.1043 | -24.61 |
| 0.035 | 0.01767 | -13.9 | 0.03409 | -15.15 |
| 0.03 | 0 | -8.13 | 0 | -8.829 |
| 0.02 | 0 | -1.602 | 0 | -1.674 |

(scaled: build/iface/sens_scaled, on the CI run's parameters; run: build/iface/fe_V, 2026-12-22.) The smallest
swing at which the model's estimate stays below 1e-12 at slow in the loop that ships: 35 mVppd far-end into the
bench channel (log10 BER -15.15, margin 0.034 UI, with the front end run there); at 30 mVppd it is -8.83 (the
eye closed at 1e-12), so the limit lies between them (about 32.5 mVppd, log10 BER interpolated linearly).
margin_1e12's own 0.3 UI is a different matter: with the pads' pulse scaled it is 0.308 at 1.0 Vppd and 0.309
at 0.7, but 0.294 at 0.4 Vppd, 0.300 at 0.3 and 0.279 at 0.2 (0.306 at 1.45 Vppd), so that row holds down to
0.7 Vppd and not at every swing below it (not bisected further).

The transistor lane at 35 mVppd at slow (`signoff sim signoff/giquart.toml lane --corner slow --out
build/co/lane_sens -j 1` with GIQUART_TX_VPPD=0.035 and GIQUART_PARAMS=build/iface/fe_0.035/params.json, the
front end's parameters at that swing: the logic locked on the model at that swing, code 60, offset 0; the
extracted rotator and sampler, the other blocks their schematics; 2026-12-22): 0 bit errors in 264 bits
compared, eye width at the sampler inputs 0.947 UI at 0 V and 0.556 UI at the samplers' +-20 mV (0.954 and 0.944
UI at 1.45 Vppd in the clean-clone CI run of d3cb5f4's lane at slow), model_margin_ui 0.440 against
transistor_margin_ui 0.423 (margin_error_pct 3.9 %; bench/model/margin.py's margin of the lane's own window,
not margin_1e12), 7.07 pJ/bit, 696 CPU s of ngspice (2.32 CPU s a bit). The lane does not test the model's limit,
for its samplers have no mismatch, while the model's eight mismatch samples give them offsets of -15.9 to +11.7
mV at the sampler inputs, which set the model's sensitivity: the same lane at 20 mVppd (build/co/lane_sens_020,
GIQUART_PARAMS=build/iface/fe_0.02/params.json, 2026-12-22, extracted rotator and sampler) also gave 0 errors in
264 bits, eye width 0.943 UI at 0 V and 0 UI at +-20 mV (no opening 20 mV from 0), model_margin_ui 0.438
against transistor_margin_ui 0.429 (2.05 %), where the model gives log10 BER -1.67; the model with every
sampler's trip point at 0 V (ship_margin.py --no-sampler-offsets) gives below -30 there (margin_ui 0.242;
0.283 at 35 mVppd; build/iface/fe_0.02/margin_nooff.log and fe_0.035/margin_nooff.log, 2026-12-22). The
sensitivity is the samplers' offsets against the eye's height; an input's sensitivity figure from the lane
would need the lane's samplers with the mismatch samples' offsets.

The lane's swing knob: GIQUART_TX_VPPD (bench/lane.tcl; Vppd into a matched load, 0.01 to 2; the bench's own
1.45 Vppd when unset; CI unsets every GIQUART_ variable). The model bench's front end runs at 1.45 Vppd, so
another swing needs GIQUART_PARAMS (a params file whose tx_vppd_v is that swing, from make sens-frontend) or
GIQUART_CODES; make lane-sens runs it.

### Return loss
The pads' differential (SDD11, 100 ohm) and common-mode (SCC11, 25 ohm) return loss, from two .ac sweeps
(10 MHz to 3 GHz, 20 points a decade) of the receiving end: the bench channel's 200 fF of pad and ESD on each
pad (bench/parts/channel.sp, Cpop and Cpon), rx_term with its VTT divider and 3.6 pF of MIM, rx_inbuf with its
bias and loads (the eight sampler inputs, clocks low), every cell its schematic, the pads at the transmitter's
1.2 V common mode (bench/interfaces/return_loss.py; plain ngspice decks with each corner's kit models,
temperature and supply as signoff's headers give them; build/iface/rl/CORNER, 2026-12-22, schematic):

| corner | SDD11 at 1 GHz | worst SDD11 to 3 GHz | SCC11 at 1 GHz | SCC11 at 3 GHz | worst SCC11 to 3 GHz | Zd at 10 MHz |
|---|---|---|---|---|---|---|
| tt | 27.6 dB | 18.2 dB at 3.0 GHz | 3.4 dB | 8.5 dB | 0.01 dB at 10 MHz | 100.1 ohm |
| slow | 17.9 dB | 15.1 dB at 3.0 GHz | 4.5 dB | 9.4 dB | 0.01 dB at 10 MHz | 127.0 ohm |
| fast | 19.7 dB | 16.6 dB at 3.0 GHz | 2.5 dB | 7.1 dB | 0.01 dB at 10 MHz | 82.4 ohm |

The differential return loss is set by the untrimmed termination at low frequency (127.0 ohm at slow, 82.4 ohm
at fast: 18.5 and 20.3 dB at DC) and by the pads' and rx_inbuf's capacitance toward 3 GHz, where every corner
is at its worst. The common mode is open at low frequency by design (VTT held by the 40 kohm divider, so the
transmitter sets the pads' common mode): about 0 dB at 10 MHz, the 3.6 pF on VTT taking it to 2.5 to 4.5 dB
at 1 GHz and 7.1 to 9.4 dB at 3 GHz. Plot: docs/plots/return_loss.png (make return-loss).
