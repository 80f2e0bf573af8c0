* rx_term: the receiver's input termination.
* Topology: each pad (RXP, RXN) to the centre tap VTT through one untrimmed sky130_fd_pr__res_generic_po,
* giving 100 ohm differential; VTT is decoupled to VSS inside by two cap_mim_m3_1 plates and is not driven
* (the pads' 1.2 V common mode is the far-end transmitter's, through the channel).
* Sizes:
*  - XR1, XR2: w = 8 um, l = 8.26 um. In this kit's model (libs.tech/combined, models_resistors.spice) a
*    res_generic_po is r = sw_rp1 * l / (w - dw) with sw_rp1 = 48.2 ohm/sq at tt and an effective width loss
*    dw = 0.056 um; its tc1 = 8.9e-4 /K about 27 C. The model adds no head resistance of its own to this
*    device (the heads are in res_high_po and res_xhigh_po); a measured 5 x 1 um piece reads 9.73 ohm, which
*    is the body alone. So l = 50 * 7.944 / (48.2 * 0.9982) = 8.26 um: 50.0 ohm a side at tt and 25 C
*    (tb_rx_front: rdiff_dc). Untrimmed, it moves with the corner: 63.5 ohm a side at slow (res high,
*    125 C) and 41.2 ohm at fast (res low, -40 C): DC return -18.5 and -20.3 dB. w = 8 um keeps the worst DC current (a long run at
*    +-0.36 V differential, about 3.6 mA) under 0.5 mA per um of poly width.
*  - XC1, XC2: cap_mim_m3_1 30 x 30 um each, (30.15 um)^2 * 2 fF/um^2 = 1.82 pF each, 3.6 pF on VTT. The
*    differential signal cancels at VTT; the cap holds VTT for the common-mode part (pattern-dependent
*    imbalance and edge skew) so that each pad sees about 50 ohm to ground at high frequency.
* Current: none from the supplies (the transmitter's differential current flows pad to pad).
* Neighbours: rx_inbuf's gates on RXP/RXN (tens of fF), the channel's pad and ESD capacitance.
* Area: about 62 x 32 um (two MIM plates side by side; the resistors sit beside the pads).
.subckt rx_term RXP RXN VTT VSS
XR1 RXP VTT sky130_fd_pr__res_generic_po w=8 l=8.26
XR2 RXN VTT sky130_fd_pr__res_generic_po w=8 l=8.26
XC1 VTT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VTT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rx_term
