# samp-matched-front-settling: the matched sampler's input load slows rx_inbuf past the retime bench's D0

- Seen: a scratch copy of bench retime's deck at slow (schematic, 2026-12-21, build/co/scr), the tested cycle
  alone at offset 0: the pins' differential after the saturated opposite bit (-0.3 V at the pads) crosses 0
  69.7 ps before D0's CLK edge with the former sampler (3/0.15 pair; +14.6 mV at the edge) and 65.4 ps
  after it with a 5/0.3 pair (-18.0 mV at the edge: D0 decides the +20 mV bit wrong, as an earlier attempt
  with 8/0.3 did in bench retime itself). With rx_inbuf at its first cut's current (twice the tail, half the
  load resistance: a scratch change of its copy in the deck, not of the block) the 5/0.3 pair's crossing is
  78.0 ps before the edge. The drawn matched sampler (8/0.3 pair, its extraction, all eight samplers;
  build/co/scr/dX3): the crossing 243 ps after D0's edge (-82 mV there), and still 3 to 4 ps after it with
  rx_inbuf at twice its current (dX3b, -1.1 mV at the edge). Bench retime on it (build/co/rt_new_slow, _tt,
  _fast): offset 0 fails at every corner, D0 wrong in both runs.
- Cause: rx_inbuf's output pole is R C on the samplers' load: the front end's current was halved when the
  samplers' pairs went to 3/0.15 (rx_inbuf's comment: about 62 fF a side), and a larger pair's gate while
  evaluating (four samplers at a time) raises C again. From saturation to +20 mV the output needs about
  3.4 time constants, which the bench asks within the 250 ps from the input's change to D0's instant.
- Fix: in rx_inbuf (another block): more current at the same I R for the heavier load; twice its current
  brought the 5/0.3 pair's crossing back ahead of the edge but leaves the drawn 8/0.3 sampler's 3 to 4 ps
  short. Not done here; the retime bench's stimulus is kept.
- Fixed (2026-12-21): rx_inbuf at three times its current (tail m=42, about 1.95 mA at tt), its pair twice as
  wide (m=8) and a third of the load resistance (222 ohm), I R and the common mode kept. Bench retime at
  offset 0 decides D0 right in both runs at slow, tt and fast (build/co/rt3_slow, rt3_tt, rt3_fast; those
  signoff runs stopped at the bench's 30-minute time-out during the search, the ends found by scratch
  copies of their decks that resume the search, build/co/scr/rs_slow and rs_fast). The stimulus is kept.
