# Logic bench: the offset case's return to 0 on a wide offset range

Seen: bench logic's offset case, run on a copy of rtl/ with the offset range set to -26..+14 (the range then
read from bench retime's slow and fast runs), failed one check: offset_recovers, with no checker error and no
sync loss but 4,080 bits compared in 256 words instead of 4,096 (one word not compared). With the placeholder
range (-8..+7) the same case had passed.

Cause: the case counted each offset's 256 words from 8 words after the offset write (4 words, then a register
read and the count clear). The loop's votes use the data samples as well as the edge samples (d[i-1], d[i],
e[i]), so with the data samplers on the crossings (-8) or past them (-13, -26) the loop wanders off the
crossing. Back at offset 0 it re-centres at a code a word, and the checker, which had lost sync, hunts again
for a word or two: that word fell in the counted window. Nothing in the logic was wrong; the bench's window
started before the loop could have settled.

Fix: each offset's count starts 64 words after its write (OFFSET_SETTLE_WORDS in bench/logic/test_logic.py:
half a period of slew is 32 words, and the checker needs two clean words). On the copy with -26..+14 the case
then passed, the return to 0 with 0 errors in 4,096 bits; no limit of the case changed.
