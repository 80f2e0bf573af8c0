* cml_sel4: 4:1 CML selector of a differential phase (giquart rotator).
*
* Function: S0 passes (AP,AN), S1 (BP,BN), S2 (AN,AP) (inverted), S3 (BN,BP); S0..S3 one-hot CMOS (0/VDD).
*
* Topology: four NMOS differential pairs share one resistor load pair (RLP/RLN to VDD). One tail mirror
* (MT, 100 uA) is steered to the pair whose S is high by four NMOS switches (MS0..MS3), each driven through
* its own make-before-break driver (XDAk..XDDk), so that only the selected pair carries current and a change
* of selection never leaves the tail with no path; the other pairs' sources float (their devices are off and
* only feed through their gate-drain overlap). The drain of the "P" device of a pair goes to OUTN, so OUTP
* follows the pair's positive input:
*   pair 0: AP -> OUTN, AN -> OUTP     pair 1: BP -> OUTN, BN -> OUTP
*   pair 2: AN -> OUTN, AP -> OUTP     pair 3: BN -> OUTN, BP -> OUTP
* Two MIM capacitors from the outputs to VDD (CSHA, CSHB) add a little to the edge's time constant.
* Drivers (this revision): the logic changes a selection on one edge, the old S falling as the new one
* rises. Driven straight from S (as before), both switches sat near VDD/2 mid-change with their sources at
* 0.61 to 0.71 V, so neither conducted: the tail collapsed (to 0.18 V at slow in the drawn rotator on its
* real control edges, a hand run of the boundary bench's 40 -> 39 crossing, 2026-12-21) and the new pair's
* floated source dumped its charge on it. Now each MSk's gate gk comes from two inverters: XDAk (nfet w=1
* l=0.15) against XDBk (pfet w=0.42 l=0.5) switches low on S, and rises slowly; XDCk (pfet w=2 l=0.15)
* against XDDk (nfet w=0.42 l=0.5) pulls gk up fast and lets it fall slowly. So the new switch closes some
* 50 to 70 ps after its S crosses VDD/2 and the old one opens 340 to 630 ps after (make 55 / 68 / 46 ps,
* break 460 / 626 / 340 ps at tt / slow / fast; the tail stays at 0.70 / 0.61 / 0.82 V through the change,
* against a dip to 0.62 / 0.53 / 0.71 V without the drivers; tb_cml_sel4 with driver-edge measures, hand
* runs build/co/sel4mbb_CORNER and, for the block without drivers, build/co/sel4old_CORNER, 2026-12-21,
* schematic). While both are closed the two pairs share the tail: harmless, as the selection changes only
* while this selector has no cell; the break is over long before the logic's next word (4 ns). The drivers
* draw only switching current.
*
* Sizes and why (the 100 uA design: half the 200 uA design's tail into twice its loads, the same 0.4 V swing):
* - MD: nfet_01v8 w=2 l=0.5, the rotator's bias diode (docs/interfaces.md, Bias): this block's share of IB,
*   about 23 uA, sets a gate voltage at which each w=4 l=0.5 finger of MT carries 50 uA. w=2, not a smaller
*   diode, so that the ratio stays near the devices' width ratio at every corner: 99.4 / 98.3 / 100.6 uA of
*   tail at tt / slow / fast from a 23.1 uA share (tb_cml_sel4 isel on the block without drivers, whose
*   switching adds nothing to it; hand runs build/co/sel4old_CORNER, 2026-12-21), 2.15 / 2.13 / 2.18 times
*   the diode's current a finger.
* - MT: two fingers w=4 l=0.5 (m=2): 100 uA of tail. l=0.5 for output resistance and matching; at 50 uA a
*   finger Vdsat is about 0.22 V; its drain sits at 0.71 V at tt, 0.61 V at slow and 0.82 V at fast
*   (tb_cml_sel4 vtail_min, signoff sim build/co/sel4_CORNER, 2026-12-21, schematic), saturated.
* - MS0..3: nfet_01v8 2 x w=4 l=0.15, gate at VDD when on: an estimated 25 mV at 100 uA at slow. Kept at the
*   200 uA design's size: the smaller drop leaves the tail mirror more headroom, and their drains are the
*   pairs' floating sources, not the outputs.
* - XDA..XDD: see Drivers above. The weak devices' l=0.5 sets the slow edges; their gk load is MSk's two
*   w=4 gates and the wire to them.
* - Input pairs M0P..M3N: nfet_01v8 w=3 l=0.15. At 50 uA a side the overdrive is about 0.15 V, so the
*   0.8 Vppd input (0.6 Vppd minimum) switches the pair fully (swing is set by I x R, not by the input).
*   Input capacitance per pin about 5 fF.
* - RLP/RLN: res_high_po_0p69 l=7.4 (a kit width that its layout generator draws), about 4.0 kohm with
*   its heads (4007 ohm at tt, 4.74 kohm at slow, 3.40 kohm at fast, in an op): 100 uA x 4.0 kohm = 0.4 V
*   single-ended swing, high at VDD, low at VDD - 0.4 V, common mode VDD - 0.2 V (docs/interfaces.md CML
*   levels). The swing follows the resistor corner (the tail follows the bias current, not the resistor):
*   0.80 Vppd at tt, 0.92 at slow, 0.69 at fast, settled in the 1 ns half period (tb_cml_sel4 vdpp_0,
*   build/co/sel4_CORNER).
* - CSHA/CSHB: two cap_mim_m3_1 w=l=2 (the kit's smallest MIM), top plates on the outputs and the two
*   bottom plates joined and tied to VDD: about 4.8 fF differential, 9.6 fF per side for the differential
*   signal (as two in series across the outputs would give), with no bottom plate's substrate capacitance
*   on either output; on VDD each output also carries its MIM for common mode (the joined plates left
*   floating gave no DC path: docs/failures/rot-sel4-floating-mim.md). Why so little: most of this node's
*   capacitance is the drawn wire (some 43 fF a selector output in the extraction), which a 4 kohm load
*   already makes slow. On the block bench's 6 fF routes the 20-80 % edges are 125 / 139 / 120 ps at
*   tt / slow / fast (tb_cml_sel4 tr_0, build/co/sel4_CORNER).
* The drawn rotator at slow (bench rotator, extracted, loaded as ROT2; signoff sim build/co/rot_fin_slow,
* 2026-12-21): INL 2.159 degrees, code-0 delay 710 ps, boundary_excursion_ps 2.92 (81.58 on the design of
* c40abdb, build/co/base_rot_slow, with the row deck's former loads); supply sensitivity 0.522 ps/mV (bench
* supply, build/co/sup_fin_slow); the boundary bench's worst excursion 5.36 ps at slow (build/co/bnd_fin_slow).
* Wires: drawn in the rotator's layout (layout/rotator.tcl, the drivers in its cell rot_drv4 under the
* selector); the extraction gives their capacitance.
*
* Current: about 100 uA of tail from VDD through the loads (above), plus this block's 23 uA share of IB
* into MD from the IB source, constant whatever S; the drivers add their switching charge at a change (the
* block bench's mean over three changes in 26 ns, 102.5 uA at tt against 99.4 without drivers). Delay,
* selected input's differential zero crossing to the output's: 67 ps at tt, 87 slow, 51 fast (tb_cml_sel4
* dly_0, build/co/sel4_CORNER, schematic, 6 fF routes).
* Assumes: inputs CML per docs/interfaces.md (common mode VDD-0.3 .. VDD-0.1 V, 0.6 .. 1.0 Vppd, edges of
* about 150 ps); S one-hot CMOS, changed only while the interpolator gives this selector no cell; IB shared
* with the rotator's other CML leaves, each ending it in one w=2 l=0.5 diode (compliance 0.5 .. 1.2 V);
* load: one input of cml_pi8 (eight gates of nfet_01v8_lvt w=0.42 l=0.15 per side and its bus) plus the
* rotator's route.
.subckt cml_sel4 AP AN BP BN S0 S1 S2 S3 OUTP OUTN IB VDD VSS
* bias: diode (w=2) and tail mirror (two w=4 fingers)
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make-before-break drivers of the steering switches, one a select: Sk -> XDAk/XDBk (low threshold, slow
* rise) -> xk -> XDCk/XDDk (fast rise, slow fall) -> gk, the gate of MSk
XDA0 x0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB0 x0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC0 g0 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD0 g0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA1 x1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1 x1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC1 g1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD1 g1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2 x2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB2 x2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 g2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD2 g2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA3 x3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB3 x3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC3 g3 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDD3 g3 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail steering switches (one-hot, each on its driver's output)
XMS0 src0 g0 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 src1 g1 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 src2 g2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 src3 g3 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 0: (AP,AN)
XM0P OUTN AP src0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM0N OUTP AN src0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pair 1: (BP,BN)
XM1P OUTN BP src1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1N OUTP BN src1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pair 2: (AN,AP), inverted
XM2P OUTN AN src2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N OUTP AP src2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pair 3: (BN,BP), inverted
XM3P OUTN BN src3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3N OUTP BP src3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* loads, about 4.0 kohm each (body plus heads)
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=7.4
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=7.4
* edge shaping: two MIMs, one from each output to VDD, about 4.8 fF differential
XCSHA OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCSHB OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cml_sel4
