# Bench parts: design failures of the channel model and the transmitter test

Each entry gives what failed, the cause and the fix. The figures come from ngspice .ac runs of
bench/parts/channel.sp through bench/channel_ac.py (50 ohm per side source and load).

## Odd-mode impedance and delay too dispersive (first ladder)
- What: with the lossless L and C set for 50 ohm and 6.5 ps/mm at 1 GHz, the odd-mode impedance computed from
  the per-mm values fell from 52 - j13 ohm at 1 GHz to 44 - j6 ohm at 5 GHz, and the phase delay from
  6.7 ps/mm to 5.3 ps/mm.
- Cause: the skin branches carry the internal inductance of a skin-effect conductor (reactance equal to the
  skin resistance, about 1 ohm/mm at 1 GHz), which is 127 to 145 pH/mm at 1 GHz and falls as 1/sqrt(f);
  setting the outer inductance at 1 GHz leaves too little inductance above it.
- Fix: the outer inductance and the capacitances are set for 50 ohm and 6.3 ps/mm at 2 GHz. Odd-mode
  impedance is now 56.4 - j13.3 ohm at 1 GHz, 51.3 - j10.2 ohm at 2 GHz and 47.2 - j6.6 ohm at 5 GHz; group
  delay 6.19 ps/mm at 1 GHz.

## Loss too flat with a high DC resistance
- What: with 0.3 ohm/mm of DC resistance the route lost 1.87 dB at 100 MHz against 4.00 dB at 1 GHz.
- Cause: 12 ohm of DC resistance a line takes a fixed share of the 4 dB, so less of the loss rises with
  frequency than a skin-dominated route shows.
- Fix: 0.1 ohm/mm DC (4 ohm a line) and the skin term raised to 1.166 ohm/mm at 1 GHz; the route now loses
  1.50 dB at 100 MHz, 4.00 dB at 1 GHz and 10.6 dB at 5 GHz.

## Transmitter levels halved in the first docstring and test
- What: tests/test_tx.py expected +-0.3625 V differential at a matched 100 ohm load and failed against the
  ngspice run, which gave +-0.725 V.
- Cause: the expectation took the 1.45 Vppd as the open-circuit differential swing; the transmitter's sides
  swing +-0.725 V open circuit each, so the matched load sees 1.45 Vppd (+-0.725 V), each pad +-0.3625 V.
- Fix: the docstring and the test state the load's swing as vppd peak to peak differential; the test checks
  both the differential (+-0.725 V) and the single-ended (1.2 +- 0.3625 V) levels.
