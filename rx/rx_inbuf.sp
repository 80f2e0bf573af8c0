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
* Bandwidth chosen: three times the former current (XMT m=14, 0.62 mA; 1.5 times the first cut's) at the
* same I R, so a third of the load resistance, for the matched samplers' 8/0.3 pairs (about 167 fF a side,
* above). Two things set it (failure notes samp-matched-front-settling and samp-matched-hysteresis): bench
* retime's D0 must see the pins cross zero within 250 ps of the pads' change after a saturated bit (about
* 3.4 time constants to +20 mV; the former sizes crossed 243 ps late at slow, twice the current still 3 to
* 4 ps late), and the trip point's hysteresis from the neighbours' kicks through this output resistance
* (halving R halved it on one sample). Bench retime at offset 0 decides D0 right at slow, tt and fast
* (build/co/rt3_slow, rt3_tt, rt3_fast, 2026-12-21). The former sizes on these 8/0.3 samplers: output
* pole 111 / 143.5 / 90.5 ps at tt / slow / fast on the model bench's front-end deck (hand runs;
* the first cut's 58.5 / 73.5 / 48.5 ps); not re-fitted with these sizes.
* Sizes and why:
*  - XM0: sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1, the interface's unit diode: IB sinks 50 uA here (V(IB) about
*    0.84 V at every corner, tb_rx_front ib_pin_v).
*  - XMT: the same unit, m=42 (three times the former m=14). Its drain (the pair's common source) sits
*    below the diode's 0.84 V (tb_rx_front tail_min_v 0.449 V at tt), so it gives less than 42 x IB:
*    about 1.95 mA at tt (39 x IB; idd_inbuf_ma 1.999 less XM0's 50 uA).
*  - XM1, XM2: sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 (40 um each; m=4 before the matched samplers):
*    twice the width for three times the current keeps the overdrive near 0.17 V (0.14 V before), so the
*    pair still steers fully within the 0.3 V of bench retime's large bit and the channel's +-0.36 V; gain
*    at the pins 2.18 / 2.30 / 2.05 at tt / slow / fast (bench retime's inbuf_gain; 2.55 before: gm grows
*    as root six, R falls three times). Low threshold for headroom: with the gates at 1.2 V the common
*    source stays near 0.45 V, which the tail needs at slow. The width is not cut below m=4 for the pair's
*    offset under mismatch (docs/failures/front-inbuf-pair-offset.md). Input capacitance 66.8 fF a side
*    (tb_rx_front cin_ff; 34.8 fF with m=4).
*  - XR1, XR2: sky130_fd_pr__res_generic_po w=2.8 l=12.64, 222 ohm at tt (48.2 ohm/sq x 12.64 / 2.744 um of
*    effective width; this kit model adds no head resistance to res_generic_po), a third of the former
*    666 ohm for three times the current, so I R and the samplers' common mode stay: pins' common mode
*    VDD - 0.280 / 0.220 / 0.181 V at slow / tt / fast and 519 / 432 / 362 mV at the pins for 0.3 V at the
*    pads (bench retime's operating points, build/co/rt3_*, 2026-12-21). w = 2.8 um carries the whole tail
*    on a long run at about 0.66 mA per um of width (the first cut's w = 2 carried 0.64 mA per um).
* Bench figures (tb_rx_front, schematic, tt, build/co/fr3_tt, 2026-12-21): idd_inbuf_ma 1.999,
* gain_db 6.79, bw_ghz 3.70 on the bench's stand-in (all eight samplers evaluating: a lower bound), cin_ff
* 66.8, delay_rise_ps 47.5, out_swing_pos_v 0.440, out_cm_below_vdd_v 0.221, tail_min_v 0.449, ib_pin_v
* 0.841, eye_out_width_ui at 20 mV 0.93 over 236 bits (the pads' 0.93), eye_out_mv 790.
* The former sizes (XMT m=14, XM1/XM2 m=4, 666 ohm) gave idd_inbuf_ma 0.670 / 0.672 / 0.671 at tt / slow /
* fast, bw_ghz 1.33 / 1.03 / 1.65, delay_rise_ps 113 / 144 / 94. The model bench's
* front-end deck with the former sizes (hand runs, tt / slow / fast): idd_frontend_ma 2.928 / 2.911 / 2.946 (rx_inbuf, bias, the
* eight samplers and their clock buffers; 3.587 / 3.577 / 3.617 with the first cut), fe_noise 0.65 / 0.81 /
* 0.52 mV rms.
* The lane's figures below (to "not cut further") and the model bench's above are of the former sizes
* (XMT m=14, XM1/XM2 m=4, 666 ohm loads), not re-run with these.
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
* Sampler row (bench sampler at slow, 16 mismatch samples, the drawn sampler's extraction, these sizes;
* build/co/sp3_slow16, 2026-12-21): hyst_mv -1.36 to +0.49 (11 of 16 within +-1 mV; -2.58 to +1.51 with the
* former sizes), trip sigma 7.86 mV, resolve_ps 375.3 to 384.9, kickback 1.15 to 3.13 mV, runt_mv 84.2 to
* 532.7 (sample 15; held trials that flipped on six samples).
* Current: about 1.95 mA tail + 50 uA in XM0, 2.00 mA from VDD at tt (tb_rx_front idd_inbuf_ma; 0.67 mA
* before): 1.33 mA more, 2.39 mW at 1.8 V, 1.20 pJ/bit more at 2 Gb/s (an estimate; the lane not re-run).
* Assumes: IB sourced 50 uA (bias IBIN); inputs at 1.2 V common mode with up to +-0.73 V differential; a load
* of eight sa_sampler inputs (above) and 200 um of wire a side, which are the neighbours', not in this file.
* No wire load inside: the buffer's own nets are short next to the output wire, which the level above holds.
.subckt rx_inbuf INP INN OUTP OUTN IB VDD VSS
XM0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=42 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 VDD OUTN sky130_fd_pr__res_generic_po w=2.8 l=12.64
XR2 VDD OUTP sky130_fd_pr__res_generic_po w=2.8 l=12.64
.ends rx_inbuf
