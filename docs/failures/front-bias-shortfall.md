# front: bias outputs 10 % short with 1:1 mirrors

- Seen (tb_bias, first cut with 1:1 mirrors): IBIN 44.7 uA, IBRr 178.8 uA into their diode loads, at tt,
  slow and fast alike, against 50 and 200 uA.
- Cause: the interface's reference source has 200 kohm across it; at V(IBIAS) = 0.83 V it loses 4.2 uA,
  so the diode takes 45.8 uA (8.3 % short). The NMOS copy XMN1 loses 2.5 % more: its drain sits at the
  PMOS diode's gate (0.6 V) against 0.83 V on XMN0.
- Fix: PMOS ratios 10:9 (IBIN) and 40:9 (IBRr), L = 2 um. Now 49.5..49.8 uA and 198..199 uA at all three
  corners. V(IBIAS) is the same at all three corners to 1 mV, which is why a fixed ratio holds; with a stiff
  50 uA reference the outputs would run about 8 % high.
