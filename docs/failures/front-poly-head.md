# front: res_generic_po has no head resistance in this kit's model

- Seen: a 5 x 1 um res_generic_po read 9.73 ohm at tt and a 10 x 10 um one 48.39 ohm: both are
  48.2 ohm/sq x l / (w - 0.056 um) with tc1 = 8.9e-4 /K about 27 C, and nothing added at the ends.
- Cause: in libs.tech/combined models_resistors.spice, res_generic_po is r = sw_rp1 * l / (w - dw) + r
  (r = 0 by default); the head terms are in res_high_po and res_xhigh_po only. The project's tool facts say
  a 50 ohm res_generic_po must count its heads; for this model the heads are zero.
- Fix: rx_term sizes its 50 ohm on the body alone: w = 8, l = 8.26 um, 50.03 ohm a side at tt (tb_rx_front
  rdiff_dc_ohm = 100.06). The real contacts of a drawn resistor will add a little; the layout's
  extraction will say how much.
