# Firmware: an even clean run's middle rounded away from the loop's own centre

Seen: on the model bench at slow on the code of 2bae2a1 (the model, the firmware on the RTL closed around
the time-domain model), the firmware's sweep at
-1000 ppm found the clean run -6..5 (edge -7: 21 errors and 5 sync losses in 768 bits; +6: 30 errors and 5
sync losses in 704 bits). Its middle -0.5 was rounded to -1, towards the edge that was the less unclean
(errors plus 16 a sync loss: 101 against 110), and the estimates took the tracking mode's margin there:
margin_ui 0.2677 UI at the offsets 0 / -1 (+1000 / -1000 ppm), below the stretch row margin_1e12's 0.3 UI
at slow, where the model gives 0.3242 UI at offset 0.

Cause: the rounding rule was made for the earlier first-order tracking mode, which lagged the data by about
a code at +-1000 ppm, so the eye's middle at 1e-12 sat a code off 0 and the edges' errors told which way.
The loop that ships is the second-order tracking mode (docs/loop.md; model/loop.py; rtl/loop_track.sv): its
frequency path takes the offset, so it has no lag, and at OFFSET 0 its data samplers sit half a UI from the
crossings that its edge samplers track. 0 is then the loop's own centre, and the counts at the two edges
(1,024 bits a point, fewer where a sync loss dropped words) are a few errors apart: they decide nothing at
1e-12.

Fix: fw/src/giquart_fw.cpp, set_centre(): where both sides have an edge, an even run's middle is rounded
towards 0 (of the two middle offsets, the one nearer 0); an odd run keeps its one middle; HR's open-side
rule is as it was. badness() is gone. The firmware's tests follow the rule (fw/README.md, "The centring
rule's tests").

After, the model bench at slow on the code of c7f252a (`signoff sim signoff/giquart.toml model --corner slow
--out build/co/m_slow -j 2`; the model, the firmware on the RTL): the same clean runs, -6..6 at +1000 ppm
(centre 0) and -6..5 at -1000 ppm, now centred on 0: margin_offset_p1000 / _m1000 0 / 0, margin_ui 0.3242
UI (162.1 ps; the row margin_1e12 met at slow on the model), margin_ui_spec 0.1632 (0.09531 before),
log10_ber and log10_ber_holdoff -30 (floored), lock_time_us 17.718 (as before).

At tt on the same code (build/co/m_tt, the same command at `--corner tt`, the bench on two cores): both
sweeps found the odd run -6..6 (centre 0, 6 / 6 codes), which the rule leaves as it was, and every figure
came out as the model bench at tt gave it before (model/README.md, "Results"): margin_ui 0.2972 (the row
missed at tt, where it is not judged), margin_offset_p1000 / _m1000 0 / 0, margin_ui_spec 0.1345,
lock_time_us 17.718, lock_time_us_hr 31.19, lock_time_us_fr 2.326, margin_ui_hr 0.3047, margin_ui_fr 0.398,
every rate -30.
