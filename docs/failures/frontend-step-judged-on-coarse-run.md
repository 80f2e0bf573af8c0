# Model: the front-end deck's 7 ps step was judged against a run that was not converged

Seen: a review ran the model bench's front-end deck against the trapezoidal rule at 1 ps. At its 7 ps
maximum step (the trapezoidal rule) the pads' pulse peaks 6.86 ps early at tt and 7.39 ps early at slow, and
its worst sample is off by 7.17 mV, 1.25 % of the peak, at tt (1.18 % at slow, 1.33 % at fast, 6.32 ps early
there): over the 1 % that the deck's
step was chosen to hold. The 7 ps step had been compared with gear at 4 ps (0.46 % then), and gear at 4 ps is
itself some 6 ps early (the failure note "Model: the front-end deck's 4 ps gear step moves the pads' pulse
against the channel's S-parameters"): the two coarse runs agreed with each other, not with the circuit. The
channel check's peak-time bar (10 ps) had been set wide enough to pass that error (it read 6.7 to 7.8 ps in
the clean-clone CI run of d3cb5f4 at the three corners).

Cause: a coarse step judged against another coarse step. On the channel's 1 mm sections (some 6 ps long) a
maximum step of 4 to 7 ps rounds the pulse's top and advances it, whatever the method; only a step well
under the sections' length (1 ps) converges. Gear at 1 ps agrees with the trapezoidal rule at 1 ps within
0.52 ps and 0.09 % of the peak (tt), and the Network of the channel check (the FFT of the ladder's
S-parameters) with both within 0.4 ps.

Fix: the deck's step is 5 ps (0.68 % at tt, 0.64 % at slow, 0.71 % at fast, the peak 3.5, 4.0 and 3.0 ps
early; 6 ps held 0.97 and 0.91 % at tt and slow, too near the bar), at 28 % more Newton iterations in its
transient than 7 ps; the channel check's peak-time bar is 6 ps (the check reads 3.75, 4.34 and 3.46 ps at tt,
slow and fast on the 5 ps deck). Hand runs of the deck's transient on the CI run's corner headers and
netlist, schematic, 2026-12-22: build/fe/tt_trap1, tt_gear1, slow_trap1, fast_trap1 (converged), tt_trap4 to
tt_trap7t, slow_trap5, slow_trap6 and fast_trap5 (the steps); the model
bench at tt on the new deck: build/co/model_fe. Judge a step against a converged run, not against another
coarse one.
