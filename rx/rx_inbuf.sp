* rx_inbuf: CML input buffer of the receiver, no boost (no peaking, no CTLE).
* Topology: one resistor-loaded NMOS differential pair. INP/INN (the pads, 1.2 V common mode from the far-end
* transmitter) drive the gates of XM1/XM2 directly; XM1's drain is OUTN and XM2's is OUTP (non-inverting:
* OUTP - OUTN follows INP - INN). Tail XMT mirrors the one unit diode XM0 on IB (docs/interfaces.md, "Bias").
* What sets the current: the output common mode is VDD - I R / 2 and a long run's swing +-I R (the pair
* steers fully), so the interface's common-mode window for the samplers (VDD - 0.15 .. VDD - 0.35 V, with the
* untrimmed poly's spread over the corners) fixes I R near 0.43 V at tt; the output pole is 1 / (2 pi R C).
* For a given load C the current is then 0.43 V x 2 pi f C: the bandwidth f that the lane needs, on the load
* the buffer really drives, sets it.
* Load assumed: the eight sa_sampler inputs as that block now is (nfet_01v8 8/0.3 input pairs: 21 fF a side
* while evaluating, 7 fF while precharging, four of each at any time), 200 um of wire a side (30 fF, the
* level above), the pair's drains and Cgd and the load resistors: about 167 fF a side, from the output pole
* fitted on the model bench's front-end deck (bench/model/frontend.sp, the eight real samplers clocked, run by
* hand at tt: 111 ps with 666 ohm). With the samplers' input pairs at 3/0.15 the same deck fitted about
* 62 fF a side (a third-current variant with a pair of half this one's width, 1.04 kohm: 63.5 ps at tt).
* Bandwidth chosen: half the first cut's current at the same I R, so twice its load resistance. On the real
* samplers the pole is 111 / 143.5 / 90.5 ps at tt / slow / fast (1.43 / 1.11 / 1.76 GHz; the first cut's
* 58.5 / 73.5 / 48.5 ps), and the eye at the sampler inputs over that deck's 53 PRBS7 bits is 0.960 / 0.956 /
* 0.958 UI wide at 0 V and 0.938 / 0.934 / 0.936 UI at +-20 mV (the first cut's 0.962 / 0.964 / 0.960 and
* 0.950 / 0.952 / 0.944): the pair limits, so a slower pole costs little width at 2 Gb/s. A third of the
* current kept the eye (0.91 UI at slow) but put the slow pole beyond the 200 ps that the model's fit
* searches (docs/failures/front-inbuf-third-current.md); half keeps 28 % inside it at slow.
* Sizes and why:
*  - XM0: sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1, the interface's unit diode: IB sinks 50 uA here (V(IB) about
*    0.84 V at every corner, tb_rx_front ib_pin_v).
*  - XMT: the same unit, m=14. Its drain (the pair's common source) sits at 0.45..0.51 V at its lowest
*    (tb_rx_front tail_min_v 0.451 slow, 0.478 tt, 0.514 fast) against 0.84 V on the diode, so it gives about
*    12.4 x IB rather than 14 x: a 0.62 mA tail at tt.
*  - XM1, XM2: sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 (20 um each), the first cut's pair at half its
*    current: overdrive about 0.14 V (the first cut's 0.2 V over root two), so it steers fully with about
*    +-0.2 V at the input; small-signal gain 2.55 (8.1 dB at tt, 8.7 slow, 7.5 fast, tb_rx_front gain_db), so
*    a channel-closed eye is amplified and a long run is limited to the full swing. Low threshold for
*    headroom: with the gates at 1.2 V the common source stays near 0.45..0.6 V, which the tail needs at slow.
*    The width is kept for the pair's offset under mismatch: at half the width (m=2) the model bench's sampler
*    trip deck could not find one sample's trip point within its +-40 mV at the pads at slow
*    (docs/failures/front-inbuf-pair-offset.md). Input capacitance 34.8 fF a side (tb_rx_front cin_ff; the
*    first cut's 32.4, the higher gain's Miller part).
*  - XR1, XR2: sky130_fd_pr__res_generic_po w=1.4 l=18.56, 666 ohm at tt (48.2 ohm/sq x 18.56 / 1.344 um of
*    effective width; this kit model adds no head resistance to res_generic_po). With the 0.62 mA tail:
*    +-0.44 V differential on a long run at tt, common mode VDD - 0.22 V; at slow (R about +25 % with
*    temperature) +-0.57 V and VDD - 0.29 V, at fast +-0.36 V and VDD - 0.18 V (tb_rx_front out_swing_pos_v,
*    out_cm_below_vdd_v; the first cut's +-0.43 / 0.54 / 0.35 V and VDD - 0.22 / 0.28 / 0.18 V). w = 1.4 um
*    carries the whole tail on a long run at 0.44 mA per um of width (the first cut's w = 2 carried 0.64 mA
*    per um).
* Bench figures (tb_rx_front, schematic, tt / slow / fast; runs build/co/front_tt, front_slow, front_fast,
* 2026-12-21, with rx_term's divider): idd_inbuf_ma 0.670 / 0.672 / 0.671 (first cut
* 1.33); bw_ghz 1.33 / 1.03 / 1.65 on the bench's stand-in, which counts all eight samplers as evaluating
* (a lower bound; the real samplers' fitted pole above lies between); eye_out_width_ui at 20 mV 0.90 / 0.88 /
* 0.90 over 236 bits (the pads' 0.93 / 0.94 / 0.93); delay_rise_ps 113 / 144 / 94. The model bench's
* front-end deck (hand runs, tt / slow / fast): idd_frontend_ma 2.928 / 2.911 / 2.946 (rx_inbuf, bias, the
* eight samplers and their clock buffers; 3.587 / 3.577 / 3.617 with the first cut), fe_noise 0.65 / 0.81 /
* 0.52 mV rms. On today's samplers (3/0.15 input pairs): idd_frontend_ma 2.204 and fe_noise_mv 0.82 at tt (the
* lane bench's model step, schematic, build/co/lane_vtt, 2026-12-21).
* Lane (bench lane on the fixed codes of the common-mode runs, the logic's own codes on the first cut's model;
* the rotators extracted, the rest schematic): at tt 0 bit errors in 264, eye_width_ui 0.949 (first cut
* 0.953), eye_width_20mv_ui 0.928 (0.942), energy_pj_per_bit 6.65 (7.22); at slow 0 in 264, 0.940 UI (0.956),
* 0.919 UI at +-20 mV (0.945), 6.17 pJ/bit (6.74); at fast 0 in 264, 0.945 UI (0.951), 0.926 UI at +-20 mV
* (0.939), 7.32 pJ/bit (7.95). Model agreement on these runs (bench/model/margin.py at the same codes, on the
* model bench's block runs made by hand one at a time): 6.5 % at tt (margins 0.392 model / 0.420 transistors
* UI; the first cut's 0.17 %), 0.34 % at slow (0.324 / 0.326; 3.62 %). At tt the model's D2 and D3 instants
* sit 11 to 12 ps earlier than the transistors' (the model then took one rotator's phases for all four) and the
* buffer's extra 30 ps of delay put the data samplers on the early side of the eye's centre at these codes,
* where that error counts; the crossings agree within 1.4 ps.
* The first cut's figures are its lane bench's, on the logic's codes, which these fixed codes are.
* All the figures above drive the samplers of 8/0.3 input pairs. With the samplers' 3/0.15 pairs (the load
* then about 62 fF a side, the estimate above) and the balanced clock loads, the whole lane in the
* clean-clone CI run of 3fdfbe2 (2026-12-20) gave at tt / slow / fast 0 errors in 264 bits, eye_width_ui
* 0.953 / 0.955 / 0.951 and model_agreement 1.22 / 2.83 / 0.24 %, with this buffer unchanged; its current was
* not cut further for the lighter load.
* Sampler row (row sampler_resolve, bench sampler at slow, 16 mismatch samples, the samplers on this buffer's
* outputs; schematic; the clean-clone CI run of bf05f69, 2026-12-21): resolve 366.3 to 375.8 ps (at most 400),
* set by the sampler's own latch (rx/sa_sampler.sp). The bench also prints kickback_mv, no run of which on
* today's sampler is quoted here.
* Current: 0.62 mA tail + 50 uA in XM0, 0.67 mA from VDD at every corner (1.21 mW at 1.8 V).
* Assumes: IB sourced 50 uA (bias IBIN); inputs at 1.2 V common mode with up to +-0.73 V differential; a load
* of eight sa_sampler inputs (above) and 200 um of wire a side, which are the neighbours', not in this file.
* No wire load inside: the buffer's own nets are short next to the output wire, which the level above holds.
.subckt rx_inbuf INP INN OUTP OUTN IB VDD VSS
XM0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 VDD OUTN sky130_fd_pr__res_generic_po w=1.4 l=18.56
XR2 VDD OUTP sky130_fd_pr__res_generic_po w=1.4 l=18.56
.ends rx_inbuf
