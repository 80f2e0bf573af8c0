# Model: the front-end deck's 4 ps gear step moves the pads' pulse against the channel's S-parameters

Seen: the channel as a scikit-rf Network (model/channel.py: the bench ladder's .ac S-parameters, the
receiver's .ac load of bench/model/rx_load.sp, the transmitter of bench/model/frontend_tx.py) against the
front-end transient's pulse (params.pulse_in_v) at 2 Gb/s, on the params of the last clean-clone CI run at
tt, slow and fast and on build/co/before_tt at tt (hand runs of bench/model/estimate.py --modes hr,fr
--channel bench-ladder, 2026-12-20): peak and main cursor within 0.26 %, the first post-cursor within
0.23 mV, the eye's opening at 1e-12 within 1.03 ps (0.23 %), but the peak 6.9 to 7.6 ps later in the
Network and the first pre-cursor 0.9 to 1.2 mV lower (tt 0.25 against 1.25 mV).

Cause: the transient, not the Network. The ladder alone (bench/channel_ac.pulse_tran into 50 ohm a side,
1.45 V open-circuit bit, a hand run) with the deck's method (gear, 4 ps maximum step) puts the peak 5.8 ps
early (689.2 against 694.4 ps with gear at 1 ps and 695.0 ps with the trapezoidal rule at 0.5 ps, which
the FFT of its SDD21 gives too), 0.26 % low, and its pre-cursor 2.8 against 0.6 to 0.8 mV: the 4 ps step
against sections of 6.3 ps rounds and advances the pulse's top. The 50 % point of its rising edge moves by
1 ps only, and the eye's opening (the crossings) by under 1.1 ps.

What was done: the check's first draft judged the first pre-cursor within 1 mV too; it failed there at tt
(1.00 mV) and slow (1.20 mV) and passed at fast (0.90 mV), which is this step's error, so the check judges
the peak, the main and the first post-cursor, the peak's time (10 ps) and the eye's opening, and
prints the pre-cursor. The front-end deck was left as it is (its own header gives
what 4, 6 and 10 ps moved): a 1 ps step there would take up to four times its time points in every
model and lane bench run for under 1.1 ps of the eye.
