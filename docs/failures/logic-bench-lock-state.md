# Logic bench: four of five lock checks failed on a lock seen before the start

Seen: the first run of bench `logic` (development run, synthetic model parameters) failed lock and centring for
start codes 16, 32, 48 and the half-UI code: "lock_state_word -3", max |E0 error| 6.7 to 7.7 codes; the start
from code 0, first in the case, passed.

Cause: the case looked for the first word in the sequencer's TRACK state from the register write that asks for
a start; the sequencer was still in TRACK from the previous start for the three words before it restarted.

Fix: the search starts at the word where the code counter loads the start code. Same run: all five locked in
129 words, max |E0 error| 2.72 codes over the 64 words after lock.
