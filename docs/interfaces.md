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
