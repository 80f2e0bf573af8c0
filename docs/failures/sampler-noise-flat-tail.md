# Sampler noise window: the flat tail of the impulse sensitivity is an offset of the reference run

Seen: hand runs of bench/model/sampler_noise.sp on the schematic (2026-12-21), while cutting its CPU time.
The deck's impulse scan read h(tau) flat at about 1e-5 of its peak over the whole precharge phase
(-1.31e8 per volt-second from -1020 to -420 ps at tt, within 1 %), which its comment took for the tail
node remembering the input. With CLK's source moved 0.4 ns earlier (build/co/sn_s_tt; the zero-input
run's null pulse, PULSE(0 0 1n ...), then came after the observation instant), h at -420 ps read -1.4e6
(under 1e-7 of the peak), and every other h moved by the same +1.31e8: the main lobe by under 0.1 %, the
tail after +60 ps by 1 to 40 %. The centroid (isf_centre_ps) then moved by +0.17 ps, vx_v by -15 mV and
noise_uv_rms by +1.35 % at tt (build/co/sn_c_tt).

Cause: numerical, not the circuit. h is (y(pulse) - y(no pulse)) / area at 200 ps after the edge, from two
transients. The run without a pulse still has its null pulse's four breakpoints, at 1.0 ns in the former
deck (84 ps before CLK's edge at tt, 131 ps at slow), where each pulsed run has them at its own tau. The
changed step sequence near the edge offsets that run's AN - AP by about 10 nV (1.31e8 x the pulse's area of
8e-17 V s), under ngspice's vntol of 1 uV, and the offset enters every h alike. It weighs in the centroid
through the long lever arm of the precharge phase, and the noise figure follows the centroid (the bias
point's XP/XN fall fast there: about 7 % a picosecond).

What was done: the deck keeps the null pulse at the same place against CLK's source (0.2 ns after its fall)
where it moved the source earlier, so its figures stay those of the former deck (teff within 0.01 %, the
centroid within 0.011 ps, the noise within 0.08 % at tt and slow), and its comment says what the flat
stretch is. Not done: the cleaner window (the null pulse after the observation instant, or a reference copy
of XT's circuit without a pulse in every run, which cancels the step sequence exactly) moves
noise_uv_rms by about +1.4 % at tt, more than the model bench's tolerance for a change that only saves
time; it is a change of the figure, for the project to decide and then to take through the model bench and
the lanes' model agreement.

Since (2026-12-21): the residue is not one constant: a null pulse's place moves AN - AP by amounts that
differ near the edge (on the drawn sampler's extraction by more than the window's peak response), which made
the deck fail there (the failure note on the sampler noise deck and the drawn sampler). The deck now takes
each h as the central difference of +-20 uV pulses with the same breakpoints; on the former cell's schematic
at tt noise_uv_rms moved from 901.5 to 870.9 uV (-3.4 %) and the centroid by -0.39 ps.
