* sa_sampler: StrongARM comparator followed by a buffered SR latch (first cut).
*
* Ports: INP INN CLK Q QB VDD VSS.  Q = 1 when INP > INN at CLK's rising edge. The StrongARM evaluates
* while CLK is high and precharges while CLK is low; the SR latch holds Q/QB (rail to rail) through
* precharge.
*
* Topology
*   XMT      tail switch, gate CLK.
*   XM1/XM2  input pair INP/INN, drains XP/XN (XP falls first when INP > INN).
*   XM3/XM4  cross-coupled NMOS, sources XP/XN, drains AN/AP.   XM5/XM6 cross-coupled PMOS on AN/AP.
*   XMR1..4  PMOS precharge of AN, AP, XP, XN to VDD while CLK is low (resetting XP/XN as well clears
*            the previous decision from the internal nodes).
*   When INP > INN, AN falls (AP returns to VDD); when INP < INN, AP falls.
*   Buffers: AN -> inverter -> S (rises when INP > INN) -> inverter -> SN (falls); AP -> R -> RN likewise.
*   Output latch: Q pulled up by a PMOS gated by SN and down by an NMOS gated by R; QB pulled up by RN
*            and down by S; a weak cross-coupled inverter pair (XK*) holds Q/QB while S = R = 0 and
*            SN = RN = 1 (precharge). Q and QB are each driven at once, none through the other.
*   Why the buffers: AN/AP see only the two identical first inverters, whose state is the same (input
*   high, output low) at every clock edge. A cross-coupled NAND on AN/AP, or a PMOS gated by AN, loads
*   the StrongARM through a gate whose Miller charge depends on the previous Q; that gave 3-4 mV of
*   hysteresis (docs/failures/sampler-hysteresis.md). With the buffers the staircase trip points up and
*   down differ by no more than the 1 mV step.
*
* Sizes and why (W, L in um; single fingers; ad=as=W*0.29, pd=ps=2*(W+0.29))
*   XM1/2  nfet_01v8 8/0.3: offset against input capacitance. Regular Vt, not lvt: lvt's mismatch
*          coefficient is 5.46 against 3.36 mV.um, and the input common mode leaves plenty of overdrive.
*          Two such devices differ by 5.6 mV rms in the kit (8 seeds, diode-connected at 50 uA).
*          Single fingers, so that the kit's mismatch sees the whole area (m= shares one draw).
*          Input capacitance (ac, tt): 21 fF a side while evaluating, 7 fF while precharging.
*   XMT    nfet_01v8 6/0.15: strong tail, the pair integrates quickly; more adds CLK load and kickback.
*   XM3/4  nfet_01v8 8/0.15: offset again. A gate shift on XM3 moves the trip point by 0.55 of itself
*          (found with a 10 mV source in series with its gate, in a scratch copy), so at 3/0.15 the NMOS
*          pair dominated (docs/failures/sampler-offset-latch.md). L stays 0.15: L=0.3 raised the share to
*          0.85 and cost 60 ps. 8/0.15 costs 14 ps against 3/0.15 for 20 mV at tt.
*   XM5/6  pfet_01v8 2/0.2: small, for a short regeneration time constant (3/0.3 was 40 ps slower for
*          20 mV); their share of a gate shift is 0.05 or less.
*          Offset measured: about 9 mV rms over 4 mismatch samples at tt (-9.5, +7.5, -3.5, +14 mV).
*   XMR1/2 pfet 2/0.15: precharge AN/AP (about 12 fF each) well within the 1 ns low phase at slow.
*   XMR3/4 pfet 1/0.15: precharge XP/XN.
*   First inverters pfet 1.5 / nfet 0.5: switching point high, so S rises early as AN falls; small gate
*          load on AN/AP. Second inverters pfet 0.6 / nfet 1.5: low switching point, SN falls early.
*   Drivers PMOS 3/0.15, NMOS 2/0.15: Q drives one tspc_dff D (about 3 fF), 30 um of wire (4.5 fF) and
*          the keeper (1 fF). Keeper 0.42/0.3 both: weak enough to be overdriven at once by the drivers.
*
* Current: dynamic only, 0.32 pJ a clock cycle: 89 uA from VDD at 500 MHz at tt (90 uA slow, 89 uA
*   fast; bench tb_sa_sampler); no static current.
* Assumes of its neighbours: INP/INN at common mode VDD-0.35..VDD-0.15 V from rx_inbuf, differential up
*   to +-0.4 V; CLK rail to rail at 500 MHz with edges about 50 ps 20-80 %, from one clk_buf (CLK input
*   13 fF by ac at tt: the tail and four precharge gates); Q loaded by one tspc_dff D and 30 um of wire.
*
* Wire loads (estimates, 0.15 fF/um): CwAN, CwAP, CwS, CwR, CwQB 0.75 fF each, 5 um of met1 within the
* cell (StrongARM outputs to the inverters, inverters to the drivers, QB to the keeper).

.subckt sa_sampler INP INN CLK Q QB VDD VSS
* StrongARM
XMT  tail CLK VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1  xp   INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3  ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2  xn   INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3  ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3  an   ap  xp   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4  ap   an  xn   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5  an   ap  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  ap   an  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 an   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 ap   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 xp   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 xn   CLK VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* first inverters: S = not AN, R = not AP
XIAP s    an  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIAN s    an  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIBP r    ap  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIBN r    ap  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverters: SN = not S, RN = not R
XI2AP sn  s   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XI2AN sn  s   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI2BP rn  r   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XI2BN rn  r   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* SR latch: drivers
XPQ  Q    sn  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNQ  Q    r   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB  QB   rn  VDD  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB  QB   s   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SR latch: weak keeper (cross-coupled inverters)
XKQP Q    QB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKQN Q    QB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBP QB   Q   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBN QB   Q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wires (5 um of met1 each)
CwAN an VSS 0.75f
CwAP ap VSS 0.75f
CwS  s  VSS 0.75f
CwR  r  VSS 0.75f
CwQB QB VSS 0.75f
.ends sa_sampler
