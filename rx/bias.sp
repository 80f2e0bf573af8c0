* bias: distributes the bench's reference current to the CML tails as sourced currents.
* Topology: IBIAS sinks into the NMOS diode XMN0; XMN1 copies it into the PMOS diode XMP0 (gate net pg);
* PMOS mirror outputs XMPI (IBIN, to rx_inbuf's IB) and XMP0R..XMP3R (IBR0..IBR3, to the rotators' IB).
* Sizes and why:
*  - XMN0, XMN1: sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1, the interface's unit diode, so V(IBIAS) (0.83 V at
*    every corner) sits where every IB diode downstream sits.
*  - PMOS: sky130_fd_pr__pfet_01v8 w=8 l=2 fingers, 5 uA a finger (Vsg about 1.1..1.2 V). L = 2 um for
*    output resistance: an IBR output moves 199 -> 197 uA from 0.5 V to 1.2 V (tb_bias ibr3_at_*), so the
*    interface's compliance (VSS + 0.5 to VSS + 1.2 V) holds at every corner, 0.51 V of Vsd left at slow.
*  - Ratios: XMP0 m=9, XMPI m=10, each XMPnR m=40 (10:9 and 40:9). The interface's source (50 uA with
*    200 kohm across it) delivers only 45.8 uA at V(IBIAS) = 0.83 V (8.3 % lost, the same at all three
*    corners since that voltage is), and the NMOS copy loses 2.5 % more because XMN1's drain sits at
*    0.6 V against the diode's 0.83 V. 10:9 puts that back: IBIN = 49.5..49.8 uA and IBRr = 198..199 uA into
*    their diode loads at tt, slow and fast (tb_bias). With a stiff 50 uA reference the outputs would be
*    about 8 % high (54 uA, 216 uA).
* Current: 45.8 uA in XMN0 (from the bench), 44.6 uA in the reference leg, and the outputs 49.5 + 4 x 198 uA:
* 0.89 mA from VDD in all (tb_bias idd_bias_ua), most of it the rotators' tails.
* Gate area: (9 + 10 + 160) x 16 um^2 = 2.9e3 um^2 of PMOS; pg needs no capacitor of its own (its gates hold
* about 25 pF).
* Assumes: each output ends in nfet_01v8 w=4 l=0.5 diodes (one for IBIN, four for each IBRr), or anything
* holding it between 0.5 V and 1.2 V. No replica bias for the CML common mode here: each CML block sets its
* own swing from its tail current and its load resistor.
.subckt bias IBIAS IBIN IBR0 IBR1 IBR2 IBR3 VDD VSS
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 pg IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=9 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPI IBIN pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP0R IBR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1R IBR1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2R IBR2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3R IBR3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias
