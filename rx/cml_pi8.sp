* cml_pi8: eight-cell thermometer CML phase interpolator (giquart rotator).
*
* Function: each cell i has an even pair on (EP,EN) and an odd pair on (OP,ON), both on one shared output
* load pair. Cell i's 50 uA tail is steered to the odd pair when Wi = 1 and to the even pair when Wi = 0, by
* a pair of NMOS switches gated by Wi and its complement (a CMOS inverter in the cell). The total current,
* and so the output common mode and swing, stay constant at every code; the output is the current-weighted
* blend of the two input phases, (8 - n) : n with n cells on the odd pair (the project's code map).
*
* Topology per cell i (drain of a pair's "P" device to OUTN, so OUTP follows the positive input):
*   MTi (tail mirror) -> MSEi (gate WiB) -> even pair MEPi (EP -> OUTN), MENi (EN -> OUTP)
*                     -> MSOi (gate Wi)  -> odd pair  MOPi (OP -> OUTN), MONi (ON -> OUTP)
*   MIPi/MINi: inverter Wi -> WiB.
*
* Sizes and why:
* - MD: nfet_01v8 w=2 l=0.5, the rotator's bias diode (docs/interfaces.md, Bias): this block's share of
*   IB, about 23 uA, sets the gate voltage at which each unit tail (w=4 l=0.5) carries 50 uA. w=2 (it was a
*   w=4 diode taking 50 uA): the ratio of a w=4 tail to a w=2 diode at equal gate voltage is 2.17 at tt,
*   slow and fast alike (within 0.2 %, rx/cml_sel4.sp), and the diode's current is bias overhead.
*   tb_cml_pi8 at tt with 69.4 uA into the three leaves' diodes: 593 uA from VDD for the two selectors and
*   the interpolator (icore; about 400 uA of it this block's), tails at 0.60 V or more (vtail_pi_min).
* - MT0..7: one unit each (w=4 l=0.5): 50 uA per cell, 400 uA in all. Equal unit devices so that the eight
*   weights match; l=0.5 for matching and output resistance. Drain at 0.41 V or more when settled
*   (slow; 0.61 tt, 0.78 fast): saturated.
* - MSE/MSO: nfet_01v8 w=2 l=0.15, gate at VDD when on: tens of mV at 50 uA; small, so that the floating
*   source node of the idle pair holds little charge into the next code.
* - Input pairs: nfet_01v8_lvt w=0.42 l=0.15 (minimum width). At 25 uA a side the overdrive is about 0.25 V,
*   so a pair steers gradually over most of the input's +-0.38 V instead of switching hard in its middle: the
*   blend of two edges 250 ps apart stays near linear (with 0.25 ns input edges, nfet_01v8 w=1 gave 6.4
*   degrees of INL at tt and w=0.42 5.1). Low threshold for headroom: with nfet_01v8 the cell tail sat at 0.31 V at
*   slow, with lvt at 0.41 V (INL 4.2 instead of 3.9 degrees at tt). A pair steers about 90 % of its current
*   at full input, which RL makes up. Small gates also keep the selectors' load low (about 10 fF per input
*   pin with its bus).
* - RLP/RLN: res_high_po_1p41 l=3.58 (the kit's 1.41 um width), about 1.1 kohm with its heads (1102 ohm
*   at tt, as the first cut's w=2 l=5.55): 400 uA x 90 % x 1.1 kohm gives 0.80 Vppd
*   at tt (0.77 slow, 0.72 fast, the resistor corner), common mode VDD - 0.22 V (VDD - 0.25 slow, - 0.18 fast).
* - Inverters: pfet_01v8 w=0.84 l=0.15, nfet_01v8 w=0.42 l=0.15 (minimum; static control, changes once a
*   code).
* - Wires: drawn in the rotator's layout (layout/rotator.tcl); the extraction gives their capacitance.
*
* Current: 400 uA of tails from VDD through the loads, plus this block's 23 uA share of IB into MD from
* the IB source, constant; the inverters draw only switching current.
* Known weakness: when Wi falls the odd switch opens before the inverter closes the even one, so cell i's
* tail node dips for a few tens of ps (tb_cml_pi8 vtail_pi_glitch); no extra output crossing was seen.
* Assumes: inputs from two cml_sel4 (CML per docs/interfaces.md, 20-80 % edges of about 0.3 ns in the drawn
* rotator, a little more than the 250 ps between the two phases, as near-linear blending needs; on the
* block bench's 6 fF routes they are 0.125 ns and tb_cml_pi8 gives 7.2 degrees of INL at tt); W0..W7 CMOS thermometer
* levels; IB shared with the rotator's other CML leaves, each ending it in one w=2 l=0.5 diode;
* load: cml2cmos's input on each side, its AC-coupling
* MIM (about 90 fF) in series with inv1's gate (about 12 fF with Miller) and the 30 kohm bias resistor
* (rx/cml2cmos.sp), about 11 fF seen at the output, plus the wire that the rotator's layout draws (its
* extraction gives it). Output edges are slow (20-80 % about 0.25 ns at the end codes, 0.35 ns mid-octant
* at tt with the 200 uA selectors' edges; tb_cml_pi8 now gives 0.14 and 0.29 ns, tr_c0 and tr_c4):
* cml2cmos must take them.
.subckt cml_pi8 EP EN OP ON W0 W1 W2 W3 W4 W5 W6 W7 OUTP OUTN IB VDD VSS
* bias: diode (w=2)
XMD IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cell 0
XMT0 t0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE0 se0 wb0 t0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO0 so0 W0 t0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP0 OUTN EP se0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN0 OUTP EN se0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP0 OUTN OP so0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON0 OUTP ON so0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0 wb0 W0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN0 wb0 W0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 1
XMT1 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE1 se1 wb1 t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO1 so1 W1 t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP1 OUTN EP se1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 OUTP EN se1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 OUTN OP so1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON1 OUTP ON so1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 wb1 W1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN1 wb1 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 2
XMT2 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE2 se2 wb2 t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO2 so2 W2 t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP2 OUTN EP se2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 OUTP EN se2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP2 OUTN OP so2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 OUTP ON so2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 wb2 W2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 wb2 W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 3
XMT3 t3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE3 se3 wb3 t3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO3 so3 W3 t3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP3 OUTN EP se3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN3 OUTP EN se3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP3 OUTN OP so3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON3 OUTP ON so3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 wb3 W3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN3 wb3 W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 4
XMT4 t4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE4 se4 wb4 t4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO4 so4 W4 t4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP4 OUTN EP se4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN4 OUTP EN se4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP4 OUTN OP so4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON4 OUTP ON so4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 wb4 W4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN4 wb4 W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 5
XMT5 t5 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE5 se5 wb5 t5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO5 so5 W5 t5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP5 OUTN EP se5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN5 OUTP EN se5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP5 OUTN OP so5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON5 OUTP ON so5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5 wb5 W5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN5 wb5 W5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 6
XMT6 t6 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE6 se6 wb6 t6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO6 so6 W6 t6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP6 OUTN EP se6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN6 OUTP EN se6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP6 OUTN OP so6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON6 OUTP ON so6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP6 wb6 W6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN6 wb6 W6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cell 7
XMT7 t7 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE7 se7 wb7 t7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSO7 so7 W7 t7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEP7 OUTN EP se7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN7 OUTP EN se7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP7 OUTN OP so7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON7 OUTP ON so7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP7 wb7 W7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN7 wb7 W7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loads, 1.1 kohm each (body plus head)
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=3.58
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_1p41 l=3.58
.ends cml_pi8
