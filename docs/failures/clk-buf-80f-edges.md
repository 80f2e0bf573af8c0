# clk_buf: first cut too slow into the 80 fF budget

- Seen (tb_clk_buf, tt): the first clk_buf (stage 1 nfet W=1 / pfet W=2, stage 2 nfet 4 um / pfet 8 um) gave
  38 ps rise into one sampler clock but 57 ps into eight TSPC clocks and 90 ps 20-80 % rise (64 ps fall)
  into the 80 fF of docs/interfaces.md, over the 60 ps limit.
- Cause: stage 2 was sized for the sampler load (about 30 fF plus wire), not for the full budget; its P:N of
  2:1 also left rise slower than fall.
- Fix: stage 1 nfet W=1.5 / pfet W=3.5, stage 2 nfet 3 x W=2 / pfet 7 x W=2 (P:N 2.3). Into 80 fF at tt now
  57 ps rise, 48 ps fall; input 6.2 fF (under 10 fF). At slow the 80 fF case is 69 ps (the limit is a tt one).
