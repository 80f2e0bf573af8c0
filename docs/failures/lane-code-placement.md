# Lane: code 0 put the data samplers 77 ps from the crossings at typical

Seen: the first transistor lane runs, all with edge code 0 and offset 0, gave 0 errors in 296 bits at tt, slow
and fast, but bench/choose_codes.py found the edge sampler E0's clock 173 ps after the eye's crossings at tt,
190 ps before them at slow and 75 ps after them at fast. At tt the data samplers therefore sat 77 ps before the
next crossing: the eye was wide enough, but the margin was not centred.

Cause: the bench phases, the channel and the receiver's delays (rotator about 250 ps, converter and clock
buffer about 290 ps at tt, more at slow) set where code 0 lands, and they move with the corner.

Fix: the lane's code file holds a code for each corner, chosen by bench/choose_codes.py from the code-0 runs
(tt 58, slow 6, fast 62), as a tracking loop would find its own at each corner. The codes that the logic
finds on the model will replace them.
