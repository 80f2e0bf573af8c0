* tspc_dff: true single-phase-clock D flip-flop, rising edge, Q = D (non-inverting), rail-to-rail Q.
* Ports: D CLK Q VDD VSS
*
* Topology (Yuan-Svensson 9T TSPC plus an output inverter, 11 transistors):
*   stage 1, PMOS-clocked latch, transparent while CLK = 0:   X = not D   (X floats while CLK = 1 if D moves)
*     MP1 (gate D) VDD->n1, MP2 (gate CLK) n1->X, MN1 (gate D) X->VSS
*   stage 2, precharged while CLK = 0, evaluates on CLK rise:  Y = not X   (Y floats high while CLK = 1, X = 0)
*     MP3 (gate CLK) VDD->Y, MN2 (gate X) Y->n2, MN3 (gate CLK) n2->VSS
*   stage 3, NMOS-clocked latch, transparent while CLK = 1:    QB = not Y  (QB floats while CLK = 0)
*     MP4 (gate Y) VDD->QB, MN4 (gate CLK) QB->n3, MN5 (gate Y) n3->VSS
*   output inverter MP6/MN6: Q = not QB = D captured at the rising edge; it also buffers the dynamic node QB.
*
* Sizes (L = 0.15 um everywhere, W in um, one finger each, ad=as=W*0.29, pd=ps=2*(W+0.29)):
*   MP1 1.2, MP2 0.8: the PMOS stack charges X (one MN2 gate and its wire) for a falling D; this path sets
*     the setup time (below). MP2 is on the clock, so it is the narrower of the two.
*   MN1 0.5: one NMOS pulls X low for a rising D (not the setup limit: the falling D is).
*   MP3 0.5: precharges Y (gates of MP4, MN5) during the low phase; minimum-ish to keep the clock load down.
*   MN2 1.0, MN3 0.7: the evaluate stack must pull Y low fast on the clock rise; this race against stage 3
*     sets the TSPC glitch (QB briefly pulled low through MN4/MN5 before Y falls): the held low Q rises by
*     21.7 / 24.4 / 26.0 mV at tt / slow / fast (tb_tspc_dff qs_glitch_max, runs below).
*   MP4 1.2: pulls QB high (Q falling) through one device.
*   MN4 0.5, MN5 0.8: the stage-3 NMOS stack is kept weaker than the stage-2 stack (glitch), MN4 small
*     because it is on the clock.
*   MP6 2.0 / MN6 1.0: drives one tspc_dff D (2 fF) + 30 um of wire (4.5 fF), Q edges 39.8/28.1 ps 20-80 %
*     at tt (50.8/39.2 at slow); also drives a 10 fF logic input.
* Internal wires: X, Y and QB 5 um of met1 each (0.75 fF), the stack nodes n1, n2, n3 2 um each (0.3 fF),
*   0.15 fF/um (the estimates at the end of the subcircuit).
* Figures (bench tb_tspc_dff, 500 MHz, 50 ps clock edges, schematic with the internal wires, 2026-12-21, runs
*   build/co/tspc_tt, tspc_slow, tspc_fast; before the wires, the same bench gave clk-to-Q 93/121, 122/159
*   and 73/95 ps, setup 80 ps and 10.7 / 6.6 uA at tt, in a run not kept):
*   - clk-to-Q rise/fall 99.6/132.5 ps tt, 131.9/175.0 ps slow, 77.6/104.6 ps fast;
*   - setup 90 / 100 / 80 ps and hold 30 / 30 / 20 ps at tt / slow / fast (10 ps steps);
*   - clock load: MP2 0.8 + MP3 0.5 + MN3 0.7 + MN4 0.5 = 2.5 um of gate = 5.57 / 5.58 / 5.64 fF (charge per
*     edge / VDD). The first cut (3.5 um) gave 7.7 fF: docs/failures/tspc-clock-load.md;
*   - data load: MP1 1.2 + MN1 0.5 = 2.0 fF;
*   - current: no static path. 12.1 / 12.0 / 12.3 uA from VDD at 500 MHz with D toggling every cycle (own
*     load included), 8.0 / 8.0 / 8.3 uA with D static at 0 (Y precharged and discharged every cycle); the
*     clock source further gives C*V*f = 5.6 fF * 1.8 V * 500 MHz = 5 uA;
*   - the four-flop chain 0 errors in 8 bits and the divide-by-2 good at every corner; held at 250 MHz, Q
*     droops 22.0 / 25.7 / 26.3 mV (hold_ok at every corner).
*   In giquart_afe (bench retime at slow, schematic, build/co/retime_slow2, 2026-12-21) the data offset is
*   retimed from -26 to +13 codes with 19.5 / 13.7 ps to spare at the ends (26.9 ps at the upper end before
*   the internal wires, the datasheet's run): the OFFSET register's -24..+13 still holds.
* Assumes of its neighbours: a full-swing CMOS clock (tested with 20-80 % edges from 50 up to 300 ps and
*   high or low phases down to 300 ps at 500 MHz, slow and fast); D static rail to rail (sa_sampler SR latch,
*   tspc_dff, cmos_inv) meeting setup and hold; clock skew from a launching to a capturing flop below
*   tcq_min - hold, about 55 ps (fast: 77.6 - 20). Dynamic nodes hold through the 2 ns phases of 250 MHz
*   (the droop above); the weakest is X low and floating with D = 0 in the high phase.
.subckt tspc_dff D CLK Q VDD VSS
XMP1 n1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 X  CLK n1  VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN1 X  D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 Y  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y  X   n2  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP4 QB Y   VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN4 QB CLK n3  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 n3 Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP6 Q  QB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 Q  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* internal wires (estimates, met1, 0.15 fF/um): X, Y and QB 5 um each (a stage's output to the next stage's
* gates), the stack nodes n1, n2, n3 2 um each (between two stacked devices)
CwX  X  VSS 0.75f
CwY  Y  VSS 0.75f
CwQB QB VSS 0.75f
Cwn1 n1 VSS 0.3f
Cwn2 n2 VSS 0.3f
Cwn3 n3 VSS 0.3f
.ends tspc_dff
