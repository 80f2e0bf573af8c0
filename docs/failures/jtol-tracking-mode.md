# Jitter tolerance: the tracking mode (the loop that ships) takes less than the specification's loop

Seen (model, slow params of the clean-clone CI run of e1d6441; `make jtol` in two parts, build/co/jtol_qr and
build/co/jtol_hrfr; docs/jtol.md has the whole table):

1. **FR: the tracking mode drifts off a +-1000 ppm offset with no jitter at all.** Its search at 50 kHz found no
   passing amplitude: all 14 amplitudes tried, 0.59 down to 0.032 UI pp, fail (stop by count; a run there is
   600 + 7,500 words, 65 us). Without sinusoidal jitter (build/co/fr_nojitter, FR, 600 + 7,500 words, seeds 1
   and 2): at +1000 ppm the data sampler's mean position moves from 132 ps to 840 ps after the eye's centre in
   steps of about 88 ps each tenth of the run (750 words, 6 us: the loop some 15 ppm slower than the offset),
   and the run's estimate is 10^-3.5 (its last tenth 10^-3, the positions across the whole UI: a slip);
   -1000 ppm the same with the sign turned (10^-3.3). The hold-off was engaged in every measured word and
   blocked about 1,356 steps in the run. The specification's loop on the same runs stays within 14 ps of the centre
   (below 10^-38,000). So FR's tracking mode tolerates jitter at 0.1 MHz and above only because its runs there
   are shorter than the drift's time to the eye's edge: its 0.1 MHz figure (0.23 / 0.24 UI pp, three
   periods, 3,750 words) is bounded by the run's length as much as by the jitter. With ten periods at 0.1 MHz
   (12,500 words) nothing passed down to 0.018 UI pp (14 amplitudes; build/co/repro fr_ship01_p10).

   Cause: engaged, the hold-off allows one step in three words; in FR a word has four pairs and its lead
   carries over words until a decision clears it, and a decision blocked by the hold-off clears the lead as
   well (model.loop, rtl/README.md), so on PRBS7 the mode slews a little below the 1,000 ppm offset. The
   rate gate judges the loop's own net steps (at most 72 in 256 words, 1,099 ppm), which stay below its limit
   because the loop is slew-limited: the gate never hands the offset back to the specification's loop.

2. **QR and HR: at low jitter frequencies the tracking mode's tolerance is 2.7 to 5 times below the
   specification's loop's.** QR at 0.1 MHz 3.6 / 3.7 UI pp (pass / fail) against 18 / 19, at 0.5 MHz 0.79 /
   0.80 against 3.8 / 3.9; HR at 0.1 MHz 2.2 / 2.3 against 5.9 / 6.0. At those passing ends the hold-off was
   engaged in only 54 to 59 % of the measured words (QR and HR, 50 to 200 kHz): the rate gate closes while the
   jitter's slope adds to the offset and opens again as it falls. A likely cause, not measured here: the
   handover's lag (the gate judges every 64 words over the last 256, so a rising slope meets a loop that
   slews at most 1,302 ppm for up to 320 words before the specification's loop's 3,814 ppm takes over). From
   5 MHz up both loops flatten near the eye's own margin: QR 0.31 to 0.37 UI pp (the tracking mode) against
   0.20 to 0.45 (the tracking mode better at 10 MHz, 0.34 / 0.35 against 0.20 / 0.21, worse at 5 and 20 MHz),
   HR 0.40 to 0.41 against 0.37 to 0.48, FR 0.40 to 0.42 against 0.47 to 0.51 (passing ends).

Fix: none here. This measurement calls model.track(..., holdoff=True / False) and leaves the loop
(model/loop.py, model/track.py, model/modes.py, rtl/loop_holdoff.sv) as it is, so that a changed tracking
mode drops into it: `make jtol` then judges it on the same runs. No row judges the jitter tolerance; the model
bench prints jtol_uipp_10mhz (the tracking mode, QR, 10 MHz), where it is the better of the two loops, so
the bench's figure does not show this shortfall.

## After the second-order tracking mode

The tracking mode was then made a second-order loop (a frequency path that takes the offset, a phase path
on two decisions with a hold-off, a release after twelve decisions the same way; model/loop.py). `make jtol`
on the same slow params (build/co/jtol_all and build/co/jtol_qr714, the code of eb086f6; docs/jtol.md has the
tables) gives:

1. **FR holds +-1000 ppm**: every FR search passed, 10 / 11 UI pp at 50 kHz (none passed before), 5.6 / 5.7
   at 0.1 MHz (0.23 / 0.24 before).
2. **QR and HR at low frequencies follow the specification's slew line**: QR 19 / 20 UI pp at 0.1 MHz (3.6 /
   3.7 before; the specification's loop 18 / 19), 4.1 / 4.2 at 0.5 MHz (0.79 / 0.80); HR 10 / 11 at 0.1 MHz
   (2.2 / 2.3). The mode is released in most measured words there (in the run with the fewest engaged words,
   engaged in 0 to 12 % from 50 kHz to 5 MHz).
3. **Left: a release at 10 MHz can slip** (QR): 0.53 UI pp fails at 10^-1.7 (seed 2 at +1000 ppm, the mode
   engaged in 149 of 400 measured words, the positions over a whole UI) where 0.54 to 0.56 pass with the mode
   engaged throughout; released, it is the specification's loop for 120 words, which at 10 MHz takes 0.20 UI
   pp. The bracket is inverted (0.56 / 0.53); the largest pass below every fail, 0.43, still exceeds both old
   loops' 0.34. Not worked on here (the loop is not this measurement's to change); the model bench's
   jtol_uipp_10mhz prints the passing end, 0.56, with jtol_monotonic_10mhz = 0.
