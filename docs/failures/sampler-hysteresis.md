# sampler: 3-4 mV hysteresis from the SR latch loading the StrongARM outputs

- Seen: in tb_sa_sampler at tt with no mismatch, the 1 mV staircase tripped at +2..+3 mV going up and at
  -2 mV going down (the circuit is symmetric, so both should be at 0). A +2 mV input after a -400 mV one was
  decided wrong. Both a cross-coupled NAND latch on AN/AP and a latch whose pull-up PMOS is gated by AN/AP did it.
- Cause: AN/AP drove gates whose drains are Q/QB. The side that has to flip Q sees extra Miller charge while
  the StrongARM is still regenerating, so the previous decision is favoured. The StrongARM's own nodes were the
  same before each clock edge whatever the history (checked to 0.1 mV), and with only symmetric inverters on
  AN/AP the trip points up and down were 1 mV and 0 mV, i.e. within the step.
- Fix: AN/AP drive only two identical inverters (S, R), which are in the same state at every clock edge; a
  second pair of inverters gives SN, RN for the pull-up PMOS of Q/QB, and R/S drive the pull-down NMOS; a weak
  keeper holds Q/QB. It costs about one inverter of delay on Q's rise (20 mV at tt: 187 ps rising, 165 ps falling,
  against 173/175 ps with the PMOS gated straight from AN/AP).
