# c2c-fault-firmware-centre: the converter fault no longer fails tracking_ber, and its slow run gives no value

- Seen: the faults check of the clean-clone CI run of 45ec432 (2026-12-20), fault c2c_ck_pullup_length
  (cml2cmos's CK pull-up w=0.42 for w=2, schematic and layout alike), bench model on the patched copy
  (build/signoff/giquart/faults/c2c_ck_pullup_length/run/spec/model of that clone):
  - tt: log10_ber -29.25 (the row's limit -12: met, so not caught); the firmware centred the data offset at
    -3 / +3 (+1000 / -1000 ppm), where the clean design centres at -1 / +1; margin_ui 0.139 (clean 0.29),
    margin_ui_spec 0.027 (clean 0.15);
  - slow: no value: bench/measure/supply.py failed on the supply gain slices ("code 60: 2 settled rising
    edges between 70.1 and 76.0 ns, need 3"): the patched converter's CK comes so late that the last code's
    dwell holds only two rising edges after its settling time;
  - the two corners ran side by side (both started 04:14:54), not one after another.
- Cause: the model bench now takes its error rate at the data offset that the firmware centres on (before:
  offset 0, where the fault gave -2.74 at tt). The firmware's offset sweep moves the data samplers back
  towards the eye's centre, which takes up most of the fault's CK-against-CKB skew at tt, so the binding row
  that named the fault is met on the faulty copy. The supply slices' measurement counts edges in a fixed
  window after each change, which the faulty converter's delay pushes out.
- Fix: not made in this session. Candidates: aim the fault at a row that sees the skew itself (the rotator
  row's INL taken on CK and CKB both would see the CK edge move against CKB, one corner); and give the supply
  slices' last code the same settled-edge count as the others (its dwell, or the window from the change's
  own edge), so that a slow converter gives a figure, not an error.
