"""giquart's statistical model: the rotator code map, the loop, the time-domain lane model, the statistical eye.

Modules (model/README.md has the API):
- codemap: the rotator code map (code <-> SE/SO/W controls) and the four rotators' codes.
- loop: the Alexander early/late votes of a 16-bit word, the loop's step rule, and a loop with a latency.
- params: the parameters the model uses, with where each came from, read and written as JSON.
- lane: the time-domain lane model, one 250 MHz cycle a call, for the logic's bench.
- stateye: the statistical eye, bathtub and error-rate estimate.
- margin: the sampling margin of the data samplers at given codes (for the comparison with transistors).
"""
