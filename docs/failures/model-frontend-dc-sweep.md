# Model front-end deck: the DC sweep read the wrong pad voltages

Seen: the first runs of bench/model/frontend.sp at tt (development runs of the model bench, schematic blocks)
gave rx_inbuf's static transfer over only -0.2..+0.2 V at the pads, falling with the sweep, where the same
run's transient had the pads at -0.697 V for a long run of zeros; bench/model/build_params.py stopped with
"the DC sweep covers only -0.205..0.205 V at the pads".

Cause: two. (1) The transmitter's PWL sources had no DC value, so the dc analysis drove both sides at 0 V:
the pads sat at 0 V common mode. (2) With DC values added, a dc sweep that ran after the tran in the same
ngspice session still read wrong values (a cut-down copy of the deck: the transmitter's differential moved
1.1 V per volt of the sweep instead of 0.5, and the pads the other way); the same sweep before the tran, or
alone, gave the expected -0.697 V at the start and 0.48 V/V.

Fix: bench/model/frontend_tx.py gives each source the first bit's level as its DC value, and the deck runs the
dc sweep and the noise analysis first, then sets the sweep source back to 0 and runs the tran (which starts
from its own operating point: its first point reads -0.697 V, as before).
