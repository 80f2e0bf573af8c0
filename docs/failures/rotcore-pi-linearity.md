# rotcore: first interpolator INL 7.8 degrees, DNL 10.4 degrees at tt

**Seen.** First tb_cml_pi8 sweep over the 64 codes at tt: best-straight-line INL 7.8 degrees, DNL
10.4 degrees. Inside every octant the steps were uneven, small at the ends and large in the middle
(13, 19, 35, 89, 48, 21, 15 ps against the ideal 31.25 ps): the output phase jumped towards the other
phase at the mid codes.

**Cause.** The blend was of edges too fast for the 250 ps between the two phases: the selector's 20-80 %
edge was 0.21 ns (18 fF of differential shaping capacitor), and the interpolator's pairs (nfet_01v8 w=1
l=0.15, 25 uA a side, about 0.15 V of overdrive) switched fully within the middle of the input swing, so
each pair's current edge was shorter still. Two such current steps 250 ps apart sum to a staircase whose
zero crossing jumps from one phase towards the other.

**Fix.** Selector edges slowed to about 0.31 ns (differential MIM capacitor w=l=4.5, about 40 fF), which
still settles to about 95 % of full swing in the 1 ns half period; interpolator pairs cut to the minimum
width (w=0.42), whose larger overdrive makes them steer gradually over most of the input swing, and the
load raised to 1.1 kohm to recover the swing that the softer pairs lose. Steps now 17-52 ps at tt (fast: 14-67 ps).
Result (tb_cml_pi8): INL 4.2 / 2.9 / 6.2 degrees and DNL 3.8 / 2.1 / 6.5 degrees at tt / slow / fast.
The fast corner stays the worst (resistors and capacitors low, so faster edges; cold, so sharper pairs).
