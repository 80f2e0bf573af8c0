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
* Block-bench figures below: tb_cml_pi8 (signoff sim build/co/pi8_CORNER, 2026-12-21, schematic: the two
* cml_sel4 with their drivers, 6 fF routes, all of a code's controls at once through 1 kohm, 50 ps edges).
*
* Sizes and why:
* - MD: nfet_01v8 w=2 l=0.5, the rotator's bias diode (docs/interfaces.md, Bias): this block's share of
*   IB, about 23 uA, sets the gate voltage at which each unit tail (w=4 l=0.5) carries 50 uA. w=2 (it was a
*   w=4 diode taking 50 uA): the ratio of a w=4 tail to a w=2 diode at equal gate voltage is 2.15 / 2.13 /
*   2.18 at tt / slow / fast (rx/cml_sel4.sp, its MD), and the diode's current is bias overhead.
*   tb_cml_pi8 with 69.4 uA into the three leaves' diodes: 594 uA from VDD for the two selectors and the
*   interpolator at tt (icore; about 400 uA of it this block's; 594 uA too with the W inverters' former
*   w=0.84 pfet, hand run build/co/pi8old_tt).
* - MT0..7: one unit each (w=4 l=0.5): 50 uA per cell, 400 uA in all. Equal unit devices so that the eight
*   weights match; l=0.5 for matching and output resistance. Drain at 0.62 V at tt, 0.42 at slow and
*   0.79 at fast at code 0 (tb_cml_pi8 vtail_pi_min): saturated.
* - MSE/MSO: nfet_01v8 w=2 l=0.15, gate at VDD when on: tens of mV at 50 uA; small, so that the floating
*   source node of the idle pair holds little charge into the next code.
* - Input pairs: nfet_01v8_lvt w=0.42 l=0.15 (minimum width). At 25 uA a side the overdrive is about 0.25 V,
*   so a pair steers gradually over most of the input's +-0.38 V instead of switching hard in its middle: the
*   blend of two edges 250 ps apart stays near linear (a wider pair steers harder and bends the blend). Low
*   threshold for headroom: it keeps the cell tail higher than nfet_01v8 would at slow. A pair steers about
*   90 % of its current at full input, which RL makes up. Small gates also keep the selectors' load low
*   (about 10 fF per input pin with its bus).
* - RLP/RLN: res_high_po_1p41 l=3.58 (the kit's 1.41 um width), about 1.1 kohm with its heads (the
*   tails follow IB, the swing the resistor corner): 400 uA x 90 % x 1.1 kohm gives about 0.8 Vppd; the
*   block bench's smallest settled output over the 64 codes is 0.83 / 0.89 / 0.73 Vppd at tt / slow /
*   fast (vdpp_min), common mode 1.58 / 1.46 / 1.70 V (cm_out).
* - Inverters (Wi -> WiB): pfet_01v8 w=2 l=0.15, nfet_01v8 w=0.42 l=0.15. The pfet is the wider so that the
*   inverter's threshold sits above mid-rail: when Wi falls, WiB rises (and the even switch MSE closes)
*   while Wi is still high enough to hold the odd switch MSO closed, and when Wi rises WiB falls only after
*   MSO has closed: make before break both ways. With the minimum pfet (w=0.84) MSO opened before MSE
*   closed when Wi fell, cell i's tail dipped, and a code step whose word landed some 0.2 ns before a CK or
*   CKB edge moved that edge 11.3 ps beyond the step's range at slow (the rotator bench's
*   step_excursion_ps, build/co/base_rot_slow, 2026-12-21; 5.92 ps with w=2, build/co/rot_fin_slow, the
*   row deck's loads now ROT2's). The block bench's lowest cell-0 tail over its sweep (vtail_pi_glitch),
*   where the selectors change with the cells at once, is 0.24 V at tt against 0.19 V with w=0.84 (the same
*   deck, hand run build/co/pi8old_tt; 0.16 V at slow, 0.34 V at fast).
*   W is static between codes, so the inverter draws only switching current.
* - Wires: drawn in the rotator's layout (layout/rotator.tcl); the extraction gives their capacitance.
*
* Current: 400 uA of tails from VDD through the loads, plus this block's 23 uA share of IB into MD from
* the IB source, constant; the inverters draw only switching current.
* Assumes: inputs from two cml_sel4 (CML per docs/interfaces.md, 20-80 % edges of about 0.3 ns in the drawn
* rotator, a little more than the 250 ps between the two phases, as near-linear blending needs; on the
* block bench's 6 fF routes they are 0.125 ns and tb_cml_pi8 gives 8.9 degrees of INL at tt, 6.5 at slow,
* 11.2 at fast, its steps bunched in mid-octant: edges that fast blend badly; 8.9 at tt with the former
* pfet too, build/co/pi8old_tt); W0..W7
* CMOS thermometer levels; IB shared with the rotator's other CML leaves, each ending it in one w=2 l=0.5
* diode; load: cml2cmos's input on each side, its AC-coupling MIM (about 90 fF) in series with inv1's gate
* and the 30 kohm bias resistor, 14.3 fF seen at the output at tt (tb_cml2cmos cin_c2c_ff, signoff sim
* build/co/c2c_tt), plus the
* wire that the rotator's layout draws (its extraction gives it). Output edges on the block bench: 20-80 %
* 0.10 ns at code 0 and 0.28 ns at code 4 at tt (tb_cml_pi8 tr_c0, tr_c4; 0.14 and 0.28 at slow, 0.09 and
* 0.29 at fast): cml2cmos must take them.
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
