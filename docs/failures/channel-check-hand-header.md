# Model: a hand-made corner header put the channel's check 7 to 9 % off at slow and fast

Seen: the first hand runs of the channel's check at 2 Gb/s at slow and fast (bench/model/rx_load.sp by hand,
then bench/model/estimate.py --modes hr,fr --channel bench-ladder on the params of the last clean-clone CI
run, 2026-12-20): the Network's main cursor 7.4 % below the front-end transient's at slow and 9.0 % above
it at fast, where tt agreed within 0.2 %. The receiver load read 110.1 ohm at slow and 94.4 ohm at fast
against the 126 and 82 ohm that the transient pulses' DC levels imply.

Cause: the hand-made headers for the load deck took the kit's slow and fast sections (ss / ff, the
rescap files of high and low resistance) but kept parameters_res_nom.spice and parameters_cap_nom.spice;
signoff's corner header (build/co/int_model_slow/spec/model/slow/header.spice of the main tree) includes
parameters_res_high.spice and parameters_cap_high.spice (low at fast), which set rx_term's poly resistors.

Fix: the headers with signoff's parameter files (diffed against signoff's slow header: only the title line
differs): 127.0 and 82.4 ohm, and the check within 0.26 % at both corners. The model bench itself runs the
load deck under signoff's header, so this touched the hand runs only (build/h/rx_load_slow, _fast).
