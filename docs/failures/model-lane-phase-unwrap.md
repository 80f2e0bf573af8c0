# Lane model: phase errors of a long run at +-1000 ppm read tens of picoseconds off

Seen: model.lane.LaneModel.phase_errors_s, called with the loop's codes after 4,000 calls at +1000 and -1000
ppm (synthetic parameters: ideal pulse and rotator), gave the edge samplers 40 ps and 102 ps off the crossings
while the recorded instants of the same run were within the loop's dither of them.

Cause: the function unwrapped the codes afresh (ROT0's code taken as 0..63), which drops the whole periods
that the model's own unwrapped code had gathered; with a frequency offset a period (2 ns) is not a whole
number of the transmitter's bits, so each period dropped moved the result by 2 ns x ppm.

Fix: the codes are unwrapped next to the model's own ROT0 code (as cycle() does), without changing the
model's state; tests/test_model_lane.py checks the drift per cycle at +1000, -1000 and +3000 ppm.
