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
- Fix: the supply slices' deck (bench/model/supply_gain.sp) holds its last code 1 ns longer. Every code's
  window runs from 2 ns after the change into it (read at the controls' mid-swing, about 0.1 ns into the ramp)
  to the next change, 5.9 to 6 ns, three rising edges wherever they fall; the last code's window ended at the
  run's end, where an edge within 0.1 ns of it was cut. With that, the model bench on a patched copy
  (signoff sim in a patched clone on this machine, 2026-12-20) gave at slow log10_ber -3.253
  (row tracking_ber missed: the fault caught there; reset_to_centred 38.2 us, margin_ui 0) and at fast
  below 1e-30 (met; 12.1 us). The fault stays on row tracking_ber: it is caught at the slow corner, where the
  firmware's centring cannot take up the skew. Its patch's first lines say so.
- Also tried on the same patched copy: the supply row (bench supply at slow) gave 0.7446 ps/mV against the
  row's 0.8 (clean 0.529): the weak pull-up's edge moves with VDD, but not enough for that row to catch it.
