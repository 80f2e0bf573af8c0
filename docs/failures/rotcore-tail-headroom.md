# rotcore: tail mirrors near the edge of saturation at the slow corner

**Seen.** At slow (1.71 V, 125 C) the selector's 200 uA tail mirror drain sat at 0.42 V and its current
fell 2 % below tt; the interpolator's cell tails sat at 0.31 V (the mirrors need about 0.22-0.25 V), which
left little room for an input common mode at the low end of the interface's range (VDD - 0.3 V).

**Cause.** In the selector the tail steering switches (nfet_01v8 w=3 l=0.15) dropped 0.14-0.16 V at
200 uA at slow. In the interpolator the minimum-width nfet_01v8 input pairs need a large gate-source
voltage at 50 uA (the price of the soft steering that linearity wants), so their sources sit low.

**Fix.** Selector switches widened to 2 x w=4 (tail at 0.51 V at slow, 0.62 tt). Interpolator pairs
moved to nfet_01v8_lvt at the same size (cell tail at 0.41 V at slow, 0.61 tt); INL at tt went from
3.9 to 4.2 degrees, and the load went from 1.2 to 1.1 kohm as the lvt pairs steer more of their current.
