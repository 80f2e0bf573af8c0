# Lane: the behavioural divide-by-2 slipped at the supply steps

Seen: while the lane was closed on behavioural stand-ins (scratch decks, not kept), swapping in the
transistor front end and sampler gave 45 and then 103 errors in 296 bits. The errors began near 120 ns and
CLK250 showed two 3 ns periods in place of two 4 ns ones: the divider had slipped half a 250 MHz cycle, so the
16-bit words were reassembled out of order.

Cause: the stand-in flip-flop decided at the exact middle of its swing; with the package's neighbour current
released at 110 ns the die supply moved by tens of mV and the stand-in divider sat long enough at mid-level to
skip an edge. A stand-in artefact, not the transistor design's.

Fix: the stand-ins were not mended; the transistor tspc_dff and cmos_inv were swapped in next. With them
the same lane gave 0 errors in 296 bits, and the all-transistor code-0 runs at tt, slow and fast kept every
CLK250 period in their compared windows between 3.97 and 4.03 ns.
