# cml2cmos: delay supply sensitivity of the first cut

- Seen (tb_cml2cmos): converter plus clk_buf delay moved 0.385 ps/mV at tt and 0.45 ps/mV at slow
  (VDD +-20 mV), more than half of the 0.8 ps/mV that the rotator and clock buffers share at slow.
- Cause: per-stage probing at tt gave inv1 128 ps (6.8 ps of the 16 ps change over 40 mV), inv2 87 ps,
  inv3 64 ps, clk_buf ~100 ps. inv1 is slow because near its threshold it has little current to slew its
  output from a rail (the input ramps at only ~1 mV/ps), and that current depends on VDD/2 - Vt.
- Fix: inv1 three fingers instead of two; nfet_01v8_lvt for the signal-path nfets (more overdrive at the
  ~0.8 V threshold). Now 0.265 ps/mV at tt, 0.337 at slow, 0.17 at fast; delay 293 ps at tt. pfet_01v8_lvt
  needs L >= 0.35 um, so the pfets stay pfet_01v8.
