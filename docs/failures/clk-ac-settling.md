# cml2cmos: AC-coupled gates still settling when measured

- Seen (tb_cml2cmos, slow): skew CKB-CK 0.5 ps and duty 49.94 / 49.89 % measured from 40 ns, against 0.05 ps
  and 49.98 / 49.98 % from 54 ns.
- Cause: the converter's inputs are AC coupled (90 fF MIM) and biased through resistors from a replica of inv1.
  At t = 0 the coupling capacitors hold the DC input levels (INP high, INN low), 0.2 V from the running average,
  and this decays with tau = R x C; with 45 kohm at slow (res high, 125 C) tau was about 6.4 ns, so 0.5 mV of
  gate offset (0.5 ps a crossing) was left at 40 ns.
- Fix: bias resistor 45 k -> 30 k (tau about 4.3 ns at slow; gate offset 14 mV at 10 ns, 1.4 mV at 20 ns,
  0.3 mV at 30 ns) and the bench measures from 50 ns. The cost is a little more droop between edges (both
  crossings ~20 ps early, symmetric, so no duty change).
- For the lane: CK/CKB duty and skew are not final until about 30 ns after the clocks start (or after a stop).
