# Logic bench: E0's phase error at +-3500 ppm read 6.6 and 8.0 codes when taken after the run

Seen: the first runs of bench `logic` (cocotb on Icarus; a development run on synthetic model parameters from
tests/model_synth.py, not the typical corner's) gave a largest |E0 phase error| of 6.64 codes at +3500 ppm and
7.97 codes at -3500 ppm over 2048 words, with means of -2.07 and -4.05 codes (both negative), while the model's
own loop (model.loop.Loop at the RTL's latency, closed around the same lane model) gave 4.2 and 4.1 codes with
means of +1.2 and -1.2.

Cause: the bench asked model.lane.LaneModel.phase_errors_s for each word's error after the run. The model
unwraps a code next to its latest one, so an early word's code landed whole 2 ns periods away from where it was;
at 3500 ppm a period is not a whole number of transmitter bits (7 ps short a period), and the error grew with
the code's travel (1,830 codes, 28 periods). The RTL's trajectory was right: the step-by-step comparison with
model.loop.Loop on the same words matched.

Fix: the harness takes E0's error at each A edge right after that edge's model call (bench/logic/harness.py),
where the model's unwrapped codes are that call's. Same runs: 3.79 and 4.31 codes, means +1.11 and -1.25.
