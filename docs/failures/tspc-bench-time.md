# tspc-bench-time: the first tb_tspc_dff took 12 minutes

- Seen: 30 ns transient of about 150 flops took 12 min of one core at tt.
- Cause: `.tran 1p 30n` makes 1 ps the largest time step (ngspice caps it at the print step), so 30000
  steps for a 160-flop matrix; and a setup/hold sweep with 36 offsets x 2 polarities.
- Fix: `.tran 5p 22.5n` (50 ps clock edges still take many steps of their own), 21 offsets (-140..+60 ps,
  10 ps steps), an 8-bit chain pattern. Now 85 s a corner.
