# Jitter tolerance: the eye with moved neighbours cost the base eye's time per phase bin

Seen: a StatEye whose window bits start at k UI + d_k(psi) (model/jtol.py, JitterEye), built over the base eye's
whole grid (tau_c +- 1 UI, 501 points at QR, slow corner, the slow params.json of the clean-clone CI run of f942779 (its model bench)) with its log-domain sum, took
about 9.5 CPU s for the four QR data samplers; with 8 phase bins and about 7 amplitudes a search, three
frequencies and three modes, the eyes alone would have taken over an hour on 2 cores.

Cause: every bin needs the 4,096 window patterns x 21 tail levels again, and the log-domain sum (log_ndtr and
logsumexp per trip point) was about two thirds of the time.

Fix: each bin's eye spans only its positions (of all runs at that amplitude) and 40 ps (20 sigma of the random
jitter) each side, on the base eye's grid points, and sums the patterns' error probabilities in linear terms
(floored at 1e-300). About 2 to 3 CPU s a bin at QR. Against the base eye at zero jitter the rates agree to
2e-4 in log10 wherever they are above 1e-200 (tests/test_model_jtol.py checks 1e-3 on synthetic parameters).
The eye with moved neighbours is used from 20 MHz up, with extra searches at 10 MHz (with it) and 50 MHz
(without it) to show the difference.
