* cml_sel4: 4:1 CML selector of a differential phase (giquart rotator, first cut).
*
* Function: S0 passes (AP,AN), S1 (BP,BN), S2 (AN,AP) (inverted), S3 (BN,BP); S0..S3 one-hot CMOS (0/VDD).
*
* Topology: four NMOS differential pairs share one resistor load pair (RLP/RLN to VDD). One tail mirror
* (MT, 200 uA) is steered to the pair whose S is high by four NMOS switches (MS0..MS3), so the mirror never
* collapses and only the selected pair carries current; the other pairs' sources float (their devices are
* off and only feed through their gate-drain overlap). The drain of the "P" device of a pair goes to OUTN,
* so OUTP follows the pair's positive input:
*   pair 0: AP -> OUTN, AN -> OUTP     pair 1: BP -> OUTN, BN -> OUTP
*   pair 2: AN -> OUTN, AP -> OUTP     pair 3: BN -> OUTN, BP -> OUTP
* A differential MIM capacitor (CSH) across the outputs sets the edge rate (see below).
*
* Sizes and why:
* - MD: the project's unit bias diode, nfet_01v8 w=4 l=0.5, takes this block's 50 uA share of IB.
* - MT: 4 x the unit (m=4, w=4 l=0.5): 200 uA tail (195 uA at tt, the mirror's Vds differs from the diode's).
*   l=0.5 for output resistance and matching; Vdsat about 0.22 V; its drain sits at 0.62 V or more at tt and
*   0.51 V or more at slow (tb_cml_sel4 vtail_min), so it stays saturated.
* - MS0..3: nfet_01v8 2 x w=4 l=0.15, gate at VDD when on: about 50 mV at 200 uA at slow (w=3 gave 150 mV
*   and pushed the tail mirror to 0.42 V at slow).
* - Input pairs M0P..M3N: nfet_01v8 w=3 l=0.15. At 100 uA a side the overdrive is about 0.2 V, so the
*   0.8 Vppd input (0.6 Vppd minimum) switches the pair fully (swing is set by I x R, not by the input).
*   Input capacitance per input pin about 5 fF (selected; 4.3 fF unselected), 500 MHz small signal.
* - RLP/RLN: res_high_po_1p41 l=7.5 (the kit's 1.41 um width, which its layout generator draws), about
*   2.0 kohm with its heads (2004 ohm at tt, the same as the first cut's w=1 l=5): 200 uA x 2.0 kohm = 0.4 V single-ended swing,
*   high at VDD, low at VDD - 0.4 V, common mode VDD - 0.2 V (docs/interfaces.md CML levels). The swing
*   follows the resistor corner (the tail follows the bias current, not the resistor): at tt 0.76 Vppd
*   settled in the 1 ns half period, 0.81 at slow, 0.67 at fast.
* - CSHA/CSHB: two cap_mim_m3_1 w=l=3.1 in parallel across OUTP/OUTN, crossed (CSHA's top plate on OUTP,
*   CSHB's on OUTN) so that each output carries one bottom plate and its substrate capacitance; about 43 fF
*   together, as the first cut's single 4.5 x 4.5 um, 81 fF per side for the differential signal.
*   With the block's own drains (12 fF), one interpolator input (about 10 fF, its bus included) and the
*   rotator's 40 um route (6 fF) the differential time constant is about 2 kohm x 108 fF = 0.22 ns: a 20-80 %
*   edge of 0.31 ns at tt (0.29 fast, 0.35 slow), a little more than the 250 ps phase spacing, which the
*   interpolator needs for a near-linear blend (0.21 ns edges gave 7.8 degrees of INL, 0.31 ns give 3.9),
*   while the 1 ns half period still settles to about 95 % of full swing.
* Wires: drawn in the rotator's layout (layout/rotator.tcl); the extraction gives their capacitance.
*
* Current: 250 uA (about 195 uA of tail from VDD through the loads; the 50 uA of the IB diode comes from the
* IB source), constant whatever S. Delay, selected input's differential zero crossing to the output's:
* 137 ps at tt, 183 slow, 100 fast (tb_cml_sel4).
* Assumes: inputs CML per docs/interfaces.md (common mode VDD-0.3 .. VDD-0.1 V, 0.6 .. 1.0 Vppd, edges of
* about 150 ps); S one-hot CMOS, changed only while the interpolator gives this selector no cell; IB a
* 50 uA share sourced into the diode (compliance 0.5 .. 1.2 V); load: one input of cml_pi8 (eight gates of
* nfet_01v8_lvt w=0.42 l=0.15 per side and its 40 um bus) plus the rotator's 40 um route.
.subckt cml_sel4 AP AN BP BN S0 S1 S2 S3 OUTP OUTN IB VDD VSS
* bias: unit diode and 4x tail mirror
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail steering switches (one-hot)
XMS0 src0 S0 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 src1 S1 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 src2 S2 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 src3 S3 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* loads, about 2.0 kohm each (body plus head)
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=7.5
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=7.5
* edge shaping, differential: about 43 fF, two crossed halves
XCSHA OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCSHB OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
.ends cml_sel4
