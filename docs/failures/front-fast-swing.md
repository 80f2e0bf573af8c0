# front: rx_inbuf swing short at the fast corner

- Seen (tb_rx_front, tail m=24): +-0.385 V differential on a long run at tt, but +-0.317 V at fast, near
  the +-0.3 V aim.
- Cause: the load is untrimmed poly: at fast (res low, -40 C) it is 18 % below tt, while the tail current
  (a mirror of the bias current) does not move. The swing follows the resistor.
- Fix: tail m=28 (1.28 mA at tt). Now +-0.43 V tt, +-0.35 V fast, +-0.54 V slow, with the common mode
  VDD - 0.18 .. VDD - 0.28 V, inside the interface's window.
