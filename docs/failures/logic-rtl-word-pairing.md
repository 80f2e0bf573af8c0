# Logic: the first 1:2 pairing gave a loop delay of one and a half words

Seen: the first demux_1to2 paired a transfer captured on a clk250 edge where clk125 falls (older) with the one
on the next edge, where clk125 rises (newer). On paper, against the model's LaneModel call timing (model
README, the AFE pipeline), a word's step then reached the controls 4 calls after its second transfer, which is
no whole number of words in model.loop.Loop (between latency_words 1 and 2), so the RTL's trajectory could not
have matched the model's loop step by step. Found before any simulation, from the timing of the registers.

Cause: the controls change where clk125 rises; a word that completes there waits half a word longer than one
that completes on the edge before.

Fix: a word is the transfer captured where clk125 rises (older) and the one on the next edge (newer); its word
register changes where clk125 falls, so the 125 MHz domain still reads it half a period later, race-free. The
loop delay is then a whole number of words (latency_words = 1 as kept, docs/failures/logic-loop-latency.md),
and the bench's trajectory case matched model.loop.Loop(1) over 799 words on the typical parameters (0 misses;
latency 0 and 2 missed 694 each).
