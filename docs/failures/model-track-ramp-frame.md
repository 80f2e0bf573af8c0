# Tracked positions: a ramped frame was read as a constant bit period

Seen: model/track.py took each data sampler's position as tau = t - t_first - k UI_tx with UI_tx the bit period
at the start of the run, whatever the lane's frame. Under a frequency ramp (LaneModel's ramp, passed through
lane_kwargs) the bits are not evenly spaced, so the positions would have drifted by the ramp's accumulated phase;
under the sinusoidal jitter of the jitter tolerance (model/jtol.py) the same relation would have measured each
position against the unjittered frame, so the eye would not have seen the sampling point against its own bit.
No bench passed a ramp to track(); it was found while adding the jitter.

Cause: the relation was written for the constant frame only.

Fix: where the lane has a ramp or sinusoidal jitter, tau = t_s - bit_start(k) with k = round(bit_at(t_s -
tau_c)), the lane's own frame; the constant frame keeps its old relation, so the model bench's positions are
bit for bit as before. tests/test_model_track.py: zero jitter gives the positions of no jitter; 0.3 UI pp at
50 MHz, which the loop cannot follow, gives tau against sin(psi) a slope of about -75 ps (-A/2 UI); with
tau taken from the frame without the jitter the fit gives about 0 and the test fails (tried).
