# faults: candidate slips that gave no catch

Schematic runs of 2026-12-19, each slip applied to a copy of the project (run folders under /tmp/fault/,
not kept).

## Supply sensitivity (row supply_sensitivity, limit 0.8 ps/mV at slow)

- Seen: screened at slow on a shortened copy of the supply deck (codes 0, 4 and 8 only, the measurement's
  code list cut to match; a screen, not the row's figure). The clean copy read 0.387 ps/mV there.
  - cml2cmos, coupling capacitors 6.5 x 0.65 um for 6.5 x 6.5: 0.395. Bias resistors l=3.1 for l=31: 0.390.
    The AC coupling sets the crossings' place, not their supply sensitivity.
  - cml2cmos, inv1 (or inv2) at l=1.5 for l=0.15: CK stops switching ("no settled rising edge"): the post
    script fails, which is a crash, not a catch.
  - cml2cmos, output drivers without m=2: 0.415; signal-path nfets nfet_01v8 for nfet_01v8_lvt: 0.475; every
    pfet pfet_01v8_hvt: 0.711. All under the limit.
  - clk_buf: XMp2 without m=7: 0.440; every pfet hvt: 0.407; XMn1 at l=1.5: 0.692; XMn2 at l=1.5: 0.492; both
    output devices at l=1.5: 1.078; XMp2 alone at l=1.5: 1.150.
- Kept: clk_buf XMp2 at l=1.5 (tests/faults/clkbuf_pullup_length.patch). The full supply bench at slow reads
  1.150 ps/mV against 0.387 clean (bench supply, slow, schematic; /tmp/fault/copy1 and copy0, build/fault/).

## Tracking error rate (row tracking_ber, log10 at most -12)

- Seen: the model's eye is tall and its margin is in time: clean log10_ber -10950 at tt, -11490 at slow,
  -4607 at fast, margin_ps 55, 61 and 40 (bench model, build/model/tt, slow and fast, 2026-12-19). A
  front-end slip that closes the eye in voltage also takes rx_inbuf's gain away, and the sampler deck (in
  the model bench) then finds no trip point within its +-40 mV search at the pads, and the bench fails
  to run: no catch (reasoned from the sampler deck's search, not run).
- CK/CKB skew from one slow CK pull-up (cml2cmos XM3np), screened on tb_cml2cmos (skew at the converter's
  pins, where the rotator deck measures): l=0.3 67 ps at tt; l=0.5 154 ps at tt, 174 slow, 124 fast; l=1
  396 ps at tt, 454 slow (near a whole UI of 500 ps; not run in the model); l=1.5 687 ps at tt, and at
  slow CK no longer reaches 80 % of VDD (the deck's edge measure fails).
- Kept: XM3np at l=0.5 (tests/faults/c2c_ck_pullup_length.patch). Bench model on a patched copy: CKB rises
  163 ps (tt), 185 ps (slow) and 132 ps (fast) early of half a period after CK in the rotator deck's table
  (8, 10 and 8 ps clean); log10_ber -3.617 at tt, -2.854 at slow (rows missed) and -23.2 at fast (met:
  margin_ps 8.7 there against 40 clean) (bench model, schematic; /tmp/fault/copy2 and copy3, build/fault/).
  The faults were run by hand on patched copies, not through signoff's own fault run.
