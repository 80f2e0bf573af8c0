* cml_sel4: 4:1 CML selector of a differential phase (giquart rotator).
*
* Function: S0 passes (AP,AN), S1 (BP,BN), S2 (AN,AP) (inverted), S3 (BN,BP); S0..S3 one-hot CMOS (0/VDD).
*
* Topology: four NMOS differential pairs share one resistor load pair (RLP/RLN to VDD). One tail mirror
* (MT, 100 uA) is steered to the pair whose S is high by four NMOS switches (MS0..MS3), so the mirror never
* collapses and only the selected pair carries current; the other pairs' sources float (their devices are
* off and only feed through their gate-drain overlap). The drain of the "P" device of a pair goes to OUTN,
* so OUTP follows the pair's positive input:
*   pair 0: AP -> OUTN, AN -> OUTP     pair 1: BP -> OUTN, BN -> OUTP
*   pair 2: AN -> OUTN, AP -> OUTP     pair 3: BN -> OUTN, BP -> OUTP
* Two MIM capacitors from the outputs to VDD (CSHA, CSHB) add a little to the edge's time constant.
*
* Sizes and why (this revision halves the tail and doubles the loads: the same 0.4 V swing for half the
* current; the drawn rotator's edge rate about kept, see CSHA/CSHB):
* - MD: nfet_01v8 w=2 l=0.5, the rotator's bias diode (docs/interfaces.md, Bias): this block's share of IB,
*   about 23 uA, sets a gate voltage at which each w=4 l=0.5 finger of MT carries 50 uA. w=2 rather than
*   w=1: at equal gate voltage a w=4 finger carries 2.17 times a w=2 diode's current at tt, slow and fast
*   alike (54.1 uA from 25 uA, within 0.2 %), where a w=1 diode's ratio moves with the corner (4.4 to 4.9).
* - MT: two fingers w=4 l=0.5 (m=2): 100 uA of tail (99.4 uA at tt from VDD, tb_cml_sel4 isel). l=0.5 for
*   output resistance and matching; at 50 uA a finger Vdsat is about 0.22 V; its drain sits at 0.71 V or
*   more at tt and 0.61 V at slow (tb_cml_sel4 vtail_min), saturated.
* - MS0..3: nfet_01v8 2 x w=4 l=0.15, gate at VDD when on: an estimated 25 mV at 100 uA at slow (half
*   the 50 mV seen at 200 uA). Kept at the 200 uA design's size: the smaller drop leaves the tail mirror more headroom, and their drains are the
*   pairs' floating sources, not the outputs.
* - Input pairs M0P..M3N: nfet_01v8 w=3 l=0.15. At 50 uA a side the overdrive is about 0.15 V, so the
*   0.8 Vppd input (0.6 Vppd minimum) switches the pair fully (swing is set by I x R, not by the input).
*   Kept at w=3: the phase bus and the layout stay as they were. Input capacitance per pin about 5 fF.
* - RLP/RLN: res_high_po_0p69 l=7.4 (a kit width that its layout generator draws), about 4.0 kohm with
*   its heads (4007 ohm at tt, 4.74 kohm at slow, 3.40 kohm at fast, in an op): 100 uA x 4.0 kohm = 0.4 V
*   single-ended swing, high at VDD, low at VDD - 0.4 V, common mode VDD - 0.2 V (docs/interfaces.md CML
*   levels). The 0.69 um width keeps the 200 uA design's 7.5 um length, and so its place in the layout;
*   1.41 um would need 16 um. The swing follows the resistor corner (the tail follows the bias current,
*   not the resistor): 0.80 Vppd at tt, 0.92 at slow, 0.69 at fast, settled
*   in the 1 ns half period (tb_cml_sel4 vdpp_0).
* - CSHA/CSHB: two cap_mim_m3_1 w=l=2 (the kit's smallest MIM), top plates on the outputs and the two
*   bottom plates joined and tied to VDD: about 4.8 fF differential, 9.6 fF per side for the differential
*   signal (as two in series across the outputs would give), with no bottom plate's substrate capacitance
*   on either output. The joined plates were first left floating between the two (a series pair): no DC
*   path, so every operating point met a singular matrix (docs/failures/rot-sel4-floating-mim.md); on VDD
*   each output also carries its MIM for common mode. Why so
*   little: at 4 kohm the same edge takes half the capacitance, and most of this node's is the drawn wire,
*   which does not halve: in the drawn rotator each selector output carries 42.5 to 43.1 fF of wire (the
*   extraction; 47 fF with the 200 uA design's larger MIMs; the schematic bench's estimate is 6 fF). With 45 fF of route in tb_cml_sel4 at tt, the
*   200 uA design (2 kohm, 43 fF crossed) gave 20-80 % edges of 399 ps and 0.72 Vppd; at 4 kohm two crossed
*   2 x 2 um MIMs in parallel (19 fF) gave 507 ps and 0.68 Vppd, no capacitor 295 ps, the series pair 349 ps
*   and 0.75 Vppd. On the schematic's own 6 fF route the edges are faster (125 ps at tt). The drawn
*   rotator at slow (bench rotator, extracted): INL 2.18 degrees, code-0 delay 723 ps (1.83 degrees and
*   764 ps with the 200 uA design); supply sensitivity 0.600 ps/mV (0.528), bench supply.
* Wires: drawn in the rotator's layout (layout/rotator.tcl); the extraction gives their capacitance.
*
* Current: about 100 uA of tail from VDD through the loads (99.4 uA at tt, tb_cml_sel4 isel), plus this
* block's 23 uA share of IB into MD from the IB source, constant whatever S (the 200 uA design took 196 uA
* and a 50 uA share). Delay, selected input's differential zero crossing to the output's: 67 ps at tt,
* 87 slow, 51 fast (tb_cml_sel4, schematic, 6 fF routes).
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
