* rx_inbuf: CML input buffer of the receiver, no boost (no peaking, no CTLE).
* Topology: one resistor-loaded NMOS differential pair. INP/INN (the pads, 1.2 V common mode from the far-end
* transmitter) drive the gates of XM1/XM2 directly; XM1's drain is OUTN and XM2's is OUTP (non-inverting:
* OUTP - OUTN follows INP - INN). Tail XMT mirrors the one unit diode XM0 on IB (docs/interfaces.md, "Bias").
* Sizes and why:
*  - XM0: sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1, the interface's unit diode: IB sinks 50 uA here (V(IB) about
*    0.84 V at every corner, tb_rx_front ib_pin_v).
*  - XMT: the same unit, m=28. Its drain (the pair's common source) sits at 0.39..0.43 V at its lowest
*    (tb_rx_front tail_min_v, slow and tt) against 0.84 V on the diode, so it gives about 26.5 x IB rather
*    than 28 x: a 1.28 mA tail at tt. m=28 (rather than 24) keeps the fast corner's swing above +-0.35 V.
*  - XM1, XM2: sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 (20 um each). Low threshold for headroom: with
*    the gates at 1.2 V the common source stays near 0.4..0.6 V, which the tail needs at slow. 20 um puts
*    the pair at about 0.2 V of overdrive: it steers fully with about +-0.25 V at the input, small-signal
*    gain 1.9 (5.6 dB), so a channel-closed eye is amplified and a long run is limited to the full swing.
*  - XR1, XR2: sky130_fd_pr__res_generic_po w=2 l=13.45, 333 ohm at tt (48.2 ohm/sq x 13.45 / 1.944 um of
*    effective width; this kit model adds no head resistance to res_generic_po). 333 ohm x 1.28 mA gives
*    +-0.43 V differential on a long run at tt, common mode VDD - 0.22 V; at slow (R about +25 % with
*    temperature) +-0.54 V and VDD - 0.28 V, at fast +-0.35 V and VDD - 0.18 V. w = 2 um holds 0.64 mA.
* Bandwidth: 333 ohm against about 105 fF a side gives 6.1 GHz at tt, 4.7 GHz at slow, 7.6 GHz at fast
* (tb_rx_front bw_ghz), on that bench's stand-in for the samplers (eight nfet_01v8_lvt W=4 L=0.15 gates,
* about 55 fF, the first sampler's pair) with 30 fF of wire, the pair's drains and Cgd. The sampler as it
* now is (sa_sampler: nfet_01v8 8/0.3 input devices, 21 fF a side while evaluating and 7 fF while
* precharging) loads each output with about 112 fF on average (four of the eight evaluate at any time), so
* the real pole is about 160 fF a side, some 3 GHz at tt by the same resistance: an estimate from those
* capacitances, not a bench figure. The lane's eye at the sampler inputs (0.95 UI at every corner, bench
* lane) shows no visible ISI at 2 Gb/s on the real samplers.
* Current: 1.28 mA tail + 50 uA in XM0, 1.33 mA from VDD at every corner (2.4 mW at 1.8 V).
* Input capacitance: 32 fF a side, driven differentially at 100 MHz (tb_rx_front cin_ff).
* Assumes: IB sourced 50 uA (bias IBIN); inputs at 1.2 V common mode with up to +-0.73 V differential
* (seen working at slow with twice the interface's launch level); a load of eight sa_sampler inputs (above)
* and 200 um of wire a side, which are the neighbours', not in this file.
* No wire load inside: the buffer's own nets are short next to the output wire, which the level above holds.
.subckt rx_inbuf INP INN OUTP OUTN IB VDD VSS
XM0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 VDD OUTN sky130_fd_pr__res_generic_po w=2 l=13.45
XR2 VDD OUTP sky130_fd_pr__res_generic_po w=2 l=13.45
.ends rx_inbuf
