* rx_term: the receiver's input termination, with a weak common-mode divider on its centre tap.
* Ports: RXP RXN VTT VDD VSS (VDD added for the divider).
* Topology: each pad (RXP, RXN) to the centre tap VTT through one untrimmed sky130_fd_pr__res_generic_po,
* giving 100 ohm differential; VTT is decoupled to VSS inside by two cap_mim_m3_1 plates and held at 2/3 VDD
* by a divider of three equal res_xhigh_po from VDD to VSS (VDD - XRV1 - VTT - XRV2 - XRV3 - VSS), whose
* Thevenin resistance (about 40 kohm) is far above the transmitter's 25 ohm of common-mode source: while the
* far-end transmitter drives, the pads sit at its common mode (1.2 V on the bench); with it off (high
* impedance) they settle to 2/3 VDD, rx_inbuf's input common mode (1.2 V at tt), instead of floating.
* Sizes:
*  - XR1, XR2: w = 8 um, l = 8.26 um. In this kit's model (libs.tech/combined, models_resistors.spice) a
*    res_generic_po is r = sw_rp1 * l / (w - dw) with sw_rp1 = 48.2 ohm/sq at tt and an effective width loss
*    dw = 0.056 um; its tc1 = 8.9e-4 /K about 27 C. The model adds no head resistance of its own to this
*    device (the heads are in res_high_po and res_xhigh_po): a 5 um wide, 1 um long piece reads 9.73 ohm at tt
*    (tb_rx_vtt r_generic_5x1_ohm, build/co/vtt_tt, 2026-12-21), which is the body alone. So
*    l = 50 * 7.944 / (48.2 * 0.9982) = 8.26 um: 50.0 ohm a side at tt and 25 C (tb_rx_vtt zdiff_dc_ohm
*    100.06, build/co/vtt_tt). Untrimmed, it moves with the corner: 127.0 ohm differential at slow (res high,
*    125 C) and 82.4 ohm at fast (res low, -40 C) (tb_rx_vtt zdiff_dc_ohm, build/co/vtt_slow and vtt_fast,
*    2026-12-21): DC return -18.5 and -20.3 dB. w = 8 um keeps the worst DC current (a long run at
*    +-0.36 V differential, about 3.6 mA) under 0.5 mA per um of poly width.
*  - XC1, XC2: cap_mim_m3_1 30 x 30 um each, (30.15 um)^2 * 2 fF/um^2 = 1.82 pF each, 3.6 pF on VTT. The
*    differential signal cancels at VTT; the cap holds VTT for the common-mode part (pattern-dependent
*    imbalance and edge skew) so that each pad sees about 50 ohm to ground at high frequency.
*  - XRV1..XRV3: sky130_fd_pr__res_xhigh_po w = 0.69 um (a standard width of the kit's generator), l = 19.21 um,
*    body on VSS. The model: a body of 2000 ohm/sq x (l - 0.0592) / (w - 0.056) = 60.41 kohm and two heads of
*    188.2 / (w - 0.056 + 1.41) = 92 ohm each at tt: 60.6 kohm each, 181.8 kohm from VDD to VSS. Equal
*    devices keep the 2/3 ratio at every corner (their corner and temperature spread moves all three alike).
*    Their value sets the current (10 uA, 18 uW at tt: 0.16 % of the lane's 10.9 mW) against the common-mode
*    time constant with the transmitter off (the divider's 40 kohm on VTT's 3.6 pF and the channel's lines,
*    some 9 pF more): about 0.5 us.
* Figures (bench tb_rx_vtt, schematic, 2026-12-21, runs build/co/vtt_tt, vtt_slow, vtt_fast for tt / slow /
* fast; the transmitter through the bench channel with rx_inbuf's gates on the pads):
*  - transmitter off: the pads at 1.2002 / 1.1402 / 1.2602 V (2/3 VDD); before the divider they floated;
*  - differential impedance 100.06 / 127.02 / 82.42 ohm at DC and the same at 1 GHz (no imaginary part), as
*    the termination without the divider (100.06 ohm at DC and 1 GHz at tt, a hand run of the bench's .ac part
*    on the former rx_term, build/co/vtt_old_tt): the divider meets the pads only at VTT, where the
*    differential signal cancels;
*  - common-mode impedance, both pads to VSS: 40.40 / 46.44 / 34.34 kohm at DC (open before), 50.4 / 50.3 /
*    53.6 ohm at 1 GHz (50.41 before, at tt);
*  - divider current from VDD 9.91 / 8.19 / 12.24 uA;
*  - with the transmitter on, the pads' common mode moves by at most 0.21 mV from the transmitter's own
*    (1.0, 1.2 or 1.4 V);
*  - settling after the transmitter turns off (its 50 ohm rising to 1 Gohm over 1 ns), to within 1 mV of the
*    final level on both pads, the worst of the transmitter's common modes 1.0, 1.2 and 1.4 V: 3.07 / 3.82 /
*    2.66 us (from 1.2 V: 0.002 / 2.81 / 1.96 us).
* The lane at tt with the divider (bench lane, schematic leaves, extracted rotators, build/co/lane_vtt,
* 2026-12-21, with the wire estimates added to tspc_dff and giquart_afe at the same time): 0 errors in 264
* bits, eye_width_ui 0.952, margin_error_pct 1.12 %, 5.48 pJ/bit, against 0 in 264, 0.952 UI, 1.08 % and
* 5.44 pJ/bit in the clean-clone CI run of bf05f69 (the divider's 18 uW is 0.009 pJ/bit of the difference);
* at slow (build/co/lane_vtt_slow) 0 in 264, 0.954 UI, 2.95 %, 5.07 pJ/bit against 0 in 264, 0.954 UI, 2.97 %
* and 5.03 pJ/bit in that CI run; at fast (build/co/lane_vtt_fast) 0 in 264, 0.949 UI, 0.23 %, 6.11 pJ/bit
* against 0 in 264, 0.949 UI, 0.21 %, 6.07 pJ/bit.
* Current: 10 uA from VDD in the divider at tt (the transmitter's differential current flows pad to pad).
* Neighbours: rx_inbuf's gates on RXP/RXN (tens of fF), the channel's pad and ESD capacitance.
* Area: about 62 x 32 um (two MIM plates side by side; the resistors sit beside the pads; the divider's three
*  0.69 x 19.2 um strips beside the plates).
.subckt rx_term RXP RXN VTT VDD VSS
XR1 RXP VTT sky130_fd_pr__res_generic_po w=8 l=8.26
XR2 RXN VTT sky130_fd_pr__res_generic_po w=8 l=8.26
XC1 VTT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VTT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* common-mode divider: VDD - XRV1 - VTT - XRV2 - vtm - XRV3 - VSS, VTT at 2/3 VDD
XRV1 VDD VTT VSS sky130_fd_pr__res_xhigh_po w=0.69 l=19.21
XRV2 VTT vtm VSS sky130_fd_pr__res_xhigh_po w=0.69 l=19.21
XRV3 vtm VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=19.21
.ends rx_term
