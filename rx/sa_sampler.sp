* sa_sampler: StrongARM comparator, two inverters a side, and a NAND SR latch.
*
* Ports: INP INN CLK Q QB VDD VSS.  Q = 1 when INP > INN at CLK's rising edge. The StrongARM evaluates
* while CLK is high and precharges while CLK is low; the NAND latch holds Q/QB (rail to rail) through
* precharge.
*
* Topology
*   XMT      tail switch, gate CLK.
*   XM1/XM2  input pair INP/INN, drains XP/XN (XP falls first when INP > INN).
*   XM3/XM4  cross-coupled NMOS, sources XP/XN, drains AN/AP.   XM5/XM6 cross-coupled PMOS on AN/AP.
*   XMR1..4  PMOS precharge of AN, AP, XP, XN to VDD while CLK is low (resetting XP/XN as well clears
*            the previous decision from the internal nodes).
*   When INP > INN, AN falls (AP returns to VDD); when INP < INN, AP falls.
*   First inverters: AN -> S, AP -> R (S rises when AN falls). Second inverters: S -> SN, R -> RN.
*   Output latch: two cross-coupled NANDs, Q = NAND(SN, QB), QB = NAND(RN, Q). SN low sets Q = 1,
*            then QB falls; RN low sets QB = 1, then Q falls. While SN = RN = 1 (precharge, and on the
*            losing side) the NANDs hold their state as a static latch.
*   Why the latch and the low switching point: while the StrongARM has not decided, AN and AP fall
*   together to its latch's metastable level, and the losing node returns to VDD only once it decides;
*   at |vin| <= 1 mV that dip is the deepest a losing node goes (in the former cell: 0.849 V at slow, 0.838 V at tt, 0.842 V
*   at fast at 0.1 mV). The first inverters' switching point sits under it (0.756 V at slow, 0.769 V at
*   tt, 0.782 V at fast; DC, input = output), so the losing side's S or R stays near 0 (at most 0.11 V,
*   fast, 0.1 mV) and only the winning side sets the latch. Were S and R both to rise, the NAND latch
*   could only give Q = QB = 1: a low Q needs SN high and QB high, so Q and QB are never both low. The
*   former SR stage (a driver pair pulled up by SN and down by R, with a weak keeper, behind first
*   inverters switching at 0.92 V) pulled Q and QB low together at |vin| <= 1 mV (failure note
*   samp-sr-runt, the former SR stage pulled Q and QB low together at small inputs).
*   (Dips, switching points and S/R levels of the former cell: hand runs of a scratch deck, one sampler
*   driven as in tb_sa_sampler, no mismatch, build/co/scr, 2026-12-20; for the present sizes the row's
*   runt_mv below shows the losing side held.)
*   Why two inverters before the latch: AN/AP see only the two identical first inverters, whose state is
*   the same (input high, output low) at every clock edge. A cross-coupled NAND on AN/AP, or a PMOS gated
*   by AN, loads the StrongARM through a gate whose Miller charge depends on the previous Q; that gave
*   3-4 mV of hysteresis (failure note sampler-hysteresis, 3-4 mV hysteresis from the SR latch loading
*   the StrongARM outputs). The first inverters drive only the second ones (in the same state at every
*   edge too); the NANDs, whose state follows Q, hang on SN/RN. The former cell on bench sampler (slow, 16
*   mismatch samples, build/co/new_slow16b): hyst_mv -0.36 .. +0.25 mV (the SR-stage cell before it -4.91 .. -0.01 mV,
*   build/co/base_slow);
*   tb_sa_sampler's 1 mV staircase: trip points up and down within one step of each other at tt and fast
*   (0 / 0 mV), two steps at slow (+1 / -1 mV: at exactly 0 mV, no mismatch, the decision followed the
*   previous one).
*
* Sizes and why (W, L in um; ad=as=W*0.29, pd=ps=2*(W+0.29)). Drawn (layout/sa_sampler.tcl): each device of
* a matched pair as two fingers of W/2 (the input pair and both cross-coupled pairs common-centroid, ABBA),
* which LVS merges into the one device here. The matched sizes of 2026-12-21 against the former cell (3/0.15
* pair, 4/0.15 XM3/4, 6/0.15 tail, 4/0.15 XM5/6, first inverters 1/2.5, second 0.7/1.5, NAND pull-ups 4 and
* series nfets 2.5), each step a run of bench sampler (slow, 16 mismatch samples) or of a scratch copy of
* tb_sa_sampler's first cycles at slow (no mismatch, build/co/scr; CLK to the later of Q and QB at +-20 mV),
* first on the schematic, then on the extraction of the drawn cell (signoff extract):
*   The offset is set by the kit's threshold mismatch, 3.356 mV um / sqrt(W L) a device (regular nfet), times
*          (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999): short channels cost more than their area
*          (1.42 at L = 0.15 against 1.21 at 0.3), which is why the pair goes to L = 0.3. A 10 mV shift on XM3
*          moved the former cell's trip point by 7.6 mV, so the cross-coupled NMOS is the second term.
*   XM1/2  nfet_01v8 8/0.3 (two fingers of 4/0.3 each): 2.4 um2, 5.3 times the former pair's area. Tried:
*          4/0.4 with 8/0.25 XM3/4 resolved at 460 to 468 ps (bench sampler, slow, the first samples,
*          build/co/sA_slow); 5/0.3 with 8/0.15 XM3/4 at 371 to 381 ps (build/co/sB_slow, 4 samples); in the
*          scratch deck 8/0.3 is 27 ps faster than 5/0.3 and 6/0.4 or 5/0.4 28 to 42 ps slower (W/L for the
*          integration), 8/0.25 9 ps faster for 14 % more offset. The pair's gate loads rx_inbuf: the failure
*          note samp-matched-front-settling.
*   XMT    nfet_01v8 14/0.15 (two fingers of 7/0.15): 10/0.15 was 8 ps faster than 6/0.15 on the schematic,
*          14/0.15 another 11 ps on the extraction; 18/0.15 would give 6 ps more for more CLK load.
*   XM3/4  nfet_01v8 8/0.15 (two fingers of 4/0.15): twice the former area for the latch's offset term;
*          6/0.15 was 10 ps faster on the schematic for about a third more of that term.
*   XM5/6  pfet_01v8 3/0.15 (two fingers of 1.5/0.15): on the extraction 4/0.15 was 1.5 ps slower.
*   XMR1/2 pfet 2/0.15: precharge AN/AP well within the 1 ns low phase at slow.  XMR3/4 pfet 1/0.15: XP/XN.
*   First inverters pfet 3.5 / nfet 3: AN carries about 11 fF of wire (extraction), and a higher switching
*          point lets S rise sooner as AN falls: 14 ps faster than pfet 3 / nfet 3.75, about 35 ps faster than
*          the schematic's first choice 2 / 3.75 (three steps on the extraction). The losing side stays low:
*          runt_mv below.
*   Second inverters pfet 0.7 / nfet 4.5: SN drives the NAND's 10 + 4 um of gate; nfet 3 was 2 ps slower.
*   NANDs: PMOS gated by SN (RN) 10/0.15 raises Q (QB), which carries about 11.6 fF of wire, into its load
*          (6/0.15 and 8/0.15 were 15 and 5 ps slower on the extraction); PMOS gated by QB (Q) 0.6/0.15 holds
*          it; series NMOS 4/0.15 each (from 2.5/0.15, with the 6/0.15 pull-up and the 14/0.15 tail: 30 ps
*          on the extraction), the one gated by the other output next to the output. Q drives one tspc_dff D
*          (about 3 fF) and 30 um of wire.
*   With the layout's own changes (failure note samp-layout-wiring) these took the scratch deck on the
*          extraction from 448 to 370 ps (build/co/scr).
*
* Figures, bench sampler at slow, 16 mismatch samples (row sampler_resolve: 20 mV beyond the trip point, CLK
* to the later of Q and QB at VDD/2). The offset sigma is the sample standard deviation (n - 1) of the 16
* trip_mv, each the mean of that sample's trip points after a decision 0 and after a decision 1, at the pins.
*   extracted, the present cell (2026-12-21, build/co/sGx_slow): offset sigma 7.11 mV (mean +0.84 mV, -13.79
*          to +9.85 mV), against 16.6 mV for the former cell (schematic, build/co/new_slow16b); resolve_ps
*          368.0 to 384.2 ps (at most 400; the project's aim of 360 is missed by 24.2 ps; the former cell on
*          its schematic 365.9 to 375.1 ps); runt_mv 83.9 to 155.3 mV (at most 171; two samples near 155 mV,
*          held trials 0.1 mV from the trip point, the others at most 88 mV); kickback_mv 3.4 to 5.3 mV;
*          hyst_mv -2.58 to +1.51 mV (aim +-1 mV, missed, six samples within it; the former cell -0.36 to
*          +0.25 mV). The drawing before the input bars' shields (build/co/sFx_slow; its extraction numbers
*          the devices in another order, so the mismatch samples are other draws): sigma 5.17 mV, resolve
*          371.5 to 384.6 ps, runt 83.6 to 102.0 mV, hyst -2.56 to +0.06 mV.
*   schematic, the first matched sizes (8/0.3, 8/0.15 XM3/4, 10/0.15 tail, first inverters 2/3.75, second
*          0.7/3, NAND pull-ups 4, series nfets 2.5; no wire loads; build/co/sC_slow): sigma 6.27 mV,
*          resolve 314.1 to 333.4 ps, runt 90.9 to 95.9 mV, hyst -8.53 to +3.15 mV. Their extraction on an
*          earlier drawing, with the tail 14, pull-ups 8, series nfets 4 and first inverters 3/3.75: sigma
*          6.09 mV, resolve 393.0 to 402.1 ps (build/co/sEx_slow).
*   Hysteresis: the failure note samp-matched-hysteresis (the larger pair's kicks make each sampler's trip
*          point follow its neighbours' decisions). The two-inverter isolation is kept: the cell's own nodes
*          are the same before every clock edge.
*
* Current: dynamic only; no static current. Energy a clock cycle from VDD at 500 MHz (bench tb_sa_sampler,
*   energy_fj, mean over its pattern, tt, 2026-12-21): 601.3 fJ on the extraction of the drawing before the
*   input bars' shields (167.0 uA, build/co/tb_new_tt;
*   461.0 fJ on the schematic without wires, build/co/tb_newsch_tt), against 240.5 fJ for the former cell
*   (build/co/tb_base_tt): eight samplers take 1.44 mW more, 0.72 pJ a bit at 2 Gb/s. The same bench's
*   kickback_mv: 36.1 mV on the extraction against 12.4 mV; resolve20_ps (CLK to Q only, no mismatch) 281.2
*   ps at tt on the extraction (the former cell 271.7 ps); hyst_mv 0 (within its 1 mV step).
* Assumes of its neighbours: INP/INN at common mode VDD-0.35..VDD-0.15 V from rx_inbuf, differential up
*   to +-0.4 V; CLK rail to rail at 500 MHz with edges about 50 ps 20-80 %, from one clk_buf; Q loaded by one
*   tspc_dff D and 30 um of wire. Each sampler loads rx_inbuf's outputs more than the former cell (the 2.4 um2
*   pair's gate while evaluating): the failure note samp-matched-front-settling.
*
* No estimated wire loads: the block is drawn, and the benches simulate its extraction (capacitance).

.subckt sa_sampler INP INN CLK Q QB VDD VSS
* StrongARM
XMT  tail CLK VSS  VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM1  xp   INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2  xn   INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3  an   ap  xp   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4  ap   an  xn   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5  an   ap  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6  ap   an  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR1 an   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 ap   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 xp   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 xn   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first inverters (low switching point): S = not AN, R = not AP
XIAP s    an  VDD  VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XIAN s    an  VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIBP r    ap  VDD  VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XIBN r    ap  VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* second inverters: SN = not S, RN = not R
XI2AP sn  s   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XI2AN sn  s   VSS  VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XI2BP rn  r   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XI2BN rn  r   VSS  VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* NAND latch: Q = NAND(SN, QB)
XLQPS Q   sn  VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLQPH Q   QB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLQNH Q   QB  mq   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQNS mq  sn  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NAND latch: QB = NAND(RN, Q)
XLBPS QB  rn  VDD  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLBPH QB  Q   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLBNH QB  Q   mb   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBNS mb  rn  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sa_sampler
